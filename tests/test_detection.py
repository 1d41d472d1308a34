"""Proof of detection (issue 6): every error-detecting cell's ERR and Q, swept over D's arrival
in 1 % steps of the clock period on its R+C extracted netlist at tt and ss and read at the ERR
valid time stated for that corner (reports/err_valid.json, measured against the same Liberty),
agree with the window its committed Liberty states; a Razor copy with the shadow latch's storage
node cut fails both LVS and the bench."""
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.verify import detection, err_valid, lvs
from kanaryflop.verify.common import CELLS_DIR
from kanaryflop.verify.lvs import add_body_labels
from kanaryflop.verify.pex_sim import extract
from kanaryflop.views.liberty import file_name

LIB = library.ROOT / "lib"
CELLS = detection.detecting_cells()


def _built(cell):
    if not (CELLS_DIR / cell / f"{cell}.gds").exists():
        library.build_cell(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_detection_window_matches_liberty(cell, tmp_path):
    _built(cell)
    res = detection.bench_cell(cell, LIB, tmp_path)
    for corner, c in res["corners"].items():
        assert c["points"] >= 100 and c["step_ns"] <= 0.01 * c["period_ns"] + 1e-9
        # read at the measured, stated ERR valid time (the figure the datasheet prints)
        w = detection.liberty_window((LIB / file_name(corner)).read_text(), cell)
        stated = err_valid.stated(cell, corner, w)
        assert stated is not None and c["read_after_fall_ns"] == stated["valid_ps"] / 1000 > 0
        assert not c["disagreements"], (corner, c["disagreements"][:5])
        lo, hi = c["measured_window_ns"]
        s = c["stated_window_ns"]
        # ERR was seen, and only where the Liberty allows it; and across all of the
        # window where it promises it
        assert s["err_possible_from"] < lo <= s["detected_from"] + c["step_ns"]
        assert s["detected_to"] - c["step_ns"] <= hi < s["err_possible_to"]
    assert (tmp_path / cell / "tt.png").exists()


def test_cut_shadow_node_fails_lvs_and_bench(tmp_path):
    cell = next(c for c in CELLS if "razor" in c)
    gds = detection.cut_shadow_node(cell, tmp_path / "cut")
    r = lvs.run_lvs(gds, tmp_path / "cut" / f"{cell}.spice", cell, tmp_path / "lvs")
    assert not r["ok"]
    lab = tmp_path / "pex" / f"{cell}.gds"
    lab.parent.mkdir(parents=True)
    add_body_labels(gds.resolve(), cell, lab)
    net = extract(lab, cell, tmp_path / "pex", "rc")
    res = detection.bench_cell(cell, LIB, tmp_path / "bench", corners=("tt",), netlist=net)
    assert not res["ok"]
    assert res["corners"]["tt"]["disagreements"]


def test_bench_reads_at_the_stated_time(tmp_path):
    """Read 100 ps before the stated ERR valid time at ss, the bench finds ERR still rising for
    D at the end of the detection window (and only there): the stated time is what makes those
    arrivals agree, and the bench does check full swing where it reads."""
    cell = next(c for c in CELLS if c.endswith("_1"))
    _built(cell)
    w = detection.liberty_window((LIB / file_name("ss")).read_text(), cell)
    valid = err_valid.valid_ns(cell, "ss", w)
    from kanaryflop.libchar.run import extracted
    res = detection.bench(cell, extracted(cell), "ss", w, tmp_path, valid - 0.1)
    end = 1 - w.setup_falling
    assert res["disagreements"]
    for d in res["disagreements"]:
        assert end - 0.2 < d["arrival_ns"] <= end
        assert all(p.startswith("ERR not at full swing") for p in d["problems"])
