# Timed paths: OpenSTA against ngspice
import math
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from observedsigma import paths
from observedsigma.kit import Corner
from observedsigma.paths import Chain, PathError, Stage

INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
BUF = "sky130_fd_sc_hd__buf_1"
THREE_STAGES = [Stage(INV, "A", "Y", {}), Stage(NAND2, "A", "Y", {"B": 1}), Stage(BUF, "A", "X", {})]
SLEW, LOAD = 0.05e-9, 5e-15


def edited_copy(source, target, keep=None, scale=None):
    """A copy of a Liberty file with only some cells, or with its delay tables scaled."""
    library = parse_liberty(Path(source).read_text())
    if keep is not None:
        library.groups = [group for group in library.groups
                          if group.group_name != "cell" or str(group.args[0]).strip('"') in keep]
    if scale is not None:
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    for kind in ("cell_rise", "cell_fall"):
                        table = timing.get_group(kind)
                        table.set_array("values", np.array(table.get_array("values")) * scale)
    Path(target).write_text(str(library) + "\n")
    return Path(target)


def show(rows):
    print(paths.format_rows(rows))


# OpenSTA output

GOOD_OUTPUT = """path rise max 1.500000000e-10
path rise min 1.500000000e-10
path fall max 2.000000000e-10
path fall min 2.000000000e-10
"""


def test_sta_output_reads_both_edges():
    print("reading a well-formed OpenSTA output")
    assert paths.parse_sta_output(GOOD_OUTPUT) == {"rise": 1.5e-10, "fall": 2e-10}


@pytest.mark.parametrize("text, message", [
    (GOOD_OUTPUT + "Warning: something odd\n", "cannot read the OpenSTA line"),
    (GOOD_OUTPUT.replace("path fall min 2.000000000e-10", "path fall min"), "cannot read the OpenSTA line"),
    (GOOD_OUTPUT.replace("2.000000000e-10\n", "2.0.0e-10\n", 1), "is not a number"),
    (GOOD_OUTPUT.replace("path fall min 2.000000000e-10\n", ""), "no input-fall min path"),
    (GOOD_OUTPUT.replace("path rise max 1.500000000e-10\n", ""), "no input-rise max path"),
    (GOOD_OUTPUT + "path rise max 1.500000000e-10\n", "two input-rise max paths"),
    (GOOD_OUTPUT.replace("path rise min 1.500000000e-10", "path rise min 1.400000000e-10"), "more than one arc"),
    (GOOD_OUTPUT.replace("1.500000000e-10", "0.0"), "not positive"),
    (GOOD_OUTPUT.replace("1.500000000e-10", "nan"), "not positive"),
    ("", "no input-rise"),
])
def test_garbled_sta_output_raises(text, message):
    print(f"expecting '{message}'")
    with pytest.raises(PathError, match=message):
        paths.parse_sta_output(text)


# Gate and chain building

@pytest.mark.parametrize("ratio, missed", [(1.099, False), (1.101, True), (0.901, False), (0.899, True)])
def test_gate_just_inside_and_past_ten_percent(ratio, missed):
    spice = 200e-12
    row = {"path": "chain", "slew": SLEW, "edge": "rise", "sta": ratio * spice, "spice": spice,
           "error_pct": paths.error_pct(ratio * spice, spice)}
    print(f"OpenSTA at {ratio:g} of ngspice: {row['error_pct']:+.2f} %")
    assert (paths.misses([row]) == [row]) is missed


def test_gate_keeps_every_miss_in_either_order():
    rows = [{"error_pct": value} for value in (-12.0, 3.0, 11.0, float("nan"))]
    print("misses among", [row["error_pct"] for row in rows])
    assert paths.misses(rows) == [rows[0], rows[2], rows[3]]
    assert paths.misses(rows[::-1]) == [rows[3], rows[2], rows[0]]


def test_error_needs_a_positive_spice_delay():
    with pytest.raises(PathError, match="not positive"):
        paths.error_pct(1e-10, 0.0)


def test_when_reads_products_only():
    assert paths.when_levels('"A1&!B1"', "test") == {"A1": 1, "B1": 0}
    assert paths.when_levels(None, "test") == {}
    for text in ("A1|B1", "A1&&B1", "A1&!A1"):
        print(f"refusing when {text!r}")
        with pytest.raises(PathError):
            paths.when_levels(text, "test")


def test_output_edge_follows_each_inversion():
    assert paths.output_edges(["negative_unate"]) == {"rise": "fall", "fall": "rise"}
    assert paths.output_edges(["negative_unate", "negative_unate", "positive_unate"]) == {"rise": "rise",
                                                                                          "fall": "fall"}


def fake_library(count):
    cells = {}
    for index in range(count):
        name = f"cell{index}"
        arcs = [paths.LibraryArc("A", "Y", {"B": 1}, "negative_unate"),
                paths.LibraryArc("B", "Y", {"A": 1}, "negative_unate")]
        cells[name] = paths.LibraryCell(name, ["A", "B"], ["Y"], arcs)
    return paths.Library(Path("fake.lib"), Corner.from_lib_name("tt_025C_1v80"), cells)


@pytest.mark.parametrize("count, length", [(2, 3), (3, 3), (4, 4), (8, 5)])
def test_default_chains_hold_three_to_five_stages(count, length):
    chains = paths.default_paths(fake_library(count))
    print(f"{count} cells:", [[stage.cell for stage in chain.stages] for chain in chains])
    assert [len(chain.stages) for chain in chains] == [length, length]
    forward, backward = chains
    assert forward.stages[0].cell == "cell0" and forward.stages[0].input == "A"
    assert backward.stages[0].cell == f"cell{count - 1}" and backward.stages[0].input == "B"
    assert {stage.cell for chain in chains for stage in chain.stages} == set(fake_library(count).cells)


def test_one_cell_repeats_and_no_cell_raises():
    chains = paths.default_paths(fake_library(1))
    print("1 cell:", [[stage.text() for stage in chain.stages] for chain in chains])
    assert [[stage.cell for stage in chain.stages] for chain in chains] == [["cell0"] * 3] * 2
    assert chains[0].stages[0].input == "A" and chains[1].stages[0].input == "B"
    with pytest.raises(PathError, match="holds no cell"):
        paths.default_paths(fake_library(0))


# Paths on the small library

def test_three_stage_path_within_limit(small_library, tmp_path):
    print("timing", ", ".join(stage.text() for stage in THREE_STAGES))
    timed = paths.time_path(small_library, THREE_STAGES, SLEW, LOAD, tmp_path)
    assert set(timed) == {"rise", "fall"}
    for edge, (sta, spice) in timed.items():
        error = paths.error_pct(sta, spice)
        print(f"input {edge}: OpenSTA {sta * 1e12:.2f} ps, ngspice {spice * 1e12:.2f} ps, {error:+.2f} %")
        assert abs(error) <= paths.LIMIT_PCT


def test_default_paths_within_limit(small_library, tmp_path):
    rows = paths.check_paths(small_library, tmp_path)
    show(rows)
    assert len(rows) == 2 * len(paths.SLEWS) * 2
    assert {row["path"] for row in rows} == {"forward", "backward"}
    assert all(abs(row["error_pct"]) <= paths.LIMIT_PCT for row in rows)


def test_scaled_delays_fail(small_library, tmp_path):
    scaled = edited_copy(small_library, tmp_path / "scaled.lib", scale=1.25)
    print(f"cell_rise and cell_fall scaled by 1.25 in {scaled}")
    with pytest.raises(PathError) as caught:
        paths.check_paths(scaled, tmp_path / "work", paths=[Chain("three", THREE_STAGES)])
    show(caught.value.rows)
    print(caught.value)
    for slew in paths.SLEWS:
        for edge in ("rise", "fall"):
            assert f"three at {slew * 1e12:g} ps, input {edge}" in str(caught.value)


def test_missing_library_raises(tmp_path):
    missing = tmp_path / "none.lib"
    with pytest.raises(PathError, match="does not exist"):
        paths.time_path(missing, THREE_STAGES, SLEW, LOAD, tmp_path)
    with pytest.raises(PathError, match="does not exist"):
        paths.check_paths(missing, tmp_path)


def test_library_lacking_a_stage_cell_raises(small_library, tmp_path):
    reduced = edited_copy(small_library, tmp_path / "reduced.lib", keep={INV, BUF})
    print(f"{reduced} lacks {NAND2}")
    with pytest.raises(PathError, match=f"has no cell {NAND2}"):
        paths.time_path(reduced, THREE_STAGES, SLEW, LOAD, tmp_path)


def test_one_cell_library_times_a_chain_of_that_cell(small_library, tmp_path):
    single = edited_copy(small_library, tmp_path / "single.lib", keep={INV})
    rows = paths.check_paths(single, tmp_path)
    print(paths.format_rows(rows))
    assert rows and {row["path"] for row in rows} == {"forward", "backward"}


@pytest.mark.parametrize("stage, message", [
    (Stage(NAND2, "A", "Y", {"B": 0}), "0 arcs with when '!B'"),
    (Stage(NAND2, "A", "Y", {}), "not the other inputs"),
    (Stage(NAND2, "A", "Y", {"B": 2}), "not 0 or 1"),
    (Stage(NAND2, "C", "Y", {"B": 1}), "has no input C"),
    (Stage(NAND2, "A", "Z", {"B": 1}), "has no output Z"),
])
def test_stage_off_the_library_raises(small_library, tmp_path, stage, message):
    print(f"refusing {stage.text()}")
    with pytest.raises(PathError, match=message):
        paths.time_path(small_library, [THREE_STAGES[0], stage], SLEW, LOAD, tmp_path)


def test_read_library_leaves_out_default_arcs(small_library):
    from observedsigma import liberty

    written = liberty.read_library(small_library).cells[NAND2].pin("Y").arcs
    print("nand2_1 timing groups:", [(arc.related_pin, arc.when) for arc in written])
    assert sorted((arc.related_pin, arc.when) for arc in written) == [("A", ""), ("A", "B"), ("B", ""), ("B", "A")]
    library = paths.read_library(small_library)
    assert [(arc.input, arc.side) for arc in library.cells[NAND2].arcs] == [("A", {"B": 1}), ("B", {"A": 1})]
    assert [(arc.input, arc.side) for arc in library.cells[INV].arcs] == [("A", {})]


# Paths on shifted netlists

def shifted_copies(folder, dl=0.0, dw=0.0, cells=(INV, NAND2, BUF)):
    from observedsigma import cells as cell_module, models
    from observedsigma.kit import Kit
    kit = Kit.find()
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), dl, dw)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        text = models.shifted_netlist(cell_module.read_subckt(kit, cell), cell, wrappers)
        (folder / f"{cell}.sp").write_text(text)
    return str(folder / "{cell}.sp")


def test_zero_shift_netlists_time_like_the_kit(small_library, tmp_path):
    pattern = shifted_copies(tmp_path / "netlists")
    print(f"timing {', '.join(stage.text() for stage in THREE_STAGES)} on {pattern}")
    rows = paths.check_paths(small_library, tmp_path / "work", paths=[Chain("three", THREE_STAGES)],
                             slews=(SLEW,), netlist=pattern)
    kit_rows = paths.check_paths(small_library, tmp_path / "kit", paths=[Chain("three", THREE_STAGES)],
                                 slews=(SLEW,))
    show(rows)
    for shifted, plain in zip(rows, kit_rows):
        assert shifted["spice"] == pytest.approx(plain["spice"], rel=1e-6)


def test_shifted_netlists_move_the_path(small_library, tmp_path):
    pattern = shifted_copies(tmp_path / "netlists", dl=0.1, dw=0.1)
    rows = paths.check_paths(small_library, tmp_path / "work", paths=[Chain("three", THREE_STAGES)],
                             slews=(SLEW,), netlist=pattern)
    show(rows)
    assert all(row["error_pct"] < -1.0 for row in rows)


def test_shifted_netlists_with_other_wrappers_raise(small_library, tmp_path):
    pattern = shifted_copies(tmp_path / "netlists")
    shifted_copies(tmp_path / "netlists", dl=0.1, cells=(BUF,))
    with pytest.raises(PathError, match="other device wrappers"):
        paths.check_paths(small_library, tmp_path / "work", paths=[Chain("three", THREE_STAGES)],
                          slews=(SLEW,), netlist=pattern)


def test_missing_shifted_netlist_raises(small_library, tmp_path):
    pattern = shifted_copies(tmp_path / "netlists", cells=(INV, NAND2))
    with pytest.raises(PathError, match="does not exist"):
        paths.check_paths(small_library, tmp_path / "work", paths=[Chain("three", THREE_STAGES)],
                          slews=(SLEW,), netlist=pattern)


# Path sigma in OpenSTA's normal POCV mode

def with_sigma(source, target, rise_share=0.08, fall_share=0.05):
    """A copy of a library whose sigma is a share of each table's size, unequal for rise and fall.

    Some inv_1 delays are negative at slow slew and light load, hence the size.
    """
    from observedsigma import liberty
    library = liberty.read_library(source)
    shares = {"cell_rise": rise_share, "cell_fall": fall_share, "rise_transition": 0.03,
              "fall_transition": 0.02}
    for cell in library.cells.values():
        for pin in cell.pins:
            for arc in pin.arcs:
                for name, share in shares.items():
                    arc.tables[f"ocv_sigma_{name}"] = np.abs(arc.tables[name]) * share + 0.1e-12
    return liberty.write_library(target, library.name, library.header, list(library.cells.values()))


@pytest.mark.parametrize("edge, table", [("rise", "cell_fall"), ("fall", "cell_rise")])
def test_one_stage_sigma_is_the_table_entry(small_library, tmp_path, edge, table):
    from observedsigma import liberty
    lib = with_sigma(small_library, tmp_path / "sigma.lib")
    arc = liberty.read_library(lib).cells[INV].pin("Y").arcs[0]
    slew, load = arc.index_1[2], arc.index_2[3]
    chain, found = paths.path_sigma(lib, tmp_path / "work", Chain("one", [Stage(INV, "A", "Y", {})]), slew, load)
    hand = arc.tables[f"ocv_sigma_{table}"][2, 3]
    print(f"input {edge}: OpenSTA sigma {found[edge]['sigma'] * 1e12:.4f} ps, {table} sigma at "
          f"{slew * 1e12:g} ps, {load * 1e15:g} fF {hand * 1e12:.4f} ps")
    assert found[edge]["sigma"] == pytest.approx(hand, abs=1e-15)
    assert found[edge]["delay"] == pytest.approx(arc.tables[table][2, 3], abs=2e-15)
    assert found[edge]["arrival"] == pytest.approx(arc.tables[table][2, 3] + 3 * hand, abs=2e-15)


def test_path_sigma_adds_stage_variances(small_library, tmp_path):
    lib = with_sigma(small_library, tmp_path / "sigma.lib")
    chain, found = paths.path_sigma(lib, tmp_path / "work", Chain("three", THREE_STAGES), SLEW, LOAD)
    for edge, values in found.items():
        print(f"input {edge}: sigma {values['sigma'] * 1e12:.4f} ps from stages "
              f"{[round(sigma * 1e12, 4) for sigma in values['stages']]}")
        assert len(values["stages"]) == 3
        assert values["sigma"] == pytest.approx(np.sqrt(np.sum(np.square(values["stages"]))), rel=1e-6)
        assert values["sigma"] < sum(values["stages"])


def test_path_sigma_without_lvf_raises(small_library, tmp_path):
    with pytest.raises(PathError, match="lacks LVF sigma"):
        paths.path_sigma(small_library, tmp_path / "work", Chain("three", THREE_STAGES), SLEW, LOAD)


@pytest.mark.parametrize("text, message", [
    ("stage rise 1 sigma 2e-12\npath rise arrival 1e-10 sigma 2e-12 quantile 3\n", "no input-fall path"),
    ("stage rise 1 sigma 2e-12\npath rise arrival 1e-10 sigma 2e-12 quantile 3\n"
     "path fall arrival 1e-10 sigma 0 quantile 3\nstage fall 1 sigma 2e-12\n", "not positive"),
    ("stage rise 1 sigma 2e-12\npath rise arrival 1e-10 sigma 2e-12 quantile 3\n"
     "path fall arrival 1e-10 sigma 2e-12 quantile 3\n", "sigma of 0 of 1 stages"),
    ("stage rise 1 sigma x\n", "not a number"),
    ("stage rise one sigma 2e-12\n", "cannot read"),
])
def test_garbled_sigma_output_raises(text, message):
    with pytest.raises(PathError, match=message):
        paths.parse_sigma_output(text, 1)


# Path sigma against a transistor-level Monte Carlo

XNOR3 = "sky130_fd_sc_hd__xnor3_1"
CASES = Path(__file__).parent / "cases" / "paths"
CHECK_CHAIN = Chain("forward", [Stage(XNOR3, "A", "X", {"B": 0, "C": 0}), Stage(INV, "A", "Y", {}),
                                Stage(NAND2, "A", "Y", {"B": 1})])


def delays_with_sigma(sigma, count=200, mean=400e-12, seed=7):
    """Normal delays scaled to a sample sigma of exactly sigma."""
    draws = np.random.default_rng(seed).normal(size=count)
    return list(mean + sigma * (draws - draws.mean()) / draws.std(ddof=1))


def test_sigma_bound_matches_a_hand_calculation():
    samples = [value * 1e-12 for value in (1, 2, 3, 4, 5, 6, 7, 8)]

    # work the bound by hand, in ps: mean 4.5, deviations +-0.5, 1.5, 2.5, 3.5
    m2 = 2 * (0.5 ** 2 + 1.5 ** 2 + 2.5 ** 2 + 3.5 ** 2) / 8
    m4 = 2 * (0.5 ** 4 + 1.5 ** 4 + 2.5 ** 4 + 3.5 ** 4) / 8
    sigma = (m2 * 8 / 7) ** 0.5
    relative = 0.5 * (2 / 7 + (m4 / m2 ** 2 - 3) / 8) ** 0.5
    z = 2.241402727604947
    bound = z * 2 ** 0.5 * relative * sigma
    print(f"by hand: sigma {sigma:.6f} ps, s {relative:.6f}, z {z:.6f}, bound {bound:.6f} ps")
    assert (m2, m4, sigma) == pytest.approx((5.25, 48.5625, 6 ** 0.5))

    rows = paths.sigma_comparison({"rise": 2.5e-12, "fall": 2.5e-12}, {"rise": samples, "fall": samples})
    print(paths.format_sigma_rows(rows))
    for row in rows:
        assert row["mc_sigma"] == pytest.approx(sigma * 1e-12, rel=1e-12)
        assert row["relative_error"] == pytest.approx(relative, rel=1e-12)
        assert row["z"] == pytest.approx(z, rel=1e-12)
        assert row["bound"] == pytest.approx(bound * 1e-12, rel=1e-12)
        assert row["bound"] == pytest.approx(1.404877e-12, rel=1e-6)


@pytest.mark.parametrize("side, share, passes", [(+1, 0.999, True), (+1, 1.001, False), (-1, 0.999, True),
                                                 (-1, 1.001, False)])
def test_sigma_just_inside_and_past_the_bound(side, share, passes):
    samples = {"rise": delays_with_sigma(18e-12), "fall": delays_with_sigma(9e-12, seed=8)}
    bounds = {row["edge"]: row["bound"] for row in paths.sigma_comparison({"rise": 18e-12, "fall": 9e-12}, samples)}
    sta = {edge: np.std(samples[edge], ddof=1) + side * share * bounds[edge] for edge in samples}
    rows = paths.sigma_comparison(sta, samples)
    print(f"OpenSTA at {side * share:+g} of the bound from the Monte Carlo sigma")
    print(paths.format_sigma_rows(rows))
    assert [row["passes"] for row in rows] == [passes, passes]
    assert paths.sigma_verdict(rows, {})[0] == (0 if passes else 1)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_sigma_off_by_a_factor_of_two_misses(factor):
    samples = {"rise": delays_with_sigma(18e-12), "fall": delays_with_sigma(9e-12, seed=8)}
    rows = paths.sigma_comparison({"rise": 18e-12 * factor, "fall": 9e-12 * factor}, samples)
    print(f"OpenSTA sigma {factor:g} times the Monte Carlo's")
    print(paths.format_sigma_rows(rows))
    assert not any(row["passes"] for row in rows)
    status, verdict = paths.sigma_verdict(rows, {})
    print(verdict)
    assert status == 1 and "rise and fall miss" in verdict


@pytest.mark.parametrize("rise, fall", [(18e-12, 9e-12), (9e-12, 18e-12)])
def test_swapped_input_edges_are_caught(rise, fall):
    sta = {"rise": rise, "fall": fall}
    samples = {"rise": delays_with_sigma(rise), "fall": delays_with_sigma(fall, seed=8)}
    matched = paths.sigma_comparison(sta, samples)
    print(paths.format_sigma_rows(matched))
    assert all(row["passes"] for row in matched)

    # the same figures in the other key order still meet by name
    reordered = paths.sigma_comparison(dict(reversed(sta.items())), dict(reversed(samples.items())))
    assert [row["difference"] for row in reordered] == [row["difference"] for row in matched]

    # the Monte Carlo's fall compared with OpenSTA's rise
    swapped = paths.sigma_comparison(sta, {"rise": samples["fall"], "fall": samples["rise"]})
    print("swapped:")
    print(paths.format_sigma_rows(swapped))
    assert not any(row["passes"] for row in swapped)
    assert paths.sigma_verdict(swapped, {})[0] == 1


@pytest.mark.parametrize("sta, samples, message", [
    ({"rise": 9e-12}, None, "OpenSTA figures have no input-fall edge"),
    (None, {"fall": [1e-10] * 8}, "Monte Carlo figures have no input-rise edge"),
    ({"rise": 9e-12, "fall": 9e-12, "rising": 9e-12}, None, "'rising', not rise or fall"),
    ({"rise": float("nan"), "fall": 9e-12}, None, "OpenSTA sigma nan is not positive"),
    ({"rise": "9e-12", "fall": 9e-12}, None, "OpenSTA sigma '9e-12' is not positive"),
    ({"rise": 0.0, "fall": 9e-12}, None, "not positive"),
    ({"rise": -9e-12, "fall": 9e-12}, None, "not positive"),
    ({"rise": None, "fall": 9e-12}, None, "not positive"),
    (None, {"rise": [1e-10, float("nan"), 2e-10, 3e-10, 4e-10], "fall": [1e-10, 2e-10, 3e-10, 4e-10]},
     "not finite"),
    (None, {"rise": [1e-10, "garbled", 2e-10, 3e-10], "fall": [1e-10, 2e-10, 3e-10, 4e-10]}, "not a number"),
    (None, {"rise": [1e-10, 2e-10, 3e-10], "fall": [1e-10, 2e-10, 3e-10, 4e-10]}, "at least 4"),
    (None, {"rise": [1e-10] * 8, "fall": [1e-10, 2e-10, 3e-10, 4e-10]}, "no spread"),
    (None, {"rise": 1e-10, "fall": [1e-10, 2e-10, 3e-10, 4e-10]}, "not one list"),
    (None, [[1e-10, 2e-10, 3e-10, 4e-10], [1e-10, 2e-10, 3e-10, 4e-10]], "not keyed by input edge"),
])
def test_missing_or_garbled_sigma_input_fails(sta, samples, message):
    sta = {"rise": 9e-12, "fall": 9e-12} if sta is None else sta
    samples = {"rise": [1e-10, 2e-10, 3e-10, 4e-10], "fall": [1e-10, 2e-10, 3e-10, 4e-10]} if samples is None \
        else samples
    print(f"expecting '{message}'")
    with pytest.raises(PathError, match=message):
        paths.sigma_comparison(sta, samples)


def test_verdict_needs_both_edges():
    rows = paths.sigma_comparison({"rise": 9e-12, "fall": 9e-12},
                                  {"rise": delays_with_sigma(9e-12), "fall": delays_with_sigma(9e-12, seed=8)})
    for kept in ([rows[0]], [rows[1]], [], [rows[0], rows[0]]):
        status, verdict = paths.sigma_verdict(kept, {})
        print(verdict)
        assert status == 1


@pytest.mark.parametrize("shift, refused", [(0.0, [0]), (0.9e-6, [0]), (1.1e-6, []), (-1.1e-6, [])])
def test_sample_equal_to_the_reference_is_refused(shift, refused):
    reference = {"rise": 400e-12, "fall": 500e-12}
    samples = {0: {"rise": 400e-12 * (1 + shift), "fall": 500e-12 * (1 + shift)},
               1: {"rise": 400e-12, "fall": 510e-12}}
    print(f"sample 0 at {shift:+g} of the reference")
    assert paths.refused_path_samples(samples, reference) == refused


def test_sample_deck_carries_mismatch_seed_and_tolerances(kit):
    from observedsigma import cells as cell_module, measure
    chain = Chain("one", [Stage(INV, "A", "Y", {})])
    infos = {INV: cell_module.parse_cell(cell_module.read_subckt(kit, INV), INV)}
    thresholds = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    deck_list = paths.mismatch_decks(paths.PathRun("one", chain, 0.5e-9, 5e-15), infos, ["negative_unate"],
                                     Corner.from_lib_name("tt_025C_1v80"), "models.spice", "cells.sp",
                                     {"rise": 1e-10, "fall": 1e-10}, thresholds, 3, paths.MC_SEED)
    print("decks:", [deck.name for deck in deck_list])
    assert [deck.meta["sample"] for deck in deck_list] == [None, 0, 1, 2]
    for deck in deck_list:
        lines = deck.text.splitlines()
        mismatch = 0 if deck.meta["sample"] is None else 1
        assert f".param MC_MM_SWITCH={mismatch}" in lines
        assert f".option seed={paths.MC_SEED + (deck.meta['sample'] or 0)}" in lines
        assert ".option reltol=0.001 chgtol=1e-16 trtol=0.05" in lines
        assert sum(line.startswith("tran 1e-12 ") and line.endswith(" 0 1e-12") for line in lines) == 2
        assert "set num_threads=1" in lines


# Left-out arcs of the chain

def test_arc_names_follow_the_cell_input_order():
    stage = Stage(XNOR3, "A", "X", {"C": 1, "B": 0})
    assert paths.stage_arc_name(stage, ["A", "B", "C"]) == "xnor3_1__A__X__B_0_C_1"
    assert paths.stage_arc_name(Stage(INV, "A", "Y", {})) == "inv_1__A__Y"
    assert [paths.stage_arc_name(stage) for stage in CHECK_CHAIN.stages] == [
        "xnor3_1__A__X__B_0_C_0", "inv_1__A__Y", "nand2_1__A__Y__B_1"]


def test_left_out_chain_arc_reports_without_gating():
    left_out = paths.read_pending(CASES / "pending")
    chain = Chain("other", [Stage(XNOR3, "A", "X", {"B": 0, "C": 1}), *CHECK_CHAIN.stages[1:]])
    found = paths.chain_left_out(chain, left_out)
    print("left out of the chain:", found)
    assert found == {"xnor3_1__A__X__B_0_C_1": left_out["xnor3_1__A__X__B_0_C_1"]}

    rows = paths.sigma_comparison({"rise": 36e-12, "fall": 9e-12},
                                  {"rise": delays_with_sigma(18e-12), "fall": delays_with_sigma(9e-12, seed=8)})
    status, verdict = paths.sigma_verdict(rows, found)
    print(verdict)
    assert status == 0
    assert "input rise misses" in verdict and "did not gate" in verdict
    assert "xnor3_1__A__X__B_0_C_1 (change, sigma)" in verdict


def test_no_left_out_chain_arc_gates():
    left_out = paths.read_pending(CASES / "pending")
    found = paths.chain_left_out(CHECK_CHAIN, left_out)
    print("left out of the chain:", found)
    assert found == {}
    rows = paths.sigma_comparison({"rise": 36e-12, "fall": 9e-12},
                                  {"rise": delays_with_sigma(18e-12), "fall": delays_with_sigma(9e-12, seed=8)})
    status, verdict = paths.sigma_verdict(rows, found)
    print(verdict)
    assert status == 1 and "did not gate" not in verdict


@pytest.mark.parametrize("name, message", [("pending_garbled", "left-out:<arc>:<gate>"), ("none", "is missing")])
def test_garbled_or_missing_pending_list_fails(name, message):
    with pytest.raises(PathError, match=message):
        paths.read_pending(CASES / name)


# Command line of the comparison

def synthetic_check(rise_sigma, left_out):
    samples = {"rise": delays_with_sigma(18e-12), "fall": delays_with_sigma(9e-12, seed=8)}
    rows = paths.sigma_comparison({"rise": rise_sigma, "fall": 9e-12}, samples)
    found = {edge: {"delay": 400e-12} for edge in paths.EDGES}
    monte_carlo = paths.MonteCarlo(samples, {"rise": 399e-12, "fall": 401e-12}, paths.MC_SEED, 402, 100.0, 190.0)
    return paths.SigmaCheck(Path("point.lib"), CHECK_CHAIN, 0.5e-9, 5e-15, "netlists/{cell}.sp", found,
                            monte_carlo, rows, left_out)


@pytest.mark.parametrize("rise_sigma, left_out, status, phrase", [
    (18e-12, {}, 0, "It gated"),
    (36e-12, {}, 1, "It gated"),
    (36e-12, {"xnor3_1__A__X__B_0_C_0": {"sigma": "misses"}}, 0, "did not gate"),
])
def test_command_line_exit_and_report(monkeypatch, tmp_path, capsys, rise_sigma, left_out, status, phrase):
    monkeypatch.setattr(paths, "compare_path_sigma", lambda *args, **kwargs: synthetic_check(rise_sigma, left_out))
    report = tmp_path / "path_sigma.md"
    argv = ["point.lib", "--sigma", "--monte-carlo", "--netlist", "netlists/{cell}.sp", "--report", str(report)]
    assert paths.main(argv) == status
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert "xnor3_1 A->X (B=0, C=0)" in printed.out and "sta sigma ps" in printed.out
    text = report.read_text()
    assert phrase in text and "--monte-carlo" in text and "seeds 2000001 to 2000200" in text
    assert "| rise |" in text and "| fall |" in text


def test_report_gives_the_slew_in_picoseconds_and_the_load_in_femtofarads():
    check = synthetic_check(18e-12, {})
    text = paths.sigma_report(check, "python -m observedsigma.paths point.lib", "every edge lies within its bound")
    print(text.splitlines()[4])
    assert "at 500 ps input slew and 5 fF load" in text


@pytest.mark.parametrize("argv", [["point.lib", "--monte-carlo"], ["point.lib", "--sigma", "--samples", "12"],
                                  ["point.lib", "--leave-out", "signoff/pending"]])
def test_monte_carlo_options_alone_are_refused(argv):
    with pytest.raises(SystemExit) as caught:
        paths.main(argv)
    assert caught.value.code == 2


def test_command_line_fails_on_a_missing_library(tmp_path, capsys):
    status = paths.main([str(tmp_path / "none.lib"), "--sigma", "--monte-carlo", "--work", str(tmp_path)])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


# Monte Carlo of a chain in ngspice

@pytest.mark.parametrize("slew, load", [(0.0, LOAD), (SLEW, 0.0), (-SLEW, LOAD), (SLEW, -LOAD),
                                        (float("nan"), LOAD), (SLEW, float("nan"))])
def test_monte_carlo_refuses_a_bad_slew_or_load_before_any_run(monkeypatch, tmp_path, slew, load):
    def no_run(*args, **kwargs):
        pytest.fail("the chain went on to its netlists and ngspice")

    monkeypatch.setattr(paths, "path_cells", no_run)
    monkeypatch.setattr(paths.runner, "run_decks", no_run)
    chain = Chain("one", [Stage("cell0", "A", "Y", {"B": 1})])
    print(f"slew {slew:g} s, load {load:g} F")
    with pytest.raises(PathError, match="must be positive"):
        paths.path_monte_carlo(fake_library(1), chain, slew, load, tmp_path, {"rise": 1e-10, "fall": 1e-10})


def test_twelve_sample_monte_carlo_of_a_chain(small_library, tmp_path):
    lib = with_sigma(small_library, tmp_path / "sigma.lib")
    pattern = shifted_copies(tmp_path / "netlists", dl=0.04, dw=-0.07)
    print(f"12 samples of {', '.join(stage.text() for stage in THREE_STAGES)} on {pattern}")
    check = paths.compare_path_sigma(lib, tmp_path / "work", netlist=pattern, samples=12,
                                     chain=Chain("three", THREE_STAGES), workers=2)
    print(paths.format_sigma_rows(check.rows))
    reference = check.monte_carlo.reference
    for edge in paths.EDGES:
        delays = check.monte_carlo.samples[edge]
        print(f"input {edge}: reference {reference[edge] * 1e12:.3f} ps, samples "
              f"{min(delays) * 1e12:.3f} to {max(delays) * 1e12:.3f} ps")
        assert len(delays) == 12
        assert all(abs(delay - reference[edge]) > 1e-6 * reference[edge] for delay in delays)
    assert [row["edge"] for row in check.rows] == ["rise", "fall"]
    for row in check.rows:
        assert math.isfinite(row["mc_sigma"]) and row["mc_sigma"] > 0
        assert math.isfinite(row["bound"]) and row["bound"] > 0
    assert check.left_out == {}
