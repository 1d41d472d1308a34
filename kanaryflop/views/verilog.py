"""Behavioural Verilog (plain Verilog-2001, no `ifdef) of every cell: lib/kanaryflop.v.

Per cell a module whose ports are the cell's signal pins (outputs first, as the kit's models),
its function as a continuous assignment from the same Topology function the Liberty's
``function`` is written from, and a specify block whose paths are the Liberty's arcs: one
module path per timing arc, ``+=>`` for positive unate, ``-=>`` for negative unate, ``=>`` for
non-unate, with (rise, fall) delays read from the tt Liberty at the middle point of its table
(middle input slew, middle load). Sequential cells will add their paths (edge-sensitive, e.g.
``(posedge CLK => (Q +: D))``) and timing checks ($setup, $hold, $recovery, $removal, $width)
from their constraint arcs the same way.
"""
from __future__ import annotations

from pathlib import Path

from kanaryflop.tech import sky130 as tech

from . import liberty

ARROW = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def file_name() -> str:
    return f"{tech.LIBRARY}.v"


def _delay(x: float) -> str:
    return f"{float(f'{x:.4g}'):.4g}"


def module(cell: str, c: dict, lib_cell: liberty.Group) -> list[str]:
    ports = [*c["outputs"], *c["inputs"]]
    L = [f"module {cell} ({', '.join(ports)});"]
    L += [f"    output {o};" for o in c["outputs"]]
    L += [f"    input {i};" for i in c["inputs"]]
    L.append("")
    for o in c["outputs"]:
        L.append(f"    assign {o} = {liberty.translate(c['function'][o], liberty.VERILOG_OPS)};")
    L += ["", "    specify"]
    for o in c["outputs"]:
        (pin,) = lib_cell.find("pin", o)
        for t in pin.find("timing"):
            rel = t.attrs["related_pin"].strip('"')
            sense = t.attrs["timing_sense"].strip('"')
            delays = []
            for q in ("cell_rise", "cell_fall"):
                (tab,) = t.find(q)
                _, _, vals = tab.table()
                delays.append(_delay(vals[len(vals) // 2][len(vals[0]) // 2]))
            L.append(f"        ({rel} {ARROW[sense]} {o}) = ({', '.join(delays)});")
    L += ["    endspecify", "endmodule", ""]
    return L


def render(res_tt: dict, liberty_tt_text: str) -> str:
    """``res_tt``: the tt characterisation (pins, functions); delays are read back from the tt
    Liberty text, so the model carries exactly the numbers the Liberty does."""
    lib = liberty.parse(liberty_tt_text)
    L = [f"// {tech.LIBRARY}: behavioural models with specify delays from "
         f"{liberty.file_name('tt')} (middle table point).",
         "// Written by kanaryflop.views.verilog; plain Verilog-2001.",
         "`timescale 1ns / 1ps", ""]
    for cell, c in res_tt["cells"].items():
        (lc,) = lib.find("cell", cell)
        L += module(cell, c, lc)
    return "\n".join(L)


# --- check: models against the Liberty functions ---------------------------------------------------

SETTLE_NS = 10     # each vector is held this long before outputs are sampled


def testbench(cell: str, inputs: list[str], outputs: list[str]) -> str:
    n = len(inputs)
    conns = ", ".join(f".{p}(v[{n - 1 - k}])" for k, p in enumerate(inputs))
    conns += "".join(f", .{o}(o_{o})" for o in outputs)
    outs = ", ".join(f"o_{o}" for o in outputs)
    return f"""`timescale 1ns / 1ps
module tb_{cell};
    reg [{n - 1}:0] v;
    wire {outs};
    integer k;
    {cell} dut ({conns});
    initial begin
        for (k = 0; k < {2 ** n}; k = k + 1) begin
            v = k;
            #{SETTLE_NS};
            $display("VEC %b {' '.join(['%b'] * len(outputs))}", v, {outs});
        end
        $finish;
    end
endmodule
"""


def check_models(verilog_path: Path, liberty_text: str, work: Path) -> dict:
    """Every combinational cell of the Liberty: its Verilog model simulated in Icarus on every
    input vector, each output compared with the Liberty ``function`` evaluated on that vector.
    Returns {"ok", "cells": {cell: {"vectors", "mismatches": [...]}}}."""
    import subprocess

    lib = liberty.parse(liberty_text)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    res, ok = {}, True
    for lc in lib.find("cell"):
        cell = lc.args[0]
        pins = lc.find("pin")
        inputs = [p.args[0] for p in pins if p.attrs.get("direction", "").strip('"') == "input"]
        outs = {p.args[0]: p.attrs["function"].strip('"') for p in pins
                if p.attrs.get("direction", "").strip('"') == "output" and "function" in p.attrs}
        if not outs or lc.find("ff") or lc.find("latch"):
            continue          # sequential cells get sequence tests of their own
        tb = work / f"tb_{cell}.v"
        tb.write_text(testbench(cell, inputs, list(outs)))
        exe = work / f"tb_{cell}.vvp"
        comp = subprocess.run(["iverilog", "-g2001", "-gspecify", "-o", str(exe),
                               str(Path(verilog_path).resolve()), str(tb)],
                              capture_output=True, text=True)
        if comp.returncode:
            res[cell] = {"error": comp.stdout + comp.stderr}
            ok = False
            continue
        sim = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
        lines = [ln.split()[1:] for ln in sim.stdout.splitlines() if ln.startswith("VEC ")]
        bad = []
        for vec, *vals in lines:
            values = {p: int(b) for p, b in zip(inputs, vec)}
            for (o, func), got in zip(outs.items(), vals):
                want = liberty.evaluate_liberty(func, values)
                if got != str(want):
                    bad.append({"inputs": vec, "output": o, "verilog": got, "liberty": want})
        good = len(lines) == 2 ** len(inputs) and not bad and sim.returncode == 0
        ok &= good
        res[cell] = {"vectors": len(lines), "mismatches": bad[:10], "ok": good}
    return {"ok": ok and bool(res), "cells": res}
