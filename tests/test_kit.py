# Kit access tests
import math
import re

import pytest

from pathlib import Path

from liberty.parser import LibertyParser

from observedsigma.kit import Corner, Kit, KitError, KitLiberty, wanted_cells_text
from observedsigma.liberty import plain

LIB_NAME = "tt_025C_1v80"
A2111OI = "sky130_fd_sc_hd__a2111oi_1"
O22AI = "sky130_fd_sc_hd__o22ai_4"
MISSING = "sky130_fd_sc_hd__nokit"


pytestmark = pytest.mark.usefixtures("kit")


@pytest.fixture(scope="module")
def kit_lib(kit):
    print(f"parsing the kit Liberty {LIB_NAME} for {A2111OI} and {O22AI}")
    return KitLiberty(kit, LIB_NAME, [A2111OI, O22AI])


def small_kit(kit, root, closed=True):
    """A copy of the kit holding only a Liberty with the library header and one cell."""
    lines = kit.liberty(LIB_NAME).read_text().splitlines(keepends=True)
    cell_lines = [index for index, line in enumerate(lines) if line.lstrip().startswith("cell (")]
    first = cell_lines[0]
    start = next(index for index in cell_lines if f'"{A2111OI}"' in lines[index])
    end = next(index for index in cell_lines if index > start)
    text = "".join(lines[:first] + lines[start:end]) + ("}\n" if closed else "")
    copy = Kit(kit.name, root)
    path = copy.reference / "lib" / f"{kit.library}__{LIB_NAME}.lib"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return copy


# Finding the kit

def test_find(kit):
    print(f"kit {kit.name} at {kit.root}")
    assert kit.name == "sky130A"
    assert kit.cell_spice.is_file() and kit.lef.is_file()


def test_find_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    print("PDK_ROOT unset")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit.find()


def test_find_unknown_kit():
    print("kit nokit")
    with pytest.raises(KitError, match="nokit"):
        Kit.find(name="nokit")


def test_find_incomplete_kit(tmp_path):
    (tmp_path / "sky130A").mkdir()
    print(f"an empty sky130A under {tmp_path}")
    with pytest.raises(KitError, match="lacks"):
        Kit.find(pdk_root=str(tmp_path))


# Corner names

def test_corner_names():
    typical = Corner.from_lib_name("tt_025C_1v80")
    slow = Corner.from_lib_name("ss_n40C_1v60")
    print(f"{typical} and {slow}")
    assert (typical.process, typical.temperature) == ("tt", 25.0)
    assert math.isclose(typical.voltage, 1.8)
    assert (slow.process, slow.temperature) == ("ss", -40.0)
    assert math.isclose(slow.voltage, 1.6)


@pytest.mark.parametrize("name", ["tt_025C_1v8", "tt_025C_1.80", "xx_025C_1v80", "tt_m40C_1v80",
                                  "tt_025_1v80", "tt_025C_1v80_ccsnoise", ""])
def test_garbled_corner_name(name):
    print(f"corner name {name!r}")
    with pytest.raises(KitError, match="not a corner name"):
        Corner.from_lib_name(name)


# Kit Liberty

def test_liberty_header(kit_lib):
    header = kit_lib.header
    print(f"time unit {header.time_unit_s} s, cap unit {header.cap_unit_f} F, VPWR {header.voltage_maps['VPWR']} V")
    assert header.library_name == f"sky130_fd_sc_hd__{LIB_NAME}"
    assert math.isclose(header.time_unit_s, 1e-9)
    assert math.isclose(header.cap_unit_f, 1e-12)
    assert header.voltage_maps["VPWR"] == 1.8
    assert header.operating_conditions["name"] == LIB_NAME
    levels = header.thresholds
    print(f"thresholds {levels}")
    for edge in ("rise", "fall"):
        assert levels.input(edge) == 0.5
        assert levels.output(edge) == 0.5
        assert levels.slew(edge) == (0.2, 0.8)
    assert levels.slew_derate == 1.0


def test_indices(kit_lib):
    slews, loads = kit_lib.indices(A2111OI, "Y", "A1")
    print(f"{A2111OI} Y from A1: slews {slews} s, loads {loads} F")
    assert len(slews) == 7 and len(loads) == 7
    assert math.isclose(slews[0], 1e-11) and math.isclose(loads[0], 5e-16)
    assert all(slews[1:] > slews[:-1]) and all(loads[1:] > loads[:-1])
    assert slews[-1] < 2e-9 and loads[-1] < 1e-13


def test_missing_arc(kit_lib):
    print(f"{A2111OI} Y from nokit")
    with pytest.raises(KitError, match="no timing from nokit"):
        kit_lib.indices(A2111OI, "Y", "nokit")


def test_missing_cell(kit, tmp_path):
    small = small_kit(kit, tmp_path / "sky130A")
    print(f"a Liberty holding {A2111OI} only")
    assert list(KitLiberty(small, LIB_NAME, [A2111OI]).cells) == [A2111OI]
    with pytest.raises(KitError, match=f"has no cell {MISSING}$"):
        KitLiberty(small, LIB_NAME, [A2111OI, MISSING])


def test_garbled_liberty(kit, tmp_path):
    small = small_kit(kit, tmp_path / "sky130A", closed=False)
    print("a Liberty without its closing brace")
    with pytest.raises(KitError, match="cannot parse"):
        KitLiberty(small, LIB_NAME, [A2111OI])


SMALL = Path(__file__).parent / "cases" / "kit" / "three_cells.lib"


@pytest.mark.parametrize("wanted", [{"a"}, {"b"}, {"c"}, {"a", "c"}, set()])
def test_cut_text_parses_like_the_parser_filter(wanted):
    """The cut keeps the header and the wanted cells as the parser's own cell filter reads them,
    with braces inside strings and comments and a quoted and an unquoted cell name."""
    text = SMALL.read_text()
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: plain(name) in wanted)
    filtered = parser.parse_liberty(text)
    cut = LibertyParser().parse_liberty(wanted_cells_text(text, wanted))
    print(f"wanted {sorted(wanted)}: cut text keeps {[plain(group.args[0]) for group in cut.get_groups('cell')]}")
    assert sorted(plain(group.args[0]) for group in cut.get_groups("cell")) == sorted(wanted)
    assert str(cut) == str(filtered)


def test_cut_text_of_the_kit_keeps_only_the_wanted_cells(kit):
    text = kit.liberty(LIB_NAME).read_text()
    cut = wanted_cells_text(text, {A2111OI, O22AI})
    heads = re.findall(r'\bcell\s*\(\s*"?([^")\s]*)"?\s*\)', cut)
    print(f"{len(text)} characters cut to {len(cut)}, cell groups {heads}")
    assert heads == [A2111OI, O22AI]
    assert cut.startswith(text[:text.index("cell (")])


@pytest.mark.parametrize("garbled, says", [("}\n}\n", "closes a group that it never opened"),
                                           ("library (x) {\n cell (a) {\n", "ends inside 2 open")])
def test_cut_text_refuses_unbalanced_groups(garbled, says):
    print(f"garbled Liberty {garbled!r}")
    with pytest.raises(KitError, match=says):
        wanted_cells_text(garbled, {"a"})


def test_missing_liberty(kit):
    print("Liberty of the corner tt_025C_9v99")
    with pytest.raises(KitError, match="no Liberty for 'tt_025C_9v99'"):
        KitLiberty(kit, "tt_025C_9v99", [A2111OI])


# Cell areas

def test_cell_areas(kit):
    areas = kit.cell_areas([O22AI, A2111OI])
    print(f"areas {areas} um2")
    assert math.isclose(areas[O22AI], 7.36 * 2.72)
    assert areas[A2111OI] != areas[O22AI]


def test_missing_area(kit):
    print(f"area of {MISSING}")
    with pytest.raises(KitError, match=f"for {MISSING}$"):
        kit.cell_areas([O22AI, MISSING])
