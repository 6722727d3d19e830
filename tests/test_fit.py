# Fit and predict on a small made-up build
import json
import shutil
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from observedsigma import fit, interpolate, liberty, predict, runner, sampling, sensitivity, stage
from observedsigma.kit import Kit, KitLiberty
from observedsigma.stage import StageError

LIB = "tt_025C_1v80"
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
SUPPLIES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
SLEWS = [1e-11, 1e-10, 1.5e-9]
LOADS = [5e-16, 1e-14, 1e-13]
STAT_SLEWS, STAT_LOADS = [SLEWS[0], SLEWS[-1]], [LOADS[0], LOADS[-1]]
DL_LEVELS, DW_LEVELS = (0, 1, 2), (-1, 0, 1)
NODES = [(dl, dw) for dl in DL_LEVELS for dw in DW_LEVELS]
MIDDLE = (1, 0)
SHAPE_FOLDER = "linear/dl+1_dw+0_full"

# arcs: name, cell, input, output, sense, when
ARCS = [
    ("inv_1__A__Y", INV, "A", "Y", "negative_unate", ""),
    ("nand2_1__A__Y__B_1", NAND, "A", "Y", "negative_unate", "B"),
    ("nand2_1__B__Y__A_1", NAND, "B", "Y", "negative_unate", "A"),
]
PINS = {INV: ["A"], NAND: ["A", "B"]}


def entry_value(number, column, out_edge, slew, load, dl, dw):
    """A quadratic in (dl, dw) whose coefficients differ by entry."""
    base = (20e-12 + 0.3 * slew + 4e3 * load) * (1 + 0.1 * number) * (1.1 if column == "transition" else 1.0)
    base *= 1.07 if out_edge == "rise" else 1.0
    return base * (1 + 0.08 * dl - 0.05 * dw + 0.01 * dl * dl + 0.006 * dl * dw + 0.004 * dw * dw)


def capacitance_value(cell, pin, table, dl, dw):
    base = {"A": 2.1e-15, "B": 2.3e-15}[pin] * (1.2 if cell == NAND else 1.0) * (1.05 if table == "rise" else 1)
    return base * (1 + 0.1 * dl) * (1 + 0.1 * dw)


def sigma_value(number, table, slew, load, dl, dw):
    """Node sigma, different at every node, entry and table."""
    return (1e-12 + 0.01 * slew + 30 * load) * (1 + 0.05 * number + 0.02 * len(table)) \
        * (1 + 0.06 * dl - 0.04 * dw + 0.003 * dl * dw)


def sum_value(number, table, slew, load):
    """Linear sums at the middle node, curved in slew so that bilinear spread alone would miss them."""
    return (0.8e-12 + 0.008 * slew + 25 * load) * (1 + 0.03 * number + 0.01 * len(table)) \
        * (1 + 0.5 * (slew / SLEWS[-1]) ** 0.5)


def write_shape_sums(folder, arcs=ARCS):
    rows = []
    for number, (arc, cell, *_rest) in enumerate(ARCS):
        if arc not in [entry[0] for entry in arcs]:
            continue
        for table, edge in (("cell_fall", "rise"), ("fall_transition", "rise"), ("cell_rise", "fall"),
                            ("rise_transition", "fall")):
            for slew in SLEWS:
                for load in LOADS:
                    rows.append({"cell": cell, "arc": arc, "table": table, "slew": slew, "load": load,
                                 "input_edge": edge, "linear": sum_value(number, table, slew, load)})
    folder.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(folder / "linear.csv", index=False)


def write_doe_node(folder, dl, dw):
    rows, capacitance = [], []
    for number, (arc, cell, pin, output, sense, when) in enumerate(ARCS):
        for slew in SLEWS:
            for load in LOADS:
                for edge, out in (("rise", "fall"), ("fall", "rise")):
                    rows.append({"cell": cell, "arc": arc, "input": pin, "output": output, "sense": sense,
                                 "when": when, "slew": slew, "load": load, "edge": edge, "out_edge": out,
                                 "delay": entry_value(number, "delay", out, slew, load, dl, dw),
                                 "transition": entry_value(number, "transition", out, slew, load, dl, dw),
                                 "charge": 1e-15})
    for cell, pins in PINS.items():
        for pin in pins:
            capacitance.append({"cell": cell, "pin": pin,
                                "rise_capacitance": capacitance_value(cell, pin, "rise", dl, dw),
                                "fall_capacitance": capacitance_value(cell, pin, "fall", dl, dw)})
    folder.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(folder / "points.csv", index=False)
    pd.DataFrame(capacitance).to_csv(folder / "capacitance.csv", index=False)
    manifest = {"stage": "doe", "node": [dl, dw], "cells": [INV, NAND], "lib": LIB}
    (folder / "manifest.json").write_text(json.dumps(manifest))


def indices():
    return {arc[0]: (SLEWS, LOADS) for arc in ARCS}


def standard_normals(count, columns, seed=11):
    """Normals with mean 0 and sigma (n - 1) 1 in each column, the same at every node."""
    normals = np.random.default_rng(seed).standard_normal((count, columns))
    normals -= normals.mean(axis=0)
    return normals / normals.std(axis=0, ddof=1)


def write_mc_samples(folder, dl, dw, seed, count):
    """Samples of every statistical entry, mean plus sigma times the same normals at every node, so that
    the polynomial through the nodes of every sample has the polynomial of sigma as its sigma."""
    normals = standard_normals(count, 2)
    rows = []
    for number, (arc, cell, *_rest) in enumerate(ARCS):
        for edge, out in (("rise", "fall"), ("fall", "rise")):
            for slew in STAT_SLEWS:
                for load in STAT_LOADS:
                    delay = sigma_value(number, f"cell_{out}", slew, load, dl, dw) * normals[:, 0]
                    transition = sigma_value(number, f"{out}_transition", slew, load, dl, dw) * normals[:, 1]
                    for sample in range(count):
                        rows.append({"sample": sample, "seed": seed + sample, "cell": cell, "arc": arc, "slew": slew,
                                     "load": load, "edge": edge, "out_edge": out,
                                     "delay": 50e-12 + delay[sample], "transition": 40e-12 + transition[sample]})
    pd.DataFrame(rows).to_csv(folder / "samples.csv", index=False)


def write_mc_node(folder, dl, dw, seed=11, samples=200):
    rows = []
    for number, (arc, cell, *_rest) in enumerate(ARCS):
        for table, edge in (("cell_fall", "rise"), ("fall_transition", "rise"), ("cell_rise", "fall"),
                            ("rise_transition", "fall")):
            for slew in STAT_SLEWS:
                for load in STAT_LOADS:
                    rows.append({"cell": cell, "arc": arc, "table": table, "slew": slew, "load": load,
                                 "input_edge": edge, "n": samples, "mean": 1e-11,
                                 "sigma": sigma_value(number, table, slew, load, dl, dw), "sigma_error": 1e-13,
                                 "kurtosis": 0.1, "skewness": 0.05, "skewness_error": 0.17,
                                 "rise_fall_correlation": -0.1})
    folder.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows).to_csv(folder / "stats.csv", index=False)
    write_mc_samples(folder, dl, dw, seed, samples)
    made_on = stage.digest(json.dumps(indices(), sort_keys=True))
    manifest = {"stage": "mc", "seed": seed, "samples": samples, "stat_grid": "2x2", "cells": [INV, NAND],
                "indices": made_on}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    (folder / "summary.json").write_text(json.dumps({"seed": seed, "samples": samples}))


def nominal_cells():
    cells = []
    for cell, pins in PINS.items():
        arcs = []
        for arc, arc_cell, pin, output, sense, when in ARCS:
            if arc_cell != cell:
                continue
            tables = {name: np.full((3, 3), 1e-11) for name in liberty.TABLES}
            arcs.append(liberty.Arc(pin, sense, when, f"{when} == 1'b1" if when else "", np.array(SLEWS),
                                    np.array(LOADS), tables))
        from observedsigma.tables import with_default_arcs
        output = liberty.Pin("Y", "output", function="!A" if cell == INV else "(!A) | (!B)",
                             max_capacitance=LOADS[-1], arcs=with_default_arcs(arcs))
        inputs = [liberty.Pin(pin, "input", capacitance=2e-15, rise_capacitance=2e-15, fall_capacitance=2e-15)
                  for pin in pins]
        cells.append(liberty.Cell(cell, 3.75, inputs + [output], dict(SUPPLIES)))
    return cells


@pytest.fixture(scope="module")
def header():
    return KitLiberty(Kit.find(), LIB, [INV]).header


def write_build(build, header, doe_fields=None, mc_fields=None):
    """A made-up build: a nominal run, a 3 x 3 DoE with the linear sums on every entry at its middle node,
    whose doe.json takes doe_fields, and Monte Carlo at all nine nodes whose manifests take mc_fields."""
    print(f"\nwriting a made-up build in {build}")
    nominal = build / "nominal"
    nominal.mkdir(parents=True)
    (nominal / "manifest.json").write_text(json.dumps({"stage": "nominal", "lib": LIB, "cells": [INV, NAND]}))
    (nominal / "indices.json").write_text(json.dumps(indices()))
    pd.DataFrame([{"cell": INV, "arc": ARCS[0][0]}]).to_csv(nominal / "points.csv", index=False)
    liberty.write_library(build / "lib" / "nominal" / f"observedsigma__{LIB}.lib", f"observedsigma__{LIB}",
                          header, nominal_cells())
    for dl, dw in NODES:
        write_doe_node(build / "doe" / predict.node_name((dl, dw)), dl, dw)
    write_shape_sums(build / "doe" / SHAPE_FOLDER)
    shape = {"node": predict.node_name(MIDDLE), "levels": list(MIDDLE), "cells": [INV, NAND], "skipped": {},
             "folder": SHAPE_FOLDER, "core_seconds": 1.0}
    summary = {"dl_step": 0.1, "dw_step": 0.1, "levels": {"dl": list(DL_LEVELS), "dw": list(DW_LEVELS)},
               "cells": [INV, NAND], "lib": LIB, "nodes": [predict.node_name(node) for node in NODES],
               "refused": {}, "shape": shape, **(doe_fields or {})}
    (build / "doe" / "doe.json").write_text(json.dumps(summary))
    (build / "mc").mkdir()
    (build / "mc" / "mc.json").write_text(json.dumps({"seed": 11, "samples": 200}))
    for dl, dw in NODES:
        folder = build / "mc" / predict.node_name((dl, dw))
        write_mc_node(folder, dl, dw)
        if mc_fields:
            manifest = json.loads((folder / "manifest.json").read_text())
            (folder / "manifest.json").write_text(json.dumps({**manifest, **mc_fields}))
    return build


@pytest.fixture(scope="module")
def made_build(tmp_path_factory, header):
    """A build with a nominal run, a 3 x 3 DoE and Monte Carlo at every node."""
    return write_build(tmp_path_factory.mktemp("fit_build") / "build", header)


@pytest.fixture(scope="module")
def nominal_library(tmp_path_factory, header):
    """The nominal library of the made-up cells alone, for tests of the arcs."""
    path = tmp_path_factory.mktemp("nominal_cells") / f"observedsigma__{LIB}.lib"
    liberty.write_library(path, f"observedsigma__{LIB}", header, nominal_cells())
    return path


def refuse_node(build, node):
    """The DoE refuses the node for every cell, so no Monte Carlo runs there."""
    summary_path = build / "doe" / "doe.json"
    summary = json.loads(summary_path.read_text())
    summary["nodes"].remove(node)
    summary["refused"] = {node: ["a made-up reason"]}
    summary_path.write_text(json.dumps(summary))
    shutil.rmtree(build / "mc" / node)


def copy_build(made_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(made_build, build)
    return build


@pytest.fixture(scope="module")
def fitted(made_build):
    summary = fit.run_stage(made_build)
    print(f"fit: {summary['entries']} entries, terms {summary['terms']}")
    return made_build


# fit

def test_fit_recovers_every_entry_exactly(fitted):
    surface = pd.read_csv(fitted / "fit" / "surface.csv", keep_default_na=False)
    residuals = pd.read_csv(fitted / "fit" / "residuals.csv", keep_default_na=False)
    assert len(surface) == len(ARCS) * 4 * len(SLEWS) * len(LOADS) + 2 * 3
    assert (residuals["residual"].abs() / residuals["value"].abs()).max() < 1e-9 and not residuals["over"].any()
    row = surface[(surface["arc"] == ARCS[1][0]) & (surface["table"] == "cell_rise")
                  & (surface["slew"] == SLEWS[1]) & (surface["load"] == LOADS[2])].iloc[0]
    base = entry_value(1, "delay", "rise", SLEWS[1], LOADS[2], 0, 0)
    for term, share in {"1": 1, "dl": 0.08, "dw": -0.05, "dl2": 0.01, "dl_dw": 0.006, "dw2": 0.004}.items():
        assert row[f"c_{term}"] == pytest.approx(base * share, rel=1e-9, abs=1e-22)


def test_fit_gathers_node_statistics(fitted):
    statistics = pd.read_csv(fitted / "fit" / "node_stats.csv", keep_default_na=False)
    summary = json.loads((fitted / "fit" / "fit.json").read_text())
    assert sorted(statistics["node"].unique()) == sorted(predict.node_name(node) for node in NODES)
    assert summary["statistics"]["seed"] == 11 and summary["statistics"]["samples"] == 200
    assert set(statistics.columns) >= {"mean", "sigma", "sigma_error", "skewness", "skewness_error",
                                       "rise_fall_correlation"}


def test_refused_node_is_named_and_left_out(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    refuse_node(build, "node_+2_+1")
    lines = []
    result = fit.run_stage(build, log=lines.append)
    print("\n".join(lines))
    assert any("node_+2_+1 is refused by the DoE" in line for line in lines)
    assert result["refused"] == {"node_+2_+1": ["a made-up reason"]} and "node_+2_+1" not in result["nodes"]
    assert result["terms"] == list(interpolate.TERMS)


def test_missing_node_is_named(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    shutil.rmtree(build / "doe" / "node_+1_-1")
    with pytest.raises(StageError, match=r"node_\+1_-1 is missing"):
        fit.run_stage(build)


def test_node_without_an_entry_is_named(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    points = pd.read_csv(build / "doe" / "node_+2_0" / "points.csv", keep_default_na=False)
    points.iloc[1:].to_csv(build / "doe" / "node_+2_0" / "points.csv", index=False)
    with pytest.raises(StageError, match=r"node_\+2_0 lacks 2 entries .* inv_1__A__Y cell_fall"):
        fit.run_stage(build)


def test_garbled_node_value_fails(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    path = build / "doe" / "node_+2_0" / "points.csv"
    points = pd.read_csv(path, keep_default_na=False)
    points["delay"] = points["delay"].astype(object)
    points.loc[3, "delay"] = "garbled"
    points.to_csv(path, index=False)
    with pytest.raises(StageError, match=r"node_\+2_0: .*delay .*'garbled'"):
        fit.run_stage(build)


@pytest.mark.parametrize("change, message", [
    ({"seed": 12}, "its seed is 12"),
    ({"samples": 100}, "its samples is 100"),
])
def test_mc_node_with_other_seed_or_count_is_refused(made_build, tmp_path, change, message):
    build = copy_build(made_build, tmp_path)
    write_mc_node(build / "mc" / "node_+1_0", 1, 0, **{"seed": 11, "samples": 200, **change})
    with pytest.raises(StageError, match=rf"node_\+1_0 is refused: {message}"):
        fit.run_stage(build)


def test_mc_node_with_short_samples_is_refused(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    path = build / "mc" / "node_0_0" / "stats.csv"
    frame = pd.read_csv(path, keep_default_na=False)
    frame.loc[5, "n"] = 199
    frame.to_csv(path, index=False)
    with pytest.raises(StageError, match="node_0_0 is refused: .* has 199 of 200 samples"):
        fit.run_stage(build)


def test_mc_node_without_a_manifest_is_refused(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    (build / "mc" / "node_0_-1" / "manifest.json").unlink()
    with pytest.raises(StageError, match="node_0_-1 is refused: .*not finished"):
        fit.run_stage(build)


def test_mc_node_without_an_entry_is_refused_for_that_cell_alone(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    path = build / "mc" / "node_+1_-1" / "stats.csv"
    frame = pd.read_csv(path, keep_default_na=False)
    assert frame.iloc[0]["cell"] == INV
    frame.iloc[1:].to_csv(path, index=False)
    lines = []
    summary = fit.run_stage(build, log=lines.append)
    print("\n".join(lines))
    record = summary["statistics"]
    assert list(record["refused"]) == ["node_+1_-1"] and list(record["refused"]["node_+1_-1"]) == [INV]
    assert "node_+1_-1" not in record["cells"][INV] and "node_+1_-1" in record["cells"][NAND]
    assert any("node_+1_-1 is refused for sky130_fd_sc_hd__inv_1: its samples lack 1 of" in line for line in lines)


def test_mc_node_on_other_indices_is_refused(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    path = build / "mc" / "node_0_0" / "manifest.json"
    manifest = json.loads(path.read_text())
    manifest["indices"] = "0" * 64
    path.write_text(json.dumps(manifest))
    with pytest.raises(StageError, match="node_0_0 is refused: .*other table indices"):
        fit.run_stage(build)


@pytest.mark.parametrize("earlier", [False, True])
def test_fit_that_fails_later_leaves_no_earlier_statistics_or_summary(made_build, tmp_path, monkeypatch, earlier):
    build = copy_build(made_build, tmp_path)
    out_dir = build / "fit"
    shutil.rmtree(out_dir, ignore_errors=True)
    if earlier:
        out_dir.mkdir()
        for name in fit.OUTPUTS:
            (out_dir / name).write_text("earlier run\n")

    # refuse in the node statistics, after the surface is written
    def refuse(*args, **kwargs):
        raise StageError("node_0_0 is refused: a made-up reason")

    monkeypatch.setattr(fit, "node_statistics", refuse)
    with pytest.raises(StageError, match="a made-up reason"):
        fit.run_stage(build)
    left = sorted(path.name for path in out_dir.iterdir())
    print(f"{'an earlier' if earlier else 'no earlier'} run; left in {out_dir}: {left}")
    assert not (out_dir / "node_stats.csv").exists() and not (out_dir / "fit.json").exists()
    for name in ("surface.csv", "residuals.csv"):
        assert (out_dir / name).read_text() != "earlier run\n"


def test_fit_that_stops_before_its_surface_leaves_no_earlier_output(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    out_dir = build / "fit"
    shutil.rmtree(out_dir, ignore_errors=True)
    out_dir.mkdir()
    for name in (*fit.OUTPUTS, "residuals_over.csv"):
        (out_dir / name).write_text("earlier run\n")
    (build / "doe" / "node_+2_+1" / "points.csv").unlink()
    with pytest.raises(StageError, match=r"node_\+2_\+1: .*points.csv is missing"):
        fit.run_stage(build)
    left = sorted(path.name for path in out_dir.iterdir())
    print(f"left in {out_dir}: {left}")
    assert left == []


# residual bound

def test_entry_bound_just_past_and_inside():
    assert fit.entry_bound("cell_rise", 100e-12) == pytest.approx(1.25e-12)
    assert fit.entry_bound("cell_fall", -10e-12) == pytest.approx(0.5e-12)
    assert fit.entry_bound("rise_capacitance", 2e-15) == pytest.approx(0.01e-15)


@pytest.mark.parametrize("scale, over", [(1.001, True), (0.999, False)])
def test_residual_just_past_and_inside_the_quarter_bound(scale, over):
    nodes = [predict.node_name(node) for node in NODES]
    index = pd.MultiIndex.from_tuples([(INV, ARCS[0][0], "A", "cell_rise", SLEWS[0], LOADS[0])],
                                      names=list(fit.ENTRY_KEYS))

    # a bump b at one node leaves (1 - leverage) b as its residual, against a quarter of
    # 5 % of (100 ps + b)
    matrix = interpolate.design_matrix(NODES, list(interpolate.TERMS))
    leverage = (matrix @ np.linalg.pinv(matrix))[NODES.index((1, 0)), NODES.index((1, 0))]
    share = 0.25 * 0.05
    bump = scale * share * 100e-12 / ((1 - leverage) - scale * share)
    values = np.full((1, len(NODES)), 100e-12)
    values[0, NODES.index((1, 0))] += bump
    frame = pd.DataFrame(values, index=index, columns=nodes)
    _, residuals, _, _ = fit.surface_frames(frame, nodes)
    centre = residuals[residuals["node"] == "node_+1_0"].iloc[0]
    print(f"leverage {leverage:.4f}, residual {centre['residual']:.6g} against {centre['bound']:.6g}")
    assert centre["residual"] / centre["bound"] == pytest.approx(scale, rel=1e-9)
    assert bool(centre["over"]) == over


# predict

def test_predict_writes_lvf_at_the_check_point(fitted, tmp_path, monkeypatch):
    # predict runs no simulation
    def refuse(*args, **kwargs):
        raise AssertionError("predict ran a simulation")

    for name in ("run_decks", "run_decks_allowing_failures"):
        monkeypatch.setattr(runner, name, refuse)
    monkeypatch.setattr(sensitivity, "sums_at", refuse)
    assert not {"runner", "sensitivity", "sampling"} & set(vars(predict))

    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted)
    text = path.read_text()
    print(text.splitlines()[0])
    assert text.startswith("/* observedsigma predict at dl = 0.4, dw = -0.7")
    library = liberty.read_library(path)
    cell = library.cells[NAND]
    arc = [arc for arc in cell.pin("Y").arcs if arc.related_pin == "A" and arc.when == "B"][0]

    # the surface at the point is the quadratic itself
    base = entry_value(1, "delay", "rise", SLEWS[1], LOADS[2], 0, 0)
    dl, dw = 0.4, -0.7
    hand = base * (1 + 0.08 * dl - 0.05 * dw + 0.01 * dl * dl + 0.006 * dl * dw + 0.004 * dw * dw)
    assert arc.tables["cell_rise"][1, 2] == pytest.approx(hand, rel=1e-9)

    # sigma at the statistical corners: the made-up sigma lies in the span of the tensor-product
    # quadratic, so the nine nodes give it back exactly at the point
    corners = np.array([[sigma_value(1, "cell_rise", slew, load, dl, dw) for load in STAT_LOADS]
                        for slew in STAT_SLEWS])
    assert arc.tables["ocv_sigma_cell_rise"][0, 0] == pytest.approx(corners[0, 0], rel=1e-9)
    assert arc.tables["ocv_sigma_cell_rise"][2, 2] == pytest.approx(corners[1, 1], rel=1e-9)

    # between the statistical slews, the middle node's sums times the bilinear ratio of sigma to them
    t = (SLEWS[1] - SLEWS[0]) / (SLEWS[2] - SLEWS[0])
    ratio = ((1 - t) * corners[0, 1] / sum_value(1, "cell_rise", SLEWS[0], LOADS[2])
             + t * corners[1, 1] / sum_value(1, "cell_rise", SLEWS[2], LOADS[2]))
    hand_sigma = sum_value(1, "cell_rise", SLEWS[1], LOADS[2]) * ratio
    bilinear_sigma = (1 - t) * corners[0, 1] + t * corners[1, 1]
    print(f"sigma at {SLEWS[1]:g} s, {LOADS[2]:g} F: {arc.tables['ocv_sigma_cell_rise'][1, 2]:.6g}, "
          f"by hand {hand_sigma:.6g}, bilinear alone {bilinear_sigma:.6g}")
    assert arc.tables["ocv_sigma_cell_rise"][1, 2] == pytest.approx(hand_sigma, rel=1e-9)
    assert abs(hand_sigma / bilinear_sigma - 1) > 0.01

    # input capacitance follows the gate area
    pin = cell.pin("B")
    assert pin.rise_capacitance == pytest.approx(2.3e-15 * 1.2 * 1.05 * 1.04 * 0.93, rel=1e-9)

    # every table carries sigma_type early_and_late
    parsed = parse_liberty(text.split("*/", 1)[1])
    groups = [group for cell_group in parsed.get_groups("cell") for pin_group in cell_group.get_groups("pin")
              for timing in pin_group.get_groups("timing") for group in timing.groups
              if group.group_name.startswith("ocv_sigma_")]
    assert len(groups) == 4 * (1 + 2 + 2)
    assert all(str(group.get_attribute("sigma_type")) == "early_and_late" for group in groups)


@pytest.mark.parametrize("point", [(1.4, 0.6), (2.0, -0.25), (1.0, 0.0)])
def test_predicted_sigma_off_the_grid_and_at_a_node(fitted, tmp_path, point):
    path = predict.run_stage(f"dl={point[0]},dw={point[1]}", tmp_path / "lvf", fitted)
    arc = liberty.read_library(path).cells[INV].pin("Y").arcs[0]
    value = arc.tables["ocv_sigma_cell_fall"][2, 0]
    hand = sigma_value(0, "cell_fall", SLEWS[2], LOADS[0], *point)
    print(f"sigma at {point}: {value:.6g}, by hand {hand:.6g}")
    assert value == pytest.approx(hand, rel=1e-9)


def test_predicted_sigma_differs_from_the_centre_node(fitted, tmp_path):
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted)
    arc = liberty.read_library(path).cells[INV].pin("Y").arcs[0]
    centre = sigma_value(0, "cell_rise", SLEWS[0], LOADS[0], 0, 0)
    print(f"sigma {arc.tables['ocv_sigma_cell_rise'][0, 0]:.6g} at the point, {centre:.6g} at the centre")
    assert abs(arc.tables["ocv_sigma_cell_rise"][0, 0] / centre - 1) > 0.02


def test_predict_refuses_a_build_of_the_earlier_design(fitted, tmp_path):
    build = copy_build(fitted, tmp_path)
    path = build / "fit" / "fit.json"
    summary = json.loads(path.read_text())
    summary["sums"] = {"form": "point"}
    path.write_text(json.dumps(summary))
    with pytest.raises(StageError, match="earlier design.*run the build's `observedsigma doe` command again"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build)


def test_fit_refuses_a_doe_of_the_earlier_design(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    path = build / "doe" / "doe.json"
    summary = json.loads(path.read_text())
    del summary["shape"]
    summary["sums"] = "point"
    path.write_text(json.dumps(summary))
    with pytest.raises(StageError, match="earlier design.*run the same `observedsigma doe` command again"):
        fit.run_stage(build)


@pytest.mark.parametrize("damage, message", [
    ("missing", "linear.csv is missing"),
    ("garbled", "linear 'garbled' .* is not a finite number"),
    ("short", "the linear sums at node_\\+1_0 lack inv_1__A__Y"),
])
def test_fit_refuses_missing_or_garbled_shape_sums(made_build, tmp_path, damage, message):
    build = copy_build(made_build, tmp_path)
    path = build / "doe" / SHAPE_FOLDER / "linear.csv"
    if damage == "missing":
        path.unlink()
    else:
        frame = pd.read_csv(path, keep_default_na=False)
        if damage == "garbled":
            frame["linear"] = frame["linear"].astype(object)
            frame.loc[2, "linear"] = "garbled"
        else:
            frame = frame[~((frame["arc"] == "inv_1__A__Y") & (frame["slew"] == SLEWS[0])
                            & (frame["load"] == LOADS[0]))]
        frame.to_csv(path, index=False)
    with pytest.raises(StageError, match=message):
        fit.run_stage(build)


@pytest.mark.parametrize("value, message", [("garbled", "sigma 'garbled' .* is not a finite number"),
                                            ("-1e-12", "is not positive")])
def test_fit_refuses_garbled_node_statistics(made_build, tmp_path, value, message):
    build = copy_build(made_build, tmp_path)
    path = build / "mc" / "node_+2_+1" / "stats.csv"
    frame = pd.read_csv(path, keep_default_na=False)
    frame["sigma"] = frame["sigma"].astype(object)
    frame.loc[4, "sigma"] = value
    frame.to_csv(path, index=False)
    with pytest.raises(StageError, match=message):
        fit.run_stage(build)


def test_fit_refuses_missing_node_statistics(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    (build / "mc" / "node_+2_+1" / "stats.csv").unlink()
    with pytest.raises(StageError, match=r"node_\+2_\+1 is refused: .*stats.csv is missing"):
        fit.run_stage(build)


@pytest.mark.parametrize("point", ["dl=2.5,dw=0", "dl=-0.1,dw=0", "dl=1,dw=1.2"])
def test_predict_refuses_a_point_outside_the_nodes(fitted, tmp_path, point):
    with pytest.raises(StageError, match="outside the characterised levels"):
        predict.run_stage(point, tmp_path / "lvf", fitted)
    assert not list((tmp_path / "lvf").glob("*.lib")) if (tmp_path / "lvf").exists() else True


def test_predict_refuses_lvf_where_a_node_has_no_statistics(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    shutil.rmtree(build / "mc" / "node_+2_+1")
    fit.run_stage(build)
    with pytest.raises(StageError, match=r"no cell is served .* Monte Carlo samples at 8 of the grid's 9 nodes "
                                         r"\(not at node_\+2_\+1\).*every arc is left unwritten: inv_1__A__Y, "
                                         r"nand2_1__A__Y__B_1, nand2_1__B__Y__A_1"):
        predict.run_stage("dl=0.5,dw=0.5", tmp_path / "lvf", build)
    assert predict.run_stage("dl=0.5,dw=0.5", tmp_path / "nldm", build, mode="nldm").is_file()


# one serving rule, for a cell with the seven nodes that fa_1 keeps

SEVEN_LOST = ("node_+1_-1", "node_+2_-1")


@pytest.fixture(scope="module")
def seven_node_build(tmp_path_factory, header):
    """The made-up build with node_+1_-1 and node_+2_-1 refused for inv_1 by the DoE, as fa_1 has them,
    and no inv_1 sample there."""
    build = write_build(tmp_path_factory.mktemp("seven_build") / "build", header)
    summary_path = build / "doe" / "doe.json"
    summary = json.loads(summary_path.read_text())
    summary["node_cells"] = {predict.node_name(node): [NAND] if predict.node_name(node) in SEVEN_LOST else [INV, NAND]
                             for node in NODES}
    summary["refused_cells"] = {node: {INV: ["a made-up current that moves the wrong way"]} for node in SEVEN_LOST}
    summary_path.write_text(json.dumps(summary))
    for node in SEVEN_LOST:
        manifest_path = build / "doe" / node / "manifest.json"
        manifest = json.loads(manifest_path.read_text())
        manifest_path.write_text(json.dumps({**manifest, "cells": [NAND]}))
        for name in ("stats.csv", "samples.csv"):
            path = build / "mc" / node / name
            frame = pd.read_csv(path, keep_default_na=False)
            frame[frame["cell"] == NAND].to_csv(path, index=False)
        manifest_path = build / "mc" / node / "manifest.json"
        manifest = json.loads(manifest_path.read_text())
        made_on = stage.digest(json.dumps({arc: value for arc, value in indices().items() if arc.startswith("nand2")},
                                          sort_keys=True))
        manifest_path.write_text(json.dumps({**manifest, "cells": [NAND], "indices": made_on}))
    lines = []
    fit.run_stage(build, log=lines.append)
    print("\n".join(lines))
    return build


@pytest.mark.parametrize("point, inside", [((0.5, 0.001), True), ((0.5, -0.001), False),
                                           ((1.999, 0.001), True), ((1.5, -0.001), False)])
def test_serving_rule_just_inside_and_outside_a_square_with_a_refused_node(seven_node_build, point, inside):
    summary = json.loads((seven_node_build / "fit" / "fit.json").read_text())
    assert summary["cell_nodes"][INV] == [node for node in summary["nodes"] if node not in SEVEN_LOST]
    nldm = stage.served_cells(summary, *point, statistics=False)
    lvf = stage.served_cells(summary, *point)
    print(f"{point}: NLDM {nldm[INV]!r}; LVF {lvf[INV]!r}")
    assert (nldm[INV] is None) == inside and nldm[NAND] is None and lvf[NAND] is None
    if not inside:
        assert "node_+1_-1" in nldm[INV] and "of the point's grid square for it" in nldm[INV]
        assert nldm[INV] == lvf[INV]
    else:
        assert "Monte Carlo samples at 7 of the grid's 9 nodes" in lvf[INV]


def test_predict_and_check_leave_the_seven_node_cell_out_with_the_same_reason(seven_node_build, tmp_path,
                                                                               monkeypatch):
    from observedsigma import check

    lines = []
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", seven_node_build, log=lines.append)
    summary = json.loads(path.with_suffix(".json").read_text())
    reason = summary["unserved_cells"][INV]
    print(f"predict: {reason}")
    assert list(summary["unserved_cells"]) == [INV] and summary["cells"] == [NAND]
    assert "the DoE refused the node node_+1_-1 of the point's grid square for it" == reason
    assert any(line.startswith(f"predict: {INV} is left out with its arcs inv_1__A__Y, because {reason}")
               for line in lines)

    # check names the same cell and reason before its first run
    class Stop(Exception):
        pass

    def stop(*args, **kwargs):
        raise Stop

    monkeypatch.setattr(check, "characterise_logic", stop)
    logged = []
    with pytest.raises(Stop):
        check.run_stage("dl=0.4,dw=-0.7", 200, check.CHECK_SEED, lib_path=path, build_dir=seven_node_build,
                        report_dir=tmp_path / "reports", log=logged.append)
    print("\n".join(logged))
    assert logged == [f"check: {INV} is not checked at dl+0.4_dw-0.7, because {reason}"]


def test_predict_nldm_at_a_node_without_statistics(fitted, tmp_path):
    path = predict.run_stage("dl=1,dw=1", tmp_path / "nldm", fitted, mode="nldm")
    first = path.read_text().splitlines()[0]
    print(first)
    assert "tables alone, without LVF sigma (--tables nldm)" in first
    library = liberty.read_library(path)
    arc = library.cells[INV].pin("Y").arcs[0]
    assert not any(name.startswith("ocv_sigma_") for name in arc.tables)
    assert arc.tables["cell_fall"][2, 0] == pytest.approx(
        entry_value(0, "delay", "fall", SLEWS[2], LOADS[0], 1, 1), rel=1e-9)
    pin = library.cells[INV].pin("A")
    assert pin.fall_capacitance == pytest.approx(2.1e-15 * 1.21, rel=1e-9)


def test_predict_refuses_a_changed_nominal_library(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    fit.run_stage(build)
    path = build / "lib" / "nominal" / f"observedsigma__{LIB}.lib"
    path.write_text(path.read_text() + "\n")
    with pytest.raises(StageError, match="not the nominal library that the fit was made with"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build)


def test_predict_refuses_a_point_beside_a_refused_node(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    refuse_node(build, "node_+2_+1")
    fit.run_stage(build)
    with pytest.raises(StageError, match=r"node_\+2_\+1 is not a characterised node"):
        predict.run_stage("dl=1.5,dw=0.5", tmp_path / "nldm", build, mode="nldm")


# arcs left out because their sigma missed the check

def pending_list(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("mission:other            a row of another kind stays out of it\n" + "".join(rows))
    return path


def test_leave_out_takes_a_listed_arc_and_its_default_arc(nominal_library):
    # every arc of nand2_1's output, then its default arcs
    library = liberty.read_library(nominal_library)
    arcs = library.cells[NAND].pin("Y").arcs
    names = ["nand2_1__A__Y__B_1", "nand2_1__B__Y__A_1"]
    kept = predict.leave_out(arcs, names, {"nand2_1__A__Y__B_1": {"sigma": "3 of its figure"}})
    print(f"nand2_1 Y arcs kept: {[(arc.related_pin, arc.when) for arc in kept]}")
    assert sorted((arc.related_pin, arc.when) for arc in kept) == [("B", ""), ("B", "A")]
    assert len(arcs) == 4


def test_predict_leaves_out_a_listed_arc_with_its_cell_when_a_pin_loses_every_arc(fitted, tmp_path):
    listed = pending_list(tmp_path, ["left-out:nand2_1__A__Y__B_1:sigma  3 of its figure at 1.5 ns, 0.5 fF\n"])
    whole = liberty.read_library(predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "whole", fitted))
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted, left_out_path=listed)
    first = path.read_text().splitlines()[0]
    print(first)
    assert "left out, with the default arc of their pin and sense" in first and "nand2_1__A__Y__B_1" in first
    library = liberty.read_library(path)
    assert NAND not in library.cells and len(whole.cells[NAND].pin("Y").arcs) == 4
    assert len(library.cells[INV].pin("Y").arcs) == len(whole.cells[INV].pin("Y").arcs) == 1
    summary = json.loads(path.with_suffix(".json").read_text())
    assert list(summary["left_out"]) == ["nand2_1__A__Y__B_1"] and summary["left_out_cells"] == [NAND]


def test_predict_leaves_out_an_arc_listed_for_its_path_gate(fitted, tmp_path):
    listed = pending_list(tmp_path, ["left-out:nand2_1__A__Y__B_1:path  1.02 of its bound on a chain\n"])
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted, left_out_path=listed)
    summary = json.loads(path.with_suffix(".json").read_text())
    assert summary["left_out"] == {"nand2_1__A__Y__B_1": {"path": "1.02 of its bound on a chain"}}
    assert NAND not in liberty.read_library(path).cells


def test_predict_nldm_keeps_a_listed_arc(fitted, tmp_path):
    listed = pending_list(tmp_path, ["left-out:nand2_1__A__Y__B_1:change  3 of its bound\n"])
    path = predict.run_stage("dl=1,dw=1", tmp_path / "nldm", fitted, mode="nldm", left_out_path=listed)
    assert len(liberty.read_library(path).cells[NAND].pin("Y").arcs) == 4


@pytest.mark.parametrize("rows, message", [
    (["left-out::sigma  3 of its figure\n"], "reads left-out:<arc>:<gate>"),
    (["left-out:nand2_1__A__Y__B_1  3 of its figure\n"], "reads left-out:<arc>:<gate>"),
    (["left-out:nand2_1__A__Y__B_1:slew  3 of its figure\n"], "reads left-out:<arc>:<gate>"),
    (["left-out:nand2_1__A__Y__B_1:sigma\n"], "reads left-out:<arc>:<gate>"),
    (["left-out:nand2_1__A__Y__B_1:sigma  one\n", "left-out:nand2_1__A__Y__B_1:sigma  two\n"], "left out twice"),
    (["left-out:nand2_1__A__Y__B_0:sigma  3 of its figure\n"], "no arc of"),
])
def test_garbled_left_out_list_fails(fitted, tmp_path, rows, message):
    with pytest.raises(StageError, match=message):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted, left_out_path=pending_list(tmp_path, rows))


def test_missing_left_out_list_fails(fitted, tmp_path):
    with pytest.raises(StageError, match="is missing"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted, left_out_path=tmp_path / "nothing")


def test_predict_leaves_out_a_cell_whose_output_lost_every_arc(fitted, tmp_path):
    listed = pending_list(tmp_path, ["left-out:inv_1__A__Y:sigma  2 of its figure\n",
                                     "left-out:inv_1__A__Y:change  2 of its bound\n"])
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted, left_out_path=listed)
    library = liberty.read_library(path)
    assert INV not in library.cells and NAND in library.cells
    assert "left out whole, because a pin lost every arc: sky130_fd_sc_hd__inv_1" in path.read_text()


def test_predict_leaves_out_a_cell_whose_input_lost_every_arc(fitted, tmp_path):
    # nand2_1 keeps B to Y, but A loses its only arc, so a tool would time A as no path at all
    listed = pending_list(tmp_path, ["left-out:nand2_1__A__Y__B_1:change  2 of its bound\n"])
    whole = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "whole", fitted)
    assert NAND in liberty.read_library(whole).cells
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted, left_out_path=listed)
    library = liberty.read_library(path)
    print(path.read_text().splitlines()[0])
    assert NAND not in library.cells and INV in library.cells
    assert "left out whole, because a pin lost every arc: sky130_fd_sc_hd__nand2_1" in path.read_text()


def test_predict_with_every_cell_left_out_writes_nothing(fitted, tmp_path):
    listed = pending_list(tmp_path, [f"left-out:{arc}:sigma  2 of its figure\n"
                                     for arc in ("inv_1__A__Y", "nand2_1__A__Y__B_1", "nand2_1__B__Y__A_1")])
    earlier = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted)
    with pytest.raises(StageError, match="every cell is left out"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", fitted, left_out_path=listed)
    assert not earlier.exists() and not earlier.with_suffix(".json").exists()


def test_full_runs_take_every_entry_of_every_arc_and_both_edges():
    arc = SimpleNamespace(name="inv_1__A__Y")
    info = SimpleNamespace(arcs=[arc])
    runs = sampling.full_runs(info, {"inv_1__A__Y": ([1e-11, 2e-11, 4e-11], [5e-16, 1e-15])})
    print(f"{len(runs)} runs: {[(point.slew, point.load, point.edge) for _, point in runs][:4]} ...")
    assert len(runs) == 3 * 2 * 2
    assert {(point.slew, point.load, point.edge) for _, point in runs} == {
        (slew, load, edge) for slew in (1e-11, 2e-11, 4e-11) for load in (5e-16, 1e-15) for edge in ("rise", "fall")}
    assert all(run_arc is arc for run_arc, _ in runs)


# Refusals of a DoE made for other cells or another corner

def edit_json(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("cause", ["cells", "corner"])
def test_doe_for_other_cells_or_another_corner_than_the_nominal_run_is_refused(made_build, tmp_path, cause):
    build = copy_build(made_build, tmp_path)
    if cause == "cells":
        edit_json(build / "nominal" / "manifest.json", lambda record: record.update(cells=[INV]))
    else:
        edit_json(build / "doe" / "doe.json", lambda record: record.update(lib="ss_100C_1v60"))
    print(f"the DoE differs from the nominal run in its {cause} alone")
    with pytest.raises(StageError, match="was made for other cells or another corner than"):
        fit.run_stage(build)


@pytest.mark.parametrize("cause", ["cells", "corner"])
def test_node_run_for_other_cells_or_another_corner_is_refused(made_build, tmp_path, cause):
    build = copy_build(made_build, tmp_path)
    path = build / "doe" / "node_+1_0" / "manifest.json"
    if cause == "cells":
        edit_json(path, lambda record: record.update(cells=[INV]))
    else:
        edit_json(path, lambda record: record.update(lib="ss_100C_1v60"))
    print(f"node_+1_0 differs from doe.json in its {cause} alone")
    with pytest.raises(StageError, match=r"node_\+1_0 was run for other cells or another corner than"):
        fit.run_stage(build)


# A second fit into the same folder

def test_fit_twice_into_the_same_folder_gives_the_same_outputs(made_build, tmp_path):
    build = copy_build(made_build, tmp_path)
    shutil.rmtree(build / "fit", ignore_errors=True)
    outputs = (*fit.OUTPUTS, "residuals_over.csv")
    runs = []
    for number in (1, 2):
        summary = fit.run_stage(build)
        print(f"fit run {number}: {summary['entries']} entries")
        found = {name: (build / "fit" / name).read_text() for name in outputs}
        found["fit.json"] = {key: value for key, value in json.loads(found["fit.json"]).items() if key != "seconds"}
        runs.append((found, sorted(path.name for path in (build / "fit").iterdir())))
    assert runs[1] == runs[0]
