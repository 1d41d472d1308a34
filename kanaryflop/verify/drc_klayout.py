"""Check 2: the kit's KLayout DRC deck (tech.KLAYOUT_DRC) with FEOL, BEOL and off-grid checks on."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from .common import CheckResult, Timer, run_tool

NAME = "drc_klayout"


# one rule of each enabled section: their presence in the report proves the section ran
SECTION_RULES = {"feol": "poly.2", "beol": "m1.2", "offgrid": "li_OFFGRID"}


def rule_names(path: Path) -> set[str]:
    root = ET.parse(path).getroot()
    return {c.findtext("name", "") for c in root.iter("category")}


def parse_lyrdb(path: Path) -> Counter:
    """Violations per rule (category) in a KLayout report database."""
    root = ET.parse(path).getroot()
    counts: Counter = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", default="?").strip("'")
        counts[cat] += 1
    return counts


def run_one(gds: Path, top: str, work: Path) -> dict:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    p = run_tool(["klayout", "-b", "-r", str(tech.KLAYOUT_DRC), "-rd", f"input={Path(gds).resolve()}",
                  "-rd", f"topcell={top}", "-rd", f"report={report}", "-rd", "feol=1",
                  "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], work, f"{top}.klayout.log")
    if p.returncode != 0 or not report.exists():
        return {"ok": False, "violations": None, "rules": {},
                "error": f"klayout exit {p.returncode}, report {'present' if report.exists() else 'missing'}"}
    counts = parse_lyrdb(report)
    total = sum(counts.values())
    names = rule_names(report)
    missing = [s for s, r in SECTION_RULES.items() if r not in names]
    res = {"ok": total == 0 and not missing, "violations": total, "rules": dict(counts),
           "rules_checked": len(names)}
    if missing:
        res["error"] = f"deck sections did not run: {missing}"
    return res


def check(cell: str, layouts: dict[str, Path], work: Path) -> CheckResult:
    with Timer() as t:
        res = {top: run_one(gds, top, work) for top, gds in layouts.items()}
    ok = all(r["ok"] for r in res.values())
    summ = ", ".join(f"{top.split('__')[-1]}: {r['violations']}" for top, r in res.items())
    return CheckResult(NAME, ok, t.seconds, f"violations {summ}", res)
