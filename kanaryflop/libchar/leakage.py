"""Leakage power per input state: one static instance per state, its supply current averaged
over the last fifth of the run (the instance never switches: the transient starts from its DC
operating point). Power in nW (the Liberty's leakage_power_unit)."""
from __future__ import annotations

from .arcs import input_states
from .deck import Deck


def plan(deck: Deck, topo) -> list[tuple[dict[str, int], str]]:
    out = []
    for state in input_states(topo):
        inst = deck.instance(topo.cell, dict(state), {})
        name = deck.measure(f"{inst.name}_leak", f"avg i({inst.vdd}) from={0.8 * deck.t_end:.6g} "
                            f"to={deck.t_end:.6g}", [f"i({inst.vdd})"])
        out.append((state, name))
    return out


def collect(plans, got: dict[str, float], vdd: float) -> list[dict]:
    return [{"state": state, "power": -got[name] * vdd * 1e9} for state, name in plans]
