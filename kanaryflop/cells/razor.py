"""Razor-style flip-flop: a master-slave flip-flop on CLK, a shadow latch that keeps sampling D
while CLK is high (the detection window: from the rising edge to the falling edge), and
ERR = Q xor shadow, valid from the falling edge of CLK to the next falling edge.

Circuit (static CMOS, clocked-inverter latches; ckb = ~CLK, ck = ~ckb):
  master  m  = ~D  while CLK = 0 (CI1), held by CI2 from mb = ~m while CLK = 1
  slave   s  = ~mb while CLK = 1 (CI3), held by CI4 from sb = ~s while CLK = 0;  Q = ~s
  shadow  h  = ~D  while CLK = 1 (CI5), held by CI6 from hb = ~h while CLK = 0
  compare xn = ~(s hb + sb h) (AOI22, = XNOR(s, h)),  ERR = ~xn = Q xor S

Sizing: every nfet is the narrowest logic nfet; every pfet is r times it, r the measured
balanced P:N ratio (the clocked inverters' two-high stacks are stacked on both sides, so the
same ratio balances them to the measured stack factors' difference). Drives scale the Q and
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


def sizes(r: float) -> dict[str, int]:
    wn = tech.MIN_DRAWN_NFET_W
    wp = _snap(r * wn)
    if wp > T.PB_MAX_W // 10 * 10:
        raise ValueError(f"razor: pfet {wp} nm (r = {r:.3f}) exceeds the split pfet row "
                         f"({T.PB_MAX_W} nm); use a stronger pull-up device")
    return {"n": wn, "p": wp}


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
    z = sizes(r)
    m = DRIVES[drive]
    t = Topology(cell_name(drive), ["CLK", "D"], ["ERR", "Q"], sequential="razor_ff")
    _inverter(t, "CKB", "CLK", "ckb", z, pfet, nfet)
    _inverter(t, "CK", "ckb", "ck", z, pfet, nfet)
    # master: CI1 passes D while CLK = 0, CI2 holds while CLK = 1
    _clocked_inverter(t, "CI1", "D", "m", "ck", "ckb", z, pfet, nfet, True, True)
    _inverter(t, "M", "m", "mb", z, pfet, nfet)
    _clocked_inverter(t, "CI2", "mb", "m", "ckb", "ck", z, pfet, nfet, True, True)
    # slave: CI3 passes mb while CLK = 1, CI4 holds while CLK = 0
    _clocked_inverter(t, "CI3", "mb", "s", "ckb", "ck", z, pfet, nfet, True, True)
    _inverter(t, "S", "s", "sb", z, pfet, nfet)
    _clocked_inverter(t, "CI4", "sb", "s", "ck", "ckb", z, pfet, nfet, True, True)
    _inverter(t, "Q", "s", "Q", z, pfet, nfet, m)
    # shadow: CI5 passes D while CLK = 1, CI6 holds while CLK = 0
    _clocked_inverter(t, "CI5", "D", "h", "ckb", "ck", z, pfet, nfet, True, True)
    _inverter(t, "H", "h", "hb", z, pfet, nfet)
    _clocked_inverter(t, "CI6", "hb", "h", "ck", "ckb", z, pfet, nfet, True, True)
    # compare: xn = ~(s hb + sb h); ERR = ~xn
    t.add(Device("MNX1", nfet, "xn", "s", "c1", "VNB", z["n"]))
    t.add(Device("MNX2", nfet, "c1", "hb", "VGND", "VNB", z["n"]))
    t.add(Device("MNX3", nfet, "xn", "sb", "c2", "VNB", z["n"]))
    t.add(Device("MNX4", nfet, "c2", "h", "VGND", "VNB", z["n"]))
    t.add(Device("MPX1", pfet, "e", "s", "VPWR", "VPB", z["p"]))
    t.add(Device("MPX2", pfet, "e", "hb", "VPWR", "VPB", z["p"]))
    t.add(Device("MPX3", pfet, "xn", "sb", "e", "VPB", z["p"]))
    t.add(Device("MPX4", pfet, "xn", "h", "e", "VPB", z["p"]))
    _inverter(t, "ERR", "xn", "ERR", z, pfet, nfet, m)
    return t


def stages(drive: str, r: float) -> list[Stage]:
    """The flip-flop as layout stages, in the order each row takes them. The bottom row holds
    the slave latch, Q and the compare; the top row the master and the shadow latch, so D
    stays in the top row and only mb, h and hb cross to the bottom. The clock inverters
    lead a row each (the search picks which), so the clock starts at the cell's left and
    its poly-sharing columns line up with the first clocked inverters."""
    z = sizes(r)
    m = DRIVES[drive]
    n, p = z["n"], z["p"]

    def inv(a, y, fingers=1):
        return lambda row: inverter(a, y, n, p, row, fingers=fingers)

    def ci(d, o, pc, nc, tag):
        return lambda row: clocked_inverter(d, o, pc, nc, n, p, tag, row)

    def aoi(row):
        pr, nr = ("PB", "NB") if row == "B" else ("PT", "NT")
        return [Part(pr, 0, "e s VPWR hb e h xn sb e", p),
                Part(nr, 0, "xn s .c1 hb VGND h .c2 sb xn", n)]

    return [Stage("CKB", inv("CLK", "ckb")), Stage("CK", inv("ckb", "ck")),
            Stage("CI3", ci("mb", "s", "ckb", "ck", "a3"), "B"), Stage("S", inv("s", "sb"), "B"),
            Stage("CI4", ci("sb", "s", "ck", "ckb", "a4"), "B"),
            Stage("Q", inv("s", "Q", m), "B"),
            Stage("AOI", aoi, "B"), Stage("ERR", inv("xn", "ERR", m), "B"),
            Stage("CI1", ci("D", "m", "ck", "ckb", "a1"), "T"), Stage("M", inv("m", "mb"), "T"),
            Stage("CI2", ci("mb", "m", "ckb", "ck", "a2"), "T"),
            Stage("CI5", ci("D", "h", "ckb", "ck", "a5"), "T"), Stage("H", inv("h", "hb"), "T"),
            Stage("CI6", ci("hb", "h", "ck", "ckb", "a6"), "T")]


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
