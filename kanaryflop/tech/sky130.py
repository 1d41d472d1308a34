"""Every fact about the SKY130 process and the library frame, in one place.

All lengths are integer nanometres (laygo2's unit here: 1 unit = 1 nm). Rule names follow the
SKY130 periphery rule table (e.g. ``poly.2``) so a reader can check each number against the kit's
documentation. Placers, routers, writers and checks read from here; nothing else types a rule in.
"""
from __future__ import annotations

import os
import re
import threading
from pathlib import Path

# manufacturing grid (nm): every drawn coordinate is a multiple
GRID = 5

# --- tool and kit locations -------------------------------------------------------------------
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT = PDK_ROOT / PDK
KIT_LIB = "sky130_fd_sc_hd"
KIT_GDS = KIT / "libs.ref" / KIT_LIB / "gds" / f"{KIT_LIB}.gds"
KIT_SPICE = KIT / "libs.ref" / KIT_LIB / "spice" / f"{KIT_LIB}.spice"
KIT_TECHLEF = KIT / "libs.ref" / KIT_LIB / "techlef" / f"{KIT_LIB}__nom.tlef"
KIT_LEF = KIT / "libs.ref" / KIT_LIB / "lef" / f"{KIT_LIB}.lef"
MAGICRC = KIT / "libs.tech" / "magic" / f"{PDK}.magicrc"
KLAYOUT_DRC = KIT / "libs.tech" / "klayout" / "drc" / f"{PDK}_mr.drc"
NETGEN_SETUP = KIT / "libs.tech" / "netgen" / f"{PDK}_setup.tcl"
# Per-corner model library (libs.tech/ngspice). The combined library loads faster, but its ss
# corner ran 12-17 % faster than the kit's ss Liberty on the same extracted cell, while the
# per-corner models tracked the kit's Liberty within ~5 % (shared/notes/signoff-tools.md). The
# library's figures are compared with the kit's, so they come from the models the kit agrees with.
NGSPICE_LIB = KIT / "libs.tech" / "ngspice" / "sky130.lib.spice"
NGSPICE_SPINIT = KIT / "libs.tech" / "ngspice" / "spinit"
# ngspice sets its own OpenMP thread count (2, whatever OMP_NUM_THREADS says), and its threads
# spin in barriers while they wait: two runs on two cores then crawl (a 0.2 s transient took
# 35-100 s, a 0.6 s run 12 s), and a run beside the characterisation burns two cores for one.
# Every ngspice run of the project starts in a directory whose .spiceinit is the kit's spinit
# with one thread (spiceinit()).
NGSPICE_ONE_THREAD = "set num_threads=1"


def spiceinit(workdir) -> Path:
    """``workdir`` (created) with the kit's spinit as its .spiceinit, plus one OpenMP thread
    (NGSPICE_ONE_THREAD). Written atomically and only when it differs: parallel runs share
    run directories."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = NGSPICE_SPINIT.read_text().rstrip("\n") + "\n" + NGSPICE_ONE_THREAD + "\n"
    init = workdir / ".spiceinit"
    if not init.exists() or init.read_text() != text:
        tmp = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(text)
        tmp.replace(init)
    return workdir
TAP_CELL = f"{KIT_LIB}__tapvpwrvgnd_1"

# Process corners, and the temperature each is simulated at: the kit's Liberty naming
# (sky130_fd_sc_hd__tt_025C_1v80, __ss_100C_1v60, __ff_n40C_1v95; sf/fs at 25 C).
CORNERS = ("tt", "ss", "ff", "sf", "fs")
CORNER_TEMPS = {"tt": 25.0, "ss": 100.0, "ff": -40.0, "sf": 25.0, "fs": 25.0}
# and the supply of each in the kit's Liberty names (volts)
CORNER_VDD = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "sf": 1.80, "fs": 1.80}

LIBRARY = "kanaryflop"

# --- devices ----------------------------------------------------------------------------------
DEVICES = {
    # name: (polarity, minimum L, minimum W, supply range in volts)
    "nfet_01v8": ("n", 150, 360, (0.0, 1.95)),
    "nfet_01v8_lvt": ("n", 150, 360, (0.0, 1.95)),
    "pfet_01v8": ("p", 150, 420, (0.0, 1.95)),
    "pfet_01v8_hvt": ("p", 150, 420, (0.0, 1.95)),
}
MIN_NFET_W = 360  # library invariant: nfets at least 0.36 um wide
# Narrowest nfet the generator draws. Magic's sky130 extraction names a 0.36 um nfet
# sky130_fd_pr__special_nfet_01v8 (the SRAM device), and the 0.36 um nfet_01v8 has no model bin
# at L = 0.15 in the combined models: 0.42 um is the smallest logic nfet that extracts and
# simulates as sky130_fd_pr__nfet_01v8.
MIN_DRAWN_NFET_W = 420


def model_name(device: str) -> str:
    """The kit's full device name, as written in netlists (X-lines)."""
    return f"sky130_fd_pr__{device}"


# --- frame ------------------------------------------------------------------------------------
SITE_NAME = "kanaryflop_dh"
SITE_W = 460
ROW_H = 2720
CELL_H = 2 * ROW_H            # 5.44 um: two rows, the upper one mirrored
RAIL_W = 480                  # met1 rails, centred on y = 0, ROW_H, CELL_H
LI_RAIL_W = 170               # li1 rail under each met1 rail
LI_PITCH_X = 460              # li1 vertical tracks at x = 230 + k * 460 (sky130_fd_sc_hd)
LI_OFFSET_X = 230
LI_PITCH_Y = 340              # horizontal tracks at y = 170 + k * 340 in each row
LI_OFFSET_Y = 170
M1_PITCH = 340

# Layer map (GDS layer, datatype).
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1_pin": (67, 16),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "areaid_sc": (81, 4),
    "prbndry": (235, 4),
    "nwell_pin": (64, 16),
    "nwell_label": (64, 5),
    "pwell_pin": (122, 16),
    "pwell_label": (64, 59),
}

# Implant and well bands of one sky130_fd_sc_hd row (measured from the kit's cells so that
# abutment merges cleanly); y in the row's own frame, VGND at y=0 and VPWR at y=ROW_H.
NWELL_Y0 = 1305               # nwell from here to above the VPWR rail
NWELL_OVER = 190              # nwell and implants extend this far past the cell edge/rail
NSDM_Y1 = 1015
PSDM_Y0 = 1355
HVTP_Y0 = 1250

# --- design rules (nm) ------------------------------------------------------------------------
R = {
    "diff.width": 150, "diff.space": 270, "diff.edge": 135,     # half the spacing to the cell edge
    "diff.poly_ext": 250,           # diff extension beyond a gate (source/drain length)
    "poly.width": 150, "poly.space": 210, "poly.diff_ext": 130, "poly.diff_space": 75,
    "licon.size": 170, "licon.space": 170, "licon.diff_enc": 40, "licon.diff_enc2": 60,
    "licon.poly_enc": 50, "licon.poly_enc2": 80, "licon.gate_space": 55,
    "licon.poly_diff_space": 190,
    "licon.poly_pdiff_space": 235,  # licon.9 + psdm.5a: poly contact to p+ diffusion
    "npc.licon_enc": 100, "npc.space": 270,
    "li.width": 170, "li.space": 170, "li.licon_enc2": 80,
    "mcon.size": 170, "mcon.space": 190, "m1.mcon_enc": 30, "m1.mcon_enc2": 60,
    "m1.width": 140, "m1.space": 140,
    "via.size": 150, "via.m1_enc": 55, "via.m1_enc2": 85, "via.m2_enc": 55, "via.m2_enc2": 85,
    "m2.width": 140, "m2.space": 140,
    "nwell.pdiff_enc": 180, "nwell.ndiff_space": 340,
    "implant.enc": 125,
}

# --- rise/fall balance ------------------------------------------------------------------------
# Tolerance on |t_rise - t_fall| / mean at the cell output X (worst input pin; tt, 1.8 V, 25 C,
# R+C-extracted layout, 50 ps input slew, 4 fF per unit drive: kanaryflop.verify.measure).
# Measured (reports/compare.md): OR4 X1 7.9 %, X2 3.5 % sized with the measured delay-equivalent
# pfet stack factor; 20.8 % / 16.6 % sized with the DC-fitted factor 1 + 3 alpha = 4.59; 9.1 % /
# 4.8 % with the textbook factor 4, which lies within 2 % of the measured 3.92 at 1.8 V, so the
# naive sizing does not break this tolerance (see README, "Balance").
BALANCE_TOL = 0.10

# --- library rules on a cell's layout (issue 12; kanaryflop.verify.layout_metrics) ------------
# Wiring style: a cell wires itself on li1 and met1, as the kit's hand-drawn cells do; met2 and
# via1 above the cells belong to the block's router (and to the platform's power-grid via stacks,
# shared/notes/openroad-double-height.md), so a cell has none of either, anywhere.
WIRING_MAX_MET2_SHAPES = 0
WIRING_MAX_VIA1_CUTS = 0
# met1 inside a cell, outside its rail bands (RAIL_W high on every multiple of ROW_H), at most
# this fraction of the cell's frame area. The kit's cells measure 0-10 % (dfxtp_1 6 %, dfrtp_1
# 10 %: shared/notes/kit-layout-style.md, reports/layout_metrics.md): met1 only where li1 cannot
# cross.
WIRING_MET1_MAX_COVER = 0.10
# Widest cell, in sites, that ORFS sky130hd's own flow can place: its `tapcell -distance 14`
# lays a checkerboard (row r taps every 60 sites, row r+1 the same offset by 30), so a
# double-height cell, spanning both rows, has 29 sites (13.34 um) between taps; wider cells stay
# unplaced (DPL-0036) whatever the utilisation (shared/notes/openroad-double-height.md). The
# project's own block runs that flow (block/config.mk).
MAX_CELL_SITES = 29

# --- the kit's model text -------------------------------------------------------------------------

_MODEL_INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', re.I)


def _expand(path: Path, out: list[str]) -> None:
    path = Path(path).resolve()
    for ln in path.read_text(errors="replace").splitlines():
        m = _MODEL_INCLUDE.match(ln)
        if m:
            _expand(path.parent / m.group(1), out)
        else:
            out.append(ln)


def model_section(corner: str, lib: Path = NGSPICE_LIB) -> list[str]:
    """The ``.lib <corner>`` section of the kit's library, includes expanded."""
    lib = Path(lib)
    out, inside = [], False
    for ln in lib.read_text().splitlines():
        if re.match(rf"^\s*\.lib\s+{re.escape(corner)}\s*$", ln, re.I):
            inside = True
            continue
        if not inside:
            continue
        if re.match(r"^\s*\.endl", ln, re.I):
            return out
        m = _MODEL_INCLUDE.match(ln)
        if m:
            _expand(lib.parent / m.group(1), out)
        elif re.match(r"^\s*\.lib\s", ln, re.I):
            raise ValueError(f"nested .lib in section {corner}: {ln}")
        else:
            out.append(ln)
    raise ValueError(f"{lib}: no section {corner}")
