# Nominal stage reuse of finished runs
import json

import pytest

from observedsigma import nominal

LIB = "tt_025C_1v80"


@pytest.fixture(scope="module")
def first_run(tmp_path_factory, kit):
    build = tmp_path_factory.mktemp("stage")
    cells_file = build / "cells.txt"
    cells_file.write_text("sky130_fd_sc_hd__inv_1\n")
    messages = []
    print("first nominal run of inv_1")
    path = nominal.run_stage(cells_file, LIB, build_dir=build, workers=4, log=messages.append)
    return build, cells_file, path, messages


def rerun(build, cells_file):
    messages = []
    nominal.run_stage(cells_file, LIB, build_dir=build, workers=4, log=messages.append)
    return messages


def test_first_run_simulates(first_run):
    _, _, path, messages = first_run
    assert path.is_file()
    assert any(message.startswith("nominal: round 0") for message in messages)


def test_same_settings_reuse_the_finished_run(first_run):
    build, cells_file, _, _ = first_run
    messages = rerun(build, cells_file)
    print("\n".join(messages))
    assert any("reusing the finished run" in message for message in messages)
    assert not any(message.startswith("nominal: round") for message in messages)


@pytest.mark.parametrize("field", ["models", "steps"])
def test_changed_manifest_field_runs_again(first_run, field):
    build, cells_file, _, _ = first_run
    manifest = build / "nominal" / "manifest.json"
    fields = json.loads(manifest.read_text())
    fields[field] = "changed"
    manifest.write_text(json.dumps(fields))
    messages = rerun(build, cells_file)
    print(field, messages[:3])
    assert any(message.startswith("nominal: round 0") for message in messages)
    assert not any("reusing" in message for message in messages)
