"""Reference models of the sequential families (kanaryflop.schematic.behaviour) and the sign-off
sequences built from them.

The stimuli below are typed in (they are the scenarios); what each test asserts is the defining
property of the family (README / behaviour docstring), e.g. a Razor ERR after a late arrival.
The timing parameters are test inputs of a plausible size, not claims about any cell."""
from __future__ import annotations

import re

import pytest

from kanaryflop.cells import razor
from kanaryflop.schematic import behaviour as B
from kanaryflop.schematic.topology import Topology
from kanaryflop.verify import harness, pex_sim

NS = 1e-9
TIMING = {"transition_detector_ff": {"window": 0.3 * NS},
          "canary_ff": {"canary_delay": 0.25 * NS}}


def sim(function, events, queries):
    """Events and queries in ns."""
    return B.simulate(function, [(t * NS, ch) for t, ch in events], [q * NS for q in queries],
                      TIMING.get(function))


# --- razor_ff --------------------------------------------------------------------------------

def razor_cycle(d_change_ns):
    """D 0 -> 1 at ``d_change_ns``; CLK rises at 10 ns, falls at 15 ns. Queried after the fall."""
    ev = [(0, {"CLK": 0, "D": 0}), (2, {"CLK": 1}), (4, {"CLK": 0}),
          (d_change_ns, {"D": 1}), (10, {"CLK": 1}), (15, {"CLK": 0})]
    return sim("razor_ff", ev, [17])[0]


def test_razor_err_asserts_for_a_late_arrival_inside_the_window():
    out = razor_cycle(12)          # 2 ns after the rising edge, before the falling edge
    assert out == {"Q": 0, "ERR": 1}


def test_razor_err_stays_0_when_d_settles_before_the_edge():
    out = razor_cycle(8)
    assert out == {"Q": 1, "ERR": 0}


def test_razor_arrival_after_the_window_is_not_flagged():
    out = razor_cycle(16)          # after the falling edge: the shadow latch is closed
    assert out == {"Q": 0, "ERR": 0}


def test_razor_err_is_held_low_while_clk_is_high_and_holds_after_the_fall():
    """ERR = !CLK & (Q ^ S): 0 while CLK = 1 (defined, whatever Q and S are: D's change at 3 ns
    makes S 1 and Q is 0), set when CLK falls, held while CLK = 0, cleared when CLK rises."""
    ev = [(0, {"CLK": 0, "D": 0}), (2, {"CLK": 1}), (3, {"D": 1}), (5, {"CLK": 0}),
          (6, {"D": 0}), (7, {"D": 1}), (8, {"D": 0}), (9, {"CLK": 1}), (10, {"D": 1})]
    before, high0, high, low1, low2, cleared, high2 = sim("razor_ff", ev,
                                                          [1, 2.5, 4, 5.5, 7.5, 9.5, 10.5])
    assert before == {"Q": None, "ERR": None}      # nothing captured yet (CLK = 0)
    assert high0 == {"Q": 0, "ERR": 0}
    assert high == {"Q": 0, "ERR": 0}              # S = 1, Q = 0, CLK = 1: held low
    assert low1 == {"Q": 0, "ERR": 1}              # flagged at the falling edge
    assert low2 == low1                              # D moves while CLK = 0: ERR holds
    assert cleared == {"Q": 0, "ERR": 0}           # the rising edge clears it
    assert high2 == {"Q": 0, "ERR": 0}             # D != Q again in the high phase: still 0


def test_razor_err_is_0_while_clk_is_high_even_before_any_capture():
    """While CLK = 1 the gated compare drives ERR low whatever is stored: defined at once, not
    only once Q is known (Q itself is unknown until the first rising edge)."""
    (out,) = sim("razor_ff", [(0, {"CLK": 1, "D": 1})], [1])
    assert out == {"Q": None, "ERR": 0}
    (out,) = sim("razor_ff_reset", [(0, {"CLK": 1, "D": 1, "RESET_B": 1})], [1])
    assert out == {"Q": None, "ERR": 0}


# --- razor_ff_reset --------------------------------------------------------------------------

def test_razor_reset_forces_q_and_err_low_and_ignores_clock_edges():
    ev = [(0, {"CLK": 0, "D": 0, "RESET_B": 1}), (1, {"CLK": 1}), (2, {"D": 1}),
          (3, {"CLK": 0}),                                         # ERR = 1, Q = 0
          (4, {"RESET_B": 0}), (5, {"CLK": 1}), (6, {"CLK": 0}),   # edges during reset
          (7, {"RESET_B": 1}), (9, {"CLK": 1}), (10, {"CLK": 0})]
    err1, in_reset_high, in_reset_low, released, captured = sim(
        "razor_ff_reset", ev, [3.5, 5.5, 6.5, 8, 11])
    assert sim("razor_ff_reset", ev, [2.5]) == [{"Q": 0, "ERR": 0}]   # S 1, Q 0, CLK 1: low
    assert err1 == {"Q": 0, "ERR": 1}
    assert in_reset_high == {"Q": 0, "ERR": 0}       # D = 1 and CLK = 1: still 0
    assert in_reset_low == {"Q": 0, "ERR": 0}
    assert released == {"Q": 0, "ERR": 0}
    assert captured == {"Q": 1, "ERR": 0}


# --- transition_detector_ff ------------------------------------------------------------------

@pytest.mark.parametrize("d_at, err", [(9.0, 0), (10.15, 1), (10.6, 0)])
def test_tdff_flags_only_changes_inside_the_window(d_at, err):
    """Window 0.3 ns after the rising edge at 10 ns: a change at 10.15 ns is flagged; one before
    the edge or after the window is not."""
    ev = [(0, {"CLK": 0, "D": 0}), (2, {"CLK": 1}), (5, {"CLK": 0}), (d_at, {"D": 1}),
          (10, {"CLK": 1}), (12, {"CLK": 0})]
    inside, after = sim("transition_detector_ff", ev, [10.2, 11])
    assert inside["ERR"] is None                     # inside the window: not settled
    assert after == {"Q": 1 if d_at < 10 else 0, "ERR": err}


def test_tdff_window_is_cut_by_an_early_falling_edge():
    ev = [(0, {"CLK": 0, "D": 0}), (2, {"CLK": 1}), (2.1, {"CLK": 0}), (2.2, {"D": 1})]
    (out,) = sim("transition_detector_ff", ev, [3])
    assert out == {"Q": 0, "ERR": 0}


# --- double_sampling_ff ----------------------------------------------------------------------

@pytest.mark.parametrize("d_at, err", [(9.0, 0), (10.3, 1)])
def test_dsff_flags_a_change_between_clk_and_clkd(d_at, err):
    ev = [(0, {"CLK": 0, "CLKD": 0, "D": 0}), (d_at, {"D": 1}), (10, {"CLK": 1}),
          (10.6, {"CLKD": 1}), (12, {"CLK": 0, "CLKD": 0})]
    between, after, low = sim("double_sampling_ff", ev, [10.5, 11, 13])
    assert between["ERR"] is None                    # CLKD has not sampled yet
    assert after == low == {"Q": 1 if d_at < 10 else 0, "ERR": err}


# --- canary_ff -------------------------------------------------------------------------------

@pytest.mark.parametrize("d_at, err", [(9.0, 0), (9.6, 0), (9.9, 1)])
def test_canary_flags_a_change_within_its_delay_before_the_edge(d_at, err):
    """Canary delay 0.25 ns, edge at 10 ns: only the change at 9.9 ns reaches the main flip-flop
    but not the canary."""
    ev = [(0, {"CLK": 0, "D": 0}), (d_at, {"D": 1}), (10, {"CLK": 1}), (12, {"CLK": 0})]
    (out,) = sim("canary_ff", ev, [13])
    assert out == {"Q": 1, "ERR": err}


# --- sticky_error_latch ----------------------------------------------------------------------

def test_errlatch_sets_holds_and_clear_dominates():
    ev = [(0, {"CLR_B": 1, "E": 0}), (1, {"CLR_B": 0}), (2, {"CLR_B": 1}), (3, {"E": 1}),
          (3.2, {"E": 0}), (5, {"E": 1}), (6, {"CLR_B": 0}), (7, {"CLR_B": 1}), (8, {"E": 0})]
    outs = [o["ERR"] for o in sim("sticky_error_latch", ev, [0.5, 1.5, 2.5, 3.1, 4, 5.5, 6.5,
                                                              7.5, 9])]
    assert outs == [None, 0, 0, 1, 1, 1, 0, 1, 1]


# --- parameters and pins ---------------------------------------------------------------------

@pytest.mark.parametrize("function", ["transition_detector_ff", "canary_ff"])
def test_families_with_internal_delays_refuse_to_run_without_them(function):
    with pytest.raises(ValueError, match="timing parameters"):
        B.test_vectors(function)
    with pytest.raises(ValueError, match="timing parameters"):
        B.simulate(function, [(0, {"CLK": 0, "D": 0})], [1e-9])


def test_cell_names_map_to_families():
    assert B.family_of_cell("kanaryflop__razor_4") == "razor_ff"
    assert B.family_of_cell("kanaryflop__razorr_1") == "razor_ff_reset"
    assert B.family_of_cell("kanaryflop__canaryd2_2") == "canary_ff"
    assert B.family_of_cell("kanaryflop__errlatch_1") == "sticky_error_latch"
    assert B.family_of_cell("kanaryflop__or4_1") is None


# --- the sign-off sequences ------------------------------------------------------------------

@pytest.mark.parametrize("function", sorted(B.FAMILIES))
def test_sequences_check_both_values_of_every_output(function):
    fam = B.FAMILIES[function]
    vecs = B.test_vectors(function, TIMING.get(function))
    assert [v.t for v in vecs] == sorted(v.t for v in vecs)
    for v in vecs:
        assert set(v.inputs) == set(fam.inputs)
    for o in fam.outputs:
        checked = [v.expect[o] for v in vecs if o in v.expect]
        assert checked.count(0) >= 2 and checked.count(1) >= 2, (o, checked)


@pytest.mark.parametrize("function", sorted(B.FAMILIES))
def test_sequence_expectations_are_the_models_settled_outputs(function):
    """Each expectation equals the model at pex_sim's measurement time, the model holds it for
    STABLE before, and a vector shorter than MIN_SETTLE expects nothing."""
    vecs = B.test_vectors(function, TIMING.get(function))
    events = [(v.t + pex_sim.SLEW / 2 if k else 0.0, v.inputs) for k, v in enumerate(vecs)]
    for k, v in enumerate(vecs):
        tc = B.check_time(vecs, k)
        if tc - v.t < B.MIN_SETTLE:
            assert v.expect == {}
            continue
        got = B.simulate(function, events, [tc, tc - B.STABLE], TIMING.get(function))
        for o, e in v.expect.items():
            assert got[0][o] == got[1][o] == e


def test_razor_sequence_expects_err_low_in_the_high_phase_and_flags_the_late_arrival():
    vecs = B.test_vectors("razor_ff")
    # ERR is checked in every settled vector, 0 in each with CLK = 1, 1 only with CLK = 0
    assert all("ERR" in v.expect for v in vecs if "Q" in v.expect)
    assert [v.expect["ERR"] for v in vecs if v.inputs["CLK"] == 1 and "ERR" in v.expect] \
        == [0] * sum(1 for v in vecs if v.inputs["CLK"] == 1 and "ERR" in v.expect)
    assert all(v.inputs["CLK"] == 0 for v in vecs if v.expect.get("ERR") == 1)
    # a late arrival: D changes while CLK stays high (ERR held low there), and the next
    # (low-phase) vector has ERR = 1
    late = [k for k in range(1, len(vecs) - 1)
            if vecs[k].inputs["CLK"] == vecs[k - 1].inputs["CLK"] == 1
            and vecs[k].inputs["D"] != vecs[k - 1].inputs["D"]]
    assert late and all(vecs[k].expect.get("ERR") == 0 for k in late)
    assert all(vecs[k + 1].expect.get("ERR") == 1 for k in late)
    # an early arrival: D changes in the low phase before a capture, and ERR is 0 afterwards
    early = [k for k in range(1, len(vecs) - 2)
             if vecs[k].inputs["CLK"] == 0 and vecs[k].inputs["D"] != vecs[k - 1].inputs["D"]]
    assert early and all(vecs[k + 2].expect.get("ERR") == 0 for k in early)


def test_reset_and_clear_are_exercised():
    rr = B.test_vectors("razor_ff_reset")
    assert any(v.inputs["RESET_B"] == 0 and v.inputs["D"] == 1 and v.expect.get("Q") == 0
               for v in rr)
    assert any(v.inputs["RESET_B"] == 0 and v.inputs["CLK"] == 1 and "ERR" in v.expect
               for v in rr)
    # the reset clears a standing error
    k = next(k for k in range(1, len(rr)) if rr[k].inputs["RESET_B"] == 0
             and rr[k - 1].expect.get("ERR") == 1)
    assert rr[k].expect == {"ERR": 0, "Q": 0}
    el = B.test_vectors("sticky_error_latch")
    assert any(v.inputs == {"CLR_B": 0, "E": 1} and v.expect == {"ERR": 0} for v in el)
    k = next(k for k in range(1, len(el)) if el[k].inputs["E"] == 0
             and el[k - 1].inputs["E"] == 1 and el[k].inputs["CLR_B"] == 1)
    assert el[k].expect == {"ERR": 1}                  # held after E falls


def test_pex_sim_measures_where_the_sequence_expects(tmp_path):
    """pex_sim's deck measures each expected output at the time behaviour.check_time assumed."""
    vecs = B.test_vectors("razor_ff")
    nets = {}
    for mode in pex_sim.MODES:
        p = tmp_path / f"{mode}.spice"
        p.write_text(".subckt kf CLK D VGND VNB VPB VPWR ERR Q\n.ends kf\n")
        nets[mode] = p
    deck, meas = pex_sim.testbench("kf", nets, vecs, ["CLK", "D"], ["ERR", "Q"], "tt")
    assert len(meas) == len(pex_sim.MODES) * sum(len(v.expect) for v in vecs)
    for name, mode, k, e, t, o in meas:
        assert t == pytest.approx(B.check_time(vecs, k), abs=1e-15)
        assert e == vecs[k].expect[o]
        assert re.search(rf"\.meas tran {name} find v\({o}_{mode}\)", deck)


def test_topology_carries_its_sequence_to_the_harness():
    topo = razor.topology("X1", 1.5)
    assert topo.sequential == "razor_ff"
    vecs = harness.sim_vectors(topo)
    assert vecs is not None
    assert [(v.t, v.inputs, v.expect) for v in vecs] == \
        [(v.t, v.inputs, v.expect) for v in B.test_vectors("razor_ff")]


def test_combinational_topology_keeps_the_exhaustive_vectors():
    t = Topology("x", ["A", "B"], ["X"], function={"X": "A or B"})
    assert t.test_vectors is None
    assert len(harness.sim_vectors(t)) == 4


def test_topology_pins_must_be_the_familys():
    t = Topology("x", ["CLK", "DIN"], ["ERR", "Q"], sequential="razor_ff")
    with pytest.raises(ValueError, match="not the razor_ff pins"):
        t.test_vectors()
    t = Topology("x", ["CLK", "D"], ["ERR", "Q"], sequential="canary_ff",
                 timing={"canary_delay": 0.25 * NS})
    assert harness.sim_vectors(t)
