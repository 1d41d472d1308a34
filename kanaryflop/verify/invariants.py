"""Check 5: the library's frame invariants, measured from the GDS alone.

- height 5.44 um and width a multiple of the 0.46 um site (frame: prBoundary 235/4, else
  areaid.standardc 81/4), frame at the origin;
- met1 rails 0.48 um wide, centred, spanning the width: VGND at y = 0 and y = 5.44, VPWR at 2.72,
  each carrying its own label (68/5);
- areaid.standardc covers the frame;
- every nfet (poly AND diff inside nsdm, outside nwell) at least tech.MIN_NFET_W wide, the width
  measured along the gate (its edges on poly edges);
- every signal pin shape on li1 (67/16) contains a li1 track point x = LI_OFFSET_X + k*LI_PITCH_X,
  y = LI_OFFSET_Y + k*LI_PITCH_Y (from the frame's corner), and every signal label sits on one.
"""
from __future__ import annotations

from pathlib import Path

from kanaryflop.tech import sky130 as tech

from .common import CheckResult, Timer, layout_cell

NAME = "invariants"
INVARIANTS = ("frame", "areaid_standardc", "rails", "nfet_width", "pins_on_tracks")
RAIL_PROBE = 5   # nm: strips this tall just outside a rail must not be fully met1 (rail not wider)


def _layout(gds: Path, cell: str):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    if ly.dbu != 0.001:
        raise ValueError(f"database unit {ly.dbu} um, expected 0.001")
    top = ly.cell(cell)
    if top is None:
        raise KeyError(f"{gds}: no cell {cell}")
    return ly, top


def _region(ly, top, name_or_pair):
    import klayout.db as db
    l, d = tech.LAYERS[name_or_pair] if isinstance(name_or_pair, str) else name_or_pair
    idx = ly.find_layer(l, d)
    if idx is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(idx))
    r.merge()
    return r


def _texts(ly, top, name: str) -> list[tuple[str, int, int]]:
    l, d = tech.LAYERS[name]
    idx = ly.find_layer(l, d)
    out = []
    if idx is None:
        return out
    it = top.begin_shapes_rec(idx)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, t.x, t.y))
        it.next()
    return out


def measure(gds: Path, cell: str, signals: list[str] | None = None) -> dict:
    """All invariants; returns {name: {'ok': bool, ...}}."""
    import klayout.db as db
    ly, top = _layout(gds, cell)
    res: dict[str, dict] = {}

    # frame
    frame = None
    for name in ("prbndry", "areaid_sc"):
        r = _region(ly, top, name)
        if not r.is_empty():
            frame, source = r.bbox(), name
            break
    if frame is None:
        return {"frame": {"ok": False, "error": "no prBoundary 235/4 nor areaid 81/4"}}
    x0, y0, x1, y1 = frame.left, frame.bottom, frame.right, frame.top
    w, h = x1 - x0, y1 - y0
    res["frame"] = {"ok": (h == tech.CELL_H and w > 0 and w % tech.SITE_W == 0
                           and (x0, y0) == (0, 0)),
                    "from": source, "width_nm": w, "height_nm": h, "origin": [x0, y0],
                    "sites": w / tech.SITE_W}

    # areaid.standardc covers the frame
    sc = _region(ly, top, "areaid_sc")
    res["areaid_standardc"] = {"ok": not sc.is_empty() and (db.Region(frame) - sc).is_empty(),
                               "present": not sc.is_empty()}

    # rails
    met1 = _region(ly, top, "met1") + _region(ly, top, "met1_pin")
    met1.merge()
    labels = _texts(ly, top, "met1_label")
    half = tech.RAIL_W // 2
    rails = {}
    for net, yc in (("VGND", 0), ("VPWR", tech.ROW_H), ("VGND", tech.CELL_H)):
        band = db.Region(db.Box(x0, yc - half, x1, yc + half))
        covered = (band - met1).is_empty()
        wider = [((db.Region(db.Box(x0, ya, x1, yb)) - met1).is_empty())
                 for ya, yb in ((yc + half, yc + half + RAIL_PROBE),
                                (yc - half - RAIL_PROBE, yc - half))]
        texts = sorted({s for s, x, y in labels
                        if x0 <= x <= x1 and yc - half <= y <= yc + half})
        rails[f"{net}@{yc}"] = {"spans_width": covered, "wider_than_rail": any(wider),
                                "labels": texts,
                                "ok": covered and not any(wider) and texts == [net]}
    res["rails"] = {"ok": all(r["ok"] for r in rails.values()), **rails}

    # nfet widths
    poly, diff = _region(ly, top, "poly"), _region(ly, top, "diff")
    nsdm, nwell = _region(ly, top, "nsdm"), _region(ly, top, "nwell")
    gates = (poly & diff & nsdm) - nwell
    poly_edges = poly.edges()
    widths = []
    for g in gates.each():
        ge = db.Region(g).edges()
        on_poly = ge & poly_edges
        wd = on_poly.length() // 2
        c = g.bbox().center()
        widths.append({"at_um": [c.x / 1000, c.y / 1000], "w_nm": wd})
    narrow = [g for g in widths if g["w_nm"] < tech.MIN_NFET_W]
    res["nfet_width"] = {"ok": bool(widths) and not narrow, "nfets": len(widths),
                         "min_nm": min((g["w_nm"] for g in widths), default=None),
                         "narrow": narrow}

    # li1 pins on tracks
    pins = _region(ly, top, "li1_pin")
    off = []
    n_pins = 0
    for p in pins.each():
        n_pins += 1
        b = p.bbox()
        kx0 = -(-(b.left - x0 - tech.LI_OFFSET_X) // tech.LI_PITCH_X)
        ky0 = -(-(b.bottom - y0 - tech.LI_OFFSET_Y) // tech.LI_PITCH_Y)
        hit = False
        kx = kx0
        while not hit and x0 + tech.LI_OFFSET_X + kx * tech.LI_PITCH_X <= b.right:
            ky = ky0
            while not hit and y0 + tech.LI_OFFSET_Y + ky * tech.LI_PITCH_Y <= b.top:
                pt = db.Point(x0 + tech.LI_OFFSET_X + kx * tech.LI_PITCH_X,
                              y0 + tech.LI_OFFSET_Y + ky * tech.LI_PITCH_Y)
                hit = p.inside(pt)   # inside or on the boundary
                ky += 1
            kx += 1
        if not hit:
            off.append([b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000])
    li_labels = _texts(ly, top, "li1_label")
    unpinned = sorted({s for s, x, y in li_labels
                       if not pins.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))})
    no_label = sorted(set(signals or []) - {s for s, _, _ in li_labels})
    res["pins_on_tracks"] = {"ok": n_pins > 0 and bool(signals) and not off and not unpinned
                             and not no_label,
                             "pin_shapes": n_pins, "off_track": off,
                             "labels_without_pin_shape": unpinned, "signals_without_label": no_label}
    if not signals:
        res["pins_on_tracks"]["error"] = "no signal list (the reference schematic's ports): " \
                                         "the labels cannot be checked"
    return res


def check(cell: str, gds: Path, signals: list[str] | None = None) -> CheckResult:
    """Every invariant of :func:`measure`; passes only when each of INVARIANTS was measured and
    holds (a GDS that does not read, lacks the cell or whose cell has no shapes fails)."""
    with Timer() as t:
        try:
            layout_cell(gds, cell)
            res = measure(gds, cell, signals)
        except (ValueError, KeyError) as e:
            res = {"read": {"ok": False, "error": str(e)}}
    bad = [k for k, v in res.items() if not v["ok"]]
    unmeasured = [k for k in INVARIANTS if k not in res]
    fr = res.get("frame", {})
    summ = (f"{fr.get('width_nm', '?')} x {fr.get('height_nm', '?')} nm; "
            + ("all invariants hold" if not bad and not unmeasured else
               f"violated: {', '.join(bad)}" + (f"; not measured: {', '.join(unmeasured)}"
                                                if unmeasured else "")))
    bad += unmeasured
    return CheckResult(NAME, not bad, t.seconds, summ, res)
