"""block/spec.yaml, the one place for the block's constraints, against what the flow reads
(block/spec.py): block/kf_block.sdc with the library's fragment it sources
(lib/orfs/kanaryflop.sdc: the Razor's multicycle), block/config.mk and the sign-off corners.

One field off on either side (the spec or a damaged copy of the SDC) is one difference; a
command, an option, a variable or a path the comparison does not model, and a garbled line,
raise :class:`spec.SdcError` naming the file, the line and the command (issue 32). No flow run:
the cross-check with OpenSTA reads the SDC into the tool with a small netlist (a second or so).
"""
import copy
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# block/ is not part of the installed package: import it from the repository
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from block import flow, spec, views  # noqa: E402

FRAGMENT = spec.ROOT / "lib" / "orfs" / "kanaryflop.sdc"
SDC = spec.SDC_PATH.read_text()


def _diffs(s, sdc_text=SDC, sdc_file=spec.SDC_PATH, env=None):
    return spec.compare(s, sdc_text, spec.CONFIG_PATH.read_text(), views.CORNERS, flow.rc_rules,
                        sdc_file=sdc_file, env=env)


def _damaged(text: str, old: str, new: str) -> str:
    """``text`` with its one ``old`` replaced (the damage must land: ``old`` is there once)."""
    assert text.count(old) == 1, f"{old!r} is not in the text once: the damage would not land"
    return text.replace(old, new)


def _home(tmp_path: Path, fragment: str | None) -> dict:
    """A KANARYFLOP_HOME of the test's own with ``fragment`` as lib/orfs/kanaryflop.sdc (None:
    no fragment at all): the environment the SDC is then read in."""
    if fragment is not None:
        (tmp_path / "lib" / "orfs").mkdir(parents=True)
        (tmp_path / "lib" / "orfs" / "kanaryflop.sdc").write_text(fragment)
    return {"KANARYFLOP_HOME": str(tmp_path)}


def test_sdc_config_and_corners_are_the_spec():
    assert _diffs(spec.load()) == []


def test_the_fragment_is_followed_and_its_multicycle_is_the_spec():
    """The source line is followed to lib/orfs/kanaryflop.sdc, and what it sets is compared."""
    v = spec.sdc_values(SDC)
    assert v["sources"] == [str(FRAGMENT)]
    assert v["multicycle_paths"] == spec.load()["multicycle_paths"]
    assert v.get("false_paths") is None and v.get("case_analysis") is None


def _mutated(path, value):
    s = copy.deepcopy(spec.load())
    d = s
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value(d[path[-1]])
    return s


MC = ("multicycle_paths", 0)
THRU = (*MC, "through", 0)


@pytest.mark.parametrize("path, value, what", [
    (("clock", "period_ns"), lambda x: x + 0.01, "clock.period_ns"),
    (("clock", "period_ns"), lambda x: x - 0.01, "clock.period_ns"),
    (("clock", "high_ns"), lambda x: x + 0.01, "clock.waveform_ns"),
    (("clock", "uncertainty_ns"), lambda x: x - 0.01, "clock.uncertainty_ns"),
    (("inputs", "data", "max_ns"), lambda x: x + 0.01, "inputs.data.max_ns"),
    (("inputs", "data", "min_ns"), lambda x: x - 0.01, "inputs.data.min_ns"),
    (("inputs", "clear", "max_ns"), lambda x: x - 0.01, "inputs.clear.max_ns"),
    (("inputs", "clear", "ports"), lambda x: ["clr_b", "d0"], "inputs.clear.ports"),
    (("inputs", "driving_cell"), lambda x: x.replace("buf_2", "buf_1"), "inputs.driving_cell"),
    (("inputs", "driving_pin"), lambda x: "A", "inputs.driving_pin"),
    (("outputs", "delay_ns"), lambda x: x + 0.01, "outputs.delay_ns"),
    (("outputs", "load_pf"), lambda x: x * 2, "outputs.load_pf"),
    (("derate", "early"), lambda x: x + 0.01, "derate.early"),
    (("derate", "late"), lambda x: x - 0.01, "derate.late"),
    (("limits", "max_transition_ns"), lambda x: x - 0.01, "limits.max_transition_ns"),
    (("limits", "max_capacitance_pf"), lambda x: x + 0.01, "limits.max_capacitance_pf"),
    (("limits", "max_fanout"), lambda x: x + 1, "limits.max_fanout"),
    (("flow", "core_utilization"), lambda x: x + 1, "flow.core_utilization"),
    (("flow", "hold_slack_margin_ns"), lambda x: x - 0.01, "flow.hold_slack_margin_ns"),
    (("corners", "ss", "liberty"), lambda x: "ss_n40C_1v60", "corners.ss.liberty"),
    (("corners", "ff", "rc"), lambda x: "nokit", "corners.ff.rc"),
    # the Razor's multicycle (lib/orfs/kanaryflop.sdc): every option
    ((*MC, "multiplier"), lambda x: x + 1, "multicycle_paths[0].multiplier"),
    ((*MC, "multiplier"), lambda x: x - 1, "multicycle_paths[0].multiplier"),
    ((*MC, "check"), lambda x: "hold", "multicycle_paths[0].check"),
    ((*MC, "check"), lambda x: "setup and hold", "multicycle_paths[0].check"),
    ((*MC, "anchor"), lambda x: "start", "multicycle_paths[0].anchor"),
    ((*MC, "from", "edge"), lambda x: "any", "multicycle_paths[0].from"),
    ((*MC, "from", "objects"), lambda x: [{"clocks": ["clk2"]}], "multicycle_paths[0].from"),
    ((*MC, "to", "edge"), lambda x: "rise", "multicycle_paths[0].to"),
    ((*MC, "through"), lambda x: x + x, "multicycle_paths[0].through"),
    ((*THRU, "edge"), lambda x: "rise", "multicycle_paths[0].through"),
    ((*THRU, "objects", 0, "pin"), lambda x: "Q", "multicycle_paths[0].through"),
    ((*THRU, "objects", 0, "cells_filter"), lambda x: x.replace("razor_*", "razor_1"),
     "multicycle_paths[0].through"),
    ((*THRU, "objects", 0, "hierarchical"), lambda x: not x, "multicycle_paths[0].through"),
    (("multicycle_paths",), lambda x: [], "multicycle_paths (count)"),
    (("false_paths",), lambda x: [{"check": "setup and hold", "from": None, "through": [],
                                   "to": {"edge": "any", "objects": [{"ports": ["err"]}]}}],
     "false_paths (count)"),
    (("case_analysis",), lambda x: [{"value": "1", "objects": [{"ports": ["clr_b"]}]}],
     "case_analysis (count)"),
])
def test_spec_comparison_catches_one_step_off(path, value, what):
    """A spec one step off the SDC (a period 0.01 ns either side, the multiplier one either side,
    ...) or the flow's settings fails the comparison, on that field and only it."""
    d = _diffs(_mutated(path, value))
    assert len(d) == 1 and d[0].startswith(what), d


# --- the SDC side: damaged copies of the fragment and of the block's SDC -------------------------

FRAG = FRAGMENT.read_text()
MCP = "set_multicycle_path -setup 2 -rise_from [all_clocks] -through $kanaryflop_razor_d"


@pytest.mark.parametrize("old, new, what", [
    (MCP, MCP.replace(" 2 ", " 3 "), "multicycle_paths[0].multiplier: spec 2, got 3"),
    (MCP, MCP.replace(" 2 ", " 1 "), "multicycle_paths[0].multiplier: spec 2, got 1"),
    (MCP, MCP.replace("-setup", ""), "multicycle_paths[0].check"),
    (MCP, MCP.replace("-setup", "-setup -start"), "multicycle_paths[0].anchor"),
    (MCP, MCP.replace("-rise_from", "-from"), "multicycle_paths[0].from"),
    (MCP, MCP.replace("-through", "-fall_through"), "multicycle_paths[0].through"),
    ("-fall_to [all_clocks]", "-to [all_clocks]", "multicycle_paths[0].to"),
    ("/D]", "/Q]", "multicycle_paths[0].through"),
    ("kanaryflop__razor_*", "kanaryflop__razor_2", "multicycle_paths[0].through"),
    ("-hierarchical ", "", "multicycle_paths[0].through"),
    ("if {[llength $kanaryflop_razor_d]}", "set kanaryflop_razor_d {}\nif {[llength $kanaryflop_razor_d]}",
     "multicycle_paths (count)"),
    ("\nif {", "\nset_false_path -to [get_ports err]\nif {", "false_paths (count)"),
    ("\nif {", "\nset_case_analysis 1 [get_ports clr_b]\nif {", "case_analysis (count)"),
])
def test_a_fragment_one_step_off_is_caught(tmp_path, old, new, what):
    """The library's fragment, as the flow sources it, damaged in one field: one difference."""
    env = _home(tmp_path, _damaged(FRAG, old, new))
    d = _diffs(spec.load(), env=env)
    assert len(d) == 1 and d[0].startswith(what), d


@pytest.mark.parametrize("old, new, what", [
    ("-period 10.0", "-period 10.01", ["clock.period_ns"]),
    ("-period 10.0", "-period 9.99", ["clock.period_ns"]),
    ("{0 1.5}", "{0 1.49}", ["clock.waveform_ns"]),
    ("-max 7.0 $data_in", "-max 7.01 $data_in", ["inputs.data.max_ns"]),
    ("-min 0.5 -add_delay $clear_in", "-min 0.49 -add_delay $clear_in", ["inputs.clear.min_ns"]),
    ("-clock_fall -min 0.5 -add_delay $data_in", "-min 0.5 -add_delay $data_in",
     ["inputs.data.min_edge"]),
    # without -add_delay the min after the falling edge drops the max after the rising one
    ("-clock_fall -min 0.5 -add_delay $data_in", "-clock_fall -min 0.5 $data_in",
     ["inputs.data.max_ns", "inputs.data.max_edge", "inputs.data.max_clock"]),
    ("-pin X", "-pin A", ["inputs.driving_pin"]),
    ("[all_inputs]", "[get_ports {d*}]", ["inputs.driving (objects)"]),
    ("set_output_delay -clock clk 2.0", "set_output_delay -clock clk -max 2.0",
     ["outputs.delay_ns (max, min)", "outputs.delay (edges)", "outputs.delay (clocks)"]),
    ("set_output_delay -clock clk 2.0", "set_output_delay -clock clk 1.99",
     ["outputs.delay_ns (max, min)"]),
    ("set_output_delay -clock clk 2.0", "set_output_delay -clock clk -clock_fall 2.0",
     ["outputs.delay (edges)"]),
    ("set_load 0.01 [all_outputs]", "set_load 0.01 [get_ports err]", ["outputs.load (objects)"]),
    ("current_design kf_block", "current_design kf_other",
     ["design (SDC current_design)", "limits.max_transition_ns (objects)",
      "limits.max_capacitance_pf (objects)", "limits.max_fanout (objects)"]),
    ("set_max_fanout 10 [current_design]", "set_max_fanout 11 [current_design]",
     ["limits.max_fanout"]),
])
def test_a_block_sdc_one_step_off_is_caught(tmp_path, old, new, what):
    d = _diffs(spec.load(), _damaged(SDC, old, new), tmp_path / "kf_block.sdc")
    assert [x.split(":")[0] for x in d] == what, d


def test_what_the_spec_does_not_state_is_a_difference(tmp_path):
    """An input delay on a port of no input group: the SDC sets it, the spec states nothing of
    it (and the groups differ)."""
    bad = _damaged(SDC, "set_load 0.01", "set_input_delay -clock clk 1.0 [get_ports {x}]\nset_load 0.01")
    d = _diffs(spec.load(), bad, tmp_path / "kf_block.sdc")
    assert d[0].startswith("inputs (groups)"), d
    assert len(d) == 7 and all("the spec states nothing of it" in x for x in d[1:]), d


# --- what the comparison does not model is refused, with its file, line and command ------------

def _refused(text: str, file: Path, env=None) -> spec.SdcError:
    file.write_text(text)
    with pytest.raises(spec.SdcError) as e:
        spec.sdc_values(text, file, env)
    return e.value


def _line(text: str, needle: str) -> int:
    (n,) = [i for i, line in enumerate(text.splitlines(), 1)
            if needle in line and not line.startswith("#")]
    return n


@pytest.mark.parametrize("old, new, why", [
    # commands it does not know
    ("set_load 0.01", "set_propagated_clock [all_clocks]\nset_load 0.01", "not one the comparison models"),
    ("set_load 0.01", "set_max_delay 5.0 -to [all_outputs]\nset_load 0.01", "not one the comparison models"),
    ("set_load 0.01", "puts hello\nset_load 0.01", "not one the comparison models"),
    ("set_load 0.01", "set_clock_groups -asynchronous -group clk\nset_load 0.01",
     "not one the comparison models"),
    # options of known commands it does not know
    ("set_load 0.01", "set_load -wire_load 0.01", "option -wire_load"),
    ("set_clock_uncertainty 0.1", "set_clock_uncertainty -setup 0.1", "option -setup"),
    ("set_timing_derate -early 0.95", "set_timing_derate -early -cell_delay 0.95", "option -cell_delay"),
    ("set_driving_cell -lib_cell", "set_driving_cell -input_transition_rise 0.1 -lib_cell",
     "option -input_transition_rise"),
    # what it cannot resolve
    ("[file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]",
     "[file join $::env(KANARYFLOP_LIB) orfs kanaryflop.sdc]", "$::env(KANARYFLOP_LIB) is not set"),
    ("[file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]", "lib/orfs/kanaryflop.sdc",
     "relative path"),
    ("[file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]",
     "[file normalize $::env(KANARYFLOP_HOME)/lib/orfs/kanaryflop.sdc]", "only `file join"),
    ("set_input_delay -clock clk -max 7.0 $data_in", "set_input_delay -clock clk -max 7.0 $dat_in",
     "variable dat_in is not set"),
    # garbled lines: unbalanced braces, brackets, quotes; a command with a value missing
    ("-waveform {0 1.5} [get_ports clk]", "-waveform {0 1.5 [get_ports clk]", "no close-brace"),
    ("-waveform {0 1.5} [get_ports clk]", "-waveform 0 1.5} [get_ports clk]", "unbalanced braces"),
    ("-waveform {0 1.5} [get_ports clk]", "-waveform {0 1.5}} [get_ports clk]",
     "extra characters after close-brace"),
    ("set_load 0.01 [all_outputs]", "set_load 0.01 [all_outputs", "no close-bracket"),
    ("set_load 0.01 [all_outputs]", "set_load 0.01 \"[all_outputs]", "no close-quote"),
    ("set_load 0.01 [all_outputs]", "set_load [all_outputs]", "expects 2 value(s)"),
    ("set_clock_uncertainty 0.1 [all_clocks]", "set_clock_uncertainty [all_clocks]",
     "expects 2 value(s)"),
    ("-period 10.0", "-period", "option -period has no value"),
    ("-period 10.0", "-period ten", "not a number"),
    ("set_max_fanout 10 [current_design]", "set_max_fanout [current_design]", "expects 2 value(s)"),
    ("set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X", "set_driving_cell -pin X -lib_cell",
     "expects 1 value(s)"),
])
def test_the_block_sdc_refuses_what_it_does_not_model(tmp_path, old, new, why):
    bad = _damaged(SDC, old, new)
    e = _refused(bad, tmp_path / "kf_block.sdc")
    assert why in str(e), str(e)
    assert e.file == tmp_path / "kf_block.sdc"
    assert e.line == _line(bad, new.splitlines()[0]), str(e)
    assert f"kf_block.sdc:{e.line}: `" in str(e)


@pytest.mark.parametrize("old, new, why", [
    ("  set_multicycle_path", "  set_max_delay 20 -through $kanaryflop_razor_d\n  set_multicycle_path",
     "not one the comparison models"),
    ("-setup 2", "-setup -reset_path 2", "option -reset_path"),
    ("-setup 2", "-setup", "expects 1 value(s)"),           # the multiplier missing
    ("-setup 2", "-setup 2.5", "not an integer"),
    ("-setup 2", "-setup -start -end 2", "-start with -end"),
    ("-filter \"ref_name =~ kanaryflop__razor_*\"", "-filter \"ref_name =~ kanaryflop__razor_*",
     "no close-quote"),
    ("if {[llength $kanaryflop_razor_d]} {", "if {$kanaryflop_razor_d ne {}} {",
     "only `if {[llength $list]} {body}`"),
    ("foreach kanaryflop_c", "while {0} {}\nforeach kanaryflop_c", "not one the comparison models"),
])
def test_the_fragment_refuses_what_it_does_not_model(tmp_path, old, new, why):
    """Inside the sourced fragment (and inside its foreach/if bodies): the fragment's file and
    its own line are named."""
    bad = _damaged(FRAG, old, new)
    env = _home(tmp_path, bad)
    with pytest.raises(spec.SdcError) as e:
        spec.sdc_values(SDC, spec.SDC_PATH, env)
    frag = tmp_path / "lib" / "orfs" / "kanaryflop.sdc"
    assert why in str(e.value), str(e.value)
    assert e.value.file == frag
    assert e.value.line == _line(bad, new.splitlines()[0]), str(e.value)


def test_a_source_of_a_missing_file_is_refused(tmp_path):
    """KANARYFLOP_HOME without the fragment: the block's SDC's source line is named."""
    with pytest.raises(spec.SdcError, match="no such file") as e:
        spec.sdc_values(SDC, spec.SDC_PATH, _home(tmp_path, None))
    assert e.value.file == spec.SDC_PATH and e.value.line == _line(SDC, "source [file join")
    assert e.value.command.startswith("source ")
    # and the comparison does not turn it into a difference or a pass
    with pytest.raises(spec.SdcError, match="no such file"):
        _diffs(spec.load(), env=_home(tmp_path, None))


def test_a_source_loop_is_refused(tmp_path):
    env = _home(tmp_path, FRAG + "\nsource [file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]\n")
    with pytest.raises(spec.SdcError, match="a loop"):
        spec.sdc_values(SDC, spec.SDC_PATH, env)


def test_every_modelled_command_says_why():
    assert {"source", "set", "current_design", "set_multicycle_path", "set_false_path",
            "set_case_analysis"} <= set(spec.MODELLED)
    for name, (fn, why) in spec.MODELLED.items():
        assert callable(fn) and len(why) > 20, name


def test_the_spec_reads_the_sdc_in_the_flows_environment(monkeypatch, tmp_path):
    """KANARYFLOP_HOME as block/flow.py passes it to OpenROAD-flow-scripts: the repository."""
    seen = {}

    def fake_run(cmd, env, log, cwd=None):
        seen.update(cmd=cmd, env=env)
        return ""

    monkeypatch.setattr(flow, "_run", fake_run)
    flow.run_orfs(tmp_path / "kf_block.v", tmp_path)
    assert seen["env"]["KANARYFLOP_HOME"] == spec.FLOW_ENV["KANARYFLOP_HOME"]
    assert f"KANARYFLOP_HOME={spec.FLOW_ENV['KANARYFLOP_HOME']}" in seen["cmd"]


# --- the model against the tool: OpenSTA reads the same SDC ----------------------------------

def test_opensta_reads_the_multicycle_as_the_spec_states(tmp_path):
    """OpenSTA reads block/kf_block.sdc (and the fragment) on a netlist of every Razor and an OR4
    (whose pin D is no Razor's) and writes the SDC as it understood it: one setup multicycle of
    2 from the clock's rise, through every Razor's D and nothing else, to its fall; the clock is
    the spec's (read by spec.sdc_clock, as the flow reads its final SDC)."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH: this test cannot run")
    cells = views.cells()
    razors = [c.name for c in cells if c.name.startswith("kanaryflop__razor_")]
    or4 = next(c for c in cells if c.function == "error_or4")
    assert len(razors) >= 2
    insts = [f"  {r} u_ff{n} (.CLK(clk), .D(d{n}), .Q(q{n}), .ERR(e{n}));"
             for n, r in enumerate(razors)]
    insts.append(f"  {or4.name} u_or (.A(e0), .B(e1), .C(clr_b), .D(d0), .X(err));")
    n = len(razors)
    ports = ["clk", "clr_b", *(f"d{i}" for i in range(n)), *(f"q{i}" for i in range(n)), "err"]
    (tmp_path / "t.v").write_text(
        f"module kf_block ({', '.join(ports)});\n  input clk, clr_b, "
        + ", ".join(f"d{i}" for i in range(n)) + ";\n  output err, "
        + ", ".join(f"q{i}" for i in range(n)) + ";\n  wire "
        + ", ".join(f"e{i}" for i in range(n)) + ";\n" + "\n".join(insts) + "\nendmodule\n")
    (tmp_path / "w.tcl").write_text(
        f"read_liberty {views.KIT_LIBERTY['tt']}\nread_liberty {views.liberty_path('tt')}\n"
        "read_verilog t.v\nlink_design kf_block\n"
        f"read_sdc {spec.SDC_PATH}\nwrite_sdc out.sdc\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "w.tcl"], cwd=tmp_path,
                       env={**__import__("os").environ, **spec.FLOW_ENV}, capture_output=True,
                       text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"^(Error|Warning)", out, re.M), out
    written = (tmp_path / "out.sdc").read_text()
    assert spec.sdc_clock(written) == spec.spec_clock()
    mcp = [c for c in spec.parse(written) if c.words and spec.literal(c.words[0]) == "set_multicycle_path"]
    assert len(mcp) == 1, written
    words = [spec.literal(w) for w in mcp[0].words]
    want = spec.load()["multicycle_paths"][0]
    assert [w for w in words if w and w.startswith("-")] == \
        [f"-{want['check']}", "-rise_from", "-through", "-fall_to"], mcp[0].text
    assert words[-1] == str(want["multiplier"])

    def points(flag):
        (part,) = mcp[0].words[words.index(flag) + 1].parts
        return part[1] if part[0] == "cmd" else None

    assert points("-rise_from") == points("-fall_to") == "get_clocks {clk}"
    assert sorted(re.findall(r"get_pins \{(\S+)\}", points("-through"))) == \
        sorted(f"u_ff{i}/D" for i in range(n)), mcp[0].text
