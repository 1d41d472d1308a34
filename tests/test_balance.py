"""Rise/fall balance of the OR4 on its R+C-extracted layout (tt, 1.8 V, 25 C).

The measured-stack OR4 X1 and X2 meet tech.BALANCE_TOL. The same cell sized with the textbook
stack factor (k4 = 4) is built and measured by a copy of the package with
tests/faults/naive_stack.patch applied (tests/planted.py; the product has no switch for it); at
1.8 V the measured factor is within 2 % of 4, so the naive cell is not asserted to fail (README,
Balance). Each measurement is one Magic R+C extraction and one ngspice run (~12 s); the three
run in parallel.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import measure
from planted import call, patched_copy

X1, X2 = "kanaryflop__or4_1", "kanaryflop__or4_2"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    base = tmp_path_factory.mktemp("balance")
    naive_copy = patched_copy(base / "naive_copy", "naive_stack.patch")
    jobs = [(X1, False), (X2, False), (X1, True)]

    def one(job):
        cell, naive = job
        # ours: use build/cells if built there (built on the fly otherwise); naive: always
        # built fresh into the temporary directory, by the patched copy, and measured by its
        # bench (the same bench: the patch changes only the sizing and the kind reported)
        if naive:
            return call(naive_copy, "kanaryflop.verify.measure", "measure_cell", cell,
                        base / "naive", base / "work_naive")
        return measure.measure_cell(cell, work_base=base / "work")

    with ThreadPoolExecutor(max_workers=3) as ex:
        r = list(ex.map(one, jobs))
    return {"x1": r[0], "x2": r[1], "naive_x1": r[2]}


def _show(r):
    return {p: (v["delay_rise_ps"], v["delay_fall_ps"], v[f"mismatch_{measure.BALANCE_NODE}"])
            for p, v in r["pins"].items()}


def test_tolerance_is_a_fraction():
    assert 0 < tech.BALANCE_TOL < 1


@pytest.mark.parametrize("which", ["x1", "x2"])
def test_measured_stack_is_balanced(results, which):
    r = results[which]
    assert set(r["pins"]) == {"A", "B", "C", "D"}
    for v in r["pins"].values():
        assert 0 < v["delay_rise_ps"] < 1000 and 0 < v["delay_fall_ps"] < 1000
    assert r["mismatch"] <= tech.BALANCE_TOL, _show(r)


def test_naive_stack_is_built_with_the_textbook_factor(results):
    """The naive cell is a different sizing (k4 = 4), measured by the same bench as ours."""
    naive, ours = results["naive_x1"], results["x1"]
    assert naive["kind"] == "naive"
    assert set(naive["pins"]) == {"A", "B", "C", "D"}
    assert naive["mismatch"] != ours["mismatch"]
    for v in naive["pins"].values():
        assert 0 < v["delay_rise_ps"] < 1000 and 0 < v["delay_fall_ps"] < 1000


# --- the verdict: never without a tolerance; the worst pin is the worst (no simulation) ---------

def _fake_bench(monkeypatch, tmp_path, pins):
    """measure_cell with its layout, extraction and ngspice steps replaced by fixed figures (the
    verdict's own logic only)."""
    net = tmp_path / "cell.spice"
    net.write_text("* stand-in\n")
    monkeypatch.setattr(measure, "source", lambda cell, d=None: (tmp_path / "x.gds", "ours"))
    monkeypatch.setattr(measure, "add_body_labels", lambda *a: None)
    monkeypatch.setattr(measure, "boundary_area", lambda *a: (5.0, 5.44))
    monkeypatch.setattr(measure, "extract", lambda *a: net)
    monkeypatch.setattr(measure, "simulate", lambda *a: {
        "pins": {p: {"mismatch_X": x, "mismatch_Y": y, "cin_fF": 1.0} for p, (x, y) in pins.items()},
        "load_fF": 4.0, "stage_node": "Y", "sim_seconds": 0.0})


@pytest.mark.parametrize("pins, worst", [
    ({"A": (0.12, 0.01), "B": (0.02, 0.03), "C": (0.03, 0.02), "D": (0.01, 0.30)}, ("A", "D")),
    ({"A": (0.01, 0.30), "B": (0.03, 0.02), "C": (0.02, 0.03), "D": (0.12, 0.01)}, ("D", "A")),
])
def test_the_cell_figure_is_its_worst_pin(monkeypatch, tmp_path, pins, worst):
    """Unequal pins in both orders: the cell's mismatch is its largest (X and Y each), and the
    verdict is held against it: 12 % breaks 10 %."""
    _fake_bench(monkeypatch, tmp_path, pins)
    r = measure.measure_cell("kanaryflop__or4_1", work_base=tmp_path / "work")
    assert (r["worst_pin_X"], r["worst_pin_Y"]) == worst
    assert r["mismatch"] == r["mismatch_X"] == 0.12 and r["mismatch_Y"] == 0.30
    assert r["balance_tol"] == tech.BALANCE_TOL and r["balanced"] is False


@pytest.mark.parametrize("tol", [None, 0, "0.1"])
def test_no_tolerance_gives_no_figure_and_fails(monkeypatch, tmp_path, capsys, tol):
    """BALANCE_TOL missing (or not a fraction): measure_cell refuses before measuring,
    compare_md refuses to write a table without its verdict, and `kanaryflop measure` exits 1
    without measuring anything."""
    if tol is None:
        monkeypatch.delattr(tech, "BALANCE_TOL")
    else:
        monkeypatch.setattr(tech, "BALANCE_TOL", tol)

    def no_run(*a, **k):
        raise AssertionError("measured without a tolerance")

    monkeypatch.setattr(measure, "source", no_run)
    with pytest.raises(ValueError, match="no balance tolerance"):
        measure.measure_cell("kanaryflop__or4_1", work_base=tmp_path / "work")
    monkeypatch.setattr(measure, "measure_cell", no_run)
    import argparse
    args = argparse.Namespace(cells=["kanaryflop__or4_1"], kit=False, jobs=1)
    assert measure.run(args) == 1
    assert "no balance tolerance" in capsys.readouterr().out
    with pytest.raises(ValueError, match="no balance tolerance"):
        measure.compare_md([{"conditions": {}}], "kanaryflop measure")
