# Runs that resume, and Dask
import pandas as pd
import pytest

from observedsigma import mc, runner
from observedsigma.runner import RunError
from observedsigma.stage import StageError
from test_mc import mc_build  # noqa: F401

NODE = "dl=+1,dw=0"
SAMPLES = 20


def run_node(build, out, **options):
    lines = []
    summary = mc.run_stage(NODE, samples=SAMPLES, seed=11, grid="2x2", build_dir=build, out_dir=out,
                           log=lines.append, **options)
    print("\n".join(lines))
    return summary, lines


def samples_of(out):
    frame = pd.read_csv(out / "node_+1_0" / "samples.csv", keep_default_na=False)
    return frame.sort_values(["sample", "arc", "slew", "load", "edge"]).reset_index(drop=True)


def test_a_stopped_node_resumes_with_only_the_rest(mc_build, tmp_path, monkeypatch):  # noqa: F811
    whole, _ = run_node(mc_build, tmp_path / "whole", workers=2)

    # stop: every sample deck from sample 12 on fails, as though the machine had stopped there
    real = runner.run_deck

    def stops(deck, run_dir, parse, keep_raw=False):
        if getattr(deck, "sample", None) is not None and deck.sample >= 12:
            raise RunError(f"{deck.name}: the run stopped")
        return real(deck, run_dir, parse, keep_raw)

    monkeypatch.setattr(runner, "run_deck", stops)
    # a node whose only cell has failed runs stops, and keeps what finished
    with runner_threads(monkeypatch), pytest.raises(StageError, match="every cell has a failed run: "
                                                                          ".*inv_1: 8 of its 21 runs failed"):
        run_node(mc_build, tmp_path / "stopped", workers=2)
    assert not (tmp_path / "stopped" / "node_+1_0" / "samples.csv").exists()

    # run again: only the eight samples that did not finish run, and the numbers are the unbroken run's
    ran = []

    # the cell's logic runs again too, so only the sample and reference decks are counted
    def counts(deck, run_dir, parse, keep_raw=False):
        if deck.name.endswith("__reference") or getattr(deck, "sample", None) is not None:
            ran.append(deck.name)
        return real(deck, run_dir, parse, keep_raw)

    monkeypatch.setattr(runner, "run_deck", counts)
    with runner_threads(monkeypatch):
        _, lines = run_node(mc_build, tmp_path / "stopped", workers=2)
    assert sorted(ran) == sorted(f"sky130_fd_sc_hd__inv_1__sample{number}" for number in range(12, SAMPLES))
    assert any("13 of 21 decks finished in an earlier run" in line for line in lines)
    pd.testing.assert_frame_equal(samples_of(tmp_path / "stopped"), samples_of(tmp_path / "whole"))
    assert whole["samples"] == SAMPLES


class runner_threads:
    """Run the pool's decks in threads of this process, so that a patched run_deck is the one called."""

    def __init__(self, monkeypatch):
        self.monkeypatch = monkeypatch

    def __enter__(self):
        from concurrent.futures import ThreadPoolExecutor
        real = runner.run_decks_allowing_failures

        def threaded(decks, run_dir, parse, workers=None, executor=None, *arguments, **options):
            with ThreadPoolExecutor(max_workers=1) as pool:
                return real(decks, run_dir, parse, workers, executor or pool, *arguments, **options)

        self.monkeypatch.setattr(runner, "run_decks_allowing_failures", threaded)
        return self

    def __exit__(self, *exception):
        return False


def test_a_dask_cluster_of_two_workers_gives_the_local_numbers(mc_build, tmp_path):  # noqa: F811
    import distributed
    run_node(mc_build, tmp_path / "local", workers=2)
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) \
            as cluster:
        print(f"dask scheduler at {cluster.scheduler_address}")
        summary, _ = run_node(mc_build, tmp_path / "dask", dask=cluster.scheduler_address)
    assert summary["transients"] == 21 * 8 and summary["core_seconds"] is None and summary["dask"]
    pd.testing.assert_frame_equal(samples_of(tmp_path / "dask"), samples_of(tmp_path / "local"))
    folders = sorted(path.name for path in (tmp_path / "dask" / "runs").glob("worker_*"))
    print("dask run folders:", folders)
    assert len(folders) == 2


def test_a_scheduler_that_does_not_answer_fails():
    with pytest.raises(RunError, match="no Dask scheduler answers at tcp://127.0.0.1:9"):
        runner.dask_executor("tcp://127.0.0.1:9", timeout=3)
