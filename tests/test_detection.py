"""Proof of detection (issues 6, 16, 31): the bench watches ERR and Q over the whole run (ngspice
``.meas`` max/min over intervals), D rising and falling, on the R+C extracted netlist, and judges
them against the window the committed Liberty states for each direction and the reference model.

* The bench's judgement, on synthetic values just past each of its limits (pure Python).
* The window's tables: every Liberty table is read by its label (rise_constraint is D rising),
  checked against the constraint searches' own stimulus; the window's four ends are on the side
  the window puts them, 0.1 ps either side of each too, and the sweep has arrivals at and 2 .. 10
  ps beside every end.
* Planted faults, each a patch of tests/faults/ applied to a copy of the package (tests/planted.py),
  each failing the bench on the criterion it breaks: (a) the old compare, the clock gating
  removed from the design's netlist by device (ungated_compare.patch); (b) that netlist with
  ERR's pull-up weakened until its glitch only just crosses 10 % of VDD at tt
  (weak_err_pullup.patch); the shadow latch's storage node cut in the layout generator
  (cut_shadow_node.patch: fails LVS and the bench); a Liberty writer whose hold_rising tables
  are exchanged (hold_rising_swapped.patch): its window disagrees with the cell near the hold
  end, the unpatched writer's does not.
* The built cells over the full sweep; ERR read 100 ps before the stated valid time fails for
  every detected arrival (the falling edge sets ERR's time), slowest at the window's end.

The design's netlist: the R+C extraction of the built cell (its compare is clock-gated).
"""
import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.libchar import constraint
from kanaryflop.libchar.run import extracted
from kanaryflop.verify import detection, err_valid, lvs, sweep
from kanaryflop.verify.common import CELLS_DIR
from kanaryflop.verify.lvs import add_body_labels
from kanaryflop.verify.pex_sim import extract
from kanaryflop.views import liberty
from kanaryflop.views.liberty import file_name
from planted import call, patched_copy

LIB = library.ROOT / "lib"
CELLS = detection.detecting_cells()
X1 = next(c for c in CELLS if c.endswith("razor_1"))
VDD = {"tt": 1.8, "ss": 1.6, "ff": 1.95}

# Arrivals (s) for the old compare and the cut shadow node: captured well before setup, two in
# the middle of the window, and the next cycle's data well after it. The old compare's glitch
# (D falling: Q 1 -> 0) is there wherever D arrived before the edge that moves Q.
FAULT_POINTS = [-0.5e-9, -0.3e-9, 0.3e-9, 0.6e-9, 1.3e-9, 1.5e-9]
# ERR's pull-up of the ungated X1 at this fraction of its strength (W/L): its glitch peaks
# between 10 % and 13 % of VDD at tt over the sweep's arrivals outside the window (on the R+C
# extraction of the X1: 204 mV; 0.10 gives 405 mV, 0.24 1.03 V, the whole pull-up 1.83 V)
MARGINAL = 0.06


def _built(cell):
    if not (CELLS_DIR / cell / f"{cell}.gds").exists():
        library.build_cell(cell)


@pytest.fixture(scope="module")
def faults(tmp_path_factory) -> Path:
    """A copy of the package with the netlist faults planted: tests/faults/ungated_compare.patch,
    then weak_err_pullup.patch."""
    return patched_copy(tmp_path_factory.mktemp("faults"), "ungated_compare.patch",
                        "weak_err_pullup.patch")


def ungate_compare(faults: Path, text: str) -> str:
    """The netlist with the compare's clock gating removed by device (the copy's
    ungate_compare; ValueError naming what it missed if the compare is not clock-gated)."""
    return call(faults, "kanaryflop.verify.detection", "ungate_compare", text)


def weaken_err_pullup(faults: Path, text: str, factor: float) -> str:
    """The netlist with ERR's pull-up ``factor`` times as strong (the copy's
    weaken_err_pullup)."""
    return call(faults, "kanaryflop.verify.detection", "weaken_err_pullup", text, factor)


def cut_shadow_node(cell: str, out_dir: Path, root: Path) -> Path:
    """The Razor built by a copy of the package (under ``root``) with
    tests/faults/cut_shadow_node.patch applied: <out_dir>/<cell>.gds, its shadow storage node
    cut from the inverter that writes it, with the true schematic beside it."""
    patched_copy(root, "cut_shadow_node.patch")
    out = Path(call(root, "kanaryflop.library", "build_cell", cell, Path(out_dir).resolve()))
    return out / f"{cell}.gds"


def _gated(faults: Path, text: str) -> bool:
    try:
        ungate_compare(faults, text)
    except ValueError:
        return False
    return True


def design_netlist(cell: str, faults: Path) -> Path:
    """The built cell's R+C netlist (its compare is clock-gated)."""
    _built(cell)
    net = extracted(cell)
    assert _gated(faults, net.read_text()), \
        f"{cell}: the built layout's compare is not clock-gated"
    return net


def _fault(tmp_path, name, text) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def _problems(res, corner, direction):
    return [(b["region"], p) for b in res["corners"][corner]["directions"][direction]
            ["disagreements"] for p in b["problems"]]


# --- the judgement on synthetic values ---------------------------------------------------------

W = sweep.Window(setup_rising=0.04, hold_rising=-0.02, setup_falling=0.1, hold_falling=-0.08,
                 slew=0.01)


def _clean(exp, vdd):
    """Measurements of a cell doing exactly what ``exp`` says, at the rails."""
    q = vdd * exp["Q"] if exp["Q"] is not None else vdd * exp["old"]
    e = vdd if exp["ERR"] == 1 else 0.0
    return {"e_pre": 0.0, "e_win": e, "e_hold_min": e, "e_hold_max": e, "e_clr": e,
            "e_post": 0.0, "q_min": q, "q_max": q, "q_next_min": vdd * exp["Q_next"],
            "q_next_max": vdd * exp["Q_next"]}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("direction", sweep.DIRECTIONS)
def test_judge_limits(direction, corner):
    vdd, mv = VDD[corner], 1e-3
    lo, hi = 0.1 * vdd, 0.9 * vdd
    exp = {r: detection.reference(a, W, direction) for r, a in
           (("captured", -0.3), ("detected", 0.5), ("next", 1.3), ("edge", -0.03), ("end", 0.91))}
    assert [exp[k]["region"] for k in exp] == ["captured", "detected", "next cycle",
                                               "setup/hold aperture", "window-end aperture"]
    for e in exp.values():
        assert not detection.judge(_clean(e, vdd), e, vdd)

    def judged(key, changes):
        return detection.judge(_clean(exp[key], vdd) | changes, exp[key], vdd)

    # outside the window: ERR below 10 % of VDD over every interval of the run
    for key in ("captured", "next"):
        for m in detection.WHOLE:
            assert judged(key, {m: lo + mv}), (key, m)
            assert not judged(key, {m: lo - mv}), (key, m)
    # detected: at or above 90 % of VDD from the valid time to the next rising edge ...
    assert judged("detected", {"e_hold_min": hi - mv})
    assert not judged("detected", {"e_hold_min": hi})
    # ... clear before the edge under test and after the next window's valid time
    for m in ("e_pre", "e_post"):
        assert judged("detected", {m: lo + mv}) and not judged("detected", {m: lo - mv})
    # ... and free while CLK is high and while it clears (the Liberty's D->ERR arc)
    assert not judged("detected", {"e_win": vdd, "e_clr": vdd})
    # Q at full swing where read, at the model's value, and at the new value after the next edge
    old, new = exp["detected"]["old"], exp["detected"]["new"]
    qm = ("q_min", hi - mv) if old else ("q_max", lo + mv)
    qok = ("q_min", hi) if old else ("q_max", lo - mv)
    assert judged("detected", {qm[0]: qm[1]}) and not judged("detected", {qok[0]: qok[1]})
    qn = ("q_next_min", hi - mv) if new else ("q_next_max", lo + mv)
    assert judged("captured", {qn[0]: qn[1]})
    # the setup/hold aperture: Q either way; ERR set only if Q clearly missed D
    mid = (lo + hi) / 2
    for m in detection.CYCLE:
        assert judged("edge", {m: lo + mv, "q_min": mid, "q_max": mid})
        assert not judged("edge", {m: lo - mv, "q_min": mid, "q_max": mid})
        assert not judged("edge", {m: vdd})             # Q at its old value: missed
    assert not judged("edge", {"q_min": vdd * new, "q_max": vdd * new})   # captured, no ERR
    # the window-end aperture: ERR either way, Q at its old value
    for e in (0.0, mid, vdd):
        assert not judged("end", {"e_hold_min": e, "e_hold_max": e, "e_clr": e})
    assert judged("end", {qm[0]: qm[1]})


@pytest.mark.parametrize("direction", sweep.DIRECTIONS)
def test_reference_model_per_region(direction):
    """The reference model's values, its sampling moved into the Liberty's apertures: with a
    negative hold (D may change before CLK's 50 % point and still be missed) an arrival between
    the hold and the edge is a detected error, as the Liberty says."""
    new = 1 if direction == "rise" else 0
    want = {-0.3: (new, 0), -0.01: (1 - new, 1), 0.5: (1 - new, 1), 0.89: (1 - new, 1),
            1.3: (1 - new, 0)}
    for a, (q, e) in want.items():
        r = detection.reference(a, W, direction)
        assert (r["Q"], r["ERR"], r["ERR_before"], r["Q_next"]) == (q, e, 0, new), a
    r = detection.reference(-0.03, W, direction)
    assert r["region"] == "setup/hold aperture" and (r["Q"], r["ERR"]) == (None, None)
    r = detection.reference(0.91, W, direction)
    assert r["region"] == "window-end aperture" and (r["Q"], r["ERR"]) == (1 - new, None)


def test_window_tables_follow_the_searches():
    """Each direction of D reads the Liberty table whose searches move D that way at the clock
    edge: every search (hold_rising's too, issue 31) moves D once, from its preparation level
    OLD by the PULSE's step, at its constrained transition; rise_constraint is the new = 1
    search's."""
    v = 1.8
    for kind in sweep.KINDS:
        for new in (1, 0):
            s = constraint.Search("c", kind, 0.01, 0.01, new, "", "", -1, 1, v)
            v1, v2, td, tr, tf, pw, _ = s.pulse(0.0)
            assert v1 == 0 and pw >= constraint.LONG * constraint.NS   # one step, held to the end
            assert s.d_prep()[-1][1] == 1 - new
            direction = "rise" if v2 > 0 else "fall"
            table = "rise_constraint" if new == 1 else "fall_constraint"
            assert sweep.TABLE[(kind, direction)] == table, (kind, new)

def test_liberty_window_reads_each_direction():
    """Every kind's table by its label, hold_rising's included: rise_constraint for D rising;
    ``as_labelled`` (err_valid's window) reads the same."""
    text = (LIB / file_name("tt")).read_text()
    rise, fall = (sweep.liberty_window(text, X1, d) for d in sweep.DIRECTIONS)
    (lc,) = liberty.parse(text).find("cell", X1)
    (d,) = lc.find("pin", "D")
    for kind in sweep.KINDS:
        (t,) = [t for t in d.find("timing") if t.attrs["timing_type"].strip('"') == kind]
        assert getattr(rise, kind) == t.find("rise_constraint")[0].table()[2][0][0], kind
        assert getattr(fall, kind) == t.find("fall_constraint")[0].table()[2][0][0], kind
    for direction in sweep.DIRECTIONS:
        assert sweep.liberty_window(text, X1, direction, as_labelled=True) == \
            sweep.liberty_window(text, X1, direction)
    with pytest.raises(ValueError):
        sweep.liberty_window(text, X1, "up")


# the region of an arrival on each end of the window, and 0.1 ps before and after it
AT_THE_ENDS = {"setup": ("captured", "captured", "setup/hold aperture"),
               "hold": ("setup/hold aperture", "detected", "detected"),
               "window_end": ("detected", "detected", "window-end aperture"),
               "next": ("window-end aperture", "next cycle", "next cycle")}


def _committed_windows():
    """Every detecting cell's window per direction in each committed Liberty (a missing file or
    table raises)."""
    out = []
    for corner in detection.CORNERS:
        text = (LIB / file_name(corner)).read_text()
        out += [(f"{cell} {corner} {d}", w) for cell in CELLS
                for d, w in detection.windows_of(text, cell).items()]
    assert out
    return out


# constraints (ns) with 4 significant digits as the Liberty writes them: ends beyond 0.1 ps
# resolution, and ends whose float arithmetic is not their decimal value (1 - 0.1003 is
# 0.8996999999999999, 1 + 0.01049 is 1.0104899999999999)
AWKWARD = [sweep.Window(0.02555, 0.05145, 0.05911, 0.07523, 0.01),
           sweep.Window(0.08807, -0.01433, 0.1135, -0.07611, 0.01),
           sweep.Window(0.1583, 0.08911, 0.2278, -0.1455, 0.01),
           sweep.Window(0.1043, 0.01038, 0.1003, 0.01049, 0.01), W]


def test_region_at_the_ends():
    """An arrival exactly at -setup_rising is captured, at hold_rising detected, at P/2 -
    setup_falling detected, at P/2 + hold_falling the next cycle's; 0.1 ps before and after
    each lands on its side. As the bench computes them: the sweep's arrivals (s, rounded to
    0.1 fs) in ns (:func:`sweep.arrival_ns`), judged by :func:`detection.reference`."""
    period_ns = detection.PERIOD * 1e9
    windows = [("synthetic", w) for w in AWKWARD] + _committed_windows()
    for name, w in windows:
        ends = sweep.ends(w, period_ns)
        near = {sweep.arrival_ns(a) for a in sweep.near_ends(w)}
        for end, want in AT_THE_ENDS.items():
            a = ends[end]
            assert a in near, (name, end)
            for da, region in zip((-1e-4, 0.0, 1e-4), want):
                got = sweep.arrival_ns(a * 1e-9 + da * 1e-9)
                assert sweep.region(got, w, period_ns) == region, (name, end, da)
                assert detection.reference(got, w, "rise")["region"] == region, (name, end, da)
    # the ends are the Liberty's own values (to 0.1 fs)
    w = AWKWARD[1]
    assert sweep.ends(w, 2.0) == {"setup": -0.08807, "hold": -0.01433, "window_end": 0.8865,
                                  "next": 0.92389}


def test_sweep_arrivals_near_the_ends():
    """Per direction: the 1 % grid and, at each of the window's four ends, the end and 2, 4, 6,
    8 and 10 ps either side, rounded to 0.1 fs, sorted, without duplicates."""
    period = detection.PERIOD
    grid = sweep.arrivals(period)
    assert len(grid) == 101
    for name, w in [("synthetic", w) for w in AWKWARD] + _committed_windows():
        pts = sweep.sweep_arrivals(w, period)
        assert pts == sorted(set(pts)) and all(a == round(a, 16) for a in pts), name
        ns = {sweep.arrival_ns(a) for a in pts}
        grid_ns = {sweep.arrival_ns(a) for a in grid}
        want = {round(e + k * 0.002, 7) for e in sweep.ends(w, period * 1e9).values()
                for k in range(-5, 6)}
        assert grid_ns <= ns and want <= ns, (name, sorted(want - ns))
        # nothing else, each once
        assert len(pts) == len(ns) == len(grid_ns | want) <= 101 + 44, name
    # the bench's default: each direction its own window's arrivals
    ws = {"rise": AWKWARD[0], "fall": AWKWARD[1]}
    assert sweep.sweep_arrivals(ws["rise"]) != sweep.sweep_arrivals(ws["fall"])


# --- a planted fault in the Liberty writer: hold_rising's tables exchanged --------------------

FAULT_PATCH = Path(__file__).parent / "faults" / "hold_rising_swapped.patch"

# run in a copy of the package (PYTHONPATH): the tt Liberty of the stored characterisation
RENDER = """
import json, sys
from pathlib import Path
from kanaryflop.views import liberty
root = Path(sys.argv[1]).resolve()
assert Path(liberty.__file__).resolve().is_relative_to(root), liberty.__file__
res = json.loads(Path(sys.argv[2]).read_text())
Path(sys.argv[3]).write_text(liberty.render(res))
"""


def _render_with_copy(root: Path, res_json: Path, patch: Path | None) -> str:
    """The tt Liberty rendered by a copy of the repository's kanaryflop package under ``root``
    (``patch`` applied to it with ``patch -p1``, no fuzz: it must apply), in a subprocess that
    imports only the copy."""
    shutil.copytree(library.ROOT / "kanaryflop", root / "kanaryflop",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        r = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                           cwd=root, capture_output=True, text=True)
        assert r.returncode == 0, f"{patch.name} does not apply: {r.stdout}{r.stderr}"
    out = root / file_name("tt")
    env = {**os.environ, "PYTHONPATH": str(root)}
    r = subprocess.run([sys.executable, "-c", RENDER, str(root), str(res_json), str(out)],
                       cwd=root, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out.read_text()


def _hold_rising_swapped(top):
    """A copy of a parsed Liberty with the rise_constraint and fall_constraint tables of every
    hold_rising group exchanged, and the number of such groups."""
    top = copy.deepcopy(top)
    n = 0

    def walk(g):
        nonlocal n
        for sub in g.groups:
            if sub.kind == "timing" and sub.attrs.get("timing_type", "").strip('"') \
                    == "hold_rising":
                (r,), (f,) = sub.find("rise_constraint"), sub.find("fall_constraint")
                r.complex, f.complex = f.complex, r.complex
                n += 1
            else:
                walk(sub)
    walk(top)
    return top, n


def _where(lines: list[str]) -> list[tuple[str | None, str | None]]:
    """Per line of a Liberty text: the timing_type of the timing group it is in (None outside
    one) and the group it is in the header or body of (the latest group opened)."""
    kind = group = None
    out = []
    for ln in lines:
        m = re.match(r"\s*(\w+) \(", ln)
        if m:
            group = m.group(1)
            if group in ("timing", "pin", "cell"):
                kind = None
        m = re.search(r'timing_type : "(\w+)"', ln)
        if m:
            kind = m.group(1)
        out.append((kind, group))
    return out


def test_swapped_hold_rising_tables_are_caught(tmp_path):
    """A Liberty writer with hold_rising's rise_constraint and fall_constraint exchanged
    (tests/faults/hold_rising_swapped.patch, applied to a copy of the package) renders, from the
    committed characterisation (libchar.run.stored: refused if stale, never simulated), a tt
    Liberty that differs from lib/'s only there. The razor_1's ngspice runs at the arrivals at,
    2 ps and 10 ps beside each window's hold_rising end, both directions of D, judged against
    each Liberty's window (one set of runs: the stimulus is the same, the slews equal; ERR read
    at the stated valid time of lib/'s window): the damaged window disagrees with the cell, the
    unpatched writer's Liberty (lib/'s) does not, and every disagreement is at an arrival the two
    windows put in different regions.

    (Written for the Liberty whose rise_constraint holds D rising for every timing_type,
    issue 31. Against a Liberty still labelled as before, hold_rising's tables the other way
    round, the roles are reversed: the unpatched side disagrees and the patched agrees.)"""
    from kanaryflop.libchar import run
    for ref in library.cells():
        _built(ref.name)
    res_json = tmp_path / "tt.json"
    res_json.write_text(json.dumps(run.stored(("tt",))["tt"]))
    lib_text = (LIB / file_name("tt")).read_text()
    good = _render_with_copy(tmp_path / "unpatched", res_json, None)
    bad = _render_with_copy(tmp_path / "patched", res_json, FAULT_PATCH)
    assert good == lib_text, "lib/'s tt Liberty is not what the writer renders from lib/libchar"

    # the damage: hold_rising's tables exchanged in every such group, nothing else
    swapped, n = _hold_rising_swapped(liberty.parse(lib_text))
    assert n >= len(CELLS) and swapped != liberty.parse(lib_text)
    assert liberty.parse(bad) == swapped
    old, new = lib_text.splitlines(), bad.splitlines()
    assert len(old) == len(new)
    where = _where(old)
    changed = [i for i, (x, y) in enumerate(zip(old, new)) if x != y]
    assert changed and all(where[i] in (("hold_rising", "rise_constraint"),
                                         ("hold_rising", "fall_constraint")) for i in changed), \
        [(i + 1, where[i]) for i in changed if where[i][0] != "hold_rising"]

    cell, corner = X1, "tt"
    period_ns = detection.PERIOD * 1e9
    ws = {"unpatched": detection.windows_of(good, cell), "patched": detection.windows_of(bad, cell)}
    for d in sweep.DIRECTIONS:
        a, b = ws["unpatched"][d], ws["patched"][d]
        assert a.hold_rising != b.hold_rising and a.slew == b.slew, d
        assert (a.setup_rising, a.setup_falling, a.hold_falling) == \
            (b.setup_rising, b.setup_falling, b.hold_falling), d
    points = {d: sorted({round(sweep.ends(w[d], period_ns)["hold"] * 1e-9 + k * sweep.NEAR_STEP,
                               16) for w in ws.values() for k in (-5, -1, 0, 1, 5)})
              for d in sweep.DIRECTIONS}
    valid = err_valid.valid_ns(cell, corner, err_valid.window(good, cell))
    clear = detection.clear_ns(good, cell, ws["unpatched"]["rise"].slew)
    assert clear == detection.clear_ns(bad, cell, ws["patched"]["rise"].slew)
    sim = detection.simulate(cell, extracted(cell), corner, ws["unpatched"], tmp_path / "bench",
                             valid, points=points, clear_ns=clear)
    found = {}
    for k, w in ws.items():
        r = detection.judged(sim, w)
        found[k] = {d: [(b["arrival_ns"], b["region"], b["problems"]) for b in
                        r["directions"][d]["disagreements"]] for d in sweep.DIRECTIONS}
        for d, bad_ in found[k].items():
            assert r["directions"][d]["points"] == len(points[d])
            # a disagreement only where the two windows differ
            other = ws["patched" if k == "unpatched" else "unpatched"][d]
            assert all(sweep.region(a, w[d], period_ns) != sweep.region(a, other, period_ns)
                       for a, _, _ in bad_), (k, d, bad_)
    count = {k: sum(len(v) for v in f.values()) for k, f in found.items()}
    assert count["patched"] > 0 and count["unpatched"] == 0, (count, found)


# --- the netlist edits ---------------------------------------------------------------------------

def test_ungate_compare_edits_by_device(faults):
    text = library.topology(X1).spice()
    out = ungate_compare(faults, text)
    old, new = text.splitlines(), out.splitlines()
    changed = [ln for ln in old if ln not in new]
    assert sorted(ln.split()[0] for ln in changed) == ["XMNXA1", "XMNXB3", "XMPXGa", "XMPXGb"]
    assert "XMPXGa xn VPWR e VPB" in out and "XMPXGb xn VPWR VPWR VPB" in out
    assert "RXMNXA1_short xn xa1" in out and "RXMNXB3_short xb2 VGND" in out
    # no longer gated, and the old layout's netlist never was: each says what it missed
    with pytest.raises(ValueError, match="not clock-gated"):
        ungate_compare(faults, out)
    _built(X1)
    assert _gated(faults, extracted(X1).read_text())
    with pytest.raises(ValueError, match="ckb"):
        ungate_compare(faults, text.replace(" CLK ", " CLKX "))
    weak = weaken_err_pullup(faults, out, MARGINAL)
    (p,) = [ln for ln in weak.splitlines() if ln.startswith("XMPERR ")]
    assert "w=0.42 " in p and "l=0.15" not in p


# --- planted faults and the built cells on the simulator ---------------------------------------

@pytest.mark.long
@pytest.mark.parametrize("cell", CELLS)
def test_old_compare_fails(cell, tmp_path, faults):
    """(a) The design passes the reduced sweep (the X1 at tt, ss and ff, the others at tt); the
    same netlist with the clock gating removed fails it, by ERR rising above 10 % of VDD with D
    outside the window (D falling: Q 1 -> 0). (The built cell while its layout still has the
    old compare: test_built_cell_against_liberty.)"""
    corners = detection.CORNERS if cell == X1 else ("tt",)
    net = design_netlist(cell, faults)
    good = detection.bench_cell(cell, LIB, tmp_path / "good", corners, netlist=net,
                                points=FAULT_POINTS, waves=False)
    assert good["ok"], good
    bad = _fault(tmp_path, "ungated.spice", ungate_compare(faults, net.read_text()))
    res = detection.bench_cell(cell, LIB, tmp_path / "bad", corners, netlist=bad,
                               points=FAULT_POINTS, waves=False)
    assert not res["ok"]
    for corner in corners:
        c = res["corners"][corner]["directions"]["fall"]
        assert c["outside_err_max_V"] >= 0.1 * VDD[corner]
        glitch = [r for r, p in _problems(res, corner, "fall")
                  if r in ("captured", "next cycle") and "outside the window" in p]
        assert len(glitch) == 4, (corner, _problems(res, corner, "fall"))


@pytest.mark.long
def test_marginal_fault_fails(tmp_path, faults):
    """(b) The ungated design with ERR's pull-up weakened to MARGINAL of its strength: over
    every arrival of the sweep outside the window (D falling, tt) its glitch peaks between 10 %
    and 13 % of VDD, and the bench fails it on that criterion at each arrival where the design
    itself agrees with the window and the glitch crosses 10 %."""
    net = design_netlist(X1, faults)
    weak = _fault(tmp_path, "weak.spice", weaken_err_pullup(
        faults, ungate_compare(faults, net.read_text()), MARGINAL))
    w = sweep.liberty_window((LIB / file_name("tt")).read_text(), X1, "fall")
    outside = [a for a in detection.arrivals()
               if detection.region(a * 1e9, w, detection.PERIOD * 1e9)
               in ("captured", "next cycle")]
    runs = {k: detection.bench_cell(X1, LIB, tmp_path / k, corners=("tt",), netlist=n,
                                    directions=("fall",), points=outside, waves=False)
            for k, n in (("design", net), ("weak", weak))}
    rows = {k: {r["arrival_ns"]: r for r in _rows(tmp_path / k / X1 / "tt.json")}
            for k in runs}
    agree = set(rows["design"]) - {
        b["arrival_ns"] for b in runs["design"]["corners"]["tt"]["directions"]["fall"]
        ["disagreements"]}
    glitch = [r for a, r in rows["weak"].items()
              if a in agree and r["region"] in ("captured", "next cycle")]
    peak = max(r["err_max_V"] for r in glitch)
    assert 0.10 * VDD["tt"] < peak < 0.13 * VDD["tt"], peak
    flagged = {b["arrival_ns"] for b in runs["weak"]["corners"]["tt"]["directions"]["fall"]
               ["disagreements"] if any("outside the window" in p for p in b["problems"])}
    over = {r["arrival_ns"] for r in glitch if r["err_max_V"] >= 0.1 * VDD["tt"]}
    assert not runs["weak"]["ok"] and over and over <= flagged


def _rows(path):
    import json
    return json.loads(Path(path).read_text())["directions"]["fall"]["rows"]


def test_cut_shadow_node_fails_lvs_and_bench(tmp_path):
    """A Razor copy whose shadow storage node is cut: LVS fails, and the bench finds ERR not
    set where the window says D rising is detected, and set before the edge with D falling."""
    import klayout.db as kdb
    from kanaryflop.tech import sky130 as tech
    cell = X1
    gds = cut_shadow_node(cell, tmp_path / "cut", tmp_path / "copy")

    def licons(path):
        ly = kdb.Layout()
        ly.read(str(path))
        return kdb.Region(ly.cell(cell).shapes(ly.layer(*tech.LAYERS["licon1"]))).count()
    # the damage is there: the copy drew fewer contacts than the built cell has
    _built(cell)
    assert 0 < licons(gds) < licons(CELLS_DIR / cell / f"{cell}.gds")
    r = lvs.run_lvs(gds, tmp_path / "cut" / f"{cell}.spice", cell, tmp_path / "lvs")
    assert not r["ok"]
    lab = tmp_path / "pex" / f"{cell}.gds"
    lab.parent.mkdir(parents=True)
    add_body_labels(gds.resolve(), cell, lab)
    net = extract(lab, cell, tmp_path / "pex", "rc")
    res = detection.bench_cell(cell, LIB, tmp_path / "bench", corners=("tt",), netlist=net,
                               points=FAULT_POINTS, waves=False)
    assert not res["ok"]
    # D rising: the shadow never takes the late D, so the error is not flagged; D falling:
    # the cut node sits at 0 from the start, so ERR is set before the edge under test
    missed = [p for r, p in _problems(res, "tt", "rise")
              if r == "detected" and p.startswith("ERR down to")]
    assert len(missed) == 2, _problems(res, "tt", "rise")
    early = {b["arrival_ns"] for b in res["corners"]["tt"]["directions"]["fall"]
             ["disagreements"] if any("before the edge under test" in p for p in b["problems"])}
    assert len(early) == len(FAULT_POINTS)


@pytest.mark.long
@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_against_liberty(cell, tmp_path, faults):
    """The built cell's R+C netlist at tt, both directions: the full sweep on the X1, the
    reduced one on the others (`kanaryflop detection` sweeps every drive at tt, ss and ff).
    With the gated compare: no disagreement, and on the full sweep ERR held only where the
    Liberty allows it and across all of the window where it promises it."""
    _built(cell)
    full = cell == X1
    res = detection.bench_cell(cell, LIB, tmp_path, corners=("tt",), waves=full,
                               points=None if full else FAULT_POINTS)
    c = res["corners"]["tt"]
    w = err_valid.window((LIB / file_name("tt")).read_text(), cell)
    stated = err_valid.stated(cell, "tt", w)
    assert stated is not None and c["read_after_fall_ns"] == stated["valid_ps"] / 1000 > 0
    assert (tmp_path / cell / "tt.png").exists()
    if full:
        assert all(x["points"] >= 100 for x in c["directions"].values())
        assert c["step_ns"] <= 0.01 * c["period_ns"] + 1e-9
    assert _gated(faults, extracted(cell).read_text())
    assert res["ok"], [x["disagreements"][:5] for x in c["directions"].values()]
    for x in c["directions"].values() if full else ():
        lo, hi = x["measured_window_ns"]
        s = x["stated_window_ns"]
        assert s["err_possible_from"] < lo <= s["detected_from"] + c["step_ns"]
        assert s["detected_to"] - c["step_ns"] <= hi < s["err_possible_to"]


def test_bench_reads_at_the_stated_time(tmp_path):
    """Read 100 ps before the stated ERR valid time at ss, the bench finds ERR still rising for
    every D (rising) the window detects and for nothing else: the gated compare raises ERR only
    after CLK falls, so the falling edge sets ERR's time for every detected arrival, and the
    latest ones (the window's end: S still settling when CLK falls) are the slowest. Read at
    the stated time it finds none of those, and nothing else changes (ERR's clear after the next
    rising edge is judged at the Liberty's clear in both runs): the stated time is what makes
    those arrivals agree, and the bench checks full swing from there on. (Arrivals: every fifth
    of the grid, and every one over the window's last 0.3 ns and its end aperture.)"""
    cell = X1
    _built(cell)
    text = (LIB / file_name("ss")).read_text()
    ws = detection.windows_of(text, cell)
    w = ws["rise"]
    valid = err_valid.valid_ns(cell, "ss", err_valid.window(text, cell))
    end = detection.PERIOD * 1e9 / 2 - w.setup_falling
    grid = detection.arrivals()
    points = [a for k, a in enumerate(grid)
              if k % 5 == 0 or end - 0.3 <= a * 1e9 <= 1 + w.hold_falling]
    detected = {round(a * 1e9, 6) for a in points
                if detection.region(a * 1e9, w, detection.PERIOD * 1e9) == "detected"}
    got, low = {}, {}
    for k, read in (("early", valid - 0.1), ("stated", valid)):
        res = detection.bench(cell, extracted(cell), "ss", ws, tmp_path / k, read,
                              points=points, directions=("rise",),
                              clear_ns=detection.clear_ns(text, cell, w.slew))
        got[k] = {(b["arrival_ns"], p) for b in res["directions"]["rise"]["disagreements"]
                  for p in b["problems"]}
    late = {(a, p) for a, p in got["early"] if p.startswith("ERR down to")}
    assert len(detected) > 20 and {round(a, 6) for a, _ in late} == detected
    mv = {a: float(p.split()[3]) for a, p in late}
    assert min(mv, key=mv.get) > end - 0.1
    assert got["early"] - late == got["stated"]
    assert not any(p.startswith("ERR down to") for _, p in got["stated"])
