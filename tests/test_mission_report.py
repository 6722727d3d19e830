# Mission acceptance report
import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest
from scipy.stats import norm

from observedsigma import check

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "mission"
OUT_NAME = "check_dl+0.5_dw+0_mission"
LIB_NAME = "observedsigma__tt_025C_1v80__dl+0.5_dw+0.lib"

spec = importlib.util.spec_from_file_location("mission", ROOT / "reports" / "mission.py")
mission = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mission)


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def arguments(case, mapping="mapping_pass.txt"):
    return ["--build", str(case / "tiny_build"), "--check-report", str(case / "reports"),
            "--reference", str(case / "reference.tt.csv"), "--steps", str(case / "steps.tsv"),
            "--commit", "57e7b4b", "--out", str(case / "out" / f"{OUT_NAME}.md"),
            "--for-use", str(case / "lvf" / LIB_NAME), "--path-report", str(case / "path_sigma_for_use.md"),
            "--mapping-log", str(case / mapping)]


def run(case, capsys, extra=(), mapping="mapping_pass.txt"):
    code = mission.main(arguments(case, mapping) + list(extra))
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    out = case / "out" / f"{OUT_NAME}.md"
    return code, (out.read_text() if out.is_file() else None), captured.err


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# Figures of the tiny build

def test_hand_figures_appear(case, capsys):
    code, text, _ = run(case, capsys)
    assert code == 0

    # nominal errors -20, +10, -40 % for inv_1 and -5, +30 % for nand2_1
    assert "| inv_1 | 3 | 20.0 | 20.0 | 10.0 | 40.0 | none |" in text
    assert "| nand2_1 | 2 | 17.5 | 5.0 | none | none | 30.0 |" in text
    assert "| all cells | 5 | 20.0 | 12.5 | 10.0 | 40.0 | 30.0 |" in text
    assert "is 20.0 %, within the limit" in text

    # centre sigmas 2, 1, 4 ps against 2.5, 0.8, 5 ps at node_+1_0
    assert "| node_+1_0 | 3 | 20.00 | 25.00 | nand2_1__A__Y__B_1 cell_fall |" in text
    assert "| total | 10,296 | 500 | 3,600 | 1.00 core-hours |" in text
    assert "M = 18 (twice the 6 entries" in text
    assert f"z = {norm.ppf(1 - 0.025 / 18):.4f}" in text


def test_fixed_sigma_entries_agree_with_the_table():
    node_stats = pd.read_csv(CASES / "tiny_build" / "fit" / "node_stats.csv", keep_default_na=False)
    per_entry = mission.fixed_sigma_shares(node_stats)
    entry = ("sky130_fd_sc_hd__inv_1", "inv_1__A__Y", "cell_rise", 1e-11, 5e-16)
    print(per_entry["node_+1_0"])
    assert per_entry["node_+1_0"][entry] == pytest.approx(-20.0)
    assert per_entry["node_0_-1"][entry] == pytest.approx(25.0)

    summary = mission.fixed_sigma_summary(per_entry)
    written = pd.read_csv(CASES / "tiny_build" / "check" / "fixed_sigma.csv", keep_default_na=False)
    for other in (check.fixed_sigma_errors(node_stats), written):
        assert list(summary["node"]) == list(other["node"])
        assert list(summary["entries"]) == list(other["entries"])
        assert list(summary["largest_entry"]) == list(other["largest_entry"])
        assert summary["median_pct"].tolist() == pytest.approx(other["median_pct"].tolist())
        assert summary["largest_pct"].tolist() == pytest.approx(other["largest_pct"].tolist())


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_entry_in_either_row_order(case, capsys, swapped):
    if swapped:
        for name in ("direct_comparison.csv", "sigma_comparison.csv"):
            path = case / "tiny_build" / "check" / name
            lines = path.read_text().splitlines()
            lines[1], lines[2] = lines[2], lines[1]
            path.write_text("\n".join(lines) + "\n")
    code, text, _ = run(case, capsys)
    assert code == 0
    assert "| inv_1 | cell_rise | 2 | 0 | +1.60 % | 0.32 | inv_1__A__Y at 10 ps, 10 fF |" in text
    assert "| inv_1 | sigma | 2 | 0 | inv_1__A__Y cell_rise at 10 ps, 0.5 fF | 1.098 | 1.000 | 0.100 | 0.98 |" in text

    frame = pd.DataFrame({"arc": ["low", "high"], "share": [0.3, 0.7]})
    for ordered in (frame, frame.iloc[::-1]):
        row, share = mission.worst(ordered, ordered["share"])
        assert (row["arc"], share) == ("high", 0.7)


def test_arcs_each_side_of_a_bound(case, capsys):
    code, text, _ = run(case, capsys)
    assert code == 0
    assert "| inv_1__A__Y | holds | 0/3, 0.32 | 0/2, 0.98 | 0/2, 0.10 | 0/2, 0.30 |" in text
    assert "| nand2_1__A__Y__B_1 | misses sigma | 0/1, 0.50 | 1/2, 1.02 | 0/2, 0.20 | 0/2, 0.40 |" in text


def test_left_out_arc_misses_with_its_figure(case, capsys):
    code, text, _ = run(case, capsys)
    assert code == 0
    assert ("| nand2_1__B__Y__A_1 | misses change (left out) | 0/1, 0.30 | 0/2, 0.40 | 0/2, 0.60 | "
            "1/2, 1.50, left out |") in text
    assert "2 of 4 arcs and pins hold every gate." in text


def test_unserved_cell_is_named_with_its_reason(case, capsys):
    code, text, _ = run(case, capsys)
    assert code == 0
    assert "### fa_1" in text
    assert "fa_1 was not checked at this point, because the DoE refused its enclosing node node_+1_0 for it." in text


def test_pictures_are_written_by_the_script(case):
    found = subprocess.run([sys.executable, str(ROOT / "reports" / "mission.py")] + arguments(case),
                           capture_output=True, text=True, timeout=300)
    print(found.stdout + found.stderr)
    assert found.returncode == 0
    lines = found.stdout.splitlines()
    assert lines[0].startswith("mission: reading ")
    assert lines[-1].startswith(f"mission: wrote {case / 'out' / OUT_NAME}.md")
    for suffix in ("nominal", "fixed_sigma"):
        picture = case / "out" / f"{OUT_NAME}_{suffix}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size > 5000


# Library for use

def test_library_for_use_counts_arcs_with_sigma(case, capsys):
    code, text, _ = run(case, capsys)
    assert code == 0
    section = text[text.index("## Library for use"):]

    # inv_1 keeps its one arc with sigma, nand2_1 keeps A to Y without sigma and its default arc
    assert "It holds inv_1 and nand2_1." in section
    assert "| inv_1 | 1 | 1 | 0 | 0 | 0 | 0 |" in section
    assert "| nand2_1 | 2 | 0 | 1 | 1 | 1 | 0 |" in section
    assert "fa_1" not in section

    assert "The chain forward runs inv_1 A->Y, inv_1 A->Y, inv_1 A->Y at 500 ps input slew and 5 fF load, " \
           "through inv_1__A__Y." in section
    assert "| rise | 60.12 | 59.80 | 1.850 | 1.910 | 0.0500 | 2.241 | 0.303 | -0.060 | pass |" in section
    assert "Both input edges lie within their bounds." in section
    assert ("maps adder4 onto 36 cells of 2 library cells of the library for use (inv_1 x8, nand2_1 x28)."
            in section)


def test_failing_mapping_gives_its_reason(case, capsys):
    code, text, _ = run(case, capsys, mapping="mapping_fail.txt")
    assert code == 0
    assert "cannot map the design onto the library for use and exits with 1" in text
    assert "> Yosys: ERROR: ABC script did not complete successfully" in text
    assert "The mapping fails for want of an inverter, which abc needs and the library for use lacks." in text


# Pending rows

ROWS = ["mission-left-out:nand2_1__A__Y__B_1:sigma   misses 1 of 2 entries, worst 1.02 of its bound "
        "(cell_rise at 10 ps, 0.5 fF: 2.204 ps predicted against 2.000 ps measured)",
        "mission-left-out:nand2_1__B__Y__A_1:change  misses 1 of 2 entries, worst 1.50 of its bound "
        "(cell_rise at 10 ps, 0.5 fF: +0.250 ps predicted against +0.100 ps measured)"]
RUN = ("(`observedsigma check --at dl=0.5,dw=0 --samples 200 --arcs cells/ci_arcs.txt` in the mission run at commit "
       "57e7b4b (reports/check_dl+0.5_dw+0_mission.md), M = 18, z = 2.991)")


def rows(case, capsys):
    before = sorted(case.rglob("*"))
    code = mission.main(["--rows", "mission-left-out", "--build", str(case / "tiny_build"), "--commit", "57e7b4b"])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert sorted(case.rglob("*")) == before
    return code, captured.out.splitlines(), captured.err


def swap_lines(path, first, second):
    lines = path.read_text().splitlines()
    lines[first], lines[second] = lines[second], lines[first]
    path.write_text("\n".join(lines) + "\n")


def set_cells(path, line, values):
    frame = pd.read_csv(path, keep_default_na=False, dtype=str)
    for column, value in values.items():
        frame.loc[line - 2, column] = value
    frame.to_csv(path, index=False)


@pytest.mark.parametrize("swapped", [False, True])
def test_rows_one_per_missed_arc_and_gate(case, capsys, swapped):
    if swapped:
        swap_lines(case / "tiny_build/check/sigma_comparison.csv", 3, 4)
        swap_lines(case / "tiny_build/check/change_comparison.csv", 5, 6)
    code, lines, error = rows(case, capsys)
    assert code == 0
    assert lines == [row + " " + RUN for row in ROWS]
    assert "mission: reading" in error


EDGES = {
    "sigma inside": ({"predicted_sigma": "1.0999e-12", "sigma_error": "9.99e-14"}, {}, None),
    "sigma past": ({"predicted_sigma": "1.1001e-12", "sigma_error": "1.001e-13", "sigma_miss": "True"},
                   {"sigma": 2},
                   "mission-left-out:inv_1__A__Y:sigma          misses 1 of 2 entries, worst 1.00 of its bound "
                   "(cell_rise at 10 ps, 0.5 fF: 1.100 ps predicted against 1.000 ps measured)"),
    "mean past": ({"predicted_mean": "1.2496e-11", "mean_error": "-2.504e-12", "mean_miss": "True"},
                  {"mean": 1},
                  "mission-left-out:inv_1__A__Y:mean           misses 1 of 2 entries, worst 1.00 of its bound "
                  "(cell_fall at 10 ps, 0.5 fF: 12.496 ps predicted against 15.000 ps measured)"),
}


@pytest.mark.parametrize("name", sorted(EDGES))
def test_rows_each_side_of_a_bound(case, capsys, name):
    values, misses, expected = EDGES[name]
    line = 2 if name.startswith("sigma") else 3
    set_cells(case / "tiny_build/check/sigma_comparison.csv", line, values)
    summary = case / "tiny_build/check/check.json"
    set_key(summary, "misses", {**json.loads(summary.read_text())["misses"], **misses})
    code, lines, _ = rows(case, capsys)
    assert code == 0
    assert lines == [row + " " + RUN for row in sorted(ROWS + ([expected] if expected else []))]


def test_rows_stop_on_a_garbled_table(case, capsys):
    edit(case / "tiny_build/check/change_comparison.csv", "True,False\n", "yes,False\n")
    code, lines, error = rows(case, capsys)
    assert code == 1
    assert lines == []
    assert "mission: " in error and "change_miss of line 6" in error


# LVF sample

def test_sample_cell_is_cut_with_its_comment(case, capsys):
    lib = case / "lvf" / LIB_NAME
    code, text, _ = run(case, capsys, ["--sample-cell", "nand2_1", "--lib", str(lib)])
    assert code == 0
    sample = (case / "out" / "lvf_sample_nand2_1.lib").read_text().splitlines()
    assert sample[0] == (
        f"/* The sky130_fd_sc_hd__nand2_1 cell group of {LIB_NAME}, written by observedsigma predict --at "
        "dl=0.5,dw=0 --out build/lvf/ at commit 57e7b4b in the mission run, and cut out by reports/mission.py. It is "
        "the mission run's prediction with every arc, which the check judges, and nand2_1__B__Y__A_1 misses the "
        "check's change gate and is left out of the library for use (signoff/pending) */")
    assert sample[1] == '  cell ("sky130_fd_sc_hd__nand2_1") {'
    assert sample[-1] == "  }"
    assert "\n".join(sample[1:]) in lib.read_text()
    assert "cell (\"sky130_fd_sc_hd__inv_1\")" not in "\n".join(sample)
    assert "as written in `lvf_sample_nand2_1.lib`, beside this report." in text


def test_sample_of_a_cell_not_in_the_library_stops(case, capsys):
    code, text, error = run(case, capsys, ["--sample-cell", "fa_1", "--lib", str(case / "lvf" / LIB_NAME)])
    assert code == 1
    assert f"{LIB_NAME} has no cell fa_1" in error
    assert text is None
    assert not (case / "out").exists() or not list((case / "out").glob("*"))


# Inputs that must stop the report

def drop_column(path, column):
    frame = pd.read_csv(path, keep_default_na=False, dtype=str)
    frame.drop(columns=[column]).to_csv(path, index=False)


def drop_lines(path, start):
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(start)))


def set_key(path, key, value):
    found = json.loads(path.read_text())
    found[key] = value
    path.write_text(json.dumps(found))


FAULTS = {
    "missing table": (lambda case: (case / "tiny_build/check/classes.csv").unlink(), "classes.csv is missing"),
    "missing node summary": (lambda case: (case / "tiny_build/mc/node_+1_0/summary.json").unlink(),
                             "summary.json is missing"),
    "missing steps": (lambda case: (case / "steps.tsv").unlink(), "steps file"),
    "missing check report": (lambda case: (case / "reports/check_dl+0.5_dw+0.md").unlink(),
                             "check_dl+0.5_dw+0.md is missing"),
    "garbled table": (lambda case: edit(case / "tiny_build/check/sigma_comparison.csv", "False,False,True,True\n",
                                        "False,False,True,True,True,9\n"), "cannot read"),
    "word for a number": (lambda case: edit(case / "tiny_build/check/direct_comparison.csv", ",0.32,", ",0.3x,"),
                          "share of line 3 is not a number"),
    "garbled flag": (lambda case: edit(case / "tiny_build/check/change_comparison.csv", "True,False\n", "yes,False\n"),
                     "change_miss of line 6"),
    "missing column": (lambda case: drop_column(case / "tiny_build/check/direct_comparison.csv", "share"),
                       "lacks the columns share"),
    "z against M": (lambda case: set_key(case / "tiny_build/check/check.json", "z", 3.0), "z = 3.0 for M = 18"),
    "M against the tables": (lambda case: set_key(case / "tiny_build/check/check.json", "entries", 20), "M = 20"),
    "miss count": (lambda case: set_key(case / "tiny_build/check/check.json", "misses",
                                        {"direct": 0, "sigma": 0, "mean": 0, "change": 0}), "counts 0 sigma misses"),
    "fixed table": (lambda case: edit(case / "tiny_build/check/fixed_sigma.csv", "3,20.0,25.0,nand2",
                                      "3,21.0,25.0,nand2"), "does not agree"),
    "garbled steps": (lambda case: edit(case / "steps.tsv", "\t120\t", "\tfast\t"), "line 3"),
    "bad reference": (lambda case: edit(case / "reference.tt.csv", ",110,", ",eleven,"), "own_ps of row 3"),
    "missing library for use": (lambda case: (case / "lvf" / LIB_NAME).unlink(), "does not exist"),
    "library for use at another point": (lambda case: edit(case / "lvf" / LIB_NAME, '__dl+0.5_dw+0") {',
                                                           '__dl+0.4_dw+0") {'), "which is not at dl+0.5_dw+0"),
    "arc the check did not judge": (lambda case: edit(case / "lvf" / LIB_NAME, 'when : "B";', 'when : "!B";'),
                                    "holds nand2_1__A__Y__B_0, which the check did not judge"),
    "path report without its table": (lambda case: drop_lines(case / "path_sigma_for_use.md", "|"),
                                      "has no table of OpenSTA against Monte Carlo sigma"),
    "path report of another library": (lambda case: edit(case / "path_sigma_for_use.md", "library `observedsigma",
                                                         "library `other"), "not of the library for use"),
    "garbled path row": (lambda case: edit(case / "path_sigma_for_use.md", "| 0.303 |", "| 0.3o3 |"),
                         "bound ps is not a number"),
    "path verdict": (lambda case: edit(case / "path_sigma_for_use.md", "| -0.080 | pass |", "| -0.080 | miss |"),
                     "the verdict miss disagrees"),
    "mapping log without exit": (lambda case: edit(case / "mapping_pass.txt", "exit 0\n", ""),
                                 "does not end in a line exit N"),
    "mapping counts": (lambda case: edit(case / "mapping_pass.txt", "   28\n", "   27\n"), "do not add up"),
    "mapping without result": (lambda case: edit(case / "mapping_pass.txt", "mapping: adder4", "adder4"),
                               "exits with 0, but has 0 lines"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_stops_without_report(case, capsys, fault):
    make, message = FAULTS[fault]
    make(case)
    code, text, error = run(case, capsys)
    assert code == 1
    assert message in error
    assert text is None
    leftovers = list((case / "out").glob("*")) if (case / "out").exists() else []
    assert not leftovers


def test_z_is_held_to_its_formula():
    frames = {"sigma": pd.DataFrame(index=range(6)), "change": pd.DataFrame(index=range(6)),
              "classes": pd.DataFrame({"z": [norm.ppf(1 - 0.025 / 18)], "s": [0.05],
                                       "figure_share": [norm.ppf(1 - 0.025 / 18) * math.sqrt(2) * 0.05]})}
    entries, z = mission.check_z({"entries": 18, "z": 2.991316115183781}, frames)
    assert (entries, z) == (18, pytest.approx(2.991316, abs=1e-6))
    with pytest.raises(mission.MissionError, match="Phi"):
        mission.check_z({"entries": 18, "z": z + 2e-6}, frames)


def test_a_run_note_goes_under_the_run_tables_and_a_bad_one_fails(tmp_path):
    note = tmp_path / "note.md"
    note.write_text("The nodes' linear sums were reused from an earlier run.\n")
    assert mission.run_note(note) == "\nThe nodes' linear sums were reused from an earlier run.\n"
    assert mission.run_note(None) == ""
    for text in ("", "# Heading\n"):
        note.write_text(text)
        with pytest.raises(mission.MissionError, match="without a heading"):
            mission.run_note(note)
    with pytest.raises(mission.MissionError, match="is missing"):
        mission.run_note(tmp_path / "absent.md")
