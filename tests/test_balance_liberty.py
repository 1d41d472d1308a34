"""Every library cell's outputs balance rise against fall, and a family's CLK->Q stays within the
tolerance across its drives, at the committed tt Liberty's middle point (R+C extracted runs);
the check is shown to catch an imbalance."""
from __future__ import annotations

import re
import shutil

import pytest

from kanaryflop import library
from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import balance
from kanaryflop.views import liberty

TT = balance.LIB_DIR / liberty.file_name("tt")


def test_every_library_cell_balanced_at_tt():
    rep = balance.report(TT.read_text())
    assert rep["tolerance"] == tech.BALANCE_TOL == 0.10
    cells = {p["cell"] for p in rep["pairs"]}
    # every cell of the library has at least one balance figure, every output of it one
    for ref in library.cells():
        assert ref.name in cells, f"{ref.name}: no rise/fall pair in the tt Liberty"
        outs = {p["output"] for p in rep["pairs"] if p["cell"] == ref.name}
        assert outs == set(library.topology(ref.name).outputs), (ref.name, outs)
    assert "kanaryflop__razor" in rep["skew"], "the Razor drives' CLK->Q skew was not computed"
    assert not rep["failures"], rep["failures"]


def _scaled(text: str, cell: str, pin: str, table: str, factor: float) -> str:
    """The Liberty text with the first ``table`` (e.g. cell_rise) of ``cell``'s output ``pin``
    scaled."""
    start = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
    at = text.index(f"{table} (", start)
    vals = text.index("values(", at)
    end = text.index(");", vals)
    body = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                  lambda m: f"{float(m.group(0)) * factor:.4g}", text[vals + 7:end])
    return text[:vals + 7] + body + text[end:]


@pytest.mark.parametrize("table, factor", [
    ("cell_rise", 1.25), ("cell_fall", 0.8),       # rise above fall
    ("cell_fall", 1.25), ("cell_rise", 0.8),       # fall above rise
])
def test_an_unbalanced_output_is_caught(table, factor):
    """Either edge the slower one: the mismatch is |rise - fall| / mean, in both orders; only the
    damaged cell fails."""
    bad = _scaled(TT.read_text(), "kanaryflop__razor_1", "Q", table, factor)
    rep = balance.report(bad)
    assert any(f.startswith("kanaryflop__razor_1 Q:") for f in rep["failures"]), rep["failures"]
    # nothing else fails but the family's CLK->Q skew, which the scaled table is part of
    assert all(f.startswith(("kanaryflop__razor_1 Q:", "kanaryflop__razor: CLK->Q"))
               for f in rep["failures"]), rep["failures"]
    (p,) = [p for p in rep["pairs"] if p["cell"] == "kanaryflop__razor_1" and p["output"] == "Q"]
    assert p["mismatch"] == pytest.approx(abs(p["rise_ns"] - p["fall_ns"])
                                          / ((p["rise_ns"] + p["fall_ns"]) / 2), abs=1e-4)
    assert not rep["incomplete"]


@pytest.mark.parametrize("cell, factor", [
    ("kanaryflop__razor_2", 1.3),                  # the middle drive the slowest
    ("kanaryflop__razor_1", 1.3),                  # the first drive the slowest
    ("kanaryflop__razor_4", 1.3),                  # the last drive the slowest
    ("kanaryflop__razor_1", 0.7),                  # the first drive the fastest
    ("kanaryflop__razor_4", 0.7),                  # the last drive the fastest
])
def test_drive_skew_is_caught(cell, factor):
    """One drive's CLK->Q (rise and fall) 30 % slower or faster, whichever drive it is: the
    family's skew across drives, (slowest - fastest) / mean, fails."""
    text = TT.read_text()
    for table in ("cell_rise", "cell_fall"):
        text = _scaled(text, cell, "Q", table, factor)
    rep = balance.report(text)
    assert any(f.startswith("kanaryflop__razor: CLK->Q across drives") for f in rep["failures"]), \
        rep["failures"]
    per = rep["skew"]["kanaryflop__razor"]["clk_to_q_ns"]
    want = (max(per.values()) - min(per.values())) / (sum(per.values()) / len(per))
    assert rep["skew"]["kanaryflop__razor"]["skew"] == pytest.approx(want, abs=1e-4)
    assert want > tech.BALANCE_TOL


def test_each_figure_just_past_the_tolerance_fails():
    """At the committed Liberty: each pair's mismatch and the skew pass a tolerance just above
    them and fail one just below (either side of the limit)."""
    rep = balance.report(TT.read_text())
    figures = [(f"{p['cell']} {p['output']}: rise {1000 * p['rise_ns']:.0f} ps ({p['rise_arc']}) "
                f"vs fall {1000 * p['fall_ns']:.0f} ps ({p['fall_arc']}):", p["mismatch"])
               for p in rep["pairs"]]
    figures += [(f"{fam}: CLK->Q", s["skew"]) for fam, s in rep["skew"].items()]
    for head, x in figures:
        above = balance.report(TT.read_text(), tol=x + 2e-4)
        below = balance.report(TT.read_text(), tol=x - 2e-4)
        assert not any(f.startswith(head) for f in above["failures"]), (head, x)
        assert any(f.startswith(head) for f in below["failures"]), (head, x)


# --- a Liberty that lost an edge, a table, an arc or a drive (damaged copies of the tt one) -----

def _group(text: str, header: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """The span of the first group ``header (...) { ... }`` in text[start:end], whole lines."""
    i = text.index(header, start, len(text) if end is None else end)
    depth = 0
    for k in range(text.index("{", i), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if not depth:
            return text.rindex("\n", 0, i) + 1, text.index("\n", k) + 1
    raise AssertionError(f"{header}: no closing brace")


def _timing(text: str, cell: str, pin: str, related: str, kind: str) -> tuple[int, int]:
    c0, c1 = _group(text, f'cell ("{cell}")')
    p0, p1 = _group(text, f'pin ("{pin}")', c0, c1)
    at = p0
    while True:
        t0, t1 = _group(text, "timing ()", at, p1)
        body = text[t0:t1]
        if f'related_pin : "{related}"' in body and (
                f'timing_type : "{kind}"' in body or (kind == "combinational" and "timing_type" not in body)):
            return t0, t1
        at = t1


def _without(text: str, span: tuple[int, int]) -> str:
    return text[:span[0]] + text[span[1]:]


def _drop_table(cell, pin, related, kind, table):
    def damage(text):
        t0, t1 = _timing(text, cell, pin, related, kind)
        return _without(text, _group(text, f"{table} (", t0, t1))
    return damage


def _drop_arc(cell, pin, related, kind):
    return lambda text: _without(text, _timing(text, cell, pin, related, kind))


def _drop_arcs_of(cell, pin):
    def damage(text):
        for related, kind in (("CLK", "rising_edge"), ("CLK", "falling_edge")):
            text = _without(text, _timing(text, cell, pin, related, kind))
        return text
    return damage


def _drop_cell(cell):
    return lambda text: _without(text, _group(text, f'cell ("{cell}")'))


R1, R2, R4, O1, O2, L1 = ("kanaryflop__razor_1", "kanaryflop__razor_2", "kanaryflop__razor_4",
                          "kanaryflop__or4_1", "kanaryflop__or4_2", "kanaryflop__errlatch_1")


@pytest.mark.parametrize("damage, cell, want", [
    # one edge of an arc lost: its delay table, its transition table left alone
    (_drop_table(R1, "Q", "CLK", "rising_edge", "cell_fall"), R1,
     f"{R1} Q: CLK (rising_edge): cell_fall missing (the library declares it)"),
    (_drop_table(R2, "Q", "CLK", "rising_edge", "cell_rise"), R2,
     f"{R2} Q: CLK (rising_edge): cell_rise missing (the library declares it)"),
    # one of four arcs of an output (the others keep its balance figure) loses an edge
    (_drop_table(O1, "X", "C", "combinational", "cell_rise"), O1,
     f"{O1} X: C (combinational): cell_rise missing (the library declares it)"),
    (_drop_table(O2, "X", "B", "combinational", "cell_fall"), O2,
     f"{O2} X: B (combinational): cell_fall missing (the library declares it)"),
    # a one-way arc loses its only edge
    (_drop_table(R4, "ERR", "CLK", "falling_edge", "cell_rise"), R4,
     f"{R4} ERR: CLK (falling_edge): cell_rise missing (the library declares it)"),
    (_drop_table(L1, "ERR", "E", "preset", "cell_rise"), L1,
     f"{L1} ERR: E (preset): cell_rise missing (the library declares it)"),
    # a transition table lost
    (_drop_table(R1, "Q", "CLK", "rising_edge", "rise_transition"), R1,
     f"{R1} Q: CLK (rising_edge): cell_rise without rise_transition"),
    (_drop_table(O2, "X", "D", "combinational", "fall_transition"), O2,
     f"{O2} X: D (combinational): cell_fall without fall_transition"),
    (_drop_table(L1, "ERR", "CLR_B", "clear", "fall_transition"), L1,
     f"{L1} ERR: CLR_B (clear): cell_fall without fall_transition"),
    # a whole arc, every arc of an output, a drive
    (_drop_arc(O1, "X", "A", "combinational"), O1, f"{O1} X: A (combinational): arc missing"),
    (_drop_arc(R2, "ERR", "CLK", "rising_edge"), R2, f"{R2} ERR: CLK (rising_edge): arc missing"),
    (_drop_arcs_of(R2, "ERR"), R2, f"{R2} ERR: no delay arc in the Liberty"),
    (_drop_cell(R2), R2, f"{R2}: not in the Liberty (a drive of kanaryflop__razor missing)"),
    (_drop_cell(O1), O1, f"{O1}: not in the Liberty (a drive of kanaryflop__or4 missing)"),
    (lambda t: t.replace(f'cell ("{R4}")', 'cell ("kanaryflop__razor_8")'), R4,
     "kanaryflop__razor_8: in the Liberty, not a library cell"),
])
def test_a_liberty_that_lost_an_item_fails(damage, cell, want):
    """One item of one cell damaged, the rest of the committed tt Liberty good: the report is
    incomplete (a failure at any corner), for that cell (or its family's skew) only."""
    text = TT.read_text()
    bad = damage(text)
    assert bad != text
    rep = balance.report(bad)
    assert want in rep["incomplete"], rep["incomplete"]
    fam = balance.family_of(cell)
    assert all(m.split(":")[0].split()[0] in (cell, fam, "kanaryflop__razor_8")
               for m in rep["incomplete"]), rep["incomplete"]
    assert not [f for f in rep["failures"] if not f.startswith((cell, fam))], rep["failures"]


def test_a_drive_lost_leaves_no_skew_figure_and_says_so():
    rep = balance.report(_drop_cell(R2)(TT.read_text()))
    assert "kanaryflop__razor" not in rep["skew"]
    assert ("kanaryflop__razor: no CLK->Q skew across drives: no CLK->Q of kanaryflop__razor_2"
            in rep["incomplete"]), rep["incomplete"]


def test_the_committed_liberties_are_complete():
    for corner in ("tt", "ss", "ff"):
        rep = balance.report((balance.LIB_DIR / liberty.file_name(corner)).read_text())
        assert rep["incomplete"] == [], (corner, rep["incomplete"])


def test_balance_fails_on_an_incomplete_liberty_at_any_corner(tmp_path, capsys):
    """`kanaryflop balance` on a copy of lib/ whose ff Liberty lost one edge: exit 1 (the tolerance
    is held at tt only; completeness at every corner); on the good copy: exit 0."""
    import argparse
    for c in ("tt", "ss", "ff"):
        shutil.copy(balance.LIB_DIR / liberty.file_name(c), tmp_path / liberty.file_name(c))
    args = argparse.Namespace(lib_dir=tmp_path, out=tmp_path / "balance.md")
    assert balance.run(args) == 0
    ff = tmp_path / liberty.file_name("ff")
    ff.write_text(_drop_table(R1, "Q", "CLK", "rising_edge", "cell_fall")(ff.read_text()))
    assert balance.run(args) == 1
    assert "ff: incomplete: kanaryflop__razor_1 Q: CLK (rising_edge): cell_fall missing" in \
        capsys.readouterr().out
    assert "ff: the Liberty is incomplete" in (tmp_path / "balance.md").read_text()


@pytest.mark.parametrize("tol", [None, 0, 1, -0.1, "0.1", True])
def test_no_tolerance_is_an_error(monkeypatch, tol):
    """kanaryflop.tech.sky130.BALANCE_TOL missing or not a fraction: no figure, an error."""
    if tol is None:
        monkeypatch.delattr(tech, "BALANCE_TOL")
    else:
        monkeypatch.setattr(tech, "BALANCE_TOL", tol)
    with pytest.raises(ValueError, match="no balance tolerance"):
        balance.tolerance()
    with pytest.raises(ValueError, match="no balance tolerance"):
        balance.report(TT.read_text())


def test_report_md_states_tolerance_and_result():
    reps = {c: balance.report((balance.LIB_DIR / liberty.file_name(c)).read_text())
            for c in ("tt", "ss", "ff")}
    md = balance.report_md(reps)
    assert "The committed tolerance is 10 %" in md
    assert "tt: every output and family within the tolerance" in md
