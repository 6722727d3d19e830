# SPICE deck rendering
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
SUPPLY_LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
EDGE_START_S = 50e-12
STEPS_PER_RUN = 500
RAMP_SEGMENTS = 10


class DeckError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    raw: str = "out.raw"
    meta: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Point:
    slew: float      # 20-80 % input transition, seconds
    load: float      # farads
    edge: str        # input edge, "rise" or "fall"


def render(template, **fields):
    path = TEMPLATES / template
    if not path.is_file():
        raise DeckError(f"no deck template {path}")
    try:
        return Template(path.read_text()).substitute(**fields)
    except (KeyError, ValueError) as error:
        raise DeckError(f"template {template}: missing or bad field {error}") from error


def supply_lines(supplies, vdd):
    lines = []
    for port in supplies:
        if port not in SUPPLY_LEVELS:
            raise DeckError(f"unknown supply port {port}")
        level = vdd if SUPPLY_LEVELS[port] == "vdd" else 0.0
        lines.append(f"V{port} {port} 0 {level:g}")
    return "\n".join(lines)


def edge_window(point, thresholds):
    """Start and end of the input's own edge, from the start of the ramp to the far rail."""
    return EDGE_START_S, EDGE_START_S + thresholds.ramp_time(point.slew, point.edge)


def time_settings(point, drive_ohms, thresholds):
    """Largest step and stop time of one transient.

    The stop time leaves ten time constants of the drive after the ramp, plus the
    cell's own delay, and the step is a fixed share of the run. ngspice's own error
    control refines the step through the edges, and the breakpoints of the
    piecewise-linear source resolve the ramp.
    """
    _, ramp_end = edge_window(point, thresholds)
    time_constant = max(5e-12, drive_ohms * point.load)
    stop = ramp_end + 0.5e-9 + 10 * time_constant
    return stop / STEPS_PER_RUN, stop


def ramp_source(edge, vdd, slew, thresholds, segments=RAMP_SEGMENTS):
    """PWL values of a straight ramp, with a vertex at every segment end."""
    ramp = thresholds.ramp_time(slew, edge)
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    pairs = [(0.0, low)]
    for step in range(segments + 1):
        fraction = step / segments
        pairs.append((EDGE_START_S + fraction * ramp, low + fraction * (high - low)))
    return " ".join(f"{time:.10g} {volts:.10g}" for time, volts in pairs)


def transient_runs(source, points, vdd, saves, drive_ohms, thresholds, step_scale=1.0, after_each=None):
    """Control lines of one transient a point; after_each(index, point) adds lines after each."""
    lines = []
    for index, point in enumerate(points):
        step, stop = time_settings(point, drive_ohms, thresholds)
        step *= step_scale
        lines += [
            f"alter @{source}[pwl] = [ {ramp_source(point.edge, vdd, point.slew, thresholds)} ]",
            f"alter @cload[capacitance] = {point.load:.10g}",
            f"tran {step:g} {stop:g} 0 {step:g}",
        ]
        if after_each:
            lines += after_each(index, point)
        lines.append(f"write out.raw {' '.join(saves)}")
    return "\n".join(lines)
