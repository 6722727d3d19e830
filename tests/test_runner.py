# Deck runner tests
import math
import os
import shutil
from concurrent.futures import Future, ThreadPoolExecutor

import numpy as np
import pytest

from observedsigma import rawfile, runner
from observedsigma.decks import Deck
from observedsigma.runner import RunError, run_deck, run_decks, run_decks_allowing_failures
from observedsigma.stage import digest, manifest_matches, write_manifest

CAPACITANCE = 1e-12
RESISTANCES = {"rc_1k": 1e3, "rc_2k": 2e3, "rc_3k": 3e3}
RAMP_END = 10e-12
FIELDS = {
    "cell": "sky130_fd_sc_hd__o22ai_4",
    "lib": "tt_025C_1v80",
    "decks": digest("deck one", "deck two"),
    "models": digest("model header"),
    "steps": 1.0,
    "seed": 1,
    "samples": 200,
}


@pytest.fixture(scope="module", autouse=True)
def tools():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds sky130A"
    assert shutil.which("ngspice"), "ngspice must be on PATH"


def rc_deck(name, ohms, extra=""):
    text = f"""* {name}
V1 in 0 PWL(0 0 {RAMP_END:g} 1)
R1 in out {ohms:g}
C1 out 0 {CAPACITANCE:g}
{extra}
.control
set filetype=binary
tran 10p 10n
write out.raw v(out)
.endc
.end
"""
    return Deck(name, text)


def rc_decks():
    return [rc_deck(name, ohms) for name, ohms in RESISTANCES.items()]


def half_time(raw_path, deck):
    """Time at which v(out) crosses half the step."""
    plot, = rawfile.read_raw(raw_path, expect_plots=1)
    time_axis, volts = plot.vector("time"), plot.vector("v(out)")
    if not volts[-1] > 0.5:
        raise ValueError(f"{deck.name}: v(out) never reaches 0.5 V")
    return float(np.interp(0.5, volts, time_axis))


def broken_parse(raw_path, deck):
    raise ValueError(f"no crossing in {deck.name}")


def folders(run_dir):
    return sorted(path.name for path in run_dir.iterdir() if path.is_dir())


# Runs

def test_results_and_folders(tmp_path):
    run_dir = tmp_path / "run"
    results = run_decks(rc_decks(), run_dir, half_time, workers=2)
    for name, ohms in RESISTANCES.items():
        expected = RAMP_END / 2 + ohms * CAPACITANCE * math.log(2)
        print(f"{name}: half time {results[name]:.4g} s, {expected:.4g} s expected")
        assert math.isclose(results[name], expected, rel_tol=0.01)
    assert sorted(results) == sorted(RESISTANCES)

    print(f"folders under the run folder: {folders(run_dir)}")
    assert folders(run_dir) and set(folders(run_dir)) <= {"worker_0", "worker_1"}
    for folder in folders(run_dir):
        assert (run_dir / folder / "deck.sp").is_file() and (run_dir / folder / "deck.log").is_file()
    assert list(run_dir.rglob("*.raw")) == []


def test_keep_raw(tmp_path):
    run_dir = tmp_path / "run"
    run_decks(rc_decks(), run_dir, half_time, workers=2, keep_raw=True)
    kept = sorted(path.relative_to(run_dir).as_posix() for path in run_dir.rglob("*.raw"))
    print(f"raw files kept: {kept}")
    assert kept == [f"{name}.raw" for name in sorted(RESISTANCES)]
    for name in RESISTANCES:
        assert half_time(run_dir / f"{name}.raw", Deck(name, "")) > 0


def test_raw_files_go_by_default(tmp_path):
    deck_list = rc_decks()
    run_deck(deck_list[0], tmp_path / "deck", half_time)
    run_decks(deck_list[1:2], tmp_path / "decks", half_time, workers=1)
    results, failures = run_decks_allowing_failures(deck_list[2:], tmp_path / "allowing", half_time, workers=1)
    assert list(results) == [deck_list[2].name] and failures == {}
    left = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.raw"))
    print(f"raw files left after runs with the default keep_raw: {left}")
    assert left == []


def test_default_workers_take_every_core_of_the_affinity(monkeypatch, tmp_path):
    print(f"{runner.default_workers()} workers on {len(os.sched_getaffinity(0))} cores of this process")
    assert runner.default_workers() == len(os.sched_getaffinity(0))
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(6)))
    assert runner.default_workers() == 6

    # record the pool size and run each deck here, at once
    sizes = []

    class RecordingExecutor:
        def __init__(self, max_workers=None, **options):
            sizes.append(max_workers)

        def submit(self, function, *args):
            future = Future()
            try:
                future.set_result(function(*args))
            except RunError as error:
                future.set_exception(error)
            return future

        def shutdown(self):
            pass

    monkeypatch.setattr(runner, "ProcessPoolExecutor", RecordingExecutor)
    results = run_decks(rc_decks()[:1], tmp_path / "run", half_time)
    print(f"pool sizes asked for: {sizes}")
    assert sizes == [6] and list(results) == ["rc_1k"]


def test_progress(tmp_path):
    calls = []
    run_decks(rc_decks(), tmp_path / "run", half_time, workers=2,
              progress=lambda done, total, name: calls.append((done, total, name)))
    print(f"progress calls {calls}")
    assert [(done, total) for done, total, _ in calls] == [(1, 3), (2, 3), (3, 3)]
    assert sorted(name for _, _, name in calls) == sorted(RESISTANCES)


# Failures

def test_failing_deck(tmp_path):
    run_dir = tmp_path / "run"
    deck_list = rc_decks()
    deck_list.insert(1, rc_deck("rc_bad", 1e3, extra=".unknowncard out"))
    print("three good decks and one with an unknown dot command")
    with pytest.raises(RunError) as caught:
        run_decks(deck_list, run_dir, half_time, workers=2)
    message = str(caught.value)
    print(message)
    kept_deck, kept_log = run_dir / "failed" / "rc_bad.sp", run_dir / "failed" / "rc_bad.log"
    assert message.startswith("1 of 4 runs failed")
    assert "rc_bad: " in message and str(kept_deck) in message and str(kept_log) in message
    assert kept_deck.read_text() == deck_list[1].text
    assert "unknowncard" in kept_log.read_text()
    assert sorted(path.name for path in (run_dir / "failed").iterdir()) == ["rc_bad.log", "rc_bad.sp"]


def test_missing_raw(tmp_path):
    deck = rc_deck("rc_silent", 1e3)
    deck.text = deck.text.replace("write out.raw v(out)\n", "")
    print("a deck that writes no raw file")
    with pytest.raises(RunError, match="rc_silent: no raw file written"):
        run_decks([deck], tmp_path / "run", half_time, workers=1)


def test_duplicate_names(tmp_path):
    run_dir = tmp_path / "run"
    deck_list = rc_decks() + [rc_deck("rc_2k", 5e3)]
    print("two decks named rc_2k")
    with pytest.raises(RunError, match="share a name"):
        run_decks(deck_list, run_dir, half_time, workers=2)
    assert not run_dir.exists()


def test_parse_failure(tmp_path):
    print("a parse function that raises")
    with pytest.raises(RunError, match=r"3 of 3 runs failed(.|\n)*ValueError: no crossing in rc_1k"):
        run_decks(rc_decks(), tmp_path / "run", broken_parse, workers=2)
    assert sorted(path.name for path in (tmp_path / "run" / "failed").glob("*.sp")) == \
        sorted(f"{name}.sp" for name in RESISTANCES)


def test_no_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    print("PATH without ngspice")
    with pytest.raises(RunError, match="rc_1k: ngspice is not on PATH"):
        run_deck(rc_decks()[0], tmp_path / "run", half_time)


# Manifests

def test_manifest_round_trip(tmp_path):
    path = tmp_path / "manifest.json"
    write_manifest(path, FIELDS)
    print(f"manifest {path.read_text()}")
    assert manifest_matches(path, dict(FIELDS))
    assert manifest_matches(path, dict(reversed(list(FIELDS.items()))))


@pytest.mark.parametrize("key, value", [
    ("decks", digest("deck one", "deck two!")),
    ("models", digest("model header ")),
    ("steps", 0.5),
    ("seed", 2),
    ("samples", 201),
])
def test_manifest_field_changed(tmp_path, key, value):
    path = tmp_path / "manifest.json"
    write_manifest(path, FIELDS)
    print(f"{key}: {FIELDS[key]} written, {value} asked")
    assert not manifest_matches(path, {**FIELDS, key: value})


def test_manifest_fields_added_or_dropped(tmp_path):
    path = tmp_path / "manifest.json"
    write_manifest(path, FIELDS)
    print("one field more, one field less")
    assert not manifest_matches(path, {**FIELDS, "corner": "ss"})
    assert not manifest_matches(path, {key: value for key, value in FIELDS.items() if key != "seed"})


@pytest.mark.parametrize("text", ['{"cell": "sky130_fd_sc_hd__o22ai_4", "lib"', "", "[]", "null", "not json"])
def test_garbled_manifest(tmp_path, text):
    path = tmp_path / "manifest.json"
    path.write_text(text)
    print(f"manifest {text!r}")
    assert not manifest_matches(path, FIELDS)


def test_missing_manifest(tmp_path):
    print("no manifest")
    assert not manifest_matches(tmp_path / "manifest.json", FIELDS)


# Digests

def test_digest_boundaries():
    print(f"ab|c {digest('ab', 'c')[:12]}, a|bc {digest('a', 'bc')[:12]}")
    assert digest("ab", "c") != digest("a", "bc")
    assert digest("ab", "c") == digest("ab", "c")
    assert digest("ab", "c") == digest(b"ab", b"c")
    assert digest("abc") != digest("ab", "c")


# runs that resume

def stop_after(count):
    """A parse that fails every deck past the first count, as a run that stopped part way."""
    seen = []

    def parse(raw_path, deck):
        seen.append(deck.name)
        if len(seen) > count:
            raise ValueError("the run stopped here")
        return half_time(raw_path, deck)

    return parse


def test_a_stopped_run_resumes_with_only_the_rest(tmp_path):
    decks = [rc_deck(f"rc_{ohms}", ohms) for ohms in (1e3, 1.5e3, 2e3, 2.5e3, 3e3)]
    done = tmp_path / "done"

    # stop after two decks, in one thread so that the order is known and the parse need not be pickled
    with ThreadPoolExecutor(max_workers=1) as executor, pytest.raises(RunError, match="3 of 5 runs failed"):
        run_decks(decks, tmp_path / "first", stop_after(2), executor=executor, done=done)
    kept = sorted(path.stem for path in done.glob("*.pickle"))
    print("kept after the stop:", kept)
    assert len(kept) == 2

    # the rest runs, and no more
    ran, lines = [], []

    def counted(raw_path, deck):
        ran.append(deck.name)
        return half_time(raw_path, deck)

    with ThreadPoolExecutor(max_workers=1) as executor:
        resumed = run_decks(decks, tmp_path / "second", counted, executor=executor, done=done, log=lines.append)
    print("\n".join(lines), "\nran again:", sorted(ran))
    assert sorted(ran) == sorted(deck.name for deck in decks if deck.name not in kept)
    assert "2 of 5 decks finished in an earlier run" in lines[0]
    whole = run_decks(decks, tmp_path / "whole", half_time, workers=2)
    assert resumed == whole


def test_a_kept_result_of_other_deck_text_or_a_garbled_one_is_run_again(tmp_path):
    done = tmp_path / "done"
    first = rc_deck("rc", 1e3)
    run_decks([first], tmp_path / "runs", half_time, workers=1, done=done)
    changed = rc_deck("rc", 2e3)
    assert runner.finished_result(done, first)["result"] == pytest.approx(math.log(2) * 1e3 * CAPACITANCE,
                                                                          rel=0.05, abs=RAMP_END)
    assert runner.finished_result(done, changed) is None
    (done / "rc.pickle").write_bytes(b"garbled")
    assert runner.finished_result(done, first) is None


def test_done_folder_follows_every_manifest_field(tmp_path):
    folder = runner.done_folder(tmp_path, FIELDS)
    assert folder.parent == tmp_path / "done"
    for key in FIELDS:
        changed = dict(FIELDS, **{key: "other"})
        assert runner.done_folder(tmp_path, changed) != folder, key
    assert runner.done_folder(tmp_path, dict(reversed(list(FIELDS.items())))) == folder


@pytest.mark.parametrize("module, function", [("mc", "run_stage"), ("check", "run_stage"), ("nominal", "run_stage"),
                                              ("sampling", "run_samples"), ("sensitivity", "run_moved")])
def test_every_stage_drops_raw_files_by_default(module, function):
    # a stage's run takes minutes, so its default is read from the signature
    import importlib
    import inspect
    found = getattr(importlib.import_module(f"observedsigma.{module}"), function)
    assert inspect.signature(found).parameters["keep_raw"].default is False
