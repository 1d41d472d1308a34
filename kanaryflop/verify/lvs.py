"""Check 3: Magic extraction of the cell alone and netgen LVS against its reference schematic.

The cell is extracted alone (no taps), so its nwell (VPB) and substrate (VNB) stay separate nodes
from VPWR and VGND. Body labels may be absent from the GDS: then the working copy gets a VPB text on
the nwell under the VPWR rail and a VNB text on the substrate under the VGND rail at y = 0 (recorded
in the report); devices whose body is on another well piece still mismatch. If the cell itself ties
a body to its rail (own taps), Magic merges the two ports into one net under one name; the
reference is then tied the same way, and the report says so, and nothing else is merged.
A pin drawn in separate pieces (the two VGND rails) is one net through its name only, as in a
placed row; the report lists such pins.

The verdict (:func:`verdict`, also the block's, block/lvs.py) reads netgen's whole report: a match
only when netgen says the circuits match uniquely, reports no property error (the kit's setup
compares W and L within its tolerance, :func:`netgen_tolerance`), and the top cell's own pin
lists are equivalent; a missing, empty or truncated report, a line it cannot account for or a
non-zero exit fails. The reference's .subckt port order must be the declared one
(:func:`declared_ports`): netgen pairs the top cell's pins by name and does not look at it.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from kanaryflop.tech import sky130 as tech

from .common import CheckResult, Timer, magic, run_tool

NAME = "lvs"
BODY = {"VPB": ("VPWR", tech.LAYERS["nwell_label"], tech.LAYERS["nwell_pin"]),
        "VNB": ("VGND", tech.LAYERS["pwell_label"], tech.LAYERS["pwell_pin"])}


def netgen_tolerance(model: str, setup: Path = tech.NETGEN_SETUP) -> dict[str, float]:
    """The property tolerances the kit's netgen setup gives device ``model``: its section's
    ``property "-circuitN $dev" tolerance {w 0.01} {l 0.01}`` (same for both circuits)."""
    found: list[dict[str, dict]] = []
    names: list[str] = []
    tols: dict[str, dict[str, float]] = {}
    for line in list(Path(setup).read_text().splitlines()) + ["set devices {}"]:
        f = line.split()
        if f[:3] == ["set", "devices", "{}"]:
            if model in names:
                found.append(tols)
            names, tols = [], {}
        elif f[:2] == ["lappend", "devices"]:
            names += f[2:]
        elif m := re.match(r'^\s*property "-(circuit[12]) \$dev" tolerance ((\{\S+ \S+\} ?)+)$', line):
            tols[m.group(1)] = {k: float(v) for k, v in re.findall(r"\{(\S+) (\S+)\}", m.group(2))}
    if len(found) != 1 or set(found[0]) != {"circuit1", "circuit2"} \
            or found[0]["circuit1"] != found[0]["circuit2"]:
        raise ValueError(f"{setup}: no single tolerance for {model} ({found})")
    return found[0]["circuit1"]


def property_delta(a: float, b: float) -> float:
    """netgen's relative difference of one property of two matched devices, which fails when
    above the tolerance: |a - b| over their mean. Shown by netgen 1.5.321 with the kit's setup on
    kanaryflop__or4_1 (layout W 0.42 um, device MNA of the reference varied): 0.42422 passed and
    0.42423 failed, 0.41583 passed and 0.41582 failed (issue 32, its boundary runs); relative to
    the layout's 0.42, 0.42421 would have failed, relative to the reference's, 0.41583; netgen
    printed "delta=2.35%" for 0.42 against 0.43 (0.01 / 0.425)."""
    return abs(a - b) / ((a + b) / 2)


EXTRACT = """\
drc off
gds read {gds}
load {top}
select top cell
extract path {ext}
extract all
ext2spice lvs
ext2spice -p {ext} -o {out}
quit -noprompt
"""


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """The ports of ``cell``'s .subckt line in the SPICE file, in order."""
    return subckt_ports_text(Path(spice).read_text(), cell)


def subckt_ports_text(text: str, cell: str) -> list[str]:
    """The ports of ``cell``'s .subckt line, in order, with its "+" continuation lines."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}((?:[ \t].*)?(?:\n\+.*)*)$", text, re.M | re.I)
    if not m:
        return []
    return m.group(1).replace("\n+", " ").split()


def add_body_labels(gds: Path, cell: str, out: Path) -> list[str]:
    """Copy of the GDS with VPB/VNB texts added where absent; returns the texts added."""
    import gdstk
    lib = gdstk.read_gds(str(gds), unit=1e-6)
    top = {c.name: c for c in lib.cells}[cell]
    texts = {lb.text for lb in top.get_labels(depth=0)}
    added = []
    nw = tech.LAYERS["nwell"]
    for body, (rail, (layer, dtype), pin) in BODY.items():
        if body in texts:
            continue
        if body == "VPB":
            y = tech.ROW_H / 1000
            spots = [p for p in top.get_polygons(layer=nw[0], datatype=nw[1])
                     if p.contain((p.bounding_box()[0][0] + 0.01, y))]
            if not spots:
                continue   # no nwell at the VPWR rail: leave it to LVS to report
            x = spots[0].bounding_box()[0][0] + 0.3
        else:
            y, x = 0.0, 0.23
        top.add(gdstk.Label(body, (x, y), layer=layer, texttype=dtype))
        top.add(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085),
                                layer=pin[0], datatype=pin[1]))
        added.append(f"{body} at ({x:.3f}, {y:.3f}) on {layer}/{dtype}")
    lib.write_gds(str(out))
    return added


def ext_ports(ext: Path) -> dict[str, set[int]]:
    """Port name -> Magic's port indices, from a .ext file (equal index: one node)."""
    ports: dict[str, set[int]] = {}
    for m in re.finditer(r'^port "([^"]+)" (\d+) ', ext.read_text(), re.M):
        ports.setdefault(m.group(1), set()).add(int(m.group(2)))
    return ports


def extract(gds: Path, cell: str, work: Path) -> Path:
    ext = work / "ext"
    ext.mkdir(exist_ok=True)
    out = work / f"{cell}.lay.spice"
    out.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds, top=cell, ext=ext, out=out))
    magic(script, work, "extract.log")
    return out


# --- netgen's report -----------------------------------------------------------------------------
# The report netgen's `lvs` command logs (netgen 1.5.321, the kit's sky130A_setup.tcl), read whole:
# every line is one of the forms below or the verdict fails. Per compared cell pair, bottom-up,
# the top cell last: black-box lines (devices) or a "Subcircuit summary:" table with the device
# and net counts, netgen's match line, any property errors, the "Subcircuit pins:" table, the pin
# verdict ("Cell pin lists are equivalent." for every pair, device classes too) and "Device classes
# A and B are equivalent." (printed even when the netlists do not match). Then one "Final result:".
_HEAD = re.compile(r"^Circuit 1: (\S+) *\|Circuit 2: (\S+) *$")
_RULE = re.compile(r"^-+(\|-+)?$")
_MATCH = re.compile(r"^Netlists match (uniquely|with (\d+) symmetr(?:y|ies))( with property errors)?\.$")
_PROP_PAIR = re.compile(r"^(\S+) vs\. (\S+):$")
_PROP = re.compile(r"^ +(\S+) circuit1: (\S+) +circuit2: (\S+) +\(delta=(\S+), cutoff=(\S+)\)$")
_CLASSES = re.compile(r"^Device classes (\S+) and (\S+) are equivalent\.$")
_PINS_OK = "Cell pin lists are equivalent."
_PINS_ALTERED = re.compile(r"^Cell pin lists for (\S+) and (\S+) altered to match\.$")
_COUNT = re.compile(r"^Number of (devices|nets): (\d+)( \*\*Mismatch\*\*)?$")
_FINAL = "Final result:"
_FINAL_MATCH = "Final result: Circuits match uniquely."
# lines that carry nothing for the verdict (what they report shows in the tables or the result)
_INFO = [re.compile(x) for x in (
    r"^Circuit 1 cell (\S+) and Circuit 2 cell \1 are black boxes\.$",
    r"^Warning: Equate pins:  cell \S+ is a placeholder, treated as a black box\.$",
    r"^Class \S+ \(\d+\):  Merged \d+ (parallel|series) devices\.$",
    r"^Resolving symmetries by (property value|pin name|net name)\.$",
    # cells of the layout that the reference does not have (the block's fill and tap cells):
    # their devices, if any, join the parent and show in its counts
    r"^Flattening unmatched subcell \S+ in circuit \S+ \(\d\)\(\d+ instances?\)$")]


def _table(lines: list[str], i: int, problems: list[str]) -> tuple[tuple[str, str] | None, list, int]:
    """A two-column table starting at ``lines[i]`` (its "Circuit 1: ... |Circuit 2: ..." head):
    the two cell names, the rows (left, right), and the index after its closing rule."""
    m = _HEAD.match(lines[i].rstrip()) if i < len(lines) else None
    if not m or i + 1 >= len(lines) or not _RULE.match(lines[i + 1].rstrip()):
        problems.append(f"line {i + 1}: a table without its head")
        return None, [], i
    rows, k = [], i + 2
    while k < len(lines) and not _RULE.match(lines[k].rstrip()):
        left, bar, right = lines[k].partition("|")
        if not bar:
            problems.append(f"line {k + 1}: table row without two columns: {lines[k]!r}")
        rows.append((left.strip(), right.strip()))
        k += 1
    if k == len(lines):
        problems.append(f"line {i + 1}: table not closed (report truncated?)")
    return (m.group(1), m.group(2)), rows, k + 1


def read_report(text: str) -> dict:
    """netgen's LVS report, parsed: the compared cell pairs (in netgen's order, the top last),
    the property errors, the final result's lines, and every line it could not account for."""
    lines = text.splitlines()
    problems: list[str] = []
    pairs: list[dict] = []
    props: list[str] = []
    final: list[str] = []
    cur: dict = {}
    i = 0
    while i < len(lines):
        line = lines[i].rstrip()
        if not line:
            i += 1
        elif line == "Subcircuit summary:":
            names, rows, i = _table(lines, i + 1, problems)
            cur["summary"] = names
            for left, right in rows:
                if "**Mismatch" in left + right:
                    cur.setdefault("mismatch", []).append(f"{left} | {right}")
                ml, mr = _COUNT.match(left), _COUNT.match(right)
                if ml and mr and ml.group(1) == mr.group(1):
                    cur[ml.group(1)] = [int(ml.group(2)), int(mr.group(2))]
        elif _MATCH.match(line) or line == "Netlists do not match.":
            cur.setdefault("match", []).append(line)
            i += 1
        elif re.match(r"^(NET|DEVICE) mismatches: ", line):
            # netgen's fragments of the unmatched nets/devices: a head, a rule, rows, a rule
            cur.setdefault("mismatch", []).append(line)
            k = i + 1
            while k < len(lines) and not _RULE.match(lines[k].rstrip()):
                k += 1
            k += 1
            while k < len(lines) and not _RULE.match(lines[k].rstrip()):
                k += 1
            i = k + 1
        elif m := _PROP_PAIR.match(line):
            k = i + 1
            while k < len(lines) and _PROP.match(lines[k].rstrip()):
                props.append(f"{m.group(1)} vs. {m.group(2)}: {lines[k].strip()}")
                k += 1
            if k == i + 1:
                problems.append(f"line {i + 1}: a property error without its values: {line!r}")
            i = k
        elif line == "Subcircuit pins:":
            names, rows, i = _table(lines, i + 1, problems)
            cur["pins_table"] = names
            bad = [f"{a} | {b}" for a, b in rows if "**Mismatch" in a + b or "(no pin" in a + b
                   or a != b]
            if bad:
                cur.setdefault("pin_mismatch", []).extend(bad)
        elif line == _PINS_OK or _PINS_ALTERED.match(line):
            if "pins" in cur:
                problems.append(f"line {i + 1}: a second pin verdict for one cell pair")
            cur["pins"] = "equivalent" if line == _PINS_OK else "altered"
            i += 1
        elif m := _CLASSES.match(line):
            cur["classes"] = (m.group(1), m.group(2))
            pairs.append(cur)
            cur = {}
            i += 1
        elif line.startswith(_FINAL):
            final = [x.rstrip() for x in lines[i:] if x.strip()]
            break
        elif any(p.match(line) for p in _INFO):
            i += 1
        else:
            problems.append(f"line {i + 1}: not a line of netgen's report: {line!r}")
            i += 1
    if cur:
        problems.append("the last cell pair has no 'Device classes ... are equivalent.' line "
                        "(report truncated?)")
    return {"pairs": pairs, "property_errors": props, "final": final, "problems": problems}


def verdict(text: str | None, top: str) -> dict:
    """The LVS verdict from netgen's whole report (None: no report). ``ok`` only when netgen
    says the circuits match uniquely, reports no property error, the top cell's own pin lists
    are equivalent (its pair is the last one compared, with its pin table naming it on both
    sides) and every other line of the report is accounted for; each reason it is not is in
    ``problems``."""
    if text is None:
        return {"ok": False, "match": False, "pins_equivalent": False, "property_errors": [],
                "problems": ["no netgen report"]}
    if not text.strip():
        return {"ok": False, "match": False, "pins_equivalent": False, "property_errors": [],
                "problems": ["netgen's report is empty"]}
    rep = read_report(text)
    problems = list(rep["problems"])
    props = list(rep["property_errors"])
    final = rep["final"]
    # the final result: one line, "Circuits match uniquely.", then at most netgen's "." line;
    # "Property errors were found." and the list of cells with property errors are property
    # errors; anything else is not accounted for
    match = bool(final) and final[0] == _FINAL_MATCH
    if not final:
        problems.append("no 'Final result:' line (report truncated?)")
    elif not match:
        problems.append(f"netgen: {final[0]}")
    tail = final[1:]
    if tail[:1] == ["."]:
        tail = tail[1:]
    k = 0
    while k < len(tail):
        t = tail[k]
        if t == "Property errors were found.":
            props.append(t)
        elif t in ("The following cells had property errors:",
                   "The following subcells failed to match:"):
            names = []
            while k + 1 < len(tail) and tail[k + 1].startswith(" "):
                names.append(tail[k + 1].strip())
                k += 1
            (props if "property" in t else problems).append(f"{t} {' '.join(names)}")
        elif t.startswith(_FINAL):
            problems.append("a second 'Final result:' line")
        else:
            problems.append(f"after the final result, not accounted for: {t!r}")
        k += 1
    if props:
        problems.append(f"property errors: {props[:4]}{' ...' if len(props) > 4 else ''}")
    pairs = rep["pairs"]
    for p in pairs:
        # a compared pair (a summary table) has one match line; a black-box pair none
        if len(p.get("match", [])) != (1 if p.get("summary") else 0):
            problems.append(f"{p['classes'][0]}: match lines {p.get('match', [])}")
        if any(not m.startswith("Netlists match") or "property errors" in m
               for m in p.get("match", [])):
            problems.append(f"{p['classes'][0]}: {' '.join(p['match'])}")
        if p.get("mismatch"):
            problems.append(f"{p['classes'][0]}: mismatches {p['mismatch'][:4]}")
        if p.get("pins") != "equivalent" or p.get("pin_mismatch"):
            problems.append(f"{p['classes'][0]}: pin lists {p.get('pins', 'not compared')} "
                            f"{p.get('pin_mismatch', [])[:4]}")
    last = pairs[-1] if pairs else {}
    top_pair = (top, top)
    tops = [p for p in pairs if p["classes"] == top_pair]
    pins = False
    if len(tops) != 1 or last.get("classes") != top_pair:
        problems.append(f"the top cell {top} is not the last cell pair compared, once "
                        f"(pairs: {[p['classes'] for p in pairs][-3:]})")
    else:
        if last.get("summary") != top_pair or last.get("pins_table") != top_pair:
            problems.append(f"{top}: its summary or pin table names another cell")
        counts = [last.get(k) for k in ("devices", "nets")]
        if any(c is None or c[0] != c[1] for c in counts) or counts[0][0] <= 0:
            problems.append(f"{top}: devices {counts[0]}, nets {counts[1]}")
        pins = last.get("pins") == "equivalent" and not last.get("pin_mismatch")
    return {"ok": match and pins and not problems, "match": match, "pins_equivalent": pins,
            "property_errors": props, "devices": last.get("devices"), "nets": last.get("nets"),
            "problems": problems}


def netgen_verdict(proc, log: Path, report: Path, top: str) -> dict:
    """The verdict of one netgen run: its exit status, its log's "LVS Done." and its report."""
    res = verdict(report.read_text() if report.exists() else None, top)
    log_text = log.read_text() if log.exists() else ""
    if proc.returncode != 0:
        res["problems"].insert(0, f"netgen exit status {proc.returncode}")
    if "LVS Done." not in log_text:
        res["problems"].insert(0, f"netgen did not finish ({log.name} has no 'LVS Done.')")
    res["ok"] = res["ok"] and not res["problems"]
    res["report"] = str(report)
    return res


def netgen(lay: Path, ref: Path, cell: str, work: Path) -> dict:
    out = work / "netgen.out"
    out.unlink(missing_ok=True)
    p = run_tool(["netgen", "-batch", "lvs", f"{lay} {cell}", f"{ref} {cell}",
                  str(tech.NETGEN_SETUP), str(out)], work, "netgen.log")
    return netgen_verdict(p, work / "netgen.log", out, cell)


def tie_reference(ref: str, cell: str, merged: dict[str, str]) -> str:
    """The reference with each body net in ``merged`` renamed to its rail (and dropped as a port)."""
    lines = []
    for line in ref.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt" and f[1] == cell:
            f = [x for x in f if x not in merged]
        elif f and f[0][0] in "xXmM":
            f = [merged.get(x, x) for x in f]
        lines.append(" ".join(f))
    return "\n".join(lines) + "\n"


def declared_ports(cell: str) -> list[str]:
    """The cell's declared pins in the CDL's order: its Topology's ``ports`` (inputs, supplies,
    outputs: the kit's .subckt order), the order the Verilog model and the LEF are written from
    too (kanaryflop.views.verilog.module_ports, kanaryflop.views.lef.pin_order). The library's
    Topology, or the harness's own kit-derived test layout's."""
    from .harness import topology
    return list(topology(cell).ports)


def run_lvs(gds: Path, ref_spice: Path, cell: str, work: Path,
            declared: list[str] | None = None) -> dict:
    """Extract ``gds``, compare it with ``ref_spice`` in netgen; ``ok`` only when netgen's verdict
    is (:func:`verdict`), the reference's .subckt ports are ``declared`` (default: the cell's
    :func:`declared_ports`) in that order, and the layout has the reference's ports."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    declared = declared_ports(cell) if declared is None else list(declared)
    lab_gds = work / f"{cell}.gds"
    added = add_body_labels(Path(gds).resolve(), cell, lab_gds)
    lay = extract(lab_gds, cell, work)
    if not lay.exists() or not subckt_ports(lay, cell):
        return {"ok": False, "error": f"magic wrote no netlist of {cell} (see extract.log)"}
    ref = work / f"{cell}.ref.spice"
    ref_text = Path(ref_spice).read_text()
    lay_ports, ref_ports = subckt_ports(lay, cell), subckt_ports(ref_spice, cell)
    eports = ext_ports(work / "ext" / f"{cell}.ext")
    merged = {}
    for body, (rail, *_) in BODY.items():
        # tied only if Magic saw the body port and put it on the rail's node
        if (body in ref_ports and body not in lay_ports and rail in lay_ports
                and eports.get(body, set()) & eports.get(rail, set())):
            merged[body] = rail
    if merged:
        ref_text = tie_reference(ref_text, cell, merged)
    ref.write_text(ref_text)
    res = netgen(lay, ref, cell, work)
    missing = sorted(set(ref_ports) - set(lay_ports) - set(merged))
    extra = sorted(set(lay_ports) - set(ref_ports))
    # netgen pairs the top cell's pins by name (Magic's port order is its own, VGND VPWR VPB VNB
    # A B C D X for or4_1, and netgen calls the lists equivalent; so it does with two ports of
    # the reference swapped): the order a consumer instantiating the CDL by position relies on
    # is checked here, against the declared one
    if ref_ports != declared:
        res["problems"].append(f"reference .subckt ports {ref_ports} are not the declared "
                               f"order {declared}")
    if missing or extra:
        res["problems"].append(f"missing ports {missing}, extra {extra}")
    # a port drawn as separate pieces (the two VGND rails of a double-height cell) is one net
    # only through its name, as in a placed row where the rails abut; reported, not hidden
    ext_text = (work / "ext" / f"{cell}.ext").read_text()
    split = {}
    for n in eports:
        k = len(re.findall(rf'^node "{re.escape(n)}" ', ext_text, re.M))
        if k > 1:
            split[n] = k
    res.update({"ports_joined_by_name": split, "body_labels_added": added, "bodies_tied_in_layout": merged,
                "layout_ports": lay_ports, "reference_ports": ref_ports, "declared_ports": declared,
                "missing_ports": missing, "extra_ports": extra})
    res["ok"] = (res["ok"] and res["match"] and res["pins_equivalent"] and not res["problems"])
    return res


def check(cell: str, gds: Path, ref_spice: Path, work: Path) -> CheckResult:
    with Timer() as t:
        res = run_lvs(gds, ref_spice, cell, work)
    if res.get("error"):
        summ = res["error"]
    elif res["ok"]:
        summ = ("circuits match uniquely, no property error, the top cell's pins equivalent, "
                "ports in the declared order")
    else:
        summ = "; ".join(res["problems"][:4]) or "not a match"
    if not res.get("error"):
        if res["ports_joined_by_name"]:
            summ += f"; pins in separate pieces joined by name: {res['ports_joined_by_name']}"
        if res["bodies_tied_in_layout"]:
            summ += f"; bodies tied in the layout: {res['bodies_tied_in_layout']}"
    return CheckResult(NAME, res["ok"], t.seconds, summ, res)
