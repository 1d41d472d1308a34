"""Razor-style flip-flop: a master-slave flip-flop on CLK, a shadow latch that keeps sampling D
while CLK is high (the detection window: from the rising edge to the falling edge), and
ERR = Q xor shadow, valid from the falling edge of CLK to the next falling edge.

Circuit (static CMOS, clocked-inverter latches; ckb = ~CLK, ck = ~ckb):
  master  m  = ~D  while CLK = 0 (CI1), held by CI2 from mb = ~m while CLK = 1
  slave   s  = ~mb while CLK = 1 (CI3), held by CI4 from sb = ~s while CLK = 0;  Q = ~s
  shadow  h  = ~D  while CLK = 1 (CI5), held by CI6 from hb = ~h while CLK = 0
  compare xn = ~(s hb + sb h) (AOI22, = XNOR(s, h)),  ERR = ~xn = Q xor S

Sizing: every nfet is the narrowest logic nfet; every pfet is r times it, r the measured
balanced P:N ratio, except the stages in :data:`BOOST` (the Q inverter's and the AOI22's
pfets, widened so the extracted cell's CLK->Q and D->ERR balance). Drives scale the Q and
ERR inverters by fingers: X1 one, X2 two, X4 four.

Layout: two rows on shared columns (split poly); see :func:`plan`.
"""
from __future__ import annotations

from kanaryflop.layout.compose import Part, Stage, clocked_inverter, inverter, realise_narrowest
from kanaryflop.layout.stick import OutputPin, Plan, pin_beside_through
from kanaryflop.schematic.topology import Device, Topology
from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T

FUNCTION = "razor_ff"
DRIVES = {"X1": 1, "X2": 2, "X4": 4}


def _snap(w: float) -> int:
    return int(round(w / 10.0)) * 10


# Stages drawn wider than the balanced inverter, as (nfet, pfet) factors on its widths. With
# every stage at the measured P:N the R+C extracted cell missed the balance tolerance although
# its schematic balanced within 3 %: CLK->Q rose 12.6 % (X1) later than it fell, because the
# wiring loads the clock nets and Q rises only once ck (two inverters after CLK) opens the
# slave's nfets, while it falls as soon as ckb (one inverter) opens its pfets; ERR fell 14.8 %
# (X1) to 16.6 % (X2) later than it rose, because its falling path pulls up through two pfet
# stacks (CI5, the AOI22) where its rising path pulls down through two nfet stacks. The Q
# inverter's and the AOI22's pfets are drawn at the split pfet row's width (1.28 x 770 nm =
# 980 nm), which the route hints still route: tt middle table point (reports/balance.md).
# Widening the clocked inverters or the ERR inverter instead moves the arrangement off its
# route hint (a new route search per drive) and was not needed.
BOOST: dict[str, tuple[float, float]] = {"Q": (1.0, 1.28), "AOI": (1.0, 1.28)}


def sizes(r: float, boost: tuple[float, float] = (1.0, 1.0)) -> dict[str, int]:
    """nfet and pfet width (nm) of a stage: the narrowest logic nfet and r times it (the
    measured balanced P:N), each times the stage's boost factor."""
    bn, bp = boost
    wn = _snap(tech.MIN_DRAWN_NFET_W * bn)
    wp = _snap(r * tech.MIN_DRAWN_NFET_W * bp)
    if wp > T.PB_MAX_W // 10 * 10:
        raise ValueError(f"razor: pfet {wp} nm (r = {r:.3f}) exceeds the split pfet row "
                         f"({T.PB_MAX_W} nm); use a stronger pull-up device")
    return {"n": wn, "p": wp}


def _z(stage: str, r: float) -> dict[str, int]:
    return sizes(r, BOOST.get(stage, (1.0, 1.0)))


def cell_name(drive: str) -> str:
    return f"{tech.LIBRARY}__razor_{DRIVES[drive]}"


def _clocked_inverter(t: Topology, name: str, data: str, out: str, p_clk: str, n_clk: str,
                      z, pfet: str, nfet: str, p_clk_at_rail: bool, n_clk_at_rail: bool):
    """A clocked inverter: pfet pair from VPWR to out, nfet pair from out to VGND."""
    p_order = [p_clk, data] if p_clk_at_rail else [data, p_clk]
    n_order = [n_clk, data] if n_clk_at_rail else [data, n_clk]
    t.add(Device(f"MP{name}a", pfet, f"{name}_p", p_order[0], "VPWR", "VPB", z["p"]))
    t.add(Device(f"MP{name}b", pfet, out, p_order[1], f"{name}_p", "VPB", z["p"]))
    t.add(Device(f"MN{name}a", nfet, f"{name}_n", n_order[0], "VGND", "VNB", z["n"]))
    t.add(Device(f"MN{name}b", nfet, out, n_order[1], f"{name}_n", "VNB", z["n"]))


def _inverter(t, name, a, y, z, pfet, nfet, fingers=1):
    for f in range(fingers):
        sfx = f"_{f}" if fingers > 1 else ""
        t.add(Device(f"MP{name}{sfx}", pfet, y, a, "VPWR", "VPB", z["p"]))
        t.add(Device(f"MN{name}{sfx}", nfet, y, a, "VGND", "VNB", z["n"]))


def topology(drive: str, r: float, pfet="pfet_01v8", nfet="nfet_01v8") -> Topology:
    m = DRIVES[drive]
    t = Topology(cell_name(drive), ["CLK", "D"], ["ERR", "Q"], sequential="razor_ff")
    _inverter(t, "CKB", "CLK", "ckb", _z("CKB", r), pfet, nfet)
    _inverter(t, "CK", "ckb", "ck", _z("CK", r), pfet, nfet)
    # master: CI1 passes D while CLK = 0, CI2 holds while CLK = 1
    _clocked_inverter(t, "CI1", "D", "m", "ck", "ckb", _z("CI1", r), pfet, nfet, True, True)
    _inverter(t, "M", "m", "mb", _z("M", r), pfet, nfet)
    _clocked_inverter(t, "CI2", "mb", "m", "ckb", "ck", _z("CI2", r), pfet, nfet, True, True)
    # slave: CI3 passes mb while CLK = 1, CI4 holds while CLK = 0
    _clocked_inverter(t, "CI3", "mb", "s", "ckb", "ck", _z("CI3", r), pfet, nfet, True, True)
    _inverter(t, "S", "s", "sb", _z("S", r), pfet, nfet)
    _clocked_inverter(t, "CI4", "sb", "s", "ck", "ckb", _z("CI4", r), pfet, nfet, True, True)
    _inverter(t, "Q", "s", "Q", _z("Q", r), pfet, nfet, m)
    # shadow: CI5 passes D while CLK = 1, CI6 holds while CLK = 0
    _clocked_inverter(t, "CI5", "D", "h", "ckb", "ck", _z("CI5", r), pfet, nfet, True, True)
    _inverter(t, "H", "h", "hb", _z("H", r), pfet, nfet)
    _clocked_inverter(t, "CI6", "hb", "h", "ck", "ckb", _z("CI6", r), pfet, nfet, True, True)
    # compare: xn = ~(s hb + sb h); ERR = ~xn
    z = _z("AOI", r)
    t.add(Device("MNX1", nfet, "xn", "s", "c1", "VNB", z["n"]))
    t.add(Device("MNX2", nfet, "c1", "hb", "VGND", "VNB", z["n"]))
    t.add(Device("MNX3", nfet, "xn", "sb", "c2", "VNB", z["n"]))
    t.add(Device("MNX4", nfet, "c2", "h", "VGND", "VNB", z["n"]))
    t.add(Device("MPX1", pfet, "e", "s", "VPWR", "VPB", z["p"]))
    t.add(Device("MPX2", pfet, "e", "hb", "VPWR", "VPB", z["p"]))
    t.add(Device("MPX3", pfet, "xn", "sb", "e", "VPB", z["p"]))
    t.add(Device("MPX4", pfet, "xn", "h", "e", "VPB", z["p"]))
    _inverter(t, "ERR", "xn", "ERR", _z("ERR", r), pfet, nfet, m)
    return t


def stages(drive: str, r: float) -> list[Stage]:
    """The flip-flop as layout stages, in the order each row takes them. The bottom row holds
    the slave latch, Q and the compare; the top row the master and the shadow latch, so D
    stays in the top row and only mb, h and hb cross to the bottom. The clock inverters
    lead a row each (the search picks which), so the clock starts at the cell's left and
    its poly-sharing columns line up with the first clocked inverters."""
    m = DRIVES[drive]

    def inv(name, a, y, fingers=1, rows="BT"):
        z = _z(name, r)
        return Stage(name, lambda row: inverter(a, y, z["n"], z["p"], row, fingers=fingers),
                     rows)

    def ci(name, d, o, pc, nc, tag, row):
        z = _z(name, r)
        return Stage(name, lambda rw: clocked_inverter(d, o, pc, nc, z["n"], z["p"], tag, rw),
                     row)

    za = _z("AOI", r)

    def aoi(row):
        pr, nr = ("PB", "NB") if row == "B" else ("PT", "NT")
        return [Part(pr, 0, "e s VPWR hb e h xn sb e", za["p"]),
                Part(nr, 0, "xn s .c1 hb VGND h .c2 sb xn", za["n"])]

    return [inv("CKB", "CLK", "ckb"), inv("CK", "ckb", "ck"),
            ci("CI3", "mb", "s", "ckb", "ck", "a3", "B"), inv("S", "s", "sb", rows="B"),
            ci("CI4", "sb", "s", "ck", "ckb", "a4", "B"),
            inv("Q", "s", "Q", m, rows="B"),
            Stage("AOI", aoi, "B"), inv("ERR", "xn", "ERR", m, rows="B"),
            ci("CI1", "D", "m", "ck", "ckb", "a1", "T"), inv("M", "m", "mb", rows="T"),
            ci("CI2", "mb", "m", "ckb", "ck", "a2", "T"),
            ci("CI5", "D", "h", "ckb", "ck", "a5", "T"), inv("H", "h", "hb", rows="T"),
            ci("CI6", "hb", "h", "ck", "ckb", "a6", "T")]


# Drives the spec asks for that the generator cannot fit yet (library.missing_drives): X4's
# four-finger Q and ERR inverters make the narrowest arrangement 15.64 um (ERR in either row)
# to 17.48 um; two copies side by side must stay within 15.18 um of the taps (latch-up, LU.2/3).
NOT_YET = {"X4": "narrowest arrangement 15.64 um > 15.18 um (latch-up tap distance in the "
                 "abutment array)"}

# (arrangement rank, net order) that routed each drive last time: the build tries it first
# and searches only if it no longer routes (compose.realise_narrowest)
ROUTE_HINT = {"X1": (24, 0), "X2": (12, 0)}


def plan(drive: str, r: float, pfet="pfet_01v8", nfet="nfet_01v8") -> Plan:
    """Stick layout from stages (kanaryflop.layout.compose): the narrowest arrangement that
    routes. Every stage output is a li1 through between its row's nfet and pfet strips; the
    outputs' pins sit beside their throughs; the remaining nets are routed on met1/met2."""
    m = DRIVES[drive]

    def make(c, where, wide):
        islands, n_sd = c.result()
        outputs = []
        for net in ("Q", "ERR"):
            row, origin = where[net]
            pin = pin_beside_through(islands, n_sd, net, row)
            if pin is None:
                pin = OutputPin(net, origin + m, row)
                n_sd = max(n_sd, origin + m + 2)
            outputs.append(pin)
        return Plan(cell_name(drive), n_sd, islands, {}, ["CLK", "D"], outputs, pfet, nfet,
                    wide=wide)

    hint = ROUTE_HINT.get(drive)
    plan_, _, won = realise_narrowest(stages(drive, r), make, limit=60, tries=80, seeds=3,
                                      hint=hint)
    if won != hint:
        import sys
        print(f"razor {drive}: routed at (arrangement rank, net order) {won}; the hint "
              f"{hint} did not route: update ROUTE_HINT", file=sys.stderr)
    return plan_
