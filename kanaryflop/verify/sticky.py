"""The sticky error latch fed directly by a Razor's ERR (issue 16): no gate between them.

A Razor flip-flop and kanaryflop__errlatch_1 in one deck, the Razor's ERR wired to the latch's E
(its only load), each its own subcircuit: the Razor's R+C extracted netlist by default (or the
schematic of its topology, ``kind="schematic"``, for a circuit whose layout is not drawn yet),
the latch's R+C extraction always. One ngspice run (one thread) per case:

    CLK   PULSE, period P, high P/2, the Liberty's first table slew (as the detection bench)
    CLR_B low from the start, released in cycle 1's low phase (at t_check); D = 0 until then
    D     from cycle 2 on, a seeded random bit per rising edge i, changing (if it changes) at a
          seeded time inside the low phase before that edge, MARGIN clear of every constraint
          the Razor's Liberty states for the edge pair (the larger of the D rise and fall
          constraints at the first table point):
              after  fall(i-1) + hold_falling + MARGIN   (the shadow latch has closed)
              before rise(i)   - setup_rising - MARGIN   (the flip-flop takes it)

*clean* run (CYCLES random cycles): from t_check to the end the Razor's ERR and the latch's
ERR stay below FULL (10 %) of VDD, and Q holds each cycle's D at full swing (read 0.9 P after
its rising edge), so the clean ERR is not that of a flip-flop that never switched.

*fault* run (the planted fault): the same sequence, but at a seeded cycle k D toggles late, at
a seeded time inside the detection window the Liberty states (after rise(k) + hold_rising +
MARGIN, before fall(k) - setup_falling - MARGIN). Then: Q misses it in cycle k; the Razor's ERR
reaches 90 % VDD between fall(k) and rise(k+1) and is below 10 % from fall(k+1) on; the latch
stays below 10 % until D arrives, is set (90 % VDD) by fall(k+1), and stays above 90 % until
CLR_B falls, HOLD_CYCLES cycles later (CLR_B low a quarter period in that low phase); it is
below 10 % before CLR_B rises again and stays there to the end.

Every figure is an ngspice ``.meas`` (MAX, FIND ... AT, WHEN ... TD): one per run for each
level and crossing, and per cycle the maxima of both ERRs and Q's level. With the old compare
(ERR = Q xor S) the Razor's ERR pulses at each rising edge where Q moves; the latch, wired to it
without a gate, sees every pulse: the clean run is what shows it.
"""
from __future__ import annotations

import json
import random
import time
from dataclasses import dataclass
from pathlib import Path

from kanaryflop import library
from kanaryflop.libchar import runner
from kanaryflop.libchar.deck import RAMP_PER_SLEW, SPLIT_TRTOL, Deck, Series, Wire

PERIOD = 2e-9             # s (the detection bench's)
T0 = 0.5e-9               # 50 % point of the first rising edge (cycle 0)
CYCLES = 200              # random cycles after the reset
RESET = 2                 # cycles with D = 0 and CLR_B low; CLR_B rises in the last one's low phase
SEED = 16
MARGIN = 50e-12           # s: a clean D change keeps this far from every stated constraint
HOLD_CYCLES = 20          # fault run: CLR_B falls this many cycles after the error cycle
FULL = 0.1                # "clear": below this fraction of VDD; "set": above 1 - FULL
LOAD_PF = 0.004           # on Q and on the latch's ERR (the Razor's ERR drives only E)
LATCH = "kanaryflop__errlatch_1"
CORNERS = ("tt", "ss")
KINDS = ("rc", "schematic")
WORK = library.BUILD / "sticky"
REPORT_MD = library.ROOT / "reports" / "sticky.md"


@dataclass(frozen=True)
class Limits:
    """D against CLK from the Razor's Liberty (ns): the larger of the rise and fall constraint
    of each kind at the first table point, and that point's slew (ns)."""
    setup_rising: float
    hold_rising: float
    setup_falling: float
    hold_falling: float
    slew: float


def liberty_limits(lib_text: str, cell: str) -> Limits:
    """The larger of each constraint over both directions of D (:func:`.sweep.liberty_window`,
    each direction read from its own table)."""
    from kanaryflop.verify.sweep import DIRECTIONS, liberty_window
    ws = [liberty_window(lib_text, cell, d) for d in DIRECTIONS]
    if len({w.slew for w in ws}) != 1:
        raise ValueError(f"{cell}: the first table point's slews differ "
                         f"({sorted({w.slew for w in ws})})")
    return Limits(*(max(getattr(w, f) for w in ws) for f in
                    ("setup_rising", "hold_rising", "setup_falling", "hold_falling")),
                  ws[0].slew)


def rise(i: int, period: float = PERIOD) -> float:
    return T0 + i * period


def fall(i: int, period: float = PERIOD) -> float:
    return T0 + (i + 0.5) * period


@dataclass
class Stimulus:
    """D per rising edge and when it changes (50 % point, s; None: no change), the late
    cycle (fault run) or None, and CLR_B's low pulse after the reset (s) or None."""
    values: list[int]
    change: list[float | None]
    late: int | None
    late_at: float | None
    clear: tuple[float, float] | None
    period: float

    @property
    def edges(self) -> int:
        return len(self.values)

    @property
    def t_check(self) -> float:
        """CLR_B's release: from here both ERRs must be clear (unless a fault set them)."""
        return fall(RESET - 1, self.period) + self.period / 4

    @property
    def t_end(self) -> float:
        return rise(self.edges, self.period)

    def expected_q(self, i: int) -> int:
        return self.values[i - 1] if i == self.late else self.values[i]


def stimulus(lim: Limits, cycles: int = CYCLES, seed: int = SEED, fault: bool = False,
             period: float = PERIOD) -> Stimulus:
    """The seeded sequence (module docstring). The clean and the fault run of one seed share
    every draw: they differ only in when D changes for the late cycle k, and in CLR_B's pulse."""
    least = 2 * HOLD_CYCLES + 8
    if cycles < least:
        raise ValueError(f"{cycles} cycles: the fault run needs at least {least} (the late cycle "
                         f"in the second quarter, CLR_B {HOLD_CYCLES} cycles after it, clean "
                         "cycles after that)")
    m = MARGIN
    lo = period / 2 + lim.hold_falling * 1e-9 + m          # after fall(i-1)
    hi = period - lim.setup_rising * 1e-9 - m              # before rise(i)
    w_lo = lim.hold_rising * 1e-9 + m                      # after rise(k)
    w_hi = period / 2 - lim.setup_falling * 1e-9 - m
    if not lo < hi:
        raise ValueError(f"period {period * 1e9:g} ns leaves no low phase for D to change in "
                         f"(hold_falling {lim.hold_falling} ns, setup_rising {lim.setup_rising}"
                         f" ns, margin {m * 1e12:g} ps)")
    if not w_lo < w_hi:
        raise ValueError(f"period {period * 1e9:g} ns leaves no detection window "
                         f"(hold_rising {lim.hold_rising} ns, setup_falling "
                         f"{lim.setup_falling} ns, margin {m * 1e12:g} ps)")
    rng = random.Random(seed)
    n = RESET + cycles
    values = [0] * RESET + [rng.getrandbits(1) for _ in range(RESET, n)]
    times = [None] * RESET + [rise(i - 1, period) + rng.uniform(lo, hi) for i in range(RESET, n)]
    k = rng.randrange(RESET + cycles // 4, RESET + cycles // 2)
    a = rng.uniform(w_lo, w_hi)
    # the late cycle's D differs from the one before (else nothing arrives late), in both runs
    values[k] = 1 - values[k - 1]
    change = [None] + [times[i] if values[i] != values[i - 1] else None for i in range(1, n)]
    if not fault:
        return Stimulus(values, change, None, None, None, period)
    change[k] = rise(k, period) + a
    c = fall(k + HOLD_CYCLES, period) + period / 8
    return Stimulus(values, change, k, change[k], (c, c + period / 4), period)


def _edges(st: Stimulus, slew: float) -> list:
    """D as the deck's edge list: (ramp start, level, slew) so that each 50 % point is where
    ``st.change`` says."""
    ramp = slew * RAMP_PER_SLEW
    out = [(0, st.values[0], 0)]
    for i in range(1, st.edges):
        if st.change[i] is not None:
            out.append((st.change[i] - ramp / 2, st.values[i], slew))
    return out


def deck(cell: str, netlist: Path, corner: str, lim: Limits, st: Stimulus,
         latch_netlist: Path) -> tuple[Deck, dict]:
    """The deck of one run and the names of its measurements."""
    slew = lim.slew * 1e-9
    ramp = slew * RAMP_PER_SLEW
    P = st.period
    d = Deck(corner, t_end=st.t_end, title=f"{cell} ERR -> {LATCH} E, no gate ({corner})",
             trtol=SPLIT_TRTOL)
    d.add_cell(cell, netlist, ["CLK", "D"], ["ERR", "Q"])
    d.add_cell(LATCH, latch_netlist, ["CLR_B", "E"], ["ERR"])
    vdd = d.vdd
    clk = Series([f"PULSE(0 {vdd:g} {T0 - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} "
                  f"{P / 2 - ramp:.6g} {P:.6g})"])
    rz = d.instance(cell, {"CLK": clk, "D": _edges(st, slew)}, {"Q": LOAD_PF})
    clr = [(0, 0, 0), (st.t_check - ramp / 2, 1, slew)]
    if st.clear:
        clr += [(st.clear[0] - ramp / 2, 0, slew), (st.clear[1] - ramp / 2, 1, slew)]
    la = d.instance(LATCH, {"E": Wire(rz.nodes["ERR"]), "CLR_B": clr}, {"ERR": LOAD_PF})
    err, q, lat = (f"v({rz.nodes['ERR']})", f"v({rz.nodes['Q']})", f"v({la.nodes['ERR']})")
    lo, hi = FULL * vdd, (1 - FULL) * vdd
    names = {"cycles": {}}

    def meas(name, spec, vec):
        d.measure(name, spec, [vec])
        return name

    t0, t1 = st.t_check, st.t_end
    names["err_max"] = meas("err_max", f"MAX {err} FROM={t0:.6g} TO={t1:.6g}", err)
    names["latch_max"] = meas("latch_max", f"MAX {lat} FROM={t0:.6g} TO={t1:.6g}", lat)
    names["err_first"] = meas("err_first", f"WHEN {err}={lo:.6g} RISE=1 TD={t0:.6g}", err)
    names["latch_first"] = meas("latch_first", f"WHEN {lat}={lo:.6g} RISE=1 TD={t0:.6g}", lat)
    names["latch_set"] = meas("latch_set", f"WHEN {lat}={hi:.6g} RISE=1 TD={t0:.6g}", lat)
    for i in range(RESET, st.edges):
        a, b = rise(i, P), rise(i + 1, P)
        names["cycles"][i] = {
            "q": meas(f"q{i}", f"FIND {q} AT={a + 0.9 * P:.6g}", q),
            "err": meas(f"e{i}", f"MAX {err} FROM={a:.6g} TO={b:.6g}", err),
            "latch": meas(f"l{i}", f"MAX {lat} FROM={a:.6g} TO={b:.6g}", lat)}
    if st.late is not None:
        k = st.late
        c0, c1 = st.clear
        names.update({
            "err_before": meas("err_before", f"MAX {err} FROM={t0:.6g} TO={st.late_at:.6g}", err),
            "latch_before": meas("latch_before",
                                 f"MAX {lat} FROM={t0:.6g} TO={st.late_at:.6g}", lat),
            "err_k": meas("err_k", f"MAX {err} FROM={fall(k, P):.6g} TO={rise(k + 1, P):.6g}",
                          err),
            "err_fall": meas("err_fall", f"WHEN {err}={lo:.6g} FALL=1 TD={fall(k, P):.6g}", err),
            "err_after": meas("err_after", f"MAX {err} FROM={fall(k + 1, P):.6g} TO={t1:.6g}",
                              err),
            "latch_drop": meas("latch_drop", f"WHEN {lat}={hi:.6g} FALL=1 TD={t0:.6g}", lat),
            "latch_clr": meas("latch_clr", f"WHEN {lat}={lo:.6g} FALL=1 TD={c0:.6g}", lat),
            "latch_after": meas("latch_after", f"MAX {lat} FROM={c1:.6g} TO={t1:.6g}", lat)})
    return d, names


def cycle_of(t: float | None, period: float = PERIOD) -> int | None:
    """The cycle (its rising edge's number) a time falls in."""
    return None if t is None else int((t - T0) // period)


def judge(st: Stimulus, names: dict, got: dict, vdd: float) -> dict:
    """The run's figures and the problems found (module docstring); ``ok`` if none."""
    P = st.period
    lo, hi = FULL * vdd, (1 - FULL) * vdd
    g = {k: got.get(v.lower()) for k, v in names.items() if k != "cycles"}
    problems = []
    per = {i: {k: got.get(v.lower()) for k, v in c.items()} for i, c in names["cycles"].items()}
    gone = [n for n, v in [*g.items(), *((f"{i}.{k}", x) for i, c in per.items()
                                         for k, x in c.items())]
            if v is None and n not in ("err_first", "latch_first", "latch_set", "err_fall",
                                       "latch_drop", "latch_clr")]
    if gone:
        raise runner.SimulationError(f"measurements missing: {gone[:8]}")
    q_bad = []
    for i, c in per.items():
        want = st.expected_q(i)
        if not (c["q"] >= hi if want else c["q"] <= lo):
            q_bad.append((i, want, round(c["q"], 3)))
    if q_bad:
        problems.append(f"Q not the cycle's D at full swing in {len(q_bad)} cycles "
                        f"(first: cycle {q_bad[0][0]} want {q_bad[0][1]}, {q_bad[0][2]} V)")
    toggles = sum(1 for i in per if st.expected_q(i) != st.expected_q(i - 1))
    err_cycles = [i for i, c in per.items() if c["err"] > lo]
    latch_cycles = [i for i, c in per.items() if c["latch"] > lo]
    res = {"kind": "fault" if st.late is not None else "clean", "cycles": len(per),
           "q_toggles": toggles, "err_max_V": round(g["err_max"], 4),
           "latch_max_V": round(g["latch_max"], 4),
           "err_first_cycle": cycle_of(g["err_first"], P),
           "err_first_after_rise_ps": None if g["err_first"] is None else
           round((g["err_first"] - rise(cycle_of(g["err_first"], P), P)) * 1e12, 1),
           "latch_first_cycle": cycle_of(g["latch_first"], P),
           "latch_set_cycle": cycle_of(g["latch_set"], P),
           "err_above_10pct_cycles": len(err_cycles)}
    if st.late is None:
        if g["err_max"] > lo:
            problems.append(f"Razor ERR reached {g['err_max']:.3f} V (> {lo:.3f} V) in "
                            f"{len(err_cycles)} of {len(per)} cycles, first in cycle "
                            f"{res['err_first_cycle']} ({res['err_first_after_rise_ps']} ps "
                            "after its rising edge)")
        if g["latch_max"] > lo:
            problems.append(f"latch ERR reached {g['latch_max']:.3f} V, first above 10 % in "
                            f"cycle {res['latch_first_cycle']}"
                            + (f", set (90 %) in cycle {res['latch_set_cycle']}"
                               if g["latch_set"] is not None else ", never set (90 %)"))
        res.update(problems=problems, ok=not problems)
        return res
    k, (c0, c1) = st.late, st.clear
    res.update({"late_cycle": k, "late_after_rise_ps": round((st.late_at - rise(k, P)) * 1e12, 1),
                "err_k_max_V": round(g["err_k"], 4),
                "err_fall_after_rise_ps": None if g["err_fall"] is None else
                round((g["err_fall"] - rise(k + 1, P)) * 1e12, 1),
                "latch_set_after_fall_ps": None if g["latch_set"] is None else
                round((g["latch_set"] - fall(k, P)) * 1e12, 1),
                "clear_cycle": cycle_of(c0, P),
                "latch_clr_after_clr_b_ps": None if g["latch_clr"] is None else
                round((g["latch_clr"] - c0) * 1e12, 1)})
    if g["err_before"] > lo or g["latch_before"] > lo:
        problems.append(f"before D arrived late: Razor ERR {g['err_before']:.3f} V, latch "
                        f"{g['latch_before']:.3f} V (> {lo:.3f} V)")
    if g["err_k"] < hi:
        problems.append(f"Razor ERR only {g['err_k']:.3f} V in the late cycle's low phase")
    if g["err_after"] > lo:
        problems.append(f"Razor ERR {g['err_after']:.3f} V after the late cycle")
    if g["latch_set"] is None or not st.late_at < g["latch_set"] <= fall(k + 1, P):
        problems.append(f"latch not set between the late D and fall(k+1) "
                        f"(set at {g['latch_set']})")
    if g["latch_drop"] is None or g["latch_drop"] < c0:
        problems.append(f"latch dropped below 90 % before CLR_B fell (at {g['latch_drop']})")
    if g["latch_clr"] is None or g["latch_clr"] > c1:
        problems.append(f"latch not cleared while CLR_B was low (at {g['latch_clr']})")
    if g["latch_after"] > lo:
        problems.append(f"latch {g['latch_after']:.3f} V after the clear")
    res.update(problems=problems, ok=not problems)
    return res


def razor_netlist(cell: str, kind: str, work: Path) -> Path:
    """The Razor's netlist: ``rc`` its R+C extraction (the built GDS), ``schematic`` its
    topology's netlist (written into ``work``)."""
    from kanaryflop.libchar.run import extracted
    if kind == "rc":
        return extracted(cell)
    if kind == "schematic":
        return write_netlist(library.topology(cell), Path(work))
    raise ValueError(f"netlist kind {kind!r}: one of {KINDS}")


def write_netlist(topo, work: Path, tag: str = "schematic") -> Path:
    work.mkdir(parents=True, exist_ok=True)
    p = work / f"{topo.cell}.{tag}.spice"
    p.write_text(topo.spice())
    return p


def run_cases(cell: str, netlist: Path, corners, lib_dir: Path, work: Path, pool,
              cycles: int = CYCLES, seed: int = SEED, kinds=("clean", "fault")) -> list:
    """Submit every (corner, clean/fault) run of ``cell`` to ``pool``; returns futures of
    result dicts."""
    from kanaryflop.libchar.run import extracted
    from kanaryflop.views.liberty import file_name
    latch = extracted(LATCH)
    futs = []
    for corner in corners:
        lim = liberty_limits((Path(lib_dir) / file_name(corner)).read_text(), cell)
        for kind in kinds:
            st = stimulus(lim, cycles, seed, fault=(kind == "fault"))
            dk, names = deck(cell, netlist, corner, lim, st, latch)
            cwd = runner.prepare(Path(work) / cell / corner)

            def one(dk=dk, names=names, st=st, corner=corner, kind=kind, cwd=cwd):
                (cwd / f"{kind}.spice").write_text(dk.text())
                got, op, dt = runner.simulate(dk.text(), cwd, kind, cell=cell)
                r = judge(st, names, got, dk.vdd)
                r.update(cell=cell, corner=corner, netlist=str(netlist), seed=seed,
                         margin_ps=MARGIN * 1e12, seconds=round(dt, 1))
                return r, 1, dt
            futs.append(pool.call(one))
    return futs


def bench(cells, corners=CORNERS, kind: str = "rc", lib_dir: Path | None = None,
          work: Path = WORK, jobs: int = 2, cycles: int = CYCLES, seed: int = SEED,
          kinds=("clean", "fault")) -> list[dict]:
    """Every cell at every corner, clean and fault runs, ``jobs`` ngspice runs at a time."""
    lib_dir = Path(lib_dir or library.ROOT / "lib")
    work = Path(work)
    with runner.Pool(jobs) as pool:
        futs = []
        for cell in cells:
            net = razor_netlist(cell, kind, work / "netlists")
            futs += run_cases(cell, net, corners, lib_dir, work, pool, cycles, seed, kinds)
        out = [f.result() for f in futs]
    for r in out:
        r["netlist_kind"] = kind
    return out


def report_md(results: list[dict], seed: int = SEED, cycles: int = CYCLES) -> str:
    L = ["# The sticky error latch fed directly by a Razor's ERR", "",
         f"Razor ERR wired to {LATCH} E (no gate), {cycles} cycles of seeded random D (seed "
         f"{seed}) meeting the Razor's Liberty constraints with {MARGIN * 1e12:g} ps margin, "
         f"{PERIOD * 1e9:g} ns "
         "clock; clean: both ERRs below 10 % VDD throughout; fault: D late inside the window at "
         "a seeded cycle sets the latch, which holds until CLR_B (`kanaryflop sticky`).", "",
         "The netlist column: `rc` is the R+C extraction of the built GDS, `schematic` the "
         "topology's netlist (no parasitics).", "",
         "| cell | netlist | corner | run | cycles | Q toggles | Razor ERR max (V) | latch max (V) "
         "| first ERR > 10 % (cycle) | latch set (cycle) | ngspice s | result |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        net = r["netlist_kind"]
        L.append(f"| {r['cell']} | {net} | {r['corner']} | {r['kind']} | "
                 f"{r['cycles']} | {r['q_toggles']} | {r['err_max_V']:.3f} | "
                 f"{r['latch_max_V']:.3f} | {r['err_first_cycle']} | {r['latch_set_cycle']} | "
                 f"{r['seconds']} | {'pass' if r['ok'] else '; '.join(r['problems'])} |")
    return "\n".join(L) + "\n"


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="Razor cells (default: every razor_ff cell)")
    parser.add_argument("--netlist", nargs="+", choices=KINDS, default=["rc"],
                        help="the Razor's netlist: its R+C extraction (default) or the schematic "
                             "of its topology (a circuit whose layout is not drawn yet); both "
                             "may be given")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--lib", default=None, help="directory of the Liberty files (lib/)")
    parser.add_argument("-j", "--jobs", type=int, default=2)


def run(args) -> int:
    cells = args.cells or [c.name for c in library.cells() if c.function == "razor_ff"]
    t = time.time()
    res = []
    for kind in dict.fromkeys(args.netlist):
        res += bench(cells, tuple(args.corners), kind, args.lib, WORK / kind, args.jobs,
                     args.cycles, args.seed)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "results.json").write_text(json.dumps(res, indent=1))
    REPORT_MD.write_text(report_md(res, args.seed, args.cycles))
    for r in res:
        print(f"{r['cell']} {r['netlist_kind']} {r['corner']} {r['kind']}: "
              f"{'pass' if r['ok'] else 'FAIL'}, Razor ERR max {r['err_max_V']:.3f} V, latch "
              f"max {r['latch_max_V']:.3f} V, {r['seconds']} s"
              + ("" if r["ok"] else f": {'; '.join(r['problems'])}"))
    print(f"{len(res)} runs in {time.time() - t:.0f} s wall")
    return 0 if all(r["ok"] for r in res) else 1
