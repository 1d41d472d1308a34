"""Liberty views: OpenSTA reads them, the tables interpolate to fresh simulations within 10 %, a
damaged table is caught, and the committed files are what the code regenerates.

The characterisation the Liberty is rendered from is committed (lib/libchar/<corner>.json) under
a key hashing every input (extracted netlists, the code, the kit's models, the corner): these
tests read it only while its key is the current inputs' (libchar.run.stored: a stale database
fails, it is never re-simulated here; `make views` writes it);
``test_fresh_run_reproduces_committed_tables`` re-simulates one cell of every family at tt
from scratch with one ngspice process and must give the committed tables.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.libchar import arcs, cell_arcs, grid, interp, run, setclear, sta
from kanaryflop.schematic import behaviour
from kanaryflop.views import liberty, writer

CORNERS = run.LIBERTY_CORNERS
LIB = writer.LIB


def _ensure_built():
    for ref in library.cells():
        if not (library.CELLS_DIR / ref.name / f"{ref.name}.gds").exists():
            library.build_cell(ref.name)


@pytest.fixture(scope="module")
def characterised():
    """The committed characterisation, refused (run.Stale) unless its key is the current
    inputs' (every cell re-extracted from its freshly built GDS)."""
    _ensure_built()
    return run.stored(CORNERS)


@pytest.fixture(scope="module")
def regenerated(characterised):
    return writer.from_results(characterised)


def committed(corner: str) -> str:
    return (LIB / liberty.file_name(corner)).read_text()


def test_file_names_pair_with_the_kit():
    assert [liberty.file_name(c) for c in CORNERS] == [
        "kanaryflop__tt_025C_1v80.lib", "kanaryflop__ss_100C_1v60.lib",
        "kanaryflop__ff_n40C_1v95.lib"]
    for c in CORNERS:
        kit = sta.KIT_LIBERTY.parent / f"sky130_fd_sc_hd__{liberty.corner_name(c)}.lib"
        assert kit.exists(), kit


def test_committed_equals_regenerated(regenerated):
    """Every timing view (Liberty per corner, the Verilog models, the characterisation database
    itself) is what the code renders from the characterisation of the current inputs."""
    names = ([liberty.file_name(c) for c in CORNERS] + ["kanaryflop.v"]
             + [writer.db_name(c) for c in CORNERS])
    assert sorted(regenerated) == sorted(names)
    for name in names:
        assert (LIB / name).read_text() == regenerated[name], f"lib/{name} is stale"


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_liberty_without_warnings(corner, tmp_path):
    r = sta.read_liberty(LIB / liberty.file_name(corner), tmp_path)
    assert r["problems"] == []
    assert r["ok"]
    assert r["cells"] == len(library.cells())


def test_sta_read_check_catches_a_broken_liberty(tmp_path):
    """The read check is not blind: an undefined table template makes sta complain."""
    bad = tmp_path / "bad.lib"
    bad.write_text(committed("tt").replace('cell_rise ("kf_delay_', 'cell_rise ("nosuch_', 1))
    r = sta.read_liberty(bad, tmp_path / "w")
    assert not r["ok"] and r["problems"]


@pytest.mark.parametrize("corner", CORNERS)
def test_report_checks_through_our_cells(corner, tmp_path):
    case = sta.CASES / "sta_or4"
    r = sta.report_checks([LIB / liberty.file_name(corner)], case.with_suffix(".v"),
                          case.with_suffix(".sdc"), case.name, tmp_path)
    assert r["problems"] == [], r["report"][-2000:]
    assert r["ok"], r["report"][-2000:]
    # both drives appear on the reported paths, with positive delays taken from our tables
    for cell in ("kanaryflop__or4_1", "kanaryflop__or4_2"):
        delays = re.findall(rf"^\s*([0-9.]+)\s+[0-9.]+\s+[\^v] u_or\d/X \({cell}\)", r["report"],
                            re.M)
        assert delays and all(float(d) > 0 for d in delays), cell
    assert all(math.isfinite(s) for s in r["slacks"])


DELAY_QS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# a static set/clear latch's one-edge arcs (libchar.setclear): the quantities each carries
SET_CLEAR_QS = {"preset": ("cell_rise", "rise_transition"),
                "clear": ("cell_fall", "fall_transition")}
# the Razor's ERR: flagged at CLK's falling edge, cleared at its rising edge
RAZOR_ERR_QS = {"falling_edge": ("cell_rise", "rise_transition"),
                "rising_edge": ("cell_fall", "fall_transition")}


def _delay_arcs(c):
    return [a for a in c["arcs"] if a["kind"] != "constraint"]


def test_tables_are_physical(characterised):
    for corner, res in characterised.items():
        for cell, c in res["cells"].items():
            drive = grid.drive_of(cell)
            assert c["index_2"] == grid.loads(drive)
            assert c["index_2"][-1] == pytest.approx(drive * grid.loads(1)[-1], rel=1e-3)
            topo = library.topology(cell)
            razor = topo.sequential == "razor_ff"
            if razor:
                # CLK -> Q both edges; ERR (= !CLK & (Q ^ S)) rises only at CLK's falling edge
                # (an error flagged) and falls only at its rising edge (cleared), and D has no
                # arc to it; D's setup/hold against both clock edges, CLK's pulse widths
                assert sorted((a["kind"], a["pin"], a["related"]) for a in _delay_arcs(c)) == [
                    ("falling_edge", "ERR", "CLK"), ("rising_edge", "ERR", "CLK"),
                    ("rising_edge", "Q", "CLK")]
                edges = {a["kind"]: a.get("edges") for a in _delay_arcs(c) if a["pin"] == "ERR"}
                assert edges == {"falling_edge": ["rise"], "rising_edge": ["fall"]}
                assert sorted(a["timing_type"] for a in c["arcs"] if a["kind"] == "constraint") \
                    == ["hold_falling", "hold_rising", "min_pulse_width", "setup_falling",
                        "setup_rising"]
            elif topo.sequential:
                # the sticky error latch: preset E -> ERR and clear CLR_B -> ERR, both pins'
                # pulse widths and CLR_B's recovery/removal against E
                assert setclear.handles(topo)
                assert sorted(a["kind"] for a in _delay_arcs(c)) == ["clear", "preset"]
                assert sorted(a["timing_type"] for a in c["arcs"] if a["kind"] == "constraint") \
                    == ["min_pulse_width", "min_pulse_width", "recovery_falling",
                        "removal_falling"]
            else:
                assert len(c["arcs"]) == len(cell_arcs.arcs(topo)) == len(topo.inputs)
            for a in _delay_arcs(c):
                t = a["tables"]
                qs = (SET_CLEAR_QS[a["kind"]] if a["kind"] in SET_CLEAR_QS
                      else RAZOR_ERR_QS[a["kind"]] if razor and a["pin"] == "ERR"
                      else DELAY_QS)
                assert set(qs) <= set(t)
                # a one-edge arc has none of the other edge's delay tables
                assert set(t) & set(DELAY_QS) == set(qs), (corner, cell, a["kind"], sorted(t))
                for q in qs:
                    for row in t[q]:
                        assert all(v > 0 for v in row), (corner, cell, q)
                        # more load, more delay and slower edges
                        assert all(b > a_ for a_, b in zip(row, row[1:])), (corner, cell, q, row)
            for p in c["pins"].values():
                assert 0.0005 < p["capacitance"] < 0.05   # pF
            assert all(x["power"] > 0 for x in c["leakage"])
            if razor:
                # every (CLK, D, Q): Q holds either value under both CLK levels and D
                assert sorted(tuple(x["state"].values()) for x in c["leakage"]) == [
                    (a, b, q) for a in (0, 1) for b in (0, 1) for q in (0, 1)]
            elif topo.sequential:
                # every reachable (CLR_B, E, ERR), the stored ERR = 1 with E = 0 among them
                assert sorted(tuple(x["state"].values()) for x in c["leakage"]) == [
                    (0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
            else:
                assert len(c["leakage"]) == 2 ** len(topo.inputs)


def test_corners_order_as_the_process(characterised):
    """ss slower than tt slower than ff, at every table point of every delay arc."""
    cells = characterised["tt"]["cells"]
    for cell in cells:
        for k, a in enumerate(_delay_arcs(cells[cell])):
            q = "cell_rise" if "cell_rise" in a["tables"] else "cell_fall"
            t = {c: _delay_arcs(characterised[c]["cells"][cell])[k]["tables"][q]
                 for c in CORNERS}
            for i, row in enumerate(t["tt"]):
                for j, v in enumerate(row):
                    assert t["ff"][i][j] < v < t["ss"][i][j]


def _latch_next(lc, vec, prev):
    """The state the cell's one Liberty latch group holds after ``vec`` from ``prev``
    (liberty.latch_next: clear/preset, else data_in while enable, else ``prev``)."""
    (g,) = lc.find("latch")
    return liberty.latch_next(g, vec, prev)


def _liberty_step(lc, state, prev_in, vec):
    """One input vector through the cell's Liberty ff and latch groups (the semantics STA gives
    them): the ff loads next_state, as the inputs were before, on the rising edge of clocked_on;
    a latch follows data_in while enable is true."""
    state = dict(state)
    for g in lc.find("ff"):
        clk = g.attrs["clocked_on"].strip('"')
        if prev_in is not None and not liberty.evaluate_liberty(clk, prev_in) \
                and liberty.evaluate_liberty(clk, vec):
            q, qn = g.args
            state[q] = liberty.evaluate_liberty(g.attrs["next_state"].strip('"'), prev_in)
            state[qn] = 1 - state[q]
    for g in lc.find("latch"):
        if "enable" in g.attrs and liberty.evaluate_liberty(g.attrs["enable"].strip('"'), vec):
            q, qn = g.args
            state[q] = liberty.evaluate_liberty(g.attrs["data_in"].strip('"'), vec)
            state[qn] = 1 - state[q]
    return state


def _check_storage_groups(lc, topo):
    """A flip-flop family's ff/latch groups and output functions, run through the family's
    sign-off sequence, give every output the reference model expects (capture, hold, ERR on a
    late arrival and not on an early one)."""
    fam = behaviour.family(topo.sequential)
    vecs = behaviour.vectors_from_steps(topo.sequential, behaviour.SEQUENCES[fam.name]({}))
    state, prev, seen = None, None, set()
    for v in vecs:
        if state is None:      # storage starts as the first vector's inputs would leave it
            state = {}
            for g in lc.find("ff") + lc.find("latch"):
                state[g.args[0]], state[g.args[1]] = 0, 1
        state = _liberty_step(lc, state, prev, v.inputs)
        prev = dict(v.inputs)
        for out, want in v.expect.items():
            (pin,) = lc.find("pin", out)
            got = liberty.evaluate_liberty(pin.attrs["function"].strip('"'), {**v.inputs, **state})
            assert got == want, (lc.args[0], out, v.t, v.inputs, state)
            seen.add((out, want))
    assert seen == {(o, b) for o in fam.outputs for b in (0, 1)}, seen


def test_functions_written_from_the_topology():
    lib = liberty.parse(committed("tt"))
    for lc in lib.find("cell"):
        topo = library.topology(lc.args[0])
        if lc.find("ff"):
            _check_storage_groups(lc, topo)
            continue
        if topo.sequential:
            # the latch group against the family's reference model: from each stored state,
            # each input vector
            (err,) = lc.find("pin", "ERR")
            assert err.attrs["function"].strip('"') == lc.find("latch")[0].args[0]
            for prev in (0, 1):
                prep = ([(0.0, {"CLR_B": 1, "E": 1}), (1e-9, {"E": 0})] if prev
                        else [(0.0, {"CLR_B": 0, "E": 0}), (1e-9, {"CLR_B": 1})])
                for vec in arcs.input_states(topo):
                    (ref,) = behaviour.simulate(topo.sequential, [*prep, (2e-9, dict(vec))],
                                                [3e-9])
                    assert _latch_next(lc, vec, prev) == ref["ERR"], (prev, vec)
            continue
        for out in topo.outputs:
            (pin,) = lc.find("pin", out)
            func = pin.attrs["function"].strip('"')
            for vec in arcs.input_states(topo):
                assert liberty.evaluate_liberty(func, vec) == topo.evaluate(vec)[out]


@pytest.mark.parametrize("corner", CORNERS)
def test_interpolation_within_10_percent(corner):
    r = interp.check(committed(corner), corner)
    assert len(r["points"]) == len(library.cells())
    for p in r["points"]:
        lc = {c.args[0]: c for c in liberty.parse(committed(corner)).find("cell")}[p["cell"]]
        (pin,) = lc.find("pin", p["pin"])
        i1, i2, _ = pin.find("timing")[0].find("cell_rise")[0].table()
        assert p["slew"] not in i1 and p["load"] not in i2          # off the grid
        assert i1[0] < p["slew"] < i1[-1] and i2[0] < p["load"] < i2[-1]
        for q, e in p["error"].items():
            assert e <= interp.TOL, (p["cell"], q, p["table"][q], p["simulated"][q])
    assert r["ok"]


def test_halved_delay_is_caught(tmp_path):
    """Halve the cell_rise table of the arc the check picks for the first cell, in a copy of the
    tt Liberty: the check must fail on that cell's cell_rise and only there."""
    text = committed("tt")
    lib = liberty.parse(text)
    first = lib.find("cell")[0]
    p = interp.pick(first, first.args[0])
    # locate that cell's pin, timing group and its cell_rise values in the text
    c0 = text.index(f'cell ("{first.args[0]}")')
    p0 = text.index(f'pin ("{p["pin"]}")', c0)
    t0 = text.index(f'related_pin : "{p["related"]}";', p0)
    v0 = text.index("values(", text.index("cell_rise (", t0))
    v1 = text.index(");", v0)
    halved = re.sub(r"[0-9.]+(?:e-?\d+)?",
                    lambda m: liberty.num(float(m.group(0)) / 2), text[v0 + 7:v1])
    damaged = text[:v0 + 7] + halved + text[v1:]
    assert damaged != text
    (tmp_path / "damaged.lib").write_text(damaged)
    r = interp.check(damaged, "tt")
    assert not r["ok"]
    bad = [(q["cell"], k) for q in r["points"] for k, e in q["error"].items() if e > interp.TOL]
    assert bad == [(first.args[0], "cell_rise")]
    pt = next(q for q in r["points"] if q["cell"] == first.args[0])
    assert pt["error"]["cell_rise"] == pytest.approx(0.5, abs=0.08)


def _one_per_family() -> list[str]:
    """The first drive of every family the library builds (the Razor X1, the OR4 X1, the latch)."""
    seen, out = set(), []
    for ref in library.cells():
        if ref.function not in seen:
            seen.add(ref.function)
            out.append(ref.name)
    return out


FRESH = _one_per_family()


def cell_group(text: str, cell: str) -> str:
    """One cell's group of a Liberty text, as written (the writer closes it at 4 spaces)."""
    i = text.index(f'    cell ("{cell}") {{')
    return text[i:text.index("\n    }\n", i)]


def test_one_cell_of_every_family_is_re_simulated():
    assert len(FRESH) == len({library.find(n).function for n in FRESH}) >= 3
    assert {library.find(n).function for n in FRESH} == {c.function for c in library.cells()}


@pytest.mark.long
@pytest.mark.parametrize("cell", FRESH)
def test_fresh_run_reproduces_committed_tables(cell, tmp_path):
    """Re-simulate one cell of every family (one test each) at tt from scratch (no cache) with
    two ngspice processes: its group is the committed one, digit for digit, and its results are
    the committed database's to the last bit. The committed characterisation was run by `make`
    with one process per core, every cell together: the tables depend neither on the job count
    nor on which cells share the run. (Two, not one: the Razor X1's run took 1631 s with one
    process in a 2-core CI at ac5bbe9, the suite's critical path.)"""
    _ensure_built()
    res = run.characterise(names=[cell], corners=("tt",), jobs=2, use_cache=False, work=tmp_path)
    text = liberty.render(res["tt"])
    assert cell_group(text, cell) == cell_group(committed("tt"), cell), f"{cell}: tt differs"
    db = json.loads((run.DB / "tt.json").read_text())["cells"][cell]
    fresh = json.loads(json.dumps(res["tt"]["cells"][cell]))
    assert fresh == db, f"{cell}: {[k for k in fresh if fresh[k] != db.get(k)]} differ"


def test_leakage_falls_back_after_a_pseudo_transient_start():
    """A transient started from ngspice's pseudo-transient point is not at DC: leakage must then
    come from the late-run average, not from the first point."""
    from kanaryflop.libchar import leakage
    from kanaryflop.libchar.deck import Deck
    plans = [({"A": 0}, "k0_leak")]
    got = {"k0_leak_op": -7.7e-8, "k0_leak_avg": -2.0e-12}
    d = Deck("tt")
    d.op = "dc"
    assert leakage.collect(plans, got, 1.8, d)[0]["power"] == pytest.approx(7.7e-8 * 1.8e9)
    d.op = "transient"
    assert leakage.collect(plans, got, 1.8, d)[0]["power"] == pytest.approx(2.0e-12 * 1.8e9)
    assert leakage.source(d) == "late_average"


def test_a_stale_database_is_refused(tmp_path, monkeypatch):
    """The committed characterisation is used only under the current inputs' key: one extracted
    capacitor of one cell 1 % larger gives another key, and a database under any other key is
    refused by name (run.Stale), never read and never re-simulated by the tests."""
    cells = run.cell_inputs()
    key = run.cache_key("tt", cells)
    assert json.loads((run.DB / "tt.json").read_text())["key"] == key
    name = next(iter(cells))
    text = Path(cells[name]["netlist"]).read_text()
    changed = re.sub(r"^(C\d+ \S+ \S+ )([\d.]+)f",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * 1.01:.4f}f", text, count=1,
                     flags=re.M)
    assert changed != text
    net = tmp_path / "changed.spice"
    net.write_text(changed)
    assert run.cache_key("tt", {**cells, name: {**cells[name], "netlist": net}}) != key
    db = tmp_path / "db"
    db.mkdir()
    data = json.loads((run.DB / "tt.json").read_text())
    data["key"] = key[:-1] + ("1" if key[-1] == "0" else "0")
    (db / "tt.json").write_text(json.dumps(data))
    monkeypatch.setattr(run, "DB", db)
    monkeypatch.setattr(run, "WORK", tmp_path / "work")
    with pytest.raises(run.Stale, match=r"tt\.json: key .* is not the current inputs'"):
        run.stored(("tt",))
    (db / "tt.json").unlink()
    with pytest.raises(run.Stale, match=r"tt\.json: missing"):
        run.stored(("tt",))
    data["key"] = key
    (db / "tt.json").write_text(json.dumps(data))
    assert run.stored(("tt",))["tt"]["cells"] == data["cells"]
