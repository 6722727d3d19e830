# Command line
from observedsigma import cli


def test_description_and_table():
    top = cli.parser()
    print(top.description)
    assert top.description and "sky130_fd_sc_hd" in top.description
    assert list(cli.STAGES) == ["nominal", "doe", "mc", "fit", "predict", "check"]
    for name, entry in cli.STAGES.items():
        assert entry.help
        assert (entry.run is None) == bool(entry.not_built), name


def test_every_stage_is_built():
    assert all(entry.run is not None for entry in cli.STAGES.values())


def test_check_without_a_fit_exits_1(tmp_path, capsys):
    status = cli.main(["check", "--at", "dl=0.4,dw=-0.7", "--build", str(tmp_path / "build"),
                       "--report", str(tmp_path / "reports")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "run `observedsigma fit` first" in message


def test_nominal_with_a_missing_cell_list_exits_1(tmp_path, capsys, kit):
    status = cli.main(["nominal", "--cells", str(tmp_path / "absent.txt"), "--lib", "tt_025C_1v80",
                       "--build", str(tmp_path / "build")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "absent.txt" in message


def test_nominal_with_a_wrong_kit_exits_1(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    (tmp_path / "cells.txt").write_text("sky130_fd_sc_hd__inv_1\n")
    status = cli.main(["nominal", "--cells", str(tmp_path / "cells.txt"), "--lib", "tt_025C_1v80",
                       "--build", str(tmp_path / "build")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "nokit" in message


def test_doe_without_a_nominal_build_exits_1(tmp_path, capsys, kit):
    status = cli.main(["doe", "--build", str(tmp_path / "build")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "run `observedsigma nominal` first" in message


def test_doe_with_a_bad_grid_exits_1(tmp_path, capsys):
    status = cli.main(["doe", "--grid", "2x2", "--build", str(tmp_path / "build")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "odd count" in message


def test_fit_without_a_doe_exits_1(tmp_path, capsys):
    status = cli.main(["fit", "--build", str(tmp_path / "build")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "run `observedsigma doe` first" in message


def test_predict_without_a_fit_exits_1(tmp_path, capsys):
    status = cli.main(["predict", "--at", "dl=0.4,dw=-0.7", "--build", str(tmp_path / "build"),
                       "--out", str(tmp_path / "lvf")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "run `observedsigma fit` first" in message


def test_predict_with_a_garbled_point_exits_1(tmp_path, capsys):
    status = cli.main(["predict", "--at", "dl=0.4;dw=-0.7", "--build", str(tmp_path / "build")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and "--at must read as" in message
