# Fit: response surface and node statistics
import json
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import liberty, stage, tables
from .interpolate import TERMS, fit_surface, node_levels, node_name, supported_terms
from .sampling import statistical_indices
from .stage import StageError

ENTRY_KEYS = ("cell", "arc", "pin", "table", "slew", "load")
CAPACITANCE_TABLES = ("rise_capacitance", "fall_capacitance")
RESIDUAL_SHARE = 0.25
STATS_KEYS = ("cell", "arc", "table", "slew", "load")
OUTPUTS = ("surface.csv", "residuals.csv", "node_stats.csv", "fit.json")


# Response surface

def entry_bound(table, value):
    """A quarter of the bound that an entry is checked to: the arc bound, or 2 % for capacitance."""
    if table in CAPACITANCE_TABLES:
        return RESIDUAL_SHARE * tables.CAPACITANCE_ERROR_PCT / 100 * abs(value)
    return RESIDUAL_SHARE * tables.arc_bound(value)


# DoE node values

def numbers(frame, column, path):
    """A column as finite floats, naming the file and the first value that is not one."""
    if column not in frame.columns:
        raise StageError(f"{path.parent.name}: {path} has no {column} column")
    values = pd.to_numeric(frame[column], errors="coerce").astype(float)
    bad = ~np.isfinite(values.to_numpy())
    if bad.any():
        raise StageError(f"{path.parent.name}: {column} {frame[column].iloc[int(np.argmax(bad))]!r} in {path} "
                         f"is not a finite number")
    return values

def node_entries(folder):
    """Every table entry and input capacitance of one DoE node, one row each."""
    paths = [folder / name for name in ("manifest.json", "points.csv", "capacitance.csv")]
    for path in paths:
        if not path.is_file():
            raise StageError(f"{folder.name}: {path} is missing, so the node's run is not finished")
    points = pd.read_csv(paths[1], keep_default_na=False)
    capacitance = pd.read_csv(paths[2], keep_default_na=False)
    rows = []
    for column in ("delay", "transition"):
        frame = pd.DataFrame({
            "cell": points["cell"], "arc": points["arc"], "pin": points["input"],
            "table": [tables.table_name(column, out) for out in points["out_edge"]],
            "slew": numbers(points, "slew", paths[1]), "load": numbers(points, "load", paths[1]),
            "value": numbers(points, column, paths[1])})
        rows.append(frame)
    for table in CAPACITANCE_TABLES:
        rows.append(pd.DataFrame({"cell": capacitance["cell"], "arc": "", "pin": capacitance["pin"],
                                  "table": table, "slew": 0.0, "load": 0.0,
                                  "value": numbers(capacitance, table, paths[2])}))
    frame = pd.concat(rows, ignore_index=True)
    repeated = frame.duplicated(list(ENTRY_KEYS))
    if repeated.any():
        first = frame[repeated].iloc[0]
        raise StageError(f"{folder.name}: {first['arc'] or first['pin']} {first['table']} at "
                         f"{first['slew']:g} s, {first['load']:g} F appears twice")
    return frame


def node_matrix(doe_dir, nodes, cells):
    """Entries (rows) by node (columns), refusing a node that lacks an entry or has a stranger."""
    frames = {}
    for node in nodes:
        frame = node_entries(doe_dir / node)
        frames[node] = frame[frame["cell"].isin(cells)].set_index(list(ENTRY_KEYS))["value"]
    centre = frames.get("node_0_0")
    if centre is None:
        raise StageError(f"{doe_dir} has no centre node, node_0_0")
    for node, values in frames.items():
        missing = centre.index.difference(values.index)
        if len(missing):
            cell, arc, pin, table, slew, load = missing[0]
            raise StageError(f"{node} lacks {len(missing)} entries that the centre node holds, the first "
                             f"{arc or pin} {table} at {slew:g} s, {load:g} F")
        extra = values.index.difference(centre.index)
        if len(extra):
            cell, arc, pin, table, slew, load = extra[0]
            raise StageError(f"{node} holds {arc or pin} {table} at {slew:g} s, {load:g} F, "
                             f"which the centre node lacks")
    matrix = pd.concat({node: frames[node].reindex(centre.index) for node in nodes}, axis=1)
    return matrix


def surface_frames(matrix, nodes):
    """The surface of every entry, and its residual at every node."""
    levels = [node_levels(node) for node in nodes]
    terms, dropped = supported_terms(levels)
    values = matrix[nodes].to_numpy(dtype=float).T
    coefficients, residuals = fit_surface(levels, values, terms)

    surface = matrix.index.to_frame(index=False)
    for number, term in enumerate(terms):
        surface[f"c_{term}"] = coefficients[number]
    surface["dropped"] = " ".join(sorted(dropped))

    rows = []
    keys = matrix.index.to_frame(index=False)
    for number, node in enumerate(nodes):
        frame = keys.copy()
        frame["node"], frame["dl"], frame["dw"] = node, levels[number][0], levels[number][1]
        frame["value"] = values[number]
        frame["residual"] = residuals[number]
        frame["bound"] = [entry_bound(table, value) for table, value in zip(frame["table"], frame["value"])]
        rows.append(frame)
    residual_frame = pd.concat(rows, ignore_index=True)
    residual_frame["over"] = residual_frame["residual"].abs() > residual_frame["bound"]
    return surface, residual_frame, terms, dropped


# Node statistics

def expected_entries(arcs, nominal_indices, grid):
    """The statistical entries (arc, table, slew, load) that a node must hold for these arcs."""
    entries = set()
    for arc in arcs:
        slews, loads = nominal_indices[arc]
        for slew in statistical_indices(slews, grid):
            for load in statistical_indices(loads, grid):
                entries.update((arc, table, _key(slew), _key(load)) for table in liberty.TABLES)
    return entries


def _key(value):
    """An index value rounded to twelve digits, so that values read from CSV and JSON compare equal."""
    return float(f"{float(value):.12g}")


def node_statistics(mc_dir, doe_nodes, nominal_indices, cells=None, every_arc=None, arc_list=None, log=print):
    """Statistics of every Monte Carlo node, refusing a node that is unfinished or differs, and
    a node for a cell whose listed arcs it does not hold in full.

    Every node must have finished and share the seed, sample count and statistical grid
    that the build's first run fixed, because the paired comparison of sigma needs them.
    A cell's listed arcs (every arc of every_arc without a list) must each hold the whole
    statistical grid at a node, or the node is refused for that cell alone. Entries of
    arcs off the list are not used.
    """
    mc_dir = Path(mc_dir)
    folders = sorted(folder for folder in mc_dir.glob("node_*") if folder.is_dir())
    if not folders:
        return pd.DataFrame(), {}
    record_path = mc_dir / "mc.json"
    if not record_path.is_file():
        raise StageError(f"{record_path} is missing, so the seed and count of {mc_dir} are not known")
    record = json.loads(record_path.read_text())

    frames, grids, failed, digests = [], {}, {}, {}
    for folder in folders:
        node = folder.name
        paths = {name: folder / name for name in ("manifest.json", "summary.json", "stats.csv", "samples.csv")}
        for path in paths.values():
            if not path.is_file():
                raise StageError(f"{node} is refused: {path} is missing, so its Monte Carlo run is not finished")
        if node not in doe_nodes:
            raise StageError(f"{node} is refused: it is not a characterised node of the DoE")
        manifest = json.loads(paths["manifest.json"].read_text())
        for key in ("seed", "samples"):
            if manifest.get(key) != record.get(key):
                raise StageError(f"{node} is refused: its {key} is {manifest.get(key)}, but the build's Monte "
                                 f"Carlo runs use {record.get(key)} ({record_path}), and nodes must share seeds "
                                 f"and counts for the paired comparison of sigma")
        grids[node] = manifest.get("stat_grid")
        digests[node] = stage.digest(paths["samples.csv"].read_bytes())
        failed[node] = json.loads(paths["summary.json"].read_text()).get("failed_cells") or {}
        frame = pd.read_csv(paths["stats.csv"], keep_default_na=False)
        for column in ("n", "sigma"):
            frame[column] = numbers(frame, column, paths["stats.csv"])
        if not (frame["sigma"] > 0).all():
            first = frame[~(frame["sigma"] > 0)].iloc[0]
            raise StageError(f"{node} is refused: the sigma of {first['arc']} {first['table']} at {first['slew']:g} s, "
                             f"{first['load']:g} F is not positive")
        short = frame[frame["n"] != record["samples"]]
        if len(short):
            first = short.iloc[0]
            raise StageError(f"{node} is refused: {first['arc']} {first['table']} at {first['slew']:g} s, "
                             f"{first['load']:g} F has {first['n']:g} of {record['samples']} samples")
        # a node's indices are judged on the arcs that it ran, and its missing arcs below, per cell
        arcs = sorted(manifest["arcs"]) if "arcs" in manifest else sorted(frame["arc"].unique())
        strangers = sorted(set(frame["arc"]) - set(arcs))
        if strangers:
            raise StageError(f"{node} is refused: its samples hold {strangers[0]}, which its manifest does not run")
        unknown = [arc for arc in arcs if arc not in nominal_indices]
        if unknown:
            raise StageError(f"{node} is refused: the nominal build has no arc {unknown[0]}")
        made_on = stage.digest(json.dumps({arc: nominal_indices[arc] for arc in arcs}, sort_keys=True))
        if manifest.get("indices") != made_on:
            raise StageError(f"{node} is refused: its runs were made on other table indices than the nominal "
                             f"build's")
        frame.insert(0, "node", node)
        frame.insert(1, "dl", node_levels(node)[0])
        frame.insert(2, "dw", node_levels(node)[1])
        frames.append(frame)

    # every node must take the same statistical grid
    first = folders[0].name
    for node, grid in grids.items():
        if grid != grids[first]:
            raise StageError(f"{node} is refused: its statistical grid ({grid}) differs from {first}'s "
                             f"({grids[first]})")
    grid = grids[first]

    # the listed arcs of each cell, which a node must hold in full to serve that cell
    table = pd.concat(frames, ignore_index=True)
    if cells is None:
        cells = sorted(table["cell"].unique())
    if every_arc is None:
        every_arc = sorted(table["arc"].unique())
    listed = list(arc_list) if arc_list is not None else list(every_arc)
    off_list = table[~table["arc"].isin(listed)]
    if len(off_list):
        log(f"fit: {off_list['arc'].nunique()} arcs of the Monte Carlo nodes are not on the build's arc list "
            f"and are not used, the first {off_list['arc'].iloc[0]}")
        table = table[table["arc"].isin(listed)]
    served, refused, kept = {}, {}, []
    for cell in cells:
        cell_arcs = [arc for arc in listed if stage.arc_cell(arc) == cell]
        wanted = expected_entries(cell_arcs, nominal_indices, grid)
        served[cell] = []
        for folder in folders:
            node = folder.name
            rows = table[(table["node"] == node) & (table["cell"] == cell)]
            held = set(zip(rows["arc"], rows["table"], map(_key, rows["slew"]), map(_key, rows["load"])))
            missing = sorted(wanted - held)
            if missing:
                arc, kind, slew, load = missing[0]
                reason = (f"its samples lack {len(missing)} of {len(wanted)} listed entries of this cell, the first "
                          f"{arc} {kind} at {slew:g} s, {load:g} F"
                          + (f", because {failed[node][cell]}" if cell in failed[node] else ""))
                refused.setdefault(node, {})[cell] = reason
                log(f"fit: {node} is refused for {cell}: {reason}")
                continue
            served[cell].append(node)
            kept.append(rows)
    table = pd.concat(kept, ignore_index=True) if kept else table.iloc[0:0]
    table["seed"], table["samples"] = record["seed"], record["samples"]
    return table, {"seed": record["seed"], "samples": record["samples"], "nodes": [folder.name for folder in folders],
                   "stat_grid": grid, "cells": served, "refused": refused, "arc_list": arc_list,
                   "samples_digests": digests}


# Sigma across the nodes

def sigma_forms(levels, node_cells, shape, log=print):
    """{cell: {"form", "nodes", "reason"}}: how sigma reaches a point from each cell's sampled nodes.

    A cell sampled at every node of the grid takes each sample as the tensor-product polynomial
    through the nodes (quadratic on three levels) and sigma over the samples. A cell with fewer
    sampled nodes, or without the middle node's sums that shape sigma between the statistical
    indices, has no form and is left out by name.
    """
    grid = [(dl, dw) for dl in levels["dl"] for dw in levels["dw"]]
    forms = {}
    for cell, nodes in node_cells.items():
        held = sorted(node_levels(node) for node in nodes)
        missing = [node_name(node) for node in grid if node not in held]
        reason = None
        if cell in shape.get("skipped", {}):
            reason = f"the DoE ran no linear sums of it at {shape['node']}, because {shape['skipped'][cell]}"
        elif cell not in shape.get("cells", []):
            reason = f"the DoE ran no linear sums of it at {shape['node']}"
        elif missing:
            reason = (f"it has Monte Carlo samples at {len(held)} of the grid's {len(grid)} nodes (not at "
                      f"{', '.join(missing)}), and sigma across the nodes is built for the whole grid alone "
                      f"(reports/node_forms.md)")
        forms[cell] = {"form": None if reason else "sample quadratic", "nodes": [node_name(node) for node in held],
                       "reason": reason}
        if reason:
            log(f"fit: {cell} has no sigma form, because {reason}")
    return forms


def shape_sums(doe_dir, shape, cells):
    """The middle node's linear sums on every entry of the cells' tables, refusing a garbled file."""
    if not shape.get("folder"):
        return pd.DataFrame(columns=[*STATS_KEYS, "linear"])
    path = doe_dir / shape["folder"] / "linear.csv"
    if not path.is_file():
        raise StageError(f"{path} is missing, so the DoE's linear sums at {shape['node']} are not finished")
    frame = pd.read_csv(path, keep_default_na=False)
    missing = [column for column in (*STATS_KEYS, "linear") if column not in frame.columns]
    if missing:
        raise StageError(f"{path} has no column {', '.join(missing)}")
    frame["linear"] = numbers(frame, "linear", path)
    if not (frame["linear"] > 0).all():
        first = frame[~(frame["linear"] > 0)].iloc[0]
        raise StageError(f"{path}: the linear sum of {first['arc']} {first['table']} at {first['slew']:g} s, "
                         f"{first['load']:g} F is not positive")
    return frame[frame["cell"].isin(cells)][[*STATS_KEYS, "linear"]]


def check_shape(statistics, sums, forms, shape):
    """Refuse sums at the middle node that lack an entry of the statistical grid of a cell with a form."""
    held = set(zip(sums["cell"], sums["arc"], sums["table"], map(_key, sums["slew"]), map(_key, sums["load"])))
    for row in statistics.itertuples():
        if (forms.get(row.cell) or {}).get("form") is None:
            continue
        if (row.cell, row.arc, row.table, _key(row.slew), _key(row.load)) not in held:
            raise StageError(f"the linear sums at {shape['node']} lack {row.arc} {row.table} at {row.slew:g} s, "
                             f"{row.load:g} F, which the Monte Carlo nodes hold")


# Stage

def nominal_library(build_dir, lib_name):
    return Path(build_dir) / "lib" / "nominal" / f"observedsigma__{lib_name}.lib"


def run_stage(build_dir="build", log=print):
    started = time.time()
    build_dir = Path(build_dir)
    doe_dir, out_dir = build_dir / "doe", build_dir / "fit"
    summary_path = doe_dir / "doe.json"
    if not summary_path.is_file():
        raise StageError(f"{summary_path} is missing; run `observedsigma doe` first")
    doe = json.loads(summary_path.read_text())
    if "shape" not in doe or "sums" in doe:
        raise StageError(f"{summary_path} was made by an earlier design, which ran linear sums at the nodes or left "
                         f"them to predict (--sums); run the same `observedsigma doe` command again, which reuses "
                         f"its finished nodes and runs the linear sums at the middle node alone, then "
                         f"`observedsigma fit`")
    nominal_manifest, indices, _ = stage.read_nominal(build_dir)
    if nominal_manifest["lib"] != doe["lib"] or not set(doe["cells"]) <= set(nominal_manifest["cells"]):
        raise StageError(f"{summary_path} was made for other cells or another corner than {build_dir / 'nominal'}")
    library = nominal_library(build_dir, doe["lib"])
    if not library.is_file():
        raise StageError(f"{library} is missing; run `observedsigma nominal` first")
    for node, reasons in doe.get("refused", {}).items():
        log(f"fit: {node} is refused by the DoE and left out: {reasons[0]}")

    # remove an earlier fit first, so that a fit that stops never leaves one behind
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in (*OUTPUTS, "residuals_over.csv"):
        (out_dir / name).unlink(missing_ok=True)

    # nodes of the DoE, checked against the DoE's own record, and the nodes that serve each cell
    nodes = list(doe["nodes"])
    node_cells = doe.get("node_cells") or {node: list(doe["cells"]) for node in nodes}
    for node in nodes:
        manifest_path = doe_dir / node / "manifest.json"
        if not manifest_path.is_file():
            raise StageError(f"{node} is missing: {manifest_path} does not exist, so the DoE run is not finished")
        manifest = json.loads(manifest_path.read_text())
        served = [cell for cell in doe["cells"] if cell in node_cells.get(node, [])]
        if node != "node_0_0" and (manifest.get("cells") != served or manifest.get("lib") != doe["lib"]):
            raise StageError(f"{node} was run for other cells or another corner than {summary_path} names")
    for node, lost in doe.get("refused_cells", {}).items():
        for cell, reasons in lost.items():
            log(f"fit: {node} is refused by the DoE for {cell} and left out of its surface: {reasons[0]}")
    cell_nodes = {cell: [node for node in nodes if cell in node_cells.get(node, [])] for cell in doe["cells"]}

    # response surface, one for each set of nodes that serves the same cells
    groups = {}
    for cell in doe["cells"]:
        groups.setdefault(tuple(cell_nodes[cell]), []).append(cell)
    surfaces, residual_frames, cell_terms, cell_dropped, no_freedom = [], [], {}, {}, {}
    for group_nodes, group_cells in groups.items():
        matrix = node_matrix(doe_dir, list(group_nodes), group_cells)
        group_surface, group_residuals, group_terms, group_dropped = surface_frames(matrix, list(group_nodes))
        surfaces.append(group_surface)
        residual_frames.append(group_residuals)
        for cell in group_cells:
            cell_terms[cell], cell_dropped[cell] = group_terms, group_dropped
            if len(group_nodes) <= len(group_terms):
                no_freedom[cell] = (f"its {len(group_nodes)} nodes leave no residual degree of freedom for the "
                                    f"{len(group_terms)} terms {', '.join(group_terms)}")
                log(f"fit: {cell} has no residual degree of freedom: {no_freedom[cell]}")
    terms = [term for term in TERMS if any(term in found for found in cell_terms.values())]
    surface = pd.concat(surfaces, ignore_index=True)
    for term in terms:
        surface[f"c_{term}"] = surface[f"c_{term}"].fillna(0.0) if f"c_{term}" in surface else 0.0
    surface = surface[[*ENTRY_KEYS, *(f"c_{term}" for term in terms), "dropped"]]
    residuals = pd.concat(residual_frames, ignore_index=True)
    dropped = {term: reason for found in cell_dropped.values() for term, reason in found.items()}
    for term, reason in dropped.items():
        log(f"fit: the term {term} is dropped for "
            f"{', '.join(cell for cell, found in cell_dropped.items() if term in found)}, because {reason}")
    over = residuals[residuals["over"]]
    surface.to_csv(out_dir / "surface.csv", index=False)
    residuals.to_csv(out_dir / "residuals.csv", index=False)
    over.to_csv(out_dir / "residuals_over.csv", index=False)
    log(f"fit: {len(surface)} entries on {len(nodes)} nodes in {len(groups)} node "
        f"{'set' if len(groups) == 1 else 'sets'} with the terms {', '.join(terms)}; "
        f"{len(over)} residuals of {len(residuals)} lie over a quarter of the bound (residuals_over.csv)")
    for row in over.reindex(over["residual"].abs().sort_values(ascending=False).index).head(10).itertuples():
        log(f"fit: residual {row.residual:+.4g} against {row.bound:.4g} at {row.node}: {row.arc or row.pin} "
            f"{row.table} at {row.slew:g} s, {row.load:g} F")

    # node statistics
    statistics, record = node_statistics(build_dir / "mc", set(nodes), indices, doe["cells"], doe.get("every_arc"),
                                         doe.get("arc_list"), log)
    statistics.to_csv(out_dir / "node_stats.csv", index=False)
    if record:
        log(f"fit: statistics of {len(record['nodes'])} nodes ({', '.join(record['nodes'])}), seed {record['seed']}, "
            f"{record['samples']} samples")
    else:
        log(f"fit: {build_dir / 'mc'} holds no Monte Carlo node, so predict can write NLDM tables only")

    # sigma across the nodes and its shape between the statistical indices, for each cell
    shape = doe["shape"]
    forms = sigma_forms(doe["levels"], (record or {}).get("cells", {}), shape, log)
    sums = shape_sums(doe_dir, shape, [cell for cell, found in forms.items() if found["form"]])
    check_shape(statistics, sums, forms, shape)
    for cell, found in forms.items():
        if found["form"]:
            log(f"fit: {cell} takes sigma through its nodes {', '.join(found['nodes'])}, shaped between the "
                f"statistical indices by the linear sums at {shape['node']}")

    summary = {
        "lib": doe["lib"], "cells": doe["cells"], "dl_step": doe["dl_step"], "dw_step": doe["dw_step"],
        "sigma": {"forms": forms, "shape": shape,
                  "serving": "a point serves a cell where the four nodes of its grid square are among the cell's "
                             "nodes and the cell has a form"},
        "levels": doe["levels"], "nodes": nodes, "refused": doe.get("refused", {}),
        "terms": terms, "dropped": dropped, "entries": len(surface),
        "cell_nodes": cell_nodes, "cell_terms": cell_terms, "cell_dropped": cell_dropped, "no_freedom": no_freedom,
        "residuals_over": int(len(over)), "statistics": record, "arc_list": doe.get("arc_list"),
        "nominal_library": str(library), "nominal_library_digest": stage.digest(library.read_bytes()),
        "seconds": round(time.time() - started, 1),
    }
    (out_dir / "fit.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary
