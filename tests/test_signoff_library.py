"""Every cell of the library, as `make cells` rebuilt it from source, passes the whole sign-off
harness: Magic DRC (tapped and abutment array), the kit's KLayout deck, netgen LVS, extracted
(C and R+C) simulation at tt and ss, the layout invariants and the XOR against the kit."""
import pytest

from kanaryflop import library
from kanaryflop.verify import harness
from kanaryflop.verify.common import CELLS_DIR

CELLS = [c.name for c in library.cells()]


@pytest.mark.long
@pytest.mark.parametrize("cell", CELLS)
def test_cell_passes_signoff(cell, tmp_path):
    if not (CELLS_DIR / cell / f"{cell}.gds").exists():
        library.build_cell(cell)
    report = harness.run_all(cell, reports=tmp_path / "reports", build=tmp_path / "build")
    failed = {name: r["summary"] for name, r in report["checks"].items() if not r["passed"]}
    assert set(report["checks"]) == set(harness.CHECKS)
    assert not failed, failed


def test_library_has_cells():
    assert CELLS, "the specs name no cell that has a generator"
