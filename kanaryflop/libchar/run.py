"""Characterise the library for its Liberty views: extraction, one ngspice session per corner.

``characterise(cells, corners, jobs)`` returns, per corner, a JSON-able dict (Liberty units: ns,
pF, pJ, nW)::

    {"corner", "vdd", "temp", "instances", "ngspice_seconds",
     "cells": {cell: {"area", "footprint", "drive", "inputs", "outputs", "function",
                      "index_1" (slews), "index_2" (loads), "max_capacitance",
                      "arcs": [{"kind", "pin", "related", "sense", "tables": {...}}],
                      "pins": {pin: {"capacitance", "rise_capacitance", ...}},
                      "leakage": [{"state", "power"}]}}}

The result is cached in build/libchar/<corner>.json under a key hashing everything it depends on:
each cell's extracted netlist (itself re-extracted whenever the cell's GDS changes), the
characterisation code (this package), the model library path and the corner. An unchanged input
reuses the stored result; a changed one re-simulates. ``KANARYFLOP_LIBCHAR_NOCACHE=1`` forces
re-simulation.

``kanaryflop bench-liberty`` re-simulates (no cache) and prints the figures CI needs: simulation
instances, ngspice sessions, wall time, and seconds per cell per corner.
"""
from __future__ import annotations

import contextlib
import fcntl
import hashlib
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kanaryflop import library
from kanaryflop.tech import sky130 as tech

from . import arcs as arcs_mod
from . import capacitance, combinational, grid, leakage
from .deck import Deck

WORK = library.BUILD / "libchar"
LIBERTY_CORNERS = ("tt", "ss", "ff")
CODE_DIR = Path(__file__).resolve().parent


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def _sha(*parts: bytes) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(hashlib.sha256(p).digest())
    return h.hexdigest()


def code_hash() -> str:
    return _sha(*(p.read_bytes() for p in sorted(CODE_DIR.glob("*.py"))))


# --- per-cell inputs -------------------------------------------------------------------------

def cell_gds(cell: str, cells_dir: Path = library.CELLS_DIR) -> Path:
    gds = Path(cells_dir) / cell / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} missing: run `kanaryflop build` first")
    return gds


def extracted(cell: str, cells_dir: Path = library.CELLS_DIR) -> Path:
    """The cell's R+C netlist (pex_sim.extract on the GDS with body labels), re-extracted only
    when the GDS changed."""
    from kanaryflop.verify.lvs import add_body_labels
    from kanaryflop.verify.pex_sim import extract
    gds = cell_gds(cell, cells_dir)
    key = _sha(gds.read_bytes())
    d = (WORK / "extract" / cell).resolve()
    net = d / f"{cell}.rc.spice"
    stamp = d / "gds.sha256"
    if net.exists() and stamp.exists() and stamp.read_text() == key:
        return net
    d.mkdir(parents=True, exist_ok=True)
    lab = d / f"{cell}.gds"
    add_body_labels(gds.resolve(), cell, lab)
    out = extract(lab, cell, d, "rc")
    if not out.exists():
        raise RuntimeError(f"{cell}: Magic wrote no R+C netlist (see {d})")
    stamp.write_text(key)
    return out


def cell_area(gds: Path, cell: str) -> float:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    b = db.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["prbndry"]))).bbox()
    return round(b.width() * b.height() / 1e6, 4)


def footprint(cell: str) -> str:
    return cell.rsplit("_", 1)[0]


# --- one corner --------------------------------------------------------------------------------

def plan_cell(deck: Deck, cell: str, topo) -> dict:
    drive = grid.drive_of(cell)
    slews, loads = grid.slews(), grid.loads(drive)
    if not arcs_mod.is_combinational(topo):
        raise NotImplementedError(f"{cell}: sequential characterisation is not written yet")
    return {
        "slews": slews, "loads": loads,
        "arcs": [combinational.plan_arc(deck, cell, topo.inputs, a, slews, loads)
                 for a in arcs_mod.arcs(topo)],
        "caps": capacitance.plan(deck, topo, loads[0]),
        "leak": leakage.plan(deck, topo),
    }


def collect_cell(plan: dict, got: dict, deck: Deck) -> dict:
    vdd = deck.vdd
    return {
        "index_1": plan["slews"], "index_2": plan["loads"], "max_capacitance": plan["loads"][-1],
        "arcs": [combinational.collect_arc(p, got) for p in plan["arcs"]],
        "pins": capacitance.collect(plan["caps"], got, vdd),
        "leakage": leakage.collect(plan["leak"], got, vdd, deck),
    }


def run_corner(corner: str, cells: dict[str, dict], work: Path) -> dict:
    """One deck, one ngspice session: every cell's every point at this corner."""
    deck = Deck(corner, title=f"{tech.LIBRARY} Liberty characterisation")
    plans = {}
    for cell, info in cells.items():
        topo = info["topology"]
        deck.add_cell(cell, info["netlist"], topo.inputs, topo.outputs)
        plans[cell] = plan_cell(deck, cell, topo)
    got, dt = deck.run(work / corner)
    out = {"corner": corner, "vdd": deck.vdd, "temp": tech.CORNER_TEMPS[corner],
           "instances": deck.n, "measurements": len(deck.meas), "ngspice_seconds": round(dt, 2),
           "operating_point": deck.op, "leakage_from": leakage.source(deck), "cells": {}}
    for cell, info in cells.items():
        topo = info["topology"]
        out["cells"][cell] = {
            "area": info["area"], "footprint": footprint(cell), "drive": grid.drive_of(cell),
            "inputs": topo.inputs, "outputs": topo.outputs, "function": topo.function,
            **collect_cell(plans[cell], got, deck)}
    return out


def cell_inputs(names: list[str] | None = None, cells_dir: Path = library.CELLS_DIR) -> dict:
    names = names or [c.name for c in library.cells()]
    out = {}
    for n in names:
        gds = cell_gds(n, cells_dir)
        out[n] = {"topology": library.topology(n), "netlist": extracted(n, cells_dir),
                  "area": cell_area(gds, n)}
    return out


def cache_key(corner: str, cells: dict) -> str:
    parts = [corner.encode(), str(tech.NGSPICE_LIB).encode(), code_hash().encode()]
    for n, info in cells.items():
        parts += [n.encode(), Path(info["netlist"]).read_bytes(),
                  json.dumps([info["area"], info["topology"].function,
                              info["topology"].inputs, info["topology"].outputs]).encode()]
    return _sha(*parts)


@contextlib.contextmanager
def locked(path: Path):
    """An exclusive lock on ``path`` (parallel test workers share build/libchar/)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def characterise(names: list[str] | None = None, corners=LIBERTY_CORNERS, jobs: int = 3,
                 use_cache: bool = True, work: Path = WORK) -> dict[str, dict]:
    """corner -> characterisation (see the module docstring)."""
    work = Path(work).resolve()
    with locked(work / "lock"):
        return _characterise(names, corners, jobs, use_cache, work)


def _characterise(names, corners, jobs, use_cache, work) -> dict[str, dict]:
    use_cache = use_cache and not os.environ.get("KANARYFLOP_LIBCHAR_NOCACHE")
    work.mkdir(parents=True, exist_ok=True)
    with locked(WORK / "extract.lock"):
        cells = cell_inputs(names)
    results, todo = {}, []
    for c in corners:
        key = cache_key(c, cells)
        f = work / f"{c}.json"
        if use_cache and f.exists():
            data = json.loads(f.read_text())
            if data.get("key") == key:
                results[c] = data
                continue
        todo.append((c, key, f))

    def one(item):
        c, key, f = item
        t = time.time()
        log(f"libchar: {c}: simulating {len(cells)} cells in one ngspice session")
        res = run_corner(c, cells, work)
        res["key"] = key
        f.write_text(json.dumps(res, indent=1))
        log(f"libchar: {c}: {res['instances']} instances in {time.time() - t:.1f} s")
        return c, res

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for c, res in ex.map(one, todo):
            results[c] = res
    return {c: results[c] for c in corners}


# --- benchmark -----------------------------------------------------------------------------------

def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="cells (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=len(LIBERTY_CORNERS),
                        help="corners simulated in parallel")
    parser.add_argument("--corners", nargs="+", default=list(LIBERTY_CORNERS))


def run(args) -> int:
    t0 = time.time()
    res = characterise(args.cells or None, tuple(args.corners), args.jobs, use_cache=False,
                       work=WORK / "bench")
    wall = time.time() - t0
    n_cells = len(next(iter(res.values()))["cells"])
    sims = sum(r["instances"] for r in res.values())
    ng = sum(r["ngspice_seconds"] for r in res.values())
    print(f"bench-liberty: {n_cells} cells x {len(res)} corners, {len(res)} ngspice sessions "
          f"(-j {args.jobs}), {sims} simulated instances "
          f"({sims // max(1, n_cells * len(res))} per cell per corner), "
          f"{sum(r['measurements'] for r in res.values())} measurements")
    for c, r in res.items():
        print(f"  {c}: {r['instances']} instances, ngspice {r['ngspice_seconds']:.1f} s")
    print(f"  wall {wall:.1f} s; ngspice time per cell per corner "
          f"{ng / (n_cells * len(res)):.1f} s; wall per cell per corner "
          f"{wall / (n_cells * len(res)):.1f} s")
    return 0
