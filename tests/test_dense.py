"""The dense template (kanaryflop.layout.dense): what a small layout realises, what it refuses,
the column pitch rules, and the three cells generated on it (device sizes against their
schematics, wiring style and width of the built GDS)."""
from collections import Counter

import pytest

from kanaryflop import library
from kanaryflop.layout.dense import Layout, g, s
from kanaryflop.layout.frame import PlanError
from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T
from kanaryflop.verify import layout_metrics as lm
from kanaryflop.verify import not_met

NFET_MIN = tech.MIN_DRAWN_NFET_W
PFET_MAX = T.D_PB_MAX_W


def inverter(w_n=NFET_MIN, w_p=640, name="t_inv", p_contacts=None) -> Layout:
    L = Layout(name)
    L.strip("NB", 0, "VGND A X", w_n)
    L.strip("PB", 0, "VPWR A X", w_p, p_contacts)
    L.pins("A", "X")
    return L


def on_li1_track(x: int, y: int) -> bool:
    return (x - tech.LI_OFFSET_X) % tech.LI_PITCH_X == 0 and \
        (y - tech.LI_OFFSET_Y) % tech.LI_PITCH_Y == 0


# --- a small inverter ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def inv_shapes():
    return inverter().realise()


def test_inverter_frame(inv_shapes):
    (box,) = inv_shapes.rects["prbndry"]
    assert (box.x0, box.y0, box.y1) == (0, 0, tech.CELL_H)
    assert box.x1 > 0 and box.x1 % tech.SITE_W == 0
    assert inv_shapes.rects["areaid_sc"] == [box]


def test_inverter_labels_and_pins_on_li1_tracks(inv_shapes):
    sh = inv_shapes
    assert {"A", "X", "VGND", "VPWR", "VPB", "VNB"} <= {t for _, t, _, _ in sh.labels}
    li1 = [(t, x, y) for layer, t, x, y in sh.labels if layer == "li1_label"]
    assert sorted(t for t, _, _ in li1) == ["A", "X"]
    pins = sh.rects["li1_pin"]
    assert len(pins) == 2
    held = set()
    for t, x, y in li1:
        assert on_li1_track(x, y), (t, x, y)
        # its own pin shape, and only that one, holds the label point
        (k,) = [k for k, r in enumerate(pins) if r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1]
        held.add(k)
    assert held == {0, 1}


def test_inverter_has_no_met2_or_via(inv_shapes):
    assert not inv_shapes.rects.get("met2") and not inv_shapes.rects.get("via")
    assert "met2" in tech.LAYERS and "via" in tech.LAYERS


# --- refusals -----------------------------------------------------------------------------------
def test_two_gate_nets_in_one_row_of_a_column_are_refused():
    L = Layout("t")
    L.strip("NB", 0, "VGND A X", NFET_MIN)
    L.strip("PB", 0, "VPWR B X", 640)
    with pytest.raises(PlanError, match="gate column 0 carries A and B in one row"):
        L.solve_columns()
    with pytest.raises(PlanError, match="carries A and B in one row"):
        L.realise()


def test_nfet_width_edge():
    with pytest.raises(PlanError, match=rf"NB device width {NFET_MIN - 10} nm outside "
                                        rf"\[{NFET_MIN}, {T.D_NB_MAX_W}\]"):
        Layout("t").strip("NB", 0, "VGND A X", NFET_MIN - 10)
    st = Layout("t").strip("NB", 0, "VGND A X", NFET_MIN)
    assert st.ws == [NFET_MIN]
    inverter(w_n=NFET_MIN).realise()


def test_pfet_width_edge():
    p_min = tech.DEVICES["pfet_01v8"][2]
    with pytest.raises(PlanError, match=rf"PB device width {PFET_MAX + 10} nm outside "
                                        rf"\[{p_min}, {PFET_MAX}\]"):
        Layout("t").strip("PB", 0, "VPWR A X", PFET_MAX + 10)
    st = Layout("t").strip("PB", 0, "VPWR A X", PFET_MAX)
    assert st.ws == [PFET_MAX]
    # X's contact: two licons from the rail side (a full-height contact column of three licons
    # at this width brings X's li1 within 142 nm of A's gate pad, which realise() refuses)
    sh = inverter(w_p=PFET_MAX, p_contacts={1: 2}).realise()
    # the drawn pfet diffusion is exactly that high
    assert any(r.y1 - r.y0 == PFET_MAX for r in sh.rects["diff"])


def test_width_off_the_10nm_step_is_refused():
    with pytest.raises(PlanError, match=r"NB device width 425 nm .* off the 10 nm step"):
        Layout("t").strip("NB", 0, "VGND A X", 425)
    with pytest.raises(PlanError, match=r"PB device width 645 nm .* off the 10 nm step"):
        Layout("t").strip("PB", 0, "VPWR A X", 645)


def test_vgnd_on_a_pfet_strip_is_refused():
    with pytest.raises(PlanError, match="VGND on a pfet strip"):
        Layout("t").strip("PB", 0, "VGND A X", 640)
    with pytest.raises(PlanError, match="VPWR on a nfet strip"):
        Layout("t").strip("NT", 0, "VPWR A X", NFET_MIN)


def test_overlapping_strips_of_one_region_are_refused():
    L = Layout("t")
    L.strip("NB", 0, "VGND A X B Y", NFET_MIN)
    L.strip("NB", 1, "X B Y", NFET_MIN)          # same gate net: only the overlap is wrong
    with pytest.raises(PlanError, match="NB strips at 0 and 1 overlap"):
        L.solve_columns()


def test_strips_sharing_an_sd_column_are_refused():
    """Two strips of one region that share their end S/D column would join their diffusions
    with no break: refused (one column apart they get a diffusion break, see
    test_diffusion_break_between_two_strips)."""
    L = Layout("t")
    L.strip("NB", 0, "VGND A X", NFET_MIN)
    L.strip("NB", 1, "X B Y", NFET_MIN)
    with pytest.raises(PlanError, match="NB strips at 0 and 1 overlap"):
        L.solve_columns()


def test_column_through_both_rows_needs_a_pad_band():
    L = Layout("t")
    L.strip("PB", 0, "VPWR A X", 640)
    L.strip("PT", 0, "VPWR A Y", 640)
    with pytest.raises(PlanError, match=r"column 0 \(A\) runs through both rows: say in which "
                                        r"band"):
        L.solve_columns()
    L.pads({0: "T"})
    assert L.poly_segments() == [(0, "A", "T", ["B", "T"])]


def poly_pieces(rects):
    """The poly rectangles grouped into connected pieces (touching or overlapping)."""
    pieces: list[list] = []
    for r in rects:
        joined = [pc for pc in pieces if any(r.spacing(q) == 0 for q in pc)]
        merged = [r] + [q for pc in joined for q in pc]
        pieces = [pc for pc in pieces if pc not in joined] + [merged]
    return pieces


def test_split_poly_column_carries_a_net_per_row():
    """Bottom row gated by A, top row by B, in the same column: two poly pieces a poly space
    apart, each with its own gate pad in its own row's band."""
    L = Layout("t")
    L.strip("NB", 0, "VGND A X", NFET_MIN)
    L.strip("PB", 0, "VPWR A X", 640)
    L.strip("PT", 0, "VPWR B Y", 640)
    L.strip("NT", 0, "VGND B Y", NFET_MIN)
    L.pins("A", "B", "X", "Y")
    assert L.poly_segments() == [(0, "A", "B", ["B"]), (0, "B", "T", ["T"])]
    sh = L.realise()
    pieces = poly_pieces(sh.rects["poly"])
    assert len(pieces) == 2
    low, high = sorted(pieces, key=lambda pc: min(r.y0 for r in pc))
    assert min(a.spacing(b) for a in low for b in high) >= tech.R["poly.space"]
    assert max(r.y1 for r in low) < tech.ROW_H < min(r.y0 for r in high)
    pad_w = 2 * T.POLY_PAD_HALF_W
    pads = [[(r.y0, r.y1) for r in pc if r.x1 - r.x0 == pad_w] for pc in (low, high)]
    assert pads == [[T.D_PAD_POLY], [(tech.CELL_H - T.D_PAD_POLY[1], tech.CELL_H - T.D_PAD_POLY[0])]]
    assert sorted(t for layer, t, _, _ in sh.labels if layer == "li1_label") == ["A", "B", "X", "Y"]


# --- column pitch rules -------------------------------------------------------------------------
def sd(xs, i):
    return xs[2 * i]


def gate(xs, j):
    return xs[2 * j + 1]


def test_contact_beside_a_gate_and_the_cell_edge():
    xs = inverter().solve_columns()
    assert sd(xs, 0) == T.D_EDGE
    assert gate(xs, 0) - sd(xs, 0) == T.D_SD_GATE
    assert sd(xs, 1) - gate(xs, 0) == T.D_SD_GATE


def test_two_gates_pads_in_one_band_no_contact_between():
    L = Layout("t")
    L.strip("NB", 0, "VGND A .n B X", NFET_MIN)
    xs = L.solve_columns()
    assert gate(xs, 1) - gate(xs, 0) == T.D_PAD_PAD
    assert T.D_PAD_PAD > T.D_GATE_GATE


def test_two_gates_pads_in_different_bands_no_contact_between():
    L = Layout("t")
    L.strip("NB", 0, "VGND A .n B X", NFET_MIN)
    L.pads({1: "T"})                  # B's contact across the pfet rows, in band T
    assert [(j, band) for j, _, band, _ in L.poly_segments()] == [(0, "B"), (1, "T")]
    xs = L.solve_columns()
    assert gate(xs, 1) - gate(xs, 0) == T.D_GATE_GATE


def test_two_gates_with_a_contact_between():
    same = Layout("t")
    same.strip("NB", 0, "VGND A X B VGND", NFET_MIN)
    xs = same.solve_columns()
    assert gate(xs, 1) - gate(xs, 0) == max(2 * T.D_SD_GATE, T.D_PAD_PAD) == T.D_PAD_PAD
    other = Layout("t")
    other.strip("NB", 0, "VGND A X B VGND", NFET_MIN)
    other.pads({1: "T"})
    xs = other.solve_columns()
    assert gate(xs, 1) - gate(xs, 0) == 2 * T.D_SD_GATE
    assert sd(xs, 1) - gate(xs, 0) == gate(xs, 1) - sd(xs, 1) == T.D_SD_GATE


def test_diffusion_break_between_two_strips():
    L = Layout("t")
    L.strip("NB", 0, "VGND A X", NFET_MIN)
    L.strip("NB", 2, "Y B VGND", NFET_MIN)
    xs = L.solve_columns()
    assert sd(xs, 2) - sd(xs, 1) == T.D_BREAK
    assert gate(xs, 2) - sd(xs, 2) == T.D_SD_GATE


def test_min_gap_is_kept():
    L = inverter()
    base = L.solve_columns()
    L.min_gap(s(0), g(0), 340)
    xs = L.solve_columns()
    assert gate(xs, 0) - sd(xs, 0) == 340 > gate(base, 0) - sd(base, 0)


# --- the cells on the template ------------------------------------------------------------------
DENSE_CELLS = ["kanaryflop__or4_1", "kanaryflop__or4_2", "kanaryflop__errlatch_1",
               "kanaryflop__razor_1", "kanaryflop__razor_2", "kanaryflop__razor_4"]


def drawn_devices(L: Layout) -> Counter:
    """(device, polarity, width) of every gate of every strip."""
    out = Counter()
    for st in L.strips:
        dev = L.nfet if st.region in ("NB", "NT") else L.pfet
        for w in st.ws:
            out[(dev, tech.DEVICES[dev][0], w)] += 1
    return out


def schematic_devices(cell: str) -> Counter:
    out = Counter()
    for d in library.topology(cell).devices:
        out[(d.device, d.polarity, d.w)] += d.nf
    return out


@pytest.mark.parametrize("cell", DENSE_CELLS)
def test_drawn_devices_equal_the_schematic(cell):
    """The layout and the schematic are written separately; LVS compares them on the extracted
    layout, this compares the devices before any tool runs."""
    drawn, schematic = drawn_devices(library.layout(cell)), schematic_devices(cell)
    assert sum(schematic.values()) > 0
    assert drawn == schematic


def test_every_library_cell_is_on_the_dense_template():
    assert {c.name for c in library.cells()} == set(DENSE_CELLS)
    assert all(library.target_sites(c) for c in DENSE_CELLS)


@pytest.mark.parametrize("cell", DENSE_CELLS)
def test_built_cell_keeps_the_wiring_style_and_its_width(cell, tmp_path):
    out = library.build_cell(cell, tmp_path / cell)
    gds = out / f"{cell}.gds"
    m = lm.measure(gds, cell)
    assert m.met2_shapes == 0 and m.via1_cuts == 0, m
    assert m.met1_cover_outside_rails <= tech.WIRING_MET1_MAX_COVER, m
    assert lm.wiring_style_violations(gds, cell) == []
    assert m.height_nm == tech.CELL_H and m.width_nm % tech.SITE_W == 0
    assert m.sites <= tech.MAX_CELL_SITES, (cell, m.sites)
    assert m.sites <= library.target_sites(cell), (cell, m.sites)
    # a cell above its family's width target would be a row of the not-met list (test_not_met)
    assert (m.sites > library.target_sites(cell)) == bool(
        [r for r in not_met.layout_rows([m]) if r.what == "cell width target"])


def test_a_rebuild_writes_the_same_bytes(tmp_path):
    """The build is deterministic down to the GDS bytes (no timestamp of the day in the header):
    extraction, and so the Liberty, is cached on them."""
    cell = "kanaryflop__errlatch_1"
    a = library.build_cell(cell, tmp_path / "a" / cell) / f"{cell}.gds"
    b = library.build_cell(cell, tmp_path / "b" / cell) / f"{cell}.gds"
    assert a.read_bytes() == b.read_bytes()
