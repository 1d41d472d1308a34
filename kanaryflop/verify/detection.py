"""Proof of detection: sweep D's arrival across the clock edge on the extracted (R+C) netlist,
both directions of D, and watch ERR and Q over the whole run against the window the cell's own
Liberty states and the reference model's values.

One instance per arrival and direction, each its own ngspice run (:meth:`Deck.run_each`). Each
sees (:func:`.sweep.add_point` with the next window):

    CLK rises at T0 with D at its old value         Q = old, shadow = old     (the reset edge)
    CLK falls at T0 + P/2                           ERR = 0, valid from TS = T0 + P/2 + t_valid:
                                                    watched from here on
    CLK rises at TR = T0 + P                        the edge under test
    D moves to its new value at TR + a              a: the arrival, swept; D rising (Q 0 -> 1)
                                                    or falling (Q 1 -> 0, where the old,
                                                    ungated compare glitched)
    CLK falls at TF = TR + P/2                      end of the shadow's transparency
    ERR valid at TV = TF + t_valid                  t_valid: the stated ERR valid time
    CLK rises at TR2 = TR + P                       the next window: Q and the shadow take D
    ERR cleared by TC = TR2 + t_clear                t_clear: the Liberty's clear (:func:`clear_ns`)
    CLK falls at TF2 = TF + P; the run ends at TE = TR2 + P

t_valid is the cell's stated ERR valid time at the corner: measured by :mod:`.err_valid` against
the same Liberty and printed in the datasheet.

ERR and Q are watched, not sampled: ngspice ``.meas`` max and min of v(ERR) over [TS, TR],
[TR, TV], [TV, TR2], [TR2, TC] and [TC, TE], and of v(Q) over [TV, TR2] and [TF2, TE]
(:data:`MEASURES`). Judged per arrival (:func:`judge`; full swing: 10 % of VDD):

* every arrival: ERR below 10 % of VDD before the edge under test ([TS, TR]) and from TC to the
  run's end (cleared after the next rising edge, and staying so), and Q at full swing at its new
  value after TF2;
* outside the window (captured before setup, or the next cycle's data after the window's end
  aperture): ERR below 10 % of VDD over the whole run, TS to TE;
* inside the window (detected): ERR at or above 90 % of VDD from TV until TR2, its minimum
  over that span;
* where read ([TV, TR2]), Q at full swing at the value the reference model gives
  (:func:`reference`);
* inside an aperture the cell may take either outcome, but ERR may rise to 10 % of VDD during
  the cycle ([TR, TC]) only if Q clearly missed D: at full swing at its old value over
  [TV, TR2]. Inside the window-end aperture Q is the old value either way.

The arrival a runs from ``-LEAD`` (well before setup) to P/2 + ``TAIL`` (well past the window),
in steps of STEP_FRACTION of the period P (1 %: 101 arrivals at 2 ns), and per direction of D
also at each of the four ends of that direction's window (-S_r, H_r, P/2 - S_f, P/2 + H_f) and
2, 4, 6, 8 and 10 ps either side of each (:func:`.sweep.sweep_arrivals`: rounded to 0.1 fs,
deduplicated, so up to 145 arrivals per direction): the window is judged at 2 ps resolution
near its ends, each end itself on the side the window puts it (:func:`.sweep.region`). The
window, per direction of D, is the Liberty's (:func:`.sweep.liberty_window`, each direction its
own constraints, every table by its label: ``rise_constraint`` is D rising).
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass
from pathlib import Path

from kanaryflop import keys
from kanaryflop.libchar import runner
from kanaryflop.libchar.deck import Deck
from kanaryflop.paths import report_path
from kanaryflop.verify import err_valid
from kanaryflop.verify.sweep import (  # noqa: F401  (the bench's names, used by its callers)
    DIRECTIONS, FULL, LEAD, LOAD_PF, NEAR_COUNT, NEAR_STEP, PERIOD, STEP_FRACTION, T0, TAIL,
    Window, add_bench_arguments, add_point, arrival_ns, arrivals, detecting_cells, edge_times,
    expected, lib_dir_of, liberty_window, near_ends, region, sweep_arrivals)

CORNERS = ("tt", "ss", "ff")
REPORT_MD = "detection.md"
REPORT_JSON = "detection.json"    # the figures of reports/detection.md, each with its inputs' key
REPORTS = Path(__file__).resolve().parents[2] / "reports"      # library.ROOT / "reports"


# --- the time axis and the measurements ------------------------------------------------------

@dataclass(frozen=True)
class Times:
    """The bench's instants (s) for a period and a stated ERR valid time (module docstring);
    ``clear``: how long after the next rising edge ERR must be clear (default: the valid time,
    a separate figure only for the bench's own tests)."""
    period: float
    valid: float
    clear: float | None = None

    @property
    def ts(self):
        return T0 + self.period / 2 + self.valid

    @property
    def tr(self):
        return edge_times(self.period)[0]

    @property
    def tf(self):
        return edge_times(self.period)[1]

    @property
    def tv(self):
        return self.tf + self.valid

    @property
    def tr2(self):
        return self.tr + self.period

    @property
    def tc(self):
        return self.tr2 + (self.valid if self.clear is None else self.clear)

    @property
    def tf2(self):
        return self.tf + self.period

    @property
    def te(self):
        return self.tr2 + self.period


# name -> (max|min, output, from, to) as attributes of Times
MEASURES = {
    "e_pre": ("max", "ERR", "ts", "tr"),          # before the edge under test
    "e_win": ("max", "ERR", "tr", "tv"),          # the window, until ERR is valid
    "e_hold_min": ("min", "ERR", "tv", "tr2"),    # where ERR is read: held ...
    "e_hold_max": ("max", "ERR", "tv", "tr2"),    # ... or clear
    "e_clr": ("max", "ERR", "tr2", "tc"),         # the next window, while ERR clears
    "e_post": ("max", "ERR", "tc", "te"),         # cleared, and staying so
    "q_min": ("min", "Q", "tv", "tr2"),           # Q where ERR is read
    "q_max": ("max", "Q", "tv", "tr2"),
    "q_next_min": ("min", "Q", "tf2", "te"),      # Q after the next edge
    "q_next_max": ("max", "Q", "tf2", "te"),
}
# the maxima whose largest is ERR's maximum over the whole run, TS to TE
WHOLE = ("e_pre", "e_win", "e_hold_max", "e_clr", "e_post")
# the maxima over the cycle under test, TR to TC: "ERR was set"
CYCLE = ("e_win", "e_hold_max", "e_clr")


def add_measures(deck: Deck, inst, t: Times) -> None:
    for name, (kind, pin, a, b) in MEASURES.items():
        node = inst.nodes[pin]
        deck.measure(f"{inst.name}_{name.replace('_', '')}",
                     f"{kind} v({node}) from={getattr(t, a):.6g} to={getattr(t, b):.6g}",
                     [f"v({node})"])


def read(got: dict[str, float], k: str) -> dict[str, float]:
    return {name: got[f"{k}_{name.replace('_', '')}".lower()] for name in MEASURES}


# --- what the cell must do: the Liberty's window and the reference model -----------------------

def reference(a_ns: float, w: Window, direction: str, period_ns: float = PERIOD * 1e9) -> dict:
    """For an arrival a (ns) of D in ``direction``: the Liberty's region and the reference
    model's values (schematic.behaviour, razor_ff): Q and ERR where ERR is read (``Q``, ``ERR``:
    from TV to TR2), ERR before the edge under test (``ERR_before``), Q after the next edge
    (``Q_next``); ``old`` and ``new``, D's values.

    The model samples D at the ideal clock edges; the cell samples somewhere inside the
    Liberty's apertures. An arrival is given to the model relative to the middle of the aperture
    at the nearer edge (so an arrival outside the apertures lands on the same side of the ideal
    edge as of the cell's aperture); inside an aperture, the model is asked at both of its ends
    and a value is stated only where the two agree (None: either)."""
    from kanaryflop.schematic import behaviour
    P = period_ns
    new = 1 if direction == "rise" else 0
    rise_mid = (w.hold_rising - w.setup_rising) / 2            # after CLK rises
    fall_mid = (w.hold_falling - w.setup_falling) / 2          # after CLK falls
    split = (w.hold_rising + P / 2 - w.setup_falling) / 2      # between the two apertures

    def model(a):
        shift = rise_mid if a < split else fall_mid
        ns = 1e-9
        tr, tf = (x / ns for x in edge_times(P * ns))
        events = [(0.0, {"CLK": 0, "D": 1 - new}), (T0 / ns, {"CLK": 1}),
                  (T0 / ns + P / 2, {"CLK": 0}), (tr, {"CLK": 1}), (tf, {"CLK": 0}),
                  (tr + P, {"CLK": 1}), (tf + P, {"CLK": 0}), (tr + a - shift, {"D": new})]
        before, cycle, nxt = behaviour.simulate(
            "razor_ff", events, [tr - 1e-3, tr + P - 1e-3, tf + P + P / 4])
        return {"Q": cycle["Q"], "ERR": cycle["ERR"], "ERR_before": before["ERR"],
                "Q_next": nxt["Q"]}

    r = region(a_ns, w, P)
    if r == "setup/hold aperture":
        lo, hi = model(-w.setup_rising), model(w.hold_rising)
    elif r == "window-end aperture":
        lo, hi = model(P / 2 - w.setup_falling), model(P / 2 + w.hold_falling)
    else:
        lo = hi = model(a_ns)
    out = {k: (v if hi[k] == v else None) for k, v in lo.items()}
    return out | {"region": r, "old": 1 - new, "new": new}


def judge(m: dict[str, float], exp: dict, vdd: float) -> list[str]:
    """The disagreements of one arrival's measurements ``m`` (V, :data:`MEASURES`) with what
    ``exp`` (:func:`reference`) says; empty if it agrees. Low: below 10 % of VDD; high: at or
    above 90 % of VDD (module docstring)."""
    lo, hi = FULL * vdd, (1 - FULL) * vdd

    def mv(x):
        return f"{1000 * x:.1f} mV"

    def level(vmin, vmax, want):
        return vmin >= hi if want == 1 else vmax < lo

    out = []
    whole = max(m[k] for k in WHOLE)
    if exp["ERR_before"] == 0 and not m["e_pre"] < lo:
        out.append(f"ERR reached {mv(m['e_pre'])} before the edge under test")
    if exp["region"] in ("captured", "next cycle") and not whole < lo:
        worst = max(WHOLE, key=lambda k: m[k])
        out.append(f"ERR reached {mv(whole)} ({worst}) with D outside the window")
    if exp["ERR"] == 1 and not m["e_hold_min"] >= hi:
        out.append(f"ERR down to {mv(m['e_hold_min'])} between its valid time and the next "
                   "rising edge (detected)")
    if exp["ERR"] == 0 and not m["e_hold_max"] < lo:
        out.append(f"ERR reached {mv(m['e_hold_max'])} where it is read (no error)")
    if not m["e_post"] < lo:
        out.append(f"ERR at {mv(m['e_post'])} after the next window's valid time (not cleared)")
    if exp["Q"] is not None and not level(m["q_min"], m["q_max"], exp["Q"]):
        out.append(f"Q not at full swing {exp['Q']} where read ({mv(m['q_min'])} .. "
                   f"{mv(m['q_max'])})")
    if exp["Q_next"] is not None and not level(m["q_next_min"], m["q_next_max"], exp["Q_next"]):
        out.append(f"Q not at full swing {exp['Q_next']} after the next edge "
                   f"({mv(m['q_next_min'])} .. {mv(m['q_next_max'])})")
    if exp["ERR"] is None:
        cycle = max(m[k] for k in CYCLE)
        if not cycle < lo and not level(m["q_min"], m["q_max"], exp["old"]):
            out.append(f"ERR set ({mv(cycle)}) although Q did not clearly miss D "
                       f"({mv(m['q_min'])} .. {mv(m['q_max'])})")
    return out


# --- the bench -----------------------------------------------------------------------------------

def bench(cell: str, netlist: Path, corner: str, windows: dict[str, Window], work: Path,
          valid_ns: float, period: float = PERIOD, jobs: int = 2, points=None,
          directions=DIRECTIONS, clear_ns: float | None = None) -> dict:
    """Run the sweep at one corner: every arrival of ``points`` in each of ``directions``,
    against ``windows`` (direction -> the Liberty's window), ERR read from ``valid_ns`` after
    CLK falls (the stated ERR valid time) and clear from ``clear_ns`` (default: the same) after
    the next rising edge. ``points`` (s): None, each direction's :func:`.sweep.sweep_arrivals`
    (the grid and the arrivals at and beside its window's ends); a list, the same arrivals for
    every direction; a dict, direction -> its arrivals. Returns, per direction, the rows, the
    disagreements and the summary figures (:func:`simulate`, then :func:`judged`)."""
    sim = simulate(cell, netlist, corner, windows, work, valid_ns, period, jobs, points,
                   directions, clear_ns)
    return judged(sim, windows)


def simulate(cell: str, netlist: Path, corner: str, windows: dict[str, Window], work: Path,
             valid_ns: float, period: float = PERIOD, jobs: int = 2, points=None,
             directions=DIRECTIONS, clear_ns: float | None = None) -> dict:
    """The ngspice runs of :func:`bench` and their measurements, not yet judged: the windows
    set only the stimulus's slew (:func:`.sweep.add_point`) and, with ``points`` None, the
    arrivals. Returns the run's figures and ``measured``: direction -> [(arrival (s),
    measurements (V, :data:`MEASURES`))]."""
    t = Times(period, valid_ns * 1e-9, None if clear_ns is None else clear_ns * 1e-9)
    deck = Deck(corner, t_end=t.te, title=f"{cell} detection bench")
    deck.add_cell(cell, netlist, ["CLK", "D"], ["ERR", "Q"])
    plan = []
    for direction in directions:
        if points is None:
            pts = sweep_arrivals(windows[direction], period)
        elif isinstance(points, dict):
            pts = points[direction]
        else:
            pts = points
        for a in pts:
            inst = add_point(deck, cell, windows[direction], a, period, direction=direction,
                             next_cycle=True)
            add_measures(deck, inst, t)
            plan.append((direction, a, inst.name))
    with runner.Pool(jobs) as pool:
        got, dt = deck.run_each(pool, Path(work) / corner)
    measured = {d: [] for d in directions}
    for d, a, k in plan:
        measured[d].append((a, read(got, k)))
    return {"corner": corner, "vdd": deck.vdd, "period_ns": period * 1e9,
            "step_ns": STEP_FRACTION * period * 1e9, "read_after_fall_ns": valid_ns,
            "clear_after_rise_ns": valid_ns if clear_ns is None else clear_ns,
            "ngspice_seconds": round(dt, 1), "period_s": period,
            "slews_ns": {d: windows[d].slew for d in directions}, "measured": measured}


def judged(sim: dict, windows: dict[str, Window]) -> dict:
    """The judgement of :func:`simulate`'s measurements against ``windows`` (direction -> the
    Liberty's window; the slew each was simulated with must be the window's): per direction,
    the rows, the disagreements (:func:`judge` against :func:`reference`) and the summary
    figures."""
    vdd, period_ns = sim["vdd"], sim["period_ns"]
    out = {k: v for k, v in sim.items() if k not in ("measured", "slews_ns", "period_s")}
    out["directions"] = {}
    for direction, points in sim["measured"].items():
        w = windows[direction]
        if w.slew != sim["slews_ns"][direction]:
            raise ValueError(f"D {direction}: simulated at slew {sim['slews_ns'][direction]} ns, "
                             f"the window's is {w.slew} ns")
        rows, bad = [], []
        for a, m in points:
            a_ns = arrival_ns(a)
            exp = reference(a_ns, w, direction, period_ns)
            problems = judge(m, exp, vdd)
            rows.append({"arrival_ns": a_ns, "region": exp["region"],
                         "err_max_V": round(max(m[x] for x in WHOLE), 5),
                         **{x: round(v, 5) for x, v in m.items()}})
            if problems:
                bad.append({"arrival_ns": a_ns, "region": exp["region"], "problems": problems})
        out["directions"][direction] = summary(rows, w, vdd, sim["period_s"]) | {
            "disagreements": bad, "rows": rows}
    return out


def summary(rows: list[dict], w: Window, vdd: float, period: float = PERIOD) -> dict:
    """The figures of one direction's rows: the worst ERR outside the window (its maximum over
    the whole run), the lowest ERR where a detected error must hold, and the arrivals whose ERR
    held at full swing from its valid time to the next rising edge (the measured window)."""
    outside = [r for r in rows if r["region"] in ("captured", "next cycle")]
    inside = [r for r in rows if r["region"] == "detected"]
    held = [r["arrival_ns"] for r in rows if r["e_hold_min"] >= (1 - FULL) * vdd]
    worst = max(outside, key=lambda r: r["err_max_V"]) if outside else None
    low = min(inside, key=lambda r: r["e_hold_min"]) if inside else None
    half = period * 1e9 / 2
    return {"points": len(rows), "outside_points": len(outside), "inside_points": len(inside),
            "outside_err_max_V": worst and worst["err_max_V"],
            "outside_err_max_at_ns": worst and worst["arrival_ns"],
            "inside_err_hold_min_V": low and low["e_hold_min"],
            "inside_err_hold_min_at_ns": low and low["arrival_ns"],
            "measured_window_ns": [min(held), max(held)] if held else None,
            "stated_window_ns": {"detected_from": w.hold_rising,
                                 "detected_to": round(half - w.setup_falling, 4),
                                 "err_possible_from": -w.setup_rising,
                                 "err_possible_to": round(half + w.hold_falling, 4)}}


# --- a few waveforms, and the plot ---------------------------------------------------------------

def wave_points(result: dict) -> dict[str, list[tuple[str, float]]]:
    """Per direction, the arrivals (label, ns) whose waveforms the plot shows: the worst ERR
    outside the window, the middle and the end of the detected region."""
    out = {}
    for direction, c in result["directions"].items():
        rows = c["rows"]
        det = [r["arrival_ns"] for r in rows if r["region"] == "detected"]
        pick = []
        if c["outside_err_max_at_ns"] is not None:
            pick.append(("worst outside", c["outside_err_max_at_ns"]))
        if det:
            pick += [("detected", det[len(det) // 2]), ("window end", det[-1])]
        out[direction] = pick
    return out


def waveforms(cell: str, netlist: Path, corner: str, windows: dict[str, Window], work: Path,
              valid_ns: float, picks: dict[str, list[tuple[str, float]]],
              period: float = PERIOD, jobs: int = 2) -> dict:
    """CLK, D, Q and ERR over the run for the arrivals ``picks`` (direction -> [(label, ns)]),
    each its own ngspice run with the bench's stimulus (``wrdata``)."""
    t = Times(period, valid_ns * 1e-9)
    deck = Deck(corner, t_end=t.te, title=f"{cell} detection waveforms")
    deck.add_cell(cell, netlist, ["CLK", "D"], ["ERR", "Q"])
    todo = []
    for direction, items in picks.items():
        for label, a_ns in items:
            inst = add_point(deck, cell, windows[direction], a_ns * 1e-9, period,
                             direction=direction, next_cycle=True)
            vecs = [f"v({inst.nodes[p]})" for p in ("CLK", "D", "Q", "ERR")]
            deck.measure(f"{inst.name}_qend", f"find v({inst.nodes['Q']}) at={t.te:.6g}", vecs)
            todo.append((direction, label, a_ns, inst.name, vecs))
    cwd = runner.prepare(Path(work) / corner / "waves")
    decks = deck.split()
    out = {d: [] for d in picks}
    with runner.Pool(jobs) as pool:
        futs = []
        for direction, label, a_ns, k, vecs in todo:
            text = decks[k].text().replace(
                "\n.end\n", f"\n.control\nrun\nwrdata {k}.txt {' '.join(vecs)}\n.endc\n.end\n")
            futs.append((direction, label, a_ns, k,
                         pool.submit(text, cwd, f"wave_{k}", cell=cell)))
        for direction, label, a_ns, k, f in futs:
            f.result()
            cols = [ln.split() for ln in (cwd / f"{k}.txt").read_text().splitlines() if ln.strip()]
            wave = {"t_ns": [float(c[0]) * 1e9 for c in cols]}
            for j, p in enumerate(("CLK", "D", "Q", "ERR")):
                wave[p] = [float(c[2 * j + 1]) for c in cols]
            out[direction].append({"label": label, "arrival_ns": a_ns, **wave})
    return out


def plot(result: dict, cell: str, path: Path, waves: dict | None = None) -> None:
    """Per direction of D: ERR's maximum over the run and its minimum where a detected error
    must hold, per arrival, over the Liberty's regions; below, the waveforms of a few
    arrivals (:func:`wave_points`)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    dirs = list(result["directions"])
    vdd = result["vdd"]
    fig, axes = plt.subplots(2, len(dirs), figsize=(6.5 * len(dirs), 6.5), squeeze=False)
    t = Times(result["period_ns"] * 1e-9, result["read_after_fall_ns"] * 1e-9,
              result["clear_after_rise_ns"] * 1e-9)
    for j, direction in enumerate(dirs):
        c = result["directions"][direction]
        ax = axes[0][j]
        a = [r["arrival_ns"] for r in c["rows"]]
        ax.plot(a, [r["err_max_V"] for r in c["rows"]], ".-", label="ERR max, TS .. TE")
        ax.plot(a, [r["e_hold_min"] for r in c["rows"]], ".-",
                label="ERR min, valid time .. next rise")
        ax.plot(a, [r["q_min"] for r in c["rows"]], ":", color="grey", label="Q min where read")
        s = c["stated_window_ns"]
        ax.axvspan(s["detected_from"], s["detected_to"], color="tab:green", alpha=0.15,
                   label="Liberty: detected")
        for lo, hi in ((s["err_possible_from"], s["detected_from"]),
                       (s["detected_to"], s["err_possible_to"])):
            ax.axvspan(lo, hi, color="grey", alpha=0.3)
        for y in (FULL * vdd, (1 - FULL) * vdd):
            ax.axhline(y, color="k", lw=0.5, ls="--")
        ax.set_xlabel("D arrival after CLK rising edge (ns)")
        ax.set_ylabel("V")
        ax.set_title(f"{cell} {result['corner']}, D {direction}: "
                     f"{len(c['disagreements'])} disagreements", fontsize=9)
        ax.legend(fontsize=6)
        ax = axes[1][j]
        for wv in (waves or {}).get(direction, []):
            ax.plot(wv["t_ns"], wv["ERR"], label=f"ERR, {wv['label']} a={wv['arrival_ns']:g}")
        if (waves or {}).get(direction):
            wv = waves[direction][0]
            ax.plot(wv["t_ns"], wv["CLK"], color="k", lw=0.6, ls="--", label="CLK")
        for x in (t.tv, t.tc):
            ax.axvline(x * 1e9, color="tab:red", lw=0.5)
        ax.axhline(FULL * vdd, color="k", lw=0.5, ls=":")
        ax.set_xlabel("time (ns); red: ERR valid after CLK falls, cleared after it rises")
        ax.set_ylabel("V")
        if ax.get_legend_handles_labels()[0]:
            ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def windows_of(lib_text: str, cell: str) -> dict[str, Window]:
    return {d: liberty_window(lib_text, cell, d) for d in DIRECTIONS}


def clear_ns(lib_text: str, cell: str, slew_ns: float, load_pf: float = LOAD_PF) -> float:
    """How long after a rising edge ERR must be clear: the Liberty's rising_edge CLK->ERR
    cell_fall plus its fall_transition at the bench's slew and load, rounded up to 10 ps (the
    clear the cell states, with a transition's time for the output to reach 10 % of VDD)."""
    import math
    from kanaryflop.libchar import grid
    from kanaryflop.views import liberty
    (lc,) = liberty.parse(lib_text).find("cell", cell)
    (pin,) = lc.find("pin", "ERR")
    ts = [t for t in pin.find("timing") if t.attrs["related_pin"].strip('"') == "CLK"
          and t.attrs.get("timing_type", "").strip('"') == "rising_edge"]
    if len(ts) != 1 or not ts[0].find("cell_fall") or not ts[0].find("fall_transition"):
        raise ValueError(f"{cell}: the Liberty states no rising_edge CLK->ERR fall (the clear)")
    v = sum(grid.bilinear(*ts[0].find(q)[0].table(), slew_ns, load_pf)
            for q in ("cell_fall", "fall_transition"))
    return math.ceil(round(v * 100, 6)) / 100


def bench_cell(cell: str, lib_dir: Path, work: Path, corners=CORNERS, netlist=None,
               jobs: int = 2, valid: Path | None = None, points=None, directions=DIRECTIONS,
               waves: bool = True) -> dict:
    """The bench at each corner against lib/<library>__<corner>.lib, ERR read from the valid
    time stated for that Liberty (:func:`.err_valid.valid_ns`, from ``valid``:
    reports/err_valid.json by default); the R+C extracted netlist unless ``netlist``; writes a
    JSON and a plot per corner into ``work``/<cell>."""
    from kanaryflop.libchar.run import extracted
    from kanaryflop.views.liberty import file_name
    work = Path(work) / cell
    net = Path(netlist) if netlist else extracted(cell)
    out = {"cell": cell, "netlist": str(net), "corners": {}}
    for corner in corners:
        lib_text = (Path(lib_dir) / file_name(corner)).read_text()
        ws = windows_of(lib_text, cell)
        t_valid = err_valid.valid_ns(cell, corner, err_valid.window(lib_text, cell),
                                     valid or err_valid.REPORT)
        t_clear = clear_ns(lib_text, cell, ws[DIRECTIONS[0]].slew)
        t = time.time()
        res = bench(cell, net, corner, ws, work, t_valid, jobs=jobs, points=points,
                    directions=directions, clear_ns=t_clear)
        wv = waveforms(cell, net, corner, ws, work, t_valid, wave_points(res), jobs=jobs) \
            if waves else None
        res["seconds"] = round(time.time() - t, 1)
        work.mkdir(parents=True, exist_ok=True)
        plot(res, cell, work / f"{corner}.png", wv)
        (work / f"{corner}.json").write_text(json.dumps(res, indent=1))
        out["corners"][corner] = {
            **{k: v for k, v in res.items() if k != "directions"},
            "directions": {d: {k: v for k, v in c.items() if k != "rows"}
                           for d, c in res["directions"].items()}}
    out["ok"] = all(not c["disagreements"] for r in out["corners"].values()
                    for c in r["directions"].values())
    return out


def report_md(results: list[dict]) -> str:
    lines = ["# Detection bench", "",
             f"D's arrival swept across the clock edge in steps of {STEP_FRACTION:.0%} of a "
             f"{PERIOD * 1e9:g} ns period ({len(arrivals())} arrivals), and at each of the four "
             "ends of its direction's window with "
             f"{', '.join(f'{k * NEAR_STEP * 1e12:g}' for k in range(1, NEAR_COUNT + 1))} ps "
             f"either side of each (up to {len(arrivals()) + 4 * (2 * NEAR_COUNT + 1)} points "
             "per direction: `points`), "
             "D rising (Q 0 -> 1) and falling (Q 1 -> 0), one "
             "ngspice run per arrival on the netlist named below; the window per direction is "
             "the cell's Liberty (each direction's own constraints, each table by its label: "
             "rise_constraint is D rising), the values the reference "
             "model's. ERR and Q are watched, not sampled (`.meas` max and min over intervals): "
             "outside the window ERR stays below 10 % of VDD over the whole run (from the "
             "stated ERR valid time after the first falling edge to the end); a detected error "
             "holds ERR at or above 90 % of VDD from the stated valid time after CLK falls "
             "(reports/err_valid.md) until the next rising edge, and ERR is below 10 % from "
             "the same time after that edge to the end (`kanaryflop detection`; "
             "kanaryflop/verify/detection.py).", "",
             "| cell | corner | D | points | ERR valid after fall (ps) | max ERR outside the "
             "window, mV (at a, ns) | min ERR while it must hold, mV (at a, ns) | Liberty: "
             "detected (ns) | measured: ERR held (ns) | disagreements |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for r in results:
        for corner, c in r["corners"].items():
            for d, x in c["directions"].items():
                s, m = x["stated_window_ns"], x["measured_window_ns"]
                mx, mn = x["outside_err_max_V"], x["inside_err_hold_min_V"]
                mx_s = "-" if mx is None else f"{1000 * mx:.1f} ({x['outside_err_max_at_ns']:g})"
                mn_s = "-" if mn is None else \
                    f"{1000 * mn:.0f} ({x['inside_err_hold_min_at_ns']:g})"
                lines.append(
                    f"| {r['cell']} | {corner} | {d} | {x['points']} | "
                    f"{1000 * c['read_after_fall_ns']:.0f} | {mx_s} | {mn_s} | "
                    f"{s['detected_from']:.3f} .. {s['detected_to']:.3f} | "
                    + ("none" if m is None else f"{m[0]:.2f} .. {m[1]:.2f}")
                    + f" | {len(x['disagreements'])} |")
                kinds: dict[str, list[float]] = {}
                for b in x["disagreements"]:
                    for p in b["problems"]:
                        kinds.setdefault(_kind(p), []).append(b["arrival_ns"])
                for k, arr in kinds.items():
                    notes.append(f"- {r['cell']} {corner} D {d}: {k} at {len(arr)} arrivals "
                                 f"({min(arr):g} .. {max(arr):g} ns)")
    nets = sorted({report_path(r["netlist"]) for r in results})
    return "\n".join(lines + ["", "Netlists: " + ", ".join(f"`{n}`" for n in nets), ""]
                     + (["Disagreements by kind:", ""] + notes if notes else [])) + "\n"


# a disagreement's kind, by the phrase :func:`judge` writes it with
PROBLEM_KINDS = {
    "before the edge under test": "ERR >= 10 % of VDD before the edge under test",
    "with D outside the window": "ERR >= 10 % of VDD with D outside the window",
    "between its valid time": "detected ERR below 90 % of VDD before the next rising edge",
    "where it is read (no error)": "ERR >= 10 % of VDD where read (no error)",
    "not cleared": "ERR >= 10 % of VDD after the next window's valid time (not cleared)",
    "where read (": "Q not at full swing where read",
    "after the next edge": "Q not at full swing after the next edge",
    "did not clearly miss": "ERR set although Q did not clearly miss D"}


def _kind(problem: str) -> str:
    return next((k for phrase, k in PROBLEM_KINDS.items() if phrase in problem), problem)


def add_arguments(parser) -> None:
    add_bench_arguments(parser, CORNERS)


# the code the figures depend on: this bench and what it reads (err_valid's stated time, the
# stimulus), the decks and runs, the process, the cells' topologies and behaviour, the Liberty
# reader
KEY_CODE = ("verify/detection.py", "verify/err_valid.py", "verify/sweep.py", "libchar", "tech",
            "schematic", "views/liberty.py")


def input_key(cell: str, corner: str, lib_dir: Path, valid: Path | None = None) -> str:
    """The key of one cell's bench at one corner: the corner's Liberty (windows, slews, the
    clear delay), the ERR valid figures it reads at (reports/err_valid.json's entry), the
    cell's extracted netlist, the code (:data:`KEY_CODE`), the kit's models of the corner."""
    from kanaryflop.libchar.run import extracted
    from kanaryflop.views.liberty import file_name
    ev = err_valid.load(valid or err_valid.REPORT).get("cells", {}).get(cell, {}).get(corner)
    return keys.sha((Path(lib_dir) / file_name(corner)).read_bytes(),
                    json.dumps(ev, sort_keys=True).encode(), extracted(cell).read_bytes(),
                    keys.code(*KEY_CODE).encode(), keys.models(corner).encode())


def run(args) -> int:
    """The bench of every detecting cell at every corner asked for; a cell's corner whose
    figures in reports/detection.json carry the current inputs' key is kept, not re-simulated
    (``KANARYFLOP_NOCACHE=1`` re-simulates)."""
    from kanaryflop import library
    lib_dir = lib_dir_of(args)
    work = library.BUILD / "detection"
    cells = args.cells or detecting_cells()
    reports = REPORTS
    path = reports / REPORT_JSON
    stored = json.loads(path.read_text()) if path.exists() else {"cells": {}}
    results, took = [], {}
    for c in cells:
        old = stored["cells"].get(c, {})
        kept, todo = {}, {}
        for k in args.corners:
            key = input_key(c, k, lib_dir)
            oc = old.get("corners", {}).get(k)
            if oc and oc.get("key") == key and not keys.fresh():
                kept[k] = oc
                print(f"{c} {k}: kept (its inputs' key {key[:12]} is unchanged; "
                      f"KANARYFLOP_NOCACHE=1 re-simulates)")
            else:
                todo[k] = key
        r = bench_cell(c, lib_dir, work, tuple(todo), jobs=args.jobs) if todo else \
            {"cell": c, "netlist": old["netlist"], "corners": {}}
        for k, key in todo.items():
            r["corners"][k]["key"] = key
            # run times are printed, not stored: they differ run to run (`kanaryflop bench`)
            took[(c, k)] = r["corners"][k].pop("seconds")
            r["corners"][k].pop("ngspice_seconds")
        r["netlist"] = report_path(r["netlist"])
        r["corners"] = {k: kept.get(k) or r["corners"][k] for k in args.corners}
        r["ok"] = all(not x["disagreements"] for cr in r["corners"].values()
                      for x in cr["directions"].values())
        results.append(r)
        stored["cells"][c] = {**r, "corners": {**old.get("corners", {}), **r["corners"]}}
    path.write_text(json.dumps(stored, indent=1) + "\n")
    (reports / REPORT_MD).write_text(report_md(results))
    for r in results:
        for corner, c in r["corners"].items():
            for d, x in c["directions"].items():
                mx = x["outside_err_max_V"]
                mn = x["inside_err_hold_min_V"]
                print(f"{r['cell']} {corner} D {d}: {x['points']} points, max ERR outside "
                      f"{'-' if mx is None else f'{1000 * mx:.1f} mV'}, min ERR held "
                      f"{'-' if mn is None else f'{1000 * mn:.0f} mV'}, "
                      f"{len(x['disagreements'])} disagreements "
                      f"({took.get((r['cell'], corner), 'kept')} s)")
    return 0 if all(r["ok"] for r in results) else 1
