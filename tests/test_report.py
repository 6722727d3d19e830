# Kit comparison report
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
