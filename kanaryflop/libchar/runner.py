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
processes of the whole run (one per core). Each run is ``ngspice -b`` reading the deck on its
standard input in a directory holding the kit's ``.spiceinit``; a failed run leaves its deck
and log in that directory.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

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
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    init = cwd / ".spiceinit"
    if not init.exists():
        shutil.copy(tech.NGSPICE_SPINIT, init)
    return cwd


def _path() -> str:
    return os.environ.get("PATH", "/usr/bin:/bin")


def simulate(text: str, cwd: Path, name: str = "run", timeout: float = 900
             ) -> tuple[dict[str, float], str, float]:
    """One batch run of ``text`` in ``cwd``. Returns (measurement -> value, how the operating
    point was found: "dc" or "transient", seconds)."""
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b"], cwd=cwd, input=text, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout,
                       env={"OMP_NUM_THREADS": "1", "PATH": _path()})
    dt = time.time() - t0
    if p.returncode != 0 or _FAILED.search(p.stdout):
        (Path(cwd) / f"failed_{name}.spice").write_text(text)
        (Path(cwd) / f"failed_{name}.log").write_text(p.stdout)
        errs = [ln for ln in p.stdout.splitlines() if "rror" in ln or "abort" in ln][:5]
        raise SimulationError(f"ngspice run {name} failed (exit {p.returncode}): {errs}; "
                              f"see {Path(cwd) / f'failed_{name}.log'}")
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

    def submit(self, text: str, cwd: Path, name: str = "run") -> Future:
        return self.ex.submit(self._one, text, cwd, name)

    def _one(self, text, cwd, name):
        got, op, dt = simulate(text, cwd, name)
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
