# Raw reader tests
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from observedsigma.rawfile import Plot, RawFileError, read_raw

DECK = Path(__file__).parent / "cases" / "raw" / "rc_deck.sp"
VDD = 1.8
RAMP_DELAY = 100e-12
RAMP_TIME = 100e-12
CAPACITANCE = 100e-15


def run_deck(directory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(DECK, directory / "rc.sp")
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=directory, capture_output=True,
                            text=True, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    raw = directory / "out.raw"
    if result.returncode != 0 or not raw.is_file():
        pytest.fail(f"ngspice failed (exit {result.returncode}):\n{result.stdout}\n{result.stderr}")
    return raw


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    print("running ngspice on the RC deck")
    return run_deck(tmp_path_factory.mktemp("rc"))


def ramp_response(time, resistance):
    # compute the RC response to the deck's linear 0 to VDD ramp, valid after the ramp ends
    tau = resistance * CAPACITANCE
    scale = tau / RAMP_TIME * (math.exp(RAMP_TIME / tau) - 1)
    return VDD * (1 - scale * math.exp(-(time - RAMP_DELAY) / tau))


def header(names, points, plotname="Transient Analysis", flags="real"):
    lines = ["Title: * synthetic plot", "Date: Sat Dec 19 20:04:56  2026",
             "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
             f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return "\n".join(lines) + "\nBinary:\n"


def plot_bytes(names, rows, **options):
    rows = np.asarray(rows, dtype="<f8").reshape(-1, len(names))
    return header(names, len(rows), **options).encode() + rows.tobytes()


def expect_error(path, expect_plots=None, *fragments):
    with pytest.raises(RawFileError) as caught:
        read_raw(path, expect_plots=expect_plots)
    message = str(caught.value)
    print("  refused:", message)
    assert str(path) in message
    for fragment in fragments:
        assert fragment in message
    return message


# read a real ngspice file

def test_ngspice_plots(rc_raw):
    plots = read_raw(rc_raw, expect_plots=3)
    print("plots:", [(plot.plotname, plot.names) for plot in plots])

    assert [plot.plotname for plot in plots] == [
        "Transient Analysis", "Transient Analysis", "Operating Point"]
    # check the title, which ngspice lower-cases
    assert all(plot.title == "* rc testbench for the raw reader" for plot in plots)
    assert plots[0].names == ["time", "v(in)", "v(out)"]
    assert plots[1].names == ["time", "v(in)", "v(out)", "i(v1)"]

    # check the op plot, whose scale ngspice writes twice
    assert plots[2].names == ["v(in)", "v(out)", "i(v1)"]
    for name in plots[2].names:
        assert plots[2].data[name].shape == (1,)
        assert plots[2].data[name][0] == 0.0

    for plot in plots[:2]:
        points = len(plot.data["time"])
        assert points > 500
        for name in plot.names:
            assert plot.data[name].dtype == np.float64
            assert plot.data[name].shape == (points,)
        assert np.all(np.diff(plot.data["time"]) > 0)
        assert plot.data["time"][-1] == pytest.approx(1e-9)


@pytest.mark.parametrize("plot_index, resistance", [(0, 1e3), (1, 2e3)])
def test_ngspice_rc_value(rc_raw, plot_index, resistance):
    plot = read_raw(rc_raw)[plot_index]
    for time in (0.3e-9, 0.7e-9):
        value = np.interp(time, plot.vector("time"), plot.vector("v(out)"))
        expected = ramp_response(time, resistance)
        print(f"R={resistance:g}: v(out)({time:g}) = {value:.6f}, expected {expected:.6f}")
        assert value == pytest.approx(expected, rel=5e-3)


def test_expect_plots(rc_raw):
    assert len(read_raw(rc_raw, expect_plots=3)) == 3
    for wrong in (2, 4):
        print("expect_plots", wrong)
        expect_error(rc_raw, wrong, "expected", "found 3")


# refuse unreadable files

def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.raw", None, "cannot read")


def test_directory(tmp_path):
    expect_error(tmp_path, None, "cannot read")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    expect_error(path, None, "empty")


# read synthetic plots

def test_synthetic_round_trip(tmp_path):
    rows = [[0.0, 0.1, -0.2], [1e-12, 0.3, -0.4], [2e-12, 0.5, -0.6]]
    path = tmp_path / "two.raw"
    path.write_bytes(plot_bytes(["time", "V(A1)", "I(VA1)"], rows)
                     + plot_bytes(["time", "v(y)"], [[0.0, 1.8]], plotname="Other"))
    plots = read_raw(path, expect_plots=2)
    print("names:", plots[0].names, plots[1].names)

    assert plots[0].names == ["time", "v(a1)", "i(va1)"]
    assert plots[0].title == "* synthetic plot"
    np.testing.assert_array_equal(plots[0].vector("v(a1)"), [0.1, 0.3, 0.5])
    np.testing.assert_array_equal(plots[0].vector("I(va1)"), [-0.2, -0.4, -0.6])
    assert plots[1].plotname == "Other"
    np.testing.assert_array_equal(plots[1].vector("V(Y)"), [1.8])


def test_zero_points(tmp_path):
    path = tmp_path / "zero.raw"
    path.write_bytes(plot_bytes(["time", "v(y)"], np.zeros((0, 2))))
    plot = read_raw(path, expect_plots=1)[0]
    assert plot.vector("v(y)").shape == (0,)


def test_missing_vector(rc_raw):
    plot = read_raw(rc_raw)[0]
    with pytest.raises(RawFileError) as caught:
        plot.vector("v(nowhere)")
    print("  refused:", caught.value)
    assert "v(nowhere)" in str(caught.value)
    assert "Transient Analysis" in str(caught.value)


def test_branch_spellings():
    current = np.array([1e-3, 2e-3])
    for stored, asked in (("i(va1)", "va1#branch"), ("va1#branch", "I(VA1)")):
        plot = Plot("* t", "Transient Analysis", ["time", stored],
                    {"time": np.array([0.0, 1.0]), stored: current})
        print(f"stored {stored}, asked {asked}")
        np.testing.assert_array_equal(plot.vector(asked), current)
        with pytest.raises(RawFileError, match="vb1"):
            plot.vector("i(vb1)")


def test_repeated_name(tmp_path):
    path = tmp_path / "same.raw"
    path.write_bytes(plot_bytes(["v(a)", "v(a)", "v(y)"], [[0.5, 0.5, 1.0]], plotname="Operating Point"))
    plot = read_raw(path)[0]
    assert plot.names == ["v(a)", "v(y)"]

    path = tmp_path / "differ.raw"
    path.write_bytes(plot_bytes(["v(a)", "v(a)", "v(y)"], [[0.5, 0.6, 1.0]], plotname="Operating Point"))
    expect_error(path, None, "v(a)", "twice")


GOOD = header(["time", "v(a1)", "v(y)"], 2)

GARBLED = [
    ("unknown field", GOOD.replace("Flags:", "Colour: blue\nFlags:"), "unknown header field"),
    ("missing plotname", GOOD.replace("Plotname: Transient Analysis\n", ""), "lacks plotname"),
    ("missing points", GOOD.replace("No. Points: 2\n", ""), "lacks no. points"),
    ("missing variables", GOOD.replace("No. Variables: 3\n", ""), "before 'No. Variables:'"),
    ("points not a number", GOOD.replace("No. Points: 2", "No. Points: lots"), "not a whole number"),
    ("points as superscript", GOOD.replace("No. Points: 2", "No. Points: \u00b2"), "not a whole number"),
    ("negative variables", GOOD.replace("No. Variables: 3", "No. Variables: -3"), "not a whole number"),
    ("zero variables", GOOD.replace("No. Variables: 3", "No. Variables: 0"), "at least 1"),
    ("variable without type", GOOD.replace("\t1\tv(a1)\tvoltage", "\t1\tv(a1)"), "variable line"),
    ("variable index", GOOD.replace("\t1\tv(a1)", "\t5\tv(a1)"), "expected 1"),
    ("too few variables", GOOD.replace("No. Variables: 3", "No. Variables: 4"), "variable line 'Binary:'"),
    ("repeated field", GOOD.replace("Flags:", "Plotname: again\nFlags:"), "appears twice"),
    ("blank line", GOOD.replace("Flags:", "\nFlags:"), "cannot parse the header line"),
    ("no binary line", GOOD.replace("Binary:\n", ""), "without a 'Binary:'"),
    ("complex", GOOD.replace("Flags: real", "Flags: complex"), "complex data is not supported"),
    ("unknown flags", GOOD.replace("Flags: real", "Flags: bogus"), "unsupported flags"),
    ("ascii data", GOOD.replace("Binary:", "Values:"), "ASCII"),
]


@pytest.mark.parametrize("case, text, fragment", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_header(tmp_path, case, text, fragment):
    print("case:", case)
    assert text != GOOD
    path = tmp_path / "garbled.raw"
    data = b"" if case == "no binary line" else np.zeros(6).tobytes()
    path.write_bytes(text.encode("latin-1") + data)
    expect_error(path, None, fragment)


def test_good_header(tmp_path):
    path = tmp_path / "good.raw"
    path.write_bytes(GOOD.encode() + np.zeros(6).tobytes())
    assert read_raw(path, expect_plots=1)[0].names == ["time", "v(a1)", "v(y)"]


# refuse damaged ngspice files

def test_truncated(rc_raw, tmp_path):
    content = rc_raw.read_bytes()
    path = tmp_path / "cut.raw"
    for cut in (1, 3, 8):
        print("cut", cut, "bytes")
        path.write_bytes(content[:-cut])
        expect_error(path, None, "plot 3", "truncated")

    # cut inside the second header
    second = content.index(b"Title:", 1)
    path.write_bytes(content[:second + 40])
    expect_error(path, None, "plot 2", "after 1 complete plot:", "Binary:")


def test_trailing_bytes(rc_raw, tmp_path):
    content = rc_raw.read_bytes()
    first_header = content[:content.index(b"Binary:\n") + 8]
    path = tmp_path / "tail.raw"
    for tail in (b"\n", b"\x00" * 5, first_header):
        print("tail of", len(tail), "bytes")
        path.write_bytes(content + tail)
        expect_error(path, None, "plot 4", "after 3 complete plots")
