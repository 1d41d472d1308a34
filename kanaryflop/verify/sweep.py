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

Which table holds which direction: ``setup_rising``, ``setup_falling`` and ``hold_falling`` are
searched with D moving to the search's value at the edge, so their ``rise_constraint`` is D
rising, as Liberty means it. ``hold_rising`` is searched with D set to the value early and moved
*back* at the edge (:meth:`kanaryflop.libchar.constraint.Search.pulse`): its ``rise_constraint``
holds D *falling* at the edge and its ``fall_constraint`` D rising (the known issue 15 of the
Liberty writer). :data:`TABLE` states which table each direction reads;
tests/test_detection.py checks it against the searches' own stimulus, so a fix of issue 15
must change it there too.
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

# (timing_type, D direction) -> the Liberty table holding it (see the module docstring)
TABLE = {("setup_rising", "rise"): "rise_constraint", ("setup_rising", "fall"): "fall_constraint",
         ("hold_rising", "rise"): "fall_constraint", ("hold_rising", "fall"): "rise_constraint",
         ("setup_falling", "rise"): "rise_constraint",
         ("setup_falling", "fall"): "fall_constraint",
         ("hold_falling", "rise"): "rise_constraint", ("hold_falling", "fall"): "fall_constraint"}
KINDS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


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
    ``direction`` ("rise" or "fall"), each read from the table :data:`TABLE` names.
    ``as_labelled``: every kind's table by its Liberty label instead (``rise_constraint`` for
    D rising), hold_rising's included: the window :mod:`.err_valid`'s report was measured
    against."""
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
        table = f"{direction}_constraint" if as_labelled else TABLE[(kind, direction)]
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
    step = STEP_FRACTION * period
    n = int(round((period / 2 + TAIL + LEAD) / step))
    return [-LEAD + i * step for i in range(n + 1)]


def region(a_ns: float, w: Window, period_ns: float) -> str:
    """Where the Liberty window puts an arrival a (ns)."""
    if a_ns <= -w.setup_rising:
        return "captured"
    if a_ns < w.hold_rising:
        return "setup/hold aperture"
    if a_ns <= period_ns / 2 - w.setup_falling:
        return "detected"
    if a_ns < period_ns / 2 + w.hold_falling:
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
