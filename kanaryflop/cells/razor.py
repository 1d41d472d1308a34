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
# balances within 6 % (X1-X4, tt: 314/324, 336/355, 380/371 ps worst rise/fall).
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
BOOST_DRIVE: dict[int, dict[str, tuple[float, float]]] = {
    2: {"Q": (1.24, 1.26)},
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


# The band of each core column's gate contact that the strips do not decide (a column through
# both rows, or a single-row column contacted across the other row): B for the nets the
# bottom row drives (ck, s, sb, xn), T for the top row's (mb, ckb, h, hb); from the core's
# first column, as drawn for the X1
PADS = {2: "B", 3: "T", 4: "T", 6: "B", 8: "T", 10: "B", 12: "T", 13: "T", 15: "T", 16: "T"}


# Room for li1 paths, per drive: (column, column, nm) as in Layout.min_gap, counted from the
# core's first column (X2: beside the shadow's ckb gate, where ckb and hb meet s's pad)
ROUTING_ROOM: dict[int, list] = {1: [], 2: [(s(10), g(10), 335)], 4: []}

# The compare's pull-down and pull-up as one pair of strips (columns 11-16 of the core): the
# gate order s hb ckb sb h ckb puts VPWR / VGND at both ends and lets each pull-up gate share
# its column with its pull-down gate: branch A (s, hb) with its ckb nfet next to xn, branch B
# (sb, h) with its ckb nfet next to VGND (:data:`COMPARE` states the same orders), and two
# pfets on ckb from VPWR to xn
COMPARE_NB = "VGND s .xa2 hb .xa1 ckb xn sb .xb1 h .xb2 ckb VGND"
COMPARE_PB = "e s VPWR hb e ckb xn sb e h xn ckb VPWR"


def core(L: Layout, z: dict, o: int, nt=("", []), nb=("", []), err=("", [])) -> None:
    """The latches, clock inverters, S, H and the compare: every drive's layout from column
    ``o`` + 2 on (see :func:`layout`). ``nt`` / ``nb``: stick text and widths of devices that
    continue the latch pairs' nfet strips to their left (they share the VGND end); ``err``:
    those that continue the compare's strips to the right (rail first, as for the nfets; the
    pfets take the same text with VPWR)."""
    L.strip("PT", o + 3, "VPWR mb .a2p ckb m D .a1p ck VPWR D .a5p ckb h hb .a6p ck VPWR h hb",
            [z["CI2"]["p"], z["CI2"]["p"], z["CI1"]["p"], z["CI1"]["p"],
             z["CI5"]["p"], z["CI5"]["p"], z["CI6"]["p"], z["CI6"]["p"], z["H"]["p"]])
    L.strip("PT", o + 14, "ckb CLK VPWR", z["CKB"]["p"])
    k = len(nt[1])
    L.strip("NT", o + 2 - k, nt[0] + "VGND ck .a2n mb m ckb .a1n D VGND ck .a5n D h ckb .a6n hb "
            "VGND", nt[1] + [z["CI2"]["n"], z["CI2"]["n"], z["CI1"]["n"], z["CI1"]["n"],
                             z["CI5"]["n"], z["CI5"]["n"], z["CI6"]["n"], z["CI6"]["n"]])
    L.strip("NT", o + 11, "VGND h hb", z["H"]["n"])
    L.strip("NT", o + 14, "ckb CLK VGND", z["CKB"]["n"])
    k = len(nb[1])
    L.strip("NB", o + 2 - k, nb[0] + "VGND ck .a3n mb s ckb .a4n sb VGND",
            nb[1] + [z["CI3"]["n"], z["CI3"]["n"], z["CI4"]["n"], z["CI4"]["n"]])
    L.strip("PB", o + 3, "VPWR mb .a3p ckb s sb .a4p ck VPWR",
            [z["CI3"]["p"], z["CI3"]["p"], z["CI4"]["p"], z["CI4"]["p"]])
    L.strip("NB", o + 8, "ck ckb VGND s sb", [z["CK"]["n"], z["S"]["n"]])
    L.strip("PB", o + 8, "ck ckb VPWR s sb", [z["CK"]["p"], z["S"]["p"]])
    a, gz = z["AOI"], z["G"]
    gates = COMPARE_NB.split()[1::2]
    L.strip("NB", o + 11, COMPARE_NB + err[0].replace("VPWR", "VGND"),
            [gz["n"] if gt == "ckb" else a["n"] for gt in gates] + [w["n"] for w in err[1]])
    L.strip("PB", o + 11, COMPARE_PB + err[0].replace("VGND", "VPWR"),
            [gz["p"] if gt == "ckb" else a["p"] for gt in gates] + [w["p"] for w in err[1]])


def layout(drive: str, r: float, pfet="pfet_01v8", nfet="nfet_01v8") -> Layout:
    """The dense layout (X1: 20 sites, X2: 21, X4: 23). Both rows share the gate columns; a
    column whose net is the same in both rows carries one poly line through both, contacted in
    the band of the row that drives the net (:data:`PADS`), so the clocks, D, mb and h reach
    the other row on poly, and a single-row column whose net the other row drives is contacted
    there, its poly crossing that row where it has no device.

    The top row holds the master and the shadow latch pairs (B then A inverter, sharing m or h;
    the master's A and the shadow's B share a ck column and the rails), M, H and CKB; the
    bottom row the slave pair under the master's columns (mb, ck, ckb run through), Q, CK, S,
    the clock-gated compare and ERR (columns 12, 13, 15 and 16 reach up to the top row's
    hb, ckb, h and ckb; the top row leaves them free). The X1, as :meth:`Layout.stick_rows`
    prints it (gate columns 0-8, 9-17):

        PT: VPWR  [m]   mb                      VPWR  [mb]  .     [ckb] m     [D]   .     [ck]  VPWR  [D]   .     [ckb] h
        NT: VGND  [m]   mb          VGND  [ck]  .     [mb]  m     [ckb] .     [D]   VGND  [ck]  .     [D]   h     [ckb] .
        PB: VPWR  [s]   Q                       VPWR  [mb]  .     [ckb] s     [sb]  .     [ck]  VPWR        ck    [ckb] VPWR
        NB: VGND  [s]   Q           VGND  [ck]  .     [mb]  s     [ckb] .     [sb]  VGND                    ck    [ckb] VGND

        PT: h     [hb]  .     [ck]  VPWR  [h]   hb                      ckb   [CLK] VPWR
        NT: .     [hb]  VGND        VGND  [h]   hb                      ckb   [CLK] VGND
        PB: VPWR  [s]   sb          VPWR  [s]   e     [hb]  VPWR  [ckb] xn    [sb]  e     [h]   xn    [ckb] VPWR  [xn]  ERR
        NB: VGND  [s]   sb          VGND  [s]   .     [hb]  .     [ckb] xn    [sb]  .     [h]   .     [ckb] VGND  [xn]  ERR

    The X2 adds Q's second nfet beside its first and its pfet beside M, and ERR's second finger
    above its first; the X4 (everything one column right) draws Q and ERR as blocks of two
    fingers in each row, each joining the rows through its own contacts under the VPWR rail.
    """
    m = DRIVES[drive]
    z = {st: _z(st, r, m) for st in ("CKB", "CK", "M", "S", "Q", "H", "AOI", "G", "ERR",
                                  *CLOCKED)}
    L = Layout(cell_name(drive), pfet, nfet, band_tracks=True)
    zq, ze = z["Q"], z["ERR"]
    o = 0 if m != 4 else 1       # X4: M moves one column left of the Q inverter's block
    if m == 1:
        core(L, z, o, err=(" xn ERR", [ze]))
        L.strip("PT", 0, "VPWR m mb", z["M"]["p"])
        L.strip("NT", 0, "VGND m mb", z["M"]["n"])
        L.strip("NB", 0, "VGND s Q", zq["n"])
        L.strip("PB", 0, "VPWR s Q", zq["p"])
    elif m == 2:
        # Q's second nfet beside its first, its second pfet beside M in the top row (Q joins
        # the rows on li1 through the empty column 2); ERR's second finger above its first
        core(L, z, o, nb=("VGND s Q s ", [zq["n"], zq["n"]]), err=(" xn ERR", [ze]))
        L.strip("PT", 0, "mb m VPWR s Q", [z["M"]["p"], zq["p"]])
        L.strip("NT", 0, "mb m VGND", z["M"]["n"])
        L.strip("PB", 0, "VPWR s Q", zq["p"])
        L.strip("PT", 17, "VPWR xn ERR", ze["p"])
        L.strip("NT", 17, "VGND xn ERR", ze["n"])
    else:
        # two fingers of Q beside M and two of ERR at the right in the top row, and two more of
        # each under them in the bottom row: Q and ERR each join the rows through their own
        # contacts, one above the other under the VPWR rail
        core(L, z, o, nt=("mb m VGND s Q s ", [z["M"]["n"], zq["n"], zq["n"]]),
             nb=("VGND s Q s ", [zq["n"], zq["n"]]), err=(" xn ERR xn VGND", [ze, ze]))
        L.strip("PT", 0, "mb m VPWR s Q s VPWR", [z["M"]["p"], zq["p"], zq["p"]])
        L.strip("PB", 1, "VPWR s Q s VPWR", zq["p"])
        L.strip("PT", o + 17, "VPWR xn ERR xn VPWR", ze["p"])
        L.strip("NT", o + 17, "VGND xn ERR xn VGND", ze["n"])
    # through columns in the band of the row that drives their net; single-row columns whose
    # net comes from the other row contacted in that row's band
    L.pads({o + j: band for j, band in PADS.items()})
    if m == 2:
        L.pads({1: "B", 17: "B"})
    if m == 4:
        L.pads({1: "B", 2: "B", o + 17: "B", o + 18: "B"})
    for a, b, d in ROUTING_ROOM[m]:
        L.min_gap((a[0], a[1] + o), (b[0], b[1] + o), d)
    L.pins("CLK", "D", "Q", "ERR")
    return L
