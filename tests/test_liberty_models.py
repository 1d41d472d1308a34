"""The model subset (kanaryflop.libchar.models) simulates exactly like the kit's library.

A single-instance run of the Razor's R+C extraction (a clock-to-output table point: every edge
of the tables' sequence, energies included) on the subset and on the kit's full ``.lib`` gives
the same printed value for every measurement, at tt; the subset loads in a fraction of the
time. Netlists whose sizes are not plain numbers fall back to the kit's library.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.libchar import models, run, runner, sequential
from kanaryflop.libchar.deck import Deck
from kanaryflop.tech import sky130 as tech

CELL = "kanaryflop__razor_1"


@pytest.fixture(scope="module")
def inputs():
    if not (library.CELLS_DIR / CELL / f"{CELL}.gds").exists():
        library.build_cell(CELL)
    return run.cell_inputs([CELL])[CELL]


def test_subset_equals_full_library(inputs, tmp_path):
    topo = inputs["topology"]
    deck = Deck("tt", t_end=sequential.T_END * sequential.NS)
    deck.add_cell(CELL, inputs["netlist"], topo.inputs, topo.outputs)
    fam = sequential.family(topo)
    sequential.plan_main(deck, CELL, fam, topo.inputs, 0.05, 0.01)
    (sub,) = deck.split().values()
    text = sub.text()
    subset = sub.model_lib()
    assert subset != Path(tech.NGSPICE_LIB) and f'.include "{subset}"' in text
    full = text.replace(f'.include "{subset}"', f'.lib "{tech.NGSPICE_LIB}" tt')
    cwd = runner.prepare(tmp_path)
    a, _, t_sub = runner.simulate(text, cwd, "subset")
    b, _, t_full = runner.simulate(full, cwd, "full")
    names = [m.split()[2].lower() for m in sub.meas]
    # 6 events x (50 %, 20/80 % crossings, settled value, energy), and ERR's peak in each of
    # the two high phases
    assert len(names) == 32 and all(n in a for n in names)
    assert {n: a[n] for n in names} == {n: b[n] for n in names}
    assert t_sub < t_full / 3
    kept = subset.read_text()
    assert kept.count(".model") < 20 and "sky130_fd_pr__nfet_01v8__model" in kept


def test_sizes_and_fallback():
    net = ("X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
           "X1 a b c d sky130_fd_pr__pfet_01v8 ad=0.1 w=0.77 l=0.15 nf=2\n")
    sizes = models.device_sizes([net])
    (n,) = sizes["sky130_fd_pr__nfet_01v8"]
    assert n == pytest.approx((0.15e-6, 0.42e-6))
    # a multi-finger device: both the total and the per-finger width keep their bins
    got = sorted(x for pair in sorted(sizes["sky130_fd_pr__pfet_01v8"]) for x in pair)
    assert got == pytest.approx(sorted([0.15e-6, 0.385e-6, 0.15e-6, 0.77e-6]))
    # an expression: not understood, so Deck.model_lib() uses the kit's library
    with pytest.raises(ValueError):
        models.device_sizes(["X2 a b c d sky130_fd_pr__nfet_01v8 w={2*wmin} l=0.15\n"])
