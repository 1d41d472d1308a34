"""Timing views of the sticky error latch (kanaryflop__errlatch_1), tt, on its R+C extraction.

The cell is characterised alone (libchar.setclear: tables, pins, leakage and constraints in one
ngspice session; cached in build/libchar/errlatch_test/), rendered to Liberty and Verilog, and
checked: the Liberty's structure and figures, OpenSTA reading it with no warning and timing
paths through both its arcs, the Verilog model against the reference model, the off-grid
re-simulation of one arc (and a halved table caught), and the pulse-width and recovery/removal
limits re-simulated on either side.
"""
from __future__ import annotations

import re

import pytest

from kanaryflop import library
from kanaryflop.libchar import constraint, interp, run, setclear, sta
from kanaryflop.libchar.deck import Deck
from kanaryflop.views import liberty, verilog

CELL = "kanaryflop__errlatch_1"
MARGIN = 0.005   # ns: one search step (RESOLUTION 1 ps + GUARD 3 ps) and the rounding


@pytest.fixture(scope="module")
def errlatch():
    gds = library.CELLS_DIR / CELL / f"{CELL}.gds"
    if not gds.exists():
        library.build_cell(CELL)
    res = run.characterise([CELL], corners=("tt",), jobs=1,
                           work=run.WORK / "errlatch_test")["tt"]
    return res, liberty.render(res)


def _tt(t):
    return t.attrs.get("timing_type", "").strip('"')


def test_characterised_on_the_rc_extraction(errlatch):
    res, _ = errlatch
    c = res["cells"][CELL]
    assert c["netlist_kind"] == "rc_extracted"
    assert res["setclear_sessions"] == 1
    assert (c["set"], c["clear"], c["q"]) == ("E", "CLR_B", "ERR")


def test_liberty_structure(errlatch):
    res, text = errlatch
    c = res["cells"][CELL]
    (lc,) = liberty.parse(text).find("cell", CELL)
    (latch,) = lc.find("latch")
    # a D latch whose enable and data express the set and the clear (clear dominates)
    assert {k: v.strip('"') for k, v in latch.attrs.items()} == {
        "enable": "E | !CLR_B", "data_in": "CLR_B"}
    assert latch.args == ["IQ", "IQN"] and lc.attrs["dont_use"] == "true"
    (err,) = lc.find("pin", "ERR")
    assert err.attrs["function"].strip('"') == "IQ"
    arcs = {_tt(t): t for t in err.find("timing")}
    assert sorted(arcs) == ["clear", "preset"]
    assert arcs["preset"].attrs["related_pin"].strip('"') == "E"
    assert arcs["clear"].attrs["related_pin"].strip('"') == "CLR_B"
    assert arcs["preset"].find("cell_rise") and not arcs["preset"].find("cell_fall")
    assert arcs["clear"].find("cell_fall") and not arcs["clear"].find("cell_rise")
    for t, qs in ((arcs["preset"], ("cell_rise", "rise_transition")),
                  (arcs["clear"], ("cell_fall", "fall_transition"))):
        for q in qs:
            i1, i2, vals = t.find(q)[0].table()
            assert (len(i1), len(i2)) == (7, 5)
            for row in vals:   # positive, growing with load
                assert all(v > 0 for v in row) and all(b > a for a, b in zip(row, row[1:]))
    # constraints: E high and CLR_B low pulse widths, recovery/removal of CLR_B against E
    types = {(p.args[0], _tt(t), t.attrs["related_pin"].strip('"'))
             for p in lc.find("pin") for t in p.find("timing")
             if p.attrs["direction"].strip('"') == "input"}
    assert types == {("E", "min_pulse_width", "E"), ("CLR_B", "min_pulse_width", "CLR_B"),
                     ("CLR_B", "recovery_falling", "E"), ("CLR_B", "removal_falling", "E")}
    cons = {(a["pin"], a["timing_type"]): a for a in c["arcs"] if a["kind"] == "constraint"}
    rec = cons[("CLR_B", "recovery_falling")]["tables"]["rise_constraint"]
    rem = cons[("CLR_B", "removal_falling")]["tables"]["rise_constraint"]
    for i, row in enumerate(rec):
        for j, r in enumerate(row):
            # the undefined window [-removal, recovery] around E's fall is not empty
            assert r + rem[i][j] > 0, (i, j, r, rem[i][j])
    for pin, q in (("E", "rise_constraint"), ("CLR_B", "fall_constraint")):
        mpw = cons[(pin, "min_pulse_width")]["tables"][q]
        # searched from 0, not floored at the pulse's own ramp (issue 31: the tables held the
        # ramps, 0.8334 and 2.5 ns, at the slower slews): positive, below the slowest ramp,
        # and no narrower at a slower slew (a slower edge lingers below its threshold longer)
        slews = cons[(pin, "min_pulse_width")]["index_1"]
        assert all(0 < w < setclear.ramp(slews[-1]) for w in mpw), mpw
        assert mpw == sorted(mpw), mpw
        assert 0.02 < mpw[0] < 1.0
    # leakage in every reachable state, the stored ERR = 1 (E low again) among them
    states = {tuple(x["state"].values()): x["power"] for x in c["leakage"]}
    assert set(states) == {(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)}
    assert all(p > 0 for p in states.values())
    assert 'when : "CLR_B&!E&ERR"' in text
    for p in ("CLR_B", "E"):
        assert 0.0005 < c["pins"][p]["capacitance"] < 0.02


def test_sta_reads_and_times_both_arcs(errlatch, tmp_path):
    _, text = errlatch
    lib = tmp_path / "errlatch.lib"
    lib.write_text(text)
    r = sta.read_liberty(lib, tmp_path / "read")
    assert r["problems"] == [] and r["ok"] and r["cells"] == 1
    case = sta.CASES / "sta_errlatch"
    rc = sta.report_checks([lib], case.with_suffix(".v"), case.with_suffix(".sdc"), case.name,
                           tmp_path / "rc", through="u_err/ERR")
    assert rc["problems"] == [] and rc["ok"], rc["report"][-2000:]
    # the preset arc: E rises, ERR rises
    assert re.search(r"\^ u_err/E \(kanaryflop__errlatch_1\)", rc["report"])
    assert re.search(r"\^ u_err/ERR \(kanaryflop__errlatch_1\)", rc["report"])
    # the clear arc: from the flip-flop driving CLR_B, ERR falls
    code, out = sta._sta(
        f"read_liberty {sta.KIT_LIBERTY}\nread_liberty {lib}\n"
        f"read_verilog {case.with_suffix('.v')}\nlink_design {case.name}\n"
        f"read_sdc {case.with_suffix('.sdc')}\n"
        "report_checks -from [get_pins r_clr/CLK] -through [get_pins u_err/ERR] -digits 4\n",
        tmp_path / "clr")
    assert code == 0 and not sta._BAD.search(out), out
    assert re.search(r"v u_err/ERR \(kanaryflop__errlatch_1\)", out), out
    (lc,) = liberty.parse(text).find("cell", CELL)
    (err,) = lc.find("pin", "ERR")
    (clr,) = [t for t in err.find("timing") if _tt(t) == "clear"]
    m = re.search(r"^\s*([0-9.]+)\s+[0-9.]+ v u_err/ERR", out, re.M)
    i1, i2, vals = clr.find("cell_fall")[0].table()
    assert i1[0] <= 0.05 and min(min(r) for r in vals) <= float(m.group(1)) <= max(
        max(r) for r in vals)


def test_verilog_model_agrees_with_reference(errlatch, tmp_path):
    res, text = errlatch
    v = tmp_path / "errlatch.v"
    v.write_text(verilog.render(res, text))
    body = v.read_text()
    assert "(posedge E => (ERR +: E))" in body
    assert "(negedge CLR_B => (ERR +: CLR_B))" in body
    assert "$width(posedge E," in body and "$width(negedge CLR_B," in body
    assert "$recovery(posedge CLR_B, negedge E," in body
    r = verilog.check_models(v, text, tmp_path / "chk")
    cr = r["cells"][CELL]
    assert r["ok"], cr
    assert cr["n_mismatches"] == 0 and cr["checked"]["ERR"][0] > 0 \
        and cr["checked"]["ERR"][1] > 0


def test_off_grid_check_and_halved_delay_caught(errlatch):
    _, text = errlatch
    r = interp.check(text, "tt")
    (p,) = r["points"]
    assert (p["pin"], p["timing_type"]) == ("ERR", {"E": "preset", "CLR_B": "clear"}[
        p["related"]])
    assert r["ok"], p
    q = "cell_rise" if p["timing_type"] == "preset" else "cell_fall"
    assert set(p["error"]) == {q, q.replace("cell_", "") + "_transition"}
    c0 = text.index(f'timing_type : "{p["timing_type"]}"')
    v0 = text.index("values(", text.index(f"{q} (", c0))
    v1 = text.index(");", v0)
    halved = re.sub(r"[0-9.]+(?:e-?\d+)?", lambda m: liberty.num(float(m.group(0)) / 2),
                    text[v0 + 7:v1])
    r = interp.check(text[:v0 + 7] + halved + text[v1:], "tt")
    assert not r["ok"]
    (p,) = r["points"]
    assert [k for k, e in p["error"].items() if e > interp.TOL] == [q]
    assert p["error"][q] == pytest.approx(0.5, abs=0.08)


def test_constraints_hold_on_either_side(errlatch, tmp_path):
    """Re-simulate every constraint kind at the fastest slews: MARGIN above the found limit
    every hidden state passes (recovery and removal: ERR cleared before E rose, or set and
    cleared with E high), MARGIN below at least one fails."""
    res, _ = errlatch
    c = res["cells"][CELL]
    topo = library.topology(CELL)
    net = run.extracted(CELL)
    deck = Deck("tt", t_end=setclear.T_END * setclear.NS)
    deck.add_cell(CELL, net, topo.inputs, topo.outputs)
    axis = [constraint.slews()[0]]
    found = {"mpw_high": ("E", "min_pulse_width", "rise_constraint"),
             "mpw_low": ("CLR_B", "min_pulse_width", "fall_constraint"),
             "recovery": ("CLR_B", "recovery_falling", "rise_constraint"),
             "removal": ("CLR_B", "removal_falling", "rise_constraint")}
    cons = {(a["pin"], a["timing_type"]): a for a in c["arcs"] if a["kind"] == "constraint"}
    searches, taus, want = [], [], []
    for sign in (1, -1):
        for s in setclear.plan_constraints(deck, CELL, topo, c["index_2"][0], axis,
                                           [constraint.pulse_slews()[0]]):
            pin, typ, q = found[s.kind]
            t = cons[(pin, typ)]["tables"][q]
            limit = t[0] if typ == "min_pulse_width" else t[0][0]
            searches.append(s)
            taus.append(limit + sign * MARGIN)
            want.append(sign > 0)
    got = constraint.evaluate(deck, searches, taus, tmp_path)
    above = [(s.kind, s.state_name, t, ok) for s, t, ok, w in zip(searches, taus, got, want) if w]
    assert all(ok for *_, ok in above), above
    below = {}
    for s, t, ok, w in zip(searches, taus, got, want):
        if not w:
            below.setdefault(s.kind, []).append(ok)
    assert set(below) == set(found) and all(not all(v) for v in below.values()), below
    assert sum(s.kind in ("recovery", "removal") for s in searches) == 2 * 2 * 2   # 2 states
