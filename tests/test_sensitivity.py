# Linear sensitivity sums and the ratio between nodes
import math

import numpy as np
import pandas as pd
import pytest

from observedsigma import models, sensitivity
from observedsigma.stage import StageError

NFET, PFET = "sky130_fd_sc_hd__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
CONSTANTS = {"sky130_fd_pr__nfet_01v8": 3.356e-3, PFET: 5.5e-3}
INV = "sky130_fd_sc_hd__inv_1"


def moved_rows(delays, transitions):
    """Moved runs of one entry of inv_1: {(device, sign): value}."""
    sizes = {"X0": ("sky130_fd_pr__nfet_01v8", 0.65, 0.15), "X1": (PFET, 1.0, 0.15)}
    rows = []
    for (device, sign), delay in delays.items():
        model, width, length = sizes[device]
        rows.append({"device": device, "sign": sign, "model": model, "width": width, "length": length,
                     "cell": INV, "arc": "inv_1__A__Y", "slew": 1e-11, "load": 5e-16, "edge": "rise",
                     "out_edge": "fall", "delay": delay, "transition": transitions[(device, sign)]})
    return pd.DataFrame(rows)


DELAYS = {("X0", 1): 20.6e-12, ("X0", -1): 20.0e-12, ("X1", 1): 19.9e-12, ("X1", -1): 20.1e-12}
TRANSITIONS = {("X0", 1): 30.3e-12, ("X0", -1): 30.0e-12, ("X1", 1): 30.0e-12, ("X1", -1): 30.0e-12}


# Linear sums

def test_linear_sum_against_a_hand_calculation():
    frame = sensitivity.linear_sums(moved_rows(DELAYS, TRANSITIONS), CONSTANTS, (0.0, 0.0), step_vth=0.005)
    # nfet 0.65/0.15: 3.356e-3 / sqrt(0.0975) x (0.008 x 8/0.15 + 0.992)(0.035 x 7/0.65 + 0.965)(0.001 x 56/0.0975 + 0.999)
    nfet = 3.356e-3 / math.sqrt(0.0975) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.65 + 0.965) \
        * (0.001 * 56 / 0.0975 + 0.999)
    pfet = 5.5e-3 / math.sqrt(0.15)
    # delay slopes 0.6 ps / 10 mV and -0.2 ps / 10 mV, transition 0.3 ps / 10 mV and none
    delay = math.hypot(0.6e-12 / 0.01 * nfet, 0.2e-12 / 0.01 * pfet)
    transition = 0.3e-12 / 0.01 * nfet
    found = frame.set_index("table")["linear"]
    print(f"linear sums: delay {found['cell_fall']!r} against {delay!r}, transition {found['fall_transition']!r} "
          f"against {transition!r}")
    assert found["cell_fall"] == pytest.approx(delay, rel=1e-12)
    assert found["fall_transition"] == pytest.approx(transition, rel=1e-12)
    assert set(frame["input_edge"]) == {"rise"}


def test_linear_sum_follows_the_shifted_size():
    drawn = sensitivity.linear_sums(moved_rows(DELAYS, TRANSITIONS), CONSTANTS, (0.0, 0.0))
    longer = sensitivity.linear_sums(moved_rows(DELAYS, TRANSITIONS), CONSTANTS, (0.1, 0.0))
    ratio = longer.set_index("table")["linear"]["fall_transition"] / \
        drawn.set_index("table")["linear"]["fall_transition"]
    hand = models.threshold_sigma(CONSTANTS, "sky130_fd_pr__nfet_01v8", 0.65, 0.15, dl=0.1) / \
        models.threshold_sigma(CONSTANTS, "sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    assert ratio == pytest.approx(hand, rel=1e-12) and ratio < 1


def test_linear_sum_refuses_a_device_moved_one_way():
    rows = moved_rows(DELAYS, TRANSITIONS)
    with pytest.raises(StageError, match=r"X1 has the moves \[1\], not one either way"):
        sensitivity.linear_sums(rows[~((rows["device"] == "X1") & (rows["sign"] == -1))], CONSTANTS, (0.0, 0.0))


def test_linear_sum_refuses_a_garbled_or_missing_input():
    rows = moved_rows(DELAYS, TRANSITIONS)
    garbled = rows.copy()
    garbled.loc[0, "delay"] = np.nan
    with pytest.raises(StageError, match="holds no value"):
        sensitivity.linear_sums(garbled, CONSTANTS, (0.0, 0.0))
    with pytest.raises(StageError, match="no column model"):
        sensitivity.linear_sums(rows.drop(columns="model"), CONSTANTS, (0.0, 0.0))
    with pytest.raises(StageError, match="no entry"):
        sensitivity.linear_sums(rows.iloc[0:0], CONSTANTS, (0.0, 0.0))


def test_linear_sum_refuses_an_entry_without_sensitivity():
    flat = {key: 30.0e-12 for key in TRANSITIONS}
    with pytest.raises(StageError, match="fall_transition .* has no threshold sensitivity"):
        sensitivity.linear_sums(moved_rows(DELAYS, flat), CONSTANTS, (0.0, 0.0))


def test_moved_netlist_moves_one_device(kit):
    from observedsigma import cells
    info = cells.parse_cell(cells.read_subckt(kit, INV), INV)
    wrappers = models.shifted_wrappers(models.read_fet_models(kit))
    device = info.devices[0]
    text = sensitivity.moved_netlist(info, device, -1, wrappers)
    moved = [line for line in text.splitlines() if "dvth=" in line and line.startswith("X")]
    print("\n".join(moved))
    assert len(moved) == 1 and moved[0].startswith(f"{device.name} ") and moved[0].endswith("dvth=-0.02")
    stranger = type(device)(**{**device.__dict__, "name": "X99"})
    with pytest.raises(StageError, match="0 device lines X99"):
        sensitivity.moved_netlist(info, stranger, 1, wrappers)


# Against Monte Carlo

def test_linear_sum_agrees_with_monte_carlo_at_one_entry(kit, tmp_path):
    """inv_1 at 122.5 ps and 8.8 fF: the linear sum against 200 samples' sigma, within the specification's 20 %."""
    from observedsigma import arcs, cells, decks, runner, sampling, stats
    from observedsigma.kit import Corner, KitLiberty

    corner = Corner.from_lib_name("tt_025C_1v80")
    kit_lib = KitLiberty(kit, "tt_025C_1v80", [INV])
    thresholds = kit_lib.header.thresholds
    info = cells.characterise_logic(kit, [INV], "tt_025C_1v80", tmp_path / "logic", 4, kit_lib)[INV]
    arc = info.arcs[0]
    runs = [(arc, decks.Point(122.474e-12, 8.79585e-15, edge)) for edge in ("rise", "fall")]
    parameters, _ = models.write_parameters(kit, tmp_path)
    parameters = parameters.resolve()
    wrappers = models.shifted_wrappers(models.read_fet_models(kit))
    netlist, _ = models.write_text(tmp_path / "inv_1.sp", models.shifted_netlist(info.subckt, INV, wrappers))
    drives = {arc.name: arcs.drive_ohms([1e-11, 1.5e-9], [5e-16, 1.5e-13])}

    # the reference run places the stop times
    common = (info, runs, parameters, netlist.resolve(), corner, thresholds, drives)
    reference = sampling.sample_deck(*common, 0, 0, "reference")
    rows = runner.run_decks([reference], tmp_path / "reference", sampling.parse_sample, workers=1)[reference.name]
    edges = {(row["arc"], row["slew"], row["load"], row["edge"]): (row["delay"], row["transition"]) for row in rows}

    # linear sums and 200 samples
    deck_list = sensitivity.moved_decks({INV: info}, {INV: runs}, parameters, wrappers, corner, thresholds, drives,
                                        edges, tmp_path / "moved")
    linear = sensitivity.linear_sums(sensitivity.run_moved(deck_list, tmp_path / "runs", 4), models.mismatch_constants(kit),
                                     (0.0, 0.0))
    samples = [sampling.sample_deck(*common, 1_000_001 + number, 1, f"sample{number}", edges=edges)
               for number in range(200)]
    results = runner.run_decks(samples, tmp_path / "samples", sampling.parse_sample, workers=4)
    frame = pd.DataFrame([{"sample": number, **row} for number, deck in enumerate(samples)
                          for row in results[deck.name]])
    table = stats.node_statistics(frame).set_index("table")
    for row in linear.itertuples():
        sigma = table.loc[row.table, "sigma"]
        print(f"{row.table}: linear sum {row.linear * 1e12:.4f} ps, Monte Carlo {sigma * 1e12:.4f} ps, "
              f"{(row.linear / sigma - 1) * 100:+.1f} %")
        assert abs(row.linear / sigma - 1) <= 0.20


def test_linear_sum_holds_against_four_times_finer(kit, tmp_path):
    """inv_1 at the fastest slew and lightest load, where a transition's sigma is a few tenths of a
    picosecond, and at the slowest slew and heaviest load: the linear sum at the chosen step against
    a step four times finer, within the Monte Carlo step rule's 0.5 % of sigma."""
    from observedsigma import arcs, cells, decks, runner, sampling
    from observedsigma.kit import Corner, KitLiberty

    corner = Corner.from_lib_name("tt_025C_1v80")
    kit_lib = KitLiberty(kit, "tt_025C_1v80", [INV])
    thresholds = kit_lib.header.thresholds
    info = cells.characterise_logic(kit, [INV], "tt_025C_1v80", tmp_path / "logic", 4, kit_lib)[INV]
    arc = info.arcs[0]
    slews, loads = (sorted(float(value) for value in values) for values in kit_lib.indices(INV, arc.output, arc.input))
    runs = [(arc, decks.Point(slew, load, edge)) for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1]))
            for edge in ("rise", "fall")]
    parameters, _ = models.write_parameters(kit, tmp_path)
    parameters = parameters.resolve()
    wrappers = models.shifted_wrappers(models.read_fet_models(kit))
    netlist, _ = models.write_text(tmp_path / "inv_1.sp", models.shifted_netlist(info.subckt, INV, wrappers))
    drives = {arc.name: arcs.drive_ohms(slews, loads)}
    reference = sampling.sample_deck(info, runs, parameters, netlist.resolve(), corner, thresholds, drives, 0, 0,
                                     "reference", steps=sensitivity.STEPS.finer(4))
    rows = runner.run_decks([reference], tmp_path / "reference", sampling.parse_sample, workers=1)[reference.name]
    edges = {(row["arc"], row["slew"], row["load"], row["edge"]): (row["delay"], row["transition"]) for row in rows}

    sums = {}
    for name, steps in (("chosen", sensitivity.STEPS), ("finer", sensitivity.STEPS.finer(4))):
        deck_list = sensitivity.moved_decks({INV: info}, {INV: runs}, parameters, wrappers, corner, thresholds,
                                            drives, edges, tmp_path / name / "netlists", steps=steps)
        moved = sensitivity.run_moved(deck_list, tmp_path / name / "runs", 4)
        sums[name] = sensitivity.linear_sums(moved, models.mismatch_constants(kit), (0.0, 0.0)).set_index(
            ["table", "slew", "load"])["linear"]
    change = sums["chosen"] / sums["finer"] - 1
    for key, value in change.items():
        print(f"{key[0]} at {key[1] * 1e12:g} ps, {key[2] * 1e15:.3g} fF: {sums['chosen'][key] * 1e12:.4f} ps, "
              f"{value * 100:+.3f} % from four times finer")
    assert change.abs().max() <= 0.005
