"""Sequential characterisation and Liberty (Razor flip-flop, kanaryflop__razor_1, tt).

The Razor's compare is gated by the clock (issue 16): ERR = !CLK & (Q ^ S), held low while CLK
is high, flagged at CLK's falling edge (``falling_edge`` CLK -> ERR, rise only) and cleared at
its rising edge (``rising_edge`` CLK -> ERR, fall only); D has no arc to ERR.

A library cell is characterised on its R+C extraction by default (run.cell_inputs). Until the
layout with the gated compare is drawn, the Razor's GDS is that of the earlier, ungated compare,
whose extraction the probe refuses (ERR rises while CLK is high); the tables here are therefore
characterised on the cell's schematic netlist (``schematic=True``: library.topology's netlist,
the one LVS compares against), and the constraints re-simulated on the same netlist. To keep
the test short, the clock-to-output tables use the production 7x5 grid but the constraint
searches one slew (0.5 ns) instead of the production 3x3.
"""
from __future__ import annotations

import itertools
import re

import pytest

from kanaryflop import library
from kanaryflop.libchar import constraint, interp, run, runner, sequential, sta
from kanaryflop.libchar.deck import RAMP_PER_SLEW, Deck
from kanaryflop.verify import balance
from kanaryflop.views import liberty
from planted import call, patched_copy

CELL = "kanaryflop__razor_1"
AXES = {"constraint_slews": [0.5], "pulse_slews": [0.5]}
MARGIN = 0.005   # ns: one search step (RESOLUTION 1 ps + GUARD 3 ps) and the rounding


@pytest.fixture(scope="module")
def inputs():
    if not (library.CELLS_DIR / CELL / f"{CELL}.gds").exists():
        library.build_cell(CELL)
    return run.cell_inputs([CELL], schematic=True)[CELL]


@pytest.fixture(scope="module")
def razor(tmp_path_factory, inputs):
    work = tmp_path_factory.mktemp("libchar")
    res = run.characterise([CELL], corners=("tt",), work=work, axes=AXES, schematic=True)["tt"]
    return res, liberty.render(res)


def test_razor_arcs_from_family_description():
    topo = library.topology(CELL)
    fam = sequential.family(topo)
    arcs = sequential.arcs(topo)
    assert [(a.kind, a.related, a.pin, a.edges) for a in arcs] == [
        ("rising_edge", "CLK", "Q", ("rise", "fall")),
        ("rising_edge", "CLK", "ERR", ("fall",)),       # the rising edge clears ERR
        ("falling_edge", "CLK", "ERR", ("rise",))]      # the falling edge flags an error
    assert not any(a.related == "D" for a in arcs)      # D cannot move ERR
    assert fam.shadow and fam.err == "ERR"
    bad = type(topo)(topo.cell, topo.inputs, topo.outputs, topo.devices, {}, topo.supplies,
                     "canary_ff")
    with pytest.raises(NotImplementedError):
        sequential.family(bad)


def test_library_cell_netlist_choice():
    """By default a library cell is characterised on its R+C extraction; ``schematic`` gives its
    schematic, the netlist LVS compares against, and says so."""
    if not (library.CELLS_DIR / CELL / f"{CELL}.gds").exists():
        library.build_cell(CELL)
    rc = run.cell_inputs([CELL])[CELL]
    assert rc["netlist"].name.endswith(".rc.spice") and "netlist_kind" not in rc
    sch = run.cell_inputs([CELL], schematic=True)[CELL]
    assert sch["netlist_kind"] == "schematic"
    assert sch["netlist"].read_text() == library.topology(CELL).spice()
    assert sch["area"] == rc["area"]


def test_main_sequence_holds_the_docstring_table():
    """The probe's events are the docstring's: D changes only while CLK is high (D1, D2), the
    ERR flags are measured from the falling edges and the clears from the rising ones, and the
    held-low checks span both high phases."""
    tl = sequential.Timeline()
    t = tl.times
    assert [t[k] for k in sequential.EVENTS] == [8.0 + 6.0 * k for k in range(7)]
    assert sequential.T_END == t["end"] == t["R3"] + 6.0
    ev = {tag: (o, edge, t0, t1) for tag, o, edge, t0, t1 in sequential._events(tl)}
    assert ev["e_set1"] == ("err", "rise", t["F1"], t["R2"])
    assert ev["e_set2"] == ("err", "rise", t["F2"], t["R3"])
    assert ev["e_clr1"] == ("err", "fall", t["R2"], t["D2"])
    assert ev["e_clr2"] == ("err", "fall", t["R3"], t["end"])
    assert sequential._held_low(tl) == [("e_low1", t["R1"], t["F1"]),
                                        ("e_low2", t["D2"], t["F2"])]
    doc = sequential.__doc__
    for row in ("F1      CLK falls                       ERR rises (Q 1, S 0)",
                "R2      CLK rises (D = 0)               Q falls, ERR clears",
                "F2      CLK falls                       ERR rises (Q 0, S 1)",
                "R3      CLK rises (D = 1)               Q rises, ERR clears"):
        assert row in doc


def _point(vdd=1.8):
    return sequential.MainPoint("k0", 0.5, 0.004, vdd, sequential.Timeline(), CELL, "x.spice")


def _good_got(pt):
    """Measurements of a well-behaved main point (s, V, A*s), every event settled."""
    got = {}
    for tag, o, edge, t0, t1 in sequential._events(pt.tl):
        k = f"{pt.inst}_{tag}"
        t50 = (t0 + 0.6) * 1e-9
        lo, hi = (t50 - 20e-12, t50 + 20e-12)
        got.update({f"{k}50": t50, f"{k}a": lo, f"{k}b": hi, f"{k}e": -0.05e-12 / pt.vdd,
                    f"{k}v": pt.vdd if edge == "rise" else 0.0})
    for tag, _, _ in sequential._held_low(pt.tl):
        got[f"{pt.inst}_{tag}max"] = 0.0
    return got


@pytest.mark.parametrize("tag", ["e_low1", "e_low2"])
def test_err_held_low_gate_on_both_sides_of_its_limit(tag):
    """ERR's peak while CLK is high: just under HELD_LOW of VDD passes, just over refuses the
    cell, naming it, its netlist and the point."""
    pt = _point()
    fam = sequential.FAMILIES["razor_ff"]
    got = _good_got(pt)
    got[f"k0_{tag}max"] = 0.0999 * pt.vdd
    out = sequential.collect_main(pt, fam, got)
    assert set(out) == {"q", "err_set", "err_clr"}
    assert set(out["err_set"]) == {"cell_rise", "rise_transition", "rise_power"}
    assert set(out["err_clr"]) == {"cell_fall", "fall_transition"}
    got[f"k0_{tag}max"] = 0.1001 * pt.vdd
    with pytest.raises(ValueError, match=r"kanaryflop__razor_1 instance k0 .*netlist x\.spice.*"
                                         r"ERR rose to 0\.100 VDD .*while CLK was high"):
        sequential.collect_main(pt, fam, got)


def test_err_tables_are_the_worse_of_the_two_events():
    pt = _point()
    fam = sequential.FAMILIES["razor_ff"]
    got = _good_got(pt)
    got["k0_e_set250"] += 30e-12           # the second flag (Q 0, S 1) 30 ps later
    got["k0_e_clr150"] += 12e-12           # the first clear 12 ps later
    out = sequential.collect_main(pt, fam, got)
    ramp = 0.5 * RAMP_PER_SLEW
    assert out["err_set"]["cell_rise"] == pytest.approx(0.6 + 0.030 - ramp / 2)
    assert out["err_clr"]["cell_fall"] == pytest.approx(0.6 + 0.012 - ramp / 2)


@pytest.mark.parametrize("tag, edge", [("e_set1", "rise"), ("e_clr2", "fall")])
def test_err_settling_gate_on_both_sides_of_its_limit(tag, edge):
    """An ERR event must end within SETTLE (2 %) of its rail at its window's end."""
    pt = _point()
    fam = sequential.FAMILIES["razor_ff"]
    got = _good_got(pt)
    rail = 1.0 if edge == "rise" else 0.0
    off = -1 if edge == "rise" else 1
    got[f"k0_{tag}v"] = (rail + off * 0.0199) * pt.vdd
    sequential.collect_main(pt, fam, got)
    got[f"k0_{tag}v"] = (rail + off * 0.0201) * pt.vdd
    with pytest.raises(ValueError, match=f"{tag}: output not settled"):
        sequential.collect_main(pt, fam, got)


def test_a_missing_err_crossing_is_named():
    pt = _point()
    got = _good_got(pt)
    del got["k0_e_set150"]
    with pytest.raises(ValueError, match=r"no value for k0_e_set150 \(e_set1: 50 % crossing\)"):
        sequential.collect_main(pt, sequential.FAMILIES["razor_ff"], got)


def razor_compare_gates(topo):
    return [d.name for d in topo.devices if d.g == "ckb" and d.name.startswith(("MNX", "MPXG"))]


def test_an_ungated_compare_is_refused(tmp_path):
    """A planted fault: the same cell with an ungated compare (tests/faults/ungated_compare.patch,
    applied to a copy of the package). ERR then rises while CLK is high (at the capture and when
    D changes in the high phase), and the main probe refuses it; the true schematic passes the
    same probe."""
    topo = library.topology(CELL)
    copy = patched_copy(tmp_path / "faulty", "ungated_compare.patch")
    ungated = call(copy, "kanaryflop.verify.detection", "ungate_compare", topo.spice())
    assert len(razor_compare_gates(topo)) == 4     # two ckb nfets, two ckb pfets
    fam = sequential.family(topo)
    results = {}
    for name, text in (("true", topo.spice()), ("ungated", ungated)):
        net = tmp_path / f"{name}.spice"
        net.write_text(text)
        deck = Deck("tt", t_end=sequential.T_END * sequential.NS)
        deck.add_cell(CELL, net, topo.inputs, topo.outputs)
        pt = sequential.plan_main(deck, CELL, fam, topo.inputs, 0.5, 0.004)
        with runner.Pool(1) as pool:
            got, _ = deck.run_each(pool, tmp_path / name)
        try:
            results[name] = sequential.collect_main(pt, fam, got)
        except ValueError as e:
            results[name] = e
    assert isinstance(results["true"], dict)
    assert 0 < results["true"]["err_set"]["cell_rise"] < 1.0
    assert isinstance(results["ungated"], ValueError)
    assert "while CLK was high" in str(results["ungated"])
    assert "ungated.spice" in str(results["ungated"])


def test_sta_reads_sequential_liberty_without_warnings(razor, tmp_path):
    _, text = razor
    lib = tmp_path / "razor.lib"
    lib.write_text(text)
    r = sta.read_liberty(lib, tmp_path / "read")
    assert r["problems"] == [] and r["ok"] and r["cells"] == 1
    case = sta.CASES / "sta_razor"
    rc = sta.report_checks([lib], case.with_suffix(".v"), case.with_suffix(".sdc"), case.name,
                           tmp_path / "rc", through="u_razor/Q")
    assert rc["problems"] == [] and rc["ok"], rc["report"][-2000:]
    # the razor's clock-to-Q and its setup against the falling edge (detection window) appear
    assert re.search(r"\^ u_razor/Q \(kanaryflop__razor_1\)", rc["report"])
    assert "clock clk (fall edge)" in rc["report"]
    # ERR is launched by the falling edge (falling_edge CLK -> ERR, rising) into the kit
    # flip-flop that collects it on the next rising edge
    re_ = sta.report_checks([lib], case.with_suffix(".v"), case.with_suffix(".sdc"), case.name,
                            tmp_path / "rc_err", through="u_razor/ERR")
    assert re_["problems"] == [] and re_["ok"], re_["report"][-2000:]
    rep = re_["report"][re_["report"].rindex("Startpoint: u_razor"):]
    assert rep.splitlines()[0] == ("Startpoint: u_razor (falling edge-triggered flip-flop "
                                   "clocked by clk)")
    assert "clock clk (fall edge)" in rep
    assert re.search(r"\^ u_razor/ERR \(kanaryflop__razor_1\)", rep)
    assert not re.search(r"v u_razor/ERR \(kanaryflop__razor_1\)", rep)


def test_liberty_structure(razor):
    res, text = razor
    c = res["cells"][CELL]
    lc = liberty.parse(text).find("cell", CELL)[0]
    (ff,) = lc.find("ff")
    assert ff.attrs["clocked_on"].strip('"') == "CLK" and ff.attrs["next_state"].strip('"') == "D"
    (q,) = lc.find("pin", "Q")
    assert q.attrs["function"].strip('"') == "IQ"
    types = sorted(t.attrs["timing_type"].strip('"') for t in lc.find("pin", "D")[0].find("timing"))
    assert types == ["hold_falling", "hold_rising", "setup_falling", "setup_rising"]
    (clk,) = lc.find("pin", "CLK")
    assert [t.attrs["timing_type"].strip('"') for t in clk.find("timing")] == ["min_pulse_width"]
    qa = c["arcs"][0]
    assert (qa["kind"], qa["pin"]) == ("rising_edge", "Q")
    for tq in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for row in qa["tables"][tq]:
            assert all(v > 0 for v in row) and all(b > a for a, b in zip(row, row[1:]))
    assert len(c["leakage"]) == 8 and all(x["power"] > 0 for x in c["leakage"])
    for p in ("CLK", "D"):
        assert 0.0005 < c["pins"][p]["capacitance"] < 0.05


def _gated(iq, is_, clk):
    return (iq ^ is_) & (1 - clk)


def test_err_pin_is_the_gated_compare(razor):
    """ERR's function is !CLK & (Q ^ S) on every state and clock level (the ungated Q ^ S, or
    a compare gated on the wrong phase, would differ), and its arcs are exactly the flag at the
    falling edge (rise only, with its energy) and the clear at the rising edge (fall only)."""
    res, text = razor
    lc = liberty.parse(text).find("cell", CELL)[0]
    (latch,) = lc.find("latch")
    assert latch.args[:1] == ["IS"] and latch.attrs["enable"].strip('"') == "CLK"
    (err,) = lc.find("pin", "ERR")
    func = err.attrs["function"].strip('"')
    assert func == "(IQ ^ IS) & !CLK"
    for iq, is_, clk, d in itertools.product((0, 1), repeat=4):
        env = {"IQ": iq, "IQN": 1 - iq, "IS": is_, "ISN": 1 - is_, "CLK": clk, "D": d}
        assert liberty.evaluate_liberty(func, env) == _gated(iq, is_, clk), env
    for wrong in ("IQ ^ IS", "(IQ ^ IS) & CLK"):
        assert any(liberty.evaluate_liberty(wrong, {"IQ": a, "IS": b, "CLK": k})
                   != _gated(a, b, k) for a, b, k in itertools.product((0, 1), repeat=3))
    timings = {t.attrs["timing_type"].strip('"'): t for t in err.find("timing")}
    assert sorted(timings) == ["falling_edge", "rising_edge"]
    assert all(t.attrs["related_pin"].strip('"') == "CLK" for t in err.find("timing"))
    assert len(err.find("timing")) == 2                       # no D -> ERR, no duplicate
    flag, clear = timings["falling_edge"], timings["rising_edge"]
    assert [g.kind for g in flag.groups] == ["cell_rise", "rise_transition"]
    assert [g.kind for g in clear.groups] == ["cell_fall", "fall_transition"]
    (power,) = err.find("internal_power")
    assert power.attrs["related_pin"].strip('"') == "CLK"
    assert [g.kind for g in power.groups] == ["rise_power"]
    c = res["cells"][CELL]
    by = {(a["kind"], a["pin"]): a for a in c["arcs"] if a["kind"] != "constraint"}
    assert sorted(by) == [("falling_edge", "ERR"), ("rising_edge", "ERR"), ("rising_edge", "Q")]
    assert by[("falling_edge", "ERR")]["edges"] == ["rise"]
    assert by[("rising_edge", "ERR")]["edges"] == ["fall"]
    assert "edges" not in by[("rising_edge", "Q")]
    for (kind, _), q in ((("falling_edge", "ERR"), "cell_rise"),
                         (("falling_edge", "ERR"), "rise_transition"),
                         (("rising_edge", "ERR"), "cell_fall"),
                         (("rising_edge", "ERR"), "fall_transition")):
        for row in by[(kind, "ERR")]["tables"][q]:
            # more load, more delay and a slower edge
            assert all(v > 0 for v in row) and all(b > a for a, b in zip(row, row[1:])), (kind, q)
    # the flag's energy (the falling edge's event less the load's C V^2) is positive
    assert all(v > 0 for row in by[("falling_edge", "ERR")]["tables"]["rise_power"]
               for v in row)


def test_balance_pairs_errs_flag_with_its_clear(razor):
    """balance.pairs: ERR's rise is the falling_edge arc's, its fall the rising_edge arc's,
    both at the middle table point."""
    _, text = razor
    lc = liberty.parse(text).find("cell", CELL)[0]
    (p,) = [p for p in balance.pairs(lc) if p.output == "ERR"]
    assert (p.rise_arc, p.fall_arc) == ("CLK (falling_edge)", "CLK (rising_edge)")
    (err,) = lc.find("pin", "ERR")
    t = {x.attrs["timing_type"].strip('"'): x for x in err.find("timing")}
    assert p.rise == liberty.middle(t["falling_edge"].find("cell_rise")[0])[0]
    assert p.fall == liberty.middle(t["rising_edge"].find("cell_fall")[0])[0]


def test_liberty_writer_refuses_an_arc_with_the_other_edges_tables(razor):
    res, _ = razor
    import copy
    bad = copy.deepcopy(res)
    arcs = bad["cells"][CELL]["arcs"]
    flag = next(a for a in arcs if a["kind"] == "falling_edge")
    flag["tables"]["cell_fall"] = flag["tables"]["cell_rise"]      # a rise-only arc that falls
    with pytest.raises(ValueError, match=r"CLK -> ERR \(falling_edge\), edges \['rise'\]"):
        liberty.render(bad)


def test_characterised_on_the_schematic_netlist(razor, inputs):
    res, text = razor
    assert res["cells"][CELL]["netlist_kind"] == "schematic"
    assert "/* characterised on the schematic netlist */" in text
    assert "on each cell's netlist as its cell group states" in text
    assert inputs["netlist"].read_text() == library.topology(CELL).spice()
    # every table point and every search evaluation is its own single-instance run: 7 x 5
    # main points, CLK's capacitance and 7 energy points, D's capacitance, 8 leakage states
    # 8 tables (4 kinds x D rising/falling) x 4 hidden states, and the pulse widths: high x
    # (D 1, 0) x 3 states, low x (D 1, 0); each after the long and the short cycle
    assert res["constraint_searches"] == len(constraint.CYCLES) * (8 * 4 + 2 * 3 + 2)
    assert res["instances"] == 35 + 9 + 8 + res["constraint_runs"]


def test_constraints_found_are_consistent(razor, inputs, tmp_path):
    """Re-simulate every constraint point (each kind, D rising and falling, and the pulse
    widths) from every hidden state: at the value in the table every state passes (never
    optimistic), and MARGIN below it at least one state fails (the worst state's search closed
    on a failure within its resolution)."""
    res, _ = razor
    arcs = {a.get("timing_type"): a for a in res["cells"][CELL]["arcs"]
            if a["kind"] == "constraint"}
    topo = inputs["topology"]
    deck = Deck("tt", t_end=constraint.T_END * constraint.NS)
    deck.add_cell(CELL, inputs["netlist"], topo.inputs, topo.outputs)
    searches, taus, want = [], [], []
    planned = constraint.plan(deck, CELL, topo, res["cells"][CELL]["index_2"][0],
                              AXES["constraint_slews"], AXES["pulse_slews"])
    for p in (s for s in planned if s.variant == 0):
        tables = arcs[constraint.KINDS[p.kind][0]]["tables"]
        if p.kind.startswith("mpw"):
            t = tables["rise_constraint" if p.kind == "mpw_high" else "fall_constraint"][0]
        else:
            t = tables["rise_constraint" if p.new else "fall_constraint"][0][0]
        for tau, ok in ((t, True), (t - MARGIN, False)):
            for s in (p, *p.others):
                searches.append(s)
                taus.append(tau)
                want.append((id(p), tau, ok))
    assert len(searches) == 2 * res["constraint_searches"]
    got = constraint.evaluate(deck, searches, taus, tmp_path)
    verdict: dict = {}
    for (pid, tau, ok), g in zip(want, got):
        verdict.setdefault((pid, tau, ok), []).append(g)
    bad = [(k, v) for k, v in verdict.items()
           if (k[2] and not all(v)) or (not k[2] and all(v))]
    assert not bad, bad


def test_halved_clk_to_q_is_caught(razor):
    """The off-grid check re-simulates the razor's CLK->Q arc: the table as written passes,
    the same file with CLK->Q cell_rise halved fails on cell_rise only."""
    _, text = razor
    r = interp.check(text, "tt", schematic=True)
    (p,) = r["points"]
    assert (p["related"], p["pin"], p["timing_type"]) == ("CLK", "Q", "rising_edge")
    assert r["ok"], p
    c0 = text.index('pin ("Q")')
    v0 = text.index("values(", text.index("cell_rise (", c0))
    v1 = text.index(");", v0)
    halved = re.sub(r"[0-9.]+(?:e-?\d+)?", lambda m: liberty.num(float(m.group(0)) / 2),
                    text[v0 + 7:v1])
    damaged = text[:v0 + 7] + halved + text[v1:]
    r = interp.check(damaged, "tt", schematic=True)
    assert not r["ok"]
    (p,) = r["points"]
    assert [k for k, e in p["error"].items() if e > interp.TOL] == ["cell_rise"]
    assert p["error"]["cell_rise"] == pytest.approx(0.5, abs=0.08)
