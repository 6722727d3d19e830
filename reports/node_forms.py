# Study of sigma across DoE nodes, with Monte Carlo at every node
#
#   BUILD=build/study python reports/node_forms.py size     counts and costs the runs, and runs nothing
#   BUILD=build/study python reports/node_forms.py run      simulates what is missing, and resumes
#   BUILD=build/study python reports/node_forms.py report   no simulation; writes reports/node_forms.md
#
# The build is CI's sample (nominal, then doe --dl 10% --dw 10% --grid 3x3 --dl-levels 0,1,2 --cells
# cells/ci.txt --arcs cells/ci_arcs.txt). The scored points are fixed here, before any run, away from
# the check point dl = 0.4, dw = -0.7, from dl = +1, dw = +1 of the timed paths and from the nodes.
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

from observedsigma import check, sampling, sensitivity, stage, stats  # noqa: E402
from observedsigma.interpolate import node_name, point_tag, quadratic_weights, sensitivity_spread  # noqa: E402

BUILD = sigma_truth.BUILD
WORKERS = int(os.environ.get("WORKERS", os.cpu_count() or 2))
ROOT = Path(__file__).resolve().parent.parent
REPORT = Path(__file__).resolve().with_suffix(".md")
ARCS = ROOT / "cells" / "ci_arcs.txt"
# the three points of reports/sigma_truth.py, dl = 0.7, dw = 0.8 of the sums study, and one point on
# each side of dw = 0 with 1 < dl < 2
SCORED = (*sigma_truth.STUDY_POINTS, (0.7, 0.8), (1.3, -0.6), (1.6, 0.3))
DL_LEVELS, DW_LEVELS = (0, 1, 2), (-1, 0, 1)
NODES = tuple((dl, dw) for dl in DL_LEVELS for dw in DW_LEVELS)
MIDDLE = (1, 0)
# node_0_0 carried its shape before the level swap, and is scored beside the middle node
SHAPE_NODES = (MIDDLE, (0, 0))
# the nodes that fa_1 loses (doe:refused-nodes), left out of a cell that has all nine
SEVEN_LEFT_OUT = ((1, -1), (2, -1))
SEED, SAMPLES = 11, 200
KEYS = ["cell", "arc", "table", "slew", "load"]
# the check of CI's seven arcs compares M = 812 entries in its statistical gates
CHECK_ENTRIES = 812
WANTED = 0.95
OUT = BUILD / "study" / "node_forms"
# measured costs a transient, CI's run of 99d886a on eight cores: a Monte Carlo transient of CI's
# seven arcs (1,183 core-s over 4 x 25,326) and a moved run of the sums (629 core-s over 23,776)
MC_CORE_S, MOVED_CORE_S = 0.0117, 0.0265


def observedsigma(*arguments):
    command = [str(ROOT / ".venv" / "bin" / "observedsigma"), *arguments, "--build", str(BUILD)]
    print("node forms: " + " ".join(command[1:]), flush=True)
    subprocess.run(command, check=True)


def truth_points(info, indices, grid, listed):
    """The check's own sample points of a cell's listed arcs: the statistical grid and one between."""
    return [run for run in check.sample_points(info, indices, grid) if run[0].name in listed]


# Runs

def size(doe, arc_list):
    """The study's runs, counted and costed before any starts."""
    listed = set(arc_list)
    indices, _, _, _, _, infos, _ = sigma_truth.setup(doe["cells"])
    grid = "3x3"
    statistical = sum(len([run for run in sampling.statistical_runs(info, indices, grid) if run[0].name in listed])
                      for info in infos.values())
    with_between = sum(len(truth_points(info, indices, grid, listed)) for info in infos.values())
    devices = {info.name: 2 * len(info.devices) for info in infos.values()}
    every = sum(devices[info.name] * len([run for run in sampling.full_runs(info, indices) if run[0].name in listed])
                for info in infos.values())
    stat_moved = sum(devices[info.name] * len([run for run in sampling.statistical_runs(info, indices, grid)
                                               if run[0].name in listed]) for info in infos.values())
    monte_carlo = statistical * (SAMPLES + 1) * len(NODES) + with_between * (SAMPLES + 1) * len(SCORED)
    moved = every * (len(SCORED) + len(SHAPE_NODES)) + stat_moved * (len(NODES) - len(SHAPE_NODES))
    print(f"node forms: at most {monte_carlo:,} Monte Carlo transients (nine nodes, and the paired truth at "
          f"{len(SCORED)} points with the check's between entry) and {moved:,} moved runs of the sums (every "
          f"entry at the scored points and at {', '.join(node_name(node) for node in SHAPE_NODES)}, the "
          f"statistical grid at the other nodes), about {(monte_carlo * MC_CORE_S + moved * MOVED_CORE_S) / 3600:.1f} "
          f"core-hours at CI's measured costs; finished runs are reused", flush=True)


def truth_runs(fit, arc_list):
    """200 samples with the nodes' seeds at each scored point."""
    listed = set(arc_list)
    grid = fit["statistics"]["stat_grid"]
    for point in SCORED:
        folder = OUT / "truth" / point_tag(*point)
        if (folder / "summary.json").is_file():
            print(f"node forms: paired truth at {point_tag(*point)} is done", flush=True)
            continue
        folder.mkdir(parents=True, exist_ok=True)
        sigma_truth.run(f"paired truth at {point_tag(*point)}", fit["cells"],
                        (point[0] * fit["dl_step"], point[1] * fit["dw_step"]),
                        lambda info, indices, kit_lib: truth_points(info, indices, grid, listed), SEED, folder)


def sums_runs(fit, arc_list, folder, places, full, label):
    """Simulated linear sums at each place, on every entry where full names it, timed as one run set."""
    started, before = time.time(), os.times()
    print(f"node forms: {label}, {len(places)} places", flush=True)
    sensitivity.sums_at(BUILD, folder, "study", fit["lib"], fit["cells"], fit["statistics"]["stat_grid"],
                        (fit["dl_step"], fit["dw_step"]), list(places), list(full), WORKERS,
                        lambda line: print("node forms: " + line, flush=True), arc_list)
    after = os.times()
    core_seconds = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"node forms: {label} done, {core_seconds:.0f} core-s, {time.time() - started:.0f} s", flush=True)


def run():
    doe = json.loads((BUILD / "doe" / "doe.json").read_text())
    arc_list = stage.held_arc_list(doe, BUILD / "doe" / "doe.json", ARCS, "the study")
    size(doe, arc_list)

    # record the commit that the runs are made at, for the report
    OUT.mkdir(parents=True, exist_ok=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", "observedsigma"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    (OUT / "run.json").write_text(json.dumps({"commit": sigma_spread._commit(), "package_changed": bool(status)})
                                  + "\n")
    for levels in NODES:
        observedsigma("mc", "--node", f"dl={levels[0]:+d},dw={levels[1]:+d}", "--samples", str(SAMPLES), "--seed",
                      str(SEED), "--stat-grid", "3x3", "--arcs", str(ARCS), "--workers", str(WORKERS))
    observedsigma("fit")
    fit = json.loads((BUILD / "fit" / "fit.json").read_text())
    record = fit["statistics"]
    if record["seed"] != SEED or record["samples"] != SAMPLES or sorted(record["nodes"]) != sorted(
            node_name(levels) for levels in NODES):
        raise SystemExit(f"the fit's Monte Carlo nodes are {record['nodes']}, {record['samples']} samples from seed "
                         f"{record['seed']}, not the study's nine nodes")
    truth_runs(fit, arc_list)
    sums_runs(fit, arc_list, OUT / "sums", [*SCORED, *SHAPE_NODES], [*SCORED, *SHAPE_NODES],
              "the sums on every entry at the scored points and the shape nodes")
    sums_runs(fit, arc_list, OUT / "sums", [node for node in NODES if node not in SHAPE_NODES], [],
              "the sums on the statistical grid at the other nodes")


# Candidates across nodes

def tensor_weights(point):
    """{node: weight} of the tensor-product quadratic through the nine nodes, as predict takes it."""
    return quadratic_weights(DL_LEVELS, DW_LEVELS, *point)


def least_squares_weights(nodes, point):
    """{node: weight} of the least-squares full quadratic over the nodes, evaluated at the point."""
    def row(dl, dw):
        return [1.0, dl, dw, dl * dl, dl * dw, dw * dw]
    matrix = np.array([row(*node) for node in nodes])
    weights = np.array(row(*point)) @ np.linalg.pinv(matrix)
    return dict(zip(nodes, weights))


def bilinear_weights(point):
    """{node: weight} of the four nodes around the point."""
    found = {}
    for levels, value, axis in ((DL_LEVELS, point[0], 0), (DW_LEVELS, point[1], 1)):
        low = max(level for level in levels[:-1] if level <= value)
        share = value - low
        found[axis] = ((low, 1 - share), (low + 1, share))
    return {(dl, dw): a * b for dl, a in found[0] for dw, b in found[1]}


TENSOR = "tensor-product quadratic of sigma through the nine nodes"
PER_SAMPLE = "tensor-product quadratic applied to every sample"
LOG_SQUARES = "least-squares quadratic in log sigma over the nine nodes"
SEVEN = "least-squares quadratic of sigma over seven nodes (node_+1_-1 and node_+2_-1 left out)"
BILINEAR = "bilinear sigma over the four enclosing nodes"
POINT_SUMS = "point's simulated sums times the bilinear ratio of sigma to them at the four nodes (reference)"
CANDIDATES = (TENSOR, PER_SAMPLE, LOG_SQUARES, SEVEN, BILINEAR, POINT_SUMS)
# forms that run no simulation at the point, among which the build takes the best
NO_SIMULATION = (TENSOR, PER_SAMPLE, LOG_SQUARES, BILINEAR)
SEVEN_NODES = tuple(node for node in NODES if node not in SEVEN_LEFT_OUT)


def serves_seven(point):
    """Whether the four nodes of the point's square are all among the seven nodes."""
    return all(node in SEVEN_NODES for node in bilinear_weights(point))


def read_sums(folder):
    frame = pd.read_csv(folder / "linear.csv", keep_default_na=False)
    return frame.set_index(KEYS)["linear"].astype(float)


def sums_folder(levels, full):
    return OUT / "sums" / (point_tag(*levels) + ("_full" if full else ""))


def samples_of(path):
    return sigma_spread.sample_matrix(pd.read_csv(path, keep_default_na=False))


def candidate_sigmas(point, key, node_samples, node_sigma, point_sums, node_sums):
    """Each candidate's sigma of one statistical entry at the point."""
    tensor, seven = tensor_weights(point), least_squares_weights(SEVEN_NODES, point)
    squares, square = least_squares_weights(NODES, point), bilinear_weights(point)
    sigma = {node: node_sigma[node][key] for node in NODES}
    combined = sum(weight * node_samples[node][key] for node, weight in tensor.items())
    return {
        TENSOR: sum(weight * sigma[node] for node, weight in tensor.items()),
        PER_SAMPLE: float(np.std(combined, ddof=1)),
        LOG_SQUARES: math.exp(sum(weight * math.log(sigma[node]) for node, weight in squares.items())),
        SEVEN: sum(weight * sigma[node] for node, weight in seven.items()),
        BILINEAR: sum(weight * sigma[node] for node, weight in square.items()),
        POINT_SUMS: float(point_sums[key]) * sum(weight * sigma[node] / float(node_sums[node][key])
                                                 for node, weight in square.items()),
    }


def tables_of(series):
    """{(cell, arc, table): (slews, loads, table)} of a Series by KEYS."""
    frame = series.rename("value").reset_index()
    found = {}
    for key, group in frame.groupby(KEYS[:3], sort=False):
        pivot = group.pivot(index="slew", columns="load", values="value").sort_index().sort_index(axis=1)
        found[key] = (pivot.index.to_numpy(dtype=float), pivot.columns.to_numpy(dtype=float), pivot.to_numpy())
    return found


def nearest(values, wanted):
    return [int(np.argmin(np.abs(values - value))) for value in wanted]


# Scores

def statistical_scores():
    """Every candidate's sigma at every statistical entry of every scored point, with the change gate's
    and the sigma gate's noise there; also each point's sigmas by candidate and its paired truth."""
    z = stats.family_z(CHECK_ENTRIES)
    node_samples = {node: samples_of(BUILD / "mc" / node_name(node) / "samples.csv") for node in NODES}
    node_sigma = {node: {key: float(np.std(values, ddof=1)) for key, values in found.items()}
                  for node, found in node_samples.items()}
    node_sums = {node: read_sums(sums_folder(node, node in SHAPE_NODES)) for node in NODES}
    centre = node_samples[(0, 0)]
    rows, sigmas, truths = [], {}, {}
    for point in SCORED:
        tag = point_tag(*point)
        truths[tag] = truth = samples_of(OUT / "truth" / tag / "samples.csv")
        point_sums = read_sums(sums_folder(point, True))
        sigmas[tag] = {}
        for key in sorted(centre):
            values = truth[key]
            sigma = float(np.std(values, ddof=1))
            change_error = stats.paired_error([(1.0, values), (-1.0, centre[key])])
            moments = stats.moments(values, str(key))
            sigma_error = math.sqrt(2) * stats.relative_sigma_error(moments["n"], moments["kurtosis"]) * sigma
            sigmas[tag][key] = forms = candidate_sigmas(point, key, node_samples, node_sigma, point_sums, node_sums)
            for name, predicted in forms.items():
                rows.append({"point": tag, "candidate": name, **dict(zip(KEYS, key)), "truth": sigma,
                             "centre": node_sigma[(0, 0)][key], "predicted": predicted, "change_error": change_error,
                             "sigma_error": sigma_error,
                             "change_share": abs(predicted - sigma) / (z * change_error),
                             "p_change": float(sigma_spread.entry_pass(predicted - sigma, change_error, z)),
                             "sigma_share": abs(predicted - sigma) / (z * sigma_error),
                             "p_sigma": float(sigma_spread.entry_pass(predicted - sigma, sigma_error, z))})
    return pd.DataFrame(rows), sigmas, truths, z


def choose(frame):
    """Each candidate's pass probability at each point, and the best form that runs no simulation: the
    highest product of pass probabilities over the six points."""
    points = [point_tag(*point) for point in SCORED]
    passing, total, logs = {}, {}, {}
    for name in CANDIDATES:
        logs[name] = {point: sigma_spread.log_pass(frame[(frame["candidate"] == name)
                                                         & (frame["point"] == point)]["p_change"])
                      for point in points}
        passing[name] = {point: 10 ** value for point, value in logs[name].items()}
        total[name] = sum(logs[name].values())
    return max(NO_SIMULATION, key=lambda name: total[name]), passing, total, logs


def shape_scores(form, sigmas, truths, z):
    """Sigma of the chosen form on the statistical grid, spread to every entry by each shape of the sums,
    against the paired truth at the check's between entry and against the point's own shape."""
    shape_sums = {node: tables_of(read_sums(sums_folder(node, True))) for node in SHAPE_NODES}
    rows = []
    for point in SCORED:
        tag = point_tag(*point)
        truth, chosen = truths[tag], sigmas[tag]
        for key3, (slews, loads, point_full) in tables_of(read_sums(sums_folder(point, True))).items():
            stat_keys = [key for key in chosen if key[:3] == key3]
            stat_slews = np.array(sorted({key[3] for key in stat_keys}))
            stat_loads = np.array(sorted({key[4] for key in stat_keys}))
            rows_i, columns_j = nearest(slews, stat_slews), nearest(loads, stat_loads)
            stat_sigma = np.array([[chosen[(*key3, s, l)][form] for l in stat_loads] for s in stat_slews])
            shapes = {"the point's own sums (reference)": point_full}
            shapes |= {f"{node_name(node)}'s sums": shape_sums[node][key3][2] for node in SHAPE_NODES}
            spread = {name: sensitivity_spread(stat_slews, stat_loads, stat_sigma, table[np.ix_(rows_i, columns_j)],
                                               slews, loads, table) for name, table in shapes.items()}
            reference = spread["the point's own sums (reference)"]
            between = check.between_point(slews, loads)
            i, j = nearest(slews, [between[0]])[0], nearest(loads, [between[1]])[0]
            values = truth.get((*key3, slews[i], loads[j]))
            if values is None:
                raise SystemExit(f"the paired truth at {tag} has no between entry of {key3[1]} {key3[2]}")
            truth_sigma = float(np.std(values, ddof=1))
            moments = stats.moments(values, str(key3))
            truth_error = math.sqrt(2) * stats.relative_sigma_error(moments["n"], moments["kurtosis"]) * truth_sigma
            off_grid = np.ones(reference.shape, dtype=bool)
            off_grid[np.ix_(rows_i, columns_j)] = False
            for name, table in spread.items():
                error_to_reference = math.sqrt(2) / math.sqrt(2 * (SAMPLES - 1)) * reference[off_grid]
                shares = np.abs(table[off_grid] - reference[off_grid]) / (z * error_to_reference)
                rows.append({
                    "point": tag, "shape": name, "cell": key3[0], "arc": key3[1], "table": key3[2],
                    "slew": slews[i], "load": loads[j], "predicted": table[i, j], "truth": truth_sigma,
                    "truth_share": abs(table[i, j] - truth_sigma) / (z * truth_error),
                    "p_truth": float(sigma_spread.entry_pass(table[i, j] - truth_sigma, truth_error, z)),
                    "entries": int(off_grid.sum()), "reference_misses": int((shares > 1).sum()),
                    "reference_worst": float(shares.max()),
                    "sum_error": float(np.max(np.abs(shapes[name][off_grid] / point_full[off_grid] - 1)))})
    return pd.DataFrame(rows)


# Report

def summary_rows(frame, points):
    out = []
    for candidate in CANDIDATES:
        for point in points:
            group = frame[(frame["candidate"] == candidate) & (frame["point"] == point)]
            out.append([candidate, point, len(group), int((group["change_share"] > 1).sum()),
                        f"{group['change_share'].max():.2f}", sigma_spread._p(sigma_spread.whole_pass(group["p_change"])),
                        f"{sigma_spread.log_pass(group['p_change']):.2f}", int((group["sigma_share"] > 1).sum()),
                        f"{group['sigma_share'].max():.2f}"])
    return out


def sum_at(levels, arc, table, slew, load):
    """One linear sum of a place's sums on every entry, in ps, at the entry nearest the slew and load."""
    sums = read_sums(sums_folder(levels, True))
    rows = sums[(sums.index.get_level_values("arc") == arc) & (sums.index.get_level_values("table") == table)]
    slews = np.array(sorted(set(rows.index.get_level_values("slew"))))
    loads = np.array(sorted(set(rows.index.get_level_values("load"))))
    slew, load = slews[nearest(slews, [slew])[0]], loads[nearest(loads, [load])[0]]
    value = rows[(rows.index.get_level_values("slew") == slew) & (rows.index.get_level_values("load") == load)]
    return f"{float(value.iloc[0]) * 1e12:.4f} ps at {point_tag(*levels)}"


def run_lines():
    made = json.loads((OUT / "run.json").read_text())
    lines = [f"The runs were made at commit {made['commit']}"
             + (", with changes to the package that the commit does not hold" if made["package_changed"] else "")
             + ", before the chosen form was built.", ""]
    for node in NODES:
        summary = json.loads((BUILD / "mc" / node_name(node) / "summary.json").read_text())
        lines.append(f"- `mc --node dl={node[0]:+d},dw={node[1]:+d} --samples 200 --seed 11`: "
                     f"{summary['transients']:,} transients, {summary['core_seconds']:,.0f} core-s")
    for path in sorted((OUT / "truth").glob("*/summary.json")):
        summary = json.loads(path.read_text())
        lines.append(f"- {summary['name']}: {summary['transients']:,} transients, {summary['core_seconds']:,.0f} "
                     f"core-s on {summary['workers']} workers")
    for path in sorted((OUT / "sums").glob("*/moved.csv")):
        count = len(pd.read_csv(path, usecols=["device"]))
        where = "every entry" if path.parent.name.endswith("_full") else "the statistical grid"
        lines.append(f"- linear sums on {where} at {path.parent.name.removesuffix('_full')}: {count:,} transients")
    return lines


def report():
    frame, sigmas, truths, z = statistical_scores()
    best, passing, total, logs = choose(frame)
    between = shape_scores(best, sigmas, truths, z)
    frame.to_csv(OUT / "node_forms_entries.csv", index=False)
    between.to_csv(OUT / "node_forms_between.csv", index=False)
    points = [point_tag(*point) for point in SCORED]
    seven_points = [point_tag(*point) for point in SCORED if serves_seven(point)]
    seven_ok = all(passing[SEVEN][point] >= WANTED for point in seven_points)
    header = ["candidate", "point", "entries", "change misses", "worst change share", "P of the change gate",
              "log10 P", "sigma misses", "worst sigma share"]
    lines = [
        "# Sigma across the DoE nodes",
        "",
        f"Generated by `python reports/node_forms.py report` at commit {sigma_spread._commit()} from the runs of "
        f"`python reports/node_forms.py run`, with `BUILD` naming a study build of its own. The build holds CI's "
        f"sample, made with `doe --dl 10% --dw 10% --grid 3x3 --dl-levels 0,1,2 --cells cells/ci.txt --arcs "
        f"cells/ci_arcs.txt`, and Monte Carlo at all nine nodes (200 samples from seed 11, 3 x 3 statistical grid).",
        "",
        "Each candidate gives sigma at a point from the nodes' Monte Carlo sigma, with no simulation at the point "
        "except the reference, which simulates the point's linear threshold sensitivity sums. The scored points "
        "were fixed before any run: the three study points of `reports/sigma_truth.py`, dl = 0.7, dw = 0.8 of the "
        "sums study, and two points with 1 < dl < 2, one on each side of dw = 0. None is the check point or a node. "
        "At each point 200 samples ran with the nodes' seeds on the statistical grid and at the check's entry "
        "between the indices (the paired truth).",
        "",
        f"Each entry is judged as the check judges it. The change gate's bound is z x the paired standard error of "
        f"sigma(point) - sigma(centre), with z = {z:.3f} for the M = {CHECK_ENTRIES} entries of CI's check, and the "
        f"entry's pass probability is that of its error plus a normal noise of that standard error. A candidate's "
        f"P is the product over the 252 statistical entries of a point. The sigma gate's figure, z x sqrt(2) x s x "
        f"sigma, is given beside it.",
        "",
        "## The statistical grid",
        "",
    ]
    lines += sigma_spread._table(header, summary_rows(frame, points))
    transitions = frame[frame["table"].str.endswith("_transition")]
    lines += ["", "For output transitions alone:", ""]
    lines += sigma_spread._table(header, [row for row in summary_rows(transitions, points)])
    relative = (frame[frame["candidate"] == TENSOR].assign(share=lambda rows: rows["change_error"] / rows["truth"])
                .groupby("point", sort=False)["share"].median() * 100)
    lines += ["", "The median paired standard error is "
              + ", ".join(f"{value:.3f} % of sigma at {point}" for point, value in relative.items())
              + ". The closer a point lies to the centre node, the smaller the change that the gate asks a form to "
                "hold, which is why every form, the point's own sums among them, misses at the point nearest it."]
    lines += ["", "Summed over the six points, log10 P of the change gate is "
              + ", ".join(f"{total[name]:.2f} for the {name}" for name in CANDIDATES) + "."]

    # shapes between the indices
    lines += ["", "## Between the statistical indices", "",
              f"Sigma on the statistical grid from the {best} is spread to every other entry of the tables by the "
              f"linear sums of one place: the ratio of sigma to the sums on the statistical grid, bilinear in slew "
              f"and load, times the sums at the entry. Each shape is judged two ways. At the check's entry between "
              f"the indices (three quarters along the slews, a quarter along the loads) it is compared with the "
              f"paired truth by the sigma gate's figure. On every entry off the statistical grid it is compared with "
              f"the shape of the point's own simulated sums, by the figure of a normal 200-sample sigma. `sum error` "
              f"is the largest difference of the shape's sums from the point's own, off the statistical grid.", ""]
    rows = []
    for (shape, point), group in between.groupby(["shape", "point"], sort=False):
        rows.append([shape, point, len(group), int((group["truth_share"] > 1).sum()),
                     f"{group['truth_share'].max():.2f}", sigma_spread._p(sigma_spread.whole_pass(group["p_truth"])),
                     int(group["entries"].sum()), int(group["reference_misses"].sum()),
                     f"{group['reference_worst'].max():.2f}", f"{group['sum_error'].max() * 100:.1f} %"])
    lines += sigma_spread._table(["shape", "point", "between entries", "misses against the truth", "worst share",
                                  "P", "entries off the grid", "misses against the point's shape", "worst share",
                                  "sum error"], rows)
    middle = between[between["shape"] == f"{node_name(MIDDLE)}'s sums"]
    on_delay = middle[middle["table"].str.startswith("cell_")]
    lines += ["", f"Of the {int(middle['reference_misses'].sum())} entries where {node_name(MIDDLE)}'s shape misses the "
              f"point's own over the six points, {int(on_delay['reference_misses'].sum())} lie in delay tables and "
              f"the rest in output transitions. There the point's own sums are no steady reference either, because "
              f"a small transition's sum moves by several times between nearby points (inv_1's fall transition at "
              f"23 ps, 0.918 fF: {sum_at((0.7, 0.8), 'inv_1__A__Y', 'fall_transition', 23.05e-12, 0.918e-15)}, "
              f"{sum_at((1.6, 0.3), 'inv_1__A__Y', 'fall_transition', 23.05e-12, 0.918e-15)}, "
              f"{sum_at((0.8, -0.4), 'inv_1__A__Y', 'fall_transition', 23.05e-12, 0.918e-15)}, "
              f"and {sum_at(MIDDLE, 'inv_1__A__Y', 'fall_transition', 23.05e-12, 0.918e-15)} ({node_name(MIDDLE)})). "
              f"Against the paired truth at the check's between entry, {node_name(MIDDLE)}'s shape misses "
              f"{int((middle['truth_share'] > 1).sum())} of {len(middle)} entries and node_0_0's "
              f"{int((between[between['shape'] == 'node_0_0' + chr(39) + 's sums']['truth_share'] > 1).sum())}, "
              f"so the shape is taken from {node_name(MIDDLE)}."]

    # decision
    shortfall = [point for point in points if passing[best][point] < WANTED]
    runner_up = max((name for name in NO_SIMULATION if name != best), key=lambda name: total[name])
    lines += ["", "## Decision", "",
              f"Among the forms that run no simulation at the point, the {best} has the highest pass probability of "
              f"the change gate over the six points ("
              + ", ".join(f"{sigma_spread._p(passing[best][point])} at {point}" for point in points) + "). "
              + ("It reaches 95 % at every point. " if not shortfall else
                 f"It falls short of 95 % at {', '.join(shortfall)}. ")
              + "It is built as the only form, and the other forms are removed; their scores stay here.",
              "",
              f"The runner-up, the {runner_up}, has a summed log10 P of {total[runner_up]:.2f} against "
              f"{total[best]:.2f}. Point by point the two differ by "
              + ", ".join(f"{logs[best][point] - logs[runner_up][point]:+.2f} at {point}"
                          for point in points)
              + " in log10 P, so the choice rests on the points where they differ most.",
              "",
              f"The least-squares quadratic over seven nodes serves a point only where the four nodes of its square "
              f"are among the seven, here at {', '.join(seven_points)}. There it passes with probability "
              + ", ".join(f"{sigma_spread._p(passing[SEVEN][point])} at {point}" for point in seven_points) + ". "
              + ("That is at least 95 % at each, so a cell with fewer than nine accepted nodes takes it."
                 if seven_ok else
                 "That is short of 95 % at one or more of them, so a cell with fewer than nine accepted nodes is "
                 "left out by name wherever its sigma would be needed.")]
    lines += ["", "## Forms removed earlier", "",
              "The linear sums from their own response surface over the nodes (`--sums fit`) were scored against "
              "the point's simulated sums in the earlier study of the sums' forms (`reports/sums_forms.md` and its "
              "generator as they stand at commit 114ac2d). By the point form's change gate they passed with "
              "probability 10^-421 at dl+0.2_dw-0.2, 0.003 at dl+0.8_dw-0.4, 8e-23 at dl+0.6_dw-0.9 and 0.618 at "
              "dl+0.7_dw+0.8, and their surface missed one node by -32.8 % of the sum. That form goes with the "
              "point's sums, the nodes' sums on the statistical grid and the sums surface, and the point's sums "
              "stay here as the reference above."]
    lines += ["", "## Runs", ""]
    lines += run_lines()
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"node forms: wrote {REPORT}", flush=True)


if __name__ == "__main__":
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    if what == "size":
        doe = json.loads((BUILD / "doe" / "doe.json").read_text())
        size(doe, stage.held_arc_list(doe, BUILD / "doe" / "doe.json", ARCS, "the study"))
    elif what == "run":
        run()
    elif what == "report":
        report()
    else:
        raise SystemExit("usage: BUILD=build/study python reports/node_forms.py size|run|report")
