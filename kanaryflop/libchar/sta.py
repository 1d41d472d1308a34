"""OpenSTA checks of the Liberty views.

* :func:`read_liberty`: ``sta`` reads one Liberty file alone; any line with "Warning" or
  "Error" in its output is a failure.
* :func:`report_checks`: a small gate-level netlist (tests/cases/sta_*.v) using the library's
  cells between kit cells, read with the kit's tt Liberty plus ours, constrained by its .sdc;
  ``report_checks`` must report a path through our cells, and nothing may warn.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from kanaryflop.tech import sky130 as tech

KIT_LIBERTY = tech.KIT / "libs.ref" / tech.KIT_LIB / "lib" / f"{tech.KIT_LIB}__tt_025C_1v80.lib"
CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
_BAD = re.compile(r"warning|error", re.I)


def _sta(script: str, work: Path) -> tuple[int, str]:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    f = work / "sta.tcl"
    f.write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], cwd=work, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600,
                       stdin=subprocess.DEVNULL)
    (work / "sta.log").write_text(p.stdout)
    return p.returncode, p.stdout


def read_liberty(lib: Path, work: Path) -> dict:
    code, out = _sta(f"read_liberty {Path(lib).resolve()}\n"
                     f"puts \"cells: [llength [get_lib_cells */*]]\"\n", work)
    bad = [ln for ln in out.splitlines() if _BAD.search(ln)]
    m = re.search(r"cells: (\d+)", out)
    return {"ok": code == 0 and not bad and m is not None and int(m.group(1)) > 0,
            "cells": int(m.group(1)) if m else 0, "problems": bad, "exit": code}


def report_checks(libs: list[Path], netlist: Path, sdc: Path, top: str, work: Path,
                  through: str = "u_or*/X") -> dict:
    reads = "\n".join(f"read_liberty {Path(p).resolve()}" for p in [KIT_LIBERTY, *libs])
    script = f"""{reads}
read_verilog {Path(netlist).resolve()}
link_design {top}
read_sdc {Path(sdc).resolve()}
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 4
report_checks -path_delay min -digits 4
report_checks -path_delay max -through [get_pins -hierarchical {through}] -digits 4
"""
    code, out = _sta(script, work)
    bad = [ln for ln in out.splitlines() if _BAD.search(ln)]
    ours = re.findall(rf"\({tech.LIBRARY}__\w+\)", out)
    slacks = [float(x) for x in re.findall(r"^\s*(-?[0-9.]+)\s+slack", out, re.M)]
    return {"ok": code == 0 and not bad and bool(ours) and len(slacks) == 3,
            "problems": bad, "our_cells_on_paths": len(ours), "slacks": slacks, "exit": code,
            "report": out}
