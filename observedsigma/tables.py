# Delay, transition and capacitance tables
import re

import numpy as np

from . import liberty
from .cells import CellArc
from .stage import StageError

EDGES = ("rise", "fall")
DELAY_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# the specification's arc bound
ARC_ERROR_PCT = 5.0
ARC_ERROR_S = 2e-12
CAPACITANCE_ERROR_PCT = 2.0


def arc_bound(value):
    """The arc bound at a table value: 5 % of it or 2 ps, whichever is larger."""
    return max(ARC_ERROR_PCT / 100 * abs(value), ARC_ERROR_S)


def table_name(column, out_edge):
    """The Liberty table of a delay or transition column at an output edge."""
    delay_name, slew_name = DELAY_TABLES[out_edge]
    return {"delay": delay_name, "transition": slew_name}[column]


def lookup(rows):
    """{(slew, load, input edge): row} of one arc's simulated points."""
    return {(row.slew, row.load, row.edge): row for row in rows.itertuples(index=False)}


def arc_tables(rows, slews, loads):
    """Delay and transition tables of one arc on its index grid, by Liberty name."""
    known = lookup(rows)
    tables = {}
    for out, (delay_name, slew_name) in DELAY_TABLES.items():
        for column, name in (("delay", delay_name), ("transition", slew_name)):
            table = np.empty((len(slews), len(loads)))
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    matches = [row for edge in EDGES
                               if (row := known.get((slew, load, edge))) is not None and row.out_edge == out]
                    if len(matches) != 1:
                        raise StageError(f"{rows['arc'].iloc[0]}: {name} has no run at {slew:g} s, {load:g} F")
                    table[i, j] = getattr(matches[0], column)
            tables[name] = table
    return tables


def capacitance_point(rows):
    """The slew nearest the geometric middle of the slew range, at the lightest load."""
    slews = np.unique(rows["slew"].to_numpy(dtype=float))
    loads = rows["load"].to_numpy(dtype=float)
    if slews.size == 0 or not np.all(slews > 0):
        raise StageError("no positive slews to measure input capacitance at")
    middle = np.sqrt(slews[0] * slews[-1])
    return float(slews[np.argmin(np.abs(np.log(slews / middle)))]), float(loads.min())


def input_capacitance(rows, vdd, pin):
    """Input charge during the input's own edge over the swing, largest over the pin's arcs.

    Each arc (one output and side state) is taken at its own capacitance_point,
    where the cell switches within the input edge as it does inside a path. Returns
    the rise and fall capacitance, each from its own input edge.
    """
    charges = {edge: [] for edge in EDGES}
    for arc, arc_rows in rows.groupby("arc", sort=True):
        slew, load = capacitance_point(arc_rows)
        at_point = arc_rows[(arc_rows["slew"] == slew) & (arc_rows["load"] == load)]
        for edge in EDGES:
            found = at_point[at_point["edge"] == edge]["charge"].to_numpy(dtype=float)
            if len(found) != 1 or not np.isfinite(found[0]) or found[0] <= 0:
                raise StageError(f"{pin}: {arc} has no usable input charge for the {edge} edge "
                                 f"at {slew:g} s, {load:g} F ({found.tolist()})")
            charges[edge].append(found[0])
    if not charges["rise"]:
        raise StageError(f"{pin}: no arc to measure input capacitance on")
    return max(charges["rise"]) / vdd, max(charges["fall"]) / vdd


def slowest_arc(arcs):
    """A timing group without when whose every entry is the largest of the arcs' at that entry.

    Sigma tables take, at each entry, the sigma of the arc whose delay or transition
    is the largest there, so that mean and sigma come from the same side state. Where
    an arc has no sigma table, the group has none, because the slowest state at an
    entry may be the one without sigma.
    """
    if not arcs:
        raise StageError("no arcs to take the slowest of")
    first = arcs[0]
    for arc in arcs[1:]:
        same = (arc.related_pin == first.related_pin and arc.timing_sense == first.timing_sense
                and np.array_equal(arc.index_1, first.index_1) and np.array_equal(arc.index_2, first.index_2)
                and sorted(set(arc.tables) - set(liberty.SIGMA_TABLES.values()))
                == sorted(set(first.tables) - set(liberty.SIGMA_TABLES.values())))
        if not same:
            raise StageError(f"arc from {arc.related_pin} ({arc.when}) differs from the arc from "
                             f"{first.related_pin} ({first.when}) in pin, sense, indices or tables")
    tables = {name: np.max([arc.tables[name] for arc in arcs], axis=0)
              for name in first.tables if name in liberty.TABLES}

    # an entry's sigma is that of the arc with the largest value there, the larger sigma on a tie
    for name, sigma_name in liberty.SIGMA_TABLES.items():
        if all(sigma_name in arc.tables for arc in arcs):
            values = np.array([arc.tables[name] for arc in arcs])
            sigmas = np.array([arc.tables[sigma_name] for arc in arcs])
            tables[sigma_name] = np.max(np.where(values == values.max(axis=0), sigmas, -np.inf), axis=0)
    unknown = sorted(set(first.tables) - set(tables) - set(liberty.SIGMA_TABLES.values()))
    if unknown:
        raise StageError(f"no rule takes the slowest of {', '.join(unknown)}")
    return liberty.Arc(first.related_pin, first.timing_sense, "", "", first.index_1.copy(),
                       first.index_2.copy(), tables)


def with_default_arcs(arcs):
    """The arcs, then one default arc for each pin and sense that has arcs with when."""
    groups = {}
    for arc in arcs:
        if arc.when:
            groups.setdefault((arc.related_pin, arc.timing_sense), []).append(arc)
    plain = {(arc.related_pin, arc.timing_sense) for arc in arcs if not arc.when}
    clash = sorted(set(groups) & plain)
    if clash:
        raise StageError(f"pin and sense {clash[0]} has arcs with and without when")
    return list(arcs) + [slowest_arc(members) for members in groups.values()]


def side_of(when, where):
    """The side levels of a when such as "!B&C", in its own order."""
    side = []
    for term in when.split("&"):
        match = re.fullmatch(r"\s*(!?)([A-Za-z_][A-Za-z0-9_]*)\s*", term)
        if not match:
            raise StageError(f"{where}: when {when!r} is not a product of pins")
        side.append((match.group(2), 0 if match.group(1) else 1))
    return tuple(side)


def characterised_arcs(cell_name, pin):
    """(arc, arc name) of an output pin's conditional and single arcs, leaving out its default arcs."""
    conditional = {(arc.related_pin, arc.timing_sense) for arc in pin.arcs if arc.when}
    for arc in pin.arcs:
        if not arc.when and (arc.related_pin, arc.timing_sense) in conditional:
            continue
        where = f"{cell_name} {arc.related_pin} to {pin.name}"
        side = side_of(arc.when, where) if arc.when else ()
        yield arc, CellArc(cell_name, arc.related_pin, pin.name, side, arc.timing_sense).name
