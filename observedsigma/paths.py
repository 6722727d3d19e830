# Timed paths
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, decks, liberty, measure, models, rawfile, runner
from .kit import Corner, Kit, KitError

PATH_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "path.tcl"
SIGMA_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "pocv_path.tcl"
STA_TIMEOUT_S = 300
TOP = "path_chain"
EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate")

LIMIT_PCT = 10.0
SLEWS = (0.05e-9, 0.5e-9)
LOAD = 5e-15
MIN_STAGES, MAX_STAGES = 3, 5
WORKERS = 4
STEP_S = 1e-12
SETTLE_S = 0.3e-9
MIN_MAX_TOLERANCE = 1e-6

# None asks check_paths for the chains that default_paths builds from the library
DEFAULT_PATHS = None

STA_LINE = re.compile(r"path (rise|fall) (max|min) (\S+)")
SIGMA_STAGE_LINE = re.compile(r"stage (rise|fall) (\d+) sigma (\S+)")
SIGMA_PATH_LINE = re.compile(r"path (rise|fall) arrival (\S+) sigma (\S+) quantile (\S+)")
WHEN_TERM = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)")


class PathError(Exception):
    def __init__(self, message, rows=None):
        super().__init__(message)
        self.rows = list(rows or [])


@dataclass
class Stage:
    cell: str
    input: str
    output: str
    side: dict[str, int] = field(default_factory=dict)

    def text(self):
        ties = ", ".join(f"{pin}={level}" for pin, level in self.side.items())
        return f"{self.cell} {self.input}->{self.output}" + (f" ({ties})" if ties else "")


@dataclass
class Chain:
    name: str
    stages: list[Stage]


@dataclass
class LibraryArc:
    input: str
    output: str
    side: dict[str, int]
    sense: str


@dataclass
class LibraryCell:
    name: str
    inputs: list[str]
    outputs: list[str]
    arcs: list[LibraryArc]


@dataclass
class Library:
    path: Path
    corner: Corner
    cells: dict[str, LibraryCell]
    thresholds: measure.Thresholds | None = None


@dataclass
class PathRun:
    name: str
    chain: Chain
    slew: float
    load: float


def when_levels(text, where):
    """Side levels of a Liberty when, which must be a plain product of pins."""
    if text is None or not liberty.plain(text):
        return {}
    levels = {}
    for term in liberty.plain(text).replace(" ", "").split("&"):
        match = WHEN_TERM.fullmatch(term)
        if not match:
            raise PathError(f"{where}: cannot read the when {liberty.plain(text)!r} as a product of pins")
        inverted, pin = match.groups()
        if pin in levels:
            raise PathError(f"{where}: the when {liberty.plain(text)!r} names {pin} twice")
        levels[pin] = 0 if inverted else 1
    return levels


def when_text(side):
    return "&".join(("" if level else "!") + pin for pin, level in side.items())


# Library reading

def read_library(lib_path):
    """The library's cells and their arcs with side levels, leaving out default arcs.

    A cell with more than one input carries an arc without when only as the default
    beside its conditional arcs. OpenSTA drops it once the case analysis satisfies a
    when, so a stage never uses one.
    """
    try:
        library = liberty.read_library(lib_path)
        thresholds = library.header.thresholds
    except liberty.LibertyError as error:
        raise PathError(str(error)) from None
    try:
        corner = Corner.from_lib_name(library.header.operating_conditions["name"])
    except KitError as error:
        raise PathError(f"{library.path}: {error}") from None

    # collect pins and conditional arcs
    library_cells = {}
    for name, cell in library.cells.items():
        for pin in cell.pins:
            if pin.direction not in ("input", "output"):
                raise PathError(f"{library.path}: {name} pin {pin.name} has direction {pin.direction!r}")
        arcs = []
        for pin in cell.pins:
            for arc in pin.arcs:
                if not arc.when and len(cell.inputs) > 1:
                    continue
                where = f"{library.path}: {name} arc to {pin.name}"
                arcs.append(LibraryArc(arc.related_pin, pin.name, when_levels(arc.when, where), arc.timing_sense))
        library_cells[name] = LibraryCell(name, cell.inputs, cell.outputs, arcs)
    return Library(library.path, corner, library_cells, thresholds)


def stage_arc(library, stage, position):
    """The one Liberty arc that a stage uses, found by its input, output and side levels."""
    where = f"stage {position} ({stage.text()})"
    cell = library.cells.get(stage.cell)
    if cell is None:
        raise PathError(f"{where}: {library.path} has no cell {stage.cell}")
    if stage.input not in cell.inputs:
        raise PathError(f"{where}: {stage.cell} has no input {stage.input}")
    if stage.output not in cell.outputs:
        raise PathError(f"{where}: {stage.cell} has no output {stage.output}")
    others = [pin for pin in cell.inputs if pin != stage.input]
    if sorted(stage.side) != sorted(others):
        raise PathError(f"{where}: the tied inputs ({', '.join(sorted(stage.side)) or 'none'}) are not "
                        f"the other inputs of {stage.cell} ({', '.join(others) or 'none'})")
    for pin, level in stage.side.items():
        if level not in (0, 1):
            raise PathError(f"{where}: {pin} is tied to {level!r}, not 0 or 1")

    matches = [arc for arc in cell.arcs
               if arc.input == stage.input and arc.output == stage.output and arc.side == stage.side]
    if len(matches) != 1:
        raise PathError(f"{where}: {library.path} has {len(matches)} arcs with when "
                        f"'{when_text(stage.side)}', not one, so the side levels do not sensitise the stage")
    if matches[0].sense not in SENSES:
        raise PathError(f"{where}: the arc is {matches[0].sense}, so its output edge is unknown")
    return matches[0]


def default_paths(library):
    """Two chains of three to five stages, through the library's cells forwards and backwards.

    The forward chain enters each cell at its first arc and the backward chain at its
    last, so that the two chains use different inputs and side levels where a cell has
    more than one arc.
    """
    names = list(library.cells)
    if len(names) < 2:
        raise PathError(f"{library.path} holds {len(names)} cell, and a path needs at least two")
    length = min(MAX_STAGES, max(MIN_STAGES, len(names)))
    chains = []
    for name, order, pick in (("forward", names, 0), ("backward", names[::-1], -1)):
        stages = []
        for position in range(length):
            cell = library.cells[order[position % len(order)]]
            if not cell.arcs:
                raise PathError(f"{library.path}: {cell.name} has no timing arc")
            arc = cell.arcs[pick]
            stages.append(Stage(cell.name, arc.input, arc.output, dict(arc.side)))
        chains.append(Chain(name, stages))
    return chains


# OpenSTA

def write_netlist(stages, path):
    """A structural Verilog chain; returns the side ports and their levels."""
    nets = ["path_in"] + [f"n{index}" for index in range(1, len(stages))] + ["path_out"]
    cases = {}
    instances = []
    for index, stage in enumerate(stages, start=1):
        connections = {stage.input: nets[index - 1], stage.output: nets[index]}
        for pin, level in stage.side.items():
            port = f"s{index}_{pin}"
            cases[port] = level
            connections[pin] = port
        pins = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        instances.append(f"  {stage.cell} u{index} ({pins});")

    ports = ["path_in", *cases, "path_out"]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in ["path_in", *cases]]
    lines.append("  output path_out;")
    lines += [f"  wire {net};" for net in nets[1:-1]]
    lines += instances
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
    return cases


def parse_sta_output(text):
    """Path delay of each input edge in seconds, from the lines that sta/path.tcl prints."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = STA_LINE.fullmatch(line.strip())
        if not match:
            raise PathError(f"cannot read the OpenSTA line {line.strip()!r}")
        edge, delay_type, number = match.groups()
        try:
            seconds = float(number)
        except ValueError:
            raise PathError(f"'{number}' in the OpenSTA line {line.strip()!r} is not a number") from None
        if not math.isfinite(seconds) or seconds <= 0:
            raise PathError(f"the OpenSTA line {line.strip()!r} gives a delay that is not positive and finite")
        if (edge, delay_type) in values:
            raise PathError(f"OpenSTA gave two input-{edge} {delay_type} paths")
        values[(edge, delay_type)] = seconds

    # Take the max delay, and require the min to agree, because a second enabled arc
    # in any stage would make them differ.
    delays = {}
    for edge in EDGES:
        for delay_type in ("max", "min"):
            if (edge, delay_type) not in values:
                raise PathError(f"OpenSTA gave no input-{edge} {delay_type} path")
        longest, shortest = values[(edge, "max")], values[(edge, "min")]
        if longest - shortest > MIN_MAX_TOLERANCE * longest:
            raise PathError(f"input {edge}: OpenSTA gives {longest:.6g} s max and {shortest:.6g} s min, "
                            f"so more than one arc of some stage is enabled")
        delays[edge] = longest
    return delays


def parse_sigma_output(text, stages):
    """Mean delay, sigma and stage sigmas of each input edge, from the lines of sta/pocv_path.tcl.

    OpenSTA's arrival is the mean plus its POCV quantile times the sigma, so the mean
    is taken back out of it.
    """
    found = {edge: {"stages": []} for edge in EDGES}
    for line in text.splitlines():
        if not line.strip():
            continue
        stage_match = SIGMA_STAGE_LINE.fullmatch(line.strip())
        path_match = SIGMA_PATH_LINE.fullmatch(line.strip())
        try:
            if stage_match:
                edge, number, sigma = stage_match.groups()
                found[edge]["stages"].append(float(sigma))
            elif path_match:
                edge, arrival, sigma, quantile = path_match.groups()
                if "delay" in found[edge]:
                    raise PathError(f"OpenSTA gave two input-{edge} paths")
                found[edge]["arrival"], found[edge]["sigma"] = float(arrival), float(sigma)
                found[edge]["quantile"] = float(quantile)
                found[edge]["delay"] = found[edge]["arrival"] - found[edge]["quantile"] * found[edge]["sigma"]
            else:
                raise PathError(f"cannot read the OpenSTA line {line.strip()!r}")
        except ValueError:
            raise PathError(f"the OpenSTA line {line.strip()!r} holds a value that is not a number") from None
    for edge, values in found.items():
        if "delay" not in values:
            raise PathError(f"OpenSTA gave no input-{edge} path")
        if len(values["stages"]) != stages:
            raise PathError(f"input {edge}: OpenSTA gave the sigma of {len(values['stages'])} of {stages} stages, "
                            f"so the library lacks LVF sigma on the path")
        unsigned = [number for number, sigma in enumerate(values["stages"], start=1) if sigma == 0]
        if unsigned:
            raise PathError(f"input {edge}: OpenSTA gives stage {unsigned[0]} a sigma of 0, so the library "
                            f"lacks LVF sigma on the path")
        numbers = [values["arrival"], values["delay"], values["sigma"], *values["stages"]]
        if not all(math.isfinite(number) and number > 0 for number in numbers):
            raise PathError(f"input {edge}: OpenSTA gave a delay or sigma that is not positive and finite")
    return found


def run_sta(lib_path, netlist_path, cases, slew, load, sta="sta", script=PATH_SCRIPT, parse=None):
    parse = parse or parse_sta_output
    program = shutil.which(sta)
    if program is None:
        raise PathError(f"OpenSTA ('{sta}') is not on PATH")
    if not script.is_file():
        raise PathError(f"the path script {script} is missing")
    environment = dict(os.environ, LIBERTY_FILE=str(Path(lib_path).resolve()),
                       CHAIN_NETLIST=str(Path(netlist_path).resolve()), CHAIN_TOP=TOP,
                       CHAIN_SLEW=f"{slew:.9e}", CHAIN_LOAD=f"{load:.9e}",
                       CHAIN_CASES=" ".join(f"{port}={level}" for port, level in cases.items()))
    command = [program, "-no_init", "-no_splash", "-exit", str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA took over {STA_TIMEOUT_S} s on {netlist_path}") from None
    output = result.stdout + result.stderr
    Path(netlist_path).with_suffix(".log").write_text(output)
    if result.returncode != 0:
        lines = output.strip().splitlines()
        raise PathError(f"OpenSTA exited with {result.returncode} on {netlist_path}: "
                        f"{lines[-1] if lines else 'no output'}")
    try:
        return parse(output)
    except PathError as error:
        raise PathError(f"{netlist_path}: {error}") from None


# ngspice

def output_edges(senses):
    """Output edge of the path for each input edge."""
    edges = {}
    for edge in EDGES:
        out = edge
        for sense in senses:
            out = cells.output_edge(sense, out)
        edges[edge] = out
    return edges


def instance_line(index, stage, info, nets):
    connections = {stage.input: nets[index - 1], stage.output: nets[index]}
    for pin, level in stage.side.items():
        connections[pin] = "VPWR" if level else "VGND"
    for supply in info.supplies:
        connections[supply] = supply
    for output in info.outputs:
        connections.setdefault(output, f"u{index}_{output}")
    return f"X{index} {' '.join(connections[port] for port in info.ports)} {stage.cell}"


def path_deck(run, infos, senses, corner, models_path, netlist_path, sta_delays, thresholds):
    stages = run.chain.stages
    vdd = corner.voltage
    nets = ["path_in"] + [f"n{index}" for index in range(1, len(stages))] + ["path_out"]

    # Size the run from the OpenSTA delay, which only sets how long it lasts.
    ramp = max(thresholds.ramp_time(run.slew, edge) for edge in EDGES)
    stop = decks.EDGE_START_S + ramp + 3 * max(sta_delays.values()) + SETTLE_S

    runs = []
    for edge in EDGES:
        runs += [f"alter @vpath_in[pwl] = [ {decks.ramp_source(edge, vdd, run.slew, thresholds)} ]",
                 f"tran {STEP_S:g} {stop:.6g} 0 {STEP_S:g}",
                 "write out.raw v(path_in) v(path_out)"]
    lines = [
        f"* {run.name} {corner.name}",
        f'.include "{models_path}"',
        f'.include "{netlist_path}"',
        ".param MC_MM_SWITCH=0",
        f".temp {corner.temperature:g}",
        "",
        "* supplies",
        decks.supply_lines(cells.SUPPLIES, vdd),
        "",
        "* stimulus and load",
        f"Vpath_in path_in 0 PWL({decks.ramp_source('rise', vdd, run.slew, thresholds)})",
        f"Cload path_out 0 {run.load:g}",
        "",
        "* stages",
        *(instance_line(index, stage, infos[stage.cell], nets) for index, stage in enumerate(stages, start=1)),
        "",
        ".control",
        "set filetype=binary",
        "set appendwrite",
        "set num_threads=1",
        *runs,
        ".endc",
        ".end",
    ]
    deck = decks.Deck(run.name, "\n".join(lines) + "\n")
    deck.meta = {"vdd": vdd, "out_edges": output_edges(senses), "thresholds": thresholds}
    return deck


def parse_path(raw_path, deck):
    """Delay from path_in to path_out for each input edge, at the library's thresholds."""
    vdd = deck.meta["vdd"]
    plots = rawfile.read_raw(raw_path, expect_plots=len(EDGES))
    delays = {}
    for plot, edge in zip(plots, EDGES):
        time_axis = plot.vector("time")
        vin = plot.vector("v(path_in)")
        vout = plot.vector("v(path_out)")
        out = deck.meta["out_edges"][edge]

        # require a full swing the right way, so that every stage was sensitised
        start = cells.logic_level(vout[0], vdd, f"input {edge}: path_out at the start")
        end = cells.logic_level(vout[-1], vdd, f"input {edge}: path_out at the end")
        if (start, end) != ((0, 1) if out == "rise" else (1, 0)):
            raise PathError(f"input {edge}: path_out goes from {start} to {end}, not a {out} edge")

        thresholds = deck.meta["thresholds"]
        input_time = measure.crossing(time_axis, vin, thresholds.input(edge) * vdd, edge)
        output_time = measure.crossing(time_axis, vout, thresholds.output(out) * vdd, out, start=time_axis[0])
        delays[edge] = output_time - input_time
    return delays


# Comparison

def error_pct(sta_s, spice_s):
    if not (math.isfinite(spice_s) and spice_s > 0):
        raise PathError(f"the ngspice delay {spice_s!r} is not positive and finite")
    return 100.0 * (sta_s - spice_s) / spice_s


def misses(rows, limit_pct=LIMIT_PCT):
    """Rows whose OpenSTA delay lies more than limit_pct from ngspice, either way."""
    return [row for row in rows if not abs(row["error_pct"]) <= limit_pct]


def shifted_netlists(pattern, infos):
    """The cells' subcircuits from shifted netlists such as build/doe/node_+1_+1/netlists/{cell}.sp,
    followed once by the device wrappers that every one of them carries."""
    parts, wrappers = [], None
    for name, info in infos.items():
        path = Path(str(pattern).replace("{cell}", name))
        try:
            lines = cells.netlist_lines(path)
            subckt = cells.subckt_lines(lines, name, path)
        except cells.CellError as error:
            raise PathError(str(error)) from None
        if subckt[0].split()[2:] != info.ports:
            raise PathError(f"{path}: {name} has ports {subckt[0].split()[2:]}, the kit's are {info.ports}")
        devices = sum(1 for line in subckt if line.strip()[:1] in "Xx")
        if devices != len(info.devices):
            raise PathError(f"{path}: {name} has {devices} devices, the kit's netlist {len(info.devices)}")
        start = lines.index(subckt[-1], lines.index(subckt[0]))
        rest = "\n".join(lines[start + 1:]).strip()
        if not rest:
            raise PathError(f"{path} holds no device wrappers after {name}")
        if wrappers is not None and rest != wrappers:
            raise PathError(f"{path} carries other device wrappers than the other cells' netlists")
        wrappers = rest
        parts.append("\n".join(subckt))
    return "\n\n".join(parts) + "\n\n" + wrappers + "\n"


def time_runs(library, runs, work_dir, workers=WORKERS, log=print, netlist=None):
    """OpenSTA and ngspice delays of every run, {run name: {edge: (sta_s, spice_s)}}.

    netlist names shifted netlists by a pattern with {cell}; without it the cells are
    simulated on the kit's netlists.
    """
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise PathError("two path runs share a name")

    # check every stage against the library before running anything
    senses = {}
    for run in runs:
        if not run.chain.stages:
            raise PathError(f"{run.name} has no stages")
        if not (run.slew > 0 and run.load > 0):
            raise PathError(f"{run.name}: slew {run.slew!r} and load {run.load!r} must be positive")
        senses[run.name] = [stage_arc(library, stage, position).sense
                            for position, stage in enumerate(run.chain.stages, start=1)]

    # read the kit's netlists and check their pins against the library
    try:
        kit = Kit.find()
        if netlist is None:
            models_path, _ = models.write_header(kit, work_dir / "models", library.corner.process)
        else:
            models_path, _ = models.write_parameters(kit, work_dir / "models", library.corner.process)
        infos = {}
        for run in runs:
            for stage in run.chain.stages:
                if stage.cell not in infos:
                    infos[stage.cell] = cells.parse_cell(cells.read_subckt(kit, stage.cell), stage.cell)
    except (KitError, cells.CellError) as error:
        raise PathError(str(error)) from None
    for name, info in infos.items():
        cell = library.cells[name]
        if sorted(info.inputs) != sorted(cell.inputs) or sorted(info.outputs) != sorted(cell.outputs):
            raise PathError(f"{name}: the kit netlist has pins {info.inputs} to {info.outputs}, "
                            f"but {library.path} has {cell.inputs} to {cell.outputs}")
    netlist_path = work_dir / "cells.sp"
    if netlist is None:
        netlist_path.write_text("* path cells as in the kit netlist\n"
                                + "\n".join(info.subckt for info in infos.values()) + "\n")
    else:
        netlist_path.write_text(f"* path cells from {netlist}\n" + shifted_netlists(netlist, infos))

    # time each run in OpenSTA, then build its deck
    sta_delays, deck_list = {}, []
    for run in runs:
        log(f"paths: OpenSTA on {run.name}")
        verilog = work_dir / "sta" / f"{run.name}.v"
        verilog.parent.mkdir(parents=True, exist_ok=True)
        cases = write_netlist(run.chain.stages, verilog)
        sta_delays[run.name] = run_sta(library.path, verilog, cases, run.slew, run.load)
        deck_list.append(path_deck(run, infos, senses[run.name], library.corner, models_path.resolve(),
                                   netlist_path.resolve(), sta_delays[run.name], library.thresholds))

    # simulate every run
    log(f"paths: ngspice on {len(deck_list)} runs")
    try:
        spice_delays = runner.run_decks(deck_list, work_dir / "spice", parse_path,
                                        workers=min(workers, len(deck_list)))
    except runner.RunError as error:
        raise PathError(str(error)) from None
    return {run.name: {edge: (sta_delays[run.name][edge], spice_delays[run.name][edge]) for edge in EDGES}
            for run in runs}


def time_path(lib_path, stages, slew, load, work_dir):
    """OpenSTA and ngspice delays of one chain, {"rise": (sta_s, spice_s), "fall": (...)} by input edge."""
    library = read_library(lib_path)
    run = PathRun("path", Chain("path", list(stages)), float(slew), float(load))
    return time_runs(library, [run], work_dir, workers=1)[run.name]


def check_paths(lib_path, work_dir, paths=DEFAULT_PATHS, slews=SLEWS, load=LOAD, workers=WORKERS, log=print,
                netlist=None):
    """Time every chain at every slew, and raise PathError naming every edge past LIMIT_PCT."""
    library = read_library(lib_path)
    chains = default_paths(library) if paths is None else list(paths)
    if not chains:
        raise PathError("no path to time")
    for chain in chains:
        log(f"paths: {chain.name}: " + ", ".join(stage.text() for stage in chain.stages))
    runs = [PathRun(f"{chain.name}__{slew * 1e12:g}ps", chain, float(slew), float(load))
            for chain in chains for slew in slews]
    timed = time_runs(library, runs, work_dir, workers, log, netlist)

    # compare per edge
    rows = []
    for run in runs:
        for edge in EDGES:
            sta_s, spice_s = timed[run.name][edge]
            rows.append({"path": run.chain.name, "slew": run.slew, "load": run.load, "edge": edge,
                         "sta": sta_s, "spice": spice_s, "error_pct": error_pct(sta_s, spice_s)})
    missed = misses(rows)
    if missed:
        listed = "; ".join(f"{row['path']} at {row['slew'] * 1e12:g} ps, input {row['edge']}: "
                           f"{row['error_pct']:+.2f} %" for row in missed)
        raise PathError(f"{len(missed)} of {len(rows)} path delays lie over {LIMIT_PCT:g} % from ngspice: "
                        f"{listed}", rows)
    return rows


def path_sigma(lib_path, work_dir, chain=None, slew=SLEWS[-1], load=LOAD):
    """OpenSTA's delay and sigma of one chain in its normal POCV mode, by input edge."""
    library = read_library(lib_path)
    chain = chain or default_paths(library)[0]
    for position, stage in enumerate(chain.stages, start=1):
        stage_arc(library, stage, position)
    verilog = Path(work_dir) / "sigma" / f"{chain.name}.v"
    verilog.parent.mkdir(parents=True, exist_ok=True)
    cases = write_netlist(chain.stages, verilog)
    found = run_sta(library.path, verilog, cases, slew, load, script=SIGMA_SCRIPT,
                    parse=lambda text: parse_sigma_output(text, len(chain.stages)))
    return chain, found


def format_rows(rows):
    lines = [f"{'path':<12} {'slew ps':>8} {'edge':<5} {'sta ps':>9} {'spice ps':>9} {'error %':>8}"]
    for row in rows:
        lines.append(f"{row['path']:<12} {row['slew'] * 1e12:>8.0f} {row['edge']:<5} {row['sta'] * 1e12:>9.2f} "
                     f"{row['spice'] * 1e12:>9.2f} {row['error_pct']:>+8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m observedsigma.paths",
                                     description="Compare OpenSTA path delays on a written library with ngspice.")
    parser.add_argument("lib", help="Liberty file to check")
    parser.add_argument("--work", help="folder for netlists, decks and logs (default: a temporary folder)")
    parser.add_argument("--netlist", help="shifted netlists to simulate, such as "
                                          "build/doe/node_+1_+1/netlists/{cell}.sp (default: the kit's)")
    parser.add_argument("--sigma", action="store_true",
                        help="print OpenSTA's path sigma from the LVF tables instead, without ngspice")
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="paths_") as scratch:
        if arguments.sigma:
            try:
                chain, found = path_sigma(arguments.lib, arguments.work or scratch)
            except PathError as error:
                print(f"paths: {error}", file=sys.stderr)
                return 1
            print(f"paths: {chain.name}: " + ", ".join(stage.text() for stage in chain.stages)
                  + f", {SLEWS[-1] * 1e12:g} ps input slew, {LOAD * 1e15:g} fF load, sta_pocv_mode normal")
            for edge, values in found.items():
                stages = ", ".join(f"{sigma * 1e12:.3f}" for sigma in values["stages"])
                print(f"paths: input {edge}: mean delay {values['delay'] * 1e12:.2f} ps, sigma "
                      f"{values['sigma'] * 1e12:.3f} ps (stages {stages} ps), arrival "
                      f"{values['arrival'] * 1e12:.2f} ps at {values['quantile']:g} sigma")
            return 0
        try:
            rows = check_paths(arguments.lib, arguments.work or scratch, netlist=arguments.netlist)
        except PathError as error:
            if error.rows:
                print(format_rows(error.rows))
            print(f"paths: {error}", file=sys.stderr)
            if not arguments.work:
                print("paths: the temporary folder is gone, so give --work DIR to keep decks and logs",
                      file=sys.stderr)
            return 1
    print(format_rows(rows))
    print(f"paths: every delay lies within {LIMIT_PCT:g} % of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
