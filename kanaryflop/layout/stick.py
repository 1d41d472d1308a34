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
REGIONS = ("NB", "P", "PB", "PT", "NT")
LI_MIN_LEN = 340          # li.6: 0.0561 um2 minimum area at 0.17 um width, with margin
PAD_HALF_W = 85           # li1 pads 0.17 x 0.33 um: li.6 minimum area (0.0561 um2) exactly


class PlanError(ValueError):
    pass


@dataclass
class Island:
    """A continuous diffusion strip: terms[i] sits at S/D column start+i, gates between them.

    A terminal written as ".name" is an internal node of a series stack and gets no contact.
    """
    region: str                 # "NB", "P", "PB", "PT" or "NT"
    start: int
    terms: list[str]
    gates: list[str | None]     # None: diffusion passes under a column that gates elsewhere
    w: int                      # device width (diff height), nm

    def __post_init__(self):
        if len(self.terms) != len(self.gates) + 1:
            raise PlanError(f"island at {self.start}: {len(self.terms)} terminals for "
                            f"{len(self.gates)} gates")
        if self.region not in REGIONS:
            raise PlanError(f"unknown region {self.region}")
        limit = {"P": T.P_MAX_W, "PB": T.PB_MAX_W, "PT": T.PB_MAX_W}.get(self.region, T.NB_MAX_W)
        lo = tech.MIN_DRAWN_NFET_W if self.region in ("NB", "NT") else tech.DEVICES["pfet_01v8"][2]
        if not lo <= self.w <= limit or self.w % 10:
            raise PlanError(f"{self.region} width {self.w} nm outside [{lo}, {limit}] "
                            f"or not a multiple of 10 nm")
        for i, g in enumerate(self.gates):
            if g is None and self.terms[i].lstrip(".") != self.terms[i + 1].lstrip("."):
                raise PlanError(f"{self.region} island at {self.start}: terminals "
                                f"{self.terms[i]} and {self.terms[i + 1]} joined by plain "
                                f"diffusion must be one node")

    @classmethod
    def parse(cls, region: str, start: int, text: str, w: int) -> "Island":
        """An island from a stick string: nodes and gates alternate, "n0 g0 n1 g1 n2";
        a gate written "-" is plain diffusion under a column that gates elsewhere."""
        tok = text.split()
        if len(tok) % 2 == 0:
            raise PlanError(f"stick string needs node gate node ...: {text!r}")
        gates = [None if g == "-" else g for g in tok[1::2]]
        return cls(region, start, tok[0::2], gates, w)

    @property
    def end(self) -> int:
        return self.start + len(self.gates)

    def y_range(self) -> tuple[int, int]:
        if self.region == "NB":
            return T.NB_Y0, T.NB_Y0 + self.w
        if self.region == "NT":
            return T.mirror(T.NB_Y0 + self.w), T.mirror(T.NB_Y0)
        if self.region == "PB":
            return T.PB_Y0, T.PB_Y0 + self.w
        if self.region == "PT":
            return T.mirror(T.PB_Y0 + self.w), T.mirror(T.PB_Y0)
        mid = tech.ROW_H
        return mid - self.w // 2, mid + self.w - self.w // 2

    def li_band(self) -> tuple[int, int]:
        return {"NB": T.NB_LI, "NT": (T.mirror(T.NB_LI[1]), T.mirror(T.NB_LI[0])),
                "P": T.P_LI, "PB": T.PB_LI, "PT": T.PT_LI}[self.region]

    @property
    def is_p(self) -> bool:
        return self.region in ("P", "PB", "PT")

    def rows(self) -> list[int]:
        """met1 routing rows where an mcon can land on this island's strips."""
        return {"NB": [T.ROW_NB], "NT": [T.ROW_NT], "P": T.ROWS_P, "PB": T.ROWS_PB,
                "PT": T.ROWS_PT}[self.region]


@dataclass
class OutputPin:
    """An li1 pin pad for an output, in the free band slot of gate column ``column``.

    It has the gate pad's li1 shape (on a li1 track) but no poly contact, and joins its net
    through the met1 router.
    """
    net: str
    column: int
    band: str


def pin_beside_through(islands: list[Island], n_sd: int, net: str, band: str) -> OutputPin | None:
    """An output pin in a free gate slot of ``band`` right beside the through that carries
    ``net`` (the band join makes pad and through one li1 shape), or None if no such slot
    lies inside 0..n_sd-2. Costs no column, unlike a pin past the end of the row."""
    row_regions = ("NB", "PB") if band == "B" else ("NT", "PT")
    gated = {isl.start + i for isl in islands if isl.region in row_regions
             for i, g in enumerate(isl.gates) if g is not None}
    plan = Plan("", n_sd, islands, {}, [], [])
    for col, rows in sorted(geo_throughs(plan).items()):
        if (band, net) in rows:
            for j in (col, col - 1):
                if 0 <= j <= n_sd - 2 and j not in gated:
                    return OutputPin(net, j, band)
    return None


@dataclass
class Bridge:
    """A li1 strip at S/D column ``sd`` joining a net's bottom and top pfet rows, under the VPWR
    rail: the only way a net crosses between the rows besides a shared poly column."""
    net: str
    sd: int


def free_bridge_sites(islands: list[Island], n_sd: int) -> list[int]:
    """S/D columns with no contact in either pfet row (a bridge's li1 can pass there)."""
    used = set()
    for isl in islands:
        if isl.region in ("PB", "PT", "P"):
            used |= {isl.start + i for i, t in enumerate(isl.terms) if not t.startswith(".")}
    return [i for i in range(n_sd) if i not in used]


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
    bridges: list[Bridge] = field(default_factory=list)
    wide: frozenset = frozenset()   # through columns widened for routing (Columns.gap)
    route_tries: int = 120          # router passes, and the net order (seed) that routed it
    route_seed: int = 0

    @property
    def geometry(self) -> "Columns":
        return Columns(self.n_sd, geo_throughs(self), self.wide)

    @property
    def width(self) -> int:
        return self.geometry.width


# pfet strip region -> the nfet strip region of the same row (a through joins the two)
ROW_PAIRS = (("NB", "PB"), ("NT", "PT"))
THROUGH_GAP = 115                  # extra x on each side of a through: pads 355 away, a met1 pass over it
WIDE_GAP = 240                     # a widened through: pads 480 away, a met1 node between


def geo_throughs(plan: "Plan") -> dict[int, list[tuple[str, str]]]:
    """S/D columns where a row's nfet strip and pfet strip carry the same signal net: their
    li1 joins straight across the row's gate band ({column: [(row, net)]}). Such a column is
    widened by THROUGH_GAP on each side so the gate pads beside it keep the li1 spacing
    (pad centre 340 from the strip centre: 85 + 170 + 85 needed)."""
    at: dict[tuple[str, int], str] = {}
    for isl in plan.islands:
        for i, net in enumerate(isl.terms):
            if not net.startswith(".") and net not in RAILS:
                at[(isl.region, isl.start + i)] = net
    out: dict[int, list[tuple[str, str]]] = {}
    for (region, i), net in sorted(at.items(), key=lambda kv: kv[0][1]):
        for n_reg, p_reg in ROW_PAIRS:
            if region == n_reg and at.get((p_reg, i)) == net:
                out.setdefault(i, []).append(("B" if n_reg == "NB" else "T", net))
    return out


class Columns:
    """x of every S/D and gate column: the template's uniform gate pitch, widened around
    through columns; and the router's x lattice (index k -> x): every S/D and gate column,
    with points every M1_X_STEP filling wider gaps. Lattice steps are never below M1_X_STEP,
    so the router's one-node keep-out keeps met1 pads of different nets apart."""

    def __init__(self, n_sd: int, thr: dict[int, list] | None = None, wide=()):
        self.n_sd = n_sd
        self.thr = set(thr or ())
        self.wide = set(wide)
        self._sd = []
        x = T.X0
        for i in range(n_sd + 1):
            if i:
                x += T.PITCH + self.gap(i - 1) + self.gap(i)
            self._sd.append(x)
        xs = sorted({v for i in range(n_sd) for v in (self._sd[i], self.gate_x(i))})
        lat = [0]
        x = T.M1_X_STEP
        while x < xs[0]:
            lat.append(x)
            x += T.M1_X_STEP
        for a, b in zip(xs, xs[1:] + [xs[-1] + 10 * T.M1_X_STEP]):
            lat.append(a)
            x = a + T.M1_X_STEP
            while x + T.M1_X_STEP <= b:
                lat.append(x)
                x += T.M1_X_STEP
        self.lattice = lat
        self._k = {v: k for k, v in enumerate(lat)}
        assert all(b - a >= T.M1_X_STEP for a, b in zip(lat, lat[1:]))

    def k(self, x: int) -> int:
        """The router lattice index of x (an S/D or gate column)."""
        return self._k[x]

    def x(self, k: int) -> int:
        return self.lattice[k]

    def kmax(self, width: int) -> int:
        return max(k for k, v in enumerate(self.lattice) if v <= width - T.M1_EDGE)

    def sd_x(self, i: int) -> int:
        return self._sd[i]

    def gap(self, i: int) -> int:
        """Extra x on each side of S/D column i: THROUGH_GAP at a through, WIDE_GAP at a
        through the plan widens to leave room for met1 crossing the gate band beside it."""
        if i not in self.thr:
            return 0
        return WIDE_GAP if i in self.wide else THROUGH_GAP

    def gate_x(self, j: int) -> int:
        return self._sd[j] + T.PITCH // 2 + self.gap(j)

    def sd_of_x(self, x: int) -> int:
        """The S/D column nearest to x."""
        return min(range(self.n_sd), key=lambda i: abs(self._sd[i] - x))

    @property
    def width(self) -> int:
        need = (self.sd_x(self.n_sd - 1) + R["licon.size"] // 2 + R["licon.diff_enc"]
                + R["diff.edge"])
        return -(-need // tech.SITE_W) * tech.SITE_W


def _column_gates(plan: Plan) -> dict[int, list[tuple[Island, str]]]:
    cols: dict[int, list[tuple[Island, str]]] = {}
    for isl in plan.islands:
        if isl.start < 0 or isl.end >= plan.n_sd:
            raise PlanError(f"{plan.cell}: island {isl.start}..{isl.end} outside 0..{plan.n_sd - 1}")
        for i, g in enumerate(isl.gates):
            if g is not None:
                cols.setdefault(isl.start + i, []).append((isl, g))
    return cols


def devices(plan: Plan) -> list[tuple[str, str, str, str, str, int]]:
    """(model, d, g, s, b, w) of every transistor the plan draws (for self-checks)."""
    out = []
    for isl in plan.islands:
        model = plan.pfet if isl.is_p else plan.nfet
        body = "VPB" if isl.is_p else "VNB"
        for i, g in enumerate(isl.gates):
            if g is None:
                continue
            out.append((model, isl.terms[i].lstrip("."), g, isl.terms[i + 1].lstrip("."), body, isl.w))
    return out


def realise(plan: Plan, tries: int | None = None, seed: int | None = None) -> Shapes:
    s = Shapes()
    geo = plan.geometry
    W = geo.width
    draw_frame(s, W, hvt=plan.pfet.endswith("hvt"))
    cols = _column_gates(plan)
    diffs: list[tuple[Island, Rect]] = []
    terminals: dict[str, list[set]] = {}
    li_strips: dict[tuple[str, int], tuple[Rect, Island, str]] = {}

    # diffusion islands and their source/drain strips
    for isl in plan.islands:
        y0, y1 = isl.y_range()
        enc = R["licon.size"] // 2 + R["licon.diff_enc"]
        d = s.add("diff", Rect(geo.sd_x(isl.start) - enc, y0, geo.sd_x(isl.end) + enc, y1))
        diffs.append((isl, d))
        for i, net in enumerate(isl.terms):
            if net.startswith("."):
                continue
            li_strips[(isl.region, isl.start + i)] = _sd_strip(s, geo, isl, isl.start + i, net,
                                                                y0, y1)
    for i, (ia, ra) in enumerate(diffs):
        for ib, rb in diffs[i + 1:]:
            if ra.spacing(rb) < R["diff.space"]:
                raise PlanError(f"{plan.cell}: islands at {ia.start} ({ia.region}) and "
                                f"{ib.start} ({ib.region}) closer than diff spacing")

    # poly: per column one segment per gate net (a net in each row = split poly), each with a
    # contact pad in its band
    band_pads: dict[str, list[tuple[int, str]]] = {"B": [], "T": []}   # (column, net)
    for j, users in sorted(cols.items()):
        segments = _segments(plan, j, users)
        lines = []
        for net, isls, band in segments:
            x = geo.gate_x(j)
            pad_poly = _band(T.B_PAD_POLY, band)
            ys = [y for isl in isls for y in isl.y_range()]
            lo = min(min(ys) - R["poly.diff_ext"], pad_poly[0])
            hi = max(max(ys) + R["poly.diff_ext"], pad_poly[1])
            line = s.add("poly", Rect(x - R["poly.width"] // 2, lo, x + R["poly.width"] // 2, hi))
            pad = s.add("poly", Rect(x - T.POLY_PAD_HALF_W, pad_poly[0], x + T.POLY_PAD_HALF_W,
                                     pad_poly[1]))
            lines.append(line)
            gated = {id(isl) for isl in isls}
            for isl, d in diffs:
                if id(isl) in gated and line.overlaps(d):
                    continue
                for p in (line, pad):
                    if p.spacing(d) < R["poly.diff_space"]:
                        raise PlanError(f"{plan.cell}: poly of column {j} ({net}) passes too "
                                        f"close to the {isl.region} island at {isl.start}")
            lic = _band(T.B_LICON, band)
            s.add("licon1", Rect(x - 85, lic[0], x + 85, lic[1]))
            li_pad = _band(T.B_PAD_LI, band)
            s.add("li1", Rect(x - PAD_HALF_W, li_pad[0], x + PAD_HALF_W, li_pad[1]))
            band_pads[band].append((j, net))
            terminals.setdefault(net, []).append({(geo.k(x), T.ROWS.index(T.band_rows(band)))})
        if len(lines) == 2 and lines[0].spacing(lines[1]) < R["poly.space"]:
            raise PlanError(f"{plan.cell}: split poly of column {j} closer than poly spacing")
    for band, pads in band_pads.items():
        if pads:   # one npc strip per band over the whole cell, as the kit's cells draw it
            npc = _band(T.B_NPC, band)
            s.add("npc", Rect(0, npc[0], W, npc[1]))

    # throughs: a row's nfet and pfet strips of one net joined by li1 across the gate band
    through_li: dict[str, list[Rect]] = {"B": [], "T": []}
    through_nodes: list[tuple[str, set]] = []
    for i, rows in geo_throughs(plan).items():
        x = geo.sd_x(i)
        for band, net in rows:
            n_reg, p_reg = ("NB", "PB") if band == "B" else ("NT", "PT")
            lo_s, hi_s = li_strips[(n_reg, i)][0], li_strips[(p_reg, i)][0]
            if band == "T":
                lo_s, hi_s = hi_s, lo_s
            r = s.add("li1", Rect(x - 85, lo_s.y0, x + 85, hi_s.y1))
            for jj, n in band_pads[band]:
                gx = geo.gate_x(jj)
                pad = Rect(gx - PAD_HALF_W, _band(T.B_PAD_LI, band)[0], gx + PAD_HALF_W,
                           _band(T.B_PAD_LI, band)[1])
                if pad.spacing(r) < R["li.space"]:
                    raise PlanError(f"{plan.cell}: through of {net} at S/D {i} meets the pad of "
                                    f"column {jj}")
            through_li[band].append(r)
            k = geo.k(x)
            rows_y = [y for y in T.ROWS if r.y0 + 85 <= y <= r.y1 - 85]
            through_nodes.append((net, {(k, T.ROWS.index(y)) for y in rows_y}, band))
            li_strips[(f"through{band}", i)] = (r, None, net)

    # pins: inputs on one of their gate pads, outputs on a free band slot; each pin's li1 reaches
    # the nearest li1 track
    taken = {(j, band) for band, pads in band_pads.items() for j, _ in pads}
    pin_slots = []
    for net in plan.inputs:
        cands = [(j, band) for band, pads in band_pads.items() for j, n in pads if n == net]
        if not cands:
            raise PlanError(f"{plan.cell}: input {net} has no gate pad")
        want = plan.pin_column.get(net)
        cands.sort(key=lambda c: (c[0] != want, c[0]))
        # fallback: a free band slot near a pad, joined to the net by the router (where no
        # gate pad of the net can reach a li1 track past its neighbours)
        near = min(geo.gate_x(j) for j, _ in cands)
        free = sorted(((j, b) for j in range(plan.n_sd - 1) for b in "BT"
                       if (j, b) not in taken), key=lambda c: abs(geo.gate_x(c[0]) - near))
        pin_slots.append((net, cands + [(j, b, "free") for j, b in free]))
    for pin in plan.outputs:
        if (pin.column, pin.band) in taken:
            raise PlanError(f"{plan.cell}: pin {pin.net} on the gate pad slot of column {pin.column}")
        x = geo.gate_x(pin.column)
        li_pad = _band(T.B_PAD_LI, pin.band)
        s.add("li1", Rect(x - PAD_HALF_W, li_pad[0], x + PAD_HALF_W, li_pad[1]))
        terminals.setdefault(pin.net, []).append(
            {(geo.k(x), T.ROWS.index(T.band_rows(pin.band)))})
        pin_slots.append((pin.net, [(pin.column, pin.band)]))
        taken.add((pin.column, pin.band))
    joins = _band_joins(s, geo, plan, band_pads, through_li, taken, through_nodes)
    access = _pin_shapes(s, geo, plan, pin_slots, taken, W, through_li, terminals)

    # S/D strips join the routing as terminals (rails connect directly); strips of one node
    # joined by plain diffusion (a None gate between them) form one terminal
    for isl in plan.islands:
        run: set = set()
        for i, net in enumerate(isl.terms):
            if not net.startswith(".") and net not in RAILS:
                x = geo.sd_x(isl.start + i)
                run |= {(geo.k(x), T.ROWS.index(y)) for y in isl.rows()}
            joined = i < len(isl.gates) and isl.gates[i] is None
            if not joined:
                if run:
                    terminals.setdefault(net.lstrip("."), []).append(run)
                run = set()

    # a through makes the terminals of its two strips (and itself) one terminal
    for net, nodes, _ in through_nodes:
        ts = terminals.setdefault(net, [])
        joined = set(nodes)
        keep = []
        for t in ts:
            if t & nodes:
                joined |= t
            else:
                keep.append(t)
        terminals[net] = keep + [joined]

    # li1 joins in a band make their pads and throughs one terminal
    for net, a, b in joins:
        ts = terminals.get(net, [])
        ta = [t for t in ts if a in t]
        tb = [t for t in ts if b in t]
        if ta and tb and ta[0] is not tb[0]:
            ts.remove(ta[0])
            ts.remove(tb[0])
            ts.append(ta[0] | tb[0])

    missing = [n for n in plan.inputs if n not in _pinned(s)]
    if missing:
        raise PlanError(f"{plan.cell}: inputs without a gate pad: {missing}")

    for br in plan.bridges:
        if br.sd in free_bridge_sites(plan.islands, plan.n_sd):
            x = geo.sd_x(br.sd)
            lo, hi = T.ROWS_PB[0] - 85, T.ROWS_PT[-1] + 85
            s.add("li1", Rect(x - 85, lo, x + 85, hi))
            terminals.setdefault(br.net, []).append(
                {(geo.k(x), T.ROWS.index(y)) for y in T.ROWS_PB + T.ROWS_PT})
        else:
            raise PlanError(f"{plan.cell}: bridge for {br.net} at S/D {br.sd} meets a contact")

    # routing of every signal net with more than one terminal, on met1 and met2
    to_route = {n: t for n, t in terminals.items() if len(t) > 1}
    trees = router.route(to_route, kmax=geo.kmax(W), passes=_passes(geo, band_pads),
                         tries=plan.route_tries if tries is None else tries,
                         seed=plan.route_seed if seed is None else seed, xs=geo.lattice,
                         access=access)
    drawn = {net: _draw_route(s, geo, li_strips, tree,
                              {router.m1(k, r) for t in terminals[net] for k, r in t})
             for net, tree in trees.items()}
    _add_fills(s, drawn)
    return s


def _band_joins(s: Shapes, geo: "Columns", plan: Plan, band_pads, through_li, taken,
                through_nodes) -> list[tuple[str, tuple, tuple]]:
    """Join neighbours of one net in a gate band on li1: along the band, a gate pad, an output
    pin pad or a through followed by another of the same net, with nothing between them, are
    joined by a li1 strip at the pads' height (it keeps the li1 spacing to the source/drain
    strips above and below, as the pads do). Such a group becomes one routing terminal, which
    takes a net off the met1 rows the pads crowd. Free band slots under a join are marked
    taken (no pin pad may land there); the join strips are added to ``through_li`` so pin
    shapes keep clear of them. Returns (net, node, node) of each join."""
    joins = []
    pins = {(p.column, p.band): p.net for p in plan.outputs}
    for band in "BT":
        row = T.ROWS.index(T.band_rows(band))
        li = _band(T.B_PAD_LI, band)
        objs = []          # (x0, x1, net, node)
        for j, net in band_pads[band]:
            x = geo.gate_x(j)
            objs.append((x - PAD_HALF_W, x + PAD_HALF_W, net, (geo.k(x), row)))
        for (j, b), net in pins.items():
            if b == band:
                x = geo.gate_x(j)
                objs.append((x - PAD_HALF_W, x + PAD_HALF_W, net, (geo.k(x), row)))
        for r, (net, nodes, _) in zip(through_li[band],
                                   [tn for tn in through_nodes if tn[2] == band]):
            objs.append((r.x0, r.x1, net, min(nodes)))
        objs.sort()
        new = []
        for a, b in zip(objs, objs[1:]):
            if a[2] != b[2] or b[0] <= a[1]:
                continue
            r = s.add("li1", Rect(a[1], li[0], b[0], li[1]))
            new.append(r)
            joins.append((a[2], a[3], b[3]))
            for j in range(plan.n_sd - 1):
                if a[1] < geo.gate_x(j) < b[0]:
                    taken.add((j, band))
        through_li[band].extend(new)
    return joins


def _passes(geo: "Columns", band_pads) -> set[tuple[int, int]]:
    """Band-row lattice nodes beside a pad where a minimum-width vertical met1 wire clears the
    met1 landing pads of the gate pads on both sides (met1 spacing)."""
    need = T.M1_NODE_W // 2 + R["m1.space"] + R["m1.width"] // 2
    out = set()
    for band, pads in band_pads.items():
        row = T.ROWS.index(T.band_rows(band))
        xs = [geo.gate_x(j) for j, _ in pads]
        if not xs:
            continue
        for k, x in enumerate(geo.lattice):
            if k == 0 or x in xs:
                continue
            near = [abs(x - px) for px in xs]
            if min(near) < T.M1_X_STEP * 2 and min(near) >= need:
                out.add((k, row))
    return out


def _draw_route(s: Shapes, geo: Columns, li_strips, tree, cand) -> dict:
    """Draw one net's tree; returns {layer: (the net's rects, its notch fills)}."""
    start = {layer: len(s.rects[layer]) for layer in ("met1", "met2")}
    _draw_tree(s, geo, li_strips, tree, cand)
    return {layer: (s.rects[layer][n:], _close_notches(layer, s.rects[layer][n:]))
            for layer, n in start.items()}


def _add_fills(s: Shapes, drawn: dict[str, dict]) -> None:
    """Add each net's notch fills that keep the metal spacing to every other shape of the layer
    (a fill in a concave corner moves that corner out: on the Razor X1 a via pad's corner came
    136 nm from another net's wire end). A notch left open is the DRC checks' to report."""
    for layer in ("met1", "met2"):
        space = R["m1.space" if layer == "met1" else "m2.space"]
        for net, per in drawn.items():
            own, fills = per[layer]
            mine = {id(r) for r in own}
            others = [r for r in s.rects[layer] if id(r) not in mine]
            for f in fills:
                if all(o.spacing(f) >= space for o in others):
                    s.add(layer, f)


def _close_notches(layer: str, rects: list[Rect]) -> list[Rect]:
    """The fill of the notches and gaps narrower than the metal spacing between shapes of one
    net (a morphological closing: grow by half the spacing, shrink back)."""
    import klayout.db as kdb
    if not rects:
        return []
    half = R["m1.space" if layer == "met1" else "m2.space"] // 2
    reg = kdb.Region()
    for r in rects:
        reg.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    reg.merge()
    closed = reg.sized(half, half, 2).sized(-half, -half, 2)
    out = []
    for trap in (closed - reg).decompose_trapezoids_to_region().each():
        b = trap.bbox()
        if b.width() > 0 and b.height() > 0:
            out.append(Rect(b.left, b.bottom, b.right, b.top))
    return out


def _draw_tree(s: Shapes, geo: Columns, li_strips, tree, cand) -> None:
    for k, i, z in tree:
        x, y = geo.x(k), T.ROWS2[i]
        if (k, i, z) in router.PASS:
            continue                  # a pass-through: only its minimum-width wire is drawn
        if z == 1:
            s.add("met1", box(x, y, T.M1_NODE_W, T.M1_NODE_H))
            if (k, i, z) in cand:
                s.add("mcon", box(x, y, 170, 170))
                _cover_li(s, geo, li_strips, x, y)
            if (k, i) in tree.vias:
                s.add("via", box(x, y, R["via.size"], R["via.size"]))
                s.add("met1", box(x, y, T.VIA_PAD_W, T.VIA_PAD_H))
                s.add("met2", box(x, y, T.VIA_PAD_W, T.VIA_PAD_H))
        else:
            s.add("met2", box(x, y, T.M2_WIRE, T.M2_WIRE))
    # a via pad and a met1 node of the same net in the neighbouring row would leave a notch
    # narrower than met1 spacing: fill the gap between them (same net, the router keeps other
    # nets off both)
    for k, i, z in tree:
        if z != 2 or (k, i) not in tree.vias:
            continue
        for j in (i - 1, i + 1):
            for kk in (k - 1, k, k + 1):
                if (kk, j, 1) in tree and 0 <= j < len(T.ROWS2):
                    a = box(geo.x(k), T.ROWS2[i], T.VIA_PAD_W, T.VIA_PAD_H)
                    b = box(geo.x(kk), T.ROWS2[j], T.M1_NODE_W, T.M1_NODE_H)
                    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
                    if kk == k:                   # straight above/below: the pad's whole width
                        x0, x1 = a.x0, a.x1
                    y0, y1 = min(a.y1, b.y1), max(a.y0, b.y0)
                    if x1 > x0 and y1 > y0 and y1 - y0 < R["m1.space"]:
                        if x1 - x0 < R["m1.width"]:      # at least a minimum-width bridge,
                            c = (x0 + x1) // 10 * 5         # kept within the via pad's width
                            x0 = max(a.x0, min(c - R["m1.width"] // 2, a.x1 - R["m1.width"]))
                            x1 = x0 + R["m1.width"]
                        s.add("met1", Rect(x0, y0, x1, y1))
    # two vias of the net on neighbouring rows closer than the pads' diagonal spacing: join
    # their pads on both metals (the router keeps other nets' vias and nodes away from both)
    for k, i in tree.vias:
        for kk, j in tree.vias:
            if j == i + 1 and 0 < abs(geo.x(kk) - geo.x(k)) < router.VIA_REACH:
                xa, xb = sorted((geo.x(k), geo.x(kk)))
                for layer in ("met1", "met2"):
                    s.add(layer, Rect(xa - T.VIA_PAD_W // 2, T.ROWS2[i], xb + T.VIA_PAD_W // 2,
                                      T.ROWS2[j]))
    # a via's met1 pad (260 high) beside a same-row node of the net (230 high) leaves a 15 nm
    # step that makes a notch with any wire leaving that node: fill between them at the pad's
    # height
    for k, i in tree.vias:
        for kk in (k - 1, k + 1):
            if (kk, i, 1) in tree:
                xa, xb = sorted((geo.x(k), geo.x(kk)))
                s.add("met1", Rect(xa, T.ROWS2[i] - T.VIA_PAD_H // 2, xb,
                                   T.ROWS2[i] + T.VIA_PAD_H // 2))
    # a via's met2 pad (320 wide) stops 10 nm short of a vertical met2 wire on the next
    # lattice node of the same net: fill between them up to the pad's edge, on the side the
    # wire leaves only (the other half would move the pad's corner towards the next row: 136 nm
    # from another net's via pad there on the Razor X1)
    for k, i, z in tree:
        if z != 2 or (k, i) not in tree.vias:
            continue
        for kk in (k - 1, k + 1):
            if (kk, i, 2) not in tree:
                continue
            xa, xb = sorted((geo.x(k), geo.x(kk)))
            if (kk, i - 1, 2) in tree:
                s.add("met2", Rect(xa, T.ROWS2[i] - T.VIA_PAD_H // 2, xb, T.ROWS2[i]))
            if (kk, i + 1, 2) in tree:
                s.add("met2", Rect(xa, T.ROWS2[i], xb, T.ROWS2[i] + T.VIA_PAD_H // 2))
    for (k0, i0, z), (k1, i1, _) in router.edges(tree):
        x0, y0, x1, y1 = geo.x(k0), T.ROWS2[i0], geo.x(k1), T.ROWS2[i1]
        layer, w = ("met1", T.M1_WIRE) if z == 1 else ("met2", T.M2_WIRE)
        if (k0, i0, z) in router.PASS or (k1, i1, z) in router.PASS:
            w = R["m1.width"]
        if i0 == i1:
            s.add(layer, Rect(x0, y0 - w // 2, x1, y0 + w // 2))
        else:
            s.add(layer, Rect(x0 - w // 2, y0, x0 + w // 2, y1))


def _band(rng: tuple[int, int], band: str) -> tuple[int, int]:
    """A y-range given for band B, placed in ``band`` (T is B mirrored)."""
    return rng if band == "B" else (T.mirror(rng[1]), T.mirror(rng[0]))


BOTTOM, TOP = {"NB", "PB", "P"}, {"PT", "NT", "P"}


ORDER = {"NB": 0, "PB": 1, "P": 1.5, "PT": 2, "NT": 3}   # bottom to top


def _segments(plan: Plan, j: int, users) -> list[tuple[str, list[Island], str]]:
    """The poly segments of column j: (net, islands it gates, contact band). Each row gets its
    own segment (split poly); one net in both rows shares one segment when the regions it gates
    are contiguous (e.g. both pfet rows), which also carries the net between the rows."""
    by_key: dict[tuple[str, str], list[Island]] = {}
    for isl, g in users:
        row = "both" if isl.region == "P" else ("B" if isl.region in BOTTOM else "T")
        by_key.setdefault((g, row), []).append(isl)
    for g in {k[0] for k in by_key}:
        parts = [k for k in by_key if k[0] == g]
        if len(parts) < 2:
            continue
        isls = [i for k in parts for i in by_key[k]]
        idx = sorted({ORDER[i.region] for i in isls})
        if 1.5 in idx or idx[-1] - idx[0] == len(idx) - 1:   # a tall P island, or contiguous
            for k in parts:
                del by_key[k]
            by_key[(g, "both")] = isls
    out = []
    for (net, row), isls in by_key.items():
        band = row if row in ("B", "T") else plan.bands.get(j, "B")
        out.append((net, isls, band))
    if len(out) > 2 or (len(out) == 2 and {b for _, _, b in out} != {"B", "T"}):
        raise PlanError(f"{plan.cell}: column {j} carries {sorted(k[0] for k in by_key)}: a "
                        f"column holds one net per row at most")
    return out


def _pin_shapes(s: Shapes, geo: Columns, plan: Plan, pin_slots, taken, W: int,
                blocks: dict[str, list[Rect]], terminals) -> dict[str, tuple[int, int]]:
    """li1 pin shape and label for each pin: one of its pads (in order of preference), widened
    to the nearest li1 track that keeps li1 spacing to every other pad and pin. Returns each
    pin's access node (k, met1 row index) on its pad, which the router keeps clear for a
    placer's router to drop an mcon and via1 on."""
    placed: dict[str, list[Rect]] = {}
    access: dict[str, tuple[int, int]] = {}
    for net, slots in pin_slots:
        found = None
        for j, band, *free in slots:
            if free and (j, band) in taken:
                continue
            x = geo.gate_x(j)
            li_pad = _band(T.B_PAD_LI, band)
            others = [Rect(geo.gate_x(jj) - PAD_HALF_W, li_pad[0], geo.gate_x(jj) + PAD_HALF_W,
                           li_pad[1]) for (jj, bb) in taken if bb == band and jj != j]
            own = Rect(x - PAD_HALF_W, li_pad[0], x + PAD_HALF_W, li_pad[1])
            # shapes touching the pad are its own net's (a band join): not obstacles
            others += [o for o in placed.get(band, []) + blocks.get(band, [])
                       if o.spacing(own) > 0]
            k = round((x - tech.LI_OFFSET_X) / tech.LI_PITCH_X)
            for xt in sorted((tech.LI_OFFSET_X + kk * tech.LI_PITCH_X for kk in (k - 1, k, k + 1)),
                             key=lambda t: abs(t - x)):
                r = Rect(min(x - PAD_HALF_W, xt - 85), li_pad[0], max(x + PAD_HALF_W, xt + 85),
                         li_pad[1])
                if r.x0 >= 85 and r.x1 <= W - 85 and all(o.spacing(r) >= R["li.space"] for o in others):
                    found = (r, xt, band)
                    if free:
                        taken.add((j, band))
                        terminals.setdefault(net, []).append(
                            {(geo.k(x), T.ROWS.index(T.band_rows(band)))})
                    break
            if found:
                break
        if not found:
            raise PlanError(f"{plan.cell}: pin {net} cannot reach a li1 track from any of its pads")
        r, xt, band = found
        s.add("li1", r)
        s.add("li1_pin", r)
        placed.setdefault(band, []).append(r)
        s.label("li1_label", net, xt, T.PIN_Y_B if band == "B" else T.mirror(T.PIN_Y_B))
        access[net] = (geo.k(geo.gate_x(j)), T.ROWS.index(T.band_rows(band)))
    return access


def _pinned(s: Shapes) -> set[str]:
    return {t for layer, t, _, _ in s.labels if layer == "li1_label"}


def _cover_li(s: Shapes, geo: Columns, strips, x: int, y: int) -> None:
    """Extend the li1 strip under an mcon so it encloses it (gate and pin pads already do)."""
    for (region, i), (strip, isl, net) in strips.items():
        if isl is None:
            continue
        lo, hi = isl.li_band()
        if geo.sd_x(i) == x and lo <= y - 85 and y + 85 <= hi:
            s.add("li1", Rect(x - 85, min(strip.y0, y - 85), x + 85, max(strip.y1, y + 85)))
            return


def _sd_strip(s: Shapes, geo: Columns, isl: Island, i: int, net: str, y0: int, y1: int):
    """Contacts of one source/drain column and the li1 strip over them."""
    x = geo.sd_x(i)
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
        if not isl.is_p:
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


def draw_frame(s: Shapes, W: int, hvt: bool) -> None:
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
