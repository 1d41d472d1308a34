"""The kit's ngspice model bins (kanaryflop.verify.model_bins): every device size the library's
schematics use has a bin in every corner the project simulates; sizes just outside a real bin
edge have none; and ngspice itself agrees with the parser on one size of each kind."""
import re
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.characterise.ngspice import NgspiceError, Session
from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import model_bins as mb

L_UM = 0.15                      # every logic device of the library is drawn at minimum L
COMBINED = tech.KIT / "libs.tech" / "combined" / "sky130.lib.spice"


def nm(metres: float) -> int:
    return round(metres * 1e9)


def w_edges_at(device: str, l_um: float, corner: str = "tt") -> tuple[int, int]:
    """(smallest wmin, largest wmax) in nm of the bins whose L range holds l_um."""
    at = [b for b in mb.bins(device, corner) if b.lmin <= l_um * 1e-6 < b.lmax]
    assert at, (device, l_um)
    return min(nm(b.wmin) for b in at), max(nm(b.wmax) for b in at)


def test_bins_come_from_the_kits_tt_cards():
    for dev in ("nfet_01v8", "pfet_01v8"):
        b = mb.bins(dev)
        assert len(b) > 20, dev
        assert all(x.card.startswith(f"sky130_fd_pr__{dev}__model.") for x in b), dev
        assert all(x.lmin < x.lmax and x.wmin < x.wmax for x in b), dev
        assert len({x.card for x in b}) == len(b), dev


def test_every_library_device_has_a_bin_in_every_corner():
    sizes = set()
    for ref in library.cells():
        topo = library.topology(ref.name)
        assert topo.devices, ref.name
        sizes |= {(d.device, d.w, d.l) for d in topo.devices}
    assert sizes
    for corner in tech.CORNERS:
        missing = [(dev, w, l_) for dev, w, l_ in sorted(sizes)
                   if mb.find_bin(dev, w / 1000, l_ / 1000, corner) is None]
        assert missing == [], (corner, missing)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_sizes_just_outside_a_bin_edge_have_none(device):
    lo, hi = w_edges_at(device, L_UM)
    # lower edge: in at wmin, out 5 nm below
    assert mb.has_bin(device, lo / 1000, L_UM)
    assert not mb.has_bin(device, (lo - 5) / 1000, L_UM)
    # upper edge of the widest bin: out at wmax itself (lmin <= L < lmax, wmin <= W < wmax)
    assert mb.has_bin(device, (hi - 5) / 1000, L_UM)
    assert not mb.has_bin(device, hi / 1000, L_UM)
    # L: out 5 nm below the shortest lmin
    l_lo = min(nm(b.lmin) for b in mb.bins(device))
    assert mb.has_bin(device, 1.0, l_lo / 1000)
    assert not mb.has_bin(device, 1.0, (l_lo - 5) / 1000)


def test_a_shared_edge_belongs_to_the_bin_above():
    b = mb.find_bin("nfet_01v8", 0.42, L_UM)
    assert b is not None and nm(b.wmin) == 420
    below = mb.find_bin("nfet_01v8", 0.415, L_UM)
    assert below is not None and nm(below.wmax) == 420 and below != b


def test_combined_models_lack_the_036_um_nfet_bin_the_per_corner_ones_have():
    """shared/notes/signoff-tools.md: nfet W = 0.36 um at L = 0.15 um has no bin in the combined
    models. The per-corner models (the project's) do have one."""
    assert w_edges_at("nfet_01v8", L_UM)[0] == 360
    assert mb.has_bin("nfet_01v8", 0.36, L_UM)
    assert not mb.has_bin("nfet_01v8", 0.36, L_UM, lib=COMBINED)
    assert mb.has_bin("nfet_01v8", 0.42, L_UM, lib=COMBINED)


def test_ngspice_agrees_with_the_parser(tmp_path):
    """One ngspice run on the kit's per-corner tt models, one deck: X1 at the smallest nfet wmin
    for L = 0.15 um (the parser: a bin), then X2 5 nm narrower (the parser: none). ngspice sets
    the instances up in deck order and stops at the first without a bin ("could not find a valid
    modelname", naming it): X2 is named, X1 is not, so X1 got a bin and X2 none."""
    lo, _ = w_edges_at("nfet_01v8", L_UM)
    w_in, w_out = lo / 1000, (lo - 5) / 1000
    assert mb.has_bin("nfet_01v8", w_in, L_UM) and not mb.has_bin("nfet_01v8", w_out, L_UM)
    dev = tech.model_name("nfet_01v8")
    (tmp_path / "bins.cir").write_text(
        f"* kanaryflop model bins: nfet_01v8 l={L_UM:g}, w={w_in:g} and w={w_out:g}\n"
        f'.lib "{tech.NGSPICE_LIB}" tt\n'
        f"X1 d g 0 0 {dev} w={w_in:g} l={L_UM:g}\n"
        f"X2 d g 0 0 {dev} w={w_out:g} l={L_UM:g}\n"
        "Vd d 0 1.8\nVg g 0 1.8\n.end\n")
    with Session(tmp_path) as s:
        assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
        with pytest.raises(NgspiceError, match="no model bin"):
            s.source("bins.cir")
    log = (tmp_path / "ngspice.log").read_text()
    refused = re.findall(r"^\s*m\.(x\d)\.\S+ .*?\bw=\s*(\S+)\s.*\n\s*could not find a valid "
                         r"modelname", log, re.M)
    assert len(refused) == 1, log[-3000:]
    (inst, w), = refused
    assert inst == "x2" and float(w) == pytest.approx(w_out, rel=1e-12)
    assert log.count("could not find a valid modelname") == 1


def test_every_ngspice_run_starts_with_one_thread(tmp_path):
    """Each module that starts ngspice prepares its run directory through tech.sky130.spiceinit
    (directly, or by runner.prepare / characterise.ngspice.prepare_workdir), and the kit's
    spinit is read nowhere else: a copy of it alone leaves ngspice two spinning OpenMP threads."""
    import kanaryflop
    root = Path(kanaryflop.__file__).parent
    preparers = ("spiceinit(", "runner.prepare(", "prepare_workdir(")
    starts, bare = [], []
    for f in sorted(list(root.rglob("*.py")) + list((root.parent / "block").rglob("*.py"))):
        text = f.read_text()
        if re.search(r"""\[\s*["']ngspice["']\s*,\s*["']-[bp]""", text):
            starts.append(f.name)
            if not any(p in text for p in preparers):
                bare.append(f.name)
        if "NGSPICE_SPINIT" in text and f.name != "sky130.py" and \
                re.search(r"NGSPICE_SPINIT\s*,|NGSPICE_SPINIT\)?\.read", text):
            bare.append(f"{f.name} (reads the kit spinit)")
    assert {"runner.py", "ngspice.py", "pex_sim.py", "measure.py", "stack_delay.py"} <= set(starts)
    assert bare == []
    d = tech.spiceinit(tmp_path / "run")
    lines = (d / ".spiceinit").read_text().splitlines()
    assert lines[-1] == tech.NGSPICE_ONE_THREAD
    assert lines[:-1] == tech.NGSPICE_SPINIT.read_text().rstrip("\n").splitlines()
