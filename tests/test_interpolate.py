# Surface and interpolation against hand values
import numpy as np
import pandas as pd
import pytest

from observedsigma import interpolate, predict
from observedsigma.stage import StageError

LEVELS = [(dl, dw) for dl in (0, 1, 2) for dw in (-1, 0, 1)]
COEFFICIENTS = {"1": 31.0, "dl": 2.5, "dw": -1.75, "dl2": 0.4, "dl_dw": -0.3, "dw2": 0.65}

# corner values of the interpolation cases, all different
CORNERS = {(1, 0): 10.0, (2, 0): 20.0, (1, 1): 13.0, (2, 1): 29.0,
           (0, -1): 3.0, (1, -1): 5.0, (0, 0): 17.0}


def quadratic(dl, dw):
    return (COEFFICIENTS["1"] + COEFFICIENTS["dl"] * dl + COEFFICIENTS["dw"] * dw + COEFFICIENTS["dl2"] * dl ** 2
            + COEFFICIENTS["dl_dw"] * dl * dw + COEFFICIENTS["dw2"] * dw ** 2)


# Response surface

def test_known_quadratic_is_recovered_exactly():
    terms, dropped = interpolate.supported_terms(LEVELS)
    print(f"terms {terms}, dropped {dropped}")
    assert terms == list(interpolate.TERMS) and dropped == {}
    values = [quadratic(dl, dw) for dl, dw in LEVELS]
    coefficients, residuals = interpolate.fit_surface(LEVELS, values, terms)
    for number, term in enumerate(terms):
        assert coefficients[number, 0] == pytest.approx(COEFFICIENTS[term], abs=1e-12)
    assert np.abs(residuals).max() < 1e-12


def test_surface_off_the_grid_in_the_last_interval():
    terms, _ = interpolate.supported_terms(LEVELS)
    coefficients, _ = interpolate.fit_surface(LEVELS, [quadratic(dl, dw) for dl, dw in LEVELS], terms)

    # 31 + 2.5 x 1.4 - 1.75 x 0.6 + 0.4 x 1.96 - 0.3 x 0.84 + 0.65 x 0.36
    hand = 31 + 3.5 - 1.05 + 0.784 - 0.252 + 0.234
    value = interpolate.evaluate(coefficients, terms, 1.4, 0.6)[0]
    print(f"surface at (1.4, 0.6): {value!r}, by hand {hand!r}")
    assert value == pytest.approx(hand, abs=1e-12)


def test_a_refused_node_leaves_the_quadratic_exact():
    levels = [node for node in LEVELS if node != (1, -1)]
    terms, dropped = interpolate.supported_terms(levels)
    assert terms == list(interpolate.TERMS) and dropped == {}
    coefficients, _ = interpolate.fit_surface(levels, [quadratic(dl, dw) for dl, dw in levels], terms)
    assert interpolate.evaluate(coefficients, terms, 1.0, -1.0)[0] == pytest.approx(quadratic(1, -1), abs=1e-12)


def test_two_length_levels_drop_the_length_square():
    levels = [(dl, dw) for dl in (0, 1) for dw in (-1, 0, 1)]
    terms, dropped = interpolate.supported_terms(levels)
    print(f"terms {terms}, dropped {dropped}")
    assert "dl2" not in terms and dropped == {"dl2": "dl has 2 levels"}


def test_one_width_level_drops_every_width_term():
    levels = [(dl, 0) for dl in (0, 1, 2)]
    terms, dropped = interpolate.supported_terms(levels)
    print(f"terms {terms}, dropped {dropped}")
    assert terms == ["1", "dl", "dl2"]
    assert sorted(dropped) == ["dl_dw", "dw", "dw2"] and "dw has 1 levels" in dropped["dw"]


def test_cross_term_dropped_where_the_nodes_cannot_separate_it():
    levels = [(0, -1), (0, 0), (0, 1), (1, 0), (2, 0)]
    terms, dropped = interpolate.supported_terms(levels)
    print(f"terms {terms}, dropped {dropped}")
    assert "dl_dw" not in terms and "separate" in dropped["dl_dw"]


def test_residual_of_a_quartic_term():
    values = [quadratic(dl, dw) + dl ** 2 * dw ** 2 for dl, dw in LEVELS]
    terms, _ = interpolate.supported_terms(LEVELS)
    _, residuals = interpolate.fit_surface(LEVELS, values, terms)
    print(f"largest residual {np.abs(residuals).max():.4f}")
    assert np.abs(residuals).max() > 0.1


def test_surface_refuses_a_missing_value():
    terms, _ = interpolate.supported_terms(LEVELS)
    with pytest.raises(StageError, match="8 values a entry for 9 nodes"):
        interpolate.fit_surface(LEVELS, np.ones(8), terms)
    values = np.ones(9)
    values[4] = np.nan
    with pytest.raises(StageError, match="not finite"):
        interpolate.fit_surface(LEVELS, values, terms)


# Bilinear interpolation between nodes

def test_node_weights_in_the_last_interval():
    weights = interpolate.node_weights([0, 1, 2], [-1, 0, 1], 1.4, 0.6)
    print(f"weights at (1.4, 0.6): {weights}")
    assert weights.keys() == {(1, 0), (2, 0), (1, 1), (2, 1)}
    for node, hand in {(1, 0): 0.24, (2, 0): 0.16, (1, 1): 0.36, (2, 1): 0.24}.items():
        assert weights[node] == pytest.approx(hand, abs=1e-12)

    # 0.24 x 10 + 0.16 x 20 + 0.36 x 13 + 0.24 x 29
    value = interpolate.between_nodes(CORNERS, weights)
    assert value == pytest.approx(17.24, abs=1e-12)


def test_node_weights_at_the_check_point():
    weights = interpolate.node_weights([0, 1, 2], [-1, 0, 1], 0.4, -0.7)
    print(f"weights at (0.4, -0.7): {weights}")
    for node, hand in {(0, -1): 0.42, (1, -1): 0.28, (0, 0): 0.18, (1, 0): 0.12}.items():
        assert weights[node] == pytest.approx(hand, abs=1e-12)

    # 0.42 x 3 + 0.28 x 5 + 0.18 x 17 + 0.12 x 10
    assert interpolate.between_nodes(CORNERS, weights) == pytest.approx(6.92, abs=1e-12)


def test_node_weights_on_a_node_and_on_a_grid_line():
    assert interpolate.node_weights([0, 1, 2], [-1, 0, 1], 1.0, 1.0) == {(1, 1): 1.0}
    weights = interpolate.node_weights([0, 1, 2], [-1, 0, 1], 2.0, -0.25)
    assert weights == {(2, -1): pytest.approx(0.25), (2, 0): pytest.approx(0.75)}


@pytest.mark.parametrize("point", [(2.01, 0.0), (-0.5, 0.0), (1.0, 1.2), (1.0, -1.01)])
def test_node_weights_refuse_a_point_outside(point):
    with pytest.raises(StageError, match="outside the characterised levels"):
        interpolate.node_weights([0, 1, 2], [-1, 0, 1], *point)


def test_between_nodes_refuses_a_missing_node():
    weights = interpolate.node_weights([0, 1, 2], [-1, 0, 1], 1.4, -0.5)
    with pytest.raises(StageError, match=r"dl=\+2, dw=-1"):
        interpolate.between_nodes(CORNERS, weights)


# Sigma across the nodes: the tensor-product quadratic through nine nodes

# node values all different, and not a quadratic of the levels
NINE = {(0, -1): 3.0, (0, 0): 17.0, (0, 1): 8.0, (1, -1): 5.0, (1, 0): 10.0, (1, 1): 13.0,
        (2, -1): 41.0, (2, 0): 20.0, (2, 1): 29.0}


def test_quadratic_weights_at_the_check_point():
    weights = interpolate.quadratic_weights([0, 1, 2], [-1, 0, 1], 0.4, -0.7)
    print(f"weights at (0.4, -0.7): {weights}")

    # Lagrange weights 0.48, 0.64 and -0.12 over dl = 0, 1, 2; 0.595, 0.51 and -0.105 over dw = -1, 0, 1
    dl_weights, dw_weights = {0: 0.48, 1: 0.64, 2: -0.12}, {-1: 0.595, 0: 0.51, 1: -0.105}
    assert weights.keys() == NINE.keys()
    for (dl, dw), weight in weights.items():
        assert weight == pytest.approx(dl_weights[dl] * dw_weights[dw], abs=1e-12)
    # rows dl = 0, 1, 2: 0.48 x 9.615 + 0.64 x 6.71 - 0.12 x 31.55
    assert interpolate.between_nodes(NINE, weights) == pytest.approx(5.1236, abs=1e-12)


def test_quadratic_weights_in_the_last_interval_of_both_axes():
    # 1 < dl < 2 and 0 < dw < 1: -0.12, 0.84, 0.28 over dl and -0.12, 0.64, 0.48 over dw
    weights = interpolate.quadratic_weights([0, 1, 2], [-1, 0, 1], 1.4, 0.6)
    dl_weights, dw_weights = {0: -0.12, 1: 0.84, 2: 0.28}, {-1: -0.12, 0: 0.64, 1: 0.48}
    for (dl, dw), weight in weights.items():
        assert weight == pytest.approx(dl_weights[dl] * dw_weights[dw], abs=1e-12)
    # rows dl = 0, 1, 2: -0.12 x 14.36 + 0.84 x 12.04 + 0.28 x 21.8
    value = interpolate.between_nodes(NINE, weights)
    print(f"value at (1.4, 0.6): {value!r}")
    assert value == pytest.approx(14.4944, abs=1e-12)


def test_quadratic_weights_return_a_node_own_value():
    for node, value in NINE.items():
        weights = interpolate.quadratic_weights([0, 1, 2], [-1, 0, 1], *node)
        assert interpolate.between_nodes(NINE, weights) == pytest.approx(value, abs=1e-12)
        assert weights[node] == pytest.approx(1.0) and sum(abs(weight) for weight in weights.values()) == \
            pytest.approx(1.0)


def test_quadratic_weights_recover_a_quadratic_exactly():
    values = {node: quadratic(*node) for node in NINE}
    weights = interpolate.quadratic_weights([0, 1, 2], [-1, 0, 1], 1.7, -0.3)
    assert interpolate.between_nodes(values, weights) == pytest.approx(quadratic(1.7, -0.3), rel=1e-12)


@pytest.mark.parametrize("point", [(2.01, 0.0), (-0.5, 0.0), (1.0, 1.2), (1.0, -1.01)])
def test_quadratic_weights_refuse_a_point_outside(point):
    with pytest.raises(StageError, match="outside the characterised levels"):
        interpolate.quadratic_weights([0, 1, 2], [-1, 0, 1], *point)


def test_quadratic_weights_refuse_a_repeated_level():
    with pytest.raises(StageError, match="repeat a level"):
        interpolate.quadratic_weights([0, 1, 1], [-1, 0, 1], 0.5, 0.0)


def node_samples(scale, normals):
    """A node's sample table: one entry whose samples are 50 ps plus scale times the normals."""
    frame = pd.DataFrame({"cell": "demo", "arc": "demo__A__Y", "slew": 1e-11, "load": 5e-16, "out_edge": "rise",
                          "sample": range(len(normals)), "delay": 50e-12 + scale * normals,
                          "transition": 40e-12 + 0.5 * scale * normals})
    return predict.sample_table(frame, "a made-up node")


def test_sigma_across_the_nodes_off_the_grid():
    normals = np.array([-1.5, -0.5, 0.0, 0.5, 1.5])
    normals = normals / normals.std(ddof=1)
    samples = {node: node_samples(value * 1e-12, normals) for node, value in NINE.items()}
    weights = interpolate.quadratic_weights([0, 1, 2], [-1, 0, 1], 1.4, 0.6)
    sigma = predict.sigma_at(samples, weights)
    print(f"sigma at (1.4, 0.6): {sigma.to_dict()}")
    assert sigma[("demo", "demo__A__Y", "cell_rise", 1e-11, 5e-16)] == pytest.approx(14.4944e-12, rel=1e-12)
    assert sigma[("demo", "demo__A__Y", "rise_transition", 1e-11, 5e-16)] == pytest.approx(7.2472e-12, rel=1e-12)

    # each sample is interpolated, so a sample that moves against the others at one node changes sigma
    # otherwise than sigma's own interpolation
    bent = dict(samples)
    bent[(2, 1)] = node_samples(29e-12, normals[::-1])
    assert predict.sigma_at(bent, weights).iloc[0] != pytest.approx(14.4944e-12, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    ("missing node", r"node_\+2_\+1 has no Monte Carlo samples"),
    ("other samples", "hold other samples"),
    ("other entries", "do not hold the same statistical entries"),
    ("garbled", "is not a finite number"),
])
def test_sigma_across_the_nodes_refuses_missing_or_garbled_samples(damage, message):
    normals = np.array([-1.0, 0.0, 1.0])
    samples = {node: node_samples(value * 1e-12, normals) for node, value in NINE.items()}
    weights = interpolate.quadratic_weights([0, 1, 2], [-1, 0, 1], 1.4, 0.6)
    with pytest.raises(StageError, match=message):
        if damage == "missing node":
            del samples[(2, 1)]
        elif damage == "other samples":
            samples[(2, 1)] = samples[(2, 1)].rename(columns={2: 3})
        elif damage == "other entries":
            samples[(2, 1)] = samples[(2, 1)].iloc[1:]
        else:
            frame = pd.DataFrame({"cell": "demo", "arc": "demo__A__Y", "slew": 1e-11, "load": 5e-16,
                                  "out_edge": "rise", "sample": [0, 1, 2], "delay": ["1e-11", "garbled", "2e-11"],
                                  "transition": [1e-11, 1e-11, 1e-11]})
            samples[(2, 1)] = predict.sample_table(frame, "a made-up node")
        predict.sigma_at(samples, weights)


# Bilinear interpolation over a table

SLEWS = [0.01, 0.1, 1.5]
LOADS = [0.5, 10.0, 100.0]
TABLE = [[1.0, 2.0, 4.0], [3.0, 7.0, 11.0], [5.0, 13.0, 29.0]]


def test_bilinear_off_the_grid_in_the_last_interval():
    # t = 0.9 / 1.4 = 9/14 and u = 30 / 90 = 1/3 over the corners 7, 13, 11 and 29
    value = interpolate.bilinear(SLEWS, LOADS, TABLE, 1.0, 40.0)
    print(f"bilinear at (1.0, 40): {value!r}, by hand {310 / 21!r}")
    assert value == pytest.approx(310 / 21, abs=1e-12)


def test_bilinear_off_the_grid_in_the_first_interval():
    # t = 0.05 / 0.09 = 5/9 and u = 2 / 9.5 = 4/19 over the corners 1, 3, 2 and 7
    hand = (4 / 9) * (15 / 19) * 1 + (5 / 9) * (15 / 19) * 3 + (4 / 9) * (4 / 19) * 2 + (5 / 9) * (4 / 19) * 7
    assert interpolate.bilinear(SLEWS, LOADS, TABLE, 0.06, 2.5) == pytest.approx(hand, abs=1e-12)


def test_bilinear_at_the_corners():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert interpolate.bilinear(SLEWS, LOADS, TABLE, slew, load) == TABLE[i][j]


@pytest.mark.parametrize("point", [(1.6, 40.0), (0.005, 40.0), (1.0, 101.0), (1.0, 0.4)])
def test_bilinear_refuses_a_point_outside(point):
    with pytest.raises(StageError, match="outside the indices"):
        interpolate.bilinear(SLEWS, LOADS, TABLE, *point)


def test_bilinear_refuses_a_garbled_table():
    with pytest.raises(StageError, match="does not fit"):
        interpolate.bilinear(SLEWS, LOADS, [[1.0, 2.0], [3.0, 4.0]], 1.0, 40.0)
    with pytest.raises(StageError, match="strictly increasing"):
        interpolate.bilinear([0.01, 0.01, 1.5], LOADS, TABLE, 1.0, 40.0)


def test_spread_to_the_full_grid():
    stat_slews, stat_loads = [0.01, 1.5], [0.5, 100.0]
    corners = [[1.0, 4.0], [5.0, 29.0]]
    table = interpolate.spread(stat_slews, stat_loads, corners, SLEWS, LOADS)
    print(f"spread table:\n{table}")
    assert table.shape == (3, 3)
    assert table[0, 0] == 1.0 and table[0, 2] == 4.0 and table[2, 0] == 5.0 and table[2, 2] == 29.0

    # slew 0.1: t = 0.09 / 1.49; load 10: u = 9.5 / 99.5
    t, u = 0.09 / 1.49, 9.5 / 99.5
    hand = (1 - t) * (1 - u) * 1 + t * (1 - u) * 5 + (1 - t) * u * 4 + t * u * 29
    assert table[1, 1] == pytest.approx(hand, abs=1e-12)


def test_sensitivity_spread_by_hand():
    """The ratio of sigma to the linear sum, spread over a 3 x 3 statistical grid whose ratios all
    differ, times the linear sum of the full grid: off the grid in both axes, in the first and the
    last interval of each, and on the grid itself."""
    stat_slews, stat_loads = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    ratios = np.array([[1.00, 1.10, 1.30], [0.90, 1.05, 1.20], [0.80, 0.95, 1.50]])
    stat_linear = np.array([[2.0, 3.0, 5.0], [4.0, 6.0, 7.0], [8.0, 9.0, 11.0]])
    sigma = ratios * stat_linear
    slews, loads = [1.0, 1.5, 3.0, 4.0], [10.0, 15.0, 30.0, 40.0]
    linear = np.arange(1.0, 17.0).reshape(4, 4)
    table = interpolate.sensitivity_spread(stat_slews, stat_loads, sigma, stat_linear, slews, loads, linear)
    print(f"sensitivity-shaped spread:\n{table}")

    def hand(i, j, t, u):
        """Bilinear ratio in cell (i, j) at fractions t of slew and u of load, by hand."""
        return ((1 - t) * (1 - u) * ratios[i, j] + t * (1 - u) * ratios[i + 1, j] + (1 - t) * u * ratios[i, j + 1]
                + t * u * ratios[i + 1, j + 1])

    # slew 1.5 is halfway through the first interval, 3.0 halfway through the last; loads likewise
    assert table[1, 1] == pytest.approx(linear[1, 1] * hand(0, 0, 0.5, 0.5), rel=1e-12)
    assert table[2, 2] == pytest.approx(linear[2, 2] * hand(1, 1, 0.5, 0.5), rel=1e-12)
    assert table[1, 2] == pytest.approx(linear[1, 2] * hand(0, 1, 0.5, 0.5), rel=1e-12)
    assert table[2, 1] == pytest.approx(linear[2, 1] * hand(1, 0, 0.5, 0.5), rel=1e-12)
    # on the statistical grid the ratio is its own, scaled by the full grid's linear sum there
    assert table[0, 0] == pytest.approx(linear[0, 0] * 1.00, rel=1e-12)
    assert table[3, 3] == pytest.approx(linear[3, 3] * 1.50, rel=1e-12)
    assert table[3, 0] == pytest.approx(linear[3, 0] * 0.80, rel=1e-12)
    assert table[0, 3] == pytest.approx(linear[0, 3] * 1.30, rel=1e-12)
    # swapping two ratios of the grid changes the entries beside them, so the axes are not crossed
    swapped = interpolate.sensitivity_spread(stat_slews, stat_loads, sigma.T, stat_linear.T, slews, loads, linear)
    assert swapped[2, 1] != pytest.approx(table[2, 1], rel=1e-6)


@pytest.mark.parametrize("where, value", [("statistical", 0.0), ("statistical", float("nan")), ("full", -1.0)])
def test_sensitivity_spread_refuses_a_linear_sum_that_is_not_positive(where, value):
    stat_linear = np.array([[2.0, 3.0], [4.0, 6.0]])
    linear = np.ones((3, 3))
    (stat_linear if where == "statistical" else linear)[1, 1] = value
    print(f"a linear sum of {value} on the {where} grid")
    with pytest.raises(StageError, match=f"a linear sum on the {where} grid is not a positive number"):
        interpolate.sensitivity_spread([1.0, 2.0], [1.0, 2.0], np.ones((2, 2)), stat_linear, [1.0, 1.5, 2.0],
                                       [1.0, 1.5, 2.0], linear)


def test_sensitivity_spread_refuses_tables_of_other_shapes():
    with pytest.raises(StageError, match="the linear sums are"):
        interpolate.sensitivity_spread([1.0, 2.0], [1.0, 2.0], np.ones((2, 2)), np.ones((2, 3)), [1.0, 2.0],
                                       [1.0, 2.0], np.ones((2, 2)))


# Points

def test_points_read_and_name():
    assert interpolate.parse_point(" dl = .4 , dw=-0.7") == (0.4, -0.7)
    assert interpolate.parse_point("dl=+1,dw=1") == (1.0, 1.0)
    assert interpolate.point_tag(0.4, -0.7) == "dl+0.4_dw-0.7" and interpolate.point_tag(1, 1) == "dl+1_dw+1"
    assert interpolate.node_name((1, -1)) == "node_+1_-1" and interpolate.node_name((0, 0)) == "node_0_0"
    for text in ("dl=0.4", "dw=-0.7,dl=0.4", "dl=0.4;dw=-0.7", "dl=x,dw=1"):
        with pytest.raises(StageError, match="--at must read as"):
            interpolate.parse_point(text)


# Bilinear index refusals, one bad axis at a time

@pytest.mark.parametrize("xs, ys, table, point", [
    ([0.1], LOADS, [[3.0, 7.0, 11.0]], (0.1, 40.0)),
    (SLEWS, [10.0], [[2.0], [7.0], [13.0]], (1.0, 10.0)),
    ([0.01, 1.5, 0.1], LOADS, TABLE, (0.05, 40.0)),
    (SLEWS, [0.5, 100.0, 10.0], TABLE, (1.0, 5.0)),
], ids=["one slew", "one load", "slews out of order", "loads out of order"])
def test_bilinear_refuses_each_bad_axis_alone(xs, ys, table, point):
    print(f"slews {xs}, loads {ys}")
    with pytest.raises(StageError, match="two or more strictly increasing index values"):
        interpolate.bilinear(xs, ys, table, *point)
