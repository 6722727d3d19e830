# Check: direct runs and Monte Carlo at a point that the fit never saw
import json
import math
import os
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import arcs, decks, liberty, models, runner, sampling, stage, stats, tables
from .cells import LIBRARY, characterise_logic
from .interpolate import node_levels, node_name, node_weights, parse_point, point_tag, quadratic_weights
from .kit import Corner, Kit, KitLiberty
from .stage import StageError, read_left_out

# The check's own seeds start far above any node's, so its samples are independent of the fit
CHECK_SEED = 1_000_001
NUMBER_MODULES = ("arcs", "cells", "decks", "kit", "measure", "models", "rawfile", "sampling")
DIRECT_OUTPUTS = ("points.csv", "capacitance.csv")
SAMPLE_OUTPUTS = ("samples.csv", "reference.csv")
ENTRY_KEYS = ["cell", "arc", "table", "slew", "load"]


# Points of the sample runs

def between_point(slews, loads):
    """An entry between statistical indices at slow slew and light load: the index three
    quarters along the slews and one quarter along the loads."""
    slews, loads = sorted(slews), sorted(loads)
    return slews[round(0.75 * (len(slews) - 1))], loads[round(0.25 * (len(loads) - 1))]


def sample_points(info, indices, grid, between=True):
    """The (arc, point) runs of one cell: the statistical grid and, if asked, one point between."""
    runs = []
    for arc in info.arcs:
        slews, loads = indices[arc.name]
        stat_slews = sampling.statistical_indices(slews, grid)
        stat_loads = sampling.statistical_indices(loads, grid)
        wanted = [(slew, load) for slew in stat_slews for load in stat_loads]
        if between:
            slew, load = between_point(slews, loads)
            if slew in stat_slews or load in stat_loads:
                raise StageError(f"{arc.name}: the between point ({slew:g} s, {load:g} F) falls on a statistical "
                                 f"index, because the arc has too few indices")
            wanted.append((slew, load))
        for slew, load in wanted:
            for edge in ("rise", "fall"):
                runs.append((arc, decks.Point(slew, load, edge)))
    return runs


# Predicted values

def library_arcs(library, cells):
    """{(cell, arc name): liberty.Arc} of the conditional and single arcs, leaving out default arcs."""
    found = {}
    for name in cells:
        if name not in library.cells:
            raise StageError(f"the predicted library {library.path} has no cell {name}")
        for pin in library.cells[name].pins:
            for arc, arc_name in tables.characterised_arcs(name, pin):
                found[(name, arc_name)] = arc
    return found


def entry_value(arc, table, slew, load, what):
    """A table value at an index point of the arc."""
    i = np.flatnonzero(np.isclose(arc.index_1, slew, rtol=1e-9, atol=0))
    j = np.flatnonzero(np.isclose(arc.index_2, load, rtol=1e-9, atol=0))
    if len(i) != 1 or len(j) != 1:
        raise StageError(f"{what}: ({slew:g} s, {load:g} F) is not an index point of the predicted library")
    if table not in arc.tables:
        raise StageError(f"{what}: the predicted library has no {table}")
    return float(arc.tables[table][i[0], j[0]])


# Comparisons

def direct_comparison(points, capacitance, library_by_arc, library, cells):
    """Predicted against direct delay, transition and capacitance at every entry."""
    rows = []
    for row in points.itertuples():
        for column in ("delay", "transition"):
            table = tables.table_name(column, row.out_edge)
            arc = library_by_arc.get((row.cell, row.arc))
            if arc is None:
                raise StageError(f"the predicted library has no arc {row.arc}")
            predicted = entry_value(arc, table, row.slew, row.load, row.arc)
            direct = float(getattr(row, column))
            rows.append({"cell": row.cell, "arc": row.arc, "table": table, "slew": row.slew, "load": row.load,
                         "predicted": predicted, "direct": direct, "error": predicted - direct,
                         "bound": tables.arc_bound(direct)})
    for row in capacitance.itertuples():
        pin = library.cells[row.cell].pin(row.pin)
        for table in ("rise_capacitance", "fall_capacitance"):
            predicted, direct = getattr(pin, table), float(getattr(row, table))
            rows.append({"cell": row.cell, "arc": row.pin, "table": table, "slew": 0.0, "load": 0.0,
                         "predicted": predicted, "direct": direct, "error": predicted - direct,
                         "bound": tables.CAPACITANCE_ERROR_PCT / 100 * abs(direct)})
    frame = pd.DataFrame(rows)
    frame["share"] = frame["error"].abs() / frame["bound"]
    frame["miss"] = frame["share"] > 1
    return frame


def sigma_comparison(statistics, library_by_arc, z):
    """Each entry's predicted sigma and mean against the independent run, with its own figure."""
    rows = []
    for row in statistics.itertuples():
        arc = library_by_arc[(row.cell, row.arc)]
        predicted_sigma = entry_value(arc, liberty.SIGMA_TABLES[row.table], row.slew, row.load, row.arc)
        predicted_mean = entry_value(arc, row.table, row.slew, row.load, row.arc)
        relative = stats.relative_sigma_error(int(row.n), float(row.kurtosis))
        figure = stats.sigma_figure(row.sigma, relative, z)
        mean_bound = tables.arc_bound(predicted_mean) + z * row.sigma / math.sqrt(row.n)
        rows.append({"cell": row.cell, "arc": row.arc, "table": row.table, "slew": row.slew, "load": row.load,
                     "input_edge": row.input_edge, "n": row.n, "sigma": row.sigma, "relative_error": relative,
                     "predicted_sigma": predicted_sigma, "sigma_error": predicted_sigma - row.sigma,
                     "sigma_figure": figure, "mean": row.mean, "predicted_mean": predicted_mean,
                     "mean_error": row.mean - predicted_mean, "mean_bound": mean_bound})
    frame = pd.DataFrame(rows)
    frame["sigma_miss"] = frame["sigma_error"].abs() > frame["sigma_figure"]
    frame["mean_miss"] = frame["mean_error"].abs() > frame["mean_bound"]
    return frame


SAMPLE_KEYS = ["cell", "arc", "slew", "load", "edge"]


def sample_index(frame):
    """{(cell, arc, slew, load, input edge): that entry's rows in sample order} of a samples frame."""
    return {key: group.sort_values("sample") for key, group in frame.groupby(SAMPLE_KEYS, sort=False)}


def sample_values(index, cell, arc, slew, load, edge, column, what):
    """One entry's values of a sample_index, in sample order."""
    rows = index.get((cell, arc, slew, load, edge))
    if rows is None or rows.empty:
        raise StageError(f"{what} has no samples of {arc} at {slew:g} s, {load:g} F, input {edge}")
    return rows[column].to_numpy(dtype=float), rows["sample"].tolist()


def change_comparison(paired, node_samples, nodes, centre, library_by_arc, z):
    """Predicted change of sigma from the centre node against the measured paired change.

    The bound is z times the standard error of the paired difference sigma(point) -
    sigma(centre), from the same standard normals at the point and the centre node.
    Each node that the prediction takes sigma from must hold the same samples as the paired run.
    """
    statistics = stats.node_statistics(paired)
    paired_index = sample_index(paired)
    node_index = {levels: sample_index(frame) for levels, frame in node_samples.items()}
    rows = []
    for row in statistics.itertuples():
        column = "delay" if row.table.startswith("cell_") else "transition"
        what = f"{row.arc} {row.table}"
        point, order = sample_values(paired_index, row.cell, row.arc, row.slew, row.load, row.input_edge, column,
                                     "the run with the nodes' seeds")
        for levels in list(nodes) + [centre]:
            _, node_order = sample_values(node_index[levels], row.cell, row.arc, row.slew, row.load,
                                          row.input_edge, column, node_name(levels))
            if node_order != order:
                raise StageError(f"{what}: {node_name(levels)} and the run with the nodes' seeds hold other samples")
        centre_values, _ = sample_values(node_index[centre], row.cell, row.arc, row.slew, row.load,
                                         row.input_edge, column, node_name(centre))
        centre_sigma = float(np.std(centre_values, ddof=1))
        predicted = entry_value(library_by_arc[(row.cell, row.arc)], liberty.SIGMA_TABLES[row.table], row.slew,
                                row.load, row.arc)
        error = stats.paired_error([(1.0, point), (-1.0, centre_values)])
        rows.append({"cell": row.cell, "arc": row.arc, "table": row.table, "slew": row.slew, "load": row.load,
                     "input_edge": row.input_edge, "sigma": row.sigma, "centre_sigma": centre_sigma,
                     "predicted_sigma": predicted, "predicted_change": predicted - centre_sigma,
                     "measured_change": row.sigma - centre_sigma, "paired_error": error,
                     "change_bound": z * error})
    frame = pd.DataFrame(rows)
    frame["change_miss"] = (frame["predicted_change"] - frame["measured_change"]).abs() > frame["change_bound"]
    return frame


def class_figures(sigma_frame, z):
    """m, z, s at the widest entry and the figure as a share of sigma, for each cell, table kind and edge."""
    rows = []
    frame = sigma_frame.assign(kind=["delay" if table.startswith("cell_") else "transition"
                                     for table in sigma_frame["table"]],
                               edge=[table.split("_")[1] if table.startswith("cell_") else table.split("_")[0]
                                     for table in sigma_frame["table"]])
    for (cell, kind, edge), group in frame.groupby(["cell", "kind", "edge"]):
        widest = group.loc[group["relative_error"].idxmax()]
        rows.append({"cell": cell, "kind": kind, "edge": edge, "m": len(group), "z": z,
                     "s": widest["relative_error"], "figure_share": z * math.sqrt(2) * widest["relative_error"],
                     "sigma_misses": int(group["sigma_miss"].sum()), "mean_misses": int(group["mean_miss"].sum())})
    return pd.DataFrame(rows)


def fixed_sigma_errors(node_stats):
    """The error of the centre node's sigma used at every other node, by node and table."""
    centre = node_stats[node_stats["node"] == "node_0_0"].set_index(ENTRY_KEYS)["sigma"]
    if centre.empty:
        raise StageError("the node statistics have no centre node, node_0_0")
    rows = []
    for node, group in node_stats.groupby("node"):
        sigma = group.set_index(ENTRY_KEYS)["sigma"]
        share = (centre.reindex(sigma.index) / sigma - 1) * 100
        if share.isna().any():
            raise StageError(f"{node} holds entries that the centre node lacks")
        rows.append({"node": node, "entries": len(share), "median_pct": float(share.abs().median()),
                     "largest_pct": float(share.abs().max()),
                     "largest_entry": " ".join(str(part) for part in share.abs().idxmax()[1:3])})
    return pd.DataFrame(rows)


# Runs

def direct_decks(infos, indices, parameters, netlists, corner, thresholds):
    """Every arc at every entry of its nominal grid and both input edges, without mismatch."""
    deck_list = []
    for info in infos.values():
        for arc in info.arcs:
            slews, loads = indices[arc.name]
            wanted = [(slew, load) for slew in slews for load in loads]
            deck_list += arcs.point_decks(info, arc, wanted, parameters, netlists[info.name], corner, thresholds,
                                          "check", arcs.drive_ohms(slews, loads))
    return deck_list


def run_fields(name, cells, lib_name, deck_list, files, thresholds, shift, seed=None, count=None):
    fields = stage.run_fields(f"check {name}", cells, lib_name, deck_list, files, NUMBER_MODULES, thresholds, seed,
                              count)
    fields["shift"] = list(shift)
    return fields


def run_or_reuse(folder, fields, outputs, deck_list, run, log):
    """Reuse a finished run with these fields, or run it; returns its frames and transients."""
    if stage.reusable(folder, fields, outputs):
        log(f"check: reusing the finished run in {folder}")
        return [pd.read_csv(folder / name, keep_default_na=False) for name in outputs], 0
    stage.start_run(folder, outputs)
    frames = run()
    for frame, name in zip(frames, outputs):
        frame.to_csv(folder / name, index=False)
    stage.write_manifest(folder / "manifest.json", fields)
    return frames, deck_transients(deck_list)


def deck_transients(deck_list):
    """Transients that a deck list runs: its tran lines, which must match each deck's runs or points."""
    total = 0
    for deck in deck_list:
        written = sum(1 for line in deck.text.splitlines() if line.split()[:1] == ["tran"])
        listed = len(deck.runs) if getattr(deck, "runs", None) else len(getattr(deck, "points", None) or [])
        if written != listed:
            raise StageError(f"{deck.name} runs {written} transients but lists {listed}")
        total += written
    return total


def read_node_samples(mc_dir, levels_list, record):
    """The samples of each enclosing node, refusing a node whose seed or count is not the build's."""
    found = {}
    for levels in levels_list:
        folder = Path(mc_dir) / node_name(levels)
        manifest_path = folder / "manifest.json"
        if not manifest_path.is_file() or not (folder / "samples.csv").is_file():
            raise StageError(f"{node_name(levels)} is refused: {folder} holds no finished Monte Carlo run")
        manifest = json.loads(manifest_path.read_text())
        for key in ("seed", "samples"):
            if manifest.get(key) != record.get(key):
                raise StageError(f"{node_name(levels)} is refused: its {key} is {manifest.get(key)}, but the fit's "
                                 f"nodes use {record.get(key)}, and the paired comparison needs shared seeds")
        found[levels] = pd.read_csv(folder / "samples.csv", keep_default_na=False)
    return found


def run_stage(point_text, count=200, seed=CHECK_SEED, lib_path=None, build_dir="build", report_dir="reports",
              workers=None, log=print, keep_raw=False, direct_only=False, left_out_path=None, arcs_path=None,
              dask=None, left_out_key=stage.LEFT_OUT_KEY):
    started = time.time()
    build_dir = Path(build_dir)
    out_dir = build_dir / "check"
    dl, dw = parse_point(point_text)
    tag = point_tag(dl, dw)

    # the fit and the prediction at the point
    fit_path = build_dir / "fit" / "fit.json"
    if not fit_path.is_file():
        raise StageError(f"{fit_path} is missing; run `observedsigma fit` first")
    fit = json.loads(fit_path.read_text())
    if "sigma" not in fit or "sums" in fit:
        raise StageError(f"{fit_path} was made by an earlier design, which took sigma between the nodes from linear "
                         f"sums; run the build's `observedsigma doe` command again, which reuses its finished nodes, "
                         f"then `observedsigma fit` and `predict`")
    record = fit.get("statistics") or {}
    if not record:
        raise StageError(f"{fit_path} holds no Monte Carlo statistics, so there is no sigma to check")
    weights = node_weights(fit["levels"]["dl"], fit["levels"]["dw"], dl, dw)
    if len(weights) == 1:
        raise StageError(f"dl={dl:g}, dw={dw:g} is the node {node_name(next(iter(weights)))}, which the fit has seen; "
                         f"check a point between nodes")
    node_seeds = range(record["seed"], record["seed"] + record["samples"])
    if seed < node_seeds.stop and node_seeds.start < seed + count:
        raise StageError(f"--seed {seed} with {count} samples shares seeds with the nodes' {node_seeds.start} to "
                         f"{node_seeds.stop - 1}, so the check's samples would not be independent of the fit")

    # a cell that the point does not serve is not in the library, and is named
    cells, unserved = stage.point_cells(fit, dl, dw)
    for cell, reason in unserved.items():
        log(f"check: {cell} is not checked at {tag}, because {reason}")
    form_nodes = sorted({node_levels(node) for cell in cells for node in fit["sigma"]["forms"][cell]["nodes"]})

    # the prediction at the point
    lib_path = Path(lib_path) if lib_path else build_dir / "lvf" / f"observedsigma__{fit['lib']}__{tag}.lib"
    summary_path = lib_path.with_suffix(".json")
    if not lib_path.is_file() or not summary_path.is_file():
        raise StageError(f"{lib_path} or its {summary_path.name} is missing; run `observedsigma predict "
                         f"--at {point_text}` first")
    made = json.loads(summary_path.read_text())
    if made.get("mode") != "lvf" or made.get("point") != [dl, dw]:
        raise StageError(f"{lib_path} was predicted at {made.get('point')} with {made.get('mode')} tables, not with "
                         f"LVF at dl={dl:g}, dw={dw:g}")
    library = liberty.read_library(lib_path)
    arc_list = stage.build_arc_list(build_dir, fit, arcs_path, "check")
    listed = set(arc_list) if arc_list is not None else None
    if made.get("arc_list", arc_list) != arc_list:
        raise StageError(f"{lib_path} was predicted on another arc list than the build's; run `observedsigma "
                         f"predict` again")
    library_by_arc = library_arcs(library, cells)

    # cells, models and netlists at the point
    nominal_manifest, indices, nominal_points = stage.read_nominal(build_dir)
    lib_name = nominal_manifest["lib"]
    kit = Kit.find()
    corner = Corner.from_lib_name(lib_name)
    kit_lib = KitLiberty(kit, lib_name, cells)
    thresholds = kit_lib.header.thresholds
    infos = characterise_logic(kit, cells, lib_name, out_dir / "logic", workers, kit_lib)
    shift = (dl * fit["dl_step"], dw * fit["dw_step"])
    parameters, _ = models.write_parameters(kit, build_dir / "models", corner.process)
    parameters = parameters.resolve()
    wrappers = models.shifted_wrappers(models.read_fet_models(kit), *shift)
    netlists = models.write_shifted_netlists(infos, wrappers, out_dir / "netlists")
    files = stage.file_digests([parameters, *netlists.values()])
    edges = {(row.arc, row.slew, row.load, row.edge): (row.delay, row.transition)
             for row in nominal_points.itertuples()}
    before, transients = os.times(), {}

    # direct runs without mismatch at every entry, on a Dask cluster where one is named
    with runner.dask_pool(dask) as executor:
        deck_list = direct_decks(infos, indices, parameters, netlists, corner, thresholds)
        fields = run_fields("direct", cells, lib_name, deck_list, files, thresholds, shift)

        def run_direct():
            log(f"check: direct runs at {tag}, {len(deck_list)} decks, "
                f"{sum(len(d.points) for d in deck_list)} transients")
            results = runner.run_decks(deck_list, out_dir / "runs", arcs.parse_arc, workers=workers, keep_raw=keep_raw,
                                       executor=executor, done=runner.done_folder(out_dir / "runs", fields), log=log)
            points = arcs.rows_frame(deck_list, results)
            rows = []
            for info in infos.values():
                cell_rows = points[points["cell"] == info.name]
                for pin in info.inputs:
                    rise, fall = tables.input_capacitance(cell_rows[cell_rows["input"] == pin], corner.voltage,
                                                          f"{info.name}/{pin}")
                    rows.append({"cell": info.name, "pin": pin, "rise_capacitance": rise, "fall_capacitance": fall})
            return [points, pd.DataFrame(rows)]

        (points, capacitance), transients["direct"] = run_or_reuse(out_dir / "direct", fields, DIRECT_OUTPUTS,
                                                                   deck_list, run_direct, log)

        # with --direct, the delay, transition and capacitance gate alone
        if direct_only:
            direct = direct_comparison(points, capacitance, library_by_arc, library, cells)
            direct.to_csv(out_dir / "direct_comparison.csv", index=False)
            for (cell, table), group in direct.groupby(["cell", "table"]):
                worst = group.loc[group["share"].idxmax()]
                log(f"check: {_short(cell)} {table}: {len(group)} entries, worst {worst['error'] / abs(worst['direct']) * 100:+.2f} % "
                    f"({worst['share']:.2f} of its bound) at {_short(worst['arc'])}"
                    + (f", {worst['slew'] * 1e12:g} ps, {worst['load'] * 1e15:.3g} fF" if worst["slew"] else ""))
            failures = gate_failures(direct)
            (out_dir / "check.json").write_text(json.dumps(
                {"point": [dl, dw], "library": str(lib_path), "cells": cells, "direct_only": True,
                 "transients": transients, "misses": {"direct": int(direct["miss"].sum())},
                 "seconds": round(time.time() - started, 1)}, indent=1) + "\n")
            if failures:
                raise StageError(f"{len(failures)} entries miss at {tag}:\n" + "\n".join(failures[:40]))
            log(f"check: every delay, transition and capacitance of {len(direct)} entries lies within its bound "
                f"at {tag}")
            return direct

        # independent Monte Carlo on the statistical grid and one point between, and a run with the nodes' seeds
        grid = record["stat_grid"]
        frames = {}
        for name, run_seed, run_count, between in (("independent", seed, count, True),
                                                   ("paired", record["seed"], record["samples"], False)):
            runs = sampling.listed_runs({info.name: sample_points(info, indices, grid, between)
                                         for info in infos.values()}, listed)
            deck_list = sampling.sample_decks({name: info for name, info in infos.items() if name in runs}, runs,
                                              parameters, netlists, corner, thresholds, indices, edges, run_seed,
                                              run_count)
            fields = run_fields(name, cells, lib_name, deck_list, files, thresholds, shift, run_seed, run_count)

            def run_samples(deck_list=deck_list, name=name, run_seed=run_seed, run_count=run_count, fields=fields):
                log(f"check: {name} Monte Carlo at {tag}, {run_count} samples from seed {run_seed}, "
                    f"{sum(len(deck.runs) for deck in deck_list)} transients")
                return list(sampling.run_samples(deck_list, out_dir / "runs", run_seed, workers, keep_raw,
                                                 runner.done_folder(out_dir / "runs", fields), executor, log))

            (frame, _), transients[name] = run_or_reuse(out_dir / name, fields, SAMPLE_OUTPUTS, deck_list, run_samples,
                                                        log)
            frames[name] = frame
    after = os.times()

    # comparisons, with z over every entry of the statistical gates
    direct = direct_comparison(points, capacitance, library_by_arc, library, cells)
    independent = stats.node_statistics(frames["independent"])
    paired_count = len(stats.node_statistics(frames["paired"]))
    entries = 2 * len(independent) + paired_count
    z = stats.family_z(entries)
    sigma = sigma_comparison(independent, library_by_arc, z)
    node_samples = read_node_samples(build_dir / "mc", sorted(set(form_nodes) | {(0, 0)}), record)
    change = change_comparison(frames["paired"], node_samples, form_nodes, (0, 0), library_by_arc, z)
    left_out = read_left_out(left_out_path, left_out_key) if left_out_path else {}
    sigma, change, left_out_rows = mark_left_out(sigma, change, left_out)
    classes = class_figures(sigma[sigma["sigma_gated"]], z)
    node_stats = pd.read_csv(build_dir / "fit" / "node_stats.csv", keep_default_na=False)
    fixed = fixed_sigma_errors(node_stats)

    # outputs and report
    for name, frame in (("direct_comparison", direct), ("sigma_comparison", sigma),
                        ("change_comparison", change), ("classes", classes), ("fixed_sigma", fixed)):
        frame.to_csv(out_dir / f"{name}.csv", index=False)
    summary = {
        "point": [dl, dw], "shift": list(shift), "library": str(lib_path), "cells": cells,
        "unserved_cells": unserved, "arc_list": arc_list, "arc_list_file": str(arcs_path) if arcs_path else None,
        "seed": seed, "samples": count, "node_seed": record["seed"], "node_samples": record["samples"],
        "weights": {node_name(levels): weight for levels, weight in
                    sorted(quadratic_weights(fit["levels"]["dl"], fit["levels"]["dw"], dl, dw).items())
                    if levels in form_nodes},
        "entries": entries, "z": z, "transients": transients,
        # decks that ran on Dask workers are not children of this process, so they count no core-s
        "core_seconds": None if dask else round((after.children_user + after.children_system)
                                                - (before.children_user + before.children_system), 1),
        "dask": dask,
        "misses": {"direct": int(direct["miss"].sum()),
                   "sigma": int((sigma["sigma_miss"] & sigma["sigma_gated"]).sum()),
                   "mean": int((sigma["mean_miss"] & sigma["mean_gated"]).sum()),
                   "change": int((change["change_miss"] & change["change_gated"]).sum())},
        "left_out": left_out_rows, "left_out_list": str(left_out_path) if left_out_path else None,
        "left_out_key": left_out_key,
        "seconds": round(time.time() - started, 1),
    }
    (out_dir / "check.json").write_text(json.dumps(summary, indent=1) + "\n")
    report = write_report(Path(report_dir), tag, summary, direct, sigma, change, classes, fixed)
    ran = sum(transients.values())
    log(f"check: {entries} entries in the statistical gates, z = {z:.3f}; misses: direct {summary['misses']['direct']}, "
        f"sigma {summary['misses']['sigma']}, mean {summary['misses']['mean']}, change {summary['misses']['change']}; "
        f"{ran} transients, {summary['core_seconds'] if summary['core_seconds'] is not None else 'Dask, not counted'} "
        f"core-s; report {report}")
    for row in left_out_rows:
        log(f"check: left out {row['arc']} for its {row['gate']} gate: {row['misses']} of {row['entries']} entries "
            f"miss, worst {row['worst_share']:.2f} of the bound")
    failures = gate_failures(direct, sigma, change) + passed_left_out(left_out_rows, tag, left_out_key)
    if failures:
        raise StageError(f"{len(failures)} entries miss at {tag}, with {ran} transients run by this command:\n"
                         + "\n".join(failures[:40])
                         + (f"\n(and {len(failures) - 40} more, in {out_dir})" if len(failures) > 40 else ""))
    return summary


def sigma_share(frame):
    """Each entry's sigma error as a share of its figure."""
    return frame["sigma_error"].abs() / frame["sigma_figure"]


def mean_share(frame):
    """Each entry's mean error as a share of its bound."""
    return frame["mean_error"].abs() / frame["mean_bound"]


def change_share(frame):
    """Each entry's error of the predicted change as a share of its bound."""
    return (frame["predicted_change"] - frame["measured_change"]).abs() / frame["change_bound"]


def mark_left_out(sigma, change, left_out):
    """Mark which entries each statistical gate judges: every entry but those of an arc left
    out for that gate. Give each left-out arc and gate its misses and worst share as
    measured here.

    left_out maps an arc to {gate: reason}. A left-out arc that this run did not compare
    stops the stage.
    """
    compared = set(sigma["arc"]) | set(change["arc"])
    unknown = sorted(set(left_out) - compared)
    if unknown:
        raise StageError(f"the left-out arc {unknown[0]} is not among the arcs that this check compares")

    def excused(frame, gate):
        return frame["arc"].isin([arc for arc, gates in left_out.items() if gate in gates])

    sigma = sigma.assign(sigma_gated=~excused(sigma, "sigma"), mean_gated=~excused(sigma, "mean"))
    change = change.assign(change_gated=~excused(change, "change"))
    shares = {
        "sigma": (sigma, "sigma_miss", sigma_share(sigma)),
        "mean": (sigma, "mean_miss", mean_share(sigma)),
        "change": (change, "change_miss", change_share(change)),
    }
    rows = []
    for arc in sorted(left_out):
        # a path row is the path sigma gate's, which the check does not make
        for gate in sorted(gate for gate in left_out[arc] if gate in shares):
            frame, miss, share = shares[gate]
            own = frame["arc"] == arc
            rows.append({"arc": arc, "gate": gate, "reason": left_out[arc][gate], "entries": int(own.sum()),
                         "misses": int(frame.loc[own, miss].sum()), "worst_share": float(share[own].max())})
    return sigma, change, rows


def gate_arc_counts(sigma, change):
    """Arcs that each statistical gate judged and arcs left out of it, from the marked frames."""
    counts = {}
    for gate, frame, column in (("sigma", sigma, "sigma_gated"), ("mean", sigma, "mean_gated"),
                                ("change", change, "change_gated")):
        if column not in frame:
            raise StageError(f"the {gate} comparison has not been marked for left-out arcs")
        judged = frame.groupby("arc")[column].all()
        if (frame.groupby("arc")[column].any() != judged).any():
            raise StageError(f"an arc of the {gate} comparison is judged at some entries and not at others")
        counts[gate] = (int(judged.sum()), int((~judged).sum()))
    return counts


def passed_left_out(rows, tag, key=stage.LEFT_OUT_KEY):
    """One line a left-out arc and gate that this run meets, whose row must go."""
    return [f"{key}: {row['arc']} meets its {row['gate']} gate at {tag}, so its row {key}:{row['arc']}:{row['gate']} "
            f"must go" for row in rows if not row["misses"]]


def gate_failures(direct, sigma=None, change=None):
    """One line a missed entry, naming arc, table, entry, figures and bound."""
    lines = []
    for row in direct[direct["miss"]].itertuples():
        where = f"{row.arc} {row.table}" + (f" at {row.slew:g} s, {row.load:g} F" if row.slew else "")
        lines.append(f"direct: {where}: predicted {row.predicted:.5g}, direct {row.direct:.5g}, "
                     f"bound {row.bound:.3g}")
    if sigma is None or change is None:
        return lines
    sigma_gated = sigma["sigma_gated"] if "sigma_gated" in sigma else True
    mean_gated = sigma["mean_gated"] if "mean_gated" in sigma else True
    change_gated = change["change_gated"] if "change_gated" in change else True
    for row in sigma[sigma["sigma_miss"] & sigma_gated].itertuples():
        lines.append(f"sigma: {row.arc} {row.table} at {row.slew:g} s, {row.load:g} F: predicted "
                     f"{row.predicted_sigma:.4g}, direct {row.sigma:.4g}, figure {row.sigma_figure:.3g}")
    for row in sigma[sigma["mean_miss"] & mean_gated].itertuples():
        lines.append(f"mean: {row.arc} {row.table} at {row.slew:g} s, {row.load:g} F: predicted "
                     f"{row.predicted_mean:.5g}, Monte Carlo {row.mean:.5g}, bound {row.mean_bound:.3g}")
    for row in change[change["change_miss"] & change_gated].itertuples():
        lines.append(f"change: {row.arc} {row.table} at {row.slew:g} s, {row.load:g} F: predicted "
                     f"{row.predicted_change:+.4g}, measured {row.measured_change:+.4g}, bound {row.change_bound:.3g}")
    return lines


# Report

def _table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def _short(name):
    return name.removeprefix(f"{LIBRARY}__")


def sigma_plot(sigma, path, left_out=None):
    """Predicted against direct sigma at every compared entry, with the entry's figure; the
    entries of left-out arcs, if given, are drawn apart and marked so."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 6))
    parts = [(sigma, "")] + ([(left_out, ", left out, not gated")] if left_out is not None and len(left_out) else [])
    for frame, suffix in parts:
        for kind, marker in (("cell_", "o"), ("_transition", "s")):
            chosen = frame[[kind in table for table in frame["table"]]]
            if chosen.empty:
                continue
            axis.errorbar(chosen["sigma"] * 1e12, chosen["predicted_sigma"] * 1e12,
                          yerr=chosen["sigma_figure"] * 1e12, fmt=marker, markersize=3, elinewidth=0.5, alpha=0.7,
                          mfc="none" if suffix else None,
                          label=("delay" if kind == "cell_" else "transition") + suffix)
    every = pd.concat([frame for frame, _ in parts])
    top = float(max(every["sigma"].max(), every["predicted_sigma"].max())) * 1e12 * 1.05
    axis.plot([0, top], [0, top], color="black", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("direct Monte Carlo sigma (ps)")
    axis.set_ylabel("predicted sigma (ps), with the entry's figure")
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def source_commit():
    """The short commit of the project's checkout, or 'no commit' outside git."""
    import subprocess
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Path(__file__).resolve().parent,
                               capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "no commit"
    return found.stdout.strip() if found.returncode == 0 and found.stdout.strip() else "no commit"


def write_report(report_dir, tag, summary, direct, sigma, change, classes, fixed):
    report_dir.mkdir(parents=True, exist_ok=True)
    path = report_dir / f"check_{tag}.md"
    arc_counts = gate_arc_counts(sigma, change)
    plot = report_dir / f"check_{tag}_sigma.png"
    # the left-out arcs stand in their own section, out of the figures of the gated arcs
    left_out_rows = summary.get("left_out") or []
    left_sigma = sigma[~sigma["sigma_gated"]] if "sigma_gated" in sigma else None
    mean_frame = sigma[sigma["mean_gated"]] if "mean_gated" in sigma else sigma
    if "sigma_gated" in sigma:
        sigma, change = sigma[sigma["sigma_gated"]], change[change["change_gated"]]
    sigma_plot(sigma, plot, left_sigma)
    z = summary["z"]

    # worst direct entry of each cell and table
    direct_rows = []
    for (cell, table), group in direct.groupby(["cell", "table"]):
        worst = group.loc[group["share"].idxmax()]
        where = f"{_short(worst['arc'])} at {worst['slew'] * 1e12:g} ps, {worst['load'] * 1e15:.3g} fF" \
            if worst["slew"] else worst["arc"]
        direct_rows.append([_short(cell), table, len(group), int(group["miss"].sum()),
                            f"{worst['error'] / max(abs(worst['direct']), 1e-30) * 100:+.2f} %",
                            f"{worst['share']:.2f}", where])

    class_rows = [[_short(row.cell), row.kind, row.edge, row.m, f"{row.z:.3f}", f"{row.s:.4f}",
                   f"{row.figure_share * 100:.1f} %", row.sigma_misses, row.mean_misses]
                  for row in classes.itertuples()]
    if sigma.empty or mean_frame.empty:
        worst_text = "No entry is gated by the sigma or the mean gate, because every arc is left out for it (see Left out)."
    else:
        sigma_shares, mean_shares = sigma_share(sigma), mean_share(mean_frame)
        worst_sigma = sigma.loc[sigma_shares.idxmax()]
        worst_mean = mean_frame.loc[mean_shares.idxmax()]
        worst_text = (
            f"The worst sigma entry is {_short(worst_sigma['arc'])} {worst_sigma['table']} at "
            f"{worst_sigma['slew'] * 1e12:g} ps, {worst_sigma['load'] * 1e15:.3g} fF: predicted "
            f"{worst_sigma['predicted_sigma'] * 1e12:.3f} ps against {worst_sigma['sigma'] * 1e12:.3f} ps, "
            f"{sigma_shares.max():.2f} of its figure. The worst mean entry is {_short(worst_mean['arc'])} "
            f"{worst_mean['table']} at {worst_mean['slew'] * 1e12:g} ps, {worst_mean['load'] * 1e15:.3g} fF: "
            f"{worst_mean['mean'] * 1e12:.2f} ps against {worst_mean['predicted_mean'] * 1e12:.2f} ps, "
            f"{mean_shares.max():.2f} of its bound.")
    if change.empty:
        change_text = "No entry is gated, because every arc is left out for this gate (see Left out)."
    else:
        change_shares = change_share(change)
        worst_change = change.loc[change_shares.idxmax()]
        change_text = (
            f"The worst entry is {_short(worst_change['arc'])} {worst_change['table']} at "
            f"{worst_change['slew'] * 1e12:g} ps, {worst_change['load'] * 1e15:.3g} fF: predicted "
            f"{worst_change['predicted_change'] * 1e12:+.3f} ps against {worst_change['measured_change'] * 1e12:+.3f} "
            f"ps measured, {change_shares.max():.2f} of its bound of {worst_change['change_bound'] * 1e12:.3f} ps. "
            f"Across the {len(change)} gated entries the median paired standard error is "
            f"{float((change['paired_error'] / change['sigma']).median()) * 100:.2f} % of sigma and the median "
            f"measured change is {float((change['measured_change'] / change['centre_sigma']).abs().median()) * 100:.2f} "
            f"% of the centre node's sigma.")
    left_rows = [[_short(row["arc"]), row["gate"], row["entries"], row["misses"], f"{row['worst_share']:.2f}"]
                 for row in left_out_rows]
    left_text = ("No arc is left out." if not left_rows else
                 f"These arcs are left out of the written library with the default arc of their pin and sense, "
                 f"because their sigma model missed a gate at this point; each stands on `signoff/pending` by name "
                 f"and gate with its measured error. The gate named does not judge the arc, the other gates do, "
                 f"and this run measured:\n\n"
                 + _table(left_rows, ["arc", "gate", "entries", "misses", "worst share of bound"]))
    fixed_rows = [[row.node, row.entries, f"{row.median_pct:.2f}", f"{row.largest_pct:.2f}", row.largest_entry]
                  for row in fixed.itertuples()]
    misses = summary["misses"]
    judged = "; ".join(f"the {gate} gate judged {count} arc{'s' if count != 1 else ''} and left out {out}"
                       for gate, (count, out) in arc_counts.items())
    verdict = (f"{judged}. Among the judged arcs, every entry lies within its bound" if not any(misses.values())
               else f"{judged}. Misses among the judged arcs: direct {misses['direct']}, sigma {misses['sigma']}, "
                    f"mean {misses['mean']}, change {misses['change']}")
    verdict = verdict[0].upper() + verdict[1:]

    text = f"""# Check at {tag}

Made at commit {source_commit()} by `observedsigma check --at dl={summary['point'][0]:g},dw={summary['point'][1]:g} --samples {summary['samples']} --seed {summary['seed']}{' --leave-out ' + summary['left_out_list'] if summary.get('left_out_list') else ''}{' --left-out-key ' + summary['left_out_key'] if summary.get('left_out_list') and summary.get('left_out_key', stage.LEFT_OUT_KEY) != stage.LEFT_OUT_KEY else ''}` on the library `{Path(summary['library']).name}`, for {', '.join(_short(cell) for cell in summary['cells'])}, with {sum(summary['transients'].values())} transients run by this command ({summary['core_seconds'] if summary['core_seconds'] is not None else 'on Dask workers, not counted'} core-s; runs found finished in `build/check` are reused and count zero). The prediction takes sigma at the point from the nodes {', '.join(f'{node} (weight {weight:.3f})' for node, weight in summary['weights'].items())}, which the fit used, and the check's own runs are new.\n\n{verdict}.

## Delay, transition and capacitance against direct runs

Every entry of every arc was simulated at the point without mismatch, on netlists shifted to the point (`build/check/netlists/`). The bound is 5 % or 2 ps, and 2 % for input capacitance. The table gives the worst entry of each cell and table, as an error and as a share of its bound.

{_table(direct_rows, ['cell', 'table', 'entries', 'misses', 'worst error', 'share of bound', 'entry'])}

## Sigma and mean against independent Monte Carlo

{summary['samples']} samples from seed {summary['seed']}, far from the nodes' seeds ({summary['node_seed']} to {summary['node_seed'] + summary['node_samples'] - 1}), at every entry of the statistical grid and at one entry between its indices at slow slew and light load on each arc.

The figure of an entry is z x sqrt(2) x s x sigma. Sigma is the entry's sigma from this run, and s is the relative standard error of a {summary['samples']}-sample sigma from the entry's own excess kurtosis k, s = sqrt(2/(n - 1) + k/n) / 2, which is 1/sqrt(2(n - 1)) = {1 / math.sqrt(2 * (summary['samples'] - 1)):.4f} for a normal delay. The predicted and the direct sigma are both {summary['samples']}-sample estimates, so their difference has a standard error of sqrt(2) x s x sigma, and the two-sided confidence interval at family-wise level 95 % over all M = {summary['entries']} entries of this run's statistical gates (sigma, mean and sigma change) takes z = Phi^-1(1 - 0.025/M) = {z:.3f}. The mean of an entry must lie within 5 % or 2 ps of the predicted table plus z x sigma/sqrt(n), the noise of the mean.

For each class (cell, table kind and output edge) the table gives m, z, s at the class's widest entry and the class's one absolute figure z x sqrt(2) x s as a share of sigma.

{_table(class_rows, ['cell', 'kind', 'edge', 'm', 'z', 's', 'figure', 'sigma misses', 'mean misses'])}

{worst_text}

![predicted against direct sigma]({plot.name})

## Change of sigma from the centre node

A second run at the point uses the nodes' seeds, so sample k draws the same standard normals at every node and at the point. The predicted change from the centre node must match the measured paired change within z times the standard error of the paired difference sigma(point) - sigma(centre), which comes from each sample's share in both sigmas. {change_text}

## Left out

{left_text}

## Fixed-sigma error

The error made where the centre node's sigma is used at every node, as a share of that node's sigma, reported and not gated.

{_table(fixed_rows, ['node', 'entries', 'median %', 'largest %', 'largest at'])}
"""
    path.write_text(text)
    return path
