# Study of sigma between table indices and between nodes: candidates scored on measured truth.
#
#   python reports/sigma_spread.py
#
# Reads the truth that reports/sigma_truth.py ran (build/study/) and the Monte Carlo nodes of
# the same build (build/mc/), and writes reports/sigma_spread.md. No simulation runs here.
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sigma_truth  # noqa: E402

from observedsigma import stats  # noqa: E402
from observedsigma.interpolate import bilinear, node_weights  # noqa: E402
from observedsigma.mc import node_name  # noqa: E402

BUILD = Path(os.environ.get("BUILD", "build"))
REPORT = Path(__file__).resolve().with_suffix(".md")
COMMAND = "python reports/sigma_spread.py"
KEYS = ["cell", "arc", "table", "slew", "load"]
CENTRE = (0, 0)
WANTED = 0.95
# the check of CI compares M entries in its statistical gates; z is the check's own
CHECK_ENTRIES = 1740


def entry_pass(bias, error, z):
    """Probability that a gate with bound z x error passes an entry whose statistic is bias plus
    a normal noise of standard deviation error."""
    ratio = np.asarray(bias, dtype=float) / np.asarray(error, dtype=float)
    return norm.cdf(z - ratio) - norm.cdf(-z - ratio)


def whole_pass(probabilities):
    """Probability that every entry passes, the entries taken as independent."""
    return float(10 ** log_pass(probabilities))


def log_pass(probabilities):
    """Base-10 logarithm of whole_pass, which ranks candidates whose probabilities underflow."""
    p = np.clip(np.asarray(probabilities, dtype=float), 1e-300, 1.0)
    return float(np.sum(np.log10(p)))


def sample_matrix(frame):
    """{entry key: samples in seed order} for every entry of a sample frame."""
    out = {}
    for column in stats.COLUMNS:
        for key, group in frame.groupby(["cell", "arc", "slew", "load", "edge"]):
            ordered = group.sort_values("sample")
            out_edge = ordered["out_edge"].iloc[0]
            table = ("cell_" if column == "delay" else "") + out_edge + ("_transition" if column == "transition"
                                                                         else "")
            out[(key[0], key[1], table, key[2], key[3])] = ordered[column].to_numpy(dtype=float)
    return out


def pelgrom(levels, step):
    """The threshold sigma's own size scaling at a node or point, 1/sqrt(L W)."""
    return 1.0 / math.sqrt((1 + levels[0] * step[0]) * (1 + levels[1] * step[1]))


# Candidates across nodes: each maps ({node: sigma}, weights, point, step) to sigma at the point
def across_bilinear(sigmas, weights, point, step):
    return sum(weight * sigmas[levels] for levels, weight in weights.items())


def across_log(sigmas, weights, point, step):
    return math.exp(sum(weight * math.log(sigmas[levels]) for levels, weight in weights.items()))


def across_pelgrom_log(sigmas, weights, point, step):
    scaled = sum(weight * math.log(sigmas[levels] / pelgrom(levels, step)) for levels, weight in weights.items())
    return math.exp(scaled) * pelgrom(point, step)


def across_pelgrom(sigmas, weights, point, step):
    scaled = sum(weight * sigmas[levels] / pelgrom(levels, step) for levels, weight in weights.items())
    return scaled * pelgrom(point, step)


ACROSS = {
    "bilinear in sigma (today)": across_bilinear,
    "bilinear in log sigma": across_log,
    "bilinear after dividing out 1/sqrt(L W)": across_pelgrom,
    "bilinear in log sigma after dividing out 1/sqrt(L W)": across_pelgrom_log,
}


def sensitivity_sums(build, levels, step, kit_constants, folder="sensitivity", step_vth=0.005):
    """{entry key: linear sensitivity sum} at a node or point, from reports/sigma_truth.py sensitivity."""
    from observedsigma import sensitivity
    path = build / "study" / folder / f"dl{levels[0]:+g}_dw{levels[1]:+g}" / "moved.csv"
    moved = pd.read_csv(path, keep_default_na=False)
    sums = sensitivity.linear_sums(moved, kit_constants, (levels[0] * step[0], levels[1] * step[1]), step_vth)
    return {tuple(row[key] for key in KEYS): row["linear"] for _, row in sums.iterrows()}


ACROSS_NOT_SCORED = {
    "quadratic surface over every sampled node":
        "CI samples four nodes, and a quadratic in (dl, dw) has six terms; it needs Monte Carlo at two or more "
        "of the other five DoE nodes, 54,270 transients each for CI's sample, which this study did not run",
}
# the linear sums of reports/sigma_truth.py sensitivity, by the threshold move of their runs
SENSITIVITY_RUNS = {"sensitivity": 0.005, "sensitivity_20mV": 0.02}
HYBRID = "sensitivity ratio (20 mV) for delay, bilinear in log sigma after dividing out 1/sqrt(L W) for transition"


def ratio_name(folder):
    return f"sensitivity ratio ({SENSITIVITY_RUNS[folder] * 1e3:g} mV)"


# Candidates between indices: each maps (stat slews, stat loads, sigma table, slew, load, context)
# to sigma, where the context holds the entry's transition without mismatch (T) and linear sums
# (L) at every index. Every candidate here was written down before its truth had been run.
def _lagrange(xs, x):
    weights = []
    for i, xi in enumerate(xs):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        weights.append(weight)
    return np.array(weights)


def _least_squares(xs, ys, table, x, y, row):
    """Least squares of table over the grid on the terms row(slew, load), evaluated at (x, y)."""
    matrix = np.array([row(xi, yj) for xi in xs for yj in ys], dtype=float)
    scale = np.abs(matrix).max(axis=0)
    coefficients, *_ = np.linalg.lstsq(matrix / scale, np.asarray(table, dtype=float).ravel(), rcond=None)
    return float((np.asarray(row(x, y), dtype=float) / scale) @ coefficients)


def spread_bilinear(xs, ys, table, x, y, context=None):
    return bilinear(xs, ys, table, x, y)


def spread_log(xs, ys, table, x, y, context=None):
    return math.exp(bilinear(np.log(xs), np.log(ys), np.log(table), math.log(x), math.log(y)))


def spread_variance(xs, ys, table, x, y, context=None):
    return math.sqrt(max(bilinear(xs, ys, np.asarray(table) ** 2, x, y), 0.0))


def spread_log_axes(xs, ys, table, x, y, context=None):
    return bilinear(np.log(xs), np.log(ys), table, math.log(x), math.log(y))


def spread_lagrange(xs, ys, table, x, y, context=None):
    return float(_lagrange(xs, x) @ np.asarray(table) @ _lagrange(ys, y))


def spread_lagrange_variance(xs, ys, table, x, y, context=None):
    return math.sqrt(max(float(_lagrange(xs, x) @ (np.asarray(table) ** 2) @ _lagrange(ys, y)), 0.0))


def spread_quadratic_variance(xs, ys, table, x, y, context=None):
    return math.sqrt(max(_least_squares(xs, ys, np.asarray(table) ** 2, x, y,
                                        lambda s, l: [1, s, l, s * s, s * l, l * l]), 0.0))


def spread_shape_variance(xs, ys, table, x, y, context):
    transition = context["T"]
    return math.sqrt(max(_least_squares(xs, ys, np.asarray(table) ** 2, x, y,
                                        lambda s, l: [1, s * s, transition[(s, l)] ** 2]), 0.0))


def spread_shape_linear(xs, ys, table, x, y, context):
    transition = context["T"]
    return _least_squares(xs, ys, table, x, y, lambda s, l: [1, s, transition[(s, l)]])


def _ratios(xs, ys, table, context):
    return np.asarray(table) / np.array([[context["L"][(xi, yj)] for yj in ys] for xi in xs])


def spread_sensitivity(xs, ys, table, x, y, context):
    return context["L"][(x, y)] * bilinear(xs, ys, _ratios(xs, ys, table, context), x, y)


def spread_sensitivity_log_axes(xs, ys, table, x, y, context):
    return context["L"][(x, y)] * bilinear(np.log(xs), np.log(ys), _ratios(xs, ys, table, context), math.log(x),
                                           math.log(y))


def spread_sensitivity_mean(xs, ys, table, x, y, context):
    return context["L"][(x, y)] * float(_ratios(xs, ys, table, context).mean())


def spread_linear_alone(xs, ys, table, x, y, context):
    return context["L"][(x, y)]


SENSITIVITY_SHAPED = "sensitivity-shaped: linear sum times the bilinear ratio of sigma to it (built)"
# (function, least grid size per axis, needs the linear sums on every index)
SPREAD = {
    "bilinear in slew and load (the earlier method)": (spread_bilinear, 2, False),
    "bilinear in log slew, log load and log sigma": (spread_log, 2, False),
    "bilinear in sigma squared": (spread_variance, 2, False),
    "bilinear in log slew and log load": (spread_log_axes, 2, False),
    "quadratic Lagrange in slew and load": (spread_lagrange, 3, False),
    "quadratic Lagrange in sigma squared": (spread_lagrange_variance, 3, False),
    "least-squares quadratic of sigma squared": (spread_quadratic_variance, 3, False),
    "sigma squared as a + b slew^2 + c T^2, least squares": (spread_shape_variance, 2, False),
    "sigma as a + b slew + c T, least squares": (spread_shape_linear, 2, False),
    SENSITIVITY_SHAPED: (spread_sensitivity, 2, True),
    "linear sum times the ratio, bilinear in log slew and log load": (spread_sensitivity_log_axes, 2, True),
    "linear sum times the grid's mean ratio": (spread_sensitivity_mean, 1, True),
    "linear sum alone, without Monte Carlo": (spread_linear_alone, 1, True),
}
SPREAD_GRIDS = {"3 x 3 (CI's)": ((0, 3, 6), (0, 3, 6)), "2 x 2": ((0, 6), (0, 6)), "1 x 1, middle": ((3,), (3,)),
                "4 x 4": ((0, 2, 4, 6), (0, 2, 4, 6))}
SPREAD_FOLDER = ("study", "spread", "node_0_0")
SPREAD_LINEAR = "sensitivity_20mV"


def spread_context(build, cell, arc, table, slews, loads):
    """The entry's transition without mismatch and its linear sums at every kit index."""
    folder = build.joinpath(*SPREAD_FOLDER)
    context = {}
    reference = _spread_reference(folder)
    out_edge = "rise" if "rise" in table else "fall"
    rows = reference[(reference["arc"] == arc) & (reference["out_edge"] == out_edge)]
    context["T"] = {(row.slew, row.load): row.transition for row in rows.itertuples()}
    sums = _spread_sums(folder)
    context["L"] = {(x, y): sums[(cell, arc, table, x, y)] for x in slews for y in loads
                    if (cell, arc, table, x, y) in sums}
    return context


_CACHE = {}


def _spread_reference(folder):
    if "reference" not in _CACHE:
        _CACHE["reference"] = pd.read_csv(folder / "reference.csv", keep_default_na=False)
    return _CACHE["reference"]


def _spread_sums(folder):
    if "sums" not in _CACHE:
        from observedsigma import models, sensitivity
        from observedsigma.kit import Kit
        path = folder / SPREAD_LINEAR / "moved.csv"
        if not path.is_file():
            _CACHE["sums"] = {}
        else:
            step_vth = json.loads((folder / SPREAD_LINEAR / "summary.json").read_text())["step_vth"]
            moved = pd.read_csv(path, keep_default_na=False)
            frame = sensitivity.linear_sums(moved, models.mismatch_constants(Kit.find()), (0.0, 0.0), step_vth)
            _CACHE["sums"] = {tuple(row[key] for key in KEYS): row["linear"] for _, row in frame.iterrows()}
    return _CACHE["sums"]


def node_study(build, step, z):
    """Every across-node candidate at every study point, judged by the change gate and the sigma gate."""
    nodes = {}
    for levels in ((0, -1), (0, 0), (1, -1), (1, 0)):
        nodes[levels] = sample_matrix(pd.read_csv(build / "mc" / node_name(*levels) / "samples.csv",
                                                  keep_default_na=False))
    from observedsigma import models
    from observedsigma.kit import Kit
    constants = models.mismatch_constants(Kit.find())
    places = [*nodes, *sigma_truth.STUDY_POINTS]
    ready = [folder for folder in SENSITIVITY_RUNS
             if all((build / "study" / folder / f"dl{p[0]:+g}_dw{p[1]:+g}" / "moved.csv").is_file() for p in places)]
    sums = {folder: {place: sensitivity_sums(build, place, step, constants, folder, SENSITIVITY_RUNS[folder])
                     for place in places} for folder in ready}
    rows = []
    for point in sigma_truth.STUDY_POINTS:
        folder = build / "study" / "nodes" / f"dl{point[0]:+g}_dw{point[1]:+g}"
        truth = sample_matrix(pd.read_csv(folder / "samples.csv", keep_default_na=False))
        weights = node_weights([0, 1], [-1, 0], *point)
        for key, values in truth.items():
            sigmas = {levels: float(np.std(nodes[levels][key], ddof=1)) for levels in nodes}
            candidates = {name: candidate(sigmas, weights, point, step) for name, candidate in ACROSS.items()}
            for folder in ready:
                ratios = {levels: sigmas[levels] / sums[folder][levels][key] for levels in nodes}
                candidates[ratio_name(folder)] = sums[folder][point][key] * across_bilinear(ratios, weights, point,
                                                                                            step)
            if "sensitivity_20mV" in ready:
                candidates[HYBRID] = candidates[ratio_name("sensitivity_20mV") if key[2].startswith("cell_") else
                                                "bilinear in log sigma after dividing out 1/sqrt(L W)"]
            sigma = float(np.std(values, ddof=1))
            centre = nodes[CENTRE][key]
            change_error = stats.paired_error([(1.0, values), (-1.0, centre)])
            moments = stats.moments(values, str(key))
            sigma_error = math.sqrt(2) * stats.relative_sigma_error(moments["n"], moments["kurtosis"]) * sigma
            for name, predicted in candidates.items():
                bias = predicted - sigma
                rows.append({"point": f"dl={point[0]:g}, dw={point[1]:g}", "candidate": name,
                             **dict(zip(KEYS, key)), "sigma": sigma, "predicted": predicted, "bias": bias,
                             "change_error": change_error, "sigma_error": sigma_error,
                             "change_share": abs(bias) / (z * change_error),
                             "sigma_share": abs(bias) / (z * sigma_error),
                             "p_change": float(entry_pass(bias, change_error, z)),
                             "p_sigma": float(entry_pass(bias, sigma_error, z))})
    return pd.DataFrame(rows)


def spread_study(build, z, grids, candidates=None):
    """Every spread candidate from each statistical grid to every other entry of the kit's 7 x 7 tables."""
    folder = build.joinpath(*SPREAD_FOLDER)
    if "truth" not in _CACHE:
        _CACHE["truth"] = sample_matrix(pd.read_csv(folder / "samples.csv", keep_default_na=False))
    truth = _CACHE["truth"]
    frame = pd.DataFrame([{**dict(zip(KEYS, key)), "values": values} for key, values in truth.items()])
    chosen = {name: SPREAD[name] for name in (candidates or SPREAD)}
    rows = []
    for (cell, arc, table), group in frame.groupby(["cell", "arc", "table"]):
        slews, loads = sorted(group["slew"].unique()), sorted(group["load"].unique())
        sigma = {(row.slew, row.load): float(np.std(row.values, ddof=1)) for row in group.itertuples()}
        moments = {(row.slew, row.load): stats.moments(row.values, arc) for row in group.itertuples()}
        context = spread_context(build, cell, arc, table, slews, loads)
        for grid_name, (slew_positions, load_positions) in grids.items():
            xs = [slews[i] for i in slew_positions]
            ys = [loads[j] for j in load_positions]
            on_grid = np.array([[sigma[(x, y)] for y in ys] for x in xs])
            for x in slews:
                for y in loads:
                    if x in xs and y in ys:
                        continue
                    m = moments[(x, y)]
                    error = math.sqrt(2) * stats.relative_sigma_error(m["n"], m["kurtosis"]) * sigma[(x, y)]
                    for name, (candidate, least, linear) in chosen.items():
                        if min(len(xs), len(ys)) < least or (linear and len(context["L"]) < len(slews) * len(loads)):
                            continue
                        if least > 1 and min(len(xs), len(ys)) < 2:
                            continue
                        predicted = candidate(xs, ys, on_grid, x, y, context)
                        bias = predicted - sigma[(x, y)]
                        rows.append({"grid": grid_name, "candidate": name, "cell": cell, "arc": arc,
                                     "table": table, "slew": x, "load": y, "sigma": sigma[(x, y)],
                                     "predicted": predicted, "bias": bias, "sigma_error": error,
                                     "share": abs(bias) / (z * error),
                                     "p": float(entry_pass(bias, error, z))})
    return pd.DataFrame(rows)


def grow_grid(build, z, base=((0, 3, 6), (0, 3, 6)), size=7,
              candidate="bilinear in slew and load (the earlier method)"):
    """Add one kit index at a time, slew or load, shared by every arc, where the spread misses most.

    Each step keeps the index whose addition gives the highest whole pass probability of
    the candidate at every other entry, until that probability reaches WANTED or the grid is full.
    """
    grids = {}
    current = (tuple(base[0]), tuple(base[1]))
    path = []
    while True:
        name = f"{len(current[0])} x {len(current[1])}: slews {list(current[0])}, loads {list(current[1])}"
        frame = spread_study(build, z, {name: current}, [candidate])
        chosen = frame[frame["candidate"] == candidate] if len(frame) else frame
        p = whole_pass(chosen["p"]) if len(chosen) else 1.0
        path.append((name, current, p))
        grids[name] = current
        if p >= WANTED or (len(current[0]) == size and len(current[1]) == size):
            return path
        options = []
        for axis in (0, 1):
            for position in range(size):
                if position in current[axis]:
                    continue
                trial = list(current)
                trial[axis] = tuple(sorted(current[axis] + (position,)))
                trial = tuple(trial)
                test = spread_study(build, z, {"trial": trial}, [candidate])
                # a trial that holds every index leaves no entry between them, so nothing can miss
                test = test[test["candidate"] == candidate] if len(test) else test
                options.append((whole_pass(test["p"]) if len(test) else 1.0, -axis, position, trial))
        options.sort(key=lambda item: (item[0], item[1], -item[2]))
        current = options[-1][3]


def point_linear_transients(build, cells):
    """Moved runs of the point's linear sums on every entry of the nominal tables of the cells."""
    indices, _, _, _, _, infos, _ = sigma_truth.setup(cells)
    return sum(2 * len(info.devices) * 2 * len(indices[arc.name][0]) * len(indices[arc.name][1])
               for info in infos.values() for arc in info.arcs)


def transients(slews, loads, arcs, runs=1, samples=200):
    """Monte Carlo transients of one run: both edges of every statistical entry, with the reference deck."""
    return slews * loads * 2 * arcs * (samples + 1) * runs


def _commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()


def _run_line(path):
    summary = json.loads(Path(path).read_text())
    moves = f" ({summary['step_vth'] * 1e3:g} mV moves)" if "step_vth" in summary else ""
    return (f"{summary['name']}{moves}: {summary['transients']:,} transients, {summary['core_seconds']:,.0f} core-s "
            f"on {summary['workers']} workers")


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def _p(value):
    return f"{value:.3f}" if value >= 1e-3 else f"{value:.1e}"


def node_summary(frame):
    rows = []
    for (candidate, point), group in frame.groupby(["candidate", "point"], sort=False):
        rows.append({"candidate": candidate, "point": point, "entries": len(group),
                     "change_misses": int((group["change_share"] > 1).sum()),
                     "worst_change": float(group["change_share"].max()),
                     "sigma_misses": int((group["sigma_share"] > 1).sum()),
                     "p_change": whole_pass(group["p_change"]), "p_sigma": whole_pass(group["p_sigma"])})
    out = pd.DataFrame(rows)
    out["p_both"] = out["p_change"] * out["p_sigma"]
    logs = frame.groupby(["candidate", "point"], sort=False).apply(
        lambda group: log_pass(group["p_change"]) + log_pass(group["p_sigma"]), include_groups=False)
    out["log_both"] = [logs[(row.candidate, row.point)] for row in out.itertuples()]
    return out


def main():
    z = stats.family_z(CHECK_ENTRIES)
    fit = json.loads((BUILD / "fit" / "fit.json").read_text())
    step = (fit["dl_step"], fit["dw_step"])
    made = os.environ.get("BUILD_MADE_BY", f"the build in `{BUILD}`")
    lines = [f"Generated by `{COMMAND}` at commit {_commit()}, from the truth runs of `python reports/sigma_truth.py` "
             f"and the Monte Carlo nodes of {made}, on which the truth runs were made too.", "",
             "# Sigma between nodes and between table indices: candidates on measured truth", ""]

    # truth and points
    lines += ["## Truth", "",
              f"Study points, fixed in `reports/sigma_truth.py` before any run: "
              + ", ".join(f"dl={p[0]:g}, dw={p[1]:g}" for p in sigma_truth.STUDY_POINTS)
              + " (steps of 10 %), inside CI's four Monte Carlo nodes (dl 0 and +1, dw -1 and 0), away from the "
                "check point dl=0.4, dw=-0.7 and from every node.", ""]
    for path in sorted((BUILD / "study").glob("**/summary.json")):
        lines.append(f"- {_run_line(path)}")
    lines += ["", "Every truth run took the decks of its day, with a charge tolerance of 1e-17 C; the spread truth and "
              "its linear sums ran at commit 9c8678b. The Monte Carlo decks now take 1e-16 C, which holds the same "
              "step rule (reports/mc_step.md), and the moved runs of the linear sums keep 1e-17 C.", ""]

    # scoring
    lines += ["## Scoring", "",
              f"Each candidate's bias at a truth entry is its prediction less the truth's sigma. The check's gate on "
              f"that entry is taken as the bias plus a normal noise whose standard deviation is the gate's own "
              f"error: for the change gate the standard error of the paired difference sigma(point) - "
              f"sigma(centre node), for the sigma gate sqrt(2) x s x sigma. With the gate's bound z times that error, "
              f"an entry passes with probability Phi(z - b/e) - Phi(-z - b/e), and the run passes with the product "
              f"over its entries. z = {z:.3f} is the check's own, over the M = {CHECK_ENTRIES} entries of CI's check, "
              f"so a candidate with no bias anywhere scores 0.951. Because the truth at a study point draws the same "
              f"seeds as the nodes, the bias of a node candidate carries little noise; the truth of the spread holds "
              f"the statistical grid and the entries between it in one run, so the same holds there. A candidate is "
              f"eligible at {WANTED * 100:g} % or more.", ""]

    # across nodes
    frame = node_study(BUILD, step, z)
    summary = node_summary(frame)
    lines += ["## Across nodes", "",
              "Every entry of CI's sample on the 3 x 3 statistical grid (three cells, 540 entries a point). A miss "
              "is an entry past z times its error.", ""]
    lines += _table(["candidate", "point", "change misses", "worst change share", "sigma misses",
                     "P(change gate)", "P(sigma gate)", "P(both)"],
                    [[r.candidate, r.point, f"{r.change_misses} of {r.entries}", f"{r.worst_change:.2f}",
                      r.sigma_misses, _p(r.p_change), _p(r.p_sigma), _p(r.p_both)] for r in summary.itertuples()])
    overall = summary.groupby("candidate", sort=False)["p_both"].prod()
    overall_log = summary.groupby("candidate", sort=False)["log_both"].sum()
    lines += ["", "Over the three points (each a whole check), the probability that all three pass, and its "
                  "base-10 logarithm, which ranks candidates whose probability is below the smallest number shown:",
              ""]
    moved = json.loads((BUILD / "study" / "sensitivity" / "dl+0_dw+0" / "summary.json").read_text())["transients"]
    ratio_cost = f"{5 * moved:,} (the four nodes and the point, {moved:,} each, without mismatch)"
    cost = {ratio_name(folder): ratio_cost for folder in SENSITIVITY_RUNS} | {HYBRID: ratio_cost}
    lines += _table(["candidate", "P(all three points)", "log10 P", "transients in CI beyond today's", "eligible"],
                    [[name, _p(value), f"{overall_log[name]:.1f}", cost.get(name, "none"),
                      "yes" if value >= WANTED else "no"] for name, value in overall.items()])
    lines += ["", "The first four candidates and the ratio with 5 mV moves were set before the truth runs. The ratio "
                  "with 20 mV moves and the mixed candidate were added after the 5 mV ratio's misses on small "
                  "transitions were seen at these study points, so those two were formed with the study's results "
                  "in view. The check point took no part in either step."]
    lines += ["", "Not scored:", ""] + [f"- {name}: {reason}." for name, reason in ACROSS_NOT_SCORED.items()]
    worst = frame.loc[frame.groupby("candidate", sort=False)["change_share"].idxmax()]
    lines += ["", "Worst entry of each candidate:", ""]
    lines += _table(["candidate", "point", "arc", "table", "slew (ps)", "load (fF)", "truth sigma (ps)",
                     "predicted (ps)", "change bound (ps)"],
                    [[r.candidate, r.point, r.arc.removeprefix("sky130_fd_sc_hd__"), r.table, f"{r.slew * 1e12:g}",
                      f"{r.load * 1e15:.3g}", f"{r.sigma * 1e12:.3f}", f"{r.predicted * 1e12:.3f}",
                      f"{z * r.change_error * 1e12:.3f}"] for r in worst.itertuples()])
    lines += ["", "Change-gate misses by table, over the three points:", ""]
    by_table = frame.assign(miss=frame["change_share"] > 1).pivot_table(index="candidate", columns="table",
                                                                         values="miss", aggfunc="sum", sort=False)
    lines += _table(["candidate", *by_table.columns],
                    [[name, *(int(value) for value in row)] for name, row in by_table.iterrows()])
    by_edge = frame.assign(edge=frame["table"].str.contains("fall").map({True: "fall", False: "rise"}))
    lines += ["", "Mean bias as a share of the change bound, by output edge:", ""]
    lines += _table(["candidate", "rise", "fall"],
                    [[name, *(f"{(g[g['edge'] == e]['bias'] / (z * g[g['edge'] == e]['change_error'])).mean():+.2f}"
                              for e in ("rise", "fall"))] for name, g in by_edge.groupby("candidate", sort=False)])

    # the scoring code against the check's own count at the check point, which the choice never used
    paired = BUILD / "check" / "paired" / "samples.csv"
    counted = BUILD / "check" / "change_comparison.csv"
    if paired.is_file() and counted.is_file():
        truth = sample_matrix(pd.read_csv(paired, keep_default_na=False))
        nodes = {levels: sample_matrix(pd.read_csv(BUILD / "mc" / node_name(*levels) / "samples.csv",
                                                   keep_default_na=False))
                 for levels in ((0, -1), (0, 0), (1, -1), (1, 0))}
        weights = node_weights([0, 1], [-1, 0], *sigma_truth.CHECK_POINT)
        misses = 0
        for key, values in truth.items():
            sigmas = {levels: float(np.std(nodes[levels][key], ddof=1)) for levels in nodes}
            error = stats.paired_error([(1.0, values), (-1.0, nodes[CENTRE][key])])
            misses += abs(across_bilinear(sigmas, weights, None, step) - float(np.std(values, ddof=1))) > z * error
        check_misses = int(pd.read_csv(counted, keep_default_na=False)["change_miss"].astype(str).eq("True").sum())
        lines += ["", f"The scoring code, given the check's own paired run at the check point and bilinear sigma, "
                      f"counts {misses} change misses of {len(truth)} entries; the check of that build, whose "
                      f"library took bilinear sigma, counted {check_misses}. The check point took no part in the "
                      f"choice."]

    # between indices
    spread_ready = (BUILD.joinpath(*SPREAD_FOLDER) / "samples.csv").is_file()
    spread_lines, spread_rows = [], None
    if spread_ready:
        path = grow_grid(BUILD, z)
        grown = {f"grown, {name}": grid for name, grid, _ in path[1:]}
        frame = pd.concat([spread_study(BUILD, z, SPREAD_GRIDS),
                           spread_study(BUILD, z, grown, ["bilinear in slew and load (the earlier method)"])])
        grids = SPREAD_GRIDS | grown
        rows, spread_rows = [], []
        for (grid, candidate), group in frame.groupby(["grid", "candidate"], sort=False):
            slews, loads = grids[grid]
            p = whole_pass(group["p"])
            spread_rows.append((candidate, grid, log_pass(group["p"]), len(slews) * len(loads)))
            rows.append([candidate, grid, f"{int((group['share'] > 1).sum())} of {len(group)}",
                         f"{group['share'].max():.2f}", f"{log_pass(group['p']):.1f}", _p(p),
                         f"{transients(len(slews), len(loads), 15, runs=6):,}",
                         "every entry at the point" if SPREAD[candidate][2] else "none",
                         "yes" if p >= WANTED else "no"])
        spread_lines += ["## Between table indices", "",
                         "xnor3_1 at node_0_0, every arc, from the statistical grid (positions in the kit's 7 x 7 "
                         "indices) to every other entry of the kit's tables, judged by the check's sigma gate. T is "
                         "the entry's output transition without mismatch, and the linear sum is the one of `predict` "
                         "(20 mV moves) on every index. Every candidate and grid here was written down before the "
                         "truth of the spread had finished. The grown grids add, one at a time, the kit index whose "
                         "addition raises the pass probability of bilinear spread most. Monte Carlo transients count "
                         "CI's four nodes and its two runs at the point (six runs of 200 samples and a reference) for "
                         "CI's 15 arcs; the sensitivity-shaped candidates add the point's linear sums on every entry of "
                         f"the tables ({point_linear_transients(BUILD, fit['cells']):,} transients for CI's sample, counted from "
                         "its nominal grids).", ""]
        spread_lines += _table(["candidate", "grid", "misses", "worst share", "log10 P", "P(sigma gate)",
                                "Monte Carlo transients in CI", "linear-sum runs", "eligible"], rows)
    else:
        spread_lines += ["## Between table indices", "",
                         "Not scored: the spread truth (xnor3_1 at node_0_0 on the kit's 7 x 7 tables) has not "
                         "finished, so no spread candidate has a figure here.", ""]
    lines += [""] + spread_lines

    # decision
    eligible = [name for name, value in overall.items() if value >= WANTED]
    best = overall_log.idxmax()
    lines += ["", "## Decision", ""]
    if eligible:
        lines.append(f"Across nodes, the cheapest eligible candidate is built: {eligible[0]}.")
    else:
        lines.append(f"Across nodes, no scored candidate is eligible. The one with the highest pass probability is "
                     f"built: {best} (log10 P = {overall_log[best]:.1f} over the three points).")
    if spread_ready:
        eligible = sorted((size, name, grid) for name, grid, log_p, size in spread_rows
                          if 10 ** log_p >= WANTED)
        best = max(spread_rows, key=lambda row: row[2])
        on_ci = max((row for row in spread_rows if row[1] == "3 x 3 (CI's)"), key=lambda row: row[2])
        built = next(row for row in spread_rows if row[0] == SENSITIVITY_SHAPED and row[1] == "3 x 3 (CI's)")
        if eligible:
            lines.append(f"Between indices, the cheapest eligible candidate is {eligible[0][1]}, {eligible[0][2]}.")
        else:
            lines.append(
                f"Between indices, no scored candidate is eligible. The highest pass probability is {best[0]} on the "
                f"{best[1]} grid (log10 P = {best[2]:.1f}), which takes {best[3]} statistical entries a table against "
                f"CI's 9, and so {best[3] / 9:.2f} times CI's Monte Carlo, which the two-core budget cannot carry "
                f"(mission:budget); it is not built, and mission:stat-grid-points says so. On CI's 3 x 3 grid the "
                f"highest is {on_ci[0]} (log10 P = {on_ci[2]:.1f}); it scores only between the indices, and on them "
                f"it would put the grid's mean ratio in place of each entry's own, so the candidate built is "
                f"{built[0].split(' (built)')[0]} on CI's grid (log10 P = {built[2]:.1f}, against "
                + next(f"{row[2]:.1f}" for row in spread_rows
                       if row[0] == "bilinear in slew and load (the earlier method)" and row[1] == "3 x 3 (CI's)")
                + " for the earlier bilinear spread).")
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
