# Predict: Liberty with LVF sigma at a point of process space
import json
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd

from . import liberty, stage, tables
from .cells import LIBRARY
from .interpolate import (between_nodes, design_matrix, node_name, node_weights, parse_point, point_tag,
                          quadratic_weights, sensitivity_spread)
from .stage import StageError, read_left_out

MODES = ("lvf", "nldm")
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


def sample_table(frame, what):
    """Delay and transition of every statistical entry by sample: rows by SIGMA_KEYS, one column a sample."""
    missing = [column for column in ("cell", "arc", "slew", "load", "out_edge", "sample", "delay", "transition")
               if column not in frame.columns]
    if missing:
        raise StageError(f"{what} has no column {', '.join(missing)}")
    parts = []
    for column, table in (("delay", "cell_{}"), ("transition", "{}_transition")):
        part = frame[["cell", "arc", "slew", "load", "sample"]].copy()
        part["table"] = [table.format(edge) for edge in frame["out_edge"]]
        part["value"] = pd.to_numeric(frame[column], errors="coerce")
        parts.append(part)
    long = pd.concat(parts, ignore_index=True)
    if not np.all(np.isfinite(long["value"].to_numpy(dtype=float))):
        first = long[~np.isfinite(long["value"].to_numpy(dtype=float))].iloc[0]
        raise StageError(f"{what}: sample {first['sample']} of {first['arc']} {first['table']} at "
                         f"{first['slew']:g} s, {first['load']:g} F is not a finite number")
    if long.duplicated([*SIGMA_KEYS, "sample"]).any():
        first = long[long.duplicated([*SIGMA_KEYS, "sample"])].iloc[0]
        raise StageError(f"{what} holds sample {first['sample']} of {first['arc']} {first['table']} twice")
    return long.pivot_table(index=list(SIGMA_KEYS), columns="sample", values="value", aggfunc="first")


def sigma_at(node_samples, weights):
    """Sigma of every statistical entry at the point: each sample's delay and transition as the weighted
    sum of that sample at the nodes {(dl, dw): weight}, and sigma (n - 1) over the samples.

    node_samples maps each weighted node to its sample_table. Nodes share seeds, so sample k
    draws the same standard normals at every node, and every node must hold the same entries
    and samples.
    """
    missing = [levels for levels in weights if levels not in node_samples]
    if missing:
        raise StageError(f"{node_name(missing[0])} has no Monte Carlo samples")
    first = next(iter(weights))
    index, columns = node_samples[first].index, node_samples[first].columns
    for levels in weights:
        table = node_samples[levels]
        if not table.index.equals(index):
            lacking = index.symmetric_difference(table.index)[0]
            raise StageError(f"{node_name(levels)} and {node_name(first)} do not hold the same statistical entries, "
                             f"the first {lacking[1]} {lacking[2]} at {lacking[3]:g} s, {lacking[4]:g} F")
        if not table.columns.equals(columns):
            raise StageError(f"{node_name(levels)} and {node_name(first)} hold other samples, so the nodes do not "
                             f"share their seeds sample by sample")
        if table.isna().any().any():
            lacking = table[table.isna().any(axis=1)].index[0]
            raise StageError(f"{node_name(levels)} lacks a sample of {lacking[1]} {lacking[2]} at {lacking[3]:g} s, "
                             f"{lacking[4]:g} F")
    combined = sum(weight * node_samples[levels].to_numpy(dtype=float) for levels, weight in weights.items())
    return pd.Series(np.std(combined, axis=1, ddof=1), index=index)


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
        # a cell with a pin that has lost every arc is left out whole, because a tool would time an
        # input without arcs as no path at all
        timed = {arc.related_pin for pin in pins if pin.direction == "output" for arc in pin.arcs}
        if any(pin.direction == "output" and not pin.arcs for pin in pins) or any(
                pin.direction == "input" and pin.name not in timed for pin in pins):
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
    paths = {name: fit_dir / name for name in ("fit.json", "surface.csv")}
    for path in paths.values():
        if not path.is_file():
            raise StageError(f"{path} is missing; run `observedsigma fit` first")
    fit = json.loads(paths["fit.json"].read_text())
    if "sigma" not in fit or "sums" in fit:
        raise StageError(f"{paths['fit.json']} was made by an earlier design, which took sigma between the nodes "
                         f"from linear sums; run the build's `observedsigma doe` command again, which reuses its "
                         f"finished nodes, then `observedsigma fit`")
    return fit, pd.read_csv(paths["surface.csv"], keep_default_na=False)


def fit_arcs(surface, cell):
    """The arc names of one cell in the surface, in their first order."""
    rows = surface[(surface["cell"] == cell) & (surface["arc"] != "")]
    return list(dict.fromkeys(rows["arc"]))


def enclosing_nodes(fit, dl, dw):
    """Weights of the nodes that enclose the point, refusing a point outside the grid or beside a
    node that the DoE refused for every cell."""
    weights = node_weights(fit["levels"]["dl"], fit["levels"]["dw"], dl, dw)
    absent = [node_name(levels) for levels in weights if node_name(levels) not in fit["nodes"]]
    if absent:
        raise StageError(f"dl={dl:g}, dw={dw:g} is refused: of its enclosing nodes, {', '.join(absent)} "
                         f"{'is not a characterised node' if len(absent) == 1 else 'are not characterised nodes'} "
                         f"of the DoE")
    return weights


def stat_part(slews, loads, table, stat_slews, stat_loads, what):
    """The entries of a full table at the statistical indices, which must be among its own."""
    rows = [int(np.argmin(np.abs(slews - slew))) for slew in stat_slews]
    columns = [int(np.argmin(np.abs(loads - load))) for load in stat_loads]
    if not (np.allclose(slews[rows], stat_slews, rtol=INDEX_MATCH, atol=0)
            and np.allclose(loads[columns], stat_loads, rtol=INDEX_MATCH, atol=0)):
        raise StageError(f"{what}: the statistical grid is not part of the nominal grid")
    return table[np.ix_(rows, columns)]


def served(fit, surface, dl, dw, mode, log):
    """The cells that the point serves, and {cell: reason} of the others, each named with its arcs."""
    cells, unserved = stage.point_cells(fit, dl, dw, mode == "lvf")
    for cell, reason in unserved.items():
        log(f"predict: {cell} is left out with its arcs {', '.join(fit_arcs(surface, cell))}, because {reason}")
    return cells, unserved


def surface_tables(surface, fit, dl, dw):
    """The delay and transition tables and the input capacitances of the surface at the point."""
    frame = surface_at(surface, fit["terms"], dl, dw)
    capacitances = {(row.cell, row.pin, row.table): float(row.value)
                    for row in frame[frame["arc"] == ""].itertuples()}
    values = grid_tables(frame[frame["arc"] != ""].drop(columns="pin"), "value")
    return values, capacitances


def shape_tables(build_dir, fit, cells):
    """The middle node's linear sums on every entry of the cells' tables, as grid tables."""
    shape = fit["sigma"]["shape"]
    path = Path(build_dir) / "doe" / str(shape.get("folder")) / "linear.csv"
    if not shape.get("folder") or not path.is_file():
        raise StageError(f"{path} is missing, so the linear sums at {shape['node']} that shape sigma between the "
                         f"statistical indices are not known; run `observedsigma doe` again")
    frame = pd.read_csv(path, keep_default_na=False)
    frame = frame[frame["cell"].isin(cells)]
    return grid_tables(frame[[*SIGMA_KEYS, "linear"]], "linear")


def read_node_samples(build_dir, fit, weights, cells, listed):
    """{(dl, dw): sample_table} of the cells' listed arcs at every weighted node."""
    digests = (fit.get("statistics") or {}).get("samples_digests") or {}
    found = {}
    for levels in weights:
        path = Path(build_dir) / "mc" / node_name(levels) / "samples.csv"
        if not path.is_file():
            raise StageError(f"{path} is missing, so {node_name(levels)} has no Monte Carlo samples; run `observedsigma "
                             f"mc` there, then `observedsigma fit`")
        if stage.digest(path.read_bytes()) != digests.get(node_name(levels)):
            raise StageError(f"{path} is not the run that the fit was made with; run `observedsigma fit` again")
        frame = pd.read_csv(path, keep_default_na=False)
        frame = frame[frame["cell"].isin(cells)] if "cell" in frame.columns else frame
        if listed is not None and "arc" in frame.columns:
            frame = frame[frame["arc"].isin(listed)]
        found[levels] = sample_table(frame, str(path))
    return found


def sigma_tables(build_dir, fit, cells, listed, values, dl, dw, log=print):
    """{(cell, arc, table): (slews, loads, sigma)} at the point: every sample of the statistical entries
    as the polynomial through the grid's nodes, sigma over the samples, spread to every entry of the
    tables in the shape of the middle node's linear sums."""
    weights = quadratic_weights(fit["levels"]["dl"], fit["levels"]["dw"], dl, dw)
    log("predict: sigma from " + ", ".join(f"{node_name(levels)} x {weight:+.4f}"
                                           for levels, weight in sorted(weights.items())))
    at_point = sigma_at(read_node_samples(build_dir, fit, weights, cells, listed), weights)
    if not (at_point > 0).all():
        first = at_point[~(at_point > 0)].index[0]
        raise StageError(f"sigma of {first[1]} {first[2]} at {first[3]:g} s, {first[4]:g} F comes to "
                         f"{at_point[first]:.4g} at dl={dl:g}, dw={dw:g}, which is not positive")
    shapes = shape_tables(build_dir, fit, cells)
    sigmas = {}
    for key, (stat_slews, stat_loads, sigma) in grid_tables(at_point.rename("sigma").reset_index(), "sigma").items():
        if key not in values:
            raise StageError(f"the node samples hold {key[1]} {key[2]}, which the surface lacks")
        if key not in shapes:
            raise StageError(f"the linear sums at {fit['sigma']['shape']['node']} lack {key[1]} {key[2]}")
        slews, loads, _ = values[key]
        sum_slews, sum_loads, linear = shapes[key]
        linear = on_grid((sum_slews, sum_loads, linear), SimpleNamespace(index_1=slews, index_2=loads),
                         f"{key[1]} linear sums of {key[2]}")
        stat_linear = stat_part(slews, loads, linear, stat_slews, stat_loads, f"{key[1]} {key[2]}")
        sigmas[key] = (slews, loads, sensitivity_spread(stat_slews, stat_loads, sigma, stat_linear, slews, loads,
                                                        linear))
    return sigmas


def library_comment(fit, dl, dw, mode, left_out, off_list, without_sigma, left_out_cells, unserved,
                    arcs_path):
    """The first comment of the library: the point, the forms and every arc and cell left out."""
    shift = (f"dl = {dl:g}, dw = {dw:g} steps ({dl * fit['dl_step'] * 100:+.4g} % length, "
             f"{dw * fit['dw_step'] * 100:+.4g} % width)")
    if mode == "nldm":
        return (f"observedsigma predict at {shift}: delay, transition and capacitance tables alone, "
                f"without LVF sigma (--tables nldm)"
                + "".join(f"; left out whole, because {reason}: {cell}" for cell, reason in unserved.items()))
    shape = fit["sigma"]["shape"]["node"]
    return (f"observedsigma predict at {shift}: delay, transition and capacitance from the response surface, "
            f"with no simulation at the point; LVF sigma of the statistical entries over the Monte Carlo samples, "
            f"each sample taken as the tensor-product polynomial through that sample at the grid's nodes "
            f"({', '.join(fit['nodes'])}), quadratic in dl and in dw; between the statistical indices, the linear "
            f"threshold sensitivity sum of {shape} at every entry times the ratio of sigma to it, bilinear in slew "
            f"and load"
            + (f"; sigma on the arcs of the list {arcs_path or 'that the build fixed'}, and none on these, "
               f"because they or a side state of their default group are off it: "
               f"{', '.join(without_sigma)}" if without_sigma else "")
            + (f"; left out, with the default arc of their pin and sense, because their sigma missed "
               f"the check: {', '.join(sorted(left_out))}" if left_out else "")
            + (f"; left out, with the default arc of their pin and sense, because they are not on the "
               f"arc list, so no gate judged their sigma: {', '.join(off_list)}" if off_list else "")
            + (f"; left out whole, because a pin lost every arc: {', '.join(left_out_cells)}"
               if left_out_cells else "")
            + "".join(f"; left out whole, because {reason}: {cell}" for cell, reason in unserved.items()))


def run_stage(point_text, out_dir="build/lvf", build_dir="build", mode="lvf", log=print, left_out_path=None,
              arcs_path=None, left_out_key=stage.LEFT_OUT_KEY):
    started = time.time()
    if mode not in MODES:
        raise StageError(f"--tables must be one of {', '.join(MODES)}, not {mode!r}")
    dl, dw = parse_point(point_text)
    out_dir = Path(out_dir)

    # fit, nominal library and the cells that the point serves
    fit, surface = read_fit(build_dir)
    library_path = Path(fit["nominal_library"])
    if not library_path.is_file() or stage.digest(library_path.read_bytes()) != fit["nominal_library_digest"]:
        raise StageError(f"{library_path} is not the nominal library that the fit was made with; "
                         f"run `observedsigma fit` again")
    nominal = liberty.read_library(library_path)
    try:
        enclosing_nodes(fit, dl, dw)
        written_cells, unserved = served(fit, surface, dl, dw, mode, log)
    except StageError as error:
        unwritten = [name for cell in fit["cells"] for name in fit_arcs(surface, cell)]
        raise StageError(f"{error}; no library is written, so every arc is left unwritten: "
                         f"{', '.join(unwritten)}") from None
    left_out = read_left_out(left_out_path, left_out_key) if left_out_path and mode == "lvf" else {}
    arc_list = stage.build_arc_list(build_dir, fit, arcs_path, "predict") if mode == "lvf" else None
    listed = set(arc_list) if arc_list is not None else None

    # with a list of left-out arcs, an arc off the arc list goes too, because no gate judged its sigma
    off_list = []
    if left_out_path and listed is not None:
        off_list = [name for cell in written_cells for name in fit_arcs(surface, cell) if name not in listed]

    # tables at the point
    values, capacitances = surface_tables(surface, fit, dl, dw)
    sigmas = sigma_tables(build_dir, fit, written_cells, listed, values, dl, dw, log) if mode == "lvf" else {}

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
    comment = library_comment(fit, dl, dw, mode, left_out, off_list, without_sigma, left_out_cells,
                              unserved, arcs_path)
    liberty.write_library(lib_path, lib_name, nominal.header, cells, comment)
    summary = {"point": [dl, dw], "shift": [dl * fit["dl_step"], dw * fit["dw_step"]], "mode": mode,
               "weights": {node_name(levels): weight for levels, weight in
                           sorted(quadratic_weights(fit["levels"]["dl"], fit["levels"]["dw"], dl, dw).items())}
               if mode == "lvf" else None,
               "cells": [cell.name for cell in cells], "library": str(lib_path), "left_out": left_out,
               "left_out_cells": left_out_cells, "unserved_cells": unserved, "arc_list": arc_list,
               "without_sigma": without_sigma, "off_list": off_list,
               "seconds": round(time.time() - started, 1)}
    lib_path.with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")

    # what was left out, by name
    for arc, gates in sorted(left_out.items()):
        log(f"predict: left out {arc}, which missed its {' and '.join(gates)} gate: "
            + "; ".join(gates.values()))
    for name in left_out_cells:
        log(f"predict: left out {name} whole, because a pin lost every arc")
    if off_list:
        log(f"predict: left out {len(off_list)} arcs off the arc list, with their default arcs: {', '.join(off_list)}")
    if without_sigma:
        log(f"predict: written without sigma, off the arc list: {', '.join(without_sigma)}")
    log(f"predict: wrote {lib_path} ({mode}) in {summary['seconds']} s")
    return lib_path
