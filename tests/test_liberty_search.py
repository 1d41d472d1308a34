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


def test_pulse_width_may_end_at_its_ramp():
    r = constraint.ramp(0.5)
    s = _search("mpw_high", r, 5.0)
    n = _solve(s, r - 1.0)            # works down to (and below) its own ramp
    assert s.hi == s.lo == r and n == 1   # its ramp passes: nothing else to simulate
    for t in (r + 0.001, 0.9, 3.3):
        for prior in (None, t, r):
            s = _search("mpw_high", r, 5.0)
            _solve(s, t, prior, u0=0.1)
            _check(s, t)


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
