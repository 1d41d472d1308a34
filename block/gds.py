"""Merged GDS of the routed block: the DEF's routing, vias, pins and labels (KLayout's LEF/DEF
reader, the kit's layer map) with every cell taken from its own GDS: the kit's
sky130_fd_sc_hd.gds and the library's build/cells/<cell>/<cell>.gds. No LEF geometry is used for a
cell (macro resolution mode 2): a cell without a GDS is an error."""
from __future__ import annotations

import argparse
from pathlib import Path

import klayout.db as db

from kanaryflop.tech import sky130 as tech

MAP = tech.KIT / "libs.tech" / "klayout" / "tech" / f"{tech.PDK}.map"


def merge(def_path: Path, lefs: list[Path], gds_files: list[Path], top: str, out: Path) -> dict:
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = str(MAP)
    cfg.lef_files = [str(Path(p).resolve()) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2
    cfg.macro_layout_files = [str(Path(p).resolve()) for p in gds_files]
    cfg.produce_labels = True
    cfg.produce_pins = True
    cfg.dbu = 0.001
    opt = db.LoadLayoutOptions()
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(def_path), opt)
    tops = [c.name for c in ly.top_cells()]
    if tops != [top]:
        raise RuntimeError(f"{def_path}: top cells {tops}, expected [{top}]")
    # every cell instantiated by the DEF must have come from a GDS file (no empty abstracts)
    empty = sorted(c.name for c in ly.each_cell() if c.name != top and c.is_empty()
                   and not c.name.startswith(("sky130_fd_sc_hd__fill_", "VIA", "via")))
    if empty:
        raise RuntimeError(f"cells without layout (no GDS found): {empty}")
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    labels = sorted({s.text.string for li in ly.layer_indexes() for s in ly.cell(top).shapes(li).each()
                     if s.is_text()})
    return {"gds": str(out), "cells": ly.cells(), "top_labels": labels,
            "bbox_um": [ly.cell(top).dbbox().width(), ly.cell(top).dbbox().height()]}


def differing_cells(a: Path, b: Path, names: list[str]) -> list[str]:
    """The cells of ``names`` whose shapes differ between GDS files ``a`` and ``b`` (or that one
    of them lacks)."""
    def shapes(ly, name):
        c = ly.cell(name)
        if c is None:
            return None
        out = set()
        for li in ly.layer_indexes():
            inf = ly.get_info(li)
            for s in c.shapes(li).each():
                out.add((inf.layer, inf.datatype, str(s.polygon) if not s.is_text() else str(s.text)))
        return out
    la, lb = db.Layout(), db.Layout()
    la.read(str(a))
    lb.read(str(b))
    return [n for n in names if shapes(la, n) is None or shapes(la, n) != shapes(lb, n)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--def", dest="def_path", type=Path, required=True)
    ap.add_argument("--lef", type=Path, action="append", required=True)
    ap.add_argument("--gds", type=Path, action="append", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    print(merge(a.def_path, a.lef, a.gds, a.top, a.out))


if __name__ == "__main__":
    main()
