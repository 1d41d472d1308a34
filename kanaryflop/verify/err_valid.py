"""When ERR is valid: the time after CLK's falling 50 % point by which ERR is within 10 % of VDD
of its final value, for every D arrival outside the Liberty's apertures, and how long it takes
inside the window-end aperture (where the shadow latch closes on a changing D).

The stimulus is the detection bench's (:func:`.sweep.add_point`: the R+C extracted cell, D
rising at TR + a, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival
its own ngspice run, run on to TF + ``SPAN``. Per arrival: ERR's final value (a rail, else
"unresolved") and its settling time, the last time it crosses into 10 % of VDD of that value,
less TF. ERR starts the cycle at 0, so an ERR that ends at 0 without having left that band has
no crossing: it was valid throughout.

* Outside the apertures (the bench's 1 % grid of the period, the four aperture boundaries
  themselves and ``NEAR`` steps just outside each): the worst settling time, rounded up to
  ``ROUND_PS``, is the cell's stated ERR valid time at that corner (0 if ERR is valid when CLK
  falls). The worst is at the window's end: D arriving up to -setup_falling after CLK falls
  still sets ERR, one D->ERR delay (plus the pushout the search allows) later.
* Inside the window-end aperture (P/2 - S_f, P/2 + H_f): a sweep in ``FINE`` steps gives the
  worst settling time seen on that grid. Where ERR's final value changes from 1 to 0 (the
  shadow latch's decision point a*), a bisection narrows a* to ``BISECT_TO`` and the settling
  time is measured at offsets delta = 1e-12 ... s on both sides: a latch resolving by
  regeneration settles at t0 + tau ln(1 / delta). The fit's tau and its R^2 are reported as
  measured; whether they show exponential behaviour is for the figures to say (:func:`fit`).

The results are a small committed report: ``reports/err_valid.json`` (read by the datasheet and
the detection bench, each for the Liberty window it was measured against: a regenerated Liberty
makes them stale, see :func:`stated`) and ``reports/err_valid.md``; the per-arrival rows go to
build/err_valid/. Each cell's figures at a corner carry the key of their inputs
(:func:`input_key`); ``kanaryflop err-valid`` keeps figures whose key is the current inputs'
instead of re-simulating them (``KANARYFLOP_NOCACHE=1`` re-simulates).
"""
from __future__ import annotations

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kanaryflop import keys, library
from kanaryflop.paths import report_path
from kanaryflop.libchar import runner
from kanaryflop.libchar.deck import GROUP_SIZE, Deck, _run_group
from kanaryflop.verify import sweep
from kanaryflop.verify.sweep import FULL, LOAD_PF, PERIOD, Window

CORNERS = ("tt", "ss", "ff")
REPORT = library.ROOT / "reports" / "err_valid.json"
REPORT_MD = library.ROOT / "reports" / "err_valid.md"
WORK = library.BUILD / "err_valid"
SPAN = 3e-9               # s: each run goes on this long after CLK falls
FINE = 1e-12              # s: the window-end aperture's sweep step
NEAR, N_NEAR = 2e-12, 10  # s, count: arrivals just outside each aperture boundary
ROUND_PS = 10             # the stated valid time: the worst measured, rounded up to this
BISECT_TO = 1e-16         # s: the decision point's bracket
DELTAS = [10.0 ** -k for k in range(12, 16)]    # s: offsets from the decision point
R2_EXPONENTIAL = 0.95     # a fit at least this good (each side fitted) is called exponential


# ngspice's relative tolerance for these runs. With the characterisation decks' 1e-4 the
# solver's own error near the decision point stood in for the offset: at ss the Razor X2
# settled 1567/2040/2218 ps at 1e-12/1e-13/1e-14 s from it (no exponential fit, R^2 0.94);
# at 1e-6 the same points settle 1565/1925/2281/2590 ps down to 1e-15 s (tau 149 ps,
# R^2 0.999).
RELTOL = 1e-6


class _Deck(Deck):
    """D's edge time printed to 15 digits: the bisection's offsets are far below the 6 digits
    (10 fs at 3.5 ns) the characterisation decks print."""

    def _pwl(self, edges) -> str:
        (_, level0, _), *rest = edges
        pts = [(0.0, level0 * self.vdd)]
        for t, lvl, slew in rest:
            prev = pts[-1][1]
            pts += [(t, prev), (t + slew * sweep.RAMP_PER_SLEW, lvl * self.vdd)]
        return " ".join(f"{t:.15g} {v:.6g}" for t, v in pts)


def window(lib_text: str, cell: str) -> Window:
    """The window this bench measures against: D rising, every constraint read from its
    Liberty ``rise_constraint`` table (D rising at the constrained transition, as Liberty means
    it; since issue 31 hold_rising's too, so this is :func:`.sweep.liberty_window`'s D-rising
    window). The committed report is keyed on this window."""
    return sweep.liberty_window(lib_text, cell, "rise", as_labelled=True)


def window_dict(w: Window) -> dict:
    return {"setup_rising": w.setup_rising, "hold_rising": w.hold_rising,
            "setup_falling": w.setup_falling, "hold_falling": w.hold_falling, "slew": w.slew}


def bounds(w: Window, period: float = PERIOD) -> dict[str, float]:
    """The apertures' ends (s, arrival after CLK rises)."""
    half = period / 2
    return {"setup": -w.setup_rising * 1e-9, "hold": w.hold_rising * 1e-9,
            "window_end": half - w.setup_falling * 1e-9, "next": half + w.hold_falling * 1e-9}


def settle(cell: str, netlist: Path, corner: str, w: Window, arrivals: list[float], pool,
           work: Path, period: float = PERIOD) -> list[dict]:
    """Per arrival (s): {"a_ns", "err" (final 0/1, None: not at a rail by the run's end),
    "q" (likewise), "settle_ns" (ERR's last crossing into its final band less TF; None: it
    never left that band, or it did not resolve)}."""
    tr, tf = sweep.edge_times(period)
    deck = _Deck(corner, t_end=tf + SPAN, title=f"{cell} ERR valid", reltol=RELTOL)
    deck.add_cell(cell, netlist, ["CLK", "D"], ["ERR", "Q"])
    v = deck.vdd
    end = tf + SPAN - 1e-12
    td = tr - 0.5e-9
    names = []
    for a in arrivals:
        inst = sweep.add_point(deck, cell, w, a, period)
        e, q = inst.nodes["ERR"], inst.nodes["Q"]
        k = inst.name
        deck.measure(f"{k}_eend", f"find v({e}) at={end:.6g}", [f"v({e})"])
        deck.measure(f"{k}_qend", f"find v({q}) at={end:.6g}", [f"v({q})"])
        deck.measure(f"{k}_erise", f"when v({e})={(1 - FULL) * v:.6g} rise=last td={td:.6g}")
        deck.measure(f"{k}_efall", f"when v({e})={FULL * v:.6g} fall=last td={td:.6g}")
        names.append(k)
    cwd = runner.prepare(work)
    subs = list(deck.split().items())
    # measurements of crossings that did not happen are missing, not failures (_run_group
    # returns what ngspice printed): every run's final levels are checked below
    futs = [pool.call(_run_group, subs[i:i + GROUP_SIZE], cwd)
            for i in range(0, len(subs), GROUP_SIZE)]
    got = {}
    for f in futs:
        got.update(f.result()[0])
    out = []
    for a, k in zip(arrivals, names):
        if f"{k}_eend" not in got or f"{k}_qend" not in got:
            raise runner.SimulationError(f"{cell} {corner}: no final levels for a = {a}")
        lvl = {o: (1 if x >= (1 - FULL) * v else 0 if x <= FULL * v else None)
               for o, x in (("err", got[f"{k}_eend"]), ("q", got[f"{k}_qend"]))}
        t = got.get(f"{k}_erise" if lvl["err"] == 1 else f"{k}_efall")
        s = None if lvl["err"] is None or t is None else round((t - tf) * 1e9, 5)
        out.append({"a_ns": round(a * 1e9, 7), **lvl, "settle_ns": s})
    return out


def fit(points: list[tuple[float, float]]) -> dict | None:
    """Least squares of settle = t0 + tau ln(1 / delta) over (delta s, settle ns) points:
    {"tau_ps", "r2", "n"}, None with fewer than three points."""
    if len(points) < 3:
        return None
    xs = [math.log(1 / d) for d, _ in points]
    ys = [s * 1e3 for _, s in points]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    syy = sum((y - my) ** 2 for y in ys)
    tau = sxy / sxx
    r2 = (sxy * sxy / (sxx * syy)) if syy > 0 else 0.0
    return {"tau_ps": round(tau, 2), "r2": round(r2, 4), "n": n}


def measure(cell: str, corner: str, lib_dir: Path, pool, work: Path = WORK,
            netlist: Path | None = None, period: float = PERIOD) -> dict:
    """The figures of one cell at one corner (see the module docstring)."""
    from kanaryflop.libchar.run import extracted
    from kanaryflop.views.liberty import file_name
    t0 = time.time()
    w = window((Path(lib_dir) / file_name(corner)).read_text(), cell)
    net = Path(netlist) if netlist else extracted(cell)
    b = bounds(w, period)
    work = Path(work) / cell / corner
    period_ns = period * 1e9

    # outside arrivals -> their region: the 1 % grid's from the window, the aperture ends and
    # the arrivals beside them by construction (an end recomputed in ns may round inside)
    outside = {a: r for a in sweep.arrivals(period)
               if "aperture" not in (r := sweep.region(a * 1e9, w, period_ns))}
    for name, sign, r in (("setup", -1, "captured"), ("hold", 1, "detected"),
                          ("window_end", -1, "detected"), ("next", 1, "next cycle")):
        outside.update({b[name] + sign * k * NEAR: r for k in range(N_NEAR + 1)})
    regions = dict(sorted(outside.items()))
    outside = list(regions)
    n_fine = int(math.floor((b["next"] - b["window_end"]) / FINE - 1e-6))
    inside = [b["window_end"] + k * FINE for k in range(1, n_fine + 1)]
    rows = settle(cell, net, corner, w, outside + inside, pool, work, period)
    out_rows, in_rows = rows[:len(outside)], rows[len(outside):]
    runs = len(rows)

    # outside: every arrival ends where the window says, and the worst settling time
    for a, r in zip(outside, out_rows):
        r["region"] = regions[a]
    wrong = [r for r in out_rows if r["err"] != (r["region"] == "detected")
             or r["q"] != (r["region"] == "captured")]
    timed = [r for r in out_rows if r["settle_ns"] is not None]
    worst = max(timed, key=lambda r: r["settle_ns"]) if timed else None
    worst_ns = max(0.0, worst["settle_ns"]) if worst else 0.0
    valid_ps = int(math.ceil(round(worst_ns * 1e3, 3) / ROUND_PS) * ROUND_PS)

    # inside the window-end aperture: the fine sweep's worst, then the decision point
    in_timed = [r for r in in_rows if r["settle_ns"] is not None]
    in_worst = max(in_timed, key=lambda r: r["settle_ns"]) if in_timed else None
    # (from the window's end through the aperture to the arrivals just past it: a decision
    # point beyond the aperture's end is a wrong hold_falling, reported above, and measured)
    i_end, i_next = outside.index(b["window_end"]), outside.index(b["next"])
    edge_rows = [out_rows[i_end]] + in_rows + out_rows[i_next:i_next + N_NEAR + 1]
    flips = [(p, q) for p, q in zip(edge_rows, edge_rows[1:]) if p["err"] == 1 and q["err"] == 0]
    regen = {"flips": len(flips)}
    if flips:
        lo, hi = flips[0][0]["a_ns"] * 1e-9, flips[0][1]["a_ns"] * 1e-9
        undecided = []
        while hi - lo > BISECT_TO:
            mid = (lo + hi) / 2
            (r,) = settle(cell, net, corner, w, [mid], pool, work, period)
            runs += 1
            if r["err"] == 1:
                lo = mid
            elif r["err"] == 0:
                hi = mid
            else:
                undecided.append(r)
                break
        deltas = [d for d in DELTAS if d >= 10 * (hi - lo)]
        arr = [lo - d for d in deltas] + [hi + d for d in deltas]
        side = settle(cell, net, corner, w, arr, pool, work, period)
        runs += len(side)
        ones = [(d, r["settle_ns"]) for d, r in zip(deltas, side[:len(deltas)])
                if r["err"] == 1 and r["settle_ns"] is not None]
        zeros = [(d, r["settle_ns"]) for d, r in zip(deltas, side[len(deltas):])
                 if r["err"] == 0 and r["settle_ns"] is not None]
        quiet = sum(r["err"] == 0 and r["settle_ns"] is None for r in side[len(deltas):])
        fits = {"err_1": fit(ones), "err_0": fit(zeros)}
        # a side whose ERR never left its final band has nothing to fit (on the side where
        # ERR ends at 0 the shadow's slow resolution may never move ERR past 10 % of VDD)
        fitted = [f for f in fits.values() if f is not None]
        exponential = bool(fitted) and all(f["tau_ps"] > 0 and f["r2"] >= R2_EXPONENTIAL
                                           for f in fitted)
        regen.update({
            "decision_ns": round((lo + hi) / 2 * 1e9, 9), "bracket_fs": round((hi - lo) * 1e15, 3),
            "undecided_at_end": [r["a_ns"] for r in undecided],
            "settle_ns": {"err_1": [[d, s] for d, s in ones], "err_0": [[d, s] for d, s in zeros]},
            "err_0_never_left_band": quiet, "fit": fits, "exponential": exponential,
            "worst_ns": max([s for _, s in ones + zeros], default=None)})
    res = {
        "window": window_dict(w), "period_ns": period_ns, "load_pf": LOAD_PF,
        "valid_ps": valid_ps,
        "worst_outside": worst,
        "outside_points": len(out_rows), "outside_wrong": wrong,
        "aperture_ns": [round(b["window_end"] * 1e9, 5), round(b["next"] * 1e9, 5)],
        "aperture_points": len(in_rows),
        "aperture_worst": in_worst,
        "aperture_unresolved": [r["a_ns"] for r in in_rows if r["err"] is None],
        "regeneration": regen, "runs": runs, "seconds": round(time.time() - t0, 1)}
    work.mkdir(parents=True, exist_ok=True)
    (work / "rows.json").write_text(json.dumps({"outside": out_rows, "inside": in_rows}, indent=1))
    return res


# the code the figures depend on: this bench, the stimulus, the decks and runs, the process and
# the cells' topologies, the Liberty reader
KEY_CODE = ("verify/err_valid.py", "verify/sweep.py", "libchar", "tech", "schematic",
            "views/liberty.py")


def input_key(cell: str, corner: str, lib_dir: Path, netlist: Path | None = None) -> str:
    """The key of one cell's figures at one corner: the Liberty window they are measured
    against (read from ``lib_dir``'s Liberty of the corner), then as :func:`window_key`."""
    from kanaryflop.views.liberty import file_name
    w = window((Path(lib_dir) / file_name(corner)).read_text(), cell)
    return window_key(cell, corner, w, netlist)


def window_key(cell: str, corner: str, w: Window, netlist: Path | None = None) -> str:
    """The key of one cell's figures at one corner measured against window ``w``: the window,
    the cell's extracted netlist (the library's R+C netlist unless ``netlist``), the code
    (:data:`KEY_CODE`), the kit's models of the corner, the bench's period and load."""
    from kanaryflop.libchar.run import extracted
    net = Path(netlist) if netlist else extracted(cell)
    return keys.sha(json.dumps(window_dict(w), sort_keys=True).encode(), net.read_bytes(),
                    keys.code(*KEY_CODE).encode(), keys.models(corner).encode(),
                    repr((PERIOD, LOAD_PF)).encode())


def load(path: Path = REPORT) -> dict:
    return json.loads(Path(path).read_text()) if Path(path).exists() else {}


def stated(cell: str, corner: str, w: Window, path: Path = REPORT) -> dict | None:
    """The measured figures of ``cell`` at ``corner`` if the report holds them for this very
    window (the Liberty's constraint values and slew it was measured against), the bench's
    period and load, and under the key of every input as it is now (:func:`window_key`: the
    cell's extracted netlist, the code, the kit's models), else None: a figure measured on
    another layout, bench or model is stale even where its window is the same."""
    got = load(path).get("cells", {}).get(cell, {}).get(corner)
    if not got or got["window"] != window_dict(w) or got["period_ns"] != PERIOD * 1e9 \
            or got["load_pf"] != LOAD_PF or got.get("key") != window_key(cell, corner, w):
        return None
    return got


def valid_ns(cell: str, corner: str, w: Window, path: Path = REPORT) -> float:
    """The stated ERR valid time (ns) the detection bench reads at; refuses a missing or stale
    figure."""
    got = stated(cell, corner, w, path)
    if got is None:
        raise LookupError(f"{cell} {corner}: no ERR valid time measured against this Liberty "
                          f"in {path}: run `kanaryflop err-valid`")
    return got["valid_ps"] / 1000


def report_md(data: dict) -> str:
    lines = ["# When ERR is valid", "",
             f"Produced by `{data['command']}` against the Liberty files in "
             f"`{data['lib']}`. R+C extracted netlist, the detection bench's stimulus (D rising "
             f"at CLK rise + a, {data['period_ns']:g} ns period, the Liberty's first table slew on "
             f"CLK and D, {1000 * LOAD_PF:g} fF on Q and ERR), each arrival its own run "
             f"continued {SPAN * 1e9:g} ns past CLK's fall. Times are after CLK's falling 50 % "
             "point; ERR is valid once within 10 % of VDD of its final value for good.", "",
             f"*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % "
             f"grid, the aperture ends and {N_NEAR} arrivals {NEAR * 1e12:g} ps apart just "
             f"outside each), rounded up to {ROUND_PS} ps; the datasheet prints it and the "
             "detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in "
             f"{FINE * 1e12:g} ps steps. *Decision point*: where ERR's final value turns from 1 "
             f"to 0, bisected to {BISECT_TO * 1e15:g} fs; settling at offsets delta of "
             f"{', '.join(f'{d:g}' for d in DELTAS)} s fitted to t0 + tau ln(1/delta).", "",
             "| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | "
             "aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | "
             "settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |",
             "|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for cell, corners in sorted(data["cells"].items()):
        for corner, r in corners.items():
            wo, aw, g = r["worst_outside"], r["aperture_worst"], r["regeneration"]
            fits = g.get("fit", {})
            st = g.get("settle_ns", {})

            def ps(xs):
                return "/".join(f"{1000 * s:.0f}" for _, s in xs) or "-"

            lines.append(
                f"| {cell} | {corner} | {r['valid_ps']} | "
                + (f"{wo['a_ns']:.4f}, {wo['region']} ({1000 * wo['settle_ns']:.0f} ps)"
                   if wo else "-")
                + f" | {r['aperture_ns'][0]:.3f} .. {r['aperture_ns'][1]:.3f} | "
                + (f"{1000 * aw['settle_ns']:.0f} at {aw['a_ns']:.3f}" if aw else "-")
                + f" | {g.get('decision_ns', '-')} | "
                + f"{ps(st.get('err_1', []))} ; {ps(st.get('err_0', []))} | "
                + " / ".join("-" if f is None else f"{f['tau_ps']:.1f}, {f['r2']:.3f}"
                             for f in (fits.get("err_1"), fits.get("err_0"))) + " |")
            if r["outside_wrong"]:
                notes.append(f"- {cell} {corner}: outside the apertures ERR ended otherwise than "
                             f"the window says at {[x['a_ns'] for x in r['outside_wrong']]} ns")
            if r["aperture_unresolved"]:
                notes.append(f"- {cell} {corner}: ERR not at a rail {SPAN * 1e9:g} ns after CLK "
                             f"fell for a = {r['aperture_unresolved']} ns")
            if g.get("flips") and g.get("err_0_never_left_band"):
                notes.append(f"- {cell} {corner}: past a* (ERR ends at 0) ERR never rose above "
                             f"10 % of VDD at {g['err_0_never_left_band']} of {len(DELTAS)} "
                             "offsets: nothing to settle on that side")
            if g.get("exponential"):
                f1 = [f for f in fits.values() if f]
                notes.append(f"- {cell} {corner}: settling grows by "
                             + ", ".join(f"{f['tau_ps'] * math.log(10):.0f} ps" for f in f1)
                             + " per decade of delta (R^2 "
                             + ", ".join(f"{f['r2']:.4f}" for f in f1)
                             + "): exponential regeneration, tau "
                             + ", ".join(f"{f['tau_ps']:.0f} ps" for f in f1))
            if g.get("flips") and not g.get("exponential"):
                notes.append(f"- {cell} {corner}: the settling times near the decision point do "
                             "not fit t0 + tau ln(1/delta) (R^2 < "
                             f"{R2_EXPONENTIAL}): no regeneration time constant is claimed")
    return "\n".join(lines + [""] + notes) + "\n"


def datasheet_lines(cell: str, lib_dir: Path, path: Path = REPORT) -> list[str]:
    """The datasheet's ERR validity lines, one per corner: the stated time where it was
    measured against that corner's Liberty, else "not measured"."""
    from kanaryflop.views.liberty import file_name
    out = []
    for corner in CORNERS:
        lib = Path(lib_dir) / file_name(corner)
        got = None
        if lib.exists():
            try:
                got = stated(cell, corner, window(lib.read_text(), cell), path)
            except ValueError:
                got = None
        if got is None:
            out.append(f"{corner}: ERR valid: not measured")
            continue
        aw, g = got["aperture_worst"], got["regeneration"]
        taus = [f["tau_ps"] for f in g.get("fit", {}).values() if f] if g.get("exponential") \
            else []
        inside = ([f"up to {1000 * aw['settle_ns']:.0f} ps on a {FINE * 1e12:g} ps grid"]
                  if aw else []) + [f"regeneration tau {t:.0f} ps" for t in taus]
        out.append(f"{corner}: ERR valid {got['valid_ps']} ps after CLK falls"
                   + (f" (inside the window-end aperture: {'; '.join(inside)})" if inside else ""))
    return out


def add_arguments(parser) -> None:
    sweep.add_bench_arguments(parser, CORNERS)


def run(args) -> int:
    lib_dir = sweep.lib_dir_of(args)
    cells = args.cells or sweep.detecting_cells()
    data = load(REPORT)
    todo, key = [], {}
    for c in cells:
        for k in args.corners:
            key[(c, k)] = input_key(c, k, lib_dir)
            old = data.get("cells", {}).get(c, {}).get(k)
            if old and old.get("key") == key[(c, k)] and not keys.fresh():
                print(f"{c} {k}: kept (its inputs' key {key[(c, k)][:12]} is unchanged; "
                      f"KANARYFLOP_NOCACHE=1 re-simulates)")
            else:
                todo.append((c, k))
    if not todo:
        return 0 if all(not data["cells"][c][k]["outside_wrong"] for c in cells
                        for k in args.corners) else 1
    with runner.Pool(args.jobs) as pool, ThreadPoolExecutor(max_workers=len(todo)) as ex:
        results = list(ex.map(lambda ck: measure(*ck, lib_dir, pool), todo))
    took = {}
    for ck, r in zip(todo, results):
        r["key"] = key[ck]
        took[ck] = r.pop("seconds")     # printed, not stored: run times are the benchmark's
    lib_name = report_path(lib_dir)
    data.update({"command": "kanaryflop err-valid " + " ".join(
        [*(["--lib", lib_name] if args.lib else []), "--corners", *args.corners,
         "-j", str(args.jobs), *args.cells]), "lib": lib_name,
        "period_ns": PERIOD * 1e9, "load_pf": LOAD_PF})
    cells_data = data.setdefault("cells", {})
    for (cell, corner), r in zip(todo, results):
        cells_data.setdefault(cell, {})[corner] = r
        g = r["regeneration"]
        print(f"{cell} {corner}: ERR valid {r['valid_ps']} ps after CLK falls; aperture worst "
              f"{r['aperture_worst'] and round(1000 * r['aperture_worst']['settle_ns'])} ps; "
              f"fit {g.get('fit')}; {r['runs']} runs, {took[(cell, corner)]} s")
    REPORT.write_text(json.dumps(data, indent=1) + "\n")
    REPORT_MD.write_text(report_md(data))
    return 0 if all(not data["cells"][c][k]["outside_wrong"] for c in cells
                    for k in args.corners) else 1
