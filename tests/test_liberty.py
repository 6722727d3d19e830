# Liberty writer tests
import dataclasses
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from observedsigma.kit import Kit, KitLiberty
from observedsigma.liberty import (
    Arc, Cell, LibertyError, Pin, build_library, read_back, read_library, write_library,
)
from observedsigma.tables import with_default_arcs

NS = 1e-9
PF = 1e-12
NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUPPLIES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@pytest.fixture(scope="module")
def header():
    print("reading the kit header of tt_025C_1v80")
    return KitLiberty(Kit.find(), "tt_025C_1v80", ["sky130_fd_sc_hd__inv_1"]).header


def _table(base, rows, columns):
    """A table whose entries all differ, in seconds."""
    steps = np.arange(rows)[:, None] * 7.3e-12 + np.arange(columns)[None, :] * 1.9e-12
    return base + steps + np.arange(rows * columns).reshape(rows, columns) * 0.011e-12


def _arc(related_pin, sense, when="", sdf_cond="", rows=3, columns=4):
    return Arc(
        related_pin=related_pin,
        timing_sense=sense,
        when=when,
        sdf_cond=sdf_cond,
        index_1=np.geomspace(0.01, 1.5, rows) * NS,
        index_2=np.geomspace(0.0005, 0.1666, columns) * PF,
        tables={
            "cell_rise": _table(24.0063e-12, rows, columns),
            "cell_fall": _table(20.6305e-12, rows, columns),
            "rise_transition": _table(17.7745e-12, rows, columns),
            "fall_transition": _table(14.3751e-12, rows, columns),
        },
    )


def _input(name, capacitance):
    return Pin(name, "input", capacitance=capacitance,
               rise_capacitance=capacitance * 1.03, fall_capacitance=capacitance * 0.97)


def _inverter():
    output = Pin("Y", "output", function="!A", max_capacitance=0.1658e-12,
                 arcs=[_arc("A", "negative_unate")])
    return Cell("demo_inv", 3.7536, [_input("A", 2.3671e-15), output], dict(SUPPLIES))


def _nand():
    arcs = [
        _arc("A", "negative_unate", "B", "B == 1'b1", rows=2, columns=3),
        _arc("B", "negative_unate", "A", "A == 1'b1", rows=2, columns=3),
    ]
    output = Pin("Y", "output", function="(!A) | (!B)", max_capacitance=0.1666e-12, arcs=arcs)
    return Cell("demo_nand2", 3.7536, [_input("A", 2.315e-15), _input("B", 2.324e-15), output],
                dict(SUPPLIES))


@pytest.fixture(scope="module")
def written(header, tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "demo.lib"
    print(f"writing {path} and reading it back with OpenSTA")
    return write_library(path, "demo", header, [_inverter(), _nand()])


def _values(group, key):
    return np.asarray(group.get_array(key), dtype=float)


# Round trip

def test_read_back_passes(written):
    print(f"reading {written} back a second time")
    read_back(written)


def test_tables_round_trip(written):
    library = parse_liberty(written.read_text())
    inverter = _inverter()
    arc = inverter.pins[1].arcs[0]

    print("checking the inverter tables in ns and the indices")
    timing = library.get_group("cell", "demo_inv").get_group("pin", "Y").get_group("timing")
    assert timing["timing_sense"] == "negative_unate"
    assert timing["timing_type"] == "combinational"
    assert "when" not in timing and "sdf_cond" not in timing
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = timing.get_group(kind)
        assert table.args == ["delay_3x4"]
        np.testing.assert_allclose(_values(table, "values"), arc.tables[kind] / NS, rtol=1e-9)
        np.testing.assert_allclose(_values(table, "index_1").ravel(), arc.index_1 / NS, rtol=1e-9)
        np.testing.assert_allclose(_values(table, "index_2").ravel(), arc.index_2 / PF, rtol=1e-9)
    corner = _values(timing.get_group("cell_rise"), "values")[2, 3]
    assert corner == pytest.approx(arc.tables["cell_rise"][2, 3] / NS, rel=1e-9)

    print("checking capacitances in pF")
    pin = library.get_group("cell", "demo_inv").get_group("pin", "A")
    assert pin["capacitance"] == pytest.approx(2.3671e-3, rel=1e-9)
    assert pin["rise_capacitance"] == pytest.approx(2.3671e-3 * 1.03, rel=1e-9)
    assert pin["fall_capacitance"] == pytest.approx(2.3671e-3 * 0.97, rel=1e-9)
    assert pin["direction"] == "input"
    output = library.get_group("cell", "demo_inv").get_group("pin", "Y")
    assert output["max_capacitance"] == pytest.approx(0.1658, rel=1e-9)
    assert output["function"] == "!A"


def test_conditions_round_trip(written):
    library = parse_liberty(written.read_text())
    output = library.get_group("cell", "demo_nand2").get_group("pin", "Y")

    print("checking when, sdf_cond and timing_sense of both nand2 arcs")
    timings = {timing["related_pin"].value: timing for timing in output.get_groups("timing")}
    assert sorted(timings) == ["A", "B"]
    assert timings["A"]["when"] == "B" and timings["B"]["when"] == "A"
    assert timings["A"]["sdf_cond"] == "B == 1'b1"
    assert timings["B"]["sdf_cond"] == "A == 1'b1"
    for timing in timings.values():
        assert timing["timing_sense"] == "negative_unate"
        assert timing.get_group("cell_fall").args == ["delay_2x3"]
    nand = _nand()
    np.testing.assert_allclose(_values(timings["B"].get_group("fall_transition"), "values"),
                               nand.pins[2].arcs[1].tables["fall_transition"] / NS, rtol=1e-9)


def test_templates_and_supplies(written):
    library = parse_liberty(written.read_text())

    print("checking one template per table shape")
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["delay_2x3", "delay_3x4"]
    template = templates["delay_3x4"]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    np.testing.assert_array_equal(_values(template, "index_1").ravel(), [1, 2, 3])
    np.testing.assert_array_equal(_values(template, "index_2").ravel(), [1, 2, 3, 4])

    print("checking pg_pin groups and related supplies")
    cell = library.get_group("cell", "demo_nand2")
    assert cell["area"] == pytest.approx(3.7536)
    bias = {group.args[0].value: group.get("related_bias_pin") for group in cell.get_groups("pg_pin")}
    assert bias == {"VGND": "VNB", "VNB": None, "VPB": None, "VPWR": "VPB"}
    for group in cell.get_groups("pg_pin"):
        assert group["voltage_name"] == group.args[0].value
        assert group["pg_type"] == SUPPLIES[group.args[0].value]
    for pin in cell.get_groups("pin"):
        assert pin["related_power_pin"] == "VPWR"
        assert pin["related_ground_pin"] == "VGND"


def test_header_matches_kit(written, header):
    library = parse_liberty(written.read_text())

    print("checking units, thresholds and operating conditions against the kit")
    assert library["delay_model"] == "table_lookup"
    assert library["time_unit"] == "1ns"
    assert library["capacitive_load_unit"][0] == 1.0
    assert str(library["capacitive_load_unit"][1]).strip('"') == "pf"
    for name in THRESHOLDS + ("nom_process", "nom_temperature", "nom_voltage"):
        assert library[name] == pytest.approx(float(header.attributes[name])), name

    conditions = header.operating_conditions
    assert library["default_operating_conditions"] == conditions["name"]
    group = library.get_group("operating_conditions", conditions["name"])
    for key in ("process", "voltage", "temperature"):
        assert group[key] == pytest.approx(float(conditions[key])), key
    assert group["tree_type"] == conditions["tree_type"]

    maps = {str(name).strip('"'): volts for name, volts in library.get_attributes("voltage_map")}
    assert maps == pytest.approx(header.voltage_maps)


def test_yosys_reads(written):
    print(f"reading {written} with Yosys")
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output
    assert "Imported 2 cell types" in output


# Values the writer refuses

def _with_arc(cell, **changes):
    output = cell.pins[-1]
    arcs = [dataclasses.replace(output.arcs[0], **changes)] + output.arcs[1:]
    pins = cell.pins[:-1] + [dataclasses.replace(output, arcs=arcs)]
    return dataclasses.replace(cell, pins=pins)


def _with_table(cell, name, table):
    tables = dict(cell.pins[-1].arcs[0].tables)
    if table is None:
        del tables[name]
    else:
        tables[name] = table
    return _with_arc(cell, tables=tables)


def _with_pin(cell, index, **changes):
    pins = list(cell.pins)
    pins[index] = dataclasses.replace(pins[index], **changes)
    return dataclasses.replace(cell, pins=pins)


def _nan_table():
    table = _table(20e-12, 3, 4)
    table[1, 2] = np.nan
    return table


def _inf_table():
    table = _table(20e-12, 3, 4)
    table[2, 3] = np.inf
    return table


def _with_sigma(cell, scale=0.05):
    tables = dict(cell.pins[-1].arcs[0].tables)
    for name in NAMES:
        tables[f"ocv_sigma_{name}"] = tables[name] * scale
    return _with_arc(cell, tables=tables)


def _sigma_with(name, table):
    return _with_table(_with_sigma(_inverter()), name, table)


def _zero_sigma():
    table = _table(20e-12, 3, 4) * 0.05
    table[2, 1] = 0.0
    return table


BAD_CELLS = {
    "sigma without ocv_sigma_fall_transition": lambda: _sigma_with("ocv_sigma_fall_transition", None),
    "sigma zero at one entry": lambda: _sigma_with("ocv_sigma_cell_rise", _zero_sigma()),
    "sigma negative": lambda: _sigma_with("ocv_sigma_cell_fall", -_table(1e-12, 3, 4)),
    "sigma nan": lambda: _sigma_with("ocv_sigma_rise_transition", _nan_table()),
    "sigma of the wrong shape": lambda: _sigma_with("ocv_sigma_cell_rise", _table(1e-12, 3, 3)),
    "nan in cell_fall": lambda: _with_table(_inverter(), "cell_fall", _nan_table()),
    "inf in rise_transition": lambda: _with_table(_inverter(), "rise_transition", _inf_table()),
    "one row too many": lambda: _with_table(_inverter(), "cell_rise", _table(20e-12, 4, 4)),
    "one row too few": lambda: _with_table(_inverter(), "cell_rise", _table(20e-12, 2, 4)),
    "one column too many": lambda: _with_table(_inverter(), "fall_transition", _table(20e-12, 3, 5)),
    "one column too few": lambda: _with_table(_inverter(), "fall_transition", _table(20e-12, 3, 3)),
    "flat table": lambda: _with_table(_inverter(), "cell_rise", _table(20e-12, 3, 4).ravel()),
    "cell_fall missing": lambda: _with_table(_inverter(), "cell_fall", None),
    "table of no known kind": lambda: _with_table(_inverter(), "cell_rise_typo", _table(20e-12, 3, 4)),
    "index_1 repeats a value": lambda: _with_arc(
        _inverter(), index_1=np.array([0.01, 0.05, 0.05]) * NS),
    "index_2 decreases": lambda: _with_arc(
        _inverter(), index_2=np.array([0.0005, 0.002, 0.0019, 0.03]) * PF),
    "input without capacitance": lambda: _with_pin(_inverter(), 0, capacitance=None),
    "input without rise_capacitance": lambda: _with_pin(_inverter(), 0, rise_capacitance=None),
    "input without fall_capacitance": lambda: _with_pin(_inverter(), 0, fall_capacitance=None),
    "input capacitance nan": lambda: _with_pin(_inverter(), 0, capacitance=float("nan")),
    "output without function": lambda: _with_pin(_inverter(), 1, function=None),
    "output with empty function": lambda: _with_pin(_inverter(), 1, function=""),
    "function names a missing pin": lambda: _with_pin(_inverter(), 1, function="!C"),
    "output without max_capacitance": lambda: _with_pin(_inverter(), 1, max_capacitance=None),
    "output without arcs": lambda: _with_pin(_inverter(), 1, arcs=[]),
    "when names a missing pin": lambda: _with_arc(_nand(), when="C", sdf_cond="C == 1'b1"),
    "when names the related pin": lambda: _with_arc(_nand(), when="A", sdf_cond="A == 1'b1"),
    "when names the output": lambda: _with_arc(_nand(), when="B&Y", sdf_cond="B == 1'b1"),
    "sdf_cond without when": lambda: _with_arc(_nand(), when=""),
    "when without sdf_cond": lambda: _with_arc(_nand(), sdf_cond=""),
    "related pin missing": lambda: _with_arc(_inverter(), related_pin="B"),
    "unknown timing_sense": lambda: _with_arc(_inverter(), timing_sense="non_unate"),
    "unknown direction": lambda: _with_pin(_inverter(), 0, direction="inout"),
    "input with an arc": lambda: _with_pin(_inverter(), 0, arcs=[_arc("A", "negative_unate")]),
    "cell without VPWR": lambda: dataclasses.replace(
        _inverter(), supplies={"VGND": "primary_ground", "VNB": "pwell"}),
    "cell without bias pin": lambda: dataclasses.replace(
        _inverter(), supplies={"VGND": "primary_ground", "VPWR": "primary_power"}),
    "supply without voltage_map": lambda: dataclasses.replace(
        _inverter(), supplies=dict(SUPPLIES, VDDX="primary_power")),
    "area nan": lambda: dataclasses.replace(_inverter(), area=float("nan")),
}


@pytest.mark.parametrize("case", sorted(BAD_CELLS))
def test_build_refuses(header, case):
    print(f"building with {case}")
    with pytest.raises(LibertyError) as error:
        build_library("demo", header, [BAD_CELLS[case]()])
    print(f"  refused: {error.value}")


def test_build_refuses_repeated_cell(header):
    print("building with the same cell twice")
    with pytest.raises(LibertyError, match="repeats a cell"):
        build_library("demo", header, [_inverter(), _inverter()])


def test_build_refuses_empty_library(header):
    print("building a library without cells")
    with pytest.raises(LibertyError, match="no cells"):
        build_library("demo", header, [])


def test_write_refuses_before_writing(header, tmp_path):
    path = tmp_path / "refused.lib"
    print(f"writing a library with a nan table to {path}")
    with pytest.raises(LibertyError, match="not finite"):
        write_library(path, "demo", header, [_with_table(_inverter(), "cell_fall", _nan_table())])
    assert not path.exists()


# Read-back failures

def test_read_back_without_sta(written):
    print("reading back with a missing OpenSTA")
    with pytest.raises(LibertyError, match="nokit-sta-missing"):
        read_back(written, sta="nokit-sta-missing")


def test_read_back_missing_file(tmp_path):
    print("reading back a file that does not exist")
    with pytest.raises(LibertyError, match="does not exist"):
        read_back(tmp_path / "absent.lib")


def test_read_back_garbled(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("garbled") {\n  cell ("demo_inv") {\n    area : ;\n    pin (A {\n')
    print(f"reading back the garbled {path}")
    with pytest.raises(LibertyError, match="Error") as error:
        read_back(path)
    print(f"  refused: {error.value}")


def test_read_back_warning(header, tmp_path):
    library = build_library("demo", header, [_inverter()])
    timing = library.get_group("cell", "demo_inv").get_group("pin", "Y").get_group("timing")
    timing["timing_sense"] = "sideways"
    path = tmp_path / "warning.lib"
    path.write_text(str(library) + "\n")
    print(f"reading back {path}, which OpenSTA warns about")
    with pytest.raises(LibertyError, match="Warning.*sideways") as error:
        read_back(path)
    print(f"  refused: {error.value}")


def _fake_sta(tmp_path, body):
    program = tmp_path / "fake-sta"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return str(program)


def test_read_back_unlisted_cell(written, tmp_path):
    sta = _fake_sta(tmp_path, 'echo "readback cell demo_inv"')
    print("reading back with a stand-in OpenSTA that lists only demo_inv")
    with pytest.raises(LibertyError, match="did not list demo_nand2"):
        read_back(written, sta=sta)


def test_read_back_exit_status(written, tmp_path):
    lines = 'echo "readback cell demo_inv"\necho "readback cell demo_nand2"\nexit 3'
    sta = _fake_sta(tmp_path, lines)
    print("reading back with a stand-in OpenSTA that lists both cells and exits with 3")
    with pytest.raises(LibertyError, match="exited with 3"):
        read_back(written, sta=sta)


def test_read_back_fake_listing_passes(written, tmp_path):
    lines = 'echo "readback cell demo_inv"\necho "readback cell demo_nand2"'
    sta = _fake_sta(tmp_path, lines)
    print("reading back with a stand-in OpenSTA that lists both cells and exits with 0")
    read_back(written, sta=sta)


# Reading

def test_read_library_round_trip(written, header):
    print(f"reading {written} with the package's reader")
    library = read_library(written)
    assert library.name == "demo"
    assert sorted(library.cells) == ["demo_inv", "demo_nand2"]
    assert library.header.time_unit_s == pytest.approx(header.time_unit_s)
    assert library.header.cap_unit_f == pytest.approx(header.cap_unit_f)
    assert library.header.thresholds == header.thresholds
    assert library.header.operating_conditions["name"] == header.operating_conditions["name"]

    for made in (_inverter(), _nand()):
        read = library.cells[made.name]
        assert read.area == pytest.approx(made.area)
        assert read.supplies == made.supplies
        assert read.inputs == [pin.name for pin in made.pins if pin.direction == "input"]
        for pin in made.pins:
            got = read.pin(pin.name)
            for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                expected = getattr(pin, key)
                assert (getattr(got, key) is None) if expected is None else \
                    getattr(got, key) == pytest.approx(expected, rel=1e-9), (pin.name, key)
            assert got.function == pin.function
            assert len(got.arcs) == len(pin.arcs)
            for mine, theirs in zip(pin.arcs, got.arcs):
                assert (theirs.related_pin, theirs.timing_sense, theirs.when, theirs.sdf_cond) == \
                    (mine.related_pin, mine.timing_sense, mine.when, mine.sdf_cond)
                np.testing.assert_allclose(theirs.index_1, mine.index_1, rtol=1e-9)
                np.testing.assert_allclose(theirs.index_2, mine.index_2, rtol=1e-9)
                assert sorted(theirs.tables) == sorted(mine.tables)
                for name, table in mine.tables.items():
                    np.testing.assert_allclose(theirs.tables[name], table, rtol=1e-9)


def test_read_library_refuses(written, tmp_path):
    print("reading a missing, a garbled and a headless library")
    with pytest.raises(LibertyError, match="does not exist"):
        read_library(tmp_path / "absent.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("garbled") {\n  cell ("demo_inv") {\n    area : ;\n')
    with pytest.raises(LibertyError, match="cannot read"):
        read_library(garbled)
    headless = tmp_path / "headless.lib"
    headless.write_text(written.read_text().replace("slew_derate_from_library", "slew_derate_unknown"))
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        read_library(headless)


def test_read_library_refuses_tables_on_other_indices(written, tmp_path):
    library = parse_liberty(written.read_text())
    timing = library.get_group("cell", "demo_inv").get_group("pin", "Y").get_group("timing")
    table = timing.get_group("fall_transition")
    table.set_array("index_1", np.array([[0.011, 0.05, 1.5]]))
    path = tmp_path / "other_indices.lib"
    path.write_text(str(library) + "\n")
    print(f"reading {path}, whose fall_transition has its own index_1")
    with pytest.raises(LibertyError, match="other indices"):
        read_library(path)


def test_default_arcs_are_written_and_read(header, tmp_path):
    nand = _nand()
    output = nand.pins[-1]
    arcs = with_default_arcs(output.arcs)
    cell = dataclasses.replace(nand, pins=nand.pins[:-1] + [dataclasses.replace(output, arcs=arcs)])
    path = tmp_path / "defaults.lib"
    print(f"writing {path} with default arcs and reading it back with OpenSTA")
    write_library(path, "defaults", header, [cell])
    read = read_library(path).cells["demo_nand2"].pin("Y").arcs
    assert [(arc.related_pin, arc.when) for arc in read] == [("A", "B"), ("B", "A"), ("A", ""), ("B", "")]
    assert "sdf_cond" not in str(parse_liberty(path.read_text()).get_group("cell", "demo_nand2")
                                 .get_group("pin", "Y").get_groups("timing")[2])


# LVF sigma

def test_sigma_tables_round_trip(header, tmp_path):
    path = tmp_path / "sigma.lib"
    print(f"writing {path} with sigma on the inverter and reading it back with OpenSTA")
    write_library(path, "demo", header, [_with_sigma(_inverter()), _nand()], comment="made-up sigma")
    text = path.read_text()
    assert text.startswith("/* made-up sigma */\n")
    library = read_library(path)
    arc = library.cells["demo_inv"].pin("Y").arcs[0]
    for name in NAMES:
        np.testing.assert_allclose(arc.tables[f"ocv_sigma_{name}"], _inverter().pins[-1].arcs[0].tables[name] * 0.05,
                                   rtol=1e-9)
    assert not any(name.startswith("ocv_") for name in library.cells["demo_nand2"].pin("Y").arcs[0].tables)
    parsed = parse_liberty(text.split("*/", 1)[1])
    timing = parsed.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    kinds = [group.group_name for group in timing.groups]
    print(kinds)
    assert kinds == list(NAMES) + [f"ocv_sigma_{name}" for name in NAMES]
    assert all(str(group.get_attribute("sigma_type")) == "early_and_late" for group in timing.groups[4:])


def test_comment_cannot_close_early(header, tmp_path):
    with pytest.raises(LibertyError, match="cannot hold"):
        write_library(tmp_path / "comment.lib", "demo", header, [_inverter()], comment="a */ b")
