# Measurement tests
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from observedsigma.measure import MeasureError, Thresholds, charge, crossing, edge_times
from observedsigma.rawfile import read_raw

DECK = Path(__file__).parent / "cases" / "raw" / "rc_deck.sp"
VDD = 1.8
PS = 1e-12
KIT_LEVELS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


def uneven_times(count, stop, seed):
    inner = np.random.default_rng(seed).uniform(0.0, stop, count)
    return np.unique(np.concatenate(([0.0, stop], inner)))


def ramp(t, start, stop, low, high):
    return np.interp(t, [start, stop], [low, high])


def refused(call, *fragments):
    with pytest.raises(MeasureError) as caught:
        call()
    print("  refused:", caught.value)
    for fragment in fragments:
        assert fragment in str(caught.value)


# check crossings on known edges

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_crossing(edge):
    t = uneven_times(300, 1e-9, seed=7)
    slope = VDD / 1e-9 if edge == "rise" else -VDD / 1e-9
    offset = 0.0 if edge == "rise" else VDD
    for level in (0.2 * VDD, 0.5 * VDD, 0.83 * VDD):
        exact = (level - offset) / slope
        found = crossing(t, offset + slope * t, level, edge)
        print(f"{edge} level {level:.3f}: error {found - exact:.3e} s")
        assert abs(found - exact) <= 1e-15


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tanh_crossing(edge):
    t = uneven_times(200, 1e-9, seed=11)
    centre, tau = 0.4e-9, 50 * PS
    # samples land up to 20 ps apart, which keeps the cubic within 10 fs of the exact time
    shape = 0.5 * VDD * (1 + np.tanh((t - centre) / tau))
    v = shape if edge == "rise" else VDD - shape
    for fraction in (0.2, 0.5, 0.8):
        level = fraction * VDD
        shape_fraction = fraction if edge == "rise" else 1 - fraction
        exact = centre + tau * math.atanh(2 * shape_fraction - 1)
        found = crossing(t, v, level, edge)

        # compare with straight-line interpolation to show what the cubic gains
        index = np.flatnonzero((v[:-1] - level) * (v[1:] - level) <= 0)[0]
        linear = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
        print(f"{edge} {fraction:.0%}: cubic error {found - exact:.2e} s, linear {linear - exact:.2e} s")
        assert abs(found - exact) <= 10e-15


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_first_root_inside_bracket(edge):
    # sample a cubic with roots at 0.2, 0.5 and 0.8 inside the bracket [0, 1]
    t = np.array([-1.0, 0.0, 1.0, 2.0])
    v = (t - 0.2) * (t - 0.5) * (t - 0.8)
    if edge == "fall":
        v = -v
    found = crossing(t, v, 0.0, edge, start=-1.0)
    print(f"{edge}: {found}")
    assert found == pytest.approx(0.2, abs=1e-12)


def test_first_of_two_crossings():
    t = np.linspace(0.0, 1e-9, 1001)
    v = ramp(t, 0.1e-9, 0.2e-9, 0, VDD) - ramp(t, 0.4e-9, 0.5e-9, 0, VDD) + ramp(t, 0.7e-9, 0.8e-9, 0, VDD)
    cases = [(0.0, 0.15e-9), (0.15e-9, 0.15e-9), (0.15e-9 + 1e-15, 0.75e-9), (0.3e-9, 0.75e-9)]
    for start, expected in cases:
        found = crossing(t, v, 0.5 * VDD, "rise", start=start)
        print(f"start {start:.4e}: {found:.6e}")
        assert found == pytest.approx(expected, abs=1e-15)
    refused(lambda: crossing(t, v, 0.5 * VDD, "rise", start=0.75e-9 + 1e-15), "no rise crossing")
    assert crossing(t, v, 0.5 * VDD, "fall") == pytest.approx(0.45e-9, abs=1e-15)


def test_start_inside_bracket():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing(t, v, 1.5, "rise", start=1.4) == pytest.approx(1.5)
    assert crossing(t, v, 1.5, "rise", start=1.5) == pytest.approx(1.5)
    refused(lambda: crossing(t, v, 1.5, "rise", start=1.6), "no rise crossing")


# check crossing limits

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crossing_limit(edge):
    t = np.linspace(0.0, 1e-9, 101)
    level = 0.9
    bump = np.sin(np.pi * t / 1e-9)
    for reach, passes in ((-1e-9, False), (0.0, True), (1e-9, True)):
        peak = level + reach
        v = peak * bump if edge == "rise" else 2 * level - peak * bump
        print(f"{edge}: extreme {reach:+.0e} past the level, expect {'pass' if passes else 'fail'}")
        if passes:
            assert 0.0 < crossing(t, v, level, edge) <= 0.5e-9
        else:
            refused(lambda: crossing(t, v, level, edge), f"no {edge} crossing")


def test_never_crosses():
    t = np.linspace(0.0, 1e-9, 11)
    refused(lambda: crossing(t, np.full(11, 0.3), 0.9, "rise"), "no rise crossing", "0.3")
    refused(lambda: crossing(t, np.full(11, 0.3), 0.1, "fall"), "no fall crossing")


def test_wrong_direction():
    t = np.linspace(0.0, 1e-9, 11)
    v = np.linspace(0.0, VDD, 11)
    refused(lambda: crossing(t, v, 0.9, "fall"), "no fall crossing")
    refused(lambda: crossing(t, v[::-1], 0.9, "rise"), "no rise crossing")
    refused(lambda: crossing(t, v, 0.9, "up"), "'rise' or 'fall'")


# refuse bad crossing inputs

def test_bad_samples():
    t = np.linspace(0.0, 1e-9, 11)
    v = np.linspace(0.0, VDD, 11)
    cases = {
        "NaN in signal": (t, np.where(np.arange(11) == 4, np.nan, v), 0.9, "NaN"),
        "NaN in time": (np.where(np.arange(11) == 4, np.nan, t), v, 0.9, "NaN"),
        "infinite signal": (t, np.where(np.arange(11) == 4, np.inf, v), 0.9, "infinite"),
        "NaN level": (t, v, float("nan"), "level"),
        "repeated time": (np.concatenate((t[:5], t[4:10])), v, 0.9, "not increasing at sample 5"),
        "falling time": (t[::-1], v, 0.9, "not increasing at sample 1"),
        "short signal": (t, v[:10], 0.9, "11 samples"),
        "one sample": (t[:1], v[:1], 0.0, "at least 2"),
        "2-D signal": (t, np.vstack((v, v)), 0.9, "1-D"),
    }
    for name, (times, values, level, fragment) in cases.items():
        print("case:", name)
        refused(lambda: crossing(times, values, level, "rise"), fragment)


def test_few_samples():
    assert crossing([0.0, 1.0], [0.0, 2.0], 0.5, "rise") == pytest.approx(0.25)
    assert crossing([0.0, 1.0, 3.0], [0.0, 1.0, 9.0], 4.0, "rise") == pytest.approx(2.0)


# check edge_times

def test_falling_output():
    t = np.arange(501) * PS
    vin = ramp(t, 100 * PS, 200 * PS, 0, VDD)
    vout = ramp(t, 180 * PS, 280 * PS, VDD, 0)
    delay, transition = edge_times(t, vin, vout, VDD, "rise", "fall", KIT_LEVELS)
    print(f"fall: delay {delay:.4e}, transition {transition:.4e}")
    assert delay == pytest.approx(80 * PS, abs=1e-15)
    assert transition == pytest.approx(60 * PS, abs=1e-15)


def test_rising_output():
    t = np.arange(501) * PS
    vin = ramp(t, 100 * PS, 200 * PS, VDD, 0)
    vout = ramp(t, 160 * PS, 360 * PS, 0, VDD)
    delay, transition = edge_times(t, vin, vout, VDD, "fall", "rise", KIT_LEVELS)
    print(f"rise: delay {delay:.4e}, transition {transition:.4e}")
    assert delay == pytest.approx(110 * PS, abs=1e-15)
    assert transition == pytest.approx(120 * PS, abs=1e-15)


def test_negative_delay():
    t = np.arange(501) * PS
    vin = ramp(t, 100 * PS, 400 * PS, VDD, 0)
    vout = ramp(t, 200 * PS, 260 * PS, 0, VDD)
    delay, transition = edge_times(t, vin, vout, VDD, "fall", "rise", KIT_LEVELS)
    print(f"negative: delay {delay:.4e}, transition {transition:.4e}")
    assert delay == pytest.approx(-20 * PS, abs=1e-15)
    assert transition == pytest.approx(36 * PS, abs=1e-15)


def test_glitch_before_edge():
    t = np.arange(501) * PS
    vin = ramp(t, 100 * PS, 200 * PS, 0, VDD)
    vout = ramp(t, 180 * PS, 280 * PS, VDD, 0)
    vout = vout - ramp(t, 40 * PS, 60 * PS, 0, 0.7 * VDD) + ramp(t, 60 * PS, 80 * PS, 0, 0.7 * VDD)

    # measure from 0, which takes the glitch as the edge, then from past the glitch
    early, _ = edge_times(t, vin, vout, VDD, "rise", "fall", KIT_LEVELS)
    delay, transition = edge_times(t, vin, vout, VDD, "rise", "fall", KIT_LEVELS, start=100 * PS)
    print(f"glitch: from 0 {early:.4e}, from 100 ps {delay:.4e}")
    assert early == pytest.approx((40 + 20 * 0.5 / 0.7 - 150) * PS, abs=1e-15)
    assert delay == pytest.approx(80 * PS, abs=1e-15)
    assert transition == pytest.approx(60 * PS, abs=1e-15)


def test_custom_thresholds():
    t = np.arange(501) * PS
    vin = ramp(t, 100 * PS, 200 * PS, 0, VDD)
    vout = ramp(t, 180 * PS, 280 * PS, VDD, 0)
    levels = Thresholds(0.3, 0.7, 0.4, 0.6, 0.15, 0.85, 0.1, 0.9, 1.0)
    delay, transition = edge_times(t, vin, vout, VDD, "rise", "fall", levels)
    print(f"custom: delay {delay:.4e}, transition {transition:.4e}")
    assert delay == pytest.approx((220 - 130) * PS, abs=1e-15)
    assert transition == pytest.approx(80 * PS, abs=1e-15)

    # the falling input and rising output take the other edge's levels
    back_in = ramp(t, 100 * PS, 200 * PS, VDD, 0)
    back_out = ramp(t, 180 * PS, 280 * PS, 0, VDD)
    delay, transition = edge_times(t, back_in, back_out, VDD, "fall", "rise", levels)
    print(f"custom, other edges: delay {delay:.4e}, transition {transition:.4e}")
    assert delay == pytest.approx((220 - 130) * PS, abs=1e-15)
    assert transition == pytest.approx(70 * PS, abs=1e-15)


def test_slew_derate_scales_transition():
    t = np.arange(501) * PS
    vin = ramp(t, 100 * PS, 200 * PS, 0, VDD)
    vout = ramp(t, 180 * PS, 280 * PS, VDD, 0)
    levels = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.6)
    _, transition = edge_times(t, vin, vout, VDD, "rise", "fall", levels)
    print(f"derate 0.6: transition {transition:.4e}")
    assert transition == pytest.approx(100 * PS, abs=1e-15)
    assert levels.ramp_time(60 * PS, "rise") == pytest.approx(60 * PS)
    assert KIT_LEVELS.ramp_time(60 * PS, "fall") == pytest.approx(100 * PS)


def test_thresholds_from_liberty():
    attributes = {"input_threshold_pct_rise": 30, "input_threshold_pct_fall": 70,
                  "output_threshold_pct_rise": 40, "output_threshold_pct_fall": 60,
                  "slew_lower_threshold_pct_rise": 15, "slew_upper_threshold_pct_rise": 85,
                  "slew_lower_threshold_pct_fall": 10, "slew_upper_threshold_pct_fall": 90,
                  "slew_derate_from_library": 1.0}
    levels = Thresholds.from_liberty(attributes)
    print("read:", levels)
    assert (levels.input("rise"), levels.input("fall")) == (0.3, 0.7)
    assert (levels.output("rise"), levels.output("fall")) == (0.4, 0.6)
    assert levels.slew("rise") == (0.15, 0.85) and levels.slew("fall") == (0.1, 0.9)
    refused(lambda: Thresholds.from_liberty({key: value for key, value in attributes.items()
                                             if key != "output_threshold_pct_fall"}), "output_threshold_pct_fall")
    refused(lambda: Thresholds.from_liberty(dict(attributes, input_threshold_pct_rise="half")), "not a number")
    refused(lambda: Thresholds.from_liberty(dict(attributes, slew_derate_from_library=0)), "positive")


def test_edge_times_refusals():
    t = np.arange(501) * PS
    vin = ramp(t, 100 * PS, 200 * PS, 0, VDD)
    vout = ramp(t, 180 * PS, 280 * PS, VDD, 0)
    short = ramp(t, 180 * PS, 280 * PS, VDD, 0.25 * VDD)
    cases = [
        ("output stops above 20 %", dict(vout=short), "no fall crossing of 0.36"),
        ("output stops just above 20 %", dict(vout=ramp(t, 180 * PS, 280 * PS, VDD, 0.2 * VDD + 1e-9)), "no fall"),
        ("input never rises", dict(vin=np.zeros(501)), "no rise crossing"),
        ("wrong output edge", dict(out_edge="rise"), "no rise crossing"),
        ("zero vdd", dict(vdd=0.0), "positive"),
        ("NaN vdd", dict(vdd=float("nan")), "finite"),
        ("thresholds as a tuple", dict(thresholds=(0.5, 0.5)), "Thresholds"),
    ]
    for name, change, fragment in cases:
        arguments = dict(t=t, vin=vin, vout=vout, vdd=VDD, in_edge="rise", out_edge="fall", thresholds=KIT_LEVELS)
        arguments.update(change)
        print("case:", name)
        refused(lambda: edge_times(**arguments), fragment)

    # pass once the output gets just below 20 %
    reach = 0.8 * VDD + 1e-9
    delay, transition = edge_times(t, vin, ramp(t, 180 * PS, 280 * PS, VDD, 0.2 * VDD - 1e-9),
                                   VDD, "rise", "fall", KIT_LEVELS)
    print(f"just below 20 %: delay {delay:.4e}, transition {transition:.4e}")
    assert delay == pytest.approx((180 + 0.5 * VDD / reach * 100 - 150) * PS, rel=1e-9)
    assert transition == pytest.approx(0.6 * VDD / reach * 100 * PS, rel=1e-9)


# check charge

def test_charge_constant():
    t = uneven_times(50, 1e-9, seed=3)
    current = np.full(len(t), 2e-3)
    for t0, t1 in ((0.0, 1e-9), (0.123e-9, 0.789e-9), (0.5e-9, 0.5e-9)):
        found = charge(t, current, t0, t1)
        print(f"constant over [{t0:.3e}, {t1:.3e}]: {found:.6e}")
        assert found == pytest.approx(2e-3 * (t1 - t0), rel=1e-12, abs=1e-30)


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_triangle(sign):
    t = np.linspace(0.0, 2e-9, 201)
    current = sign * ramp(t, 0.0, 1e-9, 0.0, 1e-3) - sign * ramp(t, 1e-9, 2e-9, 0.0, 1e-3)
    full = charge(t, current, 0.0, 2e-9)
    middle = charge(t, current, 0.5e-9, 1.5e-9)
    off_grid = charge(t, current, 0.503e-9, 1e-9)
    print(f"triangle {sign:+d}: full {full:.6e}, middle {middle:.6e}, off grid {off_grid:.6e}")
    assert full == pytest.approx(sign * 1e-3 * 1e-9, rel=1e-12)
    assert middle == pytest.approx(sign * 0.75e-12, rel=1e-12)
    assert off_grid == pytest.approx(sign * 0.5 * (0.503e-3 + 1e-3) * 0.497e-9, rel=1e-12)


def test_charge_limits():
    t = np.linspace(0.0, 1e-9, 11)
    current = np.full(11, 1e-3)
    assert charge(t, current, 0.0, 1e-9) == pytest.approx(1e-12)
    cases = [
        ("start before the samples", -1e-18, 1e-9, "not inside"),
        ("stop after the samples", 0.0, 1e-9 * (1 + 1e-12), "not inside"),
        ("start after stop", 0.6e-9, 0.5e-9, "not inside"),
        ("NaN stop", 0.0, float("nan"), "t1"),
    ]
    for name, t0, t1, fragment in cases:
        print("case:", name)
        refused(lambda: charge(t, current, t0, t1), fragment)
    refused(lambda: charge(t, current[:10], 0.0, 1e-9), "10")
    refused(lambda: charge(t, np.where(np.arange(11) == 3, np.nan, current), 0.0, 1e-9), "NaN")


# compare with ngspice

@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    directory = tmp_path_factory.mktemp("rc")
    shutil.copy(DECK, directory / "rc.sp")
    print("running ngspice on the RC deck")
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=directory, capture_output=True,
                            text=True, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0 or not (directory / "out.raw").is_file():
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    return read_raw(directory / "out.raw", expect_plots=3), result.stdout


def test_crossing_against_ngspice(rc_run):
    plots, log = rc_run
    match = re.search(r"^tcross\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        pytest.fail(f"no tcross in the ngspice log:\n{log}")
    expected = float(match.group(1))

    found = crossing(plots[0].vector("time"), plots[0].vector("v(out)"), 0.9, "rise")
    print(f"ngspice {expected:.6e}, crossing() {found:.6e}, difference {found - expected:.2e} s")
    assert abs(found - expected) <= max(0.1 * PS, 2e-3 * expected)


def test_charge_against_ngspice(rc_run):
    # compare with C * v(out), negated because ngspice counts source current into the + node
    plots, _ = rc_run
    plot = plots[1]
    found = charge(plot.vector("time"), plot.vector("i(v1)"), 0.0, 1e-9)
    expected = -100e-15 * plot.vector("v(out)")[-1]
    print(f"charge {found:.6e} C, C*V {expected:.6e} C")
    assert found == pytest.approx(expected, rel=1e-4)


def test_edge_times_empty():
    refused(lambda: edge_times([], [], [], VDD, "rise", "fall", KIT_LEVELS), "at least 2")


def test_thresholds_refused():
    cases = [
        ("rise slew levels swapped", (0.5, 0.5, 0.5, 0.5, 0.8, 0.2, 0.2, 0.8, 1.0), "must be below"),
        ("fall slew levels equal", (0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.5, 0.5, 1.0), "must be below"),
        ("share above 1", (0.5, 0.5, 50, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0), "between 0 and 1"),
        ("share of 0", (0.0, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0), "between 0 and 1"),
        ("negative derate", (0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, -1.0), "positive"),
        ("NaN share", (0.5, float("nan"), 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0), "finite"),
    ]
    for name, values, fragment in cases:
        print("case:", name)
        refused(lambda: Thresholds(*values), fragment)
    refused(lambda: KIT_LEVELS.input("up"), "'rise' or 'fall'")
