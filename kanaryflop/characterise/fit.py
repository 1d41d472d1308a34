"""Least-squares fit of the stack factor k_n = I_single / I_stack(n) to 1 + alpha (n - 1).

The model passes through k_1 = 1 by definition (a one-device "stack" is the single device), so the
fit has one free parameter and n = 1 contributes nothing to it: fitting over n = 1..4 and over
n = 2..4 give the same alpha. The residual is the RMS of k_n - (1 + alpha (n - 1)) over the
measured points n = 2..4.
"""
from __future__ import annotations

import math


def fit_alpha(k: dict[int, float]) -> tuple[float, float]:
    """Return (alpha, rms residual) for stack factors ``k`` = {n: k_n}, n >= 2 (n = 1 ignored)."""
    pts = [(n, v) for n, v in sorted(k.items()) if n >= 2]
    if not pts:
        raise ValueError("fit_alpha needs at least one stack factor with n >= 2")
    for n, v in pts:
        if not math.isfinite(v):
            raise ValueError(f"stack factor k_{n} = {v} is not finite")
    sxx = sum((n - 1) ** 2 for n, _ in pts)
    sxy = sum((n - 1) * (v - 1) for n, v in pts)
    alpha = sxy / sxx
    rms = math.sqrt(sum((v - 1 - alpha * (n - 1)) ** 2 for n, v in pts) / len(pts))
    return alpha, rms


def stack_model(alpha: float, n: int) -> float:
    """The fitted sizing factor for an n-stack: 1 + alpha (n - 1)."""
    return 1.0 + alpha * (n - 1)
