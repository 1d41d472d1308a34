"""Sequential characterisation and Liberty (Razor flip-flop, kanaryflop__razor_1, tt).

The Razor layout does not route yet, so the cell is characterised on its schematic netlist
(run.schematic_input); once it has a GDS, run.cell_inputs takes the R+C extracted netlist like
every other cell. To keep the test short, the clock-to-output tables use the production 7x5
grid but the constraint searches one slew (0.5 ns) instead of the production 3x3.
"""
from __future__ import annotations

import re

import pytest

from kanaryflop.libchar import constraint, interp, run, sequential, sta
from kanaryflop.libchar.deck import Deck
from kanaryflop.views import liberty

CELL = "kanaryflop__razor_1"
AXES = {"constraint_slews": [0.5]}
MARGIN = 0.010   # ns, twice the bisection's resolution


@pytest.fixture(scope="module")
def razor(tmp_path_factory):
    work = tmp_path_factory.mktemp("libchar")
    res = run.characterise([CELL], corners=("tt",), jobs=1, work=work, axes=AXES,
                           schematic=True)["tt"]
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


def _setup_search(deck, topo, res, new):
    (s,) = [s for s in constraint.plan(deck, CELL, topo, res["cells"][CELL]["index_2"][0],
                                       AXES["constraint_slews"])
            if s.kind == "setup_rising" and s.new == new]
    return s


def test_setup_found_is_consistent(razor, tmp_path):
    """Re-simulate: D arriving MARGIN before the found setup time is captured within the
    pushout criterion, MARGIN after it is not."""
    res, _ = razor
    c = res["cells"][CELL]
    (setup,) = [a for a in c["arcs"] if a.get("timing_type") == "setup_rising"]
    info = run.schematic_input(CELL)
    topo = info["topology"]
    deck = Deck("tt", t_end=constraint.T_END * constraint.NS)
    deck.add_cell(CELL, info["netlist"], topo.inputs, topo.outputs)
    searches, taus = [], []
    for new, q in ((1, "rise_constraint"), (0, "fall_constraint")):
        t = setup["tables"][q][0][0]
        for tau in (t + MARGIN, t - MARGIN):
            searches.append(_setup_search(deck, topo, res, new))
            taus.append(tau)
    got = constraint.evaluate(deck, searches, taus, tmp_path)
    assert got == [True, False, True, False], (taus, got)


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
