# Stage folders and manifests
import dataclasses
import hashlib
import importlib
import json
import re
import shutil
import subprocess
from pathlib import Path

import pandas as pd

from .cells import read_cell_list
from .kit import LIBRARY

INCLUDE_LINE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE | re.MULTILINE)
NGSPICE_TIMEOUT_S = 60
LEFT_OUT_KEY = "left-out"
# the statistical gates of the check, and the path sigma gate of a chain on the library for use
LEFT_OUT_GATES = ("sigma", "mean", "change", "path")


class StageError(Exception):
    pass


def digest(*texts):
    hasher = hashlib.sha256()
    for text in texts:
        hasher.update(text.encode() if isinstance(text, str) else text)
        hasher.update(b"\0")
    return hasher.hexdigest()


def portable(text):
    """A deck text, path or file contents with the working folder's own path written as <root>,
    so that a copy of the project and its build elsewhere reuses the same finished runs."""
    root = str(Path.cwd().resolve()) + "/"
    if isinstance(text, bytes):
        return text.replace(root.encode(), b"<root>/")
    return str(text).replace(root, "<root>/")


def included_files(path):
    """A SPICE file and every file that it includes, at any depth, in the order first met."""
    found, pending = [], [Path(path).resolve()]
    while pending:
        current = pending.pop(0)
        if current in found:
            continue
        if not current.is_file():
            raise StageError(f"{current} is included by a deck but does not exist")
        found.append(current)
        text = current.read_text(errors="replace")
        for match in INCLUDE_LINE.finditer(text):
            name = match.group(1).strip("\"'")
            child = Path(name) if Path(name).is_absolute() else current.parent / name
            pending.append(child.resolve())
    return found


def file_digests(paths):
    """{path: digest of its contents} of the files and everything they include."""
    digests = {}
    for path in paths:
        for found in included_files(path):
            digests[portable(found)] = digest(portable(found.read_bytes()))
    return dict(sorted(digests.items()))


def module_digests(names):
    """{module: digest of its source} of the package modules that make a run's numbers."""
    digests = {}
    for name in names:
        module = importlib.import_module(f"observedsigma.{name}")
        digests[name] = digest(Path(module.__file__).read_bytes())
    return digests


def ngspice_version(program="ngspice"):
    """The text that `ngspice -v` prints."""
    found = shutil.which(program)
    if found is None:
        raise StageError(f"{program} is not on PATH")
    try:
        result = subprocess.run([found, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StageError(f"'{program} -v' did not answer in {NGSPICE_TIMEOUT_S} s") from None
    text = result.stdout.strip()
    if result.returncode != 0 or "ngspice" not in text.lower():
        raise StageError(f"'{program} -v' exited {result.returncode} without a version: "
                         f"{(result.stdout + result.stderr).strip()[-200:]}")
    return text


def run_fields(name, cells, lib_name, deck_list, files, modules, thresholds, seed=None, samples=None):
    """Manifest fields that every stage's run shares: its decks, files, code, simulator and settings."""
    return {
        "stage": name,
        "cells": list(cells),
        "lib": lib_name,
        "decks": digest(*(portable(deck.text) for deck in deck_list)),
        "files": files,
        "modules": module_digests(modules),
        "ngspice": ngspice_version(),
        "thresholds": dataclasses.asdict(thresholds),
        "seed": seed,
        "samples": samples,
    }


def manifest_matches(path, fields):
    """True when a finished run's manifest has exactly these fields."""
    path = Path(path)
    if not path.is_file():
        return False
    try:
        return json.loads(path.read_text()) == json.loads(json.dumps(fields))
    except (json.JSONDecodeError, UnicodeDecodeError):
        return False


def write_manifest(path, fields):
    Path(path).write_text(json.dumps(fields, indent=1, sort_keys=True) + "\n")


def reusable(folder, fields, outputs):
    """True when the folder holds a finished run with these manifest fields and every output."""
    folder = Path(folder)
    return manifest_matches(folder / "manifest.json", fields) and all((folder / name).is_file() for name in outputs)


def start_run(folder, outputs):
    """Clear a folder's manifest and outputs before a run, so that a run cut short is never reused."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "manifest.json").unlink(missing_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)


def read_nominal(build_dir):
    """The nominal run's manifest, indices and points, which every node builds on."""
    folder = Path(build_dir) / "nominal"
    paths = {name: folder / name for name in ("manifest.json", "indices.json", "points.csv")}
    for path in paths.values():
        if not path.is_file():
            raise StageError(f"{path} is missing; run `observedsigma nominal` first")
    manifest = json.loads(paths["manifest.json"].read_text())
    if manifest.get("stage") != "nominal":
        raise StageError(f"{paths['manifest.json']} is not the manifest of a nominal run")
    indices = {name: (grid[0], grid[1]) for name, grid in json.loads(paths["indices.json"].read_text()).items()}
    points = pd.read_csv(paths["points.csv"], keep_default_na=False)
    return manifest, indices, points


def subset_cells(available, cells_path, kit, source):
    """The cells of an earlier run, or the subset of them that a cell list names."""
    if cells_path is None:
        return list(available)
    chosen = read_cell_list(cells_path, kit)
    strangers = [cell for cell in chosen if cell not in available]
    if strangers:
        raise StageError(f"{', '.join(strangers)} of {cells_path} is not in {source}, whose cells are "
                         f"{', '.join(available)}")
    return chosen


def read_left_out(path, key=LEFT_OUT_KEY):
    """{arc name: {gate: reason}} of the rows `<key>:<arc>:<gate> <reason>` of a pending list.

    The gate is one of LEFT_OUT_GATES, the gate that the arc missed. Rows with
    other keys are left alone, so that builds of other cell sets keep their own rows
    under their own key. A row of the key without an arc name, a known gate or a reason,
    or an arc and gate named twice, stops the stage.
    """
    path = Path(path)
    if not re.fullmatch(r"[a-z][a-z0-9-]*", key or ""):
        raise StageError(f"a left-out key is lower-case letters, digits and dashes, not {key!r}")
    if not path.is_file():
        raise StageError(f"the list of left-out arcs {path} is missing")
    prefix = f"{key}:"
    left_out = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(prefix):
            continue
        parts = line.split(None, 1)
        arc, _, gate = parts[0][len(prefix):].rpartition(":")
        if not arc or gate not in LEFT_OUT_GATES or len(parts) < 2 or not parts[1].strip():
            raise StageError(f"{path} line {number}: a left-out row reads {key}:<arc>:<gate> and its measured "
                             f"error, with the gate one of {', '.join(LEFT_OUT_GATES)}")
        if gate in left_out.get(arc, {}):
            raise StageError(f"{path} line {number}: {arc} is left out twice for its {gate} gate")
        left_out.setdefault(arc, {})[gate] = parts[1].strip()
    return left_out


# Statistical arc lists

def read_arc_list(path, available):
    """Arc names of a list file, one a line with # starting a comment, in the file's order.

    A missing file, a name that is no arc of available, a name given twice or a list
    without any name stops the stage, naming the file, line and name.
    """
    path = Path(path)
    if not path.is_file():
        raise StageError(f"the arc list {path} is missing")
    known, found = set(available), {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        if len(name.split()) != 1:
            raise StageError(f"{path} line {number}: {name!r} is not one arc name")
        if name not in known:
            raise StageError(f"{path} line {number}: {name} is no arc of the build's cells")
        if name in found:
            raise StageError(f"{path} line {number}: {name} is listed twice (first on line {found[name]})")
        found[name] = number
    if not found:
        raise StageError(f"the arc list {path} names no arc")
    return list(found)


def _list_text(names, limit=8):
    shown = ", ".join(names[:limit])
    return shown + (f" and {len(names) - limit} more" if len(names) > limit else "")


def held_arc_list(doe_summary, summary_path, arcs_path, stage_name):
    """The build's arc list, once the stage's own list (every arc without arcs_path) equals it.

    doe fixes the list in doe.json as arc_list (None for every arc of its cells) beside
    every_arc. Returns the list, or None where the build takes every arc.
    """
    fixed = doe_summary.get("arc_list")
    every = doe_summary.get("every_arc")
    if arcs_path is None and fixed is None:
        return None
    if every is None:
        raise StageError(f"{summary_path} holds no record of the build's arcs; run `observedsigma doe` again, "
                         f"which reuses its finished nodes")
    given = read_arc_list(arcs_path, every) if arcs_path is not None else list(every)
    fixed_names = list(fixed) if fixed is not None else list(every)
    extra = [name for name in given if name not in set(fixed_names)]
    lacking = [name for name in fixed_names if name not in set(given)]
    if extra or lacking:
        ours = f"--arcs {arcs_path}" if arcs_path is not None else "every arc (no --arcs)"
        theirs = f"the list of {len(fixed)} arcs" if fixed is not None else "every arc"
        raise StageError(f"{stage_name}: {ours} is refused, because the build's statistical arcs are {theirs}, "
                         f"fixed by doe in {summary_path}"
                         + (f"; it adds {_list_text(extra)}" if extra else "")
                         + (f"; it lacks {_list_text(lacking)}" if lacking else ""))
    return fixed_names if fixed is not None else None


def arc_cell(arc_name):
    """The full cell name of a project arc name such as xnor3_1__C__X__A_0_B_0."""
    return f"{LIBRARY}__{arc_name.split('__', 1)[0]}"


def build_arc_list(build_dir, fit, arcs_path, stage_name):
    """The build's statistical arc list (None for every arc), once the stage's own and the fit's equal it."""
    summary_path = Path(build_dir) / "doe" / "doe.json"
    if not summary_path.is_file():
        raise StageError(f"{summary_path} is missing; run `observedsigma doe` first")
    arc_list = held_arc_list(json.loads(summary_path.read_text()), summary_path, arcs_path, stage_name)
    if fit.get("arc_list") != arc_list:
        raise StageError(f"{stage_name}: the fit was made on another arc list than the build's ({summary_path}); "
                         f"run `observedsigma fit` again")
    return arc_list


def served_cells(fit, dl, dw, statistics=True):
    """{cell: None} for each fit cell that a point serves, else {cell: reason}.

    A point serves a cell where the four nodes of its grid square were accepted by the DoE for
    the cell and its surface keeps a residual degree of freedom, and, with statistics, where
    the cell has a sigma form and holds complete Monte Carlo samples at those four nodes.
    """
    from .interpolate import node_name, square_nodes

    square = [node_name(levels) for levels in square_nodes(fit["levels"]["dl"], fit["levels"]["dw"], dl, dw)]
    doe_nodes = fit.get("cell_nodes") or {}
    record = fit.get("statistics") or {}
    forms = (fit.get("sigma") or {}).get("forms") or {}
    found = {}
    for cell in fit["cells"]:
        if cell in (fit.get("no_freedom") or {}):
            found[cell] = fit["no_freedom"][cell]
            continue
        refused = [node for node in square if node not in doe_nodes.get(cell, fit.get("nodes", square))]
        if refused:
            found[cell] = (f"the DoE refused {'the node' if len(refused) == 1 else 'the nodes'} {', '.join(refused)} "
                           f"of the point's grid square for it")
            continue
        if not statistics:
            found[cell] = None
            continue
        form = forms.get(cell)
        if form is None:
            found[cell] = "it has no Monte Carlo samples at any node"
            continue
        lacking = [node for node in square if node not in form["nodes"]]
        if lacking:
            found[cell] = (f"{'the node' if len(lacking) == 1 else 'the nodes'} {', '.join(lacking)} of the point's "
                           f"grid square {'holds' if len(lacking) == 1 else 'hold'} no complete Monte Carlo samples "
                           f"of it"
                           + "".join(f" ({record.get('refused', {}).get(node, {}).get(cell)})" for node in lacking
                                     if record.get("refused", {}).get(node, {}).get(cell)))
            continue
        found[cell] = form["reason"] if form["form"] is None else None
    return found


def point_cells(fit, dl, dw, statistics=True):
    """The fit's cells that a point serves, in order, and {cell: reason} of the others, refusing a
    point that serves no cell."""
    unserved = {cell: reason for cell, reason in served_cells(fit, dl, dw, statistics).items() if reason}
    cells = [cell for cell in fit["cells"] if cell not in unserved]
    if not cells:
        raise StageError(f"no cell is served at dl={dl:g}, dw={dw:g}: "
                         + "; ".join(f"{cell}: {reason}" for cell, reason in unserved.items()))
    return cells, unserved
