# Check gates on made-up runs
import json
import math
import shutil

import numpy as np
import pandas as pd
import pytest

from observedsigma import check, liberty, models, predict, stats
from observedsigma.stage import StageError

CELL = "sky130_fd_sc_hd__inv_1"
ARC = "inv_1__A__Y"
SLEWS = np.array([1e-11, 1e-10, 1.5e-9])
LOADS = np.array([5e-16, 1e-14, 1e-13])


def made_arc(sigma=2e-12, mean=50e-12):
    tables = {}
    for name in liberty.TABLES:
        tables[name] = np.full((3, 3), mean)
        tables[liberty.SIGMA_TABLES[name]] = np.full((3, 3), sigma)
    return liberty.Arc("A", "negative_unate", "", "", SLEWS.copy(), LOADS.copy(), tables)


def statistics_row(sigma=2e-12, mean=50e-12, kurtosis=0.0, table="cell_fall", slew=SLEWS[0], load=LOADS[0], n=200):
    return {"cell": CELL, "arc": ARC, "table": table, "slew": slew, "load": load, "input_edge": "rise", "n": n,
            "mean": mean, "sigma": sigma, "sigma_error": 0.0, "kurtosis": kurtosis, "skewness": 0.0,
            "skewness_error": 0.17, "rise_fall_correlation": 0.0}


# Points

def test_between_point_by_hand():
    slews = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11]
    loads = list(range(15))
    assert check.between_point(slews, loads) == (9, 4)
    assert check.between_point([3, 1, 2], [5, 7, 6]) == (3, 5)


# Sigma gate

def test_figure_by_hand():
    z = 3.9
    frame = check.sigma_comparison(pd.DataFrame([statistics_row()]), {(CELL, ARC): made_arc()}, z)
    row = frame.iloc[0]
    hand = 3.9 * math.sqrt(2) * 0.5 * math.sqrt(2 / 199) * 2e-12
    print(f"figure {row['sigma_figure']:.6g}, by hand {hand:.6g}")
    assert row["sigma_figure"] == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("scale, missed", [(0.999, False), (1.001, True), (-0.999, False), (-1.001, True)])
def test_sigma_just_inside_and_past_the_figure(scale, missed):
    z = 3.9
    figure = z * math.sqrt(2) * stats.relative_sigma_error(200, 0.4) * 2e-12
    arc = made_arc(sigma=2e-12 + scale * figure)
    frame = check.sigma_comparison(pd.DataFrame([statistics_row(kurtosis=0.4)]), {(CELL, ARC): arc}, z)
    assert bool(frame["sigma_miss"].iloc[0]) == missed


def test_small_sigma_entry_set_to_zero_fails():
    # a wide entry and a small one; the small one written as almost zero must fail on its own figure
    library = {(CELL, ARC): made_arc(sigma=20e-12)}
    library[(CELL, ARC)].tables["ocv_sigma_cell_fall"][0, 1] = 1e-18
    rows = [statistics_row(sigma=20e-12, slew=SLEWS[0], load=LOADS[0]),
            statistics_row(sigma=1e-12, slew=SLEWS[0], load=LOADS[1])]
    frame = check.sigma_comparison(pd.DataFrame(rows), library, 3.9)
    print(frame[["load", "sigma", "predicted_sigma", "sigma_figure", "sigma_miss"]])
    assert frame["sigma_miss"].tolist() == [False, True]


@pytest.mark.parametrize("order", [0, 1])
def test_class_figure_takes_the_widest_entry_in_either_order(order):
    rows = [statistics_row(kurtosis=0.0, slew=SLEWS[0]), statistics_row(kurtosis=2.0, slew=SLEWS[2])]
    if order:
        rows.reverse()
    frame = check.sigma_comparison(pd.DataFrame(rows), {(CELL, ARC): made_arc()}, 3.9)
    classes = check.class_figures(frame, 3.9)
    assert len(classes) == 1 and classes["m"].iloc[0] == 2
    assert classes["s"].iloc[0] == pytest.approx(stats.relative_sigma_error(200, 2.0))
    assert classes["figure_share"].iloc[0] == pytest.approx(3.9 * math.sqrt(2) * stats.relative_sigma_error(200, 2.0))


# Mean gate

@pytest.mark.parametrize("scale, missed", [(0.999, False), (1.001, True), (-0.999, False), (-1.001, True)])
def test_mean_just_inside_and_past_the_combined_bound(scale, missed):
    z, sigma = 3.9, 30e-12
    predicted = -36.8e-12
    bound = 2e-12 + z * sigma / math.sqrt(200)
    arc = made_arc(sigma=sigma, mean=predicted)
    row = statistics_row(sigma=sigma, mean=predicted + scale * bound)
    frame = check.sigma_comparison(pd.DataFrame([row]), {(CELL, ARC): arc}, z)
    print(f"bound {frame['mean_bound'].iloc[0]:.6g} against {bound:.6g}")
    assert frame["mean_bound"].iloc[0] == pytest.approx(bound, rel=1e-12)
    assert bool(frame["mean_miss"].iloc[0]) == missed


def test_swapped_rise_and_fall_mean_fails():
    arc = made_arc()
    arc.tables["cell_fall"][:] = 80e-12
    arc.tables["cell_rise"][:] = 50e-12
    rows = [statistics_row(mean=50e-12, table="cell_fall"), statistics_row(mean=80e-12, table="cell_rise")]
    frame = check.sigma_comparison(pd.DataFrame(rows), {(CELL, ARC): arc}, 3.9)
    assert frame["mean_miss"].all()


def test_entry_off_the_index_fails():
    with pytest.raises(StageError, match="not an index point"):
        check.entry_value(made_arc(), "cell_rise", 2e-11, LOADS[0], ARC)


# Sigma-change gate

def paired_runs(point_scale, count=200, seed=3):
    """Samples of the four enclosing nodes, the centre and the point, all from the same normals."""
    generator = np.random.default_rng(seed)
    normals = generator.standard_normal((count, 3))
    scales = {(0, -1): (1.10, 0.2), (0, 0): (1.00, 0.2), (1, -1): (1.05, 0.25), (1, 0): (0.97, 0.22)}

    def frame(scale, share):
        values = 50e-12 + 2e-12 * (scale * normals[:, 0] + share * normals[:, 1])
        rows = []
        for sample, value in enumerate(values):
            for edge, table, out in (("rise", "cell_fall", "fall"), ("fall", "cell_rise", "rise")):
                rows.append({"cell": CELL, "arc": ARC, "slew": SLEWS[0], "load": LOADS[0], "edge": edge,
                             "out_edge": out, "sample": sample, "seed": 11 + sample, "delay": value,
                             "transition": value * 0.5})
        return pd.DataFrame(rows)

    nodes = {levels: frame(*values) for levels, values in scales.items()}
    weights = {(0, -1): 0.42, (0, 0): 0.18, (1, -1): 0.28, (1, 0): 0.12}
    point = frame(point_scale * sum(weights[levels] * scales[levels][0] for levels in weights), 0.21)
    return nodes, weights, point


def predicted_library(nodes, weights, sigma=None):
    arc = made_arc()
    for table, edge, column in (("cell_fall", "rise", "delay"), ("cell_rise", "fall", "delay"),
                                ("fall_transition", "rise", "transition"), ("rise_transition", "fall", "transition")):
        values = sigma if sigma is not None else sum(
            weight * np.std(nodes[levels][nodes[levels]["edge"] == edge][column], ddof=1)
            for levels, weight in weights.items())
        arc.tables[liberty.SIGMA_TABLES[table]][0, 0] = values
    return {(CELL, ARC): arc}


def test_interpolated_sigma_passes_the_change_gate():
    nodes, weights, point = paired_runs(1.0)
    frame = check.change_comparison(point, nodes, weights, (0, 0), predicted_library(nodes, weights), 3.9)
    print(frame[["table", "predicted_change", "measured_change", "paired_error", "change_bound"]])
    assert not frame["change_miss"].any()
    assert (frame["paired_error"] / frame["sigma"]).max() < 0.03


def test_centre_sigma_everywhere_fails_the_change_gate():
    nodes, weights, point = paired_runs(1.0)
    centre = np.std(nodes[(0, 0)][nodes[(0, 0)]["edge"] == "rise"]["delay"], ddof=1)
    library = predicted_library(nodes, weights)
    for name in liberty.SIGMA_TABLES.values():
        library[(CELL, ARC)].tables[name][0, 0] = centre * (0.5 if "transition" in name else 1.0)
    frame = check.change_comparison(point, nodes, weights, (0, 0), library, 3.9)
    print(frame[["table", "predicted_change", "measured_change", "change_bound"]])
    assert frame["change_miss"].all()


def test_change_gate_refuses_unpaired_samples():
    nodes, weights, point = paired_runs(1.0)
    nodes[(1, 0)]["sample"] = nodes[(1, 0)]["sample"] + 1
    with pytest.raises(StageError, match="hold other samples"):
        check.change_comparison(point, nodes, weights, (0, 0), predicted_library(nodes, weights), 3.9)


# Direct runs and the fixed-sigma error

def test_capacitance_just_inside_and_past_two_percent():
    library = liberty.Library("made", None, None, {CELL: liberty.Cell(CELL, 1.0, [
        liberty.Pin("A", "input", capacitance=2.0402e-15, rise_capacitance=2.0398e-15, fall_capacitance=2.0402e-15)],
        {})})
    points = pd.DataFrame(columns=["cell", "arc", "slew", "load", "out_edge", "delay", "transition"])
    capacitance = pd.DataFrame([{"cell": CELL, "pin": "A", "rise_capacitance": 2e-15, "fall_capacitance": 2e-15}])
    frame = check.direct_comparison(points, capacitance, {}, library, [CELL])
    print(frame[["table", "predicted", "direct", "share"]])
    assert frame.set_index("table")["miss"].to_dict() == {"rise_capacitance": False, "fall_capacitance": True}


def test_fixed_sigma_error_by_hand():
    rows = []
    for node, sigma in (("node_0_0", 10e-12), ("node_0_-1", 12.5e-12), ("node_+1_0", 8e-12)):
        rows.append({"node": node, "cell": CELL, "arc": ARC, "table": "cell_fall", "slew": SLEWS[0],
                     "load": LOADS[0], "sigma": sigma})
    frame = check.fixed_sigma_errors(pd.DataFrame(rows)).set_index("node")
    assert frame.loc["node_0_0", "largest_pct"] == pytest.approx(0.0)
    assert frame.loc["node_0_-1", "largest_pct"] == pytest.approx(20.0)
    assert frame.loc["node_+1_0", "largest_pct"] == pytest.approx(25.0)


# Refusals before any run

@pytest.fixture(scope="module")
def fitted_build(tmp_path_factory):
    import test_fit
    from observedsigma import fit
    from observedsigma.kit import Kit, KitLiberty
    header = KitLiberty(Kit.find(), test_fit.LIB, [test_fit.INV]).header
    build = test_fit.made_build.__wrapped__(tmp_path_factory, header)
    fit.run_stage(build)
    return build


@pytest.mark.parametrize("point, seed, message", [
    ("dl=1,dw=0", check.CHECK_SEED, "which the fit has seen"),
    ("dl=0.4,dw=-0.7", 100, "shares seeds with the nodes' 11 to 210"),
    ("dl=0.4,dw=-0.7", check.CHECK_SEED, "run `observedsigma predict"),
    ("dl=2.4,dw=0", check.CHECK_SEED, "outside the characterised levels"),
])
def test_check_refuses_before_running(fitted_build, point, seed, message):
    with pytest.raises(StageError, match=message):
        check.run_stage(point, 200, seed, build_dir=fitted_build, report_dir=fitted_build / "reports")


def test_check_refuses_a_point_that_serves_no_cell(fitted_build, tmp_path):
    from observedsigma import fit
    build = tmp_path / "build"
    shutil.copytree(fitted_build, build)
    shutil.rmtree(build / "mc" / "node_+2_+1")
    fit.run_stage(build, log=lambda line: None)
    with pytest.raises(StageError, match=r"no cell is served at dl=0.5, dw=0.5: .*8 of the grid's 9 nodes"):
        check.run_stage("dl=0.5,dw=0.5", 200, check.CHECK_SEED, build_dir=build, report_dir=tmp_path / "reports")


def test_check_refuses_a_fit_of_the_earlier_design(fitted_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(fitted_build, build)
    path = build / "fit" / "fit.json"
    summary = json.loads(path.read_text())
    del summary["sigma"]
    path.write_text(json.dumps(summary))
    with pytest.raises(StageError, match="earlier design"):
        check.run_stage("dl=0.4,dw=-0.7", 200, check.CHECK_SEED, build_dir=build, report_dir=tmp_path / "reports")


def test_check_refuses_an_nldm_library(fitted_build, tmp_path):
    from observedsigma import predict
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path, fitted_build, mode="nldm")
    with pytest.raises(StageError, match="with nldm tables, not with LVF"):
        check.run_stage("dl=0.4,dw=-0.7", 200, check.CHECK_SEED, lib_path=path, build_dir=fitted_build,
                        report_dir=tmp_path / "reports")


@pytest.mark.parametrize("scale, missed", [(0.999, False), (1.001, True)])
def test_delay_just_inside_and_past_the_arc_bound(scale, missed):
    # 100 ps direct: the bound is 5 ps; 20 ps direct: the bound is 2 ps
    arc = made_arc()
    arc.tables["cell_fall"][0, 0] = 100e-12 + scale * 5e-12
    arc.tables["cell_rise"][0, 0] = 20e-12 - scale * 2e-12
    points = pd.DataFrame([
        {"cell": CELL, "arc": ARC, "slew": SLEWS[0], "load": LOADS[0], "out_edge": "fall", "delay": 100e-12,
         "transition": 50e-12},
        {"cell": CELL, "arc": ARC, "slew": SLEWS[0], "load": LOADS[0], "out_edge": "rise", "delay": 20e-12,
         "transition": 50e-12}])
    capacitance = pd.DataFrame(columns=["cell", "pin", "rise_capacitance", "fall_capacitance"])
    frame = check.direct_comparison(points, capacitance, {(CELL, ARC): arc}, None, [CELL])
    delays = frame[frame["table"].str.startswith("cell_")].set_index("table")
    print(delays[["predicted", "direct", "bound", "miss"]])
    assert delays["miss"].tolist() == [missed, missed]
    lines = check.gate_failures(frame)
    assert len(lines) == (2 if missed else 0)
    if missed:
        assert lines[0].startswith(f"direct: {ARC} cell_fall at 1e-11 s, 5e-16 F")


# Arcs left out of the written library

def two_arc_frames():
    """Sigma and change frames of two arcs, the second missing its sigma figure."""
    other = "inv_1__A__Y_copy"
    sigma_rows = [statistics_row(), {**statistics_row(), "arc": other}]
    library = {(CELL, ARC): made_arc(), (CELL, other): made_arc(sigma=4e-12)}
    sigma = check.sigma_comparison(pd.DataFrame(sigma_rows), library, 3.9)
    change = pd.DataFrame([{"arc": name, "table": "cell_fall", "slew": SLEWS[0], "load": LOADS[0],
                            "predicted_change": 0.1e-12, "measured_change": 0.1e-12, "change_bound": 0.05e-12,
                            "change_miss": False} for name in (ARC, other)])
    return sigma, change, other


def test_left_out_arc_is_measured_but_not_gated_for_its_gate():
    sigma, change, other = two_arc_frames()
    direct = pd.DataFrame(columns=["miss"], dtype=bool)
    assert len(check.gate_failures(direct, sigma, change)) == 1
    marked_sigma, marked_change, rows = check.mark_left_out(sigma, change, {other: {"sigma": "2 of its figure"}})
    print(rows)
    assert check.gate_failures(direct, marked_sigma, marked_change) == []
    assert [(row["arc"], row["gate"], row["misses"]) for row in rows] == [(other, "sigma", 1)]
    assert rows[0]["worst_share"] == pytest.approx(2e-12 / marked_sigma["sigma_figure"].iloc[1], rel=1e-9)


def test_left_out_arc_is_still_judged_by_its_other_gates():
    # left out for its change gate, the arc's sigma miss still fails the run
    sigma, change, other = two_arc_frames()
    direct = pd.DataFrame(columns=["miss"], dtype=bool)
    marked_sigma, marked_change, rows = check.mark_left_out(sigma, change, {other: {"change": "2 of its bound"}})
    failures = check.gate_failures(direct, marked_sigma, marked_change)
    print(failures)
    assert len(failures) == 1 and failures[0].startswith(f"sigma: {other} cell_fall")
    assert check.passed_left_out(rows, "dl+0.4_dw-0.7") == [
        f"left-out: {other} meets its change gate at dl+0.4_dw-0.7, so its row left-out:{other}:change must go"]


def test_path_row_leaves_every_statistical_gate_judging():
    # a row for the path sigma gate is the paths check's, so the check still judges the arc everywhere
    sigma, change, other = two_arc_frames()
    direct = pd.DataFrame(columns=["miss"], dtype=bool)
    marked_sigma, marked_change, rows = check.mark_left_out(sigma, change, {other: {"path": "1.02 of its bound"}})
    assert rows == [] and marked_sigma["sigma_gated"].all() and marked_change["change_gated"].all()
    assert len(check.gate_failures(direct, marked_sigma, marked_change)) == 1


def test_left_out_arc_that_passes_fails_the_run():
    sigma, change, other = two_arc_frames()
    _, _, rows = check.mark_left_out(sigma, change, {ARC: {"sigma": "2 of its figure"},
                                                     other: {"sigma": "2 of its figure"}})
    assert [row["arc"] for row in rows] == sorted([ARC, other])
    passed = check.passed_left_out(rows, "dl+0.4_dw-0.7")
    print(passed)
    assert passed == [f"left-out: {ARC} meets its sigma gate at dl+0.4_dw-0.7, so its row left-out:{ARC}:sigma must go"]
    assert check.passed_left_out(rows, "dl+0.4_dw-0.7", "mission-left-out") == [
        f"mission-left-out: {ARC} meets its sigma gate at dl+0.4_dw-0.7, so its row mission-left-out:{ARC}:sigma "
        f"must go"]


def test_left_out_arc_that_was_not_compared_fails():
    sigma, change, _ = two_arc_frames()
    with pytest.raises(StageError, match="not among the arcs that this check compares"):
        check.mark_left_out(sigma, change, {"inv_1__A__Y_nothing": {"sigma": "2 of its figure"}})


def test_gate_arc_counts_name_judged_and_left_out_arcs():
    sigma, change, other = two_arc_frames()
    marked_sigma, marked_change, _ = check.mark_left_out(sigma, change, {other: {"sigma": "2 of its figure"},
                                                                         ARC: {"change": "2 of its bound"}})
    counts = check.gate_arc_counts(marked_sigma, marked_change)
    print(counts)
    assert counts == {"sigma": (1, 1), "mean": (2, 0), "change": (1, 1)}
    with pytest.raises(StageError, match="has not been marked"):
        check.gate_arc_counts(sigma, change)
    split = pd.concat([marked_sigma, marked_sigma.iloc[:1].assign(slew=SLEWS[-1], mean_gated=False)],
                      ignore_index=True)
    with pytest.raises(StageError, match="judged at some entries and not at others"):
        check.gate_arc_counts(split, marked_change)


# Report

def report_inputs(node_seed, node_samples):
    """A made-up summary and frames of a check run on one entry, as write_report takes them."""
    arc = made_arc()
    points = pd.DataFrame([{"cell": CELL, "arc": ARC, "slew": SLEWS[0], "load": LOADS[0], "out_edge": "fall",
                            "delay": 50e-12, "transition": 50e-12}])
    capacitance = pd.DataFrame(columns=["cell", "pin", "rise_capacitance", "fall_capacitance"])
    direct = check.direct_comparison(points, capacitance, {(CELL, ARC): arc}, None, [CELL])
    sigma = check.sigma_comparison(pd.DataFrame([statistics_row()]), {(CELL, ARC): arc}, 3.9)
    change = pd.DataFrame([{"cell": CELL, "arc": ARC, "table": "cell_fall", "slew": SLEWS[0], "load": LOADS[0],
                            "sigma": 2e-12, "centre_sigma": 2e-12, "predicted_sigma": 2e-12,
                            "predicted_change": 0.0, "measured_change": 0.0, "paired_error": 0.02e-12,
                            "change_bound": 0.078e-12, "change_miss": False}])
    sigma, change, left_out = check.mark_left_out(sigma, change, {})
    classes = check.class_figures(sigma, 3.9)
    fixed = check.fixed_sigma_errors(pd.DataFrame([{"node": "node_0_0", "cell": CELL, "arc": ARC,
                                                    "table": "cell_fall", "slew": SLEWS[0], "load": LOADS[0],
                                                    "sigma": 2e-12}]))
    summary = {"point": [0.4, -0.7], "shift": [0.04, -0.07], "library": "point.lib", "cells": [CELL],
               "seed": check.CHECK_SEED, "samples": 200, "node_seed": node_seed, "node_samples": node_samples,
               "weights": {"node_0_-1": 0.42, "node_0_0": 0.18, "node_+1_-1": 0.28, "node_+1_0": 0.12},
               "entries": 1, "z": 3.9, "transients": {"direct": 2, "samples": 201, "paired": 201},
               "core_seconds": 12.0, "misses": {"direct": 0, "sigma": 0, "mean": 0, "change": 0},
               "left_out": left_out, "left_out_list": None}
    return summary, (direct, sigma, change, classes, fixed)


@pytest.mark.parametrize("node_seed, node_samples, seeds", [(11, 200, "11 to 210"), (5, 4, "5 to 8")])
def test_report_gives_the_nodes_seed_range(monkeypatch, tmp_path, node_seed, node_samples, seeds):
    monkeypatch.setattr(check, "sigma_plot", lambda *args, **kwargs: None)
    summary, frames = report_inputs(node_seed, node_samples)
    path = check.write_report(tmp_path, "dl+0.4_dw-0.7", summary, *frames)
    line = next(line for line in path.read_text().splitlines() if "far from the nodes' seeds" in line)
    print(line[:120])
    assert f"far from the nodes' seeds ({seeds})," in line


# Transients that a run reports

def counted_decks():
    from observedsigma import decks, sampling
    from observedsigma.arcs import ArcDeck

    point = decks.Point(1e-11, 5e-16, "rise")
    sample = sampling.SampleDeck("sample", "* sample\n.control\ntran 1p 1n 0 1p\nwrite out.raw\ntran 1p 2n 0 1p\n"
                                 "write out.raw\ntran 1p 3n 0 1p\n.endc\n", runs=[(None, point)] * 3)
    arc = ArcDeck("arc", "* arc\n.control\ntran 1p 1n 0 1p\ntran 1p 1n 0 1p\n.endc\n", points=[point] * 2)
    return sample, arc


def test_reported_transients_are_the_decks_runs(tmp_path):
    sample, arc = counted_decks()
    assert check.deck_transients([sample]) == 3 and check.deck_transients([sample, arc]) == 5
    fields = {"stage": "check test"}
    frames, count = check.run_or_reuse(tmp_path / "run", fields, ("out.csv",), [sample, arc],
                                       lambda: [pd.DataFrame({"value": [1]})], print)
    assert count == 5
    frames, count = check.run_or_reuse(tmp_path / "run", fields, ("out.csv",), [sample, arc],
                                       lambda: pytest.fail("a finished run must be reused"), print)
    assert count == 0 and frames[0]["value"].tolist() == [1]


def test_deck_whose_runs_and_tran_lines_differ_fails():
    sample, arc = counted_decks()
    sample.runs = sample.runs[:2]
    with pytest.raises(StageError, match="sample runs 3 transients but lists 2"):
        check.deck_transients([sample])
    arc.text = arc.text.replace("tran 1p 1n 0 1p\n", "", 1)
    with pytest.raises(StageError, match="arc runs 1 transients but lists 2"):
        check.deck_transients([arc])


# Shift of the netlists at the point

class ShiftSeen(Exception):
    pass


def test_check_shifts_the_netlists_by_the_point_times_the_steps(fitted_build, tmp_path, monkeypatch):
    build = tmp_path / "build"
    shutil.copytree(fitted_build, build)
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build)

    # give the axes other steps, so that a swapped or divided step shows
    fit_path = build / "fit" / "fit.json"
    fit = json.loads(fit_path.read_text())
    fit.update({"dl_step": 0.1, "dw_step": 0.05})
    fit_path.write_text(json.dumps(fit))

    # stop at the shifted wrappers, before any simulation
    seen = []

    def record(fets, dl, dw, *args, **kwargs):
        seen.append((dl, dw))
        raise ShiftSeen

    monkeypatch.setattr(check, "characterise_logic", lambda *args, **kwargs: {})
    monkeypatch.setattr(models, "shifted_wrappers", record)
    with pytest.raises(ShiftSeen):
        check.run_stage("dl=0.4,dw=-0.7", 200, check.CHECK_SEED, lib_path=path, build_dir=build,
                        report_dir=tmp_path / "reports")
    print(f"shift at dl=0.4, dw=-0.7: {seen}")
    assert seen == [pytest.approx((0.04, -0.035), rel=1e-12)]
