"""Check 1: Magic DRC, full style, flattened, on the wrapper layouts (zero errors)."""
from __future__ import annotations

import re
from pathlib import Path

from .common import CheckResult, Timer, magic

NAME = "drc_magic"

_SCRIPT = """\
drc off
gds read {gds}
load {top}
select top cell
flatten {top}__flat
load {top}__flat
select top cell
drc style drc(full)
drc check
drc catchup
set f [open {report} w]
set total 0
foreach {{why boxes}} [drc listall why] {{
    set n [llength $boxes]
    incr total $n
    puts $f "RULE\\t$n\\t$why"
    foreach b $boxes {{ puts $f "BOX\\t$b" }}
}}
puts $f "TOTAL\\t$total"
close $f
quit -noprompt
"""


def run_one(gds: Path, top: str, work: Path) -> dict:
    """Magic full-style DRC of one layout, flattened. Returns {'errors', 'rules', 'ok'}."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{top}.drc.txt"
    script = work / f"{top}.drc.tcl"
    script.write_text(_SCRIPT.format(gds=Path(gds).resolve(), top=top, report=report))
    p = magic(script, work, log=f"{top}.drc.log")
    if not report.exists() or "TOTAL" not in report.read_text():
        return {"ok": False, "errors": None, "rules": {},
                "error": f"magic produced no DRC report (exit {p.returncode}); see {top}.drc.log"}
    rules: dict[str, int] = {}
    total = None
    for line in report.read_text().splitlines():
        f = line.split("\t")
        if f[0] == "RULE":
            rules[f[2]] = rules.get(f[2], 0) + int(f[1])
        elif f[0] == "TOTAL":
            total = int(f[1])
    # magic's style line proves the full style was selected
    log = (work / f"{top}.drc.log").read_text()
    style_ok = 'DRC style is now "drc(full)"' in log
    return {"ok": total == 0 and style_ok, "errors": total, "rules": rules}


def check(cell: str, layouts: dict[str, Path], work: Path) -> CheckResult:
    with Timer() as t:
        res = {top: run_one(gds, top, work) for top, gds in layouts.items()}
    ok = all(r["ok"] for r in res.values())
    summ = ", ".join(f"{top.split('__')[-1]}: {r['errors']}" for top, r in res.items())
    return CheckResult(NAME, ok, t.seconds, f"errors {summ}", res)
