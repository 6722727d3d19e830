# Candidates of the study of sigma across the nodes, against hand values
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "reports"))
import node_forms  # noqa: E402

SEVEN = node_forms.SEVEN_NODES
# the one vector that is orthogonal to every quadratic over the seven nodes: the residual of any
# least-squares fit over them is a multiple of it
RESIDUAL = {(0, -1): 0, (0, 0): -1, (0, 1): 1, (1, 0): 2, (1, 1): -2, (2, 0): -1, (2, 1): 1}


def quadratic(dl, dw):
    return 7.0 + 1.5 * dl - 2.25 * dw + 0.4 * dl * dl - 0.3 * dl * dw + 0.65 * dw * dw


def test_seven_nodes_are_the_grid_without_the_two_that_fa_1_loses():
    print(f"seven nodes: {SEVEN}")
    assert sorted(SEVEN) == sorted(RESIDUAL)


@pytest.mark.parametrize("point", [(0.7, 0.8), (1.6, 0.3), (1.999, 0.999)])
def test_least_squares_over_seven_nodes_by_hand(point):
    # a quadratic plus 0.5 times the residual vector: the fit takes the quadratic back exactly, with a
    # residual of 0.5 x (0, -1, 1, 2, -2, -1, 1) at the nodes
    weights = node_forms.least_squares_weights(SEVEN, point)
    values = {node: quadratic(*node) + 0.5 * RESIDUAL[node] for node in SEVEN}
    value = sum(weight * values[node] for node, weight in weights.items())
    print(f"least squares at {point}: {value!r}, quadratic {quadratic(*point)!r}")
    assert value == pytest.approx(quadratic(*point), abs=1e-12)
    assert sum(weight * RESIDUAL[node] for node, weight in weights.items()) == pytest.approx(0.0, abs=1e-12)
    assert sum(weights.values()) == pytest.approx(1.0, abs=1e-12)


def test_least_squares_at_a_node_misses_it_by_its_residual():
    values = {node: quadratic(*node) + 0.5 * RESIDUAL[node] for node in SEVEN}
    weights = node_forms.least_squares_weights(SEVEN, (1, 1))
    assert sum(weight * values[node] for node, weight in weights.items()) == pytest.approx(quadratic(1, 1), abs=1e-12)
    assert values[(1, 1)] - quadratic(1, 1) == pytest.approx(-1.0)


def test_tensor_weights_by_hand_in_the_last_interval():
    # -0.12, 0.84, 0.28 over dl = 0, 1, 2 and -0.12, 0.64, 0.48 over dw = -1, 0, 1 at (1.4, 0.6)
    weights = node_forms.tensor_weights((1.4, 0.6))
    dl_weights, dw_weights = {0: -0.12, 1: 0.84, 2: 0.28}, {-1: -0.12, 0: 0.64, 1: 0.48}
    for (dl, dw), weight in weights.items():
        assert weight == pytest.approx(dl_weights[dl] * dw_weights[dw], abs=1e-12)


@pytest.mark.parametrize("point, hand", [
    ((0.6, -0.9), {(0, -1): 0.36, (0, 0): 0.04, (1, -1): 0.54, (1, 0): 0.06}),
    ((1.3, -0.6), {(1, -1): 0.42, (1, 0): 0.28, (2, -1): 0.18, (2, 0): 0.12}),
])
def test_bilinear_weights_by_hand(point, hand):
    weights = node_forms.bilinear_weights(point)
    assert weights.keys() == hand.keys()
    for node, weight in hand.items():
        assert weights[node] == pytest.approx(weight, abs=1e-12)


@pytest.mark.parametrize("point, served", [((0.7, 0.8), True), ((1.6, 0.3), True), ((0.6, -0.9), False),
                                           ((1.3, -0.6), False), ((0.2, -0.2), False)])
def test_the_seven_node_form_serves_squares_of_its_own_nodes(point, served):
    assert node_forms.serves_seven(point) == served
