# Monte Carlo time step study
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd

from observedsigma import arcs, cells, check, models, runner, sampling, stage
from observedsigma.kit import Corner, Kit, KitLiberty
from observedsigma.decks import Steps

CELL = "sky130_fd_sc_hd__xnor3_1"
NODES = ((0, 0), (1, -1))
STEP_FRACTION = 0.1
SAMPLES = int(os.environ.get("SAMPLES", 20))
SEED = 11
FACTOR = 4
WORKERS = int(os.environ.get("WORKERS", os.cpu_count() or 2))
BUILD = Path(os.environ.get("BUILD", "build"))
REPORT = Path(__file__).resolve().with_suffix(".md")
COMMAND = "python reports/mc_step.py"
# the fixed part: every transient of the chosen deck stopped ten short steps after its operating point
SHORT_STEP_S, SHORT_STOP_S = 1e-14, 1e-13

# the deck before this study, a straight ramp at ngspice's default tolerances, and the
# truncation-controlled decks; only the chosen one and the earlier deck run at both nodes
CHOSEN = "chosen, chgtol 1e-16, trtol 0.05"
CANDIDATES = {
    "earlier deck": (Steps(per_run=25, per_edge=10, chgtol=1e-14, trtol=7, ramp_segments=10), NODES),
    "straight ramp, default tolerances": (Steps(per_run=25, per_edge=10, chgtol=1e-14, trtol=7), NODES[:1]),
    "chgtol 1e-17, trtol 0.05": (replace(sampling.STEPS, chgtol=1e-17), NODES[:1]),
    "chgtol 3e-16, trtol 0.05": (replace(sampling.STEPS, chgtol=3e-16), NODES[:1]),
    "chgtol 1e-16, trtol 0.1": (replace(sampling.STEPS, trtol=0.1), NODES[:1]),
    CHOSEN: (sampling.STEPS, NODES),
}
STATISTICS = {
    "loading": r"Netlist loading time",
    "expansion": r"Subckt and Param expansion time",
    "parsing": r"Netlist parsing time",
    "analysis": r"Total analysis time \(seconds\)",
    "iterations": r"Transient iterations",
    "points": r"Transient timepoints",
    "rejected": r"Rejected timepoints",
}


def statistics(log_text):
    """ngspice's own counts and times of one deck, from `rusage all` at its end."""
    found = {}
    for name, label in STATISTICS.items():
        values = re.findall(rf"^{label}\s*=\s*(\S+)", log_text, re.M)
        if not values:
            raise RuntimeError(f"the ngspice log has no line '{label}'")
        found[name] = float(values[-1])
    return found


def parse(raw_path, deck):
    rows = [] if deck.meta.get("stop_at_once") else sampling.parse_sample(raw_path, deck)
    counted = statistics((Path(raw_path).parent / "deck.log").read_text(errors="replace"))
    return rows, counted


def run_set(name, steps, common, edges, node, folder, mismatch=1, stop_at_once=False):
    deck_list = []
    for number in range(SAMPLES):
        deck = sampling.sample_deck(*common, SEED + number, mismatch, f"{name}{number}", edges=edges, steps=steps)
        deck.text = deck.text.replace("\n.endc", "\nrusage all\n.endc")
        if stop_at_once:
            deck.meta["stop_at_once"] = True
            deck.text = re.sub(r"^tran \S+ \S+ 0 \S+$", f"tran {SHORT_STEP_S:g} {SHORT_STOP_S:g} 0 {SHORT_STEP_S:g}",
                               deck.text, flags=re.M)
        deck.sample = number
        deck_list.append(deck)
    print(f"mc step: {name} at node {node}, {len(deck_list)} decks of {len(deck_list[0].runs)} transients",
          flush=True)
    results = runner.run_decks(deck_list, folder / name, parse, workers=WORKERS)
    if stop_at_once:
        return None, pd.DataFrame([{"transients": len(deck.runs), **results[deck.name][1]} for deck in deck_list])
    frame = pd.DataFrame([{"sample": deck.sample, **row} for deck in deck_list for row in results[deck.name][0]])
    costs = pd.DataFrame([{"transients": len(deck.runs), **results[deck.name][1]} for deck in deck_list])
    return frame, costs


def cost_split(costs):
    """Least-squares split of analysis time into a part per transient and a part per time point."""
    matrix = costs[["transients", "points"]].to_numpy(dtype=float)
    (per_transient, per_point), *_ = np.linalg.lstsq(matrix, costs["analysis"].to_numpy(), rcond=None)
    deck = (costs["loading"] + costs["expansion"] + costs["parsing"]).mean()
    return per_transient, per_point, deck


def main():
    kit = Kit.find()
    _, indices, nominal_points = stage.read_nominal(BUILD)
    lib_name = "tt_025C_1v80"
    corner = Corner.from_lib_name(lib_name)
    kit_lib = KitLiberty(kit, lib_name, [CELL])
    thresholds = kit_lib.header.thresholds
    edges = {(row.arc, row.slew, row.load, row.edge): (row.delay, row.transition)
             for row in nominal_points.itertuples()}
    results, cost_rows, comparisons = {}, [], []
    with tempfile.TemporaryDirectory(prefix="mc_step_") as scratch:
        folder = Path(scratch)
        info = cells.characterise_logic(kit, [CELL], lib_name, folder / "logic", WORKERS, kit_lib)[CELL]
        runs = check.sample_points(info, indices, "3x3", between=True)
        drives = {arc.name: arcs.drive_ohms(*indices[arc.name]) for arc in info.arcs}
        parameters, _ = models.write_parameters(kit, folder)
        fets = models.read_fet_models(kit)
        for node in NODES:
            shift = (node[0] * STEP_FRACTION, node[1] * STEP_FRACTION)
            netlist, _ = models.write_text(folder / f"node_{node[0]}_{node[1]}.sp", models.shifted_netlist(
                info.subckt, CELL, models.shifted_wrappers(fets, *shift)))
            common = (info, runs, parameters.resolve(), netlist.resolve(), corner, thresholds, drives)
            for label, (steps, nodes) in CANDIDATES.items():
                if node not in nodes:
                    continue
                frames = {}
                for kind, settings in (("candidate", steps), ("finer", steps.finer(FACTOR))):
                    frames[kind], costs = run_set(f"{len(cost_rows)}_{kind}", settings, common, edges, node, folder)
                    cost_rows.append(costs.assign(label=label, kind=kind, node=str(node)))
                comparison = sampling.step_comparison(frames["candidate"], frames["finer"])
                if steps == sampling.STEPS and node == NODES[0]:
                    _, short = run_set(f"{len(cost_rows)}_short", steps, common, edges, node, folder, stop_at_once=True)
                    cost_rows.append(short.assign(label=label, kind="short", node=str(node)))
                comparisons.append(comparison.assign(label=label, node=str(node)))
                results[(label, node)] = frames

    costs = pd.concat(cost_rows)
    comparison = pd.concat(comparisons)
    lines = report(costs, comparison)
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def report(costs, comparison):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    per_transient, per_point, deck = cost_split(costs[costs["kind"] != "short"])
    short = costs[costs["kind"] == "short"].sum(numeric_only=True)
    chosen = costs[(costs["kind"] == "candidate") & (costs["label"] == CHOSEN)
                   & (costs["node"] == str(NODES[0]))].sum(numeric_only=True)
    fixed = short["analysis"] / short["transients"]
    fixed_iterations = short["iterations"] / short["transients"]
    per_point_direct = ((chosen["analysis"] / chosen["transients"] - fixed)
                        / ((chosen["points"] - short["points"]) / chosen["transients"]))
    candidates = costs[costs["kind"] == "candidate"].groupby(["label", "node"], sort=False).sum(numeric_only=True)
    earlier = candidates.loc[("earlier deck", str(NODES[0]))]
    earlier_cost = (earlier["analysis"] + earlier["loading"] + earlier["expansion"] + earlier["parsing"])
    lines = [
        f"Generated by `{COMMAND}` at commit {commit or 'unknown'}, on the nominal build in `{BUILD}`.",
        "",
        "# Time step of the Monte Carlo decks",
        "",
        f"Each candidate ran {SAMPLES} samples (seeds {SEED} to {SEED + SAMPLES - 1}) of {CELL}, every arc, at the "
        f"3 x 3 statistical grid and the check's point between its indices, both input edges, "
        f"{len(comparison) // (2 * len(comparison.groupby(['label', 'node'])))} entries, and ran again with every "
        f"step {FACTOR} times shorter under the same seeds. The shorter step divides the largest step by {FACTOR} "
        f"and the truncation tolerances (trtol and chgtol) by {FACTOR ** 2}, because the trapezoidal rule takes a "
        f"step in proportion to the square root of its tolerance. A step holds when the mean of every entry lies "
        f"within {sampling.STEP_MEAN_RELATIVE * 100:g} % or {sampling.STEP_MEAN_S * 1e12:g} ps of the finer run, "
        f"whichever is larger, and its sigma within {sampling.STEP_SIGMA_RELATIVE * 100:g} % of the finer sigma. "
        f"Nodes are given as (dl, dw) in {STEP_FRACTION * 100:g} % steps.",
        "",
        "## Accuracy against four times finer",
        "",
        "| candidate | node | largest step | trtol | chgtol (C) | ramp vertices | worst mean share | worst sigma "
        "change (%) | where | figures that miss (a delay and a transition an entry) | holds |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (label, node), group in comparison.groupby(["label", "node"], sort=False):
        steps = CANDIDATES[label][0]
        worst_mean, worst_sigma = sampling.worst_step_rows(group)
        where = (f"{worst_sigma['arc'].removeprefix('xnor3_1__')} {worst_sigma['column']} {worst_sigma['edge']}, "
                 f"{worst_sigma['slew'] * 1e12:.4g} ps, {worst_sigma['load'] * 1e15:.4g} fF")
        lines.append(f"| {label} | {node} | run/{steps.per_run:g}, transition/{steps.per_edge:g} | {steps.trtol:g} | "
                     f"{steps.chgtol:g} | {steps.ramp_segments + 1} | {worst_mean['mean_share']:.2f} | "
                     f"{worst_sigma['sigma_change'] * 100:+.2f} | {where} | {int((~group['holds']).sum())} of "
                     f"{len(group)} | {'yes' if group['holds'].all() else 'no'} |")

    # the corner that the issue names
    slowest = comparison["slew"].max()
    heaviest = comparison[comparison["slew"] == slowest]["load"].max()
    corner = comparison[(comparison["slew"] == slowest) & (comparison["load"] == heaviest)]
    lines += ["", f"## At the slowest slew and the heaviest load ({slowest * 1e12:.4g} ps, {heaviest * 1e15:.4g} fF)",
              "", "| candidate | node | worst mean error (ps) | worst mean share | worst sigma change (%) |",
              "|---|---|---|---|---|"]
    for (label, node), group in corner.groupby(["label", "node"], sort=False):
        error = (group["mean"] - group["mean_finer"]).abs()
        lines.append(f"| {label} | {node} | {error.max() * 1e12:.3f} | {group['mean_share'].max():.2f} | "
                     f"{group.loc[group['sigma_share'].idxmax(), 'sigma_change'] * 100:+.2f} |")

    lines += ["", "## Cost", "",
              "Times are ngspice's own (`rusage all` at the end of every deck), in core-seconds, and points "
              "count every time point that ngspice computed, rejected ones included. The last column is the "
              "candidate's cost as a ratio to the earlier deck's at the first node, in the same run.", "",
              "| candidate | node | points a transient | rejected | iterations a transient | core-s a transient | "
              "against the earlier deck |", "|---|---|---|---|---|---|---|"]
    for (label, node), row in candidates.iterrows():
        total = row["analysis"] + row["loading"] + row["expansion"] + row["parsing"]
        lines.append(f"| {label} | {node} | {row['points'] / row['transients']:.0f} | "
                     f"{row['rejected'] / row['transients']:.0f} | {row['iterations'] / row['transients']:.0f} | "
                     f"{total / row['transients']:.4f} | {total / earlier_cost:.2f} |")
    lines += ["", f"A least-squares fit of every deck's analysis time, candidates and finer runs alike "
              f"({len(costs)} decks), gives {per_transient:.4f} core-s a transient and {per_point * 1e3:.3f} ms a "
              f"time point. Reading and expanding the deck adds {deck:.3f} core-s a deck, "
              f"{deck / len(comparison.groupby(['arc', 'slew', 'load', 'edge'])):.4f} core-s a transient at "
              f"this deck's size. The raw file's parse in Python is not counted here.",
              "", f"Every deck holds the same number of transients, so that fit cannot tell a part per transient "
              f"from differences in iterations a point between candidates. The fixed part is therefore also "
              f"measured directly: the chosen deck at the first node with every transient stopped "
              f"{SHORT_STOP_S * 1e15:g} fs after its operating point costs {fixed:.4f} core-s a transient "
              f"({fixed_iterations:.0f} iterations, {short['points'] / short['transients']:.0f} points), which "
              f"holds the operating point, the set-up of the analysis and the write of its plot. The chosen deck's "
              f"cost above that, over its extra points, is {per_point_direct * 1e3:.3f} ms a time point.", ""]
    return lines


if __name__ == "__main__":
    sys.exit(main())
