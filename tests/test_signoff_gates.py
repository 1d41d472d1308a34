"""Each gate of the sign-off harness (issue 32) fails when its input is removed or garbled: the
GDS missing, truncated, without the named cell or with the cell emptied, and each tool's report
deleted, truncated or with one line changed to nonsense. The report parsers are fed damaged
copies of reports the tools wrote in this run; each gate also gets its damaged GDS end to end.

The cell under test is the library's first cell, built from source into the test's folder.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.verify import (drc_klayout, drc_magic, faults, harness, invariants, pex_sim,
                               wrappers, xor_kit)
from kanaryflop.verify.common import CellInputs, CheckResult, LayoutError, layout_cell

CELL = library.cells()[0].name
DAMAGES = ("missing", "truncated", "without_cell", "empty_cell")


@pytest.fixture(scope="module")
def cell(tmp_path_factory) -> CellInputs:
    out = tmp_path_factory.mktemp("cell") / CELL
    library.build_cell(CELL, out)
    return CellInputs(CELL, out / f"{CELL}.gds", out / f"{CELL}.spice")


@pytest.fixture(scope="module")
def tapped(cell, tmp_path_factory) -> tuple[Path, str]:
    """The cell between taps (the DRC wrapper): its GDS and top cell."""
    gds = tmp_path_factory.mktemp("tapped") / f"{CELL}__tapped.gds"
    return gds, wrappers.tapped(cell.gds, CELL, gds)


def damaged(gds: Path, cell: str, how: str, out: Path) -> Path:
    """A damaged copy of ``gds`` (the file is left as it is)."""
    import gdstk
    out.parent.mkdir(parents=True, exist_ok=True)
    if how == "missing":
        out.unlink(missing_ok=True)
        return out
    if how == "truncated":
        data = gds.read_bytes()
        out.write_bytes(data[:len(data) // 2])
        return out
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = {c.name: c for c in lib.cells}[cell]
    if how == "without_cell":
        top.name = f"{cell}_renamed"
    elif how == "empty_cell":
        top.remove(*top.polygons, *top.paths, *top.labels, *top.references)
    else:
        raise ValueError(how)
    lib.write_gds(str(out))
    return out


def test_damaged_copies_are_what_they_say(cell, tmp_path):
    """The damages themselves, read with the shared check every gate calls first."""
    assert layout_cell(cell.gds, CELL)["polygons"] > 0
    for how in DAMAGES:
        bad = damaged(cell.gds, CELL, how, tmp_path / f"{how}.gds")
        with pytest.raises(LayoutError):
            layout_cell(bad, CELL)


# ----- Magic DRC -----------------------------------------------------------------------------

def test_magic_refuses_absent_top_cell(tapped, tmp_path):
    """The issue's probe: a top-cell name the GDS does not hold was checked as an empty cell
    with 0 errors."""
    gds, top = tapped
    r = drc_magic.run_one(gds, "no_such_cell", tmp_path)
    assert not r["ok"] and r["errors"] is None, r
    assert "no cell no_such_cell" in r["error"]


@pytest.mark.parametrize("how", ["without_cell", "empty_cell"])
def test_magic_alone_refuses_absent_or_empty_cell(tapped, tmp_path, how):
    """Magic's own answer, without the gdstk check of run_one, refuses the cell too."""
    gds, top = tapped
    bad = damaged(gds, top, how, tmp_path / "bad.gds")
    r = drc_magic.run_magic(bad, top, tmp_path / "w")
    assert not r["ok"] and r["errors"] is None, r
    assert {"without_cell": "holds no cell", "empty_cell": "has no paint"}[how] in r["error"]


@pytest.mark.parametrize("how", DAMAGES)
@pytest.mark.parametrize("tool, count", [(drc_magic, "errors"), (drc_klayout, "violations")])
def test_drc_damaged_gds(tapped, tmp_path, how, tool, count):
    gds, top = tapped
    r = tool.run_one(damaged(gds, top, how, tmp_path / "bad.gds"), top, tmp_path / "w")
    assert not r["ok"] and r[count] is None, r


@pytest.fixture(scope="module")
def magic_reports(cell, tapped, tmp_path_factory) -> dict[str, str]:
    """Magic's DRC report of the clean wrapper and of one with a li1 spacing error."""
    d = tmp_path_factory.mktemp("magic")
    gds, top = tapped
    good = drc_magic.run_one(gds, top, d / "good")
    assert good["ok"] and good["errors"] == 0, good
    spaced = d / "spacing.gds"
    faults.narrow_spacing(cell.gds, CELL, spaced)
    bad_gds = d / "spacing_tapped.gds"
    wrappers.tapped(spaced, CELL, bad_gds)
    bad = drc_magic.run_one(bad_gds, top, d / "bad")
    assert not bad["ok"] and bad["errors"] > 0, bad
    return {"good": (d / "good" / f"{top}.drc.txt").read_text(),
            "bad": (d / "bad" / f"{top}.drc.txt").read_text(), "top": top}


def _lines(text: str) -> list[str]:
    return text.splitlines()


def _change(text: str, prefix: str, new: str, which: int = 0) -> str:
    """The report with its ``which``-th line starting with ``prefix`` replaced by ``new``."""
    lines = _lines(text)
    idx = [i for i, line in enumerate(lines) if line.startswith(prefix)][which]
    lines[idx] = new
    return "\n".join(lines) + "\n"


def _drop(text: str, prefix: str, which: int = 0) -> str:
    lines = _lines(text)
    del lines[[i for i, line in enumerate(lines) if line.startswith(prefix)][which]]
    return "\n".join(lines) + "\n"


def _total_plus_one(text: str) -> str:
    n = int(re.search(r"^TOTAL\t(\d+)$", text, re.M).group(1))
    return _change(text, "TOTAL", f"TOTAL\t{n + 1}")


MAGIC_GARBLES = {
    "empty": lambda t: "",
    "truncated": lambda t: "\n".join(_lines(t)[:len(_lines(t)) // 2]) + "\n",
    "no TOTAL": lambda t: _drop(t, "TOTAL"),
    "two TOTAL": lambda t: t + _lines(t)[-1] + "\n",
    "TOTAL not the sum": _total_plus_one,
    "TOTAL zero": lambda t: _change(t, "TOTAL", "TOTAL\t0"),
    "TOTAL nonsense": lambda t: _change(t, "TOTAL", "TOTAL\tmany"),
    "RULE nonsense": lambda t: _change(t, "RULE", "RULE\tfive\tli.3"),
    "RULE without rule": lambda t: _change(t, "RULE", "RULE\t5"),
    "BOX nonsense": lambda t: _change(t, "BOX", "BOX\t1.38 4.415 oops"),
    "BOX missing": lambda t: _drop(t, "BOX"),
    "BOX extra": lambda t: t.replace("TOTAL", "BOX\t0 0 1 1\nTOTAL"),
    "nonsense line": lambda t: t.replace("STYLE", "Segmentation fault (core dumped)\nSTYLE"),
    "no CELL": lambda t: _drop(t, "CELL"),
    "CELL of another": lambda t: re.sub(r"^CELL\t\S+", "CELL\tother__flat", t, flags=re.M),
    "CELL without paint": lambda t: re.sub(r"^(CELL\t.*\t)\d+$", r"\g<1>0", t, flags=re.M),
    "CELL empty box": lambda t: re.sub(r"^(CELL\t\S+\t)[^\t]+", r"\g<1>0 0 0 0", t, flags=re.M),
    "no STYLE": lambda t: _drop(t, "STYLE"),
    "style fast": lambda t: _change(t, "STYLE", "STYLE\tdrc(fast)"),
    "no cell": lambda t: "NOCELL\tother\n",
}
# garbles of a RULE or BOX line, or of a non-zero TOTAL: the failing report's only
FAILING_ONLY = {"RULE nonsense", "RULE without rule", "BOX nonsense", "BOX missing", "TOTAL zero"}


def test_magic_reports_parse(magic_reports):
    top = magic_reports["top"]
    good = drc_magic.parse_report(magic_reports["good"], top)
    assert good["errors"] == 0 and good["rules"] == {} and good["paint_types"] > 0
    bad = drc_magic.parse_report(magic_reports["bad"], top)
    assert bad["errors"] == sum(bad["rules"].values()) > 1
    assert any("li.3" in r for r in bad["rules"])


@pytest.mark.parametrize("garble", sorted(MAGIC_GARBLES))
def test_magic_garbled_report(magic_reports, garble):
    """Every garble of the failing report (RULE and BOX lines) is refused, and every garble
    of the clean one but those of lines it does not have."""
    top = magic_reports["top"]
    for kind in ("bad",) if garble in FAILING_ONLY else ("bad", "good"):
        text = magic_reports[kind]
        g = MAGIC_GARBLES[garble](text)
        assert g != text
        with pytest.raises(ValueError):
            drc_magic.parse_report(g, top)


def test_magic_run_read_whole(tapped, tmp_path, monkeypatch):
    """run_magic judges Magic's exit, its log and its report, not the report alone: Magic's
    answer damaged after a clean run (a test double around the real run)."""
    gds, top = tapped
    real = drc_magic.magic

    def exits_3(script, cwd, log):
        p = real(script, cwd, log=log)
        return subprocess.CompletedProcess(p.args, 3, p.stdout)

    def says_new_cell(script, cwd, log):
        p = real(script, cwd, log=log)
        (Path(cwd) / log).write_text(p.stdout + "Creating new cell\n")
        return p

    def deletes_report(script, cwd, log):
        p = real(script, cwd, log=log)
        for f in Path(cwd).glob("*.drc.txt"):
            f.unlink()
        return p

    for k, double in enumerate((exits_3, says_new_cell, deletes_report)):
        monkeypatch.setattr(drc_magic, "magic", double)
        r = drc_magic.run_one(gds, top, tmp_path / str(k))
        assert not r["ok"] and r["errors"] is None, (double.__name__, r)


# ----- KLayout DRC ---------------------------------------------------------------------------

def test_klayout_refuses_absent_top_cell(tapped, tmp_path):
    gds, top = tapped
    r = drc_klayout.run_one(gds, "no_such_cell", tmp_path)
    assert not r["ok"] and r["violations"] is None and "no cell no_such_cell" in r["error"], r


def test_klayout_deck_alone_refuses_absent_top_cell(tapped, tmp_path):
    """The deck reads the top cell as $top_cell: KLayout itself fails on a name the GDS does
    not hold (it checked the file's own top cell while the name went in as $topcell)."""
    gds, _ = tapped
    r = drc_klayout.run_deck(gds, "no_such_cell", tmp_path)
    assert not r["ok"] and r["violations"] is None, r


@pytest.fixture(scope="module")
def lyrdb(cell, tmp_path_factory) -> tuple[str, str]:
    """KLayout's report on the wrapper with one li1 spacing error: its text and top cell."""
    d = tmp_path_factory.mktemp("klayout")
    spaced = d / "spacing.gds"
    faults.narrow_spacing(cell.gds, CELL, spaced)
    gds = d / "spacing_tapped.gds"
    top = wrappers.tapped(spaced, CELL, gds)
    r = drc_klayout.run_one(gds, top, d)
    assert not r["ok"] and r["rules"] == {"li.3": 1}, r
    return (d / f"{top}.lyrdb").read_text(), top


def _sub(pattern: str, repl: str, count: int = 1):
    def f(text: str) -> str:
        out, n = re.subn(pattern, repl, text, count=count, flags=re.S)
        assert n, pattern
        return out
    return f


LYRDB_GARBLES = {
    "empty": lambda t: "",
    "truncated": lambda t: t[:len(t) // 2],
    "truncated at the end": lambda t: t[:t.rindex("</report-database>")],
    "item without category": _sub(r"<category>'li\.3'</category>", ""),
    "item of an unknown rule": _sub(r"<category>'li\.3'</category>", "<category>'li.99'</category>"),
    "item with an empty category": _sub(r"<category>'li\.3'</category>", "<category/>"),
    "FEOL rule absent": _sub(r"<category>\s*<name>poly\.2</name>.*?</category>", ""),
    "BEOL rule absent": _sub(r"<category>\s*<name>m1\.2</name>.*?</category>", ""),
    "off-grid rule absent": _sub(r"<category>\s*<name>li_OFFGRID</name>.*?</category>", ""),
    "no categories": _sub(r"<categories>.*?</categories>\s*</category>\s*</categories>",
                          "<categories/>"),
    "no items section": _sub(r"<items>.*</items>", ""),
    "nonsense among the items": _sub(r"<items>", "<items><oops/>"),
    "another top cell": _sub(r"<top-cell>[^<]*</top-cell>", "<top-cell>other</top-cell>"),
    "another deck": _sub(r"sky130A_mr\.drc", "other.drc"),
    "nonsense line": _sub(r"<multiplicity>1</multiplicity>", "Segmentation fault (core dumped)<"),
}


def test_lyrdb_parses(lyrdb, tmp_path):
    text, top = lyrdb
    (tmp_path / "r.lyrdb").write_text(text)
    counts, names = drc_klayout.parse_lyrdb(tmp_path / "r.lyrdb", top)
    assert dict(counts) == {"li.3": 1} and len(names) > 200
    # the same report without its item: clean, every rule listed
    clean = re.sub(r"<item>.*</item>", "", text, flags=re.S)
    (tmp_path / "c.lyrdb").write_text(clean)
    assert drc_klayout.parse_lyrdb(tmp_path / "c.lyrdb", top) == ({}, names)


def test_lyrdb_missing(lyrdb, tmp_path):
    with pytest.raises(ValueError):
        drc_klayout.parse_lyrdb(tmp_path / "none.lyrdb", lyrdb[1])


@pytest.mark.parametrize("garble", sorted(LYRDB_GARBLES))
def test_lyrdb_garbled(lyrdb, tmp_path, garble):
    text, top = lyrdb
    g = LYRDB_GARBLES[garble](text)
    assert g != text
    (tmp_path / "r.lyrdb").write_text(g)
    with pytest.raises(ValueError):
        drc_klayout.parse_lyrdb(tmp_path / "r.lyrdb", top)


# ----- extracted simulation ------------------------------------------------------------------

PEX_VECTORS = 3


@pytest.fixture(scope="module")
def pex_run(cell, tmp_path_factory):
    """A short real run (three vectors, tt): ngspice's output and the measurement names."""
    work = tmp_path_factory.mktemp("pex")
    topo = harness.topology(CELL)
    vecs = harness.sim_vectors(topo)[:PEX_VECTORS]
    r = pex_sim.check(CELL, cell.gds, topo, work, vectors=vecs, corners=("tt",))
    assert r.passed, r.details
    nets = {m: work / f"{CELL}.{m}.spice" for m in pex_sim.MODES}
    _, meas = pex_sim.testbench(CELL, nets, vecs, topo.inputs, topo.outputs, "tt")
    return {"log": (work / "tt" / "ngspice.log").read_text(), "names": [m[0] for m in meas],
            "topo": topo, "vectors": vecs, "nets": nets}


def _meas(log: str, edit) -> str:
    """The output with ``edit(lines, k)`` applied, k the indices of the measurement lines."""
    lines = log.splitlines()
    edit(lines, [i for i, line in enumerate(lines) if line.startswith("m_")])
    return "\n".join(lines) + "\n"


def _set(lines, k, i, text):
    lines[k[i]] = text


NGSPICE_GARBLES = {
    "empty": lambda t: "",
    "truncated in the measurements": lambda t: t[:t.index("\nm_") + 40],
    "truncated after the measurements": lambda t: t[:t.index("Total analysis time")],
    "measurement line nonsense": lambda t: _meas(
        t, lambda lines, k: _set(lines, k, 1, "Segmentation fault (core dumped)")),
    "measurement value nonsense": lambda t: _meas(
        t, lambda lines, k: _set(lines, k, 1, lines[k[1]].split("=")[0] + "= failed")),
    "measurement deleted": lambda t: _meas(t, lambda lines, k: lines.pop(k[2])),
    "measurement twice": lambda t: _meas(t, lambda lines, k: lines.insert(k[2], lines[k[2]])),
    "unknown measurement": lambda t: _meas(
        t, lambda lines, k: lines.insert(k[2], "m_c_unknown_0       =  1.800000e+00")),
    "no measurement block": lambda t: t.replace("Measurements for Transient Analysis", ""),
    "two measurement blocks": lambda t: t.replace(
        "Total analysis time", "Measurements for Transient Analysis\n\nTotal analysis time", 1),
}


def test_ngspice_output_parses(pex_run):
    got = pex_sim.parse_measurements(pex_run["log"], pex_run["names"])
    assert sorted(got) == sorted(pex_run["names"]) and len(got) == 2 * PEX_VECTORS


@pytest.mark.parametrize("garble", sorted(NGSPICE_GARBLES))
def test_ngspice_output_garbled(pex_run, garble):
    g = NGSPICE_GARBLES[garble](pex_run["log"])
    assert g != pex_run["log"]
    with pytest.raises(ValueError):
        pex_sim.parse_measurements(g, pex_run["names"])


def test_pex_truncated_output_end_to_end(cell, pex_run, tmp_path, monkeypatch):
    """ngspice's real output cut in its measurement block before simulate reads it (a test
    double around the real run), and a netlist cut before its .ends: both fail."""
    real = pex_sim.run_tool

    def cut(cmd, cwd, log, **kw):
        p = real(cmd, cwd, log, **kw)
        out = p.stdout[:p.stdout.index("\nm_") + 40]
        (Path(cwd) / log).write_text(out)
        return subprocess.CompletedProcess(p.args, p.returncode, out)

    monkeypatch.setattr(pex_sim, "run_tool", cut)
    topo = pex_run["topo"]
    r = pex_sim.check(CELL, cell.gds, topo, tmp_path / "cut", vectors=pex_run["vectors"],
                      corners=("tt",))
    assert not r.passed and "ngspice" in r.summary, r.summary
    monkeypatch.setattr(pex_sim, "run_tool", real)
    lines = pex_run["nets"]["c"].read_text().splitlines()
    short = tmp_path / f"{CELL}.c.spice"
    short.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    (tmp_path / "sim").mkdir()
    res = pex_sim.simulate(CELL, {"c": short, "rc": pex_run["nets"]["rc"]}, pex_run["vectors"],
                           topo.inputs, topo.outputs, "tt", tmp_path / "sim")
    assert not res["ok"] and res.get("error"), res


@pytest.mark.parametrize("how", DAMAGES)
def test_pex_damaged_gds(cell, pex_run, tmp_path, how):
    r = pex_sim.check(CELL, damaged(cell.gds, CELL, how, tmp_path / "bad.gds"), pex_run["topo"],
                      tmp_path / "w", vectors=pex_run["vectors"], corners=("tt",))
    assert not r.passed, r.details


def test_pex_nothing_measured(cell, pex_run, tmp_path):
    """Vectors that expect no output measure nothing: no pass."""
    quiet = [pex_sim.Vector(v.t, v.inputs) for v in pex_run["vectors"]]
    r = pex_sim.check(CELL, cell.gds, pex_run["topo"], tmp_path, vectors=quiet, corners=("tt",))
    assert not r.passed, r.details


# ----- invariants, XOR against the kit, wrappers ---------------------------------------------

def _signals(cell: CellInputs) -> list[str]:
    return [p for p in harness.lvs.subckt_ports(cell.spice, CELL) if p not in harness.SUPPLIES]


def test_invariants_good_and_without_signals(cell):
    assert invariants.check(CELL, cell.gds, _signals(cell)).passed
    for signals in (None, []):
        r = invariants.check(CELL, cell.gds, signals)
        assert not r.passed and not r.details["pins_on_tracks"]["ok"], r.details


@pytest.mark.parametrize("how", DAMAGES)
def test_invariants_damaged_gds(cell, tmp_path, how):
    r = invariants.check(CELL, damaged(cell.gds, CELL, how, tmp_path / "bad.gds"), _signals(cell))
    assert not r.passed, r.details


@pytest.mark.parametrize("how", DAMAGES)
def test_xor_damaged_gds(cell, tmp_path, how):
    r = xor_kit.check(CELL, damaged(cell.gds, CELL, how, tmp_path / "bad.gds"))
    assert not r.passed and "error" in r.details, r.details


def test_xor_without_kit(cell, monkeypatch):
    """No kit cell read (the kit's library removed): no comparison, no pass."""
    assert xor_kit.check(CELL, cell.gds).passed
    monkeypatch.setattr(xor_kit, "kit_cells", lambda: {})
    r = xor_kit.check(CELL, cell.gds)
    assert not r.passed and "error" in r.details, r.details


@pytest.mark.parametrize("how", DAMAGES)
def test_wrappers_damaged_gds(cell, tmp_path, how):
    with pytest.raises(LayoutError):
        wrappers.build_all(damaged(cell.gds, CELL, how, tmp_path / "bad.gds"), CELL, tmp_path)


# ----- the harness's own verdict -------------------------------------------------------------

def _passing() -> list[CheckResult]:
    return [CheckResult(c, True, 1.0) for c in harness.CHECKS]


def test_verdict():
    assert harness.verdict(_passing())
    assert not harness.verdict([])
    assert not harness.verdict(_passing()[1:])                       # one check missing
    assert not harness.verdict(_passing() + [CheckResult("lvs", True)])   # one check twice
    assert not harness.verdict(_passing() + [CheckResult("wrappers", False)])
    for k in range(len(harness.CHECKS)):
        one_bad = _passing()
        one_bad[k].passed = False
        assert not harness.verdict(one_bad)
        undecided = _passing()
        undecided[k].passed = "yes"
        assert not harness.verdict(undecided)


def test_run_all_check_that_raises(cell, tmp_path, monkeypatch):
    """A check that raises is a failed check in the report, and the cell fails; a report
    without every check (here only the invariants, which pass) never passes."""
    def boom(*a, **kw):
        raise RuntimeError("planted crash")
    monkeypatch.setattr(harness.xor_kit, "check", boom)
    rep = harness.run_all(CELL, cell.gds.parent.parent, tmp_path / "r", tmp_path / "b",
                          checks=("invariants", "xor_kit"))
    assert rep["checks"]["invariants"]["passed"]
    x = rep["checks"]["xor_kit"]
    assert not x["passed"] and "planted crash" in x["details"]["traceback"]
    assert not rep["passed"]
    rep = harness.run_all(CELL, cell.gds.parent.parent, tmp_path / "r", tmp_path / "b",
                          checks=("invariants",))
    assert rep["checks"]["invariants"]["passed"] and not rep["passed"]
    assert rep["missing"] == [c for c in harness.CHECKS if c != "invariants"]


@pytest.mark.parametrize("how", ["missing", "without_cell"])
def test_run_all_damaged_gds(cell, tmp_path, how):
    """Every check of the harness on a GDS that is not there or lacks the cell: each reports a
    failure (none raises out of run_all), the wrappers too, and the cell fails."""
    d = tmp_path / "cells" / CELL
    d.mkdir(parents=True)
    damaged(cell.gds, CELL, how, d / f"{CELL}.gds")
    (d / f"{CELL}.spice").write_text(cell.spice.read_text())
    rep = harness.run_all(CELL, tmp_path / "cells", tmp_path / "r", tmp_path / "b")
    assert not rep["passed"] and "missing" not in rep
    assert set(rep["checks"]) == {*harness.CHECKS, "wrappers"}
    failed = {c for c, r in rep["checks"].items() if not r["passed"]}
    assert failed == set(rep["checks"]), rep["checks"]
    assert "no wrapper layouts" in rep["checks"]["drc_magic"]["summary"]


def test_reports_name_files_relative_to_the_repository(tmp_path):
    """A cell's sign-off report names the repository's files relative to it (the committed
    reports/signoff/*.json are the same on every checkout); files elsewhere stay absolute."""
    import json as _json

    from kanaryflop.verify.common import CELLS_DIR, ROOT
    cell = library.cells()[0].name
    if not (CELLS_DIR / cell / f"{cell}.gds").exists():
        library.build_cell(cell)
    harness.run_all(cell, reports=tmp_path / "reports", build=tmp_path / "build",
                    checks=("invariants",))
    text = (tmp_path / "reports" / f"{cell}.json").read_text()
    rep = _json.loads(text)
    assert rep["gds"] == f"build/cells/{cell}/{cell}.gds" and rep["checks"]["invariants"]["passed"]
    assert str(ROOT) + "/" not in text
