# Linear sensitivity sums of sigma
import json
import math
import os
from dataclasses import replace
from pathlib import Path

import pandas as pd

from . import arcs, models, runner, sampling, stage, stats
from .cells import characterise_logic
from .kit import Corner, Kit, KitLiberty
from .interpolate import point_tag
from .sampling import full_runs, listed_runs, statistical_runs
from .stage import StageError

# A device's threshold moves this far either way through its wrapper's dvth. At 5 mV the
# step noise of a transition of a few tenths of a picosecond shows in its linear sum
# (reports/sigma_spread.md).
STEP_VTH = 0.02
# A moved run holds the charge of the smallest device capacitances too (chgtol 1e-17 C, where
# the Monte Carlo decks take 1e-16 C): at 1e-16 C the linear sum of inv_1's fall transition
# at 10 ps and 0.5 fF, about 0.13 ps, lies 2 % off a step four times finer, and at 1e-17 C
# within its 0.5 % (tests/test_sensitivity.py).
STEPS = replace(sampling.STEPS, chgtol=1e-17)
SIGMA_KEYS = ["cell", "arc", "table", "slew", "load"]
LINEAR_MODULES = ("arcs", "cells", "decks", "kit", "measure", "models", "rawfile", "sampling", "sensitivity")
LINEAR_OUTPUTS = ("moved.csv", "linear.csv")


def moved_netlist(info, device, sign, wrappers, step_vth=STEP_VTH):
    """The cell's netlist with one device's threshold moved by sign x step_vth."""
    lines = info.subckt.splitlines()
    pattern = f"{device.name} "
    found = [number for number, line in enumerate(lines) if line.startswith(pattern)]
    if len(found) != 1:
        raise StageError(f"{info.name} has {len(found)} device lines {device.name}, not one")
    lines[found[0]] += f" dvth={sign * step_vth:g}"
    return models.shifted_netlist("\n".join(lines), info.name, wrappers)


def moved_decks(infos, runs, parameters, wrappers, corner, thresholds, drives, edges, folder, step_vth=STEP_VTH,
                steps=STEPS):
    """Decks without mismatch, one a cell, device and direction of its threshold move.

    runs maps each cell to its (arc, point) runs, and drives each arc to its drive.
    """
    deck_list = []
    for info in infos.values():
        for device in info.devices:
            for sign in (1, -1):
                netlist, _ = models.write_text(folder / f"{info.name}__{device.name}_{sign:+d}.sp",
                                               moved_netlist(info, device, sign, wrappers, step_vth))
                deck = sampling.sample_deck(info, runs[info.name], parameters, netlist.resolve(), corner, thresholds,
                                            drives, 0, 0, f"{device.name}_{sign:+d}", edges=edges, steps=steps)
                deck.meta.update(device=device.name, sign=sign, model=device.model, width=device.width_um,
                                 length=device.length_um)
                deck_list.append(deck)
    return deck_list


def run_moved(deck_list, run_dir, workers=None, keep_raw=False, done=None, log=None):
    """Delay and transition of every moved run, one row a run, with its device and direction."""
    results = runner.run_decks(deck_list, run_dir, sampling.parse_sample, workers=workers, keep_raw=keep_raw,
                               done=done, log=log)
    return pd.DataFrame([{key: deck.meta[key] for key in ("device", "sign", "model", "width", "length")} | row
                         for deck in deck_list for row in results[deck.name]])


def linear_sums(moved, constants, shift, step_vth=STEP_VTH):
    """Root of the summed squares of each device's threshold sensitivity times its threshold sigma.

    The sensitivity is a central difference over the two moved runs, and the threshold sigma
    is the device wrapper's own expression at the shifted size.
    """
    needed = {"device", "sign", "model", "width", "length", "cell", "arc", "slew", "load", "edge", "out_edge",
              *stats.COLUMNS}
    missing = sorted(needed - set(moved.columns))
    if missing:
        raise StageError(f"the moved runs have no column {', '.join(missing)}")
    if moved[list(stats.COLUMNS)].isna().any().any():
        raise StageError("a moved run holds no value")
    rows = []
    for (cell, arc, slew, load, edge), group in moved.groupby(["cell", "arc", "slew", "load", "edge"]):
        out_edge = group["out_edge"].iloc[0]
        totals = dict.fromkeys(stats.COLUMNS, 0.0)
        for device, runs in group.groupby("device"):
            signs = sorted(runs["sign"].tolist())
            if signs != [-1, 1]:
                raise StageError(f"{arc} at {slew:g} s, {load:g} F, {edge} input: {device} has the moves "
                                 f"{signs}, not one either way")
            up, down = runs[runs["sign"] == 1].iloc[0], runs[runs["sign"] == -1].iloc[0]
            sigma_vth = models.threshold_sigma(constants, up["model"], float(up["width"]), float(up["length"]),
                                               *shift)
            for column in stats.COLUMNS:
                slope = (float(up[column]) - float(down[column])) / (2 * step_vth)
                totals[column] += (slope * sigma_vth) ** 2
        for column in stats.COLUMNS:
            table = f"cell_{out_edge}" if column == "delay" else f"{out_edge}_transition"
            rows.append({"cell": cell, "arc": arc, "table": table, "slew": slew, "load": load,
                         "input_edge": edge, "linear": math.sqrt(totals[column])})
    frame = pd.DataFrame(rows)
    if frame.empty:
        raise StageError("the moved runs hold no entry")
    if not (frame["linear"] > 0).all():
        first = frame[~(frame["linear"] > 0)].iloc[0]
        raise StageError(f"{first['arc']} {first['table']} at {first['slew']:g} s, {first['load']:g} F has no "
                         f"threshold sensitivity, so its sigma has nothing to scale with")
    return frame


# Sums at places of process space

def place_folder(levels, full):
    """The folder name of the sums at one place, such as dl+1_dw+0_full for every entry."""
    return point_tag(*levels) + ("_full" if full else "")


def sums_at(build_dir, out_dir, stage_name, lib_name, cells, grid, steps, places, full=(), workers=None, log=print,
            arc_list=None):
    """Linear sensitivity sums at each place {(dl, dw) in steps: Series by SIGMA_KEYS}: of every
    statistical entry, and of every entry of the nominal tables at the places that full names, on
    the listed arcs of the cells (every arc without a list).

    Each place runs once in out_dir/<place>, without mismatch, every device's threshold moved
    either way, and a finished run with the same settings there is reused.
    """
    build_dir, out_dir = Path(build_dir), Path(out_dir)
    _, indices, nominal_points = stage.read_nominal(build_dir)
    cells = list(cells)
    if arc_list is not None:
        cells = [cell for cell in cells if any(stage.arc_cell(arc) == cell for arc in arc_list)]
    if not cells:
        raise StageError("no cell has an arc on the build's arc list, so no linear sum can run")
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    kit_lib = KitLiberty(kit, lib_name, cells)
    thresholds = kit_lib.header.thresholds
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
        shift = (levels[0] * steps[0], levels[1] * steps[1])
        runs = every_run if levels in full else stat_runs
        folder = out_dir / place_folder(levels, levels in full)
        wrappers = models.shifted_wrappers(fets, *shift)
        deck_list = moved_decks(infos, runs, parameters, wrappers, corner, thresholds, drives, edges,
                                folder / "netlists")
        netlists = sorted((folder / "netlists").glob("*.sp"))
        fields = stage.run_fields(f"{stage_name} linear", cells, lib_name, deck_list,
                                  stage.file_digests([parameters, *netlists]), LINEAR_MODULES, thresholds)
        fields.update({"shift": list(shift), "step_vth": STEP_VTH,
                       "stat_grid": "every entry" if levels in full else grid,
                       "indices": stage.digest(json.dumps({arc: indices[arc] for arc in drives}, sort_keys=True))})
        if stage.reusable(folder, fields, LINEAR_OUTPUTS):
            log(f"{stage_name}: reusing the linear sums in {folder}")
            linear = pd.read_csv(folder / "linear.csv", keep_default_na=False)
        else:
            stage.start_run(folder, LINEAR_OUTPUTS)
            count = sum(len(deck.runs) for deck in deck_list)
            log(f"{stage_name}: linear sums at {point_tag(*levels)}, {len(deck_list)} decks, {count} transients")
            before = os.times()
            moved = run_moved(deck_list, folder / "runs", workers, done=runner.done_folder(folder / "runs", fields),
                              log=log)
            linear = linear_sums(moved, constants, shift)
            moved.to_csv(folder / "moved.csv", index=False)
            linear.to_csv(folder / "linear.csv", index=False)
            stage.write_manifest(folder / "manifest.json", fields)
            after = os.times()
            log(f"{stage_name}: linear sums at {point_tag(*levels)} took "
                f"{after.children_user + after.children_system - before.children_user - before.children_system:.1f} "
                f"core-s")
        found[levels] = linear.set_index(list(SIGMA_KEYS))["linear"].astype(float)
    return found
