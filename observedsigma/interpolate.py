# Response surface and interpolation
import re

import numpy as np

from .stage import StageError

# terms of the full quadratic in (dl, dw), by their powers of dl and dw
TERMS = {"1": (0, 0), "dl": (1, 0), "dw": (0, 1), "dl2": (2, 0), "dl_dw": (1, 1), "dw2": (0, 2)}


# Polynomial surface

def design_matrix(levels, terms):
    """One row a point (dl, dw) and one column a term."""
    levels = np.asarray(levels, dtype=float).reshape(-1, 2)
    unknown = [term for term in terms if term not in TERMS]
    if unknown:
        raise StageError(f"no surface term is named {unknown[0]!r}")
    return np.column_stack([levels[:, 0] ** TERMS[term][0] * levels[:, 1] ** TERMS[term][1] for term in terms])


def supported_terms(levels):
    """Terms that the nodes support, and a reason for each dropped term.

    levels holds the (dl, dw) of every node in steps. A square needs three levels on its
    axis and a linear term two, and the cross term is dropped where the nodes leave the
    design matrix short of full rank.
    """
    levels = np.asarray(levels, dtype=float).reshape(-1, 2)
    counts = {axis: len(np.unique(levels[:, number])) for number, axis in enumerate(("dl", "dw"))}
    kept, dropped = [], {}
    for term, powers in TERMS.items():
        short = [axis for axis, power in zip(("dl", "dw"), powers) if power and counts[axis] < power + 1]
        if short:
            dropped[term] = " and ".join(f"{axis} has {counts[axis]} levels" for axis in short)
        else:
            kept.append(term)
    if "dl_dw" in kept and np.linalg.matrix_rank(design_matrix(levels, kept)) < len(kept):
        kept.remove("dl_dw")
        dropped["dl_dw"] = "the nodes do not separate it from the other terms"
    if np.linalg.matrix_rank(design_matrix(levels, kept)) < len(kept):
        raise StageError(f"the nodes {levels.tolist()} cannot fit the terms {', '.join(kept)}")
    return kept, dropped


def fit_surface(levels, values, terms):
    """Least-squares coefficients (terms x entries) and residuals (nodes x entries)."""
    matrix = design_matrix(levels, terms)
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[:, None]
    if values.shape[0] != matrix.shape[0]:
        raise StageError(f"{values.shape[0]} values a entry for {matrix.shape[0]} nodes")
    if not np.all(np.isfinite(values)):
        raise StageError("a node value to fit is not finite")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients, values - matrix @ coefficients


def evaluate(coefficients, terms, dl, dw):
    """The surface at one point, for every entry (coefficients are terms x entries)."""
    return design_matrix([[dl, dw]], terms)[0] @ np.asarray(coefficients, dtype=float)


# Bilinear interpolation between nodes

def axis_weights(levels, value, axis="dl"):
    """[(level, weight)] of the one or two levels that enclose a value on one axis.

    A value on a level takes that level alone. A value outside the levels is refused.
    """
    levels = sorted(float(level) for level in levels)
    if not levels or not levels[0] <= value <= levels[-1]:
        raise StageError(f"{axis} = {value:g} lies outside the characterised levels "
                         f"{', '.join(f'{level:g}' for level in levels)}")
    if value in levels:
        return [(value, 1.0)]
    upper = next(index for index, level in enumerate(levels) if level > value)
    low, high = levels[upper - 1], levels[upper]
    share = (value - low) / (high - low)
    return [(low, 1.0 - share), (high, share)]


def node_weights(dl_levels, dw_levels, dl, dw):
    """{(dl level, dw level): weight} of the nodes that enclose a point."""
    weights = {}
    for dl_level, dl_weight in axis_weights(dl_levels, dl, "dl"):
        for dw_level, dw_weight in axis_weights(dw_levels, dw, "dw"):
            weights[(int(round(dl_level)), int(round(dw_level)))] = dl_weight * dw_weight
    return weights


def between_nodes(values, weights):
    """The weighted sum of per-node values, {(dl, dw): value or array}."""
    missing = [levels for levels in weights if levels not in values]
    if missing:
        raise StageError(f"no value at the enclosing node dl={missing[0][0]:+d}, dw={missing[0][1]:+d}")
    return sum(weight * np.asarray(values[levels], dtype=float) for levels, weight in weights.items())


# Sigma across the nodes

def lagrange_weights(levels, value, axis="dl"):
    """[(level, weight)] of the polynomial through every level of one axis, at a value inside them.

    Three levels give the quadratic, and a value on a level takes that level alone.
    """
    levels = sorted(float(level) for level in levels)
    if len(set(levels)) != len(levels):
        raise StageError(f"the {axis} levels {', '.join(f'{level:g}' for level in levels)} repeat a level")
    if not levels or not levels[0] <= value <= levels[-1]:
        raise StageError(f"{axis} = {value:g} lies outside the characterised levels "
                         f"{', '.join(f'{level:g}' for level in levels)}")
    weights = []
    for level in levels:
        weight = 1.0
        for other in levels:
            if other != level:
                weight *= (value - other) / (level - other)
        weights.append((level, weight))
    return weights


def quadratic_weights(dl_levels, dw_levels, dl, dw):
    """{(dl level, dw level): weight} of the tensor-product polynomial through every node of the grid.

    Each weight is the Lagrange weight of its dl level times that of its dw level, so that the
    weighted sum of the node values returns each node's own value at the node.
    """
    weights = {}
    for dl_level, dl_weight in lagrange_weights(dl_levels, dl, "dl"):
        for dw_level, dw_weight in lagrange_weights(dw_levels, dw, "dw"):
            weights[(int(round(dl_level)), int(round(dw_level)))] = dl_weight * dw_weight
    return weights


def square_nodes(dl_levels, dw_levels, dl, dw):
    """The four nodes of the grid square that holds a point.

    On each axis the square takes the interval whose upper level is the first at or above
    the value, so a point on an inner level belongs to the square below it.
    """
    corners = []
    for levels, value, axis in ((dl_levels, dl, "dl"), (dw_levels, dw, "dw")):
        levels = sorted(int(level) for level in levels)
        if len(levels) < 2 or not levels[0] <= value <= levels[-1]:
            raise StageError(f"{axis} = {value:g} lies outside the characterised levels "
                             f"{', '.join(f'{level:g}' for level in levels)}")
        upper = next(number for number, level in enumerate(levels) if number > 0 and level >= value)
        corners.append((levels[upper - 1], levels[upper]))
    return [(dl_level, dw_level) for dl_level in corners[0] for dw_level in corners[1]]


# Bilinear interpolation over a table

def bilinear(xs, ys, table, x, y):
    """Bilinear interpolation of table (len(xs) x len(ys)) at (x, y), inside the index ranges."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (xs.size, ys.size):
        raise StageError(f"a table of shape {table.shape} does not fit indices of {xs.size} x {ys.size}")
    if xs.size < 2 or ys.size < 2 or np.any(np.diff(xs) <= 0) or np.any(np.diff(ys) <= 0):
        raise StageError("bilinear interpolation needs two or more strictly increasing index values an axis")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise StageError(f"({x:g}, {y:g}) lies outside the indices ({xs[0]:g} to {xs[-1]:g}, "
                         f"{ys[0]:g} to {ys[-1]:g})")

    # the last interval holds its upper end
    i = min(int(np.searchsorted(xs, x, side="right")) - 1, xs.size - 2)
    j = min(int(np.searchsorted(ys, y, side="right")) - 1, ys.size - 2)
    t = (x - xs[i]) / (xs[i + 1] - xs[i])
    u = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - t) * (1 - u) * table[i, j] + t * (1 - u) * table[i + 1, j]
                 + (1 - t) * u * table[i, j + 1] + t * u * table[i + 1, j + 1])


def spread(stat_slews, stat_loads, sigma, slews, loads):
    """A table on the statistical grid spread to the full grid, bilinear in slew and load."""
    return np.array([[bilinear(stat_slews, stat_loads, sigma, slew, load) for load in loads] for slew in slews])


def sensitivity_spread(stat_slews, stat_loads, sigma, stat_linear, slews, loads, linear):
    """Sigma on the full grid: the linear sensitivity sum there times the ratio of sigma to the
    linear sum on the statistical grid, spread bilinearly in slew and load.

    sigma and stat_linear are tables on the statistical grid, linear a table on the full grid.
    """
    sigma, stat_linear, linear = (np.asarray(table, dtype=float) for table in (sigma, stat_linear, linear))
    if stat_linear.shape != sigma.shape or linear.shape != (len(slews), len(loads)):
        raise StageError(f"the linear sums are {stat_linear.shape} on the statistical grid and {linear.shape} on "
                         f"the full grid, against sigma {sigma.shape} and a full grid of {len(slews)} x {len(loads)}")
    for table, where in ((stat_linear, "statistical"), (linear, "full")):
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise StageError(f"a linear sum on the {where} grid is not a positive number, so sigma cannot be "
                             f"shaped by it")
    return linear * spread(stat_slews, stat_loads, sigma / stat_linear, slews, loads)


# Points of process space

def parse_point(text):
    """(dl, dw) in steps of a point given as dl=0.4,dw=-0.7."""
    number = r"([+-]?(?:\d+\.?\d*|\.\d+))"
    match = re.fullmatch(rf"\s*dl\s*=\s*{number}\s*,\s*dw\s*=\s*{number}\s*", str(text))
    if not match:
        raise StageError(f"--at must read as dl=0.4,dw=-0.7 in steps, not {text!r}")
    return float(match.group(1)), float(match.group(2))


def point_tag(dl, dw):
    """A point as part of a file name, such as dl+0.4_dw-0.7."""
    return f"dl{dl:+g}_dw{dw:+g}"


def node_name(levels):
    """The folder name of a node, such as node_+1_-1."""
    return "node_" + "_".join("0" if level == 0 else f"{level:+d}" for level in levels)


def node_levels(name):
    """(dl, dw) in steps of a node folder name such as node_+1_-1."""
    parts = str(name).split("_")
    if len(parts) != 3 or parts[0] != "node":
        raise StageError(f"{name} is not a node name")
    try:
        return int(parts[1]), int(parts[2])
    except ValueError:
        raise StageError(f"{name} is not a node name") from None
