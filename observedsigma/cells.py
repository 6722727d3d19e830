# Cell logic and arcs
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import sympy
from sympy.logic import SOPform

from . import decks, models, rawfile, runner
from .kit import DEVICE_MODELS, LIBRARY, Corner, Kit, KitLiberty

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
OUTPUT_LOAD = "1f"
SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                  "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class CellError(Exception):
    pass


def output_edge(sense, edge):
    """Output edge that an input edge gives through an arc of this timing sense."""
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise CellError(f"timing sense {sense!r} gives no single output edge")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class CellArc:
    cell: str
    input: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str

    @property
    def when(self):
        return "&".join(("" if level else "!") + pin for pin, level in self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.side)

    def output_edge(self, edge):
        return output_edge(self.sense, edge)

    @property
    def name(self):
        parts = [self.cell.removeprefix(f"{LIBRARY}__"), self.input, self.output]
        if self.side:
            parts.append("_".join(f"{pin}_{level}" for pin, level in self.side))
        return "__".join(parts)


@dataclass
class CellInfo:
    name: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    supplies: list[str]
    devices: list[Device]
    subckt: str
    truth: dict[str, dict[tuple[int, ...], int]] = field(default_factory=dict)
    functions: dict[str, str] = field(default_factory=dict)
    arcs: list[CellArc] = field(default_factory=list)


# Netlist reading

def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SPICE_SUFFIXES.get(suffix, 1.0)


def _logical_lines(text):
    """Lines with continuations joined, without comments and blank lines."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CellError(f"continuation line {stripped!r} has nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _device(line, cell):
    words = line.split()
    shaped = (len(words) == 8 and words[0][:1] in "Xx" and words[6].lower().startswith("w=")
              and words[7].lower().startswith("l="))
    if not shaped:
        raise CellError(f"{cell}: device line {line!r} does not read as 'Xn d g s b model w=.. l=..'")
    name, drain, gate, source, body, model = words[:6]
    if model not in DEVICE_MODELS:
        raise CellError(f"{cell}: device {name} uses model {model}, not one of {', '.join(DEVICE_MODELS)}")
    try:
        width, length = spice_number(words[6][2:]), spice_number(words[7][2:])
    except ValueError as error:
        raise CellError(f"{cell}: device {name}: {error}") from None
    if width <= 0 or length <= 0:
        raise CellError(f"{cell}: device {name} has a width or length of zero or less")

    # the kit netlist runs under .option scale=1.0u, so the SPICE values are micrometres
    return Device(name, drain, gate, source, body, model, width, length)


def parse_cell(subckt_text, cell):
    """Ports, pin directions and devices of one subcircuit."""
    lines = _logical_lines(subckt_text)
    if not lines:
        raise CellError(f"{cell}: the subcircuit text is empty")
    words = lines[0].split()
    if _keyword(lines[0]) != ".subckt" or words[1:2] != [cell]:
        raise CellError(f"{cell}: the text does not begin with '.subckt {cell}'")
    if _keyword(lines[-1]) != ".ends" or lines[-1].split()[1:] not in ([], [cell]):
        raise CellError(f"{cell}: the subcircuit has no .ends line")
    ports = words[2:]
    if len(set(ports)) != len(ports):
        raise CellError(f"{cell}: a port is listed twice in {' '.join(ports)}")

    # collect devices
    devices = []
    for line in lines[1:-1]:
        if _keyword(line) in (".subckt", ".ends"):
            raise CellError(f"{cell}: unexpected {line.split()[0]} inside the subcircuit")
        devices.append(_device(line, cell))
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise CellError(f"{cell}: two devices share a name")

    # sort ports by the terminals they reach
    gates = {device.gate for device in devices}
    channels = {device.drain for device in devices} | {device.source for device in devices}
    bodies = {device.body for device in devices}
    inputs, outputs, supplies = [], [], []
    for port in ports:
        if port not in gates | channels | bodies:
            raise CellError(f"{cell}: no device touches port {port}")
        if port in SUPPLIES:
            supplies.append(port)
        elif port in channels:
            outputs.append(port)
        elif port in gates:
            inputs.append(port)
        else:
            raise CellError(f"{cell}: port {port} reaches only device bodies")
    missing = [port for port in SUPPLIES if port not in supplies]
    if missing:
        raise CellError(f"{cell}: the subcircuit lacks the supply port {', '.join(missing)}")
    if not outputs:
        raise CellError(f"{cell}: no port reaches a drain or source, so the cell has no output")
    return CellInfo(cell, ports, inputs, outputs, supplies, devices, subckt_text)


def _netlist_text(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"the netlist {path} does not exist")
    return path.read_text(errors="replace")


def _keyword(line):
    words = line.split()
    return words[0].lower() if words else ""


def _subckt_lines(lines, cell, path):
    """The lines of one subcircuit, from .subckt to .ends."""
    starts = [index for index, line in enumerate(lines)
              if _keyword(line) == ".subckt" and line.split()[1:2] == [cell]]
    if not starts:
        raise CellError(f"{cell}: no such subcircuit in {path}")
    if len(starts) > 1:
        raise CellError(f"{cell}: {len(starts)} subcircuits of that name in {path}")
    for index in range(starts[0] + 1, len(lines)):
        if _keyword(lines[index]) == ".ends":
            return lines[starts[0]:index + 1]
        if _keyword(lines[index]) == ".subckt":
            break
    raise CellError(f"{cell}: the subcircuit in {path} has no .ends line")


def netlist_lines(path):
    return _netlist_text(path).splitlines()


def subckt_lines(lines, cell, path):
    """The lines of one subcircuit, as written, without checking its devices."""
    return _subckt_lines(lines, cell, path)


def _read_subckts(path, cells):
    text = _netlist_text(path)
    lines = text.splitlines()
    subckts = {}
    for cell in cells:
        subckt = "\n".join(_subckt_lines(lines, cell, path))
        try:
            parse_cell(subckt, cell)
        except CellError as error:
            raise CellError(f"{error} (in {path})") from None
        subckts[cell] = subckt
    return subckts


def read_subckt(kit_or_path, cell):
    """The .subckt to .ends text of one cell, checked to parse."""
    path = kit_or_path.cell_spice if isinstance(kit_or_path, Kit) else Path(kit_or_path)
    return _read_subckts(path, [cell])[cell]


def read_cell_list(path, kit=None):
    """Cell names, one a line, checked against the kit netlist."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"the cell list {path} does not exist")
    kit = kit or Kit.find()
    known = set()
    for line in _netlist_text(kit.cell_spice).splitlines():
        if _keyword(line) == ".subckt" and len(line.split()) >= 2:
            known.add(line.split()[1])

    cells, lines_of = [], {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name = line.strip()
        if not name or name.startswith("#"):
            continue
        if name not in known:
            raise CellError(f"{path}:{number}: '{name}' is not a cell of {kit.cell_spice}")
        if name in lines_of:
            raise CellError(f"{path}:{number}: '{name}' is listed again (first on line {lines_of[name]})")
        lines_of[name] = number
        cells.append(name)
    if not cells:
        raise CellError(f"the cell list {path} names no cell")
    return cells


# Truth tables and functions

def input_vectors(count):
    return list(itertools.product((0, 1), repeat=count))


def vector_text(inputs, vector):
    return " ".join(f"{pin}={level}" for pin, level in zip(inputs, vector))


def logic_level(volts, vdd, where="output"):
    if volts > HIGH_FRACTION * vdd:
        return 1
    if volts < LOW_FRACTION * vdd:
        return 0
    raise CellError(f"{where}: {volts:.4g} V is not a logic level at VDD {vdd:g} V "
                    f"(0 below {LOW_FRACTION * vdd:.4g} V, 1 above {HIGH_FRACTION * vdd:.4g} V)")


def _check_table(cell, inputs, output, table):
    if len(set(inputs)) != len(inputs):
        raise CellError(f"{cell} {output}: an input is listed twice in {inputs}")
    expected = set(input_vectors(len(inputs)))
    keys = set(table)
    if keys != expected:
        wrong = sorted(keys - expected, key=repr) or sorted(expected - keys)
        raise CellError(f"{cell} {output}: the truth table does not hold exactly the {len(expected)} "
                        f"vectors of {', '.join(inputs) or 'no input'} (first odd one {wrong[0]})")
    for vector, level in table.items():
        if level not in (0, 1):
            raise CellError(f"{cell} {output}: level {level!r} at {vector_text(inputs, vector)} is not 0 or 1")


def sop_function(inputs, table):
    """A minimal sum of products in Liberty syntax."""
    order = {pin: index for index, pin in enumerate(inputs)}
    minterms = [list(vector) for vector in input_vectors(len(inputs)) if table[vector]]
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(inputs):
        return "1"
    expression = SOPform([sympy.Symbol(pin) for pin in inputs], minterms)
    terms = expression.args if isinstance(expression, sympy.Or) else (expression,)
    texts = []
    for term in terms:
        literals = term.args if isinstance(term, sympy.And) else (term,)
        keyed = []
        for literal in literals:
            if isinstance(literal, sympy.Not):
                keyed.append((order[literal.args[0].name], "!" + literal.args[0].name))
            else:
                keyed.append((order[literal.name], literal.name))
        keyed.sort()
        texts.append((keyed, "&".join(text for _, text in keyed)))
    texts.sort(key=lambda item: [(index, not text.startswith("!")) for index, text in item[0]])
    return " | ".join(text for _, text in texts)


def check_function(cell, inputs, output, table, expected):
    """Refuse a truth table that differs from a Liberty function at any vector."""
    from liberty.boolean_functions import parse_boolean_function

    _check_table(cell, inputs, output, table)
    if expected is None:
        raise CellError(f"{cell} {output}: the kit Liberty gives no function to compare with")
    try:
        expression = parse_boolean_function(expected)
    except Exception as error:
        raise CellError(f"{cell} {output}: cannot read the function '{expected}': {error}") from None
    names = {symbol.name for symbol in expression.free_symbols}
    if not names <= set(inputs):
        raise CellError(f"{cell} {output}: the function '{expected}' uses {', '.join(sorted(names - set(inputs)))}, "
                        f"which is not an input")
    for vector in input_vectors(len(inputs)):
        mapping = {sympy.Symbol(pin): sympy.true if level else sympy.false for pin, level in zip(inputs, vector)}
        value = expression.xreplace(mapping)
        if value not in (sympy.true, sympy.false):
            raise CellError(f"{cell} {output}: the function '{expected}' does not reduce to a level")
        if int(bool(value)) != table[vector]:
            raise CellError(f"{cell} {output}: simulated {table[vector]} at {vector_text(inputs, vector)}, "
                            f"but '{expected}' gives {int(bool(value))}")


def arcs_from_truth(cell, inputs, output, truth):
    """Every input, side state pair in which the output follows the input."""
    _check_table(cell, inputs, output, truth)
    arcs = []
    for position, pin in enumerate(inputs):
        others = inputs[:position] + inputs[position + 1:]
        for state in input_vectors(len(others)):
            low = truth[state[:position] + (0,) + state[position:]]
            high = truth[state[:position] + (1,) + state[position:]]
            if low == high:
                continue
            sense = "positive_unate" if high == 1 else "negative_unate"
            arcs.append(CellArc(cell, pin, output, tuple(zip(others, state)), sense))
    return arcs


# Simulation

def truth_deck(info, models_path, netlist_path, corner):
    vdd = corner.voltage
    saves = " ".join(f"v({pin})" for pin in info.outputs)
    runs = []
    for vector in input_vectors(len(info.inputs)):
        for pin, level in zip(info.inputs, vector):
            runs.append(f"alter v{pin.lower()} dc = {vdd * level:g}")
        runs += ["op", f"write out.raw {saves}"]
    text = decks.render(
        "truth.sp",
        title=f"{info.name} truth table {corner.name}",
        models=models_path, netlist=netlist_path,
        temperature=f"{corner.temperature:g}",
        supplies=decks.supply_lines(info.supplies, vdd),
        inputs="\n".join(f"V{pin} {pin} 0 0" for pin in info.inputs),
        loads="\n".join(f"Cload_{pin} {pin} 0 {OUTPUT_LOAD}" for pin in info.outputs),
        ports=" ".join(info.ports), cell=info.name, runs="\n".join(runs),
    )
    deck = decks.Deck(info.name, text)
    deck.meta = {"vectors": 2 ** len(info.inputs), "outputs": list(info.outputs)}
    return deck


def read_levels(raw_path, deck):
    """Output voltages of every operating point, in vector order."""
    plots = rawfile.read_raw(raw_path, expect_plots=deck.meta["vectors"])
    levels = []
    for plot in plots:
        point = {}
        for pin in deck.meta["outputs"]:
            values = plot.vector(f"v({pin})")
            if len(values) != 1:
                raise rawfile.RawFileError(f"plot '{plot.plotname}' holds {len(values)} points, not one")
            point[pin] = float(values[0])
        levels.append(point)
    return levels


def _check_pins(info, kit_lib, path):
    pins = {}
    for group in kit_lib.cell(info.name).get_groups("pin"):
        pins[str(group.args[0]).strip('"')] = str(group["direction"]).strip('"')
    ours = {pin: "input" for pin in info.inputs} | {pin: "output" for pin in info.outputs}
    if pins != ours:
        raise CellError(f"{info.name}: the transistors give pins {ours}, but {path} lists {pins}")


def characterise_logic(kit, cells, lib_name, build_dir, workers=None, kit_lib=None):
    """Simulate the truth table of every cell and derive its functions and arcs."""
    corner = Corner.from_lib_name(lib_name)
    cells = list(cells)
    if len(set(cells)) != len(cells):
        raise CellError("a cell is listed twice")
    build_dir = Path(build_dir)
    subckts = _read_subckts(kit.cell_spice, cells)
    kit_lib = kit_lib or KitLiberty(kit, lib_name, cells)
    infos = {cell: parse_cell(subckts[cell], cell) for cell in cells}
    for info in infos.values():
        _check_pins(info, kit_lib, kit_lib.path)

    # write models and netlists
    models_path, _ = models.write_header(kit, build_dir / "models", corner.process)
    netlist_dir = build_dir / "logic" / "netlists"
    netlist_dir.mkdir(parents=True, exist_ok=True)
    deck_list = []
    for info in infos.values():
        netlist_path = netlist_dir / f"{info.name}.sp"
        netlist_path.write_text(f"* {info.name} as in the kit netlist\n{info.subckt}\n")
        deck_list.append(truth_deck(info, models_path.resolve(), netlist_path.resolve(), corner))

    # run one operating point a vector
    results = runner.run_decks(deck_list, build_dir / "logic", read_levels, workers=workers)

    # classify levels, then compare with the kit
    for cell, info in infos.items():
        vectors = input_vectors(len(info.inputs))
        for output in info.outputs:
            table = {}
            for vector, point in zip(vectors, results[cell]):
                where = f"{cell} {output} at {vector_text(info.inputs, vector) or 'the only state'}"
                table[vector] = logic_level(point[output], corner.voltage, where)
            check_function(cell, info.inputs, output, table, kit_lib.function(cell, output))
            info.truth[output] = table
            info.functions[output] = sop_function(info.inputs, table)
            check_function(cell, info.inputs, output, table, info.functions[output])
            info.arcs += arcs_from_truth(cell, info.inputs, output, table)
    return infos
