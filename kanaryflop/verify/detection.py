"""Proof of detection: sweep D's arrival across the clock edge on the extracted (R+C) netlist
and compare ERR and Q with the window the cell's own Liberty file states.

One instance per arrival time, each its own ngspice run (:meth:`Deck.run_each`). Each sees:

    CLK rises at T0 with D = 0                       Q = 0, shadow = 0
    CLK falls at T0 + P/2                            ERR = 0
    CLK rises at TR = T0 + P                         the edge under test
    D rises at TR + a                                a: the arrival, swept
    CLK falls at TF = TR + P/2                       end of the shadow's transparency
    Q and ERR are read at TF + t_valid               (ERR is defined while CLK is low)

t_valid is the cell's stated ERR valid time at the corner: measured by :mod:`.err_valid` against
the same Liberty and printed in the datasheet. ERR follows D through the shadow latch and the
compare, so for D arriving at the window's end ERR settles one D->ERR delay (plus the 10 %
pushout the setup_falling search allows) after D: at ss that is later than half a 2 ns period
after CLK falls, and a read at a fixed time before the next rising edge would call an ERR that
behaves as the Liberty says "not at full swing".

The arrival a runs from ``-LEAD`` (well before setup) to P/2 + ``TAIL`` (well past the window),
in steps of STEP_FRACTION of the period P (1 %). From the Liberty (first table point: the
fastest CLK and D slews, which the bench uses) the window reads, with S_r, H_r the D rise
constraints against CLK rising and S_f, H_f against CLK falling:

    a <= -S_r              the flip-flop takes D: Q = 1, and ERR = 0
    H_r <= a <= P/2 - S_f  the flip-flop missed D, the shadow caught it: Q = 0, ERR = 1
    a >= P/2 + H_f         both missed it (it is the next cycle's data): Q = 0, ERR = 0

Outside the apertures every output must be at full swing (10 % of VDD) where read, and Q is the
reference model's value for that arrival. Inside the apertures between them the cell may go
either way and an output may still be settling (the levels are recorded, the settling is
:mod:`.err_valid`'s), but ERR may be set only if Q clearly missed D: ERR above 10 % of VDD with
Q not at full swing low is a disagreement. So ERR asserts only inside the stated window
(-S_r, P/2 + H_f).
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass
from pathlib import Path

from kanaryflop.libchar import runner
from kanaryflop.libchar.deck import RAMP_PER_SLEW, Deck
from kanaryflop.tech import sky130 as tech

PERIOD = 2e-9             # s
STEP_FRACTION = 0.01      # the arrival step, a fraction of the period
LEAD = 0.5e-9             # first arrival: this long before the edge (setup is ~0.1 ns)
TAIL = 0.5e-9             # last arrival: this long after the falling edge
T0 = 0.5e-9               # the first (reset) rising edge
FULL = 0.1                # full swing: within 10 % of VDD
LOAD_PF = 0.004           # on Q and ERR
CORNERS = ("tt", "ss")


@dataclass
class Window:
    """The Liberty's D rise constraints (ns): setup/hold against CLK rising and falling."""
    setup_rising: float
    hold_rising: float
    setup_falling: float
    hold_falling: float
    slew: float               # the table point's slews (ns), used for CLK and D edges


def liberty_window(lib_text: str, cell: str) -> Window:
    """The first table point (fastest slews) of each D rise constraint of ``cell``."""
    from kanaryflop.views import liberty
    top = liberty.parse(lib_text)
    (lc,) = top.find("cell", cell)
    (d,) = lc.find("pin", "D")
    vals, slew = {}, None
    for t in d.find("timing"):
        kind = t.attrs["timing_type"].strip('"')
        (rc,) = t.find("rise_constraint")
        i1, i2, v = rc.table()
        vals[kind] = v[0][0]
        slew = i1[0]
    missing = {"setup_rising", "hold_rising", "setup_falling", "hold_falling"} - set(vals)
    if missing:
        raise ValueError(f"{cell}: the Liberty states no {sorted(missing)} on D")
    return Window(vals["setup_rising"], vals["hold_rising"], vals["setup_falling"],
                  vals["hold_falling"], slew)


def arrivals(period: float = PERIOD) -> list[float]:
    step = STEP_FRACTION * period
    n = int(round((period / 2 + TAIL + LEAD) / step))
    return [-LEAD + i * step for i in range(n + 1)]


def expected(a_ns: float, w: Window, period_ns: float) -> dict:
    """What the Liberty window says for an arrival a (ns): Q and ERR (None: either)."""
    if a_ns <= -w.setup_rising:
        return {"Q": 1, "ERR": 0, "region": "captured"}
    if a_ns < w.hold_rising:
        return {"Q": None, "ERR": None, "region": "setup/hold aperture"}
    if a_ns <= period_ns / 2 - w.setup_falling:
        return {"Q": 0, "ERR": 1, "region": "detected"}
    if a_ns < period_ns / 2 + w.hold_falling:
        return {"Q": 0, "ERR": None, "region": "window-end aperture"}
    return {"Q": 0, "ERR": 0, "region": "next cycle"}


def edge_times(period: float = PERIOD) -> tuple[float, float]:
    """(TR, TF): the 50 % points (s) of the edge under test and of the falling edge after it."""
    return T0 + period, T0 + 1.5 * period


def add_point(deck: Deck, cell: str, w: Window, a: float, period: float = PERIOD,
              load: float = LOAD_PF):
    """One instance of the sweep: the clock of the module docstring, D rising at TR + a (s),
    both with the Liberty's first table slew, ``load`` pF on Q and ERR."""
    slew = w.slew * 1e-9
    ramp = slew * RAMP_PER_SLEW
    tr, tf = edge_times(period)
    clk = [(0, 0, 0), (T0 - ramp / 2, 1, slew), (T0 + period / 2 - ramp / 2, 0, slew),
           (tr - ramp / 2, 1, slew), (tf - ramp / 2, 0, slew)]
    d = [(0, 0, 0), (tr + a - ramp / 2, 1, slew)]
    return deck.instance(cell, {"CLK": clk, "D": d}, {"Q": load, "ERR": load})


def bench(cell: str, netlist: Path, corner: str, w: Window, work: Path, valid_ns: float,
          period: float = PERIOD, jobs: int = 2) -> dict:
    """Run the sweep at one corner, reading Q and ERR ``valid_ns`` after CLK falls (the stated
    ERR valid time); returns the per-point results and the disagreements."""
    tr, tf = edge_times(period)
    t_read = tf + valid_ns * 1e-9
    deck = Deck(corner, t_end=max(T0 + 2 * period, t_read + 0.1e-9),
                title=f"{cell} detection bench")
    deck.add_cell(cell, netlist, ["CLK", "D"], ["ERR", "Q"])
    points = []
    for a in arrivals(period):
        inst = add_point(deck, cell, w, a, period)
        for o in ("Q", "ERR"):
            deck.measure(f"{inst.name}_{o.lower()}", f"find v({inst.nodes[o]}) at={t_read:.6g}",
                         [f"v({inst.nodes[o]})"])
        points.append((a, inst.name))
    with runner.Pool(jobs) as pool:
        got, dt = deck.run_each(pool, Path(work) / corner)
    vdd = deck.vdd
    rows, bad = [], []
    for a, k in points:
        a_ns = a * 1e9
        v = {o: got[f"{k}_{o.lower()}"] for o in ("Q", "ERR")}
        lvl = {o: (1 if x >= (1 - FULL) * vdd else 0 if x <= FULL * vdd else None)
               for o, x in v.items()}
        exp = expected(a_ns, w, period * 1e9)
        problems = []
        for o in ("Q", "ERR"):
            if exp[o] is None:
                continue        # an aperture: the level is recorded, either value allowed
            if lvl[o] is None:
                problems.append(f"{o} not at full swing ({v[o]:.3f} V) {valid_ns * 1e3:.0f} ps "
                                "after CLK falls")
            elif lvl[o] != exp[o]:
                problems.append(f"{o} = {lvl[o]}, the Liberty window says {exp[o]}")
        # inside the apertures ERR must still be consistent: set only if Q clearly missed D
        if exp["ERR"] is None and v["ERR"] > FULL * vdd and lvl["Q"] != 0:
            problems.append(f"ERR set ({v['ERR']:.3f} V) although Q did not clearly miss D "
                            f"({v['Q']:.3f} V)")
        rows.append({"arrival_ns": round(a_ns, 4), "Q_V": round(v["Q"], 4),
                     "ERR_V": round(v["ERR"], 4), "region": exp["region"]})
        if problems:
            bad.append({"arrival_ns": round(a_ns, 4), "problems": problems})
    err_at = [r["arrival_ns"] for r in rows if r["ERR_V"] >= (1 - FULL) * vdd]
    return {"corner": corner, "period_ns": period * 1e9, "step_ns": STEP_FRACTION * period * 1e9,
            "points": len(rows), "ngspice_seconds": round(dt, 1),
            "read_after_fall_ns": valid_ns,
            "measured_window_ns": [min(err_at), max(err_at)] if err_at else None,
            "stated_window_ns": {"detected_from": w.hold_rising,
                                 "detected_to": round(period * 1e9 / 2 - w.setup_falling, 4),
                                 "err_possible_from": -w.setup_rising,
                                 "err_possible_to": round(period * 1e9 / 2 + w.hold_falling, 4)},
            "disagreements": bad, "rows": rows}


def plot(result: dict, cell: str, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = result["rows"]
    a = [r["arrival_ns"] for r in rows]
    fig, ax = plt.subplots(figsize=(7, 3))
    ax.plot(a, [r["Q_V"] for r in rows], ".-", label="Q")
    ax.plot(a, [r["ERR_V"] for r in rows], ".-", label="ERR")
    s = result["stated_window_ns"]
    ax.axvspan(s["detected_from"], s["detected_to"], color="tab:green", alpha=0.15,
               label="Liberty: detected")
    ax.axvspan(s["err_possible_from"], s["detected_from"], color="grey", alpha=0.15)
    ax.axvspan(s["detected_to"], s["err_possible_to"], color="grey", alpha=0.15,
               label="apertures")
    ax.set_xlabel("D arrival after CLK rising edge (ns)")
    ax.set_ylabel("V at end of cycle")
    ax.set_title(f"{cell} detection sweep, {result['corner']}")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def bench_cell(cell: str, lib_dir: Path, work: Path, corners=CORNERS, netlist=None,
               jobs: int = 2, valid: Path | None = None) -> dict:
    """The bench at each corner against lib/<library>__<corner>.lib, read at the ERR valid time
    stated for that Liberty (:func:`.err_valid.valid_ns`, from ``valid``: reports/err_valid.json
    by default); writes a JSON and a plot per corner into ``work``."""
    from kanaryflop.libchar.run import extracted
    from kanaryflop.verify import err_valid
    from kanaryflop.views.liberty import file_name
    work = Path(work)
    net = Path(netlist) if netlist else extracted(cell)
    out = {"cell": cell, "corners": {}}
    for corner in corners:
        w = liberty_window((Path(lib_dir) / file_name(corner)).read_text(), cell)
        t_valid = err_valid.valid_ns(cell, corner, w, valid or err_valid.REPORT)
        t = time.time()
        res = bench(cell, net, corner, w, work / cell, t_valid, jobs=jobs)
        res["seconds"] = round(time.time() - t, 1)
        plot(res, cell, work / cell / f"{corner}.png")
        (work / cell / f"{corner}.json").write_text(json.dumps(res, indent=1))
        out["corners"][corner] = {k: v for k, v in res.items() if k != "rows"}
    out["ok"] = all(not c["disagreements"] for c in out["corners"].values())
    return out


def report_md(results: list[dict]) -> str:
    lines = ["# Detection bench", "",
             f"D arrival swept across the clock edge in steps of {STEP_FRACTION:.0%} of a "
             f"{PERIOD * 1e9:g} ns period, one instance per arrival, on the R+C extracted "
             "netlist; the window is the cell's Liberty; Q and ERR are read at the stated ERR "
             "valid time after CLK falls (reports/err_valid.md) (`kanaryflop detection`).", "",
             "| cell | corner | points | read after CLK falls (ps) | Liberty: ERR certain (ns) "
             "| Liberty: ERR possible (ns) | measured ERR (ns) | disagreements |",
             "|---|---|---|---|---|---|---|---|"]
    for r in results:
        for corner, c in r["corners"].items():
            s = c["stated_window_ns"]
            m = c["measured_window_ns"]
            lines.append(
                f"| {r['cell']} | {corner} | {c['points']} | "
                f"{1000 * c['read_after_fall_ns']:.0f} | {s['detected_from']:.3f} .. "
                f"{s['detected_to']:.3f} | {s['err_possible_from']:.3f} .. "
                f"{s['err_possible_to']:.3f} | "
                f"{'none' if m is None else f'{m[0]:.2f} .. {m[1]:.2f}'} | "
                f"{len(c['disagreements'])} |")
    return "\n".join(lines) + "\n"


def detecting_cells() -> list[str]:
    """The library's error-detecting flip-flops (their Liberty states a detection window)."""
    from kanaryflop import library
    return [c.name for c in library.cells() if c.function.endswith("_ff")]


def cut_shadow_node(cell: str, out_dir: Path, cells_dir: Path | None = None) -> Path:
    """A damaged copy of a Razor cell's GDS: the shadow latch's storage node h is cut from the
    clocked inverter that writes it (the one gated by D): the contacts of that inverter's
    output diffusion are removed, so D can no longer reach the node its keeper, its inverter
    and the compare read. Written as <out_dir>/<cell>.gds with the true schematic beside it."""
    import klayout.db as kdb
    from kanaryflop import library
    cells_dir = Path(cells_dir or library.CELLS_DIR)
    lay = library.layout(cell)
    xs = lay.solve_columns()
    spans = []      # (x, y0, y1) of the licon columns of h beside a D gate
    for st in lay.strips:
        for k, gate in enumerate(st.gates):
            if gate != "D":
                continue
            for i in (k, k + 1):
                if st.terms[i] == "h":
                    spans.append((xs[2 * (st.start + i)], *lay._contact_span(st, i)))
    if not spans:
        raise ValueError(f"{cell}: no strip of h beside a D gate")
    ly = kdb.Layout()
    ly.read(str(cells_dir / cell / f"{cell}.gds"))
    top = ly.cell(cell)
    layer = ly.layer(*tech.LAYERS["licon1"])
    removed = 0
    for sh in list(top.shapes(layer).each()):
        c = sh.bbox().center()
        if any(c.x == x and y0 <= c.y <= y1 for x, y0, y1 in spans):
            top.shapes(layer).erase(sh)
            removed += 1
    if not removed:
        raise ValueError(f"{cell}: found no contact of h's strips to remove")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    ly.write(str(gds))
    (out_dir / f"{cell}.spice").write_text(library.topology(cell).spice())
    return gds


def add_bench_arguments(parser, corners=CORNERS) -> None:
    """The command line of the benches on the error-detecting cells (detection, err-valid)."""
    parser.add_argument("cells", nargs="*", help="cells (default: every error-detecting cell)")
    parser.add_argument("--lib", default=None, help="directory of the Liberty files (lib/)")
    parser.add_argument("--corners", nargs="+", default=list(corners))
    parser.add_argument("-j", "--jobs", type=int, default=2)


def lib_dir_of(args) -> Path:
    from kanaryflop import library
    return Path(args.lib) if args.lib else library.ROOT / "lib"


def add_arguments(parser) -> None:
    add_bench_arguments(parser)


def run(args) -> int:
    from kanaryflop import library
    lib_dir = lib_dir_of(args)
    work = library.BUILD / "detection"
    cells = args.cells or detecting_cells()
    results = [bench_cell(c, lib_dir, work, tuple(args.corners), jobs=args.jobs) for c in cells]
    reports = library.ROOT / "reports"
    (reports / "detection.md").write_text(report_md(results))
    for r in results:
        for corner, c in r["corners"].items():
            print(f"{r['cell']} {corner}: {c['points']} points, measured ERR "
                  f"{c['measured_window_ns']} ns, {len(c['disagreements'])} disagreements")
    return 0 if all(r["ok"] for r in results) else 1
