"""Write the committed library views under lib/ from the built cells.

lib/kanaryflop.lef: the SITE and every cell's MACRO, read from build/cells/<cell>/<cell>.gds.
lib/kanaryflop.cdl: every cell's schematic (the same netlist LVS compares against).
"""
from __future__ import annotations

import sys
from pathlib import Path

from kanaryflop import library
from kanaryflop.tech import sky130 as tech
from kanaryflop.views import lef

LIB = library.ROOT / "lib"


def render(cells_dir: Path = library.CELLS_DIR) -> dict[str, str]:
    """The text of every view, keyed by file name under lib/."""
    macros, cdl = [], [f"* {tech.LIBRARY}: cell schematics (written from each family's topology)\n"]
    for ref in library.cells():
        d = cells_dir / ref.name
        gds = d / f"{ref.name}.gds"
        if not gds.exists():
            raise FileNotFoundError(f"{gds} missing: run `kanaryflop build` first")
        topo = library.topology(ref.name)
        macros.append(lef.cell_lef(gds, ref.name, topo.inputs, topo.outputs))
        cdl.append(topo.spice())
    return {f"{tech.LIBRARY}.lef": lef.library_lef(macros), f"{tech.LIBRARY}.cdl": "\n".join(cdl)}


def add_arguments(parser) -> None:
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed files instead of writing them")


def run(args) -> int:
    views = render()
    bad = []
    for name, text in views.items():
        path = LIB / name
        if args.check:
            if not path.exists() or path.read_text() != text:
                bad.append(name)
        else:
            LIB.mkdir(exist_ok=True)
            path.write_text(text)
            print(f"wrote {path.relative_to(library.ROOT)}")
    if bad:
        print(f"kanaryflop views: committed views differ from the regenerated ones: {bad}",
              file=sys.stderr)
        return 1
    return 0
