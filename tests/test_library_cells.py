"""What the library holds: every cell the specs ask for is either in the library or reported
missing with its reason (never silently dropped), and every library cell is narrow enough for
two copies side by side between taps (Magic's latch-up rules LU.2/LU.3: diffusion within 15 um
of a tap; the abutment array of the harness checks the layout itself)."""
from kanaryflop import library, spec
from kanaryflop.tech import sky130 as tech

MAX_WIDTH_NM = 15180      # widest kit cell (sdfbbn_2): 33 sites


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
    assert {"kanaryflop__razor_1", "kanaryflop__razor_2"} <= have
    assert "kanaryflop__razor_4" in library.missing_drives()


def test_planned_widths_fit_between_taps():
    from kanaryflop.cells import razor
    from kanaryflop import sizing
    for cell in library.cells():
        if cell.function != "razor_ff":
            continue
        r = sizing.pn_ratio(corner="tt", supply=1.8, pair="pfet_01v8/nfet_01v8")
        plan = razor.plan(cell.drive, r)
        assert plan.width <= MAX_WIDTH_NM and plan.width % tech.SITE_W == 0, (cell.name, plan.width)
