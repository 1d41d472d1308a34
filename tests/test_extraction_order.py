"""Magic writes one layout's parasitics in a varying order (and a capacitor's nodes either way
round); the extracted netlist is put in one canonical order so the Liberty does not depend on
which build it came from."""
from __future__ import annotations

import random

import pytest

from kanaryflop.verify.pex_sim import canonical_netlist

HEAD = "* SPICE3 file created from x.ext - technology: sky130A\n\n.subckt x VGND VPWR A Y\n"
ELEMENTS = [
    "X0 Y.t0 A.t0 VGND.t1 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15",
    "X1 Y.t1 A.t1 VPWR.t0 VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.77 l=0.15",
    "R0 A.t0 A.n0 120.5",
    "R1 A.n0 A.t1 80.25",
    "C0 A Y 0.10685f",
    "C1 Y VGND 0.15859f",
    "C2 A.n0 VGND 0.0321f **FLOATING",
]


def _netlist(elements):
    return HEAD + "\n".join(elements) + "\n.ends\n"


def _shuffled(seed):
    rng = random.Random(seed)
    out = []
    for i, line in enumerate(rng.sample(ELEMENTS, len(ELEMENTS))):
        kind, a, b, *rest = line.split()
        if kind[0] in "RC" and rng.random() < 0.5:
            a, b = b, a                       # the same element, nodes the other way round
        out.append(" ".join([f"{kind[0]}{i + 7}", a, b, *rest]))
    return out


def test_order_and_names_do_not_matter():
    ref = canonical_netlist(_netlist(ELEMENTS))
    for seed in range(5):
        assert canonical_netlist(_netlist(_shuffled(seed))) == ref


def test_canonical_form_keeps_every_element():
    text = canonical_netlist(_netlist(ELEMENTS))
    lines = text.splitlines()
    assert lines[2] == ".subckt x VGND VPWR A Y" and lines[-1] == ".ends"
    body = lines[3:-1]
    assert sorted(line[0] for line in body) == sorted(e[0] for e in ELEMENTS)
    assert "C0 A Y 0.1069f" in body or "C0 A Y 0.1068f" in body
    assert any(line.endswith("**FLOATING") for line in body)
    # a transistor's terminal order is its meaning: kept as written
    assert any(line.startswith("X") and " Y.t0 A.t0 VGND.t1 VGND " in line for line in body)


def test_capacitance_summed_in_another_order_reads_the_same():
    a = canonical_netlist(_netlist(ELEMENTS))
    b = canonical_netlist(_netlist([e.replace("0.15859f", "0.1586f") for e in ELEMENTS]))
    assert a == b


def test_different_values_stay_different():
    a = canonical_netlist(_netlist(ELEMENTS))
    b = canonical_netlist(_netlist([e.replace("120.5", "121.5") for e in ELEMENTS]))
    assert a != b


def test_unknown_element_refused():
    with pytest.raises(ValueError, match="unexpected line"):
        canonical_netlist(_netlist(ELEMENTS + ["L0 A Y 1n"]))
