"""Checks of the LEF view: every pin shape lies on the li1 of the cell's GDS pin shapes, the
rails on its met1 pins, the macro size on its boundary; OpenROAD and Magic read the LEF beside the
kit's tech LEF."""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from kanaryflop.tech import sky130 as tech


def parse(lef_text: str) -> dict[str, dict]:
    """{macro: {"size": (w, h), "pins": {pin: [(layer, shape)...]}}} in nm; a shape is a RECT
    (x0, y0, x1, y1) or a POLYGON ((x, y), ...)."""
    out: dict[str, dict] = {}
    macro = pin = layer = None
    for raw in lef_text.splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro, pin = t[1], None
            out[macro] = {"size": None, "pins": {}}
        elif t[0] == "SIZE" and macro and pin is None:
            out[macro]["size"] = (round(float(t[1]) * 1000), round(float(t[3]) * 1000))
        elif t[0] == "PIN" and macro:
            pin = t[1]
            out[macro]["pins"][pin] = []
        elif t[0] == "OBS":
            pin = "__obs__"
        elif t[0] == "LAYER" and pin:
            layer = t[1]
        elif t[0] == "RECT" and pin and pin != "__obs__":
            x0, y0, x1, y1 = (round(float(v) * 1000) for v in t[1:5])
            out[macro]["pins"][pin].append((layer, (x0, y0, x1, y1)))
        elif t[0] == "POLYGON" and pin and pin != "__obs__":
            v = [round(float(a) * 1000) for a in t[1:] if a != ";"]
            out[macro]["pins"][pin].append((layer, tuple(zip(v[0::2], v[1::2]))))
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
    return out


def check_against_gds(lef_text: str, gds: Path, cell: str) -> list[str]:
    """Differences between the LEF macro of ``cell`` and the cell's GDS (empty when they agree)."""
    macros = parse(lef_text)
    if cell not in macros:
        return [f"{cell}: no MACRO in the LEF"]
    m = macros[cell]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    errors = []
    bbox = db.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["prbndry"]))).bbox()
    if m["size"] != (bbox.width(), bbox.height()):
        errors.append(f"{cell}: LEF SIZE {m['size']} but GDS boundary {bbox.width()} x {bbox.height()}")
    def region(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[name])))

    # rails: the met1 pin shapes; signal pins: the li1 pin shapes, and the drawn met1/met2 of
    # the pin's net (lef.py lists the metal a pin's net reaches inside the cell)
    rails = {"met1": region("met1_pin")}
    # a pin's li1 PORT is the li1 joined to its li1 pin shape
    signal = {"li1": region("li1").merged().interacting(region("li1_pin")),
              "met1": region("met1"), "met2": region("met2")}
    for pin, rects in m["pins"].items():
        shapes = rails if pin in ("VGND", "VPWR") else signal
        for layer, shape in rects:
            if layer not in shapes:
                continue
            if isinstance(shape[0], tuple):
                r = db.Region(db.Polygon([db.Point(x, y) for x, y in shape]))
            else:
                r = db.Region(db.Box(*shape))
            if not (r - shapes[layer]).is_empty():
                errors.append(f"{cell}: LEF pin {pin} shape {shape} on {layer} is not on "
                              f"the GDS pin shapes")
    return errors


def tools_read(lef: Path) -> dict[str, str]:
    """Errors from OpenROAD and Magic reading the LEF after the kit's tech LEF ({} if clean)."""
    errs = {}
    with tempfile.TemporaryDirectory() as d:
        tcl = Path(d) / "read.tcl"
        tcl.write_text(f"read_lef {tech.KIT_TECHLEF}\nread_lef {lef.resolve()}\nexit\n")
        p = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True,
                           text=True, timeout=120)
        text = p.stdout + p.stderr
        if p.returncode or re.search(r"\[(ERROR|WARNING) ODB", text):
            errs["openroad"] = text[-2000:]
        mtcl = Path(d) / "lef.tcl"
        mtcl.write_text(f"lef read {lef.resolve()}\nputs \"CELLS [cellname list allcells]\"\n"
                        "quit -noprompt\n")
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC),
                            str(mtcl)], capture_output=True, text=True, timeout=120, cwd=d)
        text = p.stdout + p.stderr
        if "CELLS" not in text or re.search(r"(?i)\berror\b", text):
            errs["magic"] = text[-2000:]
    return errs
