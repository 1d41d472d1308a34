"""Shared pieces of the sign-off checks: paths, check results, running tools, reading GDS."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from kanaryflop.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
CELLS_DIR = BUILD / "cells"
SIGNOFF_BUILD = BUILD / "signoff"
REPORTS = ROOT / "reports" / "signoff"


@dataclass
class CheckResult:
    """Outcome of one check of one cell. ``passed`` is False on any violation or tool failure."""
    check: str
    passed: bool
    seconds: float = 0.0
    summary: str = ""
    details: dict = field(default_factory=dict)

    def to_json(self) -> dict:
        return asdict(self)


@dataclass
class CellInputs:
    """Where a cell's views are: its GDS and its reference schematic (LVS)."""
    cell: str
    gds: Path
    spice: Path

    @classmethod
    def from_build(cls, cell: str, cells_dir: Path = CELLS_DIR) -> "CellInputs":
        d = Path(cells_dir) / cell
        return cls(cell, d / f"{cell}.gds", d / f"{cell}.spice")


def workdir(cell: str, check: str, base: Path = SIGNOFF_BUILD) -> Path:
    """A clean scratch directory build/signoff/<cell>/<check>/."""
    d = Path(base) / cell / check
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def run_tool(cmd: list[str], cwd: Path, log: str, timeout: float = 600,
             env: dict | None = None) -> subprocess.CompletedProcess:
    """Run an external tool, stdout+stderr to ``cwd/log``; never raises on a non-zero exit."""
    e = dict(os.environ)
    e.setdefault("OMP_NUM_THREADS", "1")
    if env:
        e.update(env)
    p = subprocess.run(cmd, cwd=cwd, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    (Path(cwd) / log).write_text(p.stdout)
    return p


def magic(script: Path, cwd: Path, log: str = "magic.log", timeout: float = 600):
    """Magic in batch mode with the kit's rc file (shared/notes/signoff-tools.md)."""
    return run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC), str(Path(script).resolve())],
                    cwd, log, timeout)


class Timer:
    def __enter__(self):
        self.t0 = time.perf_counter()
        return self

    def __exit__(self, *exc):
        self.seconds = time.perf_counter() - self.t0


class LayoutError(ValueError):
    """A layout a check cannot be run on: the GDS is missing or does not read whole, it holds no
    cell of the name asked for, or that cell has no shapes."""


def layout_cell(gds: Path, cell: str) -> dict:
    """The named cell of a GDS, refused (:class:`LayoutError`) unless gdstk reads the whole file,
    the file holds the cell and the cell, flattened, has polygons: a check run on a name the file
    does not hold would otherwise see an empty cell (Magic's ``load`` creates one) and find no
    error in it. Returns the flattened polygon count and the bounding box in um (labels included,
    as Magic's and KLayout's are)."""
    import gdstk
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"{gds}: no such GDS file")
    try:
        lib = gdstk.read_gds(str(gds), unit=1e-6)
    except (OSError, RuntimeError) as e:
        raise LayoutError(f"{gds}: gdstk cannot read it ({e})") from None
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise LayoutError(f"{gds}: no cell {cell} (the file holds {len(cells)} cells: "
                          f"{sorted(cells)[:5]}{' ...' if len(cells) > 5 else ''})")
    n = len(cells[cell].get_polygons())
    bbox = cells[cell].bounding_box()
    if not n or bbox is None:
        raise LayoutError(f"{gds}: cell {cell} has no shapes (flattened: {n} polygons)")
    (x0, y0), (x1, y1) = bbox
    return {"polygons": n, "bbox_um": [x0, y0, x1, y1]}


def top_cell_name(gds: Path) -> str:
    import gdstk
    names = [c.name for c in gdstk.read_gds(str(gds)).top_level()]
    if len(names) != 1:
        raise ValueError(f"{gds}: expected one top cell, found {names}")
    return names[0]
