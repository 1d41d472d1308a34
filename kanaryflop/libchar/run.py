"""Characterise the library for its Liberty views: extraction, then every probe of every cell at
every corner as its own single-instance ngspice run, ``jobs`` runs at a time (:mod:`.runner`).

``characterise(cells, corners, jobs)`` returns, per corner, a JSON-able dict (Liberty units: ns,
pF, pJ, nW)::

    {"corner", "vdd", "temp", "instances", "ngspice_seconds",
     "cells": {cell: {"area", "footprint", "drive", "inputs", "outputs", "function",
                      "index_1" (slews), "index_2" (loads), "max_capacitance",
                      "arcs": [{"kind", "pin", "related", "sense", "tables": {...}}],
                      "pins": {pin: {"capacitance", "rise_capacitance", ...}},
                      "leakage": [{"state", "power"}]}}}

The result is keyed by everything it depends on (:func:`cache_key`): each cell's extracted
netlist (itself re-extracted whenever the cell's GDS changes), name, area, function and pins, the
code it is computed by (this package, kanaryflop.tech and kanaryflop.schematic: :func:`code_hash`),
the kit's model text of the corner (its ``.lib`` section, includes expanded), the axes and the
corner. A result is stored under build/libchar/<corner>.json, and the library's own is committed
as lib/libchar/<corner>.json (the characterisation database, written by ``kanaryflop views``
beside the Liberty it renders to, without the run's own timings: :func:`db_text`). A stored
result whose key is the current inputs' is used as it is; any changed input re-simulates.
``KANARYFLOP_NOCACHE=1`` forces re-simulation. :func:`stored` reads the stored results
without ever simulating (the tests: a committed database that is not the current inputs' is
an error, :class:`Stale`, not a 20-minute run).

``kanaryflop bench-liberty`` re-simulates (no cache) and prints the figures CI needs: the
simulations (one instance each: table points, pins, leakage states, constraint search
evaluations), the ngspice processes at a time, wall time, and seconds per cell per corner.
"""
from __future__ import annotations

import contextlib
import fcntl
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kanaryflop import keys, library
from kanaryflop.tech import sky130 as tech

from . import cell_arcs
from . import capacitance, combinational, constraint, grid, leakage, runner, sequential, setclear
from .deck import Deck

WORK = library.BUILD / "libchar"
DB = library.ROOT / "lib" / "libchar"      # the committed characterisation (views.writer)
LIBERTY_CORNERS = ("tt", "ss", "ff")
# the packages whose code the results depend on: this one, the process facts (corners, supplies,
# temperatures, the model library), the cells' topologies
KEY_CODE = ("libchar", "tech", "schematic")
VOLATILE = ("ngspice_seconds",)            # a run's own timing: not in the committed database


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def _sha(*parts: bytes) -> str:
    return keys.sha(*parts)


def code_hash() -> str:
    """Every source file of KEY_CODE, with its path under the package."""
    return keys.code(*KEY_CODE)


def model_hash(corner: str) -> str:
    """The kit's model text of ``corner`` (its ``.lib`` section with every include expanded)."""
    return keys.models(corner)


# --- per-cell inputs -------------------------------------------------------------------------

def cell_gds(cell: str, cells_dir: Path = library.CELLS_DIR) -> Path:
    gds = Path(cells_dir) / cell / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} missing: run `kanaryflop build` first")
    return gds


def extracted(cell: str, cells_dir: Path = library.CELLS_DIR) -> Path:
    """The cell's R+C netlist (pex_sim.extract on the GDS with body labels), re-extracted only
    when the GDS changed. Test workers and benches share build/libchar/extract/: one of them at
    a time checks and (re)writes it."""
    with locked(WORK / "extract.lock"):
        return _extracted(cell, cells_dir)


def _extracted(cell: str, cells_dir: Path) -> Path:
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


# Families whose layout does not exist yet: characterised on their schematic netlist (no
# parasitics) until the cell is registered in the library and has a GDS; then cell_inputs()
# takes the R+C extracted netlist like every other cell. The Liberty says which it was.
# A library cell is characterised on its schematic only when asked (``schematic``: a topology
# whose layout is still being redrawn, so that its GDS and extraction do not match it).
PENDING = {"razor_": "kanaryflop.cells.razor"}


def pending_module(cell: str):
    import importlib
    short = cell.removeprefix(f"{tech.LIBRARY}__")
    for prefix, mod in PENDING.items():
        if short.startswith(prefix):
            return importlib.import_module(mod)
    return None


def _library_names() -> set[str]:
    return {c.name for c in library.cells()}


def schematic_input(cell: str) -> dict:
    """topology, netlist (the schematic, written to build/libchar/schematic/), area for a cell
    on its schematic netlist: a library cell's own topology (:func:`library.topology`, the
    netlist LVS compares against) and the area of its built GDS; a cell of a family without
    layout yet, its generator's topology and the frame its layout would take."""
    if cell in _library_names():
        topo = library.topology(cell)
        gds = library.CELLS_DIR / cell / f"{cell}.gds"
        if gds.exists():
            area = cell_area(gds, cell)
        else:
            lay = library.layout(cell)
            area = round(lay.width(lay.solve_columns()) * tech.CELL_H / 1e6, 4)
        return {"topology": topo, "netlist": _write_schematic(cell, topo.spice()), "area": area,
                "netlist_kind": "schematic"}
    from kanaryflop import sizing
    mod = pending_module(cell)
    if mod is None:
        raise KeyError(f"{cell}: not in the library and no pending family generator")
    drive = next(d for d in mod.DRIVES if mod.cell_name(d) == cell)
    pfet, nfet = "pfet_01v8", "nfet_01v8"
    r = sizing.pn_ratio(corner="tt", supply=1.8, pair=f"{pfet}/{nfet}")
    topo = mod.topology(drive, r, pfet=pfet, nfet=nfet)
    net = _write_schematic(cell, topo.spice())
    gds = library.CELLS_DIR / cell / f"{cell}.gds"
    if gds.exists():
        area = cell_area(gds, cell)
    else:   # not built yet: the frame its layout takes
        lay = mod.layout(drive, r, pfet=pfet, nfet=nfet)
        area = round(lay.width(lay.solve_columns()) * tech.CELL_H / 1e6, 4)
    return {"topology": topo, "netlist": net, "area": area, "netlist_kind": "schematic"}


def _write_schematic(cell: str, text: str) -> Path:
    """build/libchar/schematic/<cell>.spice, rewritten only when the text changed."""
    d = (WORK / "schematic").resolve()
    d.mkdir(parents=True, exist_ok=True)
    net = d / f"{cell}.spice"
    if not net.exists() or net.read_text() != text:
        net.write_text(text)
    return net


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

def plan_cell(deck: Deck, cell: str, topo, axes: dict | None = None) -> dict:
    drive = grid.drive_of(cell)
    axes = axes or {}
    slews = axes.get("slews") or grid.slews()
    loads = [grid.sig4(x * drive) for x in axes["loads_x1"]] if axes.get("loads_x1") \
        else grid.loads(drive)
    if topo.sequential:
        return {
            "sequential": True, "slews": slews, "loads": loads,
            "tables": sequential.plan_tables(deck, cell, topo, slews, loads),
            "pins": sequential.plan_pins(deck, cell, topo, slews, loads[0]),
            "leak": sequential.plan_leakage(deck, cell, topo),
        }
    return {
        "slews": slews, "loads": loads,
        "arcs": [combinational.plan_arc(deck, cell, topo.inputs, a, slews, loads)
                 for a in cell_arcs.arcs(topo)],
        "caps": capacitance.plan(deck, topo, loads[0]),
        "leak": leakage.plan(deck, topo),
    }


def collect_cell(plan: dict, got: dict, deck: Deck) -> dict:
    vdd = deck.vdd
    if plan.get("sequential"):
        return {
            "index_1": plan["slews"], "index_2": plan["loads"],
            "max_capacitance": plan["loads"][-1],
            "arcs": sequential.collect_tables(plan["tables"], got),
            "pins": sequential.collect_pins(plan["pins"], got, vdd),
            "leakage": sequential.collect_leakage(plan["leak"], got, vdd),
        }
    return {
        "index_1": plan["slews"], "index_2": plan["loads"], "max_capacitance": plan["loads"][-1],
        "arcs": [combinational.collect_arc(p, got) for p in plan["arcs"]],
        "pins": capacitance.collect(plan["caps"], got, vdd),
        "leakage": leakage.collect(plan["leak"], got, vdd, deck),
    }


def run_corner(corner: str, cells: dict[str, dict], work: Path, axes: dict | None = None,
               pool: runner.Pool | None = None) -> dict:
    """Every table point, pin and leakage probe of every cell at this corner, each its own
    ngspice run of one instance (:mod:`.runner`), and for sequential cells the constraint
    searches (:mod:`.constraint`), all run by ``pool`` (default: one of :func:`runner.
    default_jobs` processes). Static set/clear latches are planned by :mod:`.setclear`."""
    if pool is None:
        with runner.Pool() as own:
            return run_corner(corner, cells, work, axes, own)
    axes = axes or {}
    latches = {c: i for c, i in cells.items() if setclear.handles(i["topology"])}
    rest = {c: i for c, i in cells.items() if c not in latches}
    if rest:
        out = _run_deck(corner, rest, work, axes, pool)
    else:
        out = {"corner": corner, "vdd": tech.CORNER_VDD[corner],
               "temp": tech.CORNER_TEMPS[corner], "instances": 0, "measurements": 0,
               "ngspice_seconds": 0.0, "cells": {}}
    if latches:
        slews = axes.get("slews") or grid.slews()

        def loads_of(cell):
            d = grid.drive_of(cell)
            return ([grid.sig4(x * d) for x in axes["loads_x1"]] if axes.get("loads_x1")
                    else grid.loads(d))

        got, fig = setclear.run_corner(corner, latches, slews, loads_of,
                                       work / f"{corner}_setclear",
                                       axes.get("constraint_slews"), pool,
                                       axes.get("pulse_slews"))
        for cell, c in got.items():
            c["footprint"] = footprint(cell)
        out["cells"].update(got)
        out["instances"] += fig["instances"]
        out["measurements"] += fig["measurements"]
        out["ngspice_seconds"] = round(out["ngspice_seconds"] + fig["ngspice_seconds"], 2)
        out["setclear_sessions"] = 1      # the latches were characterised by .setclear
        out["constraint_searches"] = out.get("constraint_searches", 0) + fig["constraint_searches"]
        out["constraint_runs"] = out.get("constraint_runs", 0) + fig["constraint_runs"]
    out["cells"] = {c: out["cells"][c] for c in cells}
    return out


def _run_deck(corner: str, cells: dict[str, dict], work: Path, axes: dict,
              pool: runner.Pool) -> dict:
    deck = Deck(corner, title=f"{tech.LIBRARY} Liberty characterisation")
    seq = [c for c, i in cells.items() if i["topology"].sequential]
    plans = {}
    for cell, info in cells.items():
        topo = info["topology"]
        deck.add_cell(cell, info["netlist"], topo.inputs, topo.outputs)
        plans[cell] = plan_cell(deck, cell, topo, axes)
    # each instance runs as long as its own cell needs: a combinational cell's runs must not
    # lengthen when a flip-flop shares the characterisation (the time axis moves its energies
    # and capacitances in the 5th digit, and the Liberty in the 4th: the OR4 characterised
    # alone differed from the OR4 characterised beside the Razors)
    for k, cell in deck.cells.items():
        if cells[cell]["topology"].sequential:
            deck.ends.setdefault(k, sequential.T_END * sequential.NS)
    searches, caxis = [], axes.get("constraint_slews") or constraint.slews()
    paxis = axes.get("pulse_slews") or constraint.pulse_slews()
    # the table runs and the constraint searches share the pool: submit the tables from a
    # helper thread while this one drives the searches
    with ThreadPoolExecutor(max_workers=1) as helper:
        tables = helper.submit(deck.run_each, pool, work / corner)
        runs, cdt, cmeas = (_searches(corner, cells, seq, plans, work, caxis, paxis, pool,
                                      searches)
                            if seq else (0, 0.0, 0))
        got, dt = tables.result()
    out = {"corner": corner, "vdd": deck.vdd, "temp": tech.CORNER_TEMPS[corner],
           "instances": deck.n, "measurements": len(deck.meas),
           "ngspice_seconds": round(dt + cdt, 2),
           "operating_point": deck.op, "leakage_from": leakage.source(deck), "cells": {}}
    if seq:
        out["constraint_searches"] = len(searches)
        out["constraint_runs"] = runs
        out["instances"] += runs
        out["measurements"] += cmeas
    for cell, info in cells.items():
        topo = info["topology"]
        out["cells"][cell] = {
            "area": info["area"], "footprint": footprint(cell), "drive": grid.drive_of(cell),
            "inputs": topo.inputs, "outputs": topo.outputs, "function": topo.function,
            "netlist_kind": info.get("netlist_kind", "rc_extracted"),
            **collect_cell(plans[cell], got, deck)}
        if topo.sequential:
            fam = sequential.family(topo)
            out["cells"][cell].update({
                "sequential": fam.name, "clock": fam.clock, "data": fam.data, "q": fam.q,
                "err": fam.err, "shadow": fam.shadow})
            out["cells"][cell]["arcs"] += constraint.collect(searches, cell, fam, caxis, paxis)
    return out


def _searches(corner, cells, seq, plans, work, caxis, paxis, pool, searches) -> tuple[int, float]:
    cdeck = Deck(corner, title=f"{tech.LIBRARY} constraint searches",
                 t_end=constraint.T_END * constraint.NS)
    for cell in seq:
        info = cells[cell]
        topo = info["topology"]
        cdeck.add_cell(cell, info["netlist"], topo.inputs, topo.outputs)
        searches += constraint.plan(cdeck, cell, topo, plans[cell]["loads"][0], caxis, paxis)
    runs, secs = constraint.search(cdeck, searches, work / f"{corner}_constraints", pool,
                                   axis=caxis, pulse_axis=paxis)
    per = {}
    for m in cdeck.meas:
        k = m.split()[2].split("_", 1)[0]
        per[k] = per.get(k, 0) + 1
    return runs, secs, sum(len(s.history) * per[s.inst] for s in searches)


def pending_input(cell: str, schematic: bool = False,
                  cells_dir: Path = library.CELLS_DIR) -> dict | None:
    """For a cell of a family not yet in the library: its schematic netlist while it has no GDS
    (or when ``schematic`` is asked for), else its R+C extraction like every other cell. For a
    library cell: its schematic netlist when ``schematic`` is asked for, else None (its R+C
    extraction, :func:`cell_inputs`)."""
    if cell in _library_names():
        return schematic_input(cell) if schematic else None
    if pending_module(cell) is None:
        return None
    info = schematic_input(cell)
    gds = Path(cells_dir) / cell / f"{cell}.gds"
    if schematic or not gds.exists():
        return info
    return {**info, "netlist": extracted(cell, cells_dir), "netlist_kind": "rc_extracted"}


def cell_inputs(names: list[str] | None = None, cells_dir: Path = library.CELLS_DIR,
                schematic: bool = False) -> dict:
    names = names or [c.name for c in library.cells()]
    out = {}
    for n in names:
        info = pending_input(n, schematic, cells_dir)
        if info is not None:
            out[n] = info
            continue
        gds = cell_gds(n, cells_dir)
        out[n] = {"topology": library.topology(n), "netlist": extracted(n, cells_dir),
                  "area": cell_area(gds, n)}
    return out


def cache_key(corner: str, cells: dict, axes: dict | None = None) -> str:
    parts = [corner.encode(), json.dumps(axes or {}, sort_keys=True).encode(),
             model_hash(corner).encode(), code_hash().encode()]
    for n, info in cells.items():
        parts += [n.encode(), Path(info["netlist"]).read_bytes(),
                  info.get("netlist_kind", "rc_extracted").encode(),
                  json.dumps([info["area"], info["topology"].function,
                              info["topology"].inputs, info["topology"].outputs]).encode()]
    return _sha(*parts)


def db_text(res: dict) -> str:
    """A corner's result as the committed database holds it: JSON, the run's order of keys and
    cells, without VOLATILE (what changes run to run although the results do not)."""
    return json.dumps({k: v for k, v in res.items() if k not in VOLATILE}, indent=1) + "\n"


class Stale(RuntimeError):
    """No stored result is the current inputs' (the message names the corner, the file and
    what to run)."""


def _stored(corner: str, key: str, work: Path) -> dict | None:
    """The stored result of ``corner`` under ``key``: build/'s, else the committed database's."""
    for f in (Path(work) / f"{corner}.json", DB / f"{corner}.json"):
        if f.exists():
            data = json.loads(f.read_text())
            if data.get("key") == key:
                return data
    return None


def _shown(path: Path) -> str:
    try:
        return str(Path(path).relative_to(library.ROOT))
    except ValueError:
        return str(path)


def stored(corners=LIBERTY_CORNERS, names: list[str] | None = None) -> dict[str, dict]:
    """corner -> the stored result of the library's cells (as :func:`characterise` would return
    it), never simulating: :class:`Stale` if a corner's inputs changed since it was stored."""
    cells = cell_inputs(names)
    out = {}
    for c in corners:
        key = cache_key(c, cells)
        data = _stored(c, key, WORK)
        if data is None:
            f = DB / f"{c}.json"
            had = json.loads(f.read_text()).get("key") if f.exists() else None
            raise Stale(f"{_shown(f)}: "
                        + (f"key {had[:12]} is not the current inputs' {key[:12]}" if had
                           else "missing")
                        + " (a cell's extraction, the characterisation code or the kit's "
                          "models changed): run `make views` and commit lib/")
        out[c] = data
    return out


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


def characterise(names: list[str] | None = None, corners=LIBERTY_CORNERS, jobs: int | None = None,
                 use_cache: bool = True, work: Path = WORK,
                 axes: dict | None = None, schematic: bool = False) -> dict[str, dict]:
    """corner -> characterisation (see the module docstring). ``axes`` overrides the table axes
    (keys "slews", "loads_x1", "constraint_slews", "pulse_slews"; tests use small grids), else
    the production grids of :mod:`.grid`, :func:`constraint.slews` and
    :func:`constraint.pulse_slews`."""
    work = Path(work).resolve()
    with locked(work / "lock"):
        return _characterise(names, corners, jobs, use_cache, work, axes, schematic)


def _characterise(names, corners, jobs, use_cache, work, axes=None,
                  schematic=False) -> dict[str, dict]:
    use_cache = use_cache and not keys.fresh()
    work.mkdir(parents=True, exist_ok=True)
    cells = cell_inputs(names, schematic=schematic)
    results, todo = {}, []
    for c in corners:
        key = cache_key(c, cells, axes)
        data = _stored(c, key, work) if use_cache else None
        if data is not None:
            results[c] = data
            continue
        todo.append((c, key, work / f"{c}.json"))

    def one(item, pool):
        c, key, f = item
        t = time.time()
        log(f"libchar: {c}: simulating {len(cells)} cells ({pool.jobs} ngspice processes)")
        res = run_corner(c, cells, work, axes, pool)
        res["key"] = key
        f.write_text(json.dumps(res, indent=1))
        log(f"libchar: {c}: {res['instances']} instances in {time.time() - t:.1f} s")
        return c, res

    with runner.Pool(jobs) as pool, ThreadPoolExecutor(max_workers=max(1, len(todo))) as ex:
        for c, res in ex.map(lambda item: one(item, pool), todo):
            results[c] = res
    return {c: results[c] for c in corners}


# --- benchmark -----------------------------------------------------------------------------------

def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="cells (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=None,
                        help="ngspice processes at a time, shared by all corners (default: the "
                             "cores this process may run on)")
    parser.add_argument("--corners", nargs="+", default=list(LIBERTY_CORNERS))
    parser.add_argument("--schematic", action="store_true",
                        help="characterise on each cell's schematic netlist (no parasitics) "
                             "instead of its R+C extraction, library cells included (a topology "
                             "whose layout is not redrawn yet)")
    parser.add_argument("--liberty", type=Path, default=None, metavar="DIR",
                        help="also write each corner's Liberty into DIR (never lib/ for a "
                             "schematic run: lib/ holds the views of the extracted layouts)")


def run(args) -> int:
    t0 = time.time()
    jobs = args.jobs or runner.default_jobs()
    schematic = getattr(args, "schematic", False)
    out_dir = getattr(args, "liberty", None)
    if out_dir is not None and schematic and \
            Path(out_dir).resolve() == (library.ROOT / "lib").resolve():
        raise SystemExit(f"bench-liberty: --liberty {out_dir}: a Liberty characterised on "
                         f"schematic netlists is not written into lib/ (the committed views of the "
                         f"extracted layouts); give another directory")
    res = characterise(args.cells or None, tuple(args.corners), jobs, use_cache=False,
                       work=WORK / "bench", schematic=schematic)
    wall = time.time() - t0
    if out_dir is not None:
        from kanaryflop.views import liberty
        Path(out_dir).mkdir(parents=True, exist_ok=True)
        for c, r in res.items():
            path = Path(out_dir) / liberty.file_name(c)
            path.write_text(liberty.render(r))
            print(f"wrote {path}")
    n_cells = len(next(iter(res.values()))["cells"])
    n = n_cells * len(res)
    sims = sum(r["instances"] for r in res.values())
    ng = sum(r["ngspice_seconds"] for r in res.values())
    print(f"bench-liberty: {n_cells} cells x {len(res)} corners, {jobs} ngspice processes at a "
          f"time (-j), {sims} simulations of one instance each ({sims / n:.0f} per cell per "
          f"corner), {sum(r['measurements'] for r in res.values())} measurements")
    for c, r in res.items():
        extra = (f" (of which {r['constraint_runs']} evaluations of {r['constraint_searches']} "
                 f"constraint searches)" if r.get("constraint_searches") else "")
        print(f"  {c}: {r['instances']} simulations{extra}, ngspice {r['ngspice_seconds']:.1f} s")
    print(f"  wall {wall:.1f} s; ngspice time per cell per corner {ng / n:.1f} s; wall per cell "
          f"per corner {wall / n:.1f} s")
    return 0
