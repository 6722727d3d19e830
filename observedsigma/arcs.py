# Arc decks and their runs
from dataclasses import dataclass, field

import pandas as pd

from . import decks, measure, rawfile
from .cells import CellArc

EDGES = ("rise", "fall")
EDGE_PER_RC = 1.4
POINTS_PER_DECK = 40
FRAME_KEYS = ("cell", "arc", "input", "output", "sense", "when")


@dataclass
class ArcDeck(decks.Deck):
    """A deck of one arc and input edge, with one transient a point."""
    arc: CellArc | None = None
    points: list[decks.Point] = field(default_factory=list)
    vdd: float = 0.0
    thresholds: measure.Thresholds | None = None


def drive_ohms(slews, loads):
    """Output resistance that the kit's grid implies.

    The kit sizes each cell's load index so that the largest load, driven from the
    slowest input, gives about the slowest transition index, so the largest slew over
    the largest load (in 20-80 % time constants) estimates the drive. It sets only the
    step and stop time of the transients.
    """
    return max(slews) / (EDGE_PER_RC * max(loads))


def measure_lines(arc, vdd, thresholds):
    """ngspice .measure lines of delay, transition and input charge, for cross-checks."""
    def lines(index, point):
        out = arc.output_edge(point.edge)
        low, high = thresholds.slew(out)
        first, second = (low, high) if out == "rise" else (high, low)
        start, end = decks.edge_window(point, thresholds)
        return [
            f"meas tran mdelay{index} trig v({arc.input}) val={thresholds.input(point.edge) * vdd:.10g} "
            f"{point.edge}=1 targ v({arc.output}) val={thresholds.output(out) * vdd:.10g} {out}=1",
            f"meas tran mtransition{index} trig v({arc.output}) val={first * vdd:.10g} td={start / 2:.10g} "
            f"{out}=1 targ v({arc.output}) val={second * vdd:.10g} td={start / 2:.10g} {out}=1",
            f"meas tran mcharge{index} integ i(v{arc.input.lower()}) from={start:.10g} to={end:.10g}",
        ]
    return lines


def arc_deck(info, arc, points, models_path, netlist_path, corner, thresholds, drive, steps=decks.ARC_STEPS,
             with_measure=False):
    vdd = corner.voltage
    source = f"v{arc.input.lower()}"
    side = dict(arc.side)
    inputs = []
    for pin in info.inputs:
        if pin == arc.input:
            ramp = decks.ramp_source(points[0].edge, vdd, points[0].slew, thresholds, steps.ramp_segments)
            inputs.append(f"V{pin} {pin} 0 PWL({ramp})")
        else:
            inputs.append(f"V{pin} {pin} 0 {vdd if side[pin] else 0.0:g}")
    saves = [f"v({arc.input})", f"v({arc.output})", f"i(v{arc.input})"]
    after_each = measure_lines(arc, vdd, thresholds) if with_measure else None
    runs = decks.transient_runs(source, points, vdd, saves, drive, thresholds, steps, after_each)
    text = decks.render(
        "arc.sp",
        title=f"{arc.name} {corner.name}",
        models=models_path, netlist=netlist_path, mismatch=0, seed=1,
        temperature=f"{corner.temperature:g}", reltol="1e-3",
        chgtol=f"{steps.chgtol:g}", trtol=f"{steps.trtol:g}",
        supplies=decks.supply_lines(info.supplies, vdd),
        inputs="\n".join(inputs), output=arc.output, load0=f"{points[0].load:g}",
        ports=" ".join(info.ports), cell=info.name, runs=runs,
    )
    return ArcDeck(arc.name, text, arc=arc, points=list(points), vdd=vdd, thresholds=thresholds)


def point_decks(info, arc, wanted, models_path, netlist, corner, thresholds, tag, drive):
    """Decks for an arc's wanted points, by input edge, at most POINTS_PER_DECK points each."""
    deck_list = []
    for edge in EDGES:
        points = [decks.Point(slew, load, edge) for slew, load in wanted]
        for part, start in enumerate(range(0, len(points), POINTS_PER_DECK)):
            deck = arc_deck(info, arc, points[start:start + POINTS_PER_DECK], models_path, netlist, corner,
                            thresholds, drive)
            deck.name = f"{arc.name}__{edge}__{tag}_{part}"
            deck_list.append(deck)
    return deck_list


def parse_arc(raw_path, deck):
    """Delay, transition and input charge of every transient in one arc deck.

    The charge is what the input source delivers during its own edge, so that a
    rising and a falling input each count their own Miller and gate charge.
    """
    arc = deck.arc
    plots = rawfile.read_raw(raw_path, expect_plots=len(deck.points))
    rows = []
    for plot, point in zip(plots, deck.points):
        time_axis = plot.vector("time")
        vin = plot.vector(f"v({arc.input})")
        vout = plot.vector(f"v({arc.output})")
        out = arc.output_edge(point.edge)
        delay, transition = measure.edge_times(time_axis, vin, vout, deck.vdd, point.edge, out, deck.thresholds,
                                               start=decks.EDGE_START_S * 0.5)
        current = plot.vector(f"i(v{arc.input.lower()})")
        start, end = decks.edge_window(point, deck.thresholds)
        charge = measure.charge(time_axis, current, start, end)

        # the source's own current runs into its positive node, so a rising input draws a negative one
        if point.edge == "rise":
            charge = -charge
        rows.append({"slew": point.slew, "load": point.load, "edge": point.edge, "out_edge": out,
                     "delay": delay, "transition": transition, "charge": charge})
    return rows


def rows_frame(deck_list, results):
    """One row a transient, keyed by cell, arc, pins, sense and side state."""
    frames = []
    for deck in deck_list:
        frame = pd.DataFrame(results[deck.name])
        arc = deck.arc
        keys = {"cell": arc.cell, "arc": arc.name, "input": arc.input, "output": arc.output,
                "sense": arc.sense, "when": arc.when}
        for key in reversed(FRAME_KEYS):
            frame.insert(0, key, keys[key])
        frames.append(frame)
    return pd.concat(frames, ignore_index=True)
