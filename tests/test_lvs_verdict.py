"""The LVS verdict reads netgen's whole answer and fails on what it cannot account for (issue 32),
for the cell (kanaryflop.verify.lvs) and the block (block/lvs.py, the same parser).

Inputs garbled: the report deleted, empty, truncated before the final result, each line in turn
changed to nonsense, plausible edits (a property error, the top cell's pins altered, a second
final result), netgen's exit status and log, and the extraction's netlist missing.

tests/cases/kf_block.netgen.out is netgen 1.5.321's report on the routed block, written by
`python -m block.flow` (block/lvs.py) on branch i32-lvs at 09b215e: the block's parser is tested
on it without running the block flow."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.verify import lvs

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from block import lvs as block_lvs  # noqa: E402

CELL = "kanaryflop__razor_1"
BLOCK = "kf_block"
BLOCK_REPORT = Path(__file__).parent / "cases" / "kf_block.netgen.out"
NONSENSE = "#% garbled %#"


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("cell")
    library.build_cell(CELL, out / CELL)
    return out / CELL / f"{CELL}.gds", out / CELL / f"{CELL}.spice"


@pytest.fixture(scope="module")
def cell_report(cell, tmp_path_factory):
    """netgen's report on the undamaged cell, from a run of the check."""
    gds, spice = cell
    work = tmp_path_factory.mktemp("report")
    res = lvs.check(CELL, gds, spice, work)
    assert res.passed, res.summary
    return (work / "netgen.out").read_text()


def reports(cell_report):
    return {CELL: cell_report, BLOCK: BLOCK_REPORT.read_text()}


@pytest.fixture(params=[CELL, BLOCK])
def report(request, cell_report):
    return request.param, reports(cell_report)[request.param]


def test_the_undamaged_reports_pass(report):
    top, text = report
    v = lvs.verdict(text, top)
    assert v["ok"] and v["match"] and v["pins_equivalent"], v["problems"]
    assert v["devices"][0] == v["devices"][1] > 0


@pytest.mark.parametrize("text", [None, ""], ids=["deleted", "empty"])
def test_no_report_fails(report, text):
    top, _ = report
    v = lvs.verdict(text, top)
    assert not v["ok"] and not v["match"] and v["problems"]


def test_truncated_before_the_final_result_fails(report):
    top, text = report
    lines = text.splitlines(keepends=True)
    final = next(i for i, x in enumerate(lines) if x.startswith("Final result:"))
    for k in range(final + 1):       # every cut before the final result's line, at a line end
        v = lvs.verdict("".join(lines[:k]), top)
        assert not v["ok"], (k, lines[k - 1] if k else "")


def test_each_line_changed_to_nonsense_fails(report):
    top, text = report
    lines = text.splitlines()
    for k in range(len(lines)):
        garbled = "\n".join([*lines[:k], NONSENSE, *lines[k + 1:]]) + "\n"
        v = lvs.verdict(garbled, top)
        assert not v["ok"], (k, lines[k])
        assert v["problems"], (k, lines[k])


def _top_line(text: str, top: str, line: str) -> int:
    """The index of ``line`` in the top cell's own section (after its summary table's head)."""
    lines = text.splitlines()
    start = max(i for i, x in enumerate(lines[:-1]) if x == "Subcircuit summary:"
                and lines[i + 1].startswith(f"Circuit 1: {top} "))
    return next(i for i in range(start, len(lines)) if lines[i].startswith(line))


def _edit(text: str, k: int, new: list[str]) -> str:
    lines = text.splitlines()
    return "\n".join([*lines[:k], *new, *lines[k + 1:]]) + "\n"


EDITS = {
    # the top's pins forced by netgen: not a reordering (netgen pairs them by name)
    "top pins altered": ("Cell pin lists are equivalent.",
                         lambda top, x: [f"Cell pin lists for {top} and {top} altered to match."]),
    "top match with property errors": ("Netlists match", lambda top, x: [
        x.rstrip(".") + " with property errors.",
        "sky130_fd_pr__nfet_01v8:1 vs. sky130_fd_pr__nfet_01v8:MN1:",
        " w circuit1: 0.42   circuit2: 0.43   (delta=2.35%, cutoff=1%)"]),
    "property errors after the final result": ("Final result:", lambda top, x: [
        x, "Property errors were found.", "", "The following cells had property errors:",
        f" {top}"]),
    "final result not a match": ("Final result:", lambda top, x: [
        "Final result: Top level cell failed pin matching."]),
    "final result twice": ("Final result:", lambda top, x: [x, ".", x]),
    "netlists do not match": ("Netlists match", lambda top, x: ["Netlists do not match."]),
    "device count mismatch": ("Number of devices:", lambda top, x: [
        x.replace("|", " **Mismatch**|", 1)]),
}


@pytest.mark.parametrize("edit", sorted(EDITS))
def test_plausible_edits_fail(report, edit):
    top, text = report
    line, new = EDITS[edit]
    k = _top_line(text, top, line)
    v = lvs.verdict(_edit(text, k, new(top, text.splitlines()[k])), top)
    assert not v["ok"], (edit, v)


def test_a_pin_row_mismatch_in_the_top_fails(report):
    top, text = report
    lines = text.splitlines()
    k = _top_line(text, top, "Subcircuit pins:") + 3        # the first row of its pin table
    left, right = lines[k].split("|")
    v = lvs.verdict(_edit(text, k, [f"{left}|(no pin, node is {left.strip()})"]), top)
    assert not v["ok"] and not v["pins_equivalent"], v


def test_a_device_pair_with_pins_altered_fails(report):
    """netgen prints a pin verdict for every device class too: each must be "equivalent"."""
    top, text = report
    lines = text.splitlines()
    k = lines.index("Cell pin lists are equivalent.")       # the first pair: a device class
    assert lines[k + 1].startswith("Device classes sky130_fd_pr__")
    v = lvs.verdict(_edit(text, k, ["Cell pin lists for x and x altered to match."]), top)
    assert not v["ok"]
    assert v["pins_equivalent"]                             # the top's own pins still are


def test_another_top_name_fails(report):
    _, text = report
    v = lvs.verdict(text, "some_other_cell")
    assert not v["ok"] and not v["pins_equivalent"]


# --- the cell's check, end to end: netgen's report, exit status and log, the extraction --------

def _garble_netgen(monkeypatch, how):
    """The check's netgen run, then ``how`` applied to its report, log and exit status."""
    real = lvs.run_tool

    def run_tool(cmd, cwd, log, *a, **kw):
        p = real(cmd, cwd, log, *a, **kw)
        if cmd[0] == "netgen":
            return how(Path(cmd[-1]), Path(cwd) / log, p)
        return p
    monkeypatch.setattr(lvs, "run_tool", run_tool)


def _deleted(rep, log, p):
    rep.unlink()
    return p


def _emptied(rep, log, p):
    rep.write_text("")
    return p


def _truncated(rep, log, p):
    t = rep.read_text()
    rep.write_text(t[:t.index("Final result:")])
    return p


def _nonsense(rep, log, p):
    t = rep.read_text()
    k = t.rindex("Cell pin lists are equivalent.")          # the top cell's own
    rep.write_text(t[:k] + NONSENSE + t[k + len("Cell pin lists are equivalent."):])
    return p


def _exit_status(rep, log, p):
    return subprocess.CompletedProcess(p.args, 1, p.stdout)


def _no_lvs_done(rep, log, p):
    log.write_text(log.read_text().replace("LVS Done.", ""))
    return p


# each garbling and the reason the verdict must give
GARBLED = {_deleted: "no netgen report", _emptied: "report is empty",
           _truncated: "no 'Final result:' line", _nonsense: "not a line of netgen's report",
           _exit_status: "netgen exit status 1", _no_lvs_done: "has no 'LVS Done.'"}


@pytest.mark.parametrize("how", list(GARBLED), ids=lambda f: f.__name__.strip("_"))
def test_cell_check_fails_on_a_garbled_netgen_run(cell, tmp_path, monkeypatch, how):
    gds, spice = cell
    _garble_netgen(monkeypatch, how)
    res = lvs.check(CELL, gds, spice, tmp_path)
    assert not res.passed, res.summary
    assert any(GARBLED[how] in p for p in res.details["problems"]), res.details["problems"]


@pytest.mark.parametrize("damage", ["deleted", "no subckt"])
def test_cell_check_fails_without_the_extracted_netlist(cell, tmp_path, monkeypatch, damage):
    gds, spice = cell
    real = lvs.magic

    def magic(script, cwd, *a, **kw):
        p = real(script, cwd, *a, **kw)
        net = Path(cwd) / f"{CELL}.lay.spice"
        if damage == "deleted":
            net.unlink()
        else:
            net.write_text("* no subcircuit\n")
        return p
    monkeypatch.setattr(lvs, "magic", magic)
    res = lvs.check(CELL, gds, spice, tmp_path)
    assert not res.passed and "no netlist" in res.summary, res.summary


# --- the block's run, end to end on the stored report (no flow run) -----------------------------

@pytest.mark.parametrize("how", [None, _deleted, _emptied, _truncated, _nonsense, _exit_status,
                                 _no_lvs_done],
                         ids=lambda f: "undamaged" if f is None else f.__name__.strip("_"))
def test_block_run_reads_the_cells_verdict(tmp_path, monkeypatch, how):
    """block/lvs.run with the extraction and netgen replaced by the stored block report: ok only
    undamaged."""
    def extract(gds, top, work):
        net = Path(work) / f"{top}.lay.spice"
        net.write_text(f".subckt {top} clk VDD\n+ VSS\n.ends\n")
        return net

    def run_tool(cmd, cwd, log, *a, **kw):
        script = Path(cmd[-1]).read_text()
        rep = Path(script.split()[-2])
        rep.write_text(BLOCK_REPORT.read_text())
        (Path(cwd) / log).write_text("Logging ... disabled\nLVS Done.\n")
        p = subprocess.CompletedProcess(cmd, 0, "")
        return how(rep, Path(cwd) / log, p) if how else p
    monkeypatch.setattr(block_lvs.cell_lvs, "extract", extract)
    monkeypatch.setattr(block_lvs, "run_tool", run_tool)
    res = block_lvs.run(tmp_path / "x.gds", tmp_path / "x.v", tmp_path / "x.cdl", BLOCK,
                        tmp_path / "lvs")
    assert res["ok"] is (how is None), res
    if how:
        assert any(GARBLED[how] in p for p in res["problems"]), res["problems"]
    assert res["layout_ports"] == ["clk", "VDD", "VSS"]
