# Predict: Liberty with LVF sigma at a point of process space
import json
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd

from . import liberty, sensitivity, stage, tables
from .cells import LIBRARY
from .interpolate import (between_nodes, carried_shape, design_matrix, node_name, node_weights, parse_point,
                          point_tag, ratio_between_nodes, sensitivity_spread, spread)
from .stage import StageError, read_left_out

MODES = ("lvf", "nldm")
SUMS = ("point", "fit")
BETWEEN_NODES = ("ratio", "bilinear")
BETWEEN_INDICES = ("sensitivity", "bilinear")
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


def linear_sums_at(places, fit, build_dir, workers=None, log=print, full=(), cells=None, arc_list=None):
    """Linear sensitivity sums at each place {(dl, dw): Series by SIGMA_KEYS}, run in
    build/predict/linear/<place> (sensitivity.sums_at)."""
    return sensitivity.sums_at(build_dir, Path(build_dir) / "predict" / "linear", "predict", fit["lib"],
                               fit["cells"] if cells is None else cells, fit["statistics"]["stat_grid"],
                               (fit["dl_step"], fit["dw_step"]), places, full, workers, log, arc_list)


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


def sums_form(fit, requested):
    """The build's form of the linear sums, once a requested form (None for the build's) equals it."""
    form = (fit.get("sums") or {}).get("form", "point")
    if requested is not None and requested not in SUMS:
        raise StageError(f"--sums must be one of {', '.join(SUMS)}, not {requested!r}")
    if requested is not None and requested != form:
        raise StageError(f"--sums {requested} is refused, because this build's DoE fixed the form {form} "
                         + ("and ran no linear sums at its nodes; run `observedsigma doe --sums fit`, then `fit`"
                            if requested == "fit" else "; a build takes one form"))
    return form


def surface_sums(build_dir, fit, cells, places, point):
    """Linear sums from their surface, {(dl, dw): Series by SIGMA_KEYS}: on the statistical grid at
    each place, and at the point on every entry, where the centre's sums on every entry carry their
    shape by the ratio of the point's sums to the centre's on the statistical grid. No simulation
    runs, and a cell whose surface dropped a term is refused."""
    linear = fit.get("sums") or {}
    path = Path(build_dir) / "fit" / "linear_surface.csv"
    if not path.is_file() or "terms" not in linear:
        raise StageError(f"{path} is missing or the fit holds no surface of the linear sums; run `observedsigma "
                         f"fit` on a DoE made with --sums fit")
    if linear.get("dropped"):
        term, reason = next(iter(linear["dropped"].items()))
        raise StageError(f"--sums fit refuses {', '.join(cells)}: the surface of their linear sums dropped the "
                         f"term {term}, because {reason}")
    surface = pd.read_csv(path, keep_default_na=False)
    surface = surface[surface["cell"].isin(cells)]
    missing = [cell for cell in cells if cell not in set(surface["cell"])]
    if missing:
        raise StageError(f"--sums fit refuses {', '.join(missing)}: the DoE ran no linear sums of it "
                         f"({(fit.get('sums') or {}).get('skipped', {}).get(missing[0], 'not in the surface')})")
    terms = linear["terms"]
    coefficients = surface[[f"c_{term}" for term in terms]].to_numpy(dtype=float)
    index = pd.MultiIndex.from_frame(surface[list(SIGMA_KEYS)])
    found = {levels: pd.Series(coefficients @ design_matrix([list(levels)], terms)[0], index=index)
             for levels in [*places, point]}

    # the centre's sums on every entry carry their shape to the point
    centre_path = Path(build_dir) / "doe" / "linear" / f"{point_tag(0, 0)}_full" / "linear.csv"
    if not centre_path.is_file():
        raise StageError(f"{centre_path} is missing, so the centre's linear sums on every entry are not known")
    centre = pd.read_csv(centre_path, keep_default_na=False)
    centre = centre[centre["cell"].isin(cells)]
    centre_tables = grid_tables(centre[list(SIGMA_KEYS) + ["linear"]], "linear")
    point_tables = grid_tables(found[point].rename("linear").reset_index(), "linear")
    rows = []
    for key, (stat_slews, stat_loads, point_stat) in point_tables.items():
        if key not in centre_tables:
            raise StageError(f"the centre's linear sums on every entry lack {key[1]} {key[2]}")
        slews, loads, centre_full = centre_tables[key]
        centre_stat = stat_part(slews, loads, centre_full, stat_slews, stat_loads, f"{key[1]} {key[2]}")
        table = carried_shape(stat_slews, stat_loads, point_stat, centre_stat, slews, loads, centre_full)
        rows += [(*key, slew, load, table[i, j]) for i, slew in enumerate(slews) for j, load in enumerate(loads)]
    full = pd.DataFrame(rows, columns=[*SIGMA_KEYS[:3], "slew", "load", "linear"])
    found[point] = full.set_index(list(SIGMA_KEYS))["linear"]
    return found


def stat_part(slews, loads, table, stat_slews, stat_loads, what):
    """The entries of a full table at the statistical indices, which must be among its own."""
    rows = [int(np.argmin(np.abs(slews - slew))) for slew in stat_slews]
    columns = [int(np.argmin(np.abs(loads - load))) for load in stat_loads]
    if not (np.allclose(slews[rows], stat_slews, rtol=INDEX_MATCH, atol=0)
            and np.allclose(loads[columns], stat_loads, rtol=INDEX_MATCH, atol=0)):
        raise StageError(f"{what}: the statistical grid is not part of the nominal grid")
    return table[np.ix_(rows, columns)]


def run_stage(point_text, out_dir="build/lvf", build_dir="build", mode="lvf", log=print, left_out_path=None,
              between="ratio", workers=None, between_indices="sensitivity", arcs_path=None, sums=None,
              left_out_key=stage.LEFT_OUT_KEY):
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
    try:
        weights = enclosing_nodes(fit, dl, dw, mode)
    except StageError as error:
        unwritten = [name for cell in fit["cells"] for name in fit_arcs(surface, cell)]
        raise StageError(f"{error}; no library is written, so every arc is left unwritten: "
                         f"{', '.join(unwritten)}") from None
    # a sigma model that missed is left out of libraries with sigma alone
    left_out = read_left_out(left_out_path, left_out_key) if left_out_path and mode == "lvf" else {}
    arc_list = stage.build_arc_list(build_dir, fit, arcs_path, "predict") if mode == "lvf" else None
    form = sums_form(fit, sums) if mode == "lvf" else None
    listed = set(arc_list) if arc_list is not None else None

    # a cell that an enclosing node was refused for, or without a residual degree of freedom, is left out
    serving = stage.served_cells(fit, [node_name(levels) for levels in sorted(weights)], mode == "lvf")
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
        if form == "fit" and places:
            sums = surface_sums(build_dir, fit, [cell for cell in written_cells if cell in set(statistics["cell"])],
                                list(weights), (dl, dw))
        else:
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
            stat_linear = stat_part(sum_slews, sum_loads, table, stat_slews, stat_loads, f"{key[1]} {key[2]}")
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
                   f"surface, linear sums "
                   + ("from their own response surface, with no simulation at the point (--sums fit)"
                      if form == "fit" else "simulated at the point (--sums point)")
                   + ", LVF sigma "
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
                   f"without LVF sigma (--tables nldm)"
                   + "".join(f"; left out whole, because {reason}: {cell}" for cell, reason in unserved.items()))
    liberty.write_library(lib_path, lib_name, nominal.header, cells, comment)
    summary = {"point": [dl, dw], "shift": [dl * fit["dl_step"], dw * fit["dw_step"]], "mode": mode, "sums": form,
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
