# Monte Carlo sample decks
import re
from dataclasses import dataclass, field, replace

import pandas as pd

from . import arcs, decks, measure, rawfile, runner, stats
from .cells import CellArc
from .stage import StageError

# Monte Carlo decks also hold the largest step to the output transition without mismatch
STEPS = decks.Steps(per_run=25, per_edge=1)

# a run lasts until the output edge could be over at one and a half times the delay
# without mismatch, plus four of its transitions and 0.1 ns
LATE_DELAY, LATE_EDGES, LATE_S = 1.5, 4.0, 0.1e-9
SAME_RELATIVE = 1e-6
STAT_GRIDS = {"3x3": "first, middle and last", "2x2": "first and last"}


@dataclass
class SampleDeck(decks.Deck):
    """Every arc of one cell for one sample: a transient a statistical point and input edge."""
    cell: str = ""
    sample: int | None = None
    runs: list[tuple[CellArc, decks.Point]] = field(default_factory=list)
    vdd: float = 0.0
    thresholds: measure.Thresholds | None = None
    whole_stops: list[float] = field(default_factory=list)


def statistical_indices(values, grid):
    """The index values of one axis that the statistical grid keeps."""
    values = sorted(values)
    if grid == "3x3":
        return [values[0], values[len(values) // 2], values[-1]]
    if grid == "2x2":
        return [values[0], values[-1]]
    raise StageError(f"--stat-grid must be one of {', '.join(STAT_GRIDS)}, not {grid!r}")


def sample_deck(info, runs, parameters, netlist, corner, thresholds, drives, seed, mismatch, name, edges=None,
                steps=STEPS):
    """One deck that sets the inputs and load of each run with alter and runs one transient each.

    edges gives the delay and output transition of each run without mismatch,
    {(arc name, slew, load, input edge): (delay, transition)}. The run then stops
    once the latest output edge that mismatch can give is over, and the largest step
    is held to 1/steps.per_edge of the transition.
    """
    vdd = corner.voltage
    lines, whole_stops = [], []
    for arc, point in runs:
        for pin in info.inputs:
            if pin == arc.input:
                wave = decks.ramp_source(point.edge, vdd, point.slew, thresholds, steps.ramp_segments)
            else:
                level = vdd if dict(arc.side)[pin] else 0.0
                wave = f"0 {level:.10g} 1 {level:.10g}"
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {wave} ]")
        for output in info.outputs:
            lines.append(f"alter @cload_{output.lower()}[capacitance] = "
                         f"{point.load if output == arc.output else 0.0:.10g}")
        stop = decks.stop_time(point, drives[arc.name], thresholds)
        whole_stops.append(stop)
        step = stop / steps.per_run
        if edges is not None:
            delay, transition = edges[(arc.name, point.slew, point.load, point.edge)]
            start, end = decks.edge_window(point, thresholds)
            stop = min(stop, (start + end) / 2 + LATE_DELAY * max(delay, 0.0)
                       + LATE_EDGES * transition * thresholds.slew_derate + LATE_S)
            step = stop / steps.per_run
            if steps.per_edge is not None:
                step = min(step, transition / steps.per_edge)
        lines += [f"tran {step:g} {stop:g} 0 {step:g}",
                  "write out.raw " + " ".join(f"v({pin})" for pin in info.inputs + info.outputs)]
    text = decks.render(
        "sample.sp", title=f"{info.name} {name} {corner.name}", parameters=parameters, netlist=netlist,
        mismatch=mismatch, seed=seed, temperature=f"{corner.temperature:g}", reltol="1e-3",
        chgtol=f"{steps.chgtol:g}", trtol=f"{steps.trtol:g}",
        supplies=decks.supply_lines(info.supplies, vdd),
        inputs="\n".join(f"V{pin} {pin} 0 PWL(0 0 1 0)" for pin in info.inputs),
        loads="\n".join(f"Cload_{output} {output} 0 0" for output in info.outputs),
        ports=" ".join(info.ports), cell=info.name, runs="\n".join(lines))
    return SampleDeck(f"{info.name}__{name}", text, cell=info.name, runs=list(runs), vdd=vdd,
                      thresholds=thresholds, whole_stops=whole_stops)


# Runs that end before a late output edge

LATE_FAILURE = re.compile(r": MeasureError: no (rise|fall) crossing")
TRAN_LINE = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


def whole_window(deck):
    """The deck again with every run out to its stop time without the late-edge window, at the same step.

    A sample can switch later than the window that the run without mismatch sets, and
    then its output never crosses before the run ends. The same step keeps the step
    rule that the deck was accepted under.
    """
    lines = TRAN_LINE.findall(deck.text)
    if len(lines) != len(deck.whole_stops) or not lines:
        raise StageError(f"{deck.name} has {len(lines)} transients for {len(deck.whole_stops)} stop times")
    stops = iter(deck.whole_stops)

    def longer(match):
        stop = max(float(match.group(2)), next(stops))
        return f"tran {match.group(1)} {stop:g} 0 {match.group(3)}"
    return replace(deck, text=TRAN_LINE.sub(longer, deck.text))


def run_with_late_edges(deck_list, run_dir, workers=None, keep_raw=False, done=None, executor=None, log=None):
    """Run every sample deck, and run again with its whole window each deck whose run ended
    before an output crossed; returns the parsed results and the failures that remain."""
    results, failures = runner.run_decks_allowing_failures(deck_list, run_dir, parse_sample, workers, executor,
                                                           keep_raw, done=done, log=log)
    late = [deck for deck in deck_list if deck.name in failures and LATE_FAILURE.search(failures[deck.name])]
    if not late:
        return results, failures
    if log:
        log(f"sampling: {len(late)} {'deck ends a run' if len(late) == 1 else 'decks end a run'} before an output "
            f"crossed, so {'it runs' if len(late) == 1 else 'they run'} again out to each run's whole window at "
            f"the same step: {', '.join(deck.name for deck in late)}")
    again, still = runner.run_decks_allowing_failures([whole_window(deck) for deck in late], run_dir, parse_sample,
                                                      workers, executor, keep_raw, done=done, log=log)
    for deck in late:
        del failures[deck.name]
    return {**results, **again}, {**failures, **still}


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


def listed_runs(runs, arc_list):
    """The (arc, point) runs of each cell whose arc is on the list (every run without one),
    leaving out a cell that has no listed arc."""
    if arc_list is None:
        return runs
    listed = set(arc_list)
    kept = {cell: [run for run in cell_runs if run[0].name in listed] for cell, cell_runs in runs.items()}
    return {cell: cell_runs for cell, cell_runs in kept.items() if cell_runs}


def full_runs(info, indices):
    """Every entry of every arc's nominal table, both input edges."""
    runs = []
    for arc in info.arcs:
        slews, loads = indices[arc.name]
        for slew in slews:
            for load in loads:
                for edge in ("rise", "fall"):
                    runs.append((arc, decks.Point(float(slew), float(load), edge)))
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


def sample_decks(infos, runs, parameters, netlists, corner, thresholds, indices, edges, seed, samples):
    """Every cell's reference deck without mismatch, then one deck a sample with seed + k.

    runs maps each cell to its (arc, point) runs.
    """
    deck_list = []
    for info in infos.values():
        drives = {arc.name: arcs.drive_ohms(*indices[arc.name]) for arc in info.arcs}
        deck_list.append(sample_deck(info, runs[info.name], parameters, netlists[info.name], corner, thresholds,
                                     drives, seed, 0, "reference", edges=edges))
        for number in range(samples):
            deck = sample_deck(info, runs[info.name], parameters, netlists[info.name], corner, thresholds, drives,
                               seed + number, 1, f"sample{number}", edges=edges)
            deck.sample = number
            deck_list.append(deck)
    return deck_list


def run_samples(deck_list, run_dir, seed, workers=None, keep_raw=False, done=None, executor=None, log=None):
    """Samples and reference frames of a deck list, refusing samples that did not get their mismatch."""
    results, failures = run_with_late_edges(deck_list, run_dir, workers, keep_raw, done, executor, log)
    if failures:
        raise runner.failed_runs(failures, len(deck_list))
    return sample_frames(deck_list, results, seed)


def sample_frames(deck_list, results, seed):
    """Samples and reference frames of finished decks, refusing samples that did not get their mismatch."""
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
        count = sum(1 for deck in deck_list if deck.sample is not None)
        listed = ", ".join(f"{cell.removeprefix('sky130_fd_sc_hd__')} sample {sample} (seed {seed + sample})"
                           for cell, sample in refused)
        raise StageError(f"{len(refused)} of {count} samples equal the reference without "
                         f"mismatch within {SAME_RELATIVE:g}, so their mismatch was not applied: {listed}")
    return frame, reference


# Step rule: a deck against the same deck at a finer step, under the same seeds
STEP_MEAN_RELATIVE, STEP_MEAN_S, STEP_SIGMA_RELATIVE = 0.005, 0.1e-12, 0.005


def step_comparison(candidate, finer):
    """Mean and sigma of every entry at a candidate step against a finer step.

    Both frames hold the same samples (seeds) and entries. A row holds when its mean
    lies within STEP_MEAN_RELATIVE of the finer mean or STEP_MEAN_S, whichever is
    larger, and its sigma within STEP_SIGMA_RELATIVE of the finer sigma.
    """
    keys = ["cell", "arc", "slew", "load", "edge", "sample"]
    for name, frame in (("candidate", candidate), ("finer", finer)):
        missing = [column for column in keys + list(stats.COLUMNS) if column not in frame.columns]
        if missing:
            raise StageError(f"the {name} run has no column {', '.join(missing)}")
        if frame[list(stats.COLUMNS)].isna().any().any():
            raise StageError(f"the {name} run holds an entry without a value")
        if frame.duplicated(keys).any():
            raise StageError(f"the {name} run holds an entry twice for one sample")
    merged = candidate.merge(finer, on=keys, how="outer", suffixes=("", "_finer"), indicator=True)
    unpaired = merged[merged["_merge"] != "both"]
    if len(unpaired):
        row = unpaired.iloc[0]
        side = "finer" if row["_merge"] == "left_only" else "candidate"
        raise StageError(f"the {side} run has no sample {row['sample']} of {row['arc']} at {row['slew']:g} s, "
                         f"{row['load']:g} F, {row['edge']} input, so the runs are not paired")
    rows = []
    for entry, group in merged.groupby(keys[:-1]):
        if len(group) < 2:
            raise StageError(f"{entry[1]} at {entry[2]:g} s, {entry[3]:g} F has {len(group)} sample, and sigma "
                             f"needs at least 2")
        for column in stats.COLUMNS:
            mean, mean_finer = group[column].mean(), group[f"{column}_finer"].mean()
            sigma, sigma_finer = group[column].std(ddof=1), group[f"{column}_finer"].std(ddof=1)
            if not sigma_finer > 0:
                raise StageError(f"{entry[1]} {column} at {entry[2]:g} s, {entry[3]:g} F has no spread at the finer "
                                 f"step, so its samples drew no mismatch")
            mean_bound = max(STEP_MEAN_RELATIVE * abs(mean_finer), STEP_MEAN_S)
            sigma_change = sigma / sigma_finer - 1
            rows.append({**dict(zip(keys[:-1], entry)), "column": column, "samples": len(group),
                         "mean": mean, "mean_finer": mean_finer, "mean_share": abs(mean - mean_finer) / mean_bound,
                         "sigma": sigma, "sigma_finer": sigma_finer, "sigma_change": sigma_change,
                         "sigma_share": abs(sigma_change) / STEP_SIGMA_RELATIVE})
    frame = pd.DataFrame(rows)
    frame["holds"] = (frame["mean_share"] <= 1) & (frame["sigma_share"] <= 1)
    return frame


def worst_step_rows(comparison):
    """The row of the largest mean share and the row of the largest sigma share."""
    if comparison.empty:
        raise StageError("the step comparison holds no entry")
    return (comparison.loc[comparison["mean_share"].idxmax()], comparison.loc[comparison["sigma_share"].idxmax()])
