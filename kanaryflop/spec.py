"""YAML cell specs: one file per cell family under ``specs/``, loaded into dataclasses.

A spec names the family's function, its drive strengths, supplies, corners and the device pair of
each stack. ``kanaryflop validate`` checks every file and prints nothing but the error when one is
wrong: a spec set either loads whole or not at all.

Fields (lengths in um, supplies in volts)::

    name: or4                     # cell base name, lower-case identifier, unique across files
    function: error_or4           # one of FUNCTIONS
    drives: [X1, X2]              # subset of X1, X2, X4
    supplies: [1.8]               # the first must be 1.8; each within the devices' range
    corners: [tt, ss, ff, sf, fs] # subset of tech.CORNERS
    devices:                      # per stack: its pull-up and pull-down device
      logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
    nfet_l_study: [0.25, 0.5]     # optional: longer nfet L for the reverse-short-channel study
    low_supply: false             # optional: true adds the supplies 0.3 and 0.2 V
    min_nfet_w: 0.42              # optional, >= 0.36
    l: 0.15                       # optional, >= the devices' minimum L
"""
from __future__ import annotations

import difflib
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from kanaryflop.tech import sky130 as tech

FUNCTIONS = ("razor_ff", "razor_ff_reset", "transition_detector_ff", "double_sampling_ff",
             "canary_ff", "sticky_error_latch", "error_or4")
DRIVES = ("X1", "X2", "X4")
PULL_UP = ("pfet_01v8", "pfet_01v8_hvt")
PULL_DOWN = ("nfet_01v8", "nfet_01v8_lvt")
NOMINAL_SUPPLY = 1.8
LOW_SUPPLIES = (0.3, 0.2)   # added by ``low_supply: true`` (the subthreshold study points)

REQUIRED = ("name", "function", "drives", "supplies", "corners", "devices")
OPTIONAL = ("nfet_l_study", "low_supply", "min_nfet_w", "l")
STACK_FIELDS = ("pull_up", "pull_down")

DEFAULT_SPECS = Path(__file__).resolve().parent.parent / "specs"


class SpecError(ValueError):
    """A spec is wrong. The message names the file, the field, the bad value and what is allowed."""


@dataclass(frozen=True)
class DevicePair:
    pull_up: str
    pull_down: str

    @property
    def key(self) -> str:
        """The pair's name in reports, e.g. ``pfet_01v8_hvt/nfet_01v8``."""
        return f"{self.pull_up}/{self.pull_down}"


@dataclass(frozen=True)
class CellSpec:
    name: str
    function: str
    drives: tuple[str, ...]
    supplies: tuple[float, ...]          # includes LOW_SUPPLIES when low_supply is true
    corners: tuple[str, ...]
    devices: dict[str, DevicePair]
    source: Path
    nfet_l_study: tuple[float, ...] = ()
    low_supply: bool = False
    min_nfet_w: float | None = None
    l: float | None = None

    @property
    def pairs(self) -> list[DevicePair]:
        return list(dict.fromkeys(self.devices.values()))


@dataclass(frozen=True)
class Configuration:
    """What the whole spec set asks the characteriser for."""
    cells: tuple[CellSpec, ...]
    supplies: tuple[float, ...]
    corners: tuple[str, ...]
    pairs: tuple[DevicePair, ...]
    nfet_l_study: tuple[float, ...] = ()
    l_study_devices: tuple[str, ...] = ()
    pair_supplies: dict[str, tuple[float, ...]] = field(default_factory=dict)  # pair key -> V

    @property
    def devices(self) -> tuple[str, ...]:
        out: dict[str, None] = {}
        for p in self.pairs:
            out[p.pull_down] = None
            out[p.pull_up] = None
        return tuple(out)


# --- helpers ----------------------------------------------------------------------------------
def _fail(path: Path, fieldname: str | None, msg: str) -> SpecError:
    where = f"{path}: field '{fieldname}'" if fieldname else f"{path}"
    return SpecError(f"{where}: {msg}")


def _suggest(word: str, choices) -> str:
    choices = list(choices)
    lower = {c.lower(): c for c in choices}
    close = difflib.get_close_matches(str(word).lower(), list(lower), n=1, cutoff=0.6)
    return f" (did you mean '{lower[close[0]]}'?)" if close else ""


def _choice(path, fieldname, value, allowed, what):
    if not isinstance(value, str):
        raise _fail(path, fieldname, f"expected a string, got {type(value).__name__} {value!r}; "
                                     f"allowed: {', '.join(allowed)}")
    if value not in allowed:
        raise _fail(path, fieldname, f"unknown {what} '{value}'{_suggest(value, allowed)}; "
                                     f"allowed: {', '.join(allowed)}")
    return value


def _list(path, fieldname, value):
    if not isinstance(value, list):
        raise _fail(path, fieldname, f"expected a list, got {type(value).__name__} {value!r}")
    if not value:
        raise _fail(path, fieldname, "expected a non-empty list, got []")
    return value


def _number(path, fieldname, value, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise _fail(path, fieldname, f"expected a number in {unit}, got "
                                     f"{type(value).__name__} {value!r}")
    return float(value)


def _subset(path, fieldname, value, allowed, what):
    items = _list(path, fieldname, value)
    out = []
    for v in items:
        _choice(path, fieldname, v, allowed, what)
        if v in out:
            raise _fail(path, fieldname, f"duplicate {what} '{v}'")
        out.append(v)
    return tuple(out)


def _check_keys(path, data: dict, required, optional, context=""):
    allowed = (*required, *optional)
    unknown = [k for k in data if k not in allowed]
    for k in unknown:
        hint = _suggest(k, allowed)
        raise _fail(path, f"{context}{k}", f"unknown field{hint}; allowed fields: "
                                           f"{', '.join(allowed)}")
    for k in required:
        if k not in data:
            raise _fail(path, f"{context}{k}", "missing required field")


# --- loading ----------------------------------------------------------------------------------
def load_spec(path: str | Path) -> CellSpec:
    """Read and check one spec file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise SpecError(f"{path}: cannot read: {e.strerror}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        problem = getattr(e, "problem", None) or str(e).splitlines()[0]
        raise SpecError(f"{path}: malformed YAML{where}: {problem}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping of fields at the top level, got "
                        f"{type(data).__name__}")
    _check_keys(path, data, REQUIRED, OPTIONAL)

    name = data["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise _fail(path, "name", f"bad cell name {name!r}; allowed: a lower-case identifier "
                                  "([a-z][a-z0-9_]*)")
    function = _choice(path, "function", data["function"], FUNCTIONS, "function")
    drives = _subset(path, "drives", data["drives"], DRIVES, "drive")
    corners = _subset(path, "corners", data["corners"], tech.CORNERS, "corner")

    # devices: stack name -> {pull_up, pull_down}
    devs = data["devices"]
    if not isinstance(devs, dict) or not devs:
        raise _fail(path, "devices", f"expected a mapping of stack name to "
                                     f"{{pull_up, pull_down}}, got {devs!r}")
    devices: dict[str, DevicePair] = {}
    for stack, pair in devs.items():
        ctx = f"devices.{stack}"
        if not isinstance(stack, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", stack):
            raise _fail(path, ctx, "bad stack name; allowed: a lower-case identifier")
        if not isinstance(pair, dict):
            raise _fail(path, ctx, f"expected a mapping with pull_up and pull_down, got {pair!r}")
        _check_keys(path, pair, STACK_FIELDS, (), context=ctx + ".")
        devices[stack] = DevicePair(
            _choice(path, ctx + ".pull_up", pair["pull_up"], PULL_UP, "pull-up device"),
            _choice(path, ctx + ".pull_down", pair["pull_down"], PULL_DOWN, "pull-down device"))
    used = {d for p in devices.values() for d in (p.pull_up, p.pull_down)}
    lo = max(tech.DEVICES[d][3][0] for d in used)
    hi = min(tech.DEVICES[d][3][1] for d in used)
    l_min = max(tech.DEVICES[d][1] for d in used) / 1000
    nfets = sorted({p.pull_down for p in devices.values()})
    nl_min = max(tech.DEVICES[d][1] for d in nfets) / 1000

    low_supply = data.get("low_supply", False)
    if not isinstance(low_supply, bool):
        raise _fail(path, "low_supply", f"expected true or false, got "
                                        f"{type(low_supply).__name__} {low_supply!r}")
    supplies = []
    for v in _list(path, "supplies", data["supplies"]):
        v = _number(path, "supplies", v, "volts")
        if not lo < v <= hi:
            raise _fail(path, "supplies", f"supply {v:g} V is outside the range of the devices "
                                          f"({', '.join(sorted(used))}): allowed {lo:g} < V <= "
                                          f"{hi:g}")
        if v in supplies:
            raise _fail(path, "supplies", f"duplicate supply {v:g} V")
        supplies.append(v)
    if supplies[0] != NOMINAL_SUPPLY:
        raise _fail(path, "supplies", f"the first supply is {supplies[0]:g} V; the first must "
                                      f"be the nominal {NOMINAL_SUPPLY:g} V")
    if low_supply:
        supplies += [v for v in LOW_SUPPLIES if v not in supplies]

    study = []
    if "nfet_l_study" in data:
        for v in _list(path, "nfet_l_study", data["nfet_l_study"]):
            v = _number(path, "nfet_l_study", v, "um")
            if v <= nl_min:
                raise _fail(path, "nfet_l_study", f"L {v:g} um is not longer than the nfet "
                                                  f"minimum; allowed: L > {nl_min:g} um")
            if v in study:
                raise _fail(path, "nfet_l_study", f"duplicate L {v:g} um")
            study.append(v)

    min_nfet_w = None
    if "min_nfet_w" in data:
        min_nfet_w = _number(path, "min_nfet_w", data["min_nfet_w"], "um")
        floor = tech.MIN_NFET_W / 1000
        if min_nfet_w < floor:
            raise _fail(path, "min_nfet_w", f"nfet width {min_nfet_w:g} um is below the "
                                            f"library minimum; allowed: >= {floor:g} um")
    l = None
    if "l" in data:
        l = _number(path, "l", data["l"], "um")
        if l < l_min:
            raise _fail(path, "l", f"L {l:g} um is below the device minimum; allowed: "
                                   f">= {l_min:g} um")

    return CellSpec(name=name, function=function, drives=drives, supplies=tuple(supplies),
                    corners=corners, devices=devices, source=path, nfet_l_study=tuple(study),
                    low_supply=low_supply, min_nfet_w=min_nfet_w, l=l)


def spec_files(paths=None) -> list[Path]:
    """The YAML files named, or found in the directories named (default: specs/)."""
    paths = [Path(p) for p in (paths or [DEFAULT_SPECS])]
    files: list[Path] = []
    for p in paths:
        if p.is_dir():
            files += sorted([*p.glob("*.yaml"), *p.glob("*.yml")])
        elif p.exists():
            files.append(p)
        else:
            raise SpecError(f"{p}: no such file or directory")
    if not files:
        raise SpecError(f"{', '.join(map(str, paths))}: no spec files (*.yaml) found")
    return files


def load_specs(paths=None) -> list[CellSpec]:
    """Load every spec; raise SpecError on the first bad one or on a duplicate cell name."""
    specs: list[CellSpec] = []
    seen: dict[str, Path] = {}
    for f in spec_files(paths):
        s = load_spec(f)
        if s.name in seen:
            raise _fail(f, "name", f"duplicate cell name '{s.name}', already defined in "
                                   f"{seen[s.name]}; allowed: a name unique across spec files")
        seen[s.name] = f
        specs.append(s)
    return specs


def configuration(specs: list[CellSpec]) -> Configuration:
    """Union of what the specs ask for: supplies (1.8 first), corners, device pairs, L study."""
    supplies: dict[float, None] = {}
    corners: set[str] = set()
    pairs: dict[DevicePair, None] = {}
    study: set[float] = set()
    study_devs: dict[str, None] = {}
    pair_sup: dict[str, dict[float, None]] = {}
    for s in specs:
        for p in s.pairs:
            pair_sup.setdefault(p.key, {}).update(dict.fromkeys(s.supplies))
        supplies.update(dict.fromkeys(s.supplies))
        corners.update(s.corners)
        pairs.update(dict.fromkeys(s.pairs))
        if s.nfet_l_study:
            study.update(s.nfet_l_study)
            study_devs.update(dict.fromkeys(p.pull_down for p in s.pairs))
    # the kit's own pair is always measured, so the library's choice is compared with it
    pairs.setdefault(KIT_PAIR, None)
    pair_sup.setdefault(KIT_PAIR.key, {NOMINAL_SUPPLY: None})
    return Configuration(
        cells=tuple(specs),
        supplies=tuple(sorted(supplies, key=lambda v: (v != NOMINAL_SUPPLY, -v))),
        corners=tuple(c for c in tech.CORNERS if c in corners),
        pairs=tuple(pairs), nfet_l_study=tuple(sorted(study)),
        l_study_devices=tuple(study_devs),
        pair_supplies={k: tuple(v) for k, v in pair_sup.items()})


KIT_PAIR = DevicePair("pfet_01v8_hvt", "nfet_01v8")   # sky130_fd_sc_hd's pairing


# --- CLI --------------------------------------------------------------------------------------
def add_arguments(parser) -> None:
    parser.add_argument("paths", nargs="*", help="spec files or directories (default: specs/)")


def run(args) -> int:
    try:
        specs = load_specs(args.paths or None)
        cfg = configuration(specs)
    except SpecError as e:
        print(f"kanaryflop validate: error: {e}", file=sys.stderr)
        return 1
    lines = [f"{s.source.name}: {s.name} ({s.function}) drives {','.join(s.drives)} supplies "
             f"{','.join(f'{v:g}' for v in s.supplies)} corners {','.join(s.corners)}"
             for s in specs]
    lines.append(f"{len(specs)} specs valid; supplies {', '.join(f'{v:g}' for v in cfg.supplies)}"
                 f" V; device pairs {', '.join(p.key for p in cfg.pairs)}")
    print("\n".join(lines))
    return 0
