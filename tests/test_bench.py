"""The pure parts of ``kanaryflop bench`` (kanaryflop/bench.py, kanaryflop/simlog.py): the
projection's arithmetic on a synthetic measurement, the simulation log written by two processes
at once, and the report writer. No stage is run."""
from __future__ import annotations

import json
import subprocess
import sys

import pytest

from kanaryflop import bench, simlog, spec

R1 = {"name": "kf__razor_1", "function": "razor_ff", "drive": "X1"}
R2 = {"name": "kf__razor_2", "function": "razor_ff", "drive": "X2"}
O1 = {"name": "kf__or4_1", "function": "error_or4", "drive": "X1"}
L1 = {"name": "kf__errlatch_1", "function": "sticky_error_latch", "drive": "X1"}
BUILT = [R1, R2, O1, L1]


def cell(name, function, drive):
    return {"name": name, "function": function, "drive": drive}


def stage(name, wall, cpu, ok=True, by_cell=None, **kw):
    sims = by_cell or {}
    return {"stage": name, "wall_s": wall, "cpu_s": cpu, "ok": ok, "exit": 0 if ok else 3,
            "peak_mb": 100.0, "simulations": {"total": sum(sims.values()), "by_kind": {},
                                              "by_cell": sims}, **kw}


# --- nearest built cell ----------------------------------------------------------------------

def test_family_without_generator_costs_as_the_razor_of_its_drive():
    assert bench.nearest(cell("canaryff X2", "canary_ff", "X2"), BUILT) is R2
    assert bench.nearest(cell("tdff X1", "transition_detector_ff", "X1"), BUILT) is R1
    # no Razor X4 built: the nearest drive
    assert bench.nearest(cell("razorffr X4", "razor_ff_reset", "X4"), BUILT) is R2


def test_built_cell_and_own_family_first():
    assert bench.nearest(R1, BUILT) is R1
    # an OR4 X2 that is not built costs as the OR4 X1, never as the Razor X2 of its drive
    assert bench.nearest(cell("or4 X2", "error_or4", "X2"), BUILT) is O1
    # a flip-flop family with a built cell of its own costs as that, not as a Razor
    f1 = cell("kf__dsff_1", "double_sampling_ff", "X1")
    assert bench.nearest(cell("dsff X2", "double_sampling_ff", "X2"), [R2, f1]) is f1


def test_no_cell_to_cost_as_is_an_error():
    with pytest.raises(bench.BenchError, match=r"or4 X1 .*no built cell of its family"):
        bench.nearest(cell("or4 X1", "error_or4", "X1"), [R1, L1])
    with pytest.raises(bench.BenchError, match="nor a Razor"):
        bench.nearest(cell("canaryff X1", "canary_ff", "X1"), [O1])


def test_wrong_family_name_names_the_field_and_the_allowed_values():
    bad = cell("kf__razor_1", "razorff", "X1")
    with pytest.raises(bench.BenchError) as e:
        bench.project([stage("build", 10.0, 10.0)], [bad, O1], [O1])
    msg = str(e.value)
    assert "built[0] (kf__razor_1)" in msg and "field 'function'" in msg and "'razorff'" in msg
    assert ", ".join(spec.FUNCTIONS) in msg
    with pytest.raises(bench.BenchError, match=r"targets\[1\].*field 'drive': 'X3' is not one "
                                               r"of X1, X2, X4"):
        bench.project([], BUILT, [O1, cell("or4 X3", "error_or4", "X3")])
    with pytest.raises(bench.BenchError, match=r"targets\[0\] \(x\): field 'function' missing"):
        bench.project([], BUILT, [{"name": "x", "drive": "X1"}])


# --- shares and the projection ---------------------------------------------------------------

def test_projection_arithmetic():
    targets = [R1, R2, O1, L1,
               cell("canaryff X1", "canary_ff", "X1"), cell("canaryff X2", "canary_ff", "X2"),
               cell("razorffr X4", "razor_ff_reset", "X4"), cell("or4 X2", "error_or4", "X2")]
    stages = [
        # simulations naming cells (and some naming none, which set no share)
        stage("sims", 100.0, 180.0, by_cell={R1["name"]: 30, R2["name"]: 50, O1["name"]: 15,
                                             L1["name"]: 5, "-": 99}),
        # per-cell seconds the stage reports win over its simulations
        stage("secs", 40.0, 60.0, by_cell={R1["name"]: 1},
              cell_seconds={R1["name"]: 1.0, R2["name"]: 1.0, O1["name"]: 2.0,
                            L1["name"]: 4.0}),
        # nothing per cell: an equal share among the stage's families (the Razors)
        stage("equal", 20.0, 20.0, families=["razor_ff"]),
        stage("fixed", 50.0, 70.0, per_cell=False),
        stage("broken", 7.0, 7.0, ok=False),
    ]
    p = bench.project(stages, BUILT, targets)
    rows = {r["stage"]: r for r in p["stages"]}
    assert [r["stage"] for r in p["stages"]] == ["sims", "secs", "equal", "fixed"]
    assert p["failed"] == ["broken"]
    assert {c["name"]: c["costed_as"] for c in p["cells"]} == {
        R1["name"]: R1["name"], R2["name"]: R2["name"], O1["name"]: O1["name"],
        L1["name"]: L1["name"], "canaryff X1": R1["name"], "canaryff X2": R2["name"],
        "razorffr X4": R2["name"], "or4 X2": O1["name"]}
    # sims: shares .30 .50 .15 .05; targets R1 R2 O1 L1 R1 R2 R2 O1 -> 2 x .3 + 3 x .5 + 2 x .15
    # + .05 = 2.45
    assert rows["sims"]["share_from"] == "simulations"
    assert rows["sims"]["per_cell_wall_s"] == {R1["name"]: 30.0, R2["name"]: 50.0,
                                               O1["name"]: 15.0, L1["name"]: 5.0}
    assert rows["sims"]["projected_wall_s"] == pytest.approx(245.0)
    assert rows["sims"]["projected_cpu_s"] == pytest.approx(441.0)
    # secs: shares 1/8 1/8 2/8 4/8 -> (2 + 3) x 1/8 + 2 x 2/8 + 4/8 = 13/8
    assert rows["secs"]["share_from"] == "seconds"
    assert rows["secs"]["projected_wall_s"] == pytest.approx(40.0 * 13 / 8)
    # equal over the two Razors: five of the targets cost as a Razor -> 5/2
    assert rows["equal"]["share_from"] == "equal"
    assert rows["equal"]["per_cell_wall_s"][O1["name"]] == 0.0
    assert rows["equal"]["projected_wall_s"] == pytest.approx(50.0)
    assert rows["fixed"]["share_from"] == "fixed"
    assert rows["fixed"]["projected_wall_s"] == 50.0 and rows["fixed"]["projected_cpu_s"] == 70.0
    assert p["wall_s"] == pytest.approx(210.0)
    assert p["projected_wall_s"] == pytest.approx(245.0 + 65.0 + 50.0 + 50.0)
    # the built cells alone project to what was measured
    same = bench.project(stages, BUILT, BUILT)
    for r in same["stages"]:
        assert r["projected_wall_s"] == pytest.approx(r["wall_s"])
        assert r["projected_cpu_s"] == pytest.approx(r["cpu_s"])


def test_equal_share_over_every_cell_without_families():
    w, src = bench.shares(stage("x", 10.0, 10.0), BUILT)
    assert src == "equal" and w == {b["name"]: 0.25 for b in BUILT}


def test_the_specs_cells_all_project_onto_the_library():
    """Every cell the specs ask for has a cell to cost as among the library's (a flip-flop-class
    family without a generator: the Razor of its drive, which the library has for every drive)."""
    built, targets = bench.built_cells(), bench.spec_cells()
    assert len(targets) == sum(len(sp.drives) for sp in spec.load_specs())
    p = bench.project([stage("x", 1.0, 1.0)], built, targets)
    by_name = {b["name"]: b for b in built}
    for c in p["cells"]:
        to = by_name[c["costed_as"]]
        if c["name"] in by_name:
            assert to["name"] == c["name"]
        elif c["function"] in bench.FLOP_CLASS and not any(
                b["function"] == c["function"] for b in built):
            assert (to["function"], to["drive"]) == ("razor_ff", c["drive"])
        else:
            assert to["function"] == c["function"]


def test_stage_selection():
    names = [s.name for s in bench.select(["tests", "characterise-cold", "build"])]
    assert names == ["build", "characterise-cold:tt", "characterise-cold:ss",
                     "characterise-cold:ff", "tests"]
    assert [s.name for s in bench.select(["characterise-cold:ss"])] == ["characterise-cold:ss"]
    with pytest.raises(bench.BenchError, match=r"--stages: signof unknown; allowed: build, "):
        bench.select(["build", "signof"])


# --- the simulation log ----------------------------------------------------------------------

WRITER = """
import sys
from kanaryflop import simlog
kind, cell, n = sys.argv[1], sys.argv[2], int(sys.argv[3])
for _ in range(n):
    simlog.record(kind, None if cell == "none" else cell)
"""


def test_sim_log_from_two_processes(tmp_path, monkeypatch):
    log = tmp_path / "sims.log"
    env = {**__import__("os").environ, simlog.ENV: str(log)}
    n = 400
    procs = [subprocess.Popen([sys.executable, "-c", WRITER, "runner.Session", "kf__razor_1",
                               str(n)], env=env),
             subprocess.Popen([sys.executable, "-c", WRITER, "pex_sim", "none", str(n)], env=env)]
    assert [p.wait() for p in procs] == [0, 0]
    got = simlog.count(log)
    assert got == {"total": 2 * n, "by_kind": {"pex_sim": n, "runner.Session": n},
                   "by_cell": {"-": n, "kf__razor_1": n}}
    lines = log.read_text().splitlines()
    assert len(lines) == 2 * n and set(lines) == {"runner.Session\tkf__razor_1", "pex_sim\t-"}
    # unset: nothing is written
    monkeypatch.delenv(simlog.ENV, raising=False)
    simlog.record("pex_sim", "kf__razor_1")
    assert len(log.read_text().splitlines()) == 2 * n
    # set in this process: appended
    monkeypatch.setenv(simlog.ENV, str(log))
    simlog.record("deck.run")
    assert simlog.count(log)["by_kind"]["deck.run"] == 1


def test_sim_log_errors(tmp_path, monkeypatch):
    assert simlog.count(tmp_path / "none.log") == {"total": 0, "by_kind": {}, "by_cell": {}}
    bad = tmp_path / "bad.log"
    bad.write_text("pex_sim\tkf__or4_1\ngarbage\n")
    with pytest.raises(ValueError, match=r"bad.log:2: not"):
        simlog.count(bad)
    monkeypatch.setenv(simlog.ENV, str(tmp_path / "x.log"))
    with pytest.raises(ValueError, match="tab or newline"):
        simlog.record("pex_sim", "a\tb")


# --- the report --------------------------------------------------------------------------------

def test_report_writer(tmp_path):
    stages = [stage("build", 11.04, 18.9, cell_seconds={b["name"]: 1.0 for b in BUILT}),
              stage("signoff", 321.5, 600.25, by_cell={R1["name"]: 6, O1["name"]: 6}),
              stage("err-valid", 12.0, 20.0, ok=False, families=["razor_ff"])]
    stages[2]["exit"] = 3
    targets = [*BUILT, cell("canaryff X1", "canary_ff", "X1")]
    data = {"command": "kanaryflop bench --stages build signoff err-valid -j 2", "jobs": 2,
            "cores": 8, "commit": "abc1234+dirty", "date": "2026-01-02T03:04:05+00:00",
            "built": BUILT, "targets": targets, "stages": stages,
            "changed_files": ["reports/err_valid.json"]}
    data["projection"] = bench.project(stages, BUILT, targets)
    md, js = bench.write(data, tmp_path / "out")
    assert (md.name, js.name) == ("bench.md", "bench.json")
    assert json.loads(js.read_text()) == data
    text = md.read_text()
    for want in ("`kanaryflop bench --stages build signoff err-valid -j 2`",
                 "Cores: 2 given to each stage", "of 8 this process may run on",
                 "Commit: abc1234+dirty", "Date: 2026-01-02T03:04:05+00:00",
                 "| build | 0 | 11.0 | 18.9 | 100 | 0 |",
                 "| signoff | 0 | 321.5 | 600.2 | 100 | 12 |",
                 "| err-valid | **3 (failed)** | 12.0 | 20.0 | 100 | 0 |",
                 "Tracked files the stages rewrote: reports/err_valid.json.",
                 "## Projection: the 5 cells of the specs",
                 "Failed, not in the totals: err-valid.",
                 "canaryff X1 (canary_ff)", "Method: "):
        assert want in text, want
    # per built cell: the sign-off's 6 simulations of the Razor X1, half of the stage
    assert f"| {R1['name']} | 2.8 s, 0 sims | 160.8 s, 6 sims |" in text
    p = data["projection"]
    # build: five quarters (the canary costs as the Razor X1); signoff: the Razor X1's half
    # twice and the OR4's half once
    assert p["projected_wall_s"] == pytest.approx(11.04 * 5 / 4 + 321.5 * 3 / 2, abs=0.02)
    assert f"**{p['projected_wall_s']:.1f}**" in text


def test_report_with_a_projection_error(tmp_path):
    data = {"command": "kanaryflop bench", "jobs": 1, "cores": 1, "commit": "abc1234",
            "date": "d", "built": [], "targets": [O1],
            "stages": [stage("build", 1.0, 1.0)],
            "projection": {"error": "built: no built cell to cost the targets as",
                           "cells": [O1]}}
    text = bench.write(data, tmp_path)[0].read_text()
    assert "Not projected: built: no built cell to cost the targets as" in text


def _bench_data(tests_wall, projected, jobs=2, ok=True):
    return {"jobs": jobs, "commit": "abc",
            "stages": [{"stage": "build", "ok": True, "exit": 0, "wall_s": 5.0},
                       {"stage": "tests", "ok": ok, "exit": 0 if ok else 1,
                        "wall_s": tests_wall}],
            "projection": {"stages": [{"stage": "tests", "projected_wall_s": projected}]}}


def test_misses_at_the_edges_of_the_targets():
    """Issue 20's targets as the not-met list reads them: the tests stage at its limit passes and
    half a second over fails, the projection likewise, each alone; a bench on other than 2
    cores, a failed stage, a missing tests stage or projection are each a row."""
    T, P = bench.TARGET_TESTS_S, bench.TARGET_TESTS_PROJECTED_S
    assert bench.misses(_bench_data(T, P)) == []
    (what, measured, target), = bench.misses(_bench_data(T + 0.5, P))
    assert what.startswith("tests (") and measured == f"{T + 0.5:.0f} s" and str(T) in target
    (what, measured, target), = bench.misses(_bench_data(T, P + 0.5))
    assert what.startswith("tests wall projected") and str(P) in target
    assert [m[0] for m in bench.misses(_bench_data(T, P, jobs=3))] == ["benchmark cores"]
    assert [m[0] for m in bench.misses(_bench_data(T + 100, P, ok=False))] == \
        ["bench stage tests"]
    d = _bench_data(T, P)
    d["stages"] = d["stages"][:1]
    assert [m[0] for m in bench.misses(d)] == ["bench stage tests"]
    d = _bench_data(T, P)
    d["projection"] = {"error": "no built cell"}
    assert [m[1] for m in bench.misses(d)] == ["no built cell"]


def test_not_met_lists_the_bench_misses(tmp_path):
    from kanaryflop.verify import not_met
    f = tmp_path / "bench.json"
    assert [r.measured for r in not_met.bench_rows(f)] == ["bench.json missing"]
    f.write_text(json.dumps(_bench_data(bench.TARGET_TESTS_S + 1, bench.TARGET_TESTS_PROJECTED_S)))
    (r,), = [not_met.bench_rows(f)]
    assert r.subject == "library at abc" and "tests" in r.what
    f.write_text(json.dumps(_bench_data(bench.TARGET_TESTS_S, bench.TARGET_TESTS_PROJECTED_S)))
    assert not_met.bench_rows(f) == []


def test_porcelain_paths_keep_the_first_path_whole():
    """The bench once listed 'eports/compare_seq.json': the output was stripped, and the first
    line's blank status column with it."""
    assert bench.porcelain_paths(" M reports/a.json\nM  lib/b.lib\n?? c\n") == \
        ["reports/a.json", "lib/b.lib", "c"]
