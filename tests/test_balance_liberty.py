"""Every library cell's outputs balance rise against fall, and a family's CLK->Q stays within the
tolerance across its drives, at the committed tt Liberty's middle point (R+C extracted runs);
the check is shown to catch an imbalance."""
from __future__ import annotations

import re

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


@pytest.mark.parametrize("table, factor", [("cell_rise", 1.25), ("cell_fall", 0.8)])
def test_an_unbalanced_output_is_caught(table, factor):
    bad = _scaled(TT.read_text(), "kanaryflop__razor_1", "Q", table, factor)
    rep = balance.report(bad)
    assert any(f.startswith("kanaryflop__razor_1 ") for f in rep["failures"]), rep["failures"]


def test_drive_skew_is_caught():
    """X2's CLK->Q (rise and fall) 30 % slower: the family's skew across drives fails."""
    text = TT.read_text()
    for table in ("cell_rise", "cell_fall"):
        text = _scaled(text, "kanaryflop__razor_2", "Q", table, 1.3)
    rep = balance.report(text)
    assert any(f.startswith("kanaryflop__razor: CLK->Q across drives") for f in rep["failures"]), \
        rep["failures"]


def test_report_md_states_tolerance_and_result():
    reps = {c: balance.report((balance.LIB_DIR / liberty.file_name(c)).read_text())
            for c in ("tt", "ss", "ff")}
    md = balance.report_md(reps)
    assert "The committed tolerance is 10 %" in md
    assert "tt: every output and family within the tolerance" in md
