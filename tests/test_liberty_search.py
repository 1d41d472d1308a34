"""The constraint search's guarantees, on a threshold model (no ngspice): whatever the guess it
starts from, a search ends with ``hi`` passing and a failure at most one resolution below it
(or, for a pulse width, its lower end itself passing), so a table entry is never optimistic and
never more than RESOLUTION pessimistic; and a good guess costs fewer simulations than a full
bisection while a bad one costs at most a few more."""
from __future__ import annotations

import math
import random

import pytest

from kanaryflop.libchar import constraint
from kanaryflop.libchar.constraint import RESOLUTION, Search


def _search(kind, lo, hi):
    return Search("cell", kind, 0.5, 0.5, 1, "k0", "VIk0_D_0", lo, hi, 1.8)


def _solve(s: Search, threshold: float, prior=None, margin=None, u0=0.05):
    """Run the search against "passes iff tau >= threshold"; ``margin(tau)`` gives the
    continuous margin (<= 0 passes) where the criterion has one."""
    def measure(got, tau):
        ok = tau >= threshold
        g = None if margin is None else margin(tau)
        if g is not None:
            assert (g <= 0) == ok
        return ok, (0.5 if ok else None), g
    s.measure = measure
    s.begin(prior, u0)
    tau, n = s.first(), 0
    while tau is not None:
        assert s.lo - 1e-12 <= tau <= s.hi + 1e-12, (tau, s.lo, s.hi)
        s.feed(tau, {})
        n += 1
        tau = s.propose()
    return n


def _check(s: Search, threshold: float):
    assert s.hi >= threshold                                  # passing: never optimistic
    assert any(ok and t == s.hi for t, ok in s.history)       # hi was simulated and passed
    fails = [t for t, ok in s.history if not ok]
    if s.lo_allowed and s.hi == s.lo:
        assert any(ok and t == s.lo for t, ok in s.history)
    else:
        assert fails and s.hi - max(fails) <= RESOLUTION + 1e-12


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising", "setup_falling",
                                  "hold_falling"])
def test_bracket_closes_at_the_passing_end(kind):
    lo, hi = constraint.KINDS[kind][2]
    rng = random.Random(kind)
    full = math.ceil(math.log2((hi - lo) / RESOLUTION)) + 1
    for _ in range(200):
        t = rng.uniform(lo + 0.2, hi - 0.2)
        cases = {"none": (None, 0, full),
                 "good": (t + rng.uniform(-0.01, 0.01), 0.005, 7),
                 "fair": (t + rng.uniform(-0.15, 0.15), 0.1, full - 1),
                 "wrong": (t + rng.uniform(-3, 3), 0.1, full + 5),
                 "wrong, confident": (t + rng.uniform(-3, 3), 0.005, full + 5)}
        for case, (prior, u0, most) in cases.items():
            s = _search(kind, lo, hi)
            n = _solve(s, t, prior, u0=u0)
            _check(s, t)
            assert n <= most, (case, t, prior, s.history)


def test_a_continuous_margin_is_used():
    """A pushout that grows smoothly through the criterion: regula falsi needs fewer
    simulations than bisection for the same guarantee."""
    lo, hi = constraint.KINDS["setup_rising"][2]
    rng = random.Random(1)
    for _ in range(100):
        t = rng.uniform(-1.0, 2.5)
        bis = _search("setup_rising", lo, hi)
        n_bis = _solve(bis, t)
        s = _search("setup_rising", lo, hi)
        n = _solve(s, t, margin=lambda tau: 0.08 * (t - tau) / 0.1)
        _check(s, t)
        assert n < n_bis


def test_pulse_width_is_searched_below_its_ramp():
    """A pulse width is searched from 0 (its lower end, where it has no 50 % points, counts as
    a failure), not floored at its own ramp: a cell that needs 0.2 ns at a 0.5 ns slew (ramp
    0.83 ns) is stated about 0.2 ns (until issue 31: the ramp, 0.8334)."""
    r = constraint.ramp(0.5)
    lo, hi = constraint.KINDS["mpw_high"][2]
    assert lo == 0.0
    for t in (0.2, r - 0.001, r + 0.001, 0.9, 3.3):
        for prior in (None, t, r):
            s = _search("mpw_high", lo, hi)
            _solve(s, t, prior, u0=0.1)
            _check(s, t)
            assert s.hi < t + RESOLUTION + 1e-12


def test_pulse_shape_keeps_its_slope_and_width():
    """pulse_shape: both 50 % points where asked, the edges at the slope of the full ramp; a
    width below the ramp is a triangle whose peak stays above 50 %; no width, no pulse."""
    r = constraint.ramp(0.5)
    for w in (0.01, 0.3, r - 1e-6, r, r + 1e-6, 2.0):
        v0, peak, start, rise, fall, top, _ = constraint.pulse_shape(7.0, w, r, 1.8)
        assert v0 == 0 and rise == fall and top >= 0
        assert peak / rise == pytest.approx(1.8 / r)                  # the slope of the ramp
        assert start + rise * 0.9 / peak == pytest.approx(7.0)     # rising 50 % at 7.0
        fall50 = start + rise + top + fall * (peak - 0.9) / peak
        assert fall50 - 7.0 == pytest.approx(w)
        assert 0.9 < peak <= 1.8
    for w in (0.0, -0.1):
        with pytest.raises(ValueError, match="no 50 % points"):
            constraint.pulse_shape(7.0, w, r, 1.8)


def test_hold_rising_moves_d_once_in_the_labelled_direction():
    """Every kind moves D once, at its constrained transition, from ``old`` to ``new``: the
    rise_constraint (new = 1) searches move D up there (hold_rising too: issue 31), from the
    preparation level OLD."""
    for kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        for new in (1, 0):
            s = Search("c", kind, 0.01, 0.01, new, "", "", -1, 1, 1.8)
            v1, v2, *_ = s.pulse(0.0)
            assert v1 == 0 and (v2 > 0) == (new == 1)
            assert s.d_prep()[-1][1] == 1 - new         # D is OLD before the step


def test_every_hidden_state_is_prepared():
    """The reset cycle leaves each state's Q_prev and S_prev: D = Q_prev at the reset edge,
    S_prev while CLK is high, then the check's starting level once CLK is low."""
    from kanaryflop.libchar.constraint import D_START, F0, NS, R0, S_AT, STATES
    for kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "mpw_high"):
        seen = set()
        for new in (1, 0):
            for st in STATES[kind]:
                s = Search("c", kind, 0.01, 0.01, new, "", "", -1, 1, 1.8, state=st)
                prep = s.d_prep()

                def level(t):
                    return [lv for tt, lv, _ in prep if tt <= t * NS][-1]
                assert level(R0) == s.q_prev and level(F0) == s.s_prev
                assert R0 < S_AT < F0 < D_START
                seen.add((new, s.q_prev, s.s_prev))
        n = len(STATES[kind])
        assert len(seen) == 2 * n, kind
    # the pulse-width tables: both values of D, every state where something must change
    assert len(STATES["mpw_high"]) == 3 and constraint.MPW_VALUES == (1, 0)


def test_a_range_without_a_passing_end_is_refused():
    lo, hi = constraint.KINDS["hold_falling"][2]
    s = _search("hold_falling", lo, hi)
    with pytest.raises(RuntimeError, match="passing end"):
        _solve(s, hi + 1.0)           # passes nowhere in its range
    s = _search("setup_rising", *constraint.KINDS["setup_rising"][2])
    with pytest.raises(RuntimeError, match="passing end"):
        _solve(s, 10.0)


def test_predict_from_solved_neighbours():
    centre = (1, 1)
    solved = {(1, 1): 0.10, (0, 1): 0.22, (1, 0): 0.00}
    value, u0 = constraint.predict((0, 0), solved, centre)
    assert value == pytest.approx(0.12) and u0 == constraint.PRIOR_U_ADDITIVE
    value, u0 = constraint.predict((2, 1), {(1, 1): 0.1}, centre)
    assert value == pytest.approx(0.1) and u0 == constraint.PRIOR_U_NEAREST
    assert constraint.predict((1, 1), {}, centre)[0] is None


def test_table_value_is_never_optimistic_and_one_digit_at_most_beyond_the_guard():
    """The Liberty states a constraint GUARD beyond the search's passing end, rounded up at its
    4th significant digit (views.liberty.num prints it unchanged)."""
    from kanaryflop.libchar.constraint import GUARD, table_value
    from kanaryflop.views.liberty import num
    # the X2's hold after CLK falls at tt: 58.4792 ps passed; the bench's decision, 58.4822 ps
    assert table_value(0.05847921710516491) > 0.05848218
    for hi in (0.05847921710516491, -0.04001, -0.0400123, 0.0005606, 0.1, 0.0999999, 1.2345,
               -GUARD, -0.00015, 3e-5):
        v = table_value(hi)
        assert v >= hi + GUARD - 1e-15, hi
        x = hi + GUARD
        step = 10.0 ** (math.floor(math.log10(abs(x))) - 3) if x else 0.0
        assert v - (hi + GUARD) < step + 1e-15, (hi, v)       # one step of the 4th digit at most
        assert float(num(v)) == v                             # the Liberty prints it as is
    assert table_value(0.0) == GUARD


class _FakeSession:
    """Stands in for runner.Session: each run reads the offset from the alter command and the
    search's own threshold model answers (no ngspice)."""
    def __init__(self, text, cwd, name, cell=None):
        pass

    def run(self, alters):
        return {"tau": float(alters[0])}, "dc", 0.0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def _point(kind, thresholds):
    """A principal search and its other states, each passing iff tau >= its threshold."""
    lo, hi = constraint.KINDS[kind][2]
    states = constraint.STATES[kind]
    ss = [Search("c", kind, 0.5, 0.5, 1, f"k{i}", "V", lo, hi, 1.8, state=states[i], variant=i)
          for i in range(len(thresholds))]
    for s, th in zip(ss, thresholds):
        def measure(got, tau, th=th):
            ok = got["tau"] >= th
            return ok, (0.5 if ok else None), None
        s.measure = measure
        s.alter = lambda tau: repr(tau)
        s.deck_at = lambda tau: ""
    ss[0].others = ss[1:]
    return ss


@pytest.mark.parametrize("kind", ["hold_falling", "setup_rising", "mpw_high"])
def test_a_point_states_its_worst_state(monkeypatch, kind):
    """The point's value is the largest over its hidden states, whichever of them is the
    principal (searched first) and in whichever order the others come: on unequal thresholds
    in both orders, min and max cannot change places."""
    monkeypatch.setattr(constraint.runner, "Session", _FakeSession)
    for ths in ([0.05, 0.08, 0.02], [0.08, 0.05, 0.02], [0.02, 0.05, 0.08], [0.05, 0.02, 0.08]):
        ss = _point(kind, ths)
        ss[0].begin(None)
        constraint._solve(ss[0], None, RESOLUTION)
        worst = max(ths)
        fin = ss[0].final
        assert fin is ss[ths.index(worst)], ths
        assert worst <= fin.hi <= worst + RESOLUTION + 1e-12, (ths, fin.hi)
        assert all(s.finished for s in ss)
        # every state passed at (or below) the stated point
        for s, th in zip(ss, ths):
            assert any(ok and t <= fin.hi + 1e-12 for t, ok in s.history), (ths, s.state)


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising", "setup_falling", "hold_falling",
                                  "mpw_high", "mpw_low"])
def test_the_short_cycle_ends_just_before_the_check(kind):
    """The short cycle moves the whole reset cycle (R0, S_AT, F0 and D's preparation edges)
    later, so that D's last preparation edge comes ``gap`` before the check's first edge at
    every offset (CLK's edge under test, or D's step where that starts earlier); never earlier
    than the long cycle. The long cycle is the deck's own (no shift, one alter: the step)."""
    from kanaryflop.libchar.constraint import D_MPW, D_START, F0, NS, R0, STATES, TIMES
    lo, hi = constraint.KINDS[kind][2]
    gap = constraint.SHORT_GAP["tt"]
    last0 = D_MPW if kind.startswith("mpw") else D_START
    for slews in ((0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (0.5, 0.5)):
        for new in (1, 0):
            for st in STATES[kind]:
                long_ = Search("c", kind, *slews, new, "k0", "VIk0_D_1", lo, hi, 1.8, state=st)
                short = Search("c", kind, *slews, new, "k0", "VIk0_D_1", lo, hi, 1.8, state=st,
                               gap=gap, clk_src="VIk0_CLK", prep_src="VIk0_D_0")
                for tau in [t for t in (lo, -0.2, 0.0, 0.15, hi)
                            if t > 0 or not kind.startswith("mpw")]:
                    assert long_.shift(tau) == 0.0 and len(long_.alters(tau)) == 1
                    sh = short.shift(tau)
                    first = short.first_edge(tau)
                    assert sh >= 0.0
                    assert first <= TIMES[kind][0] - constraint.ramp(slews[0]) / 2 + 1e-12
                    # D's last preparation edge (to OLD, or to v, where the state has one)
                    # gap before the first edge, or the long cycle's where that is later
                    assert last0 + sh == pytest.approx(max(first - gap, last0))
                    assert all(t / NS <= last0 + sh + 1e-9 for t, _, _ in short.d_prep(sh))
                    clk = short.clk_prep(sh)
                    # the reset pulse moved with it, its length kept
                    assert clk[1][0] / NS == pytest.approx(R0 + sh)
                    if kind != "mpw_low":
                        assert clk[2][0] / NS == pytest.approx(F0 + sh)
                        assert clk[2][0] / NS < last0 + sh    # CLK falls before D's edge
                    # the same levels as the long cycle, only later
                    assert [lv for _, lv, _ in short.d_prep(sh)] == \
                        [lv for _, lv, _ in long_.d_prep()]
                    cmds = short.alters(tau)
                    assert len(cmds) == 3 and cmds[0] == short.alter(tau)
                    assert cmds[1].startswith("alter @vik0_clk[pwl] = [ ")
                    assert cmds[2].startswith("alter @vik0_d_0[pwl] = [ ")
                assert short.state_name == long_.state_name + "/short"


def test_every_liberty_corner_has_a_short_cycle():
    from kanaryflop.libchar import run
    assert set(run.LIBERTY_CORNERS) <= set(constraint.SHORT_GAP)
    assert constraint.CYCLES == ("long", "short")
    # the corner's scale: the slow corner's gap the longest, the fast one's the shortest
    g = constraint.SHORT_GAP
    assert g["ff"] < g["tt"] < g["ss"]
