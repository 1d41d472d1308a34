"""Input pin capacitance and an input's hidden (internal) energy.

Capacitance: the pin ramps up at ``T1`` and down at ``T2`` (slew ``CAP_SLEW``) with the other
inputs at a state where the output follows the pin, and the smallest load of the cell's grid on
every output. The charge its source delivers over each edge's window, over VDD, is the
rise_capacitance / fall_capacitance (gate, wiring and Miller charge: what a driver sees);
``capacitance`` is their mean. A pin that no output follows in any state (none yet) is measured
with the other inputs at 0.

Hidden energy: the same ramps with the other inputs at a state where no output follows the pin;
the energy drawn from VPWR over each window is the pin's rise_power / fall_power (pJ, scalar).
Pins that every output follows in every state have none.
"""
from __future__ import annotations

import itertools

from .deck import T1, T2, T_END, Deck

CAP_SLEW = 0.05   # ns


def _states(topo, pin: str):
    others = [p for p in topo.inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo = topo.evaluate({**side, pin: 0})
        hi = topo.evaluate({**side, pin: 1})
        yield side, lo != hi


def plan(deck: Deck, topo, load: float) -> dict:
    plans = {}
    s = CAP_SLEW * 1e-9
    for pin in topo.inputs:
        states = list(_states(topo, pin))
        sens = next((st for st, follows in states if follows), states[0][0])
        quiet = next((st for st, follows in states if not follows), None)
        entry = {}
        for role, side in (("cap", sens), ("hidden", quiet)):
            if side is None:
                continue
            drive = {**side, pin: [(0, 0, 0), (T1, 1, s), (T2, 0, s)]}
            inst = deck.instance(topo.cell, drive, {o: load for o in topo.outputs})
            src = inst.vdd if role == "hidden" else inst.sources[pin]
            for edge, t0, t1 in (("rise", T1, T2), ("fall", T2, T_END)):
                deck.measure(f"{inst.name}_{role}_{edge}", f"integ i({src}) from={t0:.6g} "
                             f"to={t1:.6g}", [f"i({src})"])
            entry[role] = inst.name
        plans[pin] = entry
    return plans


def collect(plans: dict, got: dict[str, float], vdd: float) -> dict:
    """pin -> {rise_capacitance, fall_capacitance, capacitance} in pF, and rise_power /
    fall_power in pJ where the pin has hidden energy."""
    out = {}
    for pin, entry in plans.items():
        k = entry["cap"]
        # charge delivered into the pin: the source's current is negative while it sources
        rise = -got[f"{k}_cap_rise"] / vdd * 1e12
        fall = got[f"{k}_cap_fall"] / vdd * 1e12
        r = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
        if "hidden" in entry:
            h = entry["hidden"]
            r["rise_power"] = -got[f"{h}_hidden_rise"] * vdd * 1e12
            r["fall_power"] = -got[f"{h}_hidden_fall"] * vdd * 1e12
        out[pin] = r
    return out
