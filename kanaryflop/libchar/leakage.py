"""Leakage power per input state: one static instance per state, its supply current at the
transient's first point, which is the DC operating point (ngspice starts a transient from it).
Reading the operating point rather than averaging over the run keeps the figure independent of
the time steps the switching instances of the same deck force: on the OR4 deck the two agreed
within 0.2 %. Power in nW (the Liberty's leakage_power_unit)."""
from __future__ import annotations

from .arcs import input_states
from .deck import Deck


def plan(deck: Deck, topo) -> list[tuple[dict[str, int], str]]:
    out = []
    for state in input_states(topo):
        inst = deck.instance(topo.cell, dict(state), {})
        name = deck.measure(f"{inst.name}_leak", f"find i({inst.vdd}) at=0", [f"i({inst.vdd})"])
        out.append((state, name))
    return out


def collect(plans, got: dict[str, float], vdd: float) -> list[dict]:
    return [{"state": state, "power": -got[name] * vdd * 1e9} for state, name in plans]
