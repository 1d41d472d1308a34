"""How dense and how wired a cell's layout is, measured from its GDS alone, with one code for the
library's cells and the kit's (``kanaryflop layout-metrics`` -> reports/layout_metrics.{md,json}).

Per cell (the top cell flattened):

- frame: prBoundary 235/4, else areaid.standardc 81/4 (this kit's sky130_fd_sc_hd GDS carries
  its boundary on 236/0, with 81/4 over the same box); width in sites = width / SITE_W;
- devices: poly AND diff, each connected region one gate (a finger is its own region, as the
  kit's netlists list each finger as its own device); per um2 of the frame;
- covers, as a fraction of the frame's area, of the merged layer clipped to the frame (the half
  of a li1 rail beyond the boundary belongs to the abutment): li1 (with its pin shapes), met1
  (with its pin shapes) outside the rail bands, met2;
- met2 shapes (merged polygons) and via1 cuts, counted over the whole cell, frame or not.

Rail bands: RAIL_W high, centred on every multiple of ROW_H from the frame's bottom to its top:
y = 0 and 2.72 um for a single-height kit cell, 0, 2.72 and 5.44 um for the library's cells.

The wiring-style rule (tech.WIRING_MAX_MET2_SHAPES, WIRING_MAX_VIA1_CUTS, WIRING_MET1_MAX_COVER) is judged on these
figures: :func:`wiring_style_findings`, :func:`wiring_style_violations`.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path

from kanaryflop.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "build" / "cells"
REPORTS = ROOT / "reports"
# kit cells measured beside the library (the figures of shared/notes/kit-layout-style.md, and the
# kit cells the library's functions are compared with)
KIT_CELLS = ("dfxtp_1", "dfrtp_1", "dlxtn_1", "xor2_1", "or4_1", "or4_2", "o21ai_1", "inv_1")


@dataclass(frozen=True)
class LayoutMetrics:
    cell: str
    width_nm: int
    height_nm: int
    sites: float
    devices: int
    devices_per_um2: float
    li1_cover: float
    met1_cover_outside_rails: float
    met2_cover: float
    met2_shapes: int
    via1_cuts: int

    @property
    def area_um2(self) -> float:
        return self.width_nm * self.height_nm * 1e-6


@dataclass(frozen=True)
class Finding:
    """One breach of a library rule: what, the measured figure and the limit, both as text."""
    what: str
    measured: str
    limit: str


def read_layout(gds: Path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    if ly.dbu != 0.001:
        raise ValueError(f"{gds}: database unit {ly.dbu} um, expected 0.001")
    return ly


def _top(ly, cell: str | None):
    if cell is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{len(tops)} top cells; name the one to measure")
        return tops[0]
    top = ly.cell(cell)
    if top is None:
        raise KeyError(f"no cell {cell!r} in the layout")
    return top


def _region(ly, top, name: str):
    """The named layer (tech.LAYERS), flattened and merged; empty if the layout lacks it."""
    import klayout.db as db
    idx = ly.find_layer(*tech.LAYERS[name])
    r = db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx))
    r.merge()
    return r


def frame(ly, top):
    for name in ("prbndry", "areaid_sc"):
        r = _region(ly, top, name)
        if not r.is_empty():
            return r.bbox()
    raise ValueError(f"{top.name}: no prBoundary 235/4 nor areaid.standardc 81/4")


def rail_bands(box):
    """The met1 rail bands of a cell whose frame is ``box`` (see the module docstring)."""
    import klayout.db as db
    h = box.height()
    if h % tech.ROW_H:
        raise ValueError(f"frame height {h} nm is not a whole number of {tech.ROW_H} nm rows")
    half = tech.RAIL_W // 2
    bands = db.Region()
    for k in range(h // tech.ROW_H + 1):
        y = box.bottom + k * tech.ROW_H
        bands.insert(db.Box(box.left, y - half, box.right, y + half))
    return bands


def measure_cell(ly, cell: str | None = None) -> LayoutMetrics:
    """The figures of one cell of an open layout (``cell`` None: its one top cell)."""
    import klayout.db as db
    top = _top(ly, cell)
    box = frame(ly, top)
    inside = db.Region(box)
    area = box.area()

    def cover(r) -> float:
        return (r & inside).area() / area

    gates = _region(ly, top, "poly") & _region(ly, top, "diff")
    li1 = _region(ly, top, "li1") + _region(ly, top, "li1_pin")
    met1 = _region(ly, top, "met1") + _region(ly, top, "met1_pin")
    met2 = _region(ly, top, "met2")
    via1 = _region(ly, top, "via")
    return LayoutMetrics(
        cell=top.name, width_nm=box.width(), height_nm=box.height(),
        sites=box.width() / tech.SITE_W, devices=gates.count(),
        devices_per_um2=gates.count() / (area * 1e-6),
        li1_cover=cover(li1.merged()),
        met1_cover_outside_rails=cover(met1.merged() - rail_bands(box)),
        met2_cover=cover(met2), met2_shapes=met2.count(), via1_cuts=via1.count())


def measure(gds: Path, cell: str | None = None) -> LayoutMetrics:
    return measure_cell(read_layout(gds), cell)


def at_most(n: int, what: str) -> str:
    return "none" if n == 0 else f"at most {n} {what}"


def wiring_style_findings(m: LayoutMetrics) -> list[Finding]:
    """The wiring-style rule on one cell's figures: no met2, no via1, met1 outside the rails at
    most tech.WIRING_MET1_MAX_COVER of the frame."""
    out = []
    if m.met2_shapes > tech.WIRING_MAX_MET2_SHAPES:
        out.append(Finding("met2 in the cell",
                           f"{m.met2_shapes} shapes, {100 * m.met2_cover:.1f} % of the area",
                           at_most(tech.WIRING_MAX_MET2_SHAPES, "shapes")))
    if m.via1_cuts > tech.WIRING_MAX_VIA1_CUTS:
        out.append(Finding("via1 in the cell", f"{m.via1_cuts} cuts",
                           at_most(tech.WIRING_MAX_VIA1_CUTS, "cuts")))
    if m.met1_cover_outside_rails > tech.WIRING_MET1_MAX_COVER:
        out.append(Finding("met1 outside the rails",
                           f"{100 * m.met1_cover_outside_rails:.1f} % of the area",
                           f"at most {100 * tech.WIRING_MET1_MAX_COVER:.0f} %"))
    return out


def wiring_style_violations(gds: Path, cell: str | None = None) -> list[str]:
    """Every breach of the wiring style in ``cell`` of ``gds``, as text ([] if it keeps it)."""
    return [f"{f.what}: {f.measured} (limit: {f.limit})"
            for f in wiring_style_findings(measure(gds, cell))]


def library_gds(cell: str, cells_dir: Path = CELLS_DIR) -> Path:
    gds = Path(cells_dir) / cell / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} not built (kanaryflop build {cell})")
    return gds


def measure_library(cells_dir: Path = CELLS_DIR) -> list[LayoutMetrics]:
    from kanaryflop import library
    return [measure(library_gds(c.name, cells_dir), c.name) for c in library.cells()]


def measure_kit(cells=KIT_CELLS) -> list[LayoutMetrics]:
    ly = read_layout(tech.KIT_GDS)
    return [measure_cell(ly, f"{tech.KIT_LIB}__{c}") for c in cells]


def to_json(lib: list[LayoutMetrics], kit: list[LayoutMetrics]) -> dict:
    def row(m):
        d = asdict(m)
        return {k: round(v, 4) if isinstance(v, float) else v for k, v in d.items()}
    return {"library": [row(m) for m in lib], "kit": [row(m) for m in kit],
            "rules": {"max_met2_shapes": tech.WIRING_MAX_MET2_SHAPES,
                      "max_via1_cuts": tech.WIRING_MAX_VIA1_CUTS,
                      "met1_max_cover_outside_rails": tech.WIRING_MET1_MAX_COVER,
                      "max_cell_sites": tech.MAX_CELL_SITES}}


def report_md(lib: list[LayoutMetrics], kit: list[LayoutMetrics]) -> str:
    lines = ["# Layout metrics: the library's cells and the kit's", "",
             "Written by `kanaryflop layout-metrics` from the GDS (library: build/cells; kit: "
             "sky130_fd_sc_hd), one code for both (kanaryflop/verify/layout_metrics.py). Devices: "
             "poly AND diff regions; covers: merged layer inside the frame over the frame's area; "
             "met1 without the rail bands. Wiring style: met2 shapes "
             f"{at_most(tech.WIRING_MAX_MET2_SHAPES, '')}, via1 cuts "
             f"{at_most(tech.WIRING_MAX_VIA1_CUTS, '')}, met1 outside the rails at most "
             f"{100 * tech.WIRING_MET1_MAX_COVER:.0f} % of the frame.", "",
             "| cell | sites | devices | per um2 | li1 | met1 outside rails | met2 | met2 shapes "
             "| via1 cuts | wiring style |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for m in lib + kit:
        bad = wiring_style_findings(m)
        lines.append(f"| {m.cell} | {m.sites:g} | {m.devices} | {m.devices_per_um2:.2f} | "
                     f"{100 * m.li1_cover:.0f} % | {100 * m.met1_cover_outside_rails:.1f} % | "
                     f"{100 * m.met2_cover:.1f} % | {m.met2_shapes} | {m.via1_cuts} | "
                     f"{'kept' if not bad else 'NOT kept: ' + ', '.join(f.what for f in bad)} |")
    return "\n".join(lines) + "\n"


def add_arguments(parser) -> None:
    parser.add_argument("--cells-dir", type=Path, default=CELLS_DIR)
    parser.add_argument("--out-dir", type=Path, default=REPORTS,
                        help="where layout_metrics.md and .json go (default reports/)")


def run(args) -> int:
    try:
        lib, kit = measure_library(args.cells_dir), measure_kit()
    except FileNotFoundError as e:
        print(f"kanaryflop layout-metrics: {e}")
        return 1
    args.out_dir.mkdir(parents=True, exist_ok=True)
    (args.out_dir / "layout_metrics.json").write_text(
        json.dumps(to_json(lib, kit), indent=1) + "\n")
    (args.out_dir / "layout_metrics.md").write_text(report_md(lib, kit))
    print(f"wrote {args.out_dir / 'layout_metrics.md'} and layout_metrics.json")
    return 0
