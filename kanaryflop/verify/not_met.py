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
  issue 20's targets (bench.misses), or the benchmark itself missing;
- the independent constraint bench's findings (:func:`constraint_rows`): every constraint entry
  that disagrees with it, the entries it has not checked, the listed misses of the CI's seeded
  checks.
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


WHY_CONSTRAINT = ("the Liberty's constraints are the library's contract with every timing "
                  "tool: never optimistic, at most one search step pessimistic (issue 31; "
                  "README, \"The independent constraint bench\")")
CONSTRAINT_TARGET = "agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below"
# the independent constraint bench's committed reports: every table's first point at tt, ss
# and ff (`make constraint-bench`), every point of some tables at tt, and the setup/hold and
# recovery/removal tables between their first two slews at tt (off-grid, interpolated)
CONSTRAINT_BENCH = (layout_metrics.REPORTS / "constraint_bench.json",
                    layout_metrics.REPORTS / "constraint_bench_tt_all.json",
                    layout_metrics.REPORTS / "constraint_bench_off_tt.json")
# the bench's histories before a check (tests/cbench.py HISTORIES): a report judged after fewer
# is a row
BENCH_HISTORIES = ("short", "long")
CONSTRAINT_MISSES = layout_metrics.REPORTS.parent / "tests" / "cases" / "constraint_bench_misses.tsv"
LIB = layout_metrics.REPORTS.parent / "lib"


# CI's seeded constraint checks (tests/test_constraint_bench.py, CI_HISTORIES) judge the bench's
# short history only: (what, subject, measured, target)
CI_SHORT_HISTORY = ("seeded constraint checks judge one history",
                    "tests/test_constraint_bench.py (CI)",
                    "the bench's short history only: its long history (5 ns more settling) "
                    "costs about 3x per run, 17 -> 54 CPU-minutes",
                    "every hidden state after both histories, as the full bench "
                    "(reports/constraint_bench*.md)")


def _liberty_entries(lib_dir: Path, cells: set[str]) -> dict[str, tuple[str, set[tuple]]]:
    """corner -> (the Liberty file's sha256, every constraint table entry of ``cells`` in it,
    keyed as the bench's reports key theirs: (cell, corner, pin, timing_type, table, index_1,
    index_2))."""
    import hashlib

    from kanaryflop.views import liberty
    out = {}
    for corner in ("tt", "ss", "ff"):
        (path,) = sorted(Path(lib_dir).glob(f"*__{corner}_*.lib"))
        text = path.read_text()
        top = liberty.parse(text)
        keys = set()
        for cell in cells:
            (c,) = top.find("cell", cell)
            for pin in c.find("pin"):
                for tg in pin.find("timing"):
                    tt = tg.attrs["timing_type"].strip('"')
                    for q in ("rise_constraint", "fall_constraint"):
                        for g in tg.find(q):
                            ax = [[float(x) for x in
                                   " ".join(g.complex[k][0]).replace(",", " ").split()]
                                  for k in ("index_1", "index_2") if k in g.complex]
                            pts = ([(a, b) for a in ax[0] for b in ax[1]] if len(ax) == 2
                                   else [(a, None) for a in ax[0]])
                            keys |= {(cell, corner, pin.args[0], tt, q, a, b) for a, b in pts}
        out[corner] = (hashlib.sha256(text.encode()).hexdigest(), keys)
    return out


def read_constraint_misses(path: Path = CONSTRAINT_MISSES) -> list[tuple[int, list[str]]]:
    """The listed misses of the seeded constraint checks: (line number, its 9 tab-separated
    fields: cell, corner, pin, related, timing_type, table, index_1, index_2 or -, why);
    comments and blank lines skipped, any other line shape an error naming the line."""
    out = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if len(f) != 9:
            raise ValueError(f"{path}:{n}: 9 tab-separated fields expected, got {len(f)}")
        out.append((n, f))
    return out


def constraint_rows(bench_jsons=CONSTRAINT_BENCH, misses: Path = CONSTRAINT_MISSES,
                    lib_dir: Path = LIB) -> list[Row]:
    """The independent constraint bench's findings (tests/cbench.py): every entry of its
    committed reports that disagrees with the Liberty (once, whichever reports judged it), a
    report missing or judged against another Liberty, the entries no report has checked, and
    every listed miss of the CI's seeded entries (tests/cases/constraint_bench_misses.tsv)."""
    import json
    if isinstance(bench_jsons, (str, Path)):
        bench_jsons = (bench_jsons,)
    rows, judged, cells = [], {}, set()
    for bench_json in bench_jsons:
        if not Path(bench_json).exists():
            rows.append(Row("independent constraint bench", "library", f"{Path(bench_json).name} "
                            "missing", "committed (`make constraint-bench`, tests/cbench.py)",
                            WHY_CONSTRAINT))
            continue
        data = json.loads(Path(bench_json).read_text())
        ents = data["entries"]
        cells |= {e["cell"] for e in ents}
        have = _liberty_entries(lib_dir, {e["cell"] for e in ents})
        hist = data.get("histories", ["short"])      # reports before the long history: short
        if sorted(hist) != sorted(BENCH_HISTORIES):
            rows.append(Row("independent constraint bench", f"library ({Path(bench_json).name})",
                            f"judged after the {'/'.join(hist)} history only",
                            f"every state after each of {', '.join(BENCH_HISTORIES)} (tests/cbench.py"
                            " HISTORIES)", WHY_CONSTRAINT))
        for corner, info in sorted(data["liberty"].items()):
            if info["sha256"] != have[corner][0]:
                rows.append(Row("independent constraint bench", f"library {corner} "
                                f"({Path(bench_json).name})", "judged another Liberty than "
                                "lib/'s", "re-run against lib/", WHY_CONSTRAINT))
        for e in ents:
            key = (e["cell"], e["corner"], e["pin"], e["timing_type"], e["table"],
                   e["index_1"], e["index_2"])
            if key not in judged or not e["agree"]:
                judged[key] = e
    for key, e in judged.items():
        if not e["agree"]:
            at = "/".join(f"{x:g}" for x in (e["index_1"], e["index_2"]) if x is not None)
            rows.append(Row("constraint entry disagrees with the independent bench",
                            f"{e['cell']} {e['corner']} {e['pin']} {e['timing_type']} "
                            f"{e['table']} @{at} ns",
                            f"L {e['L_ps']} ps, worst state {e['worst_state']} "
                            f"{e['B_ps']} ps: {e['why']}", CONSTRAINT_TARGET, WHY_CONSTRAINT))
    if judged:
        have = _liberty_entries(lib_dir, cells)
        grid = set().union(*(k for _, k in have.values()))
        total = len(grid)
        on_grid = set(judged) & grid                            # off-grid entries are extra
        if len(on_grid) < total:
            per = {c: sum(1 for k in on_grid if k[1] == c) for c in sorted(have)}
            rows.append(Row("constraint entries checked by the independent bench",
                            ", ".join(sorted(cells)),
                            f"{len(on_grid)} of {total} (" + ", ".join(
                                f"{c} {n} of {len(have[c][1])}" for c, n in per.items()) + ")",
                            "every entry at tt, ss and ff", WHY_CONSTRAINT))
    rows.append(Row(*CI_SHORT_HISTORY, WHY_CONSTRAINT))
    if not Path(misses).exists():
        rows.append(Row("listed misses of the seeded constraint checks", "library",
                        f"{Path(misses).name} missing", "the list committed", WHY_CONSTRAINT))
        return rows
    for n, f in read_constraint_misses(misses):
        at = f[6] if f[7] == "-" else f"{f[6]}/{f[7]}"
        rows.append(Row("seeded constraint check disagrees (a listed miss)",
                        f"{f[0]} {f[1]} {f[2]} {f[4]} {f[5]} @{at} ns", f[8], CONSTRAINT_TARGET,
                        WHY_CONSTRAINT))
    return rows


# figures written in the code that a later run no longer gives: (file, text, what the run gives
# now and which run); a row while the text is still there
STALE_FIGURES = (
    ("kanaryflop/tech/sky130.py", "Measured (reports/compare.md): OR4 X1 7.9 %, X2 3.5 %",
     "reports/compare.md: OR4 X1 6.5 %, X2 2.5 %; the textbook stack factor 7.8 % / 3.7 % "
     "(make naive-stack at 9af4b85), where the comment says 9.1 % / 4.8 %"),)
WHY_STALE = ("a figure in docs or code names the run that made it, and is that run's; the tech "
             "module is in the characterisation's key, so the comment is mended with the next "
             "change that re-characterises")


def stale_figure_rows(root: Path = layout_metrics.REPORTS.parent) -> list[Row]:
    """A row for every :data:`STALE_FIGURES` text still in its file (with its line)."""
    out = []
    for rel, text, now in STALE_FIGURES:
        path = Path(root) / rel
        lines = path.read_text().splitlines() if path.exists() else []
        for n, line in enumerate(lines, 1):
            if text in line:
                out.append(Row("stale figure in the code", f"{rel}:{n}", line.strip().lstrip("# "),
                               now, WHY_STALE))
    return out


def rows(cells_dir: Path = layout_metrics.CELLS_DIR, spec_paths=None,
         bench_json: Path = BENCH) -> list[Row]:
    return (missing_cell_rows(spec_paths) + layout_rows(layout_metrics.measure_library(cells_dir))
            + bench_rows(bench_json) + constraint_rows()
            + stale_figure_rows())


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
