"""Write the committed library views under lib/ from the built cells.

lib/kanaryflop.lef: the SITE and every cell's MACRO, read from build/cells/<cell>/<cell>.gds.
lib/kanaryflop.cdl: every cell's schematic (the same netlist LVS compares against).
lib/kanaryflop__<corner>.lib: Liberty per corner (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95), from
    kanaryflop.libchar's ngspice runs on the R+C extracted layouts (rendered from the stored
    characterisation while its inputs are unchanged, below).
lib/kanaryflop.v: behavioural Verilog with specify delays from the tt Liberty.
lib/libchar/<corner>.json: the characterisation the Liberty is rendered from, keyed by its inputs
    (kanaryflop.libchar.run: a key that is the current inputs' is used instead of simulating).
"""
from __future__ import annotations

import sys
from pathlib import Path

from kanaryflop import library
from kanaryflop.tech import sky130 as tech
from kanaryflop.views import lef, liberty, verilog

LIB = library.ROOT / "lib"


def timing_views(jobs: int | None = None, use_cache: bool = True) -> dict[str, str]:
    """The Liberty files, the Verilog models and the characterisation database, keyed by file
    name under lib/."""
    from kanaryflop.libchar import run as libchar
    res = libchar.characterise(corners=libchar.LIBERTY_CORNERS, jobs=jobs, use_cache=use_cache)
    return from_results(res)


def from_results(res: dict[str, dict]) -> dict[str, str]:
    """The timing views of a characterisation (corner -> result), keyed by file name under lib/."""
    from kanaryflop.libchar import run as libchar
    out = {liberty.file_name(c): liberty.render(r) for c, r in res.items()}
    out[verilog.file_name()] = verilog.render(res["tt"], out[liberty.file_name("tt")])
    for c, r in res.items():
        out[db_name(c)] = libchar.db_text(r)
    return out


def db_name(corner: str) -> str:
    """The committed characterisation of ``corner``, relative to lib/ (libchar.run.DB)."""
    from kanaryflop.libchar import run as libchar
    return str((libchar.DB / f"{corner}.json").relative_to(LIB))


def cdl_name() -> str:
    return f"{tech.LIBRARY}.cdl"


def cdl() -> str:
    """lib/kanaryflop.cdl: every library cell's schematic, from its family's topology (the text
    ``kanaryflop build`` writes as build/cells/<cell>/<cell>.spice, which the cell's LVS compares
    with its layout; the block's LVS reads this file)."""
    return "\n".join([f"* {tech.LIBRARY}: cell schematics (written from each family's topology)\n",
                      *(library.topology(ref.name).spice() for ref in library.cells())])


def render(cells_dir: Path = library.CELLS_DIR, jobs: int | None = None) -> dict[str, str]:
    """The text of every view, keyed by file name under lib/."""
    macros = []
    for ref in library.cells():
        d = cells_dir / ref.name
        gds = d / f"{ref.name}.gds"
        if not gds.exists():
            raise FileNotFoundError(f"{gds} missing: run `kanaryflop build` first")
        topo = library.topology(ref.name)
        macros.append(lef.cell_lef(gds, ref.name, topo.inputs, topo.outputs))
    return {f"{tech.LIBRARY}.lef": lef.library_lef(macros), cdl_name(): cdl(),
            **timing_views(jobs)}


def add_arguments(parser) -> None:
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed files instead of writing them")
    parser.add_argument("-j", "--jobs", type=int, default=None,
                        help="ngspice processes at a time when the characterisation must be run "
                             "(default: the cores this process may run on)")


def differs(path: Path, text: str) -> bool:
    """Whether the committed file at ``path`` is not ``text``, byte for byte (or is missing)."""
    return not path.exists() or path.read_bytes() != text.encode()


def run(args) -> int:
    views = render(jobs=args.jobs)
    bad = []
    for name, text in views.items():
        path = LIB / name
        if args.check:
            if differs(path, text):
                bad.append(name)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(f"wrote {path.relative_to(library.ROOT)}")
    if bad:
        print(f"kanaryflop views: committed views differ from the regenerated ones: {bad}",
              file=sys.stderr)
        return 1
    return 0
