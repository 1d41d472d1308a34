"""ngspice runs of single-instance decks, many at a time.

Every probe of the characterisation (a table point, a pin or leakage state, one evaluation of a
constraint search) is one instance of one cell. Simulated side by side in one deck, the instances
share one time axis: each is solved at every time point any of them needs, so a deck of N
instances whose edges fall at different times costs far more than N single runs (78 constraint
instances of the Razor flip-flop at tt: 131 s together, 0.3 s each alone). With the model
library cut to the devices in use (:mod:`.models`, ~0.05 s to load instead of ~20 s) a single
run costs about what its instance's own simulation does, so each probe runs alone, and
``jobs`` of them at a time.

:class:`Pool` is shared by every corner of a characterisation: ``jobs`` bounds the ngspice
processes of the whole run (one per core). A run is either ``ngspice -b`` on a deck file
(:func:`simulate`) or one more run of a circuit already loaded in an interactive ngspice
(:class:`Session`: a constraint search's evaluations, a table's points; parsing the circuit is
about 0.1 s, half of a small cell's run), in a directory holding the kit's ``.spiceinit`` (with
one OpenMP thread: see tech.sky130.spiceinit). A failed run leaves its deck and log in that directory;
``runs.log`` there lists every run's seconds.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
import tempfile
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

from kanaryflop import simlog
from kanaryflop.tech import sky130 as tech

_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
# a failed ``.meas`` (an output that never crossed) is a missing value, not a failed run
_FAILED = re.compile(r"simulation\(s\) aborted|timestep too small|doAnalyses", re.I)


class SimulationError(RuntimeError):
    pass


def default_jobs() -> int:
    """The cores this process may run on (``taskset`` and cgroup affinity respected)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:      # pragma: no cover (not Linux)
        return max(1, os.cpu_count() or 1)


def prepare(cwd: Path) -> Path:
    """A run directory: the kit's spinit as .spiceinit, with one OpenMP thread
    (:func:`kanaryflop.tech.sky130.spiceinit`)."""
    return tech.spiceinit(cwd)


def _path() -> str:
    return os.environ.get("PATH", "/usr/bin:/bin")


def simulate(text: str, cwd: Path, name: str = "run", timeout: float = 900,
             cell: str | None = None) -> tuple[dict[str, float], str, float]:
    """One batch run of ``text`` in ``cwd``. Returns (measurement -> value, how the operating
    point was found: "dc" or "transient", seconds). ``cell``: the cell it simulates, if one
    (for the simulation log, :mod:`kanaryflop.simlog`)."""
    # the deck goes through a file: fed on ngspice's standard input by subprocess.run with a
    # timeout (Python then writes the pipe in small chunks), ngspice spun for ~12 s per run
    fd, deck = tempfile.mkstemp(prefix=f"{name}_", suffix=".spice", dir=cwd)
    with os.fdopen(fd, "w") as f:
        f.write(text)
    t0 = time.time()
    simlog.record("runner.simulate", cell)
    try:
        p = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=cwd, text=True,
                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, timeout=timeout,
                           env={"OMP_NUM_THREADS": "1", "PATH": _path()})
    finally:
        dt = time.time() - t0
        os.unlink(deck)
    if p.returncode != 0 or _FAILED.search(p.stdout):
        (Path(cwd) / f"failed_{name}.spice").write_text(text)
        (Path(cwd) / f"failed_{name}.log").write_text(p.stdout)
        errs = [ln for ln in p.stdout.splitlines() if "rror" in ln or "abort" in ln][:5]
        raise SimulationError(f"ngspice run {name} failed (exit {p.returncode}): {errs}; "
                              f"see {Path(cwd) / f'failed_{name}.log'}")
    with open(Path(cwd) / "runs.log", "a") as f:      # name, seconds: for profiling
        f.write(f"{name} {dt:.3f}\n")
    got = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(p.stdout)}
    op = "transient" if "Transient op started" in p.stdout else "dc"
    return got, op, dt


class Pool:
    """At most ``jobs`` ngspice runs at once, for every caller (thread-safe). ``seconds``: the
    summed duration of the runs (about the CPU time spent in ngspice); ``runs``: their count."""

    def __init__(self, jobs: int | None = None):
        self.jobs = max(1, jobs or default_jobs())
        self.ex = ThreadPoolExecutor(max_workers=self.jobs, thread_name_prefix="ngspice")
        self.lock = threading.Lock()
        self.seconds = 0.0
        self.runs = 0

    def submit(self, text: str, cwd: Path, name: str = "run", cell: str | None = None
               ) -> Future:
        return self.ex.submit(self._one, text, cwd, name, cell)

    def call(self, fn, *args) -> Future:
        """Run ``fn(*args)`` on one of the pool's workers (it runs ngspice itself, e.g. a
        :class:`Session`; it returns (result, runs, seconds) for the pool's figures)."""
        def task():
            res, runs, secs = fn(*args)
            with self.lock:
                self.seconds += secs
                self.runs += runs
            return res
        return self.ex.submit(task)

    def _one(self, text, cwd, name, cell=None):
        got, op, dt = simulate(text, cwd, name, cell=cell)
        with self.lock:
            self.seconds += dt
            self.runs += 1
        return got, op, dt

    def close(self) -> None:
        self.ex.shutdown(wait=True, cancel_futures=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Session:
    """One circuit loaded once in an interactive ngspice (``ngspice -p``), simulated again and
    again with sources changed by ``alter`` in between: a search's evaluations differ only in one
    source, and parsing the circuit (its transistors' model expressions) is about a fifth of a
    run. ``run`` returns what :func:`simulate` does. ``cell``: the cell the circuit simulates,
    if one (for the simulation log, :mod:`kanaryflop.simlog`: each ``run`` is one simulation)."""

    _ids = itertools.count()

    def __init__(self, text: str, cwd: Path, name: str = "session", cell: str | None = None):
        self.cwd, self.name, self.cell = Path(cwd), name, cell
        self.deck = self.cwd / f"{name}_{next(self._ids)}_{os.getpid()}.spice"
        self.deck.write_text(text)
        self.text = text
        self.log: list[str] = []
        self.k = 0
        self.p = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.cwd, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT,
                                  env={"OMP_NUM_THREADS": "1", "PATH": _path()})
        self._until_marker()

    def _until_marker(self) -> str:
        self.k += 1
        mark = f"KF_MARK_{self.k}"
        self.p.stdin.write(f"echo {mark}\n")
        self.p.stdin.flush()
        lines = []
        for ln in self.p.stdout:
            if ln.strip() == mark:
                out = "".join(lines)
                self.log.append(out)
                return out
            lines.append(ln)
        self._fail("ngspice ended early")

    def _fail(self, why: str):
        (self.cwd / f"failed_{self.name}.spice").write_text(self.text)
        (self.cwd / f"failed_{self.name}.log").write_text("".join(self.log[-3:]))
        raise SimulationError(f"ngspice session {self.name}: {why}; see "
                              f"{self.cwd / f'failed_{self.name}.log'}")

    def run(self, alters: list[str]) -> tuple[dict[str, float], str, float]:
        t0 = time.time()
        simlog.record("runner.Session", self.cell)
        self.p.stdin.write("".join(a + "\n" for a in alters) + "run\n")
        out = self._until_marker()
        self.p.stdin.write("destroy all\n")
        self._until_marker()
        dt = time.time() - t0
        if _FAILED.search(out):
            self._fail("a run failed")
        with open(self.cwd / "runs.log", "a") as f:
            f.write(f"{self.name} {dt:.3f}\n")
        got = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}
        op = "transient" if "Transient op started" in out else "dc"
        return got, op, dt

    def close(self) -> None:
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.p.kill()
        finally:
            self.deck.unlink(missing_ok=True)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
