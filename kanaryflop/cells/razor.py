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

from kanaryflop.layout.stick import Island, OutputPin, Plan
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


def topology(drive: str, r: float, pfet="pfet_01v8_hvt", nfet="nfet_01v8") -> Topology:
    z = sizes(r)
    m = DRIVES[drive]
    t = Topology(cell_name(drive), ["CLK", "D"], ["ERR", "Q"], sequential="razor")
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


def _fingers(first: str, rail: str, gate: str, out: str, m: int) -> str:
    """rail g out g rail ... for m fingers, starting from ``first`` (= rail)."""
    toks = [first]
    for f in range(m):
        toks += [gate, out if f % 2 == 0 else rail]
    return " ".join(toks)


def plan(drive: str, r: float, pfet="pfet_01v8_hvt", nfet="nfet_01v8") -> Plan:
    """Stick layout. Bottom row: m inverter, master, slave, Q fingers; the ck inverter. Top row:
    CLK inverter, shadow (aligned with the master, so their pfet-only clock columns share one
    poly across both rows and carry ck and ckb between them), ERR fingers; the AOI22; the s and
    h inverters. Other nets cross between the rows on met2."""
    z = sizes(r)
    m = DRIVES[drive]
    n, p = z["n"], z["p"]
    q_end = 13 + m                        # S/D after the last Q finger
    inv_ck = q_end + 2
    err_end = 7 + m
    aoi = err_end + 2
    inv_sh = aoi + 6
    bottom_p = ("mb m VPWR - VPWR ck .a1 D m mb .a2 - .a2 ckb VPWR - VPWR ckb .a3 mb s sb "
                ".a4 - .a4 ck " + _fingers("VPWR", "VPWR", "s", "Q", m))
    bottom_n = ("mb m VGND ckb .b1 - .b1 D m mb .b2 ck VGND - VGND ck .b3 - .b3 mb s sb "
                ".b4 ckb VGND - " + _fingers("VGND", "VGND", "s", "Q", m))
    top_p = "ckb CLK VPWR - VPWR ck .a6 hb h D .a5 - .a5 ckb " + _fingers("VPWR", "VPWR", "xn", "ERR", m)
    top_n = "ckb CLK VGND ckb .b6 - .b6 hb h D .b5 ck VGND - " + _fingers("VGND", "VGND", "xn", "ERR", m)
    islands = [
        Island.parse("PB", 0, bottom_p, p), Island.parse("NB", 0, bottom_n, n),
        Island.parse("PB", inv_ck, "VPWR ckb ck", p), Island.parse("NB", inv_ck, "VGND ckb ck", n),
        Island.parse("PT", 0, top_p, p), Island.parse("NT", 0, top_n, n),
        Island.parse("PT", aoi, "VPWR s e sb xn h e hb VPWR", p),
        Island.parse("NT", aoi, "c1 s xn sb .c2 h VGND hb c1", n),
        Island.parse("PT", inv_sh, "sb s VPWR h hb", p), Island.parse("NT", inv_sh, "sb s VGND h hb", n),
    ]
    outputs = [OutputPin("Q", q_end, "B"), OutputPin("ERR", err_end, "T")]
    return Plan(cell_name(drive), inv_sh + 3, islands, {}, ["CLK", "D"], outputs, pfet, nfet)
