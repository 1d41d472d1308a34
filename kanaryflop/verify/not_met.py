"""The one list of what the library does not meet yet (``kanaryflop not-met`` ->
reports/not_met.md), computed from the specs, the library and the built GDS, never typed in.

Rows, in this order:
- every cell the specs ask for that the library lacks: a drive a family's generator does not
  build yet (library.missing_drives(), with its reason), and every family with no generator
  (library.unbuilt_families(), with the drives its specs ask for);
- every library cell wider than tech.MAX_CELL_SITES, and every one wider than its family's
  target for its drive (library.target_sites);
- every breach of the wiring style by a library cell (layout_metrics.wiring_style_findings);
- every figure of the committed benchmark (reports/bench.json, ``kanaryflop bench``) that misses
  issue 20's targets (bench.misses), or the benchmark itself missing.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from . import layout_metrics

OUT = layout_metrics.REPORTS / "not_met.md"
WIRING = "wiring style: "      # prefix of the wiring-style rows' "what"
WHY_WIDTH = ("ORFS sky130hd's tap checkerboard leaves 29 sites between the taps a double-height "
             "cell spans; wider cells stay unplaced (tech.MAX_CELL_SITES)")
WHY_TARGET = "the family's width target for this drive (its TARGET_SITES)"
WHY_WIRING = {
    "met2 in the cell": "a cell wires on li1 and met1; met2 is the block router's",
    "via1 in the cell": "a cell wires on li1 and met1; via1 is the block router's",
    "met1 outside the rails": "met1 only where li1 cannot cross (the kit's cells: 0-10 %)",
}


@dataclass(frozen=True)
class Row:
    what: str
    subject: str       # a cell, or "family <function>, drives ..."
    measured: str
    target: str
    why: str


def missing_cell_rows(spec_paths=None) -> list[Row]:
    from kanaryflop import library, spec
    rows = [Row("cell the specs ask for, not in the library", cell, "not built", "in the library",
                why) for cell, why in library.missing_drives(spec_paths).items()]
    specs = spec.load_specs(spec_paths)
    for function in library.unbuilt_families(spec_paths):
        drives: list[str] = []
        for sp in specs:
            if sp.function == function:
                drives += [d for d in sp.drives if d not in drives]
        rows.append(Row("family without a generator", f"family {function}, drives "
                        f"{'/'.join(drives)}", "no generator", "every spec drive in the library",
                        "no generator module in library.FAMILIES yet"))
    return rows


def layout_rows(metrics: list[layout_metrics.LayoutMetrics]) -> list[Row]:
    from kanaryflop import library

    def width(m, what, limit, why):
        return Row(what, m.cell, f"{m.sites:g} sites ({m.width_nm / 1000:.2f} um)",
                   f"at most {limit} sites", why)

    wide = [width(m, "cell width", tech.MAX_CELL_SITES, WHY_WIDTH)
            for m in metrics if m.sites > tech.MAX_CELL_SITES]
    for m in metrics:
        target = library.target_sites(m.cell)
        if target is not None and m.sites > target:
            wide.append(width(m, "cell width target", target, WHY_TARGET))
    wiring = [Row(WIRING + f.what, m.cell, f.measured, f.limit, WHY_WIRING[f.what])
              for m in metrics for f in layout_metrics.wiring_style_findings(m)]
    return wide + wiring


WHY_BENCH = ("the test suite must stay within its time as the library grows to the specs' cells "
             "(issue 20; kanaryflop bench, reports/bench.md)")
BENCH = layout_metrics.REPORTS / "bench.json"


def bench_rows(path: Path = BENCH) -> list[Row]:
    import json

    from kanaryflop import bench
    if not Path(path).exists():
        return [Row("benchmark", "library", f"{Path(path).name} missing",
                    f"`kanaryflop bench -j {bench.TARGET_CORES}` committed", WHY_BENCH)]
    data = json.loads(Path(path).read_text())
    return [Row(what, f"library at {data.get('commit', '?')}", measured, target, WHY_BENCH)
            for what, measured, target in bench.misses(data)]


def rows(cells_dir: Path = layout_metrics.CELLS_DIR, spec_paths=None,
         bench_json: Path = BENCH) -> list[Row]:
    return (missing_cell_rows(spec_paths) + layout_rows(layout_metrics.measure_library(cells_dir))
            + bench_rows(bench_json))


def report_md(table: list[Row]) -> str:
    lines = ["# What the library does not meet yet", "",
             "Written by `kanaryflop not-met` (kanaryflop/verify/not_met.py) from the specs, the "
             "library and the built GDS (build/cells); not edited by hand. Layout figures as in "
             "reports/layout_metrics.md.", ""]
    if not table:
        return "\n".join(lines + ["Nothing: every figure is met.", ""])
    lines += [f"{len(table)} rows.", "", "| what | cell/family | measured | target | why |",
              "|---|---|---|---|---|"]
    for r in table:
        cols = [r.what, r.subject, r.measured, r.target, r.why]
        lines.append("| " + " | ".join(c.replace("|", "/") for c in cols) + " |")
    return "\n".join(lines) + "\n"


def add_arguments(parser) -> None:
    parser.add_argument("--cells-dir", type=Path, default=layout_metrics.CELLS_DIR)
    parser.add_argument("--out", type=Path, default=OUT, help="default reports/not_met.md")


def run(args) -> int:
    try:
        table = rows(args.cells_dir)
    except FileNotFoundError as e:
        print(f"kanaryflop not-met: {e}")
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report_md(table))
    print(f"wrote {args.out}: {len(table)} figures not met")
    return 0
