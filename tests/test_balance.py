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
