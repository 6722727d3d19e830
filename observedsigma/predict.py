# Predict: Liberty with LVF sigma at a point of process space
import json
import os
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd

from . import arcs, decks, liberty, models, sensitivity, stage, tables
from .cells import LIBRARY, characterise_logic
from .kit import Corner, Kit, KitLiberty
from .sampling import listed_runs, statistical_runs
from .interpolate import (between_nodes, design_matrix, node_name, node_weights, parse_point, point_tag,
                          ratio_between_nodes, sensitivity_spread, spread)
from .stage import StageError, read_left_out

MODES = ("lvf", "nldm")
BETWEEN_NODES = ("ratio", "bilinear")
BETWEEN_INDICES = ("sensitivity", "bilinear")
LINEAR_MODULES = ("arcs", "cells", "decks", "kit", "measure", "models", "rawfile", "sampling", "sensitivity")
LINEAR_OUTPUTS = ("moved.csv", "linear.csv")
SIGMA_KEYS = ("cell", "arc", "table", "slew", "load")
INDEX_MATCH = 1e-9


# Arcs whose sigma model missed at the check point

def leave_out(arcs, names, left_out):
    """The arcs of one output pin without the left-out arcs and without the default arc of
    each pin and sense that lost one, since that default arc is the slowest of them all.

    arcs lists the characterised arcs, then their default arcs; names gives the arc
    names of the characterised ones, in order.
    """
    dropped = {(arc.related_pin, arc.timing_sense) for arc, name in zip(arcs, names) if name in left_out}
    kept = [arc for arc, name in zip(arcs, names) if name not in left_out]
    return kept + [arc for arc in arcs[len(names):] if (arc.related_pin, arc.timing_sense) not in dropped]


# Surface and statistics at the point

def surface_at(surface, terms, dl, dw):
    """Every entry of the surface evaluated at the point, in a value column."""
    row = design_matrix([[dl, dw]], terms)[0]
    coefficients = surface[[f"c_{term}" for term in terms]].to_numpy(dtype=float)
    frame = surface[["cell", "arc", "pin", "table", "slew", "load"]].copy()
    frame["value"] = coefficients @ row
    return frame


def sigma_at(statistics, weights, linear=None):
    """Sigma of every statistical entry at the point.

    Without linear sums, sigma is bilinear over the enclosing nodes. With them,
    {(dl, dw) or "point": Series of linear sums by SIGMA_KEYS}, it is the point's own
    linear sum times the bilinear ratio of sigma to the linear sum at the nodes.
    """
    parts = {}
    for levels in weights:
        node = statistics[(statistics["dl"] == levels[0]) & (statistics["dw"] == levels[1])]
        if node.empty:
            raise StageError(f"{node_name(levels)} has no Monte Carlo statistics")
        parts[levels] = node.set_index(list(SIGMA_KEYS))["sigma"].astype(float)
    combined = pd.concat(parts, axis=1)
    if combined.isna().any().any():
        raise StageError("the enclosing nodes do not hold the same statistical entries")
    if linear is None:
        return pd.Series(between_nodes({levels: combined[levels] for levels in weights}, weights),
                         index=combined.index)
    sums = {}
    for place in [*weights, "point"]:
        found = linear.get(place)
        where = "the point" if place == "point" else node_name(place)
        if found is None:
            raise StageError(f"{where} has no linear sensitivity sums")
        aligned = found.reindex(combined.index)
        if aligned.isna().any():
            first = aligned[aligned.isna()].index[0]
            raise StageError(f"{where} has no linear sum for {first[1]} {first[2]} at {first[3]:g} s, {first[4]:g} F")
        sums[place] = aligned.to_numpy(dtype=float)
    values = ratio_between_nodes({levels: combined[levels].to_numpy() for levels in weights},
                                 {levels: sums[levels] for levels in weights}, weights, sums["point"])
    return pd.Series(values, index=combined.index)


def grid_tables(frame, column):
    """{(cell, arc, ..., table): (slews, loads, table)} of a frame with slew and load columns."""
    keys = [key for key in frame.columns if key not in ("slew", "load", column)]
    found = {}
    for key, group in frame.groupby(keys, sort=False):
        pivot = group.pivot(index="slew", columns="load", values=column).sort_index().sort_index(axis=1)
        if pivot.isna().any().any():
            raise StageError(f"{' '.join(str(part) for part in key if part)} is not a full grid of slew and load")
        found[key] = (pivot.index.to_numpy(dtype=float), pivot.columns.to_numpy(dtype=float),
                      pivot.to_numpy(dtype=float))
    return found


# Library

def on_grid(found, arc, what):
    """The table of a (slews, loads, table) entry, once its indices match the arc's."""
    slews, loads, table = found
    for ours, theirs, axis in ((slews, arc.index_1, "slew"), (loads, arc.index_2, "load")):
        if len(ours) != len(theirs) or not np.allclose(ours, theirs, rtol=INDEX_MATCH, atol=0):
            raise StageError(f"{what}: the {axis} indices of the fit differ from the nominal library's")
    return table


def predicted_cells(nominal, cells, values, capacitances, sigmas, left_out=None, listed=None, without_sigma=None):
    """Liberty cells with the nominal library's structure and the predicted tables.

    values maps (cell, arc, table) to (slews, loads, table) at the point, capacitances
    maps (cell, pin, table) to a value and sigmas (cell, arc, table) to (slews, loads,
    sigma), empty for NLDM tables alone. With sigmas, the arcs named in listed (every arc
    when listed is None) carry sigma and the others do not. The default arcs are built
    again from the predicted arcs, with sigma only where each of their arcs has it. The
    arcs named in left_out, and the default arcs built with them, are left out; a name
    that is no arc of these cells stops the stage. without_sigma, a list, gains the arcs
    and default groups written without sigma.
    """
    left_out = left_out or {}
    without_sigma = without_sigma if without_sigma is not None else []
    found = set()
    written = []
    for name in cells:
        if name not in nominal.cells:
            raise StageError(f"the nominal library {nominal.path} has no cell {name}")
        cell = nominal.cells[name]
        short = name.removeprefix(f"{LIBRARY}__")
        pins = []
        for pin in cell.pins:
            if pin.direction == "input":
                rise = capacitances.get((name, pin.name, "rise_capacitance"))
                fall = capacitances.get((name, pin.name, "fall_capacitance"))
                if rise is None or fall is None:
                    raise StageError(f"the surface has no input capacitance of {short} {pin.name}")
                pins.append(liberty.Pin(pin.name, "input", capacitance=max(rise, fall),
                                        rise_capacitance=rise, fall_capacitance=fall))
                continue

            # conditional and single arcs from the surface, default arcs built again
            arcs, names = [], []
            for arc, arc_name in tables.characterised_arcs(name, pin):
                names.append(arc_name)
                arc_tables = {}
                for table in liberty.TABLES:
                    if (name, arc_name, table) not in values:
                        raise StageError(f"the surface has no {table} of {arc_name}")
                    arc_tables[table] = on_grid(values[(name, arc_name, table)], arc, f"{arc_name} {table}")
                    if sigmas and (listed is None or arc_name in listed):
                        if (name, arc_name, table) not in sigmas:
                            raise StageError(f"the node statistics have no {table} of {arc_name}")
                        arc_tables[liberty.SIGMA_TABLES[table]] = on_grid(sigmas[(name, arc_name, table)], arc,
                                                                          f"{arc_name} sigma of {table}")
                arcs.append(liberty.Arc(arc.related_pin, arc.timing_sense, arc.when, arc.sdf_cond,
                                        arc.index_1.copy(), arc.index_2.copy(), arc_tables))
            found.update(names)
            every = tables.with_default_arcs(arcs)
            kept = leave_out(every, names, left_out)
            if sigmas:
                for arc in kept:
                    if liberty.SIGMA_TABLES["cell_rise"] in arc.tables:
                        continue
                    number = next(index for index, candidate in enumerate(every) if candidate is arc)
                    without_sigma.append(names[number] if number < len(names) else
                                         f"{short} {arc.related_pin} to {pin.name} {arc.timing_sense} default")
            pins.append(liberty.Pin(pin.name, "output", function=pin.function, max_capacitance=pin.max_capacitance,
                                    arcs=kept))
        # a cell with an output that has lost every arc is left out whole
        if any(pin.direction == "output" and not pin.arcs for pin in pins):
            continue
        written.append(liberty.Cell(name, cell.area, pins, dict(cell.supplies)))
    unknown = sorted(set(left_out) - found)
    if unknown:
        raise StageError(f"the left-out arc {unknown[0]} is no arc of {', '.join(cells)}")
    if not written:
        raise StageError(f"every cell is left out, because every arc of an output of each is left out "
                         f"({', '.join(sorted(left_out))}), so no library is written")
    return written


# Stage

def read_fit(build_dir):
    fit_dir = Path(build_dir) / "fit"
    paths = {name: fit_dir / name for name in ("fit.json", "surface.csv", "node_stats.csv")}
    for path in paths.values():
        if not path.is_file():
            raise StageError(f"{path} is missing; run `observedsigma fit` first")
    fit = json.loads(paths["fit.json"].read_text())
    surface = pd.read_csv(paths["surface.csv"], keep_default_na=False)
    try:
        statistics = pd.read_csv(paths["node_stats.csv"], keep_default_na=False)
    except pd.errors.EmptyDataError:
        statistics = pd.DataFrame()
    return fit, surface, statistics


def full_runs(info, indices):
    """Every entry of every arc's nominal table, both input edges."""
    runs = []
    for arc in info.arcs:
        slews, loads = indices[arc.name]
        for slew in slews:
            for load in loads:
                for edge in ("rise", "fall"):
                    runs.append((arc, decks.Point(float(slew), float(load), edge)))
    return runs


def linear_sums_at(places, fit, build_dir, workers=None, log=print, full=(), cells=None, arc_list=None):
    """Linear sensitivity sums at each place {(dl, dw): Series by SIGMA_KEYS}: of every statistical
    entry, and of every entry of the nominal tables at the places that full names, on the listed
    arcs of the cells (every arc of the fit's cells by default).

    Each place runs once, without mismatch, every device's threshold moved either way, and a
    finished run with the same settings in build/predict/linear/<place> is reused.
    """
    build_dir = Path(build_dir)
    _, indices, nominal_points = stage.read_nominal(build_dir)
    lib_name, grid = fit["lib"], fit["statistics"]["stat_grid"]
    cells = list(fit["cells"]) if cells is None else list(cells)
    if arc_list is not None:
        cells = [cell for cell in cells if any(stage.arc_cell(arc) == cell for arc in arc_list)]
    if not cells:
        raise StageError("no cell has an arc on the build's arc list, so no linear sum can run")
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    kit_lib = KitLiberty(kit, lib_name, cells)
    thresholds = kit_lib.header.thresholds
    out_dir = build_dir / "predict" / "linear"
    infos = characterise_logic(kit, cells, lib_name, out_dir / "logic", workers, kit_lib)
    parameters, _ = models.write_parameters(kit, build_dir / "models", corner.process)
    parameters = parameters.resolve()
    fets, constants = models.read_fet_models(kit), models.mismatch_constants(kit)
    missing = [column for column in ("arc", "slew", "load", "edge", "delay", "transition")
               if column not in nominal_points.columns]
    if missing:
        raise StageError(f"the nominal run has no column {', '.join(missing)} in its points, which the linear "
                         f"sums need for their stop time and step")
    edges = {(row.arc, row.slew, row.load, row.edge): (row.delay, row.transition)
             for row in nominal_points.itertuples()}
    listed = set(arc_list) if arc_list is not None else None
    stat_runs = listed_runs({info.name: statistical_runs(info, indices, grid) for info in infos.values()}, listed)
    every_run = listed_runs({info.name: full_runs(info, indices) for info in infos.values()}, listed)
    for arc, point in (run for cell_runs in every_run.values() for run in cell_runs):
        if (arc.name, point.slew, point.load, point.edge) not in edges:
            raise StageError(f"the nominal run has no {arc.name} at {point.slew:g} s, {point.load:g} F, "
                             f"{point.edge} input, which the linear sums need for their stop time and step")
    drives = {arc.name: arcs.drive_ohms(*indices[arc.name]) for info in infos.values() for arc in info.arcs
              if listed is None or arc.name in listed}

    found = {}
    for levels in places:
        shift = (levels[0] * fit["dl_step"], levels[1] * fit["dw_step"])
        runs = every_run if levels in full else stat_runs
        folder = out_dir / (point_tag(*levels) + ("_full" if levels in full else ""))
        wrappers = models.shifted_wrappers(fets, *shift)
        deck_list = sensitivity.moved_decks(infos, runs, parameters, wrappers, corner, thresholds, drives, edges,
                                            folder / "netlists")
        netlists = sorted((folder / "netlists").glob("*.sp"))
        fields = stage.run_fields("predict linear", cells, lib_name, deck_list, stage.file_digests([parameters, *netlists]),
                                  LINEAR_MODULES, thresholds)
        fields.update({"shift": list(shift), "step_vth": sensitivity.STEP_VTH,
                       "stat_grid": "every entry" if levels in full else grid,
                       "indices": stage.digest(json.dumps({arc: indices[arc] for arc in drives}, sort_keys=True))})
        if stage.reusable(folder, fields, LINEAR_OUTPUTS):
            log(f"predict: reusing the linear sums in {folder}")
            linear = pd.read_csv(folder / "linear.csv", keep_default_na=False)
        else:
            stage.start_run(folder, LINEAR_OUTPUTS)
            count = sum(len(deck.runs) for deck in deck_list)
            log(f"predict: linear sums at {point_tag(*levels)}, {len(deck_list)} decks, {count} transients")
            before = os.times()
            moved = sensitivity.run_moved(deck_list, folder / "runs", workers)
            linear = sensitivity.linear_sums(moved, constants, shift)
            moved.to_csv(folder / "moved.csv", index=False)
            linear.to_csv(folder / "linear.csv", index=False)
            stage.write_manifest(folder / "manifest.json", fields)
            after = os.times()
            log(f"predict: linear sums at {point_tag(*levels)} took "
                f"{after.children_user + after.children_system - before.children_user - before.children_system:.1f} "
                f"core-s")
        found[levels] = linear.set_index(list(SIGMA_KEYS))["linear"].astype(float)
    return found


def fit_arcs(surface, cell):
    """The arc names of one cell in the surface, in their first order."""
    rows = surface[(surface["cell"] == cell) & (surface["arc"] != "")]
    return list(dict.fromkeys(rows["arc"]))


def enclosing_nodes(fit, dl, dw, mode):
    """Weights of the nodes that enclose the point, refusing a point that they cannot serve."""
    weights = node_weights(fit["levels"]["dl"], fit["levels"]["dw"], dl, dw)
    absent = [node_name(levels) for levels in weights if node_name(levels) not in fit["nodes"]]
    if absent:
        raise StageError(f"dl={dl:g}, dw={dw:g} is refused: of its enclosing nodes, {', '.join(absent)} "
                         f"{'is not a characterised node' if len(absent) == 1 else 'are not characterised nodes'} "
                         f"of the DoE")
    sampled = (fit.get("statistics") or {}).get("nodes", [])
    unsampled = [node_name(levels) for levels in weights if node_name(levels) not in sampled]
    if mode == "lvf" and unsampled:
        raise StageError(f"dl={dl:g}, dw={dw:g} is refused: of its enclosing nodes, {', '.join(unsampled)} "
                         f"{'has' if len(unsampled) == 1 else 'have'} no Monte Carlo statistics; give --tables "
                         f"nldm for delay, transition and capacitance alone")
    return weights


def run_stage(point_text, out_dir="build/lvf", build_dir="build", mode="lvf", log=print, left_out_path=None,
              between="ratio", workers=None, between_indices="sensitivity", arcs_path=None):
    started = time.time()
    if mode not in MODES:
        raise StageError(f"--tables must be one of {', '.join(MODES)}, not {mode!r}")
    if between not in BETWEEN_NODES:
        raise StageError(f"--between-nodes must be one of {', '.join(BETWEEN_NODES)}, not {between!r}")
    if between_indices not in BETWEEN_INDICES:
        raise StageError(f"--between-indices must be one of {', '.join(BETWEEN_INDICES)}, not "
                         f"{between_indices!r}")
    dl, dw = parse_point(point_text)
    out_dir = Path(out_dir)
    fit, surface, statistics = read_fit(build_dir)
    library_path = Path(fit["nominal_library"])
    if not library_path.is_file() or stage.digest(library_path.read_bytes()) != fit["nominal_library_digest"]:
        raise StageError(f"{library_path} is not the nominal library that the fit was made with; "
                         f"run `observedsigma fit` again")
    nominal = liberty.read_library(library_path)
    weights = enclosing_nodes(fit, dl, dw, mode)
    # a sigma model that missed is left out of libraries with sigma alone
    left_out = read_left_out(left_out_path) if left_out_path and mode == "lvf" else {}
    arc_list = stage.build_arc_list(build_dir, fit, arcs_path, "predict") if mode == "lvf" else None
    listed = set(arc_list) if arc_list is not None else None

    # a cell that an enclosing node was refused for is left out of an LVF library
    serving = stage.served_cells(fit, [node_name(levels) for levels in sorted(weights)]) if mode == "lvf" else {cell: None for cell in fit["cells"]}
    unserved = {cell: reason for cell, reason in serving.items() if reason}
    written_cells = [cell for cell in fit["cells"] if cell not in unserved]
    for cell, reason in unserved.items():
        log(f"predict: {cell} is left out, because {reason}")
    if not written_cells:
        raise StageError(f"no cell is served at dl={dl:g}, dw={dw:g}: "
                         + "; ".join(f"{cell}: {reason}" for cell, reason in unserved.items()))

    # with a list of left-out arcs, an arc off the arc list goes too, because no gate judged its sigma
    off_list = []
    if left_out_path and listed is not None:
        off_list = [name for cell in written_cells for name in fit_arcs(surface, cell) if name not in listed]
    for levels, weight in sorted(weights.items()):
        log(f"predict: {node_name(levels)} takes weight {weight:.4f}")

    # surface at the point
    frame = surface_at(surface, fit["terms"], dl, dw)
    capacitances = {(row.cell, row.pin, row.table): float(row.value)
                    for row in frame[frame["arc"] == ""].itertuples()}
    values = grid_tables(frame[frame["arc"] != ""].drop(columns="pin"), "value")

    # sigma at the point, spread over each table
    sigmas = {}
    if mode == "lvf":
        linear, shaped = None, between_indices == "sensitivity"
        places = [*weights, (dl, dw)] if between == "ratio" else [(dl, dw)] if shaped else []
        sums = linear_sums_at(places, fit, build_dir, workers, log, full=[(dl, dw)] if shaped else [],
                              cells=written_cells, arc_list=arc_list) if places else {}
        if between == "ratio":
            linear = {levels: sums[levels] for levels in weights} | {"point": sums[(dl, dw)]}
        statistics = statistics[statistics["cell"].isin(written_cells)] if len(statistics) else statistics
        if listed is not None and len(statistics):
            statistics = statistics[statistics["arc"].isin(listed)]
        at_point = sigma_at(statistics, weights, linear).rename("sigma").reset_index()
        stat_tables = grid_tables(at_point, "sigma")
        full_linear = {}
        if shaped:
            point_sums = sums[(dl, dw)].rename("linear").reset_index()
            full_linear = grid_tables(point_sums, "linear")
        for key, (stat_slews, stat_loads, sigma) in stat_tables.items():
            if key not in values:
                raise StageError(f"the node statistics hold {key[1]} {key[2]}, which the surface lacks")
            slews, loads, _ = values[key]
            if not shaped:
                sigmas[key] = (slews, loads, spread(stat_slews, stat_loads, sigma, slews, loads))
                continue
            if key not in full_linear:
                raise StageError(f"the point has no linear sums of {key[1]} {key[2]}")
            sum_slews, sum_loads, linear_table = full_linear[key]
            table = on_grid((sum_slews, sum_loads, linear_table), SimpleNamespace(index_1=slews, index_2=loads),
                            f"{key[1]} linear sums of {key[2]}")
            rows = [int(np.argmin(np.abs(sum_slews - slew))) for slew in stat_slews]
            columns = [int(np.argmin(np.abs(sum_loads - load))) for load in stat_loads]
            stat_linear = table[np.ix_(rows, columns)]
            if not (np.allclose(sum_slews[rows], stat_slews, rtol=INDEX_MATCH, atol=0)
                    and np.allclose(sum_loads[columns], stat_loads, rtol=INDEX_MATCH, atol=0)):
                raise StageError(f"{key[1]} {key[2]}: the statistical grid is not part of the nominal grid")
            sigmas[key] = (slews, loads, sensitivity_spread(stat_slews, stat_loads, sigma, stat_linear, slews, loads,
                                                            table))

    # the library, read back by OpenSTA
    lib_name = f"observedsigma__{fit['lib']}__{point_tag(dl, dw)}"
    # a library of an earlier run never stands in for one that this run refuses to write
    lib_path = out_dir / f"{lib_name}.lib"
    lib_path.unlink(missing_ok=True)
    lib_path.with_suffix(".json").unlink(missing_ok=True)
    without_sigma = []
    excluded = {**left_out, **{name: {"list": "not on the build's arc list"} for name in off_list}}
    cells = predicted_cells(nominal, written_cells, values, capacitances, sigmas, excluded, listed, without_sigma)
    left_out_cells = [name for name in written_cells if name not in {cell.name for cell in cells}]
    shift = (f"dl = {dl:g}, dw = {dw:g} steps ({dl * fit['dl_step'] * 100:+.4g} % length, "
             f"{dw * fit['dw_step'] * 100:+.4g} % width)")
    nodes = ", ".join(node_name(levels) for levels in sorted(weights))
    if mode == "lvf":
        comment = (f"observedsigma predict at {shift}: delay, transition and capacitance from the response "
                   f"surface, LVF sigma "
                   + ("as the point's linear threshold sensitivity sum times the ratio of Monte Carlo sigma to "
                      f"that sum interpolated from the nodes {nodes}" if between == "ratio" else
                      f"interpolated bilinearly from the Monte Carlo nodes {nodes}")
                   + ("; between the statistical indices, the point's linear sum at every entry times the ratio "
                      "of sigma to it, bilinear in slew and load" if between_indices == "sensitivity" else
                      "; between the statistical indices, bilinear in slew and load")
                   + (f"; sigma on the arcs of the list {arcs_path or 'that the build fixed'}, and none on these, "
                      f"because they or a side state of their default group are off it: "
                      f"{', '.join(without_sigma)}" if without_sigma else "")
                   + (f"; left out, with the default arc of their pin and sense, because their sigma missed "
                      f"the check: {', '.join(sorted(left_out))}" if left_out else "")
                   + (f"; left out, with the default arc of their pin and sense, because they are not on the "
                      f"arc list, so no gate judged their sigma: {', '.join(off_list)}" if off_list else "")
                   + (f"; left out whole, because an output lost every arc: {', '.join(left_out_cells)}"
                      if left_out_cells else "")
                   + "".join(f"; left out whole, because {reason}: {cell}" for cell, reason in unserved.items()))
    else:
        comment = (f"observedsigma predict at {shift}: delay, transition and capacitance tables alone, "
                   f"without LVF sigma (--tables nldm)")
    liberty.write_library(lib_path, lib_name, nominal.header, cells, comment)
    summary = {"point": [dl, dw], "shift": [dl * fit["dl_step"], dw * fit["dw_step"]], "mode": mode,
               "between_nodes": between if mode == "lvf" else None,
               "between_indices": between_indices if mode == "lvf" else None,
               "weights": {node_name(levels): weight for levels, weight in sorted(weights.items())},
               "cells": [cell.name for cell in cells], "library": str(lib_path), "left_out": left_out,
               "left_out_cells": left_out_cells, "unserved_cells": unserved, "arc_list": arc_list,
               "without_sigma": without_sigma, "off_list": off_list,
               "seconds": round(time.time() - started, 1)}
    lib_path.with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")
    for arc, gates in sorted(left_out.items()):
        log(f"predict: left out {arc}, which missed its {' and '.join(gates)} gate: "
            + "; ".join(gates.values()))
    for name in left_out_cells:
        log(f"predict: left out {name} whole, because an output lost every arc")
    if off_list:
        log(f"predict: left out {len(off_list)} arcs off the arc list, with their default arcs: {', '.join(off_list)}")
    if without_sigma:
        log(f"predict: written without sigma, off the arc list: {', '.join(without_sigma)}")
    log(f"predict: wrote {lib_path} ({mode}) in {summary['seconds']} s")
    return lib_path
