"""The delay arcs of any library cell: combinational ones from its functions
(:func:`.arcs.combinational_arcs`), a sequential cell's from its family's description
(:func:`.sequential.arcs`). Above both, so neither imports the other."""
from __future__ import annotations

from . import sequential
from .arcs import Arc, combinational_arcs, is_combinational


def arcs(topo) -> list[Arc]:
    """Delay arcs of a cell: combinational ones from its functions; a sequential cell's
    (``topo.sequential`` names its family) from the family's description
    (:func:`sequential.arcs`: ``rising_edge`` clock-to-output, and the error flag's
    ``falling_edge`` set and ``rising_edge`` clear)."""
    if topo.sequential:
        return sequential.arcs(topo)
    if is_combinational(topo):
        return combinational_arcs(topo)
    raise NotImplementedError(f"{topo.cell}: neither combinational nor a sequential family")
