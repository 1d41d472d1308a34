"""``kanaryflop bench``: what each stage of the library's build and checks costs, and what the
cells the specs ask for would cost (issue 20). A benchmark, not a test: it asserts nothing about
the figures, it records them.

Each stage runs as one subprocess in the repository (as ``make`` runs it: the same build/ tree
and caches), on the first ``-j`` cores this process may run on (its CPU affinity) and told to
use ``-j`` of them. Stages that take an output option write into build/bench/ (the sign-off's
reports, the P:N characterisation's report, the block's report), so the committed reports stay
as they are; err-valid, detection, measure and compare-seq rewrite their reports under reports/
as ``make`` does (the report lists every tracked file a stage changed). Per stage: wall
seconds, CPU seconds of the stage and every descendant it waited for, and the largest resident
set of any of them (``os.wait4``), and the ngspice simulations it ran: the stage gets
``KANARYFLOP_SIM_LOG`` (:mod:`kanaryflop.simlog`) and the lines are counted, per cell where the
line names one. A stage that fails is reported with its exit code; the bench goes on and exits 1
at the end.

The projection (:func:`project`) costs every cell the specs ask for as its nearest built cell
(:func:`nearest`) from that cell's share of each stage (:func:`shares`).

Writes <out>/bench.md and <out>/bench.json (default reports/); each stage's output goes to
build/bench/<stage>.log and its simulation log to build/bench/sims/<stage>.log.
"""
from __future__ import annotations

import datetime
import json
import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from kanaryflop import simlog, spec
from kanaryflop.paths import report_path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "bench"
OUT = ROOT / "reports"
CORNERS = ("tt", "ss", "ff")       # kanaryflop.libchar.run.LIBERTY_CORNERS (checked in main)
# families whose cells cost, without a built cell of their own, what a Razor flip-flop costs
FLOP_CLASS = ("razor_ff", "razor_ff_reset", "transition_detector_ff", "double_sampling_ff",
              "canary_ff")
RAZOR = "razor_ff"


# issue 20's targets for the tests (`.ci/run`'s test stage), on TARGET_CORES cores: as measured
# for the cells built today, and as projected for every cell the specs ask for
TARGET_CORES = 2
TARGET_TESTS_S = 20 * 60
TARGET_TESTS_PROJECTED_S = 30 * 60


class BenchError(ValueError):
    """Wrong input to the projection: the message names the record, the field and what is
    allowed."""


# --- stages ------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    name: str
    what: str                       # one line for the report
    argv: tuple[str, ...]           # after "python -m"; "{j}" is replaced by the core count
    env: tuple[tuple[str, str], ...] = ()
    per_cell: bool = True           # False: its cost does not grow with the cells (the block)
    families: tuple[str, ...] = ()  # the families it works on, when not every one (equal share)
    seconds_from: str = ""          # "build-log" | "signoff-log": per-cell seconds its log reports
    libchar_corner: str = ""        # its libchar json (build/libchar/bench/<corner>.json)


def _kf(*a: str) -> tuple[str, ...]:
    return ("kanaryflop.cli", *a)


def stages() -> list[Stage]:
    """Every stage, in the order they run (``make``'s order)."""
    out = [
        Stage("build", "kanaryflop build: every cell's schematic, GDS and .mag",
              _kf("build", "-j", "{j}"), seconds_from="build-log"),
        Stage("pn-ratios", "kanaryflop characterise (make characterise): P:N ratios, stack "
              "factors, the nfet L study, for the spec set (not per cell)",
              _kf("characterise", "-j", "{j}", "--out", report_path(WORK / "pn-ratios"),
                  "--work", report_path(WORK / "pn-ratios" / "work")),
              env=(("KANARYFLOP_NOCACHE", "1"),), per_cell=False),
    ]
    for c in CORNERS:
        out.append(Stage(f"characterise-cold:{c}",
                         f"kanaryflop bench-liberty at {c}, no cache "
                         f"(KANARYFLOP_NOCACHE=1): every Liberty table and constraint",
                         _kf("bench-liberty", "--corners", c, "-j", "{j}"),
                         env=(("KANARYFLOP_NOCACHE", "1"),), libchar_corner=c))
    out += [
        Stage("signoff", "kanaryflop signoff: DRC (Magic, KLayout), LVS, PEX simulation, "
              "invariants, XOR kit check per cell",
              _kf("signoff", "-j", "{j}", "--reports", report_path(WORK / "signoff")),
              seconds_from="signoff-log"),
        Stage("measure", "kanaryflop measure: rise/fall balance of the combinational cells",
              _kf("measure", "-j", "{j}"), families=("error_or4",)),
        Stage("compare-seq", "kanaryflop compare-seq: the Razors beside the kit composite",
              _kf("compare-seq", "-j", "{j}"), families=(RAZOR,)),
        Stage("err-valid", "kanaryflop err-valid: when ERR is valid, per corner",
              _kf("err-valid", "-j", "{j}")),
        Stage("detection", "kanaryflop detection: D swept across the clock edge",
              _kf("detection", "-j", "{j}")),
        Stage("block", "python -m block.flow: the routed demonstration block (a fixed design)",
              ("block.flow", "--report", report_path(WORK / "block.md")), per_cell=False),
        Stage("tests", "pytest -q -n <j> --dist loadgroup tests (make pytest)",
              ("pytest", "-q", "-n", "{j}", "--dist", "loadgroup", "tests")),
    ]
    return out


def select(names: list[str] | None) -> list[Stage]:
    """The stages named (a corner-less ``characterise-cold`` is every corner), in run order."""
    every = stages()
    if not names:
        return every
    allowed = [s.name for s in every] + ["characterise-cold"]
    bad = [n for n in names if n not in allowed]
    if bad:
        raise BenchError(f"--stages: {', '.join(bad)} unknown; allowed: {', '.join(allowed)}")
    want = set(names)
    return [s for s in every if s.name in want
            or (s.name.startswith("characterise-cold:") and "characterise-cold" in want)]


# --- running one stage ---------------------------------------------------------------------------

def run_stage(st: Stage, jobs: int, cores: list[int], log_dir: Path = WORK) -> dict:
    """Run ``st`` on ``cores[:jobs]``; return its figures (see the module docstring)."""
    log_dir = Path(log_dir)
    (log_dir / "sims").mkdir(parents=True, exist_ok=True)
    safe = st.name.replace(":", "_")
    log, sims = log_dir / f"{safe}.log", log_dir / "sims" / f"{safe}.log"
    sims.unlink(missing_ok=True)
    argv = [sys.executable, "-m", *(a.replace("{j}", str(jobs)) for a in st.argv)]
    env = dict(os.environ, OMP_NUM_THREADS="1", **dict(st.env))
    env[simlog.ENV] = str(sims)
    mine = set(cores[:jobs])
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.Popen(argv, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, stdout=f,
                             stderr=subprocess.STDOUT,
                             preexec_fn=lambda: os.sched_setaffinity(0, mine))
        _, status, ru = os.wait4(p.pid, 0)
    wall = time.monotonic() - t0
    p.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    out = {"stage": st.name, "what": st.what,
           "command": " ".join(shlex.quote(a) for a in ["python", "-m", *argv[2:]]),
           "env": dict(st.env), "exit": p.returncode, "ok": p.returncode == 0,
           "wall_s": round(wall, 2), "cpu_s": round(ru.ru_utime + ru.ru_stime, 2),
           "peak_mb": round(ru.ru_maxrss / 1024, 1), "simulations": simlog.count(sims),
           "per_cell": st.per_cell, "families": list(st.families),
           "log": report_path(log), "sim_log": report_path(sims)}
    if st.seconds_from == "build-log":
        out["cell_seconds"] = {m.group(1): float(m.group(2)) for m in
                               re.finditer(r"built (\S+) in ([\d.]+) s", text)}
    elif st.seconds_from == "signoff-log":       # harness.run_cells: "[i/n] <cell>: PASS (s s)"
        out["cell_seconds"] = {m.group(1): float(m.group(2)) for m in
                               re.finditer(r"^\[\d+/\d+\] (\S+): (?:PASS|FAIL) \(([\d.]+) s\)$",
                                           text, re.M)}
    if st.libchar_corner:
        f = ROOT / "build" / "libchar" / "bench" / f"{st.libchar_corner}.json"
        if f.exists() and p.returncode == 0:
            d = json.loads(f.read_text())
            out["libchar"] = {k: d.get(k) for k in ("instances", "ngspice_seconds",
                                                    "constraint_searches", "constraint_runs")}
    if p.returncode != 0:
        out["tail"] = text.splitlines()[-8:]
    return out


# --- the projection (pure) -----------------------------------------------------------------------

def _check_cells(records: list[dict], what: str) -> None:
    for i, r in enumerate(records):
        where = f"{what}[{i}]" + (f" ({r['name']})" if isinstance(r, dict) and "name" in r
                                  else "")
        if not isinstance(r, dict):
            raise BenchError(f"{where}: a record {{name, function, drive}}, not {r!r}")
        for key in ("name", "function", "drive"):
            if key not in r:
                raise BenchError(f"{where}: field '{key}' missing")
        if r["function"] not in spec.FUNCTIONS:
            raise BenchError(f"{where}: field 'function': {r['function']!r} is not one of "
                             f"{', '.join(spec.FUNCTIONS)}")
        if r["drive"] not in spec.DRIVES:
            raise BenchError(f"{where}: field 'drive': {r['drive']!r} is not one of "
                             f"{', '.join(spec.DRIVES)}")


def _drive(d: str) -> int:
    return int(d[1:])


def nearest(target: dict, built: list[dict]) -> dict:
    """The built cell ``target`` {name, function, drive} is costed as: itself if built; else a
    built cell of its own family, else (a flip-flop-class family) a built Razor; of those the
    nearest drive (a tie: the larger)."""
    _check_cells([target], "target")
    _check_cells(built, "built")
    for b in built:
        if b["name"] == target["name"]:
            return b
    pool = [b for b in built if b["function"] == target["function"]]
    if not pool and target["function"] in FLOP_CLASS:
        pool = [b for b in built if b["function"] == RAZOR]
    if not pool:
        raise BenchError(f"target {target['name']} ({target['function']} {target['drive']}): "
                         f"no built cell of its family"
                         + (" nor a Razor" if target["function"] in FLOP_CLASS else "")
                         + f" to cost it as (built: {', '.join(b['name'] for b in built)})")
    t = _drive(target["drive"])
    return min(pool, key=lambda b: (abs(_drive(b["drive"]) - t), -_drive(b["drive"])))


def shares(stage: dict, built: list[dict]) -> tuple[dict[str, float], str]:
    """(built cell -> its fraction of the stage, where the fractions come from): the per-cell
    seconds the stage reports if it does ("seconds"), else its simulations that name a built
    cell ("simulations"), else an equal share among the built cells of the stage's families
    (all if it names none: "equal")."""
    names = [b["name"] for b in built]
    for key, source in (("cell_seconds", "seconds"), ("simulations", "simulations")):
        got = stage.get(key) or {}
        if key == "simulations":
            got = got.get("by_cell", {}) if isinstance(got, dict) else {}
        w = {n: float(got.get(n, 0)) for n in names}
        total = sum(w.values())
        if total > 0:
            return {n: v / total for n, v in w.items()}, source
    fams = stage.get("families") or []
    mine = [b["name"] for b in built if not fams or b["function"] in fams]
    if not mine:
        return {n: 0.0 for n in names}, "equal"
    return {n: (1 / len(mine) if n in mine else 0.0) for n in names}, "equal"


def project(stages_measured: list[dict], built: list[dict], targets: list[dict]) -> dict:
    """Per stage, the seconds (wall and CPU, on the same cores) of ``targets`` (the cells the
    specs ask for), each costed as :func:`nearest` built cell: the stage's figure times that
    cell's :func:`shares`. A stage whose cost does not grow with the cells (``per_cell``
    False) is projected as measured; a failed stage is left out of the totals and listed."""
    _check_cells(built, "built")
    _check_cells(targets, "targets")
    if not built:
        raise BenchError("built: no built cell to cost the targets as")
    mapping = [{**t, "costed_as": nearest(t, built)["name"]} for t in targets]
    rows, failed = [], []
    for st in stages_measured:
        for key in ("stage", "wall_s", "cpu_s", "ok"):
            if key not in st:
                raise BenchError(f"stage {st.get('stage', '?')}: field '{key}' missing")
        if not st["ok"]:
            failed.append(st["stage"])
            continue
        if not st.get("per_cell", True):
            rows.append({"stage": st["stage"], "share_from": "fixed",
                         "wall_s": st["wall_s"], "cpu_s": st["cpu_s"],
                         "projected_wall_s": st["wall_s"], "projected_cpu_s": st["cpu_s"]})
            continue
        w, source = shares(st, built)
        k = sum(w[m["costed_as"]] for m in mapping)
        rows.append({"stage": st["stage"], "share_from": source, "wall_s": st["wall_s"],
                     "cpu_s": st["cpu_s"], "per_cell_wall_s": {n: round(st["wall_s"] * f, 2)
                                                               for n, f in w.items()},
                     "projected_wall_s": round(st["wall_s"] * k, 2),
                     "projected_cpu_s": round(st["cpu_s"] * k, 2)})
    return {"cells": mapping, "stages": rows, "failed": failed,
            "wall_s": round(sum(r["wall_s"] for r in rows), 2),
            "projected_wall_s": round(sum(r["projected_wall_s"] for r in rows), 2),
            "projected_cpu_s": round(sum(r["projected_cpu_s"] for r in rows), 2)}


def built_cells() -> list[dict]:
    from kanaryflop import library
    return [{"name": c.name, "function": c.function, "drive": c.drive} for c in library.cells()]


def spec_cells(spec_paths=None) -> list[dict]:
    """Every cell the specs ask for: a family with a generator names it (its ``cell_name``),
    one without is named "<spec name> <drive>"."""
    from kanaryflop import library
    out = []
    for sp in spec.load_specs(spec_paths):
        fam = library.FAMILIES.get(sp.function) or library.CANDIDATES.get(sp.function)
        for d in sp.drives:
            out.append({"name": fam.cell_name(d) if fam else f"{sp.name} {d}",
                        "function": sp.function, "drive": d})
    return out


# --- the report ----------------------------------------------------------------------------------

METHOD = (
    "Method: every cell the specs ask for is costed as the nearest built cell: itself when "
    "built, else a built cell of its own family, else (a flip-flop-class family: {flops}) a "
    "built Razor flip-flop, of the same drive or the nearest one (a tie: the larger). A stage's "
    "measured wall and CPU seconds are split among the built cells by each cell's share: the "
    "per-cell seconds the stage reports where it does (build, sign-off), else its ngspice "
    "simulations that name the cell, else an equal share among the cells the stage works on; "
    "a stage's projection is the sum of the shares of the cells it is costed as, times the "
    "stage's figure, on the same {j} cores. Everything a per-cell stage spends is taken to "
    "grow with the cells (its fixed part is projected as if it did, so the projection errs "
    "high); the P:N characterisation (per spec set) and the block (a fixed design) are "
    "projected as measured. A failed stage is left out of the totals.")


def _f(x, nd=1) -> str:
    return "-" if x is None else f"{x:.{nd}f}"


def report_md(data: dict) -> str:
    L = ["# Benchmark of the library's stages (kanaryflop bench)", "",
         f"Command: `{data['command']}`  ",
         f"Cores: {data['jobs']} given to each stage (-j; the stage pinned to them), of "
         f"{data['cores']} this process may run on (os.sched_getaffinity)  ",
         f"Commit: {data['commit']}  ",
         f"Date: {data['date']}  ",
         "Where: each stage a subprocess in the repository; logs under "
         "build/bench/, every figure and stage command in bench.json", "",
         "| stage | exit | wall s | CPU s | peak MB | simulations |",
         "|---|---|---|---|---|---|"]
    for st in data["stages"]:
        ex = "0" if st["ok"] else f"**{st['exit']} (failed)**"
        L.append(f"| {st['stage']} | {ex} | {_f(st['wall_s'])} | {_f(st['cpu_s'])} | "
                 f"{_f(st['peak_mb'], 0)} | {st['simulations']['total']} |")
    tot = data["stages"]
    L.append(f"| all | {'0' if all(s['ok'] for s in tot) else 'failed'} | "
             f"{_f(sum(s['wall_s'] for s in tot))} | {_f(sum(s['cpu_s'] for s in tot))} | "
             f"{_f(max((s['peak_mb'] for s in tot), default=0), 0)} | "
             f"{sum(s['simulations']['total'] for s in tot)} |")
    lib = [s for s in tot if s.get("libchar")]
    if lib:
        L += ["", "Cold characterisation per corner, from its libchar json: " + "; ".join(
            f"{s['stage'].split(':')[1]} {s['libchar']['instances']} instances, ngspice "
            f"{_f(s['libchar']['ngspice_seconds'])} s" for s in lib) + "."]
    changed = data.get("changed_files") or []
    if changed:
        L += ["", "Tracked files the stages rewrote: " + ", ".join(changed) + "."]
    proj = data.get("projection")
    if proj and proj.get("stages"):
        names = [c["name"] for c in data["built"]]
        per = [r for r in proj["stages"] if r.get("per_cell_wall_s")]
        L += ["", "## Per built cell", "",
              "Wall seconds of each stage on each cell (its share, from: s = the stage's own "
              "per-cell seconds, n = its simulations naming the cell, = an equal share), and "
              "the simulations naming the cell.", "",
              "| cell | " + " | ".join(f"{r['stage']} ({_src(r['share_from'])})" for r in per)
              + " |", "|---|" + "---|" * len(per)]
        by = {s["stage"]: s for s in tot}
        for n in names:
            cells = []
            for r in per:
                sims = by[r["stage"]]["simulations"]["by_cell"].get(n, 0)
                cells.append(f"{_f(r['per_cell_wall_s'][n])} s, {sims} sims")
            L.append(f"| {n} | " + " | ".join(cells) + " |")
        other = sorted({c for s in tot for c in s["simulations"]["by_cell"]} - set(names))
        if other:
            L += ["", "Simulations naming no built cell (- : several cells or none): " +
                  "; ".join(f"{c}: " + ", ".join(
                      f"{s['stage']} {s['simulations']['by_cell'][c]}" for s in tot
                      if c in s["simulations"]["by_cell"]) for c in other) + "."]
    if proj:
        L += ["", f"## Projection: the {len(proj.get('cells', []))} cells of the specs", ""]
        if proj.get("error"):
            L.append(f"Not projected: {proj['error']}")
        else:
            L += ["| stage | share from | measured wall s | projected wall s | "
                  "projected CPU s |", "|---|---|---|---|---|"]
            for r in proj["stages"]:
                L.append(f"| {r['stage']} | {r['share_from']} | {_f(r['wall_s'])} | "
                         f"{_f(r['projected_wall_s'])} | {_f(r['projected_cpu_s'])} |")
            L.append(f"| all | | {_f(proj['wall_s'])} | **{_f(proj['projected_wall_s'])}** | "
                     f"{_f(proj['projected_cpu_s'])} |")
            if proj["failed"]:
                L += ["", f"Failed, not in the totals: {', '.join(proj['failed'])}."]
            groups: dict[str, list[str]] = {}
            for c in proj["cells"]:
                groups.setdefault(c["costed_as"], []).append(
                    c["name"] if c["name"] == c["costed_as"] else
                    f"{c['name']} ({c['function']})")
            L += ["", "Costed as: " + "; ".join(f"{k} <- {', '.join(v)}"
                                                for k, v in groups.items()) + ".", "",
                  METHOD.format(flops=", ".join(FLOP_CLASS), j=data["jobs"])]
    return "\n".join(L) + "\n"


def _src(s: str) -> str:
    return {"seconds": "s", "simulations": "n", "equal": "="}.get(s, s)


def write(data: dict, out: Path) -> tuple[Path, Path]:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    j, m = out / "bench.json", out / "bench.md"
    j.write_text(json.dumps(data, indent=1) + "\n")
    m.write_text(report_md(data))
    return m, j


# --- command -------------------------------------------------------------------------------------

def _git(*a: str, strip: bool = True) -> str:
    p = subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True)
    return (p.stdout.strip() if strip else p.stdout) if p.returncode == 0 else ""


def porcelain_paths(text: str) -> list[str]:
    """The paths of ``git status --porcelain`` output (each line: two status columns, a space,
    the path; the first line's leading blank column kept)."""
    return [ln[3:] for ln in text.splitlines() if ln.strip()]


def _tracked_changes() -> dict[str, str]:
    """path -> its blob hash in the work tree, for every tracked file that differs from HEAD."""
    names = porcelain_paths(_git("status", "--porcelain", "--untracked-files=no", strip=False))
    return {n: _git("hash-object", n) if (ROOT / n).exists() else "" for n in names}


def command_line(args) -> str:
    """The command as given (from the parsed options, so the same however it was called)."""
    out = ["kanaryflop", "bench"]
    if args.stages:
        out += ["--stages", *args.stages]
    if args.jobs:
        out += ["-j", str(args.jobs)]
    if Path(args.out).resolve() != OUT.resolve():
        out += ["--out", report_path(args.out)]
    return " ".join(shlex.quote(a) for a in out)


def add_arguments(parser) -> None:
    parser.add_argument("--stages", nargs="+", default=None, metavar="STAGE",
                        help="stages to run (default all): " + ", ".join(
                            [s.name for s in stages()] + ["characterise-cold (every corner)"]))
    parser.add_argument("-j", "--jobs", type=int, default=None,
                        help="cores given to each stage (default: every core this process may "
                             "run on)")
    parser.add_argument("--out", type=Path, default=OUT,
                        help="directory of bench.md and bench.json (default reports/)")


def run(args) -> int:
    from kanaryflop.libchar.run import LIBERTY_CORNERS
    if tuple(LIBERTY_CORNERS) != CORNERS:
        raise SystemExit(f"bench: CORNERS {CORNERS} are not libchar's {LIBERTY_CORNERS}")
    try:
        chosen = select(args.stages)
    except BenchError as e:
        raise SystemExit(f"kanaryflop bench: {e}")
    cores = sorted(os.sched_getaffinity(0))
    jobs = args.jobs or len(cores)
    if not 1 <= jobs <= len(cores):
        raise SystemExit(f"kanaryflop bench: -j {jobs}: this process may run on {len(cores)} "
                         f"cores ({cores})")
    before = _tracked_changes()
    commit = _git("rev-parse", "--short", "HEAD") + ("+dirty" if before else "")
    data = {"command": command_line(args), "jobs": jobs, "cores": len(cores), "commit": commit,
            "date": datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
            "built": built_cells(), "targets": spec_cells(), "stages": []}
    for st in chosen:
        print(f"bench: {st.name} ...", flush=True)
        r = run_stage(st, jobs, cores)
        data["stages"].append(r)
        print(f"bench: {st.name}: {'ok' if r['ok'] else 'FAILED, exit ' + str(r['exit'])}, "
              f"{r['wall_s']:.1f} s wall, {r['cpu_s']:.1f} s CPU, {r['peak_mb']:.0f} MB, "
              f"{r['simulations']['total']} simulations (log {r['log']})", flush=True)
        write(data, args.out)      # what has run so far, should a later stage never end
    after = _tracked_changes()
    data["changed_files"] = sorted(n for n in after if before.get(n) != after[n])
    try:
        data["projection"] = project(data["stages"], data["built"], data["targets"])
    except BenchError as e:
        data["projection"] = {"error": str(e), "cells": data["targets"]}
    md, js = write(data, args.out)
    print(md.read_text())
    print(f"bench: wrote {md} and {js}")
    bad = [s["stage"] for s in data["stages"] if not s["ok"]]
    if bad:
        print(f"bench: failed stages: {', '.join(bad)}", file=sys.stderr)
    return 1 if bad or "error" in data["projection"] else 0


def misses(data: dict) -> list[tuple[str, str, str]]:
    """The benchmark's figures that miss issue 20's targets, as (what, measured, target): the
    bench not run on TARGET_CORES cores, a failed stage, the tests stage over TARGET_TESTS_S, its
    projection for the specs' cells over TARGET_TESTS_PROJECTED_S."""
    out = []
    if data.get("jobs") != TARGET_CORES:
        out.append(("benchmark cores", f"{data.get('jobs')} cores", f"{TARGET_CORES} cores"))
    stages = {st["stage"]: st for st in data.get("stages", [])}
    for name, st in stages.items():
        if not st.get("ok"):
            out.append((f"bench stage {name}", f"exit {st.get('exit')}", "exit 0"))
    tests = stages.get("tests")
    if tests is None:
        out.append(("bench stage tests", "not run", "run"))
    elif tests.get("ok") and tests["wall_s"] > TARGET_TESTS_S:
        out.append(("tests (`.ci/run`'s test stage) wall", f"{tests['wall_s']:.0f} s",
                    f"<= {TARGET_TESTS_S} s on {TARGET_CORES} cores"))
    proj = data.get("projection") or {}
    rows = {r["stage"]: r for r in proj.get("stages", [])}
    if "error" in proj:
        out.append(("projection for the specs' cells", proj["error"], "computed"))
    elif "tests" in rows and rows["tests"]["projected_wall_s"] > TARGET_TESTS_PROJECTED_S:
        out.append(("tests wall projected for the specs' cells",
                    f"{rows['tests']['projected_wall_s']:.0f} s",
                    f"<= {TARGET_TESTS_PROJECTED_S} s on {TARGET_CORES} cores"))
    return out
