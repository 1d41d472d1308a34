"""Fault tests of the sign-off harness: each injected fault must fail its check, and the
unmodified cell must pass the same check.

Two cells under test: one from ``kanaryflop.library.build_cell(cell, outdir)`` (cell:
$KANARYFLOP_TEST_CELL, else the library's first cell; a failure where build_cell is missing),
and the harness's kit-derived double-height test layout (kanaryflop.verify.devcell).
"""
from __future__ import annotations

import importlib
import os
from pathlib import Path

import pytest

from kanaryflop.verify import drc_klayout, drc_magic, faults, lvs, wrappers
from kanaryflop.verify.common import CellInputs


def _library():
    try:
        return importlib.import_module("kanaryflop.library")
    except ImportError:
        return None


def _first_cell(lib) -> str:
    """The first cell the library lists (CellRef.name or a plain name)."""
    for attr in ("cells", "CELLS"):
        v = getattr(lib, attr, None)
        v = v() if callable(v) else v
        if v:
            first = list(v)[0]
            return getattr(first, "name", first)
    raise RuntimeError("kanaryflop.library has build_cell but no cell list: set KANARYFLOP_TEST_CELL")


@pytest.fixture(scope="module", params=["library", "kitdev"])
def cell(request, tmp_path_factory) -> CellInputs:
    """A library cell from build_cell when the library has it; and always the kit-derived test
    layout, so the harness's own mechanics are covered even before the library builds."""
    out = tmp_path_factory.mktemp("cell")
    lib = _library()
    if request.param == "library":
        if lib is None or not hasattr(lib, "build_cell"):
            pytest.fail("kanaryflop.library.build_cell is missing: the library cell's harness "
                        "checks cannot run")
        name = os.environ.get("KANARYFLOP_TEST_CELL") or _first_cell(lib)
        lib.build_cell(name, out)
        gds = next(out.rglob(f"{name}.gds"))
        spice = next(out.rglob(f"{name}.spice"))
        return CellInputs(name, gds, spice)
    from kanaryflop.verify import devcell
    return devcell.build(out)


def _drc(gds: Path, name: str, work: Path) -> dict:
    work.mkdir(parents=True, exist_ok=True)
    layouts = {f"{name}__tapped": work / f"{name}__tapped.gds"}
    wrappers.tapped(gds, name, layouts[f"{name}__tapped"])
    return {"magic": drc_magic.check(name, layouts, work),
            "klayout": drc_klayout.check(name, layouts, work)}


def test_drc_spacing_fault(cell, tmp_path):
    good = _drc(cell.gds, cell.cell, tmp_path / "good")
    assert good["magic"].passed, good["magic"].details
    assert good["klayout"].passed, good["klayout"].details
    bad_gds = tmp_path / "spacing.gds"
    info = faults.narrow_spacing(cell.gds, cell.cell, bad_gds)
    assert info["new_gap_nm"] < info["rule_nm"]
    bad = _drc(bad_gds, cell.cell, tmp_path / "bad")
    for tool in ("magic", "klayout"):
        assert not bad[tool].passed, (tool, info)
    (m,) = bad["magic"].details.values()
    assert any("li.3" in rule for rule in m["rules"]), m["rules"]
    (k,) = bad["klayout"].details.values()
    assert k["rules"].get("li.3", 0) > 0, k["rules"]


def test_lvs_missing_contact(cell, tmp_path):
    good = lvs.check(cell.cell, cell.gds, cell.spice, tmp_path / "good")
    assert good.passed, good.details
    bad_gds = tmp_path / "contact.gds"
    info = faults.remove_only_contact(cell.gds, cell.cell, bad_gds)
    bad = lvs.check(cell.cell, bad_gds, cell.spice, tmp_path / "bad")
    assert not bad.passed, info
    assert not bad.details["match"]


def test_lvs_schematic_cut(cell, tmp_path):
    good = lvs.check(cell.cell, cell.gds, cell.spice, tmp_path / "good")
    assert good.passed, good.details
    cut = tmp_path / "cut.spice"
    info = faults.cut_schematic_node(cell.spice, cell.cell, cut)
    assert info["new_net"] in cut.read_text()
    bad = lvs.check(cell.cell, cell.gds, cut, tmp_path / "bad")
    assert not bad.passed, info
    assert not bad.details["match"]
