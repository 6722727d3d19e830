# Kit comparison report
import json

import pytest

from observedsigma import report

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def write(tmp_path, text):
    path = tmp_path / "reference.tt.csv"
    path.write_text(text)
    return path


def test_medians_against_hand_values(tmp_path):
    # errors -20, +10, -50 and +5 % for cell x; -30 % for cell y
    path = write(tmp_path, HEADER
                 + "x,A-Y,combinational,cell_rise,0 0,80,100\n"
                 + "x,A-Y,combinational,cell_rise,0 1,110,100\n"
                 + "x,A-Y,combinational,cell_fall,0 0,50,100\n"
                 + "x,A-Y,combinational,rise_transition,0 0,42,40\n"
                 + "y,B-Y,combinational,cell_fall,0 0,70,100\n")
    frame = report.read_reference(path)
    overall, by_cell, by_table = report.medians(frame)
    print("overall", overall)
    assert overall == pytest.approx(20.0)
    assert by_cell.loc["x", "median"] == pytest.approx(15.0)
    assert by_cell.loc["y", "median"] == pytest.approx(30.0)
    assert by_table.loc["x", "cell_rise"] == pytest.approx(15.0)
    assert frame["error_pct"].iloc[3] == pytest.approx(5.0)


def test_report_is_written_with_histogram(tmp_path):
    path = write(tmp_path, HEADER + "x,A-Y,combinational,cell_rise,0 0,80,100\n"
                 + "x,A-Y,combinational,cell_fall,0 0,95,100\n")
    written, overall = report.write_report(path, tmp_path / "out", "tt_025C_1v80", "test")
    text = written.read_text()
    print(text)
    assert overall == pytest.approx(12.5)
    assert "| x | 2 | 12.5 |" in text
    assert (tmp_path / "out" / "nominal_tt_025C_1v80_errors.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [
    "",
    "cell,arc,table\nx,A-Y,cell_rise\n",
    HEADER,
    HEADER + "x,A-Y,combinational,cell_rise,0 0,eighty,100\n",
    HEADER + "x,A-Y,combinational,cell_rise,0 0,80,0\n",
])
def test_garbled_reference_fails(tmp_path, text):
    with pytest.raises(report.ReportError):
        report.read_reference(write(tmp_path, text))


def test_missing_reference_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_reference(tmp_path / "absent.csv")
    assert report.main([str(tmp_path / "absent.csv"), "--out", str(tmp_path)]) == 1


# DoE report

def made_up_doe(folder, summary_changes=None):
    """A DoE run of one made-up cell at the centre and one node, delays 100 and 110 ps."""
    summary = {"command": "observedsigma doe --dl 10% --dw 10% --grid 3x1", "dl_step": 0.1, "dw_step": 0.1,
               "nodes": ["node_0_0", "node_+1_0"], "refused": {"node_-1_0": ["a made-up reason"]},
               "cells": ["made_up"], "transients": 8, "core_seconds": 1.5}
    summary.update(summary_changes or {})
    (folder / "sweep").mkdir(parents=True)
    (folder / "doe.json").write_text(json.dumps(summary))
    rows = ["node,dl_level,dw_level,dl,dw,model,width_um,length_um,bias,current,failure"]
    for name, dl, current in (("node_-1_0", -1, "nan"), ("node_0_0", 0, "1e-4"), ("node_+1_0", 1, "9e-5")):
        rows.append(f"{name},{dl},0,{dl / 10},0,sky130_fd_pr__nfet_01v8,0.65,0.15,saturation,{current},")
    (folder / "sweep" / "currents.csv").write_text("\n".join(rows) + "\n")
    for name, delay, capacitance in (("node_0_0", 100e-12, 2e-15), ("node_+1_0", 110e-12, 2.2e-15)):
        (folder / name).mkdir()
        points = ["cell,arc,input,output,sense,when,slew,load,edge,out_edge,delay,transition,charge"]
        for slew in (1e-11, 1e-10, 1e-9):
            for load in (1e-15, 1e-14):
                for edge in ("rise", "fall"):
                    points.append(f"made_up,made_up__A__Y,A,Y,negative_unate,,{slew},{load},{edge},"
                                  f"{'fall' if edge == 'rise' else 'rise'},{delay},{delay},1e-15")
        (folder / name / "points.csv").write_text("\n".join(points) + "\n")
        (folder / name / "capacitance.csv").write_text(
            f"cell,pin,rise_capacitance,fall_capacitance\nmade_up,A,{capacitance},{capacitance * 0.9}\n")
    return folder


def test_doe_report_against_hand_values(tmp_path):
    doe_dir = made_up_doe(tmp_path / "doe")
    path = report.write_doe_report(doe_dir, tmp_path / "out", "test")
    text = path.read_text()
    print(text)
    assert path.name == "doe_10pct.md"
    assert "from the run of `observedsigma doe --dl 10% --dw 10% --grid 3x1`" in text
    assert "| nfet_01v8 | 0.65/0.15 | failed | 100.00 | 90.00 |" in text
    assert "- node_-1_0: a made-up reason" in text
    assert "| made_up | A__Y, rise | 10 | 1 | 100.00 | +0.0 | +10.0 |" in text
    assert "| made_up | A | 2.000 | +0.0 | +10.0 |" in text
    assert "8 transients and 2 core-seconds" in text
    assert (tmp_path / "out" / "doe_10pct_delay.png").stat().st_size > 1000


@pytest.mark.parametrize("damage", ["no summary", "no command", "no node folder", "no centre"])
def test_doe_report_refuses_an_incomplete_run(tmp_path, damage):
    changes = {"no centre": {"nodes": ["node_+1_0"]}}.get(damage)
    doe_dir = made_up_doe(tmp_path / "doe", changes)
    if damage == "no summary":
        (doe_dir / "doe.json").unlink()
    if damage == "no command":
        summary = json.loads((doe_dir / "doe.json").read_text())
        del summary["command"]
        (doe_dir / "doe.json").write_text(json.dumps(summary))
    if damage == "no node folder":
        (doe_dir / "node_+1_0" / "points.csv").unlink()
    with pytest.raises(report.ReportError) as error:
        report.write_doe_report(doe_dir, tmp_path / "out", "test")
    print(error.value)
    assert report.main(["doe", str(doe_dir), "--out", str(tmp_path / "out")]) == 1
