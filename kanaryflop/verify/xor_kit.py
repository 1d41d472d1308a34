"""Check 6: the cell is no copy of a kit cell. KLayout XOR of diff, poly, li1 and met1.

Compared against every sky130_fd_sc_hd cell of the same width (frame = areaid.standardc):
- the kit cell alone, in the bottom row (R0, MY) and in the top row (MX, R180 about y = 5.44);
- every pair stacked as a double-height arrangement: kit cell A in the bottom row (R0 or MY),
  kit cell B in the top row (MX or R180). A pair can only be equal if the cell's part below the
  reach of any top-row cell equals A's, and its part above the reach of any bottom-row cell
  equals B's; pairs passing both band tests get a full XOR (so every pair is decided exactly).
Pin datatypes (67/16, 68/16) are merged into li1 and met1 on both sides: the kit draws some
rails on 68/16 only, and leaving them out would make met1 differ for a trivial reason.
The check passes when every comparison has a non-empty XOR.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from .common import CheckResult, LayoutError, Timer, layout_cell

NAME = "xor_kit"
LAYERS = {"diff": [(65, 20)], "poly": [(66, 20)], "li1": [(67, 20), (67, 16)],
          "met1": [(68, 20), (68, 16)]}
BIG = 10**7


def _regions(ly, cell) -> dict:
    import klayout.db as db
    out = {}
    for name, pairs in LAYERS.items():
        r = db.Region()
        for l, d in pairs:
            idx = ly.find_layer(l, d)
            if idx is not None:
                r += db.Region(cell.begin_shapes_rec(idx))
        r.merge()
        out[name] = r
    return out


def _frame(ly, cell):
    import klayout.db as db
    for l, d in (tech.LAYERS["prbndry"], tech.LAYERS["areaid_sc"]):
        idx = ly.find_layer(l, d)
        if idx is not None:
            r = db.Region(cell.begin_shapes_rec(idx))
            if not r.is_empty():
                return r.bbox()
    return None


@lru_cache(maxsize=1)
def kit_cells() -> dict[int, list[tuple[str, dict, object]]]:
    """width (nm) -> [(kit cell name, layer regions in its frame at the origin, bbox)]."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(tech.KIT_GDS))
    by_w: dict[int, list] = {}
    for c in ly.each_cell():
        if not c.name.startswith(tech.KIT_LIB + "__"):
            continue
        f = _frame(ly, c)
        if f is None or f.height() != tech.ROW_H:
            continue
        t = db.Trans(-f.left, -f.bottom)
        regs = {k: r.transformed(t) for k, r in _regions(ly, c).items()}
        by_w.setdefault(f.width(), []).append((c.name, regs))
    return by_w


def _orient(regs: dict, code: str, w: int, row: int) -> dict:
    """Place a single-row kit cell: row 0 (R0, MY) or row 1 (MX, R180 about y = CELL_H)."""
    import klayout.db as db
    h = tech.CELL_H
    t = {"R0": db.Trans(0, 0), "MY": db.Trans(db.Trans.M90, w, 0),
         "MX": db.Trans(db.Trans.M0, 0, h), "R180": db.Trans(db.Trans.R180, w, h)}[code]
    return {k: r.transformed(t) for k, r in regs.items()}


def _xor_empty(a: dict, b: dict, clip=None) -> bool:
    for k in LAYERS:
        x, y = a[k], b[k]
        if clip is not None:
            x, y = x & clip, y & clip
        if not (x ^ y).is_empty():
            return False
    return True


def compare(gds: Path, cell: str) -> dict:
    import klayout.db as db
    try:
        layout_cell(gds, cell)
    except LayoutError as e:
        return {"ok": False, "error": str(e)}
    if not kit_cells():
        return {"ok": False, "error": f"no single-row {tech.KIT_LIB} cell read from {tech.KIT_GDS}"}
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    f = _frame(ly, top)
    if f is None:
        return {"ok": False, "error": "no frame (235/4 or 81/4)"}
    mine = {k: r.transformed(db.Trans(-f.left, -f.bottom)) for k, r in _regions(ly, top).items()}
    kits = kit_cells().get(f.width(), [])
    equal_single, equal_pairs = [], []
    bottoms, tops = [], []
    for name, regs in kits:
        for code in ("R0", "MY"):
            bottoms.append((f"{name} {code}", _orient(regs, code, f.width(), 0)))
        for code in ("MX", "R180"):
            tops.append((f"{name} {code}", _orient(regs, code, f.width(), 1)))
    for label, regs in bottoms + tops:
        if _xor_empty(mine, regs):
            equal_single.append(label)
    # how far a row's cell reaches into the other row (kit cells overhang their row)
    reach = max([max((r.bbox().top for r in regs.values() if not r.is_empty()), default=0)
                 - tech.ROW_H for _, regs in kits] + [0])
    low = db.Region(db.Box(-BIG, -BIG, BIG, tech.ROW_H - reach))
    high = db.Region(db.Box(-BIG, tech.ROW_H + reach, BIG, BIG))
    bot_ok = [(lb, r) for lb, r in bottoms if _xor_empty(mine, r, low)]
    top_ok = [(lb, r) for lb, r in tops if _xor_empty(mine, r, high)]
    for lb_a, ra in bot_ok:
        for lb_b, rb in top_ok:
            pair = {k: (ra[k] + rb[k]).merged() for k in LAYERS}
            if _xor_empty(mine, pair):
                equal_pairs.append(f"{lb_a} + {lb_b}")
    return {"ok": not equal_single and not equal_pairs,
            "width_nm": f.width(), "kit_cells_same_width": len(kits),
            "single_comparisons": len(bottoms) + len(tops),
            "pair_comparisons": len(bottoms) * len(tops),
            "pairs_needing_full_xor": len(bot_ok) * len(top_ok),
            "bottom_row_equal_to": [lb for lb, _ in bot_ok],
            "top_row_equal_to": [lb for lb, _ in top_ok],
            "equal_single": equal_single, "equal_pairs": equal_pairs,
            "overhang_nm": reach}


def check(cell: str, gds: Path) -> CheckResult:
    with Timer() as t:
        res = compare(gds, cell)
    if "error" in res:
        summ = res["error"]
    else:
        summ = (f"{res['kit_cells_same_width']} kit cells of width {res['width_nm']} nm, "
                f"{res['single_comparisons']} single and {res['pair_comparisons']} pair comparisons: "
                + ("none equal" if res["ok"] else
                   f"EQUAL to {res['equal_single'] + res['equal_pairs']}"))
        if res["bottom_row_equal_to"] or res["top_row_equal_to"]:
            summ += (f"; rows equal to kit cells: bottom {res['bottom_row_equal_to']}, "
                     f"top {res['top_row_equal_to']}")
    return CheckResult(NAME, res["ok"], t.seconds, summ, res)
