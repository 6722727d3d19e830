# DoE stage: grid, validity sweep, node runs and time step
import inspect
import json
import math
import os
import shutil
from types import SimpleNamespace

import pandas as pd
import pytest

from observedsigma import arcs, cells, decks, doe, models, nominal, runner
from observedsigma.kit import Corner, KitLiberty
from observedsigma.stage import StageError

LIB = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__inv_1"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
QUARTER_PCT, QUARTER_S = 5.0 / 4, 2e-12 / 4
STEP_ARCS = {"sky130_fd_sc_hd__clkbuf_8": "A", "sky130_fd_sc_hd__a2111oi_1": "D1",
             "sky130_fd_sc_hd__o22ai_4": "A1", "sky130_fd_sc_hd__xnor3_1": "A", INV: "A"}


# Grid

def test_steps_and_levels():
    assert doe.parse_step("10%", "dl") == pytest.approx(0.1)
    assert doe.parse_step(" 7.5 % ", "dw") == pytest.approx(0.075)
    assert doe.parse_levels("3x3") == [[-1, 0, 1], [-1, 0, 1]]
    assert doe.parse_levels("3x5", "0,1,2") == [[0, 1, 2], [-2, -1, 0, 1, 2]]
    assert doe.parse_levels("3x1", "2,0,1") == [[0, 1, 2], [0]]
    assert doe.Node(1, -1).name == "node_+1_-1" and doe.Node(0, 0).name == "node_0_0"
    assert doe.Node(2, -1).shift(0.1, 0.05) == pytest.approx((0.2, -0.05))


@pytest.mark.parametrize("call, fragment", [
    (lambda: doe.parse_step("10", "dl"), "percentage"),
    (lambda: doe.parse_step("0%", "dl"), "above 0"),
    (lambda: doe.parse_step("50%", "dw"), "below 50"),
    (lambda: doe.parse_levels("3by3"), "NxM"),
    (lambda: doe.parse_levels("2x3"), "odd count"),
    (lambda: doe.parse_levels("3x3", "1,2,3"), "0 among them"),
    (lambda: doe.parse_levels("3x3", "0,1"), "3 different levels"),
    (lambda: doe.parse_levels("3x3", "0,1,1"), "different levels"),
    (lambda: doe.parse_levels("3x3", "0,a,1"), "whole steps"),
])
def test_grid_refusals(call, fragment):
    with pytest.raises(StageError, match=fragment) as error:
        call()
    print(error.value)


# Validity sweep, on made-up currents

def made_up_sweep(currents, failures=None):
    """A sweep frame of one pfet size at one bias, {(dl, dw): current}."""
    failures = failures or {}
    rows = [{"node": doe.Node(*levels).name, "dl_level": levels[0], "dw_level": levels[1],
             "dl": levels[0] * 0.1, "dw": levels[1] * 0.1, "model": PFET, "width_um": 1.0, "length_um": 0.15,
             "bias": "saturation", "current": value, "failure": failures.get(levels, "")}
            for levels, value in currents.items()]
    return pd.DataFrame(rows)


def test_monotonic_grid_is_kept():
    currents = {(dl, dw): 100e-6 * (1 + 0.1 * dw) * (1 - 0.08 * dl) for dl in (-1, 0, 1) for dw in (-1, 0, 1)}
    assert doe.refused_nodes(made_up_sweep(currents)) == {}


@pytest.mark.parametrize("node, factor, refused", [
    ((1, 0), 1 - 1e-9, False), ((1, 0), 1.0, True), ((1, 0), 1 + 1e-9, True),
    ((-1, 0), 1 + 1e-9, False), ((-1, 0), 1.0, True), ((-1, 0), 1 - 1e-9, True),
    ((0, 1), 1 + 1e-9, False), ((0, 1), 1 - 1e-9, True),
    ((0, -1), 1 - 1e-9, False), ((0, -1), 1 + 1e-9, True),
])
def test_direction_just_inside_and_past(node, factor, refused):
    """A node whose current is just on the right or the wrong side of its inward neighbour's."""
    currents = {(0, 0): 100e-6, node: 100e-6 * factor}
    found = doe.refused_nodes(made_up_sweep(currents))
    print(node, factor, found)
    assert (doe.Node(*node).name in found) is refused


def test_measured_pfet_case_is_refused_with_its_figures():
    currents = {(0, 0): 134.1e-6, (-1, 0): 110.5e-6, (1, 0): 120.0e-6}
    found = doe.refused_nodes(made_up_sweep(currents))
    print(found)
    assert list(found) == ["node_-1_0"]
    assert "110.5000 uA against 134.1000 uA at node_0_0" in found["node_-1_0"][0]
    assert "shorter channel does not carry more current" in found["node_-1_0"][0]


def test_failed_or_not_finite_nodes_are_refused_and_so_are_those_beyond():
    currents = {(0, 0): 100e-6, (-1, 0): math.nan, (-2, 0): 130e-6, (0, 1): math.inf, (1, 0): 90e-6}
    found = doe.refused_nodes(made_up_sweep(currents, {(-1, 0): "ngspice exited 1"}))
    print(found)
    assert sorted(found) == ["node_-1_0", "node_-2_0", "node_0_+1"]
    assert found["node_-1_0"] == ["ngspice failed: ngspice exited 1"]
    assert found["node_-2_0"] == ["its neighbour node_-1_0 is refused"]
    assert "not finite" in found["node_0_+1"][0]


def test_kit_sweep_refuses_the_short_pfet(kit, tmp_path):
    """The kit's pfet_01v8_hvt below its drawn length, as the architecture measured it."""
    corner = Corner.from_lib_name(LIB)
    parameters, _ = models.write_parameters(kit, tmp_path)
    wrappers, _ = models.write_text(tmp_path / "wrappers.sp", models.shifted_wrappers(models.read_fet_models(kit)))
    sizes = [(PFET, 1.0, 0.15), (NFET, 0.65, 0.15)]
    nodes = [doe.Node(0, 0), doe.Node(-1, 0), doe.Node(1, 0), doe.Node(0, -1), doe.Node(0, 1)]
    sweep = [doe.sweep_deck(node, sizes, 0.1, 0.1, parameters, wrappers, corner) for node in nodes]
    results, failures = runner.run_decks_allowing_failures(sweep, tmp_path / "runs", doe.parse_sweep, workers=2)
    frame = doe.sweep_frame(nodes, sizes, results, failures, 0.1, 0.1)
    found = doe.refused_nodes(frame)
    print(frame.pivot_table(index=["model", "bias"], columns="node", values="current"))
    print(found)
    assert list(found) == ["node_-1_0"]
    assert any("pfet_01v8_hvt W/L 1/0.15 um, saturation bias" in reason for reason in found["node_-1_0"])
    saturation = frame[(frame["model"] == PFET) & (frame["bias"] == "saturation")].set_index("node")["current"]
    assert saturation["node_0_0"] == pytest.approx(133.7e-6, rel=0.01)
    assert saturation["node_-1_0"] == pytest.approx(110.5e-6, rel=0.01)


# Node runs on inv_1

@pytest.fixture(scope="module")
def doe_build(small_library, tmp_path_factory):
    build = tmp_path_factory.mktemp("doe")
    shutil.copytree(small_library.parents[2] / "nominal", build / "nominal",
                    ignore=shutil.ignore_patterns("runs"))
    cells_file = build / "cells.txt"
    cells_file.write_text(f"{INV}\n")
    return build, cells_file


def run_doe(build, cells_file, step="10%", levels="0,1,2"):
    messages = []
    summary = doe.run_stage(dl=step, dw="10%", grid="3x1", dl_levels=levels, cells_path=cells_file,
                            build_dir=build, workers=4, log=messages.append)
    print("\n".join(messages))
    return summary, messages


def test_nodes_run_then_reuse_and_never_mix(doe_build):
    build, cells_file = doe_build
    first, messages = run_doe(build, cells_file)
    assert first["nodes"] == ["node_0_0", "node_+1_0", "node_+2_0"] and first["refused"] == {}
    assert first["transients"] > 0
    points = {name: pd.read_csv(build / "doe" / name / "points.csv", keep_default_na=False)
              for name in first["nodes"]}
    nominal_points = pd.read_csv(build / "nominal" / "points.csv", keep_default_na=False)
    indices = json.loads((build / "nominal" / "indices.json").read_text())
    grid = indices["inv_1__A__Y"]
    for name, frame in points.items():
        assert len(frame) == 2 * len(grid[0]) * len(grid[1]), name
    centre = points["node_0_0"].merge(nominal_points, on=["arc", "slew", "load", "edge"], suffixes=("", "_nominal"))
    assert (centre["delay"] == centre["delay_nominal"]).all()

    # a longer channel drives a heavy load more slowly; at slow slew and light load the
    # delay can fall instead, because the switching threshold moves
    merged = points["node_+1_0"].merge(points["node_0_0"], on=["slew", "load", "edge"], suffixes=("", "_centre"))
    heavy = merged[merged["load"] == max(grid[1])]
    assert (heavy["delay"] > heavy["delay_centre"]).all()
    # the linear sums on every entry at the middle node, for the shape of sigma between the indices
    shape = first["shape"]
    assert shape["node"] == "node_+1_0" and shape["cells"] == [INV] and shape["skipped"] == {}
    sums = pd.read_csv(build / "doe" / shape["folder"] / "linear.csv", keep_default_na=False)
    assert len(sums) == 4 * len(grid[0]) * len(grid[1]) and (sums["linear"] > 0).all()
    assert shape["core_seconds"] > 0
    capacitance = {name: pd.read_csv(build / "doe" / name / "capacitance.csv") for name in first["nodes"]}
    assert capacitance["node_+2_0"]["rise_capacitance"].iloc[0] > capacitance["node_0_0"]["rise_capacitance"].iloc[0]

    print("the same command again reuses every node and the middle node's sums")
    second, messages = run_doe(build, cells_file)
    assert second["transients"] == 0
    assert sum("reusing the finished run" in message for message in messages) == 2
    assert sum("reusing the linear sums" in message for message in messages) == 1

    print("a 20 % step after a 10 % step runs every shifted node again")
    third, messages = run_doe(build, cells_file, step="20%")
    assert third["transients"] == first["transients"]
    assert not any("reusing" in message for message in messages)
    manifest = json.loads((build / "doe" / "node_+2_0" / "manifest.json").read_text())
    assert manifest["shift"] == pytest.approx([0.4, 0.0])

    print("a grid without the +2 level removes its folder")
    run_doe(build, cells_file, step="20%", levels="-1,0,1")
    assert not (build / "doe" / "node_+2_0").exists()
    assert list(json.loads((build / "doe" / "doe.json").read_text())["refused"]) == ["node_-1_0"]


def test_stage_refuses_cells_outside_the_nominal_build(doe_build, tmp_path):
    build, _ = doe_build
    other = tmp_path / "cells.txt"
    other.write_text("sky130_fd_sc_hd__clkbuf_8\n")
    with pytest.raises(StageError, match="clkbuf_8 of .* is not in the nominal build"):
        doe.run_stage(cells_path=other, build_dir=build, grid="3x1", dl_levels="0,1,2")


def test_stage_drops_raw_files_by_default():
    # a run of the stage takes minutes, so its default is read from the signature
    assert inspect.signature(doe.run_stage).parameters["keep_raw"].default is False


def test_stage_needs_a_nominal_build(tmp_path):
    with pytest.raises(StageError, match="run `observedsigma nominal` first"):
        doe.run_stage(build_dir=tmp_path)


# Time step of the DoE decks

@pytest.fixture(scope="module")
def step_runs(kit, tmp_path_factory):
    """Fixed arcs at a shifted node, at the DoE step and at four times finer."""
    folder = tmp_path_factory.mktemp("doe_step")
    corner = Corner.from_lib_name(LIB)
    kit_lib = KitLiberty(kit, LIB, list(STEP_ARCS))
    thresholds = kit_lib.header.thresholds
    infos = cells.characterise_logic(kit, list(STEP_ARCS), LIB, folder, workers=4, kit_lib=kit_lib)
    parameters, _ = models.write_parameters(kit, folder)
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), 0.1, -0.1)
    deck_list = []
    for cell, pin in STEP_ARCS.items():
        info = infos[cell]
        netlist, _ = models.write_text(folder / f"{cell}.sp", models.shifted_netlist(info.subckt, cell, wrappers))
        arc = next(arc for arc in info.arcs if arc.input == pin)
        slews, loads = kit_lib.indices(cell, arc.output, pin)
        wanted = [(float(slew), float(load)) for slew in slews[[0, 3, -1]] for load in loads[[0, 3, -1]]]
        for steps, tag in ((doe.STEPS, "doe"), (doe.STEPS.finer(4), "finer")):
            for edge in ("rise", "fall"):
                points = [decks.Point(slew, load, edge) for slew, load in wanted]
                deck = arcs.arc_deck(info, arc, points, parameters, netlist.resolve(), corner, thresholds,
                                     arcs.drive_ohms(slews, loads), steps=steps)
                deck.name = f"{arc.name}__{edge}__{tag}"
                deck_list.append(deck)
    print("running", len(deck_list), "decks at node dl = +10 %, dw = -10 %")
    return deck_list, runner.run_decks(deck_list, folder / "runs", arcs.parse_arc, workers=4)


def test_doe_step_within_a_quarter_of_the_arc_bound(step_runs):
    deck_list, results = step_runs
    worst = 0.0
    for deck in deck_list:
        if not deck.name.endswith("__doe"):
            continue
        for coarse, fine in zip(results[deck.name], results[deck.name.replace("__doe", "__finer")]):
            for column in ("delay", "transition"):
                allowed = max(QUARTER_PCT / 100 * abs(fine[column]), QUARTER_S)
                worst = max(worst, abs(coarse[column] - fine[column]) / allowed)
                assert abs(coarse[column] - fine[column]) <= allowed, (deck.name, column, coarse, fine)
    print(f"worst DoE step against four times finer: {worst:.3f} of a quarter bound")


def test_doe_takes_the_nominal_step():
    assert doe.STEPS == decks.ARC_STEPS


def test_quarter_bound_is_the_specification_limit():
    assert QUARTER_PCT == nominal.ARC_ERROR_PCT / 4 and QUARTER_S == nominal.ARC_ERROR_S / 4


# Core seconds of the node runs

def test_core_seconds_are_the_children_time_of_the_node_runs(tmp_path, monkeypatch):
    # write a nominal run of inv_1
    slews, loads = [1e-11, 1e-10, 1.5e-9], [5e-16, 1e-14, 1e-13]
    nominal_dir = tmp_path / "nominal"
    nominal_dir.mkdir()
    (nominal_dir / "manifest.json").write_text(json.dumps({"stage": "nominal", "lib": LIB, "cells": [INV]}))
    (nominal_dir / "indices.json").write_text(json.dumps({"inv_1__A__Y": [slews, loads]}))
    rows = [{"cell": INV, "arc": "inv_1__A__Y", "input": "A", "output": "Y", "sense": "negative_unate", "when": "",
             "slew": slew, "load": load, "edge": edge, "out_edge": out, "delay": 2e-11, "transition": 3e-11,
             "charge": 3e-15}
            for slew in slews for load in loads for edge, out in (("rise", "fall"), ("fall", "rise"))]
    pd.DataFrame(rows).to_csv(nominal_dir / "points.csv", index=False)

    # make up the truth table and the sweep, and take a one-node grid, so no deck runs
    info = SimpleNamespace(name=INV, inputs=["A"], devices=[], arcs=[SimpleNamespace(name="inv_1__A__Y")])
    monkeypatch.setattr(doe, "characterise_logic", lambda *args, **kwargs: {INV: info})
    monkeypatch.setattr(doe.runner, "run_decks_allowing_failures", lambda *args, **kwargs: ({}, {}))
    monkeypatch.setattr(doe.sensitivity, "sums_at", lambda *args, **kwargs: {})

    # feed made-up times (user, system, children user, children system, elapsed), the node runs' first and
    # then the middle node's sums
    times = iter([(7.0, 11.0, 1.0, 0.5, 100.0), (9.0, 13.0, 4.0, 2.5, 200.0),
                  (9.0, 13.0, 4.0, 2.5, 200.0), (9.5, 13.5, 10.0, 4.5, 300.0)])
    monkeypatch.setattr(doe, "os", SimpleNamespace(times=lambda: os.times_result(next(times))))
    summary = doe.run_stage(grid="1x1", build_dir=tmp_path, log=print)
    recorded = json.loads((tmp_path / "doe" / "doe.json").read_text())
    print(f"core seconds {summary['core_seconds']}, in doe.json {recorded['core_seconds']}")
    assert summary["nodes"] == ["node_0_0"] and summary["transients"] == 0
    assert recorded["core_seconds"] == 5.0 and recorded["shape"]["core_seconds"] == 8.0
