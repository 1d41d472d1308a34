"""Each check of the sign-off harness on a known-good layout and on copies with one fault.

Layout: the harness's kit-derived double-height test layout (or4_1 under a mirrored decap_6), a
fixture only; it is a kit copy, which the XOR check must say.
"""
from __future__ import annotations

import json

import pytest

from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import devcell, faults, harness, invariants, pex_sim, xor_kit


@pytest.fixture(scope="module")
def dev(tmp_path_factory):
    return devcell.build(tmp_path_factory.mktemp("dev"))


SIGNALS = ["A", "B", "C", "D", "X"]


def test_invariants_hold_on_good_layout(dev):
    r = invariants.check(dev.cell, dev.gds, SIGNALS)
    assert r.passed, r.details
    assert r.details["frame"]["height_nm"] == 5440
    assert r.details["nfet_width"]["nfets"] == 6
    assert r.details["nfet_width"]["min_nm"] == 420


@pytest.mark.parametrize("fault, broken", [
    (faults.shift_rail, "rails"),
    (faults.narrow_nfet, "nfet_width"),
    (faults.move_pin_off_track, "pins_on_tracks"),
    (faults.wrong_height, "frame"),
])
def test_invariant_faults(dev, tmp_path, fault, broken):
    out = tmp_path / "bad.gds"
    info = fault(dev.gds, dev.cell, out)
    r = invariants.check(dev.cell, out, SIGNALS)
    assert not r.passed, info
    assert not r.details[broken]["ok"], (info, r.details[broken])
    others = [k for k, v in r.details.items() if not v["ok"] and k != broken]
    assert others == [], (info, others)


def test_xor_finds_kit_copy(dev, tmp_path):
    r = xor_kit.check(dev.cell, dev.gds)
    assert not r.passed
    assert r.details["equal_pairs"] == [
        "sky130_fd_sc_hd__or4_1 R0 + sky130_fd_sc_hd__decap_6 MX"]
    out = tmp_path / "changed.gds"
    faults.add_shape(dev.gds, dev.cell, out, "met1", (1000, 3800, 1300, 4100))  # decap: no met1 there
    r2 = xor_kit.check(dev.cell, out)
    assert r2.passed, r2.details
    assert r2.details["bottom_row_equal_to"] == ["sky130_fd_sc_hd__or4_1 R0"]
    assert r2.details["top_row_equal_to"] == []


def test_pex_sim_vectors(dev, tmp_path):
    topo = devcell.topology()
    vecs = pex_sim.combinational_vectors(topo)
    assert len(vecs) == 16 and vecs[0].expect == {"X": 0} and vecs[5].expect == {"X": 1}
    good = pex_sim.check(dev.cell, dev.gds, topo, tmp_path / "good", corners=("tt",))
    assert good.passed, good.details
    assert good.details["tt"]["measurements"] == 32
    # ngspice ran with one OpenMP thread (tech.sky130.spiceinit): two spinning threads per
    # run would starve the characterisation running beside the sign-off
    inits = list((tmp_path / "good").rglob(".spiceinit"))
    assert inits and all(tech.NGSPICE_ONE_THREAD in f.read_text().splitlines() for f in inits)
    # a sequence with one wrong expectation must fail exactly there, in both extractions
    wrong = [pex_sim.Vector(v.t, v.inputs, dict(v.expect)) for v in vecs[:4]]
    wrong[2].expect["X"] = 1 - wrong[2].expect["X"]
    bad = pex_sim.check(dev.cell, dev.gds, topo, tmp_path / "bad", vectors=wrong, corners=("tt",))
    assert not bad.passed
    fails = bad.details["tt"]["failures"]
    assert sorted(f["extraction"] for f in fails) == ["c", "rc"]
    assert {f["vector"] for f in fails} == {2}


def test_harness_reports(dev, tmp_path):
    rep = harness.run_all(dev.cell, dev.gds.parent.parent, tmp_path / "reports", tmp_path / "build",
                          checks=("invariants", "xor_kit", "lvs"))
    saved = json.loads((tmp_path / "reports" / f"{dev.cell}.json").read_text())
    assert saved["checks"]["invariants"]["passed"] and saved["checks"]["lvs"]["passed"]
    assert not saved["checks"]["xor_kit"]["passed"] and not rep["passed"]
    # run times are the run's (in the returned report), not the committed file's
    assert all(c["seconds"] > 0 for c in rep["checks"].values())
    assert "seconds" not in saved and all("seconds" not in c for c in saved["checks"].values())
    text = harness.summary([rep])
    assert f"| {dev.cell} |" in text and "xor_kit" in text
