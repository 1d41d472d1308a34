"""Layout metrics (kanaryflop.verify.layout_metrics) and the wiring-style gate.

The device count is checked against netlists written independently of the GDS reader: the kit's
own spice netlist for its cells, the family's schematic (the one LVS matches) for the library's.
The covers of the kit cells are checked against shared/notes/kit-layout-style.md, an earlier
measurement of the kit's GDS, within the rounding of its printed figures.

The gate's cases are cells this file writes itself with gdstk (a double-height frame with its
three rails, li1, one gate), and a copy of the kit's inv_1.
"""
import math
import re

import gdstk
import pytest

from kanaryflop import library
from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import layout_metrics as lm

# shared/notes/kit-layout-style.md (measured 2026-12-16): cell -> (sites, devices, devices per
# um2, li1 %, met1 % outside the rails; None = "rails only"). Printed to 2 decimals / whole %.
KIT_NOTES = {
    "dfxtp_1": (16, 24, 1.20, 48, 6),
    "dfrtp_1": (20, 28, 1.12, 49, 10),
    "dlxtn_1": (12, 18, 1.20, 47, 5),
    "xor2_1": (7, 10, 1.14, 47, None),
    "or4_1": (6, 10, 1.33, 52, None),
}


def netlist_devices(text: str, subckt: str) -> int:
    """M/X element lines of one .subckt of a spice netlist."""
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends", text, re.M | re.S | re.I)
    assert m, f"no .subckt {subckt}"
    return sum(1 for line in m.group(0).splitlines()[1:] if line[:1] in "XxMm")


@pytest.fixture(scope="module")
def kit():
    return {m.cell.split("__", 1)[1]: m for m in lm.measure_kit()}


def test_kit_devices_equal_the_kit_netlist(kit):
    text = tech.KIT_SPICE.read_text()
    assert set(kit) == set(lm.KIT_CELLS)
    for name, m in kit.items():
        assert m.devices == netlist_devices(text, f"{tech.KIT_LIB}__{name}") > 0, name


def test_kit_figures_near_the_notes(kit):
    for name, (sites, devices, per_um2, li1, met1) in KIT_NOTES.items():
        m = kit[name]
        assert m.sites == sites and m.devices == devices, name
        assert m.height_nm == tech.ROW_H, name
        assert abs(m.devices_per_um2 - per_um2) <= 0.005, name
        assert abs(100 * m.li1_cover - li1) <= 0.5, name
        if met1 is None:
            assert m.met1_cover_outside_rails == 0, name
        else:
            assert abs(100 * m.met1_cover_outside_rails - met1) <= 0.5, name
        assert m.met2_shapes == m.via1_cuts == 0 and m.met2_cover == 0, name
    # the kit keeps the style the library is held to
    assert all(not lm.wiring_style_findings(m) for m in kit.values())


def test_library_devices_equal_the_schematic():
    for ref in library.cells():
        d = library.CELLS_DIR / ref.name
        m = lm.measure(d / f"{ref.name}.gds", ref.name)
        assert m.devices == netlist_devices((d / f"{ref.name}.spice").read_text(), ref.name), \
            ref.name
        assert m.height_nm == tech.CELL_H and m.width_nm % tech.SITE_W == 0, ref.name


# --- synthetic cells ------------------------------------------------------------------------------
SITES = 10
W, H = SITES * tech.SITE_W, tech.CELL_H
HALF = tech.RAIL_W // 2


def rect(cell, name, x0, y0, x1, y1):
    layer, datatype = tech.LAYERS[name]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer,
                             datatype=datatype))


def clean_cell(name="synth"):
    """A double-height frame with three full-width met1 rails, li1 strips and one gate."""
    c = gdstk.Cell(name)
    rect(c, "prbndry", 0, 0, W, H)
    rect(c, "areaid_sc", 0, 0, W, H)
    for y in (0, tech.ROW_H, tech.CELL_H):
        rect(c, "met1", 0, y - HALF, W, y + HALF)
        rect(c, "li1", 0, y - 85, W, y + 85)
    rect(c, "diff", 500, 600, 1500, 1100)
    rect(c, "poly", 900, 400, 1050, 1300)
    rect(c, "li1", 1200, 300, 1370, 2400)
    return c


def write(tmp_path, cell, fname="synth.gds"):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell, *cell.dependencies(True))
    path = tmp_path / fname
    lib.write_gds(path)
    return path


def test_clean_synthetic_cell_passes(tmp_path):
    gds = write(tmp_path, clean_cell())
    m = lm.measure(gds)
    assert (m.sites, m.devices, m.met2_shapes, m.via1_cuts) == (SITES, 1, 0, 0)
    assert m.met1_cover_outside_rails == 0
    assert lm.wiring_style_violations(gds, "synth") == []


def test_rail_bands_are_three_for_a_double_height_cell(tmp_path):
    """Rails exactly RAIL_W high on y = 0, ROW_H, 2 ROW_H count as rails; 10 nm more, towards the
    inside of the frame, does not."""
    for y in (0, tech.ROW_H, tech.CELL_H):
        c = clean_cell()
        y0 = y - HALF - 10 if y == tech.CELL_H else y + HALF
        rect(c, "met1", 0, y0, W, y0 + 10)
        m = lm.measure(write(tmp_path, c))
        assert m.met1_cover_outside_rails == pytest.approx(10 * W / (W * H)), y


def test_one_met2_shape_fails(tmp_path):
    c = clean_cell()
    rect(c, "met2", 1000, 1500, 1140, 2000)
    found = lm.wiring_style_violations(write(tmp_path, c), "synth")
    assert len(found) == 1 and found[0].startswith("met2 in the cell: 1 shapes"), found


def test_one_via1_cut_fails(tmp_path):
    c = clean_cell()
    rect(c, "via", 1000, 1500, 1150, 1650)
    found = lm.wiring_style_violations(write(tmp_path, c), "synth")
    assert len(found) == 1 and found[0].startswith("via1 in the cell: 1 cuts"), found


def met1_strip_height(over: bool) -> int:
    """A full-width met1 strip between two rails just over / just under the limit, on the grid."""
    exact = tech.WIRING_MET1_MAX_COVER * H
    if over:
        return (math.floor(exact / tech.GRID) + 1) * tech.GRID
    return (math.ceil(exact / tech.GRID) - 1) * tech.GRID


@pytest.mark.parametrize("over", [True, False])
def test_met1_just_over_the_limit_fails_just_under_passes(tmp_path, over):
    h = met1_strip_height(over)
    c = clean_cell()
    y0 = HALF + 200
    rect(c, "met1", 0, y0, W, y0 + h)
    gds = write(tmp_path, c)
    cover = lm.measure(gds).met1_cover_outside_rails
    assert cover == pytest.approx(h / H)
    assert abs(cover - tech.WIRING_MET1_MAX_COVER) < 0.002     # just over / just under
    found = lm.wiring_style_violations(gds, "synth")
    if over:
        assert cover > tech.WIRING_MET1_MAX_COVER
        assert len(found) == 1 and found[0].startswith("met1 outside the rails"), found
    else:
        assert cover < tech.WIRING_MET1_MAX_COVER and found == []


def test_met2_added_to_a_copy_of_the_kit_inv_1_fails(tmp_path):
    name = f"{tech.KIT_LIB}__inv_1"
    kit = gdstk.read_gds(tech.KIT_GDS)
    cell = next(c for c in kit.cells if c.name == name)
    assert lm.wiring_style_violations(write(tmp_path, cell, "inv.gds"), name) == []
    rect(cell, "met2", 200, 1000, 340, 1500)
    found = lm.wiring_style_violations(write(tmp_path, cell, "inv_met2.gds"), name)
    assert len(found) == 1 and found[0].startswith("met2 in the cell"), found


# --- a built cell of the library, edited ----------------------------------------------------------
ERRLATCH = "kanaryflop__errlatch_1"
GAP = 200          # added met1 keeps this far from the rails and from the cell's own met1


@pytest.fixture(scope="module")
def errlatch_gds(tmp_path_factory):
    out = library.build_cell(ERRLATCH, tmp_path_factory.mktemp("errlatch") / ERRLATCH)
    return out / f"{ERRLATCH}.gds"


def layer_region(ly, top, name):
    import klayout.db as db
    idx = ly.find_layer(*tech.LAYERS[name])
    return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx))


def copy_with(src, dst, name, region):
    """A copy of the cell's GDS with ``region`` added on layer ``name`` (klayout.db)."""
    ly = lm.read_layout(src)
    ly.cell(ERRLATCH).shapes(ly.layer(*tech.LAYERS[name])).insert(region)
    ly.write(str(dst))
    return dst


def test_built_errlatch_keeps_the_wiring_style(errlatch_gds):
    m = lm.measure(errlatch_gds, ERRLATCH)
    assert m.met2_shapes == m.via1_cuts == 0
    assert 0 < m.met1_cover_outside_rails < tech.WIRING_MET1_MAX_COVER - 0.002
    assert lm.wiring_style_violations(errlatch_gds, ERRLATCH) == []


def test_met2_added_to_a_copy_of_the_built_errlatch_fails(errlatch_gds, tmp_path):
    import klayout.db as db
    gds = copy_with(errlatch_gds, tmp_path / "met2.gds", "met2",
                    db.Region(db.Box(1000, 1500, 1140, 2000)))
    found = lm.wiring_style_violations(gds, ERRLATCH)
    assert len(found) == 1 and found[0].startswith("met2 in the cell: 1 shapes"), found


def met1_added_near(gds, over: bool):
    """met1 to add to the cell so that its met1 outside the rails lands just over (or under) the
    limit: the part of a band, growing up from the bottom rail, that keeps GAP from the rails
    and from the cell's met1, as high as needed (on the 5 nm grid) to end 0.05 to 0.15
    percentage points past the limit. Returns (region, cover before, frame area)."""
    import klayout.db as db
    ly = lm.read_layout(gds)
    top = ly.cell(ERRLATCH)
    box = lm.frame(ly, top)
    rails = lm.rail_bands(box)
    metal = (layer_region(ly, top, "met1") + layer_region(ly, top, "met1_pin")).merged()
    free = db.Region(box) - (metal + rails).sized(GAP)
    before = lm.measure_cell(ly, ERRLATCH).met1_cover_outside_rails
    limit = tech.WIRING_MET1_MAX_COVER
    need = ((limit + 0.0005 if over else limit - 0.0005) - before) * box.area()
    y0 = box.bottom + tech.RAIL_W // 2 + GAP

    def band(h):
        return free & db.Region(db.Box(box.left, y0, box.right, y0 + h))

    steps = range(0, box.top - y0, tech.GRID)
    if over:        # the lowest band with at least the area needed
        h = next(h for h in steps if band(h).area() >= need)
    else:           # the highest band with at most the area needed
        h = max(h for h in steps if band(h).area() <= need)
    added = band(h)
    assert (added & (metal + rails).sized(GAP - tech.GRID)).is_empty()   # touches nothing
    return added, before, box.area()


@pytest.mark.parametrize("over", [True, False])
def test_met1_added_to_a_copy_of_the_built_errlatch(errlatch_gds, tmp_path, over):
    added, before, area = met1_added_near(errlatch_gds, over)
    assert not added.is_empty()
    gds = copy_with(errlatch_gds, tmp_path / f"met1_{over}.gds", "met1", added)
    m = lm.measure(gds, ERRLATCH)
    cover = m.met1_cover_outside_rails
    assert cover == pytest.approx(before + added.area() / area, rel=1e-9)
    assert abs(cover - tech.WIRING_MET1_MAX_COVER) < 0.002          # within 0.2 points
    assert m.met2_shapes == m.via1_cuts == 0
    found = lm.wiring_style_violations(gds, ERRLATCH)
    if over:
        assert cover > tech.WIRING_MET1_MAX_COVER
        assert len(found) == 1 and found[0].startswith("met1 outside the rails"), found
    else:
        assert cover < tech.WIRING_MET1_MAX_COVER and found == []
