"""Check 1: Magic DRC, full style, flattened, on the wrapper layouts (zero errors).

The verdict reads Magic's whole answer and fails on anything it cannot account for (issue 32):
the top cell must be in the GDS with shapes, checked with gdstk before Magic runs
(:func:`common.layout_cell`) and again from Magic itself (the script reports a cell that
``cellname list exists`` does not know; Magic's log must not say it created a cell on ``load``;
the flattened cell must hold paint within the box gdstk read). The report must parse line by line
(:func:`parse_report`): one CELL line, the full style confirmed by ``drc list style``, each RULE
followed by exactly its count of BOX lines, one TOTAL equal to the sum of the RULE counts, and
Magic must exit 0. A count is never defaulted to 0.
"""
from __future__ import annotations

from pathlib import Path

from .common import CheckResult, LayoutError, Timer, layout_cell, magic

NAME = "drc_magic"
STYLE = "drc(full)"
GRID_UM = 0.005        # one Magic internal unit of the kit's tech (2 units per lambda = 0.005 um)
# what Magic's log says when ``load`` names a cell that was not read (it then creates an empty one)
NEW_CELL = ("couldn't be read", "Creating new cell")

_SCRIPT = """\
drc off
gds read {gds}
set f [open {report} w]
if {{[cellname list exists {top}] == 0}} {{
    puts $f "NOCELL\\t{top}"
    close $f
    quit -noprompt
}}
load {top}
select top cell
flatten {top}__flat
load {top}__flat
select top cell
units microns
set bbox [box values]
select area
puts $f "CELL\\t[cellname list self]\\t$bbox\\t[llength [lindex [what -list] 0]]"
select top cell
drc style {style}
puts $f "STYLE\\t[drc list style]"
drc check
drc catchup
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


def _floats(text: str, n: int) -> list[float]:
    f = text.split()
    if len(f) != n:
        raise ValueError(f"{n} numbers expected")
    return [float(x) for x in f]


def parse_report(text: str, top: str) -> dict:
    """The DRC report written by the script above, every line accounted for; ValueError on
    anything else. Returns {'errors', 'rules': {why: count}, 'bbox_um', 'paint_types'}."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("the DRC report is empty")
    rules: dict[str, int] = {}
    cell = style = total = None
    owed = 0                       # BOX lines the last RULE line still announces
    for i, line in enumerate(lines, 1):
        kind, _, rest = line.partition("\t")
        where = f"DRC report line {i} {line!r}"
        if kind == "NOCELL":
            raise ValueError(f"Magic: the GDS holds no cell {rest}")
        if total is not None:
            raise ValueError(f"{where}: a line after TOTAL")
        try:
            if kind == "BOX":
                if not owed:
                    raise ValueError("a BOX line that no RULE line announced")
                _floats(rest, 4)
                owed -= 1
                continue
            if owed:
                raise ValueError(f"{owed} BOX lines of the RULE above are missing")
            if kind == "CELL":
                if i != 1:
                    raise ValueError("CELL is not the first line")
                name, bbox, types = rest.split("\t")
                if name != f"{top}__flat":
                    raise ValueError(f"the flattened cell is {name!r}, not {top}__flat")
                cell = {"bbox_um": _floats(bbox, 4), "paint_types": int(types)}
            elif kind == "STYLE":
                if i != 2:
                    raise ValueError("STYLE is not the second line")
                style = rest
            elif kind == "RULE":
                n, why = rest.split("\t", 1)
                owed = int(n)
                if owed < 1 or not why.strip():
                    raise ValueError("a RULE line needs a count of at least 1 and a rule")
                rules[why] = rules.get(why, 0) + owed
            elif kind == "TOTAL":
                total = int(rest)
            else:
                raise ValueError("not a line of the report")
        except ValueError as e:
            raise ValueError(f"{where}: {e}") from None
    if owed:
        raise ValueError(f"DRC report: {owed} BOX lines of the last RULE are missing")
    for what, v in (("CELL", cell), ("STYLE", style), ("TOTAL", total)):
        if v is None:
            raise ValueError(f"DRC report: no {what} line")
    if style != STYLE:
        raise ValueError(f"DRC report: Magic ran style {style!r}, not {STYLE}")
    if total != sum(rules.values()):
        raise ValueError(f"DRC report: TOTAL {total} is not the sum {sum(rules.values())} of "
                         f"its RULE lines")
    x0, y0, x1, y1 = cell["bbox_um"]
    if cell["paint_types"] < 1 or not (x1 > x0 and y1 > y0):
        raise ValueError(f"Magic: the flattened cell {top}__flat has no paint "
                         f"({cell['paint_types']} types in box {cell['bbox_um']})")
    return {"errors": total, "rules": rules, **cell}


def run_magic(gds: Path, top: str, work: Path) -> dict:
    """Magic's full-style DRC of ``top`` flattened, judged from Magic's own exit, log and
    report alone (no gdstk check: :func:`run_one` adds it). Returns {'ok', 'errors', 'rules'}
    and 'error' when the run cannot be accounted for."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{top}.drc.txt"
    report.unlink(missing_ok=True)
    script = work / f"{top}.drc.tcl"
    script.write_text(_SCRIPT.format(gds=Path(gds).resolve(), top=top, report=report,
                                     style=STYLE))
    log_name = f"{top}.drc.log"
    p = magic(script, work, log=log_name)
    log = (work / log_name).read_text()
    try:
        if not report.exists():
            raise ValueError("Magic wrote no DRC report")
        res = parse_report(report.read_text(), top)
        said = [s for s in NEW_CELL if s in log]
        if said:
            raise ValueError(f"Magic's log says {said}: it did not read cell {top} from the GDS")
        if p.returncode != 0:
            raise ValueError(f"Magic exited {p.returncode}")
    except ValueError as e:
        return {"ok": False, "errors": None, "rules": {}, "error": f"{e} (see {log_name})"}
    return {"ok": res["errors"] == 0, "errors": res["errors"], "rules": res["rules"],
            "bbox_um": res["bbox_um"], "paint_types": res["paint_types"]}


def run_one(gds: Path, top: str, work: Path) -> dict:
    """Magic full-style DRC of one layout, flattened. Returns {'ok', 'errors', 'rules'}; a top
    cell the GDS does not hold, or holds without shapes, is refused before Magic runs, and
    Magic's flattened cell must lie within the box gdstk read."""
    try:
        read = layout_cell(gds, top)
    except LayoutError as e:
        return {"ok": False, "errors": None, "rules": {}, "error": str(e)}
    res = run_magic(gds, top, work)
    if "bbox_um" in res:
        g = read["bbox_um"]
        m = res["bbox_um"]
        inside = all(m[k] >= g[k] - GRID_UM for k in (0, 1)) and \
            all(m[k] <= g[k] + GRID_UM for k in (2, 3))
        if not inside:
            res.update(ok=False, error=f"Magic's flattened {top} box {m} um is not within the "
                                       f"box {g} um gdstk read")
    return res


def check(cell: str, layouts: dict[str, Path], work: Path) -> CheckResult:
    with Timer() as t:
        res = {top: run_one(gds, top, work) for top, gds in layouts.items()}
    ok = bool(res) and all(r["ok"] for r in res.values())
    summ = ", ".join(f"{top.split('__')[-1]}: {r['errors']}" for top, r in res.items()) \
        or "no layout"
    return CheckResult(NAME, ok, t.seconds, f"errors {summ}", res)
