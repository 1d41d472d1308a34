"""The library as the block sees it: the cells that have views in lib/ (LEF, Liberty per corner,
Verilog, CDL), with each cell's function and drive from kanaryflop.library.

Cells are taken from the LEF's MACROs, so a family joins the block as soon as its views are
written under lib/; a cell must also be in every Liberty corner and in the Verilog and CDL.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from kanaryflop import library
from kanaryflop.tech import sky130 as tech

ROOT = library.ROOT
LIB = ROOT / "lib"
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
SITE = "kanaryflop_dh"

KIT_DIR = tech.KIT / "libs.ref" / tech.KIT_LIB
KIT_LIBERTY = {c: KIT_DIR / "lib" / f"{tech.KIT_LIB}__{n}.lib" for c, n in CORNERS.items()}
KIT_VERILOG = [KIT_DIR / "verilog" / "primitives.v", KIT_DIR / "verilog" / f"{tech.KIT_LIB}.v"]


@dataclass(frozen=True)
class LibCell:
    name: str
    function: str      # family function (spec): razor_ff, error_or4, sticky_error_latch, ...
    drive: str         # X1, X2, ...
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    width: float       # um (LEF SIZE)
    height: float

    @property
    def strength(self) -> int:
        return int(self.drive.lstrip("X"))


def lef_path(views: Path = LIB) -> Path:
    return Path(views) / f"{tech.LIBRARY}.lef"


def liberty_path(corner: str, views: Path = LIB) -> Path:
    return Path(views) / f"{tech.LIBRARY}__{CORNERS[corner]}.lib"


def verilog_path(views: Path = LIB) -> Path:
    return Path(views) / f"{tech.LIBRARY}.v"


def cdl_path(views: Path = LIB) -> Path:
    return Path(views) / f"{tech.LIBRARY}.cdl"


def _lef_macros(text: str) -> dict[str, dict]:
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\b", text, re.M | re.S):
        body = m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\b", body, re.M | re.S):
            d = re.search(r"DIRECTION (\w+)", p.group(2))
            u = re.search(r"USE (\w+)", p.group(2))
            pins[p.group(1)] = ((d.group(1) if d else ""), (u.group(1) if u else "SIGNAL"))
        out[m.group(1)] = {"size": (float(size.group(1)), float(size.group(2))), "pins": pins}
    return out


def cells(views: Path = LIB, liberty: bool = True) -> list[LibCell]:
    """Every cell with a MACRO in the LEF, checked against the other views (the Liberty
    corners too unless ``liberty`` is False: placement and simulation do not read them)."""
    views = Path(views)
    macros = _lef_macros(lef_path(views).read_text())
    libs = {c: liberty_path(c, views).read_text() for c in CORNERS}
    vlog = verilog_path(views).read_text()
    cdl = cdl_path(views).read_text()
    out = []
    for name, m in macros.items():
        missing = [c for c, t in libs.items() if liberty and f'cell ("{name}")' not in t]
        if not re.search(rf"^module {re.escape(name)}\b", vlog, re.M):
            missing.append("verilog")
        if not re.search(rf"^\.subckt {re.escape(name)}\b", cdl, re.M | re.I):
            missing.append("cdl")
        if missing:
            raise ValueError(f"{name} is in {lef_path(views)} but missing from: {missing}")
        ref = library.find(name)
        sig = {p: d for p, (d, u) in m["pins"].items() if u == "SIGNAL"}
        out.append(LibCell(name, ref.function, ref.drive,
                           tuple(p for p, d in sig.items() if d == "INPUT"),
                           tuple(p for p, d in sig.items() if d == "OUTPUT"),
                           *m["size"]))
    return out


def by_function(cs: list[LibCell]) -> dict[str, list[LibCell]]:
    out: dict[str, list[LibCell]] = {}
    for c in sorted(cs, key=lambda c: c.strength):
        out.setdefault(c.function, []).append(c)
    return out
