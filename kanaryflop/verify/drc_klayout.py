"""Check 2: the kit's KLayout DRC deck (tech.KLAYOUT_DRC) with FEOL, BEOL and off-grid checks on.

The top cell must be in the GDS with shapes (:func:`common.layout_cell`, before KLayout runs);
the deck reads it as ``$top_cell``. The report database must parse whole (:func:`parse_lyrdb`):
written by the kit's deck for that top cell, a rule of each enabled section among its categories,
and every item in one of them. A count is never defaulted to 0 (issue 32).
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from .common import CheckResult, LayoutError, Timer, layout_cell, run_tool

NAME = "drc_klayout"


# one rule of each enabled section: their presence in the report proves the section ran
SECTION_RULES = {"feol": "poly.2", "beol": "m1.2", "offgrid": "li_OFFGRID"}


def parse_lyrdb(path: Path, top: str) -> tuple[Counter, set[str]]:
    """Violations per rule (category) in a KLayout report database, and the rules it lists;
    ValueError unless the file is a whole report of the kit's deck on ``top`` in which every
    enabled section's rule is listed and every item names one of the listed rules."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path.name}: no report database")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ValueError(f"{path.name}: not a whole XML file ({e})") from None
    if root.tag != "report-database":
        raise ValueError(f"{path.name}: root element <{root.tag}>, not <report-database>")
    gen = root.findtext("generator") or ""
    if tech.KLAYOUT_DRC.name not in gen:
        raise ValueError(f"{path.name}: generator {gen!r} is not the deck {tech.KLAYOUT_DRC.name}")
    if root.findtext("top-cell") != top:
        raise ValueError(f"{path.name}: top cell {root.findtext('top-cell')!r}, not {top!r}")
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None:
        raise ValueError(f"{path.name}: no <categories> or no <items> section")
    names = [c.findtext("name") or "" for c in cats.findall("category")]
    if "" in names:
        raise ValueError(f"{path.name}: a category without a name")
    missing = sorted(s for s, r in SECTION_RULES.items() if r not in names)
    if missing:
        raise ValueError(f"{path.name}: deck sections did not run: {missing}")
    counts: Counter = Counter()
    for k, item in enumerate(items, 1):
        if item.tag != "item":
            raise ValueError(f"{path.name}: <{item.tag}> among the items")
        cat = (item.findtext("category") or "").strip()
        if len(cat) > 1 and cat[0] == cat[-1] == "'":
            cat = cat[1:-1]
        if cat not in names:
            raise ValueError(f"{path.name}: item {k} has category {cat!r}, not a rule of the "
                             f"report")
        counts[cat] += 1
    return counts, set(names)


def run_one(gds: Path, top: str, work: Path) -> dict:
    """The deck on one layout; a top cell the GDS does not hold, or holds without shapes, is
    refused before KLayout runs. Returns {'ok', 'violations', 'rules', 'rules_checked'}."""
    try:
        layout_cell(gds, top)
    except LayoutError as e:
        return {"ok": False, "violations": None, "rules": {}, "error": str(e)}
    return run_deck(gds, top, work)


def run_deck(gds: Path, top: str, work: Path) -> dict:
    """The deck on ``top``, judged from KLayout's exit and report alone (no gdstk check)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    log = f"{top}.klayout.log"
    p = run_tool(["klayout", "-b", "-r", str(tech.KLAYOUT_DRC), "-rd", f"input={Path(gds).resolve()}",
                  "-rd", f"top_cell={top}", "-rd", f"report={report}", "-rd", "feol=1",
                  "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], work, log)
    if p.returncode != 0:
        return {"ok": False, "violations": None, "rules": {},
                "error": f"klayout exit {p.returncode} (see {log})"}
    try:
        counts, names = parse_lyrdb(report, top)
    except ValueError as e:
        return {"ok": False, "violations": None, "rules": {}, "error": f"{e} (see {log})"}
    total = sum(counts.values())
    return {"ok": total == 0, "violations": total, "rules": dict(counts),
            "rules_checked": len(names)}


def check(cell: str, layouts: dict[str, Path], work: Path) -> CheckResult:
    with Timer() as t:
        res = {top: run_one(gds, top, work) for top, gds in layouts.items()}
    ok = bool(res) and all(r["ok"] for r in res.values())
    summ = ", ".join(f"{top.split('__')[-1]}: {r['violations']}" for top, r in res.items()) \
        or "no layout"
    return CheckResult(NAME, ok, t.seconds, f"violations {summ}", res)
