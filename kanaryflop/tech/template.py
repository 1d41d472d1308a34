"""The dense template: where each device region and gate band of a double-height cell lies,
and how close its columns may stand (kanaryflop.tech.grids, kanaryflop.layout.dense).

A cell is 5.44 um high: a bottom row (VGND at y=0, VPWR at 2.72) and a mirrored top row (VPWR at
2.72, VGND at 5.44, y -> H - y). Each row is a kit row; the regions, bottom to top:

  NB  nfets of the bottom row, next to VGND          diff from y = 235 up, at most 650 high
  B   gate band of the bottom row: gate contacts     licon y in [1105, 1275], on the li1 track 1190
  PB  pfets of the bottom row, next to VPWR          diff from y = 2480 down, at most 970 high
  PT  pfets of the top row (mirror of PB)
  T   gate band of the top row (mirror of B)
  NT  nfets of the top row (mirror of NB)

A gate column carries one net through both rows (continuous poly under the VPWR rail, its
contact in one band) or one net per row (split poly, a contact in each row's band). Column x
positions are not on a fixed pitch: kanaryflop.layout.dense places every source/drain and gate
column as close to its left neighbour as the pitch rules below allow. Internal wiring runs on
li1 and poly, met1 only as short jumpers.
Every number comes from the rules in :mod:`kanaryflop.tech.sky130`; this module derives the
template from them and asserts the derivation, so a rule change that breaks the template fails
loudly instead of emitting a bad layout.
"""
from __future__ import annotations

from kanaryflop.tech import sky130 as tech

R = tech.R
H = tech.CELL_H


def mirror(y: int) -> int:
    return H - y


# --- the device regions' limits, from the rails, wells and implants of the frame ---------------
NB_Y0 = R["diff.edge"] + 100                           # 235: clear of the VGND li1 rail's contacts
NB_Y1 = tech.NSDM_Y1 - R["implant.enc"]                # 890: nsdm must enclose ndiff
assert NB_Y1 <= tech.NWELL_Y0 - R["nwell.ndiff_space"]
P_Y0 = tech.NWELL_Y0 + R["nwell.pdiff_enc"]            # 1485: nwell encloses pdiff
assert P_Y0 - R["implant.enc"] >= tech.PSDM_Y0
# the two rows' poly of one column (split poly) keep endcaps and poly spacing apart
PB_MAX_Y1 = tech.ROW_H - R["poly.diff_ext"] - R["poly.space"] // 2 - 5   # 2480
assert (mirror(PB_MAX_Y1) - R["poly.diff_ext"]) - (PB_MAX_Y1 + R["poly.diff_ext"]) >= R["poly.space"]

# --- diffusion heights and the gate band of a row (the top row: mirror) -------------------------
D_NB_Y0 = NB_Y0                                        # 235: nfet diffusion starts here
D_PAD_Y = tech.LI_OFFSET_Y + 3 * tech.LI_PITCH_Y       # 1190: gate contacts, on a li1 track
D_PAD_LICON = (D_PAD_Y - R["licon.size"] // 2, D_PAD_Y + R["licon.size"] // 2)   # (1105, 1275)
D_NB_MAX_Y1 = min(NB_Y1, D_PAD_LICON[0] - R["licon.poly_diff_space"])           # 890
D_NB_MAX_W = (D_NB_MAX_Y1 - D_NB_Y0) // 10 * 10                                # 650: widths step 10 nm
D_PB_Y0_MIN = max(P_Y0, D_PAD_LICON[1] + R["licon.poly_pdiff_space"])          # 1510
D_PB_Y1 = PB_MAX_Y1                                    # 2480: split poly still clears the top row's
D_PB_MAX_W = D_PB_Y1 - D_PB_Y0_MIN                     # 970
# poly pad (licon enclosed 50 across, 80 along the gate) and its npc strip across the cell
D_PAD_POLY = (D_PAD_LICON[0] - R["licon.poly_enc2"], D_PAD_LICON[1] + R["licon.poly_enc2"])
D_NPC = (D_PAD_LICON[0] - R["npc.licon_enc"], D_PAD_LICON[1] + R["npc.licon_enc"])
assert D_PAD_POLY[0] - D_NB_MAX_Y1 >= R["poly.diff_space"]
assert D_PB_Y0_MIN - R["implant.enc"] >= tech.PSDM_Y0 and D_PB_Y0_MIN >= P_Y0
# --- column pitch rules along a row (centre to centre) ------------------------------------------
POLY_PAD_HALF_W = R["licon.size"] // 2 + R["licon.poly_enc"]    # 135: half a poly pad across the gate
D_SD_GATE = R["licon.size"] // 2 + R["licon.gate_space"] + R["poly.width"] // 2   # 215
D_GATE_GATE = POLY_PAD_HALF_W + R["poly.space"] + R["poly.width"] // 2            # 420: a pad beside a gate
D_PAD_PAD = 2 * POLY_PAD_HALF_W + R["poly.space"]                                 # 480: two pads side by side
D_SD_EDGE = R["licon.size"] // 2 + R["licon.diff_enc"]                            # 125: contact centre to diff end
D_EDGE = D_SD_EDGE + R["diff.edge"]                                               # 260: contact centre to cell edge
D_BREAK = 2 * D_SD_EDGE + R["diff.space"]                                         # 520: contacts across a diff break
D_GATE_DIFF_END = R["poly.width"] // 2 + R["poly.diff_space"]                     # 150: gate centre to another diff's end
# two gates of one strip whose devices differ in width: the wider diffusion stands back a poly
# spacing from the narrower device's gate and still reaches poly.7's 250 nm past its own
D_WIDTH_STEP = R["poly.width"] + R["poly.diff_space"] + R["diff.poly_ext"]            # 475
assert 2 * D_SD_GATE >= R["licon.size"] + 2 * R["licon.gate_space"] + R["poly.width"]
