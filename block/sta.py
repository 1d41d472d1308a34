"""Sign-off STA of the routed block at one corner: block/sta.tcl in OpenSTA, and the reading of
everything it writes (issue 32: a verdict reads its tool's whole answer).

:func:`run_corner` runs one corner on a given netlist, SDC and SPEF (the flow calls it at tt, ss
and ff; tests/test_block_verdicts.py calls it on small netlists with planted violations) and
returns that corner's figures. Every reader here raises :class:`ReportError` on a line it cannot
account for; :func:`run_corner` turns that into a failed result (``"problems"``), never a zero.

The report formats are OpenSTA 3.1.0's, as it writes them (``report_check_types -violators
-format end``; ``report_check_types -min_pulse_width``; ``report_parasitic_annotation
-report_unannotated``); block/sta.tcl says which command writes which file.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from kanaryflop.tech import sky130 as tech
from kanaryflop.verify.common import run_tool

from .spec import FLOW_ENV

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "sta.tcl"

# every check type report_check_types knows, as the verdict names them
KINDS = ("setup", "hold", "recovery", "removal", "clock_gating_setup", "clock_gating_hold",
         "max_slew", "min_slew", "max_fanout", "min_fanout", "max_capacitance", "min_capacitance",
         "pulse_width", "min_period", "max_skew")

# the reports block/sta.tcl writes (KF_REPORT <name> <bytes> in the log for each)
REPORTS = ("violators", "check_setup", "pulse_width")

# warnings OpenSTA may print on the routed block, each with its reason; any other fails
EXPECTED_WARNINGS = [
    (re.compile(rf"^Warning 198: \S+ line \d+, module {tech.KIT_LIB}__(?:fill_\d+|tapvpwrvgnd_1) "
                r"not found\. Creating black box for \S+\.$"),
     "the kit's fill and tap cells are physical only: its Liberty has no cell for them (no "
     "signal pin, no timing arc)"),
]


class ReportError(ValueError):
    """A tool's answer holds a line (or lacks one) that its reader cannot account for."""


NUM = r"-?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
_RESULT = r" \((VIOLATED|MET)\)$"
_DASHES = re.compile(r"^-+$")
_DELAY_TITLE = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
_LIMIT_TITLE = re.compile(r"^(max|min) (slew|fanout|capacitance)$")
_LIMIT_COLUMN = {"slew": "Slew", "fanout": "Fanout", "capacitance": "Cap"}
# first header line -> {second header line: section}
_HEADERS = {
    re.compile(r"^\s+Required\s+Actual$"): {
        re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"): "delay",
        re.compile(r"^Pin\s+Width\s+Width\s+Slack$"): "pulse_width",
        re.compile(r"^Pin\s+Skew\s+Skew\s+Slack$"): "max_skew"},
    re.compile(r"^\s+Min$"): {re.compile(r"^Pin\s+Period\s+Period\s+Slack$"): "min_period"},
}
_ROWS = {
    # endpoint (cell or port direction): required, actual, slack
    "delay": re.compile(rf"^(\S+)(?: \(([^()]*)\))?\s+({NUM})\s+({NUM})\s+({NUM}){_RESULT}"),
    # pin: limit, value, slack; OpenSTA prints a field whose value is -1 blank (ReportPath's
    # field_blank_ is -1.0: a fanout slack of -1 comes out as "0  1      (VIOLATED)")
    "limit": re.compile(rf"^(\S+)()\s+({NUM})\s+({NUM})\s+({NUM}|){_RESULT}"),
    # pin (high|low): required width, actual width, slack
    "pulse_width": re.compile(rf"^(\S+) \((high|low)\)\s+({NUM})\s+({NUM})\s+({NUM}){_RESULT}"),
    # clock pin (edges): required skew, actual skew, slack
    "max_skew": re.compile(rf"^(\S+) \(([^()]*)\)\s+({NUM})\s+({NUM})\s+({NUM}){_RESULT}"),
    # pin: period, min period, slack
    "min_period": re.compile(rf"^(\S+)()\s+({NUM})\s+({NUM})\s+({NUM}){_RESULT}"),
}


def _delay_kind(title: str, group: str) -> str:
    late = title == "max_delay/setup"
    if group == "asynchronous":              # OpenSTA's path group of recovery/removal checks
        return "recovery" if late else "removal"
    if group == "gated clock":               # ... and of clock gating checks
        return "clock_gating_setup" if late else "clock_gating_hold"
    return "setup" if late else "hold"


def parse_checks(text: str, violators_only: bool) -> dict:
    """Every line of a ``report_check_types`` report (``-format end``), accounted for: the
    path-end part ("No paths found." or its "<max_delay/setup|min_delay/hold> group <name>"
    sections), the limit sections ("max slew", ...), the pulse-width, min-period and max-skew
    tables; their column headers and dashes; the rows; blank lines. A row of a violators report
    must say (VIOLATED). Returns {"no_paths": bool, "sections": [{"kind", "group", "rows"}]};
    raises ReportError on any other line, a section without rows or a header cut short."""
    sections: list[dict] = []
    no_paths = False
    title = None             # a section title waiting for its header: (kind, group, row form)
    first = None             # the first header line seen: {second line: section}
    second = None            # a second header line seen: the dashes must follow
    cur = None               # the section whose rows are being read
    for n, line in enumerate(text.splitlines(), 1):
        def bad(why):
            return ReportError(f"line {n}: {why}: {line!r}")
        if second is not None:
            if not _DASHES.match(line):
                raise bad("no dashes under the column header")
            cur, second = second, None
            sections.append(cur)
            continue
        if first is not None:
            hit = [s for rx, s in first.items() if rx.match(line)]
            if not hit:
                raise bad("not the second line of a known column header")
            section = hit[0]
            if (section == "delay") != (title is not None and title[2] == "delay"):
                raise bad("a column header that does not go with the section above it")
            kind, group = (title[0], title[1]) if title else (section, None)
            second, first, title = {"kind": kind, "group": group, "form": section, "rows": []}, \
                None, None
            continue
        if title is not None and title[2] == "limit":
            if not line.strip():
                continue
            m = re.match(r"^Pin\s+Limit\s+(\S+)\s+Slack$", line)
            if not m or m.group(1) != title[3]:
                raise bad(f"not the column header of a {title[0]} section")
            second, title = {"kind": title[0], "group": None, "form": "limit", "rows": []}, None
            continue
        if not line.strip():
            continue
        if line == "No paths found.":
            if sections or no_paths or title or cur:
                raise bad("'No paths found.' after the path-end part")
            no_paths = True
            continue
        m = _DELAY_TITLE.match(line)
        if m:
            if no_paths or any(s["form"] != "delay" for s in sections) or title:
                raise bad("a path-end section after the other checks")
            _close(cur, n)
            cur, title = None, (_delay_kind(m.group(1), m.group(2)), m.group(2), "delay")
            continue
        m = _LIMIT_TITLE.match(line)
        if m:
            _close(cur, n)
            cur, title = None, (f"{m.group(1)}_{m.group(2)}", None, "limit",
                                _LIMIT_COLUMN[m.group(2)])
            continue
        hdr = [v for rx, v in _HEADERS.items() if rx.match(line)]
        if hdr:
            if title is None or title[2] != "delay":
                _close(cur, n)
                cur = None
            first = hdr[0]
            continue
        if cur is None or title is not None:
            raise bad("a line outside any section")
        m = _ROWS["limit" if cur["form"] == "limit" else cur["form"]].match(line)
        if not m:
            raise bad(f"not a row of a {cur['kind']} table")
        if violators_only and m.group(6) != "VIOLATED":
            raise bad("a met check in a violators report")
        if not m.group(5) and m.group(6) != "VIOLATED":
            raise bad("a blank slack (-1) said to be met")
        cur["rows"].append({"name": m.group(1), "qualifier": m.group(2) or None,
                            "values": [float(m.group(3)), float(m.group(4))],
                            "slack": float(m.group(5) or -1), "violated": m.group(6) == "VIOLATED"})
    if title is not None or first is not None or second is not None:
        raise ReportError("the report ends inside a section header (cut short?)")
    _close(cur, None)
    if not no_paths and not any(s["form"] == "delay" for s in sections) and violators_only:
        raise ReportError("no path-end part (neither 'No paths found.' nor a delay section): "
                          "empty or cut short")
    return {"no_paths": no_paths, "sections": sections}


def _close(section, n):
    if section is not None and not section["rows"]:
        raise ReportError(f"line {n}: the {section['kind']} section above has no row")


def count_violators(text: str) -> dict:
    """The violators report (``report_check_types -violators -format end``): the number of
    violated checks of each kind (every kind of KINDS present, 0 when none) and their lines."""
    parsed = parse_checks(text, violators_only=True)
    counts = dict.fromkeys(KINDS, 0)
    lines = []
    for s in parsed["sections"]:
        counts[s["kind"]] += len(s["rows"])
        lines += [f"{s['kind']}: {r['name']} slack {r['slack']}" for r in s["rows"]]
    return {"counts": counts, "lines": lines}


def pulse_width_checks(text: str) -> dict:
    """The full pulse-width report (``report_check_types -min_pulse_width -max_count N``):
    {"pin (high|low)": slack} of every check, met or not; no other table may be in it."""
    parsed = parse_checks(text, violators_only=False)
    out = {}
    for s in parsed["sections"]:
        if s["kind"] != "pulse_width":
            raise ReportError(f"a {s['kind']} section in the pulse-width report")
        for r in s["rows"]:
            out[f"{r['name']} ({r['qualifier']})"] = r["slack"]
    if not out:
        raise ReportError("the pulse-width report holds no check")
    return out


def unannotated_drivers(text: str) -> dict:
    """``report_parasitic_annotation -report_unannotated``: {"unannotated": [pins],
    "partial": [pins]}; every line accounted for."""
    out = {"unannotated": [], "partial": []}
    want, key, seen = 0, None, []
    for n, line in enumerate(text.splitlines(), 1):
        m = re.match(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", line)
        if m:
            if want:
                raise ReportError(f"line {n}: {want} driver(s) of the list above are missing")
            key = "unannotated" if m.group(2) == "unannotated" else "partial"
            if key in seen:
                raise ReportError(f"line {n}: a second '{m.group(2)}' count")
            seen.append(key)
            want = int(m.group(1))
            continue
        m = re.match(r"^ (\S+)$", line)
        if m and want:
            out[key].append(m.group(1))
            want -= 1
            continue
        raise ReportError(f"line {n}: not a line of the annotation report: {line!r}")
    if want or seen != ["unannotated", "partial"]:
        raise ReportError("the annotation report is incomplete")
    return out


def pin_connected(netlist: str, pin: str) -> bool | None:
    """Whether instance pin ``inst/PIN`` of a (flat, OpenROAD-written) netlist is connected;
    None when the instance is not in it."""
    inst, _, port = pin.rpartition("/")
    if not inst:
        return None                   # a port
    m = re.search(rf"^\s*\S+\s+\\?{re.escape(inst)}\s*\((.*?)\);", netlist, re.M | re.S)
    if not m:
        return None
    c = re.search(rf"\.{re.escape(port)}\s*\(\s*([^)\s]*)\s*\)", m.group(1))
    return bool(c and c.group(1))


def read_log(log: str) -> dict:
    """The KF_ lines block/sta.tcl prints, every other line judged: an "Error" line is an error, a
    warning not in EXPECTED_WARNINGS is unexpected, any other line is unexpected."""
    out = {"values": {}, "reports": {}, "clocks": [], "slews": [], "errors": [],
           "unexpected": [], "done": False, "missing": []}
    single = {"KF_WNS_MAX": "wns_max", "KF_WNS_MIN": "wns_min", "KF_TNS_MAX": "tns_max",
              "KF_TNS_MIN": "tns_min"}
    for line in log.splitlines():
        w = line.split()
        if not w:
            continue
        if out["done"] and w[0].startswith("KF_"):
            out["unexpected"].append(line)          # nothing comes after KF_DONE
        elif w[0] in single and len(w) == 2 and re.fullmatch(NUM, w[1]):
            key = single[w[0]]
            if key in out["values"]:
                out["unexpected"].append(line)
            out["values"][key] = float(w[1])
        elif w[0] == "KF_REPORT" and len(w) == 3 and w[1] in REPORTS + ("parasitics",) \
                and w[2].isdigit():
            out["reports"][w[1]] = int(w[2])
        elif w[0] == "KF_CLOCK" and len(w) == 5 and all(re.fullmatch(NUM, x) for x in w[2:]):
            out["clocks"].append({"name": w[1], "period": float(w[2]), "rise": float(w[3]),
                                  "fall": float(w[4])})
        elif w[0] == "KF_SLEW" and len(w) == 4 and re.fullmatch(NUM, w[3]):
            out["slews"].append((w[1], w[2], float(w[3])))
        elif line == "KF_DONE":
            out["done"] = True
        elif line.startswith("Error") or line.startswith("[ERROR"):
            out["errors"].append(line)
        elif line.startswith("Warning") and any(rx.match(line) for rx, _ in EXPECTED_WARNINGS):
            continue
        else:
            out["unexpected"].append(line)
    out["missing"] = [k for k, v in single.items() if v not in out["values"]] + \
        [f"KF_REPORT {r}" for r in REPORTS if r not in out["reports"]] + \
        (["KF_CLOCK"] if not out["clocks"] else []) + (["KF_SLEW"] if not out["slews"] else []) + \
        (["KF_DONE"] if not out["done"] else [])
    return out


def read_report(path: Path, size: int | None) -> str:
    """A report file, whole: it must exist and have the size block/sta.tcl printed for it."""
    if size is None:
        raise ReportError(f"{path.name}: the log gives no size for it")
    if not path.exists():
        raise ReportError(f"{path.name} missing")
    data = path.read_bytes()
    if len(data) != size:
        raise ReportError(f"{path.name}: {len(data)} bytes, the log says {size} (cut short?)")
    return data.decode()


# --- the Liberty's min_pulse_width tables against the clock's phases ---------------------------

def min_pulse_widths(lib_path: Path) -> dict:
    """{cell/pin: {"high"|"low": (slews, widths)}}: the Liberty's min_pulse_width tables (ns)."""
    from kanaryflop.views import liberty
    lib = liberty.parse(Path(lib_path).read_text())
    out = {}
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                if t.attrs.get("timing_type", "").strip('"') != "min_pulse_width":
                    continue
                for kind, key in (("rise_constraint", "high"), ("fall_constraint", "low")):
                    for g in t.find(kind):
                        fl = lambda s: [float(x) for x in s.replace("\\", "").split(",") if x.strip()]
                        vals = [v for r in g.complex["values"][0] for v in fl(r)]
                        idx = fl(g.complex["index_1"][0][0]) if "index_1" in g.complex else [0.0]
                        out.setdefault(f"{cell.args[0]}/{pin.args[0]}", {})[key] = (idx, vals)
    return out


def _interp(xs, ys, x):
    if len(xs) == 1:
        return ys[0]
    x = min(max(x, xs[0]), xs[-1])
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    return ys[-1]


def pulse_checks(slews: list[tuple[str, str, float]], tables: dict, high: float,
                 low: float) -> dict:
    """The Liberty's min_pulse_width tables (:func:`min_pulse_widths`) read at the routed slew
    of each library cell's CLK pin (KF_SLEW lines of block/sta.tcl) against the clock's phases --
    the worst margin per cell pin, ns. (OpenSTA's own pulse-width check is block/sta.tcl's
    pulse_width report.)"""
    worst = {}
    for inst_pin, cell, slew in slews:
        pin = inst_pin.split("/")[-1]
        t = tables.get(f"{cell}/{pin}")
        if not t or pin != "CLK":
            continue
        for key, phase in (("high", high), ("low", low)):
            if key in t:
                need = _interp(*t[key], float(slew))
                k = f"{cell}/{pin}/{key}"
                m = round(phase - need, 4)
                if k not in worst or m < worst[k]["margin_ns"]:
                    worst[k] = {"required_ns": round(need, 4), "margin_ns": m, "at": inst_pin}
    return worst


def _slack(rpt: Path) -> float | None:
    m = re.findall(r"^\s*(-?[\d.]+)\s+slack", rpt.read_text(), re.M) if rpt.exists() else []
    return float(m[0]) if m else None


# --- one corner ------------------------------------------------------------------------------

def run_corner(corner: str, netlist: Path, top: str, sdc: Path, spef: Path | None,
               kit_liberty: Path, library_liberty: Path, out: Path,
               sdf: Path | None = None, timeout: float = 600) -> dict:
    """block/sta.tcl at one corner (reports ``out/<corner>.*``, log ``out/<corner>.log``) and the
    reading of all it wrote: the corner's result as the flow's report.json holds it."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    env = {"KF_LIBS": f"{Path(kit_liberty).resolve()} {Path(library_liberty).resolve()}",
           "KF_NETLIST": str(netlist), "KF_TOP": top,
           "KF_SPEF": str(Path(spef).resolve()) if spef else "",
           "KF_SDC": str(Path(sdc).resolve()), **FLOW_ENV,
           "KF_OUT": str(out / corner), "KF_SDF": str(Path(sdf).resolve()) if sdf else ""}
    try:
        p = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], out,
                     f"{corner}.log", timeout=timeout, env=env)
        code, problems = p.returncode, []
    except subprocess.TimeoutExpired:
        code, problems = None, [f"sta timed out after {timeout} s"]
    return read_corner(corner, out, code, netlist, library_liberty, spef is not None, problems)


def read_corner(corner: str, out: Path, code: int | None, netlist: Path, library_liberty: Path,
                spef: bool, problems: list[str] | None = None) -> dict:
    """What block/sta.tcl wrote for one corner in ``out`` (its log and reports), read whole, with
    sta's exit status ``code``: the corner's result. Anything missing or not understood is in
    "problems" (and the figures it would have given are None)."""
    out = Path(out)
    res: dict = {"exit": code, "problems": list(problems or [])}
    if code != 0:
        res["problems"].append(f"sta exit {code} ({out / corner}.log)")
    logf = out / f"{corner}.log"
    log = logf.read_text() if logf.exists() else ""
    rd = read_log(log)
    res.update(dict.fromkeys(("wns_max", "wns_min", "tns_max", "tns_min")) | rd["values"])
    res["errors"] = rd["errors"]
    res["problems"] += [f"unexpected line in the log: {l}" for l in rd["unexpected"][:10]]
    res["problems"] += [f"the log has no {k} line" for k in rd["missing"]]
    base = out / corner

    def report(name):
        try:
            return read_report(Path(f"{base}.{name}.rpt"), rd["reports"].get(name))
        except ReportError as e:
            res["problems"].append(str(e))
            return None

    text = report("violators")
    res["violators"] = res["violator_lines"] = None
    if text is not None:
        try:
            v = count_violators(text)
            res["violators"], res["violator_lines"] = v["counts"], v["lines"][:20]
        except ReportError as e:
            res["problems"].append(f"{corner}.violators.rpt: {e}")
    text = report("check_setup")
    res["check_setup"] = text.splitlines()[:10] if text is not None else None
    # OpenSTA's pulse-width check: every library cell CLK pin with a Liberty table is in it
    text = report("pulse_width")
    try:
        tables = min_pulse_widths(library_liberty)
    except (OSError, ValueError, KeyError, IndexError) as e:
        tables = None
        res["problems"].append(f"the library Liberty's pulse-width tables: {e!r}")
    res["pulse_width"] = None
    if text is not None and tables is not None:
        try:
            checks = pulse_width_checks(text)
            want = sorted(f"{p} ({k})" for p, c, _ in rd["slews"] if p.endswith("/CLK")
                          for k in tables.get(f"{c}/CLK", {}))
            res["pulse_width"] = {"checked": len(checks),
                                  "violated": sorted(k for k, s in checks.items() if s < 0),
                                  "missing": [k for k in want if k not in checks],
                                  "worst_slack": min(checks.values())}
        except ReportError as e:
            res["problems"].append(f"{corner}.pulse_width.rpt: {e}")
    # parasitics: every driver annotated from the SPEF, but for the outputs left unconnected
    if spef:
        text = report("parasitics")
        res["parasitics"] = None
        if text is not None:
            try:
                u = unannotated_drivers(text)
                nl = Path(netlist).read_text()
                res["parasitics"] = {
                    "unannotated_unconnected": [p for p in u["unannotated"]
                                                if pin_connected(nl, p) is False],
                    "unannotated": [p for p in u["unannotated"]
                                    if pin_connected(nl, p) is not False],
                    "partial": u["partial"]}
            except ReportError as e:
                res["problems"].append(f"{corner}.parasitics.rpt: {e}")
    else:
        res["parasitics"] = {"spef": None}
    res["err_max_slack"] = _slack(Path(f"{base}.err_max.rpt"))
    res["err_min_slack"] = _slack(Path(f"{base}.err_min.rpt"))
    res["clock"] = rd["clocks"]
    res["clk_pulse"] = {}
    if tables is None:
        pass
    elif len(rd["clocks"]) == 1:
        c = rd["clocks"][0]
        high = round(c["fall"] - c["rise"], 6)
        res["clk_pulse"] = pulse_checks(rd["slews"], tables, high, c["period"] - high)
    else:
        res["problems"].append(f"{len(rd['clocks'])} clocks: the pulse-width check wants one")
    return res
