# Nominal stage: crossings, time step, input capacitance, refinement
import re
from pathlib import Path

import pandas as pd
import pytest

from observedsigma import decks, models, nominal, runner
from observedsigma.cells import characterise_logic
from observedsigma.kit import Corner, Kit, KitLiberty

LIB = "tt_025C_1v80"
CELLS = ["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__a2111oi_1", "sky130_fd_sc_hd__o22ai_4",
         "sky130_fd_sc_hd__inv_1"]
FIXED_ARCS = {
    "sky130_fd_sc_hd__clkbuf_8": "A",
    "sky130_fd_sc_hd__a2111oi_1": "D1",
    "sky130_fd_sc_hd__o22ai_4": "A1",
}
MEASURE_PCT, MEASURE_S = 0.2, 0.1e-12
STEP_PCT, STEP_S = 0.5, 0.1e-12

# inv_1 gate charge by hand: oxide capacitance times gate area, plus overlap with the
# drain counted twice because the output swings the other way (kit bins for W/L
# 0.65/0.15 nfet_01v8 and 1.0/0.15 pfet_01v8_hvt)
EPSILON_OX = 3.9 * 8.854e-12
NFET_TOX, NFET_OVERLAP = 4.148e-9, 2.449068e-10
PFET_TOX, PFET_OVERLAP = 4.23e-9, 5.93202e-11
INV_1_HAND_F = (EPSILON_OX / NFET_TOX * 0.65e-6 * 0.15e-6 + 3 * NFET_OVERLAP * 0.65e-6
                + EPSILON_OX / PFET_TOX * 1.0e-6 * 0.15e-6 + 3 * PFET_OVERLAP * 1.0e-6)
HAND_TOLERANCE = 0.30


def parse_with_measure(raw_path, deck):
    """Own crossings from the raw file, and ngspice's .measure delays from the log."""
    rows = nominal.parse_arc(raw_path, deck)
    log = (Path(raw_path).parent / "deck.log").read_text()
    measured = {int(index): float(value)
                for index, value in re.findall(r"^mdelay(\d+)\s*=\s*(\S+)", log, re.MULTILINE)}
    if sorted(measured) != list(range(len(rows))):
        raise AssertionError(f"{deck.name}: the log holds {len(measured)} measures for {len(rows)} runs")
    return rows, [measured[index] for index in range(len(rows))]


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    build = tmp_path_factory.mktemp("nominal")
    kit = Kit.find()
    corner = Corner.from_lib_name(LIB)
    print("characterising logic of", ", ".join(CELLS))
    infos = characterise_logic(kit, CELLS, LIB, build, workers=4)
    models_path, _ = models.write_header(kit, build / "models")
    netlists = {}
    for info in infos.values():
        netlists[info.name] = build / f"{info.name}.sp"
        netlists[info.name].write_text(info.subckt + "\n")
    return {"kit": kit, "corner": corner, "infos": infos, "models": models_path, "netlists": netlists,
            "build": build, "kit_lib": KitLiberty(kit, LIB, CELLS)}


@pytest.fixture(scope="module")
def fixed_runs(setup):
    """The fixed arcs at the first, middle and last slew and load, at the chosen step and four times finer."""
    deck_list = []
    for cell, pin in FIXED_ARCS.items():
        info = setup["infos"][cell]
        arc = next(arc for arc in info.arcs if arc.input == pin)
        slews, loads = setup["kit_lib"].indices(cell, arc.output, pin)
        wanted = [(float(slew), float(load)) for slew in slews[[0, 3, -1]] for load in loads[[0, 3, -1]]]
        for scale, tag in ((1.0, "chosen"), (0.25, "fine")):
            for edge in ("rise", "fall"):
                points = [decks.Point(slew, load, edge) for slew, load in wanted]
                deck = nominal.arc_deck(info, arc, points, setup["models"], setup["netlists"][cell],
                                        setup["corner"], nominal.drive_ohms(slews, loads),
                                        step_scale=scale, with_measure=True)
                deck.name = f"{arc.name}__{edge}__{tag}"
                deck.meta = {"input": arc.input, "output": arc.output, "sense": arc.sense,
                             "vdd": setup["corner"].voltage, "points": points}
                deck_list.append(deck)
    print("running", len(deck_list), "decks of the fixed arcs")
    results = runner.run_decks(deck_list, setup["build"] / "fixed", parse_with_measure, workers=4)
    return deck_list, results


def test_crossings_agree_with_measure(fixed_runs):
    deck_list, results = fixed_runs
    worst = 0.0
    for deck in deck_list:
        rows, measured = results[deck.name]
        for row, value in zip(rows, measured):
            allowed = max(MEASURE_PCT / 100 * abs(value), MEASURE_S)
            worst = max(worst, abs(row["delay"] - value) / allowed)
            assert abs(row["delay"] - value) <= allowed, (deck.name, row, value)
    print(f"worst own against .measure: {worst:.3f} of the allowance")


def test_step_within_half_percent_of_four_times_finer(fixed_runs):
    deck_list, results = fixed_runs
    worst = 0.0
    for deck in deck_list:
        if not deck.name.endswith("__chosen"):
            continue
        fine_rows, _ = results[deck.name.replace("__chosen", "__fine")]
        chosen_rows, _ = results[deck.name]
        for chosen, fine in zip(chosen_rows, fine_rows):
            for column in ("delay", "transition"):
                allowed = max(STEP_PCT / 100 * abs(fine[column]), STEP_S)
                worst = max(worst, abs(chosen[column] - fine[column]) / allowed)
                assert abs(chosen[column] - fine[column]) <= allowed, (deck.name, column, chosen, fine)
    print(f"worst chosen step against four times finer: {worst:.3f} of the allowance")


def test_input_capacitance_against_hand_value(setup):
    info = setup["infos"]["sky130_fd_sc_hd__inv_1"]
    arc = info.arcs[0]
    slews, loads = setup["kit_lib"].indices(info.name, arc.output, arc.input)
    deck_list = nominal.point_decks(info, arc, [(float(slews[0]), float(loads[0]))], setup["models"],
                                    setup["netlists"][info.name], setup["corner"], "capacitance",
                                    nominal.drive_ohms(slews, loads))
    results = runner.run_decks(deck_list, setup["build"] / "capacitance", nominal.parse_arc, workers=2)
    frame = nominal.rows_frame(deck_list, results)
    rise, fall = nominal.input_capacitance(frame, setup["corner"].voltage, "inv_1/A")
    print(f"inv_1 A: rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF, hand {INV_1_HAND_F * 1e15:.3f} fF")
    for value in (rise, fall):
        assert abs(value / INV_1_HAND_F - 1) <= HAND_TOLERANCE


def test_hand_tolerance_catches_a_factor_of_two():
    print("a doubled or halved capacitance lies outside the hand tolerance")
    for factor in (0.5, 2.0):
        assert abs(factor - 1) > HAND_TOLERANCE


# pure functions

def test_half_bound_switches_from_picoseconds_to_percent():
    print("half bound below and above 40 ps")
    assert nominal.half_bound(20e-12) == pytest.approx(1e-12)
    assert nominal.half_bound(-20e-12) == pytest.approx(1e-12)
    assert nominal.half_bound(80e-12) == pytest.approx(2e-12)
    assert nominal.half_bound(40e-12) == pytest.approx(1e-12)


def test_output_edge_follows_sense():
    assert nominal.output_edge("positive_unate", "rise") == "rise"
    assert nominal.output_edge("negative_unate", "rise") == "fall"
    assert nominal.output_edge("negative_unate", "fall") == "rise"


def synthetic_rows(function, slews, loads):
    """Rows of a made-up arc whose delay and transition follow function(slew, load, edge)."""
    rows = []
    points = set((slew, load) for slew in slews for load in loads) | set(nominal.midpoints(slews, loads))
    for slew, load in points:
        for edge in ("rise", "fall"):
            value = function(slew, load, edge)
            rows.append({"arc": "made_up", "slew": slew, "load": load, "edge": edge,
                         "out_edge": nominal.output_edge("negative_unate", edge),
                         "delay": value, "transition": 2 * value, "charge": 1e-15})
    return pd.DataFrame(rows)


SLEWS = [10e-12, 100e-12, 1000e-12]
LOADS = [1e-15, 5e-15, 20e-15]


def plane(slew, load, edge):
    """Bilinear surface whose four corners of every interval all differ."""
    offset = 3e-12 if edge == "rise" else 5e-12
    return 100e-12 + offset + 0.3 * slew + 4e3 * load + 2e11 * slew * load


def test_bilinear_surface_needs_no_split():
    rows = synthetic_rows(plane, SLEWS, LOADS)
    print("a bilinear surface splits nothing")
    assert nominal.interval_misses(rows, SLEWS, LOADS) == (set(), set(), [])


@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("factor, splits", [(0.9, False), (1.1, True)])
def test_midpoint_just_inside_and_past_half_bound(axis, factor, splits):
    """A bump at the midpoint of the last interval of one axis, just inside or past half the bound."""
    slew_mid = (SLEWS[-2] + SLEWS[-1]) / 2
    load_mid = (LOADS[-2] + LOADS[-1]) / 2
    target = (slew_mid, LOADS[0]) if axis == "slew" else (SLEWS[0], load_mid)

    def bumped(slew, load, edge):
        value = plane(slew, load, edge)
        if (slew, load) == target and edge == "fall":
            # the transition column is twice the delay, so its bound is what binds
            return value - factor * nominal.half_bound(2 * value) / 2
        return value

    rows = synthetic_rows(bumped, SLEWS, LOADS)
    split_slews, split_loads, missing = nominal.interval_misses(rows, SLEWS, LOADS)
    print(axis, factor, split_slews, split_loads)
    assert missing == []
    expected = ({len(SLEWS) - 2} if axis == "slew" else set(), {len(LOADS) - 2} if axis == "load" else set())
    assert (split_slews, split_loads) == (expected if splits else (set(), set()))


def test_missing_midpoints_are_listed():
    rows = synthetic_rows(plane, SLEWS, LOADS)
    mid = ((SLEWS[0] + SLEWS[1]) / 2, LOADS[1])
    rows = rows[~((rows["slew"] == mid[0]) & (rows["load"] == mid[1]))]
    assert nominal.interval_misses(rows, SLEWS, LOADS)[2] == [mid]


def test_tables_on_a_grid_with_a_hole_fail():
    rows = synthetic_rows(plane, SLEWS, LOADS)
    tables = nominal.arc_tables(rows, SLEWS, LOADS)
    assert tables["cell_fall"][2, 1] == pytest.approx(plane(SLEWS[2], LOADS[1], "rise"))
    assert tables["cell_rise"][0, 2] == pytest.approx(plane(SLEWS[0], LOADS[2], "fall"))
    holed = rows[~((rows["slew"] == SLEWS[1]) & (rows["load"] == LOADS[2]))]
    with pytest.raises(nominal.StageError):
        nominal.arc_tables(holed, SLEWS, LOADS)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_input_capacitance_takes_the_largest_side_state(order):
    rows = pd.DataFrame([
        {"slew": 1e-11, "load": 5e-16, "edge": edge, "charge": charge * 1e-15}
        for charge in order for edge in ("rise", "fall")
    ] + [{"slew": 2e-11, "load": 5e-16, "edge": "rise", "charge": 9e-15}])
    rise, fall = nominal.input_capacitance(rows, 1.8, "made_up/A")
    assert rise == pytest.approx(2e-15 / 1.8)
    assert fall == pytest.approx(2e-15 / 1.8)


@pytest.mark.parametrize("charges", [[], [-1e-15], [float("nan")], [0.0]])
def test_input_capacitance_refuses_bad_charge(charges):
    rows = pd.DataFrame([{"slew": 1e-11, "load": 5e-16, "edge": "rise", "charge": 1e-15}]
                        + [{"slew": 1e-11, "load": 5e-16, "edge": "fall", "charge": value} for value in charges])
    with pytest.raises(nominal.StageError):
        nominal.input_capacitance(rows, 1.8, "made_up/A")
