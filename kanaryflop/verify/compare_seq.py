"""The Razor flip-flops next to the kit: one bench, every cell on its own R+C extracted layout
(ours from the build, the kit's from its GDS), every instance its own ngspice run
(:meth:`Deck.run_each`, ``jobs`` at a time: side by side in one deck, the 350 instances took
615 s on 2 cores, each solved at every time point any of them needed).

The kit composite of the same function: sky130_fd_sc_hd__dfxtp_1 (the flip-flop), dlxtp_1 (the
shadow latch, transparent while CLK is high, as ours) and xor2_1 (ERR = Q xor shadow), wired in
one subcircuit: 43.8 um2 (dlxtp_1 has dlxtn_1's area; the issue names dlxtn_1, whose enable is
low-active, i.e. transparent in the wrong phase for this function). Conditions: tt models, 1.8 V,
25 C, CLK and D ramps of 50 ps (0-100 %), 4 fF per unit of drive on Q and ERR.

Per cell:
* CLK->Q rise and fall (50 %-50 %) in a run of clock cycles;
* setup and hold of D against CLK rising, swept in 20 ps steps over -0.4..+0.4 ns (one instance
  per arrival): setup = the earliest arrival before the edge from which on Q still takes the new
  value with CLK->Q at most 10 % longer than with D far from the edge (the Liberty criterion);
  hold = the latest change after the edge that Q still ignores;
* energy per clock cycle over 10 cycles (period 4 ns) at 0 %, 10 % and 100 % D activity, D
  changing while CLK is low (no error flagged); the supply's energy less the load's CV^2 share
  is not subtracted: it is the energy the cell and its loads draw, the same for every cell;
* leakage: static supply power with CLK low, mean of D = Q = 0 and D = Q = 1.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from kanaryflop.libchar.deck import RAMP_PER_SLEW, Deck
from kanaryflop.tech import sky130 as tech

CORNER = "tt"
P = 4e-9
T0 = 0.5e-9
RAMP = 50e-12                       # 0-100 %
SLEW = RAMP / RAMP_PER_SLEW         # the deck's 20-80 % slew for that ramp
STEP = 20e-12
SPAN = 0.4e-9
CYCLES = 10
KIT = "sky130_fd_sc_hd"
COMPOSITE = "razor_kit"
KIT_PARTS = {"ff": f"{KIT}__dfxtp_1", "latch": f"{KIT}__dlxtp_1", "xor": f"{KIT}__xor2_1"}
RESULT = Path(__file__).resolve().parents[2] / "reports" / "compare_seq.json"


def beside_kit(cell: str, path: Path = RESULT) -> str | None:
    """The cell's compare-seq figures next to the kit composite's, as one datasheet text
    block; None when the report does not hold the cell."""
    if not path.exists():
        return None
    res = json.loads(path.read_text())
    c, k = res["cells"].get(cell), res["cells"].get(COMPOSITE)
    if c is None or k is None:
        return None
    cond = res["conditions"]

    def e(r):
        return "/".join(f"{r['energy_pJ_per_cycle'][a]:.3f}" for a in ("0%", "10%", "100%"))
    return (f"Beside the kit composite {KIT_PARTS['ff'].split('__')[1]} + "
            f"{KIT_PARTS['latch'].split('__')[1]} + {KIT_PARTS['xor'].split('__')[1]} (same "
            f"bench, R+C extracted, tt {cond['vdd']:g} V, {cond['load_fF_per_drive']:g} fF per "
            f"unit of drive; reports/compare.md), ours vs kit:\n"
            f"area {c['area_um2']:.2f} vs {k['area_um2']:.2f} um2; CLK->Q rise/fall "
            f"{c['clk_q_rise_ps']:.0f}/{c['clk_q_fall_ps']:.0f} vs "
            f"{k['clk_q_rise_ps']:.0f}/{k['clk_q_fall_ps']:.0f} ps; setup/hold "
            f"{c['setup_ps']:.0f}/{c['hold_ps']:.0f} vs {k['setup_ps']:.0f}/{k['hold_ps']:.0f} ps\n"
            f"energy per clock cycle at 0/10/100 % D activity {e(c)} vs {e(k)} pJ; leakage "
            f"{c['leakage_nW']:.1f} vs {k['leakage_nW']:.1f} nW")


def _kit_netlist(cell: str, work: Path) -> Path:
    from kanaryflop.verify.measure import kit_gds
    from kanaryflop.verify.pex_sim import extract
    d = work / cell
    d.mkdir(parents=True, exist_ok=True)
    gds = kit_gds(cell, d / f"{cell}.gds")
    net = extract(gds, cell, d, "rc")
    if not net.exists():
        raise RuntimeError(f"Magic wrote no netlist for {cell} (see {d})")
    return net


def _ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    return m.group(1).split()


def composite_netlist(work: Path) -> Path:
    """The kit composite as one subcircuit (CLK D Q ERR VPWR VGND) over the three kit cells'
    extracted netlists."""
    conn = {"ff": {"CLK": "CLK", "D": "D", "Q": "Q"},
            "latch": {"GATE": "CLK", "D": "D", "Q": "S"},
            "xor": {"A": "Q", "B": "S", "X": "ERR"}}
    texts, inst = [], []
    for role, cell in KIT_PARTS.items():
        text = re.sub(r"\s+\*\*FLOATING\s*$", "", _kit_netlist(cell, work).read_text(),
                      flags=re.M)
        texts.append(text)
        nodes = []
        for p in _ports(text, cell):
            nodes.append(conn[role].get(p) or {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND",
                                               "VNB": "VGND"}.get(p, f"nc_{role}_{p}"))
        inst.append(f"X{role} {' '.join(nodes)} {cell}")
    out = work / f"{COMPOSITE}.spice"
    out.write_text("\n".join(texts) + f"\n.subckt {COMPOSITE} CLK D Q ERR VPWR VGND\n"
                   + "\n".join(inst) + f"\n.ends {COMPOSITE}\n")
    return out


def _clock(n_edges: int) -> list:
    edges = [(0, 0, 0)]
    for k in range(n_edges):
        t = T0 + k * P
        edges += [(t - RAMP / 2, 1, SLEW), (t + P / 2 - RAMP / 2, 0, SLEW)]
    return edges


def plan(deck: Deck, sweep: Deck, cell: str, load_pf: float) -> dict:
    """Energy and CLK->Q instances in ``deck`` (CYCLES long), setup/hold sweeps and leakage in
    ``sweep`` (two cycles): two decks, so the many sweep instances run on a short time axis."""
    loads = {"Q": load_pf, "ERR": load_pf}
    vdd = deck.vdd
    out = {"energy": {}, "setup": [], "hold": [], "leak": []}
    # energy per cycle and CLK->Q: CYCLES + 1 cycles, the first one resets (D = 0)
    for act, toggles in (("0%", set()), ("10%", {4}), ("100%", set(range(1, CYCLES + 1)))):
        d, lvl = [(0, 0, 0)], 0
        for k in sorted(toggles):
            lvl = 1 - lvl
            d.append((T0 + (k - 1) * P + 0.75 * P - RAMP / 2, lvl, SLEW))
        i = deck.instance(cell, {"CLK": _clock(CYCLES + 1), "D": d}, loads)
        t0, t1 = T0 + P / 2, T0 + P / 2 + CYCLES * P
        e = deck.measure(f"{i.name}_e", f"integ i({i.vdd}) from={t0:.6g} to={t1:.6g}",
                         [f"i({i.vdd})"])
        out["energy"][act] = e
        if act == "100%":    # Q rises at edge 1 (D set in cycle 0), falls at edge 2
            q, c = i.nodes["Q"], i.nodes["CLK"]
            out["clk_q_rise"] = deck.measure(
                f"{i.name}_cqr", f"trig v({c}) val={vdd / 2:g} rise=2 targ v({q}) val={vdd / 2:g} "
                f"td={T0 + 0.75 * P:.6g} rise=1", [f"v({c})", f"v({q})"])
            out["clk_q_fall"] = deck.measure(
                f"{i.name}_cqf", f"trig v({c}) val={vdd / 2:g} rise=3 targ v({q}) val={vdd / 2:g} "
                f"td={T0 + 1.75 * P:.6g} fall=1", [f"v({c})", f"v({q})"])
    # setup (D rises at a around edge 2) and hold (D falls at a): Q read at the falling edge
    n = int(round(2 * SPAN / STEP))
    edge = T0 + P
    for kind in ("setup", "hold"):
        for j in range(n + 1):
            a = -SPAN + j * STEP
            d = ([(0, 0, 0), (edge + a - RAMP / 2, 1, SLEW)] if kind == "setup" else
                 [(0, 0, 0), (T0 + P / 2, 1, SLEW), (edge + a - RAMP / 2, 0, SLEW)])
            i = sweep.instance(cell, {"CLK": _clock(2), "D": d}, loads)
            q, c = i.nodes["Q"], i.nodes["CLK"]
            want = "rise" if kind == "setup" else "fall"
            sweep.measure(f"{i.name}_qend", f"find v({q}) at={edge + P / 2 - 0.05e-9:.6g}",
                          [f"v({q})"])
            if kind == "setup":     # a late D: Q never rises, no delay (optional)
                sweep.measure(f"{i.name}_dq", f"trig v({c}) val={vdd / 2:g} rise=2 targ v({q}) "
                             f"val={vdd / 2:g} {want}=1", [f"v({c})", f"v({q})"],
                             optional=True)
            out[kind].append((a, i.name))
    # leakage: CLK low after one edge, D (and Q) at 0 and at 1
    for lvl in (0, 1):
        i = sweep.instance(cell, {"CLK": _clock(1), "D": [(0, lvl, 0)]}, loads)
        t1 = sweep.t_end
        out["leak"].append(sweep.measure(f"{i.name}_leak",
                                        f"avg i({i.vdd}) from={t1 - 1e-9:.6g} to={t1:.6g}",
                                        [f"i({i.vdd})"]))
    return out


def collect(pl: dict, got: dict, vdd: float) -> dict:
    res = {"energy_pJ_per_cycle": {a: round(-got[m] * vdd / CYCLES * 1e12, 4)
                                   for a, m in pl["energy"].items()},
           "clk_q_rise_ps": round(got[pl["clk_q_rise"]] * 1e12, 1),
           "clk_q_fall_ps": round(got[pl["clk_q_fall"]] * 1e12, 1),
           "leakage_nW": round(-sum(got[m] for m in pl["leak"]) / 2 * vdd * 1e9, 3)}
    # setup: the far-early reference delay, then the earliest a from which on everything passes
    rows = [(a, got[f"{k}_qend"], got.get(f"{k}_dq")) for a, k in pl["setup"]]
    ref = rows[0][2]
    ok = [qe >= 0.9 * vdd and dq is not None and 0 < dq <= 1.1 * ref for a, qe, dq in rows]
    last_ok = max(i for i, v in enumerate(ok) if all(ok[:i + 1])) if ok[0] else None
    res["setup_ps"] = None if last_ok is None else round(-rows[last_ok][0] * 1e12, 1)
    rows = [(a, got[f"{k}_qend"]) for a, k in pl["hold"]]
    # hold: Q keeps the value D had at the edge (1) when D falls at a; the earliest a from
    # which on it always does
    good = [qe >= 0.9 * vdd for a, qe in rows]
    first = min((i for i in range(len(good)) if all(good[i:])), default=None)
    res["hold_ps"] = None if first is None else round(rows[first][0] * 1e12, 1)
    return res


def run_compare(cells: list[str], work: Path, jobs: int | None = None) -> dict:
    from kanaryflop.libchar.run import cell_area, cell_gds, extracted
    from kanaryflop.libchar import grid
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    deck = Deck(CORNER, t_end=T0 + (CYCLES + 1.5) * P, title="Razor vs kit: energy")
    sweep = Deck(CORNER, t_end=T0 + 2 * P, title="Razor vs kit: setup, hold, leakage")
    plans, areas = {}, {}
    nets = {c: extracted(c) for c in cells}
    nets[COMPOSITE] = composite_netlist(work / "kit")
    for cell, net in nets.items():
        for d in (deck, sweep):
            d.add_cell(cell, net, ["CLK", "D"], ["ERR", "Q"])
        plans[cell] = plan(deck, sweep, cell,
                           0.004 * (grid.drive_of(cell) if cell != COMPOSITE else 1))
        if cell != COMPOSITE:
            areas[cell] = cell_area(cell_gds(cell), cell)
    lef = tech.KIT_LEF.read_text()
    areas[COMPOSITE] = round(sum(_lef_area(lef, c) for c in KIT_PARTS.values()), 2)
    from kanaryflop.libchar import runner
    with runner.Pool(jobs) as pool:
        g1, _ = deck.run_each(pool, work / "energy")
        g2, _ = sweep.run_each(pool, work / "sweep")
    got = {**g1, **g2}
    out = {"conditions": {"corner": CORNER, "vdd": deck.vdd, "period_ns": P * 1e9,
                          "ramp_ps": RAMP * 1e12, "load_fF_per_drive": 4,
                          "sweep_step_ps": STEP * 1e12},
           "instances": deck.n + sweep.n, "cells": {}}
    for cell, pl in plans.items():
        out["cells"][cell] = {"area_um2": areas[cell], **collect(pl, got, deck.vdd)}
    return out      # no run times: they differ run to run (`kanaryflop bench` measures them)


def _lef_area(lef: str, cell: str) -> float:
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    return float(m.group(1)) * float(m.group(2))


def report_md(res: dict, command: str) -> str:
    c = res["conditions"]
    lines = ["## Razor flip-flops next to the kit", "",
             f"Produced by `{command}` (kanaryflop.verify.compare_seq): {res['instances']} "
             "instances, each its own ngspice run, every cell on its own R+C extracted layout; "
             f"{c['corner']}, {c['vdd']} V, CLK/D ramps {c['ramp_ps']:g} ps, "
             f"{c['load_fF_per_drive']} fF per unit of drive on Q and ERR, period "
             f"{c['period_ns']:g} ns; setup/hold swept in {c['sweep_step_ps']:g} ps steps (10 % "
             "CLK->Q push-out). The kit composite is dfxtp_1 + dlxtp_1 + xor2_1 (module "
             "docstring).", "",
             "| cell | area um2 | CLK->Q rise / fall ps | setup ps | hold ps | energy/cycle pJ at "
             "0 % / 10 % / 100 % D activity | leakage nW |", "|---|---|---|---|---|---|---|"]
    for cell, r in res["cells"].items():
        e = r["energy_pJ_per_cycle"]
        lines.append(f"| {cell} | {r['area_um2']:.2f} | {r['clk_q_rise_ps']:.0f} / "
                     f"{r['clk_q_fall_ps']:.0f} | {r['setup_ps']} | {r['hold_ps']} | "
                     f"{e['0%']:.4f} / {e['10%']:.4f} / {e['100%']:.4f} | {r['leakage_nW']:.2f} |")
    kit = res["cells"].get(COMPOSITE)
    if kit:
        lines += ["", "Overheads against the kit composite:", ""]
        for cell, r in res["cells"].items():
            if cell == COMPOSITE:
                continue
            lines.append(
                f"- {cell}: area x{r['area_um2'] / kit['area_um2']:.2f}, CLK->Q "
                f"x{max(r['clk_q_rise_ps'], r['clk_q_fall_ps']) / max(kit['clk_q_rise_ps'], kit['clk_q_fall_ps']):.2f} "
                f"(worst edge), energy at 10 % activity "
                f"x{r['energy_pJ_per_cycle']['10%'] / kit['energy_pJ_per_cycle']['10%']:.2f}, "
                f"leakage x{r['leakage_nW'] / kit['leakage_nW']:.2f}")
    return "\n".join(lines) + "\n"


SECTION = "## Razor flip-flops next to the kit"


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="Razor cells (default: the library's)")
    parser.add_argument("-j", "--jobs", type=int, default=None,
                        help="ngspice runs at a time (default: the cores this process may use)")


def run(args) -> int:
    from kanaryflop import library
    cells = args.cells or [c.name for c in library.cells() if c.function == "razor_ff"]
    for c in cells:
        if not (library.CELLS_DIR / c / f"{c}.gds").exists():
            library.build_cell(c)
    res = run_compare(cells, library.BUILD / "compare_seq", args.jobs)
    # the figures the datasheets print beside the kit composite (small, committed)
    RESULT.write_text(json.dumps(res, indent=1) + "\n")
    md = report_md(res, "kanaryflop compare-seq")
    path = library.ROOT / "reports" / "compare.md"
    text = path.read_text() if path.exists() else ""
    if SECTION in text:
        text = text[:text.index(SECTION)].rstrip() + "\n"
    path.write_text((text + "\n" if text else "") + md)
    print(md)
    return 0
