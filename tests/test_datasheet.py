"""The datasheet of the sticky error latch prints its Liberty timing and balance (it used to say
only "not measured"): the E -> ERR tt delay on the page is the committed Liberty's middle table
point, read here independently of the datasheet code."""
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
    # the figures the README quotes (ps) are the committed Liberty's
    readme = (library.ROOT / "README.md").read_text()
    assert f"E to ERR {1000 * e_err:.0f} ps, CLR_B to ERR {1000 * clr_err:.0f} ps" in readme
    # the row of the E -> ERR arc: arc, edge, then the tt delay
    i = lines.index("E -> ERR (preset)")
    assert lines[i + 1:i + 3] == ["rise", want]
    j = lines.index("CLR_B -> ERR (clear)")
    assert lines[j + 1:j + 3] == ["fall", f"{1000 * clr_err:.1f}"]
    # the latch has no balance bench of its own: its ERR rise (set by E) against its fall
    # (cleared by CLR_B) at the same Liberty point stands beside the committed tolerance
    mism = abs(e_err - clr_err) / ((e_err + clr_err) / 2)
    assert f"ERR {100 * mism:.1f} % (E rise, CLR_B fall)" in text
    assert "committed tolerance 10 %: met" in text


def test_page_has_constraints_cap_leakage(page):
    _, text = page
    lines = text.splitlines()
    for kind in ("min_pulse_width", "recovery_falling", "removal_falling"):
        assert kind in lines
    # E, CLR_B capacitance tt (fF) and the tt leakage range (nW), read from the Liberty here
    text_lib = (library.ROOT / "lib" / "kanaryflop__tt_025C_1v80.lib").read_text()
    cell = liberty.parse(text_lib).find("cell", CELL)[0]
    for pin in ("E", "CLR_B"):
        cap = float(cell.find("pin", pin)[0].attrs["capacitance"])
        assert 0.5e-3 < cap < 20e-3 and f"{1000 * cap:.2f}" in lines, pin
    leak = [float(g.attrs["value"]) for g in cell.find("leakage_power")]
    assert len(leak) >= 4 and f"{min(leak):#.3g}" in lines and f"{max(leak):#.3g}" in lines


def test_rendered_pdf(tmp_path):
    path = datasheet.render(CELL, out=tmp_path, png=True)
    assert path.stat().st_size > 10_000
    assert (tmp_path / f"{CELL}.png").stat().st_size > 10_000


def test_middle_reader_matches_table():
    rows = datasheet.liberty_tables(CELL)["delay"]
    assert [r[:2] for r in rows] == [["E -> ERR (preset)", "rise"], ["CLR_B -> ERR (clear)", "fall"]]
    assert rows[0][2] == f"{1000 * _tt_middle('E', 'cell_rise'):.1f}"
    assert re.fullmatch(r"\d+\.\d", rows[0][3]) and re.fullmatch(r"\d+\.\d", rows[0][4])


def test_razor_page_stands_beside_the_kit_composite():
    """The Razor's page prints the compare-seq figures of the cell and of the kit composite
    (dfxtp_1 + dlxtp_1 + xor2_1), read here from reports/compare_seq.json."""
    import json
    cell = "kanaryflop__razor_1"
    if not (library.CELLS_DIR / cell / f"{cell}.gds").exists():
        library.build_cell(cell)
    fig = datasheet.figure(cell)
    try:
        text = datasheet.page_text(fig)
    finally:
        plt.close(fig)
    res = json.loads((library.ROOT / "reports" / "compare_seq.json").read_text())
    c, k = res["cells"][cell], res["cells"]["razor_kit"]
    assert "Beside the kit composite dfxtp_1 + dlxtp_1 + xor2_1" in text
    assert f"area {c['area_um2']:.2f} vs {k['area_um2']:.2f} um2" in text
    assert f"setup/hold {c['setup_ps']:.0f}/{c['hold_ps']:.0f} vs " \
           f"{k['setup_ps']:.0f}/{k['hold_ps']:.0f} ps" in text
    assert f"leakage {c['leakage_nW']:.1f} vs {k['leakage_nW']:.1f} nW" in text
    # the report is for the committed cell: its area is the Liberty's
    lib_cell = liberty.parse((library.ROOT / "lib" / "kanaryflop__tt_025C_1v80.lib")
                             .read_text()).find("cell", cell)[0]
    assert abs(float(lib_cell.attrs["area"]) - c["area_um2"]) < 0.01


# --- ERR by clock phase (issue 16) -------------------------------------------------------------

RAZOR = "kanaryflop__razor_1"


def _razor_lib(func: str, flag: str = "falling_edge", clear: str = "rising_edge") -> str:
    """A minimal tt Liberty of the Razor (a test input: the numbers are distinguishable, not
    characterised) with ERR's function and its two CLK -> ERR groups."""
    return f"""library ("t") {{
    cell ("{RAZOR}") {{
        ff ("IQ", "IQN") {{ clocked_on : "CLK"; next_state : "D"; }}
        latch ("IS", "ISN") {{ enable : "CLK"; data_in : "D"; }}
        pin ("CLK") {{ direction : "input"; clock : "true"; }}
        pin ("D") {{ direction : "input"; }}
        pin ("ERR") {{
            direction : "output";
            function : "{func}";
            timing () {{
                related_pin : "CLK";
                timing_type : "{clear}";
                cell_fall ("scalar") {{ values ("0.2496"); }}
            }}
            timing () {{
                related_pin : "CLK";
                timing_type : "{flag}";
                cell_rise ("scalar") {{ values ("0.2559"); }}
            }}
        }}
    }}
}}
"""


def _phases(tmp_path, text):
    (tmp_path / datasheet.LIB_FILES["tt"]).write_text(text)
    return datasheet.err_phases(RAZOR, tmp_path)


def test_err_phases_state_each_clock_phase(tmp_path):
    lines = _phases(tmp_path, _razor_lib("(IQ ^ IS) & !CLK"))
    assert lines[1:] == [
        "  CLK high: held low (0), whatever D does (the shadow latch is transparent);",
        "  CLK falls: ERR = Q xor S (S: D as the shadow latch closed), rises 255.9 ps after CLK "
        "falls; valid time not measured;",
        "  CLK rises: cleared, falls 249.6 ps after CLK rises."]


@pytest.mark.parametrize("func, high, low", [
    ("IQ ^ IS", "ERR = IQ ^ IS with CLK = 1: NOT held low", "ERR = Q xor S"),
    ("(IQ ^ IS) & CLK", "ERR = (IQ ^ IS) & CLK with CLK = 1: NOT held low",
     "ERR = (IQ ^ IS) & CLK with CLK = 0: NOT Q xor S"),
    ("IQ & !CLK", "held low (0)", "ERR = IQ & !CLK with CLK = 0: NOT Q xor S")])
def test_err_phases_read_a_wrong_function_as_it_is(tmp_path, func, high, low):
    """The phases come from the Liberty's function, not from a fixed text: the ungated compare
    is not held low, a compare gated on the wrong phase neither, a wrong compare is named."""
    lines = _phases(tmp_path, _razor_lib(func))
    assert lines[1].startswith(f"  CLK high: {high}")
    assert lines[2].startswith(f"  CLK falls: {low}")
    assert lines[3].startswith("  CLK rises: " + ("cleared" if high.startswith("held")
                                                   else "NOT cleared"))


def test_err_phases_say_which_arc_the_liberty_lacks(tmp_path):
    """ERR rising at CLK's rising edge (the flag's group with the wrong timing_type) is not
    read as the flag."""
    lines = _phases(tmp_path, _razor_lib("(IQ ^ IS) & !CLK", flag="rising_edge",
                                         clear="rising_edge"))
    assert "no falling_edge CLK -> ERR cell_rise in the Liberty" in lines[2]


def test_razor_page_states_err_by_clock_phase():
    if not (library.CELLS_DIR / RAZOR / f"{RAZOR}.gds").exists():
        library.build_cell(RAZOR)
    fig = datasheet.figure(RAZOR)
    try:
        text = datasheet.page_text(fig)
    finally:
        plt.close(fig)
    for line in datasheet.err_phases(RAZOR):
        assert line in text
    assert "ERR by clock phase" in text and "CLK high:" in text and "CLK falls:" in text \
        and "CLK rises:" in text
