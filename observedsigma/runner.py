# Deck runner
import multiprocessing
import os
import shutil
import socket
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

_worker_index = None


class RunError(Exception):
    pass


def default_workers():
    return max(1, len(os.sched_getaffinity(0)))


def _init_worker(counter):
    global _worker_index
    with counter.get_lock():
        _worker_index = counter.value
        counter.value += 1


def _worker_folder(run_dir):
    name = f"worker_{_worker_index}" if _worker_index is not None else f"worker_{socket.gethostname()}_{os.getpid()}"
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_deck(deck, run_dir, parse, keep_raw=False):
    """Run one deck in this worker's folder and return parse(raw_path, deck)."""
    folder = _worker_folder(run_dir)
    deck_path = folder / "deck.sp"
    log_path = folder / "deck.log"
    raw_path = folder / deck.raw
    raw_path.unlink(missing_ok=True)
    deck_path.write_text(deck.text)

    # one thread a run, so that workers share the cores
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name], cwd=folder,
                                env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RunError(f"{deck.name}: ngspice is not on PATH") from error
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    problem = None
    if result.returncode != 0:
        problem = f"ngspice exited {result.returncode}"
    else:
        for line in log.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "could not find a valid modelname" in lowered or "fatal" in lowered:
                problem = line.strip()
                break
    if problem is None and not raw_path.is_file():
        problem = "no raw file written"
    if problem is None:
        try:
            value = parse(raw_path, deck)
        except Exception as error:
            problem = f"{type(error).__name__}: {error}"
    if problem is not None:
        kept = Path(run_dir) / "failed"
        kept.mkdir(parents=True, exist_ok=True)
        shutil.copy(deck_path, kept / f"{deck.name}.sp")
        (kept / f"{deck.name}.log").write_text(log + result.stdout + result.stderr)
        raise RunError(f"{deck.name}: {problem} (deck {kept / (deck.name + '.sp')}, log {kept / (deck.name + '.log')})")
    if keep_raw:
        shutil.copy(raw_path, Path(run_dir) / f"{deck.name}.raw")
    raw_path.unlink(missing_ok=True)
    return value


def run_decks(decks, run_dir, parse, workers=None, executor=None, keep_raw=False, progress=None):
    """Run every deck, one worker a folder; return {deck name: parsed result}.

    Every failure is collected and reported together, and no result of a failed
    deck is returned.
    """
    decks = list(decks)
    results, failures = run_decks_allowing_failures(decks, run_dir, parse, workers, executor, keep_raw, progress)
    if failures:
        raise RunError(f"{len(failures)} of {len(decks)} runs failed:\n" + "\n".join(failures.values()))
    return results


def run_decks_allowing_failures(decks, run_dir, parse, workers=None, executor=None, keep_raw=False, progress=None):
    """Run every deck; return the parsed results and {deck name: reason} of the decks that failed."""
    decks = list(decks)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise RunError("two decks of one run set share a name")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    own_executor = executor is None
    if own_executor:
        counter = multiprocessing.Value("i", 0)
        executor = ProcessPoolExecutor(max_workers=workers or default_workers(),
                                       initializer=_init_worker, initargs=(counter,))
    results, failures = {}, {}
    try:
        # longest decks first, so that the pool drains evenly
        ordered = sorted(decks, key=lambda deck: len(deck.text), reverse=True)
        futures = {executor.submit(run_deck, deck, run_dir, parse, keep_raw): deck.name for deck in ordered}
        for done, future in enumerate(futures, start=1):
            name = futures[future]
            try:
                results[name] = future.result()
            except RunError as error:
                failures[name] = str(error)
            if progress:
                progress(done, len(decks), name)
    finally:
        if own_executor:
            executor.shutdown()
    return results, failures
