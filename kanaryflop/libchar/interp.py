"""Off-grid check of a Liberty file: interpolated tables against a fresh simulation.

For every cell of the file, a generator seeded with (seed, cell) picks one timing arc and one
(input slew, output load) point strictly inside the table's range and at least ``OFF_GRID`` (in
relative terms) away from every index value on both axes. The point is simulated on its own
instance in the same way the tables were (:func:`combinational.plan_point`; each instance its
own ngspice run, as in the characterisation), and the table's bilinear interpolation at the point -- read from
the Liberty *file*, so a damaged file is caught -- must be within ``TOL`` of the simulation for
cell_rise, cell_fall, rise_transition and fall_transition. A static set/clear latch (the sticky
error latch) has one-edge arcs: its preset arc (E -> ERR) is checked on cell_rise and
rise_transition, its clear arc (CLR_B -> ERR) on cell_fall and fall_transition, re-simulated with
the tables' own stimulus (:func:`setclear.plan_point`).

Simulated values are cached in build/libchar/interp_cache.json keyed by everything they depend
on (netlist, code, corner, arc, point), so that repeated checks of copies of a file do not
re-simulate.
"""
from __future__ import annotations

import hashlib
import json
import random
from pathlib import Path

from kanaryflop import library

from . import cell_arcs
from . import combinational, grid, runner, sequential, setclear
from .deck import Deck
from .run import WORK, code_hash, extracted, locked, pending_input

TOL = 0.10
OFF_GRID = 0.05         # the point is at least 5 % away from every grid value
SEED = 20240611
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CACHE = WORK / "interp_cache.json"


def _off_grid(x: float, axis: list[float]) -> bool:
    return all(abs(x - a) / a >= OFF_GRID for a in axis)


def pick(lib_cell, cell: str, seed: int = SEED) -> dict:
    """The arc (output pin, related pin) and point to check for one cell of a parsed Liberty."""
    rng = random.Random(f"{seed}:{cell}")
    # delay arcs with all four tables: combinational arcs, and a flip-flop's clock-to-Q
    # (rising_edge); a sequential cell is checked on its clock-to-Q arc. A static set/clear
    # latch (:func:`_set_clear`) has one-edge arcs only: preset (cell_rise and
    # rise_transition) and clear (cell_fall and fall_transition); it is checked on one of them.
    if _set_clear(lib_cell):
        timings = [(p.args[0], t) for p in lib_cell.find("pin") for t in p.find("timing")
                   if t.attrs.get("timing_type", "").strip('"') in ("preset", "clear")
                   and _quantities(t)]
    else:
        timings = [(p.args[0], t) for p in lib_cell.find("pin") for t in p.find("timing")
                   if all(t.find(q) for q in QUANTITIES)]
    if lib_cell.find("ff"):
        timings = [(o, t) for o, t in timings
                   if t.attrs.get("timing_type", "").strip('"') == "rising_edge"]
    if not timings:
        raise ValueError(f"{cell}: no timing arcs in the Liberty")
    out, t = rng.choice(timings)
    i1, i2, _ = t.find(_quantities(t)[0])[0].table()
    while True:
        s = grid.sig4(grid.log_uniform(rng, i1[0], i1[-1]))
        c = grid.sig4(grid.log_uniform(rng, i2[0], i2[-1]))
        if _off_grid(s, i1) and _off_grid(c, i2):
            break
    return {"cell": cell, "pin": out, "related": t.attrs["related_pin"].strip('"'),
            "timing_type": t.attrs.get("timing_type", '"combinational"').strip('"'),
            "slew": s, "load": c}


def _set_clear(lib_cell) -> bool:
    """A static set/clear latch (the sticky error latch): a latch group, no ff group, and every
    arc of its outputs a preset or a clear (no clock edge). Read from the arcs, not from the
    latch group's form (the Liberty writes it as a D latch whose enable and data express the
    set and the clear)."""
    kinds = {t.attrs.get("timing_type", "").strip('"') for p in lib_cell.find("pin")
             if p.attrs.get("direction", "").strip('"') == "output" for t in p.find("timing")}
    return bool(lib_cell.find("latch")) and not lib_cell.find("ff") and bool(kinds) \
        and kinds <= {"preset", "clear"}


def _quantities(t) -> list[str]:
    """The delay quantities a timing group has: all four, or one edge's delay and transition
    (cell_rise with rise_transition, or cell_fall with fall_transition); [] otherwise."""
    if all(t.find(q) for q in QUANTITIES):
        return list(QUANTITIES)
    for pair in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        if all(t.find(q) for q in pair) and not any(t.find(q) for q in QUANTITIES
                                                      if q not in pair):
            return list(pair)
    return []


def interpolate(lib_cell, p: dict) -> dict[str, float]:
    (pin,) = lib_cell.find("pin", p["pin"])
    (t,) = [t for t in pin.find("timing") if t.attrs["related_pin"].strip('"') == p["related"]
            and t.attrs.get("timing_type", '"combinational"').strip('"')
            == p.get("timing_type", "combinational")]
    out = {}
    qs = _quantities(t)
    if not qs:
        raise ValueError(f"{p['cell']}: {p['related']}->{p['pin']} has no complete delay tables")
    for q in qs:
        i1, i2, vals = t.find(q)[0].table()
        out[q] = grid.bilinear(i1, i2, vals, p["slew"], p["load"])
    return out


def _key(corner: str, p: dict, netlist: Path) -> str:
    h = hashlib.sha256()
    for part in (corner, json.dumps(p, sort_keys=True), code_hash()):
        h.update(part.encode())
    h.update(netlist.read_bytes())
    return h.hexdigest()


def simulate(corner: str, picks: list[dict], work: Path,
             schematic: bool = False) -> list[dict[str, float]]:
    """One ngspice session for all picks of a corner (results cached). ``schematic``: cells of
    families not yet in the library are simulated on their schematic, as characterised."""
    with locked(WORK / f"interp_{corner}.lock"):
        return _simulate(corner, picks, work, schematic)


def _simulate(corner: str, picks: list[dict], work: Path,
              schematic: bool = False) -> list[dict[str, float]]:
    inputs = {p["cell"]: pending_input(p["cell"], schematic) for p in picks}
    inputs = {k: v for k, v in inputs.items() if v is not None}
    nets = {p["cell"]: (inputs[p["cell"]]["netlist"] if p["cell"] in inputs
                        else extracted(p["cell"])) for p in picks}
    cache = json.loads(CACHE.read_text()) if CACHE.exists() else {}
    keys = [_key(corner, p, nets[p["cell"]]) for p in picks]
    todo = [i for i, k in enumerate(keys) if k not in cache]
    if todo:
        deck = Deck(corner, title="kanaryflop off-grid check")
        planned = []
        for i in todo:
            p = picks[i]
            topo = (inputs[p["cell"]]["topology"] if p["cell"] in inputs
                    else library.topology(p["cell"]))
            deck.add_cell(p["cell"], nets[p["cell"]], topo.inputs, topo.outputs)
            if setclear.handles(topo):
                # the tables' own stimulus (setclear.plan_point): preset and clear in turn
                r = setclear.roles(topo)
                arc = {(r["q"], r["set"]): "set", (r["q"], r["clear"]): "clr"}.get(
                    (p["pin"], p["related"]))
                if arc is None:
                    raise ValueError(f"{p['cell']}: no {p['related']}->{p['pin']} arc")
                deck.t_end = max(deck.t_end, setclear.T_END * setclear.NS)
                pt = setclear.plan_point(deck, p["cell"], topo, p["slew"], p["load"])
                planned.append((i, ("setclear", arc, pt)))
                continue
            if topo.sequential:
                # the same stimulus as the tables' (sequential.plan_main): CLK->Q
                fam = sequential.family(topo)
                if (p["pin"], p["related"]) != (fam.q, fam.clock):
                    raise ValueError(f"{p['cell']}: only the clock-to-Q arc is re-simulated")
                deck.t_end = max(deck.t_end, sequential.T_END * sequential.NS)
                pt = sequential.plan_main(deck, p["cell"], fam, topo.inputs, p["slew"],
                                          p["load"])
                planned.append((i, ("seq", fam, pt)))
                continue
            (arc,) = [a for a in cell_arcs.arcs(topo)
                      if a.pin == p["pin"] and a.related == p["related"]]
            pts = [combinational.plan_point(deck, p["cell"], topo.inputs, arc, case,
                                            p["slew"], p["load"]) for case in arc.cases]
            planned.append((i, pts))
        with runner.Pool() as pool:     # each point its own run, as the tables were
            got, _ = deck.run_each(pool, work / f"interp_{corner}")
        for i, pts in planned:
            if pts[0] == "setclear":
                m = setclear.collect_point(pts[2], got)[pts[1]]
                edge = "rise" if pts[1] == "set" else "fall"
                cache[keys[i]] = {f"cell_{edge}": m["delay"], f"{edge}_transition":
                                  m["transition"]}
                continue
            if pts[0] == "seq":
                q = sequential.collect_main(pts[2], pts[1], got)["q"]
                cache[keys[i]] = {k: q[k] for k in QUANTITIES}
                continue
            vals = [combinational.collect_point(pt, got) for pt in pts]
            cache[keys[i]] = {q: max(v[q] for v in vals) for q in QUANTITIES}
        with locked(WORK / "interp_cache.lock"):
            fresh = json.loads(CACHE.read_text()) if CACHE.exists() else {}
            fresh.update({k: cache[k] for k in keys})
            tmp = CACHE.with_suffix(".tmp")
            tmp.write_text(json.dumps(fresh, indent=1))
            tmp.replace(CACHE)
    return [cache[k] for k in keys]


def check(lib_text: str, corner: str, seed: int = SEED, tol: float = TOL,
          work: Path = WORK, schematic: bool = False) -> dict:
    """{"ok", "points": [{cell, pin, related, slew, load, table, simulated, error}]}."""
    from kanaryflop.views import liberty
    lib = liberty.parse(lib_text)
    cells = {c.args[0]: c for c in lib.find("cell")}
    picks = [pick(lc, name, seed) for name, lc in cells.items()]
    sims = simulate(corner, picks, Path(work), schematic)
    points, ok = [], True
    for p, sim in zip(picks, sims):
        table = interpolate(cells[p["cell"]], p)
        err = {q: abs(table[q] - sim[q]) / abs(sim[q]) for q in table}
        good = all(e <= tol for e in err.values())
        ok &= good
        points.append({**p, "table": table, "simulated": sim, "error": err, "ok": good})
    return {"ok": ok and bool(points), "corner": corner, "tol": tol, "points": points}
