"""The stack-factor fit k_n = 1 + alpha (n - 1) on synthetic data."""
from __future__ import annotations

import math

import pytest

from kanaryflop.characterise.fit import fit_alpha, stack_model


def test_exact_data():
    k = {n: 1 + 0.7 * (n - 1) for n in (1, 2, 3, 4)}
    alpha, res = fit_alpha(k)
    assert alpha == pytest.approx(0.7, abs=1e-12)
    assert res == pytest.approx(0.0, abs=1e-12)


def test_n1_contributes_nothing():
    k = {2: 1.9, 3: 2.6, 4: 3.5}
    assert fit_alpha(k) == fit_alpha({1: 1.0, **k})


def test_noisy_data_least_squares():
    # k = 1 + 0.7 (n-1) + e with e = (+0.05, -0.1, +0.05) at n = 2, 3, 4.
    k = {2: 1.75, 3: 2.3, 4: 3.15}
    alpha, res = fit_alpha(k)
    # normal equation through (1, 1): alpha = sum x y / sum x^2, x = n-1, y = k-1
    expected = (1 * 0.75 + 2 * 1.3 + 3 * 2.15) / (1 + 4 + 9)
    assert alpha == pytest.approx(expected, rel=1e-12)
    assert alpha == pytest.approx(9.8 / 14)
    resid = [0.75 - expected, 1.3 - 2 * expected, 2.15 - 3 * expected]
    assert res == pytest.approx(math.sqrt(sum(r * r for r in resid) / 3), rel=1e-12)
    assert res > 0.05
    # the least-squares alpha minimises the squared error: nudging it makes the residual worse
    for d in (-1e-3, 1e-3):
        worse = math.sqrt(sum((v - 1 - (alpha + d) * (n - 1)) ** 2 for n, v in k.items()) / 3)
        assert worse > res


def test_saturating_stack_gives_residual():
    # velocity saturation: k grows less than linearly -> positive residual, alpha < k2 - 1
    k = {2: 1.6, 3: 2.1, 4: 2.5}
    alpha, res = fit_alpha(k)
    assert 0.4 < alpha < 0.6 and res > 0.01


def test_model_and_errors():
    assert stack_model(0.7, 1) == 1.0
    assert stack_model(0.7, 4) == pytest.approx(3.1)
    with pytest.raises(ValueError):
        fit_alpha({1: 1.0})
    with pytest.raises(ValueError):
        fit_alpha({2: float("nan")})
