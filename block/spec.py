"""block/spec.yaml against what the flow reads: the SDC (block/kf_block.sdc and what it sources),
the ORFS design config (block/config.mk) and the sign-off corners (block/views.py's Liberty
corners, the kit's OpenRCX rules). :func:`compare` lists every difference; the tests want none.

The SDC is read by a small model of the Tcl the flow's tools run it with (OpenROAD and OpenSTA):
:func:`parse` splits a script into commands (Tcl's word rules: braces, quotes, command and
variable substitution, backslash-newline), :func:`sdc_values` runs them against
:data:`MODELLED`, the commands the comparison knows, each with what it does and why that is
all it does. Anything else -- a command, an option, a variable or a path it cannot resolve --
raises :class:`SdcError` naming the file, the line and the command: nothing is skipped.
"""
from __future__ import annotations

import posixpath
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SPEC_PATH = HERE / "spec.yaml"
SDC_PATH = HERE / "kf_block.sdc"
CONFIG_PATH = HERE / "config.mk"
# The environment the flow runs the SDC in: block/flow.py passes KANARYFLOP_HOME = the repository
# to OpenROAD-flow-scripts (run_orfs) and to the sign-off STA (Flow.sta); the SDC reads it as
# $::env(KANARYFLOP_HOME) to source the library's fragment lib/orfs/kanaryflop.sdc.
FLOW_ENV = {"KANARYFLOP_HOME": str(ROOT)}


def load(path: Path = SPEC_PATH) -> dict:
    return yaml.safe_load(Path(path).read_text())


class SdcError(ValueError):
    """An SDC line the comparison cannot account for: file, line, command and why."""

    def __init__(self, file, line: int, command: str, why: str):
        self.file, self.line, self.command, self.why = Path(file), line, command, why
        try:
            name = self.file.resolve().relative_to(ROOT)
        except ValueError:
            name = self.file
        head = command.strip().splitlines()[0] if command.strip() else command
        super().__init__(f"{name}:{line}: `{head[:100]}`: {why}")


# --- Tcl words ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Word:
    """One word of a command: its parts are ("text", s), ("var", name, index or None) or
    ("cmd", script, line); a braced word is one text part, taken literally."""
    parts: tuple
    line: int
    braced: bool = False


@dataclass(frozen=True)
class Command:
    line: int
    words: tuple
    text: str


_NAME = re.compile(r"(?:::)?[A-Za-z0-9_]+(?:::[A-Za-z0-9_]+)*")


class _Parser:
    def __init__(self, text: str, file, line: int):
        self.s, self.file, self.i, self.line = text, file, 0, line
        self.cmd_line, self.cmd_start = line, 0

    def fail(self, why: str):
        raise SdcError(self.file, self.cmd_line, self.s[self.cmd_start:self.i + 1] or why, why)

    def peek(self, k: int = 0) -> str:
        return self.s[self.i + k] if self.i + k < len(self.s) else ""

    def adv(self) -> str:
        ch = self.s[self.i]
        self.i += 1
        if ch == "\n":
            self.line += 1
        return ch

    def blank(self, newlines: bool):
        while self.i < len(self.s):
            ch = self.peek()
            if ch in " \t\r" or (newlines and ch in "\n;"):
                self.adv()
            elif ch == "\\" and self.peek(1) == "\n":
                self.adv()
                self.adv()
            else:
                return

    def script(self) -> list[Command]:
        out = []
        while True:
            self.blank(newlines=True)
            if self.i >= len(self.s):
                return out
            self.cmd_line, self.cmd_start = self.line, self.i
            if self.peek() == "#":                     # a comment, to the end of its line
                while self.i < len(self.s) and self.peek() != "\n":
                    if self.peek() == "\\" and self.peek(1) == "\n":
                        self.adv()
                    self.adv()
                continue
            words = []
            while True:
                self.blank(newlines=False)
                if self.i >= len(self.s) or self.peek() in "\n;":
                    break
                words.append(self.word())
            out.append(Command(self.cmd_line, tuple(words), self.s[self.cmd_start:self.i]))

    def braced(self) -> str:
        """The text between a brace at the cursor and its match (kept as written: a body is
        parsed again with its own line numbers)."""
        self.adv()
        depth, start = 1, self.i
        while True:
            if self.i >= len(self.s):
                self.fail("unbalanced braces: no close-brace")
            ch = self.adv()
            if ch == "\\" and self.i < len(self.s):
                self.adv()
            elif ch == "{":
                depth += 1
            elif ch == "}":
                depth -= 1
                if not depth:
                    return self.s[start:self.i - 1]

    def word(self) -> Word:
        line = self.line
        if self.peek() == "{":
            body = self.braced()
            if self.i < len(self.s) and self.peek() not in " \t\r\n;\\":
                self.fail("extra characters after close-brace")
            return Word((("text", body),), line, braced=True)
        if self.peek() == '"':
            self.adv()
            parts = self.parts(lambda ch: ch == '"', "quote")
            self.adv()
            if self.i < len(self.s) and self.peek() not in " \t\r\n;\\":
                self.fail("extra characters after close-quote")
            return Word(parts, line)
        return Word(self.parts(lambda ch: ch in " \t\r\n;", None), line)

    def parts(self, end, closing: str | None) -> tuple:
        parts, text = [], ""
        while True:
            if self.i >= len(self.s):
                if closing:
                    self.fail(f"no close-{closing}")
                break
            ch = self.peek()
            if end(ch):
                break
            if ch == "\\" and self.peek(1) == "\n" and closing is None:
                break                                  # backslash-newline separates words
            if ch == "\\":
                self.adv()
                if self.i >= len(self.s):
                    self.fail("a backslash at the end of the script")
                nxt = self.adv()
                if nxt == "\n":
                    while self.peek() in (" ", "\t"):
                        self.adv()
                    text += " "
                else:
                    text += {"n": "\n", "t": "\t"}.get(nxt, nxt)
            elif ch == "$":
                self.adv()
                var = self.variable()
                if var is None:
                    text += "$"
                else:
                    if text:
                        parts.append(("text", text))
                        text = ""
                    parts.append(var)
            elif ch == "[":
                if text:
                    parts.append(("text", text))
                    text = ""
                line = self.line
                self.adv()
                start, depth = self.i, 1
                while True:
                    if self.i >= len(self.s):
                        self.fail("unbalanced brackets: no close-bracket")
                    c = self.adv()
                    if c == "\\" and self.i < len(self.s):
                        self.adv()
                    elif c == "{":
                        self.i -= 1
                        self.braced()                  # a braced word inside: skipped whole
                    elif c == "[":
                        depth += 1
                    elif c == "]":
                        depth -= 1
                        if not depth:
                            break
                parts.append(("cmd", self.s[start:self.i - 1], line))
            elif ch in "{}" and closing is None:
                self.fail("unbalanced braces: a brace inside a word")
            else:
                text += self.adv()
        if text or not parts:
            parts.append(("text", text))
        return tuple(parts)

    def variable(self):
        if self.peek() == "{":
            end = self.s.find("}", self.i)
            if end < 0:
                self.fail("unbalanced braces in a ${name}")
            name = self.s[self.i + 1:end]
            while self.i <= end:
                self.adv()
            return ("var", name, None)
        m = _NAME.match(self.s, self.i)
        if not m:
            return None
        self.i = m.end()
        index = None
        if self.peek() == "(":
            end = self.s.find(")", self.i)
            if end < 0:
                self.fail("no close-parenthesis in an array variable")
            index = self.s[self.i + 1:end]
            while self.i <= end:
                self.adv()
        return ("var", m.group(0), index)


def parse(text: str, file=SDC_PATH, line: int = 1) -> list[Command]:
    """The commands of a Tcl script (comments dropped), with the line each starts on."""
    return _Parser(text, file, line).script()


def literal(w: Word) -> str | None:
    """A word with no substitution in it, as text; None otherwise."""
    return w.parts[0][1] if len(w.parts) == 1 and w.parts[0][0] == "text" else None


# --- SDC objects, in the spec's terms -----------------------------------------------------------

@dataclass(frozen=True)
class Obj:
    """A collection an SDC command returns (ports, clocks, cells, pins, the design): ``spec`` is
    how the spec writes it."""
    spec: tuple          # sorted (key, value) items of a dict whose values are str, bool or tuple

    @classmethod
    def of(cls, **kw):
        return cls(tuple(sorted((k, tuple(v) if isinstance(v, list) else v)
                                for k, v in kw.items())))

    def as_spec(self) -> dict:
        return {k: list(v) if isinstance(v, tuple) else v for k, v in self.spec}


@dataclass(frozen=True)
class _Each:
    """The loop variable of a foreach over a collection: any one object of it."""
    coll: Obj


@dataclass(frozen=True)
class _Name:
    """[get_full_name] of one object of a collection."""
    each: _Each


@dataclass(frozen=True)
class _PinPath:
    """"<full name of one object>/PIN": one pin of each object of the collection."""
    each: _Each
    pin: str


def _objects(x, what: str, ctx) -> list[dict]:
    """An object argument (one collection or a Tcl list built of collections), in spec terms."""
    if isinstance(x, Obj):
        return [x.as_spec()]
    if isinstance(x, list) and x and all(isinstance(o, Obj) for o in x):
        return [o.as_spec() for o in x]
    ctx.fail(f"{what}: {x!r} is not an object collection the comparison models "
             "([get_ports], [get_clocks], [all_clocks], [all_inputs], [all_outputs], "
             "[get_pins], [get_cells], [current_design], or a list built of them)")


def _tcl_list(x, what: str, ctx) -> list[str]:
    if not isinstance(x, str) or re.search(r'[{}"\\$\[\]]', x):
        ctx.fail(f"{what}: {x!r} is not a plain Tcl list the comparison models")
    return x.split()


def _float(x, what: str, ctx) -> float:
    try:
        return float(x)
    except (TypeError, ValueError):
        ctx.fail(f"{what}: {x!r} is not a number")


# --- the commands it models ---------------------------------------------------------------------

MODELLED: dict[str, tuple] = {}        # name -> (handler, what it does and why that is all)


def _models(name: str, why: str):
    def deco(fn):
        MODELLED[name] = (fn, why)
        return fn
    return deco


class _Ctx:
    def __init__(self, run: "_Run", file, cmd: Command):
        self.run, self.file, self.cmd = run, file, cmd

    def fail(self, why: str):
        raise SdcError(self.file, self.cmd.line, self.cmd.text, why)

    def options(self, args: list, flags=(), keys=(), positional: int | tuple = 1):
        """OpenSTA's parse_key_args: ``-flag`` and ``-key value`` anywhere, the rest positional;
        an option it does not list is refused, and so is a wrong count of positionals."""
        got, pos, i = {}, [], 0
        while i < len(args):
            a = args[i]
            if isinstance(a, str) and a.startswith("-") and not re.fullmatch(r"-[\d.]+(e[-+]?\d+)?", a):
                if a in flags:
                    got[a] = True
                elif a in keys:
                    if i + 1 >= len(args) or args[i + 1] in (*flags, *keys):
                        self.fail(f"option {a} has no value")
                    got[a] = args[i + 1]
                    i += 1
                else:
                    self.fail(f"option {a} is not one the comparison models "
                              f"(it knows {', '.join(sorted((*flags, *keys))) or 'none'})")
            else:
                pos.append(a)
            i += 1
        want = positional if isinstance(positional, tuple) else (positional,)
        if len(pos) not in want:
            self.fail(f"expects {' or '.join(map(str, want))} value(s) besides its options, "
                      f"got {len(pos)}: {pos!r}")
        return got, pos


class _Run:
    def __init__(self, env: dict):
        self.env = dict(env)
        self.vars: dict = {}
        self.v: dict = {}
        self.clocks: list[str] = []
        self.groups: dict[tuple, str] = {}        # ports -> the spec's input group
        self.delays: dict[str, dict] = {}         # "inputs.<group>"/"outputs" -> {(clock, edge, max/min): ns}
        self.files: list[Path] = []

    def script(self, text: str, file, line: int = 1):
        result = ""
        for cmd in parse(text, file, line):
            result = self.command(cmd, file)
        return result

    def command(self, cmd: Command, file):
        ctx = _Ctx(self, file, cmd)
        name = self.word(cmd.words[0], ctx)
        if not isinstance(name, str) or name not in MODELLED:
            ctx.fail(f"command {name!r} is not one the comparison models: it cannot say the "
                     "spec holds what it sets (block/spec.py MODELLED lists those it knows)")
        args = [self.word(w, ctx) for w in cmd.words[1:]]
        return MODELLED[name][0](ctx, args, cmd.words[1:])

    def word(self, w: Word, ctx):
        vals = []
        for p in w.parts:
            if p[0] == "text":
                vals.append(re.sub(r"\\\n[ \t]*", " ", p[1]) if w.braced else p[1])
            elif p[0] == "var":
                vals.append(self.var(p[1], p[2], ctx))
            else:
                vals.append(self.script(p[1], ctx.file, p[2]))
        if len(vals) == 1:
            return vals[0]
        if all(isinstance(x, str) for x in vals):
            return "".join(vals)
        if (len(vals) == 2 and isinstance(vals[0], _Name) and isinstance(vals[1], str)
                and re.fullmatch(r"/\w+", vals[1])):
            return _PinPath(vals[0].each, vals[1][1:])
        ctx.fail(f"a word built of text and SDC objects the comparison does not model: {vals!r}")

    def var(self, name: str, index, ctx):
        if name in ("::env", "env") and index is not None:
            if index not in self.env:
                ctx.fail(f"$::env({index}) is not set in the environment the flow runs the SDC "
                         f"in (block/spec.py FLOW_ENV: {', '.join(sorted(self.env))})")
            return self.env[index]
        if index is not None or name not in self.vars:
            ctx.fail(f"variable {name}{f'({index})' if index else ''} is not set")
        return self.vars[name]


@_models("current_design",
         "with a name: the design the constraints apply to (compared with the spec's design); "
         "with none: that design, the object the design rule limits apply to")
def _current_design(ctx, args, words):
    _, pos = ctx.options(args, positional=(0, 1))
    if pos:
        ctx.run.v["design"] = pos[0]
        return ""
    if "design" not in ctx.run.v:
        ctx.fail("[current_design] before any current_design names the design")
    return Obj.of(design=ctx.run.v["design"])


@_models("set", "a Tcl variable (name value): it sets nothing of the design itself; its value "
                "is read where it is used. A variable <group>_in holding ports names the spec's "
                "input group of those ports")
def _set(ctx, args, words):
    if len(args) != 2:
        ctx.fail("only `set name value` is modelled")
    name, value = args
    ctx.run.vars[name] = value
    if name.endswith("_in") and isinstance(value, Obj) and dict(value.spec).get("ports"):
        g, ports = name[:-len("_in")], dict(value.spec)["ports"]
        if not isinstance(ports, tuple):
            ctx.fail(f"input group {g}: ports {ports!r} are not a list of names")
        ctx.run.groups[ports] = g
        ctx.run.v[f"inputs.{g}.ports"] = list(ports)
    return value


@_models("lappend", "appends to a Tcl list variable (the collections a constraint then uses); "
                    "sets nothing of the design itself")
def _lappend(ctx, args, words):
    if not args:
        ctx.fail("lappend without a variable")
    name, items = args[0], args[1:]
    cur = ctx.run.vars.get(name, "")
    if cur == "":
        cur = []
    if not isinstance(cur, list) or not all(isinstance(x, Obj) for x in items):
        ctx.fail("only a list of SDC object collections is modelled")
    ctx.run.vars[name] = cur + list(items)
    return ctx.run.vars[name]


@_models("foreach", "`foreach var <collection> {body}`: the body once for every object of the "
                    "collection, modelled by running it once over any one object of it")
def _foreach(ctx, args, words):
    if len(args) != 3 or not isinstance(args[1], Obj) or not words[2].braced:
        ctx.fail("only `foreach var <collection> {body}` is modelled")
    var = args[0]
    ctx.run.vars[var] = _Each(args[1])
    ctx.run.script(literal(words[2]), ctx.file, words[2].line)
    del ctx.run.vars[var]
    return ""


@_models("if", "only the guard `if {[llength $list]} {body}`: with the list empty (as the "
               "script left it) the body is skipped; with collections in it the body is run -- "
               "were those collections empty in the design, the body would constrain nothing")
def _if(ctx, args, words):
    m = re.fullmatch(r"\s*\[llength \$(\w+)\]\s*", args[0]) if len(args) == 2 else None
    if not m or not words[1].braced:
        ctx.fail("only `if {[llength $list]} {body}` (no else) is modelled")
    cur = ctx.run.var(m.group(1), None, ctx)
    if cur in ("", []):
        return ""
    if not isinstance(cur, list):
        ctx.fail(f"${m.group(1)} is not a list of collections")
    ctx.run.script(literal(words[1]), ctx.file, words[1].line)
    return ""


@_models("source", "runs another SDC file: followed, its commands modelled as these are; the "
                   "path must resolve to an existing file by an absolute path")
def _source(ctx, args, words):
    _, (path,) = ctx.options(args)
    if not isinstance(path, str):
        ctx.fail(f"source of {path!r}: not a path")
    p = Path(path)
    if not p.is_absolute():
        ctx.fail(f"source of the relative path {path}: the tool resolves it against its working "
                 "directory, which the comparison does not know")
    if not p.is_file():
        ctx.fail(f"source of {path}: no such file")
    if p.resolve() in ctx.run.files:
        ctx.fail(f"source of {path}: already being read (a loop)")
    ctx.run.files.append(p.resolve())
    ctx.run.v.setdefault("sources", []).append(str(p))
    ctx.run.script(p.read_text(), p)
    ctx.run.files.pop()
    return ""


@_models("file", "only `file join`: a path, as Tcl joins it")
def _file(ctx, args, words):
    if len(args) < 2 or args[0] != "join" or not all(isinstance(a, str) for a in args[1:]):
        ctx.fail("only `file join part...` of text is modelled")
    return posixpath.join(*args[1:])


@_models("get_ports", "the ports a list of name patterns names")
def _get_ports(ctx, args, words):
    _, (pat,) = ctx.options(args)
    return Obj.of(ports=_tcl_list(pat, "get_ports", ctx))


@_models("get_clocks", "the clocks a list of names names")
def _get_clocks(ctx, args, words):
    _, (pat,) = ctx.options(args)
    return Obj.of(clocks=_tcl_list(pat, "get_clocks", ctx))


@_models("all_clocks", "every clock created so far (by the SDC's own create_clock)")
def _all_clocks(ctx, args, words):
    ctx.options(args, positional=0)
    if not ctx.run.clocks:
        ctx.fail("[all_clocks] before any create_clock")
    return Obj.of(clocks=sorted(set(ctx.run.clocks)))


@_models("all_inputs", "every input port of the design")
def _all_inputs(ctx, args, words):
    ctx.options(args, positional=0)
    return Obj.of(ports="all_inputs")


@_models("all_outputs", "every output port of the design")
def _all_outputs(ctx, args, words):
    ctx.options(args, positional=0)
    return Obj.of(ports="all_outputs")


@_models("get_cells", "the instances -filter selects, over the whole hierarchy or the top "
                      "level; or those a list of name patterns names")
def _get_cells(ctx, args, words):
    o, pos = ctx.options(args, flags=("-hierarchical",), keys=("-filter",), positional=(0, 1))
    if ("-filter" in o) == bool(pos):
        ctx.fail("get_cells with either -filter or name patterns is modelled, not both or none")
    if pos:
        return Obj.of(cells=_tcl_list(pos[0], "get_cells", ctx),
                      hierarchical="-hierarchical" in o)
    if not isinstance(o["-filter"], str):
        ctx.fail("-filter is not an expression")
    return Obj.of(cells_filter=o["-filter"], hierarchical="-hierarchical" in o)


@_models("get_full_name", "the hierarchical name of one object of a collection (in a foreach)")
def _get_full_name(ctx, args, words):
    _, (x,) = ctx.options(args)
    if not isinstance(x, _Each):
        ctx.fail("only the full name of a foreach's object is modelled")
    return _Name(x)


@_models("get_pins", "the pins a list of names names, or pin PIN of each object of a collection "
                     "(<its full name>/PIN)")
def _get_pins(ctx, args, words):
    _, (x,) = ctx.options(args)
    if isinstance(x, _PinPath):
        return Obj.of(pin=x.pin, **{k: v for k, v in x.each.coll.spec})
    return Obj.of(pins=_tcl_list(x, "get_pins", ctx))


@_models("create_clock", "the block's clock: its name, period, waveform and port")
def _create_clock(ctx, args, words):
    o, pos = ctx.options(args, keys=("-name", "-period", "-waveform"))
    v = ctx.run.v
    if "-name" not in o or "-period" not in o:
        ctx.fail("create_clock without -name or -period")
    ports = dict(pos[0].spec).get("ports") if isinstance(pos[0], Obj) else None
    if not isinstance(ports, tuple) or len(ports) != 1:
        ctx.fail(f"the clock's source {pos[0]!r} is not one port")
    if "clock.name" in v:
        ctx.fail("a second create_clock: the spec holds one clock")
    v["clock.name"] = o["-name"]
    v["clock.period_ns"] = _float(o["-period"], "-period", ctx)
    wf = o.get("-waveform")
    v["clock.waveform_ns"] = ([_float(x, "-waveform", ctx) for x in _tcl_list(wf, "-waveform", ctx)]
                              if wf is not None else [0.0, v["clock.period_ns"] / 2])
    v["clock.port"] = ports[0]
    ctx.run.clocks.append(o["-name"])
    return ""


@_models("set_clock_uncertainty", "the clock's uncertainty (setup and hold), on clock objects")
def _set_clock_uncertainty(ctx, args, words):
    _, (value, objs) = ctx.options(args, positional=2)
    ctx.run.v["clock.uncertainty_ns"] = _float(value, "uncertainty", ctx)
    ctx.run.v["clock.uncertainty_objects"] = _objects(objs, "set_clock_uncertainty", ctx)
    return ""


def _clock_name(x, ctx) -> str:
    if isinstance(x, Obj) and len(dict(x.spec).get("clocks", ())) == 1:
        return dict(x.spec)["clocks"][0]
    if isinstance(x, str) and x in ctx.run.clocks:
        return x
    ctx.fail(f"-clock {x!r} is not one clock the SDC created")


def _port_delay(ctx, args, where) -> str:
    """set_input_delay/set_output_delay as OpenSTA's set_port_delay: a delay after one edge of a
    clock, max or min or both; without -add_delay it also drops the ports' delays after any other
    clock edge (one after the same edge it replaces, max or min)."""
    o, (value, objs) = ctx.options(args, flags=("-max", "-min", "-clock_fall", "-add_delay"),
                                   keys=("-clock",), positional=2)
    if "-clock" not in o:
        ctx.fail("a port delay without -clock")
    clock, edge = _clock_name(o["-clock"], ctx), "fall" if "-clock_fall" in o else "rise"
    d = ctx.run.delays.setdefault(where(objs), {})
    if "-add_delay" not in o:
        for k in [k for k in d if k[:2] != (clock, edge)]:
            del d[k]
    for kind in [k for k in ("max", "min") if f"-{k}" in o] or ["max", "min"]:
        d[(clock, edge, kind)] = _float(value, "delay", ctx)
    return ""


@_models("set_input_delay", "an input group's arrival after an edge of the clock (max, min or "
                            "both; see _port_delay): the group is the one whose ports it names")
def _set_input_delay(ctx, args, words):
    def where(objs):
        ports = dict(objs.spec).get("ports") if isinstance(objs, Obj) else None
        if not isinstance(ports, tuple):
            ctx.fail(f"{objs!r} are not ports by name")
        return f"inputs.{ctx.run.groups.get(ports, f'?{list(ports)}')}"
    return _port_delay(ctx, args, where)


@_models("set_output_delay", "the outputs' required time before an edge of the clock (max, min "
                             "or both; see _port_delay)")
def _set_output_delay(ctx, args, words):
    def where(objs):
        o = _objects(objs, "set_output_delay", ctx)
        return "outputs" if o == [{"ports": "all_outputs"}] else f"outputs?{o}"
    return _port_delay(ctx, args, where)


@_models("set_driving_cell", "the cell (and its output pin) that drives input ports")
def _set_driving_cell(ctx, args, words):
    o, (objs,) = ctx.options(args, keys=("-lib_cell", "-pin"))
    if "-lib_cell" not in o:
        ctx.fail("set_driving_cell without -lib_cell")
    v = ctx.run.v
    v["inputs.driving_cell"] = o["-lib_cell"]
    v["inputs.driving_pin"] = o.get("-pin")
    v["inputs.driving_objects"] = _objects(objs, "set_driving_cell", ctx)
    return ""


@_models("set_load", "the pin load on ports (the default -pin_load)")
def _set_load(ctx, args, words):
    _, (value, objs) = ctx.options(args, positional=2)
    ctx.run.v["outputs.load_pf"] = _float(value, "load", ctx)
    ctx.run.v["outputs.load_objects"] = _objects(objs, "set_load", ctx)
    return ""


@_models("set_timing_derate", "the early or late derate of every cell and net delay on clock "
                              "and data paths (OpenSTA's default with no type flag)")
def _set_timing_derate(ctx, args, words):
    o, (value,) = ctx.options(args, flags=("-early", "-late"))
    if len(o) != 1:
        ctx.fail("exactly one of -early and -late is modelled")
    ctx.run.v[f"derate.{next(iter(o))[1:]}"] = _float(value, "derate", ctx)
    return ""


def _limit(key: str):
    def handler(ctx, args, words):
        _, (value, objs) = ctx.options(args, positional=2)
        ctx.run.v[f"limits.{key}"] = _float(value, key, ctx)
        ctx.run.v[f"limits.{key}.objects"] = _objects(objs, key, ctx)
        return ""
    return handler


for _cmd, _key in (("set_max_transition", "max_transition_ns"),
                   ("set_max_capacitance", "max_capacitance_pf"),
                   ("set_max_fanout", "max_fanout")):
    _models(_cmd, f"the design rule limit {_key} on the objects given")(_limit(_key))


_PATH_KEYS = ("-from", "-rise_from", "-fall_from", "-to", "-rise_to", "-fall_to")
_THRU = {"-through": "any", "-rise_through": "rise", "-fall_through": "fall"}


def _path(ctx, args, flags, positional) -> tuple[dict, list, dict]:
    """An exception's options, points and checks, as OpenSTA's parse_from_arg, parse_thrus_arg
    and parse_to_arg read them (one of -from/-rise_from/-fall_from, -through in order, one of
    -to/...)."""
    thrus, rest, i = [], [], 0
    while i < len(args):
        if args[i] in _THRU:
            if i + 1 >= len(args):
                ctx.fail(f"option {args[i]} has no value")
            thrus.append({"edge": _THRU[args[i]],
                          "objects": _objects(args[i + 1], args[i], ctx)})
            i += 2
        else:
            rest.append(args[i])
            i += 1
    o, pos = ctx.options(rest, flags=flags, keys=_PATH_KEYS, positional=positional)
    ends = {}
    for side in ("from", "to"):
        given = [k for k in (f"-{side}", f"-rise_{side}", f"-fall_{side}") if k in o]
        if len(given) > 1:
            ctx.fail(f"more than one of {', '.join(given)}")
        ends[side] = ({"edge": {"rise": "rise", "fall": "fall"}.get(given[0][1:].split("_")[0], "any"),
                       "objects": _objects(o[given[0]], given[0], ctx)} if given else None)
    if not thrus and ends["from"] is None and ends["to"] is None:
        ctx.fail("-from, -through or -to required")
    check = ("setup" if "-setup" in o and "-hold" not in o else
             "hold" if "-hold" in o and "-setup" not in o else "setup and hold")
    return o, pos, {"check": check, "from": ends["from"], "through": thrus, "to": ends["to"]}


@_models("set_multicycle_path", "a multicycle exception: its check (-setup/-hold, neither: "
                                "both), the clock it counts (-start/-end; none: the capturing "
                                "clock, the launching one for -hold alone, as OpenSTA), the "
                                "multiplier and its from, through and to points")
def _set_multicycle_path(ctx, args, words):
    o, (mult,), p = _path(ctx, args, ("-setup", "-hold", "-start", "-end"), 1)
    if "-start" in o and "-end" in o:
        ctx.fail("-start with -end")
    if not isinstance(mult, str) or not re.fullmatch(r"\d+", mult):
        ctx.fail(f"path multiplier {mult!r} is not an integer")
    anchor = ("start" if "-start" in o else "end" if "-end" in o else
              "start" if p["check"] == "hold" else "end")
    ctx.run.v.setdefault("multicycle_paths", []).append(
        {"check": p["check"], "anchor": anchor, "multiplier": int(mult), "from": p["from"],
         "through": p["through"], "to": p["to"]})
    return ""


@_models("set_false_path", "a false path: its check (-setup/-hold, neither: both) and its from, "
                           "through and to points")
def _set_false_path(ctx, args, words):
    _, _, p = _path(ctx, args, ("-setup", "-hold"), 0)
    ctx.run.v.setdefault("false_paths", []).append(p)
    return ""


@_models("set_case_analysis", "a constant (or one transition) on pins or ports")
def _set_case_analysis(ctx, args, words):
    _, (value, objs) = ctx.options(args, positional=2)
    if value not in ("0", "1", "zero", "one", "rise", "rising", "fall", "falling"):
        ctx.fail(f"case value {value!r} is not 0, 1, zero, one, rise(ing) or fall(ing)")
    ctx.run.v.setdefault("case_analysis", []).append(
        {"value": value, "objects": _objects(objs, "set_case_analysis", ctx)})
    return ""


def sdc_values(text: str, file=SDC_PATH, env: dict | None = None) -> dict:
    """What the SDC (``text``, read as the file ``file``) and every file it sources set, in the
    spec's terms, run in ``env`` (default: the flow's, :data:`FLOW_ENV`). Raises
    :class:`SdcError` on anything it does not model."""
    run = _Run(FLOW_ENV if env is None else env)
    run.files.append(Path(file).resolve())
    run.script(text, file)
    for where, d in run.delays.items():
        for kind in ("max", "min"):
            got = sorted((c, e, ns) for (c, e, k), ns in d.items() if k == kind)
            if len(got) == 1:
                (c, e, ns), = got
                run.v.update({f"{where}.{kind}_ns": ns, f"{where}.{kind}_edge": e,
                              f"{where}.{kind}_clock": c})
            elif got:
                run.v[f"{where}.{kind}_delays"] = got
    return run.v


def sdc_clock(text: str, file="SDC") -> dict:
    """The clock an SDC creates (its last create_clock, words as :func:`parse` reads them, none
    substituted: the flow's final SDC spells them out): name, period and waveform (ns; none
    given: 50 % duty)."""
    found = [c for c in parse(text, file) if c.words and literal(c.words[0]) == "create_clock"]
    if not found:
        raise ValueError("no create_clock in the SDC")
    c = found[-1]
    w = [literal(x) for x in c.words]

    def opt(flag):
        if flag not in w:
            return None
        if w.index(flag) + 1 >= len(w) or w[w.index(flag) + 1] is None:
            raise SdcError(file, c.line, c.text, f"{flag} has no literal value")
        return w[w.index(flag) + 1]

    try:
        p = float(opt("-period"))
        wf = opt("-waveform")
        waveform = [float(x) for x in wf.split()] if wf else [0.0, p / 2]
    except (TypeError, ValueError):
        raise SdcError(file, c.line, c.text, "-period or -waveform is not a number") from None
    return {"name": opt("-name"), "period_ns": p, "waveform_ns": waveform}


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


def _paths(spec_list, got_list, key: str, want):
    """Two lists of exceptions (multicycle paths, false paths, case analyses), item by item and
    field by field."""
    spec_list, got_list = list(spec_list or []), list(got_list or [])
    want(f"{key} (count)", len(spec_list), len(got_list))
    for n, (s, g) in enumerate(zip(spec_list, got_list)):
        for field in sorted(set(s) | set(g)):
            want(f"{key}[{n}].{field}", s.get(field), g.get(field))


def compare(spec: dict, sdc_text: str, config_text: str, lib_corners: dict[str, str],
            rc_rules, sdc_file=SDC_PATH, env: dict | None = None) -> list[str]:
    """Every difference between the spec and the SDC (``sdc_text``, read as ``sdc_file`` in
    ``env``, with what it sources), the config, the sign-off corners (``lib_corners``: corner ->
    Liberty corner name the sign-off reads; ``rc_rules``: rc name -> rules file). Whatever the
    SDC sets that the spec does not state is a difference too."""
    diffs = []

    def want(key, expected, got):
        if isinstance(expected, float) or isinstance(got, float):
            same = (expected is not None and got is not None and not isinstance(expected, bool)
                    and not isinstance(got, bool)
                    and abs(float(expected) - float(got)) < 1e-9)
        else:
            same = expected == got
        if not same:
            diffs.append(f"{key}: spec {expected!r}, got {got!r}")

    s = dict(sdc_values(sdc_text, sdc_file, env))
    s.pop("sources", None)
    take = s.pop
    c, i, o = spec["clock"], spec["inputs"], spec["outputs"]
    clock = [{"clocks": [c["port"]]}]
    want("design (SDC current_design)", spec["design"], take("design", None))
    want("clock.port", c["port"], take("clock.port", None))
    want("clock.name", c["port"], take("clock.name", None))
    want("clock.period_ns", float(c["period_ns"]), take("clock.period_ns", None))
    want("clock.waveform_ns", spec_clock(spec)["waveform_ns"], take("clock.waveform_ns", None))
    want("clock.uncertainty_ns", float(c["uncertainty_ns"]), take("clock.uncertainty_ns", None))
    want("clock.uncertainty (objects)", clock, take("clock.uncertainty_objects", None))
    groups = {k: x for k, x in i.items() if isinstance(x, dict)}
    want("inputs (groups)", sorted(groups),
         sorted({k.split(".")[1] for k in s if k.startswith("inputs.") and k.count(".") == 2}))
    for g, x in groups.items():
        want(f"inputs.{g}.ports", x["ports"], take(f"inputs.{g}.ports", None))
        for kind, edge in (("max", "rise"), ("min", "fall")):
            want(f"inputs.{g}.{kind}_ns", float(x[f"{kind}_ns"]), take(f"inputs.{g}.{kind}_ns", None))
            want(f"inputs.{g}.{kind}_edge", edge, take(f"inputs.{g}.{kind}_edge", None))
            want(f"inputs.{g}.{kind}_clock", c["port"], take(f"inputs.{g}.{kind}_clock", None))
    want("inputs.driving_cell", i["driving_cell"], take("inputs.driving_cell", None))
    want("inputs.driving_pin", i["driving_pin"], take("inputs.driving_pin", None))
    want("inputs.driving (objects)", [{"ports": "all_inputs"}], take("inputs.driving_objects", None))
    out = {k: [take(f"outputs.{m}_{k}", None) for m in ("max", "min")] for k in ("ns", "edge", "clock")}
    want("outputs.delay_ns (max, min)", [float(o["delay_ns"])] * 2, out["ns"])
    want("outputs.delay (edges)", ["rise"] * 2, out["edge"])
    want("outputs.delay (clocks)", [c["port"]] * 2, out["clock"])
    want("outputs.load_pf", float(o["load_pf"]), take("outputs.load_pf", None))
    want("outputs.load (objects)", [{"ports": "all_outputs"}], take("outputs.load_objects", None))
    for k in ("early", "late"):
        want(f"derate.{k}", float(spec["derate"][k]), take(f"derate.{k}", None))
    for k, x in spec["limits"].items():
        want(f"limits.{k}", float(x), take(f"limits.{k}", None))
        want(f"limits.{k} (objects)", [{"design": spec["design"]}],
             take(f"limits.{k}.objects", None))
    for key in ("multicycle_paths", "false_paths", "case_analysis"):
        _paths(spec[key], take(key, None), key, want)
    for k in sorted(s):
        diffs.append(f"{k}: the SDC sets {s[k]!r}, the spec states nothing of it")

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
