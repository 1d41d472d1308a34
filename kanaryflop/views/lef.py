"""LEF view, read from the generated GDS: the library's SITE, and per cell its size, pins and OBS.

Pin shapes are the li1 joined to the li1 pin shape (67/16) under each li1 label, plus the met1
and met2 the pin's net reaches inside the cell through mcon and via1 (a placer-router may land on those: leaving
them out, or listing them as OBS, left OpenROAD no access point on pins whose net the cell routes
on metal). The rails are the met1 pin shapes (68/16) under the VGND/VPWR labels, and the body pins
VPB/VNB sit on nwell/pwell as in the kit's LEF. Every other li1, met1, met2 shape and every mcon
and via1 cut is OBS. The PINs are listed in the cell's declared order (:func:`pin_order`), not
the GDS's label order; a declared pin without its label is refused.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from kanaryflop.tech import sky130 as tech


def site() -> str:
    w, h = tech.SITE_W / 1000, tech.CELL_H / 1000
    return (f"SITE {tech.SITE_NAME}\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
            f"  SIZE {w:.3f} BY {h:.3f} ;\nEND {tech.SITE_NAME}\n")


def _region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[name])))


def _labels(ly, top, name):
    out = []
    for s in top.shapes(ly.layer(*tech.LAYERS[name])).each():
        if s.is_text():
            out.append((s.text.string, db.Point(s.text.x, s.text.y)))
    return out


def _shapes(region: db.Region, layer: str, indent: str) -> list[str]:
    lines = [f"{indent}LAYER {layer} ;"]
    for p in region.merged().each():
        pts = [(pt.x / 1000, pt.y / 1000) for pt in p.each_point_hull()]
        if p.is_box():
            b = p.bbox()
            lines.append(f"{indent}  RECT {b.left / 1000:.3f} {b.bottom / 1000:.3f} "
                         f"{b.right / 1000:.3f} {b.top / 1000:.3f} ;")
        else:
            flat = " ".join(f"{x:.3f} {y:.3f}" for x, y in pts)
            lines.append(f"{indent}  POLYGON {flat} ;")
    return lines


def _net_metal(ly, top, pin: db.Region) -> tuple[db.Region, db.Region]:
    """The met1 and met2 of the net a li1 pin shape belongs to, followed through li1, mcon and
    via1 inside the cell."""
    li = _region(ly, top, "li1").merged()
    mcon, via = _region(ly, top, "mcon"), _region(ly, top, "via")
    m1, m2 = _region(ly, top, "met1").merged(), _region(ly, top, "met2").merged()
    rails = _region(ly, top, "met1_pin")
    m1 = m1 - rails
    net_li = li.interacting(pin)
    own1, own2 = db.Region(), db.Region()
    while True:
        n1 = (own1 + m1.interacting(mcon.interacting(net_li))).merged()
        n1 = (n1 + m1.interacting(via.interacting(own2))).merged()
        n2 = (own2 + m2.interacting(via.interacting(n1))).merged()
        nl = (net_li + li.interacting(mcon.interacting(n1))).merged()
        if n1.area() == own1.area() and n2.area() == own2.area() and nl.area() == net_li.area():
            return n1 & m1, n2
        own1, own2, net_li = n1, n2, nl


def pin_order(inputs, outputs) -> list[str]:
    """A MACRO's PIN order from the cell's declared pins (its Topology's inputs and outputs, each
    in the declared order): the signal pins, then the rails and the bodies."""
    return [*inputs, *outputs, "VGND", "VPWR", "VPB", "VNB"]


def cell_lef(gds: Path, cell: str, inputs: list[str], outputs: list[str],
             antenna: dict[str, tuple[str, float]] | None = None) -> str:
    """The MACRO of one cell. ``antenna`` maps a pin to ("gate"|"diff", area um2)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    bnd = _region(ly, top, "prbndry").bbox()
    li_pin = _region(ly, top, "li1_pin")
    m1_pin = _region(ly, top, "met1_pin")
    out = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;",
           f"  FOREIGN {cell} ;", f"  SIZE {bnd.width() / 1000:.3f} BY {bnd.height() / 1000:.3f} ;",
           "  SYMMETRY X Y ;", f"  SITE {tech.SITE_NAME} ;"]
    used_li, used_m1, used_m2 = db.Region(), db.Region(), db.Region()
    pins: dict[str, list[str]] = {}
    for name, pt in _labels(ly, top, "li1_label"):
        if name not in inputs + outputs:
            raise ValueError(f"{cell}: label {name} is not a pin of the cell")
        if name in pins:
            raise ValueError(f"{cell}: pin {name} labelled twice")
        shapes = db.Region([p for p in li_pin.each() if p.inside(pt) or p.bbox().contains(pt)])
        if shapes.is_empty():
            raise ValueError(f"{cell}: label {name} has no li1 pin shape under it")
        # the PORT holds the whole li1 the pin shape belongs to (the kit's LEF does the same):
        # a router may land anywhere on it, and none of it is OBS
        port_li = _region(ly, top, "li1").merged().interacting(shapes)
        used_li += port_li
        own1, own2 = _net_metal(ly, top, shapes)
        used_m1 += own1
        used_m2 += own2
        direction = "INPUT" if name in inputs else "OUTPUT"
        out_pin = [f"  PIN {name}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        if antenna and name in antenna:
            kind, area = antenna[name]
            key = "ANTENNAGATEAREA" if kind == "gate" else "ANTENNADIFFAREA"
            out_pin.append(f"    {key} {area:.6f} ;")
        port = _shapes(port_li, "li1", "      ")
        if not own1.is_empty():
            port += _shapes(own1, "met1", "      ")
        if not own2.is_empty():
            port += _shapes(own2, "met2", "      ")
        pins[name] = out_pin + ["    PORT"] + port + ["    END", f"  END {name}"]
    for name, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        pts = [pt for n, pt in _labels(ly, top, "met1_label") if n == name]
        shapes = db.Region([p for p in m1_pin.each() if any(p.bbox().contains(pt) for pt in pts)])
        if shapes.is_empty():
            raise ValueError(f"{cell}: no met1 rail labelled {name}")
        pins[name] = [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;",
                      "    SHAPE ABUTMENT ;", "    PORT"] \
            + _shapes(shapes, "met1", "      ") + ["    END", f"  END {name}"]
    for name, layer, use in (("VPB", "nwell", "POWER"), ("VNB", "pwell", "GROUND")):
        pin = _region(ly, top, "nwell_pin" if layer == "nwell" else "pwell_pin")
        pins[name] = [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"] \
            + _shapes(pin, layer, "      ") + ["    END", f"  END {name}"]
    order = pin_order(inputs, outputs)
    if set(pins) != set(order):
        raise ValueError(f"{cell}: pins {sorted(set(order) - set(pins))} have no label in the GDS")
    for name in order:
        out += pins[name]
    obs_li = _region(ly, top, "li1") - used_li
    obs_m1 = _region(ly, top, "met1") - m1_pin - used_m1
    obs_m2 = _region(ly, top, "met2") - used_m2
    out += ["  OBS"] + _shapes(obs_li, "li1", "    ") + _shapes(obs_m1, "met1", "    ")
    if not obs_m2.is_empty():
        out += _shapes(obs_m2, "met2", "    ")
    # the cuts: a block's router keeps its own mcon and via1 at cut spacing from them (without
    # the mcons it dropped its access mcon 35-45 nm beside the cell's own: ct.1/ct.2, mcon.2)
    for layer in ("mcon", "via"):
        cuts = _region(ly, top, layer)
        if not cuts.is_empty():
            out += _shapes(cuts, layer, "    ")
    out += ["  END", f"END {cell}"]
    return "\n".join(out) + "\n"


def library_lef(macros: list[str]) -> str:
    head = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
            'UNITS', '  DATABASE MICRONS 1000 ;', 'END UNITS', '']
    return "\n".join(head) + site() + "\n" + "\n".join(macros) + "END LIBRARY\n"
