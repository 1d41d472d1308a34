"""Timing constraints of sequential cells, found by bisection in one ngspice session per corner.

Every constraint point is a *search*: one instance of the cell whose stimulus has a single
variable offset tau (a PULSE source, changed between runs with ngspice's ``alter``). All searches
of all sequential cells of a corner are instances of one deck, loaded once into one interactive
ngspice session (``ngspice -p``); each run simulates every search at its current tau and Python
halves every search's interval from the results. The first run puts every search at its passing
end (``hi``): it checks the search is sound and gives the reference delay for the pushout
criterion. The result is the smallest passing tau once the interval is below ``RESOLUTION``
(the passing end: the constraint is never optimistic by more than nothing and pessimistic by at
most RESOLUTION).

Criteria (the kit's: ``violation_delay_degrade_pct : 10``):

* setup_rising / hold_rising (D vs CLK rising, observed at Q): Q ends at the new value (within
  10 % of VDD) and CLK->Q is at most 10 % longer than with D far from the edge;
* setup_falling (D vs CLK falling, observed at ERR: the latest D change the shadow latch still
  catches, the detection window's end): ERR ends high and D->ERR is at most 10 % longer than
  with D early in the high phase;
* hold_falling (the next cycle's D after CLK falling, observed at ERR): ERR never rises above
  10 % of VDD (no false error);
* min_pulse_width high / low (CLK pulse width, 50 %-50 %): Q ends at the new value and ERR low.
  A pulse cannot be narrower than its own ramp (0-100 %), so the width's search starts there and
  a cell that works down to it reports the ramp (as the kit's tables do).

Sign convention (Liberty's): setup is the time D may change *before* the edge, hold the time
*after* it. Time axis of a search (ns): reset edges at 0.2 (rise, fast) and 2.5 (fall, fast),
measured CLK rising 50 % point at TR, falling 50 % at TF, run ends at T_END.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from . import sequential
from .deck import RAMP_PER_SLEW, Deck, Series

NS = 1e-9
R0, F0 = 0.2, 2.5
D_EARLY = 3.0
TR, TF = 10.0, 16.0
T_END = 22.0
RESOLUTION = 0.005        # ns
PUSHOUT = 0.10
GLITCH = 0.10             # fraction of VDD
FINAL = 0.10              # an output "at" a value: within 10 % of VDD
FAST = sequential.FAST
LONG = 100.0              # ns: a PULSE's width/period that outlasts the run

# kind -> (Liberty timing_type, observed output role, (lo, hi) of tau in ns)
KINDS = {
    "setup_rising": ("setup_rising", "q", (-1.5, 3.0)),
    "hold_rising": ("hold_rising", "q", (-2.0, 3.0)),
    "setup_falling": ("setup_falling", "err", (-2.0, 3.0)),
    "hold_falling": ("hold_falling", "err", (-3.0, 3.0)),
    "mpw_high": ("min_pulse_width", "", (None, 5.0)),
    "mpw_low": ("min_pulse_width", "", (None, 5.0)),
}


def slews() -> list[float]:
    """The constraint axes (ns), the kit's: 0.01, 0.5, 1.5."""
    return [0.01, 0.5, 1.5]


def ramp(slew_ns: float) -> float:
    return slew_ns * RAMP_PER_SLEW


@dataclass
class Search:
    cell: str
    kind: str
    clk_slew: float
    d_slew: float
    new: int                  # the value D moves to (1: rise_constraint, 0: fall_constraint)
    inst: str
    src: str                  # the PULSE source whose timing is altered
    lo: float
    hi: float
    vdd: float
    ref: float | None = None  # reference delay (ns) at hi
    history: list = field(default_factory=list)

    @property
    def role(self) -> str:
        return KINDS[self.kind][1]

    def pulse(self, tau: float) -> list[float]:
        """The PULSE parameters (SI units) for offset tau (ns)."""
        v = self.vdd
        rd, rc = ramp(self.d_slew), ramp(self.clk_slew)
        old, new = (1 - self.new) * v, self.new * v
        if self.kind == "setup_rising":
            p = [old, new, TR - tau - rd / 2, rd, rd, LONG, 2 * LONG]
        elif self.kind == "hold_rising":
            pw = TR + tau - rd / 2 - D_EARLY - rd
            p = [old, new, D_EARLY, rd, rd, pw, 2 * LONG]
        elif self.kind == "setup_falling":
            p = [old, new, TF - tau - rd / 2, rd, rd, LONG, 2 * LONG]
        elif self.kind == "hold_falling":
            p = [old, new, TF + tau - rd / 2, rd, rd, LONG, 2 * LONG]
        elif self.kind == "mpw_high":
            p = [0, v, TR - rc / 2, rc, rc, tau - rc, 2 * LONG]
        else:   # mpw_low: a negative pulse subtracted from a high clock
            p = [0, -v, TR - rc / 2, rc, rc, tau - rc, 2 * LONG]
        return [x * (NS if k >= 2 else 1) for k, x in enumerate(p)]

    def alter(self, tau: float) -> str:
        vals = " ".join(f"{x:.6g}" for x in self.pulse(tau))
        return f"alter @{self.src.lower()}[pulse] = [ {vals} ]"

    def event(self, tau: float) -> float:
        """The 50 % time (ns) the observed delay is measured from."""
        if self.kind in ("setup_rising", "hold_rising"):
            return TR
        return TF - tau          # setup_falling: D's own 50 % point

    def passed(self, got: dict[str, float], tau: float) -> tuple[bool, float | None]:
        v = self.vdd
        m = {k: got.get(f"{self.inst}_{k}") for k in ("o50", "oend", "omax", "qend", "eend")}
        if self.kind.startswith("mpw"):
            ok = (m["qend"] is not None and abs(m["qend"] - v) <= FINAL * v
                  and m["eend"] is not None and m["eend"] <= FINAL * v)
            return ok, None
        if self.kind == "hold_falling":
            return m["omax"] is not None and m["omax"] <= GLITCH * v, None
        target = self.new * v if self.role == "q" else v
        if m["o50"] is None or m["oend"] is None or abs(m["oend"] - target) > FINAL * v:
            return False, None
        delay = m["o50"] * 1e9 - self.event(tau)
        if self.ref is None:
            return True, delay
        return delay <= (1 + PUSHOUT) * self.ref, delay


def _clk_pwl(deck: Deck, slew: float) -> list:
    s, f = slew * NS, FAST * NS
    r = ramp(slew)
    return [(0, 0, 0), (R0 * NS, 1, f), (F0 * NS, 0, f), ((TR - r / 2) * NS, 1, s),
            ((TF - r / 2) * NS, 0, s)]


def plan(deck: Deck, cell: str, topo, load: float, axis=None) -> list[Search]:
    """One instance per constraint point of the cell (every kind of the family, D rising and
    falling, CLK slew x D slew; min pulse widths per CLK slew)."""
    fam = sequential.family(topo)
    axis = axis or slews()
    v = deck.vdd
    out = []
    loads = {o: load for o in topo.outputs}
    kinds = ["setup_rising", "hold_rising"]
    if fam.shadow:
        kinds += ["setup_falling", "hold_falling"]
    for kind in kinds:
        lo, hi = KINDS[kind][2]
        for new in (1, 0):
            for cs in axis:
                for ds in axis:
                    drive = {p: 0 for p in topo.inputs}
                    drive[fam.clock] = _clk_pwl(deck, cs)
                    s = Search(cell, kind, cs, ds, new, "", "", lo, hi, v)
                    drive[fam.data] = Series([_pulse_text(s.pulse(hi))])
                    inst = deck.instance(cell, drive, loads)
                    s.inst, s.src = inst.name, inst.sources[fam.data]
                    _measure(deck, s, inst, fam)
                    out.append(s)
    for kind in ("mpw_high", "mpw_low"):
        for cs in axis:
            r = ramp(cs)
            s = Search(cell, kind, cs, cs, 1, "", "", r, KINDS[kind][2][1], v)
            f = FAST * NS
            prep = ([(0, 0, 0), (R0 * NS, 1, f), (F0 * NS, 0, f)] if kind == "mpw_high"
                    else [(0, 0, 0), (R0 * NS, 1, f)])
            drive = {p: 0 for p in topo.inputs}
            drive[fam.clock] = Series([f"PWL({deck._pwl(prep)})", _pulse_text(s.pulse(s.hi))])
            drive[fam.data] = [(0, 0, 0), (4.0 * NS, 1, f)]
            inst = deck.instance(cell, drive, loads)
            s.inst, s.src = inst.name, inst.sources[fam.clock]
            _measure(deck, s, inst, fam)
            out.append(s)
    return out


def _pulse_text(p: list[float]) -> str:
    return "PULSE(" + " ".join(f"{x:.6g}" for x in p) + ")"


def _measure(deck: Deck, s: Search, inst, fam) -> None:
    v = deck.vdd
    k = inst.name
    q, e = inst.nodes[fam.q], inst.nodes.get(fam.err)
    end = T_END * NS - 1e-12
    if s.kind.startswith("mpw"):
        deck.measure(f"{k}_qend", f"find v({q}) at={end:.6g}", [f"v({q})"])
        deck.measure(f"{k}_eend", f"find v({e}) at={end:.6g}", [f"v({e})"])
        return
    node = q if s.role == "q" else e
    if s.kind == "hold_falling":
        deck.measure(f"{k}_omax", f"max v({node}) from={TR * NS:.6g} to={end:.6g}",
                     [f"v({node})"])
        return
    edge = ("rise" if s.new else "fall") if s.role == "q" else "rise"
    t0 = (TR - ramp(s.clk_slew) / 2) if s.kind == "setup_rising" or s.kind == "hold_rising" \
        else TR + 3.0
    deck.measure(f"{k}_o50", f"when v({node})={0.5 * v:.6g} {edge}=1 td={t0 * NS:.6g}",
                 [f"v({node})"])
    deck.measure(f"{k}_oend", f"find v({node}) at={end:.6g}")


# --- the interactive session -------------------------------------------------------------------

class Session:
    """ngspice in pipe mode on one deck: ``run`` it, read the measurements, ``alter``, again."""

    def __init__(self, deck: Deck, work: Path):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        shutil.copy(tech.NGSPICE_SPINIT, self.work / ".spiceinit")
        text = deck.text().replace(".option ", ".option noinit ", 1)
        (self.work / "deck.spice").write_text(text)
        self.names = [m.split()[2].lower() for m in deck.meas]
        self.log = open(self.work / "ngspice.log", "w")
        self.p = subprocess.Popen(["ngspice", "-p", "deck.spice"], cwd=self.work, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT,
                                  env={"OMP_NUM_THREADS": "1", "PATH": _path()})
        self.k = 0
        self._until_marker()

    def _until_marker(self) -> str:
        self.k += 1
        mark = f"KF_MARK_{self.k}"
        self.p.stdin.write(f"echo {mark}\n")
        self.p.stdin.flush()
        lines = []
        for ln in self.p.stdout:
            self.log.write(ln)
            if ln.strip() == mark:
                return "".join(lines)
            lines.append(ln)
        raise RuntimeError(f"ngspice ended early; see {self.work / 'ngspice.log'}")

    def run(self, alters: list[str]) -> dict[str, float]:
        self.p.stdin.write("".join(a + "\n" for a in alters) + "run\n")
        out = self._until_marker()
        self.p.stdin.write("destroy all\n")
        self._until_marker()
        # a failed ``.meas`` (an output that never crossed) is a failing search, not an error
        if re.search(r"simulation\(s\) aborted|timestep too small|doAnalyses", out, re.I):
            raise RuntimeError(f"ngspice run failed: {out[-1500:]}")
        return {m.group(1).lower(): float(m.group(2))
                for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}

    def load(self, deck: Deck, name: str) -> None:
        """Make ``deck`` the session's circuit (``source``; the same process, so one session
        can run several decks one after the other)."""
        text = deck.text().replace(".option ", ".option noinit ", 1)
        (self.work / name).write_text(text)
        self.p.stdin.write(f"source {name}\n")
        self._until_marker()

    def close(self) -> None:
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.wait(timeout=60)
        finally:
            self.log.close()


def _path() -> str:
    import os
    return os.environ.get("PATH", "/usr/bin:/bin")


def search(deck: Deck, searches: list[Search], work: Path,
           resolution: float = RESOLUTION) -> tuple[int, float]:
    """Bisect every search in one session; fills s.lo/s.hi/s.ref. Returns (runs, seconds)."""
    t0 = time.time()
    ses = Session(deck, work)
    try:
        runs, _ = bisect_in(ses, searches, resolution)
    finally:
        ses.close()
    return runs, time.time() - t0


def bisect_in(ses: Session, searches: list[Search],
              resolution: float = RESOLUTION) -> tuple[int, dict[str, float]]:
    """Bisect every search in an open session. Returns (runs, the first run's measurements:
    every search at its passing end, and whatever else the deck measures)."""
    got = first = ses.run([s.alter(s.hi) for s in searches])
    runs = 1
    bad = []
    for s in searches:
        ok, delay = s.passed(got, s.hi)
        s.history.append((s.hi, ok))
        if not ok:
            bad.append(f"{s.inst} {s.kind} clk {s.clk_slew} d {s.d_slew} new {s.new}")
        s.ref = delay
    if bad:
        raise RuntimeError(f"constraint searches fail at their passing end: {bad[:5]}")
    while any(s.hi - s.lo > resolution for s in searches):
        taus = {s.inst: (s.lo + s.hi) / 2 for s in searches}
        got = ses.run([s.alter(taus[s.inst]) for s in searches])
        runs += 1
        for s in searches:
            tau = taus[s.inst]
            if s.hi - s.lo <= resolution:
                continue
            ok, _ = s.passed(got, tau)
            s.history.append((tau, ok))
            if ok:
                s.hi = tau
            else:
                s.lo = tau
    for s in searches:
        if not s.kind.startswith("mpw") and not any(not ok for _, ok in s.history):
            raise RuntimeError(f"{s.cell} {s.kind} ({s.inst}): passes over the whole range "
                               f"down to {s.lo} ns: widen the search")
    return runs, first


def collect(searches: list[Search], cell: str, fam, axis=None) -> list[dict]:
    """Constraint arcs of one cell: {"kind", "pin", "related", "timing_type", "index_1" (related
    = CLK slews), "index_2" (constrained = D slews), "tables": {"rise_constraint",
    "fall_constraint"}}; min pulse widths 1-D over the CLK slew (rise: high, fall: low)."""
    axis = axis or slews()
    mine = [s for s in searches if s.cell == cell]
    out = []
    kinds = dict.fromkeys(s.kind for s in mine if not s.kind.startswith("mpw"))
    for kind in kinds:
        tables = {}
        for new, q in ((1, "rise_constraint"), (0, "fall_constraint")):
            tables[q] = [[next(s.hi for s in mine if s.kind == kind and s.new == new
                               and s.clk_slew == cs and s.d_slew == ds) for ds in axis]
                         for cs in axis]
        out.append({"kind": "constraint", "timing_type": KINDS[kind][0], "pin": fam.data,
                    "related": fam.clock, "index_1": axis, "index_2": axis, "tables": tables})
    mpw = {k: [next(s.hi for s in mine if s.kind == k and s.clk_slew == cs) for cs in axis]
           for k in ("mpw_high", "mpw_low")}
    out.append({"kind": "constraint", "timing_type": "min_pulse_width", "pin": fam.clock,
                "related": fam.clock, "index_1": axis,
                "tables": {"rise_constraint": mpw["mpw_high"],
                           "fall_constraint": mpw["mpw_low"]}})
    return out


def evaluate(deck: Deck, searches: list[Search], taus: list[float], work: Path) -> list[bool]:
    """Re-simulate searches at given offsets (one session): a first run at each search's passing
    end gives its reference delay, a second run applies ``taus``; returns pass/fail per search.
    Used to confirm a found constraint (pass just above it, fail just below)."""
    ses = Session(deck, work)
    try:
        got = ses.run([s.alter(s.hi) for s in searches])
        for s in searches:
            ok, s.ref = s.passed(got, s.hi)
            if not ok:
                raise RuntimeError(f"{s.inst} {s.kind}: fails at its passing end {s.hi} ns")
        got = ses.run([s.alter(t) for s, t in zip(searches, taus)])
        return [s.passed(got, t)[0] for s, t in zip(searches, taus)]
    finally:
        ses.close()
