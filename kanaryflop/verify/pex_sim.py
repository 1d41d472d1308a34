"""Check 4: parasitic extraction (C-only and R+C) simulated in ngspice at tt and ss.

Both extracted netlists are instantiated in one deck per corner, on the kit's corner cut to the
cells' devices (kanaryflop.libchar.models: ~0.3 s to load instead of ~12-20 s; the kit's own
statements, the same numbers: tests/test_liberty_models.py),
driven by the same piecewise-linear inputs. A test is a list of :class:`Vector`: from time ``t``
the inputs hold ``inputs``; just before the next vector starts (``settle`` after ``t`` at the
latest) each output in ``expect`` must be at full swing: >= 0.9*VDD for 1, <= 0.1*VDD for 0.
Combinational cells get every input vector (Topology.evaluate); sequential cells pass their own
sequences (clock edges are inputs like any other).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from kanaryflop import simlog
from kanaryflop.libchar import models
from kanaryflop.tech import sky130 as tech

from .common import CheckResult, LayoutError, Timer, layout_cell, magic, run_tool
from .lvs import add_body_labels

NAME = "pex_sim"
CORNERS = ("tt", "ss")
PERIOD = 2e-9        # one vector per 2 ns
SLEW = 50e-12        # input ramps
C_LOAD = 5e-15       # on every output
HIGH, LOW = 0.9, 0.1  # full swing, fraction of VDD
MODES = ("c", "rc")

_EXTRACT = {
    "c": """\
drc off
gds read {gds}
load {top}
select top cell
extract path {ext}
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p {ext} -o {out}
quit -noprompt
""",
    # R+C route from shared/notes/signoff-tools.md
    "rc": """\
drc off
gds read {gds}
load {top}
select top cell
extract path {ext}
extract all
ext2sim labels on
ext2sim -p {ext}
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p {ext} -o {out}
quit -noprompt
""",
}


@dataclass
class Vector:
    t: float                      # seconds: inputs switch here
    inputs: dict[str, int]
    expect: dict[str, int] = field(default_factory=dict)


def combinational_vectors(topology, period: float = PERIOD) -> list[Vector]:
    """Every input combination, one per period, with the expected outputs."""
    vecs = []
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(topology.inputs))):
        ins = dict(zip(topology.inputs, bits))
        vecs.append(Vector(k * period, ins, topology.evaluate(ins)))
    return vecs


def extract(gds: Path, cell: str, work: Path, mode: str) -> Path:
    d = work / f"ext_{mode}"
    d.mkdir(exist_ok=True)
    out = work / f"{cell}.{mode}.spice"
    script = work / f"extract_{mode}.tcl"
    script.write_text(_EXTRACT[mode].format(gds=gds, top=cell, ext=d, out=out))
    # ext2sim writes its .sim/.nodes into the current directory: run inside d
    magic(script, d, f"extract_{mode}.log")
    if out.exists():
        out.write_text(canonical_netlist(out.read_text()))
    return out


C_DECIMALS = 4


def canonical_netlist(text: str) -> str:
    """The extracted netlist in one order whatever order Magic wrote it in.

    Magic writes the same devices, resistors and capacitors of one layout in a different order
    from run to run (and a capacitor's two nodes either way round); ngspice's matrix follows
    the element order, so the same cell gave Liberty values that differed in the fourth digit
    between two builds. Here the two nodes of every R and C are sorted, the element lines are
    sorted by kind and text, and each kind is renumbered from 0. Magic also sums a few
    capacitances in a varying order (0.15859f in one run, 0.1586f in the next): capacitances
    are written to C_DECIMALS decimals of a fF (0.1 aF)."""
    head, body, tail = [], [], []
    part = head
    for line in text.splitlines():
        if part is head and line.lower().startswith(".subckt"):
            head.append(line)
            part = body
            continue
        if part is body and line.lower().startswith(".ends"):
            part = tail
        if part is body and line[:1].upper() in "XRC" and line.strip():
            kind, *f = line.split()
            if kind[0].upper() in "RC" and len(f) >= 3:
                f[:2] = sorted(f[:2])
            if kind[0].upper() == "C" and len(f) >= 3 and f[2].endswith("f"):
                f[2] = f"{round(float(f[2][:-1]), C_DECIMALS):.{C_DECIMALS}f}f"
            body.append((kind[0].upper(), " ".join(f)))
        elif part is body and line.strip():
            raise ValueError(f"canonical_netlist: unexpected line in the subcircuit: {line!r}")
        elif part is not body:
            part.append(line)
    body.sort()
    count: dict[str, int] = {}
    lines = []
    for kind, rest in body:
        n = count.get(kind, 0)
        count[kind] = n + 1
        lines.append(f"{kind}{n} {rest}")
    return "\n".join(head + lines + tail) + "\n"


def renamed_subckt(netlist: str, cell: str, new: str) -> tuple[str, list[str]]:
    """The extracted subcircuit renamed to ``new``, and its ports."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in the extracted netlist")
    ports = m.group(1).split()
    # Magic marks capacitors to a floating substrate node with a trailing "**FLOATING" remark,
    # which ngspice reads as a parameter: make it a comment
    netlist = re.sub(r"\s+\*\*FLOATING\s*$", "", netlist, flags=re.M)
    netlist = re.sub(rf"^\.subckt\s+{re.escape(cell)}\b", f".subckt {new}", netlist, flags=re.M | re.I)
    netlist = re.sub(rf"^\.ends\s+{re.escape(cell)}\b", f".ends {new}", netlist, flags=re.M | re.I)
    return netlist, ports


def _pwl(values: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in values)


def testbench(cell: str, netlists: dict[str, Path], vectors: list[Vector], inputs: list[str],
              outputs: list[str], corner: str) -> tuple[str, list[tuple[str, str, int, int, float]]]:
    """Deck text and the list of measurements (name, mode, vector index, expected, time)."""
    vdd = tech.CORNER_VDD[corner]
    lines = [f"* {cell} extracted, {corner}",
             models.model_line(corner, [p.read_text() for p in netlists.values()]),
             f".temp {tech.CORNER_TEMPS[corner]:g}",
             ".option gmin=1e-15",
             f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0"]
    end = vectors[-1].t + PERIOD
    for pin in inputs:
        pts = []
        for k, v in enumerate(vectors):
            lvl = vdd * v.inputs[pin]
            prev = vdd * vectors[k - 1].inputs[pin] if k else lvl
            pts += [(v.t, prev), (v.t + SLEW, lvl)] if k else [(0.0, lvl)]
        lines.append(f"Vin_{pin} {pin} 0 PWL({_pwl(pts)})")
    meas = []
    for mode, path in netlists.items():
        sub = f"{cell}__{mode}"
        text, ports = renamed_subckt(path.read_text(), cell, sub)
        absent = [p for p in [*inputs, *outputs, "VPWR", "VGND"] if p not in ports]
        if absent:
            raise ValueError(f"{mode} extraction: pins {absent} are not ports of the netlist")
        lines.append(text)
        conn = []
        for p in ports:
            if p in inputs or p in ("VPWR", "VGND"):
                conn.append(p)
            elif p == "VPB":           # bodies as tied by the taps in a placed row
                conn.append("VPWR")
            elif p == "VNB":
                conn.append("VGND")
            elif p in outputs:
                conn.append(f"{p}_{mode}")
            else:
                conn.append(f"{mode}_nc_{p}")   # extra port: left open, LVS reports it
        lines.append(f"X{mode} {' '.join(conn)} {sub}")
        for o in outputs:
            lines.append(f"Cload_{o}_{mode} {o}_{mode} 0 {C_LOAD:g}")
    for k, v in enumerate(vectors):
        t_chk = (vectors[k + 1].t if k + 1 < len(vectors) else end) - 0.05 * PERIOD
        for o, e in v.expect.items():
            for mode in netlists:
                name = f"m_{mode}_{o}_{k}".lower()
                lines.append(f".meas tran {name} find v({o}_{mode}) at={t_chk:.6g}")
                meas.append((name, mode, k, e, t_chk, o))
    lines += [f".tran 10p {end:.6g}", ".end"]
    return "\n".join(lines) + "\n", meas


MEAS_HEAD = "Measurements for Transient Analysis"
MEAS_LINE = re.compile(r"^(\S+)\s*=\s*(\S+)$")
RUN_END = "Total analysis time"


def parse_measurements(log: str, names: list[str]) -> dict[str, float]:
    """The measurements ngspice printed (its batch-mode output), every one of ``names`` exactly
    once and nothing else; ValueError otherwise. The block under MEAS_HEAD runs to the first
    blank line after its values: each line in it is ``name = number``; the run must have reached
    its analysis time line after it (a truncated log has not)."""
    lines = log.splitlines()
    heads = [i for i, line in enumerate(lines) if line.strip() == MEAS_HEAD]
    if len(heads) != 1:
        raise ValueError(f"ngspice output has {len(heads)} '{MEAS_HEAD}' blocks, not one")
    got: dict[str, float] = {}
    i = heads[0] + 1
    while i < len(lines) and not lines[i].strip():
        i += 1
    while i < len(lines) and lines[i].strip():
        m = MEAS_LINE.match(lines[i].strip())
        try:
            if not m:
                raise ValueError
            name, value = m.group(1).lower(), float(m.group(2))
        except ValueError:
            raise ValueError(f"ngspice output line {i + 1}: not a measurement: "
                             f"{lines[i]!r}") from None
        if name in got:
            raise ValueError(f"ngspice output: measurement {name} printed twice")
        got[name] = value
        i += 1
    if not any(line.strip().startswith(RUN_END) for line in lines[i:]):
        raise ValueError(f"ngspice output ends before '{RUN_END}' (the run did not finish)")
    want = {n.lower() for n in names}
    missing, extra = sorted(want - set(got)), sorted(set(got) - want)
    if missing or extra:
        raise ValueError(f"ngspice measured {len(got)} of {len(want)}: missing {missing[:5]}, "
                         f"unexpected {extra[:5]}")
    return got


def simulate(cell: str, netlists: dict[str, Path], vectors: list[Vector], inputs: list[str],
             outputs: list[str], corner: str, work: Path) -> dict:
    deck, meas = testbench(cell, netlists, vectors, inputs, outputs, corner)
    d = work / corner
    d.mkdir(exist_ok=True)
    tech.spiceinit(d)
    (d / "tb.spice").write_text(deck)
    simlog.record("pex_sim", cell)
    p = run_tool(["ngspice", "-b", "tb.spice"], d, "ngspice.log", env={"OMP_NUM_THREADS": "1"})
    vdd = tech.CORNER_VDD[corner]
    try:
        got = parse_measurements(p.stdout, [m[0] for m in meas])
    except ValueError as e:
        return {"ok": False, "error": f"{corner}: {e} (see {corner}/ngspice.log)",
                "measurements": len(meas), "measured": 0, "failures": [],
                "n_failures": len(meas), "vdd": vdd, "exit": p.returncode}
    fails = []
    for name, mode, k, e, t, o in meas:
        v = got.get(name)
        ok = v is not None and (v >= HIGH * vdd if e else v <= LOW * vdd)
        if not ok:
            fails.append({"extraction": mode, "vector": k, "inputs": vectors[k].inputs,
                          "output": o, "expected": e, "volts": v, "t": t})
    res = {"ok": p.returncode == 0 and bool(meas) and not fails and len(got) == len(meas),
           "measurements": len(meas), "measured": len(got), "failures": fails[:20],
           "n_failures": len(fails), "vdd": vdd, "exit": p.returncode}
    if p.returncode != 0:
        res["error"] = f"{corner}: ngspice exited {p.returncode} (see {corner}/ngspice.log)"
    elif not meas:
        res["error"] = f"{corner}: the vectors expect no output: nothing measured"
    return res


def _census(netlist: Path) -> dict:
    """Devices, resistors and capacitors in an extracted netlist (R+C must have resistors)."""
    n = {"devices": 0, "resistors": 0, "capacitors": 0}
    for line in netlist.read_text().splitlines():
        c = line[:1].upper()
        key = {"X": "devices", "M": "devices", "R": "resistors", "C": "capacitors"}.get(c)
        if key:
            n[key] += 1
    return n


def check(cell: str, gds: Path, topology, work: Path, vectors: list[Vector] | None = None,
          corners=CORNERS) -> CheckResult:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    with Timer() as t:
        try:
            layout_cell(gds, cell)
        except LayoutError as e:
            res = {"error": str(e)}
        else:
            lab = work / f"{cell}.gds"
            add_body_labels(Path(gds).resolve(), cell, lab)
            nets = {m: extract(lab, cell, work, m) for m in MODES}
            missing = [m for m, p in nets.items() if not p.exists()]
            if missing:
                res = {"error": f"extraction wrote no netlist: {missing}"}
            else:
                if vectors is None:
                    vectors = combinational_vectors(topology)
                res = {"vectors": len(vectors),
                       "extracted": {m: _census(p) for m, p in nets.items()}}
                for c in corners:
                    res[c] = simulate(cell, nets, vectors, topology.inputs, topology.outputs, c,
                                      work)
    ok = bool(corners) and "error" not in res and all(res[c]["ok"] for c in corners)
    if ok and not (res["extracted"]["rc"]["resistors"] and res["extracted"]["c"]["capacitors"]):
        ok, res["error"] = False, f"parasitics missing from the extraction: {res['extracted']}"
    summ = res.get("error") or "; ".join(
        res[c].get("error") or
        f"{c}: {res[c]['measurements'] - res[c]['n_failures']}/{res[c]['measurements']} full swing"
        for c in corners)
    return CheckResult(NAME, ok, t.seconds, summ, res)
