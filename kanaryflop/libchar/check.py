"""``kanaryflop check-liberty``: the checks of the committed timing views under lib/.

1. OpenSTA reads every lib/*.lib alone with no warning or error;
2. report_checks on tests/cases/sta_or4.v (kit tt Liberty for the kit cells, ours for ours) at
   each corner reports paths through our cells with no warning; likewise
   tests/cases/sta_errlatch.v through the sticky error latch's preset/clear arcs when the
   library has the cell;
3. the off-grid interpolation check (:mod:`.interp`) of every corner's Liberty, corners in
   parallel (one ngspice session each);
4. the Verilog models against the tt Liberty's functions on every input vector.

Writes reports/liberty_check.json; exit status 1 if any check fails.
"""
from __future__ import annotations

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kanaryflop import library
from kanaryflop.views import liberty, verilog

from . import interp, sta
from .run import LIBERTY_CORNERS, WORK

LIB = library.ROOT / "lib"
REPORT = library.ROOT / "reports" / "liberty_check.json"
STA_CASE = sta.CASES / "sta_or4"
# further cases: (netlist, the cell it needs, the pins the path must go through)
STA_CASES_EXTRA = [(sta.CASES / "sta_errlatch", "kanaryflop__errlatch_1", "u_err/ERR")]


def run_checks(lib_dir: Path = LIB, corners=LIBERTY_CORNERS, jobs: int = 3,
               seed: int = interp.SEED, work: Path = WORK / "check") -> dict:
    libs = {c: Path(lib_dir) / liberty.file_name(c) for c in corners}
    out = {"read": {}, "report_checks": {}, "interpolation": {}}
    for c, p in libs.items():
        out["read"][c] = sta.read_liberty(p, work / f"read_{c}")
        r = sta.report_checks([p], STA_CASE.with_suffix(".v"), STA_CASE.with_suffix(".sdc"),
                              STA_CASE.name, work / f"report_{c}")
        r.pop("report")
        out["report_checks"][c] = r
        for case, cell, through in STA_CASES_EXTRA:
            if cell not in {x.name for x in library.cells()}:
                continue
            r = sta.report_checks([p], case.with_suffix(".v"), case.with_suffix(".sdc"),
                                  case.name, work / f"report_{case.name}_{c}", through=through)
            r.pop("report")
            out["report_checks"][f"{c}:{case.name}"] = r
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for c, r in zip(corners, ex.map(lambda c: interp.check(libs[c].read_text(), c, seed),
                                        corners)):
            out["interpolation"][c] = r
    out["verilog"] = verilog.check_models(Path(lib_dir) / verilog.file_name(),
                                          libs["tt"].read_text(), work / "verilog")
    out["ok"] = (all(r["ok"] for r in out["read"].values())
                 and all(r["ok"] for r in out["report_checks"].values())
                 and all(r["ok"] for r in out["interpolation"].values())
                 and out["verilog"]["ok"])
    return out


def add_arguments(parser) -> None:
    parser.add_argument("-j", "--jobs", type=int, default=len(LIBERTY_CORNERS))
    parser.add_argument("--seed", type=int, default=interp.SEED)


def run(args) -> int:
    res = run_checks(jobs=args.jobs, seed=args.seed)
    for c, r in res["read"].items():
        print(f"sta read_liberty {liberty.file_name(c)}: {'ok' if r['ok'] else 'FAIL'} "
              f"({r['cells']} cells) {r['problems'][:3]}")
    for c, r in res["report_checks"].items():
        print(f"sta report_checks {c}: {'ok' if r['ok'] else 'FAIL'} slacks {r['slacks']} "
              f"{r['problems'][:3]}")
    for c, r in res["interpolation"].items():
        for p in r["points"]:
            worst = max(p["error"].values())
            print(f"interpolation {c} {p['cell']} {p['related']}->{p['pin']} slew {p['slew']} ns "
                  f"load {p['load']} pF: worst error {100 * worst:.2f} % "
                  f"({'ok' if p['ok'] else 'FAIL'})")
    for cell, r in res["verilog"]["cells"].items():
        print(f"verilog {cell}: {r.get('vectors', 0)} vectors, "
              f"{'ok' if r.get('ok') else 'FAIL'} {r.get('mismatches') or r.get('error', '')}")
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text(json.dumps(res, indent=1) + "\n")
    print(f"check-liberty: {'PASS' if res['ok'] else 'FAIL'} -> {REPORT.relative_to(library.ROOT)}")
    return 0 if res["ok"] else 1
