"""What the library holds: every cell the specs ask for is either in the library or reported
missing with its reason (never silently dropped), and every library cell's layout is narrow
enough for the room ORFS sky130hd's tap checkerboard leaves a double-height cell
(tech.MAX_CELL_SITES; the abutment array of the harness checks latch-up on the layout itself)."""
from kanaryflop import library, spec
from kanaryflop.tech import sky130 as tech


def test_every_spec_cell_is_built_or_reported():
    asked = set()
    for sp in spec.load_specs():
        fam = library.FAMILIES.get(sp.function)
        if fam is not None:
            asked |= {fam.cell_name(d) for d in sp.drives}
    have = {c.name for c in library.cells()}
    missing = library.missing_drives()
    assert have | set(missing) == asked
    assert not have & set(missing)
    assert all(why for why in missing.values())


def test_razor_drives_in_library():
    have = {c.name for c in library.cells()}
    assert {"kanaryflop__razor_1", "kanaryflop__razor_2", "kanaryflop__razor_4"} <= have
    assert not [c for c in library.missing_drives() if "razor" in c]


def test_layout_widths_fit_between_taps():
    for cell in library.cells():
        lay = library.layout(cell.name)
        w = lay.width(lay.solve_columns())
        assert w % tech.SITE_W == 0 and w <= tech.MAX_CELL_SITES * tech.SITE_W, (cell.name, w)
