# Model header tests
import hashlib
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from observedsigma import cells, decks, rawfile
from observedsigma.measure import Thresholds
from observedsigma.models import ModelError, header_text, wrapper_text, write_header

VDD = 1.8
CELL = "sky130_fd_sc_hd__o22ai_4"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
TRANSISTORS = (
    ("n", NFET, "420000u"),
    ("n", NFET, "1e+06u"),
    ("p", PFET, "420000u"),
    ("p", PFET, "1e+06u"),
)
BIASES = ((0.6, 1.8), (1.2, 1.8), (1.8, 1.8), (1.8, 0.1))
CURRENT_TOLERANCE = 1e-9
DELAY_TOLERANCE = 1e-6
RAMP_SLEW = 100e-12
LOAD = "5f"
NGSPICE_AT_ONCE = 3
KIT_LEVELS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


pytestmark = pytest.mark.usefixtures("kit")


@pytest.fixture(scope="module")
def headers(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    return {process: write_header(kit, folder, process)[0] for process in ("tt", "ss")}


def relative(first, second):
    return abs(first - second) / max(abs(first), abs(second))


# Decks

def model_lines(kit, headers, form):
    if form == "kit":
        return f'.lib "{kit.combined / "sky130.lib.spice"}" tt'
    return f'.include "{headers[form]}"\n.param MC_MM_SWITCH=0'


def current_deck(models):
    lines = [f"* drain currents of {NFET} and {PFET}", models, ".temp 25", f"Vdd vdd 0 {VDD:g}"]
    for index, ((channel, model, width), (vgs, vds)) in enumerate(current_cases(), start=1):
        if channel == "n":
            lines += [f"X{index} d{index} g{index} 0 0 {model} w={width} l=150000u",
                      f"Vd{index} d{index} 0 {vds:g}", f"Vg{index} g{index} 0 {vgs:g}"]
        else:
            lines += [f"X{index} d{index} g{index} vdd vdd {model} w={width} l=150000u",
                      f"Vd{index} d{index} 0 {VDD - vds:g}", f"Vg{index} g{index} 0 {VDD - vgs:g}"]
    lines += [".control", "set filetype=binary", "op", "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def current_cases():
    return [(transistor, bias) for transistor in TRANSISTORS for bias in BIASES]


def delay_deck(models, subckt):
    ramp = decks.ramp_source("rise", VDD, RAMP_SLEW, KIT_LEVELS)
    lines = [
        f"* {CELL} A1 to Y delay", models, ".temp 25",
        decks.supply_lines(("VPWR", "VGND", "VPB", "VNB"), VDD),
        f"VA1 A1 0 PWL({ramp})", "VA2 A2 0 0", f"VB1 B1 0 {VDD:g}", "VB2 B2 0 0",
        f"Cload Y 0 {LOAD}",
        f"X1 A1 A2 B1 B2 VGND VNB VPB VPWR Y {CELL}",
        subckt,
        ".tran 1p 800p",
        f".measure tran tdelay trig v(A1) val={VDD / 2:g} rise=1 targ v(Y) val={VDD / 2:g} fall=1",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text):
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {folder / 'deck.sp'} (exit {result.returncode}):\n"
                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


@pytest.fixture(scope="module")
def simulations(kit, headers, tmp_path_factory):
    """Run every deck, three at a time and the slow kit decks first, and keep its folder and output."""
    folder = tmp_path_factory.mktemp("decks")
    subckt = cells.read_subckt(kit, CELL)
    texts = {}
    for form in ("kit", "tt", "ss"):
        models = model_lines(kit, headers, form)
        texts[(form, "delay")] = delay_deck(models, subckt)
        texts[(form, "currents")] = current_deck(models)
    print(f"running {len(texts)} decks in {folder}")
    with ThreadPoolExecutor(max_workers=NGSPICE_AT_ONCE) as pool:
        futures = {key: pool.submit(run, folder / "_".join(key), text) for key, text in texts.items()}
        return {key: (folder / "_".join(key), future.result()) for key, future in futures.items()}


def currents(simulations, form):
    deck_folder, _ = simulations[(form, "currents")]
    plot, = rawfile.read_raw(deck_folder / "out.raw", expect_plots=1)
    values = {}
    for index, (transistor, bias) in enumerate(current_cases(), start=1):
        values[(transistor, bias)] = float(plot.vector(f"i(vd{index})")[0])
    return values


def delay(simulations, form):
    _, output = simulations[(form, "delay")]
    match = re.search(r"^tdelay\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        pytest.fail(f"no tdelay measured with the {form} models:\n{output[-3000:]}")
    return float(match.group(1))


# Zero-shift identity

def test_currents_match_kit(simulations):
    kit_currents = currents(simulations, "kit")
    header_currents = currents(simulations, "tt")
    worst = 0.0
    for (transistor, bias), kit_current in kit_currents.items():
        header_current = header_currents[(transistor, bias)]
        _, model, width = transistor
        print(f"{model} w={width} |Vgs|={bias[0]} |Vds|={bias[1]}: kit {kit_current!r} A, header {header_current!r} A")
        assert abs(kit_current) > 1e-8
        assert relative(kit_current, header_current) <= CURRENT_TOLERANCE
        worst = max(worst, relative(kit_current, header_current))
    print(f"largest relative difference {worst:g}")


def test_ss_currents_differ(simulations):
    kit_currents = currents(simulations, "kit")
    slow_currents = currents(simulations, "ss")
    for key, kit_current in kit_currents.items():
        print(f"{key}: tt {kit_current!r} A, ss header {slow_currents[key]!r} A")
        assert relative(kit_current, slow_currents[key]) > CURRENT_TOLERANCE


def test_delay_matches_kit(simulations):
    kit_delay = delay(simulations, "kit")
    header_delay = delay(simulations, "tt")
    print(f"{CELL} A1 rise to Y fall: kit {kit_delay!r} s, header {header_delay!r} s")
    assert 10e-12 < kit_delay < 500e-12
    assert relative(kit_delay, header_delay) <= DELAY_TOLERANCE


def test_ss_delay_differs(simulations):
    kit_delay = delay(simulations, "kit")
    slow_delay = delay(simulations, "ss")
    print(f"{CELL} A1 rise to Y fall: tt {kit_delay!r} s, ss header {slow_delay!r} s")
    assert slow_delay > kit_delay * (1 + DELAY_TOLERANCE)


# Generator failures

def test_unknown_wrapper(kit):
    print("a device that the kit does not have")
    with pytest.raises(ModelError, match="sky130_fd_pr__nfet_nokit.*found 0"):
        header_text(kit, devices=("sky130_fd_pr__nfet_nokit",))


def test_doubled_wrapper(kit):
    fet_text = (kit.combined / "continuous" / "models_fet.spice").read_text()
    single = wrapper_text(fet_text, NFET)
    lines = single.rstrip().splitlines()
    print(f"{NFET} wrapper: {lines[0]!r} to {lines[-1]!r}, {len(lines)} lines")
    assert lines[0].split()[:2] == [".subckt", NFET]
    assert lines[-1].split() == [".ends", NFET]
    assert wrapper_text(single, NFET).rstrip() == single.rstrip()

    print("the same wrapper twice")
    with pytest.raises(ModelError, match="found 2"):
        wrapper_text(single + single, NFET)


def test_missing_parameters(kit):
    print("parameters of the process nokit")
    with pytest.raises(ModelError, match="parameters_fet_nokit.spice"):
        header_text(kit, process="nokit")


# Header files and digests

def test_header_digest(kit, tmp_path):
    first_path, first = write_header(kit, tmp_path / "models", "tt")
    second_path, second = write_header(kit, tmp_path / "models", "tt")
    slow_path, slow = write_header(kit, tmp_path / "models", "ss")
    print(f"tt {first[:12]} then {second[:12]}, ss {slow[:12]}")
    assert first == second and first_path == second_path
    assert first == hashlib.sha256(first_path.read_bytes()).hexdigest()
    assert slow != first
    assert (first_path.name, slow_path.name) == ("sky130_tt.spice", "sky130_ss.spice")

    header = first_path.read_text()
    print(f"tt header has {header.count(chr(10))} lines")
    assert "parameters_fet_tt.spice" in header and "parameters_fet_ss.spice" not in header
    for device in (NFET, PFET):
        assert len(re.findall(rf"^\.subckt\s+{device}\s", header, re.MULTILINE)) == 1
