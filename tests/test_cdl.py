"""lib/kanaryflop.cdl is the CDL the writer renders from the cells today, byte for byte (the
block's LVS reads it), it holds each built cell's reference schematic (the one the cell's LVS
compares with its layout), and every view lists a cell's pins in the order declared by its
Topology (issue 32): the CDL's .subckt line is the Topology's ports (inputs, supplies, outputs:
what the cell's LVS checks), the Verilog module's ports are verilog.module_ports (outputs first,
as the kit's models), the LEF's PINs are lef.pin_order (signal pins, then rails and bodies)."""
from __future__ import annotations

import re

import pytest

from kanaryflop import library
from kanaryflop.verify import lvs
from kanaryflop.views import lef, verilog, writer

CDL = writer.LIB / writer.cdl_name()
LEF = writer.LIB / "kanaryflop.lef"
MODEL = writer.LIB / verilog.file_name()
CELLS = [c.name for c in library.cells()]


def test_committed_cdl_is_the_regenerated_one():
    assert not writer.differs(CDL, writer.cdl()), \
        "lib/kanaryflop.cdl differs from the rendered CDL: run `kanaryflop views`"


GARBLES = {
    "one W": lambda t: t.replace(" w=0.42 ", " w=0.43 ", 1),
    "two ports swapped": lambda t: t.replace(".subckt kanaryflop__or4_1 A B ",
                                             ".subckt kanaryflop__or4_1 B A ", 1),
    "a device dropped": lambda t: re.sub(r"^X.*\n", "", t, count=1, flags=re.M),
    "last newline dropped": lambda t: t[:-1],
    "CRLF line ends": lambda t: t.replace("\n", "\r\n"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_a_garbled_copy_differs(tmp_path, garble):
    text = CDL.read_text()
    bad = GARBLES[garble](text)
    assert bad != text, garble
    copy = tmp_path / "kanaryflop.cdl"
    copy.write_bytes(bad.encode())
    assert writer.differs(copy, writer.cdl())
    assert writer.differs(tmp_path / "missing.cdl", writer.cdl())


@pytest.mark.parametrize("cell", CELLS)
def test_built_schematic_is_the_cdls(cell):
    spice = library.CELLS_DIR / cell / f"{cell}.spice"
    if not spice.exists():
        library.build_cell(cell)
    assert spice.read_text() in CDL.read_text()


def lef_pins(text: str, cell: str) -> list[str]:
    m = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}\n", text, re.M | re.S)
    return re.findall(r"^  PIN (\S+)$", m.group(1), re.M) if m else []


def module_ports(text: str, cell: str) -> list[str]:
    m = re.search(rf"^module {cell} \(([^)]*)\);", text, re.M)
    return [p.strip() for p in m.group(1).split(",")] if m else []


def orders(cell: str, cdl: str, lef_text: str, model: str) -> dict[str, tuple[list, list]]:
    """Per view: (what the committed file lists, what the declared pins give)."""
    t = library.topology(cell)
    return {"cdl": (lvs.subckt_ports_text(cdl, cell), list(t.ports)),
            "verilog": (module_ports(model, cell), verilog.module_ports(t.inputs, t.outputs)),
            "lef": (lef_pins(lef_text, cell), lef.pin_order(t.inputs, t.outputs))}


@pytest.mark.parametrize("cell", CELLS)
def test_views_list_pins_in_the_declared_order(cell):
    got = orders(cell, CDL.read_text(), LEF.read_text(), MODEL.read_text())
    assert all(have == want and want for have, want in got.values()), got
    t = library.topology(cell)
    assert lvs.declared_ports(cell) == list(t.ports)
    # each view keeps the declared order of the inputs and of the outputs
    for have, _ in got.values():
        assert [p for p in have if p in t.inputs] == list(t.inputs)
        assert [p for p in have if p in t.outputs] == list(t.outputs)


def _swap_lef_pins(text, cell, p, q):
    m = re.search(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.M | re.S)
    block = m.group(0)
    bp = re.search(rf"^  PIN {p}\n.*?^  END {p}\n", block, re.M | re.S).group(0)
    bq = re.search(rf"^  PIN {q}\n.*?^  END {q}\n", block, re.M | re.S).group(0)
    new = block.replace(bp, "\0").replace(bq, bp).replace("\0", bq)
    return text.replace(block, new)


@pytest.mark.parametrize("view", ["cdl", "verilog", "lef"])
def test_a_view_with_two_pins_swapped_is_caught(view):
    cell = "kanaryflop__razor_1"
    cdl, lef_text, model = CDL.read_text(), LEF.read_text(), MODEL.read_text()
    if view == "cdl":
        cdl = cdl.replace(f".subckt {cell} CLK D ", f".subckt {cell} D CLK ", 1)
    elif view == "verilog":
        model = model.replace(f"module {cell} (ERR, Q, ", f"module {cell} (Q, ERR, ", 1)
    else:
        lef_text = _swap_lef_pins(lef_text, cell, "CLK", "D")
    got = orders(cell, cdl, lef_text, model)
    assert [v for v, (have, want) in got.items() if have != want] == [view], got
