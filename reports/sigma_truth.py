# Measured truth for the study of sigma between table indices and between nodes.
#
#   python reports/sigma_truth.py spread   xnor3_1 at node_0_0 on every index of the kit's
#                                          7 x 7 tables, 200 samples from seed 11
#   python reports/sigma_truth.py nodes    CI's sample at each study point on the 3 x 3
#                                          statistical grid, with the nodes' seeds (11 to 210)
#   python reports/sigma_truth.py spread-sensitivity
#                                          xnor3_1 without mismatch at node_0_0 on the kit's 7 x 7
#                                          tables, each device's threshold moved by STEP_VTH either
#                                          way, for the sensitivity-shaped spread
#   python reports/sigma_truth.py sensitivity
#                                          CI's sample without mismatch on the 3 x 3 grid at the
#                                          four nodes and the study points, each device's threshold
#                                          moved by STEP_VTH either way, for the sensitivity ratio
#
# Bulk results go to build/study/ and stay out of git; reports/sigma_spread.py reads them.
# The study points are fixed here, before any run, away from the check point
# dl = 0.4, dw = -0.7 and from the nodes.
import json
import os
import sys
import time
from pathlib import Path

import pandas as pd

from observedsigma import arcs, decks, models, sampling, sensitivity, stage
from observedsigma.cells import characterise_logic
from observedsigma.kit import Corner, Kit, KitLiberty
from observedsigma.mc import node_name

SPREAD_CELL = "sky130_fd_sc_hd__xnor3_1"
SPREAD_NODE = (0, 0)
SEED = 11
SAMPLES = int(os.environ.get("SAMPLES", 200))
# in steps of the DoE (10 %), inside CI's four Monte Carlo nodes (0 or +1, -1 or 0)
STUDY_POINTS = ((0.2, -0.2), (0.8, -0.4), (0.6, -0.9))
CHECK_POINT = (0.4, -0.7)
WORKERS = int(os.environ.get("WORKERS", os.cpu_count() or 2))
BUILD = Path(os.environ.get("BUILD", "build"))
OUT = BUILD / "study"


def kit_runs(info, kit_lib):
    """Every arc of a cell on every slew and load index of the kit's own table for its pin."""
    runs = []
    for arc in info.arcs:
        slews, loads = kit_lib.indices(info.name, arc.output, arc.input)
        for slew in slews:
            for load in loads:
                for edge in ("rise", "fall"):
                    runs.append((arc, decks.Point(float(slew), float(load), edge)))
    return runs


def nominal_edges(nominal_points, runs):
    """Delay and transition without mismatch of every run, matched to the nominal grid."""
    found = {}
    for arc, point in runs:
        rows = nominal_points[(nominal_points["arc"] == arc.name) & (nominal_points["edge"] == point.edge)]
        near = rows[((rows["slew"] - point.slew).abs() <= 1e-9 * point.slew)
                    & ((rows["load"] - point.load).abs() <= 1e-9 * point.load)]
        if len(near) != 1:
            raise SystemExit(f"the nominal grid has {len(near)} points for {arc.name} at {point.slew:g} s, "
                             f"{point.load:g} F, {point.edge} input")
        row = near.iloc[0]
        found[(arc.name, point.slew, point.load, point.edge)] = (row["delay"], row["transition"])
    return found


def setup(cells):
    """The nominal run, the kit's corner and the cells' logic that every truth run starts from."""
    manifest, indices, nominal_points = stage.read_nominal(BUILD)
    lib_name = manifest["lib"]
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    kit_lib = KitLiberty(kit, lib_name, cells)
    infos = characterise_logic(kit, cells, lib_name, OUT / "logic", WORKERS, kit_lib)
    parameters, _ = models.write_parameters(kit, BUILD / "models", corner.process)
    return indices, nominal_points, kit, corner, kit_lib, infos, parameters.resolve()


def write_summary(folder, started, before, fields):
    """summary.json of a truth run: its fields with the core-seconds and seconds it took."""
    after = os.times()
    summary = {**fields, "core_seconds": round(after.children_user + after.children_system
                                               - before.children_user - before.children_system, 1),
               "seconds": round(time.time() - started, 1), "workers": WORKERS}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def run(name, cells, shift, runs_of, seed, folder):
    started, before = time.time(), os.times()
    indices, nominal_points, kit, corner, kit_lib, infos, parameters = setup(cells)
    thresholds = kit_lib.header.thresholds
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), *shift)
    netlists = models.write_shifted_netlists(infos, wrappers, folder / "netlists")
    runs = {info.name: runs_of(info, indices, kit_lib) for info in infos.values()}
    edges = {}
    for info in infos.values():
        edges.update(nominal_edges(nominal_points, runs[info.name]))
    deck_list = sampling.sample_decks(infos, runs, parameters, netlists, corner, thresholds, indices,
                                      edges, seed, SAMPLES)
    transients = sum(len(deck.runs) for deck in deck_list)
    print(f"sigma truth: {name}, shift ({shift[0]:+.3g}, {shift[1]:+.3g}), {SAMPLES} samples from seed {seed}, "
          f"{len(deck_list)} decks, {transients} transients, {WORKERS} workers", flush=True)
    frame, reference = sampling.run_samples(deck_list, folder / "runs", seed, WORKERS)
    frame.to_csv(folder / "samples.csv", index=False)
    reference.to_csv(folder / "reference.csv", index=False)
    summary = write_summary(folder, started, before, {"name": name, "cells": cells, "shift": list(shift), "seed": seed,
                                                      "samples": SAMPLES, "transients": transients})
    print(f"sigma truth: {name} done, {summary['core_seconds']} core-s, {summary['seconds']} s", flush=True)


STEP_VTH = float(os.environ.get("STEP_VTH", 0.005))
SENSITIVITY_FINER = int(os.environ.get("SENSITIVITY_FINER", 1))
SENSITIVITY_FOLDER = ("sensitivity" + ("" if STEP_VTH == 0.005 else f"_{STEP_VTH * 1e3:g}mV")
                      + ("" if SENSITIVITY_FINER == 1 else f"_finer{SENSITIVITY_FINER}"))
SENSITIVITY_NODES = ((0, -1), (0, 0), (1, -1), (1, 0))


def linear_runs(fit, step):
    """Every device's threshold moved either way, at every node and study point, without mismatch."""
    indices, nominal_points, kit, corner, kit_lib, infos, parameters = setup(fit["cells"])
    thresholds = kit_lib.header.thresholds
    edges = {(row.arc, row.slew, row.load, row.edge): (row.delay, row.transition)
             for row in nominal_points.itertuples()}
    fets = models.read_fet_models(kit)
    folder = OUT / SENSITIVITY_FOLDER
    steps = sensitivity.STEPS.finer(SENSITIVITY_FINER) if SENSITIVITY_FINER > 1 else sensitivity.STEPS
    places = SENSITIVITY_NODES + STUDY_POINTS
    if os.environ.get("SENSITIVITY_AT"):
        places = tuple(tuple(float(v) for v in text.split(",")) for text in os.environ["SENSITIVITY_AT"].split(";"))
    for levels in places:
        name = f"dl{levels[0]:+g}_dw{levels[1]:+g}"
        if (folder / name / "moved.csv").is_file():
            print(f"sigma truth: sensitivity at {name} is done", flush=True)
            continue
        started, before = time.time(), os.times()
        wrappers = models.shifted_wrappers(fets, levels[0] * step[0], levels[1] * step[1])
        runs = {info.name: sampling.statistical_runs(info, indices, fit["statistics"]["stat_grid"])
                for info in infos.values()}
        drives = {arc.name: arcs.drive_ohms(*indices[arc.name]) for info in infos.values() for arc in info.arcs}
        deck_list = sensitivity.moved_decks(infos, runs, parameters, wrappers, corner, thresholds, drives, edges,
                                            folder / name / "netlists", STEP_VTH, steps)
        count = sum(len(deck.runs) for deck in deck_list)
        print(f"sigma truth: sensitivity at {name}, {len(deck_list)} decks, {count} transients", flush=True)
        sensitivity.run_moved(deck_list, folder / name / "runs", WORKERS).to_csv(folder / name / "moved.csv",
                                                                                 index=False)
        summary = write_summary(folder / name, started, before, {"name": f"sensitivity at {name}",
                                                                 "transients": count, "step_vth": STEP_VTH,
                                                                 "finer": SENSITIVITY_FINER})
        print(f"sigma truth: sensitivity at {name} done, {summary['core_seconds']} core-s, {summary['seconds']} s",
              flush=True)


def spread_linear_runs(fit, step):
    """Every device of the spread cell moved either way at the spread node, on the kit's tables."""
    indices, nominal_points, kit, corner, kit_lib, infos, parameters = setup([SPREAD_CELL])
    thresholds = kit_lib.header.thresholds
    folder = OUT / "spread" / node_name(*SPREAD_NODE) / f"sensitivity_{STEP_VTH * 1e3:g}mV"
    if (folder / "moved.csv").is_file():
        print(f"sigma truth: {folder} is done", flush=True)
        return
    started, before = time.time(), os.times()
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), SPREAD_NODE[0] * step[0],
                                       SPREAD_NODE[1] * step[1])
    runs = {info.name: kit_runs(info, kit_lib) for info in infos.values()}
    edges = {}
    for info in infos.values():
        edges.update(nominal_edges(nominal_points, runs[info.name]))
    drives = {arc.name: arcs.drive_ohms(*indices[arc.name]) for info in infos.values() for arc in info.arcs}
    deck_list = sensitivity.moved_decks(infos, runs, parameters, wrappers, corner, thresholds, drives, edges,
                                        folder / "netlists", STEP_VTH, sensitivity.STEPS)
    count = sum(len(deck.runs) for deck in deck_list)
    print(f"sigma truth: spread sensitivity, {STEP_VTH * 1e3:g} mV either way, {len(deck_list)} decks, "
          f"{count} transients, {WORKERS} workers", flush=True)
    sensitivity.run_moved(deck_list, folder / "runs", WORKERS).to_csv(folder / "moved.csv", index=False)
    summary = write_summary(folder, started, before, {"name": "spread sensitivity", "transients": count,
                                                      "step_vth": STEP_VTH})
    print(f"sigma truth: spread sensitivity done, summary {folder / 'summary.json'}, "
          f"{summary['core_seconds']} core-s, {summary['seconds']} s", flush=True)


def main(what):
    fit = json.loads((BUILD / "fit" / "fit.json").read_text())
    step = (fit["dl_step"], fit["dw_step"])
    if what == "spread":
        folder = OUT / "spread" / node_name(*SPREAD_NODE)
        folder.mkdir(parents=True, exist_ok=True)
        shift = (SPREAD_NODE[0] * step[0], SPREAD_NODE[1] * step[1])
        run("spread", [SPREAD_CELL], shift, lambda info, indices, kit_lib: kit_runs(info, kit_lib), SEED, folder)
    elif what == "nodes":
        record = fit["statistics"]
        if record["seed"] != SEED or record["samples"] != SAMPLES:
            raise SystemExit(f"the fit's nodes ran {record['samples']} samples from seed {record['seed']}")
        for point in STUDY_POINTS:
            if point == CHECK_POINT or all(float(level).is_integer() for level in point):
                raise SystemExit(f"study point {point} is the check point or a node")
            folder = OUT / "nodes" / f"dl{point[0]:+g}_dw{point[1]:+g}"
            folder.mkdir(parents=True, exist_ok=True)
            if (folder / "summary.json").is_file():
                print(f"sigma truth: {folder} is done", flush=True)
                continue
            shift = (point[0] * step[0], point[1] * step[1])
            run(f"paired run at dl={point[0]:g}, dw={point[1]:g}", fit["cells"], shift,
                lambda info, indices, kit_lib: sampling.statistical_runs(info, indices, record["stat_grid"]),
                SEED, folder)
    elif what == "sensitivity":
        linear_runs(fit, step)
    elif what == "spread-sensitivity":
        spread_linear_runs(fit, step)
    else:
        raise SystemExit("usage: python reports/sigma_truth.py spread|spread-sensitivity|nodes|sensitivity")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
