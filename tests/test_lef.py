"""The committed LEF agrees with the cells' GDS, and OpenROAD and Magic read it; a pin moved off
its shape is caught."""
import re

import pytest

from kanaryflop import library
from kanaryflop.views import lef_check
from kanaryflop.views.writer import LIB

LEF = LIB / "kanaryflop.lef"
CELLS = [c.name for c in library.cells()]


def _gds(cell):
    gds = library.CELLS_DIR / cell / f"{cell}.gds"
    if not gds.exists():
        library.build_cell(cell)
    return gds


@pytest.mark.parametrize("cell", CELLS)
def test_lef_matches_gds(cell):
    assert lef_check.check_against_gds(LEF.read_text(), _gds(cell), cell) == []


def test_moved_pin_is_caught():
    cell = CELLS[0]
    text = LEF.read_text()
    start = text.index(f"MACRO {cell}")
    pin = text.index("PIN A\n", start)
    end = text.index("END A\n", pin)
    # the pin's first shape (a RECT or a POLYGON), every x moved 0.5 um right
    m = re.compile(r"(RECT|POLYGON) ([\d. ]+) ;").search(text, pin, end)
    vals = [float(v) for v in m.group(2).split()]
    shifted = " ".join(f"{v + 0.5 if i % 2 == 0 else v:.3f}" for i, v in enumerate(vals))
    moved = text[:m.start(2)] + shifted + text[m.end(2):]
    errors = lef_check.check_against_gds(moved, _gds(cell), cell)
    assert any("pin A" in e for e in errors), errors


def test_site_declared():
    text = LEF.read_text()
    assert re.search(r"SITE kanaryflop_dh\s+SYMMETRY Y ;\s+CLASS CORE ;\s+SIZE 0.460 BY 5.440 ;", text)


def test_openroad_and_magic_read_the_lef():
    assert lef_check.tools_read(LEF) == {}
