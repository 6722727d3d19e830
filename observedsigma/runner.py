# Deck runner
import contextlib
import hashlib
import json
import multiprocessing
import os
import pickle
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


def run_decks(decks, run_dir, parse, workers=None, executor=None, keep_raw=False, progress=None, done=None,
              log=None):
    """Run every deck, one worker a folder; return {deck name: parsed result}.

    Every failure is collected and reported together, and no result of a failed
    deck is returned. With done, a folder named for everything that sets the run's
    numbers, each finished deck's result is kept there and a later call reuses it.
    """
    decks = list(decks)
    results, failures = run_decks_allowing_failures(decks, run_dir, parse, workers, executor, keep_raw, progress,
                                                    done, log)
    if failures:
        raise failed_runs(failures, len(decks))
    return results


def failed_runs(failures, total):
    """The error that names every failed run of a set of total decks."""
    return RunError(f"{len(failures)} of {total} runs failed:\n" + "\n".join(failures.values()))


# Finished decks of a run set that stopped part way

def deck_digest(deck):
    return hashlib.sha256(deck.text.encode()).hexdigest()


def finished_result(done, deck):
    """The kept result of a deck with this very text, or None where there is none."""
    path = Path(done) / f"{deck.name}.pickle"
    if not path.is_file():
        return None
    try:
        record = pickle.loads(path.read_bytes())
    except (pickle.UnpicklingError, EOFError, AttributeError, ValueError):
        return None
    if not isinstance(record, dict) or record.get("deck") != deck_digest(deck):
        return None
    return record


def keep_result(done, deck, value):
    """Keep one finished deck's result, written whole or not at all."""
    path = Path(done) / f"{deck.name}.pickle"
    partial = path.with_suffix(".partial")
    partial.write_bytes(pickle.dumps({"deck": deck_digest(deck), "result": value}))
    os.replace(partial, path)


def run_decks_allowing_failures(decks, run_dir, parse, workers=None, executor=None, keep_raw=False, progress=None,
                                done=None, log=None):
    """Run every deck; return the parsed results and {deck name: reason} of the decks that failed."""
    decks = list(decks)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise RunError("two decks of one run set share a name")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    results, failures = {}, {}

    # reuse the decks that a stopped run finished under the same settings
    if done is not None:
        Path(done).mkdir(parents=True, exist_ok=True)
        for deck in decks:
            record = finished_result(done, deck)
            if record is not None:
                results[deck.name] = record["result"]
        if results and log:
            log(f"runner: {len(results)} of {len(decks)} decks finished in an earlier run ({done}); running the rest")
    remaining = [deck for deck in decks if deck.name not in results]
    if not remaining:
        return results, failures

    own_executor = executor is None
    if own_executor:
        counter = multiprocessing.Value("i", 0)
        executor = ProcessPoolExecutor(max_workers=workers or default_workers(),
                                       initializer=_init_worker, initargs=(counter,))
    by_name = {deck.name: deck for deck in remaining}
    try:
        # longest decks first, so that the pool drains evenly
        ordered = sorted(remaining, key=lambda deck: len(deck.text), reverse=True)
        futures = {executor.submit(run_deck, deck, run_dir, parse, keep_raw): deck.name for deck in ordered}
        for count, future in enumerate(futures, start=1):
            name = futures[future]
            try:
                results[name] = future.result()
            except RunError as error:
                failures[name] = str(error)
            else:
                if done is not None:
                    keep_result(done, by_name[name], results[name])
            if progress:
                progress(count, len(remaining), name)
    finally:
        if own_executor:
            executor.shutdown()
    return results, failures


def done_folder(run_dir, fields):
    """The folder that keeps the finished decks of a run set with these manifest fields."""
    key = hashlib.sha256(json.dumps(fields, sort_keys=True, default=str).encode()).hexdigest()
    return Path(run_dir) / "done" / key[:20]


# Dask

def dask_executor(address, timeout=30):
    """A concurrent.futures executor on a Dask distributed scheduler, and its client to close."""
    try:
        from distributed import Client
    except ImportError:
        raise RunError("--dask needs the distributed package: pip install \".[dask]\"") from None
    try:
        client = Client(address, timeout=timeout)
    except (OSError, TimeoutError) as error:
        raise RunError(f"no Dask scheduler answers at {address}: {error}") from None
    return client.get_executor(), client


@contextlib.contextmanager
def dask_pool(address):
    """The executor of the Dask scheduler at address for the block, or None without an address."""
    if not address:
        yield None
        return
    executor, client = dask_executor(address)
    try:
        yield executor
    finally:
        client.close()
