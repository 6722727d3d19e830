# Monte Carlo: the kit's mismatch at a DoE node
import json
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from . import arcs, decks, measure, models, rawfile, runner, stage, stats
from .cells import CellArc, characterise_logic
from .kit import Corner, Kit, KitLiberty
from .stage import StageError

# Monte Carlo decks take a coarser largest step than the nominal stage, because a step
# error is nearly the same in every sample, but never more than a tenth of the output
# transition without mismatch, which a coarse step misses at slow slew and light load.
# reports/mc_step.md measures both.
STEPS_PER_RUN = 25
STEPS_PER_EDGE = 10

# a run lasts until the output edge could be over at one and a half times the delay
# without mismatch, plus four of its transitions and 0.1 ns
LATE_DELAY, LATE_EDGES, LATE_S = 1.5, 4.0, 0.1e-9
SAME_RELATIVE = 1e-6
NUMBER_MODULES = ("arcs", "cells", "decks", "kit", "mc", "measure", "models", "rawfile")
NODE_OUTPUTS = ("samples.csv", "reference.csv")
STAT_GRIDS = {"3x3": "first, middle and last", "2x2": "first and last"}


@dataclass
class SampleDeck(decks.Deck):
    """Every arc of one cell for one sample: a transient a statistical point and input edge."""
    cell: str = ""
    sample: int | None = None
    runs: list[tuple[CellArc, decks.Point]] = field(default_factory=list)
    vdd: float = 0.0
    thresholds: measure.Thresholds | None = None


def parse_node(text):
    """Levels of a node given as dl=+1,dw=-1."""
    match = re.fullmatch(r"\s*dl\s*=\s*([+-]?\d+)\s*,\s*dw\s*=\s*([+-]?\d+)\s*", str(text))
    if not match:
        raise StageError(f"--node must read as dl=+1,dw=-1 in whole steps, not {text!r}")
    return int(match.group(1)), int(match.group(2))


def node_name(dl, dw):
    return "node_" + "_".join("0" if level == 0 else f"{level:+d}" for level in (dl, dw))


def statistical_indices(values, grid):
    """The index values of one axis that the statistical grid keeps."""
    values = sorted(values)
    if grid == "3x3":
        return [values[0], values[len(values) // 2], values[-1]]
    if grid == "2x2":
        return [values[0], values[-1]]
    raise StageError(f"--stat-grid must be one of {', '.join(STAT_GRIDS)}, not {grid!r}")


def sample_deck(info, runs, parameters, netlist, corner, thresholds, drives, seed, mismatch, name,
                steps_per_run=None, edges=None, steps_per_edge=None):
    """One deck that sets the inputs and load of each run with alter and runs one transient each.

    edges gives the delay and output transition of each run without mismatch,
    {(arc name, slew, load, input edge): (delay, transition)}. The run then stops
    once the latest output edge that mismatch can give is over, and the largest step
    is held to 1/steps_per_edge of the transition, so that a fast output edge is
    resolved however long the run.
    """
    vdd = corner.voltage
    steps_per_run = steps_per_run or STEPS_PER_RUN
    steps_per_edge = steps_per_edge or STEPS_PER_EDGE
    lines = []
    for arc, point in runs:
        for pin in info.inputs:
            if pin == arc.input:
                wave = decks.ramp_source(point.edge, vdd, point.slew, thresholds)
            else:
                level = vdd if dict(arc.side)[pin] else 0.0
                wave = f"0 {level:.10g} 1 {level:.10g}"
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {wave} ]")
        for output in info.outputs:
            lines.append(f"alter @cload_{output.lower()}[capacitance] = "
                         f"{point.load if output == arc.output else 0.0:.10g}")
        _, stop = decks.time_settings(point, drives[arc.name], thresholds)
        step = stop / steps_per_run
        if edges is not None:
            delay, transition = edges[(arc.name, point.slew, point.load, point.edge)]
            start, end = decks.edge_window(point, thresholds)
            stop = min(stop, (start + end) / 2 + LATE_DELAY * max(delay, 0.0)
                       + LATE_EDGES * transition * thresholds.slew_derate + LATE_S)
            step = min(stop / steps_per_run, transition / steps_per_edge)
        lines += [f"tran {step:g} {stop:g} 0 {step:g}",
                  "write out.raw " + " ".join(f"v({pin})" for pin in info.inputs + info.outputs)]
    text = decks.render(
        "sample.sp", title=f"{info.name} {name} {corner.name}", parameters=parameters, netlist=netlist,
        mismatch=mismatch, seed=seed, temperature=f"{corner.temperature:g}", reltol="1e-3",
        supplies=decks.supply_lines(info.supplies, vdd),
        inputs="\n".join(f"V{pin} {pin} 0 PWL(0 0 1 0)" for pin in info.inputs),
        loads="\n".join(f"Cload_{output} {output} 0 0" for output in info.outputs),
        ports=" ".join(info.ports), cell=info.name, runs="\n".join(lines))
    return SampleDeck(f"{info.name}__{name}", text, cell=info.name, runs=list(runs), vdd=vdd,
                      thresholds=thresholds)


def parse_sample(raw_path, deck):
    """Delay and transition of every run of a sample deck."""
    plots = rawfile.read_raw(raw_path, expect_plots=len(deck.runs))
    rows = []
    for plot, (arc, point) in zip(plots, deck.runs):
        out = arc.output_edge(point.edge)
        delay, transition = measure.edge_times(plot.vector("time"), plot.vector(f"v({arc.input})"),
                                               plot.vector(f"v({arc.output})"), deck.vdd, point.edge, out,
                                               deck.thresholds, start=decks.EDGE_START_S * 0.5)
        rows.append({"cell": arc.cell, "arc": arc.name, "slew": point.slew, "load": point.load,
                     "edge": point.edge, "out_edge": out, "delay": delay, "transition": transition})
    return rows


def statistical_runs(info, indices, grid):
    runs = []
    for arc in info.arcs:
        slews, loads = indices[arc.name]
        for slew in statistical_indices(slews, grid):
            for load in statistical_indices(loads, grid):
                for edge in ("rise", "fall"):
                    runs.append((arc, decks.Point(slew, load, edge)))
    return runs


def refused_samples(samples, reference):
    """Samples whose every entry equals the reference without mismatch within SAME_RELATIVE."""
    keys = ["cell", "arc", "slew", "load", "edge"]
    merged = samples.merge(reference, on=keys, suffixes=("", "_reference"), how="left")
    if merged["delay_reference"].isna().any():
        missing = merged[merged["delay_reference"].isna()].iloc[0]
        raise StageError(f"the reference run has no entry for {missing['arc']} at {missing['slew']:g} s, "
                         f"{missing['load']:g} F, {missing['edge']} input")
    same = pd.Series(True, index=merged.index)
    for column in stats.COLUMNS:
        same &= (merged[column] - merged[f"{column}_reference"]).abs() <= \
            SAME_RELATIVE * merged[f"{column}_reference"].abs()
    verdict = merged.assign(same=same).groupby(["cell", "sample"])["same"].all()
    return sorted((cell, int(sample)) for (cell, sample), equal in verdict.items() if equal)


def node_fields(node, shift, seed, samples, grid, cells, lib_name, deck_list, files, thresholds, indices):
    fields = stage.run_fields("mc", cells, lib_name, deck_list, files, NUMBER_MODULES, thresholds, seed, samples)
    fields.update({
        "node": list(node),
        "shift": list(shift),
        "stat_grid": grid,
        "steps": {"steps_per_run": STEPS_PER_RUN, "steps_per_edge": STEPS_PER_EDGE,
                  "ramp_segments": decks.RAMP_SEGMENTS,
                  "edge_start_s": decks.EDGE_START_S, "edge_per_rc": arcs.EDGE_PER_RC},
        "indices": stage.digest(json.dumps(indices, sort_keys=True)),
    })
    return fields


def fix_seed(out_dir, node, seed, samples):
    """Hold every node of a build to the seed and sample count of its first Monte Carlo run."""
    record = Path(out_dir) / "mc.json"
    if record.is_file():
        fixed = json.loads(record.read_text())
        for key, value in (("seed", seed), ("samples", samples)):
            if fixed.get(key) != value:
                raise StageError(f"{node}: --{key} {value} is refused, because this build's Monte Carlo runs "
                                 f"use {key} {fixed.get(key)} (fixed in {record}), and nodes must share seeds "
                                 f"and counts for the paired comparison of sigma")
        return
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"seed": seed, "samples": samples}, indent=1) + "\n")


def run_stage(node_text, samples=200, seed=11, grid="3x3", cells_path=None, build_dir="build", out_dir=None,
              workers=None, log=print, keep_raw=False):
    started = time.time()
    build_dir = Path(build_dir)
    out_dir = Path(out_dir) if out_dir else build_dir / "mc"
    levels = parse_node(node_text)
    node = node_name(*levels)
    statistical_indices([0.0, 1.0], grid)
    if samples < stats.MIN_SAMPLES:
        raise StageError(f"--samples must be at least {stats.MIN_SAMPLES}, not {samples}")

    # the DoE run fixes the steps and the nodes that hold
    summary_path = build_dir / "doe" / "doe.json"
    if not summary_path.is_file():
        raise StageError(f"{summary_path} is missing; run `observedsigma doe` first")
    doe_summary = json.loads(summary_path.read_text())
    if node not in doe_summary["nodes"]:
        refused = doe_summary.get("refused", {}).get(node)
        raise StageError(f"{node} is not a characterised node of {summary_path}"
                         + (f": the DoE refused it ({refused[0]})" if refused else
                            f" (its nodes are {', '.join(doe_summary['nodes'])})"))
    shift = (levels[0] * doe_summary["dl_step"], levels[1] * doe_summary["dw_step"])
    fix_seed(out_dir, node, seed, samples)
    nominal_manifest, indices, nominal_points = stage.read_nominal(build_dir)
    edges = {(row.arc, row.slew, row.load, row.edge): (row.delay, row.transition)
             for row in nominal_points.itertuples()}
    lib_name = nominal_manifest["lib"]
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    cells = stage.subset_cells(doe_summary["cells"], cells_path, kit, f"the DoE run ({summary_path})")
    kit_lib = KitLiberty(kit, lib_name, cells)
    thresholds = kit_lib.header.thresholds
    folder = out_dir / node
    infos = characterise_logic(kit, cells, lib_name, out_dir / "logic", workers, kit_lib)

    # netlists at the node and one deck a cell and sample, with the reference first
    parameters, _ = models.write_parameters(kit, build_dir / "models", corner.process)
    parameters = parameters.resolve()
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), *shift)
    deck_list, netlists = [], {}
    for info in infos.values():
        netlists[info.name], _ = models.write_text(folder / "netlists" / f"{info.name}.sp",
                                                   models.shifted_netlist(info.subckt, info.name, wrappers))
        netlists[info.name] = netlists[info.name].resolve()
        runs = statistical_runs(info, indices, grid)
        drives = {arc.name: arcs.drive_ohms(*indices[arc.name]) for arc in info.arcs}
        deck_list.append(sample_deck(info, runs, parameters, netlists[info.name], corner, thresholds, drives,
                                     seed, 0, "reference", edges=edges))
        for number in range(samples):
            deck = sample_deck(info, runs, parameters, netlists[info.name], corner, thresholds, drives,
                               seed + number, 1, f"sample{number}", edges=edges)
            deck.sample = number
            deck_list.append(deck)

    # reuse a finished run with the same settings
    files = stage.file_digests([parameters, *netlists.values()])
    fields = node_fields(levels, shift, seed, samples, grid, cells, lib_name, deck_list, files, thresholds,
                         {arc.name: indices[arc.name] for info in infos.values() for arc in info.arcs})
    transients, before = 0, os.times()
    if stage.reusable(folder, fields, NODE_OUTPUTS):
        log(f"mc: reusing the finished run in {folder}")
        frame = pd.read_csv(folder / "samples.csv", keep_default_na=False)
        reference = pd.read_csv(folder / "reference.csv", keep_default_na=False)
    else:
        stage.start_run(folder, NODE_OUTPUTS)
        transients = sum(len(deck.runs) for deck in deck_list)
        log(f"mc: {node} ({shift[0]:+.3g}, {shift[1]:+.3g}), {samples} samples from seed {seed}, "
            f"{len(deck_list)} decks, {transients} transients")
        results = runner.run_decks(deck_list, out_dir / "runs", parse_sample, workers=workers, keep_raw=keep_raw)
        rows, reference_rows = [], []
        for deck in deck_list:
            if deck.sample is None:
                reference_rows += results[deck.name]
            else:
                rows += [{"sample": deck.sample, "seed": seed + deck.sample, **row} for row in results[deck.name]]
        frame, reference = pd.DataFrame(rows), pd.DataFrame(reference_rows)

        # a sample that equals the run without mismatch did not get its mismatch
        refused = refused_samples(frame, reference)
        if refused:
            listed = ", ".join(f"{cell.removeprefix('sky130_fd_sc_hd__')} sample {sample} (seed {seed + sample})"
                               for cell, sample in refused)
            raise StageError(f"{len(refused)} of {samples * len(cells)} samples equal the reference without "
                             f"mismatch within {SAME_RELATIVE:g}, so their mismatch was not applied: {listed}")
        frame.to_csv(folder / "samples.csv", index=False)
        reference.to_csv(folder / "reference.csv", index=False)
        stage.write_manifest(folder / "manifest.json", fields)
    after = os.times()

    # node statistics
    table = stats.node_statistics(frame)
    table.to_csv(folder / "stats.csv", index=False)
    summary = {"node": node, "shift": list(shift), "seed": seed, "samples": samples, "stat_grid": grid,
               "cells": cells, "transients": transients,
               "core_seconds": round((after.children_user + after.children_system)
                                     - (before.children_user + before.children_system), 1),
               "seconds": round(time.time() - started, 1)}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    worst = table.loc[table["sigma"].idxmax()]
    log(f"mc: {node}: {len(table)} entries, largest sigma {worst['sigma'] * 1e12:.3f} ps ({worst['arc']} "
        f"{worst['table']}), {transients} transients, {summary['core_seconds']} core-s, {summary['seconds']} s")
    return summary
