"""`make block`: the routed block, from source, into build/block/, on OpenROAD-flow-scripts.

The block goes through the sky130hd platform's own flow ($FLOW_HOME/Makefile: Yosys, floorplan
with the platform's tapcell.tcl and pdn.tcl, placement, CTS, the resizer, routing, the merged
GDS), the library added by its shipped fragment lib/orfs/config.mk and nothing else changed
(block/config.mk). Its constraints are block/spec.yaml's (block/kf_block.sdc). Then sign-off,
each step timed (build/block/report.json holds every figure, reports/block.md the summary):
  cells     build the GDS of every cell in lib/ (kanaryflop build), and check that the LEF in lib/
            is the one the built GDS gives (a stale view would make DRC/LVS meaningless)
  rtl       block/netlist.py: the block's RTL (library cells instantiated, logic behavioural)
  orfs      make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk, into build/block/orfs
  instances every library instance of the RTL in the routed netlist, same master; none added
  clock     the final SDC's clock is the spec's (period and waveform)
  routed    block/routed.tcl: routed netlists, one SPEF per corner (the kit's OpenRCX rules the
            spec pairs with it), area figures
  rails     block/rails.tcl: rail polarity of every instance, from the routed database
  sta       block/sta.tcl in OpenSTA at tt, ss and ff (kit + library Liberty of the corner, that
            corner's SPEF); the tt run writes the SDF for simulation
  gds       block/gds.py: the merged GDS, from the flow's DEF with every cell from its own GDS:
            the kit's from $PDK_ROOT, the library's from build/cells (the platform's copy of the
            kit GDS is older: its clkdlybuf4s15_1 fails Magic's licon.8a; the report lists the
            used kit cells whose copy differs)
  drc       Magic (full style, flattened) and the kit's KLayout deck on that GDS
  lvs       block/lvs.py: Magic extraction, netgen against the routed netlist
  sim       block/sim.py: Icarus with the SDF
  png       a picture of the routed block
Exit status 0 only if every check passes.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kanaryflop import library
from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import drc_klayout, drc_magic

from . import gds as gds_merge
from . import lvs as block_lvs
from . import netlist as block_netlist
from . import sim as block_sim
from .spec import sdc_clock, spec_clock
from . import views

HERE = Path(__file__).resolve().parent
ROOT = library.ROOT
OUT = ROOT / "build" / "block"
REPORT_MD = ROOT / "reports" / "block.md"
TOP = block_netlist.TOP
SPEC = block_netlist.SPEC
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = SPEC["flow"]["platform"]


def rc_rules(rc: str) -> Path:
    """The kit's OpenRCX rules of one RC corner (nom, min, max)."""
    return tech.KIT / "libs.tech" / "openlane" / f"rules.openrcx.{tech.PDK}.{rc}.calibre"


def orfs_dirs(work: Path) -> dict[str, Path]:
    tail = Path(PLATFORM) / TOP / "base"
    return {k: work / k / tail for k in ("results", "logs", "reports", "objects")}


def run_orfs(rtl: Path, work: Path, target: str = "finish", hooks: bool = True,
             log: Path | None = None) -> str:
    """OpenROAD-flow-scripts on the block's RTL, up to ``target``, in ``work``. ``hooks``=False
    drops the shipped fragment's pdngen hooks (only to show that the rail check sees the trap)."""
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}",
           f"KANARYFLOP_HOME={ROOT}", f"BLOCK_RTL={rtl}", f"WORK_HOME={work}",
           f"FLOW_HOME={FLOW_HOME}", target]
    if not hooks:
        cmd += ["PRE_PDN_TCL=", "POST_PDN_TCL="]
    env = {"KANARYFLOP_HOME": str(ROOT)}
    return _run(cmd, env, log or work / "orfs.log", cwd=work)


class Flow:
    def __init__(self, out: Path, views_dir: Path, build_cells: bool):
        self.out = out
        self.views = views_dir
        self.build_cells = build_cells
        self.times: dict[str, float] = {}
        self.res: dict = {"views": str(views_dir)}
        self.t0 = time.perf_counter()
        self.work = out / "orfs"
        self.dirs = orfs_dirs(self.work)

    def step(self, name, fn, *a, **kw):
        t = time.perf_counter()
        print(f"[block] {name} ...", flush=True)
        try:
            return fn(*a, **kw)
        finally:
            self.times[name] = round(time.perf_counter() - t, 2)
            print(f"[block] {name}: {self.times[name]:.1f} s", flush=True)

    # --- steps ------------------------------------------------------------------------------
    def cells(self):
        cells = views.cells(self.views)
        names = [c.name for c in cells]
        if self.build_cells:
            p = subprocess.run([sys.executable, "-m", "kanaryflop.cli", "build", "-j", "2", *names],
                               cwd=ROOT, capture_output=True, text=True)
            (self.out / "cells.log").write_text(p.stdout + p.stderr)
            if p.returncode != 0:
                raise RuntimeError(f"kanaryflop build failed (build/block/cells.log)")
        from kanaryflop.views import lef
        lef_text = views.lef_path(self.views).read_text()
        stale = []
        for c in cells:
            g = library.CELLS_DIR / c.name / f"{c.name}.gds"
            if not g.exists():
                raise FileNotFoundError(f"{g} missing")
            topo = library.topology(c.name)
            mine = lef.cell_lef(g, c.name, topo.inputs, topo.outputs)
            m = re.search(rf"^MACRO {c.name}\n.*?^END {c.name}\n", lef_text, re.M | re.S)
            if _geometry(mine) != _geometry(m.group(0)):
                stale.append(c.name)
        self.res["cells"] = {"library": names, "lef_differs_from_built_gds": stale}
        return cells

    def rtl(self):
        info = block_netlist.write(self.out, self.views)
        self.res["netlist"] = {k: info[k] for k in ("bits", "stages", "period_ns", "high_ns",
                                                    "cell_counts", "library_instances")}
        return info

    def orfs(self):
        if self.views.resolve() != views.LIB.resolve():
            raise ValueError("the ORFS fragment reads the library's own lib/: --views must be lib/")
        self.work.mkdir(parents=True, exist_ok=True)
        run_orfs(self.out / f"{TOP}.v", self.work)
        steps = {}
        for f in sorted(self.dirs["logs"].glob("*.log")):
            m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", f.read_text())
            if m:
                steps[f.stem] = round(int(m.group(1) or 0) * 3600 + int(m.group(2)) * 60
                                      + float(m.group(3)), 1)
        drc = self.dirs["reports"] / "5_route_drc.rpt"
        n_drc = sum(1 for l in drc.read_text().splitlines() if l.startswith("violation type")) \
            if drc.exists() else None
        hold = re.findall(r"Inserted (\d+) hold buffers", (self.dirs["logs"] / "4_1_cts.log").read_text())
        self.res["orfs"] = {"steps_s": steps, "route_drc": n_drc,
                            "hold_buffers": sum(map(int, hold)),
                            "final_gds": str(self.dirs["results"] / "6_final.gds")}

    def instances(self):
        """Every library instance of the RTL is in the routed netlist with the same master, and
        the tools added none: nothing swapped, resized or inserted."""
        text = (self.dirs["results"] / "6_final.v").read_text()
        got = {name: cell for cell, name in
               re.findall(r"^\s*(kanaryflop__\w+)\s+\\?([\w\[\].$]+)\s*\(", text, re.M)}
        want = self.res["netlist"]["library_instances"]
        self.res["instances"] = {
            "missing": sorted(set(want) - set(got)),
            "swapped": sorted(f"{n}: {want[n]} -> {got[n]}" for n in set(want) & set(got)
                              if want[n] != got[n]),
            "inserted": sorted(f"{n}: {c}" for n, c in got.items() if n not in want),
            "count": len(got)}

    def clock(self):
        """The clock of the flow's final SDC is the spec's: period and waveform."""
        text = (self.dirs["results"] / "6_final.sdc").read_text()
        self.res["clock"] = {"final_sdc": sdc_clock(text), "spec": spec_clock()}

    def routed(self):
        odb = self.dirs["results"] / "6_final.odb"
        base = {"KF_ODB": str(odb), "KF_OUT": str(self.out), "KF_TOP": TOP}
        _openroad(HERE / "routed.tcl", base | {"KF_CORNER": "", "KF_RULES": ""},
                  self.out / "routed.log")
        for corner, c in SPEC["corners"].items():
            _openroad(HERE / "routed.tcl", base | {"KF_CORNER": corner,
                                                   "KF_RULES": str(rc_rules(c["rc"]))},
                      self.out / f"rcx_{corner}.log")
        self.res["pnr"] = json.loads((self.out / "routed.json").read_text())
        self.res["pnr"]["route_drc"] = self.res["orfs"]["route_drc"]

    def rails(self):
        self.res["rails"] = rail_check(self.dirs["results"] / "6_final.odb", self.out)

    def sta(self):
        out = {}
        d = self.out / "sta"
        d.mkdir(exist_ok=True)
        for corner in SPEC["corners"]:
            env = {"KF_LIBS": f"{views.KIT_LIBERTY[corner]} {views.liberty_path(corner, self.views).resolve()}",
                   "KF_NETLIST": str(self.out / f"{TOP}.routed.v"), "KF_TOP": TOP,
                   "KF_SPEF": str(self.out / f"{TOP}.{corner}.spef"),
                   "KF_SDC": str(HERE / f"{TOP}.sdc"), "KANARYFLOP_HOME": str(ROOT),
                   "KF_OUT": str(d / corner),
                   "KF_SDF": str(self.out / f"{TOP}.{corner}.sdf") if corner == "tt" else ""}
            log = _run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")], env,
                       d / f"{corner}.log")
            vals = {k.lower(): float(v) for k, v in
                    re.findall(r"^KF_(WNS_MAX|WNS_MIN|TNS_MAX|TNS_MIN|VIOLATORS) (\S+)", log, re.M)}
            cs = d / f"{corner}.check_setup.rpt"
            vals["check_setup"] = cs.read_text().strip().splitlines()[:10] if cs.exists() else None
            vals["err_max_slack"] = _slack(d / f"{corner}.err_max.rpt")
            vals["err_min_slack"] = _slack(d / f"{corner}.err_min.rpt")
            vals["errors"] = re.findall(r"^(?:Error|\[ERROR).*$", log, re.M)[:5]
            n = self.res["netlist"]
            vals["clk_pulse"] = pulse_checks(log, views.liberty_path(corner, self.views),
                                             n["high_ns"], n["period_ns"] - n["high_ns"])
            out[corner] = vals
        self.res["sta"] = out

    def gds(self):
        kit = views.KIT_DIR
        lefs = [tech.KIT_TECHLEF, kit / "lef" / f"{tech.KIT_LIB}.lef", views.lef_path(self.views)]
        gdss = [tech.KIT_GDS] + [library.CELLS_DIR / n / f"{n}.gds" for n in self.res["cells"]["library"]]
        r = gds_merge.merge(self.dirs["results"] / "6_final.def", lefs, gdss, TOP, self.out / f"{TOP}.gds")
        used = sorted(k for k in self.res["pnr"]["masters"] if k.startswith(tech.KIT_LIB))
        platform = FLOW_HOME / "platforms" / PLATFORM / "gds" / f"{tech.KIT_LIB}.gds"
        self.res["gds"] = {"top_labels": r["top_labels"], "bbox_um": r["bbox_um"],
                           "platform_copy_differs": gds_merge.differing_cells(platform, tech.KIT_GDS, used)}

    def signoff(self):
        g = self.out / f"{TOP}.gds"
        with ThreadPoolExecutor(2) as ex:
            fm = ex.submit(self._timed, "drc_magic", drc_magic.run_one, g, TOP, self.out / "drc_magic")
            fk = ex.submit(self._timed, "drc_klayout", drc_klayout.run_one, g, TOP, self.out / "drc_klayout")
            rm, rk = fm.result(), fk.result()
        self.res["drc_magic"] = {k: rm[k] for k in ("ok", "errors", "rules") if k in rm} | \
            ({"error": rm["error"]} if "error" in rm else {})
        self.res["drc_klayout"] = {k: rk[k] for k in ("ok", "violations", "rules", "rules_checked", "error")
                                   if k in rk}
        with ThreadPoolExecutor(2) as ex:
            fl = ex.submit(self._timed, "lvs", block_lvs.run, g, self.out / f"{TOP}.routed.pwr.v",
                           views.cdl_path(self.views), TOP, self.out / "lvs")
            sdf = self.out / f"{TOP}.tt.sdf"
            fs = ex.submit(self._timed, "sim", block_sim.run, self.out / f"{TOP}.routed.v",
                           json.loads((self.out / f"{TOP}.json").read_text()), self.out / "sim",
                           sdf if sdf.exists() else None, self.views)
            self.res["lvs"], self.res["sim"] = fl.result(), fs.result()

    def _timed(self, name, fn, *a):
        t = time.perf_counter()
        try:
            return fn(*a)
        finally:
            self.times[name] = round(time.perf_counter() - t, 2)

    def png(self):
        import klayout.lay as lay
        v = lay.LayoutView()
        v.load_layout(str(self.out / f"{TOP}.gds"), True)
        lyp = tech.KIT / "libs.tech" / "klayout" / "tech" / f"{tech.PDK}.lyp"
        if lyp.exists():
            v.load_layer_props(str(lyp))
        v.max_hier()
        v.zoom_fit()
        v.save_image(str(self.out / f"{TOP}.png"), 1600, 1600)
        self.res["png"] = str((self.out / f"{TOP}.png").relative_to(ROOT))


def rail_check(odb: Path, out: Path) -> dict:
    """block/rails.tcl on a database: counts of rail pins on the wrong (or no) rail."""
    log = _openroad(HERE / "rails.tcl", {"KF_ODB": str(odb), "KF_OUT": str(out)}, out / "rails.log")
    m = re.search(r"KF_RAILS instances (\d+) dh_instances (\d+) rail_pins (\d+) bad (\d+) "
                  r"bad_dh (\d+)", log)
    if not m:
        raise RuntimeError(f"rail check printed no result ({out / 'rails.log'})")
    inst, dh, pins, bad, bad_dh = map(int, m.groups())
    return {"instances": inst, "dh_instances": dh, "rail_pins": pins, "bad": bad,
            "bad_dh": bad_dh, "ok": bad == 0 and dh > 0}


def min_pulse_widths(lib_path: Path) -> dict:
    """{cell/pin: {"high"|"low": (slews, widths)}}: the Liberty's min_pulse_width tables (ns)."""
    from kanaryflop.views import liberty
    lib = liberty.parse(lib_path.read_text())
    out = {}
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                if t.attrs.get("timing_type", "").strip('"') != "min_pulse_width":
                    continue
                for kind, key in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    for g in t.find(kind):
                        fl = lambda s: [float(x) for x in s.replace("\\", "").split(",") if x.strip()]
                        vals = [v for r in g.complex["values"][0] for v in fl(r)]
                        idx = fl(g.complex["index_1"][0][0]) if "index_1" in g.complex else [0.0]
                        out.setdefault(f"{cell.args[0]}/{pin.args[0]}", {})[key] = (idx, vals)
    return out


def _interp(xs, ys, x):
    if len(xs) == 1:
        return ys[0]
    x = min(max(x, xs[0]), xs[-1])
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    return ys[-1]


def pulse_checks(log: str, lib_path: Path, high: float, low: float) -> dict:
    """OpenSTA reported no check for the Liberty's min_pulse_width tables, so the flow reads them
    at the routed slew of each library cell input (KF_SLEW lines of block/sta.tcl) and compares
    them with the clock's phases (CLK pins) -- the worst margin per cell pin, ns."""
    tables = min_pulse_widths(lib_path)
    worst = {}
    for inst_pin, cell, slew in re.findall(r"^KF_SLEW (\S+) (\S+) (\S+)", log, re.M):
        pin = inst_pin.split("/")[-1]
        t = tables.get(f"{cell}/{pin}")
        if not t or pin != "CLK":
            continue
        for key, phase in (("high", high), ("low", low)):
            if key in t:
                need = _interp(*t[key], float(slew))
                k = f"{cell}/{pin}/{key}"
                m = round(phase - need, 4)
                if k not in worst or m < worst[k]["margin_ns"]:
                    worst[k] = {"required_ns": round(need, 4), "margin_ns": m, "at": inst_pin}
    return worst


def _slack(rpt: Path) -> float | None:
    m = re.findall(r"^\s*(-?[\d.]+)\s+slack", rpt.read_text(), re.M) if rpt.exists() else []
    return float(m[0]) if m else None


def _geometry(macro: str) -> list[str]:
    """The lines of a MACRO that carry geometry or pins (whitespace-normalised)."""
    return [" ".join(l.split()) for l in macro.splitlines() if l.strip()]


def _run(cmd, env, log: Path, cwd: Path | None = None) -> str:
    e = dict(os.environ)
    e.update(env)
    e["OMP_NUM_THREADS"] = "1"
    p = subprocess.run(cmd, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       stdin=subprocess.DEVNULL, cwd=cwd)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise RuntimeError(f"{cmd[0]} failed (exit {p.returncode}), see {log}:\n"
                           + "\n".join(p.stdout.splitlines()[-15:]))
    return p.stdout


def _openroad(script: Path, env: dict, log: Path) -> str:
    return _run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], env, log)


def verdict(res: dict) -> dict:
    inst = res.get("instances", {})
    v = {
        "route_drc_zero": res.get("pnr", {}).get("route_drc") == 0,
        "library_instances_kept": bool(inst.get("count")) and not (
            inst.get("missing") or inst.get("swapped") or inst.get("inserted")),
        "final_sdc_clock_is_spec": bool(res.get("clock")) and
        res["clock"]["final_sdc"] == res["clock"]["spec"],
        "rails_ok": res.get("rails", {}).get("ok") is True,
        "drc_magic_zero": res.get("drc_magic", {}).get("errors") == 0 and res["drc_magic"].get("ok"),
        "drc_klayout_zero": res.get("drc_klayout", {}).get("violations") == 0 and res["drc_klayout"].get("ok"),
        "lvs_match": res.get("lvs", {}).get("match") is True,
        "sim_ok": res.get("sim", {}).get("ok") is True,
        "sta_tt_ss_ff_met": all(res.get("sta", {}).get(c, {}).get(k, -1) >= 0
                                for c in SPEC["corners"] for k in ("wns_max", "wns_min"))
        and all(res["sta"][c].get("violators") == 0 for c in SPEC["corners"]),
        "sta_nothing_unconstrained": bool(res.get("sta")) and all(
            res["sta"].get(c, {}).get("check_setup") == [] for c in SPEC["corners"]),
        "clock_phases_cover_min_pulse": bool(res.get("sta")) and all(
            w["margin_ns"] >= 0 for c in SPEC["corners"]
            for w in res["sta"].get(c, {}).get("clk_pulse", {}).values())
        and all(res["sta"].get(c, {}).get("clk_pulse") for c in SPEC["corners"]),
        "lef_matches_gds": not res.get("cells", {}).get("lef_differs_from_built_gds", ["?"]),
    }
    return v


def write_report(res: dict, path: Path = REPORT_MD):
    p, s = res.get("pnr", {}), res.get("sta", {})
    v = res.get("verdict", {})
    counts = p.get("masters", {})
    lib_counts = {k: n for k, n in counts.items() if k.startswith(tech.LIBRARY)}
    kit_logic = {k: n for k, n in counts.items() if k.startswith(tech.KIT_LIB) and "fill" not in k
                 and "tapvpwrvgnd" not in k}
    kit_logic = {k: n for k, n in kit_logic.items() if "decap" not in k}
    fills = sum(n for k, n in counts.items() if "fill" in k or "decap" in k)
    taps = sum(n for k, n in counts.items() if "tapvpwrvgnd" in k)
    core = p.get("core_um", [0, 0])
    core_area = core[0] * core[1]
    util = p.get("cell_area_um2", 0) / core_area if core_area else 0
    o = res.get("orfs", {})
    L = [f"# {TOP}: the routed block (issues 7, 17)", "",
         "Written by `make block` (block/flow.py); every figure below is from that run. The block "
         f"goes through OpenROAD-flow-scripts' {PLATFORM} platform (its own tapcell.tcl, pdn.tcl, "
         "CTS and resizer) with the library added by lib/orfs/config.mk and nothing else "
         "changed (block/config.mk); constraints from block/spec.yaml. Outputs are in "
         "build/block/ (the flow's own in build/block/orfs).", ""]
    if res.get("error"):
        L += [f"**The flow stopped**: {res['error']}", ""]
    n = res.get("netlist", {})
    L += [] if not n else [f"{n.get('bits')}-bit, {n.get('stages')}-stage pipeline register of the library's Razor "
          f"flip-flops; ERR outputs OR-collected through the library's OR4 cells into the sticky "
          f"error latch; kit cells around them, synthesised from RTL. Clock {n.get('period_ns')} "
          f"ns, high {n.get('high_ns')} ns (the Razor's detection window); the flow's hold repair "
          f"padded the paths into the Razors to the falling edge ({o.get('hold_buffers')} hold "
          f"buffers).", ""]
    if not n:
        L += ["No netlist was generated.", ""]
    L += ["| | |", "|---|---|",
          f"| die / core | {p.get('die_um', [0, 0])[0]:.2f} x {p.get('die_um', [0, 0])[1]:.2f} um / "
          f"{core[0]:.2f} x {core[1]:.2f} um ({core_area:.0f} um2) |",
          f"| cell area (logic + taps, no fill) | {p.get('cell_area_um2', 0):.1f} um2 |",
          f"| utilisation (cells and taps / core) | {util * 100:.1f} % |",
          f"| library cells | {', '.join(f'{k} x{n}' for k, n in sorted(lib_counts.items()))} |",
          f"| kit logic cells | {', '.join(f'{_short(k)} x{n}' for k, n in sorted(kit_logic.items()))} |",
          f"| taps / fill and decap | {taps} / {fills} |",
          f"| library instances after the flow | {res.get('instances', {}).get('count')}; missing "
          f"{res.get('instances', {}).get('missing')}, swapped {res.get('instances', {}).get('swapped')}, "
          f"inserted {res.get('instances', {}).get('inserted')} |",
          f"| final SDC clock | {res.get('clock', {}).get('final_sdc')} (spec {res.get('clock', {}).get('spec')}) |",
          f"| router DRC (OpenROAD) | {p.get('route_drc')} |",
          f"| rail polarity | {res.get('rails', {}).get('bad', '?')} wrong of "
          f"{res.get('rails', {}).get('rail_pins', '?')} rail pins; double-height instances "
          f"{res.get('rails', {}).get('dh_instances', '?')}, wrong {res.get('rails', {}).get('bad_dh', '?')} |"]
    for c in ("tt", "ss", "ff"):
        if c in s:
            pulse = s[c].get("clk_pulse", {})
            pm = min((w["margin_ns"] for w in pulse.values()), default=None)
            L.append(f"| STA {c} worst slack setup / hold | {s[c].get('wns_max', '?')} / "
                     f"{s[c].get('wns_min', '?')} ns; {int(s[c].get('violators', -1))} violators; "
                     f"Razor CLK pulse-width margin {pm} ns; to err (ERR network, clr_b) "
                     f"{s[c].get('err_max_slack')} / {s[c].get('err_min_slack')} ns |")
    dm, dk, lv, sm = (res.get(k, {}) for k in ("drc_magic", "drc_klayout", "lvs", "sim"))
    L += [f"| Magic DRC (full, flat) | {dm.get('errors')} {_rules(dm.get('rules'))} |",
          f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | {dk.get('violations')} {_rules(dk.get('rules'))} |",
          f"| netgen LVS | {'match uniquely' if lv.get('match') else 'NO MATCH'} "
          f"(devices {lv.get('devices')}, nets {lv.get('nets')}) |",
          f"| simulation (Icarus, SDF tt) | {_sim(sm)} |",
          f"| library LEF vs built GDS | {'same' if v.get('lef_matches_gds') else 'DIFFERS: ' + ', '.join(res.get('cells', {}).get('lef_differs_from_built_gds', []))} |",
          f"| run time | {res.get('total_s', 0):.0f} s on {len(os.sched_getaffinity(0))} cores "
          f"({', '.join(f'{k} {t:.0f}' for k, t in res.get('times_s', {}).items())}); the flow's "
          f"stages: {', '.join(f'{k} {t:.0f}' for k, t in o.get('steps_s', {}).items())} |",
          ""]
    L += ["Checks: " + ", ".join(f"{k} {'yes' if ok else 'NO'}" for k, ok in v.items()), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def _short(cell: str) -> str:
    return cell.replace(tech.KIT_LIB + "__", "")


def _rules(r):
    return f"({', '.join(f'{k}: {n}' for k, n in r.items())})" if r else ""


def _sim(sm):
    if not sm:
        return "not run"
    if sm.get("error"):
        return sm["error"]
    c = sm.get("checks", {})
    fails = {k: v["fail"] for k, v in c.items() if v["fail"]}
    passes = sum(v["pass"] for v in c.values())
    return (f"{passes} checks passed, {sum(fails.values())} failed"
            + (f" ({', '.join(f'{k}: {n}' for k, n in fails.items())})" if fails else "")
            + f"; late arrival at bit {sm.get('late_bit')}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--views", type=Path, default=views.LIB, help="library views (default lib/)")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--no-build-cells", action="store_true", help="use build/cells as it is")
    ap.add_argument("--report", type=Path, default=REPORT_MD)
    a = ap.parse_args(argv)
    out = a.out.resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    f = Flow(out, a.views.resolve(), not a.no_build_cells)
    err = None
    try:
        f.step("cells", f.cells)
        f.step("rtl", f.rtl)
        f.step("orfs", f.orfs)
        f.step("instances", f.instances)
        f.step("clock", f.clock)
        f.step("routed", f.routed)
        f.step("rails", f.rails)
        f.step("sta", f.sta)
        f.step("gds", f.gds)
        f.step("png", f.png)
        f.step("signoff", f.signoff)
    except Exception as e:          # the report says where the flow stopped
        err = f"{type(e).__name__}: {e}"
        print(f"[block] stopped: {err}", file=sys.stderr)
    f.res["error"] = err
    f.res["times_s"] = f.times
    f.res["total_s"] = round(time.perf_counter() - f.t0, 1)
    f.res["verdict"] = verdict(f.res)
    (out / "report.json").write_text(json.dumps(f.res, indent=1, default=str))
    write_report(f.res, a.report)
    print(a.report.read_text())
    return 0 if err is None and all(f.res["verdict"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
