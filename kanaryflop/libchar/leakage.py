"""Leakage power per input state: one static instance per state.

The figure is the instance's supply current at the transient's first point, which is the DC
operating point ngspice starts the transient from: independent of the time steps that the
switching instances of the same deck force (the late-run average moved in the 4th digit when
other instances changed). If ngspice could only find its start point by a pseudo-transient
(``Deck.op == "transient"``) that point is not a DC solution, and the average over the last fifth
of the run is used instead; the result says which (``leakage_from``). Power in nW (the Liberty's
leakage_power_unit).
"""
from __future__ import annotations

from .arcs import input_states
from .deck import T_END, Deck


def plan(deck: Deck, topo) -> list[tuple[dict[str, int], str]]:
    out = []
    for state in input_states(topo):
        inst = deck.instance(topo.cell, dict(state), {})
        name = f"{inst.name}_leak"
        deck.measure(f"{name}_op", f"find i({inst.vdd}) at=0", [f"i({inst.vdd})"])
        deck.measure(f"{name}_avg", f"avg i({inst.vdd}) from={0.8 * T_END:.6g} "
                     f"to={T_END:.6g}")
        out.append((state, name))
    return out


def source(deck: Deck) -> str:
    return "operating_point" if deck.op == "dc" else "late_average"


def collect(plans, got: dict[str, float], vdd: float, deck: Deck) -> list[dict]:
    suffix = "_op" if deck.op == "dc" else "_avg"
    return [{"state": state, "power": -got[name + suffix] * vdd * 1e9} for state, name in plans]
