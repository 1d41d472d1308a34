"""A cell on the dense template, written like a schematic placed on grids (laygo2's idea).

A family's generator declares:

- diffusion strips (:meth:`Layout.strip`): a region (NB, PB, PT, NT), the S/D column of its
  first node, and the stick text "n0 g0 n1 g1 n2 ..." (nodes and gate nets alternate; a node
  written ".n" is internal to a series stack and gets no contact), each device's width;
- where each gate column that runs through both rows has its contact (:meth:`Layout.pads`);
  a column with one net per row (split poly) has one in each row's band;
- its pins (:meth:`Layout.pins`); the wiring is found by kanaryflop.layout.li_router on the
  laygo2 li1 and m1 grids (li1 first, met1 jumpers where li1 has no way through).

Column x positions follow from the strips alone (:func:`solve_columns`): every S/D column and
gate column is as close to its left neighbour as the rules allow (a contact beside a gate 215 nm,
a gate beside a gate 420 nm, two gate contacts in one band 480 nm, a diffusion break 520 nm
between contacts), plus any minimum gap the generator asks for. Rails, wells, implants and the
power connections of VGND/VPWR contacts are drawn here. :meth:`Layout.realise` builds the laygo2
Design on :class:`kanaryflop.tech.grids.Library`, walks it into :class:`Shapes` (gdstk), and
refuses a layout with two nets closer than their layer's spacing (an early, cheap check; the
sign-off harness is the judge).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Rect as LRect

from kanaryflop.layout import li_router as LR
from kanaryflop.layout.shapes import Rect, Shapes
from kanaryflop.layout.frame import RAILS, PlanError, draw_frame
from kanaryflop.tech import grids
from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T

R = tech.R
H = tech.CELL_H
mirror = T.mirror
ROW_OF = {"NB": "B", "PB": "B", "PT": "T", "NT": "T"}
# diffusion reference line and growth direction of each region (the rail side first)
REGION_Y = {"NB": (T.D_NB_Y0, +1), "PB": (T.D_PB_Y1, -1), "PT": (H - T.D_PB_Y1, +1),
            "NT": (H - T.D_NB_Y0, -1)}
PAD_Y = {"B": T.D_PAD_Y, "T": H - T.D_PAD_Y}
RAIL_Y = {"NB": 0, "PB": tech.ROW_H, "PT": tech.ROW_H, "NT": H}
# licon edge to the rail line: li1 rail (85) or the rail mcon's li1 (85), a li1 space, and the
# li1 enclosure of the licon
RAIL_CLEAR = tech.LI_RAIL_W // 2 + R["li.space"] + R["li.licon_enc2"]
SPACE = {"li1": R["li.space"], "met1": R["m1.space"], "poly": R["poly.space"],
         "mcon": R["mcon.space"]}
EDGE = "<cell edge>"         # the owner of the lattice's guards beyond the cell's sides


def s(i: int) -> tuple[str, int]:
    """S/D column i."""
    return ("s", i)


def g(j: int) -> tuple[str, int]:
    """Gate column j."""
    return ("g", j)


@dataclass
class Strip:
    region: str
    start: int
    terms: list[str]
    gates: list[str]
    ws: list[int]
    contacts: dict[int, int | str]   # local S/D index -> 'full' or number of licons from the rail side (<0: far side)

    @property
    def end(self) -> int:
        return self.start + len(self.gates)

    def width_at(self, i: int) -> int:
        """Diffusion height at local S/D i (the narrower device beside it)."""
        near = [self.ws[k] for k in (i - 1, i) if 0 <= k < len(self.ws)]
        return min(near)


@dataclass
class Layout:
    cell: str
    pfet: str = "pfet_01v8"
    nfet: str = "nfet_01v8"
    strips: list[Strip] = field(default_factory=list)
    pad_band: dict[int, str] = field(default_factory=dict)
    pin_nets: list[str] = field(default_factory=list)
    gaps: list[tuple[tuple, tuple, int]] = field(default_factory=list)
    # signal contacts pushed to the rail side of their device, and gate pads whose li1 lies
    # along the band where no neighbouring pad of the band is flat: both keep the li1 tracks
    # beside the gate band (850 / 1530 nm, mirrored) free for wiring; met1 jumpers at the
    # minimum met1 width between their mcon pads
    band_tracks: bool = False

    # --- declaration ------------------------------------------------------------------------
    def strip(self, region: str, start: int, text: str, w, contacts=None) -> Strip:
        tok = text.split()
        if len(tok) % 2 == 0:
            raise PlanError(f"{self.cell}: stick text needs node gate node ...: {text!r}")
        if region not in REGION_Y:
            raise PlanError(f"{self.cell}: unknown region {region}")
        gates = tok[1::2]
        ws = list(w) if isinstance(w, (list, tuple)) else [w] * len(gates)
        if len(ws) != len(gates):
            raise PlanError(f"{self.cell}: {len(ws)} widths for {len(gates)} gates in {text!r}")
        nmos = region in ("NB", "NT")
        lo = tech.MIN_DRAWN_NFET_W if nmos else tech.DEVICES[self.pfet][2]
        hi = T.D_NB_MAX_W if nmos else T.D_PB_MAX_W
        for wd in ws:
            if not lo <= wd <= hi or wd % 10:
                raise PlanError(f"{self.cell}: {region} device width {wd} nm outside [{lo}, {hi}] "
                                f"or off the 10 nm step")
        st = Strip(region, start, tok[0::2], gates, ws, dict(contacts or {}))
        for k, net in enumerate(st.terms):
            if net in RAILS and (net == "VGND") != nmos:
                raise PlanError(f"{self.cell}: {net} on a {'n' if nmos else 'p'}fet strip")
        self.strips.append(st)
        return st

    def pads(self, bands: dict[int, str]) -> None:
        self.pad_band.update(bands)

    def pins(self, *nets: str) -> None:
        """Signal pins: each gets an li1 pin shape on a li1 track point its wiring passes."""
        self.pin_nets.extend(nets)

    def min_gap(self, a, b, d: int) -> None:
        """Keep column b at least d nm right of column a (room for a li1 path between)."""
        self.gaps.append((a, b, d))

    # --- derived ------------------------------------------------------------------------------
    @property
    def n_sd(self) -> int:
        return max(st.end for st in self.strips) + 1

    def column_nets(self) -> dict[int, dict[str, str]]:
        """gate column -> {row: net} ('B' bottom row, 'T' top row)."""
        out: dict[int, dict[str, str]] = {}
        for st in self.strips:
            for k, net in enumerate(st.gates):
                j = st.start + k
                row = ROW_OF[st.region]
                have = out.setdefault(j, {}).get(row)
                if have is not None and have != net:
                    raise PlanError(f"{self.cell}: gate column {j} carries {have} and {net} in "
                                    f"one row")
                out[j][row] = net
        return out

    def poly_segments(self) -> list[tuple[int, str, str, list[str]]]:
        """(column, net, pad band, rows) for every poly segment."""
        segs = []
        for j, rows in sorted(self.column_nets().items()):
            through = len(rows) == 2 and rows["B"] == rows["T"]
            if through:
                band = self.pad_band.get(j)
                if band not in ("B", "T"):
                    raise PlanError(f"{self.cell}: column {j} ({rows['B']}) runs through both "
                                    f"rows: say in which band its contact lies")
                segs.append((j, rows["B"], band, ["B", "T"]))
            elif len(rows) == 1 and self.pad_band.get(j) not in (None, *rows):
                # one row's gate contacted in the other row's band: the poly runs across
                (row, net), = rows.items()
                segs.append((j, net, self.pad_band[j], ["B", "T"]))
            else:
                for row, net in rows.items():
                    segs.append((j, net, row, [row]))
        return segs

    def flat_pads(self) -> set[tuple[int, str]]:
        """(column, band) of the pads drawn flat (li1 along the band): with band_tracks, every
        pad whose left neighbour in the same band is not flat (two flat pads 480 nm apart
        would be 150 nm apart on li1)."""
        if not self.band_tracks:
            return set()
        out = set()
        for j, net, band, rows in sorted(self.poly_segments()):
            if (j - 1, band) not in out:
                out.add((j, band))
        return out

    def stick_rows(self, first: int = 0, last: int | None = None) -> list[str]:
        """The strips as text, one line per region (top row first), gate columns first..last:
        nodes and [gate nets] in their columns, '.' for a node with no contact."""
        last = self.n_sd - 2 if last is None else last
        out = []
        for region in ("PT", "NT", "PB", "NB"):
            cells = [""] * (2 * self.n_sd - 1)
            for st in self.strips:
                if st.region == region:
                    for i, t in enumerate(st.terms):
                        cells[2 * (st.start + i)] = "." if t.startswith(".") else t
                    for k, net in enumerate(st.gates):
                        cells[2 * (st.start + k) + 1] = f"[{net}]"
            text = " ".join(c.ljust(5) for c in cells[2 * first: 2 * last + 3])
            out.append(f"{region}: {text}".rstrip())
        return out

    def contacted(self, i: int) -> bool:
        return any(st.start <= i <= st.end and not st.terms[i - st.start].startswith(".")
                   for st in self.strips)

    # --- column positions ---------------------------------------------------------------------
    def solve_columns(self) -> list[int]:
        """x of every column: index 2 i = S/D column i, 2 j + 1 = gate column j."""
        n = self.n_sd
        need: dict[tuple[int, int], int] = {}

        def at_least(a: int, b: int, d: int):
            need[(a, b)] = max(need.get((a, b), 0), d)

        segs = self.poly_segments()
        pads = {}
        for j, net, band, rows in segs:
            pads.setdefault(j, set()).add(band)
        rows_of = {}
        for j, net, band, rows in segs:
            rows_of.setdefault(j, set()).update(rows)
        for i in range(n - 1):
            at_least(2 * i, 2 * i + 1, T.D_SD_GATE if self.contacted(i) else T.D_GATE_GATE // 2)
            at_least(2 * i + 1, 2 * i + 2,
                     T.D_SD_GATE if self.contacted(i + 1) else T.D_GATE_GATE // 2)
        for j in range(n - 2):
            at_least(2 * j + 1, 2 * j + 3, T.D_GATE_GATE)
            if pads.get(j, set()) & pads.get(j + 1, set()):
                at_least(2 * j + 1, 2 * j + 3, T.D_PAD_PAD)
        for st in self.strips:
            for k in range(len(st.ws) - 1):
                if st.ws[k] != st.ws[k + 1]:
                    j = st.start + k
                    at_least(2 * j + 1, 2 * j + 3, T.D_WIDTH_STEP)
        # diffusion breaks and poly passing beside a diffusion end
        by_region: dict[str, list[Strip]] = {}
        for st in self.strips:
            by_region.setdefault(st.region, []).append(st)
        for region, sts in by_region.items():
            sts.sort(key=lambda st: st.start)
            for a, b in zip(sts, sts[1:]):
                if b.start <= a.end:
                    raise PlanError(f"{self.cell}: {region} strips at {a.start} and {b.start} "
                                    f"overlap")
                at_least(2 * a.end, 2 * b.start, T.D_BREAK)
            row = ROW_OF[region]
            for j in range(n - 1):
                if row not in rows_of.get(j, ()):
                    continue
                for st in sts:
                    if st.start <= j < st.end:
                        continue
                    if st.end <= j:
                        at_least(2 * st.end, 2 * j + 1, T.D_SD_EDGE + T.D_GATE_DIFF_END)
                    if st.start >= j + 1:
                        at_least(2 * j + 1, 2 * st.start, T.D_SD_EDGE + T.D_GATE_DIFF_END)
        for a, b, d in self.gaps:
            at_least(self._pos(a), self._pos(b), d)
        x = [T.D_EDGE] + [0] * (2 * n - 2)
        for b in range(1, 2 * n - 1):
            x[b] = max(x[a] + d for (a, bb), d in need.items() if bb == b)
            x[b] = -(-x[b] // tech.GRID) * tech.GRID
        return x

    def _pos(self, ref) -> int:
        kind, k = ref
        return 2 * k if kind == "s" else 2 * k + 1

    def width(self, xs: list[int]) -> int:
        need = xs[-1] + T.D_EDGE
        return -(-need // tech.SITE_W) * tech.SITE_W

    # --- realisation ----------------------------------------------------------------------------
    def realise(self) -> Shapes:
        xs = self.solve_columns()
        W = self.width(xs)
        track_x = [tech.LI_OFFSET_X + k * tech.LI_PITCH_X for k in range(W // tech.SITE_W)]
        lib = grids.Library(sorted(set(xs) | set(track_x)))
        dsn = Design(name=self.cell, libname=tech.LIBRARY)

        # devices: one laygo2 instance per strip, placed on the placement grid
        for n, st in enumerate(self.strips):
            y, up = REGION_Y[st.region]
            cols = xs[2 * st.start: 2 * st.end + 1]
            contacts = {i: self._contact_span(st, i, rel=True) for i, net in enumerate(st.terms)
                        if not net.startswith(".")}
            nmos = st.region in ("NB", "NT")
            params = {"xs": [c - cols[0] for c in cols], "terms": st.terms, "gates": st.gates,
                      "ws": st.ws, "y": 0, "up": up, "contacts": contacts,
                      "device": self.nfet if nmos else self.pfet}
            inst = lib.templates["nmos" if nmos else "pmos"].generate(
                name=f"M{n}_{st.region}", params=params)
            dsn.place(inst, lib.placement, lib.placement.mn[[cols[0], y]])
        # gate columns: poly from the devices to the contact, the contact on the poly grid
        flat = self.flat_pads()
        for j, net, band, rows in self.poly_segments():
            gx = xs[2 * j + 1]
            ys = [T.D_PAD_POLY[0] if band == "B" else mirror(T.D_PAD_POLY[1]),
                  T.D_PAD_POLY[1] if band == "B" else mirror(T.D_PAD_POLY[0])]
            for st in self.strips:
                if ROW_OF[st.region] in rows and st.start <= j < st.end:
                    y, up = REGION_Y[st.region]
                    w = st.ws[j - st.start]
                    ys += [y - up * R["poly.diff_ext"], y + up * (w + R["poly.diff_ext"])]
            via = lib.poly.via(mn=[lib.col(gx), lib.row(PAD_Y[band])])
            via.netname = net
            if (j, band) in flat:
                # li.5 holds with the 80 nm enclosure along the band instead of across it
                h, e = grids.LICON // 2, R["li.licon_enc2"]
                via.native_elements["li"] = LRect(xy=[[-h - e, -h], [h + e, h]],
                                                  layer=["li1", "drawing"])
            for o in via.native_elements.values():
                o.netname = net
            dsn.append(via)
            self._poly_line(dsn, gx, min(ys), max(ys), net)
        netted = self._walk(dsn)
        netted = self._reach_tracks(netted, route_ys(lib.ys))
        # power: VGND/VPWR contacts joined to their rails
        for st in self.strips:
            for i, net in enumerate(st.terms):
                if net not in RAILS:
                    continue
                x = xs[2 * (st.start + i)]
                c0, c1 = self._contact_span(st, i)
                rail = {"NB": 0, "NT": H}.get(st.region, tech.ROW_H)
                # to the rail, and over its mcon (ct.4: li1 covers the mcon)
                netted.append(("li1", Rect(x - 85, max(min(c0, rail - 85), -85), x + 85,
                                           min(max(c1, rail + 85), H + 85)), net))
                if net == "VPWR":
                    netted.append(("mcon", Rect(x - 85, rail - 85, x + 85, rail + 85), net))
        netted += [("li1", Rect(0, y - tech.LI_RAIL_W // 2, W, y + tech.LI_RAIL_W // 2), "VGND")
                   for y in (0, H)]
        netted += [("met1", Rect(0, y - tech.RAIL_W // 2, W, y + tech.RAIL_W // 2), n)
                   for y, n in ((0, "VGND"), (tech.ROW_H, "VPWR"), (H, "VGND"))]
        # signal wiring: li1 first, met1 jumpers where li1 has no way
        pin_at = self._wire(dsn, lib, netted, track_x)
        netted += [x for x in self._walk(dsn) if x not in netted]
        have = set(netted)
        for _ in range(4):          # a fill can leave a notch of its own against another shape
            fills = [f for f in dict.fromkeys(notch_fills(netted)) if f not in have]
            if not fills:
                break
            netted += fills
            have.update(fills)
        shapes = Shapes()
        draw_frame(shapes, W, hvt=self.pfet.endswith("hvt"))
        for band in sorted({band for _, _, band, _ in self.poly_segments()}):
            lo, hi = T.D_NPC if band == "B" else (mirror(T.D_NPC[1]), mirror(T.D_NPC[0]))
            shapes.add("npc", Rect(0, lo, W, hi))
        for layer, r, net in netted:
            if layer in ("li1", "met1") and net in RAILS and r in shapes.rects[layer]:
                continue
            shapes.add(layer, r)
        self._check(netted)
        for net, (x, y) in sorted(pin_at.items()):
            # the pin shape: the net's li1 around the track point, within 85 nm of it (the LEF
            # lists the whole li1 the pin shape touches: kanaryflop.views.lef)
            r = max((r for ly, r, n in netted if ly == "li1" and n == net
                     and r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1),
                    key=lambda r: (r.x1 - r.x0) * (r.y1 - r.y0))
            shapes.add("li1_pin", Rect(max(r.x0, x - 85), max(r.y0, y - 85), min(r.x1, x + 85),
                                       min(r.y1, y + 85)))
            shapes.label("li1_label", net, x, y)
        self.xs, self.W = xs, W
        return shapes

    def _reach_tracks(self, netted, ys):
        """Extend every signal contact's li1 to the nearest li1 track inside its device (so the
        router can join it on the grid)."""
        out = []
        for layer, r, net in netted:
            if layer == "li1" and net and net not in RAILS:
                inside = [y for y in ys if r.y0 <= y <= r.y1]
                if not inside:
                    near = min(ys, key=lambda y: min(abs(y - r.y0), abs(y - r.y1)))
                    r = Rect(r.x0, min(r.y0, near - 85), r.x1, max(r.y1, near + 85))
            out.append((layer, r, net))
        return out

    def _wire(self, dsn, lib, netted, track_x) -> dict[str, tuple[int, int]]:
        """Route every signal net with li_router and draw the paths on the laygo2 li1 and m1
        grids; returns each pin's track point."""
        ys = route_ys(lib.ys)
        lo = tech.RAIL_W // 2 + R["m1.space"] + LR.M1_HALF_Y
        m1_ys = [y for y in ys if lo <= y <= tech.ROW_H - lo or tech.ROW_H + lo <= y <= H - lo]
        fixed = [LR.Fixed(layer, r, net) for layer, r, net in netted
                 if layer in ("li1", "met1") and net]
        # wiring keeps half a spacing from the cell's sides, so abutting cells keep a spacing
        W = len(track_x) * tech.SITE_W
        far = 10 * H
        for layer, rule in (("li1", R["li.space"]), ("met1", R["m1.space"])):
            fixed += [LR.Fixed(layer, Rect(-far, -far, -rule // 2, far), EDGE),
                      LR.Fixed(layer, Rect(W + rule // 2, -far, W + far, far), EDGE)]
        # an abutting kit cell's li1 rail reaches the shared side along the VPWR rail
        half = tech.LI_RAIL_W // 2
        fixed += [LR.Fixed("li1", Rect(-far, tech.ROW_H - half, 0, tech.ROW_H + half), EDGE),
                  LR.Fixed("li1", Rect(W, tech.ROW_H - half, W + far, tech.ROW_H + half), EDGE)]
        lat = LR.Lattice(lib.column_x, ys, m1_ys, fixed)
        groups: dict[str, list[set]] = {}
        for layer, r, net in netted:
            if layer != "li1" or not net or net in RAILS:
                continue
            grp = {n for n in lat.nodes() if n[2] == 0 and lat.owner.get(n) == net
                   and r.x0 <= lat.xy(n)[0] <= r.x1 and r.y0 <= lat.xy(n)[1] <= r.y1}
            if not grp:
                raise PlanError(f"{self.cell}: li1 of {net} at {r} reaches no grid node")
            groups.setdefault(net, []).append(grp)
        pin_nets = set(self.pin_nets)
        # a pin lands on a track point where a block's router can drop its access via (an mcon
        # and its met1 pad clear of the rails); once the pins are found, their access pads are
        # reserved for their own nets and every net is routed again around them
        pin_nodes = {net: {n for n in lat.nodes() if n[2] == 0 and lat.xy(n)[0] in track_x
                           and n[1] in lat.m1_rows and lat.usable((n[0], n[1], 1), net)}
                     for net in pin_nets}
        groups = {n: gs for n, gs in groups.items() if len(gs) > 1 or n in pin_nets}
        try:
            paths = LR.route(lat, groups, pin_nodes)
            chosen = {}
            for net in pin_nets:
                tree = {n for p in paths[net] for n in p} | {n for gr in groups[net] for n in gr}
                chosen[net] = min(tree & pin_nodes[net])
            fixed += [LR.Fixed("met1", lat.square((n[0], n[1], 1)), net)
                      for net, n in chosen.items()]
            lat = LR.Lattice(lib.column_x, ys, m1_ys, fixed)
            paths = LR.route(lat, groups, {net: {n} for net, n in chosen.items()})
        except LR.RoutingError as e:
            raise PlanError(f"{self.cell}: {e}") from None
        pin_at = {}
        for net, ps in paths.items():
            for path in ps:
                segs = _segments(path)
                for k, (seg_layer, seg) in enumerate(segs):
                    pts = [[lib.col(lat.xs[n[0]]), lib.row(lat.ys[n[1]])] for n in _corners(seg)]
                    if len(pts) == 1:
                        pts = pts * 2
                    if seg_layer == 0:
                        objs = dsn.route(grid=lib.li1, mn=pts)
                    else:
                        # an mcon where the run meets li1: not where it leaves the net's met1
                        # tree (a path may start on met1 already routed)
                        tags = [k > 0] + [False] * (len(pts) - 2) + [k < len(segs) - 1]
                        objs = dsn.route(grid=lib.m1_narrow if self.band_tracks else lib.m1,
                                         mn=pts, via_tag=tags)
                    for o in (objs if isinstance(objs, list) else [objs]):
                        o.netname = net
                        for e in getattr(o, "native_elements", {}).values():
                            e.netname = net
            if net in pin_nets:
                pin_at[net] = lat.xy(chosen[net])
        return pin_at

    def _contact_span(self, st: Strip, i: int, rel: bool = False) -> tuple[int, int]:
        """y range of the licon column at local S/D i: the whole diffusion (inside the licon
        enclosures), or n licons from the rail side (n > 0) or from the far side (n < 0)."""
        y, up = REGION_Y[st.region]
        w = st.width_at(i)
        enc = R["licon.diff_enc2"]
        a, b = y + up * enc, y + up * (w - enc)
        # a rail contact sits at the rail side, one licon high (its li1 runs to the rail anyway)
        spec = st.contacts.get(i, 1 if st.terms[i] in RAILS else "full")
        if spec == "full" and self.band_tracks and st.terms[i] not in RAILS:
            # as many licons as the device takes, from the rail side; their li1 keeps a li1
            # space from the VGND li1 rail (nfets) or from the VPWR strips that reach the
            # rail's mcons from the other row (pfets)
            rail = RAIL_Y[st.region]
            a = rail + up * max(up * (a - rail), RAIL_CLEAR)
            pitch = grids.LICON + R["licon.space"]
            n = (abs(b - a) - grids.LICON) // pitch + 1
            if n < 1:
                raise PlanError(f"{self.cell}: no licon fits a {w} nm device beside its rail")
            used = (n - 1) * pitch + grids.LICON
            b = a + up * used
        elif spec != "full":
            n = abs(int(spec))
            used = n * (grids.LICON + R["licon.space"]) - R["licon.space"]
            if used > w - 2 * enc:
                raise PlanError(f"{self.cell}: {n} licons do not fit a {w} nm device")
            if spec > 0:
                b = a + up * used
            else:
                a = b - up * used
        if rel:
            a, b = a - y, b - y
        return (min(a, b), max(a, b))

    @staticmethod
    def _poly_line(dsn: Design, x: int, lo: int, hi: int, net: str) -> None:
        r = LRect(xy=[[x - R["poly.width"] // 2, lo], [x + R["poly.width"] // 2, hi]],
                  layer=["poly", "drawing"], netname=net)
        dsn.append(r)

    def _walk(self, dsn: Design):
        """laygo2 Design -> [(layer, Rect, net)]: rectangles with their extensions, virtual
        instances flattened."""
        netted: list[tuple[str, Rect, str | None]] = []

        def add(layer, xy, net, hext=0, vext=0):
            x0, x1 = min(xy[0][0], xy[1][0]), max(xy[0][0], xy[1][0])
            y0, y1 = min(xy[0][1], xy[1][1]), max(xy[0][1], xy[1][1])
            netted.append((layer, Rect(int(x0 - hext), int(y0 - vext), int(x1 + hext),
                                       int(y1 + vext)), net))

        for name, obj in dsn.items():
            if hasattr(obj, "native_elements"):
                for e in obj.native_elements.values():
                    xy = obj.get_element_position(e)
                    add(e.layer[0], [list(xy[0]), list(xy[1])], e.netname or getattr(obj, "netname", None))
            elif hasattr(obj, "layer"):
                add(obj.layer[0], obj.xy, obj.netname, obj.hextension, obj.vextension)
        return netted

    def _check(self, netted) -> None:
        """Two nets closer than their layer's spacing, or two mcons closer than ct.2 whatever
        their nets (a cut's spacing holds within a net too), are refused."""
        for layer, rule in SPACE.items():
            cut = layer == "mcon"
            rs = [(r, n) for ly, r, n in netted if ly == layer and (cut or n is not None)]
            for a in range(len(rs)):
                ra, na = rs[a]
                for b in range(a + 1, len(rs)):
                    rb, nb = rs[b]
                    d = ra.spacing(rb)
                    if (na != nb and d < rule) or (cut and 0 < d < rule):
                        raise PlanError(f"{self.cell}: {layer} of {na} {ra} and {nb} {rb} "
                                        f"closer than {rule} nm")


def notch_fills(netted) -> list[tuple[str, Rect, str]]:
    """li1 (or met1) of one net closer than the layer's spacing but not touching (a contact
    strip beside a wire of its own net, two met1 branches of a net on neighbouring rows):
    filled, as a notch must be (li.3 and m1.2 hold within a net too). The fill spans the gap
    and is at least the layer's width across."""
    return [f for layer, rule, wmin in (("li1", R["li.space"], R["li.width"]),
                                        ("met1", R["m1.space"], R["m1.width"]))
            for f in _notch_fills(netted, layer, rule, wmin)]


def _notch_fills(netted, layer, rule, wmin) -> list[tuple[str, Rect, str]]:
    out = []
    rs = [(r, n) for ly, r, n in netted if ly == layer and n and (layer == "li1" or n not in RAILS)]
    for a in range(len(rs)):
        ra, na = rs[a]
        for b in range(a + 1, len(rs)):
            rb, nb = rs[b]
            if na != nb or ra.overlaps(rb) or not 0 < ra.spacing(rb) < rule:
                continue
            if min(ra.y1, rb.y1) > max(ra.y0, rb.y0):          # side by side in x
                lo, hi = _facing(ra.y0, ra.y1, rb.y0, rb.y1, wmin)
                out.append((layer, Rect(min(ra.x1, rb.x1), lo, max(ra.x0, rb.x0), hi), na))
            elif min(ra.x1, rb.x1) > max(ra.x0, rb.x0):        # one above the other
                lo, hi = _facing(ra.x0, ra.x1, rb.x0, rb.x1, wmin)
                out.append((layer, Rect(lo, min(ra.y1, rb.y1), hi, max(ra.y0, rb.y0)), na))
            else:                                              # corner to corner
                out.append((layer, Rect(min(ra.x1, rb.x1) - wmin, min(ra.y1, rb.y1) - wmin,
                                        max(ra.x0, rb.x0) + wmin, max(ra.y0, rb.y0) + wmin), na))
    return out


def _facing(a0: int, a1: int, b0: int, b1: int, wmin: int) -> tuple[int, int]:
    """The span two shapes face each other over, widened to ``wmin`` inside their extent."""
    lo, hi = max(a0, b0), min(a1, b1)
    if hi - lo < wmin:
        lo, hi = (lo, lo + wmin) if lo + wmin <= max(a1, b1) else (hi - wmin, hi)
    return lo, hi


def route_ys(ys: list[int]) -> list[int]:
    """li1 tracks a signal may use: not the rails, nor a track within li1 spacing of the VGND
    li1 rails."""
    keep = tech.LI_RAIL_W // 2 + R["li.space"] + R["li.width"] // 2
    return [y for y in ys if keep <= y <= H - keep and y != tech.ROW_H]


def _segments(path):
    """Split a node path into runs on one layer: [(layer, nodes)] (a via is the layer change)."""
    out = []
    for n in path:
        if out and out[-1][0] == n[2]:
            out[-1][1].append(n)
        else:
            out.append((n[2], [n]))
    return out


def _corners(nodes):
    """The path's end points and corners only (laygo2 routes straight segments between them)."""
    if len(nodes) <= 2:
        return nodes
    keep = [nodes[0]]
    for a, b, c in zip(nodes, nodes[1:], nodes[2:]):
        if (a[0] == b[0] == c[0]) or (a[1] == b[1] == c[1]):
            continue
        keep.append(b)
    keep.append(nodes[-1])
    return keep
