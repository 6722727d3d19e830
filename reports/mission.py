# Mission acceptance report
import argparse
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import norm

from observedsigma import check, liberty, report, tables
from observedsigma.cells import LIBRARY
from observedsigma.interpolate import point_tag
from observedsigma.paths import EDGES, Stage, stage_arc_name
from observedsigma.stage import StageError

CENTRE = "node_0_0"
TAIL = 0.025
Z_TOLERANCE = 1e-6
NOMINAL_LIMIT_PCT = 25.0
STATISTICAL_GATES = ("sigma", "mean", "change")
GATES = ("direct",) + STATISTICAL_GATES
STEP_COLUMNS = ["command", "seconds", "core_s", "transients", "note"]
NUMBER = (int, float)
CORE = (int, float, type(None))
CHECK_KEYS = {"point": list, "cells": list, "unserved_cells": dict, "arc_list": (list, type(None)), "seed": int,
              "samples": int, "node_seed": int, "node_samples": int, "weights": dict, "entries": int, "z": NUMBER,
              "transients": dict, "core_seconds": CORE, "misses": dict, "left_out": list,
              "left_out_list": (str, type(None))}
DOE_KEYS = {"refused_cells": dict, "level_swaps": list, "transients": int, "core_seconds": CORE}
NODE_KEYS = {"seed": int, "samples": int, "transients": int, "core_seconds": CORE}

# text, number and flag columns of each table of the build
DIRECT = (("cell", "arc", "table"), ("slew", "load", "predicted", "direct", "error", "bound", "share"), ("miss",))
SIGMA = (("cell", "arc", "table", "input_edge"),
         ("slew", "load", "n", "sigma", "relative_error", "predicted_sigma", "sigma_error", "sigma_figure", "mean",
          "predicted_mean", "mean_error", "mean_bound"),
         ("sigma_miss", "mean_miss", "sigma_gated", "mean_gated"))
CHANGE = (("cell", "arc", "table", "input_edge"),
          ("slew", "load", "sigma", "centre_sigma", "predicted_sigma", "predicted_change", "measured_change",
           "paired_error", "change_bound"),
          ("change_miss", "change_gated"))
CLASSES = (("cell", "kind", "edge"), ("m", "z", "s", "figure_share", "sigma_misses", "mean_misses"), ())
FIXED = (("node", "largest_entry"), ("entries", "median_pct", "largest_pct"), ())
NODE_STATS = (("node", "cell", "arc", "table"), ("slew", "load", "sigma"), ())

# path sigma report of observedsigma.paths
PATH_TITLE = "# Path sigma against a transistor-level Monte Carlo"
PATH_COLUMNS = ("input edge", "OpenSTA mean ps", "MC mean ps", "OpenSTA sigma ps", "MC sigma ps", "s", "z", "bound ps",
                "difference ps", "verdict")
PATH_MADE = re.compile(r"Made by `(.+)` on the library `([^`]+)`\.")
PATH_CHAIN = re.compile(r"The chain (\S+) runs (.+?) at (\S+) ps input slew and (\S+) fF load\.")
PATH_STAGE = re.compile(r"(\w+) (\w+)->(\w+)(?: \(([^)]*)\))?")
PATH_TIE = re.compile(r"(\w+)=([01])")
# the report rounds bound and difference to 1 fs
PATH_ROUNDING_PS = 1e-3

# mapping log: the output of observedsigma.mapping and its exit status
MAPPING_EXIT = re.compile(r"exit (\d+)")
MAPPING_DONE = re.compile(r"mapping: (\S+) maps onto (\d+) cells of (\d+) library cells")
MAPPING_COUNT = re.compile(r"(\S+)\s+(\d+)")
MAPPING_WANT = re.compile(r"has no (\w+), which abc needs")

# pending rows, padded as the left-out rows of signoff/pending
ROW_KEY = re.compile(r"[a-z][a-z0-9-]*")
ROW_COLUMN = 44
ROW_FIGURES = {"sigma": ("predicted_sigma", "sigma", "{:.3f}"), "mean": ("predicted_mean", "mean", "{:.3f}"),
               "change": ("predicted_change", "measured_change", "{:+.3f}")}


class MissionError(Exception):
    pass


def short(name):
    return name.removeprefix(f"{LIBRARY}__")


def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def sentence_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Inputs

def read_json(path, keys):
    if not path.is_file():
        raise MissionError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise MissionError(f"cannot read {path}: {error}") from error
    if not isinstance(found, dict):
        raise MissionError(f"{path} does not hold a JSON object")
    missing = [key for key in keys if key not in found]
    if missing:
        raise MissionError(f"{path} has no {', '.join(missing)}")
    for key, kind in keys.items():
        if not isinstance(found[key], kind) or isinstance(found[key], bool):
            raise MissionError(f"{path}: {key} holds {found[key]!r}, which is not of the expected kind")
    return found


def read_table(path, columns):
    """A CSV of the build with its text, number and flag columns checked row by row."""
    texts, numbers, flags = columns
    if not path.is_file():
        raise MissionError(f"{path} is missing")

    # count the fields of every line first, because pandas takes surplus fields on the first row as an index
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except (csv.Error, UnicodeDecodeError) as error:
        raise MissionError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MissionError(f"cannot read {path}: it is empty")
    for number, fields in enumerate(lines[1:], 2):
        if fields and len(fields) != len(lines[0]):
            raise MissionError(f"cannot read {path}: line {number} has {len(fields)} fields, where the header "
                               f"has {len(lines[0])}")
    try:
        frame = pd.read_csv(path, keep_default_na=False, dtype=str, index_col=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise MissionError(f"cannot read {path}: {error}") from error
    missing = [column for column in texts + numbers + flags if column not in frame.columns]
    if missing:
        raise MissionError(f"{path} lacks the columns {', '.join(missing)}")
    if frame.empty:
        raise MissionError(f"{path} has no rows")
    for column in texts:
        empty = frame[column].fillna("").str.strip() == ""
        if empty.any():
            raise MissionError(f"{path}: {column} of line {frame.index[empty][0] + 2} is empty")
    for column in numbers:
        values = pd.to_numeric(frame[column], errors="coerce").astype(float)
        bad = ~np.isfinite(values)
        if bad.any():
            raise MissionError(f"{path}: {column} of line {frame.index[bad][0] + 2} is not a number "
                               f"({frame[column][bad].iloc[0]!r})")
        frame[column] = values
    for column in flags:
        bad = ~frame[column].isin(["True", "False"])
        if bad.any():
            raise MissionError(f"{path}: {column} of line {frame.index[bad][0] + 2} is neither True nor False "
                               f"({frame[column][bad].iloc[0]!r})")
        frame[column] = frame[column] == "True"
    return frame


def read_steps(path):
    """The operator's rows of commands run, with their wall time, core time and transients."""
    if not path.is_file():
        raise MissionError(f"the steps file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != STEP_COLUMNS:
        raise MissionError(f"{path}: the first line must be the tab-separated header {' '.join(STEP_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split("\t")
        if not 3 <= len(fields) <= len(STEP_COLUMNS):
            raise MissionError(f"{path} line {number}: {len(fields)} tab-separated fields, where "
                               f"{len(STEP_COLUMNS)} are expected")
        command, seconds, core, transients, note = (fields + ["", ""])[:len(STEP_COLUMNS)]
        if not command.strip():
            raise MissionError(f"{path} line {number}: the command is empty")
        try:
            seconds, core = float(seconds), float(core)
        except ValueError as error:
            raise MissionError(f"{path} line {number}: seconds and core_s must be numbers") from error
        if not (math.isfinite(seconds) and math.isfinite(core) and seconds >= 0 and core >= 0):
            raise MissionError(f"{path} line {number}: seconds and core_s must be finite and not negative")
        if transients.strip() and not transients.strip().isdigit():
            raise MissionError(f"{path} line {number}: transients must be a whole number or empty, "
                               f"not {transients!r}")
        rows.append({"command": command.strip(), "seconds": seconds, "core_s": core,
                     "transients": int(transients) if transients.strip() else None, "note": note.strip()})
    if not rows:
        raise MissionError(f"{path} lists no command")
    return rows


def read_check_report(folder, tag):
    """The check's own report at the point and its figure, with the commit it names."""
    path, picture = folder / f"check_{tag}.md", folder / f"check_{tag}_sigma.png"
    for wanted in (path, picture):
        if not wanted.is_file():
            raise MissionError(f"the check's {wanted.name} is missing from {folder}")
    text = path.read_text()
    if text.splitlines()[:1] != [f"# Check at {tag}"]:
        raise MissionError(f"{path} does not begin with the title of the check at {tag}")
    made = re.search(r"^Made at commit (\S+) by ", text, re.MULTILINE)
    if not made:
        raise MissionError(f"{path} has no line naming the commit it was made at")
    return path, made.group(1)


def read_build(build):
    """Every file of the build that the report draws on, checked against each other."""
    summary = read_json(build / "check" / "check.json", CHECK_KEYS)
    point = summary["point"]
    if len(point) != 2 or not all(isinstance(value, NUMBER) for value in point):
        raise MissionError(f"check.json gives the point {point!r}, which is not dl and dw")
    if not all(isinstance(count, int) for count in summary["transients"].values()):
        raise MissionError("check.json counts its transients in other than whole numbers")
    doe = read_json(build / "doe" / "doe.json", DOE_KEYS)
    frames = {
        "direct": read_table(build / "check" / "direct_comparison.csv", DIRECT),
        "sigma": read_table(build / "check" / "sigma_comparison.csv", SIGMA),
        "change": read_table(build / "check" / "change_comparison.csv", CHANGE),
        "classes": read_table(build / "check" / "classes.csv", CLASSES),
        "fixed": read_table(build / "check" / "fixed_sigma.csv", FIXED),
        "node_stats": read_table(build / "fit" / "node_stats.csv", NODE_STATS),
    }
    nodes = {}
    for node in sorted(frames["node_stats"]["node"].unique()):
        found = read_json(build / "mc" / node / "summary.json", NODE_KEYS)
        if (found["seed"], found["samples"]) != (summary["node_seed"], summary["node_samples"]):
            raise MissionError(f"{node} ran {found['samples']} samples from seed {found['seed']}, but the check "
                               f"paired {summary['node_samples']} from seed {summary['node_seed']}")
        nodes[node] = found
    for node in list(summary["weights"]) + [CENTRE]:
        if node not in nodes:
            raise MissionError(f"the check's node {node} has no statistics in {build / 'fit' / 'node_stats.csv'}")
    return summary, doe, frames, nodes


def checked_arcs(frames):
    """{cell: timing arcs} that the check compared, without input capacitance."""
    direct = frames["direct"]
    timed = direct[~direct["table"].str.endswith("_capacitance")]
    found = {}
    for frame in (timed, frames["sigma"], frames["change"]):
        for cell, arc in zip(frame["cell"], frame["arc"]):
            found.setdefault(cell, set()).add(arc)
    return found


def read_library(path, tag, what):
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise MissionError(str(error)) from None
    if not library.name.endswith(f"__{tag}"):
        raise MissionError(f"{what} {path} is the library {library.name}, which is not at {tag}")
    return library


def read_for_use(path, tag, checked, left_out, listed):
    """{cell: inputs, {arc: carries sigma} and count of default arcs} of the library for use.

    Every arc of the check must be kept unless check.json leaves it out or it is off the
    arc list, and no arc that check.json leaves out may be kept.
    """
    library = read_library(path, tag, "the library for use")
    found = {}
    for name, cell in library.cells.items():
        if name not in checked:
            raise MissionError(f"the library for use holds {short(name)}, which the check did not judge")
        arcs, defaults = {}, 0
        for pin in cell.pins:
            if pin.direction != "output":
                continue
            try:
                named = list(tables.characterised_arcs(name, pin))
            except StageError as error:
                raise MissionError(f"{path}: {error}") from None
            defaults += len(pin.arcs) - len(named)
            for arc, arc_name in named:
                if arc_name not in checked[name]:
                    raise MissionError(f"the library for use holds {arc_name}, which the check did not judge")
                if arc_name in arcs:
                    raise MissionError(f"the library for use holds {arc_name} twice")
                carried = sum(table in arc.tables for table in liberty.SIGMA_TABLES.values())
                if carried not in (0, len(liberty.SIGMA_TABLES)):
                    raise MissionError(f"{arc_name} of the library for use carries {carried} of the "
                                       f"{len(liberty.SIGMA_TABLES)} sigma tables")
                arcs[arc_name] = bool(carried)
        if not arcs:
            raise MissionError(f"the library for use holds {short(name)} without any timing arc")
        found[name] = {"inputs": cell.inputs, "arcs": arcs, "defaults": defaults}

    # compare the kept arcs with the left-out rows and the arc list
    for cell, names in checked.items():
        kept = set(found[cell]["arcs"]) if cell in found else set()
        wrongly_kept = sorted(kept & left_out)
        if wrongly_kept:
            raise MissionError(f"the library for use keeps {wrongly_kept[0]}, which check.json leaves out")
        off_list = kept - set(listed) if listed is not None else set()
        unjudged = sorted(arc for arc in off_list if found[cell]["arcs"][arc])
        if unjudged:
            raise MissionError(f"the library for use gives {unjudged[0]} sigma, but no gate judged it, because it is "
                               f"off the check's arc list")
        unexplained = sorted(names - kept - left_out - (names - set(listed) if listed is not None else set()))
        if unexplained:
            raise MissionError(f"the library for use lacks {unexplained[0]}, which check.json neither leaves out "
                               f"nor leaves off its arc list")
    return found


def first_match(pattern, lines, whole=True):
    for line in lines:
        found = (pattern.fullmatch if whole else pattern.match)(line.strip())
        if found:
            return found
    return None


def path_rows(path, lines):
    """{edge: {column: text}} of the table of a path sigma report, each row checked."""
    header = "| " + " | ".join(PATH_COLUMNS) + " |"
    if header not in lines:
        raise MissionError(f"{path} has no table of OpenSTA against Monte Carlo sigma")
    start = lines.index(header) + 1
    if not lines[start:start + 1] or not lines[start].startswith("|---"):
        raise MissionError(f"the table of {path} has no line under its header")
    rows = {}
    for number, line in enumerate(lines[start + 1:], start + 2):
        if not line.startswith("|"):
            break
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if len(fields) != len(PATH_COLUMNS):
            raise MissionError(f"{path} line {number}: {len(fields)} columns, where the table has {len(PATH_COLUMNS)}")
        row = dict(zip(PATH_COLUMNS, fields))
        if row["input edge"] not in EDGES or row["input edge"] in rows:
            raise MissionError(f"{path} line {number}: the input edge {row['input edge']!r} is not rise or fall, "
                               f"or is given twice")
        for column in PATH_COLUMNS[1:-1]:
            try:
                value = float(row[column])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MissionError(f"{path} line {number}: {column} is not a number ({row[column]!r})")
        if row["verdict"] not in ("pass", "miss"):
            raise MissionError(f"{path} line {number}: the verdict {row['verdict']!r} is neither pass nor miss")

        # refuse a verdict that its own difference and bound contradict beyond their rounding
        difference, bound = float(row["difference ps"]), float(row["bound ps"])
        if (row["verdict"] == "pass") != (abs(difference) <= bound) and abs(abs(difference) - bound) > PATH_ROUNDING_PS:
            raise MissionError(f"{path} line {number}: the verdict {row['verdict']} disagrees with a difference of "
                               f"{difference:+.3f} ps against a bound of {bound:.3f} ps")
        rows[row["input edge"]] = row
    missing = [edge for edge in EDGES if edge not in rows]
    if missing:
        raise MissionError(f"the table of {path} has no input-{missing[0]} row")
    return rows


def chain_arcs(path, text, for_use):
    """Arc names of the stages of a chain such as 'xnor3_1 C->X (A=0, B=0), nand2_1 A->Y (B=1)'."""
    stages = list(PATH_STAGE.finditer(text))
    if not stages or ", ".join(stage.group(0) for stage in stages) != text:
        raise MissionError(f"cannot read the chain of {path} ({text!r}) as stages")
    arcs = []
    for stage in stages:
        cell, source, target, ties = stage.groups()
        side = {}
        for tie in ties.split(", ") if ties else []:
            found = PATH_TIE.fullmatch(tie)
            if not found:
                raise MissionError(f"cannot read the tie {tie!r} of the chain of {path}")
            side[found.group(1)] = int(found.group(2))
        name = f"{LIBRARY}__{cell}"
        if name not in for_use:
            raise MissionError(f"the chain of {path} runs through {cell}, which the library for use does not hold")
        arc = stage_arc_name(Stage(name, source, target, side), for_use[name]["inputs"])
        if not for_use[name]["arcs"].get(arc):
            raise MissionError(f"the chain of {path} uses {arc}, which the library for use does not hold with sigma")
        arcs.append(arc)
    return arcs


def read_path_report(path, library_path, for_use):
    """Command, chain and rows of the path sigma report of the library for use."""
    path = Path(path)
    if not path.is_file():
        raise MissionError(f"the path report {path} is missing")
    lines = path.read_text().splitlines()
    if lines[:1] != [PATH_TITLE]:
        raise MissionError(f"{path} does not begin with the title of a path sigma report")
    made = first_match(PATH_MADE, lines)
    if not made:
        raise MissionError(f"{path} has no line naming the command and library it was made by")
    if made.group(2) != Path(library_path).name:
        raise MissionError(f"{path} is of the library {made.group(2)}, not of the library for use "
                           f"{Path(library_path).name}")
    chain = first_match(PATH_CHAIN, lines, whole=False)
    if not chain:
        raise MissionError(f"{path} has no line naming its chain, slew and load")
    name, stages, slew, load = chain.groups()
    return {"command": made.group(1), "chain": name, "stages": stages, "slew": slew, "load": load,
            "arcs": chain_arcs(path, stages, for_use), "rows": path_rows(path, lines)}


def read_mapping_log(path, for_use):
    """The result of observedsigma.mapping on the library for use, from its output and a last line exit N."""
    path = Path(path)
    if not path.is_file():
        raise MissionError(f"the mapping log {path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    ending = MAPPING_EXIT.fullmatch(lines[-1]) if lines else None
    if not ending:
        raise MissionError(f"{path} does not end in a line exit N with the exit status of the mapping")
    status, lines = int(ending.group(1)), lines[:-1]
    done = [found for found in map(MAPPING_DONE.fullmatch, lines) if found]

    # a failure gives its reason on its first mapping: line
    if status:
        if done:
            raise MissionError(f"{path} exits with {status}, but says that {done[0].group(1)} maps")
        reasons = [line.removeprefix("mapping: ") for line in lines
                   if line.startswith("mapping: ") and "temporary folder is gone" not in line]
        if not reasons:
            raise MissionError(f"{path} exits with {status} without a mapping: line giving the reason")
        want = MAPPING_WANT.search(reasons[0])
        return {"status": status, "reason": reasons[0], "want": want.group(1) if want else None}

    # a pass lists each library cell with its count, then the total
    if len(done) != 1:
        raise MissionError(f"{path} exits with 0, but has {len(done)} lines saying what the design maps onto")
    counts = {}
    for line in lines:
        if MAPPING_DONE.fullmatch(line):
            continue
        found = MAPPING_COUNT.fullmatch(line)
        if not found:
            raise MissionError(f"cannot read the line {line!r} of {path}")
        counts[found.group(1)] = int(found.group(2))
    design, total, kinds = done[0].group(1), int(done[0].group(2)), int(done[0].group(3))
    if sum(counts.values()) != total or len(counts) != kinds:
        raise MissionError(f"the cells listed in {path} do not add up to {total} cells of {kinds} library cells")
    foreign = sorted(set(counts) - set(for_use))
    if foreign:
        raise MissionError(f"{path} maps onto {foreign[0]}, which the library for use does not hold")
    return {"status": 0, "design": design, "cells": total, "kinds": kinds, "counts": counts}


def read_sample(lib, cell, tag):
    """The library's name and the text of one of its cell groups."""
    name = cell if cell.startswith(f"{LIBRARY}__") else f"{LIBRARY}__{cell}"
    library = read_library(lib, tag, "the library to sample")
    if name not in library.cells:
        raise MissionError(f"{lib} has no cell {short(name)}")
    try:
        return name, liberty.cell_group_text(lib, name)
    except liberty.LibertyError as error:
        raise MissionError(str(error)) from None


# Consistency of the check's outputs

def check_cells(summary, frames):
    cells, unserved = list(summary["cells"]), dict(summary["unserved_cells"])
    if not cells:
        raise MissionError("check.json names no checked cell")
    for cell, reason in unserved.items():
        if not str(reason or "").strip():
            raise MissionError(f"check.json gives no reason why {cell} is unserved")
    for name in ("direct", "sigma", "change", "classes"):
        found = set(frames[name]["cell"])
        stray = sorted(found - set(cells))
        if stray:
            raise MissionError(f"the {name} table holds {short(stray[0])}, which check.json does not name as checked")
    absent = [cell for cell in cells if cell not in set(frames["direct"]["cell"])]
    if absent:
        raise MissionError(f"the direct comparison holds no entry of {short(absent[0])}")
    timed = set(frames["direct"]["arc"])
    for name in ("sigma", "change"):
        untimed = sorted(set(frames[name]["arc"]) - timed)
        if untimed:
            raise MissionError(f"the {name} comparison holds {untimed[0]}, which the direct comparison lacks")
    listed = summary["arc_list"]
    if listed is not None:
        sampled = set(frames["sigma"]["arc"])
        for arc in listed:
            if f"{LIBRARY}__{arc.split('__')[0]}" in cells and arc not in sampled:
                raise MissionError(f"the listed arc {arc} has no entry in the sigma comparison")


def shares(frames):
    """Each gate's rows, miss flags and shares of bound."""
    direct, sigma, change = frames["direct"], frames["sigma"], frames["change"]
    return {
        "direct": (direct, direct["miss"], direct["share"], None),
        "sigma": (sigma, sigma["sigma_miss"], check.sigma_share(sigma), sigma["sigma_gated"]),
        "mean": (sigma, sigma["mean_miss"], check.mean_share(sigma), sigma["mean_gated"]),
        "change": (change, change["change_miss"], check.change_share(change), change["change_gated"]),
    }


def check_flags(gates):
    """Refuse miss flags that disagree with their shares, beyond the rounding of a share of exactly one."""
    for gate, (_, miss, share, _) in gates.items():
        wrong = (miss != (share > 1)) & ((share - 1).abs() > 1e-9)
        if wrong.any():
            raise MissionError(f"the {gate} gate flags line {wrong.idxmax() + 2} of its table as "
                               f"{'a miss' if miss[wrong.idxmax()] else 'within bound'} at "
                               f"{share[wrong.idxmax()]:.3f} of its bound")


def check_misses(summary, gates):
    for gate, (_, miss, _, gated) in gates.items():
        counted = int((miss if gated is None else miss & gated).sum())
        recorded = summary["misses"].get(gate)
        if recorded != counted:
            raise MissionError(f"check.json counts {recorded} {gate} misses, but its table holds {counted}")


def check_z(summary, frames):
    """M and z of check.json against the tables and against Phi^-1(1 - 0.025/M)."""
    entries, z = summary["entries"], summary["z"]
    if entries < 1:
        raise MissionError(f"check.json gives M = {entries}, which is no count of entries")
    counted = 2 * len(frames["sigma"]) + len(frames["change"])
    if counted != entries:
        raise MissionError(f"check.json gives M = {entries}, but the sigma and mean gates and the change gate hold "
                           f"{counted} entries")
    expected = float(norm.ppf(1 - TAIL / entries))
    if abs(z - expected) > Z_TOLERANCE:
        raise MissionError(f"check.json gives z = {z} for M = {entries}, but Phi^-1(1 - {TAIL}/M) = {expected:.9f}")
    classes = frames["classes"]
    if ((classes["z"] - z).abs() > Z_TOLERANCE).any():
        raise MissionError("classes.csv holds another z than check.json")
    figure = z * math.sqrt(2) * classes["s"]
    if not np.allclose(classes["figure_share"], figure, rtol=1e-9, atol=0):
        raise MissionError("a figure of classes.csv is not z x sqrt(2) x s")
    return entries, z


def left_out_rows(summary, gates):
    """{(arc, gate): row} of check.json's left-out arcs, checked against the tables."""
    found = {}
    for row in summary["left_out"]:
        if not isinstance(row, dict) or any(key not in row for key in ("arc", "gate", "entries", "misses",
                                                                        "worst_share")):
            raise MissionError("a left-out row of check.json lacks its arc, gate, entries, misses or worst share")
        if row["gate"] not in STATISTICAL_GATES:
            raise MissionError(f"check.json leaves {row['arc']} out of an unknown gate, {row['gate']}")
        frame, miss, share, gated = gates[row["gate"]]
        own = frame["arc"] == row["arc"]
        if not own.any():
            raise MissionError(f"the left-out arc {row['arc']} has no entry in the {row['gate']} comparison")
        if gated[own].any():
            raise MissionError(f"the left-out arc {row['arc']} is still judged by its {row['gate']} gate")
        measured = (int(own.sum()), int(miss[own].sum()), float(share[own].max()))
        if measured[:2] != (row["entries"], row["misses"]) or not math.isclose(measured[2], row["worst_share"],
                                                                                  rel_tol=1e-9):
            raise MissionError(f"check.json's left-out row of {row['arc']} ({row['gate']}) does not match the "
                               f"{row['gate']} comparison")
        found[(row["arc"], row["gate"])] = row
    for gate in STATISTICAL_GATES:
        frame, _, _, gated = gates[gate]
        for arc in sorted(set(frame.loc[~gated, "arc"])):
            if (arc, gate) not in found:
                raise MissionError(f"{arc} is not judged by the {gate} gate, but check.json does not leave it out")
    return found


# Picking and grouping

def worst(frame, share):
    """The row with the largest share of its bound, and that share."""
    position = int(np.argmax(share.to_numpy()))
    return frame.iloc[position], float(share.iloc[position])


def where(row, named=True):
    if row["table"].endswith("_capacitance"):
        return f"pin {row['arc']}"
    return (f"{row['arc']}{' ' + row['table'] if named else ''} at {row['slew'] * 1e12:g} ps, "
            f"{row['load'] * 1e15:.3g} fF")


def direct_rows(direct):
    rows = []
    for (cell, name), group in direct.groupby(["cell", "table"]):
        row, share = worst(group, group["share"])
        error = row["error"] / max(abs(row["direct"]), 1e-30) * 100
        rows.append([short(cell), name, len(group), int(group["miss"].sum()), f"{error:+.2f} %", f"{share:.2f}",
                     where(row, named=False)])
    return rows


def statistical_rows(cells, gates):
    """The worst gated sigma and mean entry of each cell, in ps."""
    columns = {"sigma": ("predicted_sigma", "sigma", "sigma_figure"), "mean": ("predicted_mean", "mean", "mean_bound")}
    rows = []
    for cell in cells:
        for gate, (predicted, measured, bound) in columns.items():
            frame, miss, share, gated = gates[gate]
            chosen = (frame["cell"] == cell) & gated
            if not chosen.any():
                rows.append([short(cell), gate, 0, 0, "every arc left out", "", "", "", ""])
                continue
            row, worst_share = worst(frame[chosen], share[chosen])
            rows.append([short(cell), gate, int(chosen.sum()), int(miss[chosen].sum()), where(row),
                         f"{row[predicted] * 1e12:.3f}", f"{row[measured] * 1e12:.3f}", f"{row[bound] * 1e12:.3f}",
                         f"{worst_share:.2f}"])
    return rows


def change_rows(cells, gates):
    frame, miss, share, gated = gates["change"]
    rows = []
    for cell in cells:
        own = frame["cell"] == cell
        chosen = own & gated
        if not chosen.any():
            rows.append([short(cell), 0, int((own & ~gated).sum()), 0, "", "every arc left out"])
            continue
        row, worst_share = worst(frame[chosen], share[chosen])
        rows.append([short(cell), int(chosen.sum()), int((own & ~gated).sum()), int(miss[chosen].sum()),
                     f"{worst_share:.2f}",
                     f"{where(row)}: {row['predicted_change'] * 1e12:+.3f} ps predicted, "
                     f"{row['measured_change'] * 1e12:+.3f} ps measured"])
    return rows


def pending_rows(key, summary, gates, commit):
    """One pending row an arc and statistical gate that misses, sorted by arc and gate.

    An arc that check.json leaves out counts as any other, with the figures the check
    measured, so that its row can be compared with the one that leaves it out.
    """
    dl, dw = summary["point"]
    command = f"observedsigma check --at dl={dl:g},dw={dw:g} --samples {summary['samples']}"
    if summary.get("arc_list_file"):
        command += f" --arcs {summary['arc_list_file']}"
    run = (f"(`{command}` in the mission run at commit {commit} (reports/check_{point_tag(dl, dw)}_mission.md), "
           f"M = {summary['entries']}, z = {summary['z']:.3f})")
    rows = []
    for gate in STATISTICAL_GATES:
        frame, miss, share, _ = gates[gate]
        predicted, measured, style = ROW_FIGURES[gate]
        for arc in sorted(set(frame.loc[miss, "arc"])):
            own = frame["arc"] == arc
            row, worst_share = worst(frame[own], share[own])
            entry = (f"{row['table']} at {row['slew'] * 1e12:g} ps, {row['load'] * 1e15:.3g} fF: "
                     f"{style.format(row[predicted] * 1e12)} ps predicted against "
                     f"{style.format(row[measured] * 1e12)} ps measured")
            name = f"{key}:{arc}:{gate}"
            rows.append((arc, gate, f"{name:<{ROW_COLUMN - 1}} misses {int(miss[own].sum())} of {int(own.sum())} "
                                    f"entries, worst {worst_share:.2f} of its bound ({entry}) {run}"))
    return [text for _, _, text in sorted(rows)]


def gate_figure(frame, miss, share, left_out):
    """misses/entries and worst share of one arc at one gate, or '-' where the gate does not judge it."""
    if frame.empty:
        return "-", False
    if left_out is not None:
        return f"{left_out['misses']}/{left_out['entries']}, {left_out['worst_share']:.2f}, left out", True
    misses = int(miss.sum())
    return f"{misses}/{len(frame)}, {float(share.max()):.2f}", misses > 0


def arc_rows(cell, gates, left_out):
    """One row an arc and input pin of a checked cell, with its result and its figures at each gate."""
    direct = gates["direct"][0]
    own = direct["cell"] == cell
    pins = own & direct["table"].str.endswith("_capacitance")
    arcs = set(direct.loc[own & ~pins, "arc"])
    for gate in STATISTICAL_GATES:
        frame = gates[gate][0]
        arcs |= set(frame.loc[frame["cell"] == cell, "arc"])
    rows, holding = [], 0
    for arc in sorted(arcs):
        figures, missed = [], []
        for gate in GATES:
            frame, miss, share, gated = gates[gate]
            chosen = (frame["cell"] == cell) & (frame["arc"] == arc)
            if gate == "direct":
                chosen &= ~pins
            text, failed = gate_figure(frame[chosen], miss[chosen], share[chosen], left_out.get((arc, gate)))
            figures.append(text)
            if failed:
                missed.append(gate + (" (left out)" if (arc, gate) in left_out else ""))
        holding += not missed
        rows.append([arc, "holds" if not missed else "misses " + ", ".join(missed)] + figures)
    for pin in sorted(set(direct.loc[pins, "arc"])):
        chosen = pins & (direct["arc"] == pin)
        text, failed = gate_figure(direct[chosen], direct["miss"][chosen], direct["share"][chosen], None)
        holding += not failed
        rows.append([f"input capacitance of {pin}", "misses direct" if failed else "holds", text, "-", "-", "-"])
    return rows, holding


# Fixed sigma

def fixed_sigma_shares(node_stats):
    """{node: per-entry error in % of the node's sigma} of the centre node's sigma used at that node.

    This is the definition of check.fixed_sigma_errors, kept entry by entry.
    """
    keys = check.ENTRY_KEYS
    centre = node_stats[node_stats["node"] == CENTRE].set_index(keys)["sigma"]
    if centre.empty:
        raise MissionError(f"the node statistics have no centre node, {CENTRE}")
    found = {}
    for node, group in node_stats.groupby("node"):
        sigma = group.set_index(keys)["sigma"]
        if sigma.index.duplicated().any():
            raise MissionError(f"{node} holds an entry twice in the node statistics")
        share = (centre.reindex(sigma.index) / sigma - 1) * 100
        if share.isna().any():
            raise MissionError(f"{node} holds entries that the centre node lacks")
        found[node] = share
    return found


def fixed_sigma_summary(per_entry):
    rows = []
    for node, share in per_entry.items():
        size = share.abs()
        rows.append({"node": node, "entries": len(share), "median_pct": float(size.median()),
                     "largest_pct": float(size.max()),
                     "largest_entry": " ".join(str(part) for part in size.idxmax()[1:3])})
    return pd.DataFrame(rows)


def check_fixed(table_frame, per_entry):
    """Refuse a fixed_sigma.csv that does not summarise the per-entry errors of node_stats.csv."""
    summary = fixed_sigma_summary(per_entry).set_index("node")
    written = table_frame.set_index("node")
    if sorted(summary.index) != sorted(written.index):
        raise MissionError(f"fixed_sigma.csv lists the nodes {', '.join(sorted(written.index))}, but the node "
                           f"statistics hold {', '.join(sorted(summary.index))}")
    for node, row in summary.iterrows():
        other = written.loc[node]
        agree = (int(other["entries"]) == row["entries"] and other["largest_entry"] == row["largest_entry"]
                 and abs(other["median_pct"] - row["median_pct"]) < 1e-6
                 and abs(other["largest_pct"] - row["largest_pct"]) < 1e-6)
        if not agree:
            raise MissionError(f"fixed_sigma.csv at {node} does not agree with the node statistics")


# Figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def nominal_plot(frame, path):
    plt = pyplot()
    cells = sorted(frame["cell"].unique())
    columns = min(4, len(cells))
    lines = math.ceil(len(cells) / columns)
    figure, axes = plt.subplots(lines, columns, figsize=(3.2 * columns, 2.6 * lines), squeeze=False, sharex=True)
    bins = np.linspace(-60, 60, 49)
    for axis, cell in zip(axes.flat, cells):
        chosen = frame[frame["cell"] == cell]
        for name in report.TABLES:
            values = chosen.loc[chosen["table"] == name, "error_pct"].clip(-60, 60)
            axis.hist(values, bins=bins, histtype="step", linewidth=1.2, label=name)
        axis.axvline(0, color="black", linewidth=0.5)
        axis.set_title(short(cell), fontsize=9)
        axis.tick_params(labelsize=7)
    for axis in axes.flat[len(cells):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("own - kit, % of kit", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("entries", fontsize=8)
    axes.flat[0].legend(fontsize=6)
    figure.suptitle("Nominal against the kit's tables, clipped at +/-60 %", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def fixed_plot(per_entry, path):
    plt = pyplot()
    nodes = sorted(per_entry)
    figure, axis = plt.subplots(figsize=(1.6 * len(nodes) + 2, 4))
    spread = np.random.default_rng(1)
    for index, node in enumerate(nodes):
        share = per_entry[node]
        delay = share.index.get_level_values("table").str.startswith("cell_")
        for chosen, colour, label in ((delay, "C0", "delay"), (~delay, "C1", "transition")):
            values = share.to_numpy()[chosen]
            axis.scatter(index + spread.uniform(-0.25, 0.25, len(values)), values, s=6, color=colour, alpha=0.6,
                         label=label if index == 0 else None)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xticks(range(len(nodes)), nodes, fontsize=8)
    axis.set_ylabel("centre sigma - own sigma, % of own")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# Report text

def run_section(steps, summary, doe, nodes):
    rows = [[f"`{row['command'].replace('|', chr(92) + '|')}`",
             f"{row['transients']:,}" if row["transients"] is not None else "",
             f"{row['seconds']:,.0f}", f"{row['core_s']:,.0f}", row["note"]] for row in steps]
    transients = sum(row["transients"] or 0 for row in steps)
    seconds, core = sum(row["seconds"] for row in steps), sum(row["core_s"] for row in steps)
    rows.append(["total", f"{transients:,}", f"{seconds:,.0f}", f"{core:,.0f}", f"{core / 3600:.2f} core-hours"])

    def core_text(value):
        return f"{value:,.1f}" if value is not None else "not counted (Dask)"

    stage_rows = [["doe", f"{doe['transients']:,}", core_text(doe["core_seconds"])]]
    stage_rows += [[f"mc at {node}", f"{found['transients']:,}", core_text(found["core_seconds"])]
                   for node, found in nodes.items()]
    stage_rows.append(["check", f"{sum(summary['transients'].values()):,} ("
                       + ", ".join(f"{count:,} {name}" for name, count in summary["transients"].items()) + ")",
                       core_text(summary["core_seconds"])])
    refused = [f"- {short(cell)} at {node}: {'; '.join(reasons)}"
               for node, lost in doe["refused_cells"].items() for cell, reasons in lost.items()]
    swaps = [f"- {message}" for message in doe["level_swaps"]]
    doe_text = ("The DoE refused no cell at any node and swapped no level." if not refused and not swaps else
                "\n".join((["The DoE refused these cells at these nodes:", ""] + refused + [""] if refused else [])
                          + (["The DoE swapped these levels:", ""] + swaps if swaps else [])).strip())
    return f"""## Run

Each command of the run is listed with its wall time and its core time, as the run's log gave them. Rows without a transient count ran no transients of their own or did not count them.

{table(rows, ['command', 'transients', 's', 'core-s', 'note'])}

Each stage also records what it ran itself. A stage that found finished runs in the build reused them and counts them as zero, so these counts can fall short of the table above.

{table(stage_rows, ['stage', 'transients', 'core-s'])}

{doe_text}
"""


def nominal_section(frame, picture):
    overall, by_cell, by_table = report.medians(frame)
    size = frame.assign(abs_pct=frame["error_pct"].abs())
    kinds = size.groupby("table")["abs_pct"].median()

    def kind(values, name):
        return f"{values[name]:.1f}" if name in values.index and not pd.isna(values[name]) else "none"

    rows = [[short(cell), int(row["count"]), f"{row['median']:.1f}"] + [kind(by_table.loc[cell], name)
                                                                         for name in report.TABLES]
            for cell, row in by_cell.iterrows()]
    rows.append(["all cells", len(frame), f"{overall:.1f}"] + [kind(kinds, name) for name in report.TABLES])
    verdict = "within" if overall <= NOMINAL_LIMIT_PCT else "above"
    return f"""## Nominal against the kit's tables

Each entry is one delay or transition of the nominal library against the kit's table at the same index, as signoff pairs them, and its error is (own - kit) / kit. The specification allows a median absolute error of {NOMINAL_LIMIT_PCT:g} % for plain netlists, which carry no wiring capacitance.

The median absolute error over all {len(frame):,} entries is {overall:.1f} %, {verdict} the limit. The table gives the median absolute error in % for each cell and table kind.

{table(rows, ['cell', 'entries', 'median'] + list(report.TABLES))}

Each panel of the figure shows one cell's errors for each table kind. Errors beyond 60 % are drawn at 60 %.

![Errors of the nominal library against the kit]({picture.name})
"""


def statistical_section(summary, frames, gates, entries, z):
    cells = summary["cells"]
    samples = summary["samples"]
    class_rows = [[short(row.cell), row.kind, row.edge, int(row.m), f"{row.z:.3f}", f"{row.s:.4f}",
                   f"{row.figure_share * 100:.1f} %", int(row.sigma_misses), int(row.mean_misses)]
                  for row in frames["classes"].itertuples()]
    judged = {gate: int(gates[gate][3].sum()) for gate in ("sigma", "mean")}
    misses = summary["misses"]
    verdict = ("Every gated entry lies within its bound." if not misses["sigma"] and not misses["mean"] else
               f"{misses['sigma']} sigma and {misses['mean']} mean entries miss their bounds.")
    return f"""## Mean and sigma at the point

The predicted library at the point is compared with an independent Monte Carlo run of {samples} samples from seed {summary['seed']}, at every entry of the statistical grid and at one entry between its indices. The sigma gate judged {judged['sigma']} entries and the mean gate {judged['mean']}, leaving out the arcs named under Arcs by cell. {verdict}

The sigma of an entry must lie within its figure of the measured sigma. The figure is z x sqrt(2) x s x sigma, where sigma is the measured sigma and s = sqrt(2/(n - 1) + k/n) / 2 is the relative standard error of an n-sample sigma with excess kurtosis k. Both sigmas are {samples}-sample estimates, which gives the factor sqrt(2). The mean of an entry must lie within 5 % or 2 ps, whichever is larger, of the predicted table, plus z x sigma / sqrt(n) for the noise of the mean.

The same z serves every statistical entry of the check. With M entries, z = Phi^-1(1 - 0.025/M) holds the whole family to a two-sided confidence of 95 %. Here M = {entries} (twice the {len(frames['sigma'])} entries of the independent run, for sigma and mean, and the {len(frames['change'])} entries of the paired run), so z = {z:.4f}.

The table gives the worst gated entry of each cell for each gate. Values are in ps, and the share is the error as a share of the bound.

{table(statistical_rows(cells, gates), ['cell', 'gate', 'entries', 'misses', 'worst entry', 'predicted', 'measured', 'bound', 'share'])}

If you need one figure for a whole class (cell, table kind and output edge), the table below gives m entries, z, s at the class's widest entry, and that entry's figure z x sqrt(2) x s as a share of sigma.

{table(class_rows, ['cell', 'kind', 'edge', 'm', 'z', 's', 'figure', 'sigma misses', 'mean misses'])}
"""


def direct_section(frames, misses):
    verdict = ("Every entry lies within its bound." if not misses else f"{misses} entries miss their bounds.")
    return f"""## Delay, transition and capacitance against direct runs

Every entry of every arc was simulated at the point without mismatch, on netlists shifted to the point. The bound is 5 % or 2 ps, whichever is larger, and 2 % for input capacitance. {verdict} The table gives the worst entry of each cell and table.

{table(direct_rows(frames['direct']), ['cell', 'table', 'entries', 'misses', 'worst error', 'share of bound', 'entry'])}
"""


def change_section(summary, gates):
    gated = int(gates["change"][3].sum())
    misses = summary["misses"]["change"]
    verdict = "Every gated entry lies within its bound." if not misses else f"{misses} gated entries miss their bounds."
    return f"""## Change of sigma from the centre node

A second run at the point used the nodes' own seeds, so each sample draws the same standard normals at the point and at every node. The predicted change of sigma from the centre node must match the measured change within z times the standard error of the paired difference sigma(point) - sigma(centre). The gate judged {gated} entries. {verdict}

{table(change_rows(summary['cells'], gates), ['cell', 'gated entries', 'left out', 'misses', 'worst share', 'worst entry'])}
"""


def fixed_section(frames, picture):
    rows = [[row.node, int(row.entries), f"{row.median_pct:.2f}", f"{row.largest_pct:.2f}", row.largest_entry]
            for row in frames["fixed"].itertuples()]
    return f"""## Fixed-sigma error at every node

A library that kept the centre node's sigma everywhere would make the error below at each node, as a share of that node's own sigma. This figure is reported and not gated. The centre node's error is zero by construction.

{table(rows, ['node', 'entries', 'median (%)', 'largest (%)', 'largest at'])}

The figure shows the error of every entry at each node. Its points are the entries that the table summarises.

![Error of the centre node's sigma at every node]({picture.name})
"""


def arcs_section(summary, gates, left_out):
    parts = []
    for cell in summary["cells"]:
        rows, holding = arc_rows(cell, gates, left_out)
        parts.append(f"### {short(cell)}\n\n{holding} of {len(rows)} arcs and pins hold every gate.\n\n"
                     + table(rows, ["arc", "result"] + list(GATES)))
    for cell, reason in summary["unserved_cells"].items():
        parts.append(f"### {short(cell)}\n\n{short(cell)} was not checked at this point, because {reason}. "
                     f"It has no arcs in this report.")
    listed = f" (`{summary['left_out_list']}`)" if summary["left_out_list"] else ""
    arc_list = summary.get("arc_list_file")
    dash = (f"A dash marks a statistical gate that does not judge the arc, because the arc is not on the build's "
            f"arc list{' (`' + arc_list + '`)' if arc_list else ''}.")
    return f"""## Arcs by cell

An arc holds when no entry misses any gate that judges it. An arc left out of a gate by the list of pending arcs{listed} counts as missing that gate, with the figures that the check measured. Each gate gives misses/entries and the worst share of the bound. {dash} Input capacitance is judged by the direct gate alone.

""" + "\n\n".join(parts) + "\n"


FOR_USE_COLUMNS = ["cell", "arcs in the check", "kept with sigma", "kept without sigma", "default arcs",
                   "left out as pending", "left out off the list"]


def article(word):
    return ("an " if word[:1].lower() in "aeiou" else "a ") + word


def for_use_section(summary, frames, left_out, library_path, for_use, path_sigma, mapping, sample):
    checked = checked_arcs(frames)
    held = [short(cell) for cell in summary["cells"] if cell in for_use]
    absent = [short(cell) for cell in summary["cells"] if cell not in for_use]
    pending = {arc for arc, _ in left_out}
    listed = summary["arc_list"]
    rows = []
    for cell in summary["cells"]:
        arcs = for_use[cell]["arcs"] if cell in for_use else {}
        names = checked.get(cell, set())
        dropped = names - set(arcs)
        off_list = len(dropped - pending - set(listed)) if listed is not None else 0
        rows.append([short(cell), len(names), sum(arcs.values()), len(arcs) - sum(arcs.values()),
                     for_use[cell]["defaults"] if cell in for_use else 0, len(dropped & pending), off_list])
    absent_text = f" {sentence_list(absent)} {'is' if len(absent) == 1 else 'are'} not in it." if absent else ""
    sample_note = (f"\n\nThe cell group of {short(sample[0])} in the prediction with every arc (`{sample[1].name}`) is "
                   f"given as written in `{sample[2].name}`, beside this report." if sample else "")

    # path sigma
    edges = path_sigma["rows"]
    missed = [edge for edge in EDGES if edges[edge]["verdict"] == "miss"]
    path_verdict = ("Both input edges lie within their bounds." if not missed else
                    f"The input {' and '.join(missed)} {'edge misses its' if len(missed) == 1 else 'edges miss their'} "
                    f"bound.")
    path_table = table([[edges[edge][column] for column in PATH_COLUMNS] for edge in EDGES], list(PATH_COLUMNS))
    arcs = sentence_list(list(dict.fromkeys(path_sigma["arcs"])))

    # mapping
    if mapping["status"] == 0:
        counts = ", ".join(f"{short(cell)} x{count}" for cell, count in mapping["counts"].items())
        mapping_text = (f"`python -m observedsigma.mapping` maps {mapping['design']} onto {mapping['cells']} cells of "
                        f"{mapping['kinds']} library cells of the library for use ({counts}).")
    else:
        want = (f"\n\nThe mapping fails for want of {article(mapping['want'])}, which abc needs and the library for "
                f"use lacks." if mapping["want"] else "")
        mapping_text = (f"`python -m observedsigma.mapping` cannot map the design onto the library for use and exits "
                        f"with {mapping['status']}, giving this reason:\n\n> {mapping['reason']}{want}")

    return f"""## Library for use

The library for use (`{library_path.name}`) is the prediction at the point without the arcs that the list of pending arcs leaves out, as `observedsigma predict --leave-out` writes it. It holds {sentence_list(held)}.{absent_text} The table gives the timing arcs of each checked cell in the check and how many of them the library keeps with and without sigma tables. An arc is left out when the list of pending arcs names it, or when it is off the build's arc list, because then no gate judged its sigma. Default arcs, which the library builds again from the kept arcs of a pin, are counted apart.

{table(rows, FOR_USE_COLUMNS)}{sample_note}

### Path sigma

`{path_sigma['command']}` compared OpenSTA's path sigma on the library for use with a Monte Carlo of the same chain in ngspice. The chain {path_sigma['chain']} runs {path_sigma['stages']} at {path_sigma['slew']} ps input slew and {path_sigma['load']} fF load, through {arcs}. {path_verdict} The table is the path report's own, and its bound is z x sqrt(2) x s x sigma_MC.

{path_table}

### Mapping

{mapping_text}
"""


def sample_text(name, lib, summary, commit, left_out):
    """The cut cell group after a comment naming its library, command and commit."""
    dl, dw = summary["point"]
    left = sorted({arc for arc, _ in left_out if arc.split("__")[0] == short(name)})
    gates = sorted({gate for arc, gate in left_out if arc in left})
    listed = f" ({summary['left_out_list']})" if summary["left_out_list"] else ""
    left_text = (f", and {sentence_list(left)} {'misses' if len(left) == 1 else 'miss'} the check's "
                 f"{sentence_list(gates)} {'gate' if len(gates) == 1 else 'gates'} and "
                 f"{'is' if len(left) == 1 else 'are'} left out of the library for use{listed}" if left else "")
    return (f"/* The {name} cell group of {Path(lib).name}, written by observedsigma predict --at dl={dl:g},dw={dw:g} "
            f"--out build/lvf/ at commit {commit} in the mission run, and cut out by reports/mission.py. It is the "
            f"mission run's prediction with every arc, which the check judges{left_text} */\n")


def intro(summary, commit, check_report, check_commit, out_dir, nominal_overall):
    dl, dw = summary["point"]
    cells = sentence_list([short(cell) for cell in summary["cells"]])
    unserved = summary["unserved_cells"]
    unserved_text = "".join(f" {short(cell)} was not checked, because {reason}." for cell, reason in unserved.items())
    nodes = sentence_list(f"{node} (weight {weight:.2f})" for node, weight in summary["weights"].items())
    seeds = f"{summary['node_seed']} to {summary['node_seed'] + summary['node_samples'] - 1}"
    misses = summary["misses"]
    return f"""# Mission acceptance at dl={dl:g}, dw={dw:g}

This report gives the acceptance figures of the run made at commit {commit}, which checked {cells} at the point dl={dl:g}, dw={dw:g}.{unserved_text} Sigma at the point is taken from the nodes {nodes}, whose Monte Carlo runs drew {summary['node_samples']} samples each from seeds {seeds}. The check's independent run drew {summary['samples']} samples from seed {summary['seed']}, and its paired run reused the nodes' seeds. The nominal median error against the kit is {nominal_overall:.1f} %, and the check counts {misses['direct']} direct, {misses['sigma']} sigma, {misses['mean']} mean and {misses['change']} change misses among the entries it gates. The check wrote its own report (`{check_report.name}`, in the run's report folder) at commit {check_commit}; its figures are repeated below.
"""


# Main

def read_commit(text):
    if not re.fullmatch(r"[0-9a-f]{7,40}", text):
        raise MissionError(f"--commit must be a commit hash of 7 to 40 hex digits, not {text!r}")
    return text


def judge_build(summary, frames):
    """Each gate's rows and shares, M and z, and the left-out rows, once the check's outputs agree."""
    check_cells(summary, frames)
    gates = shares(frames)
    check_flags(gates)
    check_misses(summary, gates)
    entries, z = check_z(summary, frames)
    try:
        check.gate_arc_counts(frames["sigma"], frames["change"])
    except StageError as error:
        raise MissionError(str(error)) from error
    return gates, entries, z, left_out_rows(summary, gates)


def build_rows(arguments, log):
    build = Path(arguments.build)
    commit = read_commit(arguments.commit)
    if not ROW_KEY.fullmatch(arguments.rows):
        raise MissionError(f"--rows takes a key of lower-case letters, digits and dashes, not {arguments.rows!r}")
    if not build.is_dir():
        raise MissionError(f"the build folder {build} is missing")
    summary, _, frames, _ = read_build(build)
    gates, entries, z, left_out = judge_build(summary, frames)
    rows = pending_rows(arguments.rows, summary, gates, commit)
    log(f"mission: M = {entries}, z = {z:.4f}, {len(left_out)} left-out arcs and gates, {len(rows)} arcs and gates "
        f"that miss")
    return rows


def build_report(arguments):
    build, out = Path(arguments.build), Path(arguments.out)
    commit = read_commit(arguments.commit)
    if out.suffix != ".md":
        raise MissionError(f"--out must name a .md file, not {out}")
    if not build.is_dir():
        raise MissionError(f"the build folder {build} is missing")

    # inputs
    steps = read_steps(Path(arguments.steps))
    reference = report.read_reference(arguments.reference)
    unknown = sorted(set(reference["table"]) - set(report.TABLES))
    if unknown:
        raise MissionError(f"{arguments.reference} holds the table {unknown[0]}, which is no delay or transition")
    summary, doe, frames, nodes = read_build(build)
    dl, dw = summary["point"]
    tag = point_tag(dl, dw)
    check_report, check_commit = read_check_report(Path(arguments.check_report), tag)
    print(f"mission: check at {tag}, {len(frames['direct'])} direct, {len(frames['sigma'])} sigma and "
          f"{len(frames['change'])} change entries; nominal, {len(reference)} entries")

    # consistency
    gates, entries, z, left_out = judge_build(summary, frames)
    per_entry = fixed_sigma_shares(frames["node_stats"])
    check_fixed(frames["fixed"], per_entry)
    print(f"mission: M = {entries}, z = {z:.4f}, {len(left_out)} left-out arcs and gates, "
          f"{len(per_entry)} nodes of fixed sigma")

    # library for use, its path sigma and its mapping
    for_use_path = Path(arguments.for_use)
    for_use = read_for_use(for_use_path, tag, checked_arcs(frames), {arc for arc, _ in left_out},
                           summary["arc_list"])
    path_sigma = read_path_report(arguments.path_report, for_use_path, for_use)
    mapping = read_mapping_log(arguments.mapping_log, for_use)
    kept = sum(len(cell["arcs"]) for cell in for_use.values())
    with_sigma = sum(sum(cell["arcs"].values()) for cell in for_use.values())
    print(f"mission: library for use, {len(for_use)} cells, {with_sigma} of {kept} arcs with sigma; path sigma "
          + ", ".join(f"{edge} {path_sigma['rows'][edge]['verdict']}" for edge in EDGES) + "; mapping "
          + ("passes" if mapping["status"] == 0 else f"exits with {mapping['status']}"))

    # sample of the prediction with every arc
    sample = None
    if arguments.sample_cell:
        name, group = read_sample(arguments.lib, arguments.sample_cell, tag)
        sample_path = out.with_name(f"lvf_sample_{short(name)}.lib")
        sample = (name, Path(arguments.lib), sample_path,
                  sample_text(name, arguments.lib, summary, commit, left_out) + group + "\n")
        print(f"mission: sample of {short(name)} from {Path(arguments.lib).name}")

    # text
    nominal_picture = out.with_name(f"{out.stem}_nominal.png")
    fixed_picture = out.with_name(f"{out.stem}_fixed_sigma.png")
    overall = report.medians(reference)[0]
    text = "\n".join([
        intro(summary, commit, check_report.resolve(), check_commit, out.parent.resolve(), overall),
        run_section(steps, summary, doe, nodes) + run_note(arguments.run_note),
        nominal_section(reference, nominal_picture),
        statistical_section(summary, frames, gates, entries, z),
        direct_section(frames, summary["misses"]["direct"]),
        change_section(summary, gates),
        fixed_section(frames, fixed_picture),
        arcs_section(summary, gates, left_out),
        for_use_section(summary, frames, left_out, for_use_path, for_use, path_sigma, mapping, sample),
    ])
    return out, text, reference, per_entry, nominal_picture, fixed_picture, sample


def run_note(path):
    """The operator's own paragraphs on the run, placed under its tables, or nothing without a file."""
    if path is None:
        return ""
    path = Path(path)
    if not path.is_file():
        raise MissionError(f"the run note {path} is missing")
    text = path.read_text().strip()
    if not text or text.startswith("#"):
        raise MissionError(f"the run note {path} must hold paragraphs without a heading")
    return "\n" + text + "\n"


def write_outputs(out, text, reference, per_entry, nominal_picture, fixed_picture, sample):
    """Write both figures, the sample and then the report, and remove what was written if any step fails."""
    out.parent.mkdir(parents=True, exist_ok=True)
    written = []
    staged = out.with_name(out.name + ".part")
    try:
        nominal_plot(reference, nominal_picture)
        written.append(nominal_picture)
        fixed_plot(per_entry, fixed_picture)
        written.append(fixed_picture)
        if sample:
            written.append(sample[2])
            sample[2].write_text(sample[3])
        staged.write_text(text)
        os.replace(staged, out)
    except BaseException:
        for path in written + [staged]:
            path.unlink(missing_ok=True)
        raise


REPORT_OPTIONS = ("check_report", "reference", "steps", "out", "for_use", "path_report", "mapping_log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mission acceptance report of a checked build, or with "
                                                 "--rows the pending rows of its misses.")
    parser.add_argument("--build", required=True, help="the build folder")
    parser.add_argument("--commit", required=True, help="the commit the run was made at")
    parser.add_argument("--check-report", help="the folder of the check's own report")
    parser.add_argument("--reference", help="signoff's models/reference.tt.csv")
    parser.add_argument("--steps", help="tab-separated commands of the run")
    parser.add_argument("--out", help="the report, check_<point>_mission.md")
    parser.add_argument("--for-use", metavar="LIB", help="the library for use that predict --leave-out wrote")
    parser.add_argument("--path-report", metavar="FILE",
                        help="the report of python -m observedsigma.paths LIB --sigma --monte-carlo on it")
    parser.add_argument("--mapping-log", metavar="FILE",
                        help="the output of python -m observedsigma.mapping LIB, then a line exit N")
    parser.add_argument("--sample-cell", metavar="CELL",
                        help="write lvf_sample_<cell>.lib beside the report, cut from --lib")
    parser.add_argument("--lib", metavar="LIB", help="the prediction with every arc, for --sample-cell")
    parser.add_argument("--run-note", metavar="FILE",
                        help="paragraphs on the run to place under its tables, such as what it reused")
    parser.add_argument("--rows", metavar="KEY",
                        help="print a row KEY:<arc>:<gate> for each arc and statistical gate that misses, and "
                             "write nothing")
    arguments = parser.parse_args(argv)
    options = {name: getattr(arguments, name) for name in REPORT_OPTIONS + ("sample_cell", "lib")}
    if arguments.rows is not None:
        given = [name for name, value in options.items() if value is not None]
        if given:
            parser.error(f"--rows prints rows and writes nothing, so it takes no --{given[0].replace('_', '-')}")
    else:
        missing = [name for name in REPORT_OPTIONS if options[name] is None]
        if missing:
            parser.error("the report needs " + ", ".join("--" + name.replace("_", "-") for name in missing))
        if (arguments.sample_cell is None) != (arguments.lib is None):
            parser.error("--sample-cell and --lib go together")

    # rows go to stdout alone, so that they can be appended to a pending list
    if arguments.rows is not None:
        def log(line):
            print(line, file=sys.stderr)

        log(f"mission: reading {arguments.build} for the {arguments.rows} rows")
        try:
            rows = build_rows(arguments, log)
        except MissionError as error:
            print(f"mission: {error}", file=sys.stderr)
            return 1
        for row in rows:
            print(row)
        return 0

    print(f"mission: reading {arguments.build} for {arguments.out}")
    try:
        written = build_report(arguments)
        write_outputs(*written)
    except (MissionError, report.ReportError) as error:
        print(f"mission: {error}", file=sys.stderr)
        return 1
    out, _, _, _, nominal_picture, fixed_picture, sample = written
    names = [nominal_picture.name, fixed_picture.name] + ([sample[2].name] if sample else [])
    print(f"mission: wrote {out}, {sentence_list(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
