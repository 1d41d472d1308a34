"""Stick-diagram plans turned into double-height SKY130 layout.

A cell family describes its layout as a :class:`Plan`: diffusion islands in the three device
regions of the template (NB, P, NT), a gate band (B or T) for each poly column's contact, and the
pins. :func:`realise` draws the frame, devices, contacts and li1 strips, routes every signal net on
met1 with :mod:`kanaryflop.layout.router`, and returns the shapes. The plan is the layout's own
description; the cell's schematic (for LVS) is written separately by the family from its topology,
so LVS compares two independent descriptions.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from kanaryflop.layout import router
from kanaryflop.layout.shapes import Rect, Shapes, box
from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T

R = tech.R
RAILS = {"VGND", "VPWR"}
LI_MIN_LEN = 340          # li.6: 0.0561 um2 minimum area at 0.17 um width, with margin
PAD_HALF_W = 95           # li1 pads 0.19 x 0.33 um: above li.6 minimum area


class PlanError(ValueError):
    pass


@dataclass
class Island:
    """A continuous diffusion strip: terms[i] sits at S/D column start+i, gates between them.

    A terminal written as ".name" is an internal node of a series stack and gets no contact.
    """
    region: str                 # "NB", "P" or "NT"
    start: int
    terms: list[str]
    gates: list[str]
    w: int                      # device width (diff height), nm

    def __post_init__(self):
        if len(self.terms) != len(self.gates) + 1:
            raise PlanError(f"island at {self.start}: {len(self.terms)} terminals for "
                            f"{len(self.gates)} gates")
        if self.region not in ("NB", "P", "NT"):
            raise PlanError(f"unknown region {self.region}")
        limit = T.P_MAX_W if self.region == "P" else T.NB_MAX_W
        lo = tech.MIN_NFET_W if self.region != "P" else tech.DEVICES["pfet_01v8"][2]
        if not lo <= self.w <= limit or self.w % 10:
            raise PlanError(f"{self.region} width {self.w} nm outside [{lo}, {limit}] "
                            f"or not a multiple of 10 nm")

    @property
    def end(self) -> int:
        return self.start + len(self.gates)

    def y_range(self) -> tuple[int, int]:
        if self.region == "NB":
            return T.NB_Y0, T.NB_Y0 + self.w
        if self.region == "NT":
            return T.mirror(T.NB_Y0 + self.w), T.mirror(T.NB_Y0)
        mid = tech.ROW_H
        return mid - self.w // 2, mid + self.w - self.w // 2

    def li_band(self) -> tuple[int, int]:
        if self.region == "NB":
            return T.NB_LI
        if self.region == "NT":
            return T.mirror(T.NB_LI[1]), T.mirror(T.NB_LI[0])
        return T.P_LI


@dataclass
class OutputPin:
    """An li1 pin pad for an output, in the free band slot of gate column ``column``.

    It has the gate pad's li1 shape (on a li1 track) but no poly contact, and joins its net
    through the met1 router.
    """
    net: str
    column: int
    band: str


@dataclass
class Plan:
    cell: str
    n_sd: int                   # number of S/D columns; width = (n_sd + 1) sites
    islands: list[Island]
    bands: dict[int, str]       # gate column -> "B" or "T"
    inputs: list[str]
    outputs: list[OutputPin]
    pfet: str = "pfet_01v8_hvt"
    nfet: str = "nfet_01v8"
    pin_column: dict[str, int] = field(default_factory=dict)   # input -> column of its pin

    @property
    def width(self) -> int:
        return T.cell_width(self.n_sd)


def _column_gates(plan: Plan) -> dict[int, list[tuple[Island, str]]]:
    cols: dict[int, list[tuple[Island, str]]] = {}
    for isl in plan.islands:
        if isl.start < 0 or isl.end >= plan.n_sd:
            raise PlanError(f"{plan.cell}: island {isl.start}..{isl.end} outside 0..{plan.n_sd - 1}")
        for i, g in enumerate(isl.gates):
            cols.setdefault(isl.start + i, []).append((isl, g))
    return cols


def devices(plan: Plan) -> list[tuple[str, str, str, str, str, int]]:
    """(model, d, g, s, b, w) of every transistor the plan draws (for self-checks)."""
    out = []
    for isl in plan.islands:
        model = plan.pfet if isl.region == "P" else plan.nfet
        body = "VPB" if isl.region == "P" else "VNB"
        for i, g in enumerate(isl.gates):
            out.append((model, isl.terms[i].lstrip("."), g, isl.terms[i + 1].lstrip("."), body, isl.w))
    return out


def realise(plan: Plan) -> Shapes:
    s = Shapes()
    W = plan.width
    _frame(s, W, hvt=plan.pfet.endswith("hvt"))
    cols = _column_gates(plan)
    diffs: list[tuple[Island, Rect]] = []
    terminals: dict[str, list[set]] = {}
    li_strips: dict[tuple[str, int], tuple[Rect, Island, str]] = {}

    # diffusion islands and their source/drain strips
    for isl in plan.islands:
        y0, y1 = isl.y_range()
        enc = R["licon.size"] // 2 + R["licon.diff_enc"]
        d = s.add("diff", Rect(T.sd_x(isl.start) - enc, y0, T.sd_x(isl.end) + enc, y1))
        diffs.append((isl, d))
        for i, net in enumerate(isl.terms):
            if net.startswith("."):
                continue
            li_strips[(isl.region, isl.start + i)] = _sd_strip(s, isl, isl.start + i, net, y0, y1)
    for i, (ia, ra) in enumerate(diffs):
        for ib, rb in diffs[i + 1:]:
            if ra.spacing(rb) < R["diff.space"]:
                raise PlanError(f"{plan.cell}: islands at {ia.start} ({ia.region}) and "
                                f"{ib.start} ({ib.region}) closer than diff spacing")

    # poly columns with their contact pads
    for j, users in sorted(cols.items()):
        nets = {g for _, g in users}
        if len(nets) != 1:
            raise PlanError(f"{plan.cell}: gate column {j} carries several nets {sorted(nets)}")
        net = nets.pop()
        band = plan.bands.get(j)
        if band not in ("B", "T"):
            raise PlanError(f"{plan.cell}: gate column {j} has no band (B or T)")
        if plan.bands.get(j + 1) == band and (j + 1) in cols:
            raise PlanError(f"{plan.cell}: gate columns {j} and {j + 1} both contact in band {band}")
        x = T.gate_x(j)
        pad_poly = T.B_PAD_POLY if band == "B" else (T.mirror(T.B_PAD_POLY[1]), T.mirror(T.B_PAD_POLY[0]))
        ys = [y for isl, _ in users for y in isl.y_range()]
        lo = min(min(ys) - R["poly.diff_ext"], pad_poly[0])
        hi = max(max(ys) + R["poly.diff_ext"], pad_poly[1])
        line = s.add("poly", Rect(x - R["poly.width"] // 2, lo, x + R["poly.width"] // 2, hi))
        pad = s.add("poly", Rect(x - T.POLY_PAD_HALF_W, pad_poly[0], x + T.POLY_PAD_HALF_W, pad_poly[1]))
        gated = {id(isl) for isl, _ in users}
        for isl, d in diffs:
            if id(isl) in gated and line.overlaps(d):
                continue
            for p in (line, pad):
                if p.spacing(d) < R["poly.diff_space"]:
                    raise PlanError(f"{plan.cell}: poly of column {j} passes too close to the "
                                    f"{isl.region} island at {isl.start}")
        lic = T.B_LICON if band == "B" else (T.mirror(T.B_LICON[1]), T.mirror(T.B_LICON[0]))
        s.add("licon1", Rect(x - 85, lic[0], x + 85, lic[1]))
        npc = T.B_NPC if band == "B" else (T.mirror(T.B_NPC[1]), T.mirror(T.B_NPC[0]))
        s.add("npc", Rect(x - 85 - R["npc.licon_enc"], npc[0], x + 85 + R["npc.licon_enc"], npc[1]))
        li_pad = T.B_PAD_LI if band == "B" else (T.mirror(T.B_PAD_LI[1]), T.mirror(T.B_PAD_LI[0]))
        s.add("li1", Rect(x - PAD_HALF_W, li_pad[0], x + PAD_HALF_W, li_pad[1]))
        row = T.ROWS.index(T.band_rows(band))
        terminals.setdefault(net, []).append({(x // T.M1_X_STEP, row)})
        if net in plan.inputs and plan.pin_column.get(net, j) == j and net not in _pinned(s):
            pin_y = T.PIN_Y_B if band == "B" else T.mirror(T.PIN_Y_B)
            s.add("li1_pin", Rect(x - PAD_HALF_W, li_pad[0], x + PAD_HALF_W, li_pad[1]))
            s.label("li1_label", net, x, pin_y)

    # S/D strips join the routing as terminals (rails connect directly)
    for (region, i), (strip, isl, net) in li_strips.items():
        if net in RAILS:
            continue
        x = T.sd_x(i)
        if region == "NB":
            rows = [T.ROWS.index(T.ROW_NB)]
        elif region == "NT":
            rows = [T.ROWS.index(T.ROW_NT)]
        else:
            rows = [T.ROWS.index(y) for y in T.ROWS_P]
        terminals.setdefault(net, []).append({(x // T.M1_X_STEP, r) for r in rows})

    for pin in plan.outputs:
        if plan.bands.get(pin.column) == pin.band and pin.column in cols:
            raise PlanError(f"{plan.cell}: pin {pin.net} on the gate pad slot of column {pin.column}")
        x = T.gate_x(pin.column)
        li_pad = T.B_PAD_LI if pin.band == "B" else (T.mirror(T.B_PAD_LI[1]), T.mirror(T.B_PAD_LI[0]))
        s.add("li1", Rect(x - PAD_HALF_W, li_pad[0], x + PAD_HALF_W, li_pad[1]))
        s.add("li1_pin", Rect(x - PAD_HALF_W, li_pad[0], x + PAD_HALF_W, li_pad[1]))
        s.label("li1_label", pin.net, x, T.PIN_Y_B if pin.band == "B" else T.mirror(T.PIN_Y_B))
        row = T.ROWS.index(T.band_rows(pin.band))
        terminals.setdefault(pin.net, []).append({(x // T.M1_X_STEP, row)})

    missing = [n for n in plan.inputs if n not in _pinned(s)]
    if missing:
        raise PlanError(f"{plan.cell}: inputs without a gate pad: {missing}")

    # met1 routing of every signal net with more than one terminal
    to_route = {n: t for n, t in terminals.items() if len(t) > 1}
    trees = router.route(to_route, kmax=W // T.M1_X_STEP - 1)
    for net, tree in trees.items():
        cand = {nd for t in terminals[net] for nd in t}
        for nd in tree:
            x, y = nd[0] * T.M1_X_STEP, T.ROWS[nd[1]]
            s.add("met1", box(x, y, T.M1_NODE_W, T.M1_NODE_H))
            if nd in cand:
                s.add("mcon", box(x, y, 170, 170))
                _cover_li(s, li_strips, x, y)
        for (k0, r0), (k1, r1) in router.edges(tree):
            x0, y0 = k0 * T.M1_X_STEP, T.ROWS[r0]
            x1, y1 = k1 * T.M1_X_STEP, T.ROWS[r1]
            if r0 == r1:
                s.add("met1", Rect(x0, y0 - T.M1_WIRE // 2, x1, y0 + T.M1_WIRE // 2))
            else:
                s.add("met1", Rect(x0 - T.M1_WIRE // 2, y0, x0 + T.M1_WIRE // 2, y1))
    return s


def _pinned(s: Shapes) -> set[str]:
    return {t for layer, t, _, _ in s.labels if layer == "li1_label"}


def _cover_li(s: Shapes, strips, x: int, y: int) -> None:
    """Extend the li1 strip under an mcon so it encloses it (gate and pin pads already do)."""
    for (region, i), (strip, isl, net) in strips.items():
        lo, hi = isl.li_band()
        if T.sd_x(i) == x and lo <= y - 85 and y + 85 <= hi:
            s.add("li1", Rect(x - 85, min(strip.y0, y - 85), x + 85, max(strip.y1, y + 85)))
            return


def _sd_strip(s: Shapes, isl: Island, i: int, net: str, y0: int, y1: int):
    """Contacts of one source/drain column and the li1 strip over them."""
    x = T.sd_x(i)
    lo_li, hi_li = isl.li_band()
    lo = max(y0 + R["licon.diff_enc2"], lo_li + R["li.licon_enc2"])
    hi = min(y1 - R["licon.diff_enc2"], hi_li - R["li.licon_enc2"])
    pitch = R["licon.size"] + R["licon.space"]
    n = (hi - lo - R["licon.size"]) // pitch + 1
    if n < 1:
        raise PlanError(f"{isl.region} island at {isl.start}: no room for a contact at column {i}")
    used = (n - 1) * pitch + R["licon.size"]
    c0 = lo + ((hi - lo - used) // 10) * 5
    for k in range(n):
        yb = c0 + k * pitch
        s.add("licon1", Rect(x - 85, yb, x + 85, yb + R["licon.size"]))
    top = c0 + used + R["li.licon_enc2"]
    bot = c0 - R["li.licon_enc2"]
    if net == "VGND" and isl.region == "NB":
        bot = 0
    elif net == "VGND" and isl.region == "NT":
        top = tech.CELL_H
    elif net == "VPWR":
        if isl.region != "P":
            raise PlanError("VPWR on an nfet strip")
        bot, top = min(bot, tech.ROW_H - 85), max(top, tech.ROW_H + 85)
        s.add("mcon", box(x, tech.ROW_H, 170, 170))
    elif net == "VGND":
        raise PlanError("VGND on a pfet strip")
    short = LI_MIN_LEN - (top - bot)
    if short > 0:   # li.6 minimum area: lengthen inside the strip's band
        grow_up = min(short, hi_li - top) if isl.region != "NT" else max(0, short - (bot - lo_li))
        top, bot = top + grow_up, bot - (short - grow_up)
        if bot < lo_li and net not in RAILS or top > hi_li and net not in RAILS:
            raise PlanError(f"{isl.region} strip at column {i} cannot reach li1 minimum area")
    strip = s.add("li1", Rect(x - 85, bot, x + 85, top))
    return strip, isl, net


def _frame(s: Shapes, W: int, hvt: bool) -> None:
    """Rails, wells, implants, area id and boundary of a double-height cell of width W."""
    H = tech.CELL_H
    s.add("prbndry", Rect(0, 0, W, H))
    s.add("areaid_sc", Rect(0, 0, W, H))
    for y in (0, H):
        s.add("met1", Rect(0, y - tech.RAIL_W // 2, W, y + tech.RAIL_W // 2))
        s.add("li1", Rect(0, y - tech.LI_RAIL_W // 2, W, y + tech.LI_RAIL_W // 2))
        for k in range(W // tech.SITE_W):
            s.add("mcon", box(tech.LI_OFFSET_X + k * tech.SITE_W, y, 170, 170))
        s.add("met1_pin", Rect(0, y - tech.RAIL_W // 2, W, y + tech.RAIL_W // 2))
        s.label("met1_label", "VGND", tech.LI_OFFSET_X, y)
    mid = tech.ROW_H
    s.add("met1", Rect(0, mid - tech.RAIL_W // 2, W, mid + tech.RAIL_W // 2))
    s.add("met1_pin", Rect(0, mid - tech.RAIL_W // 2, W, mid + tech.RAIL_W // 2))
    s.label("met1_label", "VPWR", tech.LI_OFFSET_X, mid)
    o = tech.NWELL_OVER
    s.add("nwell", Rect(-o, tech.NWELL_Y0, W + o, H - tech.NWELL_Y0))
    # body pins, as the kit marks them: VPB on the nwell, VNB on the substrate under VGND
    s.add("nwell_pin", box(tech.LI_OFFSET_X, mid, 170, 170))
    s.label("nwell_label", "VPB", tech.LI_OFFSET_X, mid)
    s.add("pwell_pin", box(tech.LI_OFFSET_X, 0, 170, 170))
    s.label("pwell_label", "VNB", tech.LI_OFFSET_X, 0)
    s.add("psdm", Rect(0, tech.PSDM_Y0, W, H - tech.PSDM_Y0))
    s.add("nsdm", Rect(0, -o, W, tech.NSDM_Y1))
    s.add("nsdm", Rect(0, H - tech.NSDM_Y1, W, H + o))
    if hvt:
        s.add("hvtp", Rect(0, tech.HVTP_Y0, W, H - tech.HVTP_Y0))
