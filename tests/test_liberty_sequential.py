"""Sequential characterisation and Liberty (Razor flip-flop, kanaryflop__razor_1, tt).

The Razor is a library cell: it is characterised on its R+C extraction, like every other cell
(run.cell_inputs; the schematic serves a family whose layout does not exist yet). To keep the
test short, the clock-to-output tables use the production 7x5 grid but the constraint searches
one slew (0.5 ns) instead of the production 3x3.
"""
from __future__ import annotations

import re

import pytest

from kanaryflop import library
from kanaryflop.libchar import constraint, interp, run, sequential, sta
from kanaryflop.libchar.deck import Deck
from kanaryflop.views import liberty

CELL = "kanaryflop__razor_1"
AXES = {"constraint_slews": [0.5]}
MARGIN = 0.010   # ns, twice the search's resolution


@pytest.fixture(scope="module")
def inputs():
    if not (library.CELLS_DIR / CELL / f"{CELL}.gds").exists():
        library.build_cell(CELL)
    return run.cell_inputs([CELL])[CELL]


@pytest.fixture(scope="module")
def razor(tmp_path_factory, inputs):
    work = tmp_path_factory.mktemp("libchar")
    res = run.characterise([CELL], corners=("tt",), work=work, axes=AXES)["tt"]
    return res, liberty.render(res)


def test_razor_arcs_from_family_description():
    info = run.schematic_input(CELL)
    topo = info["topology"]
    fam = sequential.family(topo)
    kinds = [(a.kind, a.related, a.pin) for a in sequential.arcs(topo)]
    assert kinds == [("rising_edge", "CLK", "Q"), ("rising_edge", "CLK", "ERR"),
                     ("combinational", "D", "ERR")]
    assert fam.shadow and fam.err == "ERR"
    bad = type(topo)(topo.cell, topo.inputs, topo.outputs, topo.devices, {}, topo.supplies,
                     "canary_ff")
    with pytest.raises(NotImplementedError):
        sequential.family(bad)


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


def test_characterised_on_the_rc_extraction(razor, inputs):
    res, _ = razor
    assert res["cells"][CELL]["netlist_kind"] == "rc_extracted"
    assert inputs["netlist"].name.endswith(".rc.spice")
    # every table point and every search evaluation is its own single-instance run
    assert res["constraint_searches"] == 10
    assert res["instances"] == 52 + res["constraint_runs"]


def test_constraints_found_are_consistent(razor, inputs, tmp_path):
    """Re-simulate every constraint point (each kind, D rising and falling, and the pulse
    widths): the value in the table passes (the passing end, never optimistic) and MARGIN below
    it fails (the search closed on a failure within its resolution); a pulse width that works
    down to its own ramp reports the ramp (rounded up at its 4th digit)."""
    res, _ = razor
    arcs = {a.get("timing_type"): a for a in res["cells"][CELL]["arcs"]
            if a["kind"] == "constraint"}
    topo = inputs["topology"]
    deck = Deck("tt", t_end=constraint.T_END * constraint.NS)
    deck.add_cell(CELL, inputs["netlist"], topo.inputs, topo.outputs)
    searches, taus, want = [], [], []
    planned = constraint.plan(deck, CELL, topo, res["cells"][CELL]["index_2"][0],
                              AXES["constraint_slews"])
    for s in planned:
        t_type = constraint.KINDS[s.kind][0]
        tables = arcs[t_type]["tables"]
        if s.kind.startswith("mpw"):
            t = tables["rise_constraint" if s.kind == "mpw_high" else "fall_constraint"][0]
        else:
            t = tables["rise_constraint" if s.new else "fall_constraint"][0][0]
        for tau, ok in ((t, True), (t - MARGIN, False)):
            if tau < s.lo - 1e-12:
                assert s.kind.startswith("mpw") and t == constraint.table_value(s.lo, 0.0)
                continue
            searches.append(s)
            taus.append(tau)
            want.append(ok)
    assert len(searches) >= 18
    got = constraint.evaluate(deck, searches, taus, tmp_path)
    bad = [(s.kind, s.new, tau, g) for s, tau, g, w in zip(searches, taus, got, want) if g != w]
    assert not bad, bad


def test_halved_clk_to_q_is_caught(razor):
    """The off-grid check re-simulates the razor's CLK->Q arc: the table as written passes,
    the same file with CLK->Q cell_rise halved fails on cell_rise only."""
    _, text = razor
    r = interp.check(text, "tt")
    (p,) = r["points"]
    assert (p["related"], p["pin"], p["timing_type"]) == ("CLK", "Q", "rising_edge")
    assert r["ok"], p
    c0 = text.index('pin ("Q")')
    v0 = text.index("values(", text.index("cell_rise (", c0))
    v1 = text.index(");", v0)
    halved = re.sub(r"[0-9.]+(?:e-?\d+)?", lambda m: liberty.num(float(m.group(0)) / 2),
                    text[v0 + 7:v1])
    damaged = text[:v0 + 7] + halved + text[v1:]
    r = interp.check(damaged, "tt")
    assert not r["ok"]
    (p,) = r["points"]
    assert [k for k, e in p["error"].items() if e > interp.TOL] == ["cell_rise"]
    assert p["error"]["cell_rise"] == pytest.approx(0.5, abs=0.08)
