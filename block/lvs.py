"""LVS of the routed block: Magic extracts the merged GDS (kanaryflop.verify.lvs.extract, the
library's own extraction script), netgen compares it with the routed netlist written by OpenROAD
with power pins (write_verilog -include_pwr_gnd), whose cells are read from the kit's spice
netlists (X-lines, full model names) and the library's CDL."""
from __future__ import annotations

import re
from pathlib import Path

from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import lvs as cell_lvs
from kanaryflop.verify.common import run_tool

NETGEN = """\
set lay [readnet spice {lay}]
set ref [readnet spice {kit}]
readnet spice {cdl} $ref
readnet verilog {netlist} $ref
lvs "$lay {top}" "$ref {top}" {setup} {report} -json
"""


def run(gds: Path, netlist: Path, cdl: Path, top: str, work: Path) -> dict:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lay = cell_lvs.extract(Path(gds).resolve(), top, work)
    if not lay.exists():
        return {"ok": False, "error": "magic wrote no netlist (see extract.log)"}
    report = work / "netgen.out"
    report.unlink(missing_ok=True)
    script = work / "lvs.tcl"
    script.write_text(NETGEN.format(lay=lay, kit=tech.KIT_SPICE, cdl=Path(cdl).resolve(),
                                    netlist=Path(netlist).resolve(), top=top,
                                    setup=tech.NETGEN_SETUP, report=report))
    run_tool(["netgen", "-batch", "source", str(script)], work, "netgen.log", timeout=600)
    text = report.read_text() if report.exists() else ""
    res = {"report": str(report),
           "match": "Final result: Circuits match uniquely." in text,
           "pins_equivalent": bool(re.search(rf"Cell pin lists for {top} and {top} altered to match|"
                                             rf"Cell pin lists are equivalent", text)),
           "layout_ports": cell_lvs.subckt_ports(lay, top)}
    m = re.findall(r"Number of devices: *(\d+) *\| *Number of devices: *(\d+)", text)
    if m:
        res["devices"] = [int(x) for x in m[-1]]
    m = re.findall(r"Number of nets: *(\d+) *\| *Number of nets: *(\d+)", text)
    if m:
        res["nets"] = [int(x) for x in m[-1]]
    res["ok"] = res["match"]
    return res
