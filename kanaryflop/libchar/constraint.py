"""Timing constraints of sequential cells: one search per table point and hidden state, each
evaluation its own single-instance ngspice run.

Every constraint point is a *search*: one instance of the cell whose stimulus has a single
variable offset tau (a PULSE source). Each evaluation simulates that instance alone at one tau
(:mod:`.runner`: the model library cut to the devices in use, runs spread over the ``jobs``
cores). A pushout criterion's first evaluation is the search's passing end (``hi``): it gives
the reference delay and checks the search is sound; a glitch or pulse-width search simulates
its passing end only if nothing else passes (and then must pass there). The search narrows its
bracket [lo (failing), hi (passing)] until hi - lo <= ``RESOLUTION`` and returns hi, a point
that passed; the Liberty states it :data:`GUARD` beyond, rounded up (:func:`table_value`): the
constraint is never optimistic and at most RESOLUTION + GUARD pessimistic.

Hidden states (:data:`STATES`): a flip-flop's constraint depends on what it held before the
cycle under test, Q_prev and the shadow latch's S_prev (measured on the R+C Razor X1 at tt: a
D rising after CLK falls is still caught 12 ps later with Q_prev = S_prev = 0 and D moving to
1 during the reset's high phase than with all at 0; a D falling before CLK falls needs 25 ps
more setup with Q_prev = 1, S_prev = 0). Every point is checked from every state, set by the
reset cycle (:meth:`Search.d_prep`), after a long and a short cycle (:data:`CYCLES`: the reset
cycle long before the check, or ending just before it); the table states the worst (the
largest). The principal state (the long cycle's first) is searched; each other state is
simulated once at the point's worst result so far and searched on above it only where it fails
there (:func:`_solve`).

How it narrows (:meth:`Search.propose`): with a guess of the result (from the table's points
already solved, or from another drive of the cell, :func:`search`), it first tries just above
and just below the guess, widening the step while the two do not bracket the result; then, where
both ends of the bracket have a value of the criterion's continuous margin (a pushout or glitch
that the simulation measured on both sides), regula falsi with the Illinois modification, else
bisection, which is also the fallback whenever the bracket fails to halve in two steps; a point
within one resolution of an end moves to one resolution from it, so that a result the other way
closes the bracket. (Measured on the Razor: the pushout stays flat within 1 % until the D change
comes within some tens of ps of the capture boundary, and the glitch is either ~0 or a full
swing, so most steps are bisections; the guesses save most: 7.0 simulations per search on the
Razor X1 against 12 for plain bisection, 4.1 on the X2 guided by the X1.)

Labels: every search moves D once at its constrained transition, from ``old`` to ``new``; its
table is ``rise_constraint`` when D rises there (new = 1), as Liberty and STA read it. (Until
issue 31 hold_rising moved D to ``new`` early and *back* at the edge, and was filed under the
direction of the early move: its rise and fall tables were exchanged.)

Criteria (the kit's: ``violation_delay_degrade_pct : 10``):

* setup_rising (D moves to ``new`` before CLK rises) and hold_rising (D holds ``old`` through
  the edge and moves to ``new`` after it), observed at Q: Q ends at the value it must take
  (within 10 % of VDD) and CLK->Q is at most 10 % longer than with D far from the edge; from a
  state where Q already holds that value (``steady``) Q never leaves full swing (10 % of VDD)
  from the edge on;
* setup_falling (D vs CLK falling, observed at ERR: the latest D change the shadow latch still
  catches, the detection window's end): ERR ends high and CLK->ERR (from CLK's falling 50 %
  point: the compare is gated by the clock, ERR = !CLK & (Q ^ S), so a caught D flags ERR only
  when CLK falls) is at most 10 % longer than with D early in the high phase;
* each pushout is checked twice: to the output's 50 % point (the kit's delay) and to the last
  time it crosses into full swing (within 10 % of VDD of the new value). A storage node left
  near its metastable point can pass its output's 50 % point on time and then crawl; the last
  full-swing crossing grows with the resolution time (and with a droop back from full swing), so
  it keeps the boundary where the output settles as promptly as far from the edge. On the Razor
  with its earlier, ungated compare the 50 % pushout was the one that bound (ss X1: 8.2 % to
  50 %, 7.6 % to full swing with D 50 ps after CLK falls). When ERR is valid after CLK falls is
  measured by verify/err_valid.py;
* hold_falling (the next cycle's D after CLK falling, observed at ERR): ERR never rises above
  10 % of VDD from CLK's falling ramp on (no false error);
* min_pulse_width high / low (CLK pulse width, 50 %-50 %; D at v, 1 or 0, before the pulse):
  Q ends at v, ERR ends low, and Q never leaves full swing where it already held v. The pulse's
  edges keep the slope of the slew's full ramp, and a pulse narrower than that ramp is a
  triangle that stops short of full swing (:func:`pulse_shape`): the search runs from 0, not
  from the ramp (until issue 31 every table at a slow slew stated the ramp itself, 0.83 and
  2.5 ns, where the cells need far less). The table is the worst over v and the states.

Sign convention (Liberty's): setup is the time D may change *before* the edge, hold the time
*after* it. Time axis of a search (ns): reset edges at 0.2 (rise, fast) and 2.5 (fall, fast),
then the kind's own events (:data:`TIMES`): CLK's measured rising 50 % point TR, its falling one
TF (falling-edge checks only), and the run's end.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import FIRST_COMPLETED, wait
from dataclasses import dataclass, field
from pathlib import Path


from . import runner, sequential
from .deck import RAMP_PER_SLEW, Deck, Series, pwl_points

NS = 1e-9
R0, F0 = 0.2, 2.5
# kind -> (TR: CLK's rising 50 % point, TF: its falling one or None (CLK stays high), the run's
# end), ns. Each search is its own run, so each kind's axis is only as long as its events need:
# the reset pulse (R0, F0), D's event (at most 3 ns plus half its 2.5 ns ramp before or after
# the edge), the observed output's settling at ss, and nothing after. A rising-edge check ends
# before CLK would fall; a falling-edge check puts its rising edge right after the reset.
TIMES = {
    "setup_rising": (8.0, None, 12.0),      # D from TR - 4.25 ns (after the reset) to TR + 2.75
    "hold_rising": (10.0, None, 16.0),      # D moves from TR - 3.25 ns to TR + 4.25
    "setup_falling": (5.0, 11.0, 17.0),     # D from TF - 4.25 ns to TF + 3.25
    "hold_falling": (5.0, 11.0, 17.0),
    "mpw_high": (7.0, None, 16.5),          # the pulse from TR - 1.25 ns, at most 6.25 ns wide
    "mpw_low": (7.0, None, 16.5),
}
T_END = max(t[2] for t in TIMES.values())   # a deck holding every kind's instances
RESOLUTION = 0.001        # ns: a search ends on a bracket this narrow (GUARD: below)
PUSHOUT = 0.10
GLITCH = 0.10             # fraction of VDD
FINAL = 0.10              # an output "at" a value: within 10 % of VDD
FAST = sequential.FAST
LONG = 100.0              # ns: a PULSE's width/period that outlasts the run

PUSHOUT_KINDS = {"setup_rising", "hold_rising", "setup_falling", "recovery"}

# kind -> (Liberty timing_type, observed output role, (lo, hi) of tau in ns)
KINDS = {
    "setup_rising": ("setup_rising", "q", (-1.5, 3.0)),
    "hold_rising": ("hold_rising", "q", (-2.0, 3.0)),
    "setup_falling": ("setup_falling", "err", (-2.0, 3.0)),
    "hold_falling": ("hold_falling", "err", (-3.0, 3.0)),
    "mpw_high": ("min_pulse_width", "", (0.0, 5.0)),
    "mpw_low": ("min_pulse_width", "", (0.0, 5.0)),
}

# The hidden states a check starts from: (Q_prev, S_prev), the values the flip-flop and the
# shadow latch hold before the cycle under test, each 0/1 or "old"/"new" relative to the check's
# D (``old`` = 1 - new). The first of each kind is its principal state, searched from a guess;
# every other state is simulated at the principal's result and searched on only if it fails
# there (:func:`_solve`). The states are set by the reset cycle: CLK rises at R0 with D =
# Q_prev, D moves to S_prev at S_AT while CLK is high (the shadow takes it), CLK falls at F0,
# and D moves to the check's own starting level at D_START, in the low phase.
#   setup_rising / setup_falling / hold_falling: D is ``old`` from D_START (captured at the
#     rising edge) and moves to ``new`` at the constrained transition;
#   hold_rising: D is ``old`` from D_START, captured at the rising edge, and moves to ``new``
#     after it: Q_prev ``new`` (the principal) makes Q switch to ``old``;
#   mpw_high: D is ``new`` (= v) from D_MPW; Q_prev = S_prev = v leaves nothing to do;
#   mpw_low: CLK is high from R0 with D = 1 - v, D moves to v at D_MPW (the shadow takes it, ERR
#     flags when CLK falls): one state per v.
# A state whose Q_prev is the value Q must end at has no Q transition to time: Q must not leave
# full swing instead (:meth:`Search.criterion`).
OLD, NEW = "old", "new"
STATES = {
    "setup_rising": [(OLD, OLD), (OLD, NEW), (NEW, OLD), (NEW, NEW)],
    "hold_rising": [(NEW, NEW), (NEW, OLD), (OLD, NEW), (OLD, OLD)],
    "setup_falling": [(OLD, OLD), (OLD, NEW), (NEW, OLD), (NEW, NEW)],
    "hold_falling": [(OLD, OLD), (OLD, NEW), (NEW, OLD), (NEW, NEW)],
    "mpw_high": [(OLD, OLD), (OLD, NEW), (NEW, OLD)],
    "mpw_low": [(OLD, NEW)],
}
# D's values of the pulse-width checks (v: the value Q takes): the table is the worst of both
MPW_VALUES = (1, 0)
S_AT = 1.2         # ns: D to S_prev while the reset pulse holds CLK high (R0 .. F0)
D_START = 3.0      # ns: D to the check's starting level, CLK low (after F0)
D_MPW = 4.0        # ns: D to v before a pulse-width check's pulse
# The cycle before the check. A boundary moves with how long ago the reset cycle's edges were
# (storage and stack nodes still settling). Measured on the R+C Razor X1 at tt with the
# characteriser's own search at 1 ps: hold_rising, D falling, CLK 0.01 / D 0.5 ns slews: -76.95 ps
# with CLK's previous falling edge 7.5 ns before the edge under test, -74.85 / -73.95 / -72.51 ps
# at 3 / 2 / 1 ns (CLK 0.5 / D 0.5 ns: 75.51 -> 78.62 ps; at a 1.5 ns D slew up to 5 ps); the
# independent bench, whose reset cycle ends just before its check, had found these entries of
# the long cycle's Liberty 0.6-2.5 ps optimistic. setup_falling moved the other way (CLK 0.5 /
# D 0.5 ns: 12 ps less setup at 1 ns than at 2.5 ns). Every state is therefore checked after two
# cycles (:data:`CYCLES`): the long one (the times above, the principal's) and a short one whose
# reset cycle ends just before the check: D's last preparation edge SHORT_GAP before the check's
# first edge (CLK's edge under test, or D's step if that starts earlier), the reset's CLK
# falling edge 0.5 ns before it (:meth:`Search.shift`). The table states the worst of both.
# SHORT_GAP is the shortest on the plateau where the preparation has settled: razor_4 at tt,
# hold_rising D rising (0.01 ns slews) -29.66 ps with a 0.3 ns gap, -32.13 ps with 0.4 and
# 0.5 ns (razor_1 hold_rising D falling, CLK 0.01 / D 0.5 ns: -72.93, -73.10, -73.34 ps); the
# independent bench found the same edge (0.3 ns between its preparation's edges left a stack
# node of the master at 0.92 V instead of 2.04 V). Scaled by the corner's delays (ss ~2x tt).
CYCLES = ("long", "short")
SHORT_GAP = {"tt": 0.4, "ss": 0.8, "ff": 0.32}   # ns


def slews() -> list[float]:
    """The setup/hold and recovery/removal axes (ns), the kit's: 0.01, 0.5, 1.5."""
    return [0.01, 0.5, 1.5]


# The min_pulse_width axis (ns). A pulse narrower than its ramp is a triangle (pulse_shape), so
# the width a cell needs grows about as the square root of the slew: the error latch's E pulse
# at tt needs 89, 174, 205, 263 and 389 ps at 0.01, 0.164, 0.255, 0.5 and 1.5 ns (the
# independent constraint bench, tests/cbench.py; 250-310 ps per sqrt(ns)), the Razor X1's CLK
# low pulse 5 ps more at 0.255 ns than the kit's three points interpolate. Between 0.01 and 0.5
# ns those three points left an STA tool's linear interpolation up to 29 ps short (optimistic).
# These ten points keep it within 1.9 ps of 320 ps x sqrt(slew), inside the 3 ps GUARD.
PULSE_SLEWS = (0.01, 0.025, 0.055, 0.1, 0.17, 0.29, 0.5, 0.8, 1.15, 1.5)


def pulse_slews() -> list[float]:
    """The min_pulse_width axis (ns): :data:`PULSE_SLEWS`."""
    return list(PULSE_SLEWS)


def ramp(slew_ns: float) -> float:
    return slew_ns * RAMP_PER_SLEW


def pulse_shape(t50: float, width: float, r: float, amp: float) -> list[float]:
    """A PULSE (ns, V) whose edges have the slope of a full ramp ``r`` (0-100 %), rising
    through its 50 % point at ``t50`` and falling through it ``width`` later: [0, peak, start,
    rise, fall, top, period]. A width below the ramp is a triangle that stops short of the
    full swing (peak amp (width + r) / 2r, still above 50 %): a pulse width is searched down to
    what the cell needs, not floored at its own ramp. A width of 0 or less has no 50 % points."""
    if width <= 0:
        raise ValueError(f"a pulse of width {width} ns has no 50 % points")
    if width >= r:
        return [0, amp, t50 - r / 2, r, r, width - r, 2 * LONG]
    a = (width + r) / 2
    return [0, amp * a / r, t50 - r / 2, a, a, 0.0, 2 * LONG]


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
    history: list = field(default_factory=list)     # (tau, passed) per simulation
    # the search's state (see propose())
    text: str = ""            # its single-instance deck, PULSE_MARK for the varied source
    prior: float | None = None
    stage: str = ""
    u: float = 0.0
    u0: float = 0.0
    base: float | None = None
    steps: int = 0
    glo: float | None = None  # margins at the ends (None: unknown)
    ghi: float | None = None
    widths: list = field(default_factory=list)
    kept: str = ""
    last_step: str = ""
    started: bool = False
    finished: bool = False
    # the hidden state (Q_prev, S_prev) as OLD/NEW (:data:`STATES`), its index among the
    # point's states (0: the principal, which carries the point), the point's other states
    # (on the principal), and the state whose result the point states (set by _solve)
    state: tuple = (OLD, OLD)
    variant: int = 0
    # the cycle before the check: 0 the long one, else the short one's gap (ns, SHORT_GAP); the
    # sources of its preparation (CLK's PWL, D's preparation PWL), altered with the offset
    gap: float = 0.0
    clk_src: str = ""
    prep_src: str = ""
    others: list = field(default_factory=list)
    final: "Search | None" = None

    @property
    def role(self) -> str:
        return KINDS[self.kind][1]

    @property
    def old(self) -> int:
        return 1 - self.new

    def level(self, rel: str) -> int:
        """An OLD/NEW value of this check as 0/1."""
        return self.new if rel == NEW else self.old

    @property
    def q_prev(self) -> int:
        return self.level(self.state[0])

    @property
    def s_prev(self) -> int:
        return self.level(self.state[1])

    @property
    def q_final(self) -> int | None:
        """The value Q must end at where Q is observed (None where ERR is)."""
        if self.kind in ("setup_rising", "mpw_high", "mpw_low"):
            return self.new
        if self.kind == "hold_rising":
            return self.old
        return None

    @property
    def criterion(self) -> str:
        """``pushout`` (the output switches no more than PUSHOUT later than far from the
        edge), ``steady`` (Q already holds the value it must end at: it never leaves full
        swing), ``glitch`` (ERR never rises above GLITCH of VDD), ``final`` (a pulse width: Q
        and ERR end right)."""
        if self.kind.startswith("mpw"):
            return "final"
        if self.kind == "hold_falling":
            return "glitch"
        if self.role == "q" and self.q_prev == self.q_final:
            return "steady"
        return "pushout"

    @property
    def state_name(self) -> str:
        """The state as Liberty-free text: Q_prev and S_prev as 0/1 (and D's value v for a
        pulse width), e.g. ``q1s0`` or ``v0q1s0``."""
        name = f"q{self.q_prev}s{self.s_prev}"
        name = f"v{self.new}{name}" if self.kind.startswith("mpw") else name
        return f"{name}/short" if self.gap else name

    def d_prep(self, sh: float = 0.0) -> list:
        """D's preparation levels (the deck's edge list, FAST edges): Q_prev at the reset
        edge R0, S_prev at S_AT, then the check's starting level (OLD; a pulse width: v at
        D_MPW). mpw_low: 1 - v, then v at D_MPW (CLK is high throughout). ``sh``: the reset
        cycle moved this much later (ns; the short cycle, :meth:`shift`)."""
        f = FAST * NS
        if self.kind == "mpw_low":
            return [(0, self.old, 0), ((D_MPW + sh) * NS, self.new, f)]
        out = [(0, self.q_prev, 0)]
        if self.s_prev != self.q_prev:
            out.append(((S_AT + sh) * NS, self.s_prev, f))
        last = self.new if self.kind == "mpw_high" else self.old
        if last != out[-1][1]:
            out.append(((D_MPW if self.kind == "mpw_high" else D_START) * NS + sh * NS, last,
                        f))
        return out

    def clk_prep(self, sh: float = 0.0) -> list:
        """CLK's edge list: the reset pulse (R0, F0; ``sh`` later), then a D check's own edges
        at TR (and TF); a pulse width's low clock (the high pulse added) or high clock from R0
        (the low pulse subtracted)."""
        if self.kind.startswith("mpw"):
            f = FAST * NS
            pre = [(0, 0, 0), ((R0 + sh) * NS, 1, f)]
            return pre + ([((F0 + sh) * NS, 0, f)] if self.kind == "mpw_high" else [])
        return _clk_pwl(self.kind, self.clk_slew, sh)

    def first_edge(self, tau: float) -> float:
        """The start (ns) of the check's first moving edge at offset tau: the ramp of CLK's
        edge under test (a pulse width's pulse), or D's step where that starts earlier."""
        t = TIMES[self.kind][0] - ramp(self.clk_slew) / 2
        if not self.kind.startswith("mpw"):
            t = min(t, self.pulse(tau)[2] / NS)
        return t

    def shift(self, tau: float) -> float:
        """How much later (ns) the reset cycle runs at offset tau: 0 for the long cycle; for the
        short one, so that D's last preparation edge comes ``gap`` before the check's first
        edge (never earlier than the long cycle's)."""
        if not self.gap:
            return 0.0
        last = D_MPW if self.kind.startswith("mpw") else D_START
        return max(0.0, self.first_edge(tau) - self.gap - last)

    def pulse(self, tau: float) -> list[float]:
        """The PULSE parameters (SI units) of the varied source for offset tau (ns). A D check:
        D's step from OLD to NEW (added to its preparation levels, :meth:`d_prep`) at its
        constrained transition. A pulse width: CLK's pulse, 50 %-50 % ``tau`` wide
        (:func:`pulse_shape`), added to a low clock (high pulse) or subtracted from a high one
        (low pulse)."""
        v = self.vdd
        rd, rc = ramp(self.d_slew), ramp(self.clk_slew)
        step = (self.new - self.old) * v
        TR, TF, _ = TIMES[self.kind]
        if self.kind == "setup_rising":
            p = [0, step, TR - tau - rd / 2, rd, rd, LONG, 2 * LONG]
        elif self.kind == "hold_rising":
            p = [0, step, TR + tau - rd / 2, rd, rd, LONG, 2 * LONG]
        elif self.kind == "setup_falling":
            p = [0, step, TF - tau - rd / 2, rd, rd, LONG, 2 * LONG]
        elif self.kind == "hold_falling":
            p = [0, step, TF + tau - rd / 2, rd, rd, LONG, 2 * LONG]
        else:
            p = pulse_shape(TR, tau, rc, v if self.kind == "mpw_high" else -v)
        return [x * (NS if k >= 2 else 1) for k, x in enumerate(p)]

    def event(self, tau: float) -> float:
        """The 50 % time (ns) the observed delay is measured from: CLK's rising edge for Q,
        its falling edge for ERR (setup_falling: ERR rises only once CLK has fallen)."""
        TR, TF, _ = TIMES[self.kind]
        if self.kind in ("setup_rising", "hold_rising"):
            return TR
        return TF

    @property
    def t_end(self) -> float:
        return TIMES[self.kind][2]

    # --- the search: a bracket [lo, hi] with hi passing, narrowed until hi - lo <= resolution

    def measure(self, got: dict[str, float], tau: float
                ) -> tuple[bool, float | None, float | None]:
        """(passed, delay in ns or None, margin or None). The margin is the continuous
        quantity the criterion compares, signed so that it passes at <= 0: the pushout
        (delay / reference - 1 - PUSHOUT) or the glitch (the peak, or Q's farthest excursion
        from the value it holds, / VDD - GLITCH); None where there is none (a pulse width, an
        output that did not reach its value)."""
        v = self.vdd
        m = {k: got.get(f"{self.inst}_{k}")
             for k in ("o50", "ofull", "oend", "omax", "qend", "eend", "qext")}
        crit = self.criterion
        if crit == "final":
            ok = (m["qend"] is not None and abs(m["qend"] - self.new * v) <= FINAL * v
                  and m["eend"] is not None and m["eend"] <= FINAL * v)
            if ok and self.q_prev == self.new:
                ok = _excursion(m["qext"], self.new, v)[0]
            return ok, None, None
        if crit == "glitch":
            return _glitch(m["omax"], v)
        if crit == "steady":
            if m["oend"] is None or abs(m["oend"] - self.q_final * v) > FINAL * v:
                return False, None, None
            return _excursion(m["qext"], self.q_final, v)
        target = self.q_final * v if self.role == "q" else v
        if m["o50"] is None or m["ofull"] is None or m["oend"] is None \
                or abs(m["oend"] - target) > FINAL * v:
            return False, None, None
        t = self.event(tau)
        return self._pushout((m["o50"] * 1e9 - t, m["ofull"] * 1e9 - t))

    def _pushout(self, delays: tuple[float, float]):
        """Both delays (to 50 % and to full swing) within PUSHOUT of the reference's; the
        margin is the larger of the two pushouts."""
        if self.ref is None:
            return True, delays, -PUSHOUT
        ok = all(d <= (1 + PUSHOUT) * r for d, r in zip(delays, self.ref))
        gs = [d / r - (1 + PUSHOUT) for d, r in zip(delays, self.ref) if r > 0]
        if len(gs) < len(delays):
            return ok, delays, None
        g = max(gs)
        return ok, delays, (min(g, 0.0) if ok else max(g, 1e-12))

    def passed(self, got: dict[str, float], tau: float) -> tuple[bool, float | None]:
        ok, delay, _ = self.measure(got, tau)
        return ok, delay

    @property
    def lo_allowed(self) -> bool:
        """Whether the bracket's lower end is itself a possible result: never (a pulse width
        is searched from 0, where it has no 50 % points: the lower end fails)."""
        return False

    def deck_at(self, tau: float) -> str:
        text = self.text.replace(PULSE_MARK, _pulse_text(self.pulse(tau)))
        for src, pts in self._preps(tau):
            pat = re.compile(rf"^({re.escape(src)} \S+ \S+ )PWL\(.*\)$", re.M)
            text, n = pat.subn(lambda m: f"{m.group(1)}PWL({pts})", text)
            if n != 1:
                raise ValueError(f"{self.inst}: PWL source {src} not found once in its deck")
        return text

    def _preps(self, tau: float) -> list[tuple[str, str]]:
        """The short cycle's preparation sources at offset tau: (source, PWL points); none for
        the long cycle (its preparation is the deck's own)."""
        if not self.gap:
            return []
        sh = self.shift(tau)
        return [(self.clk_src, pwl_points(self.clk_prep(sh), self.vdd)),
                (self.prep_src, pwl_points(self.d_prep(sh), self.vdd))]

    def alter(self, tau: float) -> str:
        """The ngspice command that sets the varied source to offset tau."""
        return f"alter @{self.src.lower()}[pulse] = [ {_pulse_values(self.pulse(tau))} ]"

    def alters(self, tau: float) -> list[str]:
        """Every command that sets the deck to offset tau: the varied source, and the short
        cycle's preparation sources (they move with the check's first edge)."""
        return [self.alter(tau)] + [f"alter @{src.lower()}[pwl] = [ {pts} ]"
                                    for src, pts in self._preps(tau)]

    @property
    def needs_reference(self) -> bool:
        """A pushout criterion needs the delay at the passing end first; a glitch or a pulse
        width does not (its passing end is simulated only if no other point passes)."""
        return self.kind in PUSHOUT_KINDS and self.criterion == "pushout"

    def begin(self, prior: float | None = None, u0: float = 0.05) -> None:
        """Start; ``prior``: a guess of the result, tried first at prior + u0 and prior - u0
        (steps that grow GROW-fold while they do not bracket the result)."""
        self.started = True
        self.prior, self.u0 = prior, u0
        self.stage = "ref"
        if not self.needs_reference:
            self._after_reference()

    def _after_reference(self) -> None:
        self.widths = [self.hi - self.lo]
        self.stage = "bottom" if self.lo_allowed else (
            "up" if self.prior is not None else "refine")
        self.u = self.u0

    def first(self, resolution: float = RESOLUTION) -> float:
        """The first offset to simulate."""
        return self.hi if self.stage == "ref" else self.propose(resolution)

    def feed(self, tau: float, got: dict[str, float]) -> None:
        ok, delay, g = self.measure(got, tau)
        self.history.append((tau, ok))
        if self.stage in ("ref", "verify"):
            if not ok:
                raise RuntimeError(f"constraint search fails at its passing end: {self.inst} "
                                   f"{self.kind} clk {self.clk_slew} d {self.d_slew} new "
                                   f"{self.new} ({self.hi} ns)")
            if self.stage == "ref":
                self.ref, self.ghi = delay, g
                self._after_reference()
            return
        step = self.last_step
        if ok:
            self.hi, self.ghi = tau, g
            if step == "interp" and self.kept == "lo" and self.glo is not None:
                self.glo /= 2          # Illinois: the lower end kept twice
            self.kept = "lo"
        else:
            self.lo, self.glo = tau, g
            if step == "interp" and self.kept == "hi" and self.ghi is not None:
                self.ghi /= 2          # Illinois: the upper end kept twice
            self.kept = "hi"
        self.widths.append(self.hi - self.lo)
        if self.stage == "bottom":
            self.stage = "up" if self.prior is not None else "refine"
        elif self.stage == "up":
            # a pass above the prediction ends this stage; a failure widens the step up
            self.steps += 1
            if ok:
                self.stage, self.u, self.base, self.steps = "down", self.u0, None, 0
            else:
                self.u *= GROW
        elif self.stage == "down":
            self.steps += 1
            if not ok:
                self.stage = "refine"
            else:
                self.u *= GROW

    def propose(self, resolution: float = RESOLUTION) -> float | None:
        """The next offset to simulate, or None when the search is done (the result is hi:
        it passed, and lo is a failure at most ``resolution`` below it, or lo itself passed
        for a pulse width)."""
        lo, hi = self.lo, self.hi
        if hi - lo <= resolution or (self.lo_allowed and any(ok and t == lo
                                                              for t, ok in self.history)):
            if not any(ok and t == hi for t, ok in self.history):
                self.stage = "verify"      # every point failed: the passing end must pass
                return hi
            self.finished = True
            return None
        self.last_step = "bisect"
        if self.stage == "bottom":
            return lo
        mid = (lo + hi) / 2
        # around a prediction: up from it until a pass, then down until a failure, each step
        # GROW times the last but at most half way to the bracket's end, and at most
        # MAX_GALLOP steps each way (a wrong guess costs little more than bisecting would)
        if self.stage == "up" and self.base is None:
            if lo < self.prior < hi:
                self.base, self.steps = self.prior, 0
            else:
                self.stage = "refine"
        if self.stage == "up":
            x = self.base + min(self.u, (hi - self.base) / 2)
            if self.steps >= MAX_GALLOP:
                self.stage = "refine"
            elif self.base + self.u >= hi:     # hi (passing) is already above the guess
                self.stage, self.u, self.base = "down", self.u0, None
            else:
                self.last_step = "prior"
                return self._clamp(x, resolution)
        if self.stage == "down":
            if self.base is None:
                self.base, self.steps = min(self.prior, hi), 0
            x = self.base - min(self.u, (self.base - lo) / 2)
            if self.steps >= MAX_GALLOP or self.base <= lo:
                self.stage = "refine"
            else:
                self.last_step = "prior"
                return self._clamp(x, resolution)
        x = None
        w = self.widths
        stalled = len(w) >= 3 and w[-1] > 0.5 * w[-3]
        if self.glo is not None and self.ghi is not None and self.glo > 0 >= self.ghi \
                and not stalled:
            x = hi - self.ghi * (hi - lo) / (self.ghi - self.glo)
            self.last_step = "interp"
        if x is None:
            x = mid
            self.last_step = "bisect"
        return self._clamp(x, resolution)

    def _clamp(self, x: float, resolution: float) -> float:
        """Keep x inside the bracket; a point within one resolution of an end moves to just
        under one resolution from it, where a result the other way closes the bracket (and
        a bracket of at most two resolutions is halved: either result closes it)."""
        lo, hi = self.lo, self.hi
        if hi - lo <= 2 * resolution:
            return (lo + hi) / 2
        return min(max(x, lo + 0.98 * resolution), hi - 0.98 * resolution)


def _glitch(peak: float | None, v: float) -> tuple[bool, None, float | None]:
    if peak is None:
        return False, None, None
    g = peak / v - GLITCH
    return g <= 0, None, g


def _excursion(extreme: float | None, held: int, v: float) -> tuple[bool, None, float | None]:
    """Q holding ``held`` (0/1): its lowest value (held 1) or highest (held 0) over the check,
    judged as a glitch: at most GLITCH of VDD from the rail."""
    if extreme is None:
        return False, None, None
    return _glitch(v - extreme if held else extreme, v)


def _clk_pwl(kind: str, slew: float, sh: float = 0.0) -> list:
    s, f = slew * NS, FAST * NS
    r = ramp(slew)
    TR, TF, _ = TIMES[kind]
    out = [(0, 0, 0), ((R0 + sh) * NS, 1, f), ((F0 + sh) * NS, 0, f), ((TR - r / 2) * NS, 1, s)]
    return out + ([((TF - r / 2) * NS, 0, s)] if TF is not None else [])


def plan(deck: Deck, cell: str, topo, load: float, axis=None, pulse_axis=None) -> list[Search]:
    """One instance per constraint point and hidden state of the cell (every kind of the
    family, D rising and falling, CLK slew x D slew over ``axis``, every state of
    :data:`STATES`; min pulse widths per CLK slew of ``pulse_axis``, both values of D and every
    state). Each point's principal state comes first and carries the others (``others``)."""
    fam = sequential.family(topo)
    axis = axis or slews()
    pulse_axis = pulse_axis or pulse_slews()
    v = deck.vdd
    out = []
    loads = {o: load for o in topo.outputs}
    kinds = ["setup_rising", "hold_rising"]
    if fam.shadow:
        kinds += ["setup_falling", "hold_falling"]

    def add(kind, cs, ds, new, state, variant, principal, gap):
        lo, hi = KINDS[kind][2]
        s = Search(cell, kind, cs, ds, new, "", "", lo, hi, v, state=state, variant=variant,
                   gap=gap)
        drive = {p: 0 for p in topo.inputs}
        sh = s.shift(hi)
        prep = f"PWL({deck._pwl(s.d_prep(sh))})"
        if kind.startswith("mpw"):
            # the reset pulse, then CLK low (the high pulse added) or high (the low pulse
            # subtracted)
            drive[fam.clock] = Series([f"PWL({deck._pwl(s.clk_prep(sh))})",
                                       _pulse_text(s.pulse(hi))])
            drive[fam.data] = s.d_prep(sh)
            pin = fam.clock
        else:
            drive[fam.clock] = s.clk_prep(sh)
            drive[fam.data] = Series([prep, _pulse_text(s.pulse(hi))])
            pin = fam.data
        inst = deck.instance(cell, drive, loads)
        s.inst, s.src = inst.name, inst.sources[pin]
        if kind.startswith("mpw"):      # CLK: [prep PWL, pulse] in series; D: a PWL
            s.clk_src, s.prep_src = f"VI{inst.name}_{fam.clock}_0", inst.sources[fam.data]
        else:                           # CLK: a PWL; D: [prep PWL, step] in series
            s.clk_src, s.prep_src = inst.sources[fam.clock], f"VI{inst.name}_{fam.data}_0"
        _measure(deck, s, inst, fam)
        out.append(s)
        if principal is not None:
            principal.others.append(s)
        return s

    gaps = [0.0 if c == "long" else SHORT_GAP[deck.corner] for c in CYCLES]
    for kind in kinds:
        for new in (1, 0):
            for cs in axis:
                for ds in axis:
                    first = None
                    for gap in gaps:
                        for st in STATES[kind]:
                            s = add(kind, cs, ds, new, st,
                                    len(first.others) + 1 if first else 0, first, gap)
                            first = first or s
    for kind in ("mpw_high", "mpw_low"):
        for cs in pulse_axis:
            first = None
            for gap in gaps:
                for new in MPW_VALUES:
                    for st in STATES[kind]:
                        s = add(kind, cs, cs, new, st, len(first.others) + 1 if first else 0,
                                first, gap)
                        first = first or s
    return out


PW_MIN = 1e-15      # s: ngspice reads a zero rise, fall or width as its default (TSTOP!)


def _pulse_values(p: list[float]) -> str:
    """A PULSE source's parameters (SI units) as text. A pulse exactly as wide as its own ramp
    has a zero flat top, which ngspice would read as "as long as the run": it gets 1 fs."""
    p = list(p)
    for k in (3, 4, 5):
        if p[k] < -PW_MIN:
            raise ValueError(f"a negative PULSE time: {p}")
        p[k] = max(p[k], PW_MIN)
    return " ".join(f"{x:.6g}" for x in p)


def _pulse_text(p: list[float]) -> str:
    return f"PULSE({_pulse_values(p)})"


def _measure(deck: Deck, s: Search, inst, fam) -> None:
    v = deck.vdd
    k = inst.name
    q, e = inst.nodes[fam.q], inst.nodes.get(fam.err)
    TR, TF, t_end = TIMES[s.kind]
    end = t_end * NS - 1e-12
    r = ramp(s.clk_slew)
    crit = s.criterion
    if crit in ("steady", "final") and s.q_final is not None and s.q_prev == s.q_final:
        # Q holds the value it must end at: its farthest excursion from it, from the start of
        # the clock edge under test (a pulse width: of its pulse) to the end
        ext = "min" if s.q_final else "max"
        deck.measure(f"{k}_qext", f"{ext} v({q}) from={(TR - r / 2) * NS:.6g} to={end:.6g}",
                     [f"v({q})"])
    if crit == "final":
        deck.measure(f"{k}_qend", f"find v({q}) at={end:.6g}", [f"v({q})"])
        deck.measure(f"{k}_eend", f"find v({e}) at={end:.6g}", [f"v({e})"])
        return
    node = q if s.role == "q" else e
    if crit == "glitch":
        # ERR is held low while CLK is high: from the falling edge's ramp on (before it, a
        # state with an error flagged by the reset cycle is still clearing after TR)
        deck.measure(f"{k}_omax", f"max v({node}) from={(TF - r / 2) * NS:.6g} to={end:.6g}",
                     [f"v({node})"])
        return
    if crit == "steady":
        deck.measure(f"{k}_oend", f"find v({node}) at={end:.6g}", [f"v({node})"])
        return
    edge = ("rise" if s.q_final else "fall") if s.role == "q" else "rise"
    # from the ramp start of the edge the delay is measured from (setup_falling: CLK's falling
    # ramp; an ERR that rose while CLK was high has no rising crossing after it and fails)
    t0 = (TR if s.role == "q" else TF) - r / 2
    deck.measure(f"{k}_o50", f"when v({node})={0.5 * v:.6g} {edge}=1 td={t0 * NS:.6g}",
                 [f"v({node})"])
    full = (1 - FINAL) * v if edge == "rise" else FINAL * v
    deck.measure(f"{k}_ofull", f"when v({node})={full:.6g} {edge}=last td={t0 * NS:.6g}")
    deck.measure(f"{k}_oend", f"find v({node}) at={end:.6g}")


# --- running the searches ------------------------------------------------------------------------

PULSE_MARK = "@KF_PULSE@"
# ns: the first step around a prediction: small where the additive model predicts (measured
# within ~15 ps on the Razor's tables), larger where only the nearest solved point does
# (~150 ps off: the slews move setup and hold by a good part of their ramp)
PRIOR_U_ADDITIVE, PRIOR_U_NEAREST = 0.005, 0.1
# ns: around the same point of another drive of the cell (the Razor X2 within 17 ps of the X1)
PRIOR_U_CELL = 0.005
GROW = 2
MAX_GALLOP = 3     # steps up (or down) from a prediction before falling back to bisection


def _template(text: str, s: Search) -> str:
    """A search's single-instance deck: the varied source's spec replaced by PULSE_MARK, the
    run ending at the kind's end."""
    pat = re.compile(rf"^({re.escape(s.src)} \S+ \S+ ).*$", re.M)
    out, n = pat.subn(lambda m: m.group(1) + PULSE_MARK, text)
    tran = re.compile(r"^\.tran (\S+) (\S+) (.*)$", re.M)
    out, m = tran.subn(lambda m: f".tran {m.group(1)} {s.t_end * NS:.6g} {m.group(3)}", out)
    if n != 1 or m != 1:
        raise ValueError(f"source {s.src} or .tran not found once in its deck")
    return out


def _grid_pos(s: Search, axis: list[float], pulse_axis: list[float]) -> tuple[int, int]:
    if s.kind.startswith("mpw"):
        i = pulse_axis.index(s.clk_slew)
        return (i, i)
    return (axis.index(s.clk_slew), axis.index(s.d_slew))


def predict(pos: tuple[int, int], solved: dict[tuple[int, int], float],
            centre: tuple[int, int]) -> tuple[float | None, float]:
    """A neighbour-based guess of a search's result and the first step around it: additive
    in the two slews when the centre and the point's row and column at the centre are
    solved, else the nearest solved point (mean of the nearest if several)."""
    if not solved:
        return None, 0.0
    (i, j), (ic, jc) = pos, centre
    a, b, c = solved.get((i, jc)), solved.get((ic, j)), solved.get((ic, jc))
    if None not in (a, b, c) and (i, jc) != pos and (ic, j) != pos:
        return a + b - c, PRIOR_U_ADDITIVE
    dist = {p: abs(p[0] - i) + abs(p[1] - j) for p in solved}
    near = min(dist.values())
    vals = [solved[p] for p, d in dist.items() if d == near]
    return sum(vals) / len(vals), PRIOR_U_NEAREST


def search(deck: Deck, searches: list[Search], work: Path, pool=None,
           resolution: float = RESOLUTION, axis=None, pulse_axis=None) -> tuple[int, float]:
    """Solve every search (fills s.lo/s.hi/s.ref/s.history); each search runs its own instance
    alone, in its own interactive ngspice session on one of ``pool``'s workers (:func:`_solve`).
    Returns (simulations, their seconds).

    The searches of one table (one kind and D direction of one cell: the slew grid) run in
    waves from the grid's centre outwards: the centre from its full interval, each later point
    from a bracket around the value its solved neighbours predict (:func:`predict`), which
    the search widens as long as its ends do not bracket the result. The tables are the same
    as with every point on its full interval: only the number of simulations changes."""
    own = pool is None
    pool = pool or runner.Pool()
    try:
        return _search(deck, searches, Path(work), pool, resolution, axis, pulse_axis)
    finally:
        if own:
            pool.close()


def _reference_cells(cells) -> dict[str, str]:
    """cell -> the cell whose results guide its searches: the smallest drive of the same
    footprint (``..._razor_1`` for ``..._razor_2``); itself for that one."""
    from . import grid
    first: dict[str, str] = {}
    ref = {}
    for c in sorted(cells, key=lambda c: (c.rsplit("_", 1)[0], grid.drive_of(c))):
        ref[c] = first.setdefault(c.rsplit("_", 1)[0], c)
    return ref


def _solve(s: Search, cwd: Path, resolution: float):
    """One point: its principal state's search from start to end, then each other state of
    the point (``s.others``) simulated at the worst result so far and searched on from there
    only if it fails (:func:`_cover`); each state in its own interactive ngspice session (the
    circuit parsed once, the varied source altered between runs). ``s.final``: the state whose
    result is the point's (the largest: the worst over the hidden states). Returns ((runs,
    seconds), runs, seconds)."""
    runs, secs = _run(s, cwd, resolution)
    if not s.kind.startswith("mpw") and all(ok for _, ok in s.history):
        raise RuntimeError(f"{s.cell} {s.kind} ({s.inst}): passes over the whole range down "
                           f"to {s.lo} ns: widen the search")
    best = s
    for o in s.others:
        n, dt = _cover(o, best.hi, cwd, resolution)
        runs, secs = runs + n, secs + dt
        if o.hi > best.hi:
            best = o
    s.final = best
    return (runs, secs), runs, secs


def _run(s: Search, cwd: Path, resolution: float, at: float | None = None) -> tuple[int, float]:
    """Drive one state's search in its own session (begun by the caller); ``at``: simulate
    that offset first (after the reference, if the criterion needs one) and stop if it passes
    (:func:`_cover`)."""
    runs, secs = 0, 0.0
    with runner.Session(s.deck_at(s.hi), cwd, s.inst, cell=s.cell) as ses:
        tau = s.first(resolution)
        while tau is not None:
            if at is not None and s.stage != "ref":
                tau, at = at, None
                s.last_step = "cover"
                got, _, dt = ses.run(s.alters(tau))
                runs, secs = runs + 1, secs + dt
                s.feed(tau, got)
                if s.hi == tau:           # passed: the point's result covers this state
                    s.finished = True
                    return runs, secs
                # failed: search on above it, from one step over it (as around a guess)
                s.stage, s.prior, s.base, s.steps = "up", tau, tau, 0
                s.u = s.u0 = PRIOR_U_CELL
                tau = s.propose(resolution)
                continue
            got, _, dt = ses.run(s.alters(tau))
            runs, secs = runs + 1, secs + dt
            s.feed(tau, got)
            tau = s.propose(resolution)
    return runs, secs


def _cover(o: Search, x: float, cwd: Path, resolution: float) -> tuple[int, float]:
    """Another state of a point whose worst result so far is ``x``: simulated at x (after its
    own reference delay, for a pushout); if it passes there it needs nothing more (its
    boundary is at or below x: every criterion is monotonic in the offset, as the searches
    assume), else it is searched above x like a principal state."""
    o.begin(None, PRIOR_U_CELL)
    return _run(o, cwd, resolution, at=x)


def _search(deck, searches, work, pool, resolution, axis, pulse_axis=None):
    cwd = runner.prepare(work)
    subs = deck.split()
    for s in searches:
        s.text = _template(subs[s.inst].text(), s)
    # the principal states are scheduled; each carries its point's other states (_solve)
    every, searches = searches, [s for s in searches if s.variant == 0]
    pulse = [s.kind.startswith("mpw") for s in searches]
    axis = list(axis or sorted({s.clk_slew for s, p in zip(searches, pulse) if not p}))
    pulse_axis = list(pulse_axis or sorted({s.clk_slew for s, p in zip(searches, pulse) if p}))
    # each table from its own centre: the pulse widths' axis is not the setup/hold tables'
    centres = {False: (len(axis) // 2, len(axis) // 2),
               True: (len(pulse_axis) // 2, len(pulse_axis) // 2)}
    centre_of = {id(s): centres[p] for s, p in zip(searches, pulse)}
    pos = {id(s): _grid_pos(s, axis, pulse_axis) for s in searches}
    wave = {id(s): sum(abs(a - b) for a, b in zip(pos[id(s)], centre_of[id(s)]))
            for s in searches}
    groups: dict[tuple, list[Search]] = {}
    for s in searches:
        groups.setdefault((s.cell, s.kind, s.new), []).append(s)
    solved: dict[tuple, dict] = {g: {} for g in groups}
    ref = _reference_cells({s.cell for s in searches})
    running: dict = {}
    runs, secs = 0, 0.0

    def guess(s):
        """None while the search must wait; else (prior, u0)."""
        g = (s.cell, s.kind, s.new)
        own = solved[g]
        p = pos[id(s)]
        centre = centre_of[id(s)]
        if ref[s.cell] != s.cell:
            # another drive of a solved cell: its value at the same point, shifted by the
            # difference of the two tables' centres once this one's centre is known
            other = solved[(ref[s.cell], s.kind, s.new)]
            if p not in other or (p != centre and centre not in own):
                return None
            shift = own[centre] - other[centre] if p != centre else 0.0
            return other[p] + shift, PRIOR_U_CELL
        if any(wave[id(o)] < wave[id(s)] and pos[id(o)] not in own for o in groups[g]):
            return None     # the table's points nearer its centre first
        # only from the points nearer the centre: which points of its own wave happen to be
        # solved first depends on the workers' timing, and a different guess can end the
        # search on a different point within the resolution (the Liberty changed in its 4th
        # digit between a 1-job and a 6-job run)
        w = wave[id(s)]
        inner = {q: v for q, v in own.items()
                 if sum(abs(a - b) for a, b in zip(q, centre)) < w}
        return predict(p, inner, centre)

    def start_ready():
        for s in searches:
            if not s.started:
                g = guess(s)
                if g is not None:
                    s.begin(*g)
                    running[pool.call(_solve, s, cwd, resolution)] = s

    start_ready()
    try:
        while running:
            done, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for f in done:
                s = running.pop(f)
                n, dt = f.result()
                runs += n
                secs += dt
                solved[(s.cell, s.kind, s.new)][pos[id(s)]] = s.hi
            start_ready()
    except BaseException:
        for f in running:
            f.cancel()
        raise
    if not all(s.finished for s in every):
        raise RuntimeError("constraint searches left waiting (a scheduling error)")
    return runs, secs


# The Liberty states a constraint this far beyond the search's passing end (ns): a latch's
# decision point moves with what the two cycles (CYCLES) do not fix, and with the simulator's
# time steps. Measured: on the R+C Razor X1 at tt, hold_falling with D falling (0.01 ns slews,
# the shadow's decision) passes from -76.5 ps after a 6 ns high phase (the searches' TIMES),
# from -75.5 ps after 1 ns and -75.0 ps after 0.5 ns (0.25 ns: from before -77 ps); on the
# sticky latch at tt (setclear, the same search) removal_falling moved by up to 0.2 ps and
# recovery_falling by up to 1.7 ps between maximum time steps of 100, 20, 10 and 5 ps, and the
# independent constraint bench (tests/cbench.py: its own cycle, 2 ps steps) put removal's
# decision 2.1-2.2 ps after the search's passing end at two points. Three ps cover these; with
# RESOLUTION 1 ps a stated value is at most 4 ps pessimistic (plus its 4th-digit rounding). (The
# guard was 0.1 ps until issue 31, then 2 ps with a 3 ps and a 2 ps resolution.)
GUARD = 3e-3


def table_value(hi: float, guard: float = GUARD) -> float:
    """A search's passing end as the Liberty states it: ``guard`` beyond it, at 4 significant
    digits (views.liberty.num) rounded towards the pessimistic side (a larger setup, hold or
    pulse width), so the stated value is never on the optimistic side of what any bench
    resolves. A pulse width that works down to its own ramp has no decision to guard: it is
    stated as the ramp (guard 0), rounded up."""
    x = hi + guard
    if x == 0:
        return 0.0
    q = 10.0 ** (math.floor(math.log10(abs(x))) - 3)
    return float(f"{math.ceil(round(x / q, 6)) * q:.4g}")


def stated(s: "Search") -> float:
    """The Liberty's value of a finished search (:func:`table_value`; a pulse width at its own
    ramp unguarded)."""
    return table_value(s.hi, 0.0 if s.lo_allowed and s.hi == s.lo else GUARD)


def _point(mine: list[Search], kind: str, new: int, cs: float, ds: float) -> Search:
    """The principal state's search of one point (a pulse width's: D = 1, clk_slew = ds)."""
    return next(s for s in mine if s.kind == kind and s.new == new and s.variant == 0
                and s.clk_slew == cs and s.d_slew == ds)


def collect(searches: list[Search], cell: str, fam, axis=None, pulse_axis=None) -> list[dict]:
    """Constraint arcs of one cell: {"kind", "pin", "related", "timing_type", "index_1" (related
    = CLK slews), "index_2" (constrained = D slews), "tables": {"rise_constraint",
    "fall_constraint"}}; min pulse widths 1-D over the CLK slew of ``pulse_axis`` (rise: high,
    fall: low)."""
    axis = axis or slews()
    pulse_axis = pulse_axis or pulse_slews()
    mine = [s for s in searches if s.cell == cell]
    out = []
    kinds = dict.fromkeys(s.kind for s in mine if not s.kind.startswith("mpw"))
    for kind in kinds:
        tables = {}
        for new, q in ((1, "rise_constraint"), (0, "fall_constraint")):
            tables[q] = [[stated(_point(mine, kind, new, cs, ds).final) for ds in axis]
                         for cs in axis]
        out.append({"kind": "constraint", "timing_type": KINDS[kind][0], "pin": fam.data,
                    "related": fam.clock, "index_1": axis, "index_2": axis, "tables": tables,
                    "worst_state": {q: [[_point(mine, kind, new, cs, ds).final.state_name
                                         for ds in axis] for cs in axis]
                                    for new, q in ((1, "rise_constraint"),
                                                   (0, "fall_constraint"))}})
    mpw = {k: [stated(_point(mine, k, 1, cs, cs).final) for cs in pulse_axis]
           for k in ("mpw_high", "mpw_low")}
    out.append({"kind": "constraint", "timing_type": "min_pulse_width", "pin": fam.clock,
                "related": fam.clock, "index_1": pulse_axis,
                "tables": {"rise_constraint": mpw["mpw_high"],
                           "fall_constraint": mpw["mpw_low"]},
                "worst_state": {q: [_point(mine, k, 1, cs, cs).final.state_name
                                    for cs in pulse_axis]
                                for k, q in (("mpw_high", "rise_constraint"),
                                             ("mpw_low", "fall_constraint"))}})
    return out


def evaluate(deck: Deck, searches: list[Search], taus: list[float], work: Path) -> list[bool]:
    """Re-simulate searches at given offsets: a first run at each search's passing end gives
    its reference delay, a second applies ``taus``; returns pass/fail per search. Used to
    confirm a found constraint (pass just above it, fail just below)."""
    cwd = runner.prepare(work)
    subs = deck.split()
    unique = list({id(s): s for s in searches}.values())
    with runner.Pool() as pool:
        for s in unique:
            s.text = _template(subs[s.inst].text(), s)
        refs = [pool.submit(s.deck_at(s.hi), cwd, s.inst, cell=s.cell) for s in unique]
        for s, f in zip(unique, refs):
            s.ref = None
            ok, s.ref = s.passed(f.result()[0], s.hi)
            if not ok:
                raise RuntimeError(f"{s.inst} {s.kind}: fails at its passing end {s.hi} ns")
        runs = [pool.submit(s.deck_at(x), cwd, s.inst, cell=s.cell)
                for s, x in zip(searches, taus)]
        return [s.passed(f.result()[0], x)[0] for s, f, x in zip(searches, runs, taus)]
