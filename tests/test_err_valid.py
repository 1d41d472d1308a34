"""When ERR is valid (reports/err_valid.json, `kanaryflop err-valid`): the figures were measured
against the committed Liberty, the datasheet prints them, and re-simulating the X1 at tt and ss
reproduces them: ERR settles by the stated time for D at the window's end (and no later than
10 ps before it, so the figure is the measured worst), the shadow latch's decision point splits
ERR's final value, and the settling time next to it grows with the stored regeneration tau."""
from __future__ import annotations

import math

import matplotlib.pyplot as plt
import pytest

from kanaryflop import library
from kanaryflop.libchar import runner
from kanaryflop.libchar.run import extracted
from kanaryflop.verify import detection, err_valid
from kanaryflop.views import datasheet
from kanaryflop.views.liberty import file_name

LIB = library.ROOT / "lib"
CELLS = detection.detecting_cells()
CELL = next(c for c in CELLS if c.endswith("_1"))


def _built(cell):
    if not (library.CELLS_DIR / cell / f"{cell}.gds").exists():
        library.build_cell(cell)


def _window(cell, corner):
    return err_valid.window((LIB / file_name(corner)).read_text(), cell)


@pytest.mark.parametrize("corner", err_valid.CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_report_is_for_the_committed_liberty(cell, corner):
    got = err_valid.stated(cell, corner, _window(cell, corner))
    assert got is not None, "reports/err_valid.json is stale: run `kanaryflop err-valid`"
    assert not got["outside_wrong"] and got["outside_points"] >= 100
    worst = got["worst_outside"]["settle_ns"] * 1000
    # the stated figure is the measured worst rounded up, set by D at the window's end
    assert worst <= got["valid_ps"] < worst + err_valid.ROUND_PS
    assert got["worst_outside"]["region"] == "detected"
    lo, hi = got["aperture_ns"]
    assert got["aperture_points"] >= (hi - lo) / (err_valid.FINE * 1e9) - 1
    # inside the aperture ERR takes longer than outside, and it resolves by regeneration
    assert got["aperture_worst"]["settle_ns"] * 1000 > got["valid_ps"]
    g = got["regeneration"]
    assert g["flips"] == 1 and lo < g["decision_ns"] < hi
    assert g["exponential"] and g["fit"]["err_1"]["tau_ps"] > 0



@pytest.mark.parametrize("corner", err_valid.CORNERS)
def test_a_figure_under_another_key_is_stale(corner, tmp_path):
    """The stored figure is read only under the key of its inputs as they are now: the same
    window with a key one character off, or with no key, or keyed on another netlist (the
    schematic instead of the R+C extraction) is refused; the committed entry itself is read."""
    import json
    _built(CELL)
    w = _window(CELL, corner)
    data = json.loads(err_valid.REPORT.read_text())
    entry = data["cells"][CELL][corner]
    assert entry["key"] == err_valid.window_key(CELL, corner, w)
    other_net = tmp_path / "schematic.spice"
    other_net.write_text(library.topology(CELL).spice())
    assert err_valid.window_key(CELL, corner, w, other_net) != entry["key"]
    for name, key in (("same", entry["key"]),
                      ("one_off", entry["key"][:-1] + ("0" if entry["key"][-1] != "0" else "1")),
                      ("none", None),
                      ("other_netlist", err_valid.window_key(CELL, corner, w, other_net))):
        d = json.loads(json.dumps(data))
        if key is None:
            del d["cells"][CELL][corner]["key"]
        else:
            d["cells"][CELL][corner]["key"] = key
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(d))
        got = err_valid.stated(CELL, corner, w, path)
        assert (got is not None) == (name == "same"), name
    with pytest.raises(LookupError):
        err_valid.valid_ns(CELL, corner, w, tmp_path / "one_off.json")

def test_datasheet_prints_valid_time():
    _built(CELL)
    fig = datasheet.figure(CELL)
    try:
        lines = datasheet.page_text(fig).splitlines()
    finally:
        plt.close(fig)
    for corner in err_valid.CORNERS:
        got = err_valid.stated(CELL, corner, _window(CELL, corner))
        want = f"{corner}: ERR valid {got['valid_ps']} ps after CLK falls"
        assert any(ln.startswith(want + " (") for ln in lines), want


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_valid_time_reproduced(corner, tmp_path):
    _built(CELL)
    w = _window(CELL, corner)
    got = err_valid.stated(CELL, corner, w)
    valid = got["valid_ps"]
    b = err_valid.bounds(w)
    g = got["regeneration"]
    a_star = g["decision_ns"] * 1e-9
    tau = g["fit"]["err_1"]["tau_ps"]
    # the window's end, arrivals before it in the detected region, the next cycle's start;
    # then either side of the decision point
    outside = [b["window_end"], b["window_end"] - 10e-12, b["window_end"] - 100e-12,
               b["next"], b["next"] + 20e-12]
    near = [a_star - 1e-12, a_star - 1e-14, a_star + 1e-12]
    with runner.Pool(2) as pool:
        rows = err_valid.settle(CELL, extracted(CELL), corner, w, outside + near, pool, tmp_path)
    end, before, early, nxt, nxt2, m12, m14, p12 = rows
    for r in (end, before, early):
        assert (r["err"], r["q"]) == (1, 0)
    for r in (nxt, nxt2):
        assert r["err"] == 0 and r["q"] == 0
        assert r["settle_ns"] is None or r["settle_ns"] * 1000 <= valid
    # ERR settles later the later D arrives, and at the window's end within the last 10 ps
    # before the stated time
    assert early["settle_ns"] < before["settle_ns"] <= end["settle_ns"]
    assert valid - err_valid.ROUND_PS <= end["settle_ns"] * 1000 <= valid
    # the decision point: ERR ends set just before it and clear just after
    assert (m12["err"], p12["err"]) == (1, 0)
    assert m12["settle_ns"] * 1000 > valid
    # two decades closer to it, ERR settles 2 tau ln 10 later (within 15 %)
    grow = (m14["settle_ns"] - m12["settle_ns"]) * 1000
    assert grow == pytest.approx(2 * tau * math.log(10), rel=0.15)


def test_fit_recovers_tau():
    pts = [(d, (100 + 40 * math.log(1 / d)) / 1000) for d in (1e-12, 1e-13, 1e-14, 1e-15)]
    f = err_valid.fit(pts)
    assert f["tau_ps"] == pytest.approx(40, abs=0.01) and f["r2"] == pytest.approx(1, abs=1e-6)
    assert err_valid.fit(pts[:2]) is None


# --- keyed reuse: `kanaryflop err-valid` and `kanaryflop detection` keep current figures --------

class _Simulated(Exception):
    pass


def _refuse(*a, **k):
    raise _Simulated


def test_err_valid_keeps_current_figures_and_redoes_stale_ones(tmp_path, monkeypatch):
    """The committed figures carry their inputs' key: kept without a simulation while it holds;
    a key one character off, or KANARYFLOP_NOCACHE=1, and the cell is simulated again. The key
    follows the Liberty window (setup_falling 1 ps later) and the extracted netlist."""
    import argparse
    import json
    cell, corner, lib = "kanaryflop__razor_1", "tt", library.ROOT / "lib"
    key = err_valid.input_key(cell, corner, lib)
    data = json.loads(err_valid.REPORT.read_text())
    assert data["cells"][cell][corner]["key"] == key
    report = tmp_path / "err_valid.json"
    report.write_text(json.dumps(data))
    monkeypatch.setattr(err_valid, "REPORT", report)
    monkeypatch.setattr(err_valid, "REPORT_MD", tmp_path / "err_valid.md")
    monkeypatch.setattr(err_valid, "measure", _refuse)
    args = argparse.Namespace(cells=[cell], corners=[corner], lib=None, jobs=1)
    assert err_valid.run(args) == 0
    assert json.loads(report.read_text()) == data
    monkeypatch.setenv("KANARYFLOP_NOCACHE", "1")
    with pytest.raises(_Simulated):
        err_valid.run(args)
    monkeypatch.delenv("KANARYFLOP_NOCACHE")
    off = json.loads(json.dumps(data))
    off["cells"][cell][corner]["key"] = key[:-1] + ("1" if key[-1] == "0" else "0")
    report.write_text(json.dumps(off))
    with pytest.raises(_Simulated):
        err_valid.run(args)
    # the key follows its inputs: the window 1 ps later at the window's end, the netlist
    import dataclasses
    window = err_valid.window
    monkeypatch.setattr(err_valid, "window", lambda t, c: dataclasses.replace(
        window(t, c), setup_falling=window(t, c).setup_falling - 0.001))
    assert err_valid.input_key(cell, corner, lib) != key
    monkeypatch.setattr(err_valid, "window", window)
    assert err_valid.input_key(cell, corner, lib) == key
    net = tmp_path / "net.spice"
    net.write_text(extracted(cell).read_text() + "* one more line\n")
    assert err_valid.input_key(cell, corner, lib, net) != key


def test_detection_keeps_current_figures_and_redoes_stale_ones(tmp_path, monkeypatch):
    import argparse
    import json
    import shutil
    cell, corner = "kanaryflop__razor_1", "tt"
    key = detection.input_key(cell, corner, library.ROOT / "lib")
    data = json.loads((detection.REPORTS / detection.REPORT_JSON).read_text())
    assert data["cells"][cell]["corners"][corner]["key"] == key
    shutil.copy(detection.REPORTS / detection.REPORT_JSON, tmp_path / detection.REPORT_JSON)
    monkeypatch.setattr(detection, "REPORTS", tmp_path)
    monkeypatch.setattr(detection, "bench_cell", _refuse)
    args = argparse.Namespace(cells=[cell], corners=[corner], lib=None, jobs=1)
    assert detection.run(args) == 0
    assert json.loads((tmp_path / detection.REPORT_JSON).read_text()) == data
    assert f"| {cell} | {corner} | rise |" in (tmp_path / detection.REPORT_MD).read_text()
    monkeypatch.setenv("KANARYFLOP_NOCACHE", "1")
    with pytest.raises(_Simulated):
        detection.run(args)
    monkeypatch.delenv("KANARYFLOP_NOCACHE")
    data["cells"][cell]["corners"][corner]["key"] = key[:-1] + ("1" if key[-1] == "0" else "0")
    (tmp_path / detection.REPORT_JSON).write_text(json.dumps(data))
    with pytest.raises(_Simulated):
        detection.run(args)
