"""Cell specs: the good set loads; each bad case gives its expected error text."""
from __future__ import annotations

import argparse
import re
from pathlib import Path

import pytest

from kanaryflop import spec

ROOT = Path(__file__).resolve().parent.parent
BAD = sorted((ROOT / "tests" / "cases" / "bad_specs").glob("*.yaml"))
FAMILIES = {"razor_ff", "razor_ff_reset", "transition_detector_ff", "double_sampling_ff",
            "canary_ff", "sticky_error_latch", "error_or4"}


def expected(path: Path) -> str:
    m = re.match(r"# expect: (.*)", path.read_text().splitlines()[0])
    assert m, f"{path} has no '# expect:' first line"
    return m.group(1)


def test_good_set_loads():
    specs = spec.load_specs()
    assert {s.function for s in specs} == FAMILIES
    by_fn = {s.function: s for s in specs}
    or4 = by_fn["error_or4"]
    assert or4.name == "or4" and or4.drives == ("X1", "X2")
    assert by_fn["razor_ff"].drives == ("X1", "X2", "X4")
    hvt = spec.DevicePair("pfet_01v8_hvt", "nfet_01v8")
    for s in specs:
        assert s.supplies[0] == 1.8
        assert set(s.corners) == {"tt", "ss", "ff", "sf", "fs"}
        assert s.devices["logic"].pull_up in spec.PULL_UP
        assert s.devices["logic"].pull_down in spec.PULL_DOWN
    # the kit pairs hvt pfets with standard nfets, but a balanced hvt pfet (P:N 4.46 at tt)
    # does not fit the split pfet rows of the double-height template (README): every family
    # uses pfet_01v8
    std = spec.DevicePair("pfet_01v8", "nfet_01v8")
    assert all(s.devices["logic"] == std for s in specs)
    canary = by_fn["canary_ff"]
    assert canary.low_supply and canary.supplies == (1.8, 0.3, 0.2)
    cfg = spec.configuration(specs)
    assert cfg.supplies == (1.8, 0.3, 0.2)
    # the kit's pair is characterised beside the specs' own, for comparison
    assert hvt in cfg.pairs and cfg.pair_supplies[hvt.key] == (1.8,)
    assert set(cfg.pairs) == {s.devices["logic"] for s in specs} | {hvt}
    assert {"nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"} <= set(cfg.devices)
    assert set(cfg.devices) == {d for p in cfg.pairs for d in (p.pull_up, p.pull_down)}
    assert cfg.nfet_l_study == canary.nfet_l_study


def test_low_supply_defaults_false(tmp_path):
    text = (ROOT / "specs" / "razor_ff.yaml").read_text()
    f = tmp_path / "x.yaml"
    f.write_text(text)
    s = spec.load_spec(f)
    assert s.low_supply is False and s.supplies == (1.8,)
    f.write_text(text + "low_supply: true\n")
    assert spec.load_spec(f).supplies == (1.8, 0.3, 0.2)


def test_every_bad_case_present():
    names = {p.stem for p in BAD}
    for needed in ("unknown_function", "unknown_pull_down", "drive_x8", "nfet_width_small",
                   "l_below_min", "supply_high", "missing_corners", "misspelt_drives",
                   "drives_not_list", "duplicate_name", "malformed_yaml"):
        assert needed in names


@pytest.mark.parametrize("case", BAD, ids=[p.stem for p in BAD])
def test_bad_spec(case: Path):
    # Each bad file is loaded together with the good set (so a duplicate name is caught).
    with pytest.raises(spec.SpecError) as err:
        spec.load_specs([ROOT / "specs", case])
    msg = str(err.value)
    assert expected(case) in msg
    assert str(case) in msg, "the message must name the file"


@pytest.mark.parametrize("case", BAD[:3], ids=[p.stem for p in BAD[:3]])
def test_cli_fails_without_partial_output(case: Path, capsys):
    rc = spec.run(argparse.Namespace(paths=[str(ROOT / "specs"), str(case)]))
    out, err = capsys.readouterr()
    assert rc != 0
    assert out == ""
    assert expected(case) in err


def test_cli_good(capsys):
    assert spec.run(argparse.Namespace(paths=[])) == 0
    out = capsys.readouterr().out
    assert "7 specs valid" in out
