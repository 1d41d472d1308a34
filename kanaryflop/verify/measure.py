"""Delay and rise/fall balance bench on R+C-extracted layouts, ours next to the kit's.

For one cell, Magic extracts R+C parasitics from its GDS (``pex_sim.extract``, mode ``rc``) and
one ngspice run (tt models from ``tech.NGSPICE_LIB``, cut to the cell's devices by
kanaryflop.libchar.models, 1.8 V, 25 C) measures, for every input pin
with the other inputs held at the non-controlling 0:

* 50 %-50 % delays from the pin to the output X (rise and fall) and to the internal NOR output Y
  (the node that drives the inverter gates; found in the extracted netlist and brought out as an
  extra port of the subcircuit), and from Y to X (the inverter stage on its own);
* X's 10 %-90 % rise and fall transitions;
* the pin's input capacitance, from the charge its source delivers over a whole input edge
  (C = |Q| / VDD, mean of the rising and falling edge: gate, wiring and Miller charge, which is
  what a driver sees).

Input edges are linear ramps with a 10 %-90 % slew of ``SLEW_10_90`` (50 ps). The load on X
scales with drive: ``LOAD_PER_DRIVE`` (4 fF) times the drive strength (X1: 4 fF, X2: 8 fF), the
same for the kit cell of matching drive.

Rise/fall mismatch = |t_rise - t_fall| / mean(t_rise, t_fall). The cell figure is the worst pin.
The tolerance the library commits to is ``tech.BALANCE_TOL`` and applies to the cell output X:
see ``BALANCE_NODE``.

``kanaryflop measure [cells] [--kit]`` writes reports/measure/<cell>.json and reports/compare.md.
The OR4s sized with the textbook stack factor (reports/measure/<cell>__naive.json) are measured
by a copy of the package with tests/faults/naive_stack.patch applied (``make naive-stack``,
tests/naive_stack.py), never by a switch here.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kanaryflop import simlog
from kanaryflop.libchar import models
from kanaryflop.paths import report_path
from kanaryflop.tech import sky130 as tech

from . import balance
from .common import BUILD, CELLS_DIR, ROOT, run_tool
from .lvs import add_body_labels
from .pex_sim import extract, renamed_subckt

CORNER = "tt"
VDD = tech.CORNER_VDD[CORNER]          # 1.8 V
TEMP = tech.CORNER_TEMPS[CORNER]       # 25 C
SLEW_10_90 = 50e-12                    # input slew, 10 %-90 %
RAMP = SLEW_10_90 / 0.8                # the linear ramp's 0-100 % time
LOAD_PER_DRIVE = 4e-15                 # load on X per unit of drive (X1 4 fF, X2 8 fF)
T_RISE, T_FALL, T_END = 0.2e-9, 2.2e-9, 4.2e-9
STEP = 1e-12
MODE = "rc"
# The balance the library commits to is measured at the cell output X (what a user of the cell
# sees); the NOR-stage figures at Y are reported too.
BALANCE_NODE = "X"

WORK = BUILD / "measure"
REPORTS = ROOT / "reports" / "measure"
COMPARE = ROOT / "reports" / "compare.md"
INPUTS = ["A", "B", "C", "D"]
KIT_PREFIX = f"{tech.KIT_LIB}__"
OUR_PREFIX = f"{tech.LIBRARY}__"
BOUNDARY = {"ours": (235, 4), "kit": (236, 0)}   # prBoundary / the kit's boundary layer


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def drive_of(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    if not m:
        raise ValueError(f"{cell}: no drive suffix _<n>")
    return int(m.group(1))


def kit_counterpart(cell: str) -> str:
    return KIT_PREFIX + cell[len(OUR_PREFIX):] if cell.startswith(OUR_PREFIX) else cell


# --- layout preparation ------------------------------------------------------------------------

def boundary_area(gds: Path, cell: str, layer: tuple[int, int]) -> tuple[float, float]:
    """Width and height (um) of the cell's boundary rectangle."""
    import gdstk
    top = {c.name: c for c in gdstk.read_gds(str(gds), unit=1e-6).cells}[cell]
    polys = top.get_polygons(layer=layer[0], datatype=layer[1])
    if not polys:
        raise ValueError(f"{gds}: {cell} has no boundary on {layer}")
    (x0, y0), (x1, y1) = polys[0].bounding_box()
    return round(x1 - x0, 4), round(y1 - y0, 4)


def kit_gds(cell: str, out: Path) -> Path:
    """Copy one cell (and whatever it instantiates) out of the kit GDS, into build/."""
    import gdstk
    lib = gdstk.read_gds(str(tech.KIT_GDS), unit=1e-6)
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise KeyError(f"no {cell} in {tech.KIT_GDS}")
    new = gdstk.Library(unit=1e-6, precision=1e-9)
    top = cells[cell]
    new.add(top, *top.dependencies(True))
    new.write_gds(str(out))
    return out


def source(cell: str, cells_dir: Path | None = None) -> tuple[Path, str]:
    """(GDS, kind) for a cell; builds ours if not built yet."""
    if cell.startswith(KIT_PREFIX):
        return tech.KIT_GDS, "kit"
    base = Path(cells_dir) if cells_dir else CELLS_DIR
    gds = base / cell / f"{cell}.gds"
    if not gds.exists():
        from kanaryflop import library
        log(f"measure: building {cell} into {base / cell}")
        library.build_cell(cell, base / cell)
    return gds, "ours"


# --- netlist ------------------------------------------------------------------------------------



_DEV = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)", re.M | re.I)


def _base(node: str) -> str:
    """R+C extraction splits a net into sub-nodes ``net.n1``, ``net.t3``...; the net's name."""
    return re.sub(r"\.[a-z]+\d+$", "", node, flags=re.I)


def find_stage_node(netlist: str, out: str = "X") -> str:
    """The net that drives the output inverter: the gate of every transistor with a
    source/drain on ``out`` and the other on a supply. Returns the gate's node as written
    (a sub-node of that net in R+C netlists)."""
    gates = {}
    for d, g, s, _b, _m in _DEV.findall(netlist):
        ends = {_base(d), _base(s)}
        if out in ends and ends & {"VPWR", "VGND"}:
            gates.setdefault(_base(g), g)
    if len(gates) != 1:
        raise ValueError(f"expected one net driving the {out} inverter, found {sorted(gates)}")
    return next(iter(gates.values()))


def bench(cell: str, netlist_path: Path, drive: int) -> tuple[str, float, str]:
    """One deck: an instance per input pin. Returns (deck, load, Y node name)."""
    text = netlist_path.read_text()
    sub = f"{cell}__{MODE}"
    body, ports = renamed_subckt(text, cell, sub)
    ynode = find_stage_node(body)
    # bring the stage node out as an extra port
    body = re.sub(rf"^(\.subckt\s+{re.escape(sub)}\b.*)$", lambda m: m.group(1) + f" {ynode}",
                  body, count=1, flags=re.M | re.I)
    missing = [p for p in INPUTS + ["X", "VPWR", "VGND"] if p not in ports]
    if missing:
        raise ValueError(f"{cell}: extracted subckt lacks ports {missing} (has {ports})")
    load = LOAD_PER_DRIVE * drive
    h, l10, l90 = VDD / 2, 0.1 * VDD, 0.9 * VDD
    pwl = (f"PWL(0 0 {T_RISE:.4g} 0 {T_RISE + RAMP:.4g} {VDD} {T_FALL:.4g} {VDD} "
           f"{T_FALL + RAMP:.4g} 0)")
    lines = [f"* {cell}: R+C extracted, {CORNER} {VDD} V {TEMP:g} C; slew {SLEW_10_90:g} (10-90), "
             f"load {load:g}",
             models.model_line(CORNER, [body]), f".temp {TEMP:g}",
             f"Vvpwr VPWR 0 {VDD}", "Vvgnd VGND 0 0", body]
    meas = []
    for p in INPUTS:
        k = p.lower()
        lines.append(f"Vin_{k} in_{k} 0 {pwl}")
        conn = []
        for port in ports:
            if port == p:
                conn.append(f"in_{k}")
            elif port in INPUTS:
                conn.append("VGND")                    # non-controlling value 0
            elif port in ("VPWR", "VPB"):
                conn.append("VPWR")
            elif port in ("VGND", "VNB"):
                conn.append("VGND")
            elif port == "X":
                conn.append(f"x_{k}")
            else:
                conn.append(f"nc_{k}_{port}")
        conn.append(f"y_{k}")
        lines.append(f"X{k} {' '.join(conn)} {sub}")
        lines.append(f"Cload_{k} x_{k} 0 {load:g}")
        i, x, y = f"v(in_{k})", f"v(x_{k})", f"v(y_{k})"
        meas += [
            f"xr_{k} trig {i} val={h} rise=1 targ {x} val={h} rise=1",
            f"xf_{k} trig {i} val={h} fall=1 targ {x} val={h} fall=1",
            f"yf_{k} trig {i} val={h} rise=1 targ {y} val={h} fall=1",
            f"yr_{k} trig {i} val={h} fall=1 targ {y} val={h} rise=1",
            f"ixr_{k} trig {y} val={h} fall=1 targ {x} val={h} rise=1",
            f"ixf_{k} trig {y} val={h} rise=1 targ {x} val={h} fall=1",
            f"tr_{k} trig {x} val={l10} rise=1 targ {x} val={l90} rise=1",
            f"tf_{k} trig {x} val={l90} fall=1 targ {x} val={l10} fall=1",
            f"qr_{k} integ i(Vin_{k}) from={T_RISE - 0.05e-9:.4g} to={T_FALL - 0.1e-9:.4g}",
            f"qf_{k} integ i(Vin_{k}) from={T_FALL - 0.05e-9:.4g} to={T_END - 0.1e-9:.4g}",
        ]
    lines += [f".meas tran {m}" for m in meas]
    lines += [f".tran {STEP:g} {T_END:.4g}", ".end"]
    return "\n".join(lines) + "\n", load, ynode


def mismatch(a: float, b: float) -> float:
    return abs(a - b) / ((a + b) / 2)


def simulate(cell: str, netlist: Path, drive: int, work: Path) -> dict:
    deck, load, ynode = bench(cell, netlist, drive)
    d = work / "sim"
    d.mkdir(exist_ok=True)
    tech.spiceinit(d)
    (d / "tb.spice").write_text(deck)
    t0 = time.perf_counter()
    simlog.record("measure", cell)
    p = run_tool(["ngspice", "-b", "tb.spice"], d, "ngspice.log", timeout=300,
                 env={"OMP_NUM_THREADS": "1"})
    secs = time.perf_counter() - t0
    got = {m.group(1).lower(): float(m.group(2))
           for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
    pins = {}
    for pin in INPUTS:
        k = pin.lower()
        need = [f"{n}_{k}" for n in ("xr", "xf", "yr", "yf", "ixr", "ixf", "tr", "tf", "qr", "qf")]
        lost = [n for n in need if n not in got]
        if p.returncode or lost:
            raise RuntimeError(f"{cell}: ngspice exit {p.returncode}, missing {lost}; see "
                               f"{d / 'ngspice.log'}")
        v = {n.split("_")[0]: got[n] for n in need}
        ps = lambda s: round(s * 1e12, 2)
        pins[pin] = {
            "delay_rise_ps": ps(v["xr"]), "delay_fall_ps": ps(v["xf"]),
            "trans_rise_ps": ps(v["tr"]), "trans_fall_ps": ps(v["tf"]),
            "mismatch_X": round(mismatch(v["xr"], v["xf"]), 4),
            "nor_Y_rise_ps": ps(v["yr"]), "nor_Y_fall_ps": ps(v["yf"]),
            "mismatch_Y": round(mismatch(v["yr"], v["yf"]), 4),
            "inv_rise_ps": ps(v["ixr"]), "inv_fall_ps": ps(v["ixf"]),
            "mismatch_inv": round(mismatch(v["ixr"], v["ixf"]), 4),
            "cin_rise_fF": round(abs(v["qr"]) / VDD * 1e15, 3),
            "cin_fall_fF": round(abs(v["qf"]) / VDD * 1e15, 3),
        }
        pins[pin]["cin_fF"] = round((pins[pin]["cin_rise_fF"] + pins[pin]["cin_fall_fF"]) / 2, 3)
    return {"pins": pins, "load_fF": round(load * 1e15, 3), "stage_node": ynode,
            "sim_seconds": round(secs, 1)}


def measure_cell(cell: str, cells_dir: Path | None = None, work_base: Path = WORK) -> dict:
    """Extract and simulate one cell; returns the report dict."""
    tol = balance.tolerance()                    # before any run: no figure without its verdict
    src, kind = source(cell, cells_dir)
    work = Path(work_base).resolve() / cell
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    gds = work / f"{cell}.gds"
    if kind == "kit":
        kit_gds(cell, gds)
    else:
        add_body_labels(Path(src).resolve(), cell, gds)
    w, h = boundary_area(gds, cell, BOUNDARY["kit" if kind == "kit" else "ours"])
    net = extract(gds, cell, work, MODE)
    if not net.exists():
        raise RuntimeError(f"{cell}: Magic wrote no {net}; see {work / 'ext_' + MODE}")
    res = simulate(cell, net, drive_of(cell), work)
    pins = res["pins"]
    worst_x = max(pins, key=lambda p: pins[p]["mismatch_X"])
    worst_y = max(pins, key=lambda p: pins[p]["mismatch_Y"])
    out = {
        "cell": cell, "kind": kind, "source_gds": report_path(src),
        "conditions": {"corner": CORNER, "vdd": VDD, "temp_c": TEMP, "models": report_path(tech.NGSPICE_LIB),
                       "extraction": "magic R+C (extresist)", "input_slew_10_90_ps": SLEW_10_90 * 1e12,
                       "load_fF": res["load_fF"], "delay_thresholds": "50%-50%",
                       "transition_thresholds": "10%-90%",
                       "other_inputs": 0},
        "width_um": w, "height_um": h, "area_um2": round(w * h, 4),
        "stage_node": res["stage_node"],
        "pins": pins,
        "mismatch_X": pins[worst_x]["mismatch_X"], "worst_pin_X": worst_x,
        "mismatch_Y": pins[worst_y]["mismatch_Y"], "worst_pin_Y": worst_y,
        "balance_node": BALANCE_NODE,
        "mismatch": pins[worst_x if BALANCE_NODE == "X" else worst_y][f"mismatch_{BALANCE_NODE}"],
        "cin_max_fF": max(p["cin_fF"] for p in pins.values()),
        "balance_tol": tol,
    }
    out["balanced"] = out["mismatch"] <= tol
    return out


# --- reports ------------------------------------------------------------------------------------

def report_name(r: dict) -> str:
    return r["cell"]


def compare_md(results: list[dict], command: str, errors: dict | None = None) -> str:
    tol = balance.tolerance()
    c = results[0]["conditions"]
    out = [
        "# OR4: ours next to the kit's", "",
        f"Produced by `{command}` (kanaryflop.verify.measure).", "",
        f"Conditions: {c['corner']} models ({Path(c['models']).name}), {c['vdd']} V, {c['temp_c']:g} C; "
        f"Magic R+C extraction (extresist) of each cell's own GDS; input ramp "
        f"{c['input_slew_10_90_ps']:g} ps 10-90 %, other inputs at 0; load on X 4 fF per unit of "
        "drive (X1 4 fF, X2 8 fF, same for the kit cell of matching drive). Delays 50 %-50 %, "
        "transitions 10 %-90 %; input cap = |charge from the pin's source over an edge| / VDD, "
        "mean of rise and fall.", "",
        f"Mismatch = |t_rise - t_fall| / mean, worst pin. Committed tolerance on the cell output "
        f"{BALANCE_NODE}: BALANCE_TOL = {tol} "
        "(kanaryflop/tech/sky130.py). Y = the NOR stage output (inverter gate), shown for reference.",
        "",
        "| cell | area um2 (W x H) | pin | X rise ps | X fall ps | X tr/tf ps | mismatch X | "
        "Y rise/fall ps | mismatch Y | Cin fF |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        for i, (pin, p) in enumerate(r["pins"].items()):
            head = (f"{report_name(r)} | {r['area_um2']:.2f} ({r['width_um']:g} x {r['height_um']:g})"
                    if i == 0 else " | ")
            out.append(f"| {head} | {pin} | {p['delay_rise_ps']:.1f} | {p['delay_fall_ps']:.1f} | "
                       f"{p['trans_rise_ps']:.1f}/{p['trans_fall_ps']:.1f} | "
                       f"{100 * p['mismatch_X']:.1f} % | {p['nor_Y_rise_ps']:.1f}/{p['nor_Y_fall_ps']:.1f} | "
                       f"{100 * p['mismatch_Y']:.1f} % | {p['cin_fF']:.2f} |")
    out += ["", "Summary (worst pin):", "",
            "| cell | kind | area um2 | mismatch X | mismatch Y | vs tolerance | max Cin fF |",
            "|---|---|---|---|---|---|---|"]
    for r in results:
        verdict = ("meets" if r["mismatch"] <= tol else "breaks") + f" {100 * tol:g} %"
        out.append(f"| {report_name(r)} | {r['kind']} | {r['area_um2']:.2f} | "
                   f"{100 * r['mismatch_X']:.1f} % ({r['worst_pin_X']}) | "
                   f"{100 * r['mismatch_Y']:.1f} % ({r['worst_pin_Y']}) | {verdict} | "
                   f"{r['cin_max_fF']:.2f} |")
    if errors:
        out += ["", "Not measured (the error as raised):", ""]
        out += [f"- {name}: {msg}" for name, msg in errors.items()]
    return "\n".join(out) + "\n"


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*",
                        help="cells (default: every built family cell); kit names "
                             f"({KIT_PREFIX}...) are measured from the kit GDS")
    parser.add_argument("--kit", action="store_true",
                        help="also the kit cell of the same function and drive")
    parser.add_argument("-j", "--jobs", type=int, default=4)


def run(args) -> int:
    try:
        tol = balance.tolerance()
    except ValueError as e:
        print(f"kanaryflop measure: {e}")
        return 1
    names = list(args.cells)
    if not names:
        from kanaryflop import library
        # this bench drives one input of a combinational cell; the flip-flops have their own
        # (kanaryflop compare-seq), the error latch its Liberty
        names = [c.name for c in library.cells() if not library.topology(c.name).sequential]
    jobs = list(names)
    if args.kit:
        jobs += [kit_counterpart(n) for n in names
                 if kit_counterpart(n) not in names and not n.startswith(KIT_PREFIX)]
    REPORTS.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    results, errors = [None] * len(jobs), {}

    def one(i):
        cell = tag = jobs[i]
        log(f"measure: {tag} ...")
        try:
            t_cell = time.perf_counter()
            r = measure_cell(cell)
        except Exception as e:  # report and go on with the others
            log(f"measure: {tag} FAILED: {e}")
            errors[tag] = " ".join(str(e).split())
            return i, None
        (REPORTS / f"{report_name(r)}.json").write_text(json.dumps(r, indent=1) + "\n")
        log(f"measure: {tag}: mismatch X {100 * r['mismatch_X']:.1f} % Y {100 * r['mismatch_Y']:.1f} %"
            f", area {r['area_um2']:.2f} um2 ({time.perf_counter() - t_cell:.0f} s)")
        return i, r

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        for i, r in ex.map(one, range(len(jobs))):
            results[i] = r
    done = [r for r in results if r]
    if done:
        env = os.environ.get("KANARYFLOP_CHARACTERISE")
        cmd = (f"KANARYFLOP_CHARACTERISE={env} " if env else "") + "kanaryflop measure " + " ".join(
            list(args.cells) + (["--kit"] if args.kit else []))
        COMPARE.write_text(compare_md(done, cmd.strip(), errors))
        print(f"kanaryflop measure: {len(done)} cells in {time.time() - t0:.0f} s -> {REPORTS}, "
              f"{COMPARE.relative_to(ROOT)}")
    bad = [report_name(r) for r in done if r["kind"] == "ours" and r["mismatch"] > tol]
    if bad:
        print(f"kanaryflop measure: over BALANCE_TOL {tol}: {', '.join(bad)}")
    return 1 if errors or bad else 0
