"""Razor-style flip-flop: a master-slave flip-flop on CLK, a shadow latch that keeps sampling D
while CLK is high (the detection window: from the rising edge to the falling edge), and
ERR = ~CLK & (Q xor shadow): held low while CLK is high, flagged when CLK falls, valid from the
stated valid time after the falling edge until the next rising edge clears it.

Circuit (static CMOS, clocked-inverter latches; ckb = ~CLK, ck = ~ckb):
  master  m  = ~D  while CLK = 0 (CI1), held by CI2 from mb = ~m while CLK = 1
  slave   s  = ~mb while CLK = 1 (CI3), held by CI4 from sb = ~s while CLK = 0;  Q = ~s
  shadow  h  = ~D  while CLK = 1 (CI5), held by CI6 from hb = ~h while CLK = 0
  compare xn = ~(ckb (s hb + sb h)) (an AOI22 gated by ckb),  ERR = ~xn = ~CLK & (Q xor S)

The compare cannot glitch: it evaluates only while ckb is high, when both latches it reads are
closed. At the rising edge the same ckb edge that opens the slave and the shadow cuts the
compare's pull-down (a ckb nfet in each branch) and pulls xn high (ckb pfets) at once, while a
changing s or h reaches xn only through its clocked inverter and the compare's stack; at the
falling edge the latches close as the compare opens. (The ungated AOI22 raised ERR to about
1 V at tt whenever a D that met setup moved Q: the compare saw the new Q before the shadow's
old value was gone.)

A clocked inverter is a two-high pfet stack and a two-high nfet stack. Those clocked by ck on
their pfets (CI1, CI4, CI6: "A") have the pfet clock next to VPWR and the nfet clock (ckb) next
to the output; those clocked by ckb on their pfets (CI2, CI3, CI5: "B") the other way round.
So an A and a B inverter that drive the same node share their output diffusion in both rows,
and a B beside an A of another latch shares the rails: a latch pair is four gate columns
(ck, data, ckb, data), each carrying an nfet and a pfet of one gate net (layout, below).

Sizing: every nfet is the narrowest logic nfet and every pfet r times it, r the measured
balanced P:N ratio (reports/characterise.json), times the stage's factor in :data:`BOOST`
(or, for the X2 and X4, :data:`BOOST_DRIVE`), measured on the extracted cells.

Layout: on the dense template (kanaryflop.layout.dense, with its band tracks), written below as
stick text per row, like a schematic placed on the grid; see :func:`layout`.
"""
from __future__ import annotations

from kanaryflop.layout.dense import Layout, g, s
from kanaryflop.schematic.topology import Device, Topology
from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T

FUNCTION = "razor_ff"
DRIVES = {"X1": 1, "X2": 2, "X4": 4}
# The widest each drive may be, in sites (issue 14: X1 about the area of the kit's
# dfxtp_1 + dlxtn_1 + xor2_1); a drive above it is a row of reports/not_met.md
TARGET_SITES = {"X1": 19, "X2": 20, "X4": 22}


def _snap(w: float) -> int:
    return int(round(w / 10.0)) * 10


# Stages drawn wider than the balanced inverter, as (nfet, pfet) factors on its widths, measured
# on the R+C extracted X1 at the tt middle table point (as reports/balance.md reads the
# Liberty). With every stage at the measured P:N, CLK->Q rose 17 % later than it
# fell: Q rises only once ck (two inverters after CLK) has opened the slave's nfets, where it
# falls as soon as ckb (one inverter) opens its pfets. The clock inverter CK's pfet (ck rises
# sooner), the slave's input nfets (CI3: s falls sooner) and the Q inverter's pfet are widened.
# M's pfet (off the clock-to-output paths) is drawn as wide as Q's: they share a diffusion
# strip in the X2 and X4, and a width step costs a wider gate pitch there (template.D_WIDTH_STEP).
# ERR rises when CLK falls through CKB's pfet, a three-high nfet stack of the compare and ERR's
# pfet, and falls when CLK rises through CKB's nfet, a ckb pfet and ERR's nfet: the stack's
# nfets are the row's widest (the compare's pull-up, off on both arcs, the narrowest), CKB's
# and ERR's pfets are widened; with the compare's ckb pfets as in :func:`_compare`, ERR
# balances within 10 % (X1-X4, tt: 308/327, 331/362, 380/371 ps worst rise/fall).
BOOST: dict[str, tuple[float, float]] = {
    "CK": (1.0, 1.26), "CI3": (1.24, 1.0), "Q": (1.0, 1.26), "AOI": (1.55, 0.55),
    "G": (1.55, 0.55), "M": (1.0, 1.26), "CKB": (1.0, 1.26), "ERR": (1.0, 1.26)}


def sizes(r: float, boost: tuple[float, float] = (1.0, 1.0)) -> dict[str, int]:
    """nfet and pfet width (nm) of a stage: the narrowest logic nfet and r times it (the
    measured balanced P:N), each times the stage's boost factor."""
    bn, bp = boost
    wn = _snap(tech.MIN_DRAWN_NFET_W * bn)
    wp = _snap(r * tech.MIN_DRAWN_NFET_W * bp)
    if wp > T.D_PB_MAX_W or wn > T.D_NB_MAX_W:
        raise ValueError(f"razor: pfet {wp} nm / nfet {wn} nm (r = {r:.3f}, boost {boost}) "
                         f"exceed the template's rows (pfet <= {T.D_PB_MAX_W}, nfet <= "
                         f"{T.D_NB_MAX_W}); use a stronger pull-up device")
    return {"n": wn, "p": wp}


# Stages of a drive drawn wider still, measured on the extracted X2 and X4 at the same point,
# where the load scales with the drive. The Q inverter's fingers load s, so the X4's s rose and
# fell slowest: CLK->Q came out 22 % later than the X1's and fell 13 % later than it rose. Its
# slave input CI3 and the clock inverters are widened to the rows' widest devices, and the Q
# inverter's nfets (and M's, which share their strip: no width step) by a quarter, as the X2's.
# The X2's Q inverter stands in the top row at the far end of s (compact): its CLK->Q came out
# 440 ps against the X1's and X4's 397 (skew 10.3 %); its CI3 at the X4's widths makes it 412.
BOOST_DRIVE: dict[int, dict[str, tuple[float, float]]] = {
    2: {"Q": (1.24, 1.26), "CI3": (1.55, 1.26)},
    4: {"CI3": (1.55, 1.26), "CK": (1.55, 1.26), "CKB": (1.55, 1.26), "Q": (1.24, 1.26),
        "M": (1.24, 1.26)}}


def _z(stage: str, r: float, m: int = 1) -> dict[str, int]:
    return sizes(r, BOOST_DRIVE.get(m, {}).get(stage) or BOOST.get(stage, (1.0, 1.0)))


def cell_name(drive: str) -> str:
    return f"{tech.LIBRARY}__razor_{DRIVES[drive]}"


# A clocked inverter of kind A has its pfet clocked by ck, B by ckb (module docstring)
CLOCKED = {  # name: (data, output, kind)
    "CI1": ("D", "m", "A"), "CI2": ("mb", "m", "B"),
    "CI3": ("mb", "s", "B"), "CI4": ("sb", "s", "A"),
    "CI5": ("D", "h", "B"), "CI6": ("hb", "h", "A")}


def _clocked_inverter(t: Topology, name: str, z, pfet: str, nfet: str):
    """Kind A: VPWR -ck- .p -data- out, out -ckb- .n -data- VGND; kind B: VPWR -data- .p -ckb-
    out, out -data- .n -ck- VGND."""
    data, out, kind = CLOCKED[name]
    if kind == "A":
        t.add(Device(f"MP{name}a", pfet, f"{name}_p", "ck", "VPWR", "VPB", z["p"]))
        t.add(Device(f"MP{name}b", pfet, out, data, f"{name}_p", "VPB", z["p"]))
        t.add(Device(f"MN{name}a", nfet, f"{name}_n", data, "VGND", "VNB", z["n"]))
        t.add(Device(f"MN{name}b", nfet, out, "ckb", f"{name}_n", "VNB", z["n"]))
    else:
        t.add(Device(f"MP{name}a", pfet, f"{name}_p", data, "VPWR", "VPB", z["p"]))
        t.add(Device(f"MP{name}b", pfet, out, "ckb", f"{name}_p", "VPB", z["p"]))
        t.add(Device(f"MN{name}a", nfet, f"{name}_n", "ck", "VGND", "VNB", z["n"]))
        t.add(Device(f"MN{name}b", nfet, out, data, f"{name}_n", "VNB", z["n"]))


def _inverter(t, name, a, y, z, pfet, nfet, fingers=1):
    for f in range(fingers):
        sfx = f"_{f}" if fingers > 1 else ""
        t.add(Device(f"MP{name}{sfx}", pfet, y, a, "VPWR", "VPB", z["p"]))
        t.add(Device(f"MN{name}{sfx}", nfet, y, a, "VGND", "VNB", z["n"]))


# The compare, gated by the clock: xn = ~(ckb (s hb + sb h)), ERR = ~xn. Each branch of the
# pull-down is a three-high stack from xn to VGND, its gates in the order written (the layout's
# order: LVS does not permute series devices); pfets gated by ckb hold xn high while CLK is
# high. So ERR = ~CLK & (Q xor S): 0 while CLK is high, the compare evaluated only while both
# latches are closed (module docstring).
COMPARE = {"A": ("ckb", "hb", "s"), "B": ("sb", "h", "ckb")}


def _compare(t, z, zg, pfet, nfet):
    """xn = ~(ckb (s hb + sb h)): pull-down :data:`COMPARE` (ckb nfets ``zg`` wide, the
    others ``z``); pull-up (s | hb) to e, (sb | h) from e to xn, and two pfets on ckb to xn,
    one from VPWR and one from e."""
    for br, gates in COMPARE.items():
        nodes = ["xn"] + [f"x{br.lower()}{k}" for k in range(1, len(gates))] + ["VGND"]
        for k, gate in enumerate(gates):
            w = zg["n"] if gate == "ckb" else z["n"]
            t.add(Device(f"MNX{br}{k + 1}", nfet, nodes[k], gate, nodes[k + 1], "VNB", w))
    t.add(Device("MPX1", pfet, "e", "s", "VPWR", "VPB", z["p"]))
    t.add(Device("MPX2", pfet, "e", "hb", "VPWR", "VPB", z["p"]))
    t.add(Device("MPX3", pfet, "xn", "sb", "e", "VPB", z["p"]))
    t.add(Device("MPX4", pfet, "xn", "h", "e", "VPB", z["p"]))
    # ckb pfets: one from VPWR, one from e (it pulls xn up only where (s | hb) holds e at
    # VPWR; the error A clears through one, B through both: each clear as fast as its flag)
    t.add(Device("MPXGa", pfet, "xn", "ckb", "e", "VPB", zg["p"]))
    t.add(Device("MPXGb", pfet, "xn", "ckb", "VPWR", "VPB", zg["p"]))


def topology(drive: str, r: float, pfet="pfet_01v8", nfet="nfet_01v8") -> Topology:
    m = DRIVES[drive]
    t = Topology(cell_name(drive), ["CLK", "D"], ["ERR", "Q"], sequential="razor_ff")
    _inverter(t, "CKB", "CLK", "ckb", _z("CKB", r, m), pfet, nfet)
    _inverter(t, "CK", "ckb", "ck", _z("CK", r, m), pfet, nfet)
    for name in ("CI1", "CI2"):                       # master: CI1 passes D while CLK = 0
        _clocked_inverter(t, name, _z(name, r, m), pfet, nfet)
    _inverter(t, "M", "m", "mb", _z("M", r, m), pfet, nfet)
    for name in ("CI3", "CI4"):                       # slave: CI3 passes mb while CLK = 1
        _clocked_inverter(t, name, _z(name, r, m), pfet, nfet)
    _inverter(t, "S", "s", "sb", _z("S", r, m), pfet, nfet)
    _inverter(t, "Q", "s", "Q", _z("Q", r, m), pfet, nfet, m)
    for name in ("CI5", "CI6"):                       # shadow: CI5 passes D while CLK = 1
        _clocked_inverter(t, name, _z(name, r, m), pfet, nfet)
    _inverter(t, "H", "h", "hb", _z("H", r, m), pfet, nfet)
    _compare(t, _z("AOI", r, m), _z("G", r, m), pfet, nfet)
    _inverter(t, "ERR", "xn", "ERR", _z("ERR", r, m), pfet, nfet, m)
    return t


# X4 (the wider arrangement, :func:`core`): the band of each core column's gate contact that the
# strips do not decide (a column through both rows, or a single-row column contacted across the
# other row): B for the nets the bottom row drives (ck, s, sb, xn), T for the top row's (mb,
# ckb, h, hb); from the core's first column
PADS = {2: "B", 3: "T", 4: "T", 6: "B", 8: "T", 10: "B", 12: "T", 13: "T", 15: "T", 16: "T"}

# The compare's pull-down and pull-up as one pair of strips (columns 11-16 of the X4's core): the
# gate order s hb ckb sb h ckb puts VPWR / VGND at both ends and lets each pull-up gate share
# its column with its pull-down gate: branch A (s, hb) with its ckb nfet next to xn, branch B
# (sb, h) with its ckb nfet next to VGND (:data:`COMPARE` states the same orders), and two
# pfets on ckb to xn, one from e and one from VPWR (:func:`_compare`)
COMPARE_NB = "VGND s .xa2 hb .xa1 ckb xn sb .xb1 h .xb2 ckb VGND"
COMPARE_PB = "e s VPWR hb e ckb xn sb e h xn ckb VPWR"
# The same stacks mirrored, for the X1 and X2 (columns 10-15): ckb h sb | ckb hb s. The
# pull-up's chain then runs e, xn, e, xn, VPWR, e, VPWR, so it still ends on VPWR beside ERR;
# s comes last, under the Q inverter of the top row (one poly line through both rows), and h
# second, under H's gate
COMPARE_NB_M = "VGND ckb .xb2 h .xb1 sb xn ckb .xa1 hb .xa2 s VGND"
COMPARE_PB_M = "e ckb xn h e sb xn ckb VPWR hb e s VPWR"

# The latch pairs' strips in the top row (nfets from the VGND at their left, pfets one column
# right of them) and the slave pair in the bottom row, under the master
LATCH_NT = "VGND ck .a2n mb m ckb .a1n D VGND ck .a5n D h ckb .a6n hb VGND"
LATCH_PT = "VPWR mb .a2p ckb m D .a1p ck VPWR D .a5p ckb h hb .a6p ck VPWR"
SLAVE_NB = "VGND ck .a3n mb s ckb .a4n sb VGND"
SLAVE_PB = "VPWR mb .a3p ckb s sb .a4p ck VPWR"
# X1 / X2 gate contacts (the columns the strips do not decide): ck, s and sb in the bottom band,
# mb, ckb, h and hb in the top one
# Room for li1 paths (column, column, nm, as in Layout.min_gap): between Q's output and its
# gate in the top row, where the X1's router otherwise climbs onto met1 past the 10 % cap
ROUTING_ROOM: dict[int, list] = {1: [(s(15), g(15), 300)], 2: []}
PADS_12 = {1: "B", 2: "T", 3: "T", 5: "B", 7: "T", 9: "B", 10: "T", 11: "T", 13: "T", 14: "T",
           15: "B"}


def _w(z: dict, stages, k: str) -> list[int]:
    """Widths ("n" or "p") of the stages' devices, in order."""
    return [z[st][k] for st in stages]


def compact(L: Layout, z: dict, m: int) -> None:
    """The X1 and X2 (17 gate columns, and one more for the X2's second ERR finger): M beside the
    master's nfets at column 0 of the top row, the latch pairs from column 1 on, H (column 11)
    over the compare's h, and the Q inverter over its s (column 15: one poly line, contacted in
    the bottom band) beside CKB; the slave pair from column 1 of the bottom row, CK and S (7, 8),
    the mirrored compare (10-15) and ERR. Column 9 of the bottom row stays free for ck's poly up
    to the shadow's ck pfet, as column 6 (the top row's D) does between the slave pair and CK.
    The X2's second Q finger is column 16 of the top row (over the second ERR finger's xn, split
    poly), sharing Q's output with the first, and CKB moves one column right. (With the second
    Q finger at column 0 of the bottom row, its Q and s ran on met1 across the cell: 12 %.)"""
    lat = ["CI2"] * 2 + ["CI1"] * 2 + ["CI5"] * 2 + ["CI6"] * 2
    sl = ["CI3"] * 2 + ["CI4"] * 2
    L.strip("NT", 0, "mb m " + LATCH_NT, _w(z, ["M"] + lat, "n"))
    L.strip("PT", 0, "mb m VPWR", z["M"]["p"])
    L.strip("PT", 2, LATCH_PT, _w(z, lat, "p"))
    L.strip("PT", 11, "VPWR h hb", z["H"]["p"])
    L.strip("NT", 11, "VGND h hb", z["H"]["n"])
    if m == 1:
        L.strip("PT", 15, "Q s VPWR CLK ckb", _w(z, ["Q", "CKB"], "p"))
        L.strip("NT", 15, "Q s VGND CLK ckb", _w(z, ["Q", "CKB"], "n"))
    else:
        # Q's two fingers share their output, a rail each side, the first rail with CKB
        L.strip("PT", 15, "VPWR s Q s VPWR CLK ckb", _w(z, ["Q", "Q", "CKB"], "p"))
        L.strip("NT", 15, "VGND s Q s VGND CLK ckb", _w(z, ["Q", "Q", "CKB"], "n"))
    L.strip("NB", 1, SLAVE_NB, _w(z, sl, "n"))
    L.strip("PB", 2, SLAVE_PB, _w(z, sl, "p"))
    L.strip("NB", 7, "ck ckb VGND s sb", _w(z, ["CK", "S"], "n"))
    L.strip("PB", 7, "ck ckb VPWR s sb", _w(z, ["CK", "S"], "p"))
    err = " xn ERR" + (" xn VGND" if m == 2 else "")
    cmp = ["G" if gt == "ckb" else "AOI" for gt in COMPARE_NB_M.split()[1::2]]
    est = cmp + ["ERR"] * m
    L.strip("NB", 10, COMPARE_NB_M + err, _w(z, est, "n"))
    L.strip("PB", 10, COMPARE_PB_M + err.replace("VGND", "VPWR"), _w(z, est, "p"))
    L.pads(PADS_12)
    for a, b, d in ROUTING_ROOM[m]:
        L.min_gap(a, b, d)


def core(L: Layout, z: dict, nt=("", []), nb=("", []), err=("", [])) -> None:
    """The X4's latches, clock inverters, S, H and the compare, from column 3 on (see
    :func:`layout`). ``nt`` / ``nb``: stick text and widths of devices that continue the latch
    pairs' nfet strips to their left (they share the VGND end); ``err``: those that continue the
    compare's strips to the right (rail first, as for the nfets; the pfets take the same text
    with VPWR)."""
    o = 1
    lat = ["CI2"] * 2 + ["CI1"] * 2 + ["CI5"] * 2 + ["CI6"] * 2
    sl = ["CI3"] * 2 + ["CI4"] * 2
    L.strip("PT", o + 3, LATCH_PT + " h hb", _w(z, lat + ["H"], "p"))
    L.strip("PT", o + 14, "ckb CLK VPWR", z["CKB"]["p"])
    k = len(nt[1])
    L.strip("NT", o + 2 - k, nt[0] + LATCH_NT, nt[1] + _w(z, lat, "n"))
    L.strip("NT", o + 11, "VGND h hb", z["H"]["n"])
    L.strip("NT", o + 14, "ckb CLK VGND", z["CKB"]["n"])
    k = len(nb[1])
    L.strip("NB", o + 2 - k, nb[0] + SLAVE_NB, nb[1] + _w(z, sl, "n"))
    L.strip("PB", o + 3, SLAVE_PB, _w(z, sl, "p"))
    L.strip("NB", o + 8, "ck ckb VGND s sb", _w(z, ["CK", "S"], "n"))
    L.strip("PB", o + 8, "ck ckb VPWR s sb", _w(z, ["CK", "S"], "p"))
    cmp = ["G" if gt == "ckb" else "AOI" for gt in COMPARE_NB.split()[1::2]]
    L.strip("NB", o + 11, COMPARE_NB + err[0].replace("VPWR", "VGND"),
            _w(z, cmp, "n") + [w["n"] for w in err[1]])
    L.strip("PB", o + 11, COMPARE_PB + err[0].replace("VGND", "VPWR"),
            _w(z, cmp, "p") + [w["p"] for w in err[1]])
    L.pads({o + j: band for j, band in PADS.items()})
    L.pads({1: "B", 2: "B", o + 17: "B", o + 18: "B"})


def layout(drive: str, r: float, pfet="pfet_01v8", nfet="nfet_01v8") -> Layout:
    """The dense layout (X1: 19 sites, X2: 20, X4: 22). Both rows share the gate columns; a
    column whose net is the same in both rows carries one poly line through both, contacted in
    the band of the row that drives the net (:data:`PADS_12`, :data:`PADS`), so the clocks, D,
    mb, h and s reach the other row on poly, and a single-row column whose net the other row
    drives is contacted there, its poly crossing that row where it has no device.

    The top row holds the master and the shadow latch pairs (B then A inverter, sharing m or h;
    the master's A and the shadow's B share a ck column and the rails), M, H and CKB; the
    bottom row the slave pair under the master's columns (mb, ck, ckb run through), CK, S,
    the clock-gated compare and ERR. The X1 and X2 (:func:`compact`) draw the compare mirrored
    and put the Q inverter in the top row over its s gate; its columns 10, 13 and 14 reach up
    to the top row's ckb, ckb and hb, which the top row leaves free, and H sits over its h.
    The X1, as :meth:`Layout.stick_rows` prints it (gate columns 0-8, 9-16):

        PT: mb    [m]   VPWR        VPWR  [mb]  .     [ckb] m     [D]   .     [ck]  VPWR  [D]   .     [ckb] h     [hb]  .
        NT: mb    [m]   VGND  [ck]  .     [mb]  m     [ckb] .     [D]   VGND  [ck]  .     [D]   h     [ckb] .     [hb]  VGND
        PB:                         VPWR  [mb]  .     [ckb] s     [sb]  .     [ck]  VPWR        ck    [ckb] VPWR  [s]   sb
        NB:             VGND  [ck]  .     [mb]  s     [ckb] .     [sb]  VGND                    ck    [ckb] VGND  [s]   sb

        PT: .     [ck]  VPWR        VPWR  [h]   hb                                  Q     [s]   VPWR  [CLK] ckb
        NT: VGND                    VGND  [h]   hb                                  Q     [s]   VGND  [CLK] ckb
        PB: sb          e     [ckb] xn    [h]   e     [sb]  xn    [ckb] VPWR  [hb]  e     [s]   VPWR  [xn]  ERR
        NB: sb          VGND  [ckb] .     [h]   .     [sb]  xn    [ckb] .     [hb]  .     [s]   VGND  [xn]  ERR

    The X2 adds Q's second finger beside its first in the top row (VPWR s Q s VPWR, then CKB)
    and ERR's second finger after its first in the bottom row; the X4 (:func:`core`: the compare in its first
    order, everything from column 3) draws Q and ERR as blocks of two fingers in each row, each
    joining the rows through its own contacts under the VPWR rail.
    """
    m = DRIVES[drive]
    z = {st: _z(st, r, m) for st in ("CKB", "CK", "M", "S", "Q", "H", "AOI", "G", "ERR",
                                  *CLOCKED)}
    L = Layout(cell_name(drive), pfet, nfet, band_tracks=True)
    zq, ze = z["Q"], z["ERR"]
    if m in (1, 2):
        compact(L, z, m)
    else:
        # two fingers of Q beside M and two of ERR at the right in the top row, and two more of
        # each under them in the bottom row: Q and ERR each join the rows through their own
        # contacts, one above the other under the VPWR rail
        core(L, z, nt=("mb m VGND s Q s ", [z["M"]["n"], zq["n"], zq["n"]]),
             nb=("VGND s Q s ", [zq["n"], zq["n"]]), err=(" xn ERR xn VGND", [ze, ze]))
        L.strip("PT", 0, "mb m VPWR s Q s VPWR", [z["M"]["p"], zq["p"], zq["p"]])
        L.strip("PB", 1, "VPWR s Q s VPWR", zq["p"])
        L.strip("PT", 18, "VPWR xn ERR xn VPWR", ze["p"])
        L.strip("NT", 18, "VGND xn ERR xn VGND", ze["n"])
    L.pins("CLK", "D", "Q", "ERR")
    return L
