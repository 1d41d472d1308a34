"""The datasheet of the sticky error latch prints its Liberty timing (it used to say only
"not measured"): the E -> ERR tt delay on the page is the committed Liberty's middle table point,
read here independently of the datasheet code."""
from __future__ import annotations

import re

import matplotlib.pyplot as plt
import pytest

from kanaryflop import library
from kanaryflop.views import datasheet, liberty

CELL = "kanaryflop__errlatch_1"


def _tt_middle(related: str, table: str) -> float:
    text = (library.ROOT / "lib" / "kanaryflop__tt_025C_1v80.lib").read_text()
    cell = liberty.parse(text).find("cell", CELL)[0]
    (err,) = cell.find("pin", "ERR")
    (t,) = [t for t in err.find("timing") if t.attrs["related_pin"] == related]
    i1, i2, vals = t.find(table)[0].table()
    assert (len(i1), len(i2)) == (7, 5)
    return vals[3][2]   # middle of a 7 x 5 table


@pytest.fixture(scope="module")
def page():
    gds = library.CELLS_DIR / CELL / f"{CELL}.gds"
    if not gds.exists():
        library.build_cell(CELL)
    fig = datasheet.figure(CELL)
    yield fig, datasheet.page_text(fig)
    plt.close(fig)


def test_page_has_liberty_delay(page):
    _, text = page
    lines = text.splitlines()
    e_err = _tt_middle("E", "cell_rise")
    clr_err = _tt_middle("CLR_B", "cell_fall")
    want = f"{1000 * e_err:.1f}"
    assert want == "220.0"   # the figure the README quotes (ps)
    # the row of the E -> ERR arc: arc, edge, then the tt delay
    i = lines.index("E -> ERR (preset)")
    assert lines[i + 1:i + 3] == ["rise", want]
    j = lines.index("CLR_B -> ERR (clear)")
    assert lines[j + 1:j + 3] == ["fall", f"{1000 * clr_err:.1f}"]
    assert "not measured" in text and "balance not measured" in text


def test_page_has_constraints_cap_leakage(page):
    _, text = page
    lines = text.splitlines()
    for kind in ("min_pulse_width", "recovery_falling", "removal_falling"):
        assert kind in lines
    assert "4.14" in lines and "2.12" in lines           # E, CLR_B capacitance tt (fF)
    assert "0.918" in lines and "2.72" in lines          # tt leakage range (nW)


def test_rendered_pdf(tmp_path):
    path = datasheet.render(CELL, out=tmp_path, png=True)
    assert path.stat().st_size > 10_000
    assert (tmp_path / f"{CELL}.png").stat().st_size > 10_000


def test_middle_reader_matches_table():
    rows = datasheet.liberty_tables(CELL)["delay"]
    assert [r[:2] for r in rows] == [["E -> ERR (preset)", "rise"], ["CLR_B -> ERR (clear)", "fall"]]
    assert rows[0][2] == f"{1000 * _tt_middle('E', 'cell_rise'):.1f}"
    assert re.fullmatch(r"\d+\.\d", rows[0][3]) and re.fullmatch(r"\d+\.\d", rows[0][4])
