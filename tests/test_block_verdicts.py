"""The routed block's verdicts (issue 32), without the flow: block/flow.py verdict() term by term
(each term failed alone, just past its limit, a section or a corner missing), the sign-off STA
at tt, ss and ff on a small netlist of library and kit cells (tests/cases/block_sta.v) with one
violation of each kind planted at one corner, and each gate's reader fed its tool's answer
whole, cut short, garbled or removed. Every test here takes seconds; tests/test_block.py reads
the flow's own run."""
import re
import shutil
import sys
from pathlib import Path

import pytest

# block/ is not part of the installed package: import it from the repository
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from block import flow, gds as gds_merge, lvs as block_lvs, sim, sta as block_sta, views  # noqa: E402
from block.spec import spec_clock  # noqa: E402
from kanaryflop import library  # noqa: E402
from kanaryflop.tech import sky130 as tech  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = list(flow.SPEC["corners"])
STA_TERMS = {"sta_complete", "sta_worst_slack_met", "sta_setup_met", "sta_hold_met",
             "sta_recovery_removal_met", "sta_pulse_width_met", "sta_max_slew_met",
             "sta_max_capacitance_met", "sta_max_fanout_met", "sta_other_checks_met",
             "sta_nothing_unconstrained", "clock_phases_cover_min_pulse"}


def failing(res: dict) -> set[str]:
    return {k for k, ok in flow.verdict(res).items() if not ok}


# --- verdict(): a result that passes, and each term failed alone ------------------------------

def good_corner() -> dict:
    return {"exit": 0, "problems": [], "errors": [], "wns_max": 1.7, "wns_min": 0.07,
            "tns_max": 0.0, "tns_min": 0.0, "violators": dict.fromkeys(block_sta.KINDS, 0),
            "violator_lines": [], "check_setup": [],
            "pulse_width": {"checked": 32, "violated": [], "missing": [], "worst_slack": 1.23},
            "parasitics": {"unannotated_unconnected": ["clkload0/X"], "unannotated": [],
                           "partial": []},
            "clk_pulse": {"kanaryflop__razor_1/CLK/high": {"required_ns": 0.23, "margin_ns": 1.27,
                                                           "at": "u_s0_ff0/CLK"}}}


def good_res() -> dict:
    """A result of the flow as report.json holds it, every check met (the figures are of the
    shape the flow writes, not of a run)."""
    return {"cells": {"library": ["kanaryflop__or4_1", "kanaryflop__razor_1"],
                      "lef_differs_from_built_gds": []},
            "instances": {"whole_netlist": True, "missing": [], "swapped": [], "inserted": [],
                          "count": 22},
            "clock": {"final_sdc": spec_clock(), "spec": spec_clock()},
            "orfs": {"route_drc": 0},
            "pnr": {"die_um": [60.0, 60.0], "core_um": [50.0, 50.0], "cell_area_um2": 1773.0,
                    "masters": {"kanaryflop__razor_1": 6}},
            "rails": {"instances": 286, "dh_instances": 22, "rail_pins": 594, "bad": 0,
                      "bad_dh": 0, "without_both_rail_pins": [], "ok": True},
            "sta": {c: good_corner() for c in CORNERS},
            "gds": {"top_labels": ["VDD", "VSS", "clk", "d0", "err", "q0"],
                    "ports": ["clk", "d0", "q0", "err"], "bbox_um": [53.2, 53.2]},
            "drc_magic": {"ok": True, "errors": 0, "rules": {}},
            "drc_klayout": {"ok": True, "violations": 0, "rules": {}},
            "lvs": {"match": True, "ok": True},
            "sim": {"ok": True}}


def mutate(res: dict, path: str, value) -> dict:
    """``path`` "a.b.c": set res[a][b][c] = value (value DELETE: remove the key)."""
    *keys, last = path.split(".")
    d = res
    for k in keys:
        d = d[k]
    if value is DELETE:
        del d[last]
    else:
        d[last] = value
    return res


class _Delete:
    def __repr__(self):
        return "DELETE"


DELETE = _Delete()          # mutate(): remove the key
KIND_TERM = {"setup": "sta_setup_met", "hold": "sta_hold_met",
             "recovery": "sta_recovery_removal_met", "removal": "sta_recovery_removal_met",
             "pulse_width": "sta_pulse_width_met", "max_slew": "sta_max_slew_met",
             "max_capacitance": "sta_max_capacitance_met", "max_fanout": "sta_max_fanout_met"}

# (term, path, value): the result good but for that one value, which fails that term alone
ONE_OFF = [
    ("lef_matches_gds", "cells.lef_differs_from_built_gds", ["kanaryflop__or4_1"]),
    ("lef_matches_gds", "cells.library", []),
    ("library_instances_kept", "instances.missing", ["u_s0_ff0"]),
    ("library_instances_kept", "instances.swapped", ["u_s0_ff0: kanaryflop__razor_1 -> x"]),
    ("library_instances_kept", "instances.inserted", ["u_x: kanaryflop__razor_1"]),
    ("library_instances_kept", "instances.whole_netlist", False),
    ("library_instances_kept", "instances.count", 0),
    ("final_sdc_clock_is_spec", "clock.final_sdc",
     {"name": "clk", "period_ns": 10.01, "waveform_ns": [0.0, 1.5]}),
    ("final_sdc_clock_is_spec", "clock.final_sdc",
     {"name": "clk", "period_ns": 10.0, "waveform_ns": [0.0, 1.51]}),
    ("final_sdc_clock_is_spec", "clock.final_sdc", None),
    ("route_drc_zero", "orfs.route_drc", 1),
    ("route_drc_zero", "orfs.route_drc", -1),
    ("route_drc_zero", "orfs.route_drc", None),
    ("route_drc_zero", "orfs.route_drc", False),          # a bool is not a count
    ("routed_views_complete", "pnr.cell_area_um2", 0.0),
    ("routed_views_complete", "pnr.masters", {}),
    ("routed_views_complete", "pnr.core_um", [50.0, 0.0]),
    ("routed_spef_annotated", "sta.ss.parasitics.unannotated", ["u_s1_ff3/Q"]),
    ("routed_spef_annotated", "sta.ff.parasitics.partial", ["u_s1_ff3/Q"]),
    ("routed_spef_annotated", "sta.tt.parasitics", {"spef": None}),
    ("routed_spef_annotated", "sta.tt.parasitics", None),
    ("rails_ok", "rails.ok", False),
    ("rails_ok", "rails.bad", 1),
    ("rails_ok", "rails.bad_dh", 1),
    ("sta_complete", "sta.tt.exit", 1),
    ("sta_complete", "sta.ss.exit", None),
    ("sta_complete", "sta.ff.problems", ["the log has no KF_DONE line"]),
    ("sta_complete", "sta.ff.errors", ["Error: ..."]),
    ("sta_worst_slack_met", "sta.ss.wns_max", -0.0001),
    ("sta_worst_slack_met", "sta.ff.wns_min", -0.0001),
    ("sta_worst_slack_met", "sta.tt.wns_max", None),
    *[(KIND_TERM.get(k, "sta_other_checks_met"), f"sta.{c}.violators.{k}", 1)
      for k, c in zip(block_sta.KINDS, CORNERS * 5)],
    ("sta_setup_met", "sta.ss.violators.setup", -1),
    ("sta_hold_met", "sta.ff.violators.hold", True),
    ("sta_pulse_width_met", "sta.tt.pulse_width.violated", ["u_s0_ff0/CLK (high)"]),
    ("sta_pulse_width_met", "sta.tt.pulse_width.missing", ["u_s0_ff0/CLK (low)"]),
    ("sta_pulse_width_met", "sta.ss.pulse_width.worst_slack", -0.0001),
    ("sta_pulse_width_met", "sta.ss.pulse_width.checked", 0),
    ("sta_pulse_width_met", "sta.ff.pulse_width", None),
    ("sta_nothing_unconstrained", "sta.ss.check_setup",
     ["Warning: There are 2 unconstrained endpoints."]),
    ("sta_nothing_unconstrained", "sta.ss.check_setup", None),
    ("clock_phases_cover_min_pulse",
     "sta.ff.clk_pulse.kanaryflop__razor_1/CLK/high.margin_ns", -0.0001),
    ("clock_phases_cover_min_pulse", "sta.ff.clk_pulse", {}),
    ("gds_top_labels_are_ports", "gds.top_labels", ["VDD", "VSS", "clk", "d0", "q0"]),
    ("gds_top_labels_are_ports", "gds.ports", []),
    ("gds_top_labels_are_ports", "gds.bbox_um", [0.0, 53.2]),
    ("drc_magic_zero", "drc_magic.errors", 1),
    ("drc_magic_zero", "drc_magic.errors", None),
    ("drc_magic_zero", "drc_magic.ok", False),
    ("drc_klayout_zero", "drc_klayout.violations", 1),
    ("drc_klayout_zero", "drc_klayout.ok", False),
    ("lvs_match", "lvs.match", False),
    ("lvs_match", "lvs.ok", False),
    ("lvs_match", "lvs.ok", DELETE),
    ("sim_ok", "sim.ok", False),
    ("sim_ok", "sim.ok", DELETE),
]


def test_good_result_passes_every_term():
    v = flow.verdict(good_res())
    assert all(v.values()), v
    # every term has a case below that fails it
    assert {t for t, _, _ in ONE_OFF} == set(v), set(v) ^ {t for t, _, _ in ONE_OFF}


@pytest.mark.parametrize("term, path, value", ONE_OFF,
                         ids=[f"{t}-{p}={v!r}"[:90] for t, p, v in ONE_OFF])
def test_one_value_off_fails_its_term_alone(term, path, value):
    assert failing(mutate(good_res(), path, value)) == {term}


@pytest.mark.parametrize("path, value", [
    ("sta.ss.wns_max", 0.0), ("sta.ff.wns_min", 0.0), ("sta.ss.pulse_width.worst_slack", 0.0),
    ("sta.ff.clk_pulse.kanaryflop__razor_1/CLK/high.margin_ns", 0.0), ("orfs.route_drc", 0),
    ("drc_magic.errors", 0), ("drc_klayout.violations", 0), ("rails.bad", 0)])
def test_limit_itself_passes(path, value):
    """The other side of each limit: a slack or margin of exactly 0, a count of 0, pass."""
    assert failing(mutate(good_res(), path, value)) == set()


SECTION_TERMS = {
    "cells": {"lef_matches_gds"}, "instances": {"library_instances_kept"},
    "clock": {"final_sdc_clock_is_spec"}, "orfs": {"route_drc_zero"},
    "pnr": {"routed_views_complete"}, "rails": {"rails_ok"},
    "sta": STA_TERMS | {"routed_spef_annotated"}, "gds": {"gds_top_labels_are_ports"},
    "drc_magic": {"drc_magic_zero"}, "drc_klayout": {"drc_klayout_zero"}, "lvs": {"lvs_match"},
    "sim": {"sim_ok"}}


@pytest.mark.parametrize("section", sorted(SECTION_TERMS))
def test_missing_section_fails(section):
    """A step that did not run (its section absent, or None) fails the terms that read it."""
    res = good_res()
    del res[section]
    assert failing(res) == SECTION_TERMS[section]
    assert failing(mutate(good_res(), section, None)) == SECTION_TERMS[section]


@pytest.mark.parametrize("corner", CORNERS)
def test_missing_corner_fails(corner):
    res = good_res()
    del res["sta"][corner]
    assert failing(res) == STA_TERMS | {"routed_spef_annotated"}


@pytest.mark.parametrize("key, terms", [
    ("violators", {t for t in STA_TERMS if t not in (
        "sta_complete", "sta_worst_slack_met", "sta_nothing_unconstrained",
        "clock_phases_cover_min_pulse")}),
    ("wns_min", {"sta_worst_slack_met"}), ("exit", {"sta_complete"}),
    ("problems", {"sta_complete"}), ("check_setup", {"sta_nothing_unconstrained"}),
    ("pulse_width", {"sta_pulse_width_met"}), ("clk_pulse", {"clock_phases_cover_min_pulse"}),
    ("parasitics", {"routed_spef_annotated"})])
def test_missing_corner_figure_fails(key, terms):
    res = good_res()
    del res["sta"]["ss"][key]
    assert failing(res) == terms


@pytest.mark.parametrize("kind", block_sta.KINDS)
def test_a_kind_missing_from_the_counts_fails(kind):
    res = good_res()
    del res["sta"]["tt"]["violators"][kind]
    assert failing(res) == {KIND_TERM.get(kind, "sta_other_checks_met")}


# --- sign-off STA on a small netlist: one violation planted at one corner ---------------------

NETLIST, SDC, TOP = CASES / "block_sta.v", CASES / "block_sta.sdc", "block_sta"


def run_corner(corner, out, sdc=SDC, netlist=NETLIST, library_liberty=None, spef=None):
    return block_sta.run_corner(corner, netlist, TOP, sdc, spef, views.KIT_LIBERTY[corner],
                                library_liberty or views.liberty_path(corner), out)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The small netlist at tt, ss and ff under the block's constraints: nothing violated."""
    d = tmp_path_factory.mktemp("clean")
    return {c: run_corner(c, d / c) for c in CORNERS}, d


def sta_res(corners: dict) -> dict:
    res = good_res()
    res["sta"] = corners
    return res


def test_clean_netlist_passes_every_sta_term(clean):
    corners, _ = clean
    for c, r in corners.items():
        assert r["problems"] == [] and r["exit"] == 0, (c, r["problems"])
        assert r["violators"] == dict.fromkeys(block_sta.KINDS, 0), (c, r["violator_lines"])
        # OpenSTA checked every library cell's CLK (high and low) and the kit flip-flop's
        assert r["pulse_width"]["checked"] == 8 and r["pulse_width"]["missing"] == []
        assert len(r["clk_pulse"]) == 6
    # no SPEF here: only the parasitics term (a routed result's) fails
    assert failing(sta_res(corners)) == {"routed_spef_annotated"}


def _damaged_liberty(src: Path, dst: Path, cell: str, value: float) -> Path:
    """A copy of a Liberty in which ``cell``'s CLK min_pulse_width for the high phase
    (rise_constraint) is ``value`` ns at every slew: a deliberate test damage."""
    text = src.read_text()
    i = text.index(f'cell ("{cell}")')
    j = text.index('timing_type : "min_pulse_width"', i)
    assert re.findall(r'pin \("(\w+)"\)', text[i:j])[-1] == "CLK"
    k = text.index('values("', text.index("rise_constraint", j)) + len('values("')
    e = text.index('")', k)
    dst.write_text(text[:k] + ", ".join([str(value)] * len(text[k:e].split(","))) + text[e:])
    return dst


# (name, corner, SDC lines added at that corner, Liberty damage, the terms that fail, the kinds
# counted at that corner)
PLANTS = [
    ("setup", "ss", "set_input_delay -clock clk -max 9.9 [get_ports d0]", None,
     {"sta_worst_slack_met", "sta_setup_met"}, {"setup"}),
    ("hold", "ff", "set_input_delay -clock clk -clock_fall -min -1.6 [get_ports d0]", None,
     {"sta_worst_slack_met", "sta_hold_met"}, {"hold"}),
    ("removal", "tt", "set_input_delay -clock clk -clock_fall -min -1.6 [get_ports rst_b]", None,
     {"sta_worst_slack_met", "sta_recovery_removal_met"}, {"removal"}),
    # the late reset also reaches qr through the flip-flop's clear arc (timed: lib/orfs/
    # kanaryflop.tcl), a setup violation at that output
    ("recovery", "ss", "set_input_delay -clock clk -max 10.6 [get_ports rst_b]", None,
     {"sta_worst_slack_met", "sta_recovery_removal_met", "sta_setup_met"}, {"recovery", "setup"}),
    ("pulse width (SDC)", "ff", "set_min_pulse_width -high 1.6 [all_clocks]", None,
     {"sta_pulse_width_met"}, set()),
    ("pulse width (Liberty)", "ss", "", ("kanaryflop__razor_1", 1.6),
     {"sta_pulse_width_met", "clock_phases_cover_min_pulse"}, set()),
    ("max slew", "ff", "set_max_transition 0.05 [current_design]", None,
     {"sta_max_slew_met"}, {"max_slew"}),
    ("max capacitance", "tt", "set_max_capacitance 0.001 [current_design]", None,
     {"sta_max_capacitance_met"}, {"max_capacitance"}),
    ("max fanout", "ss", "set_max_fanout 0 [current_design]", None,
     {"sta_max_fanout_met"}, {"max_fanout"}),
]


@pytest.fixture(scope="module")
def planted(clean, tmp_path_factory):
    """Each plant run once (its corner only): {name: (corner result, out dir)}."""
    corners, _ = clean
    out = {}
    for name, corner, sdc_add, lib_damage, _, _ in PLANTS:
        d = tmp_path_factory.mktemp(re.sub(r"\W+", "_", name))
        sdc = d / "planted.sdc"
        sdc.write_text(SDC.read_text() + f"# deliberate test violation\n{sdc_add}\n")
        lib = _damaged_liberty(views.liberty_path(corner), d / "damaged.lib", *lib_damage) \
            if lib_damage else None
        out[name] = run_corner(corner, d / "out", sdc=sdc, library_liberty=lib), d / "out"
    return out


@pytest.mark.parametrize("name, corner, terms, kinds",
                         [(p[0], p[1], p[4], p[5]) for p in PLANTS], ids=[p[0] for p in PLANTS])
def test_planted_violation_at_one_corner_fails_its_term(clean, planted, name, corner, terms,
                                                         kinds):
    corners, _ = clean
    r, _ = planted[name]
    assert r["problems"] == [] and r["exit"] == 0, r["problems"]
    assert {k for k, n in r["violators"].items() if n} == kinds, r["violator_lines"]
    res = sta_res({c: (r if c == corner else corners[c]) for c in CORNERS})
    assert failing(res) & STA_TERMS == terms


def test_pulse_width_just_past_the_liberty_table(clean, tmp_path):
    """The Razor's min_pulse_width 0.1 ps past the clock's high phase (1.5 ns) at one corner:
    the Liberty-table check fails by -0.0001 ns; OpenSTA, which measures the propagated pulse
    (shorter than the ideal phase), fails too. At 1.5 ns exactly the table check passes."""
    corners, _ = clean
    for value, margin in ((1.5001, -0.0001), (1.5, 0.0)):
        lib = _damaged_liberty(views.liberty_path("ss"), tmp_path / f"{value}.lib",
                               "kanaryflop__razor_1", value)
        r = run_corner("ss", tmp_path / str(value), library_liberty=lib)
        assert r["clk_pulse"]["kanaryflop__razor_1/CLK/high"]["margin_ns"] == margin
        res = sta_res({c: (r if c == "ss" else corners[c]) for c in CORNERS})
        assert ("clock_phases_cover_min_pulse" in failing(res)) == (margin < 0)
        assert "sta_pulse_width_met" in failing(res)


# --- sign-off STA: its input removed or garbled, its answer removed, cut or garbled -----------

@pytest.mark.parametrize("what", ["netlist missing", "sdc nonsense line", "liberty missing"])
def test_sta_on_a_broken_input_fails(clean, tmp_path, what):
    corners, _ = clean
    kw = {}
    if what == "netlist missing":
        kw["netlist"] = tmp_path / "missing.v"
    elif what == "sdc nonsense line":
        sdc = tmp_path / "garbled.sdc"
        lines = SDC.read_text().splitlines()
        lines[lines.index("set_clock_uncertainty 0.1 [all_clocks]")] = "set_clock_uncertainty %%"
        sdc.write_text("\n".join(lines) + "\n")
        kw["sdc"] = sdc
    else:
        kw["library_liberty"] = tmp_path / "missing.lib"
    r = run_corner("tt", tmp_path / "out", **kw)
    assert r["exit"] != 0 and r["violators"] is None and r["problems"]
    fails = failing(sta_res({c: (r if c == "tt" else corners[c]) for c in CORNERS}))
    assert {"sta_complete", "sta_worst_slack_met", "sta_setup_met",
            "clock_phases_cover_min_pulse"} <= fails


def _reread(src: Path, tmp_path: Path, corner: str, damage) -> dict:
    """A copy of one corner's STA output, damaged by ``damage(dir)``, read again."""
    d = tmp_path / "copy"
    shutil.copytree(src, d)
    damage(d / corner)
    return block_sta.read_corner(corner, d, 0, NETLIST, views.liberty_path(corner), False)


def _edit(path: Path, fn):
    path.write_text(fn(path.read_text()))


ANSWER_DAMAGE = {
    "violators report deleted": lambda b: Path(f"{b}.violators.rpt").unlink(),
    "violators report emptied": lambda b: Path(f"{b}.violators.rpt").write_text(""),
    "pulse-width report deleted": lambda b: Path(f"{b}.pulse_width.rpt").unlink(),
    "pulse-width report cut": lambda b: _edit(Path(f"{b}.pulse_width.rpt"),
                                              lambda t: "\n".join(t.splitlines()[:4]) + "\n"),
    "check_setup report deleted": lambda b: Path(f"{b}.check_setup.rpt").unlink(),
    "log: KF_WNS_MAX removed": lambda b: _edit(Path(f"{b}.log"), lambda t: re.sub(
        r"^KF_WNS_MAX .*\n", "", t, flags=re.M)),
    "log: KF_DONE removed": lambda b: _edit(Path(f"{b}.log"),
                                            lambda t: t.replace("KF_DONE\n", "")),
    "log: KF_CLOCK removed": lambda b: _edit(Path(f"{b}.log"), lambda t: re.sub(
        r"^KF_CLOCK .*\n", "", t, flags=re.M)),
    "log: an Error line": lambda b: _edit(Path(f"{b}.log"),
                                          lambda t: "Error: something went wrong\n" + t),
    "log: a warning not expected": lambda b: _edit(
        Path(f"{b}.log"), lambda t: "Warning 198: x.v line 3, module kanaryflop__razor_1 not "
                                    "found. Creating black box for u_s0_ff0.\n" + t),
    "log: a line of nonsense": lambda b: _edit(Path(f"{b}.log"), lambda t: t + "%%\n"),
    "log deleted": lambda b: Path(f"{b}.log").unlink(),
}


@pytest.mark.parametrize("what", sorted(ANSWER_DAMAGE))
def test_sta_answer_damaged_fails(clean, tmp_path, what):
    corners, d = clean
    r = _reread(d / "ss", tmp_path, "ss", ANSWER_DAMAGE[what])
    assert r["problems"] or r["errors"]
    assert "sta_complete" in failing(sta_res({c: (r if c == "ss" else corners[c])
                                              for c in CORNERS}))


@pytest.mark.parametrize("what", ["row garbled", "row deleted", "cut after the header",
                                  "section title garbled", "a met row"])
def test_violators_report_garbled_fails(planted, tmp_path, what):
    """The violators report of the planted max-slew run, one line damaged: never a count."""
    _, src = planted["max slew"]

    def damage(base):
        p = Path(f"{base}.violators.rpt")
        lines = p.read_text().splitlines()
        row = next(i for i, l in enumerate(lines) if l.endswith("(VIOLATED)"))
        if what == "row garbled":
            lines[row] = lines[row].replace("(VIOLATED)", "(VIOL ATED)")
        elif what == "row deleted":
            del lines[row]
        elif what == "cut after the header":
            lines = lines[:row]
        elif what == "section title garbled":
            lines[lines.index("max slew")] = "max slow"
        else:
            lines[row] = lines[row].replace("(VIOLATED)", "(MET)")
        p.write_text("\n".join(lines) + "\n")
    r = _reread(src, tmp_path, "ff", damage)
    assert r["violators"] is None and r["problems"]


def test_violators_report_lines_accounted_for(planted):
    """Every kind's section as OpenSTA writes it is read: the count is the number of rows."""
    for name, (r, out) in planted.items():
        text = next(out.glob("*.violators.rpt")).read_text()
        n = sum(1 for l in text.splitlines() if l.endswith("(VIOLATED)"))
        assert sum(r["violators"].values()) == n, name


def test_fanout_slack_of_minus_one_prints_blank():
    """OpenSTA prints a limit-table field whose value is -1 blank; such a row is read as a
    violation of slack -1 (never skipped); a blank slack said to be met is refused."""
    text = ("No paths found.\n\nmax fanout\n\nPin                                   Limit Fanout  Slack\n"
            "---------------------------------------------------------\n"
            "clr_b                                     0      1        (VIOLATED)\n")
    assert block_sta.count_violators(text)["counts"]["max_fanout"] == 1
    with pytest.raises(block_sta.ReportError):
        block_sta.count_violators(text.replace("VIOLATED", "MET"))


@pytest.mark.parametrize("text", ["", "\n", "Group Slack\n", "max slew\n\n",
                                  "No paths found.\n\nNo paths found.\n"])
def test_violators_report_empty_or_cut_fails(text):
    with pytest.raises(block_sta.ReportError):
        block_sta.count_violators(text)


def test_annotation_report():
    """report_parasitic_annotation's answer (OpenSTA's words) read whole; an unannotated driver
    counts as harmless only when its pin drives nothing in the netlist."""
    text = ("Found 2 unannotated drivers.\n clkload0/X\n u_s1_ff3/Q\n"
            "Found 0 partially unannotated drivers.\n")
    assert block_sta.unannotated_drivers(text) == {"unannotated": ["clkload0/X", "u_s1_ff3/Q"],
                                                   "partial": []}
    nl = ("module kf_block (clk);\n sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_1__leaf_clk));\n"
          " kanaryflop__razor_1 u_s1_ff3 (.CLK(clk),\n    .D(x),\n    .Q(q3),\n    .ERR(e));\n"
          "endmodule\n")
    assert block_sta.pin_connected(nl, "clkload0/X") is False
    assert block_sta.pin_connected(nl, "u_s1_ff3/Q") is True
    assert block_sta.pin_connected(nl, "nowhere/X") is None
    for bad in (text.replace(" u_s1_ff3/Q\n", ""), text.replace("Found 0 partially", "Found 1 partially"),
                text + "%%\n", "\n".join(text.splitlines()[:2]) + "\n", ""):
        with pytest.raises(block_sta.ReportError):
            block_sta.unannotated_drivers(bad)


# --- route DRC: the detailed router's report and log ------------------------------------------

# records as OpenROAD 26Q2's detailed router checker writes them (drt::check_drc on the block's
# final database with three buffers moved one site, in this helper's run for issue 32)
DRC_RECORDS = """violation type: Short
\tsrcs: net:net3 inst:input3
\tbbox = (4.7450, 10.2850) - (4.8600, 10.4550) on Layer li1
violation type: Metal Spacing
\tsrcs: net:net2
\tbbox = (5.8350, 22.1850) - (5.9500, 22.3550) on Layer li1
violation type: Min Area
\tsrcs: net:net35
\tcomment: min area
\tbbox = (1.5250, 9.2650) - (1.6950, 9.4350) on Layer li1
"""
DRT_LOG = "[INFO DRT-0195] Start 0th optimization iteration.\n[INFO DRT-0199]   Number of violations = {}.\n"


@pytest.mark.parametrize("report, log, count", [
    ("", DRT_LOG.format(0), 0),                          # the router's clean answer
    (DRC_RECORDS, DRT_LOG.format(3), 3),
    (DRC_RECORDS, DRT_LOG.format(4) + DRT_LOG.format(3), 3),   # the last iteration's count
    (None, DRT_LOG.format(0), None),                     # report missing
    ("", None, None),                                    # log missing
    ("", "", None),                                      # the log has no count
    ("", DRT_LOG.format(2), None),                       # an empty (cut) report, 2 in the log
    (DRC_RECORDS, DRT_LOG.format(4), None),
    ("\n".join(DRC_RECORDS.splitlines()[:-1]) + "\n", DRT_LOG.format(3), None),   # cut short
    (DRC_RECORDS.replace("\tsrcs: net:net2", "%% nonsense"), DRT_LOG.format(3), None),
    (DRC_RECORDS.replace("violation type: Short", "violation kind: Short"), DRT_LOG.format(3),
     None),
    ("violation type: Short\n", DRT_LOG.format(1), None),
    ("[ERROR] no route\n", DRT_LOG.format(0), None),
])
def test_route_drc_count(report, log, count):
    assert flow.route_drc_count(report, log) == count


# --- the other gates' readers: LEF check, instances, clock, rails ----------------------------

@pytest.fixture(scope="module")
def built_lef():
    from kanaryflop.views import lef
    out = {}
    for c in views.cells():
        g = library.CELLS_DIR / c.name / f"{c.name}.gds"
        topo = library.topology(c.name)
        out[c.name] = lef.cell_lef(g, c.name, topo.inputs, topo.outputs)
    return out


def test_lef_check(built_lef):
    text = views.lef_path().read_text()
    assert flow.lef_stale(text, built_lef) == []
    name = sorted(built_lef)[0]
    m = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.M | re.S)
    body = m.group(0)
    rect = next(l for l in body.splitlines() if "RECT" in l)
    garbled = text.replace(body, body.replace(rect, rect.replace("RECT", "RECT 0.005")))
    assert flow.lef_stale(garbled, built_lef) == [name]
    assert flow.lef_stale(text.replace(body, ""), built_lef) == [name]
    assert flow.lef_stale(text[: m.start() + len(body) // 2], built_lef)[0] == name


NETLIST_TEXT = """module kf_block (clk, d0, q0);
 input clk;
 input d0;
 output q0;
 sky130_fd_sc_hd__buf_1 input1 (.A(d0), .X(net1));
 kanaryflop__razor_1 u_s0_ff0 (.CLK(clk),
    .D(net1),
    .Q(q0));
 kanaryflop__or4_1 u_or_l0_0 (.A(e0), .X(err_any));
endmodule
"""
WANT = {"u_s0_ff0": "kanaryflop__razor_1", "u_or_l0_0": "kanaryflop__or4_1"}


@pytest.mark.parametrize("text, ok", [
    (NETLIST_TEXT, True),
    (NETLIST_TEXT.replace("endmodule\n", ""), False),                   # cut short
    (NETLIST_TEXT.replace(" kanaryflop__or4_1 u_or_l0_0", " %% u_or_l0_0"), False),
    (NETLIST_TEXT.replace("kanaryflop__razor_1 u_s0_ff0", "kanaryflop__razor_2 u_s0_ff0"), False),
    (NETLIST_TEXT.replace(" input1 ", " input1 ").replace(
        "sky130_fd_sc_hd__buf_1 input1", "kanaryflop__or4_2 input1"), False),   # one inserted
    ("", False)])
def test_instance_check(text, ok):
    res = mutate(good_res(), "instances", flow.instance_check(text, WANT))
    assert ("library_instances_kept" not in failing(res)) == ok


FINAL_SDC = ("current_design kf_block\n"
             "create_clock -name clk -period 10.0000 -waveform {0.0000 1.5000} [get_ports {clk}]\n")


@pytest.mark.parametrize("text, ok", [
    (FINAL_SDC, True),
    (FINAL_SDC.replace("10.0000", "10.0100"), False),
    (FINAL_SDC.replace("{0.0000 1.5000}", "{0.0000 5.0000}"), False),
    (FINAL_SDC.replace("-waveform {0.0000 1.5000} ", ""), False),        # 50 % duty
    ("current_design kf_block\n", False),                                # create_clock deleted
    ("", False)])
def test_clock_check(text, ok):
    res = mutate(good_res(), "clock", flow.clock_check(text))
    assert ("final_sdc_clock_is_spec" not in failing(res)) == ok


RAILS_LOG = "KF_RAILS instances 3 dh_instances 1 rail_pins 7 bad 0 bad_dh 0\n"
RAILS_TXT = """_0_ sky130_fd_sc_hd__xor2_1 sh MX VGND@y=8.16:ok VPWR@y=5.44:ok
FILLER_0_0 sky130_fd_sc_hd__fill_8 sh R0 VGND@y=2.72:ok VPWR@y=5.44:ok
u_errlatch kanaryflop__errlatch_1 dh R0 VGND@y=24.48:ok VGND@y=29.92:ok VPWR@y=27.20:ok
"""


def test_rail_check_reader():
    assert flow.parse_rails(RAILS_LOG, RAILS_TXT)["ok"] is True
    bad = RAILS_TXT.replace("VGND@y=29.92:ok", "VGND@y=29.92:BAD(VDD VSS)")
    r = flow.parse_rails(RAILS_LOG.replace("bad 0 bad_dh 0", "bad 1 bad_dh 1"), bad)
    assert r["ok"] is False and "rails_ok" in failing(mutate(good_res(), "rails", r))
    # a pin on no rail at all
    r = flow.parse_rails(RAILS_LOG.replace("rail_pins 7", "rail_pins 6"),
                         RAILS_TXT.replace(" VPWR@y=5.44:ok\nFILLER", "\nFILLER"))
    assert r["ok"] is False and r["without_both_rail_pins"] == ["_0_"]


@pytest.mark.parametrize("log, txt", [
    ("", RAILS_TXT),                                                  # no KF_RAILS line
    (RAILS_LOG + RAILS_LOG, RAILS_TXT),
    (RAILS_LOG, None),                                                # rails.txt missing
    (RAILS_LOG, "\n".join(RAILS_TXT.splitlines()[:2]) + "\n"),        # cut short
    (RAILS_LOG, RAILS_TXT.replace("VPWR@y=27.20:ok", "VPWR@y=27.20:%%")),
    (RAILS_LOG, RAILS_TXT.replace("FILLER_0_0", "FILLER 0 0")),
    (RAILS_LOG, RAILS_TXT.replace("VGND@y=8.16:ok", "VGND@y=8.16:BAD()")),   # counts differ
])
def test_rail_check_reader_refuses_a_damaged_answer(log, txt):
    with pytest.raises(ValueError):
        flow.parse_rails(log, txt)


# --- the merged GDS, DRC and LVS: their input removed or garbled ----------------------------

TINY_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 1 ;
    - u0 kanaryflop__or4_1 + PLACED ( 1380 2720 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -140 ) ( 70 140 )
        + PLACED ( 5060 140 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) + USE SIGNAL ;
END NETS
END DESIGN
"""


def test_gds_merge_refuses_a_missing_cell_or_a_cut_def(tmp_path):
    lefs = [tech.KIT_TECHLEF, views.lef_path()]
    cell_gds = library.CELLS_DIR / "kanaryflop__or4_1" / "kanaryflop__or4_1.gds"
    d = tmp_path / "tiny.def"
    d.write_text(TINY_DEF)
    r = gds_merge.merge(d, lefs, [cell_gds], "tiny", tmp_path / "ok.gds")
    gds = {"top_labels": r["top_labels"], "bbox_um": r["bbox_um"], "ports": ["a"]}
    assert "gds_top_labels_are_ports" not in failing(mutate(good_res(), "gds", gds))
    assert "gds_top_labels_are_ports" in failing(mutate(good_res(), "gds", gds | {
        "ports": ["a", "b"]}))                                  # a port without its label
    with pytest.raises(RuntimeError, match="without layout"):
        gds_merge.merge(d, lefs, [], "tiny", tmp_path / "nocell.gds")
    d.write_text("\n".join(TINY_DEF.splitlines()[:12]) + "\n")
    with pytest.raises(RuntimeError):
        gds_merge.merge(d, lefs, [cell_gds], "tiny", tmp_path / "cut.gds")


@pytest.mark.parametrize("what", ["missing", "cut"])
def test_drc_on_a_removed_or_cut_gds_fails(tmp_path, what):
    """The block's DRC step on a GDS that is not there or cut short: neither tool reports a
    clean block (the refusals are kanaryflop/verify/drc_magic.py's and drc_klayout.py's)."""
    from kanaryflop.verify import drc_klayout, drc_magic
    g = tmp_path / "kf_block.gds"
    if what == "cut":
        src = library.CELLS_DIR / "kanaryflop__or4_1" / "kanaryflop__or4_1.gds"
        g.write_bytes(src.read_bytes()[:3000])
    rm = drc_magic.run_one(g, flow.TOP, tmp_path / "magic")
    rk = drc_klayout.run_one(g, flow.TOP, tmp_path / "klayout")
    res = good_res()
    res["drc_magic"] = {k: rm[k] for k in ("ok", "errors") if k in rm}
    res["drc_klayout"] = {k: rk[k] for k in ("ok", "violations") if k in rk}
    assert {"drc_magic_zero", "drc_klayout_zero"} <= failing(res)


def test_lvs_on_a_removed_gds_fails(tmp_path):
    nl = tmp_path / "kf_block.pwr.v"
    nl.write_text(NETLIST_TEXT)
    r = block_lvs.run(tmp_path / "missing.gds", nl, views.cdl_path(), flow.TOP, tmp_path / "lvs")
    assert "lvs_match" in failing(mutate(good_res(), "lvs", r))


# --- simulation: vvp's answer, every line of it -----------------------------------------------

SIM_INFO = {"bits": 8, "stages": 2, "period_ns": 10.0, "high_ns": 1.5}
SDF_TEXT = "\n".join([
    "(DELAYFILE", ' (SDFVERSION "3.0")', ' (DESIGN "kf_block")', ' (DATE "x")',
    ' (VENDOR "Parallax")', ' (PROGRAM "STA")', ' (VERSION "3.1.0")', " (DIVIDER .)",
    " (VOLTAGE 1.800::1.800)", ' (PROCESS "1.000::1.000")', " (TEMPERATURE 25.000::25.000)",
    " (TIMESCALE 1ns)", " (CELL", '  (CELLTYPE "kf_block")', "  (INSTANCE)", "  (DELAY",
    "   (ABSOLUTE",
    "    (INTERCONNECT clk clkbuf_0_clk.A (0.0324:0.0324:0.0324) (0.0259:0.0259:0.0259))",
    "   )", "  )", "  (TIMINGCHECK", "    (WIDTH (posedge E) (0.1083:0.1079:0.1074))", "  )",
    " )", ")"]) + "\n"
SDF = "/b/kf_block.tt.sdf"


def sim_output(tb: str) -> str:
    """vvp's answer to the testbench as a clean run gives it (the messages in their words)."""
    lines = [f"SDF ERROR: {SDF}:9: Chosen value not defined.",
             f"SDF ERROR: {SDF}:11: Chosen value not defined.",
             f"SDF WARNING: {SDF}:21: TIMINGCHECK not supported."]
    for name, n in sim.expected_checks(tb).items():
        lines += [f"KF_CHECK {name} PASS t=100.000 detail | errs=0 err=0 q=00 model=00"] * n
    lines += ["KF_CLK_TO_Q 1.1360", "KF_DONE fails=0", "tb.v:209: $finish called at 406500 (1ps)"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def tb():
    return sim.testbench(SIM_INFO, Path(SDF), late_bit=3)


def test_simulation_judge_passes_a_whole_clean_answer(tb):
    r = sim.judge(0, 0, sim_output(tb), tb, SDF_TEXT)
    assert r["ok"], r["problems"]
    assert len(r["sdf_messages"]) == 3


def _replace_first(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


SIM_DAMAGE = {
    "iverilog failed": lambda o: (1, None, None, SDF_TEXT),
    "vvp exit 1": lambda o: (0, 1, o, SDF_TEXT),
    "no output": lambda o: (0, 0, None, SDF_TEXT),
    "no SDF": lambda o: (0, 0, o, None),
    "cut before KF_DONE": lambda o: (0, 0, o[:o.index("KF_CLK_TO_Q")], SDF_TEXT),
    "cut after KF_DONE": lambda o: (0, 0, o[:o.index("tb.v:209")], SDF_TEXT),
    "one check line lost": lambda o: (0, 0, _replace_first(
        o, next(l for l in o.splitlines() if l.startswith("KF_CHECK late_sticky")) + "\n", ""),
        SDF_TEXT),
    "one check failed": lambda o: (0, 0, _replace_first(o, "clean_q PASS", "clean_q FAIL"),
                                   SDF_TEXT),
    "KF_DONE counts a failure": lambda o: (0, 0, o.replace("fails=0", "fails=1"), SDF_TEXT),
    "a line of nonsense": lambda o: (0, 0, o + "%% nonsense\n", SDF_TEXT),
    "a check not asked for": lambda o: (0, 0, _replace_first(
        o, "KF_CLK_TO_Q", "KF_CHECK schedule FAIL t=1.000 a point in the past\nKF_CLK_TO_Q"),
        SDF_TEXT),
    # vvp without -ginterconnect (the flow before issue 32): every INTERCONNECT unannotated
    "interconnect not annotated": lambda o: (0, 0, f"SDF ERROR: {SDF}:18: Could not find "
                                             "intermodpath!\nError: Could not find net. Did you "
                                             "run iverilog with '-ginterconnect'?\n" + o, SDF_TEXT),
    "TIMINGCHECK message at a delay line": lambda o: (0, 0, o.replace(
        f"{SDF}:21: TIMINGCHECK", f"{SDF}:18: TIMINGCHECK"), SDF_TEXT),
    "a typical value missing from a delay": lambda o: (0, 0, o.replace(
        f"{SDF}:11: Chosen", f"{SDF}:18: Chosen"), SDF_TEXT),
    "an SDF instance not found": lambda o: (0, 0, f"SDF WARNING: {SDF}:18: Unable to find "
                                            "instance clkbuf_0_clk\n" + o, SDF_TEXT),
    "delays not in effect": lambda o: (0, 0, o.replace("KF_CLK_TO_Q 1.1360", "KF_CLK_TO_Q 0.0500"),
                                       SDF_TEXT),
}


@pytest.mark.parametrize("what", sorted(SIM_DAMAGE))
def test_simulation_judge_fails_a_damaged_answer(tb, what):
    compile_exit, vvp_exit, output, sdf_text = SIM_DAMAGE[what](sim_output(tb))
    r = sim.judge(compile_exit, vvp_exit, output, tb, sdf_text)
    assert not r["ok"] and r["problems"]
    assert "sim_ok" in failing(mutate(good_res(), "sim", r))


def test_simulation_judge_clock_to_q_just_past_its_limit(tb):
    o = sim_output(tb)
    assert sim.judge(0, 0, o.replace("KF_CLK_TO_Q 1.1360", "KF_CLK_TO_Q 0.0501"), tb, SDF_TEXT)["ok"]
    assert not sim.judge(0, 0, o.replace("KF_CLK_TO_Q 1.1360", "KF_CLK_TO_Q 0.0500"), tb,
                         SDF_TEXT)["ok"]
