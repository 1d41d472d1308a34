"""The library: which cells exist (from the specs), and building each one's schematic and layout.

``kanaryflop build`` writes, per cell, into build/cells/<cell>/: <cell>.spice (the schematic from
the family's topology, used by LVS and the CDL), <cell>.gds (from the family's layout on the
dense template) and <cell>.mag (read back from the GDS by Magic).
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kanaryflop import sizing, spec
import inspect

from kanaryflop.cells import errlatch, or4, razor
from kanaryflop.tech import sky130 as tech

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS_DIR = BUILD / "cells"

# function -> generator module (one per cell family, parameterised by drive)
FAMILIES = {"error_or4": or4, "sticky_error_latch": errlatch, "razor_ff": razor}
# Families whose generator builds, routes and passes LVS but whose cells do not yet pass the
# whole sign-off harness (README, Status): built and checked on request, never part of the
# library (its views, its block, `make cells`) until they do.
CANDIDATES: dict = {}


@dataclass(frozen=True)
class CellRef:
    name: str
    function: str
    drive: str
    spec: spec.CellSpec


def _family(function: str):
    return FAMILIES.get(function) or CANDIDATES.get(function)


def cells(spec_paths=None, candidates: bool = False) -> list[CellRef]:
    """Every cell the specs ask for whose family has a generator, in spec order (with
    ``candidates``, also the cells of CANDIDATES families)."""
    out = []
    fams = {**FAMILIES, **CANDIDATES} if candidates else FAMILIES
    for sp in spec.load_specs(spec_paths):
        fam = fams.get(sp.function)
        if fam is None:
            continue
        for d in sp.drives:
            if d in getattr(fam, "NOT_YET", {}) and not candidates:
                continue
            out.append(CellRef(fam.cell_name(d), sp.function, d, sp))
    return out


def missing_drives(spec_paths=None) -> dict[str, str]:
    """Cells the specs ask for that the library does not have yet, with the reason (a
    family's NOT_YET): reported, never silently dropped."""
    out = {}
    for sp in spec.load_specs(spec_paths):
        fam = FAMILIES.get(sp.function)
        for d, why in (getattr(fam, "NOT_YET", {}) if fam else {}).items():
            if d in sp.drives:
                out[fam.cell_name(d)] = why
    return out


def unbuilt_families(spec_paths=None) -> list[str]:
    return sorted({sp.function for sp in spec.load_specs(spec_paths)} - set(FAMILIES))


def target_sites(cell: str) -> int | None:
    """The widest the cell's family means it to be, in sites (its TARGET_SITES), if it says."""
    ref = find(cell)
    return getattr(_family(ref.function), "TARGET_SITES", {}).get(ref.drive)


def find(cell: str) -> CellRef:
    known = cells(candidates=True)
    for c in known:
        if c.name == cell:
            return c
    raise KeyError(f"no cell {cell!r} in the specs (known: {[c.name for c in known]})")


def _sizing_args(ref: CellRef) -> dict:
    pair = ref.spec.devices["logic"]
    r = sizing.pn_ratio(corner="tt", supply=1.8, pair=pair.key)
    fam = _family(ref.function)
    if hasattr(fam, "pullup_positions"):
        # per input, the positions it takes in the parallel pull-up chains; balance the mean
        ks = [sizing.parallel_chain_factor(pair.pull_up, 4, pos) for pos in fam.pullup_positions()]
        k4 = sum(ks) / len(ks)
    else:
        k4 = sizing.stack_factor(pair.pull_up, 4, corner="tt", supply=1.8)
    return {"r": r, "k4": k4, "pfet": pair.pull_up, "nfet": pair.pull_down}


def _call(fn, drive: str, args: dict):
    """Call a family's topology/layout with the sizing arguments it takes."""
    params = inspect.signature(fn).parameters
    return fn(drive, **{k: v for k, v in args.items() if k in params})


def topology(cell: str):
    ref = find(cell)
    fam = _family(ref.function)
    return _call(fam.topology, ref.drive, _sizing_args(ref))


def layout(cell: str):
    """The cell's layout on the dense template (its family's ``layout``), not yet drawn."""
    ref = find(cell)
    return _call(_family(ref.function).layout, ref.drive, _sizing_args(ref))


def build_cell(cell: str, outdir: Path | None = None) -> Path:
    """Write the cell's schematic, GDS and .mag into outdir (default build/cells/<cell>)."""
    ref = find(cell)
    fam = _family(ref.function)
    args = _sizing_args(ref)
    outdir = Path(outdir or CELLS_DIR / cell)
    tmp = outdir.with_name(outdir.name + ".tmp")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    (tmp / f"{cell}.spice").write_text(_call(fam.topology, ref.drive, args).spice())
    shapes = layout(cell).realise()
    shapes.write_gds(tmp / f"{cell}.gds", cell)
    write_mag(tmp / f"{cell}.gds", cell, tmp)
    shutil.rmtree(outdir, ignore_errors=True)
    tmp.rename(outdir)
    return outdir


def write_mag(gds: Path, cell: str, outdir: Path) -> Path:
    """Magic reads the GDS and writes <cell>.mag beside it."""
    script = outdir / "write_mag.tcl"
    script.write_text(f"gds read {gds.resolve()}\nload {cell}\nsave {(outdir / cell).resolve()}\n"
                      "quit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC), str(script)],
                       cwd=outdir, capture_output=True, text=True, timeout=300)
    mag = outdir / f"{cell}.mag"
    if not mag.exists():
        raise RuntimeError(f"magic wrote no {mag}:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    script.unlink()
    return mag


def _build_one(args):
    cell, outdir = args
    t = time.time()
    build_cell(cell, outdir)
    return cell, time.time() - t


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)


def run(args) -> int:
    names = args.cells or [c.name for c in cells()]
    base = CELLS_DIR
    missing = unbuilt_families()
    if missing and not args.cells:
        print(f"kanaryflop build: no generator yet for: {', '.join(missing)}", file=sys.stderr)
    jobs = [(n, base / n) for n in names]
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        for i, (cell, dt) in enumerate(ex.map(_build_one, jobs), 1):
            print(f"[{i}/{len(jobs)}] built {cell} in {dt:.1f} s", file=sys.stderr)
    print(f"kanaryflop build: {len(jobs)} cells in {time.time() - t0:.1f} s -> {base}")
    return 0
