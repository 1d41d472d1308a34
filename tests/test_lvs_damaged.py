"""Damaged copies of the reference schematic of one cell of each family (issue 32): the layout is
the built cell's, unchanged; the test writes a copy of its CDL with one fault, and LVS alone must
fail it:

* one device's W just past the tolerance of the kit's netgen setup (above and below), and its L
  just past it: a property error, the netlists otherwise matching uniquely;
* two ports swapped in the .SUBCKT line: netgen pairs the top cell's pins by name and matches,
  the check of the declared port order fails it.

W and L just inside the tolerance pass. The tolerance is read from the kit's setup
(kanaryflop.verify.lvs.netgen_tolerance), the comparison is netgen's (lvs.property_delta), and a
device netgen merges with its parallel twins (same terminals and L, W added: the setup's
``parallel {w add}``, ``{l critical}``) is compared through the group's total W: its L is changed
on every member so that they still merge. Values are on a 0.01 nm grid, written with five decimals
(the CDL writes W and L in um with ``%g``: nm steps, too coarse for "just")."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from kanaryflop import library
from kanaryflop.tech import sky130 as tech
from kanaryflop.verify import lvs

# cell -> (the device damaged, the two ports swapped): one cell of each family built today
FAULTS = {
    "kanaryflop__or4_1": ("MNX0b", ("A", "B")),          # merged with MNX0t: the group's total
    "kanaryflop__errlatch_1": ("MNINVERR", ("CLR_B", "E")),
    "kanaryflop__razor_1": ("MPQ", ("CLK", "D")),
}
GRID = 1e-5      # um: 0.01 nm
DIGITS = 5


@pytest.fixture(scope="module", params=sorted(FAULTS))
def built(request, tmp_path_factory):
    cell = request.param
    out = tmp_path_factory.mktemp(cell)
    library.build_cell(cell, out / cell)
    return cell, out / cell / f"{cell}.gds", out / cell / f"{cell}.spice"


def devices(spice: str) -> dict[str, dict]:
    """The reference's X-lines: name -> terminals, model, w, l (um)."""
    out = {}
    for line in spice.splitlines():
        f = line.split()
        if f and f[0].startswith("X"):
            kv = dict(x.split("=") for x in f[6:])
            out[f[0][1:]] = {"d": f[1], "g": f[2], "s": f[3], "b": f[4], "model": f[5],
                             "w": float(kv["w"]), "l": float(kv["l"])}
    return out


def parallel_group(devs: dict[str, dict], name: str) -> list[str]:
    """The devices netgen merges with ``name``: the same model, gate and body, the same two
    drain/source nets (permutable) and the same L."""
    t = devs[name]
    return [n for n, d in devs.items()
            if (d["model"], d["g"], d["b"], d["l"]) == (t["model"], t["g"], t["b"], t["l"])
            and {d["d"], d["s"]} == {t["d"], t["s"]}]


def boundary(a: float, tol: float, sign: int) -> tuple[float, float]:
    """(just inside, just past): the last value on the grid from ``a`` towards ``sign`` that
    netgen's comparison keeps within ``tol`` of ``a``, and the first it does not."""
    k = round(a / GRID)
    step = 1
    while lvs.property_delta(a, (k + sign * step) * GRID) <= tol:
        step += 1
    inside, past = (k + sign * (step - 1)) * GRID, (k + sign * step) * GRID
    # neither is a rounding away from the limit: netgen's doubles decide the same
    assert lvs.property_delta(a, past) - tol > 1e-9 and tol - lvs.property_delta(a, inside) > 1e-9
    return round(inside, DIGITS), round(past, DIGITS)


def damaged(spice: str, changes: dict[str, dict[str, float]]) -> str:
    """A copy of the CDL with each named device's properties set (five decimals)."""
    out = []
    for line in spice.splitlines():
        f = line.split()
        if f and f[0][1:] in changes:
            for k, v in changes[f[0][1:]].items():
                line, n = re.subn(rf"\b{k}=\S+", f"{k}={v:.{DIGITS}f}", line)
                assert n == 1, line
        out.append(line)
    return "\n".join(out) + "\n"


def run(cell, gds, text, work: Path):
    ref = work.with_suffix(".spice")
    work.parent.mkdir(parents=True, exist_ok=True)
    ref.write_text(text)
    return lvs.check(cell, gds, ref, work)


def property_values(res, prop: str) -> list[tuple[float, float]]:
    """(circuit1, circuit2) of each property error on ``prop`` netgen printed."""
    return [(float(a), float(b)) for e in res.details["property_errors"]
            for a, b in re.findall(rf": {prop} circuit1: (\S+) +circuit2: (\S+) ", e)]


def only_property_error(res, prop, a, b):
    """Failed for the property error alone: netgen matched the netlists uniquely, the top
    cell's pins are equivalent, the counts agree, and it printed the one property's values."""
    d = res.details
    assert not res.passed, res.summary
    assert d["match"] and d["pins_equivalent"], d["problems"]
    assert d["devices"][0] == d["devices"][1] and d["nets"][0] == d["nets"][1]
    assert property_values(res, prop) == [(a, b)], d["property_errors"]
    assert all("property errors" in p for p in d["problems"]), d["problems"]


def test_undamaged_passes(built, tmp_path):
    cell, gds, spice = built
    good = run(cell, gds, spice.read_text(), tmp_path / "good")
    assert good.passed, good.summary


@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_property_just_past_the_tolerance_fails(built, tmp_path, prop, sign):
    cell, gds, spice = built
    text = spice.read_text()
    devs = devices(text)
    name, _ = FAULTS[cell]
    group = parallel_group(devs, name)
    tol = lvs.netgen_tolerance(devs[name]["model"])[prop]
    if prop == "w":
        total = sum(devs[n]["w"] for n in group)
        inside, past = boundary(total, tol, sign)
        rest = total - devs[name]["w"]

        def change(x):
            return {name: {"w": x - rest}}
    else:
        total = devs[name]["l"]
        inside, past = boundary(total, tol, sign)

        def change(x):
            return {n: {"l": x} for n in group}
    ok = run(cell, gds, damaged(text, change(inside)), tmp_path / "inside")
    assert ok.passed, (inside, ok.summary)
    bad = run(cell, gds, damaged(text, change(past)), tmp_path / "past")
    only_property_error(bad, prop, round(total, DIGITS), past)


def test_swapped_ports_fail(built, tmp_path):
    cell, gds, spice = built
    text = spice.read_text()
    _, (p, q) = FAULTS[cell]
    head = f".subckt {cell} "
    line = next(x for x in text.splitlines() if x.startswith(head))
    ports = line[len(head):].split()
    i, j = ports.index(p), ports.index(q)
    ports[i], ports[j] = ports[j], ports[i]
    bad = run(cell, gds, text.replace(line, head + " ".join(ports)), tmp_path / "swapped")
    d = bad.details
    assert not bad.passed
    # netgen alone matches (pins paired by name): the declared order fails it
    assert d["match"] and d["pins_equivalent"] and not d["property_errors"], d["problems"]
    assert d["reference_ports"] == ports and d["declared_ports"] != ports
    assert any("declared order" in x for x in d["problems"]), d["problems"]
