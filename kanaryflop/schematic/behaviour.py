"""Event-level reference models of the sequential cell families, and the test sequences the
sign-off harness simulates on their extracted netlists.

A model reads piecewise-constant input waveforms (:class:`Wave`, built from timed input changes)
and answers, for any time, each output's value: 0, 1, or ``None`` where the output is not
defined (never initialised, or not settled by the family's definition, e.g. a transition
detector's ERR inside its window). Edges are ideal (zero delay, zero setup): a flip-flop samples D's value just
before its clock edge; a latch holds D's value just before its enable falls.

Families (pins in the kit's order; the ``sequential`` value a Topology carries):

razor_ff               CLK, D -> ERR, Q.  Q <= D at CLK rise; shadow latch S transparent while
                       CLK = 1; the compare is gated by the clock: ERR = !CLK & (Q ^ S), i.e.
                       ERR = 0 while CLK = 1 (held low, whatever Q, S and D do; cleared by the
                       rising edge) and ERR = Q ^ S while CLK = 0 (set at the falling edge if
                       the shadow caught a D the flip-flop missed).
razor_ff_reset         CLK, D, RESET_B -> ERR, Q.  As razor_ff (the same gated compare: ERR = 0
                       while CLK = 1); while RESET_B = 0: Q = S = 0, ERR = 0 (CLK edges
                       ignored).
transition_detector_ff CLK, D -> ERR, Q.  Q <= D at CLK rise; S transparent while the window
                       WIN(t) = CLK(t) & ~CLK(t - window) is 1 (a pulse of width ``window``
                       after each rising edge, cut short by an earlier falling edge, as the
                       cell's delay chain makes it); ERR = Q ^ S, defined while WIN = 0.
double_sampling_ff     CLK, CLKD, D -> ERR, Q.  Q <= D at CLK rise, S <= D at CLKD rise;
                       ERR = Q ^ S, defined once CLKD has risen after the last CLK rise.
canary_ff              CLK, D -> ERR, Q.  Q <= D at CLK rise; C <= D(t - canary_delay) at CLK
                       rise; ERR = Q ^ C.
sticky_error_latch     CLR_B, E -> ERR.  CLR_B = 0: ERR = 0 (dominant); else E = 1 sets ERR = 1,
                       held until CLR_B = 0.

Timing parameters (seconds) are the cell's own: ``window`` (transition_detector_ff) and
``canary_delay`` (canary_ff); a family that needs one refuses to run without it.
"""
from __future__ import annotations

import bisect
import random
from dataclasses import dataclass
from typing import Callable

from kanaryflop.verify.pex_sim import PERIOD, SLEW, Vector

# --- waveforms -----------------------------------------------------------------------------------


class Wave:
    """A piecewise-constant signal: value ``v[i]`` from time ``t[i]`` on; None before the first
    point (and wherever a value is None: unknown)."""

    def __init__(self, points):
        self.t: list[float] = []
        self.v: list[int | None] = []
        for t, v in sorted(points, key=lambda p: p[0]):
            if self.t and t == self.t[-1]:
                self.v[-1] = v                       # the last change at one time wins
                if len(self.v) > 1 and self.v[-2] == v:
                    self.t.pop()
                    self.v.pop()
            elif not self.v or self.v[-1] != v:
                self.t.append(t)
                self.v.append(v)

    def _idx(self, t: float) -> int:
        return bisect.bisect_right(self.t, t) - 1

    def at(self, t: float):
        """Value at ``t`` (a change at ``t`` has taken effect)."""
        i = self._idx(t)
        return None if i < 0 else self.v[i]

    def before(self, t: float):
        """Value just before ``t``."""
        i = bisect.bisect_left(self.t, t) - 1
        return None if i < 0 else self.v[i]

    def last_edge(self, to: int, t: float):
        """(time, known): the latest change to ``to`` at or before ``t``. ``known`` is False if
        the value before that change was unknown. (None, True) if there is none."""
        i = self._idx(t)
        while i >= 0:
            if self.v[i] == to:
                if i == 0:
                    return None, True
                return self.t[i], self.v[i - 1] is not None
            if self.v[i] is None:
                return None, False
            i -= 1
        return None, True

    def shifted(self, dt: float) -> "Wave":
        return Wave([(t + dt, v) for t, v in zip(self.t, self.v)])

    def times(self) -> list[float]:
        return list(self.t)


def combine(fn: Callable, *waves: Wave) -> Wave:
    """The pointwise function of several waves (fn gets values that may be None)."""
    ts = sorted({t for w in waves for t in w.t})
    return Wave([(t, fn(*(w.at(t) for w in waves))) for t in ts])


def _xor(a, b):
    return None if a is None or b is None else a ^ b


def flop(d: Wave, clk: Wave, t: float):
    """A rising-edge flip-flop's state at ``t`` (None before its first known edge)."""
    te, known = clk.last_edge(1, t)
    if te is None or not known:
        return None
    return d.before(te)


def latch(d: Wave, en: Wave, t: float):
    """A latch transparent while ``en`` = 1, holding while ``en`` = 0."""
    e = en.at(t)
    if e == 1:
        return d.at(t)
    if e is None:
        return None
    tf, known = en.last_edge(0, t)
    if tf is None or not known:
        return None
    return d.before(tf)


# --- families ------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Family:
    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    params: tuple[str, ...]        # timing parameters the model needs
    outputs_at: Callable           # (waves, timing, t) -> {output: 0/1/None}


def _gated_err(clk, q, s):
    """ERR = !CLK & (Q ^ S): 0 while CLK = 1 (defined whatever Q and S are), Q ^ S while
    CLK = 0, unknown while CLK is."""
    if clk == 1:
        return 0
    return _xor(q, s) if clk == 0 else None


def _razor(w, timing, t):
    clk = w["CLK"]
    q = flop(w["D"], clk, t)
    s = latch(w["D"], clk, t)
    return {"ERR": _gated_err(clk.at(t), q, s), "Q": q}


def _razor_reset(w, timing, t):
    clk, d, rb = w["CLK"], w["D"], w["RESET_B"]
    r = rb.at(t)
    if r is None:
        return {"ERR": None, "Q": None}
    if r == 0:
        return {"ERR": 0, "Q": 0}
    c = clk.at(t)
    trel, known = rb.last_edge(1, t)        # the reset release (None: never reset)
    if trel is not None and not known:
        return {"ERR": _gated_err(c, None, None), "Q": None}

    def after_release(edge_t, edge_known, value):
        if edge_t is not None and edge_known and (trel is None or edge_t > trel):
            return value(edge_t)
        return 0 if trel is not None else None

    te, k = clk.last_edge(1, t)
    q = after_release(te, k, d.before)
    if c == 1:
        s = d.at(t)
    elif c == 0:
        tf, k = clk.last_edge(0, t)
        s = after_release(tf, k, d.before)
    else:
        s = None
    return {"ERR": _gated_err(c, q, s), "Q": q}


def tdff_window(clk: Wave, window: float) -> Wave:
    """The detection window: CLK(t) & ~CLK(t - window)."""
    def f(a, b):
        if a == 0 or b == 1:
            return 0
        if a is None or b is None:
            return None
        return 1
    return combine(f, clk, clk.shifted(window))


def _tdff(w, timing, t):
    clk = w["CLK"]
    win = w.get("_WIN") or tdff_window(clk, timing["window"])
    q = flop(w["D"], clk, t)
    s = latch(w["D"], win, t)
    return {"ERR": _xor(q, s) if win.at(t) == 0 else None, "Q": q}


def _dsff(w, timing, t):
    clk, clkd = w["CLK"], w["CLKD"]
    q = flop(w["D"], clk, t)
    s = flop(w["D"], clkd, t)
    te, _ = clk.last_edge(1, t)
    td, _ = clkd.last_edge(1, t)
    valid = td is not None and (te is None or td > te)
    return {"ERR": _xor(q, s) if valid else None, "Q": q}


def _canary(w, timing, t):
    clk = w["CLK"]
    dd = w.get("_DD") or w["D"].shifted(timing["canary_delay"])
    q = flop(w["D"], clk, t)
    c = flop(dd, clk, t)
    return {"ERR": _xor(q, c), "Q": q}


def _errlatch(w, timing, t):
    e, clr = w["E"], w["CLR_B"]
    c = clr.at(t)
    if c == 0:
        return {"ERR": 0}
    if c is None:
        return {"ERR": None}
    trel, known = clr.last_edge(1, t)
    start = trel if trel is not None else 0.0
    # was E = 1 at any time in [start, t]?
    if e.at(start) == 1 or any(v == 1 for tt, v in zip(e.t, e.v) if start < tt <= t):
        return {"ERR": 1}
    if trel is None or not known:
        return {"ERR": None}
    if e.at(start) is None or any(v is None for tt, v in zip(e.t, e.v) if start < tt <= t):
        return {"ERR": None}
    return {"ERR": 0}


FAMILIES: dict[str, Family] = {f.name: f for f in (
    Family("razor_ff", ("CLK", "D"), ("ERR", "Q"), (), _razor),
    Family("razor_ff_reset", ("CLK", "D", "RESET_B"), ("ERR", "Q"), (), _razor_reset),
    Family("transition_detector_ff", ("CLK", "D"), ("ERR", "Q"), ("window",), _tdff),
    Family("double_sampling_ff", ("CLK", "CLKD", "D"), ("ERR", "Q"), (), _dsff),
    Family("canary_ff", ("CLK", "D"), ("ERR", "Q"), ("canary_delay",), _canary),
    Family("sticky_error_latch", ("CLR_B", "E"), ("ERR",), (), _errlatch),
)}

# cell-name stem (kanaryflop__<stem>_<drive>) -> family
CELL_STEMS = {"razor": "razor_ff", "razorr": "razor_ff_reset", "tdff": "transition_detector_ff",
              "dsff": "double_sampling_ff", "canaryd1": "canary_ff", "canaryd2": "canary_ff",
              "errlatch": "sticky_error_latch"}


def family(name: str) -> Family:
    try:
        return FAMILIES[name]
    except KeyError:
        raise ValueError(f"no reference model for sequential kind {name!r} "
                         f"(known: {sorted(FAMILIES)})") from None


def family_of_cell(cell: str) -> str | None:
    """The family of a library cell from its name (kanaryflop__razor_1 -> razor_ff)."""
    stem = cell.split("__", 1)[-1].rsplit("_", 1)[0]
    return CELL_STEMS.get(stem)


def _timing(fam: Family, timing: dict | None) -> dict:
    timing = dict(timing or {})
    missing = [p for p in fam.params if p not in timing]
    if missing:
        raise ValueError(f"{fam.name}: the reference model needs the cell's timing parameters "
                         f"{missing} (seconds)")
    for p in fam.params:
        if not timing[p] > 0:
            raise ValueError(f"{fam.name}: {p} must be positive, got {timing[p]}")
    return timing


def waves(events, pins) -> dict[str, Wave]:
    """Input waveforms from timed changes [(t, {pin: value}), ...]."""
    pts = {p: [] for p in pins}
    for t, ch in sorted(events, key=lambda e: e[0]):
        for p, v in ch.items():
            if p not in pts:
                raise ValueError(f"unknown input {p!r} (inputs: {list(pins)})")
            pts[p].append((t, None if v is None else int(v)))
    return {p: Wave(v) for p, v in pts.items()}


def simulate(function: str, events, queries, timing: dict | None = None) -> list[dict]:
    """The outputs of ``function``'s reference model at each time of ``queries``, for the input
    changes ``events`` = [(t, {pin: 0/1}), ...]. Values are 0, 1 or None (not defined)."""
    fam = family(function)
    timing = _timing(fam, timing)
    w = waves(events, fam.inputs)
    # derived waves built once
    if fam.name == "transition_detector_ff":
        w["_WIN"] = tdff_window(w["CLK"], timing["window"])
    if fam.name == "canary_ff":
        w["_DD"] = w["D"].shifted(timing["canary_delay"])
    return [fam.outputs_at(w, timing, t) for t in queries]


# --- test sequences for the extracted-netlist simulation -----------------------------------------

NS = 1e-9
MIN_SETTLE = 1.0 * NS     # an output is checked only in a vector at least this long
STABLE = 0.5 * NS         # ... and only if the model holds it constant for this long before
STEP = 10e-12             # model sampling step over that interval


def check_time(vectors: list[Vector], k: int) -> float:
    """When pex_sim.testbench measures vector k: 5 % of PERIOD before the next vector starts
    (the last vector lasts PERIOD)."""
    end = vectors[k + 1].t if k + 1 < len(vectors) else vectors[k].t + PERIOD
    return end - 0.05 * PERIOD


def _steps_razor(timing):
    P = PERIOD
    late = 0.4 * NS                       # late arrival: this long after the rising edge
    return [
        (P, {"CLK": 0, "D": 0}),
        (P, {"CLK": 1}),                  # capture 0
        (P, {"CLK": 0}),                  # ERR = 0: D settled before the edge
        (P, {"D": 1}),                    # D changes in the low phase: no error
        (P, {"CLK": 1}),                  # capture 1
        (P, {"CLK": 0}),
        (P, {"CLK": 1}),                  # hold 1 across cycles
        (P, {"CLK": 0}),
        (late, {"CLK": 1}),
        (P, {"D": 0}),                    # late arrival inside the high phase: ERR held low
        (P, {"CLK": 0}),                  # ERR = 1 from the falling edge, Q still 1
        (P, {"CLK": 1}),                  # capture 0; the rising edge clears ERR
        (P, {"CLK": 0}),                  # ERR stays 0
        (late, {"CLK": 1}),
        (P, {"D": 1}),                    # late rising arrival: ERR held low
        (P, {"CLK": 0}),                  # ERR = 1, Q = 0
        (P, {"CLK": 1}),
        (P, {"CLK": 0}),
    ]


def _steps_razor_reset(timing):
    P = PERIOD
    late = 0.4 * NS
    return [
        (P, {"CLK": 0, "D": 1, "RESET_B": 0}),   # reset: Q = 0, ERR = 0 with D = 1
        (P, {"CLK": 1}),                          # CLK edge ignored; S forced in its high phase
        (P, {"CLK": 0}),
        (P, {"RESET_B": 1}),                      # release in the low phase
        (P, {"CLK": 1}),                          # capture 1
        (P, {"CLK": 0}),
        (late, {"CLK": 1}),
        (P, {"D": 0}),                            # late arrival
        (P, {"CLK": 0}),                          # ERR = 1, Q = 1
        (P, {"D": 1}),
        (P, {"RESET_B": 0}),                      # reset clears Q and the error
        (P, {"RESET_B": 1}),
        (P, {"CLK": 1}),                          # capture 1
        (P, {"CLK": 0}),
        (P, {"D": 0}),
        (P, {"CLK": 1}),                          # capture 0
        (P, {"CLK": 0}),
        (P, {"CLK": 1}),                          # hold 0
        (P, {"CLK": 0}),
    ]


def _steps_tdff(timing):
    P = PERIOD
    w = timing["window"]
    late = w / 2                                  # inside the window
    after = 2 * w + 0.2 * NS                      # well after the window's end
    return [
        (P, {"CLK": 0, "D": 0}),
        (P, {"CLK": 1}),                          # capture 0, ERR = 0
        (P, {"CLK": 0}),
        (P, {"D": 1}),                            # settles before the edge
        (P, {"CLK": 1}),                          # capture 1, ERR = 0
        (P, {"CLK": 0}),
        (P, {"CLK": 1}),                          # hold 1
        (P, {"CLK": 0}),
        (late, {"CLK": 1}),
        (P, {"D": 0}),                            # late arrival inside the window: ERR = 1
        (P, {"CLK": 0}),                          # ERR held until the next window
        (P, {"CLK": 1}),                          # capture 0, error cleared
        (P, {"CLK": 0}),
        (late, {"CLK": 1}),
        (P, {"D": 1}),                            # late rising arrival: ERR = 1, Q = 0
        (P, {"CLK": 0}),
        (P, {"CLK": 1}),                          # capture 1, ERR = 0
        (P, {"CLK": 0}),
        (after, {"CLK": 1}),
        (P, {"D": 0}),                            # D changes after the window closed: ERR = 0
        (P, {"CLK": 0}),
        (P, {"CLK": 1}),                          # capture 0
        (P, {"CLK": 0}),
    ]


CLKD_DELAY = 0.6 * NS     # the stimulus's CLKD lag behind CLK (an input of the cell)


def _steps_dsff(timing):
    P = PERIOD
    late = CLKD_DELAY / 2
    return [
        (P, {"CLK": 0, "CLKD": 0, "D": 0}),
        (CLKD_DELAY, {"CLK": 1}),                 # capture 0
        (P, {"CLKD": 1}),                         # ERR = 0
        (P, {"CLK": 0, "CLKD": 0}),
        (P, {"D": 1}),
        (CLKD_DELAY, {"CLK": 1}),                 # capture 1
        (P, {"CLKD": 1}),
        (P, {"CLK": 0, "CLKD": 0}),
        (CLKD_DELAY, {"CLK": 1}),                 # hold 1
        (P, {"CLKD": 1}),
        (P, {"CLK": 0, "CLKD": 0}),
        (late, {"CLK": 1}),
        (CLKD_DELAY - late, {"D": 0}),            # late arrival between CLK and CLKD
        (P, {"CLKD": 1}),                         # ERR = 1, Q = 1
        (P, {"CLK": 0, "CLKD": 0}),
        (CLKD_DELAY, {"CLK": 1}),                 # capture 0
        (P, {"CLKD": 1}),                         # ERR = 0
        (P, {"CLK": 0, "CLKD": 0}),
        (late, {"CLK": 1}),
        (CLKD_DELAY - late, {"D": 1}),            # late rising arrival
        (P, {"CLKD": 1}),                         # ERR = 1, Q = 0
        (P, {"CLK": 0, "CLKD": 0}),
    ]


def _steps_canary(timing):
    P = PERIOD
    tc = timing["canary_delay"]
    late = tc / 2                                 # D arrives this long before the edge
    early = 2 * tc + 0.2 * NS                     # before the canary's window
    return [
        (P, {"CLK": 0, "D": 0}),
        (P, {"CLK": 1}),                          # capture 0, ERR = 0
        (P, {"CLK": 0}),
        (P, {"D": 1}),
        (P, {"CLK": 1}),                          # capture 1, ERR = 0
        (P, {"CLK": 0}),
        (P, {"CLK": 1}),                          # hold 1
        (P, {"CLK": 0}),
        (late, {"D": 0}),                         # late: inside Tc before the edge
        (P, {"CLK": 1}),                          # Q = 0, canary 1: ERR = 1
        (P, {"CLK": 0}),
        (P, {"CLK": 1}),                          # both 0: ERR = 0
        (P, {"CLK": 0}),
        (late, {"D": 1}),
        (P, {"CLK": 1}),                          # Q = 1, canary 0: ERR = 1
        (P, {"CLK": 0}),
        (early, {"D": 0}),                        # just outside Tc: ERR = 0
        (P, {"CLK": 1}),
        (P, {"CLK": 0}),
    ]


def _steps_errlatch(timing):
    P = PERIOD
    return [
        (P, {"CLR_B": 0, "E": 0}),                # clear
        (P, {"CLR_B": 1}),                        # stays 0
        (P, {"E": 1}),                            # set
        (P, {"E": 0}),                            # sticky
        (P, {"CLR_B": 0}),                        # clear
        (P, {"CLR_B": 1}),                        # stays clear
        (0.5 * NS, {"E": 1}),                     # a short error pulse
        (P, {"E": 0}),                            # held
        (P, {"E": 1}),
        (P, {"CLR_B": 0}),                        # clear dominates E = 1
        (P, {"CLR_B": 1}),                        # released with E = 1: set again
        (P, {"E": 0}),
        (P, {"CLR_B": 0}),
    ]


SEQUENCES = {"razor_ff": _steps_razor, "razor_ff_reset": _steps_razor_reset,
             "transition_detector_ff": _steps_tdff,
             "double_sampling_ff": _steps_dsff, "canary_ff": _steps_canary,
             "sticky_error_latch": _steps_errlatch}


def vectors_from_steps(function: str, steps, timing: dict | None = None) -> list[Vector]:
    """pex_sim vectors from (duration, input changes) steps, the expectations from the model.
    Input changes take effect in the model at the middle of pex_sim's input ramp."""
    fam = family(function)
    timing = _timing(fam, timing)
    if steps[-1][0] != PERIOD:
        raise ValueError("the last step must last PERIOD (pex_sim ends one PERIOD after it)")
    state: dict[str, int] = {}
    vecs, events, t = [], [], 0.0
    for dur, ch in steps:
        state.update(ch)
        missing = set(fam.inputs) - set(state)
        if missing:
            raise ValueError(f"{function}: inputs {sorted(missing)} unset in the first step")
        vecs.append(Vector(t, dict(state)))
        events.append((t + SLEW / 2 if t > 0 else 0.0, dict(ch)))
        t += dur
    queries, index = [], []
    for k, v in enumerate(vecs):
        tc = check_time(vecs, k)
        if tc - v.t < MIN_SETTLE:
            continue
        n = int(round(STABLE / STEP))
        for j in range(n + 1):
            queries.append(tc - STABLE + j * STEP)
            index.append(k)
    vals = simulate(function, events, queries, timing)
    per: dict[int, list[dict]] = {}
    for k, val in zip(index, vals):
        per.setdefault(k, []).append(val)
    for k, samples in per.items():
        for o in fam.outputs:
            seen = {s[o] for s in samples}
            if len(seen) == 1 and None not in seen:
                vecs[k].expect[o] = seen.pop()
    return vecs


def test_vectors(function: str, timing: dict | None = None) -> list[Vector]:
    """The sign-off sequence of a sequential family (see the step lists above): capture of 0 and
    1, hold, ERR for a late arrival inside the detection window and not for an early one, reset
    / clear. Every output is checked at both values; the expectations come from the model."""
    fam = family(function)
    timing = _timing(fam, timing)
    vecs = vectors_from_steps(function, SEQUENCES[function](timing), timing)
    for o in fam.outputs:
        vals = {v.expect[o] for v in vecs if o in v.expect}
        if vals != {0, 1}:
            raise AssertionError(f"{function}: the sequence checks {o} only at {sorted(vals)}")
    return vecs


test_vectors.__test__ = False    # not a pytest test


def topology_vectors(topo) -> list[Vector]:
    """test_vectors for a Topology whose ``sequential`` names a family; its pins must be the
    family's."""
    fam = family(topo.sequential)
    if list(topo.inputs) != list(fam.inputs) or list(topo.outputs) != list(fam.outputs):
        raise ValueError(f"{topo.cell}: pins {topo.inputs} -> {topo.outputs} are not the "
                         f"{fam.name} pins {list(fam.inputs)} -> {list(fam.outputs)}")
    return test_vectors(topo.sequential, getattr(topo, "timing", None))


# --- seeded random sequences (Verilog against the model) -----------------------------------------

PS = 1e-12


def random_events(function: str, seed: int, n: int = 400, timing: dict | None = None,
                  settle_ps: int = 2000) -> tuple[list[tuple[int, dict]], list[int]]:
    """A seeded random stimulus in integer picoseconds: ([(t_ps, {pin: v})...], sample times).

    One input changes per event; the gap to the next event is either long (settle_ps..2x, the
    outputs are sampled just before the next event) or short (10 ps to ~1.5x the family's
    window or canary delay, or 600 ps; half of them inside the window or delay), so late
    arrivals near clock edges occur often. No event
    lands within 3 ps of another event delayed by the cell's internal delay, where an ideal
    model's answer would depend on rounding. The first event (at 1000 ps) sets every input."""
    fam = family(function)
    timing = _timing(fam, timing)
    rng = random.Random(f"{function}:{seed}")
    delays = [round(timing[p] / PS) for p in fam.params]
    short_max = max([600] + [int(1.5 * d) for d in delays])
    weights = {"CLK": 4, "CLKD": 3, "D": 3, "RESET_B": 1, "E": 2, "CLR_B": 2}
    pins = list(fam.inputs)
    w = [weights.get(p, 1) for p in pins]
    state = {p: rng.randint(0, 1) for p in pins}
    t = 1000
    events = [(t, dict(state))]
    times = [t]
    samples = []
    while len(events) < n:
        u = rng.random()
        if u < 0.5:
            gap = rng.randint(settle_ps, 2 * settle_ps)
        elif u < 0.75 and delays:
            gap = rng.randint(10, max(delays))   # inside a window / canary delay
        else:
            gap = rng.randint(10, short_max)
        tn = t + gap
        if any(abs(tn - (s + d)) < 3 or abs(s - (tn + d)) < 3 for d in delays for s in times):
            continue
        p = rng.choices(pins, w)[0]
        state[p] ^= 1
        if gap >= settle_ps:
            samples.append(tn)          # sampled just before this event
        t = tn
        events.append((t, {p: state[p]}))
        times.append(t)
    samples.append(t + settle_ps)
    return events, samples


def reference_samples(function: str, events_ps, samples_ps, timing=None) -> list[dict]:
    """The model's outputs half a picosecond before each sample time."""
    ev = [(t * PS, ch) for t, ch in events_ps]
    return simulate(function, ev, [(s - 0.5) * PS for s in samples_ps], timing)
