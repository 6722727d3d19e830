# Sample statistics of the Monte Carlo tables
import math

import numpy as np
import pandas as pd

from .stage import StageError

MIN_SAMPLES = 4
COLUMNS = ("delay", "transition")
KEYS = ("cell", "arc", "slew", "load")


def moments(values, what):
    """Mean, sigma (n - 1), its standard error from the kurtosis, bias-corrected skewness and its error."""
    x = np.asarray(values, dtype=float)
    n = x.size
    if n < MIN_SAMPLES:
        raise StageError(f"{what}: {n} samples, and the kurtosis needs at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(x)):
        raise StageError(f"{what}: a sample is not finite")
    mean = float(x.mean())
    deviation = x - mean
    m2 = float(np.mean(deviation ** 2))
    if not m2 > 0:
        raise StageError(f"{what}: every sample is equal, so it has no spread")
    sigma = math.sqrt(m2 * n / (n - 1))
    m3, m4 = float(np.mean(deviation ** 3)), float(np.mean(deviation ** 4))

    # The variance of a sample variance is sigma^4 (2/(n-1) + excess kurtosis/n),
    # and sigma's error is half that of the variance in relative terms.
    excess = m4 / m2 ** 2 - 3
    sigma_error = sigma / 2 * math.sqrt(max(2 / (n - 1) + excess / n, 0.0))
    skewness = m3 / m2 ** 1.5 * math.sqrt(n * (n - 1)) / (n - 2)
    skewness_error = math.sqrt(6 * n * (n - 1) / ((n - 2) * (n + 1) * (n + 3)))
    return {"n": n, "mean": mean, "sigma": sigma, "sigma_error": sigma_error, "kurtosis": excess,
            "skewness": skewness, "skewness_error": skewness_error}


def correlation(first, second, what):
    """Pearson correlation of two paired sample sets."""
    a, b = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if a.size != b.size:
        raise StageError(f"{what}: {a.size} against {b.size} samples, so they do not pair")
    if a.size < MIN_SAMPLES:
        raise StageError(f"{what}: {a.size} samples, and a correlation needs at least {MIN_SAMPLES}")
    a, b = a - a.mean(), b - b.mean()
    scale = math.sqrt(float(np.sum(a * a)) * float(np.sum(b * b)))
    if not scale > 0:
        raise StageError(f"{what}: a sample set has no spread, so it has no correlation")
    return float(np.sum(a * b)) / scale


def node_statistics(samples):
    """One row a cell, arc, table and entry, with the rise/fall correlation of the arc and entry.

    samples has one row a sample, arc, point and input edge, with the arc's output
    edge, so a row's delay belongs to cell_rise or cell_fall by its out_edge.
    """
    rows = []
    expected = samples["sample"].nunique()
    for key, group in samples.groupby(list(KEYS), sort=True):
        cell, arc, slew, load = key
        by_edge = {}
        for edge, edge_rows in group.groupby("edge"):
            ordered = edge_rows.sort_values("sample")
            if ordered["sample"].tolist() != sorted(set(ordered["sample"])) or len(ordered) != expected:
                raise StageError(f"{arc} at {slew:g} s, {load:g} F: the {edge} input has {len(ordered)} runs "
                                 f"for {expected} samples")
            by_edge[edge] = ordered
        if sorted(by_edge) != ["fall", "rise"]:
            raise StageError(f"{arc} at {slew:g} s, {load:g} F: runs of both input edges are needed")
        for column in COLUMNS:
            pair = correlation(by_edge["rise"][column], by_edge["fall"][column], f"{arc} {column}")
            for edge, ordered in by_edge.items():
                out = ordered["out_edge"].iloc[0]
                table = ("cell_" if column == "delay" else "") + out + ("_transition" if column == "transition" else "")
                figures = moments(ordered[column], f"{arc} {table} at {slew:g} s, {load:g} F")
                rows.append({"cell": cell, "arc": arc, "table": table, "slew": slew, "load": load,
                             "input_edge": edge, **figures, "rise_fall_correlation": pair})
    return pd.DataFrame(rows)


# Gates of the check stage

def family_z(entries, tail=0.025):
    """z = Phi^-1(1 - tail/M), so that a correct build passes M two-sided comparisons 95 % of the time."""
    if entries < 1:
        raise StageError(f"a family of {entries} entries has no z")
    from scipy.stats import norm
    return float(norm.ppf(1 - tail / entries))


def relative_sigma_error(samples, kurtosis):
    """The relative standard error of a sample sigma, from the sample's excess kurtosis."""
    if samples < MIN_SAMPLES:
        raise StageError(f"{samples} samples, and the kurtosis needs at least {MIN_SAMPLES}")
    return 0.5 * math.sqrt(max(2 / (samples - 1) + kurtosis / samples, 0.0))


def sigma_figure(sigma, relative_error, z):
    """The allowance of a predicted sigma against a direct one, both 200-sample estimates."""
    return z * math.sqrt(2) * relative_error * sigma


def sigma_influence(values):
    """Each sample's share in the sample sigma, ((x - mean)^2 - sigma^2) / (2 sigma).

    The standard error of any weighted sum of sigmas of paired sample sets is the
    standard deviation of the same sum of these terms over the root of the count.
    """
    x = np.asarray(values, dtype=float)
    if x.size < MIN_SAMPLES or not np.all(np.isfinite(x)):
        raise StageError(f"{x.size} samples, or a sample that is not finite, give no sigma influence")
    sigma = float(np.std(x, ddof=1))
    if not sigma > 0:
        raise StageError("every sample is equal, so sigma has no influence terms")
    return ((x - x.mean()) ** 2 - sigma ** 2) / (2 * sigma)


def paired_error(weighted):
    """Standard error of sum(weight x sigma) over paired sample sets, [(weight, values)]."""
    sizes = {len(values) for _, values in weighted}
    if len(sizes) != 1:
        raise StageError(f"paired sample sets differ in size ({sorted(sizes)})")
    combined = sum(weight * sigma_influence(values) for weight, values in weighted)
    return float(np.std(combined, ddof=1) / math.sqrt(sizes.pop()))
