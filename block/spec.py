"""block/spec.yaml against what the flow reads: the SDC (block/kf_block.sdc and what it sources),
the ORFS design config (block/config.mk) and the sign-off corners (block/views.py's Liberty
corners, the kit's OpenRCX rules). :func:`compare` lists every difference; the tests want none.

OpenSTA reads the SDC on the block's netlist in the flow's environment (it follows `source`; an
unknown command or a garbled line is a Tcl error) and writes it back in its normalised form (one
command a line, objects as explicit lists). The spec, stated as SDC (:func:`spec_sdc`), goes the
same way: one tool resolves both. :func:`values` reads a written SDC by command and object; a
command or option not in :data:`MODELLED`, sta's exit status, any line sta prints, a missing
written SDC raise :class:`SdcError`: nothing is skipped.
"""
from __future__ import annotations

import functools
import re
import subprocess
import tempfile
from pathlib import Path

import yaml

from kanaryflop.verify.common import run_tool

from . import views

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SPEC_PATH = HERE / "spec.yaml"
SDC_PATH = HERE / "kf_block.sdc"
CONFIG_PATH = HERE / "config.mk"
# The environment the flow runs the SDC in: block/flow.py passes KANARYFLOP_HOME = the repository
# to OpenROAD-flow-scripts (run_orfs) and to the sign-off STA (Flow.sta); the SDC reads it as
# $::env(KANARYFLOP_HOME) to source the library's fragment lib/orfs/kanaryflop.sdc.
FLOW_ENV = {"KANARYFLOP_HOME": str(ROOT)}
DIGITS = 6          # write_sdc -digits: a step of 1e-6 (ns, pF) in any value shows

_PATH = " ".join(f"-{e}{k}=" for k in ("from", "through", "to") for e in ("", "rise_", "fall_"))
_DELAY = "-clock= -clock_fall -rise -fall -max -min -add_delay"
# command -> (the options write_sdc writes with it, `=`: takes a value; how many other words;
# which of them is the objects it is on, None: the command as a whole)
MODELLED = {
    "current_design": ("", 1, None),
    "create_clock": ("-name= -period= -waveform=", 1, 0),
    "set_clock_uncertainty": ("", 2, 1),
    "set_input_delay": (_DELAY, 2, 1),
    "set_output_delay": (_DELAY, 2, 1),
    "set_driving_cell": ("-lib_cell= -pin= -input_transition_rise= -input_transition_fall=", 1, 0),
    "set_load": ("-pin_load=", 1, 0),
    "set_timing_derate": ("-early -late", 1, None),
    **dict.fromkeys(("set_max_transition", "set_max_capacitance", "set_max_fanout"), ("", 2, 1)),
    "set_multicycle_path": (f"-setup -hold -start -end {_PATH}", 1, None),
    "set_false_path": (f"-setup -hold {_PATH}", 0, None),
    "set_case_analysis": ("", 2, 1),
}
_OBJ = re.compile(r"\[get_(?:ports|clocks|pins|cells) \{([^{}]*)\}\]")


def load(path: Path = SPEC_PATH) -> dict:
    return yaml.safe_load(Path(path).read_text())


class SdcError(ValueError):
    """An SDC the comparison cannot account for: file, line, command and why."""

    def __init__(self, file, line: int | None, command: str, why: str):
        self.file, self.line, self.command, self.why = Path(file), line, command, why
        super().__init__(f"{file}:{line}: `{command[:100]}`: {why}")


@functools.lru_cache(maxsize=None)
def block_netlist() -> str:
    """The block as OpenSTA reads it: block/netlist.py's ports and library instances, structural
    (read_verilog takes no expressions: the logic between the library cells, its assigns, is left
    out, their nets undriven; no SDC command names them). The first Razor sits one level down,
    in a module of its own, so that what the SDC selects over the whole hierarchy is tested."""
    from . import netlist
    cells = {c.name: c for c in views.cells()}
    n, ins, outs, _ = netlist.build(list(cells.values()))
    n.assigns.clear()
    k = next(k for k, x in enumerate(n.insts) if cells[x[0]].function == "razor_ff")
    cell, name, pins = n.insts[k]
    n.insts[k] = ("kf_level", name, pins)
    return netlist.verilog(n, ins, outs) + f"module kf_level ({', '.join(pins)});\n" + "".join(
        f"  {'input' if p in cells[cell].inputs else 'output'} {p};\n" for p in pins) + (
        f"  {cell} u ({', '.join(f'.{p}({p})' for p in pins)});\nendmodule\n")


def sdc_values(sdc_file: Path = SDC_PATH, env: dict | None = None, work: Path | None = None) \
        -> dict:
    """OpenSTA reads ``sdc_file`` (in ``env``, default :data:`FLOW_ENV`) on :func:`block_netlist`
    with the kit's and the library's tt Liberty and writes it back (in ``work``, default a
    temporary directory): what the written SDC sets (:func:`values`)."""
    if work is None:
        with tempfile.TemporaryDirectory(prefix="kf_sdc_") as tmp:
            return sdc_values(sdc_file, env, Path(tmp))
    (work / "kf_block.v").write_text(block_netlist())
    (work / "read.tcl").write_text(
        f"read_liberty {views.KIT_LIBERTY['tt']}\nread_liberty {views.liberty_path('tt')}\n"
        f"read_verilog kf_block.v\nlink_design kf_block\nread_sdc {Path(sdc_file).resolve()}\n"
        f"write_sdc -no_timestamp -digits {DIGITS} written.sdc\n")
    try:
        p = run_tool(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], work, "sta.log",
                     timeout=120, env=FLOW_ENV if env is None else env)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SdcError(sdc_file, None, "sta", f"OpenSTA did not run: {e}") from None
    out = p.stdout.strip()
    if p.returncode or out:          # OpenSTA prints nothing when it reads and writes cleanly
        m = re.search(r"^(?:Error|Warning)[^:]*: (\S+?),? (?:line )?(\d+),? ", out, re.M)
        raise SdcError(m[1] if m else sdc_file, int(m[2]) if m else None, "read_sdc",
                       f"OpenSTA exit {p.returncode}; it printed: {out or 'nothing'}")
    if not (work / "written.sdc").is_file():
        raise SdcError(sdc_file, None, "write_sdc", f"OpenSTA wrote no {work / 'written.sdc'}")
    return values((work / "written.sdc").read_text(), work / "written.sdc")


def _words(s: str, fail) -> list[str]:
    """A line's words as write_sdc writes them: blank-separated, {..} and [..] kept whole."""
    words, cur, depth = [], "", []
    for ch in s + " ":
        if ch in " \t" and not depth:
            words, cur = words + [cur] * bool(cur), ""
            continue
        cur += ch
        if ch in "{[":
            depth.append("}" if ch == "{" else "]")
        elif ch in "}]" and (not depth or depth.pop() != ch):
            fail(f"unbalanced {ch}")
    return words if not depth else fail(f"no closing {depth[-1]}")


def parse(text: str, file="SDC") -> list[tuple]:
    """A written SDC's commands as (line, text, words, fail); comments dropped, backslash-newline
    continuations joined. ``fail(why)`` raises :class:`SdcError` naming the file, line, command."""
    out, line = [], 0
    for chunk in re.split(r"(?<!\\)\n", text):
        start, line = line + 1, line + 1 + chunk.count("\n")
        cmd = re.sub(r"\s*\\\n\s*", " ", chunk).strip()
        if cmd and not cmd.startswith("#"):
            def fail(why, start=start, cmd=cmd):
                raise SdcError(file, start, cmd, why)
            out.append((start, cmd, _words(cmd, fail), fail))
    return out


def _names(word: str, fail) -> list[str]:
    """The objects of a [get_ports {..}] or the like, a [list ..] of them, or one by name."""
    if word.startswith("[list "):
        return [n for w in _words(word[6:-1], fail) for n in _names(w, fail)]
    m = _OBJ.fullmatch(word)
    return m[1].split() if m else [word] if re.fullmatch(r"\w+|\[current_design\]", word) else \
        fail(f"{word!r} is not an object list write_sdc writes")


def values(text: str, file="SDC") -> dict:
    """What a written SDC sets: (command, object) -> the sorted lines (the command's other words)
    that set it, the object None for a command as a whole. A command or option
    :data:`MODELLED` does not list, or a wrong count of words, is refused."""
    v: dict = {}
    for _, cmd, words, fail in parse(text, file):
        if words[0] not in MODELLED:
            fail(f"command {words[0]} is not one the comparison models (block/spec.py MODELLED)")
        opts, count, at = MODELLED[words[0]]
        rest, other, it = [], [], iter(words[1:])
        for w in it:
            if f"{w}=" in opts.split():
                rest += [w, next(it, None) or fail(f"option {w} has no value")]
            elif w in opts.split():
                rest.append(w)
            elif re.fullmatch(r"-[A-Za-z_]\w*", w):
                fail(f"option {w} is not one the comparison models for {words[0]} "
                     f"({opts or 'none'})")
            else:
                other.append(w)
        if len(other) != count:
            fail(f"{len(other)} words besides its options, not {count}")
        objs = _names(other.pop(at), fail) if at is not None else [None]
        for o in objs:
            v.setdefault((words[0], o), []).append(" ".join(other + rest))
    return {k: sorted(x) for k, x in v.items()}


def _objects(objs: list[dict]) -> str:
    """The spec's objects as SDC: {ports|clocks|pins: names} or {pin, cells_filter,
    hierarchical}: that pin of every instance the filter selects (the whole hierarchy or the top
    level)."""
    def one(o):
        if "cells_filter" in o:
            h = "-hierarchical " if o["hierarchical"] else ""
            return (f"[get_pins -of_objects [get_cells {h}-filter {{{o['cells_filter']}}}] "
                    f"-filter {{lib_pin_name == {o['pin']}}}]")
        (kind, names), = o.items()
        return f"[get_{kind} {{{' '.join(names)}}}]"
    return one(objs[0]) if len(objs) == 1 else f"[list {' '.join(map(one, objs))}]"


def _exception(x: dict) -> str:
    """An exception's check and points: -setup/-hold (neither: both), -from, -through (each, in
    order), -to, each with its edge (rise_/fall_; any: neither)."""
    pts = [(f"-{p['edge']}_{k}".replace("-any_", "-"), p) for k in ("from", "through", "to")
           for p in ([x[k]] if k != "through" else x[k]) if p]
    return " ".join([{"setup": "-setup", "hold": "-hold", "setup and hold": ""}[x["check"]]] +
                    [f"{k} {_objects(p['objects'])}" for k, p in pts])


def spec_sdc(spec: dict) -> str:
    """The spec as SDC commands: what each of its fields means."""
    c, i, o, clk = spec["clock"], spec["inputs"], spec["outputs"], spec["clock"]["port"]
    out = [f"current_design {spec['design']}",
           f"create_clock -name {clk} -period {c['period_ns']} -waveform {{0 {c['high_ns']}}} "
           f"[get_ports {{{clk}}}]", f"set_clock_uncertainty {c['uncertainty_ns']} [all_clocks]"]
    for g in (x for x in i.values() if isinstance(x, dict)):    # max after the rising edge,
        ports = _objects([{"ports": g["ports"]}])                # min after the falling one
        out += [f"set_input_delay -clock {clk} -max {g['max_ns']} {ports}",    # replaces any
                f"set_input_delay -clock {clk} -clock_fall -min {g['min_ns']} -add_delay {ports}"]
    out += [f"set_driving_cell -lib_cell {i['driving_cell']} -pin {i['driving_pin']} [all_inputs]",
            f"set_output_delay -clock {clk} {o['delay_ns']} [all_outputs]",    # max and min
            f"set_load {o['load_pf']} [all_outputs]"]
    out += [f"set_timing_derate -{k} {x}" for k, x in spec["derate"].items()]
    out += [f"set_{k.removesuffix('_ns').removesuffix('_pf')} {x} [current_design]"
            for k, x in spec["limits"].items()]
    out += [f"set_multicycle_path {_exception(x)} -{x['anchor']} {x['multiplier']}"
            for x in spec["multicycle_paths"] or []]
    out += [f"set_false_path {_exception(x)}" for x in spec["false_paths"] or []]
    out += [f"set_case_analysis {x['value']} {_objects(x['objects'])}"
            for x in spec["case_analysis"] or []]
    return "\n".join(out) + "\n"


def spec_values(spec: dict) -> dict:
    """What the spec sets, as OpenSTA reads :func:`spec_sdc` (:func:`values`'s terms)."""
    return _text_values(spec_sdc(spec))


@functools.lru_cache(maxsize=None)
def _text_values(text: str) -> dict:
    with tempfile.TemporaryDirectory(prefix="kf_spec_") as tmp:
        (Path(tmp) / "spec.sdc").write_text(text)
        return sdc_values(Path(tmp) / "spec.sdc", work=Path(tmp))


def sdc_clock(text: str, file="SDC") -> dict:
    """The clock a written SDC (the flow's final SDC) creates, its last create_clock: name,
    period and waveform (ns)."""
    found = [x for x in parse(text, file) if x[2][0] == "create_clock"]
    if not found:
        raise ValueError("no create_clock in the SDC")
    _, cmd, words, fail = found[-1]
    values(cmd, file)                   # its options and objects, refused as any SDC's are
    o = dict(zip(words[1::2], words[2::2]))         # -name n -period p [-waveform {..}] [port]
    try:
        p = float(o["-period"])
        return {"name": o["-name"], "period_ns": p, "waveform_ns": [
            float(x) for x in o.get("-waveform", f"{{0 {p / 2}}}").strip("{}").split()]}
    except (KeyError, ValueError) as e:
        fail(f"no clock name, period or waveform of numbers: {e!r}")


def spec_clock(spec: dict | None = None) -> dict:
    """The spec's clock in :func:`sdc_clock`'s terms."""
    c = (spec or load())["clock"]
    return {"name": c["port"], "period_ns": float(c["period_ns"]),
            "waveform_ns": [0.0, float(c["high_ns"])]}


def config_values(text: str) -> dict:
    """The design config's `export NAME = value` lines."""
    return dict(re.findall(r"^export\s+(\w+)\s*[:?]?=\s*(.*?)\s*$", text, re.M))


def _num(x) -> float | None:
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def compare(spec: dict, config_text: str, lib_corners: dict[str, str], rc_rules,
            sdc: dict | None = None) -> list[str]:
    """Every difference between the spec and the SDC (``sdc``: :func:`sdc_values`, default the
    block's SDC as the flow reads it), the config, the sign-off corners (``lib_corners``: corner
    -> Liberty corner name the sign-off reads; ``rc_rules``: rc name -> rules file). What the SDC
    sets that the spec does not is a difference too; one command's objects that differ alike
    are one difference."""
    got, exp, alike = sdc_values() if sdc is None else sdc, spec_values(spec), {}
    for cmd, obj in sorted(set(exp) | set(got), key=str):
        e, g = exp.get((cmd, obj), []), got.get((cmd, obj), [])
        if e != g:
            shown = (f"only the spec's {[x for x in e if x not in g]}, "
                     f"only the SDC's {[x for x in g if x not in e]}")
            alike.setdefault((cmd, shown), []).append(obj or "")
    diffs = [f"{cmd}{' ' * any(objs)}{' '.join(objs)}: {shown}"
             for (cmd, shown), objs in alike.items()]

    def want(key, expected, got):
        if isinstance(expected, float) or isinstance(got, float):
            same = (expected is not None and got is not None
                    and abs(float(expected) - float(got)) < 1e-9)
        else:
            same = expected == got
        if not same:
            diffs.append(f"{key}: spec {expected!r}, got {got!r}")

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
