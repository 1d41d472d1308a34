"""The dense template as laygo2 objects: grids, via maps and device templates.

A cell's generator (kanaryflop.layout.dense) asks :func:`library` for the objects of its own
column positions (the x of every S/D and gate column, which the row plan derives from the pitch
rules in kanaryflop.tech.template), then places and wires on them through a laygo2 ``Design``:

- ``placement``: a laygo2 PlacementGrid whose x elements are the S/D and gate columns (even
  index = S/D column i at 2 i, odd = gate column j at 2 j + 1) and whose y elements are the
  device regions' reference lines (NB, PB, PT, NT); device instances are placed on it.
- ``poly``: RoutingGrid, poly vertical on the gate columns, li1 horizontal, via map = the gate
  contact (poly pad, licon, li1 pad): gates are drawn and contacted on it.
- ``li1``: RoutingGrid, li1 both ways: x on every column, y on the li1 tracks
  (LI_OFFSET_Y + k LI_PITCH_Y) and on the rails; no via.
- ``m1``: RoutingGrid, met1 both ways, via map = mcon with its li1 and met1 enclosures (placed
  where a jumper meets li1): the short met1 jumpers.
- ``nmos``/``pmos``: laygo2 UserDefinedTemplates of a diffusion strip (any W per device, any
  finger count, the kit's device names): diffusion, gate poly over it, S/D contacts and their
  li1, each shape carrying its net.

laygo2's GDS exporters do not work here (shared/notes/laygo2.md); kanaryflop.layout.dense walks
the Design and writes through gdstk. All coordinates are integer nm (1 laygo2 unit = 1 nm).
"""
from __future__ import annotations

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T

R = tech.R
H = tech.CELL_H
LICON = R["licon.size"]


def li_tracks() -> list[int]:
    """Horizontal li1 tracks of the double-height frame (both rows), rails included."""
    ys = {0, tech.ROW_H, H}
    y = tech.LI_OFFSET_Y
    while y < H:
        ys.add(y)
        y += tech.LI_PITCH_Y
    return sorted(ys)


def _rect(x0, y0, x1, y1, layer, net=None) -> Rect:
    return Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, "drawing"],
                netname=net)


def _vinst(name: str, shapes: dict[str, Rect]) -> VirtualInstance:
    return VirtualInstance(name=name, libname=tech.LIBRARY, cellname=name or "via", xy=[0, 0],
                           native_elements=shapes)


# --- via templates ----------------------------------------------------------------------------
def _via_template(name: str, gen) -> UserDefinedTemplate:
    return UserDefinedTemplate(lambda params: np.array([[0, 0], [0, 0]]), lambda params: {},
                               lambda name=None, shape=None, pitch=None, transform="R0",
                               params=None: _vinst(name, gen(params or {})),
                               name=name)


def _gate_contact(params):
    """Poly pad around a licon and the li1 pad over it (gate contact), centred at (0, 0)."""
    h = LICON // 2
    pw, ph = T.POLY_PAD_HALF_W, h + R["licon.poly_enc2"]
    return {"poly": _rect(-pw, -ph, pw, ph, "poly"),
            "cut": _rect(-h, -h, h, h, "licon1"),
            # li.5: li1 overlaps the licon by 80 nm in one direction (along the gate)
            "li": _rect(-h, -h - R["li.licon_enc2"], h, h + R["li.licon_enc2"], "li1")}


def _mcon(params):
    """mcon with its li1 landing (enclosed 0 across, on the li1 wire) and met1 pad (enclosed
    30 across the wire, 60 along it: ct.4 / m1.4 / m1.5)."""
    h = LICON // 2
    return {"cut": _rect(-h, -h, h, h, "mcon"),
            "m1": _rect(-h - R["m1.mcon_enc2"], -h - R["m1.mcon_enc"], h + R["m1.mcon_enc2"],
                        h + R["m1.mcon_enc"], "met1"),
            "li": _rect(-h, -h, h, h, "li1")}


GATE_CONTACT = _via_template("gate_contact", _gate_contact)
MCON = _via_template("mcon", _mcon)
NO_VIA = _via_template("no_via", lambda params: {})


# --- device templates -------------------------------------------------------------------------
def _mos_generate(polarity: str):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        """params: xs (x of every column of the strip: S/D, gate, S/D, ...), terms (S/D nets;
        '.n' = internal node, no contact), gates (gate nets), ws (width of each device), y
        (the diffusion edge on the rail side), up (+1: the strip grows upwards from y),
        contacts ({S/D index: (y0, y1) of its licon column}), device (kit device name)."""
        p = params
        xs, terms, ws, y, up = p["xs"], p["terms"], p["ws"], p["y"], p["up"]
        shapes: dict[str, Rect] = {}

        def span(w):
            return (y, y + w) if up > 0 else (y - w, y)

        # each device's diffusion reaches poly.7's 250 nm past its gate at its own width (a
        # wider neighbour's step stands back), and the strip ends past its end contacts
        reach = R["poly.width"] // 2 + R["diff.poly_ext"]
        for g, w in enumerate(ws):
            x0 = min(xs[2 * g], xs[2 * g + 1] - reach)
            x1 = max(xs[2 * g + 2], xs[2 * g + 1] + reach)
            if g == 0:
                x0 = min(x0, xs[0] - T.D_SD_EDGE)
            else:
                x0 = max(x0, xs[2 * g - 1] + R["poly.width"] // 2 + R["poly.diff_space"]) \
                    if ws[g - 1] < w else x0
            if g == len(ws) - 1:
                x1 = max(x1, xs[-1] + T.D_SD_EDGE)
            elif ws[g + 1] < w:
                x1 = min(x1, xs[2 * g + 3] - R["poly.width"] // 2 - R["poly.diff_space"])
            y0, y1 = span(w)
            shapes[f"diff{g}"] = _rect(x0, y0, x1, y1, "diff")
            gx = xs[2 * g + 1]
            shapes[f"gate{g}"] = _rect(gx - R["poly.width"] // 2, y0 - R["poly.diff_ext"],
                                       gx + R["poly.width"] // 2, y1 + R["poly.diff_ext"],
                                       "poly", p["gates"][g])
        for i, net in enumerate(terms):
            if net.startswith("."):
                continue
            c0, c1 = p["contacts"][i]
            x = xs[2 * i]
            pitch_c = LICON + R["licon.space"]
            n = (c1 - c0 - LICON) // pitch_c + 1
            used = (n - 1) * pitch_c + LICON
            base = c0 + ((c1 - c0 - used) // 10) * 5
            for k in range(n):
                yb = base + k * pitch_c
                shapes[f"licon{i}_{k}"] = _rect(x - LICON // 2, yb, x + LICON // 2, yb + LICON,
                                                "licon1")
            # li.5: the li1 strip overlaps its licon column by 80 nm at both ends
            e = R["li.licon_enc2"]
            shapes[f"li{i}"] = _rect(x - LICON // 2, base - e, x + LICON // 2, base + used + e,
                                     "li1", net)
        return _vinst(name or f"{polarity}mos", shapes)
    return generate


def _mos_bbox(params):
    xs, ws, y, up = params["xs"], params["ws"], params["y"], params["up"]
    w = max(ws)
    y0, y1 = (y, y + w) if up > 0 else (y - w, y)
    return np.array([[xs[0] - T.D_SD_EDGE, y0], [xs[-1] + T.D_SD_EDGE, y1]])


def _mos_pins(params):
    return {}


NMOS = UserDefinedTemplate(_mos_bbox, _mos_pins, _mos_generate("n"), name="nmos")
PMOS = UserDefinedTemplate(_mos_bbox, _mos_pins, _mos_generate("p"), name="pmos")


# --- grids --------------------------------------------------------------------------------------
def _routing_grid(name, xs, ys, vlayer, hlayer, vwidth, hwidth, via) -> RoutingGrid:
    nv, nh = len(xs), len(ys)
    gv = OneDimGrid(name=f"{name}_v", scope=[0, 10 ** 7], elements=list(xs))
    gh = OneDimGrid(name=f"{name}_h", scope=[0, 10 ** 7], elements=list(ys))
    lay = lambda layer, n: CM([[layer, "drawing"]] * n, dtype=object)
    pin = lambda layer, n: CM([[layer, "pin"]] * n, dtype=object)
    return RoutingGrid(
        name=name, vgrid=gv, hgrid=gh,
        vwidth=CM([vwidth] * nv), hwidth=CM([hwidth] * nh),
        vextension=CM([vwidth // 2] * nv), hextension=CM([hwidth // 2] * nh),
        vextension0=CM([vwidth // 2] * nv), hextension0=CM([hwidth // 2] * nh),
        vlayer=lay(vlayer, nv), hlayer=lay(hlayer, nh),
        pin_vlayer=pin(vlayer, nv), pin_hlayer=pin(hlayer, nh),
        viamap=CMA(elements=[[via] * nh] * nv, dtype=object), primary_grid="horizontal",
        xcolor=CM([None] * nv, dtype=object), ycolor=CM([None] * nh, dtype=object))


class Library:
    """The laygo2 objects of one cell: grids on its columns, and the templates."""

    def __init__(self, column_x: list[int]):
        self.column_x = list(column_x)
        ys = li_tracks()
        self.ys = ys
        regions = [T.D_NB_Y0, T.D_PB_Y1, H - T.D_PB_Y1, H - T.D_NB_Y0]
        self.placement = PlacementGrid(
            name="placement",
            vgrid=OneDimGrid(name="pl_v", scope=[0, 10 ** 7], elements=self.column_x),
            hgrid=OneDimGrid(name="pl_h", scope=[0, 10 ** 7], elements=regions))
        self.poly = _routing_grid("poly", self.column_x, ys, "poly", "li1", R["poly.width"],
                                  R["li.width"], GATE_CONTACT)
        self.li1 = _routing_grid("li1", self.column_x, ys, "li1", "li1", R["li.width"],
                                 R["li.width"], NO_VIA)
        m1w = R["mcon.size"] + 2 * R["m1.mcon_enc"]
        self.m1 = _routing_grid("m1", self.column_x, ys, "met1", "met1", m1w, m1w, MCON)
        # the same grid with met1 wires at the minimum width (the mcon keeps its own pad)
        w = R["m1.width"]
        self.m1_narrow = _routing_grid("m1n", self.column_x, ys, "met1", "met1", w, w, MCON)
        self.templates = {"nmos": NMOS, "pmos": PMOS}

    def col(self, x: int) -> int:
        """Grid index of a column x (every routing point sits on a column)."""
        return self.column_x.index(x)

    def row(self, y: int) -> int:
        return self.ys.index(y)
