"""What the Razor benches share: D's arrival swept across the clock edge, the detection window
the cell's Liberty states for each direction of D, and the stimulus of one arrival.

Both benches on the error-detecting flip-flops use it: :mod:`.err_valid` (when ERR is valid
after CLK falls) and :mod:`.detection` (ERR and Q watched over the whole run), which reads the
valid time :mod:`.err_valid` states. This module imports neither.

The window (ns, arrival a of D's 50 % point after CLK's rising 50 % point), from the first table
point of the Liberty's constraints on D (the fastest CLK and D slews, which the benches use),
with S_r, H_r the constraints against CLK rising and S_f, H_f against CLK falling, each of the
direction D moves in:

    a <= -S_r              the flip-flop takes D (Q = new), and ERR = 0
    H_r <= a <= P/2 - S_f  the flip-flop missed D (Q = old), the shadow caught it: ERR = 1
    a >= P/2 + H_f         both missed it (it is the next cycle's data): Q = old, ERR = 0

(:func:`region`; each end is compared at :data:`RESOLUTION_NS`, the resolution the arrivals
are rounded to, so that an arrival placed on an end is on it.)

Which table holds which direction: the table by its Liberty label, for every timing_type, as
Liberty and STA mean it: ``rise_constraint`` holds D *rising* at the constrained transition,
``fall_constraint`` D falling (issue 31; :data:`TABLE`).

The arrivals (:func:`sweep_arrivals`): the grid of :func:`arrivals` (``LEAD`` before the rising
edge to ``TAIL`` past the falling edge in steps of ``STEP_FRACTION`` of the period), and, per
direction of D, each of the four ends of that direction's window with ``NEAR_COUNT`` arrivals
``NEAR_STEP`` apart on either side of it (:func:`near_ends`), so that the Liberty's window is
judged at 2 ps resolution where it matters.
"""
from __future__ import annotations

from dataclasses import dataclass

from kanaryflop.libchar.deck import RAMP_PER_SLEW, Deck

PERIOD = 2e-9             # s
STEP_FRACTION = 0.01      # the arrival step, a fraction of the period
LEAD = 0.5e-9             # first arrival: this long before the edge (setup is ~0.1 ns)
TAIL = 0.5e-9             # last arrival: this long after the falling edge
T0 = 0.5e-9               # the first (reset) rising edge
FULL = 0.1                # full swing: within 10 % of VDD
LOAD_PF = 0.004           # on Q and ERR
DIRECTIONS = ("rise", "fall")   # D rising (Q 0 -> 1), D falling (Q 1 -> 0)

KINDS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")
# (timing_type, D direction) -> the Liberty table holding it: by label, for every kind
TABLE = {(kind, d): f"{d}_constraint" for kind in KINDS for d in DIRECTIONS}
NEAR_STEP = 2e-12         # s: the arrivals beside each aperture end ...
NEAR_COUNT = 5            # ... this many on either side (2, 4, 6, 8, 10 ps)
RESOLUTION = 1e-16        # s: arrivals are rounded to 0.1 fs (stable values, deduplicated)
RESOLUTION_NS = RESOLUTION * 1e9
_DIGITS_S, _DIGITS_NS = 16, 7   # decimals of RESOLUTION in s and in ns


@dataclass
class Window:
    """The Liberty's constraints (ns) on one direction of D: setup/hold against CLK rising and
    falling."""
    setup_rising: float
    hold_rising: float
    setup_falling: float
    hold_falling: float
    slew: float               # the table point's slews (ns), used for CLK and D edges


def liberty_window(lib_text: str, cell: str, direction: str = "rise",
                   as_labelled: bool = False) -> Window:
    """The first table point (fastest slews) of each constraint of ``cell``'s D in
    ``direction`` ("rise" or "fall"), each read from the table :data:`TABLE` names: the table
    by its Liberty label (``rise_constraint`` for D rising). ``as_labelled``: kept for its
    callers (:func:`.err_valid.window` passes it); now identical, since :data:`TABLE` reads
    every kind by its label."""
    from kanaryflop.views import liberty
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r}: one of {DIRECTIONS}")
    top = liberty.parse(lib_text)
    (lc,) = top.find("cell", cell)
    (d,) = lc.find("pin", "D")
    vals, slews = {}, set()
    for t in d.find("timing"):
        kind = t.attrs["timing_type"].strip('"')
        if kind not in KINDS:
            continue
        table = TABLE[(kind, direction)]
        got = t.find(table)
        if not got:
            raise ValueError(f"{cell}: the Liberty's {kind} on D has no {table}")
        i1, i2, v = got[0].table()
        vals[kind] = v[0][0]
        slews.update((i1[0], i2[0]))
    missing = set(KINDS) - set(vals)
    if missing:
        raise ValueError(f"{cell}: the Liberty states no {sorted(missing)} on D")
    if len(slews) != 1:
        raise ValueError(f"{cell}: the first table points' slews differ: {sorted(slews)}")
    return Window(vals["setup_rising"], vals["hold_rising"], vals["setup_falling"],
                  vals["hold_falling"], slews.pop())


def arrivals(period: float = PERIOD) -> list[float]:
    """The grid (s): ``LEAD`` before the rising edge to ``TAIL`` past the falling edge, in steps
    of ``STEP_FRACTION`` of the period (101 arrivals at 2 ns)."""
    step = STEP_FRACTION * period
    n = int(round((period / 2 + TAIL + LEAD) / step))
    return [-LEAD + i * step for i in range(n + 1)]


def arrival_ns(a: float) -> float:
    """An arrival (s) in ns at :data:`RESOLUTION_NS` (what the benches judge and report)."""
    return round(a * 1e9, _DIGITS_NS)


def ends(w: Window, period_ns: float) -> dict[str, float]:
    """The window's four ends (ns, at :data:`RESOLUTION_NS`): ``setup`` -S_r (the last arrival
    captured), ``hold`` H_r (the first detected), ``window_end`` P/2 - S_f (the last detected)
    and ``next`` P/2 + H_f (the first of the next cycle)."""
    half = period_ns / 2
    return {k: round(v, _DIGITS_NS) for k, v in (
        ("setup", -w.setup_rising), ("hold", w.hold_rising),
        ("window_end", half - w.setup_falling), ("next", half + w.hold_falling))}


def near_ends(w: Window, period: float = PERIOD) -> list[float]:
    """Arrivals (s) at each of the window's four ends (:func:`ends`) and ``NEAR_COUNT`` either
    side of each, ``NEAR_STEP`` apart, rounded to :data:`RESOLUTION`; sorted, deduplicated."""
    out = set()
    for end in ends(w, period * 1e9).values():
        for k in range(-NEAR_COUNT, NEAR_COUNT + 1):
            out.add(round(end * 1e-9 + k * NEAR_STEP, _DIGITS_S))
    return sorted(out)


def sweep_arrivals(w: Window, period: float = PERIOD) -> list[float]:
    """The arrivals (s) of one direction of D whose window is ``w``: the grid
    (:func:`arrivals`) and the arrivals at and beside the window's ends (:func:`near_ends`),
    rounded to :data:`RESOLUTION`, deduplicated, sorted (up to 101 + 44 at 2 ns)."""
    return sorted({round(a, _DIGITS_S) for a in arrivals(period)} | set(near_ends(w, period)))


def region(a_ns: float, w: Window, period_ns: float) -> str:
    """Where the Liberty window puts an arrival a (ns): on an end (at :data:`RESOLUTION_NS`)
    -S_r is captured, H_r and P/2 - S_f detected, P/2 + H_f the next cycle's."""
    a = round(a_ns, _DIGITS_NS)
    e = ends(w, period_ns)
    if a <= e["setup"]:
        return "captured"
    if a < e["hold"]:
        return "setup/hold aperture"
    if a <= e["window_end"]:
        return "detected"
    if a < e["next"]:
        return "window-end aperture"
    return "next cycle"


def expected(a_ns: float, w: Window, period_ns: float) -> dict:
    """What the Liberty window says for an arrival a (ns) of D rising: Q and ERR (None:
    either) at the end of the cycle. (:func:`.detection.reference` gives both directions
    from the reference model.)"""
    r = region(a_ns, w, period_ns)
    return {"captured": {"Q": 1, "ERR": 0}, "setup/hold aperture": {"Q": None, "ERR": None},
            "detected": {"Q": 0, "ERR": 1}, "window-end aperture": {"Q": 0, "ERR": None},
            "next cycle": {"Q": 0, "ERR": 0}}[r] | {"region": r}


def edge_times(period: float = PERIOD) -> tuple[float, float]:
    """(TR, TF): the 50 % points (s) of the edge under test and of the falling edge after it."""
    return T0 + period, T0 + 1.5 * period


def add_point(deck: Deck, cell: str, w: Window, a: float, period: float = PERIOD,
              load: float = LOAD_PF, direction: str = "rise", next_cycle: bool = False):
    """One instance of the sweep: CLK rises at T0 (D at its old value, the reset edge), falls,
    rises at TR (the edge under test) and falls at TF; D moves to its new value at TR + a (s),
    rising (``direction`` "rise": old 0, new 1) or falling; both with the Liberty's first table
    slew, ``load`` pF on Q and ERR. ``next_cycle``: CLK rises again at TR + P and falls at
    TF + P (the next window), else it stays low after TF."""
    slew = w.slew * 1e-9
    ramp = slew * RAMP_PER_SLEW
    tr, tf = edge_times(period)
    clk = [(0, 0, 0), (T0 - ramp / 2, 1, slew), (T0 + period / 2 - ramp / 2, 0, slew),
           (tr - ramp / 2, 1, slew), (tf - ramp / 2, 0, slew)]
    if next_cycle:
        clk += [(tr + period - ramp / 2, 1, slew), (tf + period - ramp / 2, 0, slew)]
    new = 1 if direction == "rise" else 0
    d = [(0, 1 - new, 0), (tr + a - ramp / 2, new, slew)]
    return deck.instance(cell, {"CLK": clk, "D": d}, {"Q": load, "ERR": load})


# --- the command line of the benches on the error-detecting cells (detection, err-valid) ------

def detecting_cells() -> list[str]:
    """The library's error-detecting flip-flops (their Liberty states a detection window)."""
    from kanaryflop import library
    return [c.name for c in library.cells() if c.function.endswith("_ff")]


def add_bench_arguments(parser, corners) -> None:
    parser.add_argument("cells", nargs="*", help="cells (default: every error-detecting cell)")
    parser.add_argument("--lib", default=None, help="directory of the Liberty files (lib/)")
    parser.add_argument("--corners", nargs="+", default=list(corners))
    parser.add_argument("-j", "--jobs", type=int, default=2)


def lib_dir_of(args):
    from pathlib import Path

    from kanaryflop import library
    return Path(args.lib) if args.lib else library.ROOT / "lib"
