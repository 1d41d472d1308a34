"""LVS of the routed block: Magic extracts the merged GDS (kanaryflop.verify.lvs.extract, the
library's own extraction script), netgen compares it with the routed netlist written by OpenROAD
with power pins (write_verilog -include_pwr_gnd), whose cells are read from the kit's spice
netlists (X-lines, full model names) and the library's CDL. The verdict is the cells' own
(kanaryflop.verify.lvs.netgen_verdict: netgen matches uniquely, no property error, the top
cell's pin lists equivalent, every line of the report accounted for): ``ok``.

The block's top pins are its ports, which netgen pairs by name: the extraction lists them in its
own order, the routed Verilog in its port order, and netgen prints "Cell pin lists are
equivalent." (the routed block's run that wrote tests/cases/kf_block.netgen.out; the same for
every cell, whose Magic port order is not the CDL's either). A reordering is therefore no reason
for "Cell pin lists for kf_block and kf_block altered to match.": in the runs of issue 32 netgen
wrote it for a port without a counterpart ("(no pin, node is ...)") and for pins it paired
otherwise ("**Mismatch**"), a wrong block, so the block fails on it as a cell does."""
from __future__ import annotations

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
    if not lay.exists() or not cell_lvs.subckt_ports(lay, top):
        return {"ok": False, "match": False, "error": f"magic wrote no netlist of {top} (see extract.log)"}
    report = work / "netgen.out"
    report.unlink(missing_ok=True)
    script = work / "lvs.tcl"
    script.write_text(NETGEN.format(lay=lay, kit=tech.KIT_SPICE, cdl=Path(cdl).resolve(),
                                    netlist=Path(netlist).resolve(), top=top,
                                    setup=tech.NETGEN_SETUP, report=report))
    p = run_tool(["netgen", "-batch", "source", str(script)], work, "netgen.log", timeout=600)
    res = cell_lvs.netgen_verdict(p, work / "netgen.log", report, top)
    res["layout_ports"] = cell_lvs.subckt_ports(lay, top)
    return res
