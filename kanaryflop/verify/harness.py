"""Sign-off harness: every check on every built cell, one JSON report per cell and a summary.

``kanaryflop signoff -j N [cells...]`` (default: every library cell built in build/cells). Each check reads the
cell's GDS (and its reference schematic, for LVS), never the generator's data. Reports go to
reports/signoff/<cell>.json and reports/signoff/summary.md; scratch files to build/signoff/<cell>/.
A cell passes only when every one of CHECKS gave one result and each passed (:func:`verdict`).
"""
from __future__ import annotations

import json
import multiprocessing as mp
import sys
import time
import traceback
from pathlib import Path

from . import drc_klayout, drc_magic, invariants, lvs, pex_sim, wrappers, xor_kit
from kanaryflop.paths import report_text

from .common import CELLS_DIR, REPORTS, SIGNOFF_BUILD, CellInputs, CheckResult, workdir

CHECKS = ("drc_magic", "drc_klayout", "lvs", "pex_sim", "invariants", "xor_kit")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def topology(cell: str):
    """The cell's Topology from the library; the harness's own kit-derived test layout otherwise."""
    from . import devcell
    if cell == devcell.DEV_CELL:
        return devcell.topology()
    import kanaryflop.library as library
    return library.topology(cell)


def sim_vectors(topo):
    """Test vectors: the topology's own sequence if it has one, else every input combination of
    a combinational cell. None when neither exists (the check then fails: not verified)."""
    seq = getattr(topo, "test_vectors", None)
    if callable(seq):
        return [v if isinstance(v, pex_sim.Vector) else pex_sim.Vector(*v) for v in seq()]
    if topo.function and set(topo.function) == set(topo.outputs):
        return pex_sim.combinational_vectors(topo)
    return None


def _guard(name: str, fn, *a, **kw) -> CheckResult:
    t0 = time.perf_counter()
    try:
        return fn(*a, **kw)
    except Exception as e:  # a crashing check is a failed check, with its traceback reported
        return CheckResult(name, False, time.perf_counter() - t0, f"error: {e}",
                           {"traceback": traceback.format_exc()})


def _pex(inputs: CellInputs, work: Path) -> CheckResult:
    topo = topology(inputs.cell)
    vecs = sim_vectors(topo)
    if vecs is None:
        return CheckResult(pex_sim.NAME, False, 0.0,
                           "no test vectors (sequential cell without a sequence): not verified")
    return pex_sim.check(inputs.cell, inputs.gds, topo, work, vectors=vecs)


def _invariants(inputs: CellInputs) -> CheckResult:
    """The invariants, the signal pins being the reference schematic's ports without supplies
    (none when the schematic is missing or lacks the subcircuit: the check then fails)."""
    signals = [p for p in lvs.subckt_ports(inputs.spice, inputs.cell) if p not in SUPPLIES] \
        if inputs.spice.exists() else None
    return invariants.check(inputs.cell, inputs.gds, signals)


def verdict(results: list[CheckResult]) -> bool:
    """A cell passes only when each of CHECKS gave exactly one result and every result passed:
    a missing check, a check that raised (_guard: a failed result) or no result is no pass."""
    names = [r.check for r in results]
    return (bool(results) and all(c in names for c in CHECKS) and len(names) == len(set(names))
            and all(r.passed is True for r in results))


def run_all(cell: str, cells_dir: Path = CELLS_DIR, reports: Path = REPORTS,
            build: Path = SIGNOFF_BUILD, checks=CHECKS, inputs: CellInputs | None = None,
            progress=None) -> dict:
    """Run the checks on one cell; writes <reports>/<cell>.json and returns its content."""
    inputs = inputs or CellInputs.from_build(cell, cells_dir)
    t0 = time.perf_counter()
    results: list[CheckResult] = []
    layouts = None

    def note(r: CheckResult):
        results.append(r)
        if progress:
            progress(cell, r)

    for name in checks:
        work = workdir(cell, name, build)
        if name in ("drc_magic", "drc_klayout"):
            if layouts is None:
                lw = workdir(cell, "wrappers", build)
                layouts = _guard("wrappers", wrappers.build_all, inputs.gds, cell, lw)
                if isinstance(layouts, CheckResult):
                    note(layouts)
            if isinstance(layouts, CheckResult):     # no wrapper layouts: no DRC verdict
                note(CheckResult(name, False, 0.0, f"no wrapper layouts ({layouts.summary})"))
                continue
            mod = drc_magic if name == "drc_magic" else drc_klayout
            note(_guard(name, mod.check, cell, layouts, work))
        elif name == "lvs":
            note(_guard(name, lvs.check, cell, inputs.gds, inputs.spice, work))
        elif name == "pex_sim":
            note(_guard(name, _pex, inputs, work))
        elif name == "invariants":
            note(_guard(name, _invariants, inputs))
        elif name == "xor_kit":
            note(_guard(name, xor_kit.check, cell, inputs.gds))
        else:
            raise ValueError(f"unknown check {name}")
    report = {"cell": cell, "gds": str(inputs.gds), "spice": str(inputs.spice),
              "passed": verdict(results),
              "seconds": round(time.perf_counter() - t0, 2),
              "checks": {r.check: r.to_json() for r in results}}
    missing = [c for c in CHECKS if c not in report["checks"]]
    if missing:
        report["missing"] = missing
    reports = Path(reports)
    reports.mkdir(parents=True, exist_ok=True)
    (reports / f"{cell}.json").write_text(report_json(report))
    return report


def report_json(report: dict) -> str:
    """The committed form of a cell's report: files named relative to the repository
    (:func:`kanaryflop.paths.report_text`) and no run times (they differ from run to run: `kanaryflop
    bench` measures them), so a sign-off that finds the same leaves the work tree as it was."""
    def strip(x):
        if isinstance(x, dict):
            return {k: strip(v) for k, v in x.items() if k != "seconds"}
        return [strip(v) for v in x] if isinstance(x, list) else x
    return report_text(json.dumps(strip(report), indent=1, default=str)) + "\n"


def _print_progress(cell: str, r: CheckResult) -> None:
    print(f"  {cell:32s} {r.check:12s} {'PASS' if r.passed else 'FAIL'} {r.seconds:6.1f} s  "
          f"{r.summary}", flush=True)


def _worker(job):
    cell, cells_dir, reports, build = job
    return run_all(cell, Path(cells_dir), Path(reports), Path(build), progress=_print_progress)


def summary(reports: list[dict]) -> str:
    lines = ["# Sign-off summary", "",
             "Each entry: PASS/FAIL of the check (run times: `kanaryflop bench`). Details in "
             "<cell>.json.", "",
             "| cell | " + " | ".join(CHECKS) + " | result |",
             "|" + "---|" * (len(CHECKS) + 2)]
    for rep in sorted(reports, key=lambda r: r["cell"]):
        cells = []
        for c in CHECKS:
            r = rep["checks"].get(c)
            cells.append("-" if r is None else "PASS" if r["passed"] else "FAIL")
        lines.append(f"| {rep['cell']} | " + " | ".join(cells)
                     + f" | {'PASS' if rep['passed'] else 'FAIL'} |")
    failing = [rep for rep in reports if not rep["passed"]]
    if failing:
        lines += ["", "## Failures", ""]
        for rep in sorted(failing, key=lambda r: r["cell"]):
            for c, r in rep["checks"].items():
                if not r["passed"]:
                    lines.append(f"- {rep['cell']} {c}: {r['summary']}")
    return "\n".join(lines) + "\n"


def run_cells(cells: list[str], jobs: int = 1, cells_dir: Path = CELLS_DIR,
              reports: Path = REPORTS, build: Path = SIGNOFF_BUILD) -> list[dict]:
    work = [(c, str(cells_dir), str(reports), str(build)) for c in cells]
    out = []
    if jobs > 1 and len(cells) > 1:
        with mp.get_context("spawn").Pool(min(jobs, len(cells))) as pool:
            for i, rep in enumerate(pool.imap_unordered(_worker, work), 1):
                out.append(rep)
                print(f"[{i}/{len(cells)}] {rep['cell']}: {'PASS' if rep['passed'] else 'FAIL'} "
                      f"({rep['seconds']:.1f} s)", flush=True)
    else:
        for i, job in enumerate(work, 1):
            rep = _worker(job)
            out.append(rep)
            print(f"[{i}/{len(cells)}] {rep['cell']}: {'PASS' if rep['passed'] else 'FAIL'} "
                  f"({rep['seconds']:.1f} s)", flush=True)
    Path(reports).mkdir(parents=True, exist_ok=True)
    (Path(reports) / "summary.md").write_text(summary(out))
    return out


def add_arguments(parser) -> None:
    parser.add_argument("cells", nargs="*", help="cells to check (default: all in build/cells)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="cells checked in parallel")
    parser.add_argument("--cells-dir", type=Path, default=CELLS_DIR,
                        help="directory of built cells (<cell>/<cell>.gds and .spice)")
    parser.add_argument("--reports", type=Path, default=REPORTS, help="report directory")


def run(args) -> int:
    if not args.cells:       # the library's cells (candidates only when named)
        import kanaryflop.library as library
        args.cells = [c.name for c in library.cells()
                      if (Path(args.cells_dir) / c.name / f"{c.name}.gds").exists()]
    cells = args.cells
    if not cells:
        print(f"kanaryflop signoff: no cells in {args.cells_dir}", file=sys.stderr)
        return 1
    print(f"signoff: {len(cells)} cells, {args.jobs} jobs", flush=True)
    reps = run_cells(cells, args.jobs, args.cells_dir, args.reports)
    bad = [r["cell"] for r in reps if not r["passed"]]
    print(f"signoff: {len(reps) - len(bad)}/{len(reps)} cells pass; summary in "
          f"{Path(args.reports) / 'summary.md'}", flush=True)
    if bad:
        print(f"signoff: failing: {' '.join(sorted(bad))}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":   # python -m kanaryflop.verify.harness [-j N] [cells...]
    import argparse
    ap = argparse.ArgumentParser(prog="kanaryflop signoff", description=__doc__)
    add_arguments(ap)
    sys.exit(run(ap.parse_args()))
