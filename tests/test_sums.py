# Linear sums from their response surface (--sums fit)
import json
import shutil

import numpy as np
import pandas as pd
import pytest

import test_fit as made
from observedsigma import doe, fit, interpolate, liberty, predict, runner, sensitivity
from observedsigma.interpolate import point_tag
from observedsigma.kit import Kit, KitLiberty
from observedsigma.stage import StageError

POINT = (0.4, -0.7)
# a quadratic of the linear sums in (dl, dw), with coefficients that differ by entry
SHAPE = {"dl": 0.05, "dw": -0.07, "dl2": 0.012, "dl_dw": -0.009, "dw2": 0.006}


def sum_value(number, table, slew, load, dl, dw):
    base = (0.8e-12 + 0.008 * slew + 25 * load) * (1 + 0.03 * number + 0.01 * len(table))
    scale = 1 + 0.1 * number
    return base * (1 + scale * (SHAPE["dl"] * dl + SHAPE["dw"] * dw + SHAPE["dl2"] * dl * dl
                                + SHAPE["dl_dw"] * dl * dw + SHAPE["dw2"] * dw * dw))


def sums_frame(dl, dw, slews, loads):
    rows = []
    for number, (arc, cell, *_rest) in enumerate(made.ARCS):
        for table, edge in (("cell_fall", "rise"), ("fall_transition", "rise"), ("cell_rise", "fall"),
                            ("rise_transition", "fall")):
            for slew in slews:
                for load in loads:
                    rows.append({"cell": cell, "arc": arc, "table": table, "slew": slew, "load": load,
                                 "input_edge": edge, "linear": sum_value(number, table, slew, load, dl, dw)})
    return pd.DataFrame(rows)


def write_samples(folder, dl, dw, count=30):
    """Paired samples of every statistical entry: the same standard normals at every node."""
    normals = np.random.default_rng(11).standard_normal((count, 2))
    rows = []
    for number, (arc, cell, *_rest) in enumerate(made.ARCS):
        for edge, out in (("rise", "fall"), ("fall", "rise")):
            for slew in made.STAT_SLEWS:
                for load in made.STAT_LOADS:
                    delay_sigma = made.sigma_value(number, f"cell_{out}", slew, load, dl, dw)
                    transition_sigma = made.sigma_value(number, f"{out}_transition", slew, load, dl, dw)
                    for sample, (first, second) in enumerate(normals):
                        rows.append({"cell": cell, "arc": arc, "slew": slew, "load": load, "edge": edge,
                                     "out_edge": out, "sample": sample, "delay": 50e-12 + delay_sigma * first,
                                     "transition": 40e-12 + transition_sigma * (0.6 * first + 0.8 * second)})
    pd.DataFrame(rows).to_csv(folder / "samples.csv", index=False)


@pytest.fixture(scope="module")
def fit_build(tmp_path_factory):
    """The made-up build of the fit tests, with linear sums at every DoE node (--sums fit)."""
    places = [predict.node_name(node) for node in made.NODES]
    build = made.write_build(tmp_path_factory.mktemp("sums_build") / "build",
                             KitLiberty(Kit.find(), made.LIB, [made.INV]).header,
                             {"sums": "fit", "stat_grid": "2x2",
                              "linear": {"form": "fit", "skipped": {}, "cells": [made.INV, made.NAND],
                                         "places": places, "full": ["node_0_0"]}})
    for dl, dw in made.NODES:
        full = (dl, dw) == (0, 0)
        folder = build / "doe" / "linear" / (point_tag(dl, dw) + ("_full" if full else ""))
        folder.mkdir(parents=True)
        frame = sums_frame(dl, dw, made.SLEWS if full else made.STAT_SLEWS, made.LOADS if full else made.STAT_LOADS)
        frame.to_csv(folder / "linear.csv", index=False)
    for dl, dw in made.MC_NODES:
        write_samples(build / "mc" / predict.node_name((dl, dw)), dl, dw)
    lines = []
    fit.run_stage(build, log=lines.append)
    print("\n".join(lines))
    return build


def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("predict --sums fit ran a simulation")

    monkeypatch.setattr(runner, "run_decks", refuse)
    monkeypatch.setattr(runner, "run_decks_allowing_failures", refuse)
    monkeypatch.setattr(sensitivity, "sums_at", refuse)


def sigma_table(path, cell, arc_when, table):
    library = liberty.read_library(path)
    arcs = library.cells[cell].pin("Y").arcs
    arc = next(arc for arc in arcs if (arc.related_pin, arc.when) == arc_when)
    return arc, arc.tables[liberty.SIGMA_TABLES[table]]


# fit

def test_fit_recovers_the_quadratic_of_the_sums(fit_build):
    summary = json.loads((fit_build / "fit" / "fit.json").read_text())
    assert summary["sums"]["form"] == "fit" and summary["sums"]["terms"] == list(interpolate.TERMS)
    surface = pd.read_csv(fit_build / "fit" / "linear_surface.csv", keep_default_na=False)
    residuals = pd.read_csv(fit_build / "fit" / "linear_residuals.csv", keep_default_na=False)
    assert len(surface) == len(made.ARCS) * 4 * 4 and residuals["relative"].abs().max() < 1e-9
    row = surface[(surface["arc"] == "nand2_1__A__Y__B_1") & (surface["table"] == "cell_rise")
                  & (surface["slew"] == made.SLEWS[0]) & (surface["load"] == made.LOADS[-1])].iloc[0]
    base = sum_value(1, "cell_rise", made.SLEWS[0], made.LOADS[-1], 0, 0)
    for term, share in SHAPE.items():
        assert row[f"c_{term}"] == pytest.approx(base * 1.1 * share, rel=1e-8)


def test_residual_share_against_the_change_bound_by_hand():
    index = pd.MultiIndex.from_tuples([(made.INV, "inv_1__A__Y", "cell_rise", 1e-11, 5e-16)],
                                      names=list(fit.STATS_KEYS))
    nodes = [predict.node_name(node) for node in made.NODES]
    values = np.full((1, len(nodes)), 2e-12)
    values[0, nodes.index("node_+1_0")] = 2.2e-12
    matrix = pd.DataFrame(values, index=index, columns=nodes)
    statistics = pd.DataFrame([{"node": "node_+1_0", "cell": made.INV, "arc": "inv_1__A__Y", "table": "cell_rise",
                                "slew": 1e-11, "load": 5e-16, "sigma": 3e-12}])
    bounds = {"node_+1_0": pd.Series([0.1e-12], index=index)}
    _, residuals, _, _ = fit.sums_surface(matrix, statistics, bounds)
    row = residuals[residuals["node"] == "node_+1_0"].iloc[0]

    # a bump b at a node of leverage h leaves (1 - h) b, here as a share of the sum and of the bound on sigma
    design = interpolate.design_matrix(made.NODES, list(interpolate.TERMS))
    leverage = (design @ np.linalg.pinv(design))[nodes.index("node_+1_0"), nodes.index("node_+1_0")]
    relative = (1 - leverage) * 0.2e-12 / 2.2e-12
    print(f"leverage {leverage:.4f}, relative residual {row['relative']:.6f}, share {row['share']:.4f}")
    assert row["relative"] == pytest.approx(relative, rel=1e-9)
    assert row["share"] == pytest.approx(relative * 3e-12 / 0.1e-12, rel=1e-9)
    assert np.isnan(residuals[residuals["node"] == "node_0_0"]["share"].iloc[0])


# predict from the fits alone

def test_predict_from_the_fits_alone_runs_no_simulation_and_matches_hand_values(fit_build, tmp_path, monkeypatch):
    no_simulation(monkeypatch)
    path = predict.run_stage(f"dl={POINT[0]},dw={POINT[1]}", tmp_path / "lvf", fit_build, sums="fit")
    comment = path.read_text().splitlines()[0]
    print(comment)
    assert "linear sums from their own response surface, with no simulation at the point (--sums fit)" in comment
    assert json.loads(path.with_suffix(".json").read_text())["sums"] == "fit"

    # a statistical entry: the point's sum times the weighted ratio of sigma to the sum at the nodes,
    # whose weights at dl = 0.4, dw = -0.7 are written out
    weights = {(0, -1): 0.6 * 0.7, (0, 0): 0.6 * 0.3, (1, -1): 0.4 * 0.7, (1, 0): 0.4 * 0.3}
    number, table, slew, load = 1, "cell_rise", made.STAT_SLEWS[-1], made.STAT_LOADS[0]
    ratio = sum(weight * made.sigma_value(number, table, slew, load, *levels) / sum_value(number, table, slew, load,
                                                                                          *levels)
                for levels, weight in weights.items())
    _, sigma = sigma_table(path, made.NAND, ("A", "B"), table)
    hand = sum_value(number, table, slew, load, *POINT) * ratio
    assert sigma[2, 0] == pytest.approx(hand, rel=1e-9)

    # an entry between the statistical indices in both axes: the centre's sum carried by the
    # ratio of the point's to the centre's, times the ratio of sigma to the point's sum
    t = (made.SLEWS[1] - made.SLEWS[0]) / (made.SLEWS[2] - made.SLEWS[0])
    u = (made.LOADS[1] - made.LOADS[0]) / (made.LOADS[2] - made.LOADS[0])

    def corners(function):
        return ((1 - t) * (1 - u) * function(made.SLEWS[0], made.LOADS[0]) + t * (1 - u) * function(made.SLEWS[2],
                made.LOADS[0]) + (1 - t) * u * function(made.SLEWS[0], made.LOADS[2])
                + t * u * function(made.SLEWS[2], made.LOADS[2]))

    def point_sum(s, l):
        return sum_value(number, table, s, l, *POINT)

    def point_sigma(s, l):
        return point_sum(s, l) * sum(weight * made.sigma_value(number, table, s, l, *levels)
                                     / sum_value(number, table, s, l, *levels) for levels, weight in weights.items())

    carried = sum_value(number, table, made.SLEWS[1], made.LOADS[1], 0, 0) \
        * corners(lambda s, l: point_sum(s, l) / sum_value(number, table, s, l, 0, 0))
    between = carried * corners(lambda s, l: point_sigma(s, l) / point_sum(s, l))
    assert sigma[1, 1] == pytest.approx(between, rel=1e-9)


def test_predict_from_the_fits_alone_at_a_node_returns_its_own_sigma(fit_build, tmp_path, monkeypatch):
    no_simulation(monkeypatch)
    path = predict.run_stage("dl=1,dw=0", tmp_path / "lvf", fit_build, sums="fit")
    for number, (arc_when, cell) in enumerate(((("A", ""), made.INV), (("A", "B"), made.NAND),
                                               (("B", "A"), made.NAND))):
        for table in liberty.TABLES:
            _, sigma = sigma_table(path, cell, arc_when, table)
            for i, slew in ((0, made.SLEWS[0]), (2, made.SLEWS[2])):
                for j, load in ((0, made.LOADS[0]), (2, made.LOADS[2])):
                    assert sigma[i, j] == pytest.approx(made.sigma_value(number, table, slew, load, 1, 0), rel=1e-9)


def test_a_build_takes_one_form(fit_build, made_point_build, tmp_path):
    with pytest.raises(StageError, match="--sums point is refused, because this build's DoE fixed the form fit"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "a", fit_build, sums="point")
    with pytest.raises(StageError, match="--sums fit is refused, because this build's DoE fixed the form point"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "b", made_point_build, sums="fit",
                          between="bilinear", between_indices="bilinear")


def test_a_surface_without_a_term_is_refused_naming_it(fit_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(fit_build, build)
    path = build / "fit" / "fit.json"
    summary = json.loads(path.read_text())
    summary["sums"]["dropped"] = {"dl2": "dl has 2 levels"}
    path.write_text(json.dumps(summary))
    with pytest.raises(StageError, match="the surface of their linear sums dropped the term dl2, because dl has 2 "
                                         "levels"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build, sums="fit")


@pytest.fixture
def made_point_build(tmp_path):
    """The made-up build of the fit tests, whose DoE fixed the point form."""
    build = made.write_build(tmp_path / "made" / "build", KitLiberty(Kit.find(), made.LIB, [made.INV]).header,
                             {"sums": "point"})
    fit.run_stage(build, log=lambda line: None)
    return build


# interpolation

def test_carried_shape_by_hand_off_the_grid_and_in_the_last_interval():
    stat_slews, stat_loads = [1.0, 3.0, 7.0], [10.0, 20.0, 50.0]
    point = np.array([[2.0, 2.5, 3.1], [2.2, 2.9, 3.6], [2.7, 3.3, 4.4]])
    centre = np.array([[1.8, 2.4, 2.9], [2.1, 2.6, 3.5], [2.5, 3.2, 4.0]])
    slews, loads = [1.0, 2.0, 5.5, 7.0], [10.0, 35.0, 50.0]
    full = np.arange(1.0, 13.0).reshape(4, 3)
    carried = interpolate.carried_shape(stat_slews, stat_loads, point, centre, slews, loads, full)
    ratio = point / centre

    # slew 2 lies a half into the first interval; load 35 a half into the last
    hand = full[1, 1] * (0.25 * ratio[0, 1] + 0.25 * ratio[1, 1] + 0.25 * ratio[0, 2] + 0.25 * ratio[1, 2])
    assert carried[1, 1] == pytest.approx(hand, rel=1e-12)

    # slew 5.5 lies 0.625 into the last interval, at the first load
    hand = full[2, 0] * (0.375 * ratio[1, 0] + 0.625 * ratio[2, 0])
    assert carried[2, 0] == pytest.approx(hand, rel=1e-12)
    assert carried[3, 2] == pytest.approx(full[3, 2] * ratio[2, 2], rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan])
def test_carried_shape_refuses_a_sum_that_is_not_positive(bad):
    point = np.ones((2, 2))
    point[1, 0] = bad
    with pytest.raises(StageError, match="not a positive number"):
        interpolate.carried_shape([1, 2], [1, 2], point, np.ones((2, 2)), [1, 2], [1, 2], np.ones((2, 2)))
    with pytest.raises(StageError, match="the tables to carry"):
        interpolate.carried_shape([1, 2], [1, 2], np.ones((2, 2)), np.ones((2, 3)), [1, 2], [1, 2], np.ones((2, 2)))


# the DoE's choice of cells

def test_sums_need_a_residual_degree_of_freedom():
    nine = [doe.Node(dl, dw) for dl in (0, 1, 2) for dw in (-1, 0, 1)]
    assert doe.sums_cells(["a", "b"], nine) == (["a", "b"], {})
    five = [doe.Node(0, -1), doe.Node(0, 0), doe.Node(0, 1), doe.Node(1, 0), doe.Node(1, 1)]
    cells, skipped = doe.sums_cells(["a"], five)
    print(skipped)
    assert cells == [] and "its 5 accepted nodes leave no residual degree of freedom for the 5 terms" in skipped["a"]


def test_fit_refuses_a_monte_carlo_node_without_its_samples(fit_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(fit_build, build)
    (build / "mc" / "node_+1_0" / "samples.csv").unlink()
    with pytest.raises(StageError, match=r"node_\+1_0 is refused: .*samples.csv is missing"):
        fit.run_stage(build, log=lambda line: None)


@pytest.mark.parametrize("form", ["fit", None])
def test_a_refused_point_names_every_arc_left_unwritten(fit_build, made_point_build, tmp_path, form):
    # dl = 1.6 is where the flipped dl reading puts the check point, between nodes without Monte Carlo
    build = fit_build if form == "fit" else made_point_build
    with pytest.raises(StageError, match="have no Monte Carlo statistics.*no library is written, so every arc is left "
                                         "unwritten: inv_1__A__Y, nand2_1__A__Y__B_1, nand2_1__B__Y__A_1"):
        predict.run_stage("dl=1.6,dw=-0.7", tmp_path / "lvf", build, sums=form)
