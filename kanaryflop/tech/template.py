"""The double-height template: where each device region, gate band and routing row lies.

A cell is 5.44 um high: bottom row (VGND at y=0, VPWR at 2.72) and a mirrored top row (VPWR at
2.72, VGND at 5.44). Its regions, bottom to top:

  NB  nfets of the bottom row          diff y in [235, 890]
  B   gate band: poly contacts          licon y in [1125, 1295]
  P   pfets, one tall region across the shared VPWR rail, diff y within [1485, 3955]
  T   gate band of the top row (mirror of B)
  NT  nfets of the top row (mirror of NB)

Gates stand in columns at x = 720 + 480 j; source/drain contact columns at x = 480 (i + 1). The
gate pitch, 0.48 um, is wider than the 0.46 um site so that poly contact pads of neighbouring
gates clear the poly spacing in the same band (two 0.27 um pads need 0.48 um): every column can
contact in either band, and a column can carry one gate net in each row (split poly).
Every number comes from the rules in :mod:`kanaryflop.tech.sky130`; this module derives the
template from them and asserts the derivation, so a rule change that breaks the template fails
loudly instead of emitting a bad layout.
"""
from __future__ import annotations

from kanaryflop.tech import sky130 as tech

R = tech.R
H = tech.CELL_H
PITCH = 480                        # gate pitch: pad 270 + poly spacing 210
X0 = PITCH                         # first source/drain column


def mirror(y: int) -> int:
    return H - y


def sd_x(i: int) -> int:
    return X0 + PITCH * i


def gate_x(j: int) -> int:
    return X0 + PITCH * j + PITCH // 2


def cell_width(n_sd: int) -> int:
    """Width (a whole number of sites) of a cell whose last S/D column has index n_sd - 1:
    its diffusion must stay half a diff spacing inside the cell edge."""
    need = sd_x(n_sd - 1) + R["licon.size"] // 2 + R["licon.diff_enc"] + R["diff.edge"]
    return -(-need // tech.SITE_W) * tech.SITE_W


# --- nfet region of the bottom row --------------------------------------------------------------
NB_Y0 = R["diff.edge"] + 100                           # 235: clear of the VGND li1 rail's contacts
NB_Y1 = tech.NSDM_Y1 - R["implant.enc"]                # 890: nsdm must enclose ndiff
assert NB_Y1 <= tech.NWELL_Y0 - R["nwell.ndiff_space"]
NB_MAX_W = NB_Y1 - NB_Y0

# --- gate band B ------------------------------------------------------------------------------
P_Y0 = tech.NWELL_Y0 + R["nwell.pdiff_enc"]            # 1485: nwell encloses pdiff
assert P_Y0 - R["implant.enc"] >= tech.PSDM_Y0
B_LICON = (P_Y0 - R["licon.poly_pdiff_space"] - R["licon.size"],
           P_Y0 - R["licon.poly_pdiff_space"])         # (1080, 1250)
assert B_LICON[0] - NB_Y1 >= R["licon.poly_diff_space"]
B_PAD_POLY = (B_LICON[0] - R["licon.poly_enc2"], B_LICON[1] + R["licon.poly_enc2"])
B_PAD_LI = (B_LICON[0] - R["li.licon_enc2"], B_LICON[1] + R["li.licon_enc2"])
B_NPC = (B_LICON[0] - R["npc.licon_enc"], B_LICON[1] + R["npc.licon_enc"])
POLY_PAD_HALF_W = R["licon.size"] // 2 + R["licon.poly_enc"]    # 135
assert 2 * POLY_PAD_HALF_W + R["poly.space"] <= PITCH, "pads of adjacent gates must clear"
PIN_Y_B = 1190                                         # li1 track y = 170 + 3 * 340, inside the pad
assert B_PAD_LI[0] + 85 <= PIN_Y_B <= B_PAD_LI[1] - 85

# --- li1 strips on source/drain columns ---------------------------------------------------------
LI_RAIL_TOP = tech.LI_RAIL_W // 2                       # 85
NB_LI = (LI_RAIL_TOP + R["li.space"], B_PAD_LI[0] - R["li.space"])   # (255, 875)
P_LI = (B_PAD_LI[1] + R["li.space"], mirror(B_PAD_LI[1] + R["li.space"]))  # (1545, 3895)
P_Y1 = mirror(P_Y0)
P_MAX_W = P_Y1 - P_Y0

# --- met1 routing rows (centres) ---------------------------------------------------------------
# A met1 node is the mcon pad: 290 wide (x) by 230 high (y); wires are 230 wide. Rows keep 140
# from the rails and from each other.
M1_NODE_W = R["mcon.size"] + 2 * R["m1.mcon_enc2"]      # 290 along x
M1_NODE_H = R["mcon.size"] + 2 * R["m1.mcon_enc"]       # 230 along y
M1_WIRE = M1_NODE_H
M1_X_STEP = PITCH // 2                                  # nodes every 240 in x
M1_EDGE = M1_NODE_W // 2 + R["m1.space"] // 2           # node centre to cell edge, min
ROW_MIN = tech.RAIL_W // 2 + R["m1.space"] + M1_NODE_H // 2          # 495
ROW_NB = ROW_MIN
ROW_B = ROW_NB + 2 * (M1_NODE_H + R["m1.space"])                    # 1235: on the gate pads
assert B_PAD_LI[0] + 85 <= ROW_B <= B_PAD_LI[1] - 85
# The first pfet row keeps a via pad's clearance from the gate pads' met1 (400 = two via pad
# half-heights and a met1 space), so a net can change layer right beside the band.
VIA_PAD_W = R["via.size"] + 2 * R["via.m1_enc2"]        # 320 along x
VIA_PAD_H = R["via.size"] + 2 * R["via.m1_enc"]         # 260 along y
VIA_FREE_PITCH = VIA_PAD_H + R["m1.space"]              # rows this far apart: vias ignore each other
ROW_P0 = max(P_LI[0] + R["mcon.size"] // 2, ROW_B + VIA_FREE_PITCH)   # 1635
ROWS_BOTTOM = [ROW_NB, ROW_NB + M1_NODE_H + R["m1.space"], ROW_B, ROW_P0,
               ROW_P0 + M1_NODE_H + R["m1.space"]]
assert ROWS_BOTTOM[-1] + M1_NODE_H // 2 + R["m1.space"] <= tech.ROW_H - tech.RAIL_W // 2
assert all(b - a >= M1_NODE_H + R["m1.space"] for a, b in zip(ROWS_BOTTOM, ROWS_BOTTOM[1:]))
ROWS = ROWS_BOTTOM + [mirror(y) for y in reversed(ROWS_BOTTOM)]
ROW_T = mirror(ROW_B)
ROW_NT = mirror(ROW_NB)
ROWS_P = [y for y in ROWS if P_LI[0] + 85 <= y <= P_LI[1] - 85]


def band_rows(band: str) -> int:
    return ROW_B if band == "B" else ROW_T

# --- split pfet regions: PB (bottom row) and PT (top row, mirrored) -----------------------------
# A cell whose two rows carry different circuits uses two pfet strips, one per row, kept a diff
# spacing apart under the shared VPWR rail.
PB_Y0 = P_Y0
# the two rows' poly of one column (split poly) keep endcaps and poly spacing apart
PB_MAX_Y1 = tech.ROW_H - R["poly.diff_ext"] - R["poly.space"] // 2 - 5   # 2480
PB_MAX_W = PB_MAX_Y1 - PB_Y0                                       # 995 -> 990 usable
assert (mirror(PB_MAX_Y1) - R["poly.diff_ext"]) - (PB_MAX_Y1 + R["poly.diff_ext"]) >= R["poly.space"]
# li1 of a signal strip stays a li1 space away from a VPWR strip's rail contact on the other row
PB_LI = (P_LI[0], tech.ROW_H - R["mcon.size"] // 2 - R["li.space"])   # (1545, 2465)
PT_LI = (mirror(PB_LI[1]), mirror(PB_LI[0]))
ROWS_PB = [y for y in ROWS_P if y < tech.ROW_H]
ROWS_PT = [y for y in ROWS_P if y > tech.ROW_H]

# --- met2: a second routing layer over the cell ---------------------------------------------------
# met2 uses the met1 rows and three more under the VPWR rail, so a net can cross between the
# halves; via1 pads are 320 x 260 on both metals (via.4a/5a, via2 rules on met2).
M2_WIRE = R["m2.width"]
_M2_EXTRA = ROWS_BOTTOM[-1] + VIA_PAD_H // 2 + R["m2.space"] + M2_WIRE // 2 + 25   # 2375
ROWS_M2_EXTRA = [_M2_EXTRA, tech.ROW_H, mirror(_M2_EXTRA)]
ROWS2 = sorted(ROWS + ROWS_M2_EXTRA)
# met2: wires (140) on neighbouring rows keep the met2 space, and a via pad (260) on a met1
# row keeps it from a wire on an extra row
assert all(b - a >= M2_WIRE + R["m2.space"] for a, b in zip(ROWS2, ROWS2[1:]))
assert all(abs(a - b) >= VIA_PAD_H // 2 + R["m2.space"] + M2_WIRE // 2
           for a in ROWS for b in ROWS_M2_EXTRA)


# === the dense template (li1-wired, kit style; kanaryflop.tech.grids, kanaryflop.layout.dense) ===
# Each row is a kit row: nfets next to VGND, one gate band, pfets next to the shared VPWR rail;
# the top row is the mirror image (y -> H - y). Gate columns may carry one net through both rows
# (continuous poly under the VPWR rail) or one net per row (split poly). Internal wiring runs on
# li1 (horizontal li1 tracks at LI_OFFSET_Y + k LI_PITCH_Y, vertical on the S/D and gate
# columns) and poly; met1 only as short jumpers.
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
# gate pitch rules along a row (centre to centre)
D_SD_GATE = R["licon.size"] // 2 + R["licon.gate_space"] + R["poly.width"] // 2   # 215
D_GATE_GATE = POLY_PAD_HALF_W + R["poly.space"] + R["poly.width"] // 2            # 420: a pad beside a gate
D_PAD_PAD = 2 * POLY_PAD_HALF_W + R["poly.space"]                                 # 480: two pads side by side
D_SD_EDGE = R["licon.size"] // 2 + R["licon.diff_enc"]                            # 125: contact centre to diff end
D_EDGE = D_SD_EDGE + R["diff.edge"]                                               # 260: contact centre to cell edge
D_BREAK = 2 * D_SD_EDGE + R["diff.space"]                                         # 520: contacts across a diff break
D_GATE_DIFF_END = R["poly.width"] // 2 + R["poly.diff_space"]                     # 150: gate centre to another diff's end
assert 2 * D_SD_GATE >= R["licon.size"] + 2 * R["licon.gate_space"] + R["poly.width"]
