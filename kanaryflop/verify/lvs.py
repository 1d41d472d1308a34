"""Check 3: Magic extraction of the cell alone and netgen LVS against its reference schematic.

The cell is extracted alone (no taps), so its nwell (VPB) and substrate (VNB) stay separate nodes
from VPWR and VGND. Body labels may be absent from the GDS: then the working copy gets a VPB text on
the nwell under the VPWR rail and a VNB text on the substrate under the VGND rail at y = 0 (recorded
in the report); devices whose body is on another well piece still mismatch. If the cell itself ties
a body to its rail (own taps), Magic merges the two ports into one net under one name; the
reference is then tied the same way, and the report says so, and nothing else is merged.
A pin drawn in separate pieces (the two VGND rails) is one net through its name only, as in a
placed row; the report lists such pins.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from .common import CheckResult, Timer, magic, run_tool

NAME = "lvs"
BODY = {"VPB": ("VPWR", tech.LAYERS["nwell_label"], tech.LAYERS["nwell_pin"]),
        "VNB": ("VGND", tech.LAYERS["pwell_label"], tech.LAYERS["pwell_pin"])}

EXTRACT = """\
drc off
gds read {gds}
load {top}
select top cell
extract path {ext}
extract all
ext2spice lvs
ext2spice -p {ext} -o {out}
quit -noprompt
"""


def subckt_ports(spice: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(spice).read_text(),
                  re.M | re.I)
    if not m:
        return []
    return m.group(1).split()


def add_body_labels(gds: Path, cell: str, out: Path) -> list[str]:
    """Copy of the GDS with VPB/VNB texts added where absent; returns the texts added."""
    import gdstk
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = {c.name: c for c in lib.cells}[cell]
    texts = {lb.text for lb in top.get_labels(depth=0)}
    added = []
    nw = tech.LAYERS["nwell"]
    for body, (rail, (layer, dtype), pin) in BODY.items():
        if body in texts:
            continue
        if body == "VPB":
            y = tech.ROW_H / 1000
            spots = [p for p in top.get_polygons(layer=nw[0], datatype=nw[1])
                     if p.contain((p.bounding_box()[0][0] + 0.01, y))]
            if not spots:
                continue   # no nwell at the VPWR rail: leave it to LVS to report
            x = spots[0].bounding_box()[0][0] + 0.3
        else:
            y, x = 0.0, 0.23
        top.add(gdstk.Label(body, (x, y), layer=layer, texttype=dtype))
        top.add(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085),
                                layer=pin[0], datatype=pin[1]))
        added.append(f"{body} at ({x:.3f}, {y:.3f}) on {layer}/{dtype}")
    lib.write_gds(str(out))
    return added


def ext_ports(ext: Path) -> dict[str, set[int]]:
    """Port name -> Magic's port indices, from a .ext file (equal index: one node)."""
    ports: dict[str, set[int]] = {}
    for m in re.finditer(r'^port "([^"]+)" (\d+) ', ext.read_text(), re.M):
        ports.setdefault(m.group(1), set()).add(int(m.group(2)))
    return ports


def extract(gds: Path, cell: str, work: Path) -> Path:
    ext = work / "ext"
    ext.mkdir(exist_ok=True)
    out = work / f"{cell}.lay.spice"
    script = work / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds, top=cell, ext=ext, out=out))
    magic(script, work, "extract.log")
    return out


def netgen(lay: Path, ref: Path, cell: str, work: Path) -> dict:
    out = work / "netgen.out"
    out.unlink(missing_ok=True)
    run_tool(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{ref} {cell}",
              str(tech.NETGEN_SETUP), str(out)], work, "netgen.log")
    text = out.read_text() if out.exists() else ""
    match = "Final result: Circuits match uniquely." in text
    pins = "Cell pin lists are equivalent." in text
    return {"match": match, "pins_equivalent": pins, "report": str(out)}


def tie_reference(ref: str, cell: str, merged: dict[str, str]) -> str:
    """The reference with each body net in ``merged`` renamed to its rail (and dropped as a port)."""
    lines = []
    for line in ref.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            f = [x for x in f if x not in merged]
        elif f and f[0][0] in "xXmM":
            f = [merged.get(x, x) for x in f]
        lines.append(" ".join(f))
    return "\n".join(lines) + "\n"


def run_lvs(gds: Path, ref_spice: Path, cell: str, work: Path) -> dict:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lab_gds = work / f"{cell}.gds"
    added = add_body_labels(Path(gds).resolve(), cell, lab_gds)
    lay = extract(lab_gds, cell, work)
    if not lay.exists():
        return {"ok": False, "error": "magic wrote no netlist (see extract.log)"}
    ref = work / f"{cell}.ref.spice"
    ref_text = Path(ref_spice).read_text()
    lay_ports, ref_ports = subckt_ports(lay, cell), subckt_ports(ref_spice, cell)
    eports = ext_ports(work / "ext" / f"{cell}.ext")
    merged = {}
    for body, (rail, *_) in BODY.items():
        # tied only if Magic saw the body port and put it on the rail's node
        if (body in ref_ports and body not in lay_ports and rail in lay_ports
                and eports.get(body, set()) & eports.get(rail, set())):
            merged[body] = rail
    if merged:
        ref_text = tie_reference(ref_text, cell, merged)
    ref.write_text(ref_text)
    res = netgen(lay, ref, cell, work)
    missing = sorted(set(ref_ports) - set(lay_ports) - set(merged))
    extra = sorted(set(lay_ports) - set(ref_ports))
    # a port drawn as separate pieces (the two VGND rails of a double-height cell) is one net
    # only through its name, as in a placed row where the rails abut; reported, not hidden
    ext_text = (work / "ext" / f"{cell}.ext").read_text()
    split = {}
    for n in eports:
        k = len(re.findall(rf'^node "{re.escape(n)}" ', ext_text, re.M))
        if k > 1:
            split[n] = k
    res.update({"ports_joined_by_name": split, "body_labels_added": added, "bodies_tied_in_layout": merged,
                "layout_ports": lay_ports, "reference_ports": ref_ports,
                "missing_ports": missing, "extra_ports": extra})
    res["ok"] = res["match"] and res["pins_equivalent"] and not missing and not extra
    return res


def check(cell: str, gds: Path, ref_spice: Path, work: Path) -> CheckResult:
    with Timer() as t:
        res = run_lvs(gds, ref_spice, cell, work)
    if res.get("error"):
        summ = res["error"]
    else:
        summ = ("circuits match uniquely" if res["match"] else "netlists do not match")
        if res["missing_ports"] or res["extra_ports"]:
            summ += f"; missing ports {res['missing_ports']}, extra {res['extra_ports']}"
        if res["ports_joined_by_name"]:
            summ += f"; pins in separate pieces joined by name: {res['ports_joined_by_name']}"
        if res["bodies_tied_in_layout"]:
            summ += f"; bodies tied in the layout: {res['bodies_tied_in_layout']}"
    return CheckResult(NAME, res["ok"], t.seconds, summ, res)
