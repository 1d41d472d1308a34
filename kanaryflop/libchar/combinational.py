"""Delay, output transition and internal energy of a combinational arc, one instance per point.

An instance's related pin ramps at ``T1`` (slew = 20 %-80 % time) and back at ``T2``, the other
inputs held at the arc's sensitising state; the output drives a capacitor of the point's load.
A positive-unate arc's output rises after ``T1`` and falls after ``T2`` (negative: the reverse),
so one instance gives both edges of the arc:

* cell_rise / cell_fall: input 50 % to output 50 %;
* rise_transition / fall_transition: the output's 20 %-80 % time (the kit's thresholds);
* rise_power / fall_power: internal energy in pJ. Energy drawn from the instance's own VPWR over
  the edge's window (edge to next edge, or the run's end), less, for a rising output, the
  C_load * VDD^2 that charging the external load draws (Liberty's switching energy, which the
  timer adds from the net capacitance). What remains is short-circuit current and the charging
  of the cell's own nodes.

The output must be within 2 % of its rail when the first edge starts (a wrong operating point
fails here) and at the end of each window (otherwise the window is too short for the point): the
run fails rather than reporting a truncated edge.
"""
from __future__ import annotations

from dataclasses import dataclass

from .arcs import Arc, Sensitisation
from .deck import RAMP_PER_SLEW, SLEW_HI, SLEW_LO, T1, T2, T_END, Deck

SETTLE = 0.02
QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
              "rise_power", "fall_power")


@dataclass
class Point:
    """The measurements planned for one (case, slew, load) point of an arc."""
    inst: str
    out_first: str        # "rise" or "fall": the output's edge after T1
    slew: float           # ns
    load: float           # pF
    vdd: float
    t_end: float

    def _m(self, what: str) -> str:
        return f"{self.inst}_{what}"


def plan_point(deck: Deck, cell: str, inputs: list[str], arc: Arc, case: Sensitisation,
               slew_ns: float, load_pf: float) -> Point:
    side = case.side_dict
    drive = {p: side.get(p, 0) for p in inputs}
    s = slew_ns * 1e-9
    drive[arc.related] = [(0, 0, 0), (T1, 1, s), (T2, 0, s)]
    inst = deck.instance(cell, drive, {arc.pin: load_pf})
    out = inst.nodes[arc.pin]
    first = "rise" if case.sense == "positive_unate" else "fall"
    second = "fall" if first == "rise" else "rise"
    pt = Point(inst.name, first, slew_ns, load_pf, deck.vdd, T_END)
    v = deck.vdd
    deck.measure(pt._m("v0"), f"find v({out}) at={T1:.6g}")
    for edge, t0, t1 in ((first, T1, T2), (second, T2, T_END)):
        lo_hi = (SLEW_LO, SLEW_HI) if edge == "rise" else (SLEW_HI, SLEW_LO)
        for tag, frac in (("50", 0.5), ("a", lo_hi[0]), ("b", lo_hi[1])):
            deck.measure(pt._m(f"{edge}{tag}"),
                         f"when v({out})={frac * v:.6g} {edge}=1 td={t0:.6g}", [f"v({out})"])
        deck.measure(pt._m(f"{edge}e"), f"integ i({inst.vdd}) from={t0:.6g} to={t1:.6g}",
                     [f"i({inst.vdd})"])
        deck.measure(pt._m(f"{edge}v"), f"find v({out}) at={t1 - 1e-12:.6g}")
    return pt


def collect_point(pt: Point, got: dict[str, float]) -> dict[str, float]:
    """Liberty units: ns and pJ."""
    res = {}
    ramp = pt.slew * RAMP_PER_SLEW
    start = got[pt._m("v0")] / pt.vdd
    if abs(start - (0.0 if pt.out_first == "rise" else 1.0)) > SETTLE:
        raise ValueError(f"{pt.inst}: output not at its rail before the first edge "
                         f"({start:.3f} VDD): the operating point is wrong")
    for edge, t0 in ((pt.out_first, T1 * 1e9), ("fall" if pt.out_first == "rise" else "rise",
                                                  T2 * 1e9)):
        settled = got[pt._m(f"{edge}v")] / pt.vdd
        if abs(settled - (1.0 if edge == "rise" else 0.0)) > SETTLE:
            raise ValueError(f"{pt.inst}: output {edge} not settled by the window's end "
                             f"({settled:.3f} VDD; slew {pt.slew} ns, load {pt.load} pF)")
        t_in50 = t0 + 0.5 * ramp
        res[f"cell_{edge}"] = got[pt._m(f"{edge}50")] * 1e9 - t_in50
        res[f"{edge}_transition"] = (got[pt._m(f"{edge}b")] - got[pt._m(f"{edge}a")]) * 1e9
        e_vdd = -got[pt._m(f"{edge}e")] * pt.vdd * 1e12       # pJ drawn from VPWR
        res[f"{edge}_power"] = e_vdd - (pt.load * pt.vdd ** 2 if edge == "rise" else 0.0)
    return res


@dataclass
class ArcPlan:
    arc: Arc
    points: dict[str, list[list[Point]]]   # case sense -> [slew][load]


def plan_arc(deck: Deck, cell: str, inputs: list[str], arc: Arc, slews: list[float],
             loads: list[float]) -> ArcPlan:
    return ArcPlan(arc, {c.sense: [[plan_point(deck, cell, inputs, arc, c, s, l) for l in loads]
                                   for s in slews] for c in arc.cases})


def collect_arc(plan: ArcPlan, got: dict[str, float]) -> dict:
    """Tables [slew][load] of every quantity; the worst (largest) case for a non-unate arc."""
    per_case = {sense: [[collect_point(p, got) for p in row] for row in rows]
                for sense, rows in plan.points.items()}
    first = next(iter(per_case.values()))
    tables = {q: [[max(pc[i][j][q] for pc in per_case.values()) for j in range(len(first[0]))]
                  for i in range(len(first))] for q in QUANTITIES}
    return {"kind": "combinational", "pin": plan.arc.pin, "related": plan.arc.related,
            "sense": plan.arc.sense, "tables": tables}
