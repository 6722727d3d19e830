# Shifted device wrappers against drawn devices
import os
import re
import subprocess

import pytest

from observedsigma import arcs, cells, models, rawfile, runner
from observedsigma.kit import Corner, KitLiberty

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
VDD = 1.8
BIASES = ((1.8, 1.8), (1.8, 0.1), (0.6, 1.8))
ZERO_TOLERANCE = 1e-9
DRAWN_TOLERANCE = 1e-6
DELAY_TOLERANCE = 1e-3
O22AI = "sky130_fd_sc_hd__o22ai_4"
LIB = "tt_025C_1v80"

# (device, drawn W um, drawn L um, dl, dw): both kinds and both axes within one bin,
# the cells' 1 um devices both ways, and shifts across the width bin edge at 1 um and
# the length bin edge at 0.18 um
DRAWN_CASES = (
    (NFET, 0.42, 0.15, 0.1, 0.0),
    (NFET, 0.65, 0.15, 0.0, 0.1),
    (NFET, 0.42, 0.15, 0.1, 0.1),
    (PFET, 1.0, 0.15, 0.1, 0.0),
    (PFET, 0.42, 0.15, 0.0, 0.1),
    (PFET, 0.84, 0.15, 0.1, -0.1),
    (NFET, 1.0, 0.15, 0.0, 0.1),
    (NFET, 1.0, 0.15, 0.0, -0.1),
    (PFET, 1.0, 0.15, 0.0, 0.1),
    (PFET, 1.0, 0.15, 0.0, -0.1),
    (NFET, 0.95, 0.15, 0.0, 0.1),
    (PFET, 0.95, 0.15, 0.0, 0.1),
    (NFET, 0.42, 0.15, 0.3, 0.0),
    (PFET, 0.42, 0.15, 0.3, 0.0),
    (PFET, 1.0, 0.15, 0.04, -0.07),
)
CROSSING = {(0.95, 0.0, 0.1), (0.42, 0.3, 0.0)}
HSA_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def relative(first, second):
    return abs(first - second) / max(abs(first), abs(second))


def bin_of(fets, device, width_um, length_um):
    """The model card that a drawn size selects, by the cards' limits (in metres, compared in um)."""
    text = models.wrapper_text(fets, device)
    found = []
    for card in re.split(r"(?=^\.model\s)", text, flags=re.MULTILINE)[1:]:
        name = card.split()[1]
        limits = {key: round(float(value) * 1e6, 9) for key, value in
                  re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", card)}
        length_um, width_um = round(length_um, 9), round(width_um, 9)
        if limits["lmin"] <= length_um < limits["lmax"] and limits["wmin"] <= width_um < limits["wmax"]:
            found.append(name)
    assert len(found) == 1, (device, width_um, length_um, found)
    return found[0]


def run_deck(folder, text, init=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    if init is not None:
        (folder / ".spiceinit").write_text(init)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0 or not (folder / "out.raw").is_file():
        pytest.fail(f"ngspice failed on {folder / 'deck.sp'}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    plot, = rawfile.read_raw(folder / "out.raw", expect_plots=1)
    return plot


def current_lines(index, wrapper, size, channel, vgs, vds):
    if channel == "n":
        return [f"X{index} d{index} g{index} 0 0 {wrapper} {size}",
                f"Vd{index} d{index} 0 {vds:g}", f"Vg{index} g{index} 0 {vgs:g}"]
    return [f"X{index} d{index} g{index} vdd vdd {wrapper} {size}",
            f"Vd{index} d{index} 0 {VDD - vds:g}", f"Vg{index} g{index} 0 {VDD - vgs:g}"]


@pytest.fixture(scope="module")
def generated(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("shift")
    fets = models.read_fet_models(kit)
    header, _ = models.write_header(kit, folder)
    parameters, _ = models.write_parameters(kit, folder)
    wrappers, _ = models.write_text(folder / "wrappers.sp", models.shifted_wrappers(fets))
    return {"folder": folder, "fets": fets, "header": header, "parameters": parameters, "wrappers": wrappers}


# Text transforms

def test_wrapper_is_renamed_and_shifted(generated):
    for device, name in models.SHIFTED_NAMES.items():
        text = models.shifted_wrapper(generated["fets"], device, 0.1, -0.2)
        cards = len(re.findall(r"^\.model\s", text, re.MULTILINE))
        print(f"{name}: {cards} model cards")
        assert text.splitlines()[0].split()[:2] == [".subckt", name]
        assert text.rstrip().splitlines()[-1].split() == [".ends", name]
        assert (".param ld = 1 wd = 1 dl = 0.1 dw = -0.2 ls = {ld*(1+dl)} ws = {wd*(1+dw)} lc = {max(ls, 0.15)} "
                "wc = {max(ws, 0.42)} l = {lc} w = {wc}") in text
        assert text.count("xl = {(ls-lc)*1e-6}") == cards and text.count("xw = {(ws-wc)*1e-6}") == cards
        assert len(re.findall(r"^\+ delvto = \{.*\+dvth\}$", text, re.MULTILINE)) == 1 and " dvth = 0 " in text
        device_line = next(line for line in text.splitlines() if line.startswith("M"))
        assert "l = {lc} w = {wc}" in device_line
        active = [line for line in text.split(".model")[0].splitlines() if not line.startswith("*")]
        assert not re.search(r"[/*(]\s*[lw]\b", "\n".join(active))


@pytest.mark.parametrize("damage, place", [
    (lambda text: text.replace("xl = 0", "xl = 0.0", 1), "'xl = 0' places"),
    (lambda text: text.replace("+ xw = 0 ", "+ xw = 1 ", 1), "'xw = 0' places"),
    (lambda text: text.replace("nrs = {0.14/w}", "nrs = 0.2", 1), "size-dependent expressions"),
    (lambda text: text.replace("+ sa = 0", "+ sa = {0.1/w}", 1), "size-dependent expressions"),
    (lambda text: text.replace(".param  l = 1 w = 1", ".param  w = 1 l = 1", 1), "'.param l = 1 w = 1' lines"),
    (lambda text: text.replace("l = {l} w = {w}", "w = {w} l = {l}", 1), "device lines"),
    (lambda text: text.replace("+ delvto = ", "+ delvto_moved = ", 1), "delvto lines"),
])
def test_transform_refuses_other_text(generated, damage, place):
    text = damage(models.wrapper_text(generated["fets"], NFET))
    with pytest.raises(models.ModelError, match=place) as error:
        models.shifted_wrapper(text, NFET)
    print(error.value)


def test_netlist_moves_every_device(kit, generated):
    subckt = cells.read_subckt(kit, O22AI)
    text = models.shifted_netlist(subckt, O22AI, "* wrappers\n")
    print(text.splitlines()[2][:120])
    assert NFET not in text and PFET not in text
    assert text.count("observedsigma__nfet_01v8") + text.count("observedsigma__pfet_01v8_hvt") == 32
    device_lines = [line for line in text.splitlines() if line.startswith("X")]
    assert all(" wd=" in line and " ld=" in line and " w=" not in line for line in device_lines)
    with pytest.raises(models.ModelError, match="31 of its 32 devices"):
        models.shifted_netlist(subckt.replace(NFET, "sky130_fd_pr__nfet_nokit", 1), O22AI, "")


# Currents

@pytest.fixture(scope="module")
def currents(kit, generated):
    """Drain currents: the kit's .lib tt, the shifted wrappers at zero shift, and each drawn case."""
    folder = generated["folder"]
    lines = [f'.include "{generated["parameters"]}"', f'.include "{generated["wrappers"]}"']
    zero = ["* shifted wrappers at zero shift", *lines, ".param MC_MM_SWITCH=0", ".temp 25", f"Vdd vdd 0 {VDD:g}"]
    kit_deck = ["* kit wrappers", f'.lib "{kit.combined / "sky130.lib.spice"}" tt', ".temp 25", f"Vdd vdd 0 {VDD:g}"]
    shifted = ["* shifted against drawn", f'.include "{generated["header"]}"', *lines[1:], ".param MC_MM_SWITCH=0",
               ".temp 25", f"Vdd vdd 0 {VDD:g}"]
    index = 0
    zero_keys, drawn_keys = [], []
    for device in (NFET, PFET):
        channel = "n" if device == NFET else "p"
        for width in (0.42, 1.0):
            for vgs, vds in BIASES:
                index += 1
                zero += current_lines(index, models.SHIFTED_NAMES[device], f"wd={width} ld=0.15", channel, vgs, vds)
                kit_deck += current_lines(index, device, f"w={width} l=0.15", channel, vgs, vds)
                zero_keys.append((device, width, vgs, vds, index))
    index = 0
    for case in DRAWN_CASES:
        device, width, length, dl, dw = case
        channel = "n" if device == NFET else "p"
        for vgs, vds in BIASES:
            index += 2
            shifted += current_lines(index - 1, models.SHIFTED_NAMES[device],
                                     f"wd={width} ld={length} dl={dl} dw={dw}", channel, vgs, vds)
            shifted += current_lines(index, device, f"w={width * (1 + dw):.10g} l={length * (1 + dl):.10g}",
                                     channel, vgs, vds)
            drawn_keys.append((case, vgs, vds, index))
    ending = [".control", "set filetype=binary", "op", "write out.raw", ".endc", ".end"]
    print("running the zero-shift, kit and drawn decks")
    plots = {name: run_deck(folder / name, "\n".join(text + ending) + "\n")
             for name, text in (("zero", zero), ("kit", kit_deck), ("drawn", shifted))}

    # ngspice in HSPICE mode, as the kit's own set-up and signoff run it, picks the model
    # card by a wrapper's l and w, so the drawn decks must agree there too
    plots["drawn_hsa"] = run_deck(folder / "drawn_hsa", "\n".join(shifted + ending) + "\n", HSA_INIT)
    return plots, zero_keys, drawn_keys


def test_zero_shift_matches_kit_lib_tt(currents):
    plots, zero_keys, _ = currents
    for device, width, vgs, vds, index in zero_keys:
        ours, theirs = (float(plots[name].vector(f"i(vd{index})")[0]) for name in ("zero", "kit"))
        print(f"{device} W {width} |Vgs| {vgs} |Vds| {vds}: shifted at zero {ours!r} A, kit {theirs!r} A")
        assert abs(theirs) > 1e-9
        assert relative(ours, theirs) <= ZERO_TOLERANCE


@pytest.mark.parametrize("case", DRAWN_CASES, ids=lambda case: f"{case[0][-7:]}_w{case[1]}_dl{case[3]}_dw{case[4]}")
def test_shift_matches_drawn(currents, generated, case):
    plots, _, drawn_keys = currents
    device, width, length, dl, dw = case
    bins = (bin_of(generated["fets"], device, width, length),
            bin_of(generated["fets"], device, width * (1 + dw), length * (1 + dl)))
    print(f"drawn card {bins[0]}, shifted size's own card {bins[1]}")
    if (width, dl, dw) in CROSSING:
        assert bins[0] != bins[1], "this case must cross a bin edge"
    for key_case, vgs, vds, index in drawn_keys:
        if key_case != case:
            continue
        shifted = float(plots["drawn"].vector(f"i(vd{index - 1})")[0])
        drawn = float(plots["drawn"].vector(f"i(vd{index})")[0])
        print(f"  |Vgs| {vgs} |Vds| {vds}: shifted {shifted!r} A, drawn {drawn!r} A")
        assert abs(drawn) > 1e-9
        assert relative(shifted, drawn) <= DRAWN_TOLERANCE


# One cell

def test_o22ai_4_shifted_netlist_against_wider_drawn(kit, generated):
    """The o22ai_4 netlist at dw = +10 % against the kit netlist with every width drawn 10 % wider."""
    folder = generated["folder"] / "o22ai_4"
    corner = Corner.from_lib_name(LIB)
    kit_lib = KitLiberty(kit, LIB, [O22AI])
    infos = cells.characterise_logic(kit, [O22AI], LIB, folder, workers=2, kit_lib=kit_lib)
    info = infos[O22AI]
    wider = re.sub(r"\bw=(\S+)", lambda match: f"w={cells.spice_number(match.group(1)) * 1.1:.10g}", info.subckt)
    netlists = {"drawn": folder / "wider.sp", "shifted": folder / "shifted.sp"}
    netlists["drawn"].write_text(wider + "\n")
    netlists["shifted"].write_text(models.shifted_netlist(info.subckt, O22AI,
                                                           models.shifted_wrappers(generated["fets"], 0.0, 0.1)))
    arc = info.arcs[0]
    slews, loads = kit_lib.indices(O22AI, arc.output, arc.input)
    point = (float(slews[3]), float(loads[3]))
    thresholds = kit_lib.header.thresholds
    deck_list = []
    for form, model_file in (("drawn", generated["header"]), ("shifted", generated["parameters"])):
        for deck in arcs.point_decks(info, arc, [point], model_file, netlists[form].resolve(), corner, thresholds,
                                     form, arcs.drive_ohms(slews, loads)):
            deck_list.append(deck)
    results = runner.run_decks(deck_list, folder / "runs", arcs.parse_arc, workers=2)
    for edge in ("rise", "fall"):
        drawn = next(results[deck.name][0] for deck in deck_list if deck.name.endswith(f"{edge}__drawn_0"))
        shifted = next(results[deck.name][0] for deck in deck_list if deck.name.endswith(f"{edge}__shifted_0"))
        for column in ("delay", "transition"):
            print(f"{O22AI} {arc.name} {edge} input {column}: shifted {shifted[column] * 1e12:.4f} ps, "
                  f"drawn wider {drawn[column] * 1e12:.4f} ps")
            assert relative(shifted[column], drawn[column]) <= DELAY_TOLERANCE, \
                f"{O22AI} shifted against drawn: {column} differs"


@pytest.mark.parametrize("case", DRAWN_CASES, ids=lambda case: f"{case[0][-7:]}_w{case[1]}_dl{case[3]}_dw{case[4]}")
def test_shift_matches_drawn_in_hspice_mode(currents, case):
    plots, _, drawn_keys = currents
    for key_case, vgs, vds, index in drawn_keys:
        if key_case != case:
            continue
        shifted = float(plots["drawn_hsa"].vector(f"i(vd{index - 1})")[0])
        drawn = float(plots["drawn_hsa"].vector(f"i(vd{index})")[0])
        plain = float(plots["drawn"].vector(f"i(vd{index - 1})")[0])
        print(f"  |Vgs| {vgs} |Vds| {vds}: shifted {shifted!r} A, drawn {drawn!r} A, plain mode {plain!r} A")
        assert relative(shifted, drawn) <= DRAWN_TOLERANCE
        assert relative(shifted, plain) <= DRAWN_TOLERANCE
