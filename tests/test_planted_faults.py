"""A planted bug is a patch under tests/faults/ that a test applies to a copy (tests/planted.py),
never a switch in the product: none of the former switches, now patches, may come back into
kanaryflop/. The list lives here, in the tests, so that the product names none of them."""
from __future__ import annotations

from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).resolve().parent / "faults"
# text of a former switch -> the patch that plants it now
FORMER_SWITCHES = {
    "def ungate_compare(": "ungated_compare.patch",
    "def weaken_err_pullup(": "weak_err_pullup.patch",
    "def cut_shadow_node(": "cut_shadow_node.patch",
    "def ungated_netlist(": "ungated_compare.patch",
    '"--naive-stack"': "naive_stack.patch",
    '"--naive"': "naive_stack.patch",
}


def switches_in(root: Path) -> list[str]:
    """file:line of every former switch's text in the package under ``root``; no package
    (a check that cannot look) raises."""
    pkg = Path(root) / "kanaryflop"
    files = sorted(pkg.rglob("*.py"))
    if not files:
        raise FileNotFoundError(f"{pkg}: no package to search")
    out = []
    for f in files:
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if any(t in line for t in FORMER_SWITCHES):
                out.append(f"{f.relative_to(root)}:{n}")
    return out


def test_the_product_has_no_fault_switch():
    assert switches_in(REPO) == []


def test_every_former_switch_is_a_patch_saying_so():
    for name in set(FORMER_SWITCHES.values()):
        first = (FAULTS / name).read_text().splitlines()[0]
        assert first.startswith("DELIBERATE TEST"), name


def test_a_planted_switch_is_found_and_nothing_else(tmp_path):
    (tmp_path / "kanaryflop" / "verify").mkdir(parents=True)
    (tmp_path / "kanaryflop" / "verify" / "detection.py").write_text(
        "x = 1\ndef cut_shadow_node(cell):\n    pass\n")
    (tmp_path / "kanaryflop" / "library.py").write_text(
        'p.add_argument("--naive-stackless")\np.add_argument("--naive-stack", x)\n')
    (tmp_path / "kanaryflop" / "other.py").write_text("def cut_shadow(x):\n")
    assert switches_in(tmp_path) == ["kanaryflop/library.py:2",
                                     "kanaryflop/verify/detection.py:2"]
    with pytest.raises(FileNotFoundError):
        switches_in(tmp_path / "gone")


# the patches in the order the tests apply them (weak_err_pullup.patch reads ungated_compare's
# netlist reader); each applies to the package as it is now, with no fuzz
APPLIED_TOGETHER = [("ungated_compare.patch", "weak_err_pullup.patch"), ("cut_shadow_node.patch",),
                    ("hold_rising_swapped.patch",), ("naive_stack.patch",)]


def test_every_patch_applies_to_the_package_as_it_is(tmp_path):
    """A quick guard before the benches that use them: a patch whose context the product's code
    has moved away from fails here, by name (tests/planted.py's own check, without a bench)."""
    import planted
    listed = [p for group in APPLIED_TOGETHER for p in group]
    assert sorted(listed) == sorted(f.name for f in FAULTS.glob("*.patch"))
    for k, group in enumerate(APPLIED_TOGETHER):
        planted.patched_copy(tmp_path / str(k), *group)
