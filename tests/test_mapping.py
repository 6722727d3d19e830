# Yosys mapping onto a written library
import copy
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from observedsigma import mapping
from observedsigma.mapping import MappingError

INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
BUF = "sky130_fd_sc_hd__buf_1"
DESIGN = Path(__file__).parent / "cases" / "mapping" / "adder4.v"


def cell_name(group):
    return str(group.args[0]).strip('"')


def and_cell(library):
    """An AND cell made from nand2_1's pins and tables."""
    nand2 = next(group for group in library.get_groups("cell") if cell_name(group) == NAND2)
    and2 = copy.deepcopy(nand2)
    and2.args = [EscapedString("test_and2")]
    for pin in and2.get_groups("pin"):
        if pin["direction"] == "output":
            pin["function"] = EscapedString("(A&B)")
            for timing in pin.get_groups("timing"):
                timing["timing_sense"] = "positive_unate"
    return and2


def without_inverter(source, target):
    """A copy with inv_1 replaced by an AND cell made from nand2_1's pins.

    The AND keeps three cell functions in the library, so abc reaches the point where
    it needs an inverter. Its tables are nand2_1's, which is fine for a test that must
    fail before any timing.
    """
    library = parse_liberty(Path(source).read_text())
    library.groups = [group for group in library.groups if group.group_name != "cell" or cell_name(group) != INV]
    library.groups.append(and_cell(library))
    Path(target).write_text(str(library) + "\n")
    return Path(target)


def test_design_maps_onto_inv_and_nand2(small_library, tmp_path):
    counts = mapping.map_design(small_library, DESIGN, "adder4", tmp_path)
    print("mapped cells:", counts)
    assert set(counts) == {INV, NAND2}
    assert all(count > 0 for count in counts.values())


def test_main_maps_the_committed_design(small_library, capsys):
    assert mapping.main([str(small_library)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert INV in printed and NAND2 in printed


def test_library_without_inverter_fails(small_library, tmp_path):
    library = without_inverter(small_library, tmp_path / "no_inverter.lib")
    print(f"{library} holds", sorted(mapping.library_cells(library)))
    assert mapping.inverters(mapping.library_cells(library)) == []
    with pytest.raises(MappingError, match="has no inverter") as caught:
        mapping.map_design(library, DESIGN, "adder4", tmp_path / "work")
    print(caught.value)


def test_main_fails_without_inverter(small_library, tmp_path):
    library = without_inverter(small_library, tmp_path / "no_inverter.lib")
    assert mapping.main([str(library), "--work", str(tmp_path / "work")]) == 1


def test_missing_files_fail(small_library, tmp_path):
    with pytest.raises(MappingError, match="does not exist"):
        mapping.map_design(tmp_path / "none.lib", DESIGN, "adder4", tmp_path)
    with pytest.raises(MappingError, match="does not exist"):
        mapping.map_design(small_library, tmp_path / "none.v", "adder4", tmp_path)
    assert mapping.main([str(tmp_path / "none.lib")]) == 1


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("half") {\n  cell ("x") {\n')
    with pytest.raises(MappingError, match="cannot read"):
        mapping.map_design(garbled, DESIGN, "adder4", tmp_path)


def test_wrong_top_fails(small_library, tmp_path):
    with pytest.raises(MappingError, match="ERROR"):
        mapping.map_design(small_library, DESIGN, "no_such_top", tmp_path)


def test_inverters_are_found_by_function():
    cells = {"inv": (["A"], {"Y": "!A"}), "inv_prime": (["A"], {"Y": "A'"}), "buf": (["A"], {"X": "A"}),
             "nand": (["A", "B"], {"Y": "!(A&B)"})}
    assert mapping.inverters(cells) == ["inv", "inv_prime"]


@pytest.mark.parametrize("counts, message", [
    ({}, "no cells"),
    ({INV: 3, "$_XOR_": 2}, r"internal cells \$_XOR_ x2"),
    ({"$_NOT_": 1, INV: 3}, r"internal cells \$_NOT_ x1"),
    ({INV: 3, "sky130_fd_sc_hd__xor2_1": 1}, "cells of no library given sky130_fd_sc_hd__xor2_1 x1"),
])
def test_leftover_cells_fail(counts, message):
    print("refusing", counts)
    with pytest.raises(MappingError, match=message):
        mapping.check_cells(counts, {INV, NAND2})


def test_library_cells_pass():
    mapping.check_cells({INV: 3, NAND2: 4}, {INV, NAND2, BUF})


@pytest.mark.parametrize("log", ["ERROR: Module `\\top' not found!\n", "ABC: Error: Current library is not available.\n"])
def test_failure_lines_fail(log):
    with pytest.raises(MappingError, match="Yosys"):
        mapping.check_log("3.1. Executing ABC pass\n" + log + "End of script.\n")


def test_clean_log_passes():
    mapping.check_log("3.1. Executing ABC pass\nWarning: something harmless\nEnd of script.\n")


def test_library_without_a_buffer_maps(small_library, tmp_path):
    # three cell functions and no buffer, as in CI's predicted libraries
    source = parse_liberty(Path(small_library).read_text())
    source.groups = [group for group in source.groups if group.group_name != "cell" or cell_name(group) != BUF]
    source.groups.append(and_cell(source))
    library = tmp_path / "no_buffer.lib"
    library.write_text(str(source) + "\n")
    counts = mapping.map_design(library, DESIGN, "adder4", tmp_path / "work")
    print("mapped cells:", counts)
    assert BUF not in counts and INV in counts and NAND2 in counts
    assert "SAT proof finished - no model found: SUCCESS!" in (tmp_path / "work" / "yosys.log").read_text()


def test_unproved_mapping_fails(small_library, tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "PROOF_LINE", "a proof line that Yosys never prints")
    with pytest.raises(MappingError, match="did not prove the mapped netlist equal"):
        mapping.map_design(small_library, DESIGN, "adder4", tmp_path / "work")
