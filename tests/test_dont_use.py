"""The library's cells are kept out of synthesis and resizing by Liberty ``dont_use : true``
(issue 17; README, Liberty and dont_use): every cell of every committed Liberty carries it;
synthesised as OpenROAD-flow-scripts does on sky130hd (both Liberty files read twice, dfflibmap,
then ABC with the flow's own speed script and -liberty per file: the flow has no step of its own
that marks cells dont_use, ABC and dfflibmap read the attribute from the Liberty), ordinary logic
(tests/cases/synth_or_ff.v) maps onto kit cells only, while the same run on a copy without the
attribute puts a library cell in (so the check can fail); dfflibmap honours it even where a
library flip-flop would be its only choice; OpenROAD (the resizer's reader) sees every cell as
dont_use.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.libchar import sta
from kanaryflop.tech import sky130 as tech
from kanaryflop.views import liberty, writer

CORNERS = ("tt", "ss", "ff")
TT = writer.LIB / liberty.file_name("tt")
CASE = Path(__file__).parent / "cases" / "synth_or_ff.v"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
ABC_SCRIPT = FLOW_HOME / "scripts" / "abc_speed.script"        # the flow's default (ABC_AREA=0)
PLATFORM_CONFIG = FLOW_HOME / "platforms" / "sky130hd" / "config.mk"
PERIOD_PS = 4000                                             # abc -D: the clock period, in ps


def _platform(var: str) -> str:
    """A value the sky130hd platform's config.mk exports (ABC_DRIVER_CELL, ABC_LOAD_IN_FF)."""
    m = re.search(rf"^export {var}\s*\??=\s*(\S+)\s*$", PLATFORM_CONFIG.read_text(), re.M)
    assert m, (var, PLATFORM_CONFIG)
    return m.group(1)


def _without_dont_use(text: str) -> str:
    """The test's own copy of a Liberty with every cell's dont_use line taken out."""
    n = len(liberty.parse(text).find("cell"))
    assert text.count(liberty.DONT_USE + "\n") == n
    return text.replace(liberty.DONT_USE + "\n", "")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_is_dont_use(corner):
    lib = liberty.parse((writer.LIB / liberty.file_name(corner)).read_text())
    cells = lib.find("cell")
    assert [c.args[0] for c in cells] == [r.name for r in library.cells()]
    assert {c.args[0]: c.attrs.get("dont_use") for c in cells} == {
        c.args[0]: "true" for c in cells}


def _yosys(script: str, work: Path) -> subprocess.CompletedProcess:
    work.mkdir(parents=True, exist_ok=True)
    (work / "synth.ys").write_text(script)
    return subprocess.run(["yosys", "-s", "synth.ys"], cwd=work, capture_output=True, text=True,
                          timeout=600)


def _synthesise(ours: Path, work: Path) -> dict[str, int]:
    """Cell type -> count after synthesising tests/cases/synth_or_ff.v on the kit's tt Liberty
    and ``ours``, in the steps and with the options of the flow's synthesis (scripts/
    synth_stdcells.tcl, synth_preamble.tcl, synth.tcl)."""
    libs = [sta.KIT_LIBERTY, ours]
    names = " ".join(str(p) for p in libs)
    args = " ".join(f"-liberty {p}" for p in libs)
    work.mkdir(parents=True, exist_ok=True)
    constr = work / "abc.constr"
    constr.write_text(f"set_driving_cell {_platform('ABC_DRIVER_CELL')}\n"
                      f"set_load {_platform('ABC_LOAD_IN_FF')}\n")
    stat = work / "stat.json"
    p = _yosys(f"read_liberty -overwrite -setattr liberty_cell -lib {names}\n"
               "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb "
               f"-ignore_miss_func -ignore_buses {names}\n"
               f"read_verilog {CASE}\nsynth -top synth_or_ff -flatten\n"
               f"dfflibmap {args}\nopt\n"
               f"abc -script {ABC_SCRIPT} {args} -constr {constr} -D {PERIOD_PS}\n"
               f"opt_clean -purge\ntee -q -o {stat} stat -json\n", work)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    (mod,) = json.loads(stat.read_text())["modules"].values()
    return mod["num_cells_by_type"]


def test_synthesis_maps_ordinary_logic_onto_kit_cells_only(tmp_path):
    cells = _synthesise(TT, tmp_path / "committed")
    kit = f"{tech.KIT_LIB}__"
    assert cells and all(c.startswith(kit) for c in cells), cells
    assert any(re.match(rf"{kit}df", c) for c in cells) and sum(cells.values()) >= 2, cells
    # the same run with the attribute taken out: ABC takes the library's OR4
    copy = tmp_path / "no_dont_use.lib"
    copy.write_text(_without_dont_use(TT.read_text()))
    used = _synthesise(copy, tmp_path / "copy")
    assert any(c.startswith(f"{tech.LIBRARY}__") for c in used), used


def _dff_mappings(lib: Path, work: Path) -> str:
    """dfflibmap's final mappings with only ``lib`` to choose from (-info: nothing changed)."""
    p = _yosys(f"read_liberty -lib {lib}\ndfflibmap -info -liberty {lib}\n", work)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    return p.stdout[p.stdout.index("final dff/dlatch cell mappings:"):]


def test_dfflibmap_never_takes_a_library_flip_flop(tmp_path):
    """With the library's Liberty alone, dfflibmap leaves the positive-edge D flip-flop
    unmapped rather than take a Razor; without the attribute it takes one."""
    out = _dff_mappings(TT, tmp_path / "committed")
    assert "unmapped dff/dlatch cell: $_DFF_P_" in out, out
    assert f"\\{tech.LIBRARY}__" not in out, out
    copy = tmp_path / "no_dont_use.lib"
    copy.write_text(_without_dont_use(TT.read_text()))
    out = _dff_mappings(copy, tmp_path / "copy")
    assert re.search(rf"\\{tech.LIBRARY}__razor_\d _DFF_P_ ", out), out


def test_openroad_sees_every_cell_dont_use(tmp_path):
    """OpenROAD, whose resizer and CTS choose cells, reads the attribute on every cell."""
    tmp_path.mkdir(exist_ok=True)
    script = tmp_path / "dont_use.tcl"
    script.write_text(f"read_liberty {TT}\n"
                      "foreach c [get_lib_cells *] "
                      '{ puts "CELL [get_name $c] [get_property $c dont_use]" }\n')
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                       cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    got = dict(re.findall(r"^CELL (\S+) (\S+)$", p.stdout, re.M))
    assert got == {r.name: "1" for r in library.cells()}, p.stdout
