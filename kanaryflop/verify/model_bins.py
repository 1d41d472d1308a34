"""The kit's ngspice model bins, read from its model files, and whether a device size has one.

The kit's MOSFETs are subcircuits (``.subckt sky130_fd_pr__nfet_01v8 d g s b``) around one
``M`` element whose model is binned: ngspice picks, per instance, the card ``<model>.<k>`` whose
``lmin``/``lmax``/``wmin``/``wmax`` hold the instance's L and W; a size no card holds stops the
run ("could not find a valid modelname"). This module reads the cards the simulations load,
from the same place they load them:

- the section ``.lib <corner>`` of the model library (default ``tech.NGSPICE_LIB``, the
  per-corner ``libs.tech/ngspice/sky130.lib.spice``; ``libs.tech/combined/sky130.lib.spice``
  also works), every ``.include`` followed (:func:`kanaryflop.libchar.models.section`); for the
  tt corner the nfet_01v8 cards come from ``libs.ref/sky130_fd_pr/spice/
  sky130_fd_pr__nfet_01v8__tt.pm3.spice`` and the pfet_01v8 ones from
  ``sky130_fd_pr__pfet_01v8__tt.pm3.spice`` (through ``..._tt.corner.spice``);
- the device's subcircuit, the model its ``M`` element names, and that model's numbered cards
  (those inside the subcircuit; top-level ones only if it has none, as ngspice scopes them).

The rule is ngspice's: a card holds (L, W) when ``lmin <= L < lmax`` and ``wmin <= W < wmax``
(lower edge in, upper edge out). ngspice-45 with the per-corner tt models, nfet_01v8 at
L = 0.15 um: W = 0.36 um (the smallest wmin) runs; W = 0.355 um and W = 0.3595 um stop; W = 100 um
(the widest bin's wmax) stops (tests/test_model_bins.py runs the 0.36 / 0.355 pair; the others
were run by hand). Comparisons allow a relative 1e-9 for the decimal-to-binary error of ``0.42``
um against ``4.2e-07`` m.

The two model libraries of the kit differ: the per-corner cards bin nfet_01v8 from W = 0.36 um
at L = 0.15 um, the combined (continuous) ones only from 0.42 um.

Sizes are given in um, as the netlists write them under the kit's ``.option scale=1.0u``; the
cards' limits are in metres.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from kanaryflop.tech import sky130 as tech

UM = 1e-6
REL = 1e-9
LIMITS = ("lmin", "lmax", "wmin", "wmax")


@dataclass(frozen=True)
class Bin:
    """One model card: its name and limits (metres)."""
    card: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w_um: float, l_um: float) -> bool:
        return _in(l_um * UM, self.lmin, self.lmax) and _in(w_um * UM, self.wmin, self.wmax)


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL, abs_tol=0.0)


def _in(v: float, lo: float, hi: float) -> bool:
    """ngspice's binning rule: lo <= v < hi."""
    return (v > lo or _close(v, lo)) and v < hi and not _close(v, hi)


def _statements(lines: list[str]) -> list[str]:
    """Lines joined into statements (a line and its ``+`` continuations), comments and inline
    comments (``$ ...``, ``; ...``) dropped, lower case."""
    out: list[str] = []
    for ln in lines:
        s = re.split(r"\s\$|;", ln, maxsplit=1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return [s.lower() for s in out]


def _number(text: str) -> float:
    m = re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", text)
    if not m:
        raise ValueError(f"bin limit {text!r} is not a plain number")
    return float(text)


@lru_cache(maxsize=None)
def _section(corner: str, lib: str) -> tuple[str, ...]:
    from kanaryflop.libchar.models import section
    return tuple(_statements(section(corner, Path(lib))))


@lru_cache(maxsize=None)
def bins(device: str, corner: str = "tt", lib: str | Path = tech.NGSPICE_LIB) -> tuple[Bin, ...]:
    """Every model bin of ``device`` (e.g. "nfet_01v8") in ``.lib <corner>`` of ``lib``."""
    st = _section(corner, str(lib))
    name = tech.model_name(device).lower()
    # the subcircuit(s) of the device, and the top-level statements
    subs: list[list[str]] = []
    top: list[str] = []
    cur: list[str] | None = None
    for s in st:
        head = s.split()
        if head[0] == ".subckt":
            cur = [s]
            if head[1] == name:
                subs.append(cur)
            continue
        if cur is not None:
            cur.append(s)
            if head[0] == ".ends":
                cur = None
            continue
        top.append(s)
    if len(subs) != 1:
        raise ValueError(f"{lib} [{corner}]: {len(subs)} definitions of .subckt {name}")
    body = subs[0]
    models = {s.split()[5] for s in body[1:] if s.startswith("m") and len(s.split()) > 5}
    if len(models) != 1:
        raise ValueError(f"{lib} [{corner}]: {name} has M elements of models {sorted(models)}, "
                         f"expected one")
    model = models.pop()
    card = re.compile(rf"^\.model\s+({re.escape(model)}\.\d+)\s")
    cards = [s for s in body if card.match(s)] or [s for s in top if card.match(s)]
    if not cards:
        raise ValueError(f"{lib} [{corner}]: no cards {model}.<k> for {name}")
    out = []
    for s in cards:
        got = {}
        for k in LIMITS:
            m = re.search(rf"(?:^|\s){k}\s*=\s*(\S+)", s)
            if not m:
                raise ValueError(f"{card.match(s).group(1)}: no {k}")
            got[k] = _number(m.group(1))
        out.append(Bin(card.match(s).group(1), **got))
    return tuple(out)


def find_bin(device: str, w_um: float, l_um: float, corner: str = "tt",
             lib: str | Path = tech.NGSPICE_LIB) -> Bin | None:
    """The bin ngspice would pick for a ``device`` of W = w_um, L = l_um (None: no bin, the run
    would stop). Bins of these models do not overlap under the rule, so at most one holds."""
    held = [b for b in bins(device, corner, lib) if b.holds(w_um, l_um)]
    if len(held) > 1:
        raise ValueError(f"{device} w={w_um} l={l_um}: held by {[b.card for b in held]}")
    return held[0] if held else None


def has_bin(device: str, w_um: float, l_um: float, corner: str = "tt",
            lib: str | Path = tech.NGSPICE_LIB) -> bool:
    return find_bin(device, w_um, l_um, corner, lib) is not None

