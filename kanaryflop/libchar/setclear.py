"""Static set/clear latches (the sticky error latch): tables, pins, leakage and constraints,
every instance and every search evaluation its own ngspice run (:mod:`.runner`).

A cell of such a family has no clock: a level on the set input (E) sets the output (ERR), a low
level on the active-low clear (CLR_B) clears it and dominates. Liberty models it as a D latch
whose enable and data express the set and the clear (``enable : "E | !CLR_B"; data_in :
"CLR_B"``: the form Yosys and OpenSTA both read, :mod:`kanaryflop.views.liberty`), and the
output's arcs as ``timing_type : preset`` (E -> ERR, rising only) and ``clear`` (CLR_B -> ERR,
falling only).

Every instance starts with CLR_B = 0, so the operating point is unique (ERR = 0) for all of
them. One table instance per (input slew, load) point runs (ns, ramp starts; the point's slew on
the measured edges, FAST on the preparation edge):

    0.5     CLR_B rises (fast)        released, ERR stays 0
    TS      E rises                   ERR rises: E -> ERR (preset) delay, transition, energy
    TE      E falls                   ERR holds 1 (checked)
    TC      CLR_B falls               ERR falls: CLR_B -> ERR (clear) delay, transition, energy
    TR      CLR_B rises (E = 0)       ERR stays 0 (checked)

Energies: the instance's VPWR energy over the edge's window, less C_load VDD^2 for the rising
output (Liberty's switching energy). Pin capacitance: the same sequence at CAP_SLEW, the charge
each pin's source delivers over its edge's window over VDD (E's rise sets ERR, its fall holds;
CLR_B's fall clears, its rise does nothing). Hidden (input) energy: each pin toggled at CAP_SLEW
in a state where ERR cannot move (E with CLR_B = 0; CLR_B with E = 0 and ERR = 0). Leakage: one
instance per reachable state (CLR_B, E, ERR), including the stored ERR = 1 with E = 0 and the
cleared ERR = 0 with CLR_B = 1, averaged over the run's quiet end.

Constraints, searched as the flip-flops' are (:func:`constraint.search`) on a deck of their own:

* min_pulse_width of E high (rise_constraint): the narrowest E pulse (50 %-50 %) that leaves ERR
  set (within 10 % of VDD at the end), with CLR_B = 1 and ERR = 0 before;
* min_pulse_width of CLR_B low (fall_constraint): the narrowest CLR_B low pulse that leaves ERR
  cleared, with ERR = 1 and E = 0 before;
* recovery / removal of CLR_B (rising: the release) against E *falling*: E is high while CLR_B
  is low (held clear) and falls at TF; CLR_B releases tau before it. recovery_falling: the
  smallest tau for which ERR ends set, with the release-to-ERR delay at most 10 % longer than
  with an early release; removal_falling: the smallest tau *after* E's fall (Liberty's sign)
  for which ERR never rises above 10 % of VDD; each from both hidden states (:data:`ERR_PREV`:
  ERR cleared before E rose, or set by E and cleared with E high), the table the worst. Between
  the two the outcome is undefined. Against
  E *rising* there is no constraint: E is a level, so an E that rises near the release and stays
  high sets ERR whatever the order (only the time of ERR's rise moves, which the preset arc
  already bounds), and a short one is the pulse-width check.

Constraint axes: the related pin's slew (index_1) by the constrained pin's slew (index_2), the
kit's three slews (:func:`constraint.slews`); pulse widths 1-D over the pin's own slew.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import constraint
from .deck import RAMP_PER_SLEW, SLEW_HI, SLEW_LO, Deck, Series

NS = 1e-9
FAST = 0.05            # ns: preparation edges
SETTLE = 0.02          # an output at its rail: within 2 % of VDD
W = 10.0               # ns: a measured window (ramp + delay + settling to 2 % at ss, 0.13 pF)
REL0 = 0.5             # CLR_B released
TS = 2.0               # E rises
TE = TS + W            # E falls
TC = TE + W            # CLR_B falls
TR = TC + W            # CLR_B rises
T_END = TR + W         # ns
LEAK_FROM = 20.0       # ns: the leakage instances are static from ~3 ns
CAP_SLEW = 0.05        # ns
TP = 10.0              # ns: the 50 % start of a pulse-width search's pulse
TF = 12.0              # ns: E's falling 50 % point in the recovery/removal searches
# The hidden state of a recovery or removal check, what ERR held before the clear that E's fall
# is checked against (the independent constraint bench's two): 0, CLR_B low from the start and E
# rising at TS (nothing was set: the principal); 1, CLR_B released at REL0, E rising at TS sets
# ERR and CLR_B falls at T_CLEAR, clearing it with E high. Measured with the bench at tt
# (reports/constraint_bench_tt_all): removal (0.5/0.5 ns) from ERR = 1 needs -282.5 ps, 2 ps
# more than from 0, which the Liberty stated alone until then. The table states the worst.
ERR_PREV = (0, 1)
T_CLEAR = TS + 1.0     # ns: CLR_B falls (state 1)
T_WATCH = TS + 2.0     # ns: ERR watched from here on (1 ns after state 1's clear)
LONG = constraint.LONG

# family -> pin roles
FAMILIES = {"sticky_error_latch": {"set": "E", "clear": "CLR_B", "q": "ERR"}}

# kind -> (Liberty timing_type, (lo, hi) of tau in ns; a pulse width from 0: a pulse narrower
# than its ramp is a triangle, constraint.pulse_shape)
KINDS = {
    "mpw_high": ("min_pulse_width", (0.0, 5.0)),
    "mpw_low": ("min_pulse_width", (0.0, 5.0)),
    "recovery": ("recovery_falling", (-3.0, 5.0)),
    "removal": ("removal_falling", (-3.0, 5.0)),
}


def handles(topo) -> bool:
    return topo.sequential in FAMILIES


def roles(topo) -> dict[str, str]:
    r = FAMILIES[topo.sequential]
    missing = [p for p in (r["set"], r["clear"]) if p not in topo.inputs]
    missing += [r["q"]] if r["q"] not in topo.outputs else []
    if missing:
        raise ValueError(f"{topo.cell}: pins {missing} of {topo.sequential} are not cell pins")
    return r


def ramp(slew_ns: float) -> float:
    return slew_ns * RAMP_PER_SLEW


# --- tables -------------------------------------------------------------------------------------

@dataclass
class Point:
    inst: str
    slew: float
    load: float
    vdd: float


def _sequence(r: dict, slew_ns: float) -> dict:
    s, f = slew_ns * NS, FAST * NS
    return {r["clear"]: [(0, 0, 0), (REL0 * NS, 1, f), (TC * NS, 0, s), (TR * NS, 1, s)],
            r["set"]: [(0, 0, 0), (TS * NS, 1, s), (TE * NS, 0, s)]}


def plan_point(deck: Deck, cell: str, topo, slew_ns: float, load_pf: float) -> Point:
    r = roles(topo)
    inst = deck.instance(cell, _sequence(r, slew_ns), {r["q"]: load_pf})
    k, out, v = inst.name, inst.nodes[r["q"]], deck.vdd
    deck.measure(f"{k}_v0", f"find v({out}) at={TS * NS:.6g}", [f"v({out})"])
    for tag, edge, t0, t1 in (("set", "rise", TS, TE), ("clr", "fall", TC, TR)):
        lo_hi = (SLEW_LO, SLEW_HI) if edge == "rise" else (SLEW_HI, SLEW_LO)
        for sfx, frac in (("50", 0.5), ("a", lo_hi[0]), ("b", lo_hi[1])):
            deck.measure(f"{k}_{tag}{sfx}",
                         f"when v({out})={frac * v:.6g} {edge}=1 td={t0 * NS:.6g}")
        deck.measure(f"{k}_{tag}v", f"find v({out}) at={t1 * NS - 1e-12:.6g}")
        deck.measure(f"{k}_{tag}e", f"integ i({inst.vdd}) from={t0 * NS:.6g} to={t1 * NS:.6g}",
                     [f"i({inst.vdd})"])
    # the holds: ERR stays 1 after E falls, stays 0 after CLR_B rises again
    deck.measure(f"{k}_holdv", f"find v({out}) at={TC * NS - 1e-12:.6g}")
    deck.measure(f"{k}_relv", f"find v({out}) at={T_END * NS - 1e-12:.6g}")
    return Point(k, slew_ns, load_pf, v)


def collect_point(pt: Point, got: dict[str, float]) -> dict[str, dict]:
    """{"set": {delay, transition, power}, "clr": {...}} in ns and pJ."""
    k, v = pt.inst, pt.vdd
    levels = (("v0", 0.0, "before E rises"), ("setv", 1.0, "after the set"),
              ("holdv", 1.0, "after E falls (held)"), ("clrv", 0.0, "after the clear"),
              ("relv", 0.0, "after CLR_B rises again"))
    for m, want, what in levels:
        x = got[f"{k}_{m}"] / v
        if abs(x - want) > SETTLE:
            raise ValueError(f"{k}: ERR at {x:.3f} VDD {what} (slew {pt.slew} ns, load "
                             f"{pt.load} pF)")
    out = {}
    for tag, t0, rising in (("set", TS, True), ("clr", TC, False)):
        energy = -got[f"{k}_{tag}e"] * v * 1e12
        out[tag] = {"delay": got[f"{k}_{tag}50"] * 1e9 - (t0 + 0.5 * ramp(pt.slew)),
                    "transition": (got[f"{k}_{tag}b"] - got[f"{k}_{tag}a"]) * 1e9,
                    "power": energy - (pt.load * v ** 2 if rising else 0.0)}
    return out


def plan_tables(deck: Deck, cell: str, topo, slews, loads) -> list[list[Point]]:
    return [[plan_point(deck, cell, topo, s, ld) for ld in loads] for s in slews]


def collect_tables(points: list[list[Point]], r: dict, got: dict[str, float]) -> list[dict]:
    res = [[collect_point(p, got) for p in row] for row in points]

    def table(tag, q):
        return [[x[tag][q] for x in row] for row in res]

    return [{"kind": "preset", "pin": r["q"], "related": r["set"], "sense": "positive_unate",
             "tables": {"cell_rise": table("set", "delay"),
                        "rise_transition": table("set", "transition"),
                        "rise_power": table("set", "power")}},
            {"kind": "clear", "pin": r["q"], "related": r["clear"], "sense": "positive_unate",
             "tables": {"cell_fall": table("clr", "delay"),
                        "fall_transition": table("clr", "transition"),
                        "fall_power": table("clr", "power")}}]


# --- pins ---------------------------------------------------------------------------------------

def plan_pins(deck: Deck, cell: str, topo, load: float) -> dict:
    r = roles(topo)
    s = CAP_SLEW * NS
    outs = {r["q"]: load}
    inst = deck.instance(cell, _sequence(r, CAP_SLEW), outs)
    plans = {}
    # (pin, (rising edge's window), (falling edge's window))
    for pin, rise_w, fall_w in ((r["set"], (TS, TE), (TE, TC)),
                                (r["clear"], (TR, T_END), (TC, TR))):
        src = inst.sources[pin]
        for sfx, (t0, t1) in (("cr", rise_w), ("cf", fall_w)):
            deck.measure(f"{inst.name}_{pin}_{sfx}", f"integ i({src}) from={t0 * NS:.6g} "
                         f"to={t1 * NS:.6g}", [f"i({src})"])
        plans[pin] = {"cap": inst.name}
    # hidden energy: E toggles while CLR_B = 0; CLR_B toggles while E = 0 (ERR = 0 throughout)
    for pin, other in ((r["set"], r["clear"]), (r["clear"], r["set"])):
        drive = {other: 0, pin: [(0, 0, 0), (TS * NS, 1, s), (TE * NS, 0, s)]}
        h = deck.instance(cell, drive, outs)
        for edge, t0, t1 in (("rise", TS, TE), ("fall", TE, TC)):
            deck.measure(f"{h.name}_h{edge}", f"integ i({h.vdd}) from={t0 * NS:.6g} "
                         f"to={t1 * NS:.6g}", [f"i({h.vdd})"])
        deck.measure(f"{h.name}_hv", f"max v({h.nodes[r['q']]}) from={TS * NS:.6g} "
                     f"to={TC * NS:.6g}", [f"v({h.nodes[r['q']]})"])
        plans[pin]["hidden"] = h.name
    return plans


def collect_pins(plans: dict, got: dict[str, float], vdd: float) -> dict:
    out = {}
    for pin, e in plans.items():
        k = e["cap"]
        rise = -got[f"{k}_{pin}_cr".lower()] / vdd * 1e12
        fall = got[f"{k}_{pin}_cf".lower()] / vdd * 1e12
        h = e["hidden"]
        if got[f"{h}_hv"] > SETTLE * vdd:
            raise ValueError(f"{h}: ERR moved while {pin} toggled in a holding state")
        out[pin] = {"rise_capacitance": rise, "fall_capacitance": fall,
                    "capacitance": (rise + fall) / 2,
                    "rise_power": -got[f"{h}_hrise"] * vdd * 1e12,
                    "fall_power": -got[f"{h}_hfall"] * vdd * 1e12}
    return out


# --- leakage ------------------------------------------------------------------------------------

def plan_leakage(deck: Deck, cell: str, topo) -> list[tuple[dict[str, int], str]]:
    """(CLR_B, E, ERR): 000 and 010 (cleared, held), 100 (released, idle), 101 (set by an E
    pulse, stored), 111 (set, E still high)."""
    r = roles(topo)
    f = FAST * NS
    rel = [(0, 0, 0), (REL0 * NS, 1, f)]
    preps = [((0, 0, 0), 0, 0), ((0, 1, 0), 0, 1), ((1, 0, 0), rel, 0),
             ((1, 0, 1), rel, [(0, 0, 0), (TS * NS, 1, f), ((TS + 1) * NS, 0, f)]),
             ((1, 1, 1), rel, [(0, 0, 0), (TS * NS, 1, f)])]
    out = []
    for (c, e, q), clr, st in preps:
        inst = deck.instance(cell, {r["clear"]: clr, r["set"]: st}, {})
        name = f"{inst.name}_leak"
        node = inst.nodes[r["q"]]
        deck.measure(f"{name}_avg", f"avg i({inst.vdd}) from={LEAK_FROM * NS:.6g} "
                     f"to={T_END * NS:.6g}", [f"i({inst.vdd})"])
        deck.measure(f"{name}_q", f"find v({node}) at={LEAK_FROM * NS:.6g}", [f"v({node})"])
        out.append(({r["clear"]: c, r["set"]: e, r["q"]: q}, name))
    return out


def collect_leakage(plans, got: dict[str, float], vdd: float, q: str) -> list[dict]:
    out = []
    for state, name in plans:
        x = got[f"{name}_q"] / vdd
        if abs(x - state[q]) > SETTLE:
            raise ValueError(f"{name}: state {state} not reached ({q} at {x:.3f} VDD)")
        out.append({"state": state, "power": -got[f"{name}_avg"] * vdd * 1e9})
    return out


# --- constraints ---------------------------------------------------------------------------------

@dataclass
class Search(constraint.Search):
    """``clk_slew``: the related pin's slew (the pin's own for a pulse width); ``d_slew``: the
    constrained pin's (CLR_B). ``err_prev``: the hidden state of a recovery or removal check
    (:data:`ERR_PREV`)."""
    out: str = ""
    err_prev: int = 0

    @property
    def state_name(self) -> str:
        return f"err{self.err_prev}"

    @property
    def role(self) -> str:
        return "err"

    @property
    def criterion(self) -> str:
        return {"recovery": "pushout", "removal": "glitch"}.get(self.kind, "final")

    @property
    def t_end(self) -> float:
        return T_END

    def pulse(self, tau: float) -> list[float]:
        v = self.vdd
        rel, con = ramp(self.clk_slew), ramp(self.d_slew)
        if self.kind == "mpw_high":
            p = constraint.pulse_shape(TP, tau, rel, v)
        elif self.kind == "mpw_low":
            p = constraint.pulse_shape(TP, tau, rel, -v)
        elif self.kind == "recovery":
            p = [0, v, TF - tau - con / 2, con, con, LONG, 2 * LONG]
        else:   # removal
            p = [0, v, TF + tau - con / 2, con, con, LONG, 2 * LONG]
        return [x * (NS if k >= 2 else 1) for k, x in enumerate(p)]

    def measure(self, got: dict[str, float], tau: float):
        """(passed, delay, margin) as :meth:`constraint.Search.measure`: pulse widths pass or
        fail, removal is a glitch margin, recovery a pushout margin."""
        v = self.vdd
        m = {k: got.get(f"{self.inst}_{k}") for k in ("o50", "ofull", "oend", "omax")}
        if self.kind == "mpw_high":
            return (m["oend"] is not None and abs(m["oend"] - v) <= constraint.FINAL * v,
                    None, None)
        if self.kind == "mpw_low":
            return m["oend"] is not None and m["oend"] <= constraint.FINAL * v, None, None
        if self.kind == "removal":
            return constraint._glitch(m["omax"], v)
        if m["o50"] is None or m["ofull"] is None or m["oend"] is None \
                or abs(m["oend"] - v) > constraint.FINAL * v:
            return False, None, None
        t = TF - tau                                   # from CLR_B's release (50 %)
        return self._pushout((m["o50"] * 1e9 - t, m["ofull"] * 1e9 - t))


def plan_constraints(deck: Deck, cell: str, topo, load: float, axis=None,
                     pulse_axis=None) -> list[Search]:
    r = roles(topo)
    axis = axis or constraint.slews()
    pulse_axis = pulse_axis or constraint.pulse_slews()
    v, f = deck.vdd, FAST * NS
    outs = {r["q"]: load}
    rel = [(0, 0, 0), (REL0 * NS, 1, f)]
    found = []

    def add(kind, rel_slew, con_slew, drive, src_pin, err_prev=0, principal=None):
        lo, hi = KINDS[kind][1]
        s = Search(cell, kind, rel_slew, con_slew, 1, "", "", lo, hi, v, err_prev=err_prev,
                   variant=len(principal.others) + 1 if principal else 0)
        drive = {p: (w(s) if callable(w) else w) for p, w in drive.items()}
        inst = deck.instance(cell, drive, outs)
        s.inst, s.src, s.out = inst.name, inst.sources[src_pin], inst.nodes[r["q"]]
        end = T_END * NS - 1e-12
        deck.measure(f"{s.inst}_oend", f"find v({s.out}) at={end:.6g}", [f"v({s.out})"])
        if kind == "removal":
            deck.measure(f"{s.inst}_omax", f"max v({s.out}) from={T_WATCH * NS:.6g} "
                         f"to={end:.6g}")
        if kind == "recovery":
            deck.measure(f"{s.inst}_o50", f"when v({s.out})={0.5 * v:.6g} rise=1 "
                         f"td={T_WATCH * NS:.6g}")
            deck.measure(f"{s.inst}_ofull", f"when v({s.out})={(1 - constraint.FINAL) * v:.6g} "
                         f"rise=last td={T_WATCH * NS:.6g}")
        found.append(s)
        if principal is not None:
            principal.others.append(s)
        return s

    def pulse(s):
        return Series([constraint._pulse_text(s.pulse(s.hi))])

    def release_after_clear(s):
        """State 1: CLR_B released at REL0, low again at T_CLEAR, then the searched release
        (the PULSE in series adds it)."""
        prep = [(0, 0, 0), (REL0 * NS, 1, f), (T_CLEAR * NS, 0, f)]
        return Series([f"PWL({deck._pwl(prep)})", constraint._pulse_text(s.pulse(s.hi))])

    for sl in pulse_axis:
        add("mpw_high", sl, sl, {r["clear"]: rel, r["set"]: pulse}, r["set"])
        add("mpw_low", sl, sl,
            {r["set"]: [(0, 0, 0), (TS * NS, 1, f), ((TS + 1) * NS, 0, f)],
             r["clear"]: lambda s: Series([f"PWL({deck._pwl(rel)})",
                                           constraint._pulse_text(s.pulse(s.hi))])}, r["clear"])
    for kind in ("recovery", "removal"):
        for es in axis:          # related: E's falling slew
            for cs in axis:      # constrained: CLR_B's rising slew
                e_wave = [(0, 0, 0), (TS * NS, 1, f), ((TF - ramp(es) / 2) * NS, 0, es * NS)]
                first = add(kind, es, cs, {r["set"]: e_wave, r["clear"]: pulse}, r["clear"])
                add(kind, es, cs, {r["set"]: e_wave, r["clear"]: release_after_clear},
                    r["clear"], 1, first)
    return found


def collect_constraints(searches: list[Search], r: dict, axis, pulse_axis) -> list[dict]:
    def one(kind, rs, cs=None):
        (s,) = [s for s in searches if s.kind == kind and s.clk_slew == rs and s.variant == 0
                and (cs is None or s.d_slew == cs)]
        return constraint.stated(s.final or s)

    out = [{"kind": "constraint", "timing_type": "min_pulse_width", "pin": r["set"],
            "related": r["set"], "index_1": list(pulse_axis),
            "tables": {"rise_constraint": [one("mpw_high", x) for x in pulse_axis]}},
           {"kind": "constraint", "timing_type": "min_pulse_width", "pin": r["clear"],
            "related": r["clear"], "index_1": list(pulse_axis),
            "tables": {"fall_constraint": [one("mpw_low", x) for x in pulse_axis]}}]
    for kind in ("recovery", "removal"):
        out.append({"kind": "constraint", "timing_type": KINDS[kind][0], "pin": r["clear"],
                    "related": r["set"], "index_1": list(axis), "index_2": list(axis),
                    "tables": {"rise_constraint": [[one(kind, es, cs) for cs in axis]
                                                   for es in axis]}})
    return out


# --- one corner ----------------------------------------------------------------------------------

def run_corner(corner: str, cells: dict[str, dict], slews, loads_of, work: Path,
               axis=None, pool=None, pulse_axis=None) -> tuple[dict, dict]:
    """Every set/clear latch of ``cells`` at one corner: each table, pin and leakage instance
    its own ngspice run, and the constraint searches (:func:`constraint.search`), all on
    ``pool``. ``loads_of(cell)``: the cell's load axis. Returns (cell -> characterisation, run
    figures)."""
    from . import grid, runner
    if pool is None:
        with runner.Pool() as own:
            return run_corner(corner, cells, slews, loads_of, work, axis, own, pulse_axis)
    axis = list(axis or constraint.slews())
    pulse_axis = list(pulse_axis or constraint.pulse_slews())
    deck = Deck(corner, title="kanaryflop set/clear latches: tables", t_end=T_END * NS)
    cdeck = Deck(corner, title="kanaryflop set/clear latches: constraints", t_end=T_END * NS)
    plans, searches = {}, []
    for cell, info in cells.items():
        topo = info["topology"]
        for d in (deck, cdeck):
            d.add_cell(cell, info["netlist"], topo.inputs, topo.outputs)
        loads = loads_of(cell)
        plans[cell] = {"roles": roles(topo), "loads": loads,
                       "tables": plan_tables(deck, cell, topo, slews, loads),
                       "pins": plan_pins(deck, cell, topo, loads[0]),
                       "leak": plan_leakage(deck, cell, topo)}
        searches += plan_constraints(cdeck, cell, topo, loads[0], axis, pulse_axis)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=1) as helper:
        tables = helper.submit(deck.run_each, pool, Path(work) / "tables")
        runs, cdt = constraint.search(cdeck, searches, Path(work) / "constraints", pool,
                                      axis=axis, pulse_axis=pulse_axis)
        got, dt = tables.result()
    dt += cdt
    out = {}
    for cell, info in cells.items():
        p, topo = plans[cell], info["topology"]
        r = p["roles"]
        out[cell] = {
            "area": info["area"], "drive": grid.drive_of(cell),
            "inputs": topo.inputs, "outputs": topo.outputs, "function": topo.function,
            "index_1": list(slews), "index_2": p["loads"], "max_capacitance": p["loads"][-1],
            "arcs": collect_tables(p["tables"], r, got)
            + collect_constraints([s for s in searches if s.cell == cell], r, axis, pulse_axis),
            "pins": collect_pins(p["pins"], got, deck.vdd),
            "leakage": collect_leakage(p["leak"], got, deck.vdd, r["q"]),
            "sequential": topo.sequential, "set": r["set"], "clear": r["clear"], "q": r["q"],
            "netlist_kind": info.get("netlist_kind", "rc_extracted")}
    figures = {"instances": deck.n + runs, "constraint_searches": len(searches),
               "constraint_runs": runs, "ngspice_seconds": round(dt, 2),
               "measurements": len(deck.meas) + sum(
                   len(s.history) * sum(1 for m in cdeck.meas
                                        if m.split()[2].startswith(s.inst + "_"))
                   for s in searches)}
    return out, figures
