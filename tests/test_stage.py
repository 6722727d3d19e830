# Reuse of finished runs
import json
import os
import shutil

import pytest

from observedsigma import nominal, stage

LIB = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__inv_1"
COPIED = "libs.tech/combined/continuous/parameters_fet_tt.spice"


def link_tree(source, target, copied):
    """Links to every file of the kit, except real copies of the paths in copied."""
    target.mkdir(parents=True, exist_ok=True)
    for entry in source.iterdir():
        inside = [path.relative_to(entry.name) for path in copied if path.parts[0] == entry.name]
        if entry.name in {path.as_posix() for path in copied}:
            shutil.copyfile(entry, target / entry.name)
        elif inside:
            link_tree(entry, target / entry.name, inside)
        else:
            (target / entry.name).symlink_to(entry)


@pytest.fixture(scope="module")
def kit_copy(tmp_path_factory, kit):
    from pathlib import PurePosixPath
    root = tmp_path_factory.mktemp("pdk")
    print(f"linking the kit into {root}, with its own copy of {COPIED}")
    link_tree(kit.root, root / kit.name, [PurePosixPath(COPIED)])
    assert not (root / kit.name / COPIED).is_symlink()
    return root


@pytest.fixture(scope="module")
def first_run(tmp_path_factory, kit_copy):
    build = tmp_path_factory.mktemp("stage")
    cells_file = build / "cells.txt"
    cells_file.write_text(f"{CELL}\n")
    messages = []
    print(f"first nominal run of {CELL}")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(kit_copy))
        path = nominal.run_stage(cells_file, LIB, build_dir=build, workers=4, log=messages.append)
    return build, cells_file, path, messages


@pytest.fixture
def finished(first_run, kit_copy, monkeypatch):
    """A build whose last run was made with the settings in force, and a rerun that returns its log."""
    build, cells_file, _, _ = first_run
    monkeypatch.setenv("PDK_ROOT", str(kit_copy))

    def rerun():
        messages = []
        nominal.run_stage(cells_file, LIB, build_dir=build, workers=4, log=messages.append)
        print("\n".join(messages[:3]))
        return messages

    rerun()
    return build, rerun


def simulated(messages):
    return any(message.startswith("nominal: round 0") for message in messages)


def reused(messages):
    return any("reusing the finished run" in message for message in messages)


def test_first_run_simulates(first_run):
    _, _, path, messages = first_run
    assert path.is_file()
    assert simulated(messages)


def test_same_settings_reuse_the_finished_run(finished):
    _, rerun = finished
    messages = rerun()
    assert reused(messages) and not simulated(messages)


@pytest.mark.parametrize("field", ["steps"])
def test_changed_manifest_field_runs_again(finished, field):
    build, rerun = finished
    manifest = build / "nominal" / "manifest.json"
    fields = json.loads(manifest.read_text())
    fields[field] = "changed"
    manifest.write_text(json.dumps(fields))
    messages = rerun()
    assert simulated(messages) and not reused(messages)


def test_changed_byte_of_a_kit_model_file_runs_again(finished, kit_copy):
    _, rerun = finished
    path = kit_copy / "sky130A" / COPIED
    text = path.read_bytes()
    first = text.index(b"*")
    print(f"changing byte {first + 1} of {path}")
    path.write_bytes(text[:first + 1] + (b"x" if text[first + 1:first + 2] != b"x" else b"y") + text[first + 2:])
    messages = rerun()
    assert simulated(messages) and not reused(messages)


def test_tightened_bound_runs_again(finished, monkeypatch):
    _, rerun = finished
    print("tightening the arc bound from 5 % to 4.5 %")
    monkeypatch.setattr(nominal, "ARC_ERROR_PCT", 4.5)
    messages = rerun()
    assert simulated(messages) and not reused(messages)


def test_changed_ngspice_version_runs_again(finished, monkeypatch, tmp_path):
    _, rerun = finished
    real = shutil.which("ngspice")
    wrapper = tmp_path / "bin" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'#!/bin/sh\nif [ "$1" = "-v" ]; then\n  "{real}" -v | sed "s/ngspice-/ngspice-rebuilt-/"\n'
                       f'  exit 0\nfi\nexec "{real}" "$@"\n')
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{wrapper.parent}{os.pathsep}{os.environ['PATH']}")
    print(f"ngspice -v now says: {stage.ngspice_version().splitlines()[1]}")
    assert "rebuilt" in stage.ngspice_version()
    messages = rerun()
    assert simulated(messages) and not reused(messages)


# Manifest helpers

def test_included_files_follow_every_include(tmp_path):
    (tmp_path / "deep").mkdir()
    (tmp_path / "deep" / "last.spice").write_text("* last\n")
    (tmp_path / "middle.spice").write_text('* middle\n.lib "deep/last.spice" tt\n')
    (tmp_path / "top.sp").write_text(f'* top\n.include "{tmp_path / "middle.spice"}"\n.inc middle.spice\n')
    found = stage.included_files(tmp_path / "top.sp")
    print([path.name for path in found])
    assert [path.name for path in found] == ["top.sp", "middle.spice", "last.spice"]

    print("a missing include fails")
    (tmp_path / "broken.sp").write_text('.include "nowhere.spice"\n')
    with pytest.raises(stage.StageError, match="nowhere.spice"):
        stage.included_files(tmp_path / "broken.sp")


def test_file_digests_change_with_one_byte(tmp_path):
    (tmp_path / "child.spice").write_text(".param a=1\n")
    (tmp_path / "top.sp").write_text(".include child.spice\n")
    before = stage.file_digests([tmp_path / "top.sp"])
    (tmp_path / "child.spice").write_text(".param a=2\n")
    after = stage.file_digests([tmp_path / "top.sp"])
    assert sorted(before) == sorted(after) and before != after


def test_a_copy_elsewhere_has_the_same_digests(monkeypatch, tmp_path):
    # the same project at two places, each deck naming its own build by absolute path
    fields = {}
    for place in ("first", "second"):
        root = tmp_path / place
        (root / "build").mkdir(parents=True)
        (root / "build" / "child.spice").write_text(".param a=1\n")
        (root / "build" / "top.sp").write_text(f'.include "{root / "build" / "child.spice"}"\n')
        monkeypatch.chdir(root)
        deck = f'.include "{(root / "build" / "top.sp").resolve()}"\n'
        fields[place] = (stage.file_digests([root / "build" / "top.sp"]),
                         stage.digest(stage.portable(deck)))
    print(fields["first"][0])
    assert fields["first"] == fields["second"]
    assert all(key.startswith("<root>/build/") for key in fields["first"][0])

    print("a copy with one byte changed differs")
    (tmp_path / "second" / "build" / "child.spice").write_text(".param a=2\n")
    assert stage.file_digests([tmp_path / "second" / "build" / "top.sp"]) != fields["first"][0]


def test_ngspice_version_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(stage.StageError, match="not on PATH"):
        stage.ngspice_version()


def test_ngspice_version_without_a_version_fails(tmp_path):
    program = tmp_path / "fake-ngspice"
    program.write_text("#!/bin/sh\necho hello\n")
    program.chmod(0o755)
    with pytest.raises(stage.StageError, match="without a version"):
        stage.ngspice_version(str(program))


def test_start_run_clears_the_manifest_and_outputs(tmp_path):
    stage.write_manifest(tmp_path / "manifest.json", {"stage": "made_up"})
    (tmp_path / "points.csv").write_text("slew\n")
    assert stage.reusable(tmp_path, {"stage": "made_up"}, ["points.csv"])
    stage.start_run(tmp_path, ["points.csv"])
    assert not (tmp_path / "manifest.json").exists() and not (tmp_path / "points.csv").exists()
    assert not stage.reusable(tmp_path, {"stage": "made_up"}, ["points.csv"])


def test_subset_cells(kit, tmp_path):
    available = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert stage.subset_cells(available, None, kit, "a made-up run") == available
    chosen = tmp_path / "chosen.txt"
    chosen.write_text("sky130_fd_sc_hd__nand2_1\n")
    assert stage.subset_cells(available, chosen, kit, "a made-up run") == ["sky130_fd_sc_hd__nand2_1"]
    chosen.write_text("sky130_fd_sc_hd__nand2_1\nsky130_fd_sc_hd__buf_1\n")
    with pytest.raises(stage.StageError, match="buf_1 of .* is not in a made-up run"):
        stage.subset_cells(available, chosen, kit, "a made-up run")


# cells that a point serves

NINE = [f"node_{dl}_{dw}".replace("_+0", "_0").replace("_-0", "_0") for dl in ("0", "+1", "+2")
        for dw in ("-1", "0", "+1")]
SEVEN = [node for node in NINE if node not in ("node_+1_-1", "node_+2_-1")]
EIGHT = [node for node in NINE if node != "node_+1_-1"]
SERVED_FIT = {
    "cells": ["a2111oi_1", "fa_1", "xnor3_1"],
    "levels": {"dl": [0, 1, 2], "dw": [-1, 0, 1]},
    "nodes": NINE,
    "cell_nodes": {"a2111oi_1": NINE, "fa_1": SEVEN, "xnor3_1": NINE},
    "no_freedom": {},
    "statistics": {"refused": {"node_+1_-1": {"xnor3_1": "2 of 20 samples missing"}}},
    "sigma": {"forms": {
        "a2111oi_1": {"form": "quadratic", "nodes": NINE, "reason": None},
        "fa_1": {"form": None, "nodes": SEVEN, "reason": "it has Monte Carlo samples at 7 of the grid's 9 nodes"},
        "xnor3_1": {"form": None, "nodes": EIGHT, "reason": "it has Monte Carlo samples at 8 of the grid's 9 nodes"},
    }},
}


def test_a_cell_is_served_only_where_its_square_and_form_hold_it():
    found = stage.served_cells(SERVED_FIT, 0.4, -0.7)
    print(found)
    assert found["a2111oi_1"] is None
    assert found["fa_1"] == "the DoE refused the node node_+1_-1 of the point's grid square for it"
    assert found["xnor3_1"].startswith("the node node_+1_-1 of the point's grid square holds no complete Monte "
                                       "Carlo samples of it")
    assert "2 of 20 samples missing" in found["xnor3_1"]

    # NLDM alone needs the DoE's nodes, not the samples
    tables_only = stage.served_cells(SERVED_FIT, 0.4, -0.7, statistics=False)
    assert tables_only["xnor3_1"] is None and tables_only["fa_1"] is not None

    # in a square of accepted nodes, a cell without a form is left out with its form's reason
    found = stage.served_cells(SERVED_FIT, 0.5, 0.5)
    assert found["fa_1"] == "it has Monte Carlo samples at 7 of the grid's 9 nodes" and found["a2111oi_1"] is None
    assert stage.served_cells(SERVED_FIT, 0.5, 0.5, statistics=False)["fa_1"] is None


@pytest.mark.parametrize("point, square", [
    ((0.0, -0.5), "node_+1_-1"),        # the first line takes the first square
    ((1.0, 0.0), "node_+1_-1"),         # an inner line takes the square below
    ((1.0, 0.001), None),
    ((2.0, 1.0), None),
])
def test_a_point_on_a_grid_line_takes_one_square(point, square):
    found = stage.served_cells(SERVED_FIT, *point, statistics=False)["fa_1"]
    print(f"{point}: {found}")
    assert (found is None) if square is None else (square in found)


@pytest.mark.parametrize("point", [(2.01, 0.0), (-0.01, 0.0), (1.0, 1.01), (1.0, -1.2)])
def test_a_point_outside_the_grid_is_refused(point):
    with pytest.raises(stage.StageError, match="outside the characterised levels"):
        stage.served_cells(SERVED_FIT, *point)


def test_a_cell_without_a_residual_degree_of_freedom_is_never_served():
    fit = dict(SERVED_FIT, no_freedom={"a2111oi_1": "6 nodes for 6 terms"})
    assert stage.served_cells(fit, 0.5, 0.5)["a2111oi_1"] == "6 nodes for 6 terms"


# left-out rows under their own key

def test_each_build_reads_the_left_out_rows_of_its_own_key(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("left-out:inv_1__A__Y:change        misses 1 of 36 entries\n"
                      "mission-left-out:inv_1__A__Y:sigma  misses 2 of 40 entries\n"
                      "mission-left-out:a2111oi_1__A1__Y__A2_1_B1_0_C1_0_D1_0:change  misses 1 of 36 entries\n"
                      "mission:six-cell-run  not run\n")
    assert stage.read_left_out(listed) == {"inv_1__A__Y": {"change": "misses 1 of 36 entries"}}
    scoped = stage.read_left_out(listed, "mission-left-out")
    print(scoped)
    assert scoped == {"inv_1__A__Y": {"sigma": "misses 2 of 40 entries"},
                      "a2111oi_1__A1__Y__A2_1_B1_0_C1_0_D1_0": {"change": "misses 1 of 36 entries"}}


@pytest.mark.parametrize("key", ["", "Left-out", "left out", "left-out:", "-left"])
def test_a_garbled_left_out_key_is_refused(tmp_path, key):
    listed = tmp_path / "pending"
    listed.write_text("left-out:inv_1__A__Y:change  misses 1 of 36 entries\n")
    with pytest.raises(stage.StageError, match="left-out key"):
        stage.read_left_out(listed, key)


def test_a_row_of_the_key_without_its_gate_is_refused(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("mission-left-out:inv_1__A__Y  misses 1 of 36 entries\n")
    with pytest.raises(stage.StageError, match="line 1: a left-out row reads mission-left-out:<arc>:<gate>"):
        stage.read_left_out(listed, "mission-left-out")


def test_the_command_line_default_key_is_the_stages():
    from observedsigma import cli
    parser = cli.parser()
    for command in (["predict", "--at", "dl=0,dw=0"], ["check", "--at", "dl=0,dw=0"]):
        assert parser.parse_args(command).left_out_key == stage.LEFT_OUT_KEY


def test_the_project_pending_list_reads_under_both_builds_keys():
    from pathlib import Path
    listed = Path(__file__).parents[1] / "signoff" / "pending"
    ci_rows = stage.read_left_out(listed)
    mission_rows = stage.read_left_out(listed, "mission-left-out")
    print(sorted(ci_rows), sorted(mission_rows))
    assert ci_rows and mission_rows
    # every row names an arc of the build's cells and gives the run that measured it
    for rows, cells in ((ci_rows, {"inv_1", "nand2_1", "xnor3_1"}),
                        (mission_rows, {"clkbuf_8", "a2111oi_1", "o22ai_4", "mux2i_2", "xnor3_1", "inv_1",
                                        "nand2_1"})):
        for arc, gates in rows.items():
            assert arc.split("__")[0] in cells
            assert all("observedsigma check --at dl=0.4,dw=-0.7 --samples 200" in reason for reason in gates.values())
