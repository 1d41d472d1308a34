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
    m = re.compile(r"PIN A\b.*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", re.S).search(text, start)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    shifted = f"{x0 + 0.5:.3f} {y0:.3f} {x1 + 0.5:.3f} {y1:.3f}"
    moved = text[:m.start(1)] + shifted + text[m.end(4):]
    errors = lef_check.check_against_gds(moved, _gds(cell), cell)
    assert any("pin A" in e for e in errors), errors


def test_site_declared():
    text = LEF.read_text()
    assert re.search(r"SITE kanaryflop_dh\s+SYMMETRY Y ;\s+CLASS CORE ;\s+SIZE 0.460 BY 5.440 ;", text)


def test_openroad_and_magic_read_the_lef():
    assert lef_check.tools_read(LEF) == {}
