"""The frame of a double-height cell: rails, wells, implants, area id, boundary, and the layout
error type."""
from __future__ import annotations

from kanaryflop.layout.shapes import Rect, Shapes, box
from kanaryflop.tech import sky130 as tech

RAILS = {"VGND", "VPWR"}


class PlanError(ValueError):
    pass


def draw_frame(s: Shapes, W: int, hvt: bool) -> None:
    """Rails, wells, implants, area id and boundary of a double-height cell of width W."""
    H = tech.CELL_H
    s.add("prbndry", Rect(0, 0, W, H))
    s.add("areaid_sc", Rect(0, 0, W, H))
    for y in (0, H):
        s.add("met1", Rect(0, y - tech.RAIL_W // 2, W, y + tech.RAIL_W // 2))
        s.add("li1", Rect(0, y - tech.LI_RAIL_W // 2, W, y + tech.LI_RAIL_W // 2))
        for k in range(W // tech.SITE_W):
            s.add("mcon", box(tech.LI_OFFSET_X + k * tech.SITE_W, y, 170, 170))
        s.add("met1_pin", Rect(0, y - tech.RAIL_W // 2, W, y + tech.RAIL_W // 2))
        s.label("met1_label", "VGND", tech.LI_OFFSET_X, y)
    mid = tech.ROW_H
    s.add("met1", Rect(0, mid - tech.RAIL_W // 2, W, mid + tech.RAIL_W // 2))
    s.add("met1_pin", Rect(0, mid - tech.RAIL_W // 2, W, mid + tech.RAIL_W // 2))
    s.label("met1_label", "VPWR", tech.LI_OFFSET_X, mid)
    o = tech.NWELL_OVER
    s.add("nwell", Rect(-o, tech.NWELL_Y0, W + o, H - tech.NWELL_Y0))
    # body pins, as the kit marks them: VPB on the nwell, VNB on the substrate under VGND
    s.add("nwell_pin", box(tech.LI_OFFSET_X, mid, 170, 170))
    s.label("nwell_label", "VPB", tech.LI_OFFSET_X, mid)
    s.add("pwell_pin", box(tech.LI_OFFSET_X, 0, 170, 170))
    s.label("pwell_label", "VNB", tech.LI_OFFSET_X, 0)
    s.add("psdm", Rect(0, tech.PSDM_Y0, W, H - tech.PSDM_Y0))
    s.add("nsdm", Rect(0, -o, W, tech.NSDM_Y1))
    s.add("nsdm", Rect(0, H - tech.NSDM_Y1, W, H + o))
    if hvt:
        s.add("hvtp", Rect(0, tech.HVTP_Y0, W, H - tech.HVTP_Y0))
