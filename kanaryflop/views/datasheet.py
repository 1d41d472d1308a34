"""One-page datasheet per cell (PDF, in build/datasheets/): function and pins, a picture of the
layout drawn from its GDS, area, the measured delays and rise/fall mismatch next to the committed
tolerance, input capacitance, and the nearest kit cell measured by the same bench.

Figures come only from files the build wrote: the cell's GDS, reports/measure/<cell>.json (the
R+C extracted bench) and the kit cell's measure report. A figure that was not measured is printed
as "not measured", never filled in.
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

OUT = library.BUILD / "datasheets"
MEASURE = library.ROOT / "reports" / "measure"
# drawing order and colours of the layers shown in the picture
DRAW = [("nwell", "#d8e8d0"), ("diff", "#6ab04c"), ("poly", "#d63031"), ("li1", "#0984e3"),
        ("met1", "#a29bfe"), ("met2", "#fdcb6e")]
NEAREST_KIT = {"error_or4": {1: "sky130_fd_sc_hd__or4_1", 2: "sky130_fd_sc_hd__or4_2"}}


def _measure(name: str) -> dict | None:
    p = MEASURE / f"{name}.json"
    return json.loads(p.read_text()) if p.exists() else None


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


def render(cell: str, out: Path = OUT) -> Path:
    ref = library.find(cell)
    topo = library.topology(cell)
    gds = library.CELLS_DIR / cell / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} missing: run `kanaryflop build` first")
    m = _measure(cell)
    drive = library.FAMILIES[ref.function].DRIVES[ref.drive]
    kit_name = NEAREST_KIT.get(ref.function, {}).get(drive)
    km = _measure(kit_name) if kit_name else None

    fig = plt.figure(figsize=(8.27, 11.69))
    fig.suptitle(f"{cell}   ({ref.function}, drive {ref.drive})", fontsize=13, weight="bold")
    fn = "; ".join(f"{o} = {e}" for o, e in topo.function.items()) or topo.sequential
    pins = ", ".join(f"{p} (in)" for p in topo.inputs) + ", " + ", ".join(
        f"{p} (out)" for p in topo.outputs) + ", VPWR, VGND, VPB, VNB"
    fig.text(0.06, 0.94, f"Function: {fn}\nPins: {pins}\nSize: double height (5.44 um) on "
             f"site {tech.SITE_NAME}; devices {len(topo.devices)} "
             f"({', '.join(sorted({d.device for d in topo.devices}))})", fontsize=8, va="top")
    ax = fig.add_axes([0.08, 0.55, 0.84, 0.33])
    draw_layout(ax, gds, cell)

    cond = m["conditions"] if m else {}
    tol = getattr(tech, "BALANCE_TOL", None)
    lines = []
    if m:
        lines.append(f"Area {m['area_um2']:.2f} um2 ({m['width_um']:.2f} x {m['height_um']:.2f} um)")
        lines.append(f"Rise/fall mismatch at X, worst pin: {100 * m['mismatch_X']:.1f} % "
                     f"(at the NOR output Y: {100 * m['mismatch_Y']:.1f} %); committed tolerance "
                     f"{100 * tol:.0f} %: {'met' if m['mismatch_X'] <= tol else 'NOT met'}"
                     if tol is not None else "")
        lines.append(f"Conditions: {json.dumps(cond)}")
    else:
        lines.append("Delay, mismatch and capacitance: not measured (run `kanaryflop measure`).")
    fig.text(0.06, 0.52, "\n".join(lines), fontsize=8, va="top", wrap=True)

    ax2 = fig.add_axes([0.06, 0.22, 0.88, 0.22])
    ax2.axis("off")
    rows = _delay_rows(m)
    header = ["input", "X rise (ps)", "X fall (ps)", "mismatch", "Cin (fF)"]
    if km:
        header += [f"{kit_name} rise", "fall", "Cin"]
        for r, (pin, v) in zip(rows, km["pins"].items()):
            r += [f"{v['delay_rise_ps']:.1f}", f"{v['delay_fall_ps']:.1f}", f"{v['cin_fF']:.2f}"]
    tab = ax2.table(cellText=rows, colLabels=header, loc="upper center", fontsize=7)
    tab.auto_set_font_size(False)
    tab.set_fontsize(7)
    ax2.set_title("Delays on the R+C extracted netlist, tt 1.8 V 25 C "
                  + (f"(beside {kit_name}, {km['area_um2']:.2f} um2, same bench)" if km else ""),
                  fontsize=8)
    fig.text(0.06, 0.05, "Generated by kanaryflop from the cell's GDS and its own ngspice runs; "
             "Liberty per corner in lib/.", fontsize=7)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.pdf"
    fig.savefig(path)
    plt.close(fig)
    return path


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="cells (default: all)")


def run(args) -> int:
    for cell in args.cells or [c.name for c in library.cells()]:
        print(f"wrote {render(cell).relative_to(library.ROOT)}", file=sys.stderr)
    return 0
