"""Gate-level simulation of the routed block in Icarus Verilog, with delays.

The routed netlist (OpenROAD write_verilog) runs on the kit's Verilog models (their timing
variant: specify blocks) and the library's lib/kanaryflop.v, with the SDF that OpenSTA writes from
the routed parasitics at tt annotated onto it (-gspecify, $sdf_annotate). Delays matter: the
Razor's shadow latch is open while CLK is high, so only real stage-to-stage delays tell a late
arrival from the next stage's fresh data.

The testbench (written here from the block's description, build/block/kf_block.json):
  reset      clr_b low for 3 cycles;
  clean      20 cycles of random data, changed only in the low phase: no Razor ERR, err stays 0,
             q follows a cycle model of the pipeline (d sampled at the rising edge);
  late       one bit's d toggles LATE_NS after a rising edge (inside the high phase): that bit's
             stage-0 ERR rises after the falling edge, no other ERR does, and the sticky err rises;
  after      6 clean cycles: the bit's ERR falls again, err stays 1 (sticky);
  clear      clr_b low for one cycle: err falls, and stays 0 over 5 more clean cycles.
Every check prints a line "KF_CHECK <name> <PASS|FAIL> <detail>"; the run ends "KF_DONE".
:func:`judge` reads vvp's whole output (and both tools' exit status): the verdict fails on a
line it cannot account for, an SDF message not in EXPECTED_SDF, a check short or failed.
"""
from __future__ import annotations

import random
import re
import shutil
from pathlib import Path

from kanaryflop.verify.common import run_tool

from . import views

LATE_NS = 0.5
CLR_AFTER_FALL_NS = 2.0
CLEAN, AFTER, CLEAN2 = 20, 6, 5


def testbench(info: dict, sdf: Path | None, late_bit: int, seed: int = 7) -> str:
    B, S, T, H = info["bits"], info["stages"], info["period_ns"], info["high_ns"]
    rnd = random.Random(seed)
    ins = ", ".join(f".d{i}(d[{i}])" for i in range(B))
    outs = ", ".join(f".q{i}(q[{i}])" for i in range(B))
    errs = [f"dut.u_s{s}_ff{i}.ERR" for s in range(S) for i in range(B)]
    L = ["`timescale 1ns / 1ps", "module tb;",
         f"  reg clk = 0, clr_b = 0; reg [{B-1}:0] d = 0; wire [{B-1}:0] q; wire err;",
         f"  kf_block dut (.clk(clk), .clr_b(clr_b), {ins}, {outs}, .err(err));",
         f"  wire [{len(errs)-1}:0] errs = {{{', '.join(reversed(errs))}}};",
         f"  reg [{B-1}:0] st [0:{S-1}]; integer j, cyc = 0, fails = 0;"]
    if sdf:
        L.append(f'  initial $sdf_annotate("{sdf}", dut);')
    L += [f"  initial begin #10; forever begin clk = 1; #{H}; clk = 0; #{T - H}; end end",
          "  // the delay from a rising CLK edge to the first q change after it: > 0 proves the SDF",
          "  real last_rise = 0; reg seen = 0;",
          "  always @(posedge clk) last_rise = $realtime;",
          "  always @(q) if (cyc > 6 && !seen && clr_b) begin seen = 1;",
          '    $display("KF_CLK_TO_Q %0.4f", $realtime - last_rise); end',
          "  // cycle model: every stage samples at the rising edge",
          "  always @(posedge clk) begin",
          f"    for (j = {S-1}; j > 0; j = j - 1) st[j] <= st[j-1] ^ {{st[j-1][0], st[j-1][{B-1}:1]}};",
          "    st[0] <= d; cyc <= cyc + 1;",
          "  end",
          "  task check(input [8*24-1:0] name, input ok, input [8*64-1:0] detail);",
          "    begin",
          f'      $display("KF_CHECK %0s %0s t=%0.3f %0s | errs=%h err=%b q=%h model=%h", name, ok ? "PASS" : "FAIL", $realtime, detail, errs, err, q, st[{S - 1}]);',
          "      if (!ok) fails = fails + 1;",
          "    end",
          "  endtask",
          f"  // the testbench acts at fixed points of cycle n (rising edge at 10 + n*{T}):",
          f"  //   check at fall + 4.0 ns (outputs settled), new data at fall + 5.0 ns (the low phase)",
          "  task wait_cycle_point(input integer n, input real off);",
          f"    if (10 + n * {T} + off < $realtime) begin",
          '      $display("KF_CHECK schedule FAIL t=%0.3f a point in the past: cycle %0d + %0.3f", $realtime, n, off);',
          "      fails = fails + 1; end",
          f"    else #(10 + n * {T} + off - $realtime);",
          "  endtask",
          "  integer n;",
          "  initial begin",
          "    d = 0; clr_b = 0;"]
    # new data 5 ns after the falling edge, clr_b 2 ns after it: inside the SDC's input delays
    # (block/spec.yaml: d* by 7 ns after the rising edge, clr_b by 4 ns)
    chk_at, new_at, clr_at = H + 4.0, H + 5.0, H + CLR_AFTER_FALL_NS
    def data(n):
        return f"{rnd.getrandbits(B)}"
    n = 0
    # reset, pipeline filled with known data
    for n in range(0, 3):
        L.append(f"    wait_cycle_point({n}, {new_at}); d = {B}'d{data(n)};")
    L.append(f"    wait_cycle_point(3, {clr_at}); clr_b = 1;")
    first = 3 + S
    def clean(n, err_expect, tag):
        L.append(f"    wait_cycle_point({n}, {chk_at});")
        L.append(f'    check("{tag}_err_none", errs === 0, "no Razor ERR");')
        L.append(f'    check("{tag}_sticky", err === 1\'b{err_expect}, "err {err_expect}");')
        L.append(f'    check("{tag}_q", q === st[{S-1}], "q follows the model");')
        L.append(f"    wait_cycle_point({n}, {new_at}); d = {B}'d{data(n)};")
    for n in range(3, first + CLEAN):
        if n < first:
            L.append(f"    wait_cycle_point({n}, {new_at}); d = {B}'d{data(n)};")
        else:
            clean(n, 0, "clean")
    late = first + CLEAN
    idx = late_bit  # stage 0 ERR index in errs
    L.append(f"    wait_cycle_point({late}, {LATE_NS}); d[{late_bit}] = ~d[{late_bit}];   // late arrival")
    L.append(f"    wait_cycle_point({late}, {chk_at});")
    L.append(f'    check("late_err_bit", errs[{idx}] === 1\'b1, "stage 0 bit {late_bit} ERR");')
    L.append(f'    check("late_err_only", (errs & ~({len(errs)}\'d1 << {idx})) === 0, "no other ERR");')
    L.append(f'    check("late_sticky", err === 1\'b1, "err set");')
    L.append(f'    check("late_q", q === st[{S-1}], "q follows the model");')
    L.append(f"    wait_cycle_point({late}, {new_at}); d = {B}'d{data(late)};")
    for n in range(late + 1, late + 1 + AFTER):
        clean(n, 1, "after")
    n = late + 1 + AFTER
    L.append(f"    wait_cycle_point({n}, {new_at}); d = {B}'d{data(n)};")
    L.append(f"    wait_cycle_point({n + 1}, {clr_at}); clr_b = 0;")
    L.append(f"    wait_cycle_point({n + 2}, {clr_at}); clr_b = 1;")
    L.append(f"    wait_cycle_point({n + 2}, {new_at}); d = {B}'d{data(n + 1)};")
    for m in range(n + 3, n + 3 + CLEAN2):
        clean(m, 0, "cleared")
    L += ['    $display("KF_DONE fails=%0d", fails);', "    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


# SDF messages of vvp's $sdf_annotate that are expected, each with the SDF line it may name and
# the reason; any other SDF message (or vvp "Error:" line) fails the simulation.
EXPECTED_SDF = {
    "TIMINGCHECK not supported.": (
        ("(TIMINGCHECK",),
        "Icarus Verilog implements no timing check (iverilog says so for every specify check of "
        "the kit's models); the block's timing checks are OpenSTA's (block/sta.tcl)"),
    "Chosen value not defined.": (
        ("(VOLTAGE", "(TEMPERATURE"),
        "OpenSTA writes the SDF header's operating conditions as min::max, without the typical "
        "value vvp reads; they are no delay"),
}
# the checks the testbench prints: KF_CHECK <name> <PASS|FAIL> t=<ns> <detail>
_CHECK = re.compile(r"^KF_CHECK (\S+) (PASS|FAIL) t=(-?[\d.]+) (.*)$")


def expected_checks(tb: str) -> dict[str, int]:
    """How many times the testbench checks each name: every check() call of it runs once."""
    out: dict[str, int] = {}
    for name in re.findall(r'^\s+check\("(\w+)"', tb, re.M):
        out[name] = out.get(name, 0) + 1
    return out


def judge(compile_exit: int | None, vvp_exit: int | None, output: str | None, tb: str,
          sdf_text: str | None) -> dict:
    """The simulation's verdict from everything it answered: iverilog's and vvp's exit status,
    vvp's whole output (every line accounted for: the testbench's KF_ lines, its $finish, the SDF
    messages of EXPECTED_SDF at the SDF lines they may name), and the testbench's checks (each
    as many times as it asks for it, none failed)."""
    res = {"checks": {}, "completed": False, "sdf": sdf_text is not None, "sdf_messages": [],
           "unexpected": [], "clk_to_q_ns": None, "compile_exit": compile_exit,
           "vvp_exit": vvp_exit, "problems": []}
    if compile_exit != 0:
        res["problems"].append(f"iverilog exit {compile_exit}")
    if vvp_exit != 0:
        res["problems"].append(f"vvp exit {vvp_exit}")
    if output is None:
        res["problems"].append("no simulation output")
        output = ""
    if sdf_text is None:
        res["problems"].append("no SDF: the simulation had no delays to annotate")
    sdf_lines = (sdf_text or "").splitlines()
    done = fails = None
    finished = False
    for line in output.splitlines():
        m = _CHECK.match(line)
        if m and done is None:
            c = res["checks"].setdefault(m.group(1), {"pass": 0, "fail": 0, "first_fail": None})
            if m.group(2) == "PASS":
                c["pass"] += 1
            else:
                c["fail"] += 1
                c["first_fail"] = c["first_fail"] or float(m.group(3))
            continue
        m = re.match(r"^KF_DONE fails=(\d+)$", line)
        if m and done is None:
            done, fails = True, int(m.group(1))
            continue
        m = re.match(r"^KF_CLK_TO_Q (-?[\d.]+)$", line)
        if m and res["clk_to_q_ns"] is None:
            res["clk_to_q_ns"] = float(m.group(1))
            continue
        if done and not finished and re.match(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$", line):
            finished = True
            continue
        m = re.match(r"^SDF (WARNING|ERROR): (.+):(\d+): (.*)$", line)
        if m:
            n, msg = int(m.group(3)), m.group(4)
            text = sdf_lines[n - 1].strip() if 0 < n <= len(sdf_lines) else ""
            ok = msg in EXPECTED_SDF and text.startswith(EXPECTED_SDF[msg][0])
            (res["sdf_messages"] if ok else res["unexpected"]).append(line)
            continue
        res["unexpected"].append(line)
    res["completed"] = bool(done and finished)
    if not res["completed"]:
        res["problems"].append("the simulation did not run to its end (no KF_DONE and $finish)")
    want = expected_checks(tb)
    short = {k: (res["checks"].get(k, {}).get("pass", 0), n) for k, n in want.items()
             if res["checks"].get(k, {}).get("pass", 0) != n}
    if short:
        res["problems"].append(f"checks passed (got, asked): {short}")
    nfail = sum(c["fail"] for c in res["checks"].values())
    if nfail or fails != 0 or set(res["checks"]) - set(want):
        res["problems"].append(f"{nfail} failed checks (KF_DONE fails={fails})")
    if res["unexpected"]:
        res["problems"].append(f"{len(res['unexpected'])} unexpected output lines, the first: "
                               f"{res['unexpected'][0]}")
    if not (res["clk_to_q_ns"] or 0) > 0.05:
        res["problems"].append(f"clock to q {res['clk_to_q_ns']} ns: the SDF delays are not in "
                               "effect")
    res["ok"] = not res["problems"]
    return res


def run(netlist: Path, info: dict, work: Path, sdf: Path | None, views_dir: Path = views.LIB,
        late_bit: int = 3) -> dict:
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    tb = work / "tb.v"
    tb_text = testbench(info, Path(sdf).resolve() if sdf else None, late_bit)
    tb.write_text(tb_text)
    # the routed netlist's cells only: the kit file holds every cell; iverilog elaborates the used
    # ones. -ginterconnect: the SDF's INTERCONNECT delays (the routed wires) annotate only with it
    cmd = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-DUNIT_DELAY=#0",
           "-o", str(work / "sim.vvp"), "-s", "tb", *[str(p) for p in views.KIT_VERILOG],
           str(views.verilog_path(views_dir)), str(Path(netlist).resolve()), str(tb)]
    c = run_tool(cmd, work, "compile.log", timeout=600)
    r = run_tool(["vvp", "-n", str(work / "sim.vvp")], work, "sim.log", timeout=600) \
        if c.returncode == 0 else None
    sdf_text = Path(sdf).read_text() if sdf and Path(sdf).exists() else None
    res = judge(c.returncode, r.returncode if r else None, r.stdout if r else None, tb_text,
                sdf_text)
    res.update({"sdf": str(sdf) if sdf_text is not None else None, "late_bit": late_bit})
    return res
