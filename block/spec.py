"""block/spec.yaml against what the flow reads: the SDC (block/kf_block.sdc), the ORFS design
config (block/config.mk) and the sign-off corners (block/views.py's Liberty corners, the kit's
OpenRCX rules). :func:`compare` lists every difference; the tests want none."""
from __future__ import annotations

import re
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
SPEC_PATH = HERE / "spec.yaml"
SDC_PATH = HERE / "kf_block.sdc"
CONFIG_PATH = HERE / "config.mk"


def load(path: Path = SPEC_PATH) -> dict:
    return yaml.safe_load(Path(path).read_text())


def sdc_commands(text: str) -> list[list[str]]:
    """The SDC's commands as word lists (comments dropped, backslash continuations joined)."""
    text = re.sub(r"\\\n", " ", text)
    out = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        out.append(_words(line))
    return out


def _words(line: str) -> list[str]:
    """Tcl words of one command: {..} one word (braces dropped), [ and ] words of their own."""
    words, cur, depth = [], "", 0
    for ch in line:
        if depth:
            if ch == "}":
                depth -= 1
                if not depth:
                    words.append(cur)
                    cur = ""
                    continue
            elif ch == "{":
                depth += 1
            cur += ch
        elif ch == "{":
            depth = 1
        elif ch.isspace() or ch in "[]":
            if cur:
                words.append(cur)
                cur = ""
            if ch in "[]":
                words.append(ch)
        else:
            cur += ch
    if depth:
        raise ValueError(f"unbalanced braces in SDC line: {line}")
    if cur:
        words.append(cur)
    return words


def _opt(words: list[str], flag: str) -> str | None:
    return words[words.index(flag) + 1] if flag in words else None


def _num(x) -> float | None:
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def sdc_values(text: str) -> dict:
    """What the SDC sets, in the spec's terms."""
    v: dict = {}
    groups: dict[str, str] = {}            # SDC variable -> the spec's input group
    for w in sdc_commands(text):
        cmd = w[0]
        if cmd == "create_clock":
            v["clock.period_ns"] = _num(_opt(w, "-period"))
            wf = _opt(w, "-waveform")
            v["clock.waveform_ns"] = [float(x) for x in wf.split()] if wf else None
            v["clock.port"] = w[w.index("get_ports") + 1] if "get_ports" in w else None
        elif cmd == "set_clock_uncertainty":
            v["clock.uncertainty_ns"] = _num(w[1])
        elif cmd == "set_input_delay":
            kind = "max" if "-max" in w else "min" if "-min" in w else "both"
            value = next(_num(x) for x in w[1:] if _num(x) is not None)
            var = next((x[1:] for x in w if x.startswith("$")), None)
            g = groups.get(var, f"?{var}")
            v[f"inputs.{g}.{kind}_ns"] = value
            v[f"inputs.{g}.{kind}_edge"] = "fall" if "-clock_fall" in w else "rise"
        elif cmd == "set" and len(w) > 2 and w[1].endswith("_in") and "get_ports" in w:
            g = w[1][:-len("_in")]
            groups[w[1]] = g
            v[f"inputs.{g}.ports"] = w[w.index("get_ports") + 1].split()
        elif cmd == "set_driving_cell":
            v["inputs.driving_cell"] = _opt(w, "-lib_cell")
        elif cmd == "set_output_delay":
            v["outputs.delay_ns"] = next(_num(x) for x in w[1:] if _num(x) is not None)
        elif cmd == "set_load":
            v["outputs.load_pf"] = _num(w[1])
        elif cmd == "set_timing_derate":
            for k in ("early", "late"):
                if f"-{k}" in w:
                    v[f"derate.{k}"] = _num(_opt(w, f"-{k}"))
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            key = {"set_max_transition": "max_transition_ns",
                   "set_max_capacitance": "max_capacitance_pf",
                   "set_max_fanout": "max_fanout"}[cmd]
            v[f"limits.{key}"] = _num(w[1])
    return v


def sdc_clock(text: str) -> dict:
    """The clock an SDC creates (its last create_clock, read as :func:`sdc_commands` reads every
    command): name, period and waveform (ns; none given: 50 % duty)."""
    found = [w for w in sdc_commands(text) if w[0] == "create_clock"]
    if not found:
        raise ValueError("no create_clock in the SDC")
    w = found[-1]
    p = float(_opt(w, "-period"))
    wf = _opt(w, "-waveform")
    return {"name": _opt(w, "-name"), "period_ns": p,
            "waveform_ns": [float(x) for x in wf.split()] if wf else [0.0, p / 2]}


def spec_clock(spec: dict | None = None) -> dict:
    """The spec's clock in :func:`sdc_clock`'s terms."""
    c = (spec or load())["clock"]
    return {"name": c["port"], "period_ns": float(c["period_ns"]),
            "waveform_ns": [0.0, float(c["high_ns"])]}


def config_values(text: str) -> dict:
    """The design config's `export NAME = value` lines."""
    return dict(re.findall(r"^export\s+(\w+)\s*[:?]?=\s*(.*?)\s*$", text, re.M))


def compare(spec: dict, sdc_text: str, config_text: str, lib_corners: dict[str, str],
            rc_rules) -> list[str]:
    """Every difference between the spec and the SDC, the config, the sign-off corners
    (``lib_corners``: corner -> Liberty corner name the sign-off reads; ``rc_rules``: rc name ->
    rules file)."""
    diffs = []

    def want(key, expected, got):
        if isinstance(expected, float) or isinstance(got, float):
            same = expected is not None and got is not None and abs(float(expected) - float(got)) < 1e-9
        else:
            same = expected == got
        if not same:
            diffs.append(f"{key}: spec {expected!r}, got {got!r}")

    s = sdc_values(sdc_text)
    c, i, o = spec["clock"], spec["inputs"], spec["outputs"]
    want("clock.port", c["port"], s.get("clock.port"))
    want("clock.period_ns", float(c["period_ns"]), s.get("clock.period_ns"))
    want("clock.waveform_ns", spec_clock(spec)["waveform_ns"], s.get("clock.waveform_ns"))
    want("clock.uncertainty_ns", float(c["uncertainty_ns"]), s.get("clock.uncertainty_ns"))
    groups = {k: x for k, x in i.items() if isinstance(x, dict)}
    want("inputs (groups)", sorted(groups),
         sorted({k.split(".")[1] for k in s if k.startswith("inputs.") and k.count(".") == 2}))
    for g, x in groups.items():
        want(f"inputs.{g}.ports", x["ports"], s.get(f"inputs.{g}.ports"))
        want(f"inputs.{g}.max_ns", float(x["max_ns"]), s.get(f"inputs.{g}.max_ns"))
        want(f"inputs.{g}.max_edge", "rise", s.get(f"inputs.{g}.max_edge"))
        want(f"inputs.{g}.min_ns", float(x["min_ns"]), s.get(f"inputs.{g}.min_ns"))
        want(f"inputs.{g}.min_edge", "fall", s.get(f"inputs.{g}.min_edge"))
    want("inputs.driving_cell", i["driving_cell"], s.get("inputs.driving_cell"))
    want("outputs.delay_ns", float(o["delay_ns"]), s.get("outputs.delay_ns"))
    want("outputs.load_pf", float(o["load_pf"]), s.get("outputs.load_pf"))
    for k in ("early", "late"):
        want(f"derate.{k}", float(spec["derate"][k]), s.get(f"derate.{k}"))
    for k, x in spec["limits"].items():
        want(f"limits.{k}", float(x), s.get(f"limits.{k}"))

    cfg = config_values(config_text)
    f = spec["flow"]
    want("design", spec["design"], cfg.get("DESIGN_NAME"))
    want("flow.platform", f["platform"], cfg.get("PLATFORM"))
    want("flow.core_utilization", float(f["core_utilization"]), _num(cfg.get("CORE_UTILIZATION")))
    want("flow.place_density", float(f["place_density"]), _num(cfg.get("PLACE_DENSITY")))
    want("flow.hold_slack_margin_ns", float(f["hold_slack_margin_ns"]),
         _num(cfg.get("HOLD_SLACK_MARGIN")))
    want("flow.setup_slack_margin_ns", float(f["setup_slack_margin_ns"]),
         _num(cfg.get("SETUP_SLACK_MARGIN")))

    want("corners", sorted(spec["corners"]), sorted(lib_corners))
    for corner, x in spec["corners"].items():
        want(f"corners.{corner}.liberty", x["liberty"], lib_corners.get(corner))
        if not Path(rc_rules(x["rc"])).exists():
            diffs.append(f"corners.{corner}.rc: no rules file {rc_rules(x['rc'])}")
    return diffs
