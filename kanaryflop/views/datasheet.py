"""One-page datasheet per cell (PDF, in build/datasheets/): function and pins, a picture of the
layout drawn from its GDS, area, the measured delays and rise/fall mismatch next to the committed
tolerance, input capacitance, and the nearest kit cell measured by the same bench.

Figures come only from files the build wrote: the cell's GDS, reports/measure/<cell>.json (the
R+C extracted bench), the kit cell's measure report and the committed Liberty files
(lib/kanaryflop__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib): per timing arc the delay and
transition at each table's middle point at the three corners, minimum pulse widths,
recovery/removal, pin capacitance and the leakage range; for the error-detecting flip-flops
ERR's behaviour in each clock phase (:func:`err_phases`: from the tt Liberty's ERR function and
its CLK -> ERR arcs) and the time after CLK falls by which ERR is valid, per corner
(reports/err_valid.json, printed only where it was measured against the same Liberty). A figure that was not measured is printed
as "not measured" (or "balance not measured"), never filled in.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

from kanaryflop import library  # noqa: E402
from kanaryflop.tech import sky130 as tech  # noqa: E402
from kanaryflop.verify import balance, detection, err_valid  # noqa: E402
from kanaryflop.views import liberty  # noqa: E402

OUT = library.BUILD / "datasheets"
MEASURE = library.ROOT / "reports" / "measure"
# drawing order and colours of the layers shown in the picture
DRAW = [("nwell", "#d8e8d0"), ("diff", "#6ab04c"), ("poly", "#d63031"), ("li1", "#0984e3"),
        ("met1", "#a29bfe"), ("met2", "#fdcb6e")]
LIB_DIR = library.ROOT / "lib"
CORNERS = ("tt", "ss", "ff")
LIB_FILES = {"tt": "kanaryflop__tt_025C_1v80.lib", "ss": "kanaryflop__ss_100C_1v60.lib",
             "ff": "kanaryflop__ff_n40C_1v95.lib"}
NEAREST_KIT = {"error_or4": {1: "sky130_fd_sc_hd__or4_1", 2: "sky130_fd_sc_hd__or4_2"}}


def _measure(name: str) -> dict | None:
    p = MEASURE / f"{name}.json"
    return json.loads(p.read_text()) if p.exists() else None


_LIB_CACHE: dict[Path, liberty.Group] = {}


def _lib_cell(corner: str, cell: str, lib_dir: Path = LIB_DIR) -> liberty.Group | None:
    path = lib_dir / LIB_FILES[corner]
    if not path.exists():
        return None
    if path not in _LIB_CACHE:
        _LIB_CACHE[path] = liberty.parse(path.read_text())
    found = _LIB_CACHE[path].find("cell", cell)
    return found[0] if found else None


_floats = liberty.floats
middle = liberty.middle


def fmt_ps(ns: float | None) -> str:
    """A Liberty time (ns) as the datasheet prints it."""
    return "-" if ns is None else f"{1000 * ns:.1f}"


_arcs = liberty.timing_arcs


DELAY_KINDS = (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition"))
CONSTRAINT_TYPES = ("min_pulse_width", "recovery_rising", "recovery_falling", "removal_rising",
                    "removal_falling", "setup_rising", "setup_falling", "hold_rising",
                    "hold_falling")


def liberty_tables(cell: str, lib_dir: Path = LIB_DIR) -> dict:
    """Everything the datasheet prints from the Liberty files, as strings (ps, fF, nW).

    delay: rows [arc, edge, delay tt, ss, ff, transition tt, ss, ff]
    constraint: rows [pin, related, type, edge, tt, ss, ff, tt at the first (fastest) index]
    cap: rows [pin, tt, ss, ff]; leakage: rows [corner, min, max, cell_leakage_power]
    conditions: the tt middle point's input slew and load, per arc
    """
    libs = {k: _lib_cell(k, cell, lib_dir) for k in CORNERS}
    present = [k for k in CORNERS if libs[k] is not None]
    res = {"delay": [], "constraint": [], "cap": [], "leakage": [], "conditions": [],
           "constraint_at": {}, "corners": present}
    if not present:
        return res
    ref = libs[present[0]]

    def same(corner, pin, rel, ttype, idx):
        c = libs[corner]
        if c is None:
            return None
        arcs = [a for a in _arcs(c) if a[:3] == (pin, rel, ttype)]
        return arcs[idx][3] if idx < len(arcs) else None

    seen: dict[tuple, int] = {}
    for pin, rel, ttype, t in _arcs(ref):
        key = (pin, rel, ttype)
        idx = seen.get(key, 0)
        seen[key] = idx + 1
        per = {k: same(k, pin, rel, ttype, idx) for k in CORNERS}
        if ttype in CONSTRAINT_TYPES:
            for edge, kind in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                if not t.find(kind):
                    continue
                vals = []
                for k in CORNERS:
                    g = per[k].find(kind) if per[k] is not None else []
                    vals.append(fmt_ps(middle(g[0])[0]) if g else "-")
                g0 = t.find(kind)[0]
                first = _floats(g0.complex["values"][0][0])[0]
                _, a, b = middle(g0)
                fast = _floats(g0.complex["index_1"][0][0])[0]
                at = (f"{fmt_ps(a)}" + (f"/{fmt_ps(b)}" if b is not None else "")
                      + f" ps (fastest {fmt_ps(fast)} ps)")
                res["constraint_at"].setdefault(at, set()).add(
                    "pulse width" if ttype == "min_pulse_width" else ttype.split("_")[0])
                res["constraint"].append([pin, rel, ttype, edge, *vals, fmt_ps(first)])
            continue
        for edge, dk, tk in DELAY_KINDS:
            if not t.find(dk):
                continue
            row = [f"{rel} -> {pin} ({ttype})", edge]
            for kind in (dk, tk):
                for k in CORNERS:
                    g = per[k].find(kind) if per[k] is not None else []
                    row.append(fmt_ps(middle(g[0])[0]) if g else "-")
            res["delay"].append(row)
            _, slew, load = middle(t.find(dk)[0])
            cond = f"{rel} -> {pin}: slew {fmt_ps(slew)} ps, load {1000 * load:.2f} fF"
            if cond not in res["conditions"]:
                res["conditions"].append(cond)
    for pin in ref.find("pin"):
        if pin.attrs.get("direction") != "input":
            continue
        row = [pin.args[0]]
        for k in CORNERS:
            p = libs[k].find("pin", pin.args[0]) if libs[k] is not None else []
            row.append(f"{1000 * float(p[0].attrs['capacitance']):.2f}"
                       if p and "capacitance" in p[0].attrs else "-")
        res["cap"].append(row)
    for k in present:
        lk = [float(g.attrs["value"]) for g in libs[k].find("leakage_power") if "value" in g.attrs]
        cl = libs[k].attrs.get("cell_leakage_power")
        res["leakage"].append([k, f"{min(lk):#.3g}" if lk else "-",
                               f"{max(lk):#.3g}" if lk else "-", f"{float(cl):#.3g}" if cl else "-"])
    return res


def draw_layout(ax, gds: Path, cell: str) -> None:
    lib = gdstk.read_gds(str(gds))
    top = {c.name: c for c in lib.cells}[cell]
    by_layer = {tech.LAYERS[n]: col for n, col in DRAW}
    for (ln, dt), col in by_layer.items():
        for poly in top.get_polygons(layer=ln, datatype=dt):
            ax.add_patch(Polygon(poly.points, closed=True, fc=col, ec="none", alpha=0.55))
    x0, y0 = 0.0, 0.0
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ax.set_xlim(bx0, bx1)
    ax.set_ylim(by0, by1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    for lbl in top.labels:
        if (lbl.layer, lbl.texttype) in (tech.LAYERS["li1_label"], tech.LAYERS["met1_label"]):
            ax.annotate(lbl.text, lbl.origin, fontsize=7, ha="center", va="center", weight="bold")
    ax.set_title("layout (nwell, diff, poly, li1, met1, met2)", fontsize=8)


def _delay_rows(m: dict | None) -> list[list[str]]:
    if not m:
        return [["not measured", "", "", "", ""]]
    rows = []
    for pin, v in m["pins"].items():
        rows.append([pin, f"{v['delay_rise_ps']:.1f}", f"{v['delay_fall_ps']:.1f}",
                     f"{100 * v['mismatch_X']:.1f} %", f"{v['cin_fF']:.2f}"])
    return rows


def _table(fig, rect, rows, header, title, widths=None):
    ax = fig.add_axes(rect)
    ax.axis("off")
    tab = ax.table(cellText=rows, colLabels=header, loc="upper center", colWidths=widths)
    tab.auto_set_font_size(False)
    tab.set_fontsize(7)
    tab.scale(1, 1.0)
    ax.set_title(title, fontsize=8)
    return tab


def figure(cell: str, lib_dir: Path = LIB_DIR):
    """The datasheet page of one cell as a matplotlib figure (caller closes it)."""
    ref = library.find(cell)
    topo = library.topology(cell)
    gds = library.CELLS_DIR / cell / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} missing: run `kanaryflop build` first")
    m = _measure(cell)
    drive = library.FAMILIES[ref.function].DRIVES[ref.drive]
    kit_name = NEAREST_KIT.get(ref.function, {}).get(drive)
    km = _measure(kit_name) if kit_name else None
    lt = liberty_tables(cell, lib_dir)

    fig = plt.figure(figsize=(8.27, 11.69))
    fig.suptitle(f"{cell}   ({ref.function}, drive {ref.drive})", fontsize=13, weight="bold",
                 y=0.985)
    fn = "; ".join(f"{o} = {e}" for o, e in topo.function.items()) or topo.sequential
    pins = ", ".join(f"{p} (in)" for p in topo.inputs) + ", " + ", ".join(
        f"{p} (out)" for p in topo.outputs) + ", VPWR, VGND, VPB, VNB"
    fig.text(0.06, 0.955, f"Function: {fn}\nPins: {pins}\nSize: double height (5.44 um) on "
             f"site {tech.SITE_NAME}; devices {len(topo.devices)} "
             f"({', '.join(sorted({d.device for d in topo.devices}))})", fontsize=8, va="top")
    ax = fig.add_axes([0.08, 0.71, 0.84, 0.19])
    draw_layout(ax, gds, cell)

    # --- measured balance (kanaryflop measure) ---------------------------------------------
    lines = []
    if m:
        tol = balance.tolerance()      # none found: an error, never a figure without its verdict
        cond = m["conditions"]
        lines.append(f"Area {m['area_um2']:.2f} um2 ({m['width_um']:.2f} x {m['height_um']:.2f} um)")
        lines.append(f"Rise/fall mismatch at X, worst pin: {100 * m['mismatch_X']:.1f} % "
                     f"(at the NOR output Y: {100 * m['mismatch_Y']:.1f} %); committed "
                     f"tolerance {100 * tol:.0f} %: "
                     f"{'met' if m['mismatch_X'] <= tol else 'NOT met'}")
        keys = [k for k in cond if k not in ("models", "extraction")]
        lines.append("Conditions: " + ", ".join(f"{k} {cond[k]}" for k in keys))
    else:
        lines.append(f"Area {ref_area(cell, lib_dir)}.")
    lines.append(balance_line(cell, lib_dir))
    fig.text(0.06, 0.668, "\n".join(lines), fontsize=7, va="top", wrap=True)

    y = (0.63 if m else 0.615) - 0.025      # room for the balance line (wraps once)
    if m:
        rows = _delay_rows(m)
        header = ["input", "X rise (ps)", "X fall (ps)", "mismatch", "Cin (fF)"]
        if km:
            header += ["kit rise (ps)", "kit fall (ps)", "kit Cin (fF)"]
            for r, (pin, v) in zip(rows, km["pins"].items()):
                r += [f"{v['delay_rise_ps']:.1f}", f"{v['delay_fall_ps']:.1f}",
                      f"{v['cin_fF']:.2f}"]
        y -= 0.02
        _table(fig, [0.06, y - 0.11, 0.88, 0.11], rows, header,
               "Measured balance, R+C extracted netlist, tt 1.8 V 25 C "
               + (f"(beside {kit_name}, {km['area_um2']:.2f} um2, same bench)" if km else ""))
        y -= 0.016 * (len(rows) + 1) + 0.05

    # --- Liberty ----------------------------------------------------------------------------
    corners = "tt 1.80 V 25 C / ss 1.60 V 100 C / ff 1.95 V -40 C"
    if lt["delay"]:
        h = 0.016 * (len(lt["delay"]) + 1)
        conds = {c.split(": ", 1)[1] for c in lt["conditions"]}
        where = (next(iter(conds)) if len(conds) == 1 else "; ".join(lt["conditions"]))
        _table(fig, [0.04, y - h, 0.92, h], lt["delay"],
               ["arc", "edge", "delay tt", "ss", "ff", "transition tt", "ss", "ff"],
               f"Liberty (lib/), ps, at the middle table point ({where})\n{corners}",
               widths=[0.30, 0.07] + [0.105] * 6)
        y -= h + 0.04
    else:
        fig.text(0.06, y, "Liberty timing: not in lib/", fontsize=8, va="top")
        y -= 0.03
    if lt["constraint"]:
        h = 0.016 * (len(lt["constraint"]) + 1)
        y -= 0.02
        _table(fig, [0.04, y - h, 0.92, h], lt["constraint"],
               ["pin", "related", "type", "edge", "tt", "ss", "ff", "tt, fastest slew"],
               "Liberty constraints, ps, at the middle table point and (tt) the fastest slew\n"
               + "; ".join(f"{'/'.join(sorted(v))} slew {k}"
                           for k, v in sorted(lt["constraint_at"].items())),
               widths=[0.09, 0.09, 0.22, 0.07, 0.1, 0.1, 0.1, 0.15])
        y -= h + 0.03
    y -= 0.02
    h = 0.016 * (max(len(lt["cap"]), len(lt["leakage"])) + 1)
    if lt["cap"]:
        _table(fig, [0.04, y - h, 0.42, h], lt["cap"], ["input", "C tt (fF)", "ss", "ff"],
               "Liberty pin capacitance")
    if lt["leakage"]:
        _table(fig, [0.52, y - h, 0.44, h], lt["leakage"],
               ["corner", "min (nW)", "max (nW)", "cell avg"], "Liberty leakage by state")
    from kanaryflop.verify import compare_seq
    kit = compare_seq.beside_kit(cell)
    if kit:
        fig.text(0.06, 0.142, kit, fontsize=7, va="top")
    if cell in detection.detecting_cells():
        fig.text(0.06, 0.104, "\n".join(err_phases(cell, lib_dir)) + "\n"
                 "When ERR is valid (D outside the Liberty's apertures; ERR "
                 f"load {1000 * detection.LOAD_PF:g} fF, fastest slews; reports/err_valid.md):\n"
                 + "\n".join(err_valid.datasheet_lines(cell, lib_dir)), fontsize=7, va="top",
                 linespacing=1.1)
    fig.text(0.06, 0.02, "Generated by kanaryflop from the cell's GDS, its own ngspice runs "
             "(reports/measure) and the committed Liberty files in lib/.", fontsize=7)
    return fig


def _phase_values(func: str, clk: str, states: list[tuple[str, str]], inputs: list[str],
                  level: int) -> dict[tuple[int, ...], int]:
    """The Liberty function ``func`` with ``clk`` at ``level``, for every stored state (each
    (true, complement) pair of ``states``) and every other input: {(state bits..., input
    bits...): value}."""
    import itertools
    others = [p for p in inputs if p != clk]
    out = {}
    for bits in itertools.product((0, 1), repeat=len(states) + len(others)):
        env = {clk: level}
        for (t, f), b in zip(states, bits):
            env[t], env[f] = b, 1 - b
        env.update(zip(others, bits[len(states):]))
        out[bits] = liberty.evaluate_liberty(func, env)
    return out


def err_phases(cell: str, lib_dir: Path = LIB_DIR) -> list[str]:
    """ERR's behaviour in each clock phase, read from the tt Liberty: its function evaluated
    with CLK high and with CLK low over every stored state (the flip-flop's Q, the shadow
    latch's S) and input, the middle-point delays of its falling_edge (the flag) and
    rising_edge (the clear) CLK -> ERR arcs, and the stated ERR valid time at tt (only where
    it was measured against this Liberty: :func:`err_valid.stated`). What the Liberty does
    not state is printed as such."""
    lc = _lib_cell("tt", cell, lib_dir)
    head = "ERR by clock phase (tt Liberty: ERR's function, CLK -> ERR at the middle point):"
    if lc is None:
        return [head, "  not in the tt Liberty"]
    pins = {p.args[0]: p for p in lc.find("pin")}
    clks = [n for n, p in pins.items() if p.attrs.get("clock", "").strip('"') == "true"]
    if "ERR" not in pins or "function" not in pins["ERR"].attrs or len(clks) != 1:
        return [head, "  no ERR function or no single clock pin in the tt Liberty"]
    clk = clks[0]
    func = pins["ERR"].attrs["function"].strip('"')
    ffs, latches = lc.find("ff"), lc.find("latch")
    if len(ffs) != 1 or len(latches) != 1:
        return [head, f"  ERR = {func} (no flip-flop and shadow latch pair to read it by)"]
    q, s = ffs[0].args[:2], latches[0].args[:2]
    inputs = [n for n, p in pins.items() if p.attrs.get("direction", "").strip('"') == "input"]
    high = _phase_values(func, clk, [q, s], inputs, 1)
    low = _phase_values(func, clk, [q, s], inputs, 0)
    arcs = {k: t for o, rel, k, t in liberty.timing_arcs(lc) if o == "ERR" and rel == clk}

    def delay(kind, table, edge):
        t = arcs.get(kind)
        g = t.find(table) if t is not None else []
        if not g:
            return f"no {kind} {clk} -> ERR {table} in the Liberty"
        when = {"falling_edge": "falls", "rising_edge": "rises"}[kind]
        return f"{edge} {fmt_ps(middle(g[0])[0])} ps after {clk} {when}"
    if set(high.values()) == {0}:
        hi = "held low (0), whatever D does (the shadow latch is transparent)"
    else:
        hi = f"ERR = {func} with {clk} = 1: NOT held low"
    xor = all(v == (b[0] ^ b[1]) for b, v in low.items())
    lo = ("ERR = Q xor S (S: D as the shadow latch closed)" if xor
          else f"ERR = {func} with {clk} = 0: NOT Q xor S")
    valid = "valid time not measured"
    try:
        w = detection.liberty_window((lib_dir / LIB_FILES["tt"]).read_text(), cell)
        got = err_valid.stated(cell, "tt", w)
        if got is not None:
            valid = f"valid {got['valid_ps']} ps after {clk} falls"
    except ValueError:
        pass
    return [head, f"  {clk} high: {hi};",
            f"  {clk} falls: {lo}, {delay('falling_edge', 'cell_rise', 'rises')}; {valid};",
            f"  {clk} rises: {'cleared' if set(high.values()) == {0} else 'NOT cleared'}, "
            f"{delay('rising_edge', 'cell_fall', 'falls')}."]


def balance_line(cell: str, lib_dir: Path = LIB_DIR) -> str:
    """Each output's rise/fall mismatch and the family's CLK->Q skew across drives, from the tt
    Liberty's middle point (kanaryflop.verify.balance), beside the committed tolerance."""
    try:
        b = balance.of_cell(cell, "tt", lib_dir)
    except FileNotFoundError:
        return "Rise/fall balance: no tt Liberty in lib/."
    tol = b["tolerance"]
    worst: dict[str, dict] = {}
    for p in b["pairs"]:
        if p["output"] not in worst or p["mismatch"] > worst[p["output"]]["mismatch"]:
            worst[p["output"]] = p
    parts = [f"{o} {100 * p['mismatch']:.1f} % ({p['rise_arc'].split()[0]}"
             + ("" if p["fall_arc"] == p["rise_arc"] else f" rise, {p['fall_arc'].split()[0]} fall")
             + ")" for o, p in worst.items()]
    ok = all(p["mismatch"] <= tol for p in worst.values())
    text = ("Rise/fall mismatch, Liberty tt middle point, worst arc per output: "
            + (", ".join(parts) or "none"))
    if b["skew"]:
        ok = ok and b["skew"]["skew"] <= tol
        per = ", ".join(f"X{c.rsplit('_', 1)[1]} {1000 * v:.0f} ps"
                        for c, v in b["skew"]["clk_to_q_ns"].items())
        text += f"; CLK->Q across drives (load scaled with drive) {per}: skew {100 * b['skew']['skew']:.1f} %"
    if b["incomplete"]:
        ok = False
        text += f"; the Liberty is incomplete: {'; '.join(b['incomplete'])}"
    return text + f"; committed tolerance {100 * tol:.0f} %: {'met' if ok else 'NOT met'}"


def ref_area(cell: str, lib_dir: Path = LIB_DIR) -> str:
    c = _lib_cell("tt", cell, lib_dir)
    return f"{float(c.attrs['area']):.2f} um2 (Liberty)" if c is not None and "area" in c.attrs \
        else "not measured"


def page_text(fig) -> str:
    """All text drawn on a datasheet page (titles, labels, table cells), one item a line."""
    from matplotlib.text import Text
    out = [t.get_text() for t in fig.findobj(Text)]
    for ax in fig.axes:
        for tab in ax.tables:   # table cells, row by row, left to right
            out += [c.get_text().get_text() for _, c in sorted(tab.get_celld().items())]
    return "\n".join(t for t in out if t)


def render(cell: str, out: Path = OUT, png: bool = False) -> Path:
    fig = figure(cell)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.pdf"
    fig.savefig(path)
    if png:
        fig.savefig(out / f"{cell}.png", dpi=110)
    plt.close(fig)
    return path


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="cells (default: all)")
    parser.add_argument("--png", action="store_true", help="also write a PNG copy of each page")


def run(args) -> int:
    for cell in args.cells or [c.name for c in library.cells()]:
        print(f"wrote {render(cell, png=args.png).relative_to(library.ROOT)}", file=sys.stderr)
    return 0
