"""The stick-plan generator refuses plans that would break a rule, and its router keeps met1
off the shared VPWR rail."""
import pytest

from kanaryflop.layout import router, stick
from kanaryflop.layout.stick import Island, OutputPin, Plan, PlanError
from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T


def _inv(bands, w_n=420, w_p=1000):
    return Plan("t_inv", 2, [Island("P", 0, ["VPWR", "X"], ["A"], w_p),
                             Island("NB", 0, ["VGND", "X"], ["A"], w_n)],
                bands, ["A"], [OutputPin("X", 0, "T" if bands[0] == "B" else "B")])


def test_inverter_plan_realises_with_pins_and_frame():
    s = stick.realise(_inv({0: "B"}))
    labels = {t for _, t, _, _ in s.labels}
    assert {"A", "X", "VGND", "VPWR", "VPB", "VNB"} <= labels
    assert s.rects["areaid_sc"][0].y1 == tech.CELL_H
    assert s.rects["prbndry"][0].x1 % tech.SITE_W == 0
    # every pin label sits on a li1 track
    for layer, _, x, y in s.labels:
        if layer == "li1_label":
            assert (x - tech.LI_OFFSET_X) % tech.LI_PITCH_X == 0
            assert (y - tech.LI_OFFSET_Y) % tech.LI_PITCH_Y == 0


def test_two_nets_in_one_row_of_a_column_are_refused():
    p = Plan("t", 2, [Island("NB", 0, ["VGND", "X"], ["A"], 420),
                      Island("PB", 0, ["VPWR", "X"], ["B"], 840)], {}, ["A", "B"], [])
    with pytest.raises(PlanError, match="one net per row"):
        stick.realise(p)


def test_split_poly_column_carries_a_net_per_row():
    """Bottom row gated by A, top row by B, in the same column: two poly segments, two pads."""
    p = Plan("t", 3, [Island("NB", 0, ["VGND", "X"], ["A"], 420),
                      Island("PB", 0, ["VPWR", "X"], ["A"], 840),
                      Island("PT", 0, ["VPWR", "Y"], ["B"], 840),
                      Island("NT", 0, ["VGND", "Y"], ["B"], 420)], {}, ["A", "B"],
             [OutputPin("X", 1, "B"), OutputPin("Y", 1, "T")])
    s = stick.realise(p)
    polys = [r for r in s.rects["poly"] if r.x1 - r.x0 == 150]
    assert len(polys) == 2 and polys[0].spacing(polys[1]) >= tech.R["poly.space"]
    assert {t for l, t, _, _ in s.labels if l == "li1_label"} == {"A", "B", "X", "Y"}


def test_nfet_below_drawable_minimum_is_refused():
    with pytest.raises(PlanError, match="outside"):
        Island("NB", 0, ["VGND", "X"], ["A"], 300)


def test_plain_diffusion_must_join_one_node():
    with pytest.raises(PlanError, match="must be one node"):
        Island.parse("NB", 0, "VGND A X - Y", 420)


def test_islands_closer_than_diffusion_spacing_are_refused():
    p = Plan("t", 4, [Island.parse("NB", 0, "VGND A X", 420), Island.parse("NB", 2, "VGND B Y", 420)],
             {}, ["A", "B"], [])
    with pytest.raises(PlanError, match="diff spacing"):
        stick.realise(p)


def test_router_crosses_the_vpwr_rail_only_on_met2():
    low = T.ROWS.index(T.ROWS_BOTTOM[-1])
    trees = router.route({"N": [{(3, 0)}, {(3, low + 1)}]}, kmax=10)
    for (k0, i0, z), (k1, i1, _) in router.edges(trees["N"]):
        lo, hi = sorted((T.ROWS2[i0], T.ROWS2[i1]))
        if lo < tech.ROW_H < hi:
            assert z == 2
    assert any(z == 2 for _, _, z in trees["N"])


def test_router_keeps_nets_apart():
    nets = {"A": [{(2, 0)}, {(8, 0)}], "B": [{(4, 1)}, {(4, 2)}]}
    trees = router.route(nets, kmax=12)
    for (ka, ia, za) in trees["A"]:
        for (kb, ib, zb) in trees["B"]:
            assert za != zb or ia != ib or abs(ka - kb) >= 2
