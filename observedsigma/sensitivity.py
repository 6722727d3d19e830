# Linear sensitivity sums of sigma
import math
from dataclasses import replace

import pandas as pd

from . import models, runner, sampling, stats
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


def run_moved(deck_list, run_dir, workers=None, keep_raw=False):
    """Delay and transition of every moved run, one row a run, with its device and direction."""
    results = runner.run_decks(deck_list, run_dir, sampling.parse_sample, workers=workers, keep_raw=keep_raw)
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
