"""Simulation job pool"""

import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from joblib import Parallel, delayed

from ocf import kit

BUILTIN_MODULES = ("raw.py", "measure.py", "pool.py")
ENTRY_FIELDS = ("key", "name", "values", "cpu_s")
TAIL_LINES = 8
# accepted time points of one analysis, past which ngspice stops it and the run fails: about five times the
# largest count of the project's runs, 4111 (run AR of reports/runs.md)
TIME_POINT_LIMIT = 20_000
ANALYSIS_LINE = re.compile(r"^([ \t]*)(tran|run)\b", re.I | re.M)
STOPPED_LINE = re.compile(r"^\s*\d+\s*:\s*condition met:\s*stop\s+after\s+(\d+)", re.I)
ROWS_LINE = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)", re.I)

# ngspice 45 exits 0 after a failed "run" when the control block ends in quit,
# so the output is scanned as well as the exit code. Patterns are anchored at
# the line start because ngspice echoes the deck title as "Circuit: <title>".
# An initial condition on a node that the netlist lacks is only a warning to
# ngspice, and would leave that node free.
FAILURE_LINE = re.compile(r"^\s*(error\b|doanalyses:|\w+ simulation\(s\) aborted|simulation interrupted|"
                          r"warning\s*:\s*ic on non-existent node)", re.I)


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    files: tuple
    measure: Callable
    measure_modules: tuple = ()
    expected_errors: tuple = ()
    points: int = 1


@dataclass(frozen=True)
class Result:
    name: str
    key: str
    values: dict | None
    error: str | None
    cached: bool
    cpu_s: float
    cpu_s_stored: float | None = None
    peak_mb: float = 0.0
    # the largest count of accepted time points of any analysis the job ran, where it ran
    time_points: int | None = None


@functools.cache
def ngspice_version() -> str:
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
    # keep release and build options, drop the build date
    lines = [line.strip("* ").strip() for line in out.splitlines()]
    kept = [line for line in lines if line.startswith("ngspice-") or line.startswith("Compiled with")]
    if not kept:
        raise RuntimeError(f"unexpected 'ngspice -v' output: {out!r}")
    return "; ".join(kept)


def _callable_name(function):
    if isinstance(function, functools.partial):
        keywords = sorted(function.keywords.items())
        return f"{_callable_name(function.func)}{function.args!r}{keywords!r}"
    return f"{function.__module__}.{function.__qualname__}"


def _hash(path, memo):
    path = str(path)
    if path not in memo:
        memo[path] = kit.file_hash(path)
    return memo[path]


def _key(deck, osdi, memo):
    # hash measuring modules by content only, so install paths do not matter
    modules = [Path(path) for path in deck.measure_modules]
    here = Path(__file__).parent
    modules += [here / name for name in BUILTIN_MODULES]
    document = {
        "deck": deck.text,
        "files": sorted([name, _hash(source, memo)] for name, source in deck.files),
        "osdi": _hash(osdi, memo),
        "ngspice": ngspice_version(),
        "modules": sorted({_hash(path, memo) for path in modules}),
        "measure": _callable_name(deck.measure),
        "expected_errors": list(deck.expected_errors),
    }
    encoded = json.dumps(document, sort_keys=True).encode()
    return hashlib.sha256(encoded).hexdigest()


def cache_key(deck: Deck) -> str:
    return _key(deck, kit.osdi_path(), {})


def _entry_problem(path, key):
    try:
        entry = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError):
        return None, "is not valid JSON (truncated or garbled)"
    if not isinstance(entry, dict):
        return None, "is not a JSON object"
    missing = [field for field in ENTRY_FIELDS if field not in entry]
    if missing:
        return None, f"lacks {', '.join(missing)}"
    if entry["key"] != key:
        return None, f"stores key {str(entry['key'])[:16]}..."
    if not isinstance(entry["values"], dict) or not isinstance(entry["cpu_s"], (int, float)):
        return None, "has values or cpu_s of the wrong type"
    return entry, None


def _lookup(cache_dir, deck, key):
    path = cache_dir / f"{key}.json"
    if not path.exists():
        return None
    entry, problem = _entry_problem(path, key)
    if entry is not None:
        return Result(deck.name, key, entry["values"], None, True, 0.0, float(entry["cpu_s"]))

    # drop the bad entry and fall through to a rerun
    print(f"pool: cache entry {path.name} {problem}; deleted, rerunning {deck.name}", file=sys.stderr)
    path.unlink(missing_ok=True)
    return None


def _store(cache_dir, key, name, values, cpu_s):
    entry = {"key": key, "name": name, "values": values, "cpu_s": cpu_s}
    text = json.dumps(entry, sort_keys=True, indent=1, allow_nan=False) + "\n"
    handle, temporary = tempfile.mkstemp(dir=cache_dir, prefix=f".{key[:16]}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, cache_dir / f"{key}.json")
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def _empty(run_dir):
    for entry in run_dir.iterdir():
        if entry.is_dir() and not entry.is_symlink():
            shutil.rmtree(entry)
        else:
            entry.unlink()


def _stage(run_dir, deck, osdi):
    run_dir.mkdir(parents=True, exist_ok=True)
    _empty(run_dir)
    (run_dir / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")

    # link inputs, copy where links are refused
    for name, source in deck.files:
        if Path(name).is_absolute() or ".." in Path(name).parts:
            raise ValueError(f"file name {name!r} leaves the run folder")
        target = run_dir / name
        target.parent.mkdir(parents=True, exist_ok=True)
        source = Path(source).resolve()
        try:
            target.symlink_to(source)
        except OSError:
            shutil.copyfile(source, target)

    (run_dir / "deck.sp").write_text(deck.text)


def bounded(text):
    """The deck with a limit on accepted time points armed before every analysis of its control block, since
    ngspice clears the limit when a loop resets the circuit."""
    return ANALYSIS_LINE.sub(lambda m: f"{m.group(1)}stop after {TIME_POINT_LIMIT}\n{m.group(0)}", text)


def limit_reached(output):
    """Whether ngspice stopped an analysis of the run at the time-point limit."""
    return any(STOPPED_LINE.match(line) for line in output)


def time_points(output):
    """The largest count of accepted time points of any analysis in a run's output, an analysis stopped at its
    limit counting as the limit, or None."""
    counts = [int(match.group(1)) for line in output if (match := ROWS_LINE.match(line) or STOPPED_LINE.match(line))]
    return max(counts) if counts else None


_largest_points = {}


def _prepare(folder, deck_file):
    """The environment of an ngspice run, one thread, with the bounded copy of the deck written beside it."""
    (folder / "bounded.sp").write_text(bounded((folder / deck_file).read_text()))
    return dict(os.environ, OMP_NUM_THREADS="1")


def run_bounded(folder, deck_file):
    """One ngspice run of a deck in a folder under the time-point limit, its output captured; for decks that are
    run outside a job, such as the tests' own."""
    folder = Path(folder)
    environment = _prepare(folder, deck_file)
    return subprocess.run(["ngspice", "-b", "bounded.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def _simulate(run_dir):
    """One ngspice run of the folder's deck.sp, under the time-point limit, with its CPU time and peak memory."""
    environment = _prepare(run_dir, "deck.sp")
    with open(run_dir / "ngspice.out", "wb") as log:
        process = subprocess.Popen(["ngspice", "-b", "bounded.sp"], cwd=run_dir, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    # the job's largest count of time points so far
    points = time_points((run_dir / "ngspice.out").read_text(errors="replace").splitlines())
    if points is not None:
        _largest_points[run_dir] = max(points, _largest_points.get(run_dir, 0))
    return process.returncode, usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def _tail(lines):
    kept = [line for line in lines if line.strip()][-TAIL_LINES:]
    return "\n".join("  | " + line for line in kept)


def _failure(output, returncode, expected):
    allowed = [re.compile(pattern) for pattern in expected]
    for line in output:
        stopped = STOPPED_LINE.match(line)
        if stopped:
            return f"ngspice stopped the run at its limit of {stopped.group(1)} accepted time points"
        if FAILURE_LINE.search(line) and not any(pattern.search(line) for pattern in allowed):
            return f"ngspice reported '{line.strip()}' (exit {returncode})"
    if returncode != 0:
        return f"ngspice exited {returncode}"
    return None


def _run_one(index, deck, key, cache_dir, run_root, osdi):
    run_dir = run_root / f"w{os.getpid()}"
    _stage(run_dir, deck, osdi)
    _largest_points.pop(run_dir, None)
    returncode, cpu_s, peak_mb = _simulate(run_dir)
    output = (run_dir / "ngspice.out").read_text(errors="replace").splitlines()

    # check the run
    problem = _failure(output, returncode, deck.expected_errors)
    if problem:
        return index, Result(deck.name, key, None, f"{problem}\n{_tail(output)}", False, cpu_s, peak_mb=peak_mb,
                             time_points=_largest_points.get(run_dir))

    # measure the run
    try:
        values = deck.measure(run_dir, deck)
        if not isinstance(values, dict):
            raise TypeError(f"returned {type(values).__name__}, not dict")
        json.dumps(values, allow_nan=False)
    except Exception as exc:
        function = getattr(deck.measure, "func", deck.measure)
        error = f"measure {function.__qualname__} failed: {type(exc).__name__}: {exc}\n{_tail(output)}"
        return index, Result(deck.name, key, None, error, False, cpu_s, peak_mb=peak_mb,
                             time_points=_largest_points.get(run_dir))

    _store(cache_dir, key, deck.name, values, cpu_s)
    return index, Result(deck.name, key, values, None, False, cpu_s, peak_mb=peak_mb,
                         time_points=_largest_points.get(run_dir))


def duration(seconds):
    seconds = round(seconds)
    return f"{seconds // 60} min {seconds % 60} s" if seconds >= 60 else f"{seconds} s"


class Pace:
    """Elapsed time, and the time left estimated from the points run so far and the time they took; points taken
    from the cache cost nothing and are left out of the estimate."""

    def __init__(self, total_points):
        self.started = time.monotonic()
        self.total = total_points
        self.run = 0
        self.cached = 0

    def add(self, points, cached):
        if cached:
            self.cached += points
        else:
            self.run += points

    def text(self):
        elapsed = time.monotonic() - self.started
        left = self.total - self.run - self.cached
        if left <= 0:
            return f"{duration(elapsed)} elapsed"
        if not self.run:
            return f"{duration(elapsed)} elapsed, no estimate yet"
        return f"{duration(elapsed)} elapsed, about {duration(elapsed / self.run * left)} left"


class _DeckCount:
    """Default progress: decks done of decks planned, with the time elapsed and left and the last deck done, at
    most once a second."""

    def __init__(self, decks):
        self.total = len(decks)
        self.points = [deck.points for deck in decks]
        self.pace = Pace(sum(self.points))
        self.done = 0
        self.cached = 0
        self.cpu_s = 0.0
        self.last = 0.0

    def __call__(self, index, result):
        self.done += 1
        self.cached += result.cached
        # a job that runs more strikes or trials after its own deck counts their time in its values
        if not result.cached:
            self.cpu_s += result.cpu_s + ((result.values or {}).get("cpu_s") or 0.0)
        self.pace.add(self.points[index], result.cached)
        now = time.monotonic()
        if self.done == self.total or now - self.last >= 1.0:
            self.last = now
            print(f"pool: {self.done}/{self.total} decks done ({self.cached} cached), {self.pace.text()}; "
                  f"last {result.name}" + (f"; {self.cpu_s:.0f} s of ngspice CPU" if self.done == self.total else ""),
                  file=sys.stderr)
            self.last = now


def run(decks, workers, cache_dir, run_root, progress=None) -> list[Result]:
    decks = list(decks)
    cache_dir = Path(cache_dir)
    run_root = Path(run_root).resolve()
    cache_dir.mkdir(parents=True, exist_ok=True)
    run_root.mkdir(parents=True, exist_ok=True)
    osdi = kit.osdi_path().resolve()
    if not osdi.is_file():
        raise kit.KitError(f"OSDI model not found: {osdi}")

    # serve cache hits
    memo = {}
    results = [None] * len(decks)
    misses = []
    for index, deck in enumerate(decks):
        key = _key(deck, osdi, memo)
        results[index] = _lookup(cache_dir, deck, key)
        if results[index] is None:
            misses.append((index, deck, key))

    # report cache hits, then runs as they come in
    report = progress or _DeckCount(decks)
    for index, result in enumerate(results):
        if result is not None:
            report(index, result)
    if misses:
        parallel = Parallel(n_jobs=workers, backend="loky", return_as="generator_unordered")
        jobs = (delayed(_run_one)(index, deck, key, cache_dir, run_root, osdi) for index, deck, key in misses)
        record = cache_dir.parent / "reports" / "time_points.jsonl"
        record.parent.mkdir(parents=True, exist_ok=True)
        for index, result in parallel(jobs):
            results[index] = result
            with open(record, "a") as stream:
                stream.write(json.dumps({"name": result.name, "time_points": result.time_points,
                                         "failed": bool(result.error)}) + "\n")
            if result.error:
                first = result.error.splitlines()[0]
                print(f"pool: {result.name} failed: {first}", file=sys.stderr)
            report(index, result)
    return results
