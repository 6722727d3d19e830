# Statistical arc lists
import json
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

import test_fit as made
from observedsigma import fit, liberty, mc, paths, predict, sampling, stage, tables
from observedsigma.cells import CellArc
from observedsigma.decks import Point
from observedsigma.kit import Corner, Kit, KitLiberty
from observedsigma.stage import StageError

EVERY_ARC = [arc[0] for arc in made.ARCS]
CI_ARCS = Path(__file__).resolve().parent.parent / "cells" / "ci_arcs.txt"


def write_list(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def doe_record(arc_list=None):
    return {"arc_list": arc_list, "every_arc": list(EVERY_ARC)}


# reading a list

def test_list_reads_names_in_order_past_comments_and_blank_lines(tmp_path):
    path = write_list(tmp_path / "arcs.txt", ["# chosen arcs", "", "nand2_1__B__Y__A_1  # the B arc",
                                              "inv_1__A__Y"])
    assert stage.read_arc_list(path, EVERY_ARC) == ["nand2_1__B__Y__A_1", "inv_1__A__Y"]


def test_missing_list_is_refused_with_its_name(tmp_path):
    with pytest.raises(StageError, match="the arc list .*nothere.txt is missing"):
        stage.read_arc_list(tmp_path / "nothere.txt", EVERY_ARC)


def test_misspelt_name_is_refused_with_its_name(tmp_path):
    path = write_list(tmp_path / "arcs.txt", ["inv_1__A__Y", "nand2_1__A__Y__B_0"])
    with pytest.raises(StageError, match="line 2: nand2_1__A__Y__B_0 is no arc of the build's cells"):
        stage.read_arc_list(path, EVERY_ARC)


def test_name_given_twice_is_refused_with_its_name(tmp_path):
    path = write_list(tmp_path / "arcs.txt", ["inv_1__A__Y", "nand2_1__A__Y__B_1", "inv_1__A__Y"])
    with pytest.raises(StageError, match=r"line 3: inv_1__A__Y is listed twice \(first on line 1\)"):
        stage.read_arc_list(path, EVERY_ARC)


@pytest.mark.parametrize("lines, message", [(["# nothing", ""], "names no arc"),
                                             (["inv_1__A__Y nand2_1__A__Y__B_1"], "is not one arc name")])
def test_empty_or_garbled_list_is_refused(tmp_path, lines, message):
    with pytest.raises(StageError, match=message):
        stage.read_arc_list(write_list(tmp_path / "arcs.txt", lines), EVERY_ARC)


def test_ci_list_names_the_architecture_seven_arcs():
    xnor = ["xnor3_1__C__X__A_0_B_0", "xnor3_1__A__X__B_1_C_0", "xnor3_1__B__X__A_0_C_1", "xnor3_1__B__X__A_1_C_0"]
    every = ["inv_1__A__Y", "nand2_1__A__Y__B_1", "nand2_1__B__Y__A_1"] + xnor + ["xnor3_1__A__X__B_0_C_0"]
    names = stage.read_arc_list(CI_ARCS, every)
    assert sorted(names) == sorted(every[:-1])


# the build's list against a stage's own

def test_equal_list_in_another_order_is_taken(tmp_path):
    path = write_list(tmp_path / "arcs.txt", ["nand2_1__A__Y__B_1", "inv_1__A__Y"])
    record = doe_record(["inv_1__A__Y", "nand2_1__A__Y__B_1"])
    assert stage.held_arc_list(record, "doe.json", path, "mc") == ["inv_1__A__Y", "nand2_1__A__Y__B_1"]
    assert stage.held_arc_list(doe_record(), "doe.json", None, "mc") is None


def test_another_list_is_refused_naming_the_difference_both_ways(tmp_path):
    record = doe_record(["inv_1__A__Y", "nand2_1__A__Y__B_1"])
    adds = write_list(tmp_path / "adds.txt", ["inv_1__A__Y", "nand2_1__A__Y__B_1", "nand2_1__B__Y__A_1"])
    with pytest.raises(StageError, match=r"it adds nand2_1__B__Y__A_1$"):
        stage.held_arc_list(record, "doe.json", adds, "mc at node_0_0")
    lacks = write_list(tmp_path / "lacks.txt", ["inv_1__A__Y"])
    with pytest.raises(StageError, match=r"it lacks nand2_1__A__Y__B_1$"):
        stage.held_arc_list(record, "doe.json", lacks, "mc at node_0_0")


def test_no_list_against_a_build_list_and_the_reverse_are_refused(tmp_path):
    with pytest.raises(StageError, match=r"every arc \(no --arcs\) is refused.*it adds nand2_1__B__Y__A_1"):
        stage.held_arc_list(doe_record(["inv_1__A__Y", "nand2_1__A__Y__B_1"]), "doe.json", None, "predict")
    path = write_list(tmp_path / "arcs.txt", ["inv_1__A__Y"])
    with pytest.raises(StageError, match=r"build's statistical arcs are every arc.*it lacks nand2_1__A__Y__B_1"):
        stage.held_arc_list(doe_record(), "doe.json", path, "predict")


def test_record_without_the_arcs_is_refused_for_a_list(tmp_path):
    path = write_list(tmp_path / "arcs.txt", ["inv_1__A__Y"])
    with pytest.raises(StageError, match="holds no record of the build's arcs"):
        stage.held_arc_list({}, "doe.json", path, "mc")


def test_mc_refuses_another_list_before_it_fixes_its_seed(tmp_path):
    build = tmp_path / "build"
    (build / "doe").mkdir(parents=True)
    record = {**doe_record(["inv_1__A__Y"]), "nodes": ["node_0_0"], "refused": {}, "dl_step": 0.1, "dw_step": 0.1}
    (build / "doe" / "doe.json").write_text(json.dumps(record))
    with pytest.raises(StageError, match="mc at node_0_0: every arc .*it adds nand2_1__A__Y__B_1, nand2_1__B__Y__A_1"):
        mc.run_stage("dl=0,dw=0", samples=20, build_dir=build)
    assert not (build / "mc" / "mc.json").exists()


# runs on the listed arcs

def made_arcs():
    inv = CellArc(made.INV, "A", "Y", (), "negative_unate")
    nand_a = CellArc(made.NAND, "A", "Y", (("B", 1),), "negative_unate")
    nand_b = CellArc(made.NAND, "B", "Y", (("A", 1),), "negative_unate")
    return inv, nand_a, nand_b


def test_runs_keep_only_the_listed_arcs_and_drop_a_cell_without_one():
    inv, nand_a, nand_b = made_arcs()
    point = Point(1e-11, 5e-16, "rise")
    runs = {made.INV: [(inv, point)], made.NAND: [(nand_a, point), (nand_b, point)]}
    keep = sampling.listed_runs
    assert keep(runs, None) == runs
    assert keep(runs, ["nand2_1__B__Y__A_1"]) == {made.NAND: [(nand_b, point)]}
    assert keep(runs, {"inv_1__A__Y", "nand2_1__A__Y__B_1"}) == {made.INV: [(inv, point)],
                                                                 made.NAND: [(nand_a, point)]}


# a made-up build with a list

@pytest.fixture(scope="module")
def listed_build(tmp_path_factory):
    """The made-up build of the fit tests, with the list inv_1 A to Y and nand2_1 A to Y."""
    build = made.write_build(tmp_path_factory.mktemp("listed_build") / "build",
                             KitLiberty(Kit.find(), made.LIB, [made.INV]).header,
                             {"every_arc": EVERY_ARC, "arc_list": ["inv_1__A__Y", "nand2_1__A__Y__B_1"]},
                             {"arcs": sorted(EVERY_ARC)})
    write_list(build / "arcs.txt", ["inv_1__A__Y", "nand2_1__A__Y__B_1"])
    return build


def copied(build, tmp_path):
    target = tmp_path / "build"
    shutil.copytree(build, target)
    return target


def drop_arc(build, node, arc):
    path = build / "mc" / node / "stats.csv"
    frame = pd.read_csv(path, keep_default_na=False)
    assert (frame["arc"] == arc).any()
    frame[frame["arc"] != arc].to_csv(path, index=False)


def test_node_lacking_a_listed_arc_is_refused_for_that_cell_alone(listed_build, tmp_path):
    build = copied(listed_build, tmp_path)
    drop_arc(build, "node_+1_-1", "nand2_1__A__Y__B_1")
    lines = []
    record = fit.run_stage(build, log=lines.append)["statistics"]
    print("\n".join(lines))
    assert record["refused"] == {"node_+1_-1": {made.NAND: record["refused"]["node_+1_-1"][made.NAND]}}
    assert "nand2_1__A__Y__B_1" in record["refused"]["node_+1_-1"][made.NAND]
    assert "node_+1_-1" not in record["cells"][made.NAND] and "node_+1_-1" in record["cells"][made.INV]

    # the check point lies in a square of node_+1_-1, so nand2_1 is left out there by name
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build, arcs_path=build / "arcs.txt")
    written = liberty.read_library(path)
    comment = path.read_text().splitlines()[0]
    print(comment)
    assert list(written.cells) == [made.INV]
    assert ("left out whole, because the node node_+1_-1 of the point's grid square holds no complete Monte Carlo "
            "samples of it") in comment
    assert comment.endswith(f": {made.NAND} */") or f": {made.NAND}" in comment


def test_node_holding_an_arc_that_its_manifest_does_not_run_is_refused(listed_build, tmp_path):
    build = copied(listed_build, tmp_path)
    path = build / "mc" / "node_0_0" / "manifest.json"
    manifest = json.loads(path.read_text())
    manifest["arcs"].remove("nand2_1__B__Y__A_1")
    path.write_text(json.dumps(manifest))
    with pytest.raises(StageError, match="node_0_0 is refused: its samples hold nand2_1__B__Y__A_1"):
        fit.run_stage(build, log=lambda line: None)


def test_node_lacking_an_arc_off_the_list_serves_every_cell(listed_build, tmp_path):
    build = copied(listed_build, tmp_path)
    drop_arc(build, "node_+1_-1", "nand2_1__B__Y__A_1")
    record = fit.run_stage(build, log=lambda line: None)["statistics"]
    assert record["refused"] == {}
    assert record["cells"][made.NAND] == record["nodes"]


def test_lvf_goes_on_listed_arcs_and_the_comment_names_the_rest(listed_build, tmp_path):
    build = copied(listed_build, tmp_path)
    fit.run_stage(build, log=lambda line: None)
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build, arcs_path=build / "arcs.txt")
    comment = path.read_text().splitlines()[0]
    print(comment)
    library = liberty.read_library(path)
    arcs = {(arc.related_pin, arc.when): arc for arc in library.cells[made.NAND].pin("Y").arcs}
    sigma = liberty.SIGMA_TABLES["cell_rise"]
    assert sigma in arcs[("A", "B")].tables and sigma in arcs[("A", "")].tables
    assert sigma not in arcs[("B", "A")].tables and sigma not in arcs[("B", "")].tables
    assert sigma in library.cells[made.INV].pin("Y").arcs[0].tables
    assert "and none on these, because they or a side state of their default group are off it: " \
           "nand2_1__B__Y__A_1, nand2_1 B to Y negative_unate default" in comment
    for table in liberty.TABLES:
        assert arcs[("B", "A")].tables[table].shape == (3, 3)


def test_library_for_use_leaves_out_arcs_off_the_list(listed_build, tmp_path):
    build = copied(listed_build, tmp_path)
    fit.run_stage(build, log=lambda line: None)
    pending = write_list(tmp_path / "pending", ["left-out:nand2_1__A__Y__B_1:change misses 1 of 16 entries"])
    path = predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build, arcs_path=build / "arcs.txt", left_out_path=pending)
    comment = path.read_text().splitlines()[0]
    print(comment)

    # nand2_1 loses A to Y to its row and B to Y to the list, so its pins have no arc and it goes whole
    library = liberty.read_library(path)
    assert list(library.cells) == [made.INV]
    assert "because they are not on the arc list, so no gate judged their sigma: nand2_1__B__Y__A_1" in comment
    assert "because their sigma missed the check: nand2_1__A__Y__B_1" in comment
    assert f"left out whole, because a pin lost every arc: {made.NAND}" in comment
    summary = json.loads(path.with_suffix(".json").read_text())
    assert summary["off_list"] == ["nand2_1__B__Y__A_1"] and summary["arc_list"] == ["inv_1__A__Y",
                                                                                     "nand2_1__A__Y__B_1"]


def test_predict_refuses_another_list_and_a_fit_made_on_another(listed_build, tmp_path):
    build = copied(listed_build, tmp_path)
    fit.run_stage(build, log=lambda line: None)
    with pytest.raises(StageError, match=r"predict: every arc \(no --arcs\) is refused.*adds nand2_1__B__Y__A_1"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build)
    summary_path = build / "doe" / "doe.json"
    summary = json.loads(summary_path.read_text())
    summary["arc_list"] = ["inv_1__A__Y"]
    summary_path.write_text(json.dumps(summary))
    write_list(build / "one.txt", ["inv_1__A__Y"])
    with pytest.raises(StageError, match="the fit was made on another arc list"):
        predict.run_stage("dl=0.4,dw=-0.7", tmp_path / "lvf", build, arcs_path=build / "one.txt")

    # NLDM tables carry no sigma, so they take no list
    assert predict.run_stage("dl=1,dw=1", tmp_path / "nldm", build, mode="nldm").is_file()


# default groups

def side_arc(when, sense, delay, sigma=None):
    base = np.full((3, 3), delay)
    found = {name: base.copy() for name in liberty.TABLES}
    if sigma is not None:
        found.update({liberty.SIGMA_TABLES[name]: np.full((3, 3), sigma) for name in liberty.TABLES})
    return liberty.Arc("C", sense, when, when, np.array(made.SLEWS), np.array(made.LOADS), found)


@pytest.mark.parametrize("listed_first", [True, False])
def test_default_group_with_one_unlisted_state_takes_no_sigma(listed_first):
    listed, unlisted = side_arc("!A&!B", "negative_unate", 50e-12, 2e-12), side_arc("A&B", "negative_unate", 60e-12)
    members = [listed, unlisted] if listed_first else [unlisted, listed]
    default = tables.with_default_arcs(members)[-1]
    assert default.when == ""
    assert not set(liberty.SIGMA_TABLES.values()) & set(default.tables)
    assert np.all(default.tables["cell_rise"] == 60e-12)


def test_default_group_of_listed_states_keeps_the_slowest_state_sigma():
    first, second = side_arc("!A&!B", "negative_unate", 50e-12, 2e-12), side_arc("A&B", "negative_unate", 60e-12, 3e-12)
    for members in ([first, second], [second, first]):
        default = tables.with_default_arcs(members)[-1]
        assert np.all(default.tables[liberty.SIGMA_TABLES["cell_rise"]] == 3e-12)


# path sigma chains

def test_sigma_chain_enters_each_cell_at_its_first_arc_with_sigma():
    cells = {}
    for name in ("cell0", "cell1"):
        arcs = [paths.LibraryArc("A", "Y", {"B": 1}, "negative_unate", False),
                paths.LibraryArc("B", "Y", {"A": 1}, "negative_unate", True)]
        cells[name] = paths.LibraryCell(name, ["A", "B"], ["Y"], arcs)
    library = paths.Library(Path("fake.lib"), Corner.from_lib_name(made.LIB), cells)
    assert {stage.input for stage in paths.default_paths(library)[0].stages} == {"A"}
    assert {stage.input for stage in paths.default_paths(library, sigma=True)[0].stages} == {"B"}
    cells["cell1"].arcs[1].sigma = False
    with pytest.raises(paths.PathError, match="cell1 has no timing arc with sigma tables"):
        paths.default_paths(library, sigma=True)


def test_predicted_default_group_with_one_listed_state_is_written_without_sigma_and_named():
    xnor = "sky130_fd_sc_hd__xnor3_1"
    slews, loads = np.array(made.SLEWS), np.array(made.LOADS)
    states = [("!A&!B", "negative_unate"), ("A&B", "negative_unate"), ("!A&B", "positive_unate"),
              ("A&!B", "positive_unate")]
    arcs = [side_arc(when, sense, 50e-12) for when, sense in states]
    nominal_cell = liberty.Cell(xnor, 18.77, [
        # C alone is an input here, so that no pin is left without an arc
        liberty.Pin("C", "input", capacitance=2e-15, rise_capacitance=2e-15, fall_capacitance=2e-15),
        liberty.Pin("X", "output", function="!(A^B^C)", max_capacitance=made.LOADS[-1],
                    arcs=tables.with_default_arcs(arcs))], dict(made.SUPPLIES))
    nominal = type("Nominal", (), {"cells": {xnor: nominal_cell}, "path": Path("made_up.lib")})()
    names = ["xnor3_1__C__X__A_0_B_0", "xnor3_1__C__X__A_1_B_1", "xnor3_1__C__X__A_0_B_1", "xnor3_1__C__X__A_1_B_0"]

    # every arc gets tables, the listed one alone gets sigma, and the slower unlisted state sets the default
    values = {(xnor, name, table): (slews, loads, np.full((3, 3), 50e-12 + 5e-12 * number))
              for number, name in enumerate(names) for table in liberty.TABLES}
    sigmas = {(xnor, names[0], table): (slews, loads, np.full((3, 3), 2e-12)) for table in liberty.TABLES}
    capacitances = {(xnor, pin, table): 2e-15 for pin in "ABC" for table in ("rise_capacitance", "fall_capacitance")}
    without = []
    written = predict.predicted_cells(nominal, [xnor], values, capacitances, sigmas, listed={names[0]},
                                      without_sigma=without)
    print("written without sigma:", without)
    sigma = liberty.SIGMA_TABLES["cell_rise"]
    found = {(arc.when, arc.timing_sense): arc for arc in written[0].pin("X").arcs}
    assert sigma in found[("!A&!B", "negative_unate")].tables
    assert sigma not in found[("", "negative_unate")].tables and sigma not in found[("", "positive_unate")].tables
    assert without == names[1:] + ["xnor3_1 C to X negative_unate default", "xnor3_1 C to X positive_unate default"]
    assert found[("", "negative_unate")].tables["cell_rise"] == pytest.approx(np.full((3, 3), 55e-12), rel=1e-12)
