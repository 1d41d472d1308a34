"""Sizing figures for the cell generators, read from reports/characterise.json.

No sizing constant is typed in by hand: every figure comes from the characterisation (run
``make characterise`` to produce it). ``stack_factor(..., naive=True)`` returns the textbook factor
n, kept only to show what naive sizing does.
"""
from __future__ import annotations

import json
import os
from functools import lru_cache
from pathlib import Path

from kanaryflop.characterise.fit import stack_model

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_REPORT = ROOT / "reports" / "characterise.json"
DEFAULT_PAIR = "pfet_01v8_hvt/nfet_01v8"


class SizingError(LookupError):
    pass


def report_path() -> Path:
    return Path(os.environ.get("KANARYFLOP_CHARACTERISE", DEFAULT_REPORT))


@lru_cache(maxsize=4)
def _load(path: str) -> dict:
    p = Path(path)
    if not p.exists():
        raise SizingError(f"{p} is missing: run `make characterise` to measure the sizing "
                          "figures")
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise SizingError(f"{p} is not valid JSON ({e}): run `make characterise` again") from None


def load(path: str | Path | None = None) -> dict:
    return _load(str(path or report_path()))


def _supply_key(supply: float) -> str:
    return f"{float(supply):g}"


def _entry(corner: str, supply: float, path=None) -> dict:
    rep = load(path)
    corners = rep.get("corners", {})
    if corner not in corners:
        raise SizingError(f"corner {corner!r} not characterised (have: {', '.join(corners)}); "
                          "run `make characterise`")
    sup = corners[corner]["supplies"]
    key = _supply_key(supply)
    if key not in sup:
        raise SizingError(f"supply {key} V not characterised at {corner} (have: "
                          f"{', '.join(sup)} V); add it to a spec and run `make characterise`")
    return sup[key]


def pn_ratio(corner: str = "tt", supply: float = 1.8, pair: str = DEFAULT_PAIR,
             path=None) -> float:
    """Balanced Wp/Wn of an inverter for the device pair ``"pfet_x/nfet_y"``."""
    entry = _entry(corner, supply, path)
    e = entry["pn_ratio"]
    if pair not in e:
        raise SizingError(f"pair {pair!r} not characterised (have: {', '.join(e)})")
    detail = entry.get("pn_detail", {}).get(pair, {})
    if detail.get("balanced") is False:
        raise SizingError(f"{pair} at {corner} {_supply_key(supply)} V has no balanced P:N "
                          f"ratio (best {e[pair]}, rise/fall mismatch "
                          f"{detail.get('mismatch') or float('nan'):.2%}): "
                          f"{detail.get('note', '')}")
    return float(e[pair])


def alpha(device: str, corner: str = "tt", supply: float = 1.8, path=None) -> float:
    e = _entry(corner, supply, path)["stack"]
    if device not in e:
        raise SizingError(f"device {device!r} not characterised (have: {', '.join(e)})")
    return float(e[device]["alpha"])


def stack_delay_factors(device: str, corner: str = "tt", supply: float = 1.8,
                        path=None) -> dict:
    """Delay-equivalent stack factors (transient, per switching position) of ``device``."""
    e = _entry(corner, supply, path).get("stack_delay", {})
    if device not in e:
        raise SizingError(f"no delay stack factors for {device!r} at {corner} "
                          f"{_supply_key(supply)} V: run `make characterise`")
    return e[device]


def parallel_chain_factor(device: str, height: int, positions: list[int], corner: str = "tt",
                          supply: float = 1.8, path=None) -> float:
    """Effective stack factor of parallel chains of ``height`` devices in which the switching
    input sits at ``positions`` (1 = next to the output): the chains' conductances add, so it is
    the harmonic mean of the measured per-position delay factors."""
    f = stack_delay_factors(device, corner, supply, path)["by_position"][str(height)]
    return len(positions) / sum(1.0 / f[p - 1] for p in positions)


def stack_factor(device: str, n: int, corner: str = "tt", supply: float = 1.8,
                 naive: bool = False, path=None) -> float:
    """Width factor for each device of an n-stack: 1 + alpha (n - 1) from the fit.

    ``naive=True`` returns n, the textbook factor (each device n times wider), to show that
    naive sizing fails."""
    if not isinstance(n, int) or n < 1:
        raise ValueError(f"stack height must be a positive integer, got {n!r}")
    if naive:
        return float(n)
    return stack_model(alpha(device, corner, supply, path), n)
