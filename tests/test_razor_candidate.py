"""The Razor-style flip-flop generator (a candidate family, library.CANDIDATES) builds X1 from
source, routes, and passes every sign-off check but one: Magic's full DRC of the abutment
array finds only latch-up tap distance (LU.2/LU.3), because at 16.1 um two copies side by side
put diffusion more than 15 um from the nearest tap. That is the one thing keeping it out of
the library (README, Status); this test pins both facts, so a generator change that breaks
LVS, the extracted simulation or any other rule fails here."""
from kanaryflop import library
from kanaryflop.verify import harness

CELL = "kanaryflop__razor_1"
LATCH_UP = {"P-diff distance to N-tap must be < 15.0um (LU.3)",
            "N-diff distance to P-tap must be < 15.0um (LU.2)"}


def test_razor_x1_signoff_state(tmp_path):
    cells = tmp_path / "cells"
    library.build_cell(CELL, cells / CELL)
    report = harness.run_all(CELL, cells_dir=cells, reports=tmp_path / "reports",
                             build=tmp_path / "build")
    checks = report["checks"]
    assert set(checks) == set(harness.CHECKS)
    passed = {n for n, r in checks.items() if r["passed"]}
    assert passed == set(harness.CHECKS) - {"drc_magic"}, \
        {n: r["summary"] for n, r in checks.items()}
    drc = checks["drc_magic"]["details"]
    assert drc[f"{CELL}__tapped"]["errors"] == 0
    array = drc[f"{CELL}__array"]
    assert array["errors"] > 0 and set(array["rules"]) == LATCH_UP
    assert "match uniquely" in checks["lvs"]["summary"]
    # the extracted simulation checked Q and ERR at both values at tt and ss
    assert "tt: 46/46" in checks["pex_sim"]["summary"]
    assert "ss: 46/46" in checks["pex_sim"]["summary"]


def test_razor_is_not_in_the_library():
    names = [c.name for c in library.cells()]
    assert CELL not in names
    assert CELL in [c.name for c in library.cells(candidates=True)]
