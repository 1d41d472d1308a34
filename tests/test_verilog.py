"""Verilog models (lib/kanaryflop.v): they compile in Icarus, match the Liberty functions on
every input vector, and their specify paths are the Liberty's arcs with its tt delays.

Sequential models: every family's module agrees with its reference model
(kanaryflop.schematic.behaviour) on a seeded random sequence, written without a Liberty where
the family has none yet; their specify blocks are the Liberty's sequential groups (a synthetic
Liberty in tests/cases/seq_specify_tt.lib exercises every kind); wrong models are caught."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.schematic import behaviour
from kanaryflop.views import liberty, verilog, writer

V = writer.LIB / verilog.file_name()
TT = writer.LIB / liberty.file_name("tt")


def test_compiles_in_icarus_as_plain_verilog_2001(tmp_path):
    text = V.read_text()
    assert "`ifdef" not in text and "`ifndef" not in text
    p = subprocess.run(["iverilog", "-g2001", "-gspecify", "-Wall", "-o", str(tmp_path / "a.vvp"),
                        str(V)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert not _warnings(p.stdout + p.stderr), p.stderr
    mods = re.findall(r"^module (\S+) ", text, re.M)
    assert mods == [r.name for r in library.cells()]


def _warnings(text: str) -> list[str]:
    """Icarus's warnings, except the one it gives for every timing check ($setup, $hold, ...):
    it parses them but does not implement them (Icarus 13); any other warning counts."""
    return [ln for ln in text.splitlines() if "warning" in ln.lower()
            and not ln.endswith("warning: Timing checks are not supported.")]


def test_models_match_liberty_functions_on_every_vector(tmp_path):
    r = verilog.check_models(V, TT.read_text(), tmp_path)
    assert r["ok"], r
    for ref in library.cells():
        topo = library.topology(ref.name)
        if topo.sequential:
            assert r["cells"][ref.name]["family"] == topo.sequential
        else:
            assert r["cells"][ref.name]["vectors"] == 2 ** len(topo.inputs)
        assert r["cells"][ref.name]["mismatches"] == []


def test_a_wrong_model_is_caught(tmp_path):
    """The comparison is not blind: an OR4 model turned into an AND4 fails on 14 of 16 vectors."""
    text = V.read_text()
    cell = library.cells()[0].name
    start = text.index(f"module {cell} ")
    end = text.index("endmodule", start)
    body = text[start:end]
    bad_body = re.sub(r"(assign X = )([^;]+);",
                      lambda m: m.group(1) + m.group(2).replace("|", "&") + ";", body)
    assert bad_body != body
    bad = tmp_path / "bad.v"
    bad.write_text(text[:start] + bad_body + text[end:])
    r = verilog.check_models(bad, TT.read_text(), tmp_path / "w")
    assert not r["ok"]
    assert len(r["cells"][cell]["mismatches"]) == 10    # reports the first ten of 14
    assert all(c["ok"] for name, c in r["cells"].items() if name != cell)


def test_specify_paths_are_the_liberty_arcs_with_tt_delays():
    text = V.read_text()
    lib = liberty.parse(TT.read_text())
    for lc in lib.find("cell"):
        cell = lc.args[0]
        body = text[text.index(f"module {cell} "):]
        body = body[:body.index("endmodule")]
        paths = {(m[0], m[2]): (m[1], float(m[3]), float(m[4])) for m in re.findall(
            r"\((\w+) ([+-]?=>) (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", body)}
        want = {}
        for pin in lc.find("pin"):
            for t in pin.find("timing"):
                if t.attrs.get("timing_type", "combinational").strip('"') != "combinational":
                    continue          # sequential groups: test_sequential_specify_*
                rel = t.attrs["related_pin"].strip('"')
                arrow = verilog.ARROW[t.attrs["timing_sense"].strip('"')]
                mid = []
                for q in ("cell_rise", "cell_fall"):
                    _, _, vals = t.find(q)[0].table()
                    mid.append(vals[len(vals) // 2][len(vals[0]) // 2])
                want[(rel, pin.args[0])] = (arrow, *mid)
        assert paths.keys() == want.keys(), cell
        for k, (arrow, rise, fall) in want.items():
            assert paths[k][0] == arrow
            assert paths[k][1] == pytest.approx(rise, rel=1e-3)
            assert paths[k][2] == pytest.approx(fall, rel=1e-3)


def test_specify_delays_take_effect(tmp_path):
    """Icarus applies the specify delays: the output of the first cell changes the tt table's
    middle-point cell_rise after its input."""
    cell = library.cells()[0].name
    lib = liberty.parse(TT.read_text())
    (lc,) = lib.find("cell", cell)
    (pin,) = lc.find("pin", "X")
    t = [t for t in pin.find("timing") if t.attrs["related_pin"].strip('"') == "A"][0]
    _, _, vals = t.find("cell_rise")[0].table()
    rise = vals[len(vals) // 2][len(vals[0]) // 2]
    tb = tmp_path / "tb.v"
    tb.write_text(f"""`timescale 1ps / 1ps
module tb;
    reg A, B, C, D;
    wire X;
    {cell} dut (.X(X), .A(A), .B(B), .C(C), .D(D));
    initial begin
        A = 0; B = 0; C = 0; D = 0;
        #5000 A = 1;
        @(posedge X) $display("RISE %0d", $time);
        $finish;
    end
endmodule
""")
    subprocess.run(["iverilog", "-g2001", "-gspecify", "-o", str(tmp_path / "t"), str(V),
                    str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "t")], capture_output=True, text=True).stdout
    t_ps = int(re.search(r"RISE (\d+)", out).group(1))
    assert t_ps == pytest.approx(5000 + rise * 1000, abs=1)


# --- sequential cells ------------------------------------------------------------------------

NS = 1e-9
SEQ_CASE = Path(__file__).parent / "cases" / "seq_specify_tt.lib"
# test inputs of a plausible size (the cells' own values come from their generators)
TIMING = {"transition_detector_ff": {"window": 0.3 * NS},
          "canary_ff": {"canary_delay": 0.25 * NS}}
SEQ_CELLS = [("kanaryflop__razor_1", "razor_ff"), ("kanaryflop__razorr_1", "razor_ff_reset"),
             ("kanaryflop__tdff_1", "transition_detector_ff"),
             ("kanaryflop__dsff_1", "double_sampling_ff"),
             ("kanaryflop__canaryd1_1", "canary_ff"), ("kanaryflop__canaryd2_1", "canary_ff"),
             ("kanaryflop__errlatch_1", "sticky_error_latch")]


def _seq_models(path: Path, cells=SEQ_CELLS, liberty_text=None, timing=TIMING) -> Path:
    path.write_text(verilog.render_standalone(
        [(c, f, timing.get(f)) for c, f in cells], liberty_text))
    return path


def _lib_cell(liberty_text: str, cell: str):
    (lc,) = liberty.parse(liberty_text).find("cell", cell)
    return lc


def test_sequential_models_compile_as_plain_verilog_2001(tmp_path):
    v = _seq_models(tmp_path / "seq.v", liberty_text=SEQ_CASE.read_text())
    text = v.read_text()
    assert "`ifdef" not in text and "`ifndef" not in text
    p = subprocess.run(["iverilog", "-g2001", "-gspecify", "-Wall", "-o", str(tmp_path / "a"),
                        str(v)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert not _warnings(p.stdout + p.stderr), p.stderr
    assert re.findall(r"^module (\S+) ", text, re.M) == [c for c, _ in SEQ_CELLS]


@pytest.mark.parametrize("cell, family", SEQ_CELLS)
def test_sequential_model_agrees_with_the_reference_on_a_random_sequence(tmp_path, cell, family):
    v = _seq_models(tmp_path / "seq.v")
    r = verilog.check_sequential(v, cell, family, TIMING.get(family), tmp_path / "w", seed=7)
    assert r["ok"], r
    assert r["n_mismatches"] == 0
    assert r["vectors"] >= 150
    for out, c in r["checked"].items():      # every output compared at both values, often
        assert c[0] >= 10 and c[1] >= 10, (out, c)


def test_random_sequence_is_seeded():
    a = behaviour.random_events("razor_ff", 3)
    assert a == behaviour.random_events("razor_ff", 3)
    assert a != behaviour.random_events("razor_ff", 4)


WRONG = {  # family -> (what is changed in the model, the statement and its wrong form)
    "razor_ff": ("ERR = Q", "assign ERR = ~CLK & (q ^ s);", "assign ERR = ~CLK & q;"),
    "razor_ff_reset": ("reset ignored by the shadow latch",
                       "if (!RESET_B) s <= 1'b0; else if (CLK) s <= D;", "if (CLK) s <= D;"),
    "transition_detector_ff": ("shadow latch open the whole high phase",
                               "wire win = CLK & ~ckd;", "wire win = CLK;"),
    "double_sampling_ff": ("shadow samples on CLK", "always @(posedge CLKD) s <= D;",
                           "always @(posedge CLK) s <= D;"),
    "canary_ff": ("no canary delay", "always @(D) dd <= #(CANARY_DELAY) D;",
                  "always @(D) dd <= D;"),
    "sticky_error_latch": ("not sticky", "else if (E) e <= 1'b1;", "else e <= E;"),
}


@pytest.mark.parametrize("family", sorted(WRONG))
def test_a_wrong_sequential_model_is_caught(tmp_path, family):
    cell = next(c for c, f in SEQ_CELLS if f == family)
    text = _seq_models(tmp_path / "seq.v", [(cell, family)]).read_text()
    _, right, wrong = WRONG[family]
    assert text.count(right) == 1
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(right, wrong))
    r = verilog.check_sequential(bad, cell, family, TIMING.get(family), tmp_path / "w", seed=7)
    assert not r["ok"]
    assert r["n_mismatches"] > 0


# the Razor's ERR gated by the clock (ERR = !CLK & (Q ^ S)): the ungated compare, a compare
# gated on the wrong phase, and a clock gate alone are each caught by the reference model
RAZOR_ERR = "assign ERR = ~CLK & (q ^ s);"
WRONG_ERR = ["assign ERR = q ^ s;", "assign ERR = CLK & (q ^ s);", "assign ERR = ~CLK;"]


@pytest.mark.parametrize("family", ["razor_ff", "razor_ff_reset"])
@pytest.mark.parametrize("wrong", WRONG_ERR)
def test_a_wrongly_gated_razor_err_is_caught(tmp_path, family, wrong):
    cell = next(c for c, f in SEQ_CELLS if f == family)
    text = _seq_models(tmp_path / "seq.v", [(cell, family)]).read_text()
    assert text.count(RAZOR_ERR) == 1
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(RAZOR_ERR, wrong))
    r = verilog.check_sequential(bad, cell, family, None, tmp_path / "w", seed=7)
    assert not r["ok"] and r["n_mismatches"] > 0
    assert {m["output"] for m in r["mismatches"]} == {"ERR"}


def test_razor_model_holds_err_low_while_clk_is_high(tmp_path):
    """The random sequence samples ERR while CLK is high with the shadow and the flip-flop
    disagreeing (a D change in the high phase), where the ungated Q ^ S would be 1: the model
    agrees with the reference there."""
    events, samples = behaviour.random_events("razor_ff", 7, verilog.SEQ_EVENTS, None,
                                              verilog.SEQ_SETTLE_PS)
    ref = behaviour.reference_samples("razor_ff", events, samples)
    ev = [(t * behaviour.PS, ch) for t, ch in events]
    w = behaviour.waves(ev, ("CLK", "D"))
    held = []
    for t, r in zip(samples, ref):
        tq = (t - 0.5) * behaviour.PS
        q = behaviour.flop(w["D"], w["CLK"], tq)
        s = behaviour.latch(w["D"], w["CLK"], tq)
        if w["CLK"].at(tq) == 1 and q is not None and s is not None and q != s:
            held.append(r["ERR"])
    assert len(held) >= 3 and set(held) == {0}
    v = _seq_models(tmp_path / "seq.v", [("kanaryflop__razor_1", "razor_ff")])
    r = verilog.check_sequential(v, "kanaryflop__razor_1", "razor_ff", None, tmp_path / "w",
                                 seed=7)
    assert r["ok"], r


def test_a_wrong_window_parameter_is_caught(tmp_path):
    """The check is of the timing parameters too: a model whose window is twice the cell's."""
    cell = "kanaryflop__tdff_1"
    wide = {"transition_detector_ff": {"window": 0.6 * NS}}
    v = _seq_models(tmp_path / "seq.v", [(cell, "transition_detector_ff")], timing=wide)
    r = verilog.check_sequential(v, cell, "transition_detector_ff", TIMING["transition_detector_ff"],
                                 tmp_path / "w", seed=7)
    assert not r["ok"] and r["n_mismatches"] > 0


def test_a_model_without_its_timing_parameter_is_refused():
    with pytest.raises(ValueError, match="timing parameters"):
        verilog.sequential_module("kanaryflop__tdff_1", "transition_detector_ff", {})


def test_sequential_specify_from_the_liberty_groups():
    """Every standard sequential group kind becomes its specify line, with the middle table
    point (a negative hold is a comment, not a $hold)."""
    lc = _lib_cell(SEQ_CASE.read_text(), "kanaryflop__razorr_1")
    lines = [ln.strip() for ln in verilog.sequential_specify("kanaryflop__razorr_1",
                                                              "razor_ff_reset", lc)]
    assert lines[:4] == ["(posedge CLK => (Q +: D)) = (0.31, 0.29);",
                         "(negedge RESET_B => (Q +: RESET_B)) = (0.27);",
                         "(posedge CLK => (ERR : D)) = (0.42);",      # the clear: ERR falls
                         "(negedge CLK => (ERR : D)) = (0.44);"]      # the flag: ERR rises
    assert set(lines[4:]) == {
        "$width(posedge CLK, 0.41);", "$width(negedge CLK, 0.37);",
        "$setup(posedge D, posedge CLK, 0.12);", "$setup(negedge D, posedge CLK, 0.15);",
        "$hold(posedge CLK, posedge D, 0.021);",
        "// hold_rising (posedge CLK, negedge D): -0.03 ns, negative: no $hold limit "
        "(the interval is inside its pair's check)",
        "$setup(posedge D, negedge CLK, 0.17);",           # detection window: its end
        "$hold(negedge CLK, negedge D, 0.052);",
        "$recovery(posedge RESET_B, posedge CLK, 0.23);",
        "$removal(posedge RESET_B, posedge CLK, 0.09);"}


def test_a_check_the_liberty_lacks_is_not_written():
    text = SEQ_CASE.read_text()
    # drop the setup_falling group (the window's end) and the min_pulse_width group
    for kind in ("setup_falling", "min_pulse_width"):
        start = text.rindex("timing () {", 0, text.index(f'timing_type : "{kind}"'))
        end = text.index("            }\n", text.index(f'timing_type : "{kind}"'))
        depth, i = 0, start
        while True:
            if text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        text = text[:start] + text[i + 1:]
        assert end
    spec = "\n".join(verilog.sequential_specify("kanaryflop__razorr_1", "razor_ff_reset",
                                                _lib_cell(text, "kanaryflop__razorr_1")))
    assert "negedge CLK, 0.17" not in spec and "$setup(posedge D, negedge CLK" not in spec
    assert "$width" not in spec
    assert "$setup(posedge D, posedge CLK, 0.12);" in spec          # the rest stays
    # and without a Liberty at all, no specify block
    text = "\n".join(verilog.sequential_module("kanaryflop__razorr_1", "razor_ff_reset", None))
    assert "specify" not in text


def test_check_models_tests_sequential_cells_of_the_liberty(tmp_path):
    """check_models (check-liberty) no longer skips a sequential cell: it runs the random
    sequence against the reference, with the specify delays of the Liberty in effect."""
    lib = SEQ_CASE.read_text()
    v = _seq_models(tmp_path / "seq.v", [("kanaryflop__razorr_1", "razor_ff_reset")], lib)
    r = verilog.check_models(v, lib, tmp_path / "w")
    assert r["ok"], r
    c = r["cells"]["kanaryflop__razorr_1"]
    assert c["family"] == "razor_ff_reset" and c["n_mismatches"] == 0
    bad = tmp_path / "bad.v"
    assert v.read_text().count(RAZOR_ERR) == 1
    bad.write_text(v.read_text().replace(RAZOR_ERR, "assign ERR = q ^ s;"))
    r = verilog.check_models(bad, lib, tmp_path / "w2")
    assert not r["ok"] and r["cells"]["kanaryflop__razorr_1"]["n_mismatches"] > 0


def test_sequential_specify_delays_take_effect(tmp_path):
    """Icarus applies the clock-to-Q path: Q rises the Liberty's 0.31 ns after CLK."""
    lib = SEQ_CASE.read_text()
    v = _seq_models(tmp_path / "seq.v", [("kanaryflop__razorr_1", "razor_ff_reset")], lib)
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ps / 1ps
module tb;
    reg CLK, D, RESET_B;
    wire ERR, Q;
    kanaryflop__razorr_1 dut (.ERR(ERR), .Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
    initial begin
        CLK = 0; D = 1; RESET_B = 0;
        #2000 RESET_B = 1;
        #2000 CLK = 1;
        @(posedge Q) $display("RISE %0d", $time);
        $finish;
    end
endmodule
""")
    subprocess.run(["iverilog", "-g2001", "-gspecify", "-o", str(tmp_path / "t"), str(v),
                    str(tb)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "t")], capture_output=True, text=True).stdout
    assert int(re.search(r"RISE (\d+)", out).group(1)) == 4000 + 310


def test_err_specify_paths_take_effect(tmp_path):
    """Icarus applies ERR's two edge paths: with a D change while CLK is high, ERR stays 0 until
    CLK falls, rises the Liberty's falling_edge 0.44 ns after it, and falls the rising_edge
    0.42 ns after CLK rises again."""
    lib = SEQ_CASE.read_text()
    v = _seq_models(tmp_path / "seq.v", [("kanaryflop__razorr_1", "razor_ff_reset")], lib)
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ps / 1ps
module tb;
    reg CLK, D, RESET_B;
    wire ERR, Q;
    kanaryflop__razorr_1 dut (.ERR(ERR), .Q(Q), .CLK(CLK), .D(D), .RESET_B(RESET_B));
    always @(ERR) $display("ERR %b %0d", ERR, $time);
    initial begin
        CLK = 0; D = 1; RESET_B = 0;
        #2000 RESET_B = 1;
        #2000 CLK = 1;
        #1000 D = 0;
        #1000 CLK = 0;
        #2000 CLK = 1;
        #2000 $finish;
    end
endmodule
""")
    subprocess.run(["iverilog", "-g2001", "-gspecify", "-o", str(tmp_path / "t"), str(v),
                    str(tb)], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "t")], capture_output=True, text=True).stdout
    changes = [(b, int(t)) for b, t in re.findall(r"^ERR ([01x]) (\d+)", out, re.M)]
    # ERR 0 out of reset, and no change while CLK is high with D != Q (4000..6000 ps)
    assert changes[-2:] == [("1", 6000 + 440), ("0", 8000 + 420)]
    assert [b for b, t in changes if 4000 <= t < 6000] == []
    assert changes[-3][0] == "0" and changes[-3][1] < 4000
