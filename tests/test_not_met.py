"""reports/not_met.md (kanaryflop not-met): every figure the library does not meet yet, from the
code. The expected rows are recomputed here from the specs and from the built GDS: wiring style
with wiring_style_violations, widths from the frame read with gdstk (not the metrics' KLayout
reader)."""
from pathlib import Path

import gdstk
import pytest

from kanaryflop import cli, library, spec
from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import not_met


def table(path) -> list[list[str]]:
    """The rows of the markdown table in ``path`` (header and rule dropped)."""
    lines = [l for l in path.read_text().splitlines() if l.startswith("| ")]
    assert lines[0] == "| what | cell/family | measured | target | why |"
    return [[c.strip() for c in l.strip("|").split(" | ")] for l in lines[1:]]


def written(tmp_path, name="not_met.md"):
    out = tmp_path / name
    assert cli.main(["not-met", "--out", str(out)]) == 0
    return out


def gds(cell):
    return library.CELLS_DIR / cell / f"{cell}.gds"


def test_wiring_rows_are_the_cells_failing_the_wiring_style(tmp_path):
    from kanaryflop.verify.layout_metrics import wiring_style_violations
    rows = table(written(tmp_path))
    got: dict[str, int] = {}
    for what, cell, *_ in rows:
        if what.startswith(not_met.WIRING):
            got[cell] = got.get(cell, 0) + 1
    expected = {c.name: len(v) for c in library.cells()
                if (v := wiring_style_violations(gds(c.name), c.name))}
    assert got == expected


def test_every_missing_cell_and_unbuilt_family_is_listed(tmp_path):
    rows = table(written(tmp_path))
    subjects = {r[1] for r in rows}
    specs = spec.load_specs()
    unbuilt = sorted({sp.function for sp in specs} - set(library.FAMILIES))
    assert unbuilt, "every spec family has a generator: this test has nothing to show"
    for function in unbuilt:
        drives = []
        for sp in specs:
            if sp.function == function:
                drives += [d for d in sp.drives if d not in drives]
        assert f"family {function}, drives {'/'.join(drives)}" in subjects, function
    have = {c.name for c in library.cells()}
    for sp in specs:
        fam = library.FAMILIES.get(sp.function)
        for d in sp.drives if fam else ():
            assert fam.cell_name(d) in have or fam.cell_name(d) in subjects, (sp.function, d)


def test_width_rows_are_the_cells_wider_than_the_tap_room(tmp_path):
    rows = table(written(tmp_path))
    got = {r[1] for r in rows if r[0] == "cell width"}
    wide = set()
    for c in library.cells():
        top = gdstk.read_gds(gds(c.name)).top_level()
        assert len(top) == 1
        pb = top[0].get_polygons(layer=tech.LAYERS["prbndry"][0],
                                 datatype=tech.LAYERS["prbndry"][1])
        (x0, _), (x1, _) = pb[0].bounding_box()
        if round((x1 - x0) * 1000) > tech.MAX_CELL_SITES * tech.SITE_W:
            wide.add(c.name)
    assert got == wide


def test_same_output_twice_and_equal_to_the_committed_report(tmp_path):
    a, b = written(tmp_path, "a.md").read_text(), written(tmp_path, "b.md").read_text()
    assert a == b
    assert not_met.OUT.read_text() == a, "reports/not_met.md is stale: run kanaryflop not-met"


def test_width_target_rows_are_the_cells_above_their_family_target(tmp_path):
    rows = table(written(tmp_path))
    got = {r[1]: r[2] for r in rows if r[0] == "cell width target"}
    over = {}
    for c in library.cells():
        top = gdstk.read_gds(gds(c.name)).top_level()[0]
        pb = top.get_polygons(layer=tech.LAYERS["prbndry"][0], datatype=tech.LAYERS["prbndry"][1])
        (x0, _), (x1, _) = pb[0].bounding_box()
        sites = round((x1 - x0) * 1000) / tech.SITE_W
        target = library.target_sites(c.name)
        assert target is not None, f"{c.name}: its family states no width target"
        if sites > target:
            over[c.name] = f"{sites:g} sites ({(x1 - x0):.2f} um)"
    assert got == over


def test_width_target_row_edges():
    """A cell one site above its family's target is a row; at the target it is not."""
    from kanaryflop.verify.layout_metrics import LayoutMetrics
    cell = "kanaryflop__razor_1"
    target = library.target_sites(cell)

    def metrics(sites):
        return LayoutMetrics(cell, sites * tech.SITE_W, tech.CELL_H, sites, 46, 1.0, 0.3, 0.05,
                             0.0, 0, 0)

    assert [r.what for r in not_met.layout_rows([metrics(target + 1)])] == ["cell width target"]
    assert not_met.layout_rows([metrics(target)]) == []


def _bench_report(tmp_path, lib_dir, agree=True, sha=None, entries=None,
                  histories=("short", "long")):
    import hashlib
    import json
    tmp_path.mkdir(exist_ok=True)
    ents = entries if entries is not None else [
        {"cell": "kanaryflop__errlatch_1", "corner": "tt", "pin": "E", "timing_type":
         "min_pulse_width", "table": "rise_constraint", "index_1": 0.01, "index_2": None,
         "L_ps": 91.6, "worst_state": "ERR0", "B_ps": 88.4, "agree": agree,
         "why": "agrees" if agree else "optimistic: fails at L in 1 state(s)"}]
    lib = {}
    for corner in ("tt", "ss", "ff"):
        (p,) = sorted(Path(lib_dir).glob(f"*__{corner}_*.lib"))
        lib[corner] = {"sha256": sha or hashlib.sha256(p.read_text().encode()).hexdigest()}
    path = tmp_path / "constraint_bench.json"
    path.write_text(json.dumps({"liberty": lib, "entries": ents, "histories": list(histories)}))
    return path


def test_constraint_bench_rows(tmp_path):
    """The independent constraint bench's report: a disagreeing entry is a row, an agreeing
    one is not; a report judged against another Liberty, a missing report, the entries not
    checked and every listed miss are rows; a garbled misses list raises."""
    lib_dir = not_met.LIB
    empty = tmp_path / "misses.tsv"
    empty.write_text("# none\n")
    ok = _bench_report(tmp_path, lib_dir)
    ci = not_met.CI_SHORT_HISTORY[0]
    got = not_met.constraint_rows(ok, empty, lib_dir)
    assert [r.what for r in got] == ["constraint entries checked by the independent bench", ci]
    assert got[0].measured.startswith("1 of ")
    # a report judged after one history only is a row
    short = _bench_report(tmp_path / "s", lib_dir, histories=("short",))
    got = not_met.constraint_rows(short, empty, lib_dir)
    assert [r.measured for r in got if r.what == "independent constraint bench"] == [
        "judged after the short history only"]
    # an entry judged by two reports counts once; a disagreement in either is its row
    both = not_met.constraint_rows((ok, _bench_report(tmp_path / "b", lib_dir, agree=False)),
                                   empty, lib_dir)
    assert [r.what for r in both] == ["constraint entry disagrees with the independent bench",
                                      "constraint entries checked by the independent bench", ci]
    assert both[1].measured.startswith("1 of ")
    # an off-grid entry is judged (its disagreement a row) but is not a table entry checked
    off = _bench_report(tmp_path / "o", lib_dir, agree=False, entries=[
        {"cell": "kanaryflop__errlatch_1", "corner": "tt", "pin": "E", "timing_type":
         "min_pulse_width", "table": "rise_constraint", "index_1": 0.0175, "index_2": None,
         "L_ps": 95.0, "worst_state": "ERR0", "B_ps": 96.0, "agree": False,
         "why": "optimistic: fails at L in 1 state(s)"}])
    got = not_met.constraint_rows((ok, off), empty, lib_dir)
    assert [r.what for r in got][:2] == ["constraint entry disagrees with the independent bench",
                                         "constraint entries checked by the independent bench"]
    assert got[1].measured.startswith("1 of ")
    bad = _bench_report(tmp_path, lib_dir, agree=False)
    got = [r.what for r in not_met.constraint_rows(bad, empty, lib_dir)]
    assert got[0] == "constraint entry disagrees with the independent bench" and len(got) == 3
    other = _bench_report(tmp_path, lib_dir, sha="0" * 64)
    got = [r.subject for r in not_met.constraint_rows(other, empty, lib_dir)
           if r.what == "independent constraint bench"]
    assert got == [f"library {c} (constraint_bench.json)" for c in ("ff", "ss", "tt")]
    got = not_met.constraint_rows(tmp_path / "none.json", empty, lib_dir)
    assert got[0].measured == "none.json missing"
    listed = tmp_path / "listed.tsv"
    listed.write_text("kanaryflop__razor_1\ttt\tD\tCLK\tsetup_rising\trise_constraint\t0.026\t"
                      "0.073\toff-grid: interpolation\n")
    got = not_met.constraint_rows(ok, listed, lib_dir)
    assert got[-1].what == "seeded constraint check disagrees (a listed miss)"
    assert got[-1].measured == "off-grid: interpolation"
    assert not_met.constraint_rows(ok, tmp_path / "gone.tsv", lib_dir)[-1].measured == \
        "gone.tsv missing"
    listed.write_text("kanaryflop__razor_1\ttt\tD\n")
    with pytest.raises(ValueError, match="9 tab-separated fields"):
        not_met.constraint_rows(ok, listed, lib_dir)


def test_stale_figure_rows(tmp_path):
    """A listed stale figure still in its file is a row naming its line; mended, no row."""
    (rel, text, _), = not_met.STALE_FIGURES
    path = tmp_path / rel
    path.parent.mkdir(parents=True)
    path.write_text(f"x = 1\n# {text} and more\n")
    got = not_met.stale_figure_rows(tmp_path)
    assert [r.subject for r in got] == [f"{rel}:2"] and got[0].measured.startswith(text)
    path.write_text("x = 1\n# the figures of the run that made them\n")
    assert not_met.stale_figure_rows(tmp_path) == []
