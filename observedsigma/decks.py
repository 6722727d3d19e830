# SPICE deck rendering
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path
from string import Template

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
SUPPLY_LEVELS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}
EDGE_START_S = 50e-12
RAMP_SEGMENTS = 10


class DeckError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    raw: str = "out.raw"
    meta: dict = field(default_factory=dict)


# ngspice's truncation control places the steps, with tolerances far below its defaults:
# at the default chgtol of 1e-14 C the charge of an inner node of a few femtofarads is
# never held, so a step that the output edge allows can skip an inner edge. 1e-16 C holds
# it; 1e-17 C also holds the charge of the smallest device capacitances, which costs
# about 45 % more time points and gains nothing against a step four times finer. The
# largest step is then only a backstop, and a ramp has no inner vertices, because each
# vertex is a breakpoint that cuts the step. reports/doe_step.md and reports/mc_step.md
# measure the settings against a step four times finer.
@dataclass(frozen=True)
class Steps:
    """Largest step as a share of the run and of the output transition, and truncation tolerances."""
    per_run: float
    per_edge: float | None = None
    chgtol: float = 1e-16
    trtol: float = 0.05
    ramp_segments: int = 1

    def finer(self, factor):
        """The same settings with steps factor times shorter.

        The trapezoidal rule picks a step in proportion to the square root of the
        truncation tolerance, so the tolerances shrink by the square of the factor.
        """
        return replace(self, per_run=self.per_run * factor,
                       per_edge=None if self.per_edge is None else self.per_edge * factor,
                       chgtol=self.chgtol / factor ** 2, trtol=self.trtol / factor ** 2)

    def fields(self):
        return asdict(self)


ARC_STEPS = Steps(per_run=50)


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


def stop_time(point, drive_ohms, thresholds):
    """Stop time of one transient: ten time constants of the drive after the ramp, plus the cell's own delay."""
    _, ramp_end = edge_window(point, thresholds)
    time_constant = max(5e-12, drive_ohms * point.load)
    return ramp_end + 0.5e-9 + 10 * time_constant


def ramp_source(edge, vdd, slew, thresholds, segments=RAMP_SEGMENTS):
    """PWL values of a straight ramp, with a vertex at every segment end."""
    ramp = thresholds.ramp_time(slew, edge)
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    pairs = [(0.0, low)]
    for step in range(segments + 1):
        fraction = step / segments
        pairs.append((EDGE_START_S + fraction * ramp, low + fraction * (high - low)))
    return " ".join(f"{time:.10g} {volts:.10g}" for time, volts in pairs)


def transient_runs(source, points, vdd, saves, drive_ohms, thresholds, steps=ARC_STEPS, after_each=None):
    """Control lines of one transient a point; after_each(index, point) adds lines after each."""
    lines = []
    for index, point in enumerate(points):
        stop = stop_time(point, drive_ohms, thresholds)
        step = stop / steps.per_run
        lines += [
            f"alter @{source}[pwl] = [ {ramp_source(point.edge, vdd, point.slew, thresholds, steps.ramp_segments)} ]",
            f"alter @cload[capacitance] = {point.load:.10g}",
            f"tran {step:g} {stop:g} 0 {step:g}",
        ]
        if after_each:
            lines += after_each(index, point)
        lines.append(f"write out.raw {' '.join(saves)}")
    return "\n".join(lines)
