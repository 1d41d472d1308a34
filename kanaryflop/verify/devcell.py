"""A double-height test layout made of kit cells, for developing and testing the harness only.

Until the library generator exists, the harness's mechanics are exercised on ``kitdev_or4``:
sky130_fd_sc_hd__or4_1 in the bottom row (R0) and sky130_fd_sc_hd__decap_6 (same width) in the
top row (MX at y = 5.44 um), flattened into one top cell, written to build/signoff_dev/. It is a
test fixture, never a library cell; its reference schematic is taken from the kit's SPICE.
"""
from __future__ import annotations

import re
from pathlib import Path

from kanaryflop.schematic.topology import Device, Topology
from kanaryflop.tech import sky130 as tech

from .common import BUILD, CellInputs

DEV_CELL = "kitdev_or4"
DEV_DIR = BUILD / "signoff_dev" / "cells"
BOTTOM = f"{tech.KIT_LIB}__or4_1"
TOP = f"{tech.KIT_LIB}__decap_6"
_KEEP_TEXT = {tech.LAYERS[k] for k in ("li1_label", "met1_label", "nwell_label", "pwell_label")}


def kit_subckt(name: str) -> tuple[list[str], list[tuple[str, ...]]]:
    """Ports and X-lines (name, d, g, s, b, model, w_nm, l_nm) of one kit subcircuit."""
    text = tech.KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise KeyError(name)
    devs = []
    for line in m.group(2).splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        kv = dict(x.split("=") for x in f[6:])

        def nm(v: str) -> int:  # kit values carry a 'u' suffix with scale 1e-6: 420000u = 0.42 um
            return round(float(v.rstrip("u")) / 1000)
        devs.append((f[0][1:], f[1], f[2], f[3], f[4], f[5], nm(kv["w"]), nm(kv["l"])))
    return m.group(1).split(), devs


def topology() -> Topology:
    t = Topology(DEV_CELL, ["A", "B", "C", "D"], ["X"], function={"X": "A or B or C or D"})
    for prefix, sub in (("b", BOTTOM), ("t", TOP)):
        ports, devs = kit_subckt(sub)
        for name, d, g, s, b, model, w, l in devs:
            ren = [n if n in ports else f"{prefix}_{n.replace('#', '')}" for n in (d, g, s, b)]
            t.add(Device(f"{prefix}{name}", model.removeprefix("sky130_fd_pr__"), *ren, w=w, l=l))
    return t


def build(outdir: Path = DEV_DIR) -> CellInputs:
    """Write <outdir>/kitdev_or4/kitdev_or4.{gds,spice}; returns their paths."""
    import gdstk
    d = Path(outdir) / DEV_CELL
    d.mkdir(parents=True, exist_ok=True)
    kit = gdstk.read_gds(str(tech.KIT_GDS))
    cells = {c.name: c for c in kit.cells}
    top = gdstk.Cell(DEV_CELL)
    top.add(gdstk.Reference(cells[BOTTOM], (0, 0)))
    top.add(gdstk.Reference(cells[TOP], (0, tech.CELL_H / 1000), x_reflection=True))
    top.flatten()
    # keep pin texts only (the kit's cell-name texts and its 236/0 boundary are not cell data)
    top.remove(*[lb for lb in top.labels if (lb.layer, lb.texttype) not in _KEEP_TEXT])
    top.remove(*[p for p in top.polygons if (p.layer, p.datatype) == (236, 0)])
    # the two rows' duplicate VPB/VNB texts would be extra labels; keep one of each
    seen = set()
    for lb in list(top.labels):
        if lb.text in ("VPB", "VNB", "VPWR"):
            if lb.text in seen:
                top.remove(lb)
            seen.add(lb.text)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top)
    lib.write_gds(str(d / f"{DEV_CELL}.gds"))
    (d / f"{DEV_CELL}.spice").write_text(topology().spice())
    return CellInputs(DEV_CELL, d / f"{DEV_CELL}.gds", d / f"{DEV_CELL}.spice")
