"""block/spec.yaml, the one place for the block's constraints, against what the flow reads
(block/spec.py): block/kf_block.sdc with the library's fragment it sources
(lib/orfs/kanaryflop.sdc: the Razor's multicycle), block/config.mk and the sign-off corners.

OpenSTA reads the SDC (and the spec stated as SDC) on the block's netlist and writes it back;
one field off on either side (the spec, or a damaged copy of the SDC or of the fragment) is one
difference. What OpenSTA cannot read (an unknown command, a garbled line, a missing source) and
what the comparison does not model in what it writes raise :class:`spec.SdcError` naming the
file, the line and the command (issue 32). No flow run: each OpenSTA read takes about a second.
"""
import copy
import functools
import re
import sys
from pathlib import Path

import pytest

# block/ is not part of the installed package: import it from the repository
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from block import flow, netlist, spec, views  # noqa: E402

FRAGMENT = spec.ROOT / "lib" / "orfs" / "kanaryflop.sdc"
SDC = spec.SDC_PATH.read_text()
FRAG = FRAGMENT.read_text()
MCP = ("set_multicycle_path", None)


@functools.cache
def _repo() -> dict:
    """The repository's SDC as OpenSTA reads it (once a test process)."""
    return spec.sdc_values()


def _diffs(s, sdc=None):
    return spec.compare(s, spec.CONFIG_PATH.read_text(), views.CORNERS, flow.rc_rules,
                        _repo() if sdc is None else sdc)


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


def _sdc(tmp_path: Path, text: str) -> Path:
    (tmp_path / "kf_block.sdc").write_text(text)
    return tmp_path / "kf_block.sdc"


def _line(text: str, needle: str) -> int:
    (n,) = [i for i, line in enumerate(text.splitlines(), 1)
            if needle in line and not line.startswith("#")]
    return n


def test_sdc_config_and_corners_are_the_spec():
    assert _diffs(spec.load()) == []


def test_the_fragment_is_followed_and_its_multicycle_is_the_spec(tmp_path):
    """The source line is followed to lib/orfs/kanaryflop.sdc: its multicycle is what OpenSTA
    read, the spec's; nothing else of the fragment's kind is set."""
    v = _repo()
    assert v[MCP] == spec.spec_values(spec.load())[MCP] and len(v[MCP]) == 1
    assert not [k for k in v if k[0] in ("set_false_path", "set_case_analysis")]
    # without the fragment's multicycle (an empty fragment) the comparison sees it gone
    assert spec.sdc_values(env=_home(tmp_path, "")).get(MCP) is None


def _mutated(path, value):
    s = copy.deepcopy(spec.load())
    d = s
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value(d[path[-1]])
    return s


MC = ("multicycle_paths", 0)
THRU = (*MC, "through", 0)
DATA = "set_input_delay d0 d1 d2 d3 d4 d5 d6 d7:"
REFUSED = "refused"      # OpenSTA cannot read the spec so stated: a failure, not a difference


@pytest.mark.parametrize("path, value, what", [
    (("clock", "period_ns"), lambda x: x + 0.01, "create_clock clk:"),
    (("clock", "period_ns"), lambda x: x - 0.01, "create_clock clk:"),
    (("clock", "high_ns"), lambda x: x + 0.01, "create_clock clk:"),
    (("clock", "uncertainty_ns"), lambda x: x - 0.01, "set_clock_uncertainty clk:"),
    (("inputs", "data", "max_ns"), lambda x: x + 0.01, DATA),
    (("inputs", "data", "min_ns"), lambda x: x - 0.01, DATA),
    (("inputs", "clear", "max_ns"), lambda x: x - 0.01, "set_input_delay clr_b:"),
    (("inputs", "clear", "ports"), lambda x: ["clr_b", "d0"], "set_input_delay d0:"),
    (("inputs", "driving_cell"), lambda x: x.replace("buf_2", "buf_1"), "set_driving_cell clk"),
    (("inputs", "driving_pin"), lambda x: "A", "set_driving_cell clk"),
    (("outputs", "delay_ns"), lambda x: x + 0.01, "set_output_delay err q0"),
    (("outputs", "load_pf"), lambda x: x * 2, "set_load err q0"),
    (("derate", "early"), lambda x: x + 0.01, "set_timing_derate:"),
    (("derate", "late"), lambda x: x - 0.01, "set_timing_derate:"),
    (("limits", "max_transition_ns"), lambda x: x - 0.01, "set_max_transition [current_design]:"),
    (("limits", "max_capacitance_pf"), lambda x: x + 0.01, "set_max_capacitance [current_design]:"),
    (("limits", "max_fanout"), lambda x: x + 1, "set_max_fanout [current_design]:"),
    (("flow", "core_utilization"), lambda x: x + 1, "flow.core_utilization"),
    (("flow", "hold_slack_margin_ns"), lambda x: x - 0.01, "flow.hold_slack_margin_ns"),
    (("corners", "ss", "liberty"), lambda x: "ss_n40C_1v60", "corners.ss.liberty"),
    (("corners", "ff", "rc"), lambda x: "nokit", "corners.ff.rc"),
    # the Razor's multicycle (lib/orfs/kanaryflop.sdc): every option
    ((*MC, "multiplier"), lambda x: x + 1, "set_multicycle_path:"),
    ((*MC, "multiplier"), lambda x: x - 1, "set_multicycle_path:"),
    ((*MC, "check"), lambda x: "hold", "set_multicycle_path:"),
    ((*MC, "check"), lambda x: "setup and hold", "set_multicycle_path:"),
    ((*MC, "anchor"), lambda x: "start", "set_multicycle_path:"),
    ((*MC, "from", "edge"), lambda x: "any", "set_multicycle_path:"),
    ((*MC, "from", "objects"), lambda x: [{"clocks": ["clk2"]}], REFUSED),
    ((*MC, "to", "edge"), lambda x: "rise", "set_multicycle_path:"),
    ((*MC, "through"), lambda x: x + x, "set_multicycle_path:"),
    ((*THRU, "edge"), lambda x: "rise", "set_multicycle_path:"),
    ((*THRU, "objects", 0, "pin"), lambda x: "Q", "set_multicycle_path:"),
    ((*THRU, "objects", 0, "cells_filter"), lambda x: x.replace("razor_*", "razor_1"),
     "set_multicycle_path:"),
    ((*THRU, "objects", 0, "hierarchical"), lambda x: not x, "set_multicycle_path:"),
    (("multicycle_paths",), lambda x: [], "set_multicycle_path:"),
    (("false_paths",), lambda x: [{"check": "setup and hold", "from": None, "through": [],
                                   "to": {"edge": "any", "objects": [{"ports": ["err"]}]}}],
     "set_false_path:"),
    (("case_analysis",), lambda x: [{"value": "1", "objects": [{"ports": ["clr_b"]}]}],
     "set_case_analysis clr_b:"),
])
def test_spec_comparison_catches_one_step_off(path, value, what):
    """A spec one step off the SDC (a period 0.01 ns either side, the multiplier one either side,
    ...) or the flow's settings fails the comparison, on that command and only it; a spec that
    names a clock the design has not is refused by OpenSTA itself."""
    s = _mutated(path, value)
    if what == REFUSED:
        with pytest.raises(spec.SdcError, match="clock 'clk2' not found"):
            _diffs(s)
        return
    d = _diffs(s)
    assert len(d) == 1 and d[0].startswith(what), d


# --- the SDC side: damaged copies of the fragment and of the block's SDC -------------------------

MCP_LINE = "set_multicycle_path -setup 2 -rise_from [all_clocks] -through $kanaryflop_razor_d"


@pytest.mark.parametrize("old, new, what", [
    (MCP_LINE, MCP_LINE.replace(" 2 ", " 3 "), "set_multicycle_path"),
    (MCP_LINE, MCP_LINE.replace(" 2 ", " 1 "), "set_multicycle_path"),
    (MCP_LINE, MCP_LINE.replace("-setup", ""), "set_multicycle_path"),
    (MCP_LINE, MCP_LINE.replace("-setup", "-setup -start"), "set_multicycle_path"),
    (MCP_LINE, MCP_LINE.replace("-rise_from", "-from"), "set_multicycle_path"),
    (MCP_LINE, MCP_LINE.replace("-through", "-fall_through"), "set_multicycle_path"),
    ("-fall_to [all_clocks]", "-to [all_clocks]", "set_multicycle_path"),
    ("/D]", "/Q]", "set_multicycle_path"),
    ("kanaryflop__razor_*", "kanaryflop__razor_2", "set_multicycle_path"),
    ("-hierarchical ", "", "set_multicycle_path"),       # the Razor one level down is lost
    ("if {[llength $kanaryflop_razor_d]}", "set kanaryflop_razor_d {}\nif {[llength $kanaryflop_razor_d]}",
     "set_multicycle_path"),
    ("\nif {", "\nset_false_path -to [get_ports err]\nif {", "set_false_path"),
    ("\nif {", "\nset_case_analysis 1 [get_ports clr_b]\nif {", "set_case_analysis clr_b"),
])
def test_a_fragment_one_step_off_is_caught(tmp_path, old, new, what):
    """The library's fragment, as the flow sources it, damaged in one field: one difference."""
    d = _diffs(spec.load(), spec.sdc_values(env=_home(tmp_path, _damaged(FRAG, old, new))))
    assert len(d) == 1 and d[0].startswith(what + ":"), d


@pytest.mark.parametrize("old, new, what", [
    ("-period 10.0", "-period 10.01", "create_clock clk"),
    ("-period 10.0", "-period 9.99", "create_clock clk"),
    ("{0 1.5}", "{0 1.49}", "create_clock clk"),
    ("-max 7.0 $data_in", "-max 7.01 $data_in", DATA[:-1]),
    ("-min 0.5 -add_delay $clear_in", "-min 0.49 -add_delay $clear_in", "set_input_delay clr_b"),
    ("-clock_fall -min 0.5 -add_delay $data_in", "-min 0.5 -add_delay $data_in", DATA[:-1]),
    # without -add_delay the min after the falling edge drops the max after the rising one
    ("-clock_fall -min 0.5 -add_delay $data_in", "-clock_fall -min 0.5 $data_in", DATA[:-1]),
    ("-pin X", "-pin A", "set_driving_cell clk clr_b d0"),
    ("set_driving_cell -lib_cell", "set_driving_cell -input_transition_rise 0.1 -lib_cell",
     "set_driving_cell clk clr_b d0"),
    ("[all_inputs]", "[get_ports {d*}]", "set_driving_cell clk clr_b"),
    ("set_output_delay -clock clk 2.0", "set_output_delay -clock clk -max 2.0", "set_output_delay err"),
    ("set_output_delay -clock clk 2.0", "set_output_delay -clock clk 1.99", "set_output_delay err"),
    ("set_output_delay -clock clk 2.0", "set_output_delay -clock clk -clock_fall 2.0",
     "set_output_delay err"),
    ("set_load 0.01 [all_outputs]", "set_load 0.01 [get_ports err]", "set_load q0"),
    ("set_max_fanout 10 [current_design]", "set_max_fanout 11 [current_design]",
     "set_max_fanout [current_design]"),
])
def test_a_block_sdc_one_step_off_is_caught(tmp_path, old, new, what):
    d = _diffs(spec.load(), spec.sdc_values(_sdc(tmp_path, _damaged(SDC, old, new))))
    assert len(d) == 1 and d[0].startswith(what), d


def test_what_the_spec_does_not_state_is_a_difference(tmp_path):
    """An input delay the spec does not state (after the falling edge, max, on clr_b): only the
    SDC sets it. And the spec without its clear group: the SDC's clr_b delays are its only."""
    bad = _damaged(SDC, "set_driving_cell", "set_input_delay -clock clk -clock_fall -max 3.0 "
                                            "-add_delay $clear_in\nset_driving_cell")
    d = _diffs(spec.load(), spec.sdc_values(_sdc(tmp_path, bad)))
    assert len(d) == 1 and d[0].startswith("set_input_delay clr_b: only the spec's ["), d
    spec_only, sdc_only = d[0].split(", only the SDC's ")
    assert "3.000000 -clock [get_clocks {clk}] -clock_fall -max -add_delay" in sdc_only, d
    assert "3.000000" not in spec_only, d
    d = _diffs(_mutated(("inputs",), lambda i: {k: x for k, x in i.items() if k != "clear"}))
    assert len(d) == 1 and d[0].startswith("set_input_delay clr_b: only the spec's [], "), d


def test_the_block_sdc_current_design_of_another_name_is_refused(tmp_path):
    """OpenSTA warns of a current_design that is not the design read: a failure, not a pass."""
    bad = _damaged(SDC, "current_design kf_block", "current_design kf_other")
    with pytest.raises(spec.SdcError, match="current_design for other than top cell") as e:
        spec.sdc_values(_sdc(tmp_path, bad))
    assert e.value.file.name == "kf_block.sdc" and e.value.line == _line(bad, "kf_other")


# --- what OpenSTA cannot read, and what the comparison does not model, is refused --------------

HERE, END, WRITTEN = "here", "end", "written"    # the line named: the damage's, the file's end
                                                 # (after it), the written SDC's (and its command)


@pytest.mark.parametrize("old, new, why, at", [
    # commands it does not model (OpenSTA reads and writes them)
    ("set_load 0.01", "set_propagated_clock [all_clocks]\nset_load 0.01",
     "command set_propagated_clock is not one", WRITTEN),
    ("set_load 0.01", "set_max_delay 5.0 -to [all_outputs]\nset_load 0.01",
     "command set_max_delay is not one", WRITTEN),
    ("set_load 0.01", "set_clock_groups -asynchronous -group clk\nset_load 0.01",
     "command set_clock_groups is not one", WRITTEN),
    ("set_load 0.01", "puts hello\nset_load 0.01", "it printed: hello", None),
    # options of known commands it does not model
    ("set_load 0.01", "set_load -wire_load 0.01", "option -wire_load", WRITTEN),
    ("set_clock_uncertainty 0.1", "set_clock_uncertainty -setup 0.1", "option -setup", WRITTEN),
    ("set_timing_derate -early 0.95", "set_timing_derate -early -cell_delay 0.95",
     "option -cell_delay", WRITTEN),
    # what OpenSTA cannot resolve
    ("[file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]",
     "[file join $::env(KANARYFLOP_LIB) orfs kanaryflop.sdc]",
     "can't read \"::env(KANARYFLOP_LIB)\": no such variable", HERE),
    ("[file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]", "lib/orfs/kanaryflop.sdc",
     "couldn't read file \"lib/orfs/kanaryflop.sdc\"", HERE),
    ("set_input_delay -clock clk -max 7.0 $data_in", "set_input_delay -clock clk -max 7.0 $dat_in",
     "can't read \"dat_in\": no such variable", HERE),
    # garbled lines: unbalanced braces, brackets, quotes; a command with a value missing
    ("-waveform {0 1.5} [get_ports clk]", "-waveform {0 1.5 [get_ports clk]",
     "incomplete command at end of file", END),
    ("-waveform {0 1.5} [get_ports clk]", "-waveform 0 1.5} [get_ports clk]",
     "create_clock requires zero or one positional arguments", HERE),
    ("-waveform {0 1.5} [get_ports clk]", "-waveform {0 1.5}} [get_ports clk]",
     "extra characters after close-brace", HERE),
    ("set_load 0.01 [all_outputs]", "set_load 0.01 [all_outputs", "incomplete command", END),
    ("set_load 0.01 [all_outputs]", "set_load 0.01 \"[all_outputs]", "incomplete command", END),
    ("set_load 0.01 [all_outputs]", "set_load [all_outputs]", "requires two positional", HERE),
    ("set_clock_uncertainty 0.1 [all_clocks]", "set_clock_uncertainty [all_clocks]",
     "is not a float", HERE),
    ("-period 10.0", "-period", "create_clock requires zero or one positional", HERE),
    ("-period 10.0", "-period ten", "period 'ten' is not a positive float", HERE),
    ("set_max_fanout 10 [current_design]", "set_max_fanout [current_design]", "wrong # args", HERE),
    ("set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X", "set_driving_cell -pin X -lib_cell",
     "not found", HERE),
])
def test_the_block_sdc_refuses_what_it_does_not_model(tmp_path, old, new, why, at):
    bad = _damaged(SDC, old, new)
    with pytest.raises(spec.SdcError) as e:
        spec.sdc_values(_sdc(tmp_path, bad), work=tmp_path)
    assert why in str(e.value), str(e.value)
    if at == WRITTEN:        # OpenSTA read it: the written SDC's file, line and command named
        assert e.value.file == tmp_path / "written.sdc"
        text = e.value.file.read_text().splitlines()
        assert text[e.value.line - 1].startswith(e.value.command.split()[0]), str(e.value)
    elif at is not None:     # OpenSTA refused it: its file and line named
        assert e.value.file.name == "kf_block.sdc", str(e.value)
        n = _line(bad, new.splitlines()[-1])
        assert e.value.line == n if at == HERE else e.value.line > n, str(e.value)


@pytest.mark.parametrize("old, new, why, line", [
    ("  set_multicycle_path", "  set_max_delay 20 -through $kanaryflop_razor_d\n  set_multicycle_path",
     "command set_max_delay is not one", None),
    ("-setup 2", "-setup", "missing path multiplier argument", 19),
    ("-setup 2", "-setup 2.5", "path multiplier '2.5' is not an integer", 19),
    ("-setup 2", "-setup -start -end 2", "cannot use -start with -end", 19),
    # an unclosed quote: Tcl fails the whole `source`, named at the block's SDC's source line
    ("-filter \"ref_name =~ kanaryflop__razor_*\"", "-filter \"ref_name =~ kanaryflop__razor_*",
     "missing \"", 13),
])
def test_the_fragment_refuses_what_it_does_not_model(tmp_path, old, new, why, line):
    """Inside the sourced fragment (and inside its foreach/if bodies)."""
    with pytest.raises(spec.SdcError) as e:
        spec.sdc_values(env=_home(tmp_path, _damaged(FRAG, old, new)))
    assert why in str(e.value), str(e.value)
    assert line is None or e.value.line == line, str(e.value)


@pytest.mark.parametrize("fragment, old, new", [
    # Tcl that OpenSTA runs as the flow's tools do: the same constraints, no difference
    (False, "[file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]",
     "[file normalize $::env(KANARYFLOP_HOME)/lib/orfs/kanaryflop.sdc]"),
    (True, "if {[llength $kanaryflop_razor_d]} {", "if {$kanaryflop_razor_d ne {}} {"),
    (True, "foreach kanaryflop_c", "while {0} {}\nforeach kanaryflop_c"),
    # -reset_path drops the exceptions set before on those paths: there are none
    (True, "-setup 2", "-setup -reset_path 2"),
])
def test_tcl_the_tool_reads_alike_is_no_difference(tmp_path, fragment, old, new):
    if fragment:
        v = spec.sdc_values(env=_home(tmp_path, _damaged(FRAG, old, new)))
    else:
        v = spec.sdc_values(_sdc(tmp_path, _damaged(SDC, old, new)))
    assert v == _repo() and _diffs(spec.load(), v) == []


def test_a_source_of_a_missing_file_is_refused(tmp_path):
    """KANARYFLOP_HOME without the fragment: the block's SDC's source line is named."""
    with pytest.raises(spec.SdcError, match="couldn't read file .*no such file") as e:
        spec.sdc_values(env=_home(tmp_path, None))
    assert e.value.file.name == "kf_block.sdc" and e.value.line == _line(SDC, "source [file join")


def test_a_source_loop_is_refused(tmp_path):
    env = _home(tmp_path, FRAG + "\nsource [file join $::env(KANARYFLOP_HOME) lib orfs kanaryflop.sdc]\n")
    with pytest.raises(spec.SdcError, match="too many nested evaluations"):
        spec.sdc_values(env=env)


# --- the tool's answer: a missing sta, its exit status, its output, the written SDC ------------

def test_a_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spec.SdcError, match="OpenSTA did not run"):
        spec.sdc_values(work=tmp_path)


@pytest.mark.parametrize("rc, out, write, why, line", [
    (1, "", True, "OpenSTA exit 1; it printed: nothing", None),
    (0, "Warning 1: kf_block.sdc line 3, something\n", True, "Warning 1", 3),
    (0, "Error: kf_block.sdc, 3 something\n", True, "Error: kf_block.sdc", 3),
    (0, "", False, "OpenSTA wrote no", None),
])
def test_stas_answer_is_read_whole(tmp_path, monkeypatch, rc, out, write, why, line):
    """sta's exit status, any line it prints, the written SDC missing: each fails."""
    def fake(cmd, cwd, log, timeout, env):
        if write:
            (cwd / "written.sdc").write_text("current_design kf_block\n")
        return spec.subprocess.CompletedProcess(cmd, rc, out)

    monkeypatch.setattr(spec, "run_tool", fake)
    with pytest.raises(spec.SdcError, match=re.escape(why)) as e:
        spec.sdc_values(work=tmp_path)
    assert e.value.line == line


@pytest.mark.parametrize("old, new, why, cmd", [
    ("set_load -pin_load 0.010000 [get_ports {q0}]", "set_load -pin_load [get_ports {q0}]",
     "0 words besides its options, not 1", "set_load"),
    ("[get_ports {clk}]\n", "[get_ports {clk}\n", "no closing ]", "create_clock"),
    ("-waveform {0.000000 1.500000}", "-waveform {0.000000 1.500000}}", "unbalanced }",
     "create_clock"),
    ("set_timing_derate -early", "set_timing_derate -early -clock", "option -clock",
     "set_timing_derate"),
    ("set_timing_derate -early", "set_timing_derate_all -early", "command set_timing_derate_all",
     "set_timing_derate_all"),
    ("[get_ports {err}]\n", "[get_nets {err}]\n", "not an object list write_sdc writes",
     "set_output_delay"),
])
def test_a_garbled_written_sdc_is_refused(tmp_path, old, new, why, cmd):
    """The line parser: a value missing, an unbalanced line, an option or command or object list
    it does not know, each named by file, line and command."""
    spec.sdc_values(work=tmp_path)
    text = (tmp_path / "written.sdc").read_text()
    bad = text.replace(old, new, 1)
    assert bad != text
    with pytest.raises(spec.SdcError, match=re.escape(why)) as e:
        spec.values(bad, "w.sdc")
    assert e.value.file == Path("w.sdc") and e.value.command.startswith(cmd + " ")
    assert bad.splitlines()[e.value.line - 1].startswith(cmd + " "), str(e.value)


def test_a_truncated_written_sdc_is_refused(tmp_path):
    spec.sdc_values(work=tmp_path)
    text = (tmp_path / "written.sdc").read_text()
    cut = text[:text.index("[get_pins {u_s0_ff3/D}]")]
    with pytest.raises(spec.SdcError, match="no closing ]") as e:
        spec.values(cut, "w.sdc")
    assert e.value.command.startswith("set_multicycle_path -setup")
    assert e.value.line == _line(cut, "set_multicycle_path")


def test_the_modelled_commands_are_those_the_spec_states():
    """Every command the comparison models is one the spec states (with a false path and a case
    analysis added, as the spec can state them), and the other way round."""
    s = _mutated(("false_paths",), lambda x: [{"check": "hold", "from": None, "through": [],
                                               "to": {"edge": "rise", "objects": [{"ports": ["err"]}]}}])
    s["case_analysis"] = [{"value": "0", "objects": [{"ports": ["clr_b"]}]}]
    assert {cmd for cmd, _ in spec.spec_values(s)} == set(spec.MODELLED)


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


def test_opensta_reads_the_multicycle_as_the_spec_states(tmp_path):
    """The multicycle OpenSTA read from block/kf_block.sdc (and the fragment): one setup
    multicycle of 2 from the clock's rise, through the D pin of every Razor of the block (the one
    a level down too) and of nothing else (the OR4s have a pin D), to its fall; the clock is the
    spec's (read by spec.sdc_clock, as the flow reads its final SDC)."""
    spec.sdc_values(work=tmp_path)
    written = (tmp_path / "written.sdc").read_text()
    assert spec.sdc_clock(written, "written.sdc") == spec.spec_clock()
    cells = views.cells()
    n, *_ = netlist.build(cells)
    razors = {c.name for c in cells if c.function == "razor_ff"}
    want = sorted(f"{name}/u/D" if k == 0 else f"{name}/D"
                  for k, name in enumerate(name for cell, name, _ in n.insts if cell in razors))
    assert len(want) == 16 and any(c.name.startswith("kanaryflop__or4") for c in cells)
    (line,) = spec.values(written)[MCP]
    assert re.fullmatch(r"2 -setup -rise_from \[get_clocks \{clk\}\] -through \[list [^-]*\] "
                        r"-fall_to \[get_clocks \{clk\}\]", line), line
    assert sorted(re.findall(r"get_pins \{(\S+)\}", line)) == want, line


def test_sdc_clock_reads_the_final_sdc_whole():
    """The flow's final SDC (written by OpenROAD's write_sdc): its clock; none, or a garbled
    create_clock, fails."""
    text = "create_clock -name clk -period 10.0000 -waveform {0.0000 1.5000} [get_ports {clk}]\n"
    assert spec.sdc_clock("set_propagated_clock [get_clocks {clk}]\n" + text) == spec.spec_clock()
    with pytest.raises(ValueError, match="no create_clock"):
        spec.sdc_clock("set_propagated_clock [get_clocks {clk}]\n")
    for bad in (text.replace("10.0000", "ten"), text.replace("-period 10.0000 ", ""),
                text.replace("{clk}]", "{clk}"), text.replace("-waveform", "-wave")):
        with pytest.raises(spec.SdcError):
            spec.sdc_clock(bad)
