"""The routed block (issues 7, 17: block/, `make block`), on OpenROAD-flow-scripts' sky130hd
platform with the library's shipped fragment (lib/orfs/).

The flow's results are read from build/block/report.json; the flow is run first (once per
session) when that report is missing or older than the block's sources or the library views.
Quick tests of the RTL generator and the testbench need no flow run (the spec comparison:
tests/test_block_spec.py).
"""
import fcntl
import json
import subprocess
import sys
from pathlib import Path

import pytest

# block/ is not part of the installed package: import it from the repository
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from block import flow, netlist, sim, spec, views  # noqa: E402
from block import sta as block_sta  # noqa: E402
from kanaryflop import library

ROOT = library.ROOT
REPORT = flow.OUT / "report.json"
SOURCES = [*sorted((ROOT / "block").glob("*.py")), *sorted((ROOT / "block").glob("*.tcl")),
           ROOT / "block" / "kf_block.sdc", ROOT / "block" / "config.mk",
           ROOT / "block" / "spec.yaml", *sorted((ROOT / "lib").iterdir()),
           *sorted((ROOT / "lib" / "orfs").iterdir()),
           *sorted((ROOT / "kanaryflop" / "cells").glob("*.py")),
           *sorted((ROOT / "kanaryflop" / "layout").glob("*.py"))]


# --- quick: the generator and the testbench ----------------------------------------------------

def _lib_cells():
    try:
        return views.cells()
    except ValueError as e:          # a cell in the LEF without its other views
        pytest.fail(f"lib/ views are inconsistent: {e}")


def test_netlist_uses_every_library_cell():
    cells = _lib_cells()
    fams = views.by_function(cells)
    if "razor_ff" not in fams:
        pytest.fail(f"lib/ holds no Razor flip-flop views yet (cells: {[c.name for c in cells]})")
    n, ins, outs, ff = netlist.build(cells)
    used = {c for c, _, _ in n.insts}
    assert {c.name for c in cells} <= used
    # a pipeline of two stages or more, BITS Razor flip-flops per stage
    assert len(ff) == netlist.BITS * netlist.STAGES and netlist.STAGES >= 2
    assert all(next(c for c, name, _ in n.insts if name == inst).startswith("kanaryflop__razor")
               for inst in ff.values())
    # every Razor ERR reaches the OR4 tree, and the tree's root the latch's E directly: no gate
    # (a Razor's ERR is 0 while CLK is high, issue 16), and nothing else reads the root
    pins = {name: p for _, name, p in n.insts}
    cell_of = {name: c for c, name, _ in n.insts}
    or_inputs = {net for name, p in pins.items() if name.startswith("u_or_") for k, net in p.items()
                 if k in "ABCD"}
    assert {p["ERR"] for name, p in pins.items() if name in ff.values()} <= or_inputs
    (root,) = [name for name, p in pins.items() if p.get("X") == "err_any"]
    assert cell_of[root].startswith("kanaryflop__or4")
    latches = {name for name in pins if name.startswith("u_errlatch")}
    assert latches and all(pins[name]["E"] == "err_any" for name in latches)
    assert {name for name, p in pins.items() if "err_any" in p.values()} == latches | {root}


def test_netlist_refuses_unknown_family():
    cells = _lib_cells()
    odd = views.LibCell("kanaryflop__mystery_1", "mystery_ff", "X1", ("CLK", "D"), ("Q",), 5.0, 5.44)
    with pytest.raises(ValueError, match="mystery_ff"):
        netlist.build(cells + [odd])


def test_testbench_has_a_late_arrival_inside_the_high_phase():
    info = {"bits": 8, "stages": 2, "period_ns": 10.0, "high_ns": 1.5}
    tb = sim.testbench(info, None, late_bit=3)
    assert "d[3] = ~d[3];   // late arrival" in tb
    assert 0 < sim.LATE_NS < info["high_ns"]
    # its points in time only move forward (a point in the past fails the run: KF_CHECK schedule)
    import re
    pts = [10 + int(n) * info["period_ns"] + float(o)
           for n, o in re.findall(r"wait_cycle_point\((\d+), ([\d.]+)\)", tb)]
    assert len(pts) > 50 and all(a <= b for a, b in zip(pts, pts[1:]))
    # the testbench moves clr_b inside the SDC's input delays (spec: clear)
    clear = spec.load()["inputs"]["clear"]
    assert clear["min_ns"] <= sim.CLR_AFTER_FALL_NS
    assert info["high_ns"] + sim.CLR_AFTER_FALL_NS <= clear["max_ns"]
    for name in ("clean_err_none", "late_err_bit", "late_err_only", "late_sticky", "after_sticky",
                 "cleared_sticky"):
        assert f'"{name}"' in tb


def test_rtl_instantiates_the_library_and_leaves_the_rest_to_synthesis():
    """The RTL the flow reads: library cells by name, the logic around them behavioural (no kit
    cell: synthesis, CTS and the resizer choose those)."""
    text = netlist.verilog(*netlist.build(_lib_cells())[:3])
    assert "sky130_fd_sc_hd__" not in text
    assert text.count("assign ") == netlist.BITS * (netlist.STAGES - 1)
    assert all(f" {c.name} " in text for c in _lib_cells())


@pytest.mark.long
def test_rail_check_sees_the_pdngen_trap(tmp_path):
    """The flow up to placement with the shipped fragment's pdngen hooks removed: the rail check
    finds double-height cells on wrong-net rails (shared/notes/openroad-double-height.md). With
    the hooks (the flow's own run) it finds none: test_rail_polarity."""
    cells = _lib_cells()
    netlist.write(tmp_path, views.LIB)
    work = tmp_path / "orfs"
    work.mkdir()
    flow.run_orfs(tmp_path / f"{netlist.TOP}.v", work, target="place", hooks=False)
    odb = flow.orfs_dirs(work)["results"] / "3_place.odb"
    r = flow.rail_check(odb, tmp_path)
    assert r["dh_instances"] >= len(cells)
    assert r["bad_dh"] > 0, r


# --- the flow's results -------------------------------------------------------------------------

def _stale() -> bool:
    newest = max(p.stat().st_mtime for p in SOURCES if p.exists())
    return not REPORT.exists() or REPORT.stat().st_mtime < newest


@pytest.fixture(scope="session")
def report():
    # one flow run however many pytest-xdist workers ask: the first takes the lock and runs it
    lock = ROOT / "build" / "block.lock"
    lock.parent.mkdir(exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        if _stale():
            # its summary beside its results, not over the committed reports/block.md (the
            # tests leave the work tree as they found it; `make block` writes that one)
            subprocess.run([sys.executable, "-m", "block.flow", "--report",
                            str(flow.OUT / "block.md")], cwd=ROOT, timeout=1200)
    assert REPORT.exists(), "the block flow wrote no report"
    r = json.loads(REPORT.read_text())
    assert r.get("error") is None, f"the block flow stopped: {r.get('error')}"
    return r


def test_every_library_cell_is_placed(report):
    masters = report["pnr"]["masters"]
    for c in report["cells"]["library"]:
        assert masters.get(c, 0) >= 1, c
    assert report["rails"]["dh_instances"] == sum(masters.get(c, 0) for c in report["cells"]["library"])


def test_no_library_instance_swapped_resized_or_inserted(report):
    """Synthesis, CTS and the resizer left every library instance of the RTL as it was (every
    library cell is dont_use in the Liberty), and added none."""
    i = report["instances"]
    assert i["count"] == len(report["netlist"]["library_instances"]) > 0
    assert i["missing"] == [] and i["swapped"] == [] and i["inserted"] == []


def test_final_sdc_keeps_the_clock_waveform(report):
    """The flow's last SDC has the spec's clock: the platform re-creates clocks at 50 % duty in
    global routing, the fragment's hooks put the waveform back."""
    c = report["clock"]
    assert c["final_sdc"] == c["spec"] == flow.spec_clock()
    assert c["spec"]["waveform_ns"][1] == spec.load()["clock"]["high_ns"]


def test_hold_repaired_by_the_flow(report):
    """No delay cell in the RTL: the flow's hold repair padded the paths into the Razors."""
    assert report["orfs"]["hold_buffers"] > 0


def test_library_lef_matches_built_cells(report):
    assert report["cells"]["lef_differs_from_built_gds"] == []


def test_router_clean(report):
    assert report["orfs"]["route_drc"] == 0


def test_rail_polarity(report):
    r = report["rails"]
    assert r["dh_instances"] > 0 and r["rail_pins"] > 0
    assert r["bad"] == 0 and r["bad_dh"] == 0


def test_drc_magic_zero(report):
    d = report["drc_magic"]
    assert d["errors"] == 0, d.get("rules")
    assert d["ok"]


def test_drc_klayout_zero(report):
    d = report["drc_klayout"]
    assert d["violations"] == 0, d.get("rules")
    assert d["ok"] and d["rules_checked"] > 100


def test_lvs_matches(report):
    lvs = report["lvs"]
    assert lvs["match"], lvs.get("report")
    assert lvs["ok"] and lvs["pins_equivalent"] and not lvs["property_errors"], lvs["problems"]
    assert lvs["devices"][0] == lvs["devices"][1] > 0


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_timing_met(report, corner):
    s = report["sta"][corner]
    # sta ran to its end and every line of its log and reports was read
    assert s["exit"] == 0 and not s["errors"] and s["problems"] == [], s["problems"]
    assert s["wns_max"] >= 0 and s["wns_min"] >= 0, s
    # no violator of any check type (block/sta.py counts every row of the violators report)
    assert s["violators"] == dict.fromkeys(block_sta.KINDS, 0), s["violator_lines"]
    # nothing unconstrained: the ERR network reaches err through the latch's timed preset arc
    assert s["check_setup"] == [], s["check_setup"]
    # OpenSTA's pulse-width check ran on every Razor CLK (high and low), none violated
    pw = s["pulse_width"]
    assert pw["checked"] >= 2 * report["netlist"]["bits"] * report["netlist"]["stages"], pw
    assert pw["violated"] == [] and pw["missing"] == [] and pw["worst_slack"] >= 0, pw
    # the clock's phases cover every Razor's min pulse width (read at the routed CLK slew)
    assert s["clk_pulse"] and all(w["margin_ns"] >= 0 for w in s["clk_pulse"].values()), s["clk_pulse"]
    # every driver annotated from the corner's SPEF but those driving nothing
    assert s["parasitics"]["unannotated"] == [] and s["parasitics"]["partial"] == [], s["parasitics"]


def test_simulation(report):
    s = report["sim"]
    assert s["completed"] and s["sdf"], s
    assert s["clk_to_q_ns"] > 0.05, s   # delays from the SDF are in effect
    c = s["checks"]
    # clean cycles: no ERR, err low, q as the model -- every one of them
    assert c["clean_err_none"]["pass"] >= sim.CLEAN and c["clean_err_none"]["fail"] == 0
    assert c["clean_sticky"]["fail"] == 0 and c["clean_q"]["fail"] == 0
    # the late arrival raises that bit's ERR (only it) and the sticky latch
    for k in ("late_err_bit", "late_err_only", "late_sticky"):
        assert c[k] == {"pass": 1, "fail": 0, "first_fail": None}, (k, c[k])
    # the ERR falls again, the latch holds until cleared, then stays clear
    assert c["after_err_none"]["fail"] == 0 and c["after_sticky"]["fail"] == 0
    assert c["cleared_sticky"]["pass"] == sim.CLEAN2 and c["cleared_sticky"]["fail"] == 0
    # every line of vvp's answer accounted for: no SDF message but the expected ones
    assert s["unexpected"] == [] and s["problems"] == [], s["problems"]
    assert s["ok"]


def test_every_check_of_the_verdict_met(report):
    assert report["verdict"] and all(report["verdict"].values()), \
        [k for k, ok in report["verdict"].items() if not ok]


def test_check_tools_names_a_missing_flow(monkeypatch):
    """`make tools` finds OpenROAD-flow-scripts where the block needs it, and says so when
    FLOW_HOME points elsewhere."""
    from kanaryflop import tools
    assert tools.missing() == []
    monkeypatch.setenv("FLOW_HOME", "/nokit")
    got = tools.missing()
    assert len(got) == 2 and all("FLOW_HOME" in p and p.startswith("/nokit/") for p in got)
