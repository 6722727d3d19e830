# Nominal stage: crossings, time step, input capacitance, refinement
import re
import tomllib
from pathlib import Path

import pandas as pd
import pytest

from observedsigma import arcs, decks, models, nominal, runner, tables
from observedsigma.cells import CellArc, CellInfo, characterise_logic, output_edge
from observedsigma.kit import Corner, Kit, KitLiberty
from observedsigma.measure import Thresholds
from observedsigma.stage import StageError

LIB = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parent.parent
INV = "sky130_fd_sc_hd__inv_1"
CLKBUF = "sky130_fd_sc_hd__clkbuf_8"
CELLS = [CLKBUF, "sky130_fd_sc_hd__a2111oi_1", "sky130_fd_sc_hd__o22ai_4", INV]
FIXED_ARCS = {
    CLKBUF: "A",
    "sky130_fd_sc_hd__a2111oi_1": "D1",
    "sky130_fd_sc_hd__o22ai_4": "A1",
    INV: "A",
}
MEASURE_PCT, MEASURE_S = 0.2, 0.1e-12
STEP_PCT, STEP_S = 0.5, 0.1e-12
CHARGE_PCT = 1.0

# inv_1 gate charge by hand, for a full output swing within the input edge. Each
# device's gate charge lies between its channel charge above threshold and its
# whole oxide charge, and the drain overlap counts twice because the drain swings
# the other way. Oxide thickness and overlap capacitance are the kit's model cards
# for W/L 0.65/0.15 nfet_01v8 and 1.0/0.15 pfet_01v8_hvt; the thresholds are those
# that ngspice reports for the two devices at |VDS| = 0.9 V and full gate drive.
VDD = 1.8
EPSILON_OX = 3.9 * 8.854e-12
NFET_TOX, NFET_OVERLAP, NFET_VTH = 4.148e-9, 2.449068e-10, 0.772
PFET_TOX, PFET_OVERLAP, PFET_VTH = 4.23e-9, 5.93202e-11, 0.854
NFET_OXIDE = EPSILON_OX / NFET_TOX * 0.65e-6 * 0.15e-6
PFET_OXIDE = EPSILON_OX / PFET_TOX * 1.0e-6 * 0.15e-6
OVERLAPS = 3 * NFET_OVERLAP * 0.65e-6 + 3 * PFET_OVERLAP * 1.0e-6
INV_1_HAND_LOW_F = NFET_OXIDE * (1 - NFET_VTH / VDD) + PFET_OXIDE * (1 - PFET_VTH / VDD) + OVERLAPS
INV_1_HAND_HIGH_F = NFET_OXIDE + PFET_OXIDE + OVERLAPS


def parse_with_measure(raw_path, deck):
    """Own figures from the raw file, and ngspice's .measure figures from the log."""
    rows = arcs.parse_arc(raw_path, deck)
    log = (Path(raw_path).parent / "deck.log").read_text()
    measured = []
    for index in range(len(rows)):
        values = {}
        for name in ("delay", "transition", "charge"):
            found = re.findall(rf"^m{name}{index}\s*=\s*(\S+)", log, re.MULTILINE)
            if len(found) != 1:
                raise AssertionError(f"{deck.name}: the log holds {len(found)} m{name}{index} lines")
            values[name] = float(found[0])
        measured.append(values)
    return rows, measured


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    build = tmp_path_factory.mktemp("nominal")
    kit = Kit.find()
    corner = Corner.from_lib_name(LIB)
    print("characterising logic of", ", ".join(CELLS))
    kit_lib = KitLiberty(kit, LIB, CELLS)
    infos = characterise_logic(kit, CELLS, LIB, build, workers=4, kit_lib=kit_lib)
    models_path, _ = models.write_header(kit, build / "models")
    netlists = {}
    for info in infos.values():
        netlists[info.name] = build / f"{info.name}.sp"
        netlists[info.name].write_text(info.subckt + "\n")
    return {"kit": kit, "corner": corner, "infos": infos, "models": models_path, "netlists": netlists,
            "build": build, "kit_lib": kit_lib, "thresholds": kit_lib.header.thresholds}


@pytest.fixture(scope="module")
def fixed_runs(setup):
    """The fixed arcs at the first, middle and last slew and load, at the chosen step and four times finer."""
    deck_list = []
    for cell, pin in FIXED_ARCS.items():
        info = setup["infos"][cell]
        arc = next(arc for arc in info.arcs if arc.input == pin)
        slews, loads = setup["kit_lib"].indices(cell, arc.output, pin)
        wanted = [(float(slew), float(load)) for slew in slews[[0, 3, -1]] for load in loads[[0, 3, -1]]]
        for steps, tag in ((decks.ARC_STEPS, "chosen"), (decks.ARC_STEPS.finer(4), "fine")):
            for edge in ("rise", "fall"):
                points = [decks.Point(slew, load, edge) for slew, load in wanted]
                deck = arcs.arc_deck(info, arc, points, setup["models"], setup["netlists"][cell], setup["corner"],
                                     setup["thresholds"], arcs.drive_ohms(slews, loads), steps=steps,
                                     with_measure=True)
                deck.name = f"{arc.name}__{edge}__{tag}"
                deck_list.append(deck)
    print("running", len(deck_list), "decks of the fixed arcs")
    results = runner.run_decks(deck_list, setup["build"] / "fixed", parse_with_measure, workers=4)
    return deck_list, results


def test_crossings_agree_with_measure(fixed_runs):
    """Delay and transition against ngspice's .measure at the fine step, and at the chosen step
    wherever the two differ, the own crossing the closer of the two to the fine step's.

    .measure interpolates linearly between samples. The chosen step leaves few samples on
    a slow output edge, which puts .measure up to 0.4 ps from the own cubic crossings there,
    so the two are held together where the samples are four times denser.
    """
    deck_list, results = fixed_runs
    worst = {"delay": 0.0, "transition": 0.0}
    closer = 0
    for deck in deck_list:
        if not deck.name.endswith("__chosen"):
            continue
        rows, measured = results[deck.name]
        fine_rows, fine_measured = results[deck.name.replace("__chosen", "__fine")]
        for row, values, fine, fine_values in zip(rows, measured, fine_rows, fine_measured):
            for column in ("delay", "transition"):
                allowed = max(MEASURE_PCT / 100 * abs(fine_values[column]), MEASURE_S)
                worst[column] = max(worst[column], abs(fine[column] - fine_values[column]) / allowed)
                assert abs(fine[column] - fine_values[column]) <= allowed, (deck.name, column, fine, fine_values)
                allowed = max(MEASURE_PCT / 100 * abs(values[column]), MEASURE_S)
                if abs(row[column] - values[column]) > allowed:
                    closer += 1
                    assert abs(row[column] - fine[column]) < abs(values[column] - fine[column]), \
                        (deck.name, column, row, values, fine)
    print(f"worst own against .measure at the fine step, as a share of the allowance: {worst}; "
          f"{closer} entries at the chosen step differ by more, each with the own crossing the closer to the fine step")


def test_input_charge_agrees_with_measure_integ(fixed_runs):
    deck_list, results = fixed_runs
    checked = set()
    for deck in deck_list:
        if deck.arc.cell not in (INV, CLKBUF) or not deck.name.endswith("__chosen"):
            continue
        rows, measured = results[deck.name]
        for row, values in zip(rows, measured):
            # .measure integrates the source's own current, which runs into its positive node
            integral = -values["charge"] if row["edge"] == "rise" else values["charge"]
            print(f"{deck.name} {row['slew'] * 1e12:.4g} ps {row['load'] * 1e15:.4g} fF: "
                  f"own {row['charge'] * 1e15:.5f} fC, integ {integral * 1e15:.5f} fC")
            assert integral > 0
            assert abs(row["charge"] - integral) <= CHARGE_PCT / 100 * integral
        checked.add((deck.arc.cell, deck.points[0].edge))
    assert checked == {(cell, edge) for cell in (INV, CLKBUF) for edge in ("rise", "fall")}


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
    info = setup["infos"][INV]
    arc = info.arcs[0]
    slews, loads = setup["kit_lib"].indices(info.name, arc.output, arc.input)
    grid = [(float(slew), float(load)) for slew in slews for load in loads[:1]]
    deck_list = arcs.point_decks(info, arc, grid, setup["models"], setup["netlists"][info.name], setup["corner"],
                                 setup["thresholds"], "capacitance", arcs.drive_ohms(slews, loads))
    results = runner.run_decks(deck_list, setup["build"] / "capacitance", arcs.parse_arc, workers=2)
    frame = arcs.rows_frame(deck_list, results)
    rise, fall = tables.input_capacitance(frame, setup["corner"].voltage, "inv_1/A")
    print(f"inv_1 A at {tables.capacitance_point(frame)}: rise {rise * 1e15:.3f} fF, fall {fall * 1e15:.3f} fF, "
          f"hand {INV_1_HAND_LOW_F * 1e15:.3f} to {INV_1_HAND_HIGH_F * 1e15:.3f} fF")
    assert INV_1_HAND_HIGH_F / INV_1_HAND_LOW_F < 2
    for value in (rise, fall):
        assert INV_1_HAND_LOW_F <= value <= INV_1_HAND_HIGH_F
        for wrong in (value / 2, value * 2):
            assert not INV_1_HAND_LOW_F <= wrong <= INV_1_HAND_HIGH_F


# Refinement against made-up arcs

def test_bounds_are_the_specification_limits():
    limits = tomllib.loads((ROOT / "signoff" / "observedsigma.limits.toml").read_text())["limits"]
    print("limits:", limits)
    assert nominal.ARC_ERROR_PCT == limits["arc_error_pct"]
    assert nominal.ARC_ERROR_S == limits["arc_error_ps"] * 1e-12


def test_half_bound_switches_from_picoseconds_to_percent():
    print("half bound below and above 40 ps")
    assert nominal.half_bound(20e-12) == pytest.approx(1e-12)
    assert nominal.half_bound(-20e-12) == pytest.approx(1e-12)
    assert nominal.half_bound(80e-12) == pytest.approx(2e-12)
    assert nominal.half_bound(40e-12) == pytest.approx(1e-12)


SLEWS = [10e-12, 100e-12, 1000e-12]
LOADS = [1e-15, 5e-15, 20e-15]


def made_up_row(function, slew, load, edge, arc="made_up"):
    value = function(slew, load, edge)
    keys = {"arc": arc} if arc else {}
    return keys | {"slew": slew, "load": load, "edge": edge, "out_edge": output_edge("negative_unate", edge),
            "delay": value, "transition": 2 * value, "charge": 1e-15}


def synthetic_rows(function, slews, loads):
    """Rows of a made-up arc whose delay and transition follow function(slew, load, edge)."""
    points = set((slew, load) for slew in slews for load in loads) | set(nominal.midpoints(slews, loads))
    return pd.DataFrame([made_up_row(function, slew, load, edge) for slew, load in points
                         for edge in ("rise", "fall")])


def plane(slew, load, edge):
    """Bilinear surface whose four corners of every interval all differ."""
    offset = 3e-12 if edge == "rise" else 5e-12
    return 100e-12 + offset + 0.3 * slew + 4e3 * load + 2e11 * slew * load


def test_bilinear_surface_needs_no_split():
    rows = synthetic_rows(plane, SLEWS, LOADS)
    print("a bilinear surface splits nothing")
    assert nominal.interval_misses(rows, SLEWS, LOADS) == ([], [])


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
    misses, missing = nominal.interval_misses(rows, SLEWS, LOADS, "made_up")
    print(axis, factor, [miss.text() for miss in misses])
    assert missing == []
    if not splits:
        assert misses == []
        return
    assert [(miss.axis, miss.interval, miss.column, miss.edge) for miss in misses] == \
        [(axis, 1, "delay", "fall"), (axis, 1, "transition", "fall")]
    for miss in misses:
        assert (miss.slew, miss.load) == target
        assert abs(miss.error) == pytest.approx(factor * nominal.half_bound(miss.value))


def test_missing_midpoints_are_listed():
    rows = synthetic_rows(plane, SLEWS, LOADS)
    mid = ((SLEWS[0] + SLEWS[1]) / 2, LOADS[1])
    rows = rows[~((rows["slew"] == mid[0]) & (rows["load"] == mid[1]))]
    assert nominal.interval_misses(rows, SLEWS, LOADS)[1] == [mid]


# Refinement rounds of the stage, with a made-up runner

STEP_SLEW = 0.37e-9


class MadeUpKit:
    def indices(self, cell, output, pin):
        return SLEWS, LOADS


def made_up_cell():
    arc = CellArc("made_up_cell", "A", "Y", (("B", 1),), "negative_unate")
    info = CellInfo("made_up_cell", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B"], ["Y"],
                    ["VGND", "VNB", "VPB", "VPWR"], [], "")
    info.arcs = [arc]
    return {info.name: info}


def stepped(height):
    """A flat arc with a step in slew between grid points, which no split can resolve."""
    def function(slew, load, edge):
        return 100e-12 + 1e3 * load + (height if slew > STEP_SLEW else 0.0)
    return function


def run_made_up(monkeypatch, function, drop=None):
    def fake_run_decks(deck_list, run_dir, parse, workers=None, keep_raw=False):
        return {deck.name: [made_up_row(function, point.slew, point.load, point.edge, arc=None)
                            for point in deck.points if (point.slew, point.load) != drop]
                for deck in deck_list}

    monkeypatch.setattr(nominal.runner, "run_decks", fake_run_decks)
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    messages = []
    result = nominal.characterise_arcs(made_up_cell(), MadeUpKit(), "models.sp", {"made_up_cell": "cell.sp"},
                                       Corner.from_lib_name(LIB), thresholds, "runs", 1, messages.append)
    print("\n".join(messages))
    return result, messages


def step_height(factor):
    # the midpoint error of a step is half its height, held to half the bound of the
    # low side's transition (twice the delay), which is the smaller bound
    return 2 * factor * nominal.half_bound(2 * 100e-12) / 2


def test_step_just_inside_half_bound_passes(monkeypatch):
    (frame, indices, transients), messages = run_made_up(monkeypatch, stepped(step_height(0.9)))
    assert indices["made_up_cell__A__Y__B_1"] == (SLEWS, LOADS)
    assert len(messages) == 1 and transients == 2 * (9 + 12)


def test_step_just_past_half_bound_stops_the_stage(monkeypatch):
    with pytest.raises(StageError) as error:
        run_made_up(monkeypatch, stepped(step_height(1.1)))
    text = str(error.value)
    print(text)
    assert "after 3 rounds" in text and "no library is written" in text
    assert "made_up_cell__A__Y__B_1" in text and "slew interval" in text and "error of" in text


def test_midpoint_without_a_run_stops_the_stage(monkeypatch):
    missing = ((SLEWS[0] + SLEWS[1]) / 2, LOADS[2])
    with pytest.raises(StageError, match="no run at") as error:
        run_made_up(monkeypatch, plane, drop=missing)
    print(error.value)
