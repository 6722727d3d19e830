# Timed paths
import argparse
import math
import numbers
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, decks, liberty, measure, models, rawfile, runner, sampling, stats
from .kit import Corner, Kit, KitError
from .stage import LEFT_OUT_KEY, StageError, read_left_out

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

# The Monte Carlo's seeds lie far from the nodes' (11 on) and the check's (1,000,001 on),
# so that it is independent of the prediction.
MC_SAMPLES = 200
MC_SEED = 2_000_001
MC_STEPS = sampling.STEPS
MC_RELTOL = 1e-3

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
    sigma: bool = False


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
                arcs.append(LibraryArc(arc.related_pin, pin.name, when_levels(arc.when, where), arc.timing_sense,
                                       all(table in arc.tables for table in liberty.SIGMA_TABLES.values())))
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


def default_paths(library, sigma=False):
    """Two chains of three to five stages, through the library's cells forwards and backwards.

    The forward chain enters each cell at its first arc and the backward chain at its
    last, so that the two chains use different inputs and side levels where a cell has
    more than one arc. With sigma, each cell is entered only at arcs that carry sigma
    tables, because an arc without them adds no sigma to the path.
    """
    names = list(library.cells)
    # a library for use may hold a single cell, whose chain repeats it
    if not names:
        raise PathError(f"{library.path} holds no cell, so it has no path")
    length = min(MAX_STAGES, max(MIN_STAGES, len(names)))
    chains = []
    for name, order, pick in (("forward", names, 0), ("backward", names[::-1], -1)):
        stages = []
        for position in range(length):
            cell = library.cells[order[position % len(order)]]
            usable = [arc for arc in cell.arcs if arc.sigma] if sigma else cell.arcs
            if not usable:
                raise PathError(f"{library.path}: {cell.name} has no timing arc"
                                + (" with sigma tables" if sigma else ""))
            arc = usable[pick]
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


def path_deck(run, infos, senses, corner, models_path, netlist_path, sta_delays, thresholds, mismatch=0,
              seed=None, steps=None):
    """Both input edges of a chain in one deck; mismatch, a seed and steps make it a Monte Carlo sample."""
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
        f".param MC_MM_SWITCH={mismatch}",
        *([f".option seed={seed}"] if seed is not None else []),
        f".temp {corner.temperature:g}",
        *([f".option reltol={MC_RELTOL:g} chgtol={steps.chgtol:g} trtol={steps.trtol:g}"] if steps else []),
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


def path_cells(library, names, work_dir, netlist=None):
    """The kit's cell information, the models and one netlist of the named cells, with pins checked
    against the library.

    netlist names shifted netlists by a pattern with {cell}; without it the cells are
    simulated on the kit's netlists.
    """
    work_dir = Path(work_dir)
    try:
        kit = Kit.find()
        if netlist is None:
            models_path, _ = models.write_header(kit, work_dir / "models", library.corner.process)
        else:
            models_path, _ = models.write_parameters(kit, work_dir / "models", library.corner.process)
        infos = {}
        for name in names:
            if name not in infos:
                infos[name] = cells.parse_cell(cells.read_subckt(kit, name), name)
    except (KitError, cells.CellError) as error:
        raise PathError(str(error)) from None
    for name, info in infos.items():
        cell = library.cells[name]
        if sorted(info.inputs) != sorted(cell.inputs) or sorted(info.outputs) != sorted(cell.outputs):
            raise PathError(f"{name}: the kit netlist has pins {info.inputs} to {info.outputs}, "
                            f"but {library.path} has {cell.inputs} to {cell.outputs}")

    # write the cells once for every deck
    netlist_path = work_dir / "cells.sp"
    if netlist is None:
        netlist_path.write_text("* path cells as in the kit netlist\n"
                                + "\n".join(info.subckt for info in infos.values()) + "\n")
    else:
        netlist_path.write_text(f"* path cells from {netlist}\n" + shifted_netlists(netlist, infos))
    return infos, models_path.resolve(), netlist_path.resolve()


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
    infos, models_path, netlist_path = path_cells(library, [stage.cell for run in runs for stage in run.chain.stages],
                                                  work_dir, netlist)

    # time each run in OpenSTA, then build its deck
    sta_delays, deck_list = {}, []
    for run in runs:
        log(f"paths: OpenSTA on {run.name}")
        verilog = work_dir / "sta" / f"{run.name}.v"
        verilog.parent.mkdir(parents=True, exist_ok=True)
        cases = write_netlist(run.chain.stages, verilog)
        sta_delays[run.name] = run_sta(library.path, verilog, cases, run.slew, run.load)
        deck_list.append(path_deck(run, infos, senses[run.name], library.corner, models_path, netlist_path,
                                   sta_delays[run.name], library.thresholds))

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
    chain = chain or default_paths(library, sigma=True)[0]
    for position, stage in enumerate(chain.stages, start=1):
        stage_arc(library, stage, position)
    verilog = Path(work_dir) / "sigma" / f"{chain.name}.v"
    verilog.parent.mkdir(parents=True, exist_ok=True)
    cases = write_netlist(chain.stages, verilog)
    found = run_sta(library.path, verilog, cases, slew, load, script=SIGMA_SCRIPT,
                    parse=lambda text: parse_sigma_output(text, len(chain.stages)))
    return chain, found


# Path sigma against a transistor-level Monte Carlo

@dataclass
class MonteCarlo:
    samples: dict[str, list[float]]
    reference: dict[str, float]
    seed: int
    transients: int
    seconds: float
    core_seconds: float


@dataclass
class SigmaCheck:
    library: Path
    chain: Chain
    slew: float
    load: float
    netlist: str | None
    found: dict
    monte_carlo: MonteCarlo
    rows: list[dict]
    left_out: dict[str, dict[str, str]]


def mismatch_decks(run, infos, senses, corner, models_path, netlist_path, sizes, thresholds, samples, seed):
    """The chain's reference deck without mismatch, then one deck a sample with seed + k."""
    deck_list = []
    for number in [None, *range(samples)]:
        name = f"{run.name}__reference" if number is None else f"{run.name}__sample{number}"
        deck = path_deck(PathRun(name, run.chain, run.slew, run.load), infos, senses, corner, models_path,
                         netlist_path, sizes, thresholds, mismatch=0 if number is None else 1,
                         seed=seed + (number or 0), steps=MC_STEPS)
        deck.meta["sample"] = number
        deck_list.append(deck)
    return deck_list


def refused_path_samples(samples, reference):
    """Sample numbers whose delays at every input edge equal the reference within SAME_RELATIVE."""
    refused = []
    for number, delays in sorted(samples.items()):
        if all(abs(delays[edge] - reference[edge]) <= sampling.SAME_RELATIVE * abs(reference[edge])
               for edge in EDGES):
            refused.append(number)
    return refused


def path_monte_carlo(library, chain, slew, load, work_dir, sizes, netlist=None, samples=MC_SAMPLES, seed=MC_SEED,
                     workers=WORKERS, log=print):
    """Path delays of a chain under mismatch in ngspice, by input edge, and of a reference run without it.

    sizes gives a delay of each input edge, which only sets how long a run lasts.
    """
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    if samples < stats.MIN_SAMPLES:
        raise PathError(f"{samples} samples, and the kurtosis of a sigma needs at least {stats.MIN_SAMPLES}")
    if not chain.stages:
        raise PathError(f"{chain.name} has no stages")
    if not (slew > 0 and load > 0):
        raise PathError(f"{chain.name}: slew {slew!r} and load {load!r} must be positive")
    senses = [stage_arc(library, stage, position).sense for position, stage in enumerate(chain.stages, start=1)]
    infos, models_path, netlist_path = path_cells(library, [stage.cell for stage in chain.stages], work_dir, netlist)

    # build the reference and sample decks
    run = PathRun(chain.name, chain, float(slew), float(load))
    deck_list = mismatch_decks(run, infos, senses, library.corner, models_path, netlist_path, sizes,
                               library.thresholds, samples, seed)
    transients = len(deck_list) * len(EDGES)
    log(f"paths: Monte Carlo of {chain.name}, {samples} samples from seed {seed} and a reference without "
        f"mismatch, {transients} transients on {min(workers, len(deck_list))} workers")

    # run them, one ngspice thread a worker
    tenth = max(1, len(deck_list) // 10)

    def progress(done, total, name):
        if done % tenth == 0 or done == total:
            log(f"paths: {done} of {total} decks done")

    started, before = time.time(), os.times()
    try:
        results = runner.run_decks(deck_list, work_dir / "monte_carlo", parse_path,
                                   workers=min(workers, len(deck_list)), progress=progress)
    except runner.RunError as error:
        raise PathError(str(error)) from None
    after = os.times()
    core_seconds = (after.children_user + after.children_system) - (before.children_user + before.children_system)

    # a sample that equals the run without mismatch did not get its mismatch
    reference = results[deck_list[0].name]
    by_sample = {deck.meta["sample"]: results[deck.name] for deck in deck_list[1:]}
    refused = refused_path_samples(by_sample, reference)
    if refused:
        listed = ", ".join(f"sample {number} (seed {seed + number})" for number in refused)
        raise PathError(f"{len(refused)} of {samples} samples equal the reference without mismatch within "
                        f"{sampling.SAME_RELATIVE:g}, so their mismatch was not applied: {listed}")
    return MonteCarlo({edge: [by_sample[number][edge] for number in range(samples)] for edge in EDGES},
                      reference, seed, transients, round(time.time() - started, 1), round(core_seconds, 1))


def sigma_comparison(sta_sigmas, samples):
    """One row an input edge: OpenSTA's path sigma against the Monte Carlo's, within the figure of a sampled sigma.

    Both inputs are keyed by input edge, and each edge meets only its own name. The
    bound is z x sqrt(2) x s x sigma_MC, with s the relative standard error of sigma_MC
    from its kurtosis and z for the comparisons of every input edge.
    """
    for what, given in (("OpenSTA", sta_sigmas), ("Monte Carlo", samples)):
        if not isinstance(given, dict):
            raise PathError(f"the {what} figures are not keyed by input edge")
        unknown = sorted(str(edge) for edge in given if edge not in EDGES)
        if unknown:
            raise PathError(f"the {what} figures name the input edge {unknown[0]!r}, not rise or fall")
        missing = [edge for edge in EDGES if edge not in given]
        if missing:
            raise PathError(f"the {what} figures have no input-{missing[0]} edge")

    z = stats.family_z(len(EDGES))
    rows = []
    for edge in EDGES:
        sta = sta_sigmas[edge]
        if isinstance(sta, bool) or not isinstance(sta, numbers.Real) or not (math.isfinite(sta) and sta > 0):
            raise PathError(f"input {edge}: the OpenSTA sigma {sta!r} is not positive and finite")
        try:
            values = np.asarray(samples[edge], dtype=float)
        except (TypeError, ValueError):
            raise PathError(f"input {edge}: a Monte Carlo delay is not a number") from None
        if values.ndim != 1:
            raise PathError(f"input {edge}: the Monte Carlo delays are not one list")
        try:
            figures = stats.moments(values, f"input {edge} Monte Carlo")
            relative = stats.relative_sigma_error(figures["n"], figures["kurtosis"])
        except StageError as error:
            raise PathError(str(error)) from None
        bound = stats.sigma_figure(figures["sigma"], relative, z)
        difference = float(sta) - figures["sigma"]
        rows.append({"edge": edge, "sta_sigma": float(sta), "mc_sigma": figures["sigma"], "mc_mean": figures["mean"],
                     "samples": figures["n"], "kurtosis": figures["kurtosis"], "relative_error": relative, "z": z,
                     "bound": bound, "difference": difference, "share": abs(difference) / bound,
                     "passes": bool(abs(difference) <= bound)})
    return rows


def stage_arc_name(stage, inputs=None):
    """The project's name of a stage's arc, such as xnor3_1__A__X__B_0_C_0, side pins in the cell's input order."""
    order = [pin for pin in (inputs or stage.side) if pin in stage.side]
    side = tuple((pin, stage.side[pin]) for pin in order)
    return cells.CellArc(stage.cell, stage.input, stage.output, side, "").name


def chain_left_out(chain, left_out, library=None):
    """{arc name: {gate: reason}} of the chain's arcs that a pending list leaves out, for any gate."""
    found = {}
    for stage in chain.stages:
        inputs = library.cells[stage.cell].inputs if library is not None else None
        name = stage_arc_name(stage, inputs)
        if name in left_out:
            found[name] = left_out[name]
    return found


def read_pending(path, key=LEFT_OUT_KEY):
    """Left-out arcs of a pending list, as the check reads them."""
    try:
        return read_left_out(path, key)
    except StageError as error:
        raise PathError(str(error)) from None


def sigma_verdict(rows, left_out):
    """Exit status and closing line: a miss fails unless an arc of the chain is left out."""
    if sorted(row["edge"] for row in rows) != sorted(EDGES):
        return 1, f"the comparison holds the input edges {[row['edge'] for row in rows]}, not rise and fall"
    missed = [row["edge"] for row in rows if row["passes"] is not True]
    tally = (f"input {' and '.join(missed)} {'misses' if len(missed) == 1 else 'miss'} the bound"
             if missed else "every input edge lies within its bound")
    if left_out:
        arcs = ", ".join(f"{name} ({', '.join(sorted(gates))})" for name, gates in left_out.items())
        return 0, (f"{tally}; this comparison did not gate, because the chain's arcs {arcs} are left out of the "
                   f"library for use")
    if missed:
        return 1, f"{tally}, so the predicted path sigma fails"
    return 0, tally


def compare_path_sigma(lib_path, work_dir, netlist=None, samples=MC_SAMPLES, seed=MC_SEED, left_out_path=None,
                       chain=None, slew=SLEWS[-1], load=LOAD, workers=WORKERS, log=print, left_out_key=LEFT_OUT_KEY):
    """OpenSTA's POCV path sigma of a chain against a Monte Carlo of it in ngspice, by input edge."""
    left_out = read_pending(left_out_path, left_out_key) if left_out_path else {}
    library = read_library(lib_path)
    chain, found = path_sigma(lib_path, work_dir, chain, slew, load)
    log(f"paths: {chain.name}: " + ", ".join(stage.text() for stage in chain.stages))
    for edge in EDGES:
        log(f"paths: OpenSTA input {edge}: mean delay {found[edge]['delay'] * 1e12:.2f} ps, "
            f"sigma {found[edge]['sigma'] * 1e12:.3f} ps")

    # simulate the chain under mismatch and compare per edge
    sizes = {edge: found[edge]["delay"] for edge in EDGES}
    monte_carlo = path_monte_carlo(library, chain, slew, load, work_dir, sizes, netlist, samples, seed, workers, log)
    rows = sigma_comparison({edge: found[edge]["sigma"] for edge in EDGES}, monte_carlo.samples)
    return SigmaCheck(library.path, chain, float(slew), float(load), netlist, found, monte_carlo, rows,
                      chain_left_out(chain, left_out, library))


def format_sigma_rows(rows):
    lines = [f"{'edge':<5} {'sta sigma ps':>12} {'mc sigma ps':>11} {'s':>6} {'z':>6} {'bound ps':>9} "
             f"{'sta-mc ps':>10} {'verdict':>7}"]
    for row in rows:
        lines.append(f"{row['edge']:<5} {row['sta_sigma'] * 1e12:>12.3f} {row['mc_sigma'] * 1e12:>11.3f} "
                     f"{row['relative_error']:>6.4f} {row['z']:>6.3f} {row['bound'] * 1e12:>9.3f} "
                     f"{row['difference'] * 1e12:>+10.3f} {'pass' if row['passes'] else 'miss':>7}")
    return "\n".join(lines)


def sigma_report(check, command, verdict):
    """A short markdown report of one path sigma comparison."""
    monte_carlo = check.monte_carlo
    stages = ", ".join(stage.text().removeprefix(f"{cells.LIBRARY}__") for stage in check.chain.stages)
    netlists = f"the shifted netlists `{check.netlist}`" if check.netlist else "the kit's netlists"
    last = monte_carlo.seed + len(monte_carlo.samples[EDGES[0]]) - 1
    table = ["| input edge | OpenSTA mean ps | MC mean ps | OpenSTA sigma ps | MC sigma ps | s | z | bound ps "
             "| difference ps | verdict |", "|---|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for row in check.rows:
        table.append(f"| {row['edge']} | {check.found[row['edge']]['delay'] * 1e12:.2f} | {row['mc_mean'] * 1e12:.2f} "
                     f"| {row['sta_sigma'] * 1e12:.3f} | {row['mc_sigma'] * 1e12:.3f} | {row['relative_error']:.4f} "
                     f"| {row['z']:.3f} | {row['bound'] * 1e12:.3f} | {row['difference'] * 1e12:+.3f} "
                     f"| {'pass' if row['passes'] else 'miss'} |")
    gated = "" if check.left_out else " It gated: a miss at either input edge fails the command."
    return f"""# Path sigma against a transistor-level Monte Carlo

Made by `{command}` on the library `{check.library.name}`.

The chain {check.chain.name} runs {stages} at {check.slew * 1e12:g} ps input slew and {check.load * 1e15:g} fF load. OpenSTA gives its sigma in sta_pocv_mode normal, the root sum of squares of the stage sigmas. ngspice runs the same chain on {netlists}, {len(monte_carlo.samples[EDGES[0]])} samples with seeds {monte_carlo.seed} to {last} and a reference run without mismatch, which every sample differs from; {monte_carlo.transients} transients, {monte_carlo.seconds:g} s, {monte_carlo.core_seconds:g} core-s.

{chr(10).join(table)}

The bound is z x sqrt(2) x s x sigma_MC, with s the relative standard error of the Monte Carlo sigma from its kurtosis and z for the {len(check.rows)} input edges compared.

{verdict[0].upper() + verdict[1:]}.{gated}
"""


def format_rows(rows):
    lines = [f"{'path':<12} {'slew ps':>8} {'edge':<5} {'sta ps':>9} {'spice ps':>9} {'error %':>8}"]
    for row in rows:
        lines.append(f"{row['path']:<12} {row['slew'] * 1e12:>8.0f} {row['edge']:<5} {row['sta'] * 1e12:>9.2f} "
                     f"{row['spice'] * 1e12:>9.2f} {row['error_pct']:>+8.2f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m observedsigma.paths",
                                     description="Compare OpenSTA path delays on a written library with ngspice.")
    parser.add_argument("lib", help="Liberty file to check")
    parser.add_argument("--work", help="folder for netlists, decks and logs (default: a temporary folder)")
    parser.add_argument("--netlist", help="shifted netlists to simulate, such as "
                                          "build/doe/node_+1_+1/netlists/{cell}.sp (default: the kit's)")
    parser.add_argument("--sigma", action="store_true",
                        help="print OpenSTA's path sigma from the LVF tables instead, without ngspice")
    parser.add_argument("--monte-carlo", action="store_true",
                        help="with --sigma, compare that sigma per input edge with a Monte Carlo of the chain in "
                             "ngspice, and fail on a miss")
    parser.add_argument("--samples", type=int, help=f"Monte Carlo samples (default {MC_SAMPLES})")
    parser.add_argument("--seed", type=int, help=f"seed of sample 0; sample k takes seed + k (default {MC_SEED})")
    parser.add_argument("--leave-out", metavar="LIST",
                        help="pending list whose left-out:<arc>:<gate> rows name arcs left out of the library; "
                             "when the chain uses one, a miss is reported but does not fail")
    parser.add_argument("--left-out-key", default=LEFT_OUT_KEY, metavar="KEY",
                        help=f"with --leave-out, read the rows KEY:<arc>:<gate> (default {LEFT_OUT_KEY}), so that a "
                             f"build of other cells keeps its own rows")
    parser.add_argument("--report", metavar="FILE", help="write a markdown report of the Monte Carlo comparison")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice runs at once (default {WORKERS})")
    arguments = parser.parse_args(argv)
    if arguments.monte_carlo and not arguments.sigma:
        parser.error("--monte-carlo compares the path sigma, so it needs --sigma")
    alone = [option for option, value in (("--samples", arguments.samples), ("--seed", arguments.seed),
                                          ("--leave-out", arguments.leave_out), ("--report", arguments.report))
             if value is not None]
    if alone and not arguments.monte_carlo:
        parser.error(f"{alone[0]} belongs to the Monte Carlo comparison, so it needs --monte-carlo")
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")

    with tempfile.TemporaryDirectory(prefix="paths_") as scratch:
        if arguments.monte_carlo:
            return sigma_main(arguments, arguments.work or scratch, "python -m observedsigma.paths " + shlex.join(argv))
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


def sigma_main(arguments, work_dir, command):
    """The Monte Carlo comparison of the command line; returns its exit status."""
    samples = MC_SAMPLES if arguments.samples is None else arguments.samples
    seed = MC_SEED if arguments.seed is None else arguments.seed
    try:
        check = compare_path_sigma(arguments.lib, work_dir, arguments.netlist, samples, seed, arguments.leave_out,
                                   workers=arguments.workers, left_out_key=arguments.left_out_key)
    except PathError as error:
        print(f"paths: {error}", file=sys.stderr)
        if not arguments.work:
            print("paths: the temporary folder is gone, so give --work DIR to keep decks and logs", file=sys.stderr)
        return 1
    status, verdict = sigma_verdict(check.rows, check.left_out)

    # print the chain, the table and the verdict
    print(f"paths: {check.chain.name}: " + ", ".join(stage.text() for stage in check.chain.stages)
          + f", {check.slew * 1e12:g} ps input slew, {check.load * 1e15:g} fF load")
    print(f"paths: OpenSTA sta_pocv_mode normal on {check.library}; ngspice on "
          + (check.netlist or "the kit's netlists") + f", {samples} samples from seed {seed}, "
          f"{check.monte_carlo.transients} transients, {check.monte_carlo.seconds:g} s, "
          f"{check.monte_carlo.core_seconds:g} core-s")
    print(format_sigma_rows(check.rows))
    for row in check.rows:
        print(f"paths: input {row['edge']}: mean delay {check.found[row['edge']]['delay'] * 1e12:.2f} ps in OpenSTA, "
              f"{row['mc_mean'] * 1e12:.2f} ps in the Monte Carlo, "
              f"{check.monte_carlo.reference[row['edge']] * 1e12:.2f} ps without mismatch; "
              f"{row['share']:.2f} of the bound")
    print(f"paths: {verdict}", file=sys.stderr if status else sys.stdout)
    if arguments.report:
        report = Path(arguments.report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(sigma_report(check, command, verdict))
        print(f"paths: report {report}")
    return status


if __name__ == "__main__":
    sys.exit(main())
