"""One interactive ngspice session (pipe mode): load a deck once, then alter and re-run inside it.

Loading the per-corner SKY130 models takes ~10 s; ``alterparam`` + ``reset`` + a run takes a
fraction of a second, so a whole corner is characterised in one session.
"""
from __future__ import annotations

import itertools
import os
import re
import subprocess
from pathlib import Path

from kanaryflop import simlog
from kanaryflop.tech import sky130 as tech

# Output that means the run is not to be trusted: stop loudly.
FATAL = [
    ("could not find a valid modelname", "a W/L pair has no model bin"),
    ("timestep too small", "transient did not converge"),
    ("singular matrix", "singular matrix"),
    ("no such vector", "a vector asked for does not exist"),
    ("unknown subckt", "unknown subcircuit"),
    ("unable to find definition of model", "unknown model"),
    ("error on line", "netlist error"),
    ("iteration limit reached", "operating point did not converge"),
    ("gmin stepping failed", "operating point did not converge"),
]
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NgspiceError(RuntimeError):
    pass


def prepare_workdir(workdir: Path) -> Path:
    """Create the work dir with the kit's spinit as .spiceinit, one OpenMP thread
    (:func:`kanaryflop.tech.sky130.spiceinit`)."""
    return tech.spiceinit(workdir)


class Session:
    """``with Session(workdir) as s: s.source("deck.cir"); s.cmd("op")``"""

    _ids = itertools.count()

    def __init__(self, workdir: Path, log_name: str = "ngspice.log"):
        self.workdir = prepare_workdir(Path(workdir))
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.log = open(self.workdir / log_name, "w")
        self.proc = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.workdir, env=env, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.simulations = 0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.log.close()

    def cmd(self, *commands: str) -> str:
        """Send commands; return their output. Raise NgspiceError on any fatal message."""
        token = f"__KF_DONE_{next(self._ids)}__"
        text = "\n".join(commands) + f"\necho {token}\n"
        self.log.write(text)
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except OSError as e:
            raise NgspiceError(f"ngspice in {self.workdir} died: {e}") from None
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.write("".join(out))
                raise NgspiceError(f"ngspice in {self.workdir} exited unexpectedly; last output:\n"
                                   + "".join(out[-20:]))
            if line.strip() == token:
                break
            out.append(line)
        output = "".join(out)
        self.log.write(output)
        self.log.flush()
        low = output.lower()
        for needle, what in FATAL:
            if needle in low:
                bad = [ln for ln in out if needle in ln.lower()][:5]
                raise NgspiceError(f"ngspice ({self.workdir}): {what}: {''.join(bad).strip()}\n"
                                   f"commands: {'; '.join(commands)}")
        return output

    def source(self, deck: str | Path) -> str:
        return self.cmd(f"source {deck}")

    def run(self, analysis: str) -> str:
        """Run one analysis (counted as one simulation, and in the simulation log)."""
        simlog.record("characterise.Session")
        out = self.cmd(analysis)
        self.simulations += 1
        return out

    def values(self, *exprs: str) -> dict[str, float]:
        """``print`` scalar expressions of the last analysis (e.g. an op) and parse them."""
        out = self.cmd(*(f"print {e}" for e in exprs))
        vals = {}
        for e in exprs:
            m = re.search(rf"^{re.escape(e)}\s*=\s*({_NUM})", out, re.M | re.I)
            if not m:
                raise NgspiceError(f"ngspice: no value printed for {e}:\n{out}")
            vals[e] = float(m.group(1))
        return vals

    def measure(self, name: str, spec: str) -> float | None:
        """``meas tran name spec``; None when the measurement fails (event not found)."""
        out = self.cmd(f"meas tran {name} {spec}")
        m = re.search(rf"^{re.escape(name)}\s*=\s*({_NUM})", out, re.M | re.I)
        return float(m.group(1)) if m else None
