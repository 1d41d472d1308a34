"""Error-collect OR4: a NOR4 whose four-high pull-up is sized by the measured stack factor, then
an inverter; X = A | B | C | D.

Sizing (all from reports/characterise.json through :mod:`kanaryflop.sizing`): r = balanced P:N
width ratio of an inverter; k4 = the delay-equivalent factor of the two parallel four-high
chains, from the characteriser's transient stack runs: per input the harmonic mean of the
per-position factors of its two positions, averaged over the inputs. (The DC factor
1 + 3 alpha = 4.59 over-sizes the pull-up: the extracted X1 rose 21 % faster than it fell.) The NOR4 nfets are the narrowest logic nfet (0.42 um, tech.MIN_DRAWN_NFET_W). Its
pull-up is two parallel four-high chains of height H = r k4 0.42 / 2, so the NOR stage rises as
fast as it falls. Each input sits next to Y in one chain and next to VPWR in the other, so no
input is systematically slower. Every pfet of the cell has the height H (one diffusion strip);
each inverter finger is H of pfet over H / r of nfet, split between the two nfet rows. X1 has
one inverter finger, X2 two. (The same cells with the textbook k4 = 4 are built only by a copy
of the package with tests/faults/naive_stack.patch applied: README, Balance.)
"""
from __future__ import annotations

from kanaryflop.layout.dense import Layout
from kanaryflop.schematic.topology import Device, Topology
from kanaryflop.tech import template as T
from kanaryflop.tech import sky130 as tech

FUNCTION = "error_or4"
DRIVES = {"X1": 1, "X2": 2}
TARGET_SITES = {"X1": 11, "X2": 13}      # issue 12: the widest each drive may be, in sites
INPUTS = ["A", "B", "C", "D"]


def _snap(w: float) -> int:
    return int(round(w / 10.0)) * 10


def sizes(r: float, k4: float) -> dict[str, int]:
    """Device widths (nm)."""
    wn_nor = tech.MIN_DRAWN_NFET_W
    h = 2 * _snap(r * k4 * wn_nor / 4)          # even: it folds into two fingers
    # inverter nfet finger, half in each nfet row; never under the narrowest drawable nfet (the
    # pull-down is then slightly strong: reported by the balance bench, not hidden)
    wn_half = max(_snap(h / r / 2), tech.MIN_DRAWN_NFET_W)
    if h // 2 > T.D_PB_MAX_W or h % 20 or wn_half > T.D_NB_MAX_W:
        raise ValueError(f"or4: pfet {h} nm (two fingers) / inverter nfet 2 x {wn_half} nm do "
                         f"not fit the template (pfet finger <= {T.D_PB_MAX_W}, nfet "
                         f"{tech.MIN_DRAWN_NFET_W}..{T.D_NB_MAX_W} per row); r = {r:.3f}, "
                         f"k4 = {k4:.3f}")
    return {"p": h, "n_nor": wn_nor, "n_inv_half": wn_half}


def pullup_positions() -> list[list[int]]:
    """For each input, its position (1 = next to Y) in each pull-up chain."""
    return [[chain.index(a) + 1 for chain in CHAINS] for a in INPUTS]


def cell_name(drive: str) -> str:
    return f"{tech.LIBRARY}__or4_{DRIVES[drive]}"


CHAINS = (["A", "B", "C", "D"], ["D", "C", "B", "A"])      # from Y towards VPWR


FOLD = 2      # every pfet of height H is drawn as two fingers of H / 2 (one per pfet row)


def topology(drive: str, r: float, k4: float, pfet="pfet_01v8", nfet="nfet_01v8") -> Topology:
    """The designer's schematic: NOR4 with parallel nfets and two series pull-up chains
    (Y-A-B-C-D-VPWR and Y-D-C-B-A-VPWR), then an inverter of ``m`` fingers.

    A pfet of height H does not fit a pfet row (at most template.D_PB_MAX_W), so each chain is
    folded into two parallel chains of H / 2, each with its own inner nodes (a folded series
    stack: the two halves carry the same currents, so the inner nodes need no join), and each
    inverter pfet into two fingers of H / 2."""
    z = sizes(r, k4)
    m = DRIVES[drive]
    hp = z["p"] // FOLD
    t = Topology(cell_name(drive), INPUTS, ["X"], function={"X": "A or B or C or D"})
    for a in INPUTS:
        t.add(Device(f"MN{a}", nfet, "Y", a, "VGND", "VNB", z["n_nor"]))
    for c, order in enumerate(CHAINS):
        for f in range(FOLD):
            nodes = ["Y", f"p{c}{f}1", f"p{c}{f}2", f"p{c}{f}3", "VPWR"]
            for i, a in enumerate(order):
                t.add(Device(f"MP{c}{a}{f}", pfet, nodes[i], a, nodes[i + 1], "VPB", hp))
    for f in range(m):
        t.add(Device(f"MPX{f}", pfet, "X", "Y", "VPWR", "VPB", hp, nf=FOLD))
        t.add(Device(f"MNX{f}b", nfet, "X", "Y", "VGND", "VNB", z["n_inv_half"]))
        t.add(Device(f"MNX{f}t", nfet, "X", "Y", "VGND", "VNB", z["n_inv_half"]))
    return t


def layout(drive: str, r: float, k4: float, pfet="pfet_01v8", nfet="nfet_01v8"):
    """The dense layout. Gate columns 0-7 run through both rows, each holding one finger of
    each chain (A B C D A B C D): the bottom pfet row carries chain 0's first finger and chain
    1's first finger, the top row the second fingers in the other order, so every column has
    one input in both rows; the NOR nfets stand under columns 4-7, and the inverter's pfet
    fingers and nfets (top row) share the top chain's VPWR at S/D 8.

        PT: VPWR [A] . [B] . [C] . [D] Y [A] . [B] . [C] . [D] VPWR [Y] X [Y] VPWR ...
        PB: Y    [A] . [B] . [C] . [D] VPWR [A] . [B] . [C] . [D] Y
        NB:                            VGND [A] Y [B] VGND [C] Y [D] VGND
        NT:                                                      VGND [Y] X [Y] VGND ...
    """
    z = sizes(r, k4)
    m = DRIVES[drive]
    hp = z["p"] // FOLD
    L = Layout(cell_name(drive), pfet, nfet)
    L.strip("PB", 0, "Y A .p001 B .p002 C .p003 D VPWR A .p113 B .p112 C .p111 D Y", hp)
    L.strip("PT", 0, "VPWR A .p103 B .p102 C .p101 D Y A .p011 B .p012 C .p013 D VPWR"
            + " Y X Y VPWR" * m, hp)
    L.strip("NB", 4, "VGND A Y B VGND C Y D VGND", z["n_nor"])
    L.strip("NT", 8, "VGND" + " Y X Y VGND" * m, z["n_inv_half"])
    # chain columns alternate bands (pads 840 apart in each); the inverter contacts its gates
    # in band B, below its own rows, so X crosses band T freely
    L.pads({j: "BT"[j % 2] if j < 8 else "B" for j in range(8 + 2 * m)})
    L.pins(*INPUTS, "X")
    return L
