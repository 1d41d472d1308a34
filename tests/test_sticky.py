"""The sticky error latch fed directly by a Razor's ERR, no gate between them (issue 16):
kanaryflop.verify.sticky. With the clock-gated compare, 200 cycles of seeded random D that meet
the Razor's Liberty constraints leave both ERRs below 10 % of VDD at tt and ss on every drive,
and a D arriving late inside the detection window at a seeded cycle sets the latch until CLR_B.
The compare without its clock gate (ERR = Q xor S, the old circuit) fails the clean run: the
planted fault that shows the bench can fail. The cells run on their R+C extraction."""
import pytest

from kanaryflop import library
from kanaryflop.libchar.deck import Deck, Wire
from kanaryflop.verify import sticky
from kanaryflop.verify.common import CELLS_DIR
from kanaryflop.views.liberty import file_name
from planted import call, patched_copy

LIB = library.ROOT / "lib"
RAZORS = [c.name for c in library.cells() if c.function == "razor_ff"]


def _built(cell):
    if not (CELLS_DIR / cell / f"{cell}.gds").exists():
        library.build_cell(cell)


def _limits(cell, corner):
    return sticky.liberty_limits((LIB / file_name(corner)).read_text(), cell)


# --- the stimulus and the deck (no simulation) --------------------------------------------------

@pytest.mark.parametrize("corner", sticky.CORNERS)
def test_stimulus_meets_the_liberty_and_is_seeded(corner):
    cell = RAZORS[0]
    lim = _limits(cell, corner)
    P, m = sticky.PERIOD, sticky.MARGIN
    clean = sticky.stimulus(lim)
    fault = sticky.stimulus(lim, fault=True)
    assert clean.edges == sticky.RESET + sticky.CYCLES >= 200
    assert clean.values == fault.values and clean == sticky.stimulus(lim)
    assert sticky.stimulus(lim, seed=sticky.SEED + 1).values != clean.values
    changes = 0
    for i in range(1, clean.edges):
        t = clean.change[i]
        assert (t is None) == (clean.values[i] == clean.values[i - 1])
        if t is None:
            continue
        changes += 1
        # inside the low phase before rise(i), the margin clear of the stated constraints
        assert sticky.fall(i - 1) + lim.hold_falling * 1e-9 + m <= t + 1e-15
        assert t <= sticky.rise(i) - lim.setup_rising * 1e-9 - m + 1e-15
    assert changes >= clean.edges // 4
    k = fault.late
    assert [i for i in range(clean.edges) if clean.change[i] != fault.change[i]] == [k]
    assert fault.values[k] != fault.values[k - 1] and fault.expected_q(k) == fault.values[k - 1]
    # late: inside the detection window the Liberty states
    assert sticky.rise(k) + lim.hold_rising * 1e-9 + m <= fault.late_at
    assert fault.late_at <= sticky.fall(k) - lim.setup_falling * 1e-9 - m
    assert fault.late_at < fault.clear[0] < fault.clear[1] < fault.t_end - 10 * P


def test_stimulus_refuses_what_it_cannot_do():
    lim = _limits(RAZORS[0], "tt")
    with pytest.raises(ValueError, match="cycles"):
        sticky.stimulus(lim, cycles=10)
    with pytest.raises(ValueError, match="no low phase"):
        sticky.stimulus(lim, period=0.4e-9)


def test_wired_deck_runs_whole(tmp_path):
    from kanaryflop.libchar.run import extracted
    d = Deck("tt")
    d.add_cell(sticky.LATCH, extracted(sticky.LATCH), ["CLR_B", "E"], ["ERR"])
    a = d.instance(sticky.LATCH, {"E": 0, "CLR_B": 1}, {})
    with pytest.raises(ValueError, match="no pin node"):
        d.instance(sticky.LATCH, {"E": Wire("nowhere"), "CLR_B": 1}, {})
    b = d.instance(sticky.LATCH, {"E": Wire(a.nodes["ERR"]), "CLR_B": 1}, {})
    assert b.nodes["E"] == a.nodes["ERR"]
    assert f" {a.nodes['ERR']} " in next(ln for ln in d.lines if ln.startswith(f"X{b.name} "))
    with pytest.raises(ValueError, match="run the deck whole"):
        d.split()


def _synthetic(st, names, vdd, **over):
    """Measurements as a run that behaves would give them (then ``over`` replaces some)."""
    got = {"err_max": 0.01, "latch_max": 0.01}
    for i, c in names["cycles"].items():
        got |= {c["q"]: vdd * st.expected_q(i), c["err"]: 0.01, c["latch"]: 0.01}
    if st.late is not None:
        k, (c0, c1) = st.late, st.clear
        got |= {"err_max": vdd, "latch_max": vdd, "err_before": 0.01, "latch_before": 0.01,
                "err_k": vdd, "err_fall": sticky.rise(k + 1) + 0.2e-9,
                "err_after": 0.01, "latch_first": sticky.fall(k) + 0.2e-9,
                "latch_set": sticky.fall(k) + 0.4e-9, "latch_drop": c0 + 0.1e-9,
                "latch_clr": c0 + 0.2e-9, "latch_after": 0.01}
    got |= over
    return {k.lower(): v for k, v in got.items() if v is not None}


def test_judge_fails_each_broken_promise(tmp_path):
    """The verdict on measurements made up as a good run gives them, and as each way of failing
    gives them: every one is caught."""
    from kanaryflop.libchar.run import extracted
    cell, vdd = RAZORS[0], 1.8
    lim = _limits(cell, "tt")
    net = sticky.razor_netlist(cell, "schematic", tmp_path)
    latch = extracted(sticky.LATCH)
    st = sticky.stimulus(lim, cycles=48)
    _, names = sticky.deck(cell, net, "tt", lim, st, latch)
    assert sticky.judge(st, names, _synthetic(st, names, vdd), vdd)["ok"]
    for over in ({"err_max": 0.3, "e20": 0.3, "err_first": sticky.rise(20) + 0.25e-9},
                 {"latch_max": 0.3}, {"q20": 0.9}):
        r = sticky.judge(st, names, _synthetic(st, names, vdd, **over), vdd)
        assert not r["ok"] and len(r["problems"]) == 1, (over, r["problems"])
    bad = sticky.judge(st, names, _synthetic(st, names, vdd, **{"err_max": 0.3, "e20": 0.3,
                       "err_first": sticky.rise(20) + 0.25e-9}), vdd)
    assert bad["err_first_cycle"] == 20 and round(bad["err_first_after_rise_ps"]) == 250
    with pytest.raises(Exception, match="missing"):
        sticky.judge(st, names, _synthetic(st, names, vdd, q20=None), vdd)
    st = sticky.stimulus(lim, cycles=48, fault=True)
    _, names = sticky.deck(cell, net, "tt", lim, st, latch)
    assert sticky.judge(st, names, _synthetic(st, names, vdd), vdd)["ok"]
    k, (c0, c1) = st.late, st.clear
    for over in ({"err_before": 0.3}, {"latch_before": 0.3}, {"err_k": 1.0}, {"err_after": 0.3},
                 {"latch_set": None}, {"latch_set": sticky.fall(k + 1) + 1e-12},
                 {"latch_drop": c0 - 1e-12}, {"latch_clr": None}, {"latch_clr": c1 + 1e-12},
                 {"latch_after": 0.3}, {f"q{k}": vdd * st.values[k]}):
        r = sticky.judge(st, names, _synthetic(st, names, vdd, **over), vdd)
        assert not r["ok"] and len(r["problems"]) == 1, (over, r["problems"])


# --- the runs ------------------------------------------------------------------------------------

def _check_new(r):
    vdd = 1.8 if r["corner"] == "tt" else 1.6
    assert r["ok"], (r["corner"], r["kind"], r["problems"])
    assert r["cycles"] == sticky.CYCLES and r["q_toggles"] >= sticky.CYCLES // 4
    if r["kind"] == "clean":
        assert r["err_max_V"] < 0.1 * vdd and r["latch_max_V"] < 0.1 * vdd
        assert r["err_first_cycle"] is None and r["latch_set_cycle"] is None
    else:
        assert r["latch_first_cycle"] == r["late_cycle"] and r["latch_set_cycle"] is not None
        assert r["err_k_max_V"] > 0.9 * vdd and r["latch_max_V"] > 0.9 * vdd
        assert 0 < r["latch_clr_after_clr_b_ps"] < 0.25 * sticky.PERIOD * 1e12


@pytest.mark.long
@pytest.mark.parametrize("cell", RAZORS)
def test_clock_gated_compare_keeps_the_latch_clear(cell, tmp_path):
    _built(cell)
    res = sticky.bench([cell], kind="rc", work=tmp_path, jobs=2)
    assert sorted((r["corner"], r["kind"]) for r in res) == \
        sorted((c, k) for c in sticky.CORNERS for k in ("clean", "fault"))
    for r in res:
        _check_new(r)


@pytest.mark.long
def test_old_compare_fails_the_clean_run(tmp_path):
    """The ungated compare's schematic (planted fault: tests/faults/ungated_compare.patch, applied
    to a copy of the package) fails the clean run at tt on the Razor's
    ERR pulse at rising edges where Q moves. The same clean run (same stimulus, same cell) on
    the cell's R+C extraction is test_clock_gated_compare_keeps_the_latch_clear's tt clean case,
    which must pass: it is simulated once, there."""
    from kanaryflop.libchar import runner
    cell = RAZORS[0]
    _built(cell)
    copy = patched_copy(tmp_path / "faulty", "ungated_compare.patch")
    net = tmp_path / f"{cell}.ungated.spice"
    net.write_text(call(copy, "kanaryflop.verify.detection", "ungate_compare",
                        library.topology(cell).spice()))
    with runner.Pool(1) as pool:
        ungated, = [f.result() for f in sticky.run_cases(cell, net, ("tt",), LIB,
                                                          tmp_path / "ungated", pool,
                                                          kinds=("clean",))]
    assert ungated["kind"] == "clean" and ungated["corner"] == "tt"
    assert ungated["q_toggles"] >= sticky.CYCLES // 4
    assert not ungated["ok"] and ungated["err_max_V"] > 0.1 * 1.8
    assert ungated["err_first_cycle"] is not None and ungated["err_first_after_rise_ps"] > 0
    assert any(p.startswith("Razor ERR reached") for p in ungated["problems"])
