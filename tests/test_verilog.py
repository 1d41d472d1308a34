"""Verilog models (lib/kanaryflop.v): they compile in Icarus, match the Liberty functions on
every input vector, and their specify paths are the Liberty's arcs with its tt delays."""
from __future__ import annotations

import re
import subprocess

import pytest

from kanaryflop import library
from kanaryflop.views import liberty, verilog, writer

V = writer.LIB / verilog.file_name()
TT = writer.LIB / liberty.file_name("tt")


def test_compiles_in_icarus_as_plain_verilog_2001(tmp_path):
    text = V.read_text()
    assert "`ifdef" not in text and "`ifndef" not in text
    p = subprocess.run(["iverilog", "-g2001", "-gspecify", "-Wall", "-o", str(tmp_path / "a.vvp"),
                        str(V)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "warning" not in (p.stdout + p.stderr).lower(), p.stderr
    mods = re.findall(r"^module (\S+) ", text, re.M)
    assert mods == [r.name for r in library.cells()]


def test_models_match_liberty_functions_on_every_vector(tmp_path):
    r = verilog.check_models(V, TT.read_text(), tmp_path)
    assert r["ok"], r
    for ref in library.cells():
        n = len(library.topology(ref.name).inputs)
        assert r["cells"][ref.name]["vectors"] == 2 ** n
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
