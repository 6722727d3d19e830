# Liberty reader and writer
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .measure import MeasureError, Thresholds

READBACK_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "readback.tcl"
READBACK_PREFIX = "readback cell "
READBACK_TIMEOUT_S = 300

SIGNIFICANT_DIGITS = 10
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TABLES = {table: f"ocv_sigma_{table}" for table in TABLES}
SIGMA_TYPE = "early_and_late"
TIMING_SENSES = ("positive_unate", "negative_unate")
DIRECTIONS = ("input", "output")
POWER_PIN = "VPWR"
GROUND_PIN = "VGND"
BIAS_PINS = {"VGND": "VNB", "VPWR": "VPB"}

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit",
                   "leakage_power_unit", "pulling_resistance_unit")
LEVEL_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
CONDITION_KEYS = ("process", "voltage", "temperature")
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit", "default_operating_conditions",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
UNIT_SCALE = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0,
              "ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6, "f": 1.0,
              "mv": 1e-3, "v": 1.0}

# Liberty names, leaving out the constants 0 and 1
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(Exception):
    pass


@dataclass
class LibertyHeader:
    """The library-level values that a written library repeats from the kit."""
    library_name: str
    attributes: dict
    operating_conditions: dict
    voltage_maps: dict
    time_unit_s: float
    cap_unit_f: float

    @property
    def thresholds(self):
        try:
            return Thresholds.from_liberty(self.attributes)
        except MeasureError as error:
            raise LibertyError(f"{self.library_name}: {error}") from None


@dataclass
class Arc:
    """One timing group, its tables in seconds by Liberty name."""
    related_pin: str
    timing_sense: str
    when: str
    sdf_cond: str
    index_1: np.ndarray
    index_2: np.ndarray
    tables: dict[str, np.ndarray]


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None
    arcs: list[Arc] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    supplies: dict[str, str]

    def pin(self, name):
        found = [pin for pin in self.pins if pin.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.name} has no pin {name}")
        return found[0]

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "output"]


@dataclass
class Library:
    name: str
    path: Path
    header: LibertyHeader
    cells: dict[str, Cell]


def plain(value):
    """A Liberty value as text, without quotes."""
    return str(getattr(value, "value", value)).strip().strip('"')


def unit_seconds(text):
    """Seconds in a Liberty time unit such as "1ns"."""
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", plain(text))
    if not match or match.group(2).lower() not in UNIT_SCALE:
        raise LibertyError(f"cannot read the unit {text!r}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


def read_header(library, source):
    """The header values of a parsed library group."""
    attributes = {}
    for name in HEADER_ATTRIBUTES:
        value = library.get_attribute(name)
        if value is None:
            raise LibertyError(f"{source} has no '{name}'")
        attributes[name] = value
    conditions_name = plain(attributes["default_operating_conditions"])
    try:
        group = library.get_group("operating_conditions", conditions_name)
    except Exception:
        raise LibertyError(f"{source} has no operating_conditions {conditions_name}") from None
    conditions = {"name": conditions_name}
    for key in ("process", "voltage", "temperature", "tree_type"):
        if group.get_attribute(key) is None:
            raise LibertyError(f"{source}: operating_conditions {conditions_name} has no {key}")
        conditions[key] = group[key]
    voltage_maps = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            name, volts = attribute.value
            voltage_maps[plain(name)] = float(volts)
    load_value, load_unit = attributes["capacitive_load_unit"]
    if plain(load_unit).lower() not in UNIT_SCALE:
        raise LibertyError(f"{source}: cannot read the capacitive_load_unit {plain(load_unit)!r}")
    return LibertyHeader(
        library_name=plain(library.args[0]),
        attributes=attributes,
        operating_conditions=conditions,
        voltage_maps=voltage_maps,
        time_unit_s=unit_seconds(attributes["time_unit"]),
        cap_unit_f=float(load_value) * UNIT_SCALE[plain(load_unit).lower()],
    )


def _number(value, what, scale=1.0):
    """A finite value in units of the given size, rounded to the written precision."""
    if value is None:
        raise LibertyError(f"{what} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{what} is not a number ({value!r})") from error
    if not math.isfinite(number):
        raise LibertyError(f"{what} is {number}")
    return float(f"{number / scale:.{SIGNIFICANT_DIGITS}g}")


def _row(values):
    return EscapedString(", ".join(f"{value:.{SIGNIFICANT_DIGITS}g}" for value in values))


def _index(values, scale, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise LibertyError(f"{what} must be a non-empty list, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise LibertyError(f"{what} is not finite ({array.tolist()})")
    if np.any(np.diff(array) <= 0):
        listed = ", ".join(f"{value:.4g}" for value in array)
        raise LibertyError(f"{what} must increase strictly ({listed})")
    return array / scale


def _pin_names(expression):
    return set(PIN_NAME.findall(expression))


# Library header

def _header_attributes(header):
    attributes = [
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", "table_lookup"),
    ]
    try:
        for name in UNIT_ATTRIBUTES:
            attributes.append(Attribute(name, EscapedString(plain(header.attributes[name]))))
        load_value, load_unit = header.attributes["capacitive_load_unit"]
        attributes.append(Attribute("capacitive_load_unit", [
            _number(load_value, "capacitive_load_unit"), plain(load_unit)]))
        for name in LEVEL_ATTRIBUTES:
            attributes.append(Attribute(name, _number(header.attributes[name], name)))
        conditions_name = header.operating_conditions["name"]
    except KeyError as error:
        raise LibertyError(f"the header of {header.library_name} has no {error}") from error

    attributes.append(Attribute("default_operating_conditions", EscapedString(conditions_name)))
    for supply, volts in header.voltage_maps.items():
        attributes.append(Attribute("voltage_map", [supply, _number(volts, f"voltage_map {supply}")]))
    return attributes


def _operating_conditions(header):
    conditions = header.operating_conditions
    try:
        attributes = [Attribute(key, _number(conditions[key], f"operating condition {key}"))
                      for key in CONDITION_KEYS]
        attributes.append(Attribute("tree_type", EscapedString(plain(conditions["tree_type"]))))
    except KeyError as error:
        raise LibertyError(f"operating conditions of {header.library_name} lack {error}") from error
    return Group("operating_conditions", [EscapedString(conditions["name"])], attributes)


def _template_name(shape):
    return f"delay_{shape[0]}x{shape[1]}"


def _template(shape):
    return Group("lu_table_template", [_template_name(shape)], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(range(1, shape[0] + 1))]),
        Attribute("index_2", [_row(range(1, shape[1] + 1))]),
    ])


# Cell contents

def _table(kind, arc, header, what):
    index_1 = _index(arc.index_1, header.time_unit_s, f"{what} index_1")
    index_2 = _index(arc.index_2, header.cap_unit_f, f"{what} index_2")
    shape = (index_1.size, index_2.size)

    values = np.asarray(arc.tables[kind], dtype=float)
    if values.shape != shape:
        raise LibertyError(f"{what} {kind} has shape {values.shape}, the indices need {shape}")
    if not np.all(np.isfinite(values)):
        places = [tuple(place) for place in np.argwhere(~np.isfinite(values)).tolist()]
        raise LibertyError(f"{what} {kind} is not finite at {places}")
    values = values / header.time_unit_s

    return Group(kind, [_template_name(shape)], [
        Attribute("index_1", [_row(index_1)]),
        Attribute("index_2", [_row(index_2)]),
        Attribute("values", [_row(row) for row in values]),
    ])


def _sigma_table(kind, arc, header, what):
    """An LVF sigma table, which applies to early and late arrivals alike."""
    values = np.asarray(arc.tables[kind], dtype=float)
    if values.shape == (np.size(arc.index_1), np.size(arc.index_2)) and np.all(np.isfinite(values)):
        places = [tuple(place) for place in np.argwhere(values <= 0).tolist()]
        if places:
            raise LibertyError(f"{what} {kind} is not positive at {places}")
    table = _table(kind, arc, header, what)
    table.attributes.insert(0, Attribute("sigma_type", SIGMA_TYPE))
    return table


def _timing(arc, cell, pin, inputs, header):
    what = f"{cell.name} arc {arc.related_pin}->{pin.name}"
    if arc.related_pin not in inputs:
        raise LibertyError(f"{what}: {cell.name} has no input {arc.related_pin}")
    if arc.timing_sense not in TIMING_SENSES:
        raise LibertyError(f"{what}: timing_sense {arc.timing_sense!r} is not one of {TIMING_SENSES}")
    if bool(arc.when) != bool(arc.sdf_cond):
        raise LibertyError(f"{what}: when {arc.when!r} and sdf_cond {arc.sdf_cond!r} "
                           f"must both be given or both be empty")

    attributes = [
        Attribute("related_pin", EscapedString(arc.related_pin)),
        Attribute("timing_sense", arc.timing_sense),
        Attribute("timing_type", "combinational"),
    ]
    if arc.when:
        strangers = _pin_names(arc.when) - (set(inputs) - {arc.related_pin})
        if strangers:
            raise LibertyError(f"{what}: when {arc.when!r} names {', '.join(sorted(strangers))}, "
                               f"which is not a side input of {cell.name}")
        attributes.append(Attribute("when", EscapedString(arc.when)))
        attributes.append(Attribute("sdf_cond", EscapedString(arc.sdf_cond)))

    missing = [kind for kind in TABLES if kind not in arc.tables]
    sigmas = [kind for kind in SIGMA_TABLES.values() if kind in arc.tables]
    if sigmas:
        missing += [kind for kind in SIGMA_TABLES.values() if kind not in arc.tables]
    unknown = sorted(set(arc.tables) - set(TABLES) - set(SIGMA_TABLES.values()))
    if missing or unknown:
        raise LibertyError(f"{what}: the tables must be {', '.join(TABLES)}, with or without all of "
                           f"{', '.join(SIGMA_TABLES.values())}"
                           + (f" ({', '.join(missing)} missing)" if missing else "")
                           + (f" (no writer for {', '.join(unknown)})" if unknown else ""))
    tables = [_table(kind, arc, header, what) for kind in TABLES]
    if sigmas:
        tables += [_sigma_table(SIGMA_TABLES[kind], arc, header, what) for kind in TABLES]
    return Group("timing", [], attributes, tables)


def _pin(pin, cell, inputs, header):
    what = f"{cell.name} pin {pin.name}"
    attributes = [
        Attribute("direction", pin.direction),
        Attribute("related_power_pin", EscapedString(POWER_PIN)),
        Attribute("related_ground_pin", EscapedString(GROUND_PIN)),
    ]

    if pin.direction == "input":
        if pin.arcs:
            raise LibertyError(f"{what} is an input but carries {len(pin.arcs)} arcs")
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            attributes.append(Attribute(name, _number(getattr(pin, name), f"{what} {name}",
                                                      header.cap_unit_f)))
        return Group("pin", [EscapedString(pin.name)], attributes)

    if not pin.function:
        raise LibertyError(f"{what} is an output without a function")
    strangers = _pin_names(pin.function) - set(inputs)
    if strangers:
        raise LibertyError(f"{what} function {pin.function!r} names {', '.join(sorted(strangers))}, "
                           f"which is not an input of {cell.name}")
    if not pin.arcs:
        raise LibertyError(f"{what} is an output without timing arcs")
    attributes.append(Attribute("function", EscapedString(pin.function)))
    attributes.append(Attribute("max_capacitance", _number(pin.max_capacitance,
                                                           f"{what} max_capacitance",
                                                           header.cap_unit_f)))
    groups = [_timing(arc, cell, pin, inputs, header) for arc in pin.arcs]
    return Group("pin", [EscapedString(pin.name)], attributes, groups)


def _pg_pins(cell, header):
    for supply in (POWER_PIN, GROUND_PIN):
        if supply not in cell.supplies:
            raise LibertyError(f"{cell.name} has no supply {supply} for its pins")

    groups = []
    for port, pg_type in cell.supplies.items():
        if port not in header.voltage_maps:
            raise LibertyError(f"{cell.name} supply {port} has no voltage_map in {header.library_name}")
        attributes = [
            Attribute("pg_type", pg_type),
            Attribute("voltage_name", EscapedString(port)),
        ]
        bias = BIAS_PINS.get(port)
        if bias:
            if bias not in cell.supplies:
                raise LibertyError(f"{cell.name} supply {port} needs the bias pin {bias}")
            attributes.append(Attribute("related_bias_pin", EscapedString(bias)))
        groups.append(Group("pg_pin", [EscapedString(port)], attributes))
    return groups


def _cell(cell, header):
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise LibertyError(f"{cell.name} repeats a pin name ({', '.join(names)})")
    for pin in cell.pins:
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{cell.name} pin {pin.name} has direction {pin.direction!r}")
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]

    groups = _pg_pins(cell, header)
    groups += [_pin(pin, cell, inputs, header) for pin in cell.pins]
    attributes = [Attribute("area", _number(cell.area, f"{cell.name} area"))]
    return Group("cell", [EscapedString(cell.name)], attributes, groups)


def _shapes(cells):
    shapes = []
    for cell in cells:
        for pin in cell.pins:
            for arc in pin.arcs:
                shape = (np.size(arc.index_1), np.size(arc.index_2))
                if shape not in shapes:
                    shapes.append(shape)
    return shapes


def build_library(name: str, header: LibertyHeader, cells: list[Cell]) -> Group:
    """The library group for the cells, in the units and conditions of the kit header."""
    if not cells:
        raise LibertyError(f"library {name} has no cells")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"library {name} repeats a cell name ({', '.join(names)})")

    # Build the cells first so that a bad value stops before the header
    cell_groups = [_cell(cell, header) for cell in cells]

    groups = [_operating_conditions(header)]
    groups += [_template(shape) for shape in _shapes(cells)]
    groups += cell_groups
    return Group("library", [EscapedString(name)], _header_attributes(header), groups)


def write_library(path, name: str, header: LibertyHeader, cells: list[Cell], comment: str = "") -> Path:
    """Write the library, after a comment if one is given, then have OpenSTA read it back."""
    library = build_library(name, header, cells)
    if "*/" in comment:
        raise LibertyError(f"a library comment cannot hold '*/' ({comment!r})")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text((f"/* {comment} */\n" if comment else "") + str(library) + "\n")
    read_back(path)
    return path


# Reading

def _parse(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"the library {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"liberty-parser cannot read {path}: {error}") from None


def _scaled(group, name, scale, where):
    if group.get_attribute(name) is None:
        raise LibertyError(f"{where} has no {name}")
    try:
        return np.array(group.get_array(name), dtype=float) * scale
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: cannot read {name}: {error}") from None


def _read_arc(timing, header, where):
    related, sense = timing.get_attribute("related_pin"), timing.get_attribute("timing_sense")
    if related is None or sense is None:
        raise LibertyError(f"{where}: a timing group lacks related_pin or timing_sense")
    where = f"{where} from {plain(related)}"
    tables, index_1, index_2 = {}, None, None
    for table in timing.groups:
        if table.get_attribute("values") is None:
            continue
        name = f"{where} {table.group_name}"
        slews = _scaled(table, "index_1", header.time_unit_s, name).ravel()
        loads = _scaled(table, "index_2", header.cap_unit_f, name).ravel()
        values = _scaled(table, "values", header.time_unit_s, name)
        if values.shape != (slews.size, loads.size):
            raise LibertyError(f"{name} has shape {values.shape} on indices of {slews.size} x {loads.size}")
        if index_1 is None:
            index_1, index_2 = slews, loads
        elif not (np.array_equal(index_1, slews) and np.array_equal(index_2, loads)):
            raise LibertyError(f"{name} has other indices than the arc's first table")
        tables[table.group_name] = values
    if not tables:
        raise LibertyError(f"{where} has no tables")
    when, sdf_cond = timing.get_attribute("when"), timing.get_attribute("sdf_cond")
    return Arc(plain(related), plain(sense), plain(when) if when is not None else "",
               plain(sdf_cond) if sdf_cond is not None else "", index_1, index_2, tables)


def _read_pin(group, header, where):
    name = plain(group.args[0])
    where = f"{where} pin {name}"
    direction = group.get_attribute("direction")
    if direction is None:
        raise LibertyError(f"{where} has no direction")

    def capacitance(key):
        value = group.get_attribute(key)
        return None if value is None else float(value) * header.cap_unit_f

    function = group.get_attribute("function")
    arcs = [_read_arc(timing, header, where) for timing in group.get_groups("timing")]
    return Pin(name, plain(direction), capacitance("capacitance"), capacitance("rise_capacitance"),
               capacitance("fall_capacitance"), plain(function) if function is not None else None,
               capacitance("max_capacitance"), arcs)


def read_library(path) -> Library:
    """Header, cells, pins and arcs of a Liberty file, in seconds and farads."""
    path = Path(path)
    group = _parse(path)
    header = read_header(group, path)
    cells = {}
    for cell_group in group.get_groups("cell"):
        name = plain(cell_group.args[0])
        where = f"{path}: {name}"
        area = cell_group.get_attribute("area")
        pins = [_read_pin(pin, header, where) for pin in cell_group.get_groups("pin")]
        supplies = {plain(pg.args[0]): plain(pg.get_attribute("pg_type")) for pg in cell_group.get_groups("pg_pin")}
        cells[name] = Cell(name, float(area) if area is not None else math.nan, pins, supplies)
    if not cells:
        raise LibertyError(f"{path} holds no cells")
    return Library(plain(group.args[0]), path, header, cells)


def cell_group_text(path, cell):
    """The text of one cell group of a written library, as written."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"the library {path} does not exist")
    lines = path.read_text().splitlines()
    start = next((number for number, line in enumerate(lines) if line.strip() == f'cell ("{cell}") {{'), None)
    if start is None:
        raise LibertyError(f"{path} has no cell group of {cell}")
    depth = 0
    for number in range(start, len(lines)):
        depth += lines[number].count("{") - lines[number].count("}")
        if depth == 0:
            return "\n".join(lines[start:number + 1])
    raise LibertyError(f"the cell group of {cell} in {path} does not close")


# OpenSTA read-back

def _written_cells(path):
    library = _parse(path)
    names = [plain(group.args[0]) for group in library.get_groups("cell")]
    if not names:
        raise LibertyError(f"{path} holds no cells")
    return names


def read_back(path, sta="sta") -> None:
    """Read the file with OpenSTA and raise LibertyError unless it lists every cell cleanly."""
    path = Path(path)
    program = shutil.which(sta)
    if program is None:
        raise LibertyError(f"OpenSTA ('{sta}') is not on PATH, so {path} cannot be read back")
    if not path.is_file():
        raise LibertyError(f"{path} does not exist")
    if not READBACK_SCRIPT.is_file():
        raise LibertyError(f"the read-back script {READBACK_SCRIPT} is missing")

    # Run OpenSTA without its init file
    environment = dict(os.environ, LIBERTY_FILE=str(path.resolve()))
    command = [program, "-no_init", "-no_splash", "-exit", str(READBACK_SCRIPT)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                timeout=READBACK_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LibertyError(f"OpenSTA took over {READBACK_TIMEOUT_S} s to read {path}") from error

    # Check its messages and exit status
    lines = (result.stdout + result.stderr).splitlines()
    listed = {line[len(READBACK_PREFIX):].strip() for line in lines if line.startswith(READBACK_PREFIX)}
    messages = [line for line in lines if not line.startswith(READBACK_PREFIX)]
    for line in messages:
        if "Warning" in line or "Error" in line:
            raise LibertyError(f"OpenSTA on {path}: {line.strip()}")
    if result.returncode != 0:
        last = messages[-1].strip() if messages else "no output"
        raise LibertyError(f"OpenSTA exited with {result.returncode} on {path}: {last}")

    # Compare the listed cells with the written ones
    missing = [name for name in _written_cells(path) if name not in listed]
    if missing:
        raise LibertyError(f"OpenSTA did not list {', '.join(missing)} from {path}")
