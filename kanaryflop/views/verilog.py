"""Behavioural Verilog (plain Verilog-2001, no `ifdef) of every cell: lib/kanaryflop.v.

Per cell a module whose ports are the cell's signal pins (outputs first, as the kit's models),
its function as a continuous assignment from the same Topology function the Liberty's
``function`` is written from, and a specify block whose paths are the Liberty's arcs: one
module path per timing arc, ``+=>`` for positive unate, ``-=>`` for negative unate, ``=>`` for
non-unate, with (rise, fall) delays read from the tt Liberty at the middle point of its table
(middle input slew, middle load).

Sequential cells (the families of :mod:`kanaryflop.schematic.behaviour`) get a behavioural
module of registers and latches with the same semantics as the reference model, and a specify
block written from whatever sequential groups the tt Liberty has for the cell (standard
Liberty ``timing()`` groups):

  output pin, timing_type rising_edge / falling_edge   (posedge|negedge REL => (OUT +: D));
                                                       ERR, neither D nor its inverse, (... => (ERR : D))
  output pin, timing_type clear / preset               (negedge|posedge REL => (OUT +: REL))
  output pin, combinational (or no timing_type)        (REL +=> OUT), as for combinational cells
  input pin, setup_rising / setup_falling              $setup(posedge|negedge PIN, posedge|negedge REL, v)
  input pin, hold_rising / hold_falling                $hold(posedge|negedge REL, posedge|negedge PIN, v)
  input pin, recovery_rising / _falling                $recovery(posedge|negedge PIN, edge REL, v)
  input pin, removal_rising / _falling                 $removal(posedge|negedge PIN, edge REL, v)
  clock pin, min_pulse_width (or min_pulse_width_high / _low attributes)  $width(posedge|negedge PIN, v)

A one-edge arc (the Razor's ERR: falling_edge with cell_rise only, the flag; rising_edge with
cell_fall only, the clear) gets its one delay, which Verilog applies to every transition of the
path; the model's ERR only rises after CLK falls and only falls after it rises.

A constraint's rise_constraint gives the check on the constrained pin's rising edge, its
fall_constraint the falling one (min_pulse_width: rise = high pulse, fall = low pulse); values
are the middle table point. A negative setup or hold limit (which $setup/$hold cannot carry) is
written as a comment: the other check of the pair already covers its interval. A check the
Liberty does not have is not written. The detection window's pair is setup_falling/hold_falling
against the falling CLK edge (README, "Detection window").

Internal delays of the transition detector (window) and the canary (canary_delay) are module
parameters in ns, from the cell's timing parameters (the characterisation's ``timing`` entry,
else the family's Topology).
"""
from __future__ import annotations

from pathlib import Path

from kanaryflop.tech import sky130 as tech

from kanaryflop.schematic import behaviour

from . import liberty

ARROW = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def file_name() -> str:
    return f"{tech.LIBRARY}.v"


def _delay(x: float) -> str:
    return f"{float(f'{x:.4g}'):.4g}"


def module_ports(inputs, outputs) -> list[str]:
    """A model's module ports from the cell's declared pins (its Topology's inputs and outputs,
    each in the declared order): outputs first, as the kit's models; no supply pins."""
    return [*outputs, *inputs]


def module(cell: str, c: dict, lib_cell: liberty.Group) -> list[str]:
    L = [f"module {cell} ({', '.join(module_ports(c['inputs'], c['outputs']))});"]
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
    L = _header()
    for cell, c in res_tt["cells"].items():
        (lc,) = lib.find("cell", cell)
        fam = sequential_family(cell, c)
        if fam:
            fm = behaviour.family(fam)
            if list(c["inputs"]) != list(fm.inputs) or list(c["outputs"]) != list(fm.outputs):
                raise ValueError(f"{cell}: pins {c['inputs']} -> {c['outputs']} are not the "
                                 f"{fam} pins {list(fm.inputs)} -> {list(fm.outputs)}")
            tm = cell_timing(cell, c) if fm.params else {}
            L += sequential_module(cell, fam, tm, lc)
        else:
            L += module(cell, c, lc)
    return "\n".join(L)


def _header() -> list[str]:
    return [f"// {tech.LIBRARY}: behavioural models with specify delays from "
            f"{liberty.file_name('tt')} (middle table point).",
            "// Written by kanaryflop.views.verilog; plain Verilog-2001.",
            "`timescale 1ns / 1ps", ""]


def render_standalone(cells: list[tuple[str, str, dict | None]],
                      liberty_tt_text: str | None = None) -> str:
    """A model file for sequential cells [(cell, family, timing)], with specify blocks from the
    Liberty where it has the cell and none otherwise (the functional part alone: a family whose
    Liberty is not written yet)."""
    lib = liberty.parse(liberty_tt_text) if liberty_tt_text else None
    L = _header()
    for cell, fam, timing in cells:
        lcs = lib.find("cell", cell) if lib else []
        L += sequential_module(cell, fam, timing, lcs[0] if lcs else None)
    return "\n".join(L)


# --- sequential cells ------------------------------------------------------------------------------

# family -> (Verilog timing parameters: (name, timing key)), body)
SEQ_BODIES = {
    "razor_ff": ((), """\
    reg q, s;                            // main flip-flop, shadow latch
    always @(posedge CLK) q <= D;
    always @(CLK or D) if (CLK) s <= D;
    assign Q = q;
    assign ERR = ~CLK & (q ^ s);         // held low while CLK = 1 (compare gated by the clock)"""),
    "razor_ff_reset": ((), """\
    reg q, s;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q <= 1'b0; else q <= D;
    always @(CLK or D or RESET_B)
        if (!RESET_B) s <= 1'b0; else if (CLK) s <= D;
    assign Q = q;
    assign ERR = ~CLK & (q ^ s);"""),
    "transition_detector_ff": ((("WINDOW", "window"),), """\
    reg q, s, ckd;                       // ckd: CLK through the window delay chain
    wire win = CLK & ~ckd;               // detection window after each rising edge
    always @(CLK) ckd <= #(WINDOW) CLK;
    always @(posedge CLK) q <= D;
    always @(win or D) if (win) s <= D;
    assign Q = q;
    assign ERR = q ^ s;"""),
    "double_sampling_ff": ((), """\
    reg q, s;
    always @(posedge CLK) q <= D;
    always @(posedge CLKD) s <= D;
    assign Q = q;
    assign ERR = q ^ s;"""),
    "canary_ff": ((("CANARY_DELAY", "canary_delay"),), """\
    reg q, c, dd;                        // dd: D through the canary delay
    always @(D) dd <= #(CANARY_DELAY) D;
    always @(posedge CLK) begin
        q <= D;
        c <= dd;
    end
    assign Q = q;
    assign ERR = q ^ c;"""),
    "sticky_error_latch": ((), """\
    reg e;
    always @(E or CLR_B)
        if (!CLR_B) e <= 1'b0; else if (E) e <= 1'b1;
    assign ERR = e;"""),
}


def sequential_family(cell: str, c: dict | None = None, lib_cell=None) -> str | None:
    """The family of a sequential cell: the characterisation's ``sequential`` entry, else the
    cell's name; None for a combinational cell. A cell the Liberty marks sequential (ff/latch
    group) without a known family is an error."""
    fam = (c or {}).get("sequential") or behaviour.family_of_cell(cell)
    if fam:
        behaviour.family(fam)
        return fam
    if lib_cell is not None and (lib_cell.find("ff") or lib_cell.find("latch")):
        raise ValueError(f"{cell}: sequential in the Liberty, but no reference model family")
    return None


def cell_timing(cell: str, c: dict | None = None) -> dict:
    """The cell's internal timing parameters (s): the characterisation's ``timing`` entry, else
    its Topology's (a registered family); {} when neither has them."""
    if c and c.get("timing"):
        return dict(c["timing"])
    from kanaryflop import library
    try:
        library.find(cell)
    except KeyError:
        return {}
    return dict(getattr(library.topology(cell), "timing", {}) or {})


def _mid(g: liberty.Group) -> float:
    """The middle point of a table (scalar, 1-D or 2-D)."""
    rows = [[float(x) for x in r.replace("\\", "").split(",") if x.strip()]
            for r in g.complex["values"][0]]
    return rows[len(rows) // 2][len(rows[0]) // 2]


def _edge_path_polarity(t: liberty.Group, out: str) -> str:
    sense = t.attrs.get("timing_sense", "").strip('"')
    if sense == "positive_unate":
        return "+:"
    if sense == "negative_unate":
        return "-:"
    return "+:" if out == "Q" else ":"


def _delays(t: liberty.Group) -> str:
    ds = [_delay(_mid(t.find(q)[0])) for q in ("cell_rise", "cell_fall") if t.find(q)]
    if not ds:
        raise ValueError(f"timing group related to {t.attrs.get('related_pin')}: no cell_rise "
                         f"or cell_fall table")
    return ", ".join(ds)


CHECKS = {  # timing_type -> (system task, related-pin edge, constrained pin is the first argument)
    "setup_rising": ("$setup", "posedge", True), "setup_falling": ("$setup", "negedge", True),
    "hold_rising": ("$hold", "posedge", False), "hold_falling": ("$hold", "negedge", False),
    "recovery_rising": ("$recovery", "posedge", True),
    "recovery_falling": ("$recovery", "negedge", True),
    "removal_rising": ("$removal", "posedge", True),
    "removal_falling": ("$removal", "negedge", True),
}


def sequential_specify(cell: str, fam: str, lib_cell) -> list[str]:
    """Specify lines (paths, then timing checks) from the cell's Liberty groups."""
    fm = behaviour.family(fam)
    data = "D" if "D" in fm.inputs else None
    paths, checks = [], []
    for pin in lib_cell.find("pin"):
        name = pin.args[0]
        direction = pin.attrs.get("direction", "").strip('"')
        for t in pin.find("timing"):
            rel = t.attrs["related_pin"].strip('"')
            typ = t.attrs.get("timing_type", "combinational").strip('"')
            if direction == "output":
                if typ in ("rising_edge", "falling_edge"):
                    edge = "posedge" if typ == "rising_edge" else "negedge"
                    src = data or rel
                    paths.append(f"        ({edge} {rel} => ({name} "
                                 f"{_edge_path_polarity(t, name)} {src})) = ({_delays(t)});")
                elif typ in ("clear", "preset"):
                    sense = t.attrs.get("timing_sense", "positive_unate").strip('"')
                    rises = typ == "preset"
                    edge = "posedge" if rises == (sense == "positive_unate") else "negedge"
                    paths.append(f"        ({edge} {rel} => ({name} +: {rel})) = ({_delays(t)});")
                elif typ == "combinational":
                    sense = t.attrs.get("timing_sense", "non_unate").strip('"')
                    paths.append(f"        ({rel} {ARROW[sense]} {name}) = ({_delays(t)});")
                else:
                    raise ValueError(f"{cell}: no Verilog form for output timing_type {typ}")
            elif typ == "min_pulse_width":
                for q, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if t.find(q):
                        checks.append(_limit(cell, "$width", f"{edge} {name}", None,
                                             _mid(t.find(q)[0]), typ))
            elif typ in CHECKS:
                task, clk_edge, data_first = CHECKS[typ]
                for q, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if not t.find(q):
                        continue
                    a, b = f"{edge} {name}", f"{clk_edge} {rel}"
                    if not data_first:
                        a, b = b, a
                    checks.append(_limit(cell, task, a, b, _mid(t.find(q)[0]), typ))
            else:
                raise ValueError(f"{cell}: no Verilog form for pin {name} timing_type {typ}")
        for attr, edge in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
            if attr in pin.attrs:
                checks.append(_limit(cell, "$width", f"{edge} {name}", None,
                                     float(pin.attrs[attr].strip('"')), attr))
    return paths + checks


def _limit(cell, task, a, b, value, what) -> str:
    args = a if b is None else f"{a}, {b}"
    if value < 0:
        return (f"        // {what} ({args}): {_delay(value)} ns, negative: no {task} limit "
                f"(the interval is inside its pair's check)")
    return f"        {task}({args}, {_delay(value)});"


def sequential_module(cell: str, fam: str, timing: dict | None, lib_cell=None) -> list[str]:
    """The behavioural module of a sequential cell; its specify block from ``lib_cell`` (the tt
    Liberty's cell group) when given."""
    fm = behaviour.family(fam)
    params, body = SEQ_BODIES[fam]
    timing = timing or {}
    missing = [key for _, key in params if key not in timing]
    if missing:
        raise ValueError(f"{cell}: the {fam} model needs the cell's timing parameters {missing}")
    L = [f"// {fam} (reference: kanaryflop.schematic.behaviour)",
         f"module {cell} ({', '.join(module_ports(fm.inputs, fm.outputs))});"]
    L += [f"    output {o};" for o in fm.outputs]
    L += [f"    input {i};" for i in fm.inputs]
    L += [f"    parameter {name} = {timing[key] * 1e9:.6g};   // ns" for name, key in params]
    L += ["", body]
    spec = sequential_specify(cell, fam, lib_cell) if lib_cell is not None else []
    if spec:
        L += ["", "    specify", *spec, "    endspecify"]
    L += ["endmodule", ""]
    return L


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


def check_models(verilog_path: Path, liberty_text: str, work: Path,
                 timing: dict[str, dict] | None = None, seed: int = 1) -> dict:
    """Every cell of the Liberty: a combinational cell's Verilog model simulated in Icarus on
    every input vector, each output compared with the Liberty ``function`` on that vector; a
    sequential cell's model on a seeded random sequence, compared with its family's reference
    model (:func:`check_sequential`). ``timing``: per cell, its internal timing parameters
    (default: :func:`cell_timing`, else the model's own parameters).
    Returns {"ok", "cells": {cell: {"vectors", "mismatches": [...], "ok", ...}}}."""
    import subprocess

    lib = liberty.parse(liberty_text)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    res, ok = {}, True
    for lc in lib.find("cell"):
        cell = lc.args[0]
        fam = sequential_family(cell, None, lc)
        if fam:
            tm = (timing or {}).get(cell)
            source = "argument"
            if tm is None and not behaviour.family(fam).params:
                tm, source = {}, "none needed"
            elif tm is None:
                tm, source = cell_timing(cell), "topology"
                if not tm:
                    # nothing independent of the model: its own parameters (the check is then
                    # of the function, not of the parameter values)
                    tm, source = model_timing(Path(verilog_path), cell), "verilog parameters"
            r = check_sequential(Path(verilog_path), cell, fam, tm, work / cell, seed)
            r["timing_source"] = source
            res[cell] = r
            ok &= r["ok"]
            continue
        pins = lc.find("pin")
        inputs = [p.args[0] for p in pins if p.attrs.get("direction", "").strip('"') == "input"]
        outs = {p.args[0]: p.attrs["function"].strip('"') for p in pins
                if p.attrs.get("direction", "").strip('"') == "output" and "function" in p.attrs}
        if not outs:
            res[cell] = {"error": "no output function and no sequential family", "ok": False}
            ok = False
            continue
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


# --- check: sequential models against the reference models -----------------------------------------

SEQ_EVENTS = 400          # input changes per random sequence
SEQ_SETTLE_PS = 2000      # outputs are compared only after at least this long without a change


def model_timing(verilog_path: Path, cell: str) -> dict:
    """The timing parameters a sequential cell's module carries (s)."""
    import re
    text = Path(verilog_path).read_text()
    start = text.index(f"module {cell} ")
    body = text[start:text.index("endmodule", start)]
    fam = sequential_family(cell)
    out = {}
    for name, key in SEQ_BODIES[fam][0]:
        m = re.search(rf"parameter {name} = ([-+0-9.eE]+);", body)
        if m:
            out[key] = float(m.group(1)) * 1e-9
    return out


def sequence_testbench(cell: str, fam: str, events, samples) -> str:
    fm = behaviour.family(fam)
    conns = ", ".join(f".{p}({p})" for p in [*fm.outputs, *fm.inputs])
    outs = ", ".join(fm.outputs)
    L = ["`timescale 1ns / 1ps", f"module tb_{cell};",
         f"    reg {', '.join(fm.inputs)};", f"    wire {outs};",
         f"    {cell} dut ({conns});", "    initial begin"]
    ev = dict(events)
    sample_set = set(samples)
    now, k = 0, 0
    for t in sorted(set(ev) | set(samples)):
        if t > now:
            L.append(f"        #{(t - now) / 1000:.3f};")
            now = t
        if t in sample_set:
            L.append(f'        $display("S {k} {" ".join(["%b"] * len(fm.outputs))}", {outs});')
            k += 1
        if t in ev:
            L.append("        " + " ".join(f"{p} = 1'b{v};" for p, v in ev[t].items()))
    L += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(L)


def check_sequential(verilog_path: Path, cell: str, fam: str, timing: dict | None, work: Path,
                     seed: int = 1, n: int = SEQ_EVENTS) -> dict:
    """The cell's Verilog model (with its specify block, -gspecify) on a seeded random sequence
    of ``n`` input changes, against the family's reference model at every sample where the
    reference defines the output. Passes only with no mismatch, every sample read back, and
    each output compared at both 0 and 1."""
    import subprocess

    fm = behaviour.family(fam)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    events, samples = behaviour.random_events(fam, seed, n, timing, SEQ_SETTLE_PS)
    want = behaviour.reference_samples(fam, events, samples, timing)
    tb = work / f"tb_{cell}.v"
    tb.write_text(sequence_testbench(cell, fam, events, samples))
    exe = work / f"tb_{cell}.vvp"
    comp = subprocess.run(["iverilog", "-g2001", "-gspecify", "-o", str(exe),
                           str(Path(verilog_path).resolve()), str(tb)],
                          capture_output=True, text=True)
    if comp.returncode:
        return {"ok": False, "error": comp.stdout + comp.stderr}
    sim = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    got = {}
    for ln in sim.stdout.splitlines():
        if ln.startswith("S "):
            k, *vals = ln.split()[1:]
            got[int(k)] = dict(zip(fm.outputs, vals))
    bad, checked = [], {o: {0: 0, 1: 0} for o in fm.outputs}
    for k, (t, ref) in enumerate(zip(samples, want)):
        for o in fm.outputs:
            if ref[o] is None:
                continue
            checked[o][ref[o]] += 1
            v = got.get(k, {}).get(o)
            if v != str(ref[o]):
                bad.append({"t_ps": t, "output": o, "verilog": v, "reference": ref[o]})
    both = all(c[0] and c[1] for c in checked.values())
    good = (sim.returncode == 0 and len(got) == len(samples) and not bad and both)
    return {"ok": good, "family": fam, "seed": seed, "events": len(events),
            "vectors": len(samples), "checked": {o: dict(c) for o, c in checked.items()},
            "n_mismatches": len(bad), "mismatches": bad[:10],
            **({} if both else {"error": "an output was not compared at both values"})}
