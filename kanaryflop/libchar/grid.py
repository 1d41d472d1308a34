"""Table axes and bilinear interpolation.

Index 1 is the input transition (ns, 20 %-80 % like the kit's thresholds), index 2 the total
output load (pF). Both are geometric (each point a constant ratio from the last), as the kit's
tables are, since delay varies smoothly on a log scale of both. The load axis scales with drive:
an X2 cell's loads are twice an X1's. Points are rounded to 4 significant digits so the Liberty
index is exactly the value simulated.

Seven slews by five loads: delay is close to linear in load, so bilinear interpolation needs few
load points, but it bends with slew. Measured on the OR4 tables at all three corners (7x7 runs):
keeping 4 of the 7 load points interpolated the other three within 4.6 % (transitions) and 3.2 %
(delays); keeping 4 of the 7 slews missed by up to 12 %. Five loads cost 29 % fewer instances
than seven.
"""
from __future__ import annotations

import bisect
import math
import re

N_SLEW = 7
N_LOAD = 5
SLEW_MIN, SLEW_MAX = 0.01, 1.5          # ns (the kit's range)
LOAD_MIN_X1, LOAD_MAX_X1 = 0.0005, 0.13  # pF for drive 1; times drive for larger cells


def sig4(x: float) -> float:
    return float(f"{x:.4g}")


def geometric(lo: float, hi: float, n: int) -> list[float]:
    return [sig4(lo * (hi / lo) ** (k / (n - 1))) for k in range(n)]


def drive_of(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    if not m:
        raise ValueError(f"{cell}: no drive suffix _<n>")
    return int(m.group(1))


def slews() -> list[float]:
    return geometric(SLEW_MIN, SLEW_MAX, N_SLEW)


def loads(drive: int) -> list[float]:
    return geometric(LOAD_MIN_X1 * drive, LOAD_MAX_X1 * drive, N_LOAD)


def _bracket(axis: list[float], x: float) -> tuple[int, float]:
    """Lower index of the interval holding x and the fraction along it (extrapolates at the
    ends, as Liberty readers do)."""
    i = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def bilinear(index_1: list[float], index_2: list[float], values: list[list[float]],
             x1: float, x2: float) -> float:
    i, fi = _bracket(index_1, x1)
    j, fj = _bracket(index_2, x2)
    v00, v01 = values[i][j], values[i][j + 1]
    v10, v11 = values[i + 1][j], values[i + 1][j + 1]
    return (v00 * (1 - fi) * (1 - fj) + v01 * (1 - fi) * fj
            + v10 * fi * (1 - fj) + v11 * fi * fj)


def log_uniform(rng, lo: float, hi: float) -> float:
    return math.exp(rng.uniform(math.log(lo), math.log(hi)))
