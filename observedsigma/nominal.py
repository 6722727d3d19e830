# Nominal characterisation
import itertools
import json
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import decks, liberty, measure, models, rawfile, runner
from .cells import characterise_logic, read_cell_list
from .kit import Corner, Kit, KitLiberty

DRIVE_OHMS = 20e3
CHARGE_SLEW_INDEX = 0
REFINE_ROUNDS = 3
ARC_ERROR_PCT = 5.0
ARC_ERROR_S = 2e-12


class StageError(Exception):
    pass


def output_edge(sense, edge):
    if sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def arc_points(slews, loads):
    return [decks.Point(float(slew), float(load), edge)
            for edge in ("rise", "fall") for slew in slews for load in loads]


def arc_deck(info, arc, points, models_path, netlist_path, corner, step_scale=1.0, with_measure=False):
    vdd = corner.voltage
    source = f"v{arc.input.lower()}"
    side = dict(arc.side)
    inputs = []
    for pin in info.inputs:
        if pin == arc.input:
            inputs.append(f"V{pin} {pin} 0 PULSE({decks.pulse('rise', vdd, points[0].slew)})")
        else:
            inputs.append(f"V{pin} {pin} 0 {vdd if side[pin] else 0.0:g}")
    saves = [f"v({arc.input})", f"v({arc.output})", f"i(v{arc.input})"]
    runs = decks.transient_runs(source, points, vdd, saves, DRIVE_OHMS, step_scale)
    if with_measure:
        runs = _with_measure(runs, arc, points, vdd)
    text = decks.render(
        "arc.sp",
        title=f"{arc.name} {corner.name}",
        models=models_path, netlist=netlist_path, mismatch=0, seed=1,
        temperature=f"{corner.temperature:g}", reltol="1e-3",
        supplies=decks.supply_lines(info.supplies, vdd),
        inputs="\n".join(inputs), output=arc.output, load0=f"{points[0].load:g}",
        ports=" ".join(info.ports), cell=info.name, runs=runs,
    )
    return decks.Deck(arc.name, text)


def _with_measure(runs, arc, points, vdd):
    """Add ngspice .measure lines after each tran, for the cross-check of crossings."""
    lines, index = [], 0
    for line in runs.splitlines():
        lines.append(line)
        if line.startswith("tran "):
            point = points[index]
            out = output_edge(arc.sense, point.edge)
            lines.append(f"meas tran mdelay{index} trig v({arc.input}) val={vdd / 2:g} {point.edge}=1 "
                         f"targ v({arc.output}) val={vdd / 2:g} {out}=1")
            index += 1
    return "\n".join(lines)


def parse_arc(raw_path, deck):
    """Delay, transition and input charge of every transient in one arc deck."""
    meta = deck.meta
    plots = rawfile.read_raw(raw_path, expect_plots=len(meta["points"]))
    rows = []
    for plot, point in zip(plots, meta["points"]):
        time_axis = plot.vector("time")
        vin = plot.vector(f"v({meta['input']})")
        vout = plot.vector(f"v({meta['output']})")
        out = output_edge(meta["sense"], point.edge)
        delay, transition = measure.edge_times(time_axis, vin, vout, meta["vdd"], point.edge, out,
                                               start=decks.EDGE_START_S * 0.5)
        current = _branch(plot, meta["input"])
        charge = -measure.charge(time_axis, current, time_axis[0], time_axis[-1])
        if point.edge == "fall":
            charge = -charge
        rows.append({"slew": point.slew, "load": point.load, "edge": point.edge, "out_edge": out,
                     "delay": delay, "transition": transition, "charge": charge})
    return rows


def _branch(plot, pin):
    for name in (f"i(v{pin.lower()})", f"v{pin.lower()}#branch"):
        if name in plot.names:
            return plot.vector(name)
    return plot.vector(f"i(v{pin.lower()})")


PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def build_decks(infos, kit_lib, models_path, netlists, corner, step_scale=1.0, with_measure=False,
                indices=None):
    """One deck an arc and input edge, holding every table point."""
    deck_list = []
    for info in infos.values():
        for arc in info.arcs:
            if indices and (info.name, arc.input, arc.output) in indices:
                slews, loads = indices[(info.name, arc.input, arc.output)]
            else:
                slews, loads = kit_lib.indices(info.name, arc.output, arc.input)
            for edge in ("rise", "fall"):
                points = [point for point in arc_points(slews, loads) if point.edge == edge]
                deck = arc_deck(info, arc, points, models_path, netlists[info.name], corner,
                                step_scale, with_measure)
                deck.name = f"{arc.name}__{edge}"
                deck.meta = {"cell": info.name, "arc": arc.name, "input": arc.input, "output": arc.output,
                             "sense": arc.sense, "when": arc.when, "vdd": corner.voltage, "points": points}
                deck_list.append(deck)
    return deck_list


def rows_frame(deck_list, results):
    frames = []
    for deck in deck_list:
        frame = pd.DataFrame(results[deck.name])
        for key in ("cell", "arc", "input", "output", "sense", "when"):
            frame.insert(0, key, deck.meta[key])
        frames.append(frame)
    return pd.concat(frames, ignore_index=True)


def arc_tables(frame):
    """Delay and transition tables of one arc, by output edge, on its own index grid."""
    slews = np.sort(frame["slew"].unique())
    loads = np.sort(frame["load"].unique())
    tables = {}
    for out, delay_name, slew_name in (("rise", "cell_rise", "rise_transition"),
                                       ("fall", "cell_fall", "fall_transition")):
        part = frame[frame["out_edge"] == out]
        for column, name in (("delay", delay_name), ("transition", slew_name)):
            grid = part.pivot_table(index="slew", columns="load", values=column, aggfunc="first")
            grid = grid.reindex(index=slews, columns=loads)
            if grid.isna().to_numpy().any():
                raise StageError(f"{frame['arc'].iloc[0]}: {name} has points with no run")
            tables[name] = grid.to_numpy()
    return slews, loads, tables


def library_cells(infos, frame, areas, vdd):
    cells = []
    for info in infos.values():
        cell_rows = frame[frame["cell"] == info.name]
        pins = []
        for pin in info.inputs:
            pin_rows = cell_rows[cell_rows["input"] == pin]
            first = pin_rows[(pin_rows["slew"] == pin_rows["slew"].min())
                             & (pin_rows["load"] == pin_rows["load"].min())]
            rise = first[first["edge"] == "rise"]["charge"].max() / vdd
            fall = first[first["edge"] == "fall"]["charge"].max() / vdd
            if not (np.isfinite(rise) and np.isfinite(fall)) or rise <= 0 or fall <= 0:
                raise StageError(f"{info.name}/{pin}: no input charge measured")
            pins.append(liberty.Pin(pin, "input", capacitance=max(rise, fall),
                                    rise_capacitance=rise, fall_capacitance=fall))
        for output in info.outputs:
            arcs = []
            for arc in info.arcs:
                if arc.output != output:
                    continue
                arc_rows = cell_rows[cell_rows["arc"] == arc.name]
                slews, loads, tables = arc_tables(arc_rows)
                arcs.append(liberty.Arc(arc.input, arc.sense, arc.when, arc.sdf_cond, slews, loads,
                                        tables["cell_rise"], tables["cell_fall"],
                                        tables["rise_transition"], tables["fall_transition"]))
            max_load = max(arc.index_2.max() for arc in arcs)
            pins.append(liberty.Pin(output, "output", function=info.functions[output],
                                    max_capacitance=float(max_load), arcs=arcs))
        supplies = {port: PG_TYPES[port] for port in info.supplies}
        cells.append(liberty.Cell(info.name, areas[info.name], pins, supplies))
    return cells


def run_stage(cells_path, lib_name, build_dir="build", workers=None, log=print):
    started = time.time()
    build_dir = Path(build_dir)
    out_dir = build_dir / "nominal"
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    cells = read_cell_list(cells_path)
    kit_lib = KitLiberty(kit, lib_name, cells)

    # logic and arcs
    log(f"nominal: logic of {len(cells)} cells")
    infos = characterise_logic(kit, cells, lib_name, build_dir, workers)
    models_path, models_digest = models.write_header(kit, build_dir / "models", corner.process)
    netlists = {}
    (out_dir / "netlists").mkdir(parents=True, exist_ok=True)
    for info in infos.values():
        netlists[info.name] = out_dir / "netlists" / f"{info.name}.sp"
        netlists[info.name].write_text(f"* {info.name} as in the kit netlist\n{info.subckt}\n")

    # arc transients, reusing finished runs whose manifest matches
    deck_list = build_decks(infos, kit_lib, models_path.resolve(), {k: v.resolve() for k, v in netlists.items()},
                            corner)
    frames, pending = [], []
    for cell in cells:
        cell_decks = [deck for deck in deck_list if deck.meta["cell"] == cell]
        fields = {"cell": cell, "lib": lib_name, "models": models_digest,
                  "decks": runner.digest(*(deck.text for deck in cell_decks)),
                  "seed": None, "samples": None, "steps": None}
        csv_path = out_dir / f"{cell}.csv"
        if runner.manifest_matches(out_dir / f"{cell}.manifest.json", fields) and csv_path.is_file():
            log(f"nominal: {cell} reused from {csv_path}")
            frames.append(pd.read_csv(csv_path, keep_default_na=False))
        else:
            pending.append((cell, cell_decks, fields, csv_path))
    transients = sum(len(deck.meta["points"]) for _, cell_decks, _, _ in pending for deck in cell_decks)
    log(f"nominal: {sum(len(c[1]) for c in pending)} decks, {transients} transients")
    results = runner.run_decks([deck for _, cell_decks, _, _ in pending for deck in cell_decks],
                               out_dir / "runs", parse_arc, workers=workers)
    for cell, cell_decks, fields, csv_path in pending:
        frame = rows_frame(cell_decks, results)
        frame.to_csv(csv_path, index=False)
        runner.write_manifest(out_dir / f"{cell}.manifest.json", fields)
        frames.append(frame)
        log(f"nominal: {cell} done, {len(frame)} points")
    frame = pd.concat(frames, ignore_index=True)

    # library
    areas = kit.cell_areas(cells)
    lib_cells = library_cells(infos, frame, areas, corner.voltage)
    lib_path = build_dir / "lib" / "nominal" / f"observedsigma__{lib_name}.lib"
    lib_path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(lib_path, f"observedsigma__{lib_name}", kit_lib.header, lib_cells)
    summary = {"cells": cells, "transients": transients, "seconds": round(time.time() - started, 1)}
    (out_dir / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"nominal: wrote {lib_path} in {summary['seconds']} s")
    return lib_path
