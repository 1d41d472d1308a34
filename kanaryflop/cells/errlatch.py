"""Sticky error latch with clear: once E is seen high, ERR stays high until CLR_B goes low.

Circuit: the state is held by an OAI21 and an inverter in a loop,
  qb = ~((E | q) & CLR_B),   q = ~qb,   ERR = ~qb (its own output inverter, so the load on ERR
  never disturbs the loop).
CLR_B low forces qb high (clear dominates); with CLR_B high, E high pulls qb low and the loop
keeps it there after E falls. Static CMOS: no race, no clock.

Sizing, all from reports/characterise.json (kanaryflop.sizing): wn = the narrowest logic nfet,
wp = r wn (r the balanced P:N ratio). The OAI's pull-down is a two-high stack whose switching
input (E) sits next to the output: its nfets are wn times the measured delay factor k_n(2, 1);
its pull-up for E is the two-high pfet chain with E next to the rail: r wn k_p(2, 2), drawn as
two parallel chains of half that width so each pfet fits a pfet row. The CLR_B pfet
(a single device) is as wide as the chain's fingers. ERR rises through one pfet and falls
through one nfet of the output inverter, whose sizes are r wn / wn.
"""
from __future__ import annotations

from kanaryflop import sizing
from kanaryflop.layout.dense import Layout, g, s
from kanaryflop.schematic.topology import Device, Topology
from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T

FUNCTION = "sticky_error_latch"
DRIVES = {"X1": 1}
TARGET_SITES = {"X1": 6}                 # issue 12: the widest it may be, in sites


def _snap(w: float) -> int:
    return int(round(w / 10.0)) * 10


def cell_name(drive: str) -> str:
    return f"{tech.LIBRARY}__errlatch_{DRIVES[drive]}"


def sizes(r: float, pfet: str = "pfet_01v8", nfet: str = "nfet_01v8") -> dict[str, int]:
    wn = tech.MIN_DRAWN_NFET_W
    kn = sizing.stack_delay_factors(nfet)["by_position"]["2"][0]     # E next to the output
    kp = sizing.stack_delay_factors(pfet)["by_position"]["2"][1]     # E next to the rail
    z = {"n": wn, "p": _snap(r * wn), "n_oai": _snap(kn * wn),
         "p_oai": _snap(r * kp * wn / 2)}
    if max(z["p_oai"], z["p"]) > T.D_PB_MAX_W or z["n_oai"] > T.D_NB_MAX_W:
        raise ValueError(f"errlatch: sizes {z} do not fit the template's rows "
                         f"(pfet <= {T.D_PB_MAX_W}, nfet <= {T.D_NB_MAX_W})")
    return z


def topology(drive: str, r: float, pfet="pfet_01v8", nfet="nfet_01v8") -> Topology:
    z = sizes(r, pfet, nfet)
    t = Topology(cell_name(drive), ["CLR_B", "E"], ["ERR"], sequential=FUNCTION)
    # OAI21: qb = ~((E | q) & CLR_B)
    t.add(Device("MNE", nfet, "x", "E", "qb", "VNB", z["n_oai"]))
    t.add(Device("MNQ", nfet, "qb", "q", "x", "VNB", z["n_oai"]))
    t.add(Device("MNC", nfet, "VGND", "CLR_B", "x", "VNB", z["n_oai"]))
    t.add(Device("MPC", pfet, "qb", "CLR_B", "VPWR", "VPB", z["p_oai"]))
    for f, y in ((0, "y0"), (1, "y1")):
        t.add(Device(f"MPE{f}", pfet, "VPWR", "E", y, "VPB", z["p_oai"]))
        t.add(Device(f"MPQ{f}", pfet, y, "q", "qb", "VPB", z["p_oai"]))
    for name, out in (("INVQ", "q"), ("INVERR", "ERR")):
        t.add(Device(f"MP{name}", pfet, out, "qb", "VPWR", "VPB", z["p"]))
        t.add(Device(f"MN{name}", nfet, out, "qb", "VGND", "VNB", z["n"]))
    return t


def layout(drive: str, r: float, pfet="pfet_01v8", nfet="nfet_01v8"):
    """The dense layout: four gate columns (qb, CLR_B, q, E) through both rows.

        PT: ERR [qb] VPWR [CLR_B] qb [q] .y1 [E] VPWR      INVERR p, MPC, MPQ1, MPE1
        PB: q [qb] VPWR          qb [q] .y0 [E] VPWR      INVQ p, MPQ0, MPE0
        NB: q [qb] VGND [CLR_B] x  [q] qb   [E] x         INVQ n, MNC, MNQ, MNE
        NT: ERR [qb] VGND                                   INVERR n
    """
    z = sizes(r, pfet, nfet)
    L = Layout(cell_name(drive), pfet, nfet)
    L.strip("NB", 0, "q qb VGND CLR_B x q qb E x", [z["n"], z["n_oai"], z["n_oai"], z["n_oai"]])
    L.strip("PB", 0, "q qb VPWR", z["p"])
    L.strip("PB", 2, "qb q .y0 E VPWR", z["p_oai"])
    L.strip("PT", 0, "ERR qb VPWR CLR_B qb q .y1 E VPWR", [z["p"], z["p_oai"], z["p_oai"],
                                                          z["p_oai"]])
    L.strip("NT", 0, "ERR qb VGND", z["n"])
    L.pads({0: "T", 1: "B", 2: "B", 3: "T"})
    # room for ERR beside qb's contact in band T, and for qb to rise beside q's in band B
    L.min_gap(s(0), g(0), 340)
    L.min_gap(g(2), s(3), 340)
    L.pins("CLR_B", "E", "ERR")
    return L
