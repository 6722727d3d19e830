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

EDGE_PER_RC = 1.4
REFINE_ROUNDS = 3
POINTS_PER_DECK = 40
ARC_ERROR_PCT = 5.0
ARC_ERROR_S = 2e-12


class StageError(Exception):
    pass


def output_edge(sense, edge):
    if sense == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def drive_ohms(slews, loads):
    """Output resistance that the kit's grid implies.

    The kit sizes each cell's load index so that the largest load, driven from the
    slowest input, gives about the slowest transition index, so the largest slew over
    the largest load (in 20-80 % time constants) estimates the drive. It sets only the
    step and stop time of the transients.
    """
    return max(slews) / (EDGE_PER_RC * max(loads))


def arc_deck(info, arc, points, models_path, netlist_path, corner, drive, step_scale=1.0, with_measure=False):
    vdd = corner.voltage
    source = f"v{arc.input.lower()}"
    side = dict(arc.side)
    inputs = []
    for pin in info.inputs:
        if pin == arc.input:
            inputs.append(f"V{pin} {pin} 0 PWL({decks.ramp_source('rise', vdd, points[0].slew)})")
        else:
            inputs.append(f"V{pin} {pin} 0 {vdd if side[pin] else 0.0:g}")
    saves = [f"v({arc.input})", f"v({arc.output})", f"i(v{arc.input})"]
    runs = decks.transient_runs(source, points, vdd, saves, drive, step_scale)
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
        current = plot.vector(f"i(v{meta['input'].lower()})")
        charge = -measure.charge(time_axis, current, time_axis[0], time_axis[-1])
        if point.edge == "fall":
            charge = -charge
        rows.append({"slew": point.slew, "load": point.load, "edge": point.edge, "out_edge": out,
                     "delay": delay, "transition": transition, "charge": charge})
    return rows


PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def half_bound(value):
    """Half the arc bound (5 % or 2 ps, whichever is larger) around a simulated value."""
    return 0.5 * max(ARC_ERROR_PCT / 100 * abs(value), ARC_ERROR_S)


def point_decks(info, arc, wanted, models_path, netlist, corner, tag, drive):
    """Decks for an arc's wanted points, by input edge, at most POINTS_PER_DECK points each."""
    deck_list = []
    for edge in ("rise", "fall"):
        points = [decks.Point(slew, load, edge) for slew, load in wanted]
        for part, start in enumerate(range(0, len(points), POINTS_PER_DECK)):
            chunk = points[start:start + POINTS_PER_DECK]
            deck = arc_deck(info, arc, chunk, models_path, netlist, corner, drive)
            deck.name = f"{arc.name}__{edge}__{tag}_{part}"
            deck.meta = {"cell": info.name, "arc": arc.name, "input": arc.input, "output": arc.output,
                         "sense": arc.sense, "when": arc.when, "vdd": corner.voltage, "points": chunk}
            deck_list.append(deck)
    return deck_list


def rows_frame(deck_list, results):
    frames = []
    for deck in deck_list:
        frame = pd.DataFrame(results[deck.name])
        for key in ("when", "sense", "output", "input", "arc", "cell"):
            frame.insert(0, key, deck.meta[key])
        frames.append(frame)
    return pd.concat(frames, ignore_index=True)


def lookup(rows):
    """{(slew, load, input edge): row} of one arc's simulated points."""
    return {(row.slew, row.load, row.edge): row for row in rows.itertuples(index=False)}


def midpoints(slews, loads):
    """Points halfway along every slew interval at every load, and along every load interval at every slew."""
    along_slew = [((slews[i] + slews[i + 1]) / 2, load) for i in range(len(slews) - 1) for load in loads]
    along_load = [(slew, (loads[j] + loads[j + 1]) / 2) for slew in slews for j in range(len(loads) - 1)]
    return along_slew + along_load


def interval_misses(rows, slews, loads):
    """Intervals whose simulated midpoint misses linear interpolation by over half the arc bound.

    Each axis is held to half the bound, so that bilinear interpolation between
    points, whose error is close to the sum of the two, stays within the whole bound.
    Returns the slew and load intervals to split and the midpoints not simulated yet.
    """
    known = lookup(rows) if rows is not None else {}
    split_slews, split_loads, missing = set(), set(), []
    checks = [(i, 0, (slews[i] + slews[i + 1]) / 2, load, (slews[i], load), (slews[i + 1], load))
              for i in range(len(slews) - 1) for load in loads]
    checks += [(j, 1, slew, (loads[j] + loads[j + 1]) / 2, (slew, loads[j]), (slew, loads[j + 1]))
               for j in range(len(loads) - 1) for slew in slews]
    for interval, axis, slew, load, low, high in checks:
        for edge in ("rise", "fall"):
            middle = known.get((slew, load, edge))
            if middle is None:
                missing.append((slew, load))
                continue
            ends = (known[(*low, edge)], known[(*high, edge)])
            for column in ("delay", "transition"):
                value = getattr(middle, column)
                interpolated = (getattr(ends[0], column) + getattr(ends[1], column)) / 2
                if abs(interpolated - value) > half_bound(value):
                    (split_slews if axis == 0 else split_loads).add(interval)
    return split_slews, split_loads, sorted(set(missing))


def characterise_arcs(infos, kit_lib, models_path, netlists, corner, run_dir, workers, log, keep_raw=False):
    """Run the kit grid of every arc, and split intervals whose midpoints miss, for up to three rounds.

    The midpoints are simulated for the first arc of each input and output pair, and
    the grid that it needs serves every arc of that pair.
    """
    groups, indices = {}, {}
    for info in infos.values():
        for arc in info.arcs:
            groups.setdefault((info.name, arc.input, arc.output), []).append((info, arc))
    jobs = {}
    for (cell, pin, output), members in groups.items():
        slews, loads = kit_lib.indices(cell, output, pin)
        grid = ([float(x) for x in slews], [float(x) for x in loads])
        for number, (info, arc) in enumerate(members):
            indices[arc.name] = grid
            wanted = list(itertools.product(*grid)) + (midpoints(*grid) if number == 0 else [])
            jobs[arc.name] = (info, arc, wanted)

    frame, transients, unresolved = None, 0, []
    for round_number in range(REFINE_ROUNDS + 1):
        deck_list = []
        for info, arc, wanted in jobs.values():
            deck_list += point_decks(info, arc, wanted, models_path, netlists[info.name], corner,
                                     f"round{round_number}", drive_ohms(*indices[arc.name]))
        if deck_list:
            count = sum(len(deck.meta["points"]) for deck in deck_list)
            transients += count
            log(f"nominal: round {round_number}, {len(deck_list)} decks, {count} transients")
            results = runner.run_decks(deck_list, run_dir, parse_arc, workers=workers, keep_raw=keep_raw)
            new_rows = rows_frame(deck_list, results)
            frame = new_rows if frame is None else pd.concat([frame, new_rows], ignore_index=True)

        # split missed intervals of each pair and queue what the new grid needs
        jobs, unresolved = {}, []
        for (cell, pin, output), members in groups.items():
            first = members[0][1]
            slews, loads = indices[first.name]
            split_slews, split_loads, _ = interval_misses(frame[frame["arc"] == first.name], slews, loads)
            if not (split_slews or split_loads):
                continue
            if round_number == REFINE_ROUNDS:
                unresolved.append(first.name)
                continue
            slews = sorted(slews + [(slews[i] + slews[i + 1]) / 2 for i in split_slews])
            loads = sorted(loads + [(loads[j] + loads[j + 1]) / 2 for j in split_loads])
            log(f"nominal: {cell} {pin} to {output} grows to {len(slews)} x {len(loads)}")
            for number, (info, arc) in enumerate(members):
                indices[arc.name] = (slews, loads)
                known = {(slew, load) for slew, load, _ in lookup(frame[frame["arc"] == arc.name])}
                wanted = list(itertools.product(slews, loads))
                if number == 0:
                    wanted += midpoints(slews, loads)
                wanted = [point for point in dict.fromkeys(wanted) if point not in known]
                if wanted:
                    jobs[arc.name] = (info, arc, wanted)
        if not jobs:
            break
    return frame, indices, transients, unresolved


def arc_tables(rows, slews, loads):
    """Delay and transition tables of one arc on its index grid, by output edge."""
    known = lookup(rows)
    tables = {}
    for out, delay_name, slew_name in (("rise", "cell_rise", "rise_transition"),
                                       ("fall", "cell_fall", "fall_transition")):
        for column, name in (("delay", delay_name), ("transition", slew_name)):
            table = np.empty((len(slews), len(loads)))
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    matches = [row for edge in ("rise", "fall")
                               if (row := known.get((slew, load, edge))) is not None and row.out_edge == out]
                    if len(matches) != 1:
                        raise StageError(f"{rows['arc'].iloc[0]}: {name} has no run at {slew:g} s, {load:g} F")
                    table[i, j] = getattr(matches[0], column)
            tables[name] = table
    return tables


def input_capacitance(rows, vdd, pin):
    """Charge over swing at the arcs' first slew and load, largest over side states."""
    first = rows[(rows["slew"] == rows["slew"].min()) & (rows["load"] == rows["load"].min())]
    values = {}
    for edge in ("rise", "fall"):
        charges = first[first["edge"] == edge]["charge"].to_numpy()
        if len(charges) == 0 or not np.all(np.isfinite(charges)) or np.any(charges <= 0):
            raise StageError(f"{pin}: no usable input charge for the {edge} edge")
        values[edge] = float(charges.max()) / vdd
    return values["rise"], values["fall"]


def library_cells(infos, frame, indices, areas, vdd):
    cells = []
    for info in infos.values():
        cell_rows = frame[frame["cell"] == info.name]
        pins = []
        for pin in info.inputs:
            rise, fall = input_capacitance(cell_rows[cell_rows["input"] == pin], vdd, f"{info.name}/{pin}")
            pins.append(liberty.Pin(pin, "input", capacitance=max(rise, fall),
                                    rise_capacitance=rise, fall_capacitance=fall))
        for output in info.outputs:
            arcs = []
            for arc in info.arcs:
                if arc.output != output:
                    continue
                slews, loads = indices[arc.name]
                tables = arc_tables(cell_rows[cell_rows["arc"] == arc.name], slews, loads)
                arcs.append(liberty.Arc(arc.input, arc.sense, arc.when, arc.sdf_cond,
                                        np.array(slews), np.array(loads),
                                        tables["cell_rise"], tables["cell_fall"],
                                        tables["rise_transition"], tables["fall_transition"]))
            max_load = max(arc.index_2.max() for arc in arcs)
            pins.append(liberty.Pin(output, "output", function=info.functions[output],
                                    max_capacitance=float(max_load), arcs=arcs))
        supplies = {port: PG_TYPES[port] for port in info.supplies}
        cells.append(liberty.Cell(info.name, areas[info.name], pins, supplies))
    return cells


def run_stage(cells_path, lib_name, build_dir="build", workers=None, log=print, keep_raw=False):
    started = time.time()
    build_dir = Path(build_dir)
    out_dir = build_dir / "nominal"
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    cells = read_cell_list(cells_path, kit)
    kit_lib = KitLiberty(kit, lib_name, cells)

    # logic and arcs
    log(f"nominal: logic of {len(cells)} cells")
    infos = characterise_logic(kit, cells, lib_name, build_dir, workers)
    models_path, models_digest = models.write_header(kit, build_dir / "models", corner.process)
    netlists = {}
    (out_dir / "netlists").mkdir(parents=True, exist_ok=True)
    for info in infos.values():
        netlists[info.name] = (out_dir / "netlists" / f"{info.name}.sp").resolve()
        netlists[info.name].write_text(f"* {info.name} as in the kit netlist\n{info.subckt}\n")

    # reuse only a finished run made from the same decks, models and settings
    probe_decks = []
    for info in infos.values():
        for arc in info.arcs:
            slews, loads = kit_lib.indices(info.name, arc.output, arc.input)
            probe_decks += point_decks(info, arc, list(itertools.product(slews, loads)),
                                       models_path.resolve(), netlists[info.name], corner, "round0",
                                       drive_ohms(slews, loads))
    fields = {"cells": cells, "lib": lib_name, "models": models_digest,
              "decks": runner.digest(*(deck.text for deck in probe_decks)),
              "steps": [decks.STEPS_PER_RUN, decks.RAMP_SEGMENTS, EDGE_PER_RC],
              "refine_rounds": REFINE_ROUNDS, "seed": None, "samples": None}
    manifest = out_dir / "manifest.json"
    rows_path, indices_path = out_dir / "points.csv", out_dir / "indices.json"
    if runner.manifest_matches(manifest, fields) and rows_path.is_file() and indices_path.is_file():
        log(f"nominal: reusing the finished run in {out_dir}")
        frame = pd.read_csv(rows_path)
        indices = json.loads(indices_path.read_text())
        transients, unresolved = 0, json.loads((out_dir / "summary.json").read_text())["unresolved"]
    else:
        manifest.unlink(missing_ok=True)
        frame, indices, transients, unresolved = characterise_arcs(
            infos, kit_lib, models_path.resolve(), netlists, corner, out_dir / "runs", workers, log, keep_raw)
        frame.to_csv(rows_path, index=False)
        indices_path.write_text(json.dumps(indices, indent=1) + "\n")
        runner.write_manifest(manifest, fields)
    for name in unresolved:
        log(f"nominal: {name} still misses between points after {REFINE_ROUNDS} rounds")

    # library
    areas = kit.cell_areas(cells)
    lib_cells = library_cells(infos, frame, indices, areas, corner.voltage)
    lib_path = build_dir / "lib" / "nominal" / f"observedsigma__{lib_name}.lib"
    lib_path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(lib_path, f"observedsigma__{lib_name}", kit_lib.header, lib_cells)
    summary = {"cells": cells, "transients": transients, "unresolved": unresolved,
               "seconds": round(time.time() - started, 1)}
    (out_dir / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"nominal: {transients} transients, wrote {lib_path} in {summary['seconds']} s")
    return lib_path
