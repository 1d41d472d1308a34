"""Check that the external tools and the PDK the build relies on are present."""
from __future__ import annotations

import os
import shutil
import sys
from pathlib import Path

from kanaryflop.tech import sky130 as tech

TOOLS = ["magic", "netgen", "klayout", "ngspice", "openroad", "sta", "iverilog", "yosys"]


def missing() -> list[str]:
    out = [f"{t}: not on PATH" for t in TOOLS if shutil.which(t) is None]
    for p in (tech.KIT_GDS, tech.MAGICRC, tech.KLAYOUT_DRC, tech.NETGEN_SETUP, tech.NGSPICE_LIB):
        if not p.exists():
            out.append(f"{p}: missing (is PDK_ROOT set to the directory holding {tech.PDK}?)")
    # the routed block runs OpenROAD-flow-scripts' sky130hd platform (block/config.mk)
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for p in (flow / "Makefile", flow / "platforms" / "sky130hd" / "config.mk"):
        if not p.exists():
            out.append(f"{p}: missing (is FLOW_HOME set to OpenROAD-flow-scripts' flow/?)")
    return out


def add_arguments(parser) -> None:
    pass


def run(args) -> int:
    problems = missing()
    for p in problems:
        print(f"kanaryflop: {p}", file=sys.stderr)
    if not problems:
        print("kanaryflop: all tools and the PDK found")
    return 1 if problems else 0
