# Cell logic and arc tests
import itertools
import math
from pathlib import Path

import pytest

from observedsigma import cells
from observedsigma.cells import CellArc, CellError
from observedsigma.kit import KitLiberty

CASES = Path(__file__).parent / "cases" / "cells"
LIB_NAME = "tt_025C_1v80"
ARC_COUNTS = {
    "sky130_fd_sc_hd__a2111oi_1": 11,
    "sky130_fd_sc_hd__o22ai_4": 12,
    "sky130_fd_sc_hd__clkbuf_8": 1,
    "sky130_fd_sc_hd__inv_1": 1,
    "sky130_fd_sc_hd__nand2_1": 2,
}
FUNCTIONS = {
    "sky130_fd_sc_hd__a2111oi_1": {"Y": "!A1&!B1&!C1&!D1 | !A2&!B1&!C1&!D1"},
    "sky130_fd_sc_hd__o22ai_4": {"Y": "!A1&!A2 | !B1&!B2"},
    "sky130_fd_sc_hd__clkbuf_8": {"X": "A"},
    "sky130_fd_sc_hd__inv_1": {"Y": "!A"},
    "sky130_fd_sc_hd__nand2_1": {"Y": "!A | !B"},
}
INV = "sky130_fd_sc_hd__inv_1"


def table_of(inputs, rule):
    return {vector: int(rule(*vector)) for vector in itertools.product((0, 1), repeat=len(inputs))}


def evaluate(function, inputs, vector):
    """Evaluate a Liberty function of !, &, | and parentheses with Python's own operators."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(zip(inputs, map(bool, vector))))))


@pytest.fixture(scope="module")
def logic(kit, tmp_path_factory):
    build_dir = tmp_path_factory.mktemp("build")
    print(f"simulating the truth tables of {len(ARC_COUNTS)} cells in {build_dir}")
    return cells.characterise_logic(kit, list(ARC_COUNTS), LIB_NAME, build_dir, workers=4)


# Kit cells

def test_arc_counts(logic):
    for cell, count in ARC_COUNTS.items():
        print(f"{cell}: {len(logic[cell].arcs)} arcs, {count} expected")
        assert len(logic[cell].arcs) == count


def test_functions_agree_with_kit(kit, logic):
    kit_lib = KitLiberty(kit, LIB_NAME, list(ARC_COUNTS))
    for cell, functions in FUNCTIONS.items():
        info = logic[cell]
        assert info.functions == functions
        for output, function in functions.items():
            expected = kit_lib.function(cell, output)
            print(f"{cell} {output}: {function} against the kit's {expected}")
            for vector, level in info.truth[output].items():
                assert evaluate(function, info.inputs, vector) == level
                assert evaluate(expected, info.inputs, vector) == level


def test_pins_and_devices(logic):
    info = logic["sky130_fd_sc_hd__a2111oi_1"]
    print(f"a2111oi_1 ports {info.ports}")
    assert info.ports == ["A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert info.inputs == ["A1", "A2", "B1", "C1", "D1"]
    assert info.outputs == ["Y"]
    assert info.supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert len(info.truth["Y"]) == 32

    inverter = logic[INV]
    print(f"inv_1 devices {inverter.devices}")
    nfet, pfet = inverter.devices
    assert (nfet.drain, nfet.gate, nfet.source, nfet.body) == ("VGND", "A", "Y", "VNB")
    assert nfet.model == "sky130_fd_pr__nfet_01v8" and pfet.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert math.isclose(nfet.width_um, 0.65) and math.isclose(pfet.width_um, 1.0)
    assert math.isclose(nfet.length_um, 0.15) and math.isclose(pfet.length_um, 0.15)
    assert inverter.subckt.splitlines()[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert inverter.subckt.splitlines()[-1] == ".ends"


def test_senses(logic):
    for cell in ("sky130_fd_sc_hd__a2111oi_1", INV, "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__o22ai_4"):
        print(f"{cell}: {sorted({arc.sense for arc in logic[cell].arcs})}")
        assert {arc.sense for arc in logic[cell].arcs} == {"negative_unate"}
    buffer_arc, = logic["sky130_fd_sc_hd__clkbuf_8"].arcs
    print(f"clkbuf_8: {buffer_arc.sense}")
    assert buffer_arc.sense == "positive_unate"
    assert buffer_arc.when == "" and buffer_arc.sdf_cond == ""
    assert buffer_arc.name == "clkbuf_8__A__X"


def test_o22ai_conditions(logic):
    arcs = [arc for arc in logic["sky130_fd_sc_hd__o22ai_4"].arcs if arc.input == "A1"]
    for arc in arcs:
        print(f"o22ai_4 A1: when {arc.when}, sdf_cond {arc.sdf_cond}")
    assert [arc.when for arc in arcs] == ["!A2&!B1&B2", "!A2&B1&!B2", "!A2&B1&B2"]
    assert arcs[0].sdf_cond == "A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b1"
    assert arcs[1].name == "o22ai_4__A1__Y__A2_0_B1_1_B2_0"
    assert arcs[1].side == (("A2", 0), ("B1", 1), ("B2", 0))
    order = [arc.input for arc in logic["sky130_fd_sc_hd__o22ai_4"].arcs]
    assert order == ["A1"] * 3 + ["A2"] * 3 + ["B1"] * 3 + ["B2"] * 3


def test_function_disagreement(logic):
    table = logic[INV].truth["Y"]
    print(f"inv_1 truth {table} against A")
    cells.check_function(INV, ["A"], "Y", table, "!A")
    with pytest.raises(CellError, match=r"A=0"):
        cells.check_function(INV, ["A"], "Y", table, "A")
    with pytest.raises(CellError, match="not an input"):
        cells.check_function(INV, ["A"], "Y", table, "!B")
    with pytest.raises(CellError, match="no function"):
        cells.check_function(INV, ["A"], "Y", table, None)


# Logic levels

def test_logic_levels():
    for volts, level in ((1.621, 1), (1.8, 1), (0.179, 0), (0.0, 0)):
        print(f"{volts} V at 1.8 V reads {level}")
        assert cells.logic_level(volts, 1.8) == level
    for volts in (0.9, 1.619, 0.181, float("nan")):
        print(f"{volts} V at 1.8 V is refused")
        with pytest.raises(CellError, match="not a logic level"):
            cells.logic_level(volts, 1.8)


# Arcs and functions from hand-made tables

def test_xor_arcs():
    truth = table_of(["A", "B"], lambda a, b: a ^ b)
    arcs = cells.arcs_from_truth("xor2", ["A", "B"], "X", truth)
    for arc in arcs:
        print(f"xor2 {arc.input} when {arc.when!r}: {arc.sense}")
    assert [(arc.input, arc.side, arc.sense) for arc in arcs] == [
        ("A", (("B", 0),), "positive_unate"),
        ("A", (("B", 1),), "negative_unate"),
        ("B", (("A", 0),), "positive_unate"),
        ("B", (("A", 1),), "negative_unate"),
    ]
    assert arcs[1].when == "B" and arcs[0].when == "!B"
    assert cells.sop_function(["A", "B"], truth) == "!A&B | A&!B"


def test_buffer_arcs():
    truth = table_of(["A"], lambda a: a)
    arc, = cells.arcs_from_truth("buf", ["A"], "X", truth)
    print(f"buffer: {arc}")
    assert arc == CellArc("buf", "A", "X", (), "positive_unate")
    assert (arc.when, arc.sdf_cond, arc.name) == ("", "", "buf__A__X")
    assert cells.sop_function(["A"], truth) == "A"


def test_and3_arcs():
    truth = table_of(["A", "B", "C"], lambda a, b, c: a & b & c)
    arcs = cells.arcs_from_truth("and3", ["A", "B", "C"], "X", truth)
    print(f"and3: {[arc.name for arc in arcs]}")
    assert [arc.name for arc in arcs] == ["and3__A__X__B_1_C_1", "and3__B__X__A_1_C_1", "and3__C__X__A_1_B_1"]
    assert {arc.sense for arc in arcs} == {"positive_unate"}
    assert arcs[2].sdf_cond == "A == 1'b1 && B == 1'b1"
    assert cells.sop_function(["A", "B", "C"], truth) == "A&B&C"

    # unequal numbers of side states, with the inputs given in both orders
    for inputs in (["A", "B", "C"], ["C", "B", "A"]):
        ordered = {}
        for vector in itertools.product((0, 1), repeat=3):
            levels = dict(zip(inputs, vector))
            ordered[vector] = (levels["A"] & levels["B"]) | levels["C"]
        arcs = cells.arcs_from_truth("a21o", inputs, "X", ordered)
        print(f"a21o with inputs {inputs}: {[arc.when for arc in arcs]}")
        assert [arc.input for arc in arcs] == [pin for pin in inputs for _ in range(3 if pin == "C" else 1)]
        c_arcs = [arc.when for arc in arcs if arc.input == "C"]
        assert c_arcs == (["!A&!B", "!A&B", "A&!B"] if inputs[0] == "A" else ["!B&!A", "!B&A", "B&!A"])


def test_constant_functions():
    print("constant tables")
    assert cells.sop_function(["A", "B"], table_of(["A", "B"], lambda a, b: 0)) == "0"
    assert cells.sop_function(["A", "B"], table_of(["A", "B"], lambda a, b: 1)) == "1"
    assert cells.arcs_from_truth("tie", ["A", "B"], "X", table_of(["A", "B"], lambda a, b: 1)) == []


def test_garbled_truth():
    truth = table_of(["A", "B"], lambda a, b: a & b)
    short = dict(truth)
    del short[(1, 1)]
    print("truth tables with a missing vector, a level of 2 and a vector too long")
    with pytest.raises(CellError, match="vectors"):
        cells.arcs_from_truth("and2", ["A", "B"], "X", short)
    with pytest.raises(CellError, match="not 0 or 1"):
        cells.arcs_from_truth("and2", ["A", "B"], "X", truth | {(1, 1): 2})
    with pytest.raises(CellError, match="vectors"):
        cells.arcs_from_truth("and2", ["A", "B"], "X", truth | {(1, 1, 0): 1})
    with pytest.raises(CellError, match="twice"):
        cells.arcs_from_truth("and2", ["A", "A"], "X", truth)


# Netlist reading

def test_read_subckt(kit):
    text = cells.read_subckt(kit, INV)
    print(text)
    assert text == "\n".join([
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".ends",
    ])
    info = cells.parse_cell(cells.read_subckt(kit, "sky130_fd_sc_hd__o22ai_4"), "sky130_fd_sc_hd__o22ai_4")
    assert info.inputs == ["A1", "A2", "B1", "B2"] and info.outputs == ["Y"] and len(info.devices) == 32
    assert info.truth == {} and info.functions == {} and info.arcs == []


def test_missing_cell_and_file(kit):
    print("a cell the kit lacks, and a netlist that does not exist")
    with pytest.raises(CellError, match=r"sky130_fd_sc_hd__inv_7: no such subcircuit in .*sky130_fd_sc_hd\.spice"):
        cells.read_subckt(kit, "sky130_fd_sc_hd__inv_7")
    with pytest.raises(CellError, match=r"absent\.spice does not exist"):
        cells.read_subckt(CASES / "absent.spice", INV)


@pytest.mark.parametrize("case, message", [
    ("no_ends.spice", "no .ends"),
    ("missing_gate.spice", "does not read as"),
    ("unknown_model.spice", "sky130_fd_pr__special_nfet_01v8, not one of"),
    ("untouched_port.spice", "no device touches port B"),
])
def test_garbled_subckt(case, message):
    print(f"{case}: expecting '{message}'")
    with pytest.raises(CellError) as error:
        cells.read_subckt(CASES / case, INV)
    assert message in str(error.value)
    assert INV in str(error.value) and case in str(error.value)


def test_subckt_after_garbled_one():
    print("nand2_1 after an inv_1 without .ends")
    text = cells.read_subckt(CASES / "no_ends.spice", "sky130_fd_sc_hd__nand2_1")
    assert len(text.splitlines()) == 6


def test_spice_numbers():
    for text, value in (("1e+06u", 1.0), ("420000u", 0.42), ("150000u", 0.15), ("2meg", 2e6), ("0.5", 0.5)):
        print(f"{text} reads {value}")
        assert math.isclose(cells.spice_number(text), value)
    for text in ("w", "1e6um", ""):
        with pytest.raises(ValueError):
            cells.spice_number(text)


# Cell lists

def test_cell_list(kit):
    names = cells.read_cell_list(CASES / "cell_list.txt", kit)
    print(f"cell list: {names}")
    assert names == [INV, "sky130_fd_sc_hd__nand2_1"]


@pytest.mark.parametrize("case, message", [
    ("unknown_cell.txt", r"unknown_cell\.txt:3: 'sky130_fd_sc_hd__inv_7' is not a cell"),
    ("duplicate_cell.txt", r"duplicate_cell\.txt:4: 'sky130_fd_sc_hd__inv_1' is listed again \(first on line 2\)"),
    ("empty_list.txt", "names no cell"),
    ("absent.txt", "does not exist"),
])
def test_bad_cell_list(kit, case, message):
    print(f"{case}: expecting '{message}'")
    with pytest.raises(CellError, match=message):
        cells.read_cell_list(CASES / case, kit)


def test_duplicate_cells_refused(kit, tmp_path):
    print("characterise_logic with inv_1 twice")
    with pytest.raises(CellError, match="twice"):
        cells.characterise_logic(kit, [INV, INV], LIB_NAME, tmp_path, workers=1)
    with pytest.raises(CellError, match="no such subcircuit"):
        cells.characterise_logic(kit, ["sky130_fd_sc_hd__inv_7"], LIB_NAME, tmp_path, workers=1)
    assert not (tmp_path / "logic").exists()


def test_output_edge_follows_sense():
    print("positive arcs keep the edge, negative arcs turn it over")
    assert cells.output_edge("positive_unate", "rise") == "rise"
    assert cells.output_edge("positive_unate", "fall") == "fall"
    assert cells.output_edge("negative_unate", "rise") == "fall"
    assert cells.output_edge("negative_unate", "fall") == "rise"
    arc = CellArc("made_up", "A", "Y", (("B", 1),), "negative_unate")
    assert arc.output_edge("rise") == "fall"
    with pytest.raises(CellError, match="non_unate"):
        cells.output_edge("non_unate", "rise")
