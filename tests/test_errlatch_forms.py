"""The sticky error latch's Liberty group in two forms (issue 17): the library writes it as a D
latch whose enable and data express the set and the clear (``enable : "E | !CLR_B"; data_in :
"CLR_B"``); it used to write a latch group with only ``clear : "!CLR_B"; preset : "E";
clear_preset_var1/2``, which OpenSTA reads but Yosys refuses (OpenROAD-flow-scripts' synthesis
reads every Liberty with ``read_liberty -wb -ignore_miss_func``).

The old form is the writer's own (``liberty.set_clear_latch(..., "preset_clear")``) put in place
of the group in the committed file, so both texts are the same cell but for the group. Checked:
both groups' next state over every (state, E, CLR_B), against the latch's truth table and the
family's reference model; Yosys reads the committed form (without -lib, and as ORFS does) and the
behaviour it builds is proven equivalent to the library's Verilog model (lib/kanaryflop.v) by a
Yosys temporal induction over every input sequence (a wrong latch fails it); Yosys fails on the
old form; OpenSTA builds the same arcs from both.

Why a proof and not an Icarus run of the netlist Yosys writes for the latch: in that netlist the
enable (E | !CLR_B) is a net of its own, and where CLR_B rises with E low the enable closes on
the very edge that raises data_in; an event-driven simulator wakes the latch before the enable
has fallen and stores 1 (a zero-delay race; measured in Icarus: ERR set by the clear's
release). The D latch form means "data while enabled, else hold" on settled inputs, as Yosys's
own next-state view (clk2fflogic) reads it; timing is the timing groups' (OpenSTA), and gate-level
simulation uses lib/kanaryflop.v, whose model has no such race.
"""
from __future__ import annotations

import difflib
import re
import subprocess
from pathlib import Path

import pytest

from kanaryflop.libchar import setclear, sta
from kanaryflop.schematic import behaviour
from kanaryflop.views import liberty, verilog, writer

CELL = "kanaryflop__errlatch_1"
FAMILY = "sticky_error_latch"
ROLES = setclear.FAMILIES[FAMILY]            # set E, clear CLR_B (active low), q ERR
SET, CLR = ROLES["set"], ROLES["clear"]
LIBS = [writer.LIB / liberty.file_name(c) for c in ("tt", "ss", "ff")]
MODEL = writer.LIB / verilog.file_name()
# OpenROAD-flow-scripts' second read of every Liberty (scripts/synth_stdcells.tcl)
ORFS_READ = "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func " \
            "-ignore_buses"
# a plain read (no -lib): Yosys builds each cell's behaviour from its Liberty groups
PLAIN_READ = "read_liberty -ignore_miss_func"
YOSYS_REFUSES = f"Latch cell {CELL} has no data_in and/or enable attribute"

# the latch: (state before, E, CLR_B) -> state after; CLR_B low clears and dominates, E high sets
TRUTH = {(q, e, c): 0 if not c else 1 if e else q for q in (0, 1) for e in (0, 1) for c in (0, 1)}


def _group(form: str) -> str:
    return "\n".join(liberty.set_clear_latch(FAMILY, SET, CLR, form)) + "\n"


def _forms(path: Path) -> tuple[str, str]:
    """(the committed text, the same text with the latch's group in the old form). The
    committed group is the writer's d_latch form, once, inside the latch's cell; nothing but
    the group's lines differs between the two."""
    text = path.read_text()
    new, old = _group("d_latch"), _group("preset_clear")
    assert text.count(new) == 1, path
    start = text.index(f'\n    cell ("{CELL}")')
    end = text.find('\n    cell ("', start + 1)
    assert start < text.index(new) < (end if end > 0 else len(text)), path
    legacy = text.replace(new, old)
    changed = [ln for ln in difflib.unified_diff(text.splitlines(), legacy.splitlines(),
                                                 lineterm="", n=0)
               if ln[:1] in "+-" and not ln.startswith(("+++", "---"))]
    assert sorted(changed) == sorted(
        [f"-{ln}" for ln in new.splitlines() if ln not in old.splitlines()]
        + [f"+{ln}" for ln in old.splitlines() if ln not in new.splitlines()]), changed
    return text, legacy


def _latch(text: str) -> liberty.Group:
    (lc,) = liberty.parse(text).find("cell", CELL)
    (g,) = lc.find("latch")
    (err,) = lc.find("pin", ROLES["q"])
    assert err.attrs["function"].strip('"') == g.args[0] == "IQ"
    return g


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_both_groups_give_the_same_next_state(path):
    """Both groups, as written, read by the project's parser: the same next state from every
    stored state under every (E, CLR_B), and that state is the latch's truth table's."""
    text, legacy = _forms(path)
    new, old = _latch(text), _latch(legacy)
    assert {k: v.strip('"') for k, v in new.attrs.items()} == {
        "enable": f"{SET} | !{CLR}", "data_in": CLR}
    assert {k: v.strip('"') for k, v in old.attrs.items()} == {
        "clear": f"!{CLR}", "preset": SET, "clear_preset_var1": "L", "clear_preset_var2": "H"}
    for (q, e, c), want in TRUTH.items():
        vec = {SET: e, CLR: c}
        assert liberty.latch_next(new, vec, q) == liberty.latch_next(old, vec, q) == want, \
            (q, e, c)
    # a D latch with the set dominating (data_in E) is not the same latch: the enumeration
    # tells it apart where both are active
    wrong = liberty.Group("latch", ["IQ", "IQN"], {"enable": f"{SET} | !{CLR}", "data_in": SET})
    assert [k for k, want in TRUTH.items()
            if liberty.latch_next(wrong, {SET: k[1], CLR: k[2]}, k[0]) != want] == [
        (0, 1, 0), (1, 1, 0)]


def test_truth_table_is_the_reference_models():
    """The truth table above is the family's reference model's (schematic.behaviour): from each
    stored state, each input vector."""
    for (q, e, c), want in TRUTH.items():
        prep = ([(0.0, {CLR: 1, SET: 1}), (1e-9, {SET: 0})] if q
                else [(0.0, {CLR: 0, SET: 0}), (1e-9, {CLR: 1})])
        (ref,) = behaviour.simulate(FAMILY, [*prep, (2e-9, {SET: e, CLR: c})], [3e-9])
        assert ref[ROLES["q"]] == want, (q, e, c)


def _yosys(script: str, work: Path, quiet: bool = True) -> subprocess.CompletedProcess:
    work.mkdir(parents=True, exist_ok=True)
    (work / "script.ys").write_text(script)
    return subprocess.run(["yosys", *(["-q"] if quiet else []), "-s", "script.ys"], cwd=work,
                          capture_output=True, text=True, timeout=300)


def _model_module(work: Path) -> Path:
    """The latch's module of the library's Verilog model (lib/kanaryflop.v), its specify block
    (delays and timing checks, which Yosys does not parse) left out."""
    text = MODEL.read_text()
    m = re.search(rf"^module {CELL} \(.*?^endmodule$", text, re.S | re.M)
    assert m, MODEL
    spec = re.compile(r"\n\s*specify\b.*?\bendspecify", re.S)
    assert len(spec.findall(m.group(0))) == 1
    body = spec.sub("", m.group(0))
    assert "always @(E or CLR_B)" in body and "specify" not in body, body
    out = work / "model_errlatch.v"
    out.write_text(body + "\n")
    return out


def _prove(lib: Path, read: str, work: Path) -> subprocess.CompletedProcess:
    """Yosys: the latch's behaviour as Yosys builds it from ``lib`` with the ``read`` command
    (module from_liberty) against the library's Verilog model, in a miter whose latches
    clk2fflogic turns into next-state logic (a latch is D while its enable is true, else its
    state, each step); temporal induction from both latches cleared over every input sequence.
    Passes (exit 0) only if the miter's outputs never differ."""
    work.mkdir(parents=True, exist_ok=True)
    model = _model_module(work)
    return _yosys(f"{read} {lib}\nsetattr -mod -unset whitebox ={CELL}\n"
                  f"hierarchy -top {CELL}\nrename {CELL} from_liberty\n"
                  f"read_verilog {model}\nproc\n"
                  f"miter -equiv -flatten -make_assert from_liberty {CELL} miter\n"
                  "hierarchy -top miter\nclk2fflogic\n"
                  "sat -verify -tempinduct -prove-asserts -set-init-zero -show-inputs\n",
                  work, quiet=False)


def _latches_replaced(log: str) -> list[str]:
    """The latches clk2fflogic replaced in the miter: (gold or gate, cell type, D input)."""
    return re.findall(r"Replacing miter\.\S*?(gold|gate)\S* \((\$\w+)\): EN=\S+, D=(\S+),",
                      log)


@pytest.mark.parametrize("read", [PLAIN_READ, ORFS_READ], ids=["plain", "orfs"])
def test_yosys_builds_the_library_verilog_behaviour(read, tmp_path):
    """Yosys reads the committed tt Liberty (plainly, and as ORFS does) and the latch it builds
    is proven equivalent to the library's Verilog model: both start cleared, any sequence of
    (E, CLR_B), ERR never differs."""
    p = _prove(writer.LIB / liberty.file_name("tt"), read, tmp_path)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    assert "Induction step proven: SUCCESS!" in p.stdout, p.stdout[-3000:]
    # one latch on each side: the Liberty's D latch (data CLR_B) and the model's inferred one
    got = sorted(_latches_replaced(p.stdout))
    assert [(s, typ) for s, typ, _ in got] == [("gate", "$dlatch"), ("gold", "$_DLATCH_P_")], got
    assert got[1][2] == f"\\in_{CLR}", got


def test_a_wrong_latch_fails_the_proof(tmp_path):
    """The same proof on a Liberty whose latch lets the set dominate (data_in E): Yosys reads
    it, and the proof fails (E high with CLR_B low: set where the model clears)."""
    text = (writer.LIB / liberty.file_name("tt")).read_text()
    wrong = text.replace(_group("d_latch"), _group("d_latch").replace(
        f'data_in : "{CLR}"', f'data_in : "{SET}"'))
    assert wrong != text
    lib = tmp_path / "wrong.lib"
    lib.write_text(wrong)
    p = _prove(lib, ORFS_READ, tmp_path / "proof")
    assert p.returncode != 0
    assert "proof did fail" in p.stdout + p.stderr, p.stdout[-3000:]
    assert len(_latches_replaced(p.stdout)) == 2


@pytest.mark.parametrize("path", LIBS, ids=lambda p: p.name)
def test_yosys_read_fails_on_the_old_latch_form(path, tmp_path):
    """Yosys reads every committed Liberty, both as ORFS does and plainly, and stops on the
    same text with the old preset/clear group."""
    text, legacy = _forms(path)
    for name, body in (("committed", text), ("legacy", legacy)):
        (tmp_path / f"{name}.lib").write_text(body)
    for read in (ORFS_READ, PLAIN_READ):
        ok = _yosys(f"{read} committed.lib\n", tmp_path)
        assert ok.returncode == 0 and "ERROR" not in ok.stdout + ok.stderr, ok.stdout + ok.stderr
        bad = _yosys(f"{read} legacy.lib\n", tmp_path)
        assert bad.returncode != 0, bad.stdout
        assert YOSYS_REFUSES in bad.stdout + bad.stderr, bad.stdout + bad.stderr


def _sta_view(lib: Path, work: Path) -> str:
    """What OpenSTA builds from one Liberty for the latch: the cell's ports and arcs, the
    edges of an instance (tests/cases/sta_errlatch.v), the registers it finds, and the paths
    through ERR (preset and clear arcs enabled by the case's SDC)."""
    case = sta.CASES / "sta_errlatch"
    code, out = sta._sta(
        f"read_liberty {sta.KIT_LIBERTY}\nread_liberty {lib}\n"
        f"report_lib_cell {CELL}\n"
        f"read_verilog {case.with_suffix('.v')}\nlink_design {case.name}\n"
        f"read_sdc {case.with_suffix('.sdc')}\n"
        "report_edges -from u_err/E\nreport_edges -from u_err/CLR_B\n"
        'puts "registers: [lmap r [all_registers] {get_full_name $r}]"\n'
        'puts "latches: [lmap r [all_registers -level_sensitive] {get_full_name $r}]"\n'
        'puts "clock pins: [lmap r [all_registers -clock_pins] {get_full_name $r}]"\n'
        "report_checks -through [get_pins u_err/ERR] -digits 4\n"
        "report_checks -from [get_pins r_clr/CLK] -through [get_pins u_err/ERR] -digits 4\n",
        work)
    assert code == 0 and not sta._BAD.search(out), out
    return out.replace(str(lib), "LIB")


def test_opensta_builds_the_same_arcs_from_both_forms(tmp_path):
    """OpenSTA reads both forms with no warning and builds the same cell, arcs, registers and
    paths: the arcs come from the timing groups (preset E -> ERR, clear CLR_B -> ERR, E's and
    CLR_B's widths, CLR_B's recovery/removal against E falling); neither form makes E or CLR_B a
    clock or the latch a register."""
    text, legacy = _forms(writer.LIB / liberty.file_name("tt"))
    views = {}
    for name, body in (("committed", text), ("legacy", legacy)):
        lib = tmp_path / f"{name}.lib"
        lib.write_text(body)
        views[name] = _sta_view(lib, tmp_path / name)
    assert views["committed"] == views["legacy"]
    v = views["committed"]
    for arc in (r"E -> ERR\s+Reg Set/Clr\s+\^ -> \^", r"CLR_B -> ERR\s+Reg Set/Clr\s+v -> v",
                r"E -> E\s+width", r"CLR_B -> CLR_B\s+width", r"E -> CLR_B\s+recovery",
                r"E -> CLR_B\s+removal"):
        assert re.search(arc, v), arc
    assert re.search(r"^registers: r_e r_clr r_err$", v, re.M), v
    assert re.search(r"^latches: $", v, re.M), v
    assert re.search(r"^clock pins: r_e/CLK r_clr/CLK r_err/CLK$", v, re.M), v
    assert re.search(r"\^ u_err/ERR \(kanaryflop__errlatch_1\)", v)
    assert re.search(r"v u_err/ERR \(kanaryflop__errlatch_1\)", v)
