"""Characterise one process corner in one ngspice session.

Per supply: one operating point gives every stack current and the nfet L study; then, per device
pair, a secant search (with bracketing) on the P:N width ratio of an inverter chain until the
rise and fall delays of a middle stage agree to BALANCE_TOL. The reported ratio is rounded and
re-simulated, and its rise/fall figures are the ones reported.
"""
from __future__ import annotations

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from kanaryflop.characterise import netlist, stack_delay
from kanaryflop.characterise.fit import fit_alpha
from kanaryflop.characterise.ngspice import NgspiceError, Session
from kanaryflop.spec import DevicePair
from kanaryflop.tech import sky130 as tech

NOMINAL = 1.8             # V: the supply the cells are balanced at
LOW_SUPPLY_BELOW = 1.0    # V: below this, .option gmin=1e-15 (and abstol 1e-15)
LOW_GMIN = 1e-15
LOW_ABSTOL = 1e-15
BALANCE_TOL = 0.002       # search target |tr - tf| / mean; the requirement is 1 %
REQUIRED_BALANCE = 0.01
RATIO_DIGITS = 5          # significant digits of the reported ratio
MAX_ITER = 30
SCAN_RANGE = (1 / 32, 64.0)  # Wp/Wn searched (Wp <= 27 um); coarse scan when |g| has a local min
SCAN_POINTS = 23
MAX_GROWTH = 4            # time-scale x8 steps allowed beyond a calibrated one
SETTLE = 0.5              # the whole chain must switch within this fraction of a half period
HEADROOM = 1.5            # the half period is HEADROOM / SETTLE times the chain delay
POINTS_PER_STAGE_DELAY = 25   # max time step = stage delay / this


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Chain:
    tr: float
    tf: float
    through: float     # input edge to last stage output crossing

    @property
    def mismatch(self) -> float:
        return abs(self.tr - self.tf) / (0.5 * (self.tr + self.tf))

    @property
    def stage(self) -> float:
        return 0.5 * (self.tr + self.tf)


def round_sig(x: float, digits: int) -> float:
    return float(f"{x:.{digits}g}")


class CornerRun:
    def __init__(self, corner: str, supplies, pairs: list[DevicePair], stack_devices: list[str],
                 l_study: dict[str, list[float]], workdir: Path,
                 progress: Callable[[str], None] | None = None,
                 pair_supplies: dict[str, tuple[float, ...]] | None = None):
        self.corner = corner
        self.supplies = list(supplies)
        self.pairs = list(pairs)
        # the supplies at which each pair's P:N ratio is wanted (the specs using it ask for)
        self.pair_supplies = pair_supplies or {}
        self.deck = netlist.Deck(corner, self.pairs, list(stack_devices), l_study)
        self.workdir = Path(workdir)
        self.progress = progress or (lambda msg: print(msg, file=sys.stderr, flush=True))
        self.vdd = self.supplies[0]
        self.gmin_args: list[str] = []
        # expected simulation count, for progress: per supply 1 op + per pair ~12 transients
        self.expected = len(self.supplies) * (1 + 12 * len(self.pairs))
        self.timing = {}     # supply -> (thalf, trf, maxstep) found by calibration
        self.calibrated: set[float] = set()

    # --- session helpers ----------------------------------------------------------------------
    def _tick(self, what: str) -> None:
        self.expected = max(self.expected, self.s.simulations + 1)
        self.progress(f"characterise: {self.corner} {self.vdd:g} V: {what}; "
                      f"{self.s.simulations} of ~{self.expected} simulations done")

    def _reset(self, **params: float) -> None:
        cmds = [f"alterparam {k}={v:.6g}" for k, v in params.items()]
        cmds.append("reset")
        if self.vdd < LOW_SUPPLY_BELOW:
            cmds.append(f"option gmin={LOW_GMIN:g} abstol={LOW_ABSTOL:g}")
        self.s.cmd(*cmds)

    # --- DC: stacks and L study ---------------------------------------------------------------
    def dc(self) -> tuple[dict, dict]:
        d = self.deck
        self._reset(vdd=self.vdd)
        self.s.run("op")
        exprs = [f"i({d.stack_source(j, n)})" for j in range(len(d.stack_devices))
                 for n in netlist.STACK_N]
        exprs += [f"i({d.study_source(j, m)})" for j, ls in enumerate(d.l_study.values())
                  for m in range(len(ls))]
        vals = {k: abs(v) for k, v in self.s.values(*exprs).items()}
        for k, v in vals.items():
            if not v > 0:
                raise CharacteriseError(f"{self.corner} {self.vdd:g} V: {k} is {v}: no current")
        stack = {}
        for j, dev in enumerate(d.stack_devices):
            cur = {n: vals[f"i({d.stack_source(j, n)})"] for n in netlist.STACK_N}
            k = {n: cur[1] / cur[n] for n in netlist.STACK_N}
            alpha, rms = fit_alpha(k)
            stack[dev] = {"k2": k[2], "k3": k[3], "k4": k[4], "alpha": alpha, "residual": rms,
                          "i_a": [cur[n] for n in netlist.STACK_N], "w_um": d.stack_w,
                          "l_um": netlist.L_MIN[dev]}
        study = {}
        for j, (dev, ls) in enumerate(d.l_study.items()):
            per_w = [vals[f"i({d.study_source(j, m)})"] / d.study_w * 1e6 for m in range(len(ls))]
            best = max(range(len(ls)), key=lambda m: per_w[m])
            study[dev] = {"w_um": d.study_w, "l_um": ls, "i_per_w_ua_per_um": per_w,
                          "relative_to_min_l": [v / per_w[0] for v in per_w],
                          "best_l_um": ls[best]}
        self._tick("stacks and L study")
        return stack, study

    # --- inverter chain -----------------------------------------------------------------------
    def chain(self, i: int, ratio: float) -> Chain | None:
        """Simulate chain i at ``ratio``; adapt the time scale until the chain settles.

        None when it does not switch cleanly within MAX_GROWTH times the time scale that worked
        before at this supply (an extreme ratio whose stages no longer cross VDD/2 in time)."""
        d = self.deck
        start = self.timing[self.vdd]
        tries = MAX_GROWTH if self.vdd in self.calibrated else 12
        for _ in range(tries):
            thalf, trf, maxstep = self.timing[self.vdd]
            wn, wp = self.widths(i, ratio)
            self._reset(**{d.wn_param(i): wn, d.wp_param(i): wp, "thalf": thalf, "trf": trf})
            tstop = 3 * thalf + 2 * trf
            self.s.run(f"tran {maxstep:.4g} {tstop:.4g} 0 {maxstep:.4g}")
            half = self.vdd / 2
            a, b = d.node(i, netlist.MEASURE_STAGE - 1), d.node(i, netlist.MEASURE_STAGE)
            last = d.node(i, netlist.CHAIN_STAGES)
            tr = self.s.measure("kf_tr", f"trig v({a}) val={half:g} fall=1 "
                                         f"targ v({b}) val={half:g} rise=1")
            tf = self.s.measure("kf_tf", f"trig v({a}) val={half:g} rise=1 "
                                         f"targ v({b}) val={half:g} fall=1")
            t_last = self.s.measure("kf_last", f"when v({last})={half:g} cross=1")
            ok = (tr is not None and tf is not None and t_last is not None and tr > 0 and tf > 0
                  and t_last - thalf < SETTLE * thalf)
            if ok:
                c = Chain(tr, tf, t_last - thalf)
                # keep the time scale matched to the stage delay
                want = self._timing_for(c.stage)
                if want[2] < 0.5 * maxstep or c.through > 0.8 * SETTLE * thalf:
                    self.timing[self.vdd] = want
                    continue
                self.calibrated.add(self.vdd)
                return c
            self.timing[self.vdd] = (thalf * 8, trf * 8, maxstep * 8)
        self.timing[self.vdd] = start
        self.progress(f"characterise: {self.corner} {self.vdd:g} V: {d.pairs[i].key} at ratio "
                      f"{ratio:.4g} does not switch cleanly: point skipped")
        return None

    def widths(self, i: int, ratio: float) -> tuple[float, float]:
        """(Wn, Wp) in um of chain i: Wn = CHAIN_WN, both scaled up if Wp would be below the
        pfet's minimum width (so every size has a model bin)."""
        d = self.deck
        wn, wp = d.chain_wn, d.chain_wn * ratio
        pmin = tech.DEVICES[d.pairs[i].pull_up][2] / 1000
        nmin = tech.DEVICES[d.pairs[i].pull_down][2] / 1000
        scale = max(1.0, pmin / wp, nmin / wn)
        return wn * scale, wp * scale

    @staticmethod
    def _timing_for(stage: float) -> tuple[float, float, float]:
        through = netlist.CHAIN_STAGES * stage
        thalf = HEADROOM * through / SETTLE
        return thalf, stage, stage / POINTS_PER_STAGE_DELAY

    def balance(self, i: int, start: float) -> dict:
        """Find the Wp/Wn at which rise and fall agree; x = ln(ratio), g(x) = ln(tr / tf).

        g falls as the pfet widens. Step from ``start`` towards g = 0, doubling the step, until
        g changes sign; then regula falsi (Illinois) inside the bracket. Where |g| stops falling
        before a sign change (model bins of different threshold can make g non-monotonic, e.g.
        ff -40 C at 0.3 V), a golden-section search looks for the minimum of |g|; if even that
        does not balance, the best ratio is reported with ``balanced: false``.
        """
        pair = self.deck.pairs[i]
        seen: dict[float, tuple[float, Chain]] = {}

        def g(x):
            if x not in seen:
                c = self.chain(i, math.exp(x))
                if c is None:
                    seen[x] = (math.nan, None)
                else:
                    self._tick(f"{pair.key} ratio {math.exp(x):.4g}: rise/fall "
                               f"{c.tr / c.tf:.4f}")
                    seen[x] = (math.log(c.tr / c.tf), c)
            return seen[x][0]

        def done(x):
            return seen[x][1] is not None and seen[x][1].mismatch < BALANCE_TOL

        def size(x):
            return math.inf if seen[x][1] is None else abs(seen[x][0])

        def bracket():
            """A pair (lo, hi) of evaluated points with g of opposite sign, nearest each other."""
            xs = sorted(x for x in seen if seen[x][1] is not None)
            for u, v in zip(xs, xs[1:]):
                if seen[u][0] * seen[v][0] < 0:
                    return u, v
            return None

        lx0, lx1 = math.log(SCAN_RANGE[0]), math.log(SCAN_RANGE[1])
        dx = (lx1 - lx0) / (SCAN_POINTS - 1)

        def scan():
            """Coarse log grid over SCAN_RANGE, then golden section around the best point.
            Returns an x that balances, or None (look for a bracket, else unbalanced)."""
            for k in range(SCAN_POINTS):
                x = lx0 + k * dx
                g(x)
                if done(x):
                    return x
            if bracket() is not None:
                return None
            xb = min(seen, key=size)
            return self._golden(g, done, size, bracket, xb - dx, xb + dx)

        x0 = math.log(start)
        g0 = g(x0)
        if seen[x0][1] is None:           # the last supply's ratio is far off here: scan
            best = scan()
            if best is not None:
                return self._final(i, math.exp(best))
            if bracket() is None:
                return self._unbalanced(i, seen, "rise/fall stays outside the 1 % band over "
                                                 f"Wp/Wn {SCAN_RANGE[0]:g}..{SCAN_RANGE[1]:g}: "
                                                 "no balanced ratio")
            x0 = bracket()[0]
            g0 = seen[x0][0]
        if done(x0):
            return self._final(i, math.exp(x0))
        step = 0.4 if g0 > 0 else -0.4
        path = [x0]
        xmin, xmax = math.log(SCAN_RANGE[0]), math.log(SCAN_RANGE[1])
        while bracket() is None:
            x1 = min(max(path[-1] + step, xmin), xmax)
            if x1 in seen:
                return self._unbalanced(i, seen, f"no balanced ratio within Wp/Wn "
                                                 f"{SCAN_RANGE[0]:g}..{SCAN_RANGE[1]:g}")
            g1 = g(x1)
            if done(x1):
                return self._final(i, math.exp(x1))
            if g1 * g0 < 0:
                break
            if size(x1) >= size(path[-1]):          # passed a minimum of |g| (or left the range)
                lo = path[-2] if len(path) > 1 else path[-1] - step
                best = self._golden(g, done, size, bracket, min(lo, x1), max(lo, x1))
                if best is not None:
                    return self._final(i, math.exp(best))
                if bracket() is not None:
                    break
                # a local minimum: scan the whole range on a coarse log grid for a sign change
                best = scan()
                if best is not None:
                    return self._final(i, math.exp(best))
                if bracket() is not None:
                    break
                return self._unbalanced(i, seen, "rise/fall stays outside the 1 % band over "
                                                 f"Wp/Wn {SCAN_RANGE[0]:g}..{SCAN_RANGE[1]:g}: "
                                                 "no balanced ratio")
            path.append(x1)
            step *= 2
        lo, hi = bracket()
        glo, ghi = seen[lo][0], seen[hi][0]
        side = 0
        for _ in range(MAX_ITER):
            x = (lo * ghi - hi * glo) / (ghi - glo)          # regula falsi (Illinois)
            gx = g(x)
            if seen[x][1] is None:
                raise CharacteriseError(f"{self.corner} {self.vdd:g} V: {pair.key} chain does "
                                        f"not switch at ratio {math.exp(x):.4g} inside the "
                                        f"bracket")
            if done(x):
                return self._final(i, math.exp(x))
            if gx * ghi < 0:
                lo, glo = hi, ghi
                hi, ghi = x, gx
                side = 0
            else:
                hi, ghi = x, gx
                glo = glo / 2 if side == 1 else glo
                side = 1
        raise CharacteriseError(f"{self.corner} {self.vdd:g} V: P:N search for {pair.key} did "
                                f"not converge in {MAX_ITER} steps")

    @staticmethod
    def _golden(g, done, size, bracket, a: float, b: float, steps: int = 12):
        """Minimise |g| on [a, b]; stop early at a balanced point or a sign change."""
        phi = (math.sqrt(5) - 1) / 2
        c, d = b - phi * (b - a), a + phi * (b - a)
        for _ in range(steps):
            for x in (c, d):
                g(x)
                if done(x):
                    return x
            if bracket() is not None:
                return None
            if size(c) < size(d):
                b, d = d, c
                c = b - phi * (b - a)
            else:
                a, c = c, d
                d = a + phi * (b - a)
        return None

    def _unbalanced(self, i: int, seen: dict, why: str) -> dict:
        valid = [v for v in seen if seen[v][1] is not None]
        if not valid:
            why = (f"the chain does not switch cleanly at any Wp/Wn in "
                   f"{SCAN_RANGE[0]:g}..{SCAN_RANGE[1]:g}")
            self.progress(f"characterise: {self.corner} {self.vdd:g} V: WARNING "
                          f"{self.deck.pairs[i].key}: {why}")
            return {"ratio": None, "balanced": False, "mismatch": None, "note": why}
        x = min(valid, key=lambda v: abs(seen[v][0]))
        res = self._final(i, math.exp(x), balanced=False)
        res["note"] = why
        self.progress(f"characterise: {self.corner} {self.vdd:g} V: WARNING {self.deck.pairs[i].key}"
                      f": {why}; best ratio {res['ratio']} (mismatch {res['mismatch']:.2%})")
        return res

    def _final(self, i: int, ratio: float, balanced: bool = True) -> dict:
        r = round_sig(ratio, RATIO_DIGITS)
        c = self.chain(i, r)
        if c is None:
            raise CharacteriseError(f"{self.corner} {self.vdd:g} V: chain does not switch at "
                                    f"the final ratio {r}")
        if balanced and c.mismatch >= REQUIRED_BALANCE:
            raise CharacteriseError(f"{self.corner} {self.vdd:g} V: ratio {r} gives rise/fall "
                                    f"mismatch {c.mismatch:.3%} (> 1 %)")
        balanced = c.mismatch < REQUIRED_BALANCE
        self._tick(f"{self.deck.pairs[i].key} {'balanced' if balanced else 'best'} at {r}")
        thalf, trf, maxstep = self.timing[self.vdd]
        wn, wp = self.widths(i, r)
        return {"ratio": r, "balanced": balanced, "wn_um": round(wn, 6), "wp_um": round(wp, 6),
                "t_rise_s": c.tr, "t_fall_s": c.tf, "mismatch": c.mismatch,
                "tran": {"thalf_s": thalf, "trf_s": trf, "maxstep_s": maxstep}}

    # --- the whole corner ---------------------------------------------------------------------
    def run(self) -> dict:
        t0 = time.monotonic()
        self.workdir.mkdir(parents=True, exist_ok=True)
        deck_path = self.workdir / "deck.cir"
        deck_path.write_text(self.deck.text(vdd=self.supplies[0]))
        out = {"temp_c": tech.CORNER_TEMPS[self.corner], "supplies": {}}
        with Session(self.workdir) as s:
            self.s = s
            self.progress(f"characterise: {self.corner}: loading models")
            s.source(deck_path.name)
            ratio_start = {p.key: 2.0 for p in self.pairs}
            for vdd in self.supplies:
                self.vdd = vdd
                stack, study = self.dc()
                # first time scale guess: 1.8 V stage delays are tens of ps
                self.timing.setdefault(vdd, self._timing_for(30e-12 * (1.8 / vdd) ** 2))
                pn, detail = {}, {}
                for i, p in enumerate(self.pairs):
                    if p.key in self.pair_supplies and vdd not in self.pair_supplies[p.key]:
                        continue
                    res = self.balance(i, ratio_start[p.key])
                    if res["ratio"] is not None:
                        ratio_start[p.key] = res["ratio"]
                    pn[p.key] = res["ratio"]
                    detail[p.key] = res
                entry = {"pn_ratio": pn, "pn_detail": detail, "stack": stack}
                if study:
                    entry["nfet_l_study"] = study
                out["supplies"][f"{vdd:g}"] = entry
            out["simulations"] = s.simulations
        # delay-equivalent stack factors at the nominal supply (one batch transient)
        if NOMINAL in self.supplies and self.deck.stack_devices:
            sd = stack_delay.measure(self.corner, NOMINAL, list(self.deck.stack_devices),
                                     self.workdir / "stack_delay")
            out["supplies"][f"{NOMINAL:g}"]["stack_delay"] = sd
            out["simulations"] += 1
        out["wall_s"] = time.monotonic() - t0
        self.progress(f"characterise: {self.corner}: done, {out['simulations']} simulations in "
                      f"{out['wall_s']:.1f} s")
        return out


def characterise_corner(corner, supplies, pairs, stack_devices, l_study, workdir,
                        progress=None, pair_supplies=None) -> dict:
    try:
        return CornerRun(corner, supplies, pairs, stack_devices, l_study, workdir,
                         progress, pair_supplies).run()
    except NgspiceError as e:
        raise CharacteriseError(str(e)) from None
