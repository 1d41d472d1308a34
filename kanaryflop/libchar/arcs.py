"""Timing arcs of a cell, derived from its Topology.

A combinational arc is (related input pin -> output) with a timing sense and the side-input
state(s) that make the output follow the pin. For each (output, pin) every side-input vector is
tried: where the output follows the pin the arc is positive unate, where it follows the inverse
negative unate. One sensitising vector per sense is simulated (the first in binary order); a pin
with both senses (XOR-like) is ``non_unate`` and its tables are the worst (largest) of the two.

Sequential cells (``topo.sequential`` set) take their arcs from their family's description in
:mod:`.sequential` (kinds ``rising_edge`` and ``falling_edge``; an arc that moves its output one
way only says which in ``edges``); their constraints (setup/hold,
min_pulse_width, later recovery/removal) are searches in :mod:`.constraint`. Liberty and Verilog
writers dispatch on the kind.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Sensitisation:
    sense: str                      # "positive_unate" or "negative_unate"
    side: tuple[tuple[str, int], ...]  # the other inputs' values

    @property
    def side_dict(self) -> dict[str, int]:
        return dict(self.side)


@dataclass(frozen=True)
class Arc:
    kind: str                       # "combinational", "rising_edge" or "falling_edge"
    pin: str                        # the output (or constrained pin)
    related: str                    # the related input pin
    cases: tuple[Sensitisation, ...] = field(default_factory=tuple)
    edges: tuple[str, ...] = ("rise", "fall")   # the output edges the arc carries

    @property
    def sense(self) -> str:
        senses = {c.sense for c in self.cases}
        return senses.pop() if len(senses) == 1 else "non_unate"

    @property
    def key(self) -> str:
        return f"{self.related}->{self.pin}"


def is_combinational(topo) -> bool:
    return bool(topo.function) and set(topo.function) == set(topo.outputs)


def combinational_arcs(topo) -> list[Arc]:
    arcs = []
    for out in topo.outputs:
        for pin in topo.inputs:
            others = [p for p in topo.inputs if p != pin]
            by_sense: dict[str, Sensitisation] = {}
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo = topo.evaluate({**side, pin: 0})[out]
                hi = topo.evaluate({**side, pin: 1})[out]
                if lo == hi:
                    continue
                sense = "positive_unate" if hi else "negative_unate"
                by_sense.setdefault(sense, Sensitisation(sense, tuple(sorted(side.items()))))
            if by_sense:
                arcs.append(Arc("combinational", out, pin,
                                tuple(by_sense[s] for s in sorted(by_sense))))
    return arcs


def input_states(topo) -> list[dict[str, int]]:
    """Every input vector, in binary order (A is the most significant)."""
    return [dict(zip(topo.inputs, bits))
            for bits in itertools.product((0, 1), repeat=len(topo.inputs))]


def when(state: dict[str, int]) -> str:
    """A Liberty ``when`` condition for an input state, e.g. ``!A&B``."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())
