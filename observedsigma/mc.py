# Monte Carlo: the kit's mismatch at a DoE node
import json
import os
import re
import time
from pathlib import Path

import pandas as pd

from . import arcs, decks, models, runner, stage, stats
from .cells import characterise_logic
from .kit import Corner, Kit, KitLiberty
from .sampling import (STEPS, listed_runs, run_with_late_edges, sample_decks, sample_frames, statistical_indices,
                       statistical_runs)
from .stage import StageError

NUMBER_MODULES = ("arcs", "cells", "decks", "kit", "mc", "measure", "models", "rawfile", "sampling")
NODE_OUTPUTS = ("samples.csv", "reference.csv", "failed.json")


def parse_node(text):
    """Levels of a node given as dl=+1,dw=-1."""
    match = re.fullmatch(r"\s*dl\s*=\s*([+-]?\d+)\s*,\s*dw\s*=\s*([+-]?\d+)\s*", str(text))
    if not match:
        raise StageError(f"--node must read as dl=+1,dw=-1 in whole steps, not {text!r}")
    return int(match.group(1)), int(match.group(2))


def node_name(dl, dw):
    return "node_" + "_".join("0" if level == 0 else f"{level:+d}" for level in (dl, dw))


def node_fields(node, shift, seed, samples, grid, cells, lib_name, deck_list, files, thresholds, indices,
                arc_list=None):
    fields = stage.run_fields("mc", cells, lib_name, deck_list, files, NUMBER_MODULES, thresholds, seed, samples)
    fields.update({
        "arc_list": arc_list,
        "arcs": sorted(indices),
        "node": list(node),
        "shift": list(shift),
        "stat_grid": grid,
        "steps": {**STEPS.fields(), "edge_start_s": decks.EDGE_START_S, "edge_per_rc": arcs.EDGE_PER_RC},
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


def failed_cells(deck_list, failures):
    """{cell: reason} of the cells with a failed run, naming the first and counting the rest."""
    by_cell = {}
    for deck in deck_list:
        if deck.name in failures:
            by_cell.setdefault(deck.cell, []).append(deck.name)
    found = {}
    for cell, names in by_cell.items():
        total = sum(1 for deck in deck_list if deck.cell == cell)
        found[cell] = (f"{len(names)} of its {total} runs failed, so its samples are not complete; the first, "
                       f"{failures[names[0]]}")
    return found


def run_node_samples(deck_list, run_dir, seed, workers, keep_raw, done, executor=None, log=None):
    """Samples and reference frames of a node, and {cell: reason} of the cells dropped whole
    for a failed run; a node where every cell has a failed run stops."""
    results, failures = run_with_late_edges(deck_list, run_dir, workers, keep_raw, done, executor, log)
    failed = failed_cells(deck_list, failures)
    kept = [deck for deck in deck_list if deck.cell not in failed]
    if not kept:
        raise StageError("every cell has a failed run: " + "; ".join(f"{cell}: {reason}"
                                                                     for cell, reason in failed.items()))
    frame, reference = sample_frames(kept, results, seed)
    return frame, reference, failed


def run_stage(node_text, samples=200, seed=11, grid="3x3", cells_path=None, build_dir="build", out_dir=None,
              workers=None, log=print, keep_raw=False, arcs_path=None, dask=None):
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
    refused = doe_summary.get("refused", {}).get(node)
    if refused:
        log(f"mc: {node} serves no cell, because the DoE refused it for every cell ({refused[0]}), so it is skipped")
        return None
    if node not in doe_summary["nodes"]:
        raise StageError(f"{node} is not a characterised node of {summary_path} (its nodes are "
                         f"{', '.join(doe_summary['nodes'])})")
    shift = (levels[0] * doe_summary["dl_step"], levels[1] * doe_summary["dw_step"])
    arc_list = stage.held_arc_list(doe_summary, summary_path, arcs_path, f"mc at {node}")
    fix_seed(out_dir, node, seed, samples)
    nominal_manifest, indices, nominal_points = stage.read_nominal(build_dir)
    edges = {(row.arc, row.slew, row.load, row.edge): (row.delay, row.transition)
             for row in nominal_points.itertuples()}
    lib_name = nominal_manifest["lib"]
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    cells = stage.subset_cells(doe_summary["cells"], cells_path, kit, f"the DoE run ({summary_path})")

    # the node serves the cells that the DoE kept there, and names the others
    served = (doe_summary.get("node_cells") or {}).get(node, doe_summary["cells"])
    for cell in cells:
        if cell not in served:
            reasons = doe_summary.get("refused_cells", {}).get(node, {}).get(cell, ["no reason recorded"])
            log(f"mc: {node} does not serve {cell}, which the DoE refused there ({reasons[0]}), so it runs no "
                f"sample of it")
    cells = [cell for cell in cells if cell in served]
    if not cells:
        log(f"mc: {node} serves none of the cells asked for, so it is skipped")
        return None
    kit_lib = KitLiberty(kit, lib_name, cells)
    thresholds = kit_lib.header.thresholds
    folder = out_dir / node
    infos = characterise_logic(kit, cells, lib_name, out_dir / "logic", workers, kit_lib)

    # netlists at the node and one deck a cell and sample, with the reference first
    parameters, _ = models.write_parameters(kit, build_dir / "models", corner.process)
    parameters = parameters.resolve()
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), *shift)
    netlists = models.write_shifted_netlists(infos, wrappers, folder / "netlists")
    runs = listed_runs({info.name: statistical_runs(info, indices, grid) for info in infos.values()}, arc_list)
    if not runs:
        raise StageError(f"{node}: no arc of {', '.join(cells)} is on the build's arc list")
    for name in infos:
        if name not in runs:
            log(f"mc: {name} has no arc on the build's arc list, so it runs no sample")
    deck_list = sample_decks({name: info for name, info in infos.items() if name in runs}, runs, parameters,
                             netlists, corner, thresholds, indices, edges, seed, samples)

    # reuse a finished run with the same settings
    files = stage.file_digests([parameters, *netlists.values()])
    fields = node_fields(levels, shift, seed, samples, grid, cells, lib_name, deck_list, files, thresholds,
                         {arc.name: indices[arc.name] for cell_runs in runs.values() for arc, _ in cell_runs},
                         arc_list)
    transients, before = 0, os.times()
    if stage.reusable(folder, fields, NODE_OUTPUTS):
        log(f"mc: reusing the finished run in {folder}")
        frame = pd.read_csv(folder / "samples.csv", keep_default_na=False)
        reference = pd.read_csv(folder / "reference.csv", keep_default_na=False)
        failed = json.loads((folder / "failed.json").read_text())
    else:
        stage.start_run(folder, NODE_OUTPUTS)
        transients = sum(len(deck.runs) for deck in deck_list)
        log(f"mc: {node} ({shift[0]:+.3g}, {shift[1]:+.3g}), {samples} samples from seed {seed}, "
            f"{len(deck_list)} decks, {transients} transients")
        with runner.dask_pool(dask) as executor:
            frame, reference, failed = run_node_samples(deck_list, out_dir / "runs", seed, workers, keep_raw,
                                                        runner.done_folder(out_dir / "runs", fields), executor, log)
        frame.to_csv(folder / "samples.csv", index=False)
        reference.to_csv(folder / "reference.csv", index=False)
        (folder / "failed.json").write_text(json.dumps(failed, indent=1) + "\n")
        stage.write_manifest(folder / "manifest.json", fields)
    after = os.times()

    # a cell with a failed run keeps no sample here, so the fit refuses the node for it alone
    for cell, reason in failed.items():
        log(f"mc: {node} holds no complete samples of {cell}, because {reason}")

    # node statistics
    table = stats.node_statistics(frame)
    table.to_csv(folder / "stats.csv", index=False)
    summary = {"node": node, "shift": list(shift), "seed": seed, "samples": samples, "stat_grid": grid,
               "cells": cells, "failed_cells": failed, "arc_list": arc_list, "transients": transients,
               # decks that ran on Dask workers are not children of this process, so they count no core-s
               "core_seconds": None if dask else round((after.children_user + after.children_system)
                                                       - (before.children_user + before.children_system), 1),
               "dask": dask,
               "seconds": round(time.time() - started, 1)}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    worst = table.loc[table["sigma"].idxmax()]
    log(f"mc: {node}: {len(table)} entries, largest sigma {worst['sigma'] * 1e12:.3f} ps ({worst['arc']} "
        f"{worst['table']}), {transients} transients, "
        + (f"{summary['core_seconds']} core-s" if summary["core_seconds"] is not None else
           f"core-s not counted (Dask workers at {dask})") + f", {summary['seconds']} s")
    return summary
