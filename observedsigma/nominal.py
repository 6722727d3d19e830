# Nominal characterisation
import dataclasses
import itertools
import json
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import arcs, decks, liberty, models, runner, stage, tables
from .cells import characterise_logic, read_cell_list
from .kit import Corner, Kit, KitLiberty
from .stage import StageError

REFINE_ROUNDS = 3
ARC_ERROR_PCT, ARC_ERROR_S = tables.ARC_ERROR_PCT, tables.ARC_ERROR_S
EDGES = ("rise", "fall")
COLUMNS = ("delay", "transition")
PG_TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}

# modules whose source sets the simulated points, and so a finished run's reuse
NUMBER_MODULES = ("arcs", "cells", "decks", "kit", "measure", "models", "nominal", "rawfile")
OUTPUTS = ("points.csv", "indices.json")


@dataclasses.dataclass(frozen=True)
class Miss:
    """A midpoint that linear interpolation between its neighbours misses by over half the bound."""
    arc: str
    axis: str
    interval: int
    low: float
    high: float
    slew: float
    load: float
    edge: str
    column: str
    value: float
    interpolated: float

    @property
    def error(self):
        return self.interpolated - self.value

    def text(self):
        unit = 1e12 if self.axis == "slew" else 1e15
        return (f"{self.arc}: {self.column} after a {self.edge} input at {self.slew * 1e12:.5g} ps, "
                f"{self.load * 1e15:.5g} fF, halfway along the {self.axis} interval {self.interval} "
                f"({self.low * unit:.5g} to {self.high * unit:.5g} {'ps' if self.axis == 'slew' else 'fF'}), "
                f"is {self.value * 1e12:.4f} ps and interpolates to {self.interpolated * 1e12:.4f} ps, "
                f"an error of {self.error * 1e12:+.4f} ps against half the bound, "
                f"{half_bound(self.value) * 1e12:.4f} ps")


def half_bound(value):
    """Half the arc bound (5 % or 2 ps, whichever is larger) around a simulated value."""
    return 0.5 * max(ARC_ERROR_PCT / 100 * abs(value), ARC_ERROR_S)


def midpoints(slews, loads):
    """Points halfway along every slew interval at every load, and along every load interval at every slew."""
    along_slew = [((slews[i] + slews[i + 1]) / 2, load) for i in range(len(slews) - 1) for load in loads]
    along_load = [(slew, (loads[j] + loads[j + 1]) / 2) for slew in slews for j in range(len(loads) - 1)]
    return along_slew + along_load


def interval_misses(rows, slews, loads, arc_name=""):
    """Midpoints that miss linear interpolation between their neighbours by over half the arc bound.

    Each axis is held to half the bound, so that bilinear interpolation between
    points, whose error is close to the sum of the two, stays within the whole bound.
    Returns the misses and the midpoints or grid points that have no run.
    """
    known = tables.lookup(rows) if rows is not None else {}
    misses, missing = [], []
    checks = [("slew", i, slews[i], slews[i + 1], ((slews[i] + slews[i + 1]) / 2, load),
               (slews[i], load), (slews[i + 1], load))
              for i in range(len(slews) - 1) for load in loads]
    checks += [("load", j, loads[j], loads[j + 1], (slew, (loads[j] + loads[j + 1]) / 2),
                (slew, loads[j]), (slew, loads[j + 1]))
               for j in range(len(loads) - 1) for slew in slews]
    for axis, interval, low, high, middle, first, last in checks:
        for edge in EDGES:
            runs = [known.get((*point, edge)) for point in (middle, first, last)]
            absent = [point for point, run in zip((middle, first, last), runs) if run is None]
            if absent:
                missing += absent
                continue
            for column in COLUMNS:
                value = getattr(runs[0], column)
                interpolated = (getattr(runs[1], column) + getattr(runs[2], column)) / 2
                if abs(interpolated - value) > half_bound(value):
                    misses.append(Miss(arc_name, axis, interval, low, high, *middle, edge, column,
                                       value, interpolated))
    return misses, sorted(set(missing))


def characterise_arcs(infos, kit_lib, models_path, netlists, corner, thresholds, run_dir, workers, log,
                      keep_raw=False):
    """Run the kit grid of every arc, and split intervals whose midpoints miss, for up to three rounds.

    The midpoints are simulated for the first arc of each input and output pair, and
    the grid that it needs serves every arc of that pair. A pair that still misses
    after the last round, or a point that did not run, stops the stage.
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
            deck_list += arcs.point_decks(info, arc, wanted, models_path, netlists[info.name], corner, thresholds,
                                          f"round{round_number}", arcs.drive_ohms(*indices[arc.name]))
        if deck_list:
            count = sum(len(deck.points) for deck in deck_list)
            transients += count
            log(f"nominal: round {round_number}, {len(deck_list)} decks, {count} transients")
            results = runner.run_decks(deck_list, run_dir, arcs.parse_arc, workers=workers, keep_raw=keep_raw)
            new_rows = arcs.rows_frame(deck_list, results)
            frame = new_rows if frame is None else pd.concat([frame, new_rows], ignore_index=True)

        # split missed intervals of each pair and queue what the new grid needs
        jobs, unresolved = {}, []
        for (cell, pin, output), members in groups.items():
            first = members[0][1]
            slews, loads = indices[first.name]
            misses, missing = interval_misses(frame[frame["arc"] == first.name], slews, loads, first.name)
            if missing:
                listed = ", ".join(f"({slew:g} s, {load:g} F)" for slew, load in missing)
                raise StageError(f"{first.name}: no run at {listed}, so its intervals cannot be checked")
            if not misses:
                continue
            if round_number == REFINE_ROUNDS:
                unresolved += misses
                continue
            slews = sorted(slews + [(slews[miss.interval] + slews[miss.interval + 1]) / 2
                                    for miss in misses if miss.axis == "slew"])
            loads = sorted(loads + [(loads[miss.interval] + loads[miss.interval + 1]) / 2
                                    for miss in misses if miss.axis == "load"])
            slews, loads = list(dict.fromkeys(slews)), list(dict.fromkeys(loads))
            log(f"nominal: {cell} {pin} to {output} grows to {len(slews)} x {len(loads)}")
            for number, (info, arc) in enumerate(members):
                indices[arc.name] = (slews, loads)
                known = {(slew, load) for slew, load, _ in tables.lookup(frame[frame["arc"] == arc.name])}
                wanted = list(itertools.product(slews, loads))
                if number == 0:
                    wanted += midpoints(slews, loads)
                wanted = [point for point in dict.fromkeys(wanted) if point not in known]
                if wanted:
                    jobs[arc.name] = (info, arc, wanted)
        if not jobs:
            break
    if unresolved:
        raise StageError(f"{len(unresolved)} midpoints still miss after {REFINE_ROUNDS} rounds of refinement, "
                         f"so no library is written:\n" + "\n".join(miss.text() for miss in unresolved))
    return frame, indices, transients


def library_cells(infos, frame, indices, areas, vdd):
    """Liberty cells with every arc, and a default arc for each pin pair and sense."""
    cells = []
    for info in infos.values():
        cell_rows = frame[frame["cell"] == info.name]
        pins = []
        for pin in info.inputs:
            rise, fall = tables.input_capacitance(cell_rows[cell_rows["input"] == pin], vdd, f"{info.name}/{pin}")
            pins.append(liberty.Pin(pin, "input", capacitance=max(rise, fall),
                                    rise_capacitance=rise, fall_capacitance=fall))
        for output in info.outputs:
            output_arcs = []
            for arc in info.arcs:
                if arc.output != output:
                    continue
                slews, loads = indices[arc.name]
                arc_tables = tables.arc_tables(cell_rows[cell_rows["arc"] == arc.name], slews, loads)
                output_arcs.append(liberty.Arc(arc.input, arc.sense, arc.when, arc.sdf_cond,
                                               np.array(slews), np.array(loads), arc_tables))
            output_arcs = tables.with_default_arcs(output_arcs)
            max_load = max(arc.index_2.max() for arc in output_arcs)
            pins.append(liberty.Pin(output, "output", function=info.functions[output],
                                    max_capacitance=float(max_load), arcs=output_arcs))
        supplies = {port: PG_TYPES[port] for port in info.supplies}
        cells.append(liberty.Cell(info.name, areas[info.name], pins, supplies))
    return cells


def manifest_fields(cells, lib_name, infos, kit_lib, models_path, netlists, corner, thresholds):
    """Everything that sets the simulated points of a nominal run."""
    probe_decks = []
    for info in infos.values():
        for arc in info.arcs:
            slews, loads = kit_lib.indices(info.name, arc.output, arc.input)
            probe_decks += arcs.point_decks(info, arc, list(itertools.product(slews, loads)), models_path,
                                            netlists[info.name], corner, thresholds, "round0",
                                            arcs.drive_ohms(slews, loads))
    fields = stage.run_fields("nominal", cells, lib_name, probe_decks,
                              stage.file_digests([models_path, *netlists.values()]), NUMBER_MODULES, thresholds)
    fields.update({
        "bounds": {"arc_error_pct": ARC_ERROR_PCT, "arc_error_s": ARC_ERROR_S},
        "steps": {**decks.ARC_STEPS.fields(), "edge_start_s": decks.EDGE_START_S, "edge_per_rc": arcs.EDGE_PER_RC,
                  "points_per_deck": arcs.POINTS_PER_DECK},
        "refine_rounds": REFINE_ROUNDS,
    })
    return fields


def run_stage(cells_path, lib_name, build_dir="build", workers=None, log=print, keep_raw=False):
    started = time.time()
    build_dir = Path(build_dir)
    out_dir = build_dir / "nominal"
    lib_path = build_dir / "lib" / "nominal" / f"observedsigma__{lib_name}.lib"
    lib_path.unlink(missing_ok=True)
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    cells = read_cell_list(cells_path, kit)
    kit_lib = KitLiberty(kit, lib_name, cells)
    thresholds = kit_lib.header.thresholds

    # logic and arcs
    log(f"nominal: logic of {len(cells)} cells")
    infos = characterise_logic(kit, cells, lib_name, build_dir, workers, kit_lib)
    models_path, _ = models.write_header(kit, build_dir / "models", corner.process)
    models_path = models_path.resolve()
    netlists = {}
    (out_dir / "netlists").mkdir(parents=True, exist_ok=True)
    for info in infos.values():
        netlists[info.name] = (out_dir / "netlists" / f"{info.name}.sp").resolve()
        netlists[info.name].write_text(f"* {info.name} as in the kit netlist\n{info.subckt}\n")

    # reuse only a finished run made from the same decks, files, code and settings
    fields = manifest_fields(cells, lib_name, infos, kit_lib, models_path, netlists, corner, thresholds)
    if stage.reusable(out_dir, fields, OUTPUTS):
        log(f"nominal: reusing the finished run in {out_dir}")
        frame = pd.read_csv(out_dir / "points.csv", keep_default_na=False)
        indices = json.loads((out_dir / "indices.json").read_text())
        transients = 0
    else:
        stage.start_run(out_dir, OUTPUTS)
        frame, indices, transients = characterise_arcs(infos, kit_lib, models_path, netlists, corner, thresholds,
                                                       out_dir / "runs", workers, log, keep_raw)
        frame.to_csv(out_dir / "points.csv", index=False)
        (out_dir / "indices.json").write_text(json.dumps(indices, indent=1) + "\n")
        stage.write_manifest(out_dir / "manifest.json", fields)

    # library
    areas = kit.cell_areas(cells)
    lib_cells = library_cells(infos, frame, indices, areas, corner.voltage)
    liberty.write_library(lib_path, f"observedsigma__{lib_name}", kit_lib.header, lib_cells)
    summary = {"cells": cells, "transients": transients, "seconds": round(time.time() - started, 1)}
    (out_dir / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"nominal: {transients} transients, wrote {lib_path} in {summary['seconds']} s")
    return lib_path
