"""Write the block's RTL from the library's cell list (block/views.py) and block/spec.yaml.

kf_block: a BITS-bit, STAGES-stage pipeline register of the library's Razor flip-flops.

    d<i> --> R[0][i] --> (q[0][i] ^ q[0][i+1]) --> R[1][i] --> ... --> q<i>

The library's cells are instantiated by name (synthesis keeps them: every library cell is
dont_use in its Liberty, so nothing else maps onto them and the resizer leaves them as they are);
the logic around them is behavioural RTL that synthesis maps onto the kit's cells. Every Razor
ERR is OR-collected through a tree of the library's OR4 cells; the tree's output drives the
library's sticky error latch's E directly (no gate: a Razor's ERR is 0 while CLK is high, its
compare gated by the clock, issue 16), cleared by clr_b; its output is the port err.
Flip-flops and OR4s take the drives of their family in turn, so every cell and drive in lib/ is
used at least once; a family the generator has no wiring rule for stops it (no library cell is
left out silently).

No delay cells: the SDC's multicycle on the Razors' falling-edge checks (lib/orfs/kanaryflop.sdc)
leaves their hold at the launch cycle's falling edge, and the flow's hold repair pads the
stage-to-stage paths to it (the shadow latch is open while CLK is high: data arriving earlier
would be flagged as an error of the previous cycle).
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from . import spec, views

SPEC = spec.load()
TOP = SPEC["design"]
BITS = 8
STAGES = 2
PERIOD_NS = SPEC["clock"]["period_ns"]
HIGH_NS = SPEC["clock"]["high_ns"]
HANDLED = {"razor_ff", "error_or4", "sticky_error_latch"}


class Netlist:
    def __init__(self):
        self.insts: list[tuple[str, str, dict[str, str]]] = []
        self.wires: list[str] = []
        self.role: dict[str, str] = {}
        self.assigns: list[tuple[str, str]] = []

    def add(self, cell: str, name: str, pins: dict[str, str], role: str = ""):
        self.insts.append((cell, name, pins))
        if role:
            self.role[name] = role
        return name

    def wire(self, name: str) -> str:
        self.wires.append(name)
        return name

    def assign(self, lhs: str, expr: str):
        self.assigns.append((lhs, expr))


def build(cells: list[views.LibCell], bits: int = BITS, stages: int = STAGES):
    if stages < 2:
        raise ValueError("the pipeline needs two stages or more")
    fams = views.by_function(cells)
    unknown = sorted(set(fams) - HANDLED)
    if unknown:
        raise ValueError(f"no wiring rule for library families {unknown}: extend block/netlist.py")
    for need in ("razor_ff", "error_or4", "sticky_error_latch"):
        if need not in fams:
            raise ValueError(f"lib/ has no {need} cell; the block needs one "
                             f"(cells in lib/: {[c.name for c in cells]})")
    razors, or4s, latches = fams["razor_ff"], fams["error_or4"], fams["sticky_error_latch"]
    n = Netlist()
    ins = ["clk", "clr_b"] + [f"d{i}" for i in range(bits)]
    outs = [f"q{i}" for i in range(bits)] + ["err"]

    ff: dict[tuple[int, int], str] = {}
    errs: list[str] = []
    k = 0
    q_prev = [f"d{i}" for i in range(bits)]
    for s in range(stages):
        q_now = []
        for i in range(bits):
            if s == 0:
                d = q_prev[i]
            else:
                d = n.wire(f"s{s}_x{i}")
                n.assign(d, f"{q_prev[i]} ^ {q_prev[(i + 1) % bits]}")
            c = razors[k % len(razors)]
            k += 1
            last = s == stages - 1
            q, e = (f"q{i}" if last else n.wire(f"s{s}_q{i}")), n.wire(f"s{s}_err{i}")
            name = n.add(c.name, f"u_s{s}_ff{i}", {"CLK": "clk", "D": d, "Q": q, "ERR": e},
                         role=f"ff {s} {i}")
            ff[(s, i)] = name
            errs.append(e)
            q_now.append(q)
        q_prev = q_now

    # OR4 tree; drives in turn; the root gets the strongest drive; spare inputs at 0
    level, j, lvl = errs, 0, 0
    while len(level) > 1:
        nxt = []
        groups = [level[g:g + 4] for g in range(0, len(level), 4)]
        for g, grp in enumerate(groups):
            grp = grp + ["1'b0"] * (4 - len(grp))
            root = len(groups) == 1
            c = or4s[-1] if root else or4s[j % len(or4s)]
            j += 0 if root else 1
            x = n.wire("err_any" if root else f"or_l{lvl}_{g}")
            n.add(c.name, f"u_or_l{lvl}_{g}", dict(zip(("A", "B", "C", "D"), grp), X=x),
                  role=f"or4 {lvl} {g}")
            nxt.append(x)
        level, lvl = nxt, lvl + 1
    # the tree's root sets the sticky latch directly: a Razor's ERR is 0 while CLK is high
    err_any = level[0]
    n.add(latches[0].name, "u_errlatch", {"E": err_any, "CLR_B": "clr_b", "ERR": "err"},
          role="latch")
    for m, c in enumerate(latches[1:], 1):      # further latch drives watch the same error
        n.add(c.name, f"u_errlatch{m}", {"E": err_any, "CLR_B": "clr_b",
                                         "ERR": n.wire(f"err_sticky{m}")}, role="latch")

    used = {c for c, _, _ in n.insts}
    missing = [c.name for c in cells if c.name not in used]
    if missing:
        raise ValueError(f"library cells not instantiated: {missing}")
    return n, ins, outs, ff


def verilog(n: Netlist, ins, outs) -> str:
    L = [f"// {TOP}: generated by block/netlist.py from the cells in lib/ -- do not edit",
         f"module {TOP} ({', '.join(ins + outs)});"]
    L += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    L += [f"  wire {w};" for w in n.wires]
    L += [f"  assign {lhs} = {expr};" for lhs, expr in n.assigns]
    for cell, name, pins in n.insts:
        conns = ", ".join(f".{p}({net})" for p, net in pins.items())
        L.append(f"  {cell} {name} ({conns});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def write(out: Path, views_dir: Path = views.LIB, liberty: bool = True, **kw) -> dict:
    cells = views.cells(views_dir, liberty=liberty)
    n, ins, outs, ff = build(cells, **kw)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{TOP}.v").write_text(verilog(n, ins, outs))
    counts: dict[str, int] = {}
    for c, _, _ in n.insts:
        counts[c] = counts.get(c, 0) + 1
    info = {"top": TOP, "bits": kw.get("bits", BITS), "stages": kw.get("stages", STAGES),
            "period_ns": PERIOD_NS, "high_ns": HIGH_NS,
            "inputs": ins, "outputs": outs, "ff": {f"{s},{i}": v for (s, i), v in ff.items()},
            "library_cells": [c.name for c in cells],
            "cell_counts": counts,
            "library_instances": {name: c for c, name, _ in n.insts}}
    (out / f"{TOP}.json").write_text(json.dumps(info, indent=1))
    return info


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--views", type=Path, default=views.LIB)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--no-liberty", action="store_true", help="(development) skip the Liberty check")
    a = ap.parse_args(argv)
    info = write(a.out, a.views, liberty=not a.no_liberty)
    print(json.dumps(info["cell_counts"], indent=1))


if __name__ == "__main__":
    main()
