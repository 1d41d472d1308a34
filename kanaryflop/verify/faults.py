"""Fault injection for testing the harness: each returns a modified copy and what was changed.

- :func:`narrow_spacing`: a li1 (or met1) shape grown towards a neighbour until their spacing is
  ``short`` nm below the rule (DRC must fail);
- :func:`remove_only_contact`: the only licon of a poly net that gates a transistor removed
  (the gate floats: LVS must fail); falls back to the only mcon of an li1 net;
- :func:`cut_schematic_node`: one device terminal on an inner net of the reference schematic
  renamed to a new net (LVS must fail).
The layout faults flatten the copy; its top cell keeps the cell's name.
"""
from __future__ import annotations

import re
from pathlib import Path

from kanaryflop.tech import sky130 as tech


def _flat(gds: Path, cell: str):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    top.flatten(True)
    return ly, top


def _layer(ly, name):
    return ly.layer(*tech.LAYERS[name])


def narrow_spacing(gds: Path, cell: str, out: Path, layer: str = "li1",
                   rule: int | None = None, short: int = 20) -> dict:
    """Grow one ``layer`` shape towards a facing neighbour so the gap becomes rule - short."""
    import klayout.db as db
    rule = rule or {"li1": tech.R["li.space"], "met1": tech.R["m1.space"]}[layer]
    min_run = {"li1": tech.R["li.width"], "met1": tech.R["m1.width"]}[layer]
    ly, top = _flat(gds, cell)
    li = _layer(ly, layer)
    reg = db.Region(top.begin_shapes_rec(li))
    reg.merge()
    pairs = reg.space_check(rule + 400, False, db.Metrics.Projection)
    for ep in pairs.each():
        e1, e2 = ep.first, ep.second
        if e1.is_degenerate() or e2.is_degenerate():
            continue
        vertical = e1.dx() == 0 and e2.dx() == 0
        horizontal = e1.dy() == 0 and e2.dy() == 0
        if not (vertical or horizontal):
            continue
        if vertical:
            lo = max(min(e1.y1, e1.y2), min(e2.y1, e2.y2))
            hi = min(max(e1.y1, e1.y2), max(e2.y1, e2.y2))
            gap = abs(e2.x1 - e1.x1)
        else:
            lo = max(min(e1.x1, e1.x2), min(e2.x1, e2.x2))
            hi = min(max(e1.x1, e1.x2), max(e2.x1, e2.x2))
            gap = abs(e2.y1 - e1.y1)
        if hi - lo < min_run or gap < rule:
            continue          # need a run at least one min width long, and no existing error
        grow = gap - (rule - short)
        if vertical:
            sgn = 1 if e2.x1 > e1.x1 else -1
            xa, xb = sorted((e1.x1, e1.x1 + sgn * grow))
            box = db.Box(xa, lo, xb, hi)
        else:
            sgn = 1 if e2.y1 > e1.y1 else -1
            ya, yb = sorted((e1.y1, e1.y1 + sgn * grow))
            box = db.Box(lo, ya, hi, yb)
        # the new piece may touch only the shape it grows from
        if reg.interacting(db.Region(box)).count() != 1:
            continue
        top.shapes(li).insert(box)
        ly.write(str(out))
        return {"fault": "spacing", "layer": layer, "rule_nm": rule, "new_gap_nm": rule - short,
                "old_gap_nm": gap, "added_box_um": [box.left / 1e3, box.bottom / 1e3,
                                                    box.right / 1e3, box.top / 1e3]}
    raise ValueError(f"{cell}: no {layer} pair found to narrow")


def remove_only_contact(gds: Path, cell: str, out: Path) -> dict:
    """Remove the single licon of a gate poly net (else the single mcon of an li1 net)."""
    import klayout.db as db
    ly, top = _flat(gds, cell)
    licon_l, mcon_l = _layer(ly, "licon1"), _layer(ly, "mcon")
    poly = db.Region(top.begin_shapes_rec(_layer(ly, "poly"))).merged()
    diff = db.Region(top.begin_shapes_rec(_layer(ly, "diff"))).merged()
    li = db.Region(top.begin_shapes_rec(_layer(ly, "li1"))).merged()
    for layer_idx, host, kind in ((licon_l, poly.interacting(diff), "licon on gate poly"),
                                  (mcon_l, li, "mcon on li1")):
        shapes = list(top.shapes(layer_idx).each())
        for p in host.each():
            pr = db.Region(p)
            on = [s for s in shapes if pr.interacting(db.Region(s.polygon)).count()]
            if len(on) == 1:
                b = on[0].bbox()
                top.shapes(layer_idx).erase(on[0])
                ly.write(str(out))
                return {"fault": "contact removed", "kind": kind,
                        "at_um": [b.center().x / 1e3, b.center().y / 1e3]}
    raise ValueError(f"{cell}: no net with a single contact found")


def cut_schematic_node(spice: Path, cell: str, out: Path) -> dict:
    """Rename one terminal of one device on the busiest inner net to a new net."""
    text = Path(spice).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    ports = set(m.group(1).split())
    lines = text.splitlines()
    uses: dict[str, list[tuple[int, int]]] = {}
    for i, line in enumerate(lines):
        f = line.split()
        if f and f[0][0] in "xX":
            for j in range(1, 5):        # d g s b
                if f[j] not in ports:
                    uses.setdefault(f[j], []).append((i, j))
    inner = sorted((n for n, u in uses.items() if len(u) >= 2), key=lambda n: -len(uses[n]))
    if not inner:
        raise ValueError(f"{cell}: no inner net with two or more connections")
    net = inner[0]
    i, j = uses[net][0]
    f = lines[i].split()
    f[j] = f"{net}_cut"
    lines[i] = " ".join(f)
    Path(out).write_text("\n".join(lines) + "\n")
    return {"fault": "schematic node cut", "net": net, "device": f[0],
            "terminal": "dgsb"[j - 1], "new_net": f"{net}_cut"}


# --- invariant faults ---------------------------------------------------------------------------

def _replace(ly, top, name: str, region) -> None:
    idx = _layer(ly, name)
    top.shapes(idx).clear()
    top.shapes(idx).insert(region)


def shift_rail(gds: Path, cell: str, out: Path, cut: int = 40) -> dict:
    """Trim ``cut`` nm off the bottom edge of the VGND rail at y = 0 (rail narrower, off centre)."""
    import klayout.db as db
    ly, top = _flat(gds, cell)
    half = tech.RAIL_W // 2
    box = db.Region(db.Box(-10**6, -half, 10**6, -half + cut))
    for name in ("met1", "met1_pin"):
        r = db.Region(top.begin_shapes_rec(_layer(ly, name)))
        _replace(ly, top, name, r - box)
    ly.write(str(out))
    return {"fault": "rail narrowed", "cut_nm": cut}


def narrow_nfet(gds: Path, cell: str, out: Path, target: int = tech.MIN_NFET_W - 40) -> dict:
    """Cut diff beside one nfet gate so that the gate becomes ``target`` nm wide."""
    import klayout.db as db
    ly, top = _flat(gds, cell)
    reg = {n: db.Region(top.begin_shapes_rec(_layer(ly, n))).merged()
           for n in ("poly", "diff", "nsdm", "nwell")}
    gates = (reg["poly"] & reg["diff"] & reg["nsdm"]) - reg["nwell"]
    for g in gates.each():
        b = g.bbox()
        # the gate's width runs along the poly: the side that lies on poly edges
        on_poly = db.Region(g).edges() & reg["poly"].edges()
        vertical = all(e.dx() == 0 for e in on_poly.each())
        w = b.height() if vertical else b.width()
        if w <= target:
            continue
        d = w - target
        if vertical:   # trim diff above the gate's top end, across the whole source/drain
            cutbox = db.Box(b.left - 1000, b.top - d, b.right + 1000, b.top + 10)
        else:
            cutbox = db.Box(b.right - d, b.bottom - 1000, b.right + 10, b.top + 1000)
        _replace(ly, top, "diff", reg["diff"] - db.Region(cutbox))
        ly.write(str(out))
        return {"fault": "nfet narrowed", "from_nm": w, "to_nm": target,
                "at_um": [b.center().x / 1e3, b.center().y / 1e3]}
    raise ValueError(f"{cell}: no nfet wider than {target} nm")


def move_pin_off_track(gds: Path, cell: str, out: Path, dx: int = tech.LI_PITCH_X // 4) -> dict:
    """Move the first li1 pin shape and its label by ``dx`` nm along x, off the track grid."""
    import klayout.db as db
    ly, top = _flat(gds, cell)
    pin = _layer(ly, "li1_pin")
    shapes = list(top.shapes(pin).each())
    if not shapes:
        raise ValueError(f"{cell}: no li1 pin shapes")
    s = shapes[0]
    b = s.bbox()
    s.transform(db.Trans(dx, 0))
    lab = _layer(ly, "li1_label")
    for t in top.shapes(lab).each():
        if t.is_text() and b.contains(db.Point(t.text.x, t.text.y)):
            t.transform(db.Trans(dx, 0))
    ly.write(str(out))
    return {"fault": "pin moved", "dx_nm": dx, "from_um": [b.left / 1e3, b.bottom / 1e3]}


def wrong_height(gds: Path, cell: str, out: Path, height: int = tech.CELL_H - tech.SITE_W) -> dict:
    """Draw a prBoundary (235/4) of the wrong height over the cell's width."""
    import klayout.db as db
    ly, top = _flat(gds, cell)
    sc = db.Region(top.begin_shapes_rec(_layer(ly, "areaid_sc")))
    b = sc.bbox()
    top.shapes(_layer(ly, "prbndry")).insert(db.Box(b.left, b.bottom, b.right, b.bottom + height))
    ly.write(str(out))
    return {"fault": "prBoundary height", "height_nm": height}


def add_shape(gds: Path, cell: str, out: Path, layer: str, box_nm: tuple[int, int, int, int]) -> dict:
    """Add one rectangle on ``layer`` (e.g. to make a kit copy differ from the kit)."""
    import klayout.db as db
    ly, top = _flat(gds, cell)
    top.shapes(_layer(ly, layer)).insert(db.Box(*box_nm))
    ly.write(str(out))
    return {"fault": "shape added", "layer": layer, "box_nm": list(box_nm)}


def swap_pin_labels(gds: Path, cell: str, out: Path, a: str, b: str) -> dict:
    """Exchange the li1 labels of input pins ``a`` and ``b`` (the two inputs swapped)."""
    ly, top = _flat(gds, cell)
    lab = _layer(ly, "li1_label")
    found = {}
    for t in top.shapes(lab).each():
        if t.is_text() and t.text.string in (a, b):
            found[t.text.string] = t
    if set(found) != {a, b}:
        raise ValueError(f"{cell}: labels {a} and {b} not both found (have {sorted(found)})")
    ta, tb = found[a].text, found[b].text
    na, nb = ta.dup(), tb.dup()
    na.string, nb.string = b, a
    found[a].text, found[b].text = na, nb
    ly.write(str(out))
    return {"fault": "inputs swapped", "pins": [a, b]}
