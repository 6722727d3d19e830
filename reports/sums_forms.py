# Study of the linear sums' two forms: from their surface (--sums fit) against simulated at the point.
#
#   BUILD=build/study python reports/sums_forms.py run       simulates what is missing, and resumes
#   BUILD=build/study python reports/sums_forms.py check     judges the fits-alone form at the check point once
#   BUILD=build/study python reports/sums_forms.py report    no simulation; writes reports/sums_forms.md
#
# The build is CI's sample made with `doe --sums fit --arcs cells/ci_arcs.txt`. The scored points are
# fixed here, away from the check point and the nodes: the three study points of reports/sigma_truth.py
# and dl = 0.7, dw = 0.8 on the other side of dw = 0.
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sigma_spread  # noqa: E402
import sigma_truth  # noqa: E402

from observedsigma import interpolate, sampling, sensitivity, stage, stats  # noqa: E402
from observedsigma.interpolate import node_name, node_weights, point_tag  # noqa: E402

BUILD = Path(os.environ.get("BUILD", "build/study"))
WORKERS = int(os.environ.get("WORKERS", os.cpu_count() or 2))
ROOT = Path(__file__).resolve().parent.parent
REPORT = Path(__file__).resolve().with_suffix(".md")
ARCS = ROOT / "cells" / "ci_arcs.txt"
SCORED = (*sigma_truth.STUDY_POINTS, (0.7, 0.8))
MC_NODES = ((0, -1), (0, 0), (1, -1), (1, 0), (0, 1), (1, 1))
SEED, SAMPLES = 11, 200
KEYS = ["cell", "arc", "table", "slew", "load"]
# the check of CI's seven arcs compares M = 812 entries in its statistical gates
CHECK_ENTRIES = 812
WANTED = 0.95
OUT = BUILD / "study"


def observedsigma(*arguments):
    command = [str(ROOT / ".venv" / "bin" / "observedsigma"), *arguments, "--build", str(BUILD)]
    print("sums forms: " + " ".join(command[1:]), flush=True)
    subprocess.run(command, check=True)


# Runs

def truth_runs(fit, arc_list):
    """200 samples with the nodes' seeds at each scored point, on the listed arcs' statistical grid."""
    listed = set(arc_list)
    for point in SCORED:
        folder = OUT / "sums_truth" / point_tag(*point)
        if (folder / "summary.json").is_file():
            print(f"sums forms: paired truth at {point_tag(*point)} is done", flush=True)
            continue
        folder.mkdir(parents=True, exist_ok=True)
        sigma_truth.run(f"paired truth at {point_tag(*point)}", fit["cells"],
                        (point[0] * fit["dl_step"], point[1] * fit["dw_step"]),
                        lambda info, indices, kit_lib: [run for run in sampling.statistical_runs(
                            info, indices, fit["statistics"]["stat_grid"]) if run[0].name in listed],
                        SEED, folder)


def sums_runs(fit, arc_list, folder, places, label):
    """Simulated linear sums on every entry at each place, timed as one run set."""
    started, before = time.time(), os.times()
    print(f"sums forms: {label}, {len(places)} places", flush=True)
    sensitivity.sums_at(BUILD, folder, "study", fit["lib"], fit["cells"], fit["statistics"]["stat_grid"],
                        (fit["dl_step"], fit["dw_step"]), list(places), list(places), WORKERS,
                        lambda line: print("sums forms: " + line, flush=True), arc_list)
    after = os.times()
    core_seconds = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"sums forms: {label} done, {core_seconds:.0f} core-s, {time.time() - started:.0f} s", flush=True)


# measured costs a transient on eight cores, CI's run of 99d886a: a Monte Carlo transient of CI's seven arcs
# (1,183 core-s over 4 x 25,326), and a moved run of the sums (629 core-s over 23,776)
MC_CORE_S, MOVED_CORE_S = 0.0117, 0.0265


def size(doe, arc_list):
    """The study's runs, counted and costed before any starts."""
    listed = set(arc_list)
    indices, _, _, _, _, infos, _ = sigma_truth.setup(doe["cells"])
    grid = doe["stat_grid"]
    statistical = sum(len([run for run in sampling.statistical_runs(info, indices, grid) if run[0].name in listed])
                      for info in infos.values())
    every = sum(2 * len(info.devices) * len([run for run in sampling.full_runs(info, indices)
                                             if run[0].name in listed]) for info in infos.values()
                if any(arc.name in listed for arc in info.arcs))
    monte_carlo = statistical * (SAMPLES + 1) * (len(MC_NODES) + len(SCORED))
    moved = every * (len(SCORED) + len(MC_NODES) - 1)
    print(f"sums forms: at most {monte_carlo:,} Monte Carlo transients (six nodes and the paired truth at "
          f"{len(SCORED)} points) and {moved:,} moved runs of the sums on every entry, about "
          f"{(monte_carlo * MC_CORE_S + moved * MOVED_CORE_S) / 3600:.1f} core-hours at CI's measured costs; "
          f"finished runs are reused", flush=True)


def run():
    doe = json.loads((BUILD / "doe" / "doe.json").read_text())
    if doe.get("sums") != "fit":
        raise SystemExit(f"{BUILD} was not made with doe --sums fit")
    arc_list = stage.held_arc_list(doe, BUILD / "doe" / "doe.json", ARCS, "the study")
    size(doe, arc_list)
    for levels in MC_NODES:
        observedsigma("mc", "--node", f"dl={levels[0]:+d},dw={levels[1]:+d}", "--samples", str(SAMPLES), "--seed",
                      str(SEED), "--stat-grid", doe["stat_grid"], "--arcs", str(ARCS), "--workers", str(WORKERS))
    observedsigma("fit")
    fit = json.loads((BUILD / "fit" / "fit.json").read_text())
    truth_runs(fit, arc_list)
    sums_runs(fit, arc_list, OUT / "sums_point", SCORED, "the point form's sums at the scored points")
    sums_runs(fit, arc_list, OUT / "sums_nodes", [levels for levels in MC_NODES if levels != (0, 0)],
              "the sums on every entry at the other Monte Carlo nodes")


def check_point():
    """The fits-alone form's library at the check point, judged once by the check, which CI does not run."""
    library = BUILD / "lvf" / "fit_form" / "observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib"
    observedsigma("predict", "--at", "dl=0.4,dw=-0.7", "--sums", "fit", "--arcs", str(ARCS), "--out",
                  str(library.parent))
    command = [str(ROOT / ".venv" / "bin" / "observedsigma"), "check", "--at", "dl=0.4,dw=-0.7", "--samples",
               str(SAMPLES), "--lib", str(library), "--arcs", str(ARCS), "--report", str(OUT / "check_fit_form"),
               "--workers", str(WORKERS), "--build", str(BUILD)]
    print("sums forms: " + " ".join(command[1:]), flush=True)
    result = subprocess.run(command)
    print(f"sums forms: the check of the fits-alone form exited {result.returncode}", flush=True)


def check_lines():
    """The check's misses of the fits-alone form at the check point, by gate and arc."""
    path = BUILD / "check" / "check.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run `python reports/sums_forms.py check`")
    summary = json.loads(path.read_text())
    if not str(summary["library"]).endswith("fit_form/observedsigma__tt_025C_1v80__dl+0.4_dw-0.7.lib"):
        raise SystemExit(f"{path} checked {summary['library']}, not the fits-alone form's library")
    sigma = pd.read_csv(BUILD / "check" / "sigma_comparison.csv", keep_default_na=False)
    change = pd.read_csv(BUILD / "check" / "change_comparison.csv", keep_default_na=False)
    change["share"] = (change["predicted_change"] - change["measured_change"]).abs() / change["change_bound"]
    sigma["share"] = sigma["sigma_error"].abs() / sigma["sigma_figure"]
    rows = []
    for arc in sorted(set(sigma["arc"])):
        own_sigma, own_change = sigma[sigma["arc"] == arc], change[change["arc"] == arc]
        rows.append([arc, int((own_sigma["share"] > 1).sum()), f"{own_sigma['share'].max():.2f}",
                     int((own_change["share"] > 1).sum()), f"{own_change['share'].max():.2f}"])
    misses = summary["misses"]
    lines = [f"`check --at dl=0.4,dw=-0.7 --samples 200 --arcs cells/ci_arcs.txt` on the fits-alone form's library, "
             f"with M = {summary['entries']} and z = {summary['z']:.3f}, missed {misses['direct']} direct, "
             f"{misses['sigma']} sigma, {misses['mean']} mean and {misses['change']} change entries.", ""]
    lines += sigma_spread._table(["arc", "sigma misses", "worst sigma share", "change misses", "worst change share"],
                                 rows)
    return lines


# Scores

def read_sums(folder):
    frame = pd.read_csv(folder / "linear.csv", keep_default_na=False)
    return frame.set_index(KEYS)["linear"].astype(float)


def tables_of(series):
    """{(cell, arc, table): (slews, loads, table)} of a Series by KEYS."""
    frame = series.rename("value").reset_index()
    found = {}
    for key, group in frame.groupby(KEYS[:3], sort=False):
        pivot = group.pivot(index="slew", columns="load", values="value").sort_index().sort_index(axis=1)
        found[key] = (pivot.index.to_numpy(dtype=float), pivot.columns.to_numpy(dtype=float), pivot.to_numpy())
    return found


def samples_of(path):
    return sigma_spread.sample_matrix(pd.read_csv(path, keep_default_na=False))


def surface_at(surface, terms, levels):
    coefficients = surface[[f"c_{term}" for term in terms]].to_numpy(dtype=float)
    values = coefficients @ interpolate.design_matrix([list(levels)], terms)[0]
    return pd.Series(values, index=pd.MultiIndex.from_frame(surface[KEYS]))


def between_entry(slews, loads):
    """The check's entry between the statistical indices: three quarters along the slews, a quarter along the loads."""
    return slews[round(0.75 * (len(slews) - 1))], loads[round(0.25 * (len(loads) - 1))]


def scores():
    z = stats.family_z(CHECK_ENTRIES)
    fit = json.loads((BUILD / "fit" / "fit.json").read_text())
    step = (fit["dl_step"], fit["dw_step"])
    node_stats = pd.read_csv(BUILD / "fit" / "node_stats.csv", keep_default_na=False)
    sigmas = {(int(dl), int(dw)): group.set_index(KEYS)["sigma"].astype(float)
              for (dl, dw), group in node_stats.groupby(["dl", "dw"])}
    surface = pd.read_csv(BUILD / "fit" / "linear_surface.csv", keep_default_na=False)
    terms = fit["sums"]["terms"]
    simulated = {}
    for node in fit["sums"]["nodes"]:
        levels = sigma_spread_levels(node)
        full = levels == (0, 0)
        simulated[levels] = read_sums(BUILD / "doe" / "linear" / (point_tag(*levels) + ("_full" if full else "")))
    centre_full = simulated[(0, 0)]
    node_full = {levels: read_sums(OUT / "sums_nodes" / f"{point_tag(*levels)}_full")
                 for levels in MC_NODES if levels != (0, 0)} | {(0, 0): centre_full}
    centre_samples = samples_of(BUILD / "mc" / node_name((0, 0)) / "samples.csv")
    rows, between_rows = [], []
    for point in SCORED:
        weights = node_weights([0, 1], [-1, 0, 1], *point)
        truth = samples_of(OUT / "sums_truth" / point_tag(*point) / "samples.csv")
        point_full = read_sums(OUT / "sums_point" / f"{point_tag(*point)}_full")
        fitted = {levels: surface_at(surface, terms, levels) for levels in [*weights, point]}
        stat_keys = list(fitted[point].index)
        forms = {}
        for key in stat_keys:
            node_sigma = {levels: float(sigmas[levels][key]) for levels in weights}
            point_form = float(point_full[key]) * sum(w * node_sigma[l] / float(simulated[l][key])
                                                      for l, w in weights.items())
            fit_form = float(fitted[point][key]) * sum(w * node_sigma[l] / float(fitted[l][key])
                                                       for l, w in weights.items())
            pelgrom = sigma_spread.across_pelgrom_log(node_sigma, weights, point, step)
            forms[key] = {"point form (simulated sums, built)": point_form, "fits-alone form (built)": fit_form,
                          "bilinear in log sigma after dividing out 1/sqrt(L W)": pelgrom}
            values = truth[key]
            sigma = float(np.std(values, ddof=1))
            change_error = stats.paired_error([(1.0, values), (-1.0, centre_samples[key])])
            moments = stats.moments(values, str(key))
            sigma_error = math.sqrt(2) * stats.relative_sigma_error(moments["n"], moments["kurtosis"]) * sigma
            for name, predicted in forms[key].items():
                rows.append({"point": point_tag(*point), "candidate": name, **dict(zip(KEYS, key)),
                             "truth": sigma, "predicted": predicted, "point_form": point_form,
                             "change_error": change_error, "sigma_error": sigma_error,
                             "to_point_share": abs(predicted - point_form) / (z * change_error),
                             "p_to_point": float(sigma_spread.entry_pass(predicted - point_form, change_error, z)),
                             "change_share": abs(predicted - sigma) / (z * change_error),
                             "p_change": float(sigma_spread.entry_pass(predicted - sigma, change_error, z)),
                             "sigma_share": abs(predicted - sigma) / (z * sigma_error),
                             "p_sigma": float(sigma_spread.entry_pass(predicted - sigma, sigma_error, z))})

        # between the statistical indices: each form's shape of the sums on every entry
        point_tables, centre_tables = tables_of(point_full), tables_of(centre_full)
        fitted_tables = tables_of(fitted[point])
        interpolated = sum(w * node_full[l] for l, w in weights.items())
        interpolated_tables = tables_of(interpolated)
        for key3, (stat_slews, stat_loads, fitted_stat) in fitted_tables.items():
            slews, loads, centre = centre_tables[key3]
            slew, load = between_entry(slews, loads)
            i, j = int(np.argmin(np.abs(slews - slew))), int(np.argmin(np.abs(loads - load)))
            point_stat = np.array([[forms[(*key3, s, l)]["point form (simulated sums, built)"] for l in stat_loads]
                                   for s in stat_slews])
            fit_stat = np.array([[forms[(*key3, s, l)]["fits-alone form (built)"] for l in stat_loads]
                                 for s in stat_slews])
            rows_i = [int(np.argmin(np.abs(slews - s))) for s in stat_slews]
            cols_j = [int(np.argmin(np.abs(loads - l))) for l in stat_loads]
            point_table = point_tables[key3][2]
            shapes = {
                "point form (simulated sums, built)": (point_table, point_stat),
                "fits-alone form, centre's shape carried (built)":
                    (interpolate.carried_shape(stat_slews, stat_loads, fitted_stat, centre[np.ix_(rows_i, cols_j)],
                                               slews, loads, centre), fit_stat),
                "fits-alone form, sums on every entry at the enclosing nodes, bilinear across them":
                    (interpolated_tables[key3][2], fit_stat),
            }
            reference = None
            for name, (table, stat_sigma) in shapes.items():
                value = float(interpolate.sensitivity_spread(stat_slews, stat_loads, stat_sigma,
                                                             table[np.ix_(rows_i, cols_j)], slews, loads, table)[i, j])
                reference = value if reference is None else reference
                error = math.sqrt(2) * reference / math.sqrt(2 * (SAMPLES - 1))
                between_rows.append({"point": point_tag(*point), "candidate": name, "cell": key3[0], "arc": key3[1],
                                     "table": key3[2], "slew": slew, "load": load, "predicted": value,
                                     "point_form": reference, "sum_error": float(table[i, j] / point_table[i, j] - 1),
                                     "to_point_share": abs(value - reference) / (z * error),
                                     "p_to_point": float(sigma_spread.entry_pass(value - reference, error, z))})
    return pd.DataFrame(rows), pd.DataFrame(between_rows), z, fit


def sigma_spread_levels(node):
    parts = node.split("_")
    return int(parts[1]), int(parts[2])


# Report

def summary_rows(frame, kinds=None):
    out = []
    for (candidate, point), group in frame.groupby(["candidate", "point"], sort=False):
        if kinds == "transition":
            group = group[group["table"].str.endswith("_transition")]
        out.append([candidate, point, len(group), int((group["to_point_share"] > 1).sum()),
                    f"{group['to_point_share'].max():.2f}", f"{sigma_spread.log_pass(group['p_to_point']):.2f}",
                    int((group["change_share"] > 1).sum()) if "change_share" in group else "",
                    f"{sigma_spread.log_pass(group['p_change']):.2f}" if "p_change" in group else ""])
    return out


def run_lines():
    lines = []
    for path in sorted(OUT.glob("sums_truth/*/summary.json")):
        summary = json.loads(path.read_text())
        lines.append(f"- {summary['name']}: {summary['transients']:,} transients, {summary['core_seconds']:,.0f} "
                     f"core-s on {summary['workers']} workers")
    for folder, name in (("sums_point", "the point form's sums on every entry"),
                         ("sums_nodes", "the sums on every entry at the other Monte Carlo nodes")):
        for path in sorted((OUT / folder).glob("*_full/moved.csv")):
            count = len(pd.read_csv(path, usecols=["device"]))
            lines.append(f"- {name}, {path.parent.name.removesuffix('_full')}: {count:,} transients")
    return lines


def report():
    frame, between, z, fit = scores()
    frame.to_csv(OUT / "sums_forms_entries.csv", index=False)
    between.to_csv(OUT / "sums_forms_between.csv", index=False)
    built = "fits-alone form (built)"
    verdicts = {point: sigma_spread.whole_pass(group["p_to_point"]) * sigma_spread.whole_pass(
                    between[(between["point"] == point)
                            & (between["candidate"] == "fits-alone form, centre's shape carried (built)")]["p_to_point"])
                for point, group in frame[frame["candidate"] == built].groupby("point", sort=False)}
    default_fit = all(value >= WANTED for value in verdicts.values())
    residual = fit["sums"]
    header = ["candidate", "point", "entries", "misses against the point form", "worst share",
              "log10 P against the point form", "change misses against the truth", "log10 P of the change gate"]
    lines = ["# The linear sums from their surface against the sums at the point", "",
             f"Generated by `python reports/sums_forms.py report` at commit {sigma_spread._commit()}, with "
             f"`BUILD` naming a study build of its own, from the runs of `python reports/sums_forms.py run` and "
             f"`check` there. The build holds CI's "
             f"sample made with `doe --dl 10% --dw 10% --grid 3x3 --dl-levels 0,1,2 --cells cells/ci.txt "
             f"--arcs cells/ci_arcs.txt --sums fit`, with Monte Carlo at the six nodes of dl levels 0 and 1 (200 "
             f"samples from seed 11).", "",
             "The fits-alone form takes the linear sums at the point and at the enclosing nodes from a full quadratic "
             "surface over the nine DoE nodes, and carries the centre node's sums on every entry to the point by the "
             "ratio of the point's to the centre's sums on the statistical grid. The point form simulates the "
             "point's sums on every entry. Both take the nodes' Monte Carlo sigma through the ratio R = sigma / L, "
             "each with its own L at the nodes.", "",
             f"The scored points were fixed before any run: the three study points of `reports/sigma_truth.py` "
             f"and dl = 0.7, dw = 0.8, on the other side of dw = 0. At each, 200 samples ran with the nodes' seeds "
             f"on the statistical grid (the paired truth). Each candidate is scored against the point form by the "
             f"change gate's own bound and noise, z x the paired standard error of sigma(point) - sigma(centre), "
             f"with z = {z:.3f} for the M = {CHECK_ENTRIES} entries of CI's check, and turned into the probability "
             f"that the gate passes every entry. Each candidate's own misses against the paired truth are given "
             f"too.", "",
             f"The surface of the sums over the nine nodes has the terms {', '.join(residual['terms'])}. Its largest "
             f"residual is {residual['worst_relative'] * 100:+.3f} % of the sum"
             + (f", {residual['worst_share']:.2f} of the change gate's bound at the Monte Carlo nodes"
                if residual.get("worst_share") is not None else "") + " (`build/fit/linear_residuals.csv`).", "",
             "## The statistical grid", ""]
    lines += sigma_spread._table(header, summary_rows(frame))
    lines += ["", "For output transitions alone:", ""]
    lines += sigma_spread._table(header, summary_rows(frame, "transition"))
    lines += ["", "## Between the statistical indices", "",
              "At the check's entry between the statistical indices of each arc and table (three quarters along the "
              "slews, a quarter along the loads), each shape of the sums on every entry spreads the sigma of its own "
              "form. The noise is the sigma gate's, sqrt(2) x sigma / sqrt(2 (n - 1)) for a normal entry, because the "
              "check judges these entries by the sigma gate. `sum error` is the shape's sum there against the point's "
              "simulated sum.", ""]
    rows = []
    for (candidate, point), group in between.groupby(["candidate", "point"], sort=False):
        rows.append([candidate, point, len(group), int((group["to_point_share"] > 1).sum()),
                     f"{group['to_point_share'].max():.2f}", f"{sigma_spread.log_pass(group['p_to_point']):.2f}",
                     f"{group['sum_error'].abs().max() * 100:.2f} %"])
    lines += sigma_spread._table(["candidate", "point", "entries", "misses against the point form", "worst share",
                                  "log10 P", "largest sum error"], rows)
    every = len(pd.read_csv(BUILD / "doe" / "linear" / f"{point_tag(0, 0)}_full" / "moved.csv", usecols=["device"]))
    lines += ["", f"The built form runs the sums on every entry once a build, at the centre node ({every:,} "
                  f"transients for CI's seven arcs). The candidate that interpolates them across the enclosing "
                  f"nodes needs them at every Monte Carlo node, {every:,} transients a node, four times that for "
                  f"one set of enclosing nodes."]
    lines += ["", "## Decision", ""]
    lines += [f"The fits-alone form passes the point form's change gate with probability "
              + ", ".join(f"{sigma_spread._p(value)} at {point}" for point, value in verdicts.items()) + ". "
              + ("That is at least 95 % at every scored point, so `--sums fit` becomes the default."
                 if default_fit else
                 "That is short of 95 % at one or more scored points, so `--sums point` stays the default, and "
                 "`mission:sums-fit` on `signoff/pending` gives the fits-alone form's distance and the point's cost."),
              "", "## The fits-alone form at the check point", "",
              "The check point took no part in the scores above. The fits-alone form's library there was judged "
              "once by CI's check, which CI itself does not run on this form:", ""]
    lines += check_lines()
    lines += ["", "## Runs", ""]
    lines += run_lines()
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"sums forms: wrote {REPORT}", flush=True)


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    if what == "run":
        run()
    elif what == "check":
        check_point()
    elif what == "report":
        report()
    else:
        raise SystemExit("usage: BUILD=build/study python reports/sums_forms.py run|check|report")
