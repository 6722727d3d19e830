# Table building tests
import numpy as np
import pandas as pd
import pytest

from observedsigma import tables
from observedsigma.cells import output_edge
from observedsigma.liberty import Arc
from observedsigma.stage import StageError

SLEWS = [10e-12, 100e-12, 1000e-12]
LOADS = [1e-15, 5e-15, 20e-15]
NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def plane(slew, load, edge):
    """Bilinear surface whose four corners of every interval all differ."""
    offset = 3e-12 if edge == "rise" else 5e-12
    return 100e-12 + offset + 0.3 * slew + 4e3 * load + 2e11 * slew * load


def grid_rows(function, slews=SLEWS, loads=LOADS, arc="made_up", charge=1e-15):
    rows = []
    for slew in slews:
        for load in loads:
            for edge in ("rise", "fall"):
                value = function(slew, load, edge)
                rows.append({"arc": arc, "slew": slew, "load": load, "edge": edge,
                             "out_edge": output_edge("negative_unate", edge),
                             "delay": value, "transition": 2 * value, "charge": charge})
    return pd.DataFrame(rows)


def side_arc(when, base, bump):
    """An arc whose tables differ from base by bump, entry by entry."""
    made = {name: base + number * 1e-12 + bump for number, name in enumerate(NAMES)}
    return Arc("A", "negative_unate", when, when.replace("B", "B == 1'b1"),
               np.array(SLEWS), np.array(LOADS), made)


# Tables of one arc

def test_tables_by_output_edge():
    rows = grid_rows(plane)
    made = tables.arc_tables(rows, SLEWS, LOADS)
    print("cell_fall comes from the rising input of a negative arc")
    assert made["cell_fall"][2, 1] == pytest.approx(plane(SLEWS[2], LOADS[1], "rise"))
    assert made["cell_rise"][0, 2] == pytest.approx(plane(SLEWS[0], LOADS[2], "fall"))
    assert made["fall_transition"][1, 0] == pytest.approx(2 * plane(SLEWS[1], LOADS[0], "rise"))


def test_tables_on_a_grid_with_a_hole_fail():
    rows = grid_rows(plane)
    holed = rows[~((rows["slew"] == SLEWS[1]) & (rows["load"] == LOADS[2]))]
    with pytest.raises(StageError, match="no run"):
        tables.arc_tables(holed, SLEWS, LOADS)


# Default arcs

@pytest.mark.parametrize("order", ["first_then_second", "second_then_first"])
def test_slowest_takes_the_larger_entry_of_either_state(order):
    base = np.arange(9.0).reshape(3, 3) * 1e-12 + 50e-12
    bump = np.zeros((3, 3))
    bump[0, 0], bump[2, 1] = 7e-12, -4e-12
    first, second = side_arc("B", base, 0.0), side_arc("!B", base, bump)
    arcs = [first, second] if order == "first_then_second" else [second, first]
    slowest = tables.slowest_arc(arcs)
    print(order, slowest.tables["cell_rise"][0, 0], slowest.tables["cell_rise"][2, 1])
    assert slowest.when == "" and slowest.sdf_cond == ""
    for number, name in enumerate(NAMES):
        expected = base + number * 1e-12 + np.maximum(bump, 0.0)
        np.testing.assert_array_equal(slowest.tables[name], expected)
    assert slowest.tables["cell_rise"][0, 0] == first.tables["cell_rise"][0, 0] + 7e-12
    assert slowest.tables["cell_rise"][2, 1] == first.tables["cell_rise"][2, 1]


@pytest.mark.parametrize("order", ["first_then_second", "second_then_first"])
def test_slowest_takes_the_sigma_of_the_slower_arc(order):
    base = np.arange(9.0).reshape(3, 3) * 1e-12 + 50e-12
    bump = np.zeros((3, 3))
    bump[0, 0], bump[2, 1] = 7e-12, -4e-12
    first, second = side_arc("B", base, 0.0), side_arc("!B", base, bump)

    # the faster arc carries the larger sigma where it is faster, so a plain maximum would differ
    for arc, sigma in ((first, 1.5e-12), (second, 0.9e-12)):
        for name in NAMES:
            arc.tables[f"ocv_sigma_{name}"] = np.full((3, 3), sigma)
    arcs = [first, second] if order == "first_then_second" else [second, first]
    slowest = tables.slowest_arc(arcs)
    sigma = slowest.tables["ocv_sigma_cell_rise"]
    print(order, sigma[0, 0], sigma[2, 1], sigma[1, 1])
    assert sigma[0, 0] == 0.9e-12 and sigma[2, 1] == 1.5e-12

    # equal delays take the larger sigma, in either order
    assert sigma[1, 1] == 1.5e-12
    assert sorted(slowest.tables) == sorted(list(NAMES) + [f"ocv_sigma_{name}" for name in NAMES])


def test_slowest_refuses_a_table_without_a_rule():
    base = np.full((3, 3), 50e-12)
    first, second = side_arc("B", base, 0.0), side_arc("!B", base, 1e-12)
    for arc in (first, second):
        arc.tables["ocv_std_dev_cell_rise"] = base
    with pytest.raises(StageError, match="no rule takes the slowest of ocv_std_dev_cell_rise"):
        tables.slowest_arc([first, second])


def test_slowest_refuses_arcs_that_differ():
    base = np.full((3, 3), 50e-12)
    other = side_arc("!B", base, 0.0)
    other.index_2 = other.index_2 * 2
    with pytest.raises(StageError, match="indices"):
        tables.slowest_arc([side_arc("B", base, 0.0), other])
    with pytest.raises(StageError):
        tables.slowest_arc([])


def test_default_arc_for_each_pin_and_sense():
    base = np.full((3, 3), 50e-12)
    positive = side_arc("C", base, 1e-12)
    positive.timing_sense = "positive_unate"
    arcs = [side_arc("B", base, 0.0), side_arc("!B", base, 2e-12), positive]
    made = tables.with_default_arcs(arcs)
    keys = [(arc.related_pin, arc.timing_sense, arc.when) for arc in made]
    print(keys)
    assert keys[:3] == [(arc.related_pin, arc.timing_sense, arc.when) for arc in arcs]
    assert sorted(keys[3:]) == [("A", "negative_unate", ""), ("A", "positive_unate", "")]


def test_no_default_arc_beside_an_unconditional_one():
    base = np.full((3, 3), 50e-12)
    plain = side_arc("", base, 0.0)
    plain.sdf_cond = ""
    print("an inverter's only arc needs no default")
    assert tables.with_default_arcs([plain]) == [plain]
    with pytest.raises(StageError, match="with and without when"):
        tables.with_default_arcs([plain, side_arc("B", base, 0.0)])


# Input capacitance

def test_capacitance_point_is_the_middle_slew_at_the_lightest_load():
    slews = [10e-12, 23e-12, 53e-12, 122e-12, 282e-12, 651e-12, 1500e-12]
    rows = grid_rows(plane, slews=slews, loads=[0.5e-15, 2e-15, 9e-15])
    assert tables.capacitance_point(rows) == (122e-12, 0.5e-15)
    print("the last slew is not the middle")
    assert tables.capacitance_point(grid_rows(plane, slews=[10e-12, 1500e-12])) == (10e-12, 1e-15)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_input_capacitance_takes_the_largest_side_state(order):
    rows = []
    for number, charge in enumerate(order):
        for edge, scale in (("rise", 1.0), ("fall", 0.5)):
            rows.append({"arc": f"state{number}", "slew": 100e-12, "load": 5e-16, "edge": edge,
                         "charge": scale * charge * 1e-15})
            rows.append({"arc": f"state{number}", "slew": 10e-12, "load": 5e-16, "edge": edge, "charge": 9e-15})
            rows.append({"arc": f"state{number}", "slew": 1000e-12, "load": 5e-16, "edge": edge, "charge": 9e-15})
    rise, fall = tables.input_capacitance(pd.DataFrame(rows), 1.8, "made_up/A")
    print(f"rise {rise:.4g} F, fall {fall:.4g} F")
    assert rise == pytest.approx(2e-15 / 1.8)
    assert fall == pytest.approx(1e-15 / 1.8)


@pytest.mark.parametrize("charges", [[], [-1e-15], [float("nan")], [0.0], [1e-15, 1e-15]])
def test_input_capacitance_refuses_bad_charge(charges):
    rows = [{"arc": "state0", "slew": 1e-11, "load": 5e-16, "edge": "rise", "charge": 1e-15}]
    rows += [{"arc": "state0", "slew": 1e-11, "load": 5e-16, "edge": "fall", "charge": value} for value in charges]
    with pytest.raises(StageError):
        tables.input_capacitance(pd.DataFrame(rows), 1.8, "made_up/A")
