"""`make block`: the routed block, from source, into build/block/, on OpenROAD-flow-scripts.

The block goes through the sky130hd platform's own flow ($FLOW_HOME/Makefile: Yosys, floorplan
with the platform's tapcell.tcl and pdn.tcl, placement, CTS, the resizer, routing, the merged
GDS), the library added by its shipped fragment lib/orfs/config.mk and nothing else changed
(block/config.mk). Its constraints are block/spec.yaml's (block/kf_block.sdc). Then sign-off,
each step timed (build/block/report.json holds every figure, reports/block.md the summary):
  cells     build the GDS of every cell in lib/ (kanaryflop build), and check that the LEF in lib/
            is the one the built GDS gives (a stale view would make DRC/LVS meaningless)
  rtl       block/netlist.py: the block's RTL (library cells instantiated, logic behavioural)
  orfs      make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk, into build/block/orfs;
            the router's DRC report read whole and checked against its log's count
  instances every library instance of the RTL in the routed netlist, same master; none added
  clock     the final SDC's clock is the spec's (period and waveform)
  routed    block/routed.tcl: routed netlists, one SPEF per corner (the kit's OpenRCX rules the
            spec pairs with it), area figures
  rails     block/rails.tcl: rail polarity of every instance, from the routed database
  sta       block/sta.tcl in OpenSTA at tt, ss and ff (kit + library Liberty of the corner, that
            corner's SPEF, the clock propagated); block/sta.py reads all it writes: every
            violator of every check type, OpenSTA's pulse widths, the SPEF's annotation, the
            Liberty's pulse-width tables against the clock's phases; the tt run writes the SDF
  gds       block/gds.py: the merged GDS, from the flow's DEF with every cell from its own GDS:
            the kit's from $PDK_ROOT, the library's from build/cells (the platform's copy of the
            kit GDS is older: its clkdlybuf4s15_1 fails Magic's licon.8a; the report lists the
            used kit cells whose copy differs)
  drc       Magic (full style, flattened) and the kit's KLayout deck on that GDS
  lvs       block/lvs.py: Magic extraction, netgen against the routed netlist
  sim       block/sim.py: Icarus with the SDF, vvp's whole answer judged
  png       a picture of the routed block
Exit status 0 only if every check passes: verdict() is True for a check only when its result is
there, whole and met (a step that did not run, a report not understood: False).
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
from . import sta as block_sta
from .spec import FLOW_ENV, sdc_clock, spec_clock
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
           *(f"{k}={v}" for k, v in FLOW_ENV.items()), f"BLOCK_RTL={rtl}", f"WORK_HOME={work}",
           f"FLOW_HOME={FLOW_HOME}", target]
    if not hooks:
        cmd += ["PRE_PDN_TCL=", "POST_PDN_TCL="]
    return _run(cmd, FLOW_ENV, log or work / "orfs.log", cwd=work)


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
        built = {}
        for c in cells:
            g = library.CELLS_DIR / c.name / f"{c.name}.gds"
            if not g.exists():
                raise FileNotFoundError(f"{g} missing")
            topo = library.topology(c.name)
            built[c.name] = lef.cell_lef(g, c.name, topo.inputs, topo.outputs)
        stale = lef_stale(views.lef_path(self.views).read_text(), built)
        self.res["cells"] = {"library": names, "lef_differs_from_built_gds": stale}
        return cells

    def rtl(self):
        info = block_netlist.write(self.out, self.views)
        self.res["netlist"] = {k: info[k] for k in ("bits", "stages", "period_ns", "high_ns",
                                                    "inputs", "outputs", "cell_counts",
                                                    "library_instances")}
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
        drc, log = self.dirs["reports"] / "5_route_drc.rpt", self.dirs["logs"] / "5_2_route.log"
        n_drc = route_drc_count(drc.read_text() if drc.exists() else None,
                                log.read_text() if log.exists() else None)
        hold = re.findall(r"Inserted (\d+) hold buffers", (self.dirs["logs"] / "4_1_cts.log").read_text())
        self.res["orfs"] = {"steps_s": steps, "route_drc": n_drc,
                            "hold_buffers": sum(map(int, hold)),
                            "final_gds": str(self.dirs["results"] / "6_final.gds")}

    def instances(self):
        """Every library instance of the RTL is in the routed netlist with the same master, and
        the tools added none: nothing swapped, resized or inserted."""
        self.res["instances"] = instance_check((self.dirs["results"] / "6_final.v").read_text(),
                                               self.res["netlist"]["library_instances"])

    def clock(self):
        """The clock of the flow's final SDC is the spec's: period and waveform."""
        self.res["clock"] = clock_check((self.dirs["results"] / "6_final.sdc").read_text())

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

    def rails(self):
        self.res["rails"] = rail_check(self.dirs["results"] / "6_final.odb", self.out)

    def sta(self):
        """block/sta.tcl at every sign-off corner on the routed netlist and that corner's SPEF
        (block/sta.py reads what it writes); the tt run writes the SDF for simulation."""
        self.res["sta"] = {
            corner: block_sta.run_corner(
                corner, self.out / f"{TOP}.routed.v", TOP, HERE / f"{TOP}.sdc",
                self.out / f"{TOP}.{corner}.spef", views.KIT_LIBERTY[corner],
                views.liberty_path(corner, self.views), self.out / "sta",
                sdf=self.out / f"{TOP}.{corner}.sdf" if corner == "tt" else None)
            for corner in SPEC["corners"]}

    def gds(self):
        kit = views.KIT_DIR
        lefs = [tech.KIT_TECHLEF, kit / "lef" / f"{tech.KIT_LIB}.lef", views.lef_path(self.views)]
        gdss = [tech.KIT_GDS] + [library.CELLS_DIR / n / f"{n}.gds" for n in self.res["cells"]["library"]]
        r = gds_merge.merge(self.dirs["results"] / "6_final.def", lefs, gdss, TOP, self.out / f"{TOP}.gds")
        used = sorted(k for k in self.res["pnr"]["masters"] if k.startswith(tech.KIT_LIB))
        platform = FLOW_HOME / "platforms" / PLATFORM / "gds" / f"{tech.KIT_LIB}.gds"
        self.res["gds"] = {"top_labels": r["top_labels"], "bbox_um": r["bbox_um"],
                           "ports": self.res["netlist"]["inputs"] + self.res["netlist"]["outputs"],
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
        self.res["png"] = os.path.relpath(self.out / f"{TOP}.png", ROOT)


def rail_check(odb: Path, out: Path) -> dict:
    """block/rails.tcl on a database: counts of rail pins on the wrong (or no) rail."""
    log = _openroad(HERE / "rails.tcl", {"KF_ODB": str(odb), "KF_OUT": str(out)}, out / "rails.log")
    txt = out / "rails.txt"
    return parse_rails(log, txt.read_text() if txt.exists() else None)


def parse_rails(log: str, rails_txt: str | None) -> dict:
    """block/rails.tcl's answer: the KF_RAILS line of its log and rails.txt (one line per
    instance: name, master, sh|dh, orientation, then <VPWR|VGND>@y=<um>:<ok|BAD(nets)> per rail
    pin shape), each line read and the counts checked against each other. Raises ValueError on
    anything it cannot account for."""
    m = re.findall(r"^KF_RAILS instances (\d+) dh_instances (\d+) rail_pins (\d+) bad (\d+) "
                   r"bad_dh (\d+)$", log, re.M)
    if len(m) != 1:
        raise ValueError(f"the rail check printed {len(m)} KF_RAILS lines, not one")
    inst, dh, pins, bad, bad_dh = map(int, m[0])
    if rails_txt is None:
        raise ValueError("the rail check wrote no rails.txt")
    got = {"instances": 0, "dh_instances": 0, "rail_pins": 0, "bad": 0, "bad_dh": 0}
    no_rail = []
    for n, line in enumerate(rails_txt.splitlines(), 1):
        w = re.match(r"^(\S+) (\S+) (sh|dh) (R0|MX|MY|R180)((?: (?:VPWR|VGND)@y=-?[\d.]+:"
                     r"(?:ok|BAD\([^()]*\)))*)$", line)
        if not w:
            raise ValueError(f"rails.txt line {n}: not an instance's line: {line!r}")
        checks = re.findall(r" (VPWR|VGND)@y=-?[\d.]+:(ok|BAD)", w.group(5))
        got["instances"] += 1
        got["dh_instances"] += w.group(3) == "dh"
        got["rail_pins"] += len(checks)
        nbad = sum(r == "BAD" for _, r in checks)
        got["bad"] += nbad
        got["bad_dh"] += nbad if w.group(3) == "dh" else 0
        if {p for p, _ in checks} != {"VPWR", "VGND"}:
            no_rail.append(w.group(1))
    want = {"instances": inst, "dh_instances": dh, "rail_pins": pins, "bad": bad, "bad_dh": bad_dh}
    if got != want:
        raise ValueError(f"rails.txt counts {got}, the log {want}")
    return want | {"without_both_rail_pins": no_rail,
                   "ok": bad == 0 and dh > 0 and inst > 0 and not no_rail}


def lef_stale(lef_text: str, built: dict[str, str]) -> list[str]:
    """The cells whose MACRO in the library's LEF is missing or differs from the one their built
    GDS gives (``built``: cell -> MACRO text)."""
    stale = []
    for name, mine in built.items():
        m = re.search(rf"^MACRO {re.escape(name)}\n.*?^END {re.escape(name)}\n", lef_text,
                      re.M | re.S)
        if not m or _geometry(mine) != _geometry(m.group(0)):
            stale.append(name)
    return stale


_BBOX = re.compile(rf"^\s+bbox = \( ?{block_sta.NUM}, {block_sta.NUM} ?\) - "
                   rf"\( ?{block_sta.NUM}, {block_sta.NUM} ?\) on Layer \S+$")


def route_drc_count(report: str | None, log: str | None) -> int | None:
    """The detailed router's violations: the records of its DRC report (5_route_drc.rpt, written
    by OpenROAD's detailed_route -output_drc, one record a violation:
        violation type: <rule>
          <tab>srcs: <net:..|inst:..|iterm:..|bterm:..|obstruction: ...>
          <tab>comment: <text>                               (some records)
          <tab>bbox = (<x>, <y>) - (<x>, <y>) on Layer <layer>
    ) -- every line read -- and the count the router's log gives after its last iteration
    ("[INFO DRT-0199]   Number of violations = N."); the two must agree. An empty report is a
    clean route only with that log line. None (a failure) when the report or the log is missing,
    a line is not understood, a record is cut short, or the counts differ."""
    if report is None or log is None:
        return None
    # state: 0 before a record, 1 after its type, 2 after its srcs, 3 after its comment
    n, state = 0, 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if state == 0 and re.match(r"^violation type: \S.*$", line):
            n, state = n + 1, 1
        elif state == 1 and re.match(r"^\s+srcs:( .*)?$", line):
            state = 2
        elif state == 2 and re.match(r"^\s+comment: .*$", line):
            state = 3
        elif state in (2, 3) and _BBOX.match(line):
            state = 0
        else:
            return None
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.M)
    if state != 0 or not counts or int(counts[-1]) != n:
        return None
    return n


def instance_check(netlist: str, want: dict[str, str]) -> dict:
    """Every library instance of the RTL (``want``: instance -> master) in the routed netlist
    with the same master, none added: nothing swapped, resized or inserted. A netlist that is not
    one whole module of the top (cut short) has no instance counted."""
    whole = bool(re.search(rf"^module {TOP}\b", netlist, re.M)) and \
        netlist.rstrip().endswith("endmodule")
    got = {name: cell for cell, name in
           re.findall(rf"^\s*({tech.LIBRARY}__\w+)\s+\\?([\w\[\].$]+)\s*\(", netlist, re.M)} \
        if whole else {}
    return {"whole_netlist": whole,
            "missing": sorted(set(want) - set(got)),
            "swapped": sorted(f"{n}: {want[n]} -> {got[n]}" for n in set(want) & set(got)
                              if want[n] != got[n]),
            "inserted": sorted(f"{n}: {c}" for n, c in got.items() if n not in want),
            "count": len(got)}


def clock_check(final_sdc: str) -> dict:
    """The clock of the flow's final SDC beside the spec's (an SDC without one: None)."""
    try:
        got = sdc_clock(final_sdc)
    except (ValueError, TypeError, IndexError) as e:
        return {"final_sdc": None, "error": str(e), "spec": spec_clock()}
    return {"final_sdc": got, "spec": spec_clock()}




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


def _count0(x) -> bool:
    """A count of zero: an int (not a bool, not None) equal to 0."""
    return type(x) is int and x == 0


def _met(x) -> bool:
    """A slack or margin that is met: a number (not a bool, not None) >= 0."""
    return type(x) in (int, float) and x >= 0


def verdict(res: dict) -> dict:
    """Every check of the block, True only when its result is there, whole and met. A missing
    section (a step that did not run), a corner missing, a count that is not a count: False."""
    corners = list(SPEC["corners"])
    sta = res.get("sta") if isinstance(res.get("sta"), dict) else {}
    per = [sta.get(c) if isinstance(sta.get(c), dict) else None for c in corners]
    all_c = lambda f: all(s is not None and f(s) for s in per)

    def kinds(*ks):
        return all_c(lambda s: isinstance(s.get("violators"), dict)
                     and all(_count0(s["violators"].get(k)) for k in ks))

    inst, clk, cells = (res.get(k) or {} for k in ("instances", "clock", "cells"))
    pnr, rails, gds = (res.get(k) or {} for k in ("pnr", "rails", "gds"))
    dm, dk, lvs, sim = (res.get(k) or {} for k in ("drc_magic", "drc_klayout", "lvs", "sim"))
    pw = lambda s: isinstance(s.get("pulse_width"), dict) and \
        _count0(len(s["pulse_width"].get("violated", [None]))) and \
        s["pulse_width"].get("missing") == [] and _met(s["pulse_width"].get("worst_slack")) and \
        type(s["pulse_width"].get("checked")) is int and s["pulse_width"]["checked"] > 0
    other = [k for k in block_sta.KINDS if k not in (
        "setup", "hold", "recovery", "removal", "pulse_width", "max_slew", "max_capacitance",
        "max_fanout")]
    return {
        "lef_matches_gds": bool(cells.get("library")) and
        cells.get("lef_differs_from_built_gds") == [],
        "library_instances_kept": inst.get("whole_netlist") is True and
        type(inst.get("count")) is int and inst["count"] > 0 and
        inst.get("missing") == [] and inst.get("swapped") == [] and inst.get("inserted") == [],
        "final_sdc_clock_is_spec": clk.get("final_sdc") is not None and
        clk.get("final_sdc") == clk.get("spec"),
        "route_drc_zero": _count0((res.get("orfs") or {}).get("route_drc")),
        "routed_views_complete": all(_met(x) and x > 0 for x in
                                     [*pnr.get("die_um", [0]), *pnr.get("core_um", [0]),
                                      pnr.get("cell_area_um2", 0)]) and bool(pnr.get("masters")),
        "routed_spef_annotated": all_c(lambda s: isinstance(s.get("parasitics"), dict) and
                                       s["parasitics"].get("unannotated") == [] and
                                       s["parasitics"].get("partial") == []),
        "rails_ok": rails.get("ok") is True and _count0(rails.get("bad")) and
        _count0(rails.get("bad_dh")),
        "sta_complete": all_c(lambda s: _count0(s.get("exit")) and s.get("problems") == [] and
                              s.get("errors") == []),
        "sta_worst_slack_met": all_c(lambda s: _met(s.get("wns_max")) and _met(s.get("wns_min"))),
        "sta_setup_met": kinds("setup"),
        "sta_hold_met": kinds("hold"),
        "sta_recovery_removal_met": kinds("recovery", "removal"),
        "sta_pulse_width_met": kinds("pulse_width") and all_c(pw),
        "sta_max_slew_met": kinds("max_slew"),
        "sta_max_capacitance_met": kinds("max_capacitance"),
        "sta_max_fanout_met": kinds("max_fanout"),
        "sta_other_checks_met": kinds(*other),
        "sta_nothing_unconstrained": all_c(lambda s: s.get("check_setup") == []),
        "clock_phases_cover_min_pulse": all_c(
            lambda s: isinstance(s.get("clk_pulse"), dict) and bool(s["clk_pulse"]) and
            all(_met(w.get("margin_ns")) for w in s["clk_pulse"].values())),
        "gds_top_labels_are_ports": bool(gds.get("ports")) and
        set(gds["ports"]) <= set(gds.get("top_labels", [])) and
        all(_met(x) and x > 0 for x in gds.get("bbox_um", [0])),
        "drc_magic_zero": dm.get("ok") is True and _count0(dm.get("errors")),
        "drc_klayout_zero": dk.get("ok") is True and _count0(dk.get("violations")),
        # netgen matched the circuits uniquely, and block/lvs.py's "ok" (no property error, the
        # top cell's pins equivalent) holds as well
        "lvs_match": lvs.get("match") is True and lvs.get("ok") is True,
        "sim_ok": sim.get("ok") is True,
    }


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
          f"| router DRC (OpenROAD) | {o.get('route_drc')} |",
          f"| rail polarity | {res.get('rails', {}).get('bad', '?')} wrong of "
          f"{res.get('rails', {}).get('rail_pins', '?')} rail pins; double-height instances "
          f"{res.get('rails', {}).get('dh_instances', '?')}, wrong {res.get('rails', {}).get('bad_dh', '?')} |"]
    for c in ("tt", "ss", "ff"):
        if c in s:
            pulse = s[c].get("clk_pulse", {})
            pm = min((w["margin_ns"] for w in pulse.values()), default=None)
            viol = s[c].get("violators")
            viol = sum(viol.values()) if isinstance(viol, dict) else "unread"
            opw = (s[c].get("pulse_width") or {}).get("worst_slack")
            L.append(f"| STA {c} worst slack setup / hold | {s[c].get('wns_max', '?')} / "
                     f"{s[c].get('wns_min', '?')} ns; {viol} violators of any check; OpenSTA's "
                     f"worst pulse-width slack {opw} ns; "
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
    if sm.get("problems"):
        return "FAILED: " + "; ".join(sm["problems"][:3])
    c = sm.get("checks", {})
    fails = {k: v["fail"] for k, v in c.items() if v["fail"]}
    passes = sum(v["pass"] for v in c.values())
    return (f"{passes} checks passed, {sum(fails.values())} failed"
            + (f" ({', '.join(f'{k}: {n}' for k, n in fails.items())})" if fails else "")
            + f"; late arrival at bit {sm.get('late_bit')}; SDF messages all expected "
            f"({len(sm.get('sdf_messages', []))}: Icarus has no timing checks, the header's "
            "conditions carry no typical value)")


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
