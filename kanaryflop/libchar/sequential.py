"""Sequential cells: a small description per family, the arcs derived from it, and the table
probes (clock-to-output delay, error-flag arcs, internal power, pin capacitance, leakage).

A family is described by its pins' roles (:class:`Family`): the clock, the data input, the
flip-flop output, the error output and, if it has one, a shadow latch that stays transparent
while the clock is high (the detection window). The arcs follow from the roles:

* ``rising_edge`` CLK -> Q (cell_rise/fall, transitions, internal energy), tables over CLK slew x
  Q load, the combinational grid;
* with an error output fed by a shadow latch, whose compare is gated by the clock
  (ERR = !CLK & (Q ^ S): held low while CLK is high, evaluated while both latches are closed):
  ``falling_edge`` CLK -> ERR, rising only (an error is flagged when CLK falls if the shadow
  caught a D that the flip-flop missed, S != Q), with the internal energy of that event; and
  ``rising_edge`` CLK -> ERR, falling only (the rising edge forces ERR low: a flagged error is
  cleared). D has no arc to ERR: while the shadow is transparent ERR is held low, and while CLK
  is low both latches are closed;
* constraints of D against CLK (:mod:`.constraint`): setup_rising/hold_rising for the flip-flop,
  setup_falling/hold_falling for the shadow (the detection window), min_pulse_width of CLK.

Families still without a generator (razor_ff_reset with recovery/removal, double_sampling_ff,
transition_detector_ff, canary_ff, sticky_error_latch) are described here so their arcs come from
the same code; their probes refuse until they are written (:func:`family`).

One main instance per (CLK slew, load) point runs this sequence (ramp start times; the reset
edges are fast, the measured edges have the point's slew, D has the same slew as CLK):

    0.2 ns  CLK rises with D = 0            (reset: Q = 0, shadow = 0)
    3.0 ns  CLK falls
    4.0 ns  D rises                         (met setup by >= 2.75 ns)
    R1      CLK rises                       Q rises, S = Q: ERR low   CLK->Q rise
    D1      D falls (CLK high)              shadow 0, Q 1: ERR low    (ERR held low, R1..F1)
    F1      CLK falls                       ERR rises (Q 1, S 0)      CLK->ERR rise, energy
    R2      CLK rises (D = 0)               Q falls, ERR clears       CLK->Q fall, CLK->ERR fall
    D2      D rises (CLK high)              shadow 1, Q 0: ERR low    (ERR held low, D2..F2)
    F2      CLK falls                       ERR rises (Q 0, S 1)      CLK->ERR rise, energy
    R3      CLK rises (D = 1)               Q rises, ERR clears       CLK->ERR fall

(R1 = 8 ns, windows W = 6 ns, 9 ns at ss: :data:`WINDOWS`; the run ends W after R3.) Each
output must be within 2 % of its rail at the end of every measured window, and ERR must stay
below :data:`HELD_LOW` of VDD in both high phases (from R1's and D2's ramp start to the next
falling ramp's start: across the rising edge that captures D = Q, and across D's change while
the shadow is transparent), else the probe refuses the cell. The falling_edge tables are the
worse of the two flags (Q 1 S 0 and Q 0 S 1: the compare's two pull-down branches), the
rising_edge ERR tables the worse of the two clears. Energies: the instance's VPWR energy over
the window, less C_load * VDD^2 for an output charged in it.
"""
from __future__ import annotations

from dataclasses import dataclass

from .arcs import Arc
from .deck import RAMP_PER_SLEW, SLEW_HI, SLEW_LO, Deck

SETTLE = 0.02
HELD_LOW = 0.10       # fraction of VDD: ERR above this while CLK is high refuses the cell
FAST = 0.05           # ns: the slew of the preparation edges
NS = 1e-9
R0, F0, D0 = 0.2, 3.0, 4.0
R1 = 8.0
W = 6.0               # ns: a measured window (edge to the next event)
# At ss (1.6 V, 100 C) the Razor's outputs into the largest load take up to 7.9 ns from the
# edge's start to within 2 % of their rail (slew 1.5 ns; 5.3 ns at tt): the main instances there
# get longer windows (each instance is its own run, with its own end).
WINDOWS = {"ss": 9.0}
D1 = R1 + W           # the pin probes (plan_pins) use R1, D1 and F1 of the default window
F1 = D1 + W
EVENTS = ("R1", "D1", "F1", "R2", "D2", "F2", "R3")


@dataclass(frozen=True)
class Timeline:
    """The main instance's events (ns) for a window ``w``: R1 D1 F1 R2 D2 F2 R3 (each ``w``
    after the one before), and the end, ``w`` after R3."""
    w: float = W

    @property
    def times(self) -> dict[str, float]:
        t = {ev: R1 + k * self.w for k, ev in enumerate(EVENTS)}
        t["end"] = t["R3"] + self.w
        return t


T_END = Timeline().times["end"]   # ns
LEAK_FROM = 20.0      # ns: static instances settled; leakage averaged from here to T_END


def timeline(corner: str) -> Timeline:
    return Timeline(WINDOWS.get(corner, W))


@dataclass(frozen=True)
class Family:
    name: str
    clock: str
    data: str
    q: str
    err: str = ""
    shadow: bool = False          # a shadow latch transparent while the clock is high
    reset: str = ""               # active-low asynchronous reset (recovery/removal)
    extra_clock: str = ""         # a delayed second clock (double sampling)
    ready: bool = False           # probes written for it


FAMILIES = {
    "razor_ff": Family("razor_ff", "CLK", "D", "Q", "ERR", shadow=True, ready=True),
    "razor_ff_reset": Family("razor_ff_reset", "CLK", "D", "Q", "ERR", shadow=True,
                             reset="RESET_B"),
    "double_sampling_ff": Family("double_sampling_ff", "CLK", "D", "Q", "ERR",
                                 extra_clock="CLKD"),
    "transition_detector_ff": Family("transition_detector_ff", "CLK", "D", "Q", "ERR"),
    "canary_ff": Family("canary_ff", "CLK", "D", "Q", "ERR"),
}
ALIASES = {"razor": "razor_ff"}


def family(topo) -> Family:
    name = ALIASES.get(topo.sequential, topo.sequential)
    if name not in FAMILIES:
        raise NotImplementedError(f"{topo.cell}: no sequential description for {name!r}")
    fam = FAMILIES[name]
    if not fam.ready:
        raise NotImplementedError(f"{topo.cell}: {name} probes are not written yet")
    missing = [p for p in (fam.clock, fam.data, fam.reset, fam.extra_clock) if p
               and p not in topo.inputs] + [p for p in (fam.q, fam.err) if p
                                            and p not in topo.outputs]
    if missing:
        raise ValueError(f"{topo.cell}: pins {missing} of family {name} are not cell pins")
    return fam


def _arcs(fam: Family) -> list[Arc]:
    out = [Arc("rising_edge", fam.q, fam.clock)]
    if fam.err and fam.shadow:
        out += [Arc("rising_edge", fam.err, fam.clock, edges=("fall",)),
                Arc("falling_edge", fam.err, fam.clock, edges=("rise",))]
    return out


def arcs(topo) -> list[Arc]:
    """Delay arcs (kinds ``rising_edge`` and ``falling_edge``, with the output edges each
    carries) of a sequential cell; the constraint arcs are :func:`constraint.searches`."""
    return _arcs(family(topo))


def _ramp(slew_ns: float) -> float:
    return slew_ns * RAMP_PER_SLEW


@dataclass
class MainPoint:
    inst: str
    slew: float
    load: float
    vdd: float
    tl: Timeline = Timeline()
    cell: str = ""
    netlist: str = ""


# (measurement tag, output, edge, ramp start of the related edge in ns, related edge's slew is
# the point's, window end)
def _events(tl: Timeline = Timeline()):
    t = tl.times
    return [
        ("q_rise", "q", "rise", t["R1"], t["D1"]),
        ("e_set1", "err", "rise", t["F1"], t["R2"]),
        ("q_fall", "q", "fall", t["R2"], t["D2"]),
        ("e_clr1", "err", "fall", t["R2"], t["D2"]),
        ("e_set2", "err", "rise", t["F2"], t["R3"]),
        ("e_clr2", "err", "fall", t["R3"], t["end"]),
    ]


# (tag, from, to) in ns: ERR must stay below HELD_LOW of VDD while CLK is high: from the ramp
# start of the rising edge that captures D = Q (R1), and from D's change while the shadow is
# transparent (D2; ERR was cleared by R2 before it), to the ramp start of the falling edge
def _held_low(tl: Timeline = Timeline()):
    t = tl.times
    return [("e_low1", t["R1"], t["F1"]), ("e_low2", t["D2"], t["F2"])]


def plan_main(deck: Deck, cell: str, fam: Family, inputs: list[str], slew_ns: float,
              load_pf: float) -> MainPoint:
    s = slew_ns * NS
    f = FAST * NS
    tl = timeline(deck.corner)
    t = {k: x * NS for k, x in tl.times.items()}
    clk = [(0, 0, 0), (R0 * NS, 1, f), (F0 * NS, 0, f)] + [
        (t[ev], 0 if ev.startswith("F") else 1, s) for ev in ("R1", "F1", "R2", "F2", "R3")]
    d = [(0, 0, 0), (D0 * NS, 1, s), (t["D1"], 0, s), (t["D2"], 1, s)]
    drive = {p: 0 for p in inputs}
    drive[fam.clock], drive[fam.data] = clk, d
    loads = {fam.q: load_pf, **({fam.err: load_pf} if fam.err else {})}
    inst = deck.instance(cell, drive, loads)
    deck.ends[inst.name] = t["end"]
    pt = MainPoint(inst.name, slew_ns, load_pf, deck.vdd, tl, cell,
                   str(deck.netlists.get(cell, "")))
    v = deck.vdd
    nodes = {"q": inst.nodes[fam.q], "err": inst.nodes.get(fam.err, "")}
    for tag, o, edge, t0, t1 in _events(tl):
        if o == "err" and not fam.err:
            continue
        out = nodes[o]
        lo_hi = (SLEW_LO, SLEW_HI) if edge == "rise" else (SLEW_HI, SLEW_LO)
        # a crossing that never comes is reported by collect_main (after the held-low check:
        # an ERR that rose while CLK was high has no rising crossing after CLK falls)
        for sfx, frac in (("50", 0.5), ("a", lo_hi[0]), ("b", lo_hi[1])):
            deck.measure(f"{inst.name}_{tag}{sfx}",
                         f"when v({out})={frac * v:.6g} {edge}=1 td={t0 * NS:.6g}", [f"v({out})"],
                         optional=True)
        deck.measure(f"{inst.name}_{tag}v", f"find v({out}) at={t1 * NS - 1e-12:.6g}")
        deck.measure(f"{inst.name}_{tag}e", f"integ i({inst.vdd}) from={t0 * NS:.6g} "
                     f"to={t1 * NS:.6g}", [f"i({inst.vdd})"])
    if fam.err:
        for tag, t0, t1 in _held_low(tl):
            deck.measure(f"{inst.name}_{tag}max", f"max v({nodes['err']}) from={t0 * NS:.6g} "
                         f"to={t1 * NS:.6g}", [f"v({nodes['err']})"])
    return pt


def _value(pt: MainPoint, got: dict[str, float], key: str, what: str) -> float:
    try:
        return got[key]
    except KeyError:
        raise ValueError(f"{_where(pt)}: no value for {key} ({what}): the output never made "
                         f"that transition") from None


def _where(pt: MainPoint) -> str:
    net = f", netlist {pt.netlist}" if pt.netlist else ""
    return (f"{pt.cell or 'cell'} instance {pt.inst} (CLK slew {pt.slew} ns, load {pt.load} pF"
            f"{net})")


def check_held_low(pt: MainPoint, got: dict[str, float]) -> dict[str, float]:
    """ERR's peak (fraction of VDD) in each high phase of the main sequence; refuses the cell
    (ValueError) if it rose above :data:`HELD_LOW` of VDD while CLK was high."""
    peaks = {}
    for tag, t0, t1 in _held_low(pt.tl):
        peak = _value(pt, got, f"{pt.inst}_{tag}max", "ERR's peak while CLK is high") / pt.vdd
        if peak > HELD_LOW:
            raise ValueError(
                f"{_where(pt)}: ERR rose to {peak:.3f} VDD between {t0:g} and {t1:g} ns, while "
                f"CLK was high (limit {HELD_LOW:g} VDD): ERR must be held low while the shadow "
                f"latch is transparent (ERR = !CLK & (Q ^ S))")
        peaks[tag] = peak
    return peaks


def collect_main(pt: MainPoint, fam: Family, got: dict[str, float]) -> dict[str, dict]:
    """{"q": {cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power},
    "err_set": {cell_rise, rise_transition, rise_power} (CLK falling), "err_clr": {cell_fall,
    fall_transition} (CLK rising)} in ns and pJ; the ERR groups are the worse of their two
    events. Refuses a point whose outputs did not settle, or whose ERR rose while CLK was high
    (:func:`check_held_low`)."""
    ramp = _ramp(pt.slew)
    if fam.err:
        check_held_low(pt, got)
    m = {}
    for tag, o, edge, t0, _ in _events(pt.tl):
        if o == "err" and not fam.err:
            continue
        k = f"{pt.inst}_{tag}"
        settled = _value(pt, got, f"{k}v", f"{tag}: the output at the window's end") / pt.vdd
        if abs(settled - (1.0 if edge == "rise" else 0.0)) > SETTLE:
            raise ValueError(f"{_where(pt)}: {tag}: output not settled by the window's end "
                             f"({settled:.3f} VDD)")
        energy = -_value(pt, got, f"{k}e", f"{tag}: energy") * pt.vdd * 1e12
        m[tag] = {"delay": _value(pt, got, f"{k}50", f"{tag}: 50 % crossing") * 1e9
                  - (t0 + 0.5 * ramp),
                  "transition": (_value(pt, got, f"{k}b", f"{tag}: slew threshold")
                                 - _value(pt, got, f"{k}a", f"{tag}: slew threshold")) * 1e9,
                  "power": energy - (pt.load * pt.vdd ** 2 if edge == "rise" else 0.0)}
    out = {"q": {"cell_rise": m["q_rise"]["delay"], "rise_transition": m["q_rise"]["transition"],
                 "cell_fall": m["q_fall"]["delay"], "fall_transition": m["q_fall"]["transition"],
                 "rise_power": m["q_rise"]["power"], "fall_power": m["q_fall"]["power"]}}
    if fam.err:
        sets, clrs = (m["e_set1"], m["e_set2"]), (m["e_clr1"], m["e_clr2"])
        out["err_set"] = {"cell_rise": max(r["delay"] for r in sets),
                          "rise_transition": max(r["transition"] for r in sets),
                          "rise_power": max(r["power"] for r in sets)}
        out["err_clr"] = {"cell_fall": max(r["delay"] for r in clrs),
                          "fall_transition": max(r["transition"] for r in clrs)}
    return out


DELAY_Q = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# the result group of collect_main and the tables of each delay arc, by (kind, output role)
ARC_TABLES = {
    ("rising_edge", "q"): ("q", (*DELAY_Q, "rise_power", "fall_power")),
    ("rising_edge", "err"): ("err_clr", ("cell_fall", "fall_transition")),
    ("falling_edge", "err"): ("err_set", ("cell_rise", "rise_transition", "rise_power")),
}


@dataclass
class SeqPlan:
    fam: Family
    points: list[list[MainPoint]]     # [slew][load]


def plan_tables(deck: Deck, cell: str, topo, slews, loads) -> SeqPlan:
    fam = family(topo)
    return SeqPlan(fam, [[plan_main(deck, cell, fam, topo.inputs, s, ld) for ld in loads]
                         for s in slews])


def collect_tables(plan: SeqPlan, got: dict[str, float]) -> list[dict]:
    """The delay arcs of :func:`arcs` with their tables ([slew][load]); an arc that moves its
    output one way only lists that edge (``edges``) and has only its tables."""
    fam = plan.fam
    res = [[collect_main(p, fam, got) for p in row] for row in plan.points]

    def table(group, q):
        return [[res[i][j][group][q] for j in range(len(res[0]))] for i in range(len(res))]

    out = []
    for a in _arcs(fam):
        group, qs = ARC_TABLES[(a.kind, "q" if a.pin == fam.q else "err")]
        arc = {"kind": a.kind, "pin": a.pin, "related": a.related, "sense": "non_unate",
               "tables": {q: table(group, q) for q in qs}}
        if len(a.edges) == 1:
            arc["edges"] = list(a.edges)
        out.append(arc)
    return out


# --- pins: capacitance and internal energy ---------------------------------------------------

CAP_SLEW = 0.05   # ns


def plan_pins(deck: Deck, cell: str, topo, slews, load: float) -> dict:
    """CLK: with D = 0 static (Q stays 0), the clock's own energy per edge over the CLK slews
    (1-D tables) and its capacitance at CAP_SLEW; D: with CLK = 0 (master transparent, outputs
    unchanged), its capacitance and energy per edge at CAP_SLEW."""
    fam = family(topo)
    f = FAST * NS
    plans = {}
    outs = {o: load for o in topo.outputs}

    def probe(pin, slew_ns, static):
        s = slew_ns * NS
        drive = {p: 0 for p in topo.inputs}
        drive.update(static)
        if pin == fam.clock:
            # reset edge first (Q = 0 from a defined state), then the measured edges
            drive[pin] = [(0, 0, 0), (R0 * NS, 1, f), (F0 * NS, 0, f), (R1 * NS, 1, s),
                          (D1 * NS, 0, s)]
        else:
            drive[pin] = [(0, 0, 0), (R1 * NS, 1, s), (D1 * NS, 0, s)]
        inst = deck.instance(cell, drive, outs)
        for edge, t0, t1 in (("rise", R1, D1), ("fall", D1, F1)):
            for tag, src in (("q", inst.sources[pin]), ("e", inst.vdd)):
                deck.measure(f"{inst.name}_{tag}{edge}",
                             f"integ i({src}) from={t0 * NS:.6g} to={t1 * NS:.6g}", [f"i({src})"])
        return inst.name

    plans[fam.clock] = {"cap": probe(fam.clock, CAP_SLEW, {fam.data: 0}),
                        "power": [probe(fam.clock, s, {fam.data: 0}) for s in slews],
                        "slews": list(slews)}
    plans[fam.data] = {"cap": probe(fam.data, CAP_SLEW, {fam.clock: 0})}
    return plans


def collect_pins(plans: dict, got: dict[str, float], vdd: float) -> dict:
    out = {}
    for pin, e in plans.items():
        k = e["cap"]
        rise = -got[f"{k}_qrise"] / vdd * 1e12
        fall = got[f"{k}_qfall"] / vdd * 1e12
        r = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
        if "power" in e:
            r["power_index"] = e["slews"]
            r["rise_power"] = [-got[f"{n}_erise"] * vdd * 1e12 for n in e["power"]]
            r["fall_power"] = [-got[f"{n}_efall"] * vdd * 1e12 for n in e["power"]]
        else:
            r["rise_power"] = -got[f"{k}_erise"] * vdd * 1e12
            r["fall_power"] = -got[f"{k}_efall"] * vdd * 1e12
        out[pin] = r
    return out


# --- leakage per state ---------------------------------------------------------------------------

def plan_leakage(deck: Deck, cell: str, topo) -> list[tuple[dict[str, int], str]]:
    """One instance per (CLK, D, Q): a fast clock edge with D = Q stores Q (and the shadow);
    then D takes its state's value (with CLK still high, the shadow follows it). Static from
    about 6 ns; the supply current averaged from LEAK_FROM to the end is the leakage."""
    fam = family(topo)
    f = FAST * NS
    out = []
    for clk in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                drive = {p: 0 for p in topo.inputs}
                ck = [(0, 0, 0), (R0 * NS, 1, f)] + ([(F0 * NS, 0, f)] if not clk else [])
                drive[fam.clock] = ck
                drive[fam.data] = [(0, q, 0)] + ([(5.0 * NS, d, f)] if d != q else [(5.0 * NS, q, f)])
                inst = deck.instance(cell, drive, {})
                name = f"{inst.name}_leak"
                deck.measure(f"{name}_avg", f"avg i({inst.vdd}) from={LEAK_FROM * NS:.6g} "
                             f"to={T_END * NS:.6g}", [f"i({inst.vdd})"])
                out.append(({fam.clock: clk, fam.data: d, fam.q: q}, name))
    return out


def collect_leakage(plans, got: dict[str, float], vdd: float) -> list[dict]:
    return [{"state": state, "power": -got[name + "_avg"] * vdd * 1e9} for state, name in plans]
