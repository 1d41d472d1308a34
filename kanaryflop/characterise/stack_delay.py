"""Delay-equivalent stack factors, from transient runs.

The DC factor k_n = I_1 / I_n (all gates on, full drain bias) over-predicts how much slower a
switching stack is: when one device of a stack turns on, the nodes between it and the rail are
already charged, and the penalty depends on where the switching device sits. Measured on the
extracted OR4 at tt 1.8 V, a pull-up sized with the DC pfet k4 = 4.6 rose 21 % faster than it fell.

So the characteriser also measures, for n = 1..4 and each position p of the switching device
(1 = next to the output, n = next to the rail), the 50 %-50 % delay of an n-stack driving a fixed
load, with the other devices of the stack held on, and reports t(n, p) / t(1). A gate whose input
sits at different positions in parallel chains sees the parallel combination of those factors.
All instances run in one transient of one ngspice session.
"""
from __future__ import annotations

from kanaryflop.characterise.fit import fit_alpha
from kanaryflop.tech import sky130 as tech

W_UM = 0.84          # every stack device
LOAD_F = 5e-15       # fixed load: a few gates' worth
SLEW_S = 30e-12      # input 10-90 % ramp
NMAX = 4


def netlist(device: str, vdd: float) -> tuple[str, list[str]]:
    """Deck body and the .meas names, for one device type at one supply."""
    pol = tech.DEVICES[device][0]
    model = tech.model_name(device)
    l = tech.DEVICES[device][1] / 1000
    on, off = ("0", "vdd") if pol == "p" else ("vdd", "0")
    rail = "vdd" if pol == "p" else "0"
    body = rail
    other = ("sky130_fd_pr__nfet_01v8", "0", "0") if pol == "p" else ("sky130_fd_pr__pfet_01v8", "vdd", "vdd")
    # input: p-stack pulls up when its input falls; n-stack pulls down when its input rises
    v0, v1 = (vdd, 0.0) if pol == "p" else (0.0, vdd)
    lines = [f"Vin_{device} in_{device} 0 pwl(0 {v0} 200p {v0} {200e-12 + SLEW_S / 0.8:.4g} {v1})"]
    meas = []
    for n in range(1, NMAX + 1):
        for p in range(1, n + 1):
            out = f"o_{device}_{n}_{p}"
            nodes = [out] + [f"x_{device}_{n}_{p}_{i}" for i in range(1, n)] + [rail]
            for i in range(n):
                g = f"in_{device}" if i + 1 == p else on
                lines.append(f"XS_{device}_{n}_{p}_{i} {nodes[i]} {g} {nodes[i + 1]} {body} "
                             f"{model} w={W_UM} l={l}")
            # a device of the other type on the same input holds the output at the opposite
            # rail before the edge (the stack and it form a CMOS gate)
            lines.append(f"XR_{device}_{n}_{p} {out} in_{device} {other[1]} {other[2]} "
                         f"{other[0]} w=0.42 l=0.15")
            lines.append(f"C_{device}_{n}_{p} {out} 0 {LOAD_F}")
            edge = "rise" if pol == "p" else "fall"
            inedge = "fall" if pol == "p" else "rise"
            name = f"t_{device}_{n}_{p}"
            meas.append(f"meas tran {name} trig v(in_{device}) val={vdd / 2} {inedge}=1 "
                        f"targ v({out}) val={vdd / 2} {edge}=1")
    return "\n".join(lines), meas


def factors(t: dict[tuple[int, int], float]) -> dict:
    """k(n, p) = t(n, p) / t(1, 1); per n the mean over positions; and the least-squares alpha."""
    t1 = t[(1, 1)]
    per_pos = {n: [t[(n, p)] / t1 for p in range(1, n + 1)] for n in range(1, NMAX + 1)}
    mean = {n: sum(v) / len(v) for n, v in per_pos.items()}
    alpha, residual = fit_alpha({n: mean[n] for n in range(2, NMAX + 1)})
    return {"by_position": {str(n): per_pos[n] for n in range(2, NMAX + 1)},
            **{f"k{n}": mean[n] for n in range(2, NMAX + 1)},
            "alpha": alpha, "residual": residual,
            "conditions": {"w_um": W_UM, "load_f": LOAD_F, "slew_s": SLEW_S}}


def measure(corner: str, vdd: float, devices: list[str], workdir) -> dict:
    """One batch ngspice run with every device's stacks; returns {device: factors(...)}."""
    import re
    import subprocess
    from pathlib import Path

    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    tech.spiceinit(work)
    body, meas = [], []
    for d in devices:
        b, m = netlist(d, vdd)
        body.append(b)
        meas += m
    deck = (f"* delay-equivalent stack factors, {corner} {vdd:g} V\n"
            f".lib {tech.NGSPICE_LIB} {corner}\n.temp {tech.CORNER_TEMPS[corner]}\n"
            f"Vdd vdd 0 {vdd}\n" + "\n".join(body) +
            "\n.tran 1p 2n\n.control\nset num_threads=1\nrun\n" + "\n".join(meas) +
            "\n.endc\n.end\n")
    (work / "stack_delay.cir").write_text(deck)
    from kanaryflop import simlog
    simlog.record("stack_delay")
    p = subprocess.run(["ngspice", "-b", "stack_delay.cir"], cwd=work, capture_output=True,
                       text=True, timeout=600, env={**__import__("os").environ, "OMP_NUM_THREADS": "1"})
    (work / "stack_delay.log").write_text(p.stdout + p.stderr)
    t: dict[str, dict] = {}
    for line in p.stdout.splitlines():
        m = re.match(r"t_(\w+?)_(\d)_(\d)\s*=\s*([-+\d.eE]+)", line.strip())
        if m:
            t.setdefault(m.group(1), {})[(int(m.group(2)), int(m.group(3)))] = float(m.group(4))
    out = {}
    for d in devices:
        need = {(n, q) for n in range(1, NMAX + 1) for q in range(1, n + 1)}
        if set(t.get(d, {})) != need:
            raise RuntimeError(f"stack delay run ({work}) measured {sorted(t.get(d, {}))} of "
                               f"{sorted(need)} for {d}; see stack_delay.log")
        out[d] = factors(t[d])
    return out
