# Timed paths: OpenSTA against ngspice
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


def test_fewer_than_two_cells_raise():
    with pytest.raises(PathError, match="at least two"):
        paths.default_paths(fake_library(1))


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


def test_one_cell_library_raises(small_library, tmp_path):
    single = edited_copy(small_library, tmp_path / "single.lib", keep={INV})
    with pytest.raises(PathError, match="at least two"):
        paths.check_paths(single, tmp_path)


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
