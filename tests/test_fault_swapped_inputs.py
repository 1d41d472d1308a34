"""Two inputs of an asymmetric cell swapped in the layout must fail LVS (the sticky error
latch: E sets, CLR_B clears; the OR4's inputs are symmetric, so swapping them is no fault)."""
from kanaryflop import library
from kanaryflop.verify import faults, lvs
from kanaryflop.verify.common import CellInputs

CELL = "kanaryflop__errlatch_1"


def test_swapped_inputs_fail_lvs(tmp_path):
    library.build_cell(CELL, tmp_path / CELL)
    c = CellInputs.from_build(CELL, tmp_path)
    good = lvs.check(CELL, c.gds, c.spice, tmp_path / "good")
    assert good.passed, good.details
    bad_gds = tmp_path / "swapped.gds"
    info = faults.swap_pin_labels(c.gds, CELL, bad_gds, "E", "CLR_B")
    bad = lvs.check(CELL, bad_gds, c.spice, tmp_path / "bad")
    assert not bad.passed, info
