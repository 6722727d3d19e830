# Waveform measurements
import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial
from scipy.optimize import brentq

EDGES = ("rise", "fall")


class MeasureError(Exception):
    pass


def crossing(t, v, level, edge, start=0.0):
    t, v = _samples(t, v)
    level = _finite(level, "level")
    start = _finite(start, "start")
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # find bracketing sample pairs
    offset = v - level
    if edge == "rise":
        brackets = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    else:
        brackets = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    brackets = brackets[t[brackets + 1] >= start]

    # skip a crossing that lies before start inside its own bracket
    for index in brackets:
        time = _cubic_root(t, offset, index)
        if time >= start:
            return float(time)

    raise MeasureError(
        f"no {edge} crossing of {level:g} at or after {start:g} "
        f"(the signal spans {v.min():g} to {v.max():g})")


LIBERTY_NAMES = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


@dataclass(frozen=True)
class Thresholds:
    """Measurement levels as shares of the swing, with Liberty's slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    def __post_init__(self):
        for name in LIBERTY_NAMES:
            if not 0 < _finite(getattr(self, name), name) < 1:
                raise MeasureError(f"{name} must lie between 0 and 1, not {getattr(self, name):g}")
        for edge in EDGES:
            low, high = self.slew(edge)
            if low >= high:
                raise MeasureError(f"the lower slew threshold of a {edge} ({low:g}) must be below "
                                   f"the upper one ({high:g})")
        if not _finite(self.slew_derate, "slew_derate") > 0:
            raise MeasureError(f"slew_derate must be positive, not {self.slew_derate:g}")

    @classmethod
    def from_liberty(cls, attributes):
        """From a Liberty header's *_pct_* attributes and slew_derate_from_library."""
        try:
            shares = {name: float(attributes[liberty_name]) / 100 for name, liberty_name in LIBERTY_NAMES.items()}
            derate = float(attributes["slew_derate_from_library"])
        except KeyError as error:
            raise MeasureError(f"the Liberty header has no {error}") from None
        except (TypeError, ValueError) as error:
            raise MeasureError(f"a threshold of the Liberty header is not a number: {error}") from None
        return cls(**shares, slew_derate=derate)

    def input(self, edge):
        return self.input_rise if _edge(edge) == "rise" else self.input_fall

    def output(self, edge):
        return self.output_rise if _edge(edge) == "rise" else self.output_fall

    def slew(self, edge):
        """Lower and upper slew threshold of an edge."""
        if _edge(edge) == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall

    def ramp_time(self, slew, edge):
        """Full swing time of a straight ramp whose table slew is slew."""
        low, high = self.slew(edge)
        return slew * self.slew_derate / (high - low)


def edge_times(t, vin, vout, vdd, in_edge, out_edge, thresholds, start=0.0):
    """Delay and table transition of one switching, at the library's thresholds."""
    t, vin = _samples(t, vin)
    vdd = _finite(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd:g}")
    if not isinstance(thresholds, Thresholds):
        raise MeasureError(f"thresholds must be a Thresholds, not {type(thresholds).__name__}")

    # measure delay between the input and output thresholds
    input_time = crossing(t, vin, thresholds.input(in_edge) * vdd, in_edge, start=t[0])
    output_time = crossing(t, vout, thresholds.output(out_edge) * vdd, out_edge, start=start)

    # measure transition, taking the second threshold after the first
    low, high = thresholds.slew(out_edge)
    if out_edge == "rise":
        first = crossing(t, vout, low * vdd, "rise", start=start)
        second = crossing(t, vout, high * vdd, "rise", start=first)
    else:
        first = crossing(t, vout, high * vdd, "fall", start=start)
        second = crossing(t, vout, low * vdd, "fall", start=first)

    return output_time - input_time, (second - first) / thresholds.slew_derate


def charge(t, current, t0, t1):
    t, current = _samples(t, current)
    t0 = _finite(t0, "t0")
    t1 = _finite(t1, "t1")
    if not t[0] <= t0 <= t1 <= t[-1]:
        raise MeasureError(
            f"the interval [{t0:g}, {t1:g}] is not inside the samples [{t[0]:g}, {t[-1]:g}]")

    # integrate trapezoids between interpolated end points
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, current)], current[inside],
                             [np.interp(t1, t, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def _samples(t, v):
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and signal must be 1-D arrays")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} samples but the signal has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"at least 2 samples are needed, got {len(t)}")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("time or signal holds NaN or infinite samples")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"time is not increasing at sample {index + 1} ({t[index]:g} then {t[index + 1]:g})")
    return t, v


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return number


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


def _cubic_root(t, offset, index):
    # A local cubic through the 4 nearest samples is used, because it ignores distant samples
    # and needs no spline setup over the whole waveform.
    first = min(max(index - 1, 0), max(len(t) - 4, 0))
    stencil = slice(first, first + 4)
    span = t[index + 1] - t[index]
    nodes = (t[stencil] - t[index]) / span
    values = offset[stencil] if offset[index] < 0 else -offset[stencil]

    # evaluate in Lagrange form, so the bracket ends reproduce the samples exactly
    def interpolant(x):
        total = 0.0
        for j, value in enumerate(values):
            term = value
            for k, node in enumerate(nodes):
                if k != j:
                    term *= (x - node) / (nodes[j] - node)
            total += term
        return total

    # find turning points inside the bracket
    turns = []
    if len(nodes) > 2:
        slope = polynomial.polyder(polynomial.polyfit(nodes, values, len(nodes) - 1))
        turns = sorted(x.real for x in np.atleast_1d(polynomial.polyroots(slope))
                       if abs(x.imag) < 1e-12 and 0 < x.real < 1)

    # The interpolant is negative at 0 and not negative at 1. The first piece that ends
    # at or above zero holds the first root.
    low = 0.0
    for high in (*turns, 1.0):
        if interpolant(high) >= 0:
            break
        low = high
    x = brentq(interpolant, low, high, xtol=1e-15, rtol=4 * np.finfo(float).eps)
    return t[index] + min(max(x, 0.0), 1.0) * span
