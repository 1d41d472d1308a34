"""Wrapper layouts for DRC: the cell between tap cells, and an abutment array with kit cells.

Everything is read from GDS: the cell from its own file, kit cells from tech.KIT_GDS. Rows follow
the kit's convention: row k spans [k*ROW_H, (k+1)*ROW_H], even rows R0 (VGND at the bottom), odd
rows MX (placed with origin at the row's top). The double-height cell occupies two rows.
"""
from __future__ import annotations

import math
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from .common import layout_cell

UM = 1000.0  # nm per um; gdstk libraries here are in um
TAP = tech.TAP_CELL
INV = f"{tech.KIT_LIB}__inv_1"
DFF = f"{tech.KIT_LIB}__dfxtp_1"
FRAME_LAYERS = (tech.LAYERS["prbndry"], tech.LAYERS["areaid_sc"])


def frame(cell) -> tuple[float, float, float, float]:
    """The cell's placement frame in um: bbox of its prBoundary (235/4), else areaid.standardc."""
    for layer in FRAME_LAYERS:
        polys = cell.get_polygons(layer=layer[0], datatype=layer[1])
        if polys:
            xs = [x for p in polys for x, _ in p.points]
            ys = [y for p in polys for _, y in p.points]
            return min(xs), min(ys), max(xs), max(ys)
    raise ValueError(f"{cell.name}: no prBoundary 235/4 nor areaid 81/4 shape")


def _load(gds: Path, cell: str):
    import gdstk
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise KeyError(f"{gds}: no cell {cell}")
    return cells[cell], cells


class _Placer:
    def __init__(self, top):
        self.top = top

    def place(self, cell, x: float, row: int, mirror_y: bool = False) -> float:
        """Place ``cell`` with its frame's left edge at x (um) in ``row`` (single-height rows
        alternate R0/MX); a double-height cell takes rows row, row+1 and must start on an even
        row (VGND at its bottom) or, mirrored, on an odd... handled by caller. Returns right edge."""
        import gdstk
        x0, y0, x1, y1 = frame(cell)
        w, h = x1 - x0, y1 - y0
        flip_x = row % 2 == 1          # MX rows
        rows_tall = round(h * UM / tech.ROW_H)
        if flip_x:
            oy = (row + rows_tall) * tech.ROW_H / UM + y0
        else:
            oy = row * tech.ROW_H / UM - y0
        if mirror_y:
            ox = x + w + x0
        else:
            ox = x - x0
        rot = math.pi if mirror_y else 0.0
        refl = flip_x != mirror_y       # MY = R180 + MX; MX+MY = R180
        self.top.add(gdstk.Reference(cell, (ox, oy), rotation=rot, x_reflection=refl))
        return x + w


def _sources(cell_gds: Path, cell: str):
    """The cell (from its GDS: refused unless it is there with shapes) and the kit cells (from
    tech.KIT_GDS)."""
    import gdstk
    layout_cell(cell_gds, cell)
    dut, _ = _load(cell_gds, cell)
    kit = gdstk.read_gds(str(tech.KIT_GDS), unit=1e-6)
    return dut, {c.name: c for c in kit.cells}


def _write(top, out: Path) -> None:
    """Write ``top`` and exactly the cells it uses (one top cell)."""
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    names = [c.name for c in lib.cells]
    if len(names) != len(set(names)):
        raise ValueError(f"{out}: cell name clash between the cell and the kit: {sorted(names)}")
    lib.write_gds(str(out))


def _width(cell) -> float:
    x0, _, x1, _ = frame(cell)
    return x1 - x0


def tapped(cell_gds: Path, cell: str, out: Path) -> str:
    """The cell between tap cells in both of its rows. Returns the top cell's name."""
    import gdstk
    dut, k = _sources(cell_gds, cell)
    name = f"{cell}__tapped"
    top = gdstk.Cell(name)
    p = _Placer(top)
    tw = _width(k[TAP])
    for row in (0, 1):
        p.place(k[TAP], -tw, row)
    x = p.place(dut, 0.0, 0)
    for row in (0, 1):
        p.place(k[TAP], x, row)
    _write(top, out)
    return name


def array(cell_gds: Path, cell: str, out: Path) -> str:
    """Abutment array: groups side by side, each between tap cells in both rows (taps also keep
    every diffusion within the latch-up tap distance, as a placer would):
      A: bottom row inv_1 | cell | dfxtp_1, top row dfxtp_1 | cell | inv_1;
      B: bottom row dfxtp_1 | cell | inv_1, top row inv_1 | cell | dfxtp_1
         (so each kit cell is directly beside the cell on both sides, in both rows; kit cells R0
         in the bottom row, MX in the top row);
      C1: cell | cell (R0 beside R0); C2: cell | cell MY (right edges facing);
      C3: cell MY | cell (left edges facing);
      on top of C2, sharing the VGND rail at y = 5.44: the cell mirrored in Y (MX, origin y = 10.88)
      and beside it its R180 copy, between taps (rows 2 and 3).
    Returns the top cell's name."""
    import gdstk
    dut, k = _sources(cell_gds, cell)
    name = f"{cell}__array"
    top = gdstk.Cell(name)
    p = _Placer(top)
    tw, cw = _width(k[TAP]), _width(dut)

    def kit_group(x: float, left: dict, right: dict) -> float:
        """Cell at x + widest left side; returns the group's right end."""
        lw = max(sum(_width(k[n]) for n in seq) for seq in left.values())
        xc = x + lw
        for row, seq in left.items():
            xx = xc - sum(_width(k[n]) for n in seq)
            for n in seq:
                xx = p.place(k[n], xx, row)
        end = p.place(dut, xc, 0)
        ends = []
        for row, seq in right.items():
            xx = end
            for n in seq:
                xx = p.place(k[n], xx, row)
            ends.append(xx)
        return max(ends)

    def self_group(x: float, mirrors: tuple[bool, bool]) -> tuple[float, float]:
        for row in (0, 1):
            p.place(k[TAP], x, row)
        xc = x + tw
        xx = xc
        for m in mirrors:
            xx = p.place(dut, xx, 0, mirror_y=m)
        for row in (0, 1):
            p.place(k[TAP], xx, row)
        return xc, xx + tw

    x = kit_group(0.0, {0: (TAP, INV), 1: (TAP, DFF)}, {0: (DFF, TAP), 1: (INV, TAP)})
    x = kit_group(x, {0: (TAP, DFF), 1: (TAP, INV)}, {0: (INV, TAP), 1: (DFF, TAP)})
    _, x = self_group(x, (False, False))
    xc2, x = self_group(x, (False, True))
    _, x = self_group(x, (True, False))
    # stacked over C2: rows 2-3, the copies mirrored in Y (MX) above cell and cell MY
    for row in (2, 3):
        p.place(k[TAP], xc2 - tw, row)
        p.place(k[TAP], xc2 + 2 * cw, row)
    _place_mx(top, dut, xc2, False)
    _place_mx(top, dut, xc2 + cw, True)
    _write(top, out)
    return name


def _place_mx(top, dut, x: float, mirror_y: bool) -> None:
    """The double-height cell mirrored in Y (MX) with origin y = 2*CELL_H: spans rows 2 and 3."""
    import gdstk
    x0, y0, x1, y1 = frame(dut)
    oy = 2 * tech.CELL_H / UM + y0
    if mirror_y:   # MX + MY = R180
        top.add(gdstk.Reference(dut, (x + (x1 - x0) + x0, oy), rotation=math.pi))
    else:
        top.add(gdstk.Reference(dut, (x - x0, oy), x_reflection=True))


def build_all(cell_gds: Path, cell: str, outdir: Path) -> dict[str, Path]:
    """Both wrapper layouts in outdir; returns {top cell name: gds path}."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    res = {}
    for fn in (tapped, array):
        path = outdir / f"{cell}__{fn.__name__}.gds"
        res[fn(cell_gds, cell, path)] = path
    return res
