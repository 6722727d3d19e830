# Monte Carlo stage
import json
import shutil
import subprocess

import pandas as pd
import pytest

from observedsigma import doe, fit, mc, models, runner, sampling
from observedsigma.stage import StageError

INV = "sky130_fd_sc_hd__inv_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SAME_NORMALS = 1e-6


# Arguments

def test_node_and_grid_arguments():
    assert mc.parse_node("dl=+1,dw=-1") == (1, -1)
    assert mc.parse_node(" dl = 0 , dw = 2 ") == (0, 2)
    assert mc.node_name(1, -1) == "node_+1_-1" and mc.node_name(0, 0) == "node_0_0"
    assert sampling.statistical_indices([5, 1, 3, 2, 4], "3x3") == [1, 3, 5]
    assert sampling.statistical_indices([5, 1, 3, 2], "2x2") == [1, 5]
    for text in ("dl=1", "dw=1,dl=0", "dl=0.4,dw=-0.7", "node_+1_-1"):
        with pytest.raises(StageError, match="--node"):
            mc.parse_node(text)
    with pytest.raises(StageError, match="--stat-grid"):
        sampling.statistical_indices([1, 2, 3], "4x4")


# Samples against the reference

def made_up_runs(scale_of_sample):
    rows, reference = [], []
    for edge in ("rise", "fall"):
        for slew in (1e-11, 1e-9):
            value = 100e-12 if edge == "rise" else 120e-12
            reference.append({"cell": "made_up", "arc": "made_up__A__Y", "slew": slew, "load": 5e-16,
                              "edge": edge, "out_edge": "fall", "delay": value, "transition": 2 * value})
            for sample, scale in scale_of_sample.items():
                rows.append({"sample": sample, "seed": 11 + sample, **reference[-1],
                             "delay": value * scale, "transition": 2 * value * scale})
    return pd.DataFrame(rows), pd.DataFrame(reference)


@pytest.mark.parametrize("relative, refused", [(0.0, True), (0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_sample_equal_to_the_reference_is_refused(relative, refused):
    samples, reference = made_up_runs({0: 1.03, 1: 1 + relative, 2: 0.98})
    found = sampling.refused_samples(samples, reference)
    print(relative, found)
    assert found == ([("made_up", 1)] if refused else [])


def test_sample_with_one_entry_moved_is_kept():
    samples, reference = made_up_runs({0: 1.0, 1: 1.0})
    samples.loc[(samples["sample"] == 1) & (samples["edge"] == "fall") & (samples["slew"] == 1e-9), "delay"] *= 1.01
    assert sampling.refused_samples(samples, reference) == [("made_up", 0)]


def test_reference_without_an_entry_fails():
    samples, reference = made_up_runs({0: 1.02})
    with pytest.raises(StageError, match="no entry"):
        sampling.refused_samples(samples, reference.iloc[1:])


# Same standard normals at two nodes

def threshold_offsets(folder, parameters, fets, shift, seed, mismatch, sizes):
    """delvto of each device of a deck at one node and seed."""
    wrappers, _ = models.write_text(folder / f"wrappers_{shift[0]}_{shift[1]}.sp",
                                    models.shifted_wrappers(fets, *shift))
    lines = [f"* offsets at {shift}", f'.include "{parameters}"', f'.include "{wrappers}"',
             f".param MC_MM_SWITCH={mismatch}", f".option seed={seed}", ".temp 25", "Vdd vdd 0 1.8",
             "Vg g 0 0.9", "Vd d 0 0.9"]
    prints = []
    for number, (device, width, length) in enumerate(sizes, start=1):
        rail = "0" if device == NFET else "vdd"
        lines.append(f"X{number} d g {rail} {rail} {models.SHIFTED_NAMES[device]} wd={width} ld={length}")
        prints.append(f"@m.x{number}.m{device}[delvto]")
    lines += [".control", "set numdgt=15", "op"] + [f"print {name}" for name in prints] + [".endc", ".end"]
    deck = folder / f"offsets_{shift[0]}_{shift[1]}_{seed}_{mismatch}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        for number, name in enumerate(prints, start=1):
            if line.strip().startswith(name + " ="):
                values[number] = float(line.split("=")[1])
    if len(values) != len(sizes):
        pytest.fail(f"ngspice printed {len(values)} of {len(sizes)} offsets:\n{result.stdout[-2000:]}")
    return [values[number] for number in range(1, len(sizes) + 1)]


def test_two_nodes_draw_the_same_standard_normals(kit, tmp_path):
    parameters, _ = models.write_parameters(kit, tmp_path)
    fets = models.read_fet_models(kit)
    constants = models.mismatch_constants(kit)
    sizes = [(NFET, 0.65, 0.15), (NFET, 0.42, 0.15), (PFET, 1.0, 0.15)]
    nodes = [(0.0, 0.0), (0.1, -0.1)]
    for seed in (11, 12, 13):
        normals = []
        for shift in nodes:
            on = threshold_offsets(tmp_path, parameters, fets, shift, seed, 1, sizes)
            off = threshold_offsets(tmp_path, parameters, fets, shift, seed, 0, sizes)
            normals.append([(a - b) / models.threshold_sigma(constants, device, width, length, *shift)
                            for a, b, (device, width, length) in zip(on, off, sizes)])
        print(f"seed {seed}: {normals}")
        assert any(abs(value) > 0.05 for value in normals[0])
        for first, second in zip(*normals):
            assert first == pytest.approx(second, rel=SAME_NORMALS, abs=1e-9)
    assert normals[0] != pytest.approx([0.0, 0.0, 0.0])


def test_threshold_sigma_of_the_finding():
    constants = {NFET: 3.356e-3, PFET: 5.5e-3}
    print("nfet_01v8 at 0.65/0.15 and 0.42/0.15 um, as the design review measured")
    assert models.threshold_sigma(constants, NFET, 0.65, 0.15) == pytest.approx(0.0322, rel=0.01)
    assert models.threshold_sigma(constants, NFET, 0.42, 0.15) == pytest.approx(0.0554, rel=0.01)
    longer = models.threshold_sigma(constants, PFET, 1.0, 0.15, dl=0.1)
    assert longer == pytest.approx(5.5e-3 / (0.165 * 1.0) ** 0.5)
    with pytest.raises(models.ModelError, match="nokit"):
        models.threshold_sigma({"nokit": 1.0}, "nokit", 1.0, 0.15)


# The stage on inv_1

@pytest.fixture(scope="module")
def mc_build(small_library, tmp_path_factory):
    build = tmp_path_factory.mktemp("mc")
    shutil.copytree(small_library.parents[2] / "nominal", build / "nominal", ignore=shutil.ignore_patterns("runs"))
    cells_file = build / "cells.txt"
    cells_file.write_text(f"{INV}\n")
    doe.run_stage(grid="3x1", dl_levels="0,1,2", cells_path=cells_file, build_dir=build, workers=4)
    return build


def run_mc(build, node="dl=+1,dw=0", samples=6, seed=11, out=None):
    messages = []
    summary = mc.run_stage(node, samples=samples, seed=seed, grid="2x2", build_dir=build, out_dir=out,
                           workers=4, log=messages.append)
    print("\n".join(messages))
    return summary, messages


def test_node_runs_then_reuses(mc_build):
    first, _ = run_mc(mc_build)
    folder = mc_build / "mc" / "node_+1_0"
    samples = pd.read_csv(folder / "samples.csv")
    assert first["transients"] == 7 * 8 and sorted(samples["sample"].unique()) == list(range(6))
    assert sorted(samples["seed"].unique()) == list(range(11, 17))
    table = pd.read_csv(folder / "stats.csv")
    assert len(table) == 4 * 4 and (table["sigma"] > 0).all() and (table["n"] == 6).all()
    second, messages = run_mc(mc_build)
    assert second["transients"] == 0 and any("reusing" in message for message in messages)


def test_other_seed_or_count_is_refused(mc_build):
    run_mc(mc_build)
    with pytest.raises(StageError, match=r"node_0_0: --seed 12 is refused.*seed 11"):
        run_mc(mc_build, node="dl=0,dw=0", seed=12)
    with pytest.raises(StageError, match=r"node_\+2_0: --samples 8 is refused.*samples 6"):
        run_mc(mc_build, node="dl=+2,dw=0", samples=8)
    print(json.loads((mc_build / "mc" / "mc.json").read_text()))


def test_node_outside_the_doe_is_refused(mc_build, tmp_path):
    with pytest.raises(StageError, match="node_-1_0 is not a characterised node"):
        run_mc(mc_build, node="dl=-1,dw=0", out=tmp_path / "mc")


# Time step

def step_frames(candidate_scale=1.0, finer_scale=1.0, offset=0.0, samples=4):
    """Two paired runs of one made-up entry, the candidate's values scaled about the mean and shifted."""
    rows = {"candidate": [], "finer": []}
    for sample in range(samples):
        deviation = (sample - (samples - 1) / 2) * 1e-12
        for name, scale, shift in (("candidate", candidate_scale, offset), ("finer", finer_scale, 0.0)):
            rows[name].append({"cell": "made_up", "arc": "made_up__A__Y", "slew": 1e-9, "load": 5e-16,
                               "edge": "rise", "sample": sample, "delay": 100e-12 + scale * deviation + shift,
                               "transition": 50e-12 + scale * deviation + shift})
    return pd.DataFrame(rows["candidate"]), pd.DataFrame(rows["finer"])


@pytest.mark.parametrize("scale, holds", [(1.0049, True), (1.0051, False), (0.9951, True), (0.9949, False)])
def test_step_sigma_just_inside_and_past(scale, holds):
    candidate, finer = step_frames(candidate_scale=scale)
    comparison = sampling.step_comparison(candidate, finer)
    print(comparison[["column", "sigma_change", "sigma_share"]])
    assert comparison["holds"].all() == holds


@pytest.mark.parametrize("offset, holds", [(0.49e-12, True), (0.51e-12, False), (-0.51e-12, False)])
def test_step_mean_just_inside_and_past_its_share(offset, holds):
    candidate, finer = step_frames(offset=offset)
    comparison = sampling.step_comparison(candidate, finer).set_index("column")
    print(comparison[["mean_share"]])
    # 0.5 % of the 100 ps delay is 0.5 ps, past the 0.1 ps floor
    assert (comparison.loc["delay", "mean_share"] <= 1) == holds


@pytest.mark.parametrize("offset, holds", [(0.099e-12, True), (0.101e-12, False)])
def test_step_mean_just_inside_and_past_its_floor(offset, holds):
    candidate, finer = step_frames(offset=offset)
    for frame in (candidate, finer):
        frame["delay"] -= 99e-12
    comparison = sampling.step_comparison(candidate, finer).set_index("column")
    assert (comparison.loc["delay", "mean_share"] <= 1) == holds


# Whole multiples of 2^-41 s keep every sum, mean and square exact, so that a share of exactly 1
# can be reached. 0.5 % of 400 units rounds to exactly 2 units.
EXACT_UNIT = 2.0 ** -41
EXACT_MEAN = 400 * EXACT_UNIT


def exact_step_frames(offset=0.0, scale=1.0):
    """Five paired samples of one entry whose sample sigma is EXACT_UNIT, the candidate scaled and shifted."""
    rows = {"candidate": [], "finer": []}
    for sample, steps in enumerate((-1, -1, 0, 1, 1)):
        for name, value in (("candidate", EXACT_MEAN + scale * steps * EXACT_UNIT + offset),
                            ("finer", EXACT_MEAN + steps * EXACT_UNIT)):
            rows[name].append({"cell": "made_up", "arc": "made_up__A__Y", "slew": 1e-9, "load": 5e-16,
                               "edge": "rise", "sample": sample, "delay": value, "transition": value})
    return pd.DataFrame(rows["candidate"]), pd.DataFrame(rows["finer"])


@pytest.mark.parametrize("offset, holds", [(2 * EXACT_UNIT, True), (2 * EXACT_UNIT + 2.0 ** -50, False),
                                           (-2 * EXACT_UNIT, True), (-2 * EXACT_UNIT - 2.0 ** -50, False)])
def test_step_mean_exactly_at_its_limit_holds(offset, holds):
    candidate, finer = exact_step_frames(offset=offset)
    comparison = sampling.step_comparison(candidate, finer)
    print(comparison[["column", "mean", "mean_finer", "mean_share", "sigma_share"]].to_string())
    assert (comparison["mean_share"] == 1.0).all() == holds
    assert comparison["holds"].tolist() == [holds, holds]


@pytest.mark.parametrize("scale, holds", [(1 + 2.0 ** -7, True), (1 + 2.0 ** -7 + 2.0 ** -20, False),
                                          (1 - 2.0 ** -7, True), (1 - 2.0 ** -7 - 2.0 ** -20, False)])
def test_step_sigma_exactly_at_its_limit_holds(monkeypatch, scale, holds):
    # No float ratio of sigmas lies exactly 0.5 % from 1, so the limit is set to 2^-7 here
    # to reach a share of exactly 1.
    monkeypatch.setattr(sampling, "STEP_SIGMA_RELATIVE", 2.0 ** -7)
    candidate, finer = exact_step_frames(scale=scale)
    comparison = sampling.step_comparison(candidate, finer)
    print(comparison[["column", "sigma", "sigma_finer", "sigma_share", "mean_share"]].to_string())
    assert (comparison["sigma_share"] == 1.0).all() == holds
    assert comparison["holds"].tolist() == [holds, holds]


def test_step_worst_rows_in_both_orders():
    first, finer = step_frames(candidate_scale=1.004, offset=0.1e-12)
    second, _ = step_frames(candidate_scale=1.002, offset=0.3e-12)
    second["slew"] = 2e-9
    finer_second = finer.assign(slew=2e-9)
    for candidate, reference in ((pd.concat([first, second]), pd.concat([finer, finer_second])),
                                 (pd.concat([second, first]), pd.concat([finer_second, finer]))):
        worst_mean, worst_sigma = sampling.worst_step_rows(sampling.step_comparison(candidate, reference))
        assert worst_sigma["slew"] == 1e-9 and worst_sigma["sigma_share"] == pytest.approx(0.8, rel=1e-6)
        assert worst_mean["slew"] == 2e-9 and worst_mean["column"] == "transition"


def test_step_comparison_refuses_unpaired_or_garbled_runs():
    candidate, finer = step_frames()
    with pytest.raises(StageError, match="no sample 3"):
        sampling.step_comparison(candidate[candidate["sample"] != 3], finer)
    with pytest.raises(StageError, match="finer run has no column transition"):
        sampling.step_comparison(candidate, finer.drop(columns="transition"))
    with pytest.raises(StageError, match="without a value"):
        sampling.step_comparison(candidate.assign(delay=float("nan")), finer)
    with pytest.raises(StageError, match="twice"):
        sampling.step_comparison(pd.concat([candidate, candidate.iloc[:1]]), finer)
    flat = finer.assign(delay=100e-12)
    with pytest.raises(StageError, match="no spread"):
        sampling.step_comparison(candidate, flat)
    with pytest.raises(StageError, match="has 1 sample"):
        sampling.step_comparison(candidate.iloc[:1], finer.iloc[:1])
    with pytest.raises(StageError, match="no entry"):
        sampling.worst_step_rows(pd.DataFrame())


XNOR3 = "sky130_fd_sc_hd__xnor3_1"
STEP_ARC = "xnor3_1__B__X__A_0_C_1"


def test_chosen_step_holds_against_four_times_finer(kit, tmp_path):
    """xnor3_1 B to X at the slowest slew with the heaviest and the lightest load, and the fastest slew at a
    middle load, 20 samples at the chosen step and at four times finer, under the same seeds."""
    from observedsigma import arcs, cells, decks, runner
    from observedsigma.kit import Corner, KitLiberty

    corner = Corner.from_lib_name("tt_025C_1v80")
    kit_lib = KitLiberty(kit, "tt_025C_1v80", [XNOR3])
    thresholds = kit_lib.header.thresholds
    info = cells.characterise_logic(kit, [XNOR3], "tt_025C_1v80", tmp_path / "logic", 4, kit_lib)[XNOR3]
    info.arcs = [arc for arc in info.arcs if arc.name == STEP_ARC]
    arc = info.arcs[0]
    slews, loads = (sorted(float(value) for value in values)
                    for values in kit_lib.indices(XNOR3, arc.output, arc.input))
    entries = [(slews[-1], loads[-1]), (slews[-1], loads[0]), (slews[0], loads[len(loads) // 2])]
    runs = [(arc, decks.Point(slew, load, edge)) for slew, load in entries for edge in ("rise", "fall")]
    parameters, _ = models.write_parameters(kit, tmp_path)
    netlist, _ = models.write_text(tmp_path / "xnor3_1.sp", models.shifted_netlist(
        info.subckt, XNOR3, models.shifted_wrappers(models.read_fet_models(kit))))
    drives = {arc.name: arcs.drive_ohms(slews, loads)}
    common = (info, runs, parameters.resolve(), netlist.resolve(), corner, thresholds, drives)

    # the run without mismatch places each stop time
    finest = sampling.STEPS.finer(4)
    reference = sampling.sample_deck(*common, 11, 0, "reference", steps=finest)
    rows = runner.run_decks([reference], tmp_path / "reference", sampling.parse_sample, workers=1)[reference.name]
    edges = {(row["arc"], row["slew"], row["load"], row["edge"]): (row["delay"], row["transition"]) for row in rows}

    frames = {}
    for name, steps in (("chosen", sampling.STEPS), ("finer", finest)):
        deck_list = [sampling.sample_deck(*common, 11 + number, 1, f"{name}{number}", edges=edges, steps=steps)
                     for number in range(20)]
        results = runner.run_decks(deck_list, tmp_path / name, sampling.parse_sample, workers=4)
        frames[name] = pd.DataFrame([{"sample": number, **row} for number, deck in enumerate(deck_list)
                                     for row in results[deck.name]])
    comparison = sampling.step_comparison(frames["chosen"], frames["finer"])
    print(comparison[["slew", "load", "edge", "column", "mean_share", "sigma_change"]].to_string())
    worst_mean, worst_sigma = sampling.worst_step_rows(comparison)
    print(f"worst mean share {worst_mean['mean_share']:.2f}, worst sigma change "
          f"{worst_sigma['sigma_change'] * 100:+.2f} %")
    assert comparison["holds"].all()


# A failed sample run refuses the node for its cell alone

def made_decks(cells, samples):
    made = []
    for cell in cells:
        for number in [None, *range(samples)]:
            deck = sampling.SampleDeck(name=f"{cell}__{'reference' if number is None else f'sample{number}'}",
                                       text="", cell=cell, sample=number)
            made.append(deck)
    return made


def made_rows(deck):
    delay = 1e-10 if deck.sample is None else 1e-10 * (1 + 0.01 * (deck.sample + 1))
    return [{"cell": deck.cell, "arc": f"{deck.cell}__A__Y", "slew": 1e-11, "load": 5e-16, "edge": edge,
             "out_edge": "fall" if edge == "rise" else "rise", "delay": delay, "transition": 2 * delay}
            for edge in ("rise", "fall")]


def fake_runs(monkeypatch, failing, reason="ngspice exited 1"):
    def run(deck_list, run_dir, parse, workers=None, executor=None, keep_raw=False, progress=None, done=None,
            log=None):
        results = {deck.name: made_rows(deck) for deck in deck_list if deck.name not in failing}
        return results, {name: f"{name}: {reason}" for name in failing if name in {deck.name for deck in deck_list}}
    monkeypatch.setattr(mc.runner, "run_decks_allowing_failures", run)


@pytest.mark.parametrize("failing", [["cell_b__sample2"], ["cell_b__reference"], ["cell_b__sample0", "cell_b__sample3"]])
def test_a_failed_run_drops_its_cell_and_keeps_the_other(monkeypatch, tmp_path, failing):
    fake_runs(monkeypatch, failing)
    deck_list = made_decks(["cell_a", "cell_b"], 4)
    frame, reference, failed = mc.run_node_samples(deck_list, tmp_path, 11, 1, False, tmp_path / "done")
    print(failed)
    assert sorted(frame["cell"].unique()) == ["cell_a"] and sorted(reference["cell"].unique()) == ["cell_a"]
    assert sorted(frame["sample"].unique()) == [0, 1, 2, 3]
    assert list(failed) == ["cell_b"]
    assert failed["cell_b"].startswith(f"{len(failing)} of its 5 runs failed")
    assert f"{failing[0]}: ngspice exited 1" in failed["cell_b"]


def test_a_failed_run_in_every_cell_stops_the_node(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["cell_a__sample1", "cell_b__sample0"])
    with pytest.raises(StageError, match="every cell has a failed run: cell_a: 1 of its 5 runs failed"):
        mc.run_node_samples(made_decks(["cell_a", "cell_b"], 4), tmp_path, 11, 1, False, tmp_path / "done")


def test_the_fit_refuses_a_node_for_the_cell_whose_run_failed_there(mc_build, tmp_path):
    out = tmp_path / "mc"
    run_mc(mc_build, node="dl=0,dw=0", out=out)
    run_mc(mc_build, node="dl=+1,dw=0", out=out)
    # the cell's failure as mc records it, with its samples gone
    folder = out / "node_+1_0"
    summary = json.loads((folder / "summary.json").read_text())
    summary["failed_cells"] = {INV: "1 of its 7 runs failed, so its samples are not complete; the first, made up"}
    (folder / "summary.json").write_text(json.dumps(summary))
    table = pd.read_csv(folder / "stats.csv")
    table.iloc[0:0].to_csv(folder / "stats.csv", index=False)
    messages = []
    nominal_indices = json.loads((mc_build / "nominal" / "indices.json").read_text())
    _, record = fit.node_statistics(out, ["node_0_0", "node_+1_0"], nominal_indices, cells=[INV],
                                    log=messages.append)
    print("\n".join(messages))
    assert record["cells"][INV] == ["node_0_0"]
    assert "because 1 of its 7 runs failed" in record["refused"]["node_+1_0"][INV]


# A run that ends before a late output edge runs again out to its whole window

def windowed_deck(name, stops, whole):
    text = "* made deck\n" + "".join(f"alter @va[pwl] = [ 0 0 1 0 ]\ntran 4e-11 {stop:g} 0 4e-11\nwrite out.raw v(A)\n"
                                     for stop in stops)
    cell, _, kind = name.partition("__")
    sample = int(kind.removeprefix("sample")) if kind.startswith("sample") else None
    return sampling.SampleDeck(name=name, text=text, cell=cell, sample=sample, whole_stops=whole)


def test_the_whole_window_lengthens_each_run_at_the_same_step():
    deck = windowed_deck("cell_a__sample0", [1.907e-9, 2e-10], [3.3e-9, 1e-10])
    longer = sampling.whole_window(deck)
    print(longer.text)
    assert "tran 4e-11 3.3e-09 0 4e-11" in longer.text and "tran 4e-11 2e-10 0 4e-11" in longer.text
    assert longer.name == deck.name and longer.text.count("tran ") == 2 and deck.text != longer.text
    with pytest.raises(StageError, match="2 transients for 1 stop times"):
        sampling.whole_window(windowed_deck("cell_a__sample0", [1e-9, 2e-9], [3e-9]))


def late_runs(monkeypatch, late, also_long=()):
    """Decks in late fail while their first stop is short, and those in also_long fail either way."""
    ran = []

    def run(deck_list, run_dir, parse, workers=None, executor=None, keep_raw=False, progress=None, done=None,
            log=None):
        results, failures = {}, {}
        for deck in deck_list:
            ran.append((deck.name, "3.3e-09" in deck.text))
            if deck.name in also_long or (deck.name in late and "3.3e-09" not in deck.text):
                failures[deck.name] = f"{deck.name}: MeasureError: no rise crossing of 0.9 at or after 2.5e-11"
            else:
                results[deck.name] = made_rows(deck)
        return results, failures
    monkeypatch.setattr(sampling.runner, "run_decks_allowing_failures", run)
    return ran


def made_windowed(cells, samples):
    return [windowed_deck(deck.name, [1.9e-9], [3.3e-9]) for deck in made_decks(cells, samples)]


def test_a_late_edge_runs_again_and_the_node_keeps_its_cell(monkeypatch, tmp_path):
    ran = late_runs(monkeypatch, {"cell_b__sample2"})
    messages = []
    frame, reference, failed = mc.run_node_samples(made_windowed(["cell_a", "cell_b"], 4), tmp_path, 11, 1, False,
                                                   tmp_path / "done", log=messages.append)
    print("\n".join(messages))
    assert failed == {} and sorted(frame["cell"].unique()) == ["cell_a", "cell_b"]
    assert ran.count(("cell_b__sample2", True)) == 1 and len(ran) == 11
    assert any("1 deck ends a run before an output crossed" in line and "cell_b__sample2" in line
               for line in messages)


def test_a_late_edge_that_stays_late_drops_its_cell(monkeypatch, tmp_path):
    late_runs(monkeypatch, {"cell_b__sample2"}, also_long={"cell_b__sample2"})
    _, _, failed = mc.run_node_samples(made_windowed(["cell_a", "cell_b"], 4), tmp_path, 11, 1, False,
                                       tmp_path / "done")
    assert list(failed) == ["cell_b"] and "no rise crossing" in failed["cell_b"]


def test_the_check_s_sample_set_runs_a_late_edge_again_and_fails_on_any_other(monkeypatch, tmp_path):
    late_runs(monkeypatch, {"cell_a__sample1"})
    frame, _ = sampling.run_samples(made_windowed(["cell_a"], 4), tmp_path, 11)
    assert sorted(frame["sample"].unique()) == [0, 1, 2, 3]
    fake_runs(monkeypatch, ["cell_a__sample1"])
    with pytest.raises(runner.RunError, match="1 of 5 runs failed:\ncell_a__sample1: ngspice exited 1"):
        sampling.run_samples(made_windowed(["cell_a"], 4), tmp_path, 11)


# A node that serves no cell

def test_a_node_refused_for_every_cell_is_skipped_by_name(tmp_path):
    (tmp_path / "doe").mkdir()
    (tmp_path / "doe" / "doe.json").write_text(json.dumps({
        "nodes": ["node_0_0", "node_+1_0"], "refused": {"node_+1_-1": ["a made-up current that moves the wrong way"]},
        "dl_step": 0.1, "dw_step": 0.1, "cells": [INV]}))
    messages = []
    assert mc.run_stage("dl=+1,dw=-1", build_dir=tmp_path, log=messages.append) is None
    print("\n".join(messages))
    assert messages == ["mc: node_+1_-1 serves no cell, because the DoE refused it for every cell (a made-up current "
                        "that moves the wrong way), so it is skipped"]
    assert not (tmp_path / "mc").exists()

    # a node that the grid does not hold is still refused
    with pytest.raises(StageError, match=r"node_\+2_0 is not a characterised node"):
        mc.run_stage("dl=+2,dw=0", build_dir=tmp_path, log=messages.append)
