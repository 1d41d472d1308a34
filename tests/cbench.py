"""The independent constraint bench (issue 31: "The Liberty's constraints tell the truth").

A judge of the setup/hold/min_pulse_width/recovery/removal values that lib/kanaryflop__*.lib state
for the Razor flip-flops (kanaryflop__razor_1/_2/_4: CLK, D, Q, ERR) and the sticky error latch
(kanaryflop__errlatch_1: E, CLR_B, ERR). It shares no deck-writing, stimulus or measurement code
with kanaryflop/libchar: it reads the R+C extracted netlist itself, writes its own deck, drives
one interactive ngspice per (cell, corner) (``ngspice -p``: the model library parsed once, each
evaluation ``alter``s the PWL sources, runs ``tran``, writes the waveforms with ``wrdata`` and
``destroy``s the plot) and measures the waveforms in Python (numpy). From the project it uses
only kanaryflop.tech.sky130 (kit paths, corner supplies and temperatures, ``spiceinit``),
kanaryflop.views.liberty.parse (to read the Liberty) and kanaryflop.libchar.run.extracted (the
path of a cell's R+C netlist).

The criteria, the hidden states and the verdict are stated in README.md, section "The
independent constraint bench"; the code below follows it. Times are ns, voltages V.

Command line (writes <out>.md and <out>.json)::

    python tests/cbench.py --cells kanaryflop__razor_1 --corners tt --points first --jobs 4
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:       # run as a script from anywhere
    sys.path.insert(0, str(ROOT))

from kanaryflop.tech import sky130 as tech  # noqa: E402
from kanaryflop.paths import report_command, report_path, report_text  # noqa: E402
from kanaryflop.views.liberty import parse as parse_liberty  # noqa: E402

RUN_DIR = ROOT / "build" / "cbench"
LIB_DIR = ROOT / "lib"
LIB_NAMES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
RAZORS = ("kanaryflop__razor_1", "kanaryflop__razor_2", "kanaryflop__razor_4")
ERRLATCH = "kanaryflop__errlatch_1"
CELLS = RAZORS + (ERRLATCH,)

# --- the criteria's numbers -------------------------------------------------------------------
RAMP_PER_SLEW = 1 / 0.6     # a Liberty slew (20-80 %) is a linear 0-100 % ramp of slew / 0.6
LOAD_F = 0.5e-15            # F on every output: the Liberty's constraint load, 0.0005 pF
PUSHOUT = 0.10              # a delay at most 10 % longer than the reference's
BAND = 0.10                 # "at" a rail: within 10 % of VDD; a glitch: above 10 % of VDD
# ns: one search step of the characteriser, what it states beyond a boundary at most: its final
# bracket (1 ps) and its guard (3 ps) beyond the bracket's passing end (5 ps, a 3 ps bracket and
# a 2 ps guard, before issue 31's last characterisation) (the Liberty's 4th-digit rounding is added per value). Written here, not
# imported: the bench shares no code with it.
STEP = 0.004
RESOLUTION = 0.001          # ns: each state's boundary is bisected to this
WIDEN = 0.02                # ns: the first step when L does not bracket a boundary (doubles)
PW_FLOOR = 0.001            # ns: the narrowest pulse searched
PW_CAP = 5.0                # ns: the widest pulse searched
SPAN = 2.0                  # ns: how far below L an offset search looks at most

# --- the stimulus's time axis (ns) ------------------------------------------------------------
PREP_RAMP = 0.02            # 0-100 % ramp of every preparation edge
FAR = 1.0                   # "far": a reference event's ramp ends this long before the other's
GAP = 0.05                  # a check's first event starts this long after the preparation's end
T0 = 0.1                    # the first preparation edge (50 %)
# a corner's time scale: preparation spacing, settling windows (ss about twice tt's delays)
SCALE = {"tt": 1.0, "ss": 2.0, "ff": 0.8}
PREP = 0.4                  # x scale: spacing of the preparation's edges (> CLK->Q: see README)
HOLDGAP = 0.3               # x scale: a D change starts this long after the edge before it
SETUPGAP = 0.4              # x scale: a CLK edge starts this long after the D change it captures
QSETTLE = 1.0               # x scale: after CLK rises, Q and the shadow settle before CLK falls
                            # or D changes again (tt CLK->Q ~0.3 ns, ss ~0.6 ns at 0.01 ns slews)
SETTLE = 0.8                # x scale: observed after the last event's ramp ends
TCLEAR = 1.0                # x scale: ERR must be clear this long after a low pulse's rise
# The history before the check, a hidden state of its own (every state is run after both): in the
# "short" one the check follows its preparation as soon as it can (above); in the "long" one
# every node has had LONG_WAIT more to settle: the check's events start LONG_WAIT later, a
# falling-edge check's high phase (and a low pulse's) is LONG_WAIT longer, the latch is held
# cleared with E high LONG_WAIT longer. Measured before it was added (razor_1 tt, D falling):
# setup_falling needs 131.9 / 132.5 / 133.1 ps after a 0.6 / 1.0 / 2.5 ns high phase, and
# hold_falling passes from -75.7 / -76.5 / -76.8 ps after 1 / 2.5 / 5 ns: the worst of a check is
# not always after the shortest history.
HISTORIES = ("short", "long")
LONG_WAIT = 5.0             # ns, at every corner


TMAX = "2p"                 # ngspice's largest time step


class BenchError(RuntimeError):
    """The bench could not judge: a missing tool, file or table, an unparsed line, an ngspice
    error, a run without a measurement, a preparation that did not reach its state."""


# --- numbers ----------------------------------------------------------------------------------

def ramp(slew: float) -> float:
    return slew * RAMP_PER_SLEW


def quantum(x: float) -> float:
    """The rounding quantum of a value written at 4 significant digits."""
    if x == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(x))) - 3)


def tolerance(q: float) -> float:
    """One search step of the characteriser: 4 ps (its 1 ps bracket and 3 ps guard) + L's
    rounding quantum."""
    return STEP + q


# --- the Liberty ------------------------------------------------------------------------------

@dataclass
class Table:
    index_1: list[float]
    index_2: list[float] | None
    values: list            # [i1][i2] or [i1]

    def value(self, s1: float, s2: float | None = None) -> tuple[float, float]:
        """(interpolated value, its rounding quantum): bilinear in the table as an STA tool
        reads it (linear for a 1-D table); the quantum is the largest of the values used."""
        def seg(axis, x):
            if not axis[0] - 1e-12 <= x <= axis[-1] + 1e-12:
                raise BenchError(f"slew {x} outside the table's axis {axis}")
            if len(axis) == 1:
                return 0, 0, 0.0
            k = min(max(int(np.searchsorted(axis, x, side="right")) - 1, 0), len(axis) - 2)
            return k, k + 1, (x - axis[k]) / (axis[k + 1] - axis[k])
        i0, i1, a = seg(self.index_1, s1)
        if self.index_2 is None:
            if s2 is not None:
                raise BenchError("a 1-D table asked at two slews")
            v = [self.values[i0], self.values[i1]]
            used = v if a not in (0.0, 1.0) else [v[int(a)]]
            return v[0] + a * (v[1] - v[0]), max(quantum(x) for x in used)
        if s2 is None:
            raise BenchError("a 2-D table asked at one slew")
        j0, j1, b = seg(self.index_2, s2)
        v00, v01 = self.values[i0][j0], self.values[i0][j1]
        v10, v11 = self.values[i1][j0], self.values[i1][j1]
        val = (1 - a) * ((1 - b) * v00 + b * v01) + a * ((1 - b) * v10 + b * v11)
        used = [x for x, w in ((v00, (1 - a) * (1 - b)), (v01, (1 - a) * b),
                               (v10, a * (1 - b)), (v11, a * b)) if w > 0]
        return val, max(quantum(x) for x in used)


def _floats(s: str) -> list[float]:
    out = []
    for x in s.replace("\\", "").split(","):
        if x.strip():
            try:
                out.append(float(x))
            except ValueError as e:
                raise BenchError(f"Liberty: not a number {x!r}") from e
    return out


@dataclass
class LibCell:
    name: str
    pins: dict[str, str]                           # pin -> direction
    tables: dict[tuple, Table]                     # (pin, related, timing_type, table) -> Table


def read_liberty(text: str) -> dict[str, LibCell]:
    """Every cell's pin directions and constraint tables (setup/hold/recovery/removal/
    min_pulse_width), from kanaryflop.views.liberty.parse."""
    top = parse_liberty(text)
    out = {}
    for cell in top.find("cell"):
        pins, tables = {}, {}
        for pin in cell.find("pin"):
            name = pin.args[0]
            pins[name] = pin.attrs.get("direction", "").strip('"')
            for t in pin.find("timing"):
                tt = t.attrs.get("timing_type", "").strip('"')
                if not (tt.startswith(("setup", "hold", "recovery", "removal"))
                        or tt == "min_pulse_width"):
                    continue
                rel = t.attrs.get("related_pin", "").strip('"')
                for g in t.groups:
                    if g.kind not in ("rise_constraint", "fall_constraint"):
                        continue
                    try:
                        i1 = _floats(g.complex["index_1"][0][0])
                        i2 = _floats(g.complex["index_2"][0][0]) if "index_2" in g.complex \
                            else None
                        rows = [_floats(r) for r in g.complex["values"][0]]
                    except KeyError as e:
                        raise BenchError(f"{cell.args[0]} {name} {tt} {g.kind}: no {e}") from e
                    if i2 is None:
                        vals = [x for r in rows for x in r]
                        if len(vals) != len(i1):
                            raise BenchError(f"{cell.args[0]} {name} {tt} {g.kind}: "
                                             f"{len(vals)} values for {len(i1)} slews")
                    else:
                        vals = rows
                        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                            raise BenchError(f"{cell.args[0]} {name} {tt} {g.kind}: "
                                             "table shape does not match its axes")
                    tables[(name, rel, tt, g.kind)] = Table(i1, i2, vals)
        out[cell.args[0]] = LibCell(cell.args[0], pins, tables)
    return out


def liberty_path(corner: str, lib_dir: Path = LIB_DIR) -> Path:
    return Path(lib_dir) / f"kanaryflop__{LIB_NAMES[corner]}.lib"


_LIB_CACHE: dict[tuple, dict] = {}


def load_liberty(corner: str, lib_dir: Path = LIB_DIR) -> dict[str, LibCell]:
    p = liberty_path(corner, lib_dir)
    if not p.exists():
        raise BenchError(f"{p}: no such Liberty")
    text = p.read_text()
    key = (str(p), hash(text))
    if key not in _LIB_CACHE:
        _LIB_CACHE[key] = read_liberty(text)
    return _LIB_CACHE[key]


# --- the checks: which Liberty table is which experiment ----------------------------------------

# (pin, related, timing_type, table) -> (kind, v): v is the value D moves to (None: no D value)
RAZOR_TABLES = {
    ("D", "CLK", "setup_rising", "rise_constraint"): ("setup_rising", 1),
    ("D", "CLK", "setup_rising", "fall_constraint"): ("setup_rising", 0),
    ("D", "CLK", "hold_rising", "rise_constraint"): ("hold_rising", 1),
    ("D", "CLK", "hold_rising", "fall_constraint"): ("hold_rising", 0),
    ("D", "CLK", "setup_falling", "rise_constraint"): ("setup_falling", 1),
    ("D", "CLK", "setup_falling", "fall_constraint"): ("setup_falling", 0),
    ("D", "CLK", "hold_falling", "rise_constraint"): ("hold_falling", 1),
    ("D", "CLK", "hold_falling", "fall_constraint"): ("hold_falling", 0),
    ("CLK", "CLK", "min_pulse_width", "rise_constraint"): ("mpw_high", None),
    ("CLK", "CLK", "min_pulse_width", "fall_constraint"): ("mpw_low", None),
}
LATCH_TABLES = {
    ("E", "E", "min_pulse_width", "rise_constraint"): ("set_pulse", None),
    ("CLR_B", "CLR_B", "min_pulse_width", "fall_constraint"): ("clear_pulse", None),
    ("CLR_B", "E", "recovery_falling", "rise_constraint"): ("recovery", None),
    ("CLR_B", "E", "removal_falling", "rise_constraint"): ("removal", None),
}
PUSHOUT_KINDS = {"setup_rising", "hold_rising", "setup_falling", "recovery"}
PULSE_KINDS = {"mpw_high", "mpw_low", "set_pulse", "clear_pulse"}


def family(pins) -> str:
    p = set(pins)
    if p == {"CLK", "D", "Q", "ERR"}:
        return "razor"
    if p == {"E", "CLR_B", "ERR"}:
        return "errlatch"
    raise BenchError(f"no bench for a cell with pins {sorted(p)}")


def tables_of(fam: str) -> dict:
    return RAZOR_TABLES if fam == "razor" else LATCH_TABLES


def _stored(kind: str) -> list[tuple]:
    if kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        return [(q, s) for q in (0, 1) for s in (0, 1)]
    if kind in ("mpw_high", "mpw_low"):
        return [(q, s, d) for q in (0, 1) for s in (0, 1) for d in (0, 1)]
    if kind == "set_pulse":
        return [(0,)]          # a set latch cannot show E's pulse
    if kind == "clear_pulse":
        return [(1,)]          # a clear latch cannot show CLR_B's pulse
    return [(0,), (1,)]        # recovery / removal: ERR before the clear that holds it


def states_of(kind: str) -> list[tuple]:
    """The hidden states of a check, each after each history (:data:`HISTORIES`, the last
    element). Razor D checks: (Q_prev, S_prev, h); Razor pulse widths: (Q_prev, S_prev, D, h);
    the error latch: (ERR_prev, h) where the check can observe it."""
    return [st + (h,) for h in HISTORIES for st in _stored(kind)]


def check_histories(histories) -> None:
    """Some of :data:`HISTORIES`, at least one; else raise."""
    if not histories or any(h not in HISTORIES for h in histories):
        raise BenchError(f"histories: some of {HISTORIES}, not {histories}")


def state_label(kind: str, st: tuple) -> str:
    """Q1S0, Q0S1D1, ERR0 after the short history; with "/long" after the long one."""
    *v, h = st
    if h not in HISTORIES:
        raise BenchError(f"state {st}: its last element is the history, one of {HISTORIES}")
    if len(v) == 1:
        s = f"ERR{v[0]}"
    else:
        s = f"Q{v[0]}S{v[1]}" + (f"D{v[2]}" if len(v) == 3 else "")
    return s + ("" if h == HISTORIES[0] else f"/{h}")


@dataclass(frozen=True)
class Entry:
    """One checked Liberty entry: a table of one cell at one corner at one slew point."""
    cell: str
    corner: str
    pin: str
    related: str
    timing_type: str
    table: str
    s1: float               # index_1: the related pin's slew (pulse width: the pin's own)
    s2: float | None        # index_2: the constrained pin's slew

    @property
    def key(self) -> tuple:
        return (self.pin, self.related, self.timing_type, self.table)

    @property
    def kind(self) -> str:
        fam = "razor" if self.cell in RAZORS or "razor" in self.cell else "errlatch"
        return tables_of(fam)[self.key][0]

    @property
    def v(self):
        fam = "razor" if self.cell in RAZORS or "razor" in self.cell else "errlatch"
        return tables_of(fam)[self.key][1]

    @property
    def name(self) -> str:
        sl = f"{self.s1:g}" + ("" if self.s2 is None else f"/{self.s2:g}")
        return (f"{self.cell.replace('kanaryflop__', '')} {self.corner} {self.pin}<-{self.related}"
                f" {self.timing_type} {self.table.split('_')[0]} @{sl}")


def liberty_value(lib: dict[str, LibCell], e: Entry) -> tuple[float, float]:
    """(L, its rounding quantum) of an entry; a missing cell or table raises."""
    if e.cell not in lib:
        raise BenchError(f"{e.cell}: not in the Liberty")
    t = lib[e.cell].tables.get(e.key)
    if t is None:
        raise BenchError(f"{e.name}: no such table in the Liberty")
    return t.value(e.s1, e.s2)


def entries(lib: dict[str, LibCell], cell: str, corner: str, points: str) -> list[Entry]:
    """The entries of every constraint table of a cell: ``first`` (the table's first point),
    ``all`` (every point) or ``off`` (one off-grid point: the midpoints of the first two
    slews of each axis). A constraint table the bench has no experiment for raises."""
    if cell not in lib:
        raise BenchError(f"{cell}: not in the {corner} Liberty")
    c = lib[cell]
    known = tables_of(family(c.pins))
    out = []
    for key, t in c.tables.items():
        if key not in known:
            raise BenchError(f"{cell}: no experiment for the constraint table {key}")
        if points == "first":
            pts = [(t.index_1[0], t.index_2[0] if t.index_2 else None)]
        elif points == "all":
            pts = [(a, b) for a in t.index_1 for b in (t.index_2 or [None])]
        elif points == "off":
            mid = lambda ax: round((ax[0] + ax[1]) / 2, 6) if len(ax) > 1 else ax[0]  # noqa
            pts = [(mid(t.index_1), mid(t.index_2) if t.index_2 else None)]
        else:
            raise BenchError(f"points: first, all or off, not {points!r}")
        for a, b in pts:
            out.append(Entry(cell, corner, *key, a, b))
    missing = [k for k in known if k not in c.tables]
    if missing:
        raise BenchError(f"{cell} {corner}: the Liberty has no table {missing}")
    return out


# --- the netlist and the deck -------------------------------------------------------------------

@dataclass
class Netlist:
    name: str
    ports: list[str]
    text: str


_FLOATING = re.compile(r"\s*\*\*FLOATING\s*$")


def read_netlist(path: Path) -> Netlist:
    """The .subckt of an R+C extracted netlist: its port order from its .subckt line (with any
    '+' continuation), Magic's trailing '**FLOATING' remarks stripped."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no such netlist")
    lines = [_FLOATING.sub("", ln.rstrip("\n")) for ln in path.read_text().splitlines()]
    start = [k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt")]
    if len(start) != 1:
        raise BenchError(f"{path}: {len(start)} .subckt lines, expected one")
    k = start[0]
    head = lines[k].split()[1:]
    j = k + 1
    while j < len(lines) and lines[j].startswith("+"):
        head += lines[j][1:].split()
        j += 1
    end = [n for n in range(k, len(lines)) if lines[n].lower().startswith(".ends")]
    if not end:
        raise BenchError(f"{path}: no .ends")
    body = lines[k:end[0] + 1]
    if any("**" in ln for ln in body):
        raise BenchError(f"{path}: an unexpected '**' remark left in the netlist")
    name, ports = head[0], [p for p in head[1:] if "=" not in p]
    return Netlist(name, ports, "\n".join(body))


def node(pin: str) -> str:
    return {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}.get(
        pin, f"n_{pin.lower()}")


def deck_text(net: Netlist, corner: str, inputs: list[str], outputs: list[str]) -> str:
    """The deck of one session: the kit's full model library at the corner, the cell with VPB
    on VPWR and VNB on VGND, a PWL source per input (set by ``alter`` before each run) and
    0.5 fF on every output."""
    vdd = tech.CORNER_VDD[corner]
    missing = [p for p in inputs + outputs + ["VPWR", "VGND", "VPB", "VNB"] if p not in net.ports]
    if missing:
        raise BenchError(f"{net.name}: ports {missing} not on its .subckt line {net.ports}")
    lines = [f"* cbench: {net.name} at {corner}",
             f'.lib "{tech.NGSPICE_LIB}" {corner}',
             f".temp {tech.CORNER_TEMPS[corner]:g}",
             ".option gmin=1e-15 klu reltol=1e-4",
             net.text,
             f"vpwr vpwr 0 {vdd:g}",
             "vgnd vgnd 0 0",
             "xdut " + " ".join(node(p) for p in net.ports) + f" {net.name}"]
    lines += [f"v{p.lower()} {node(p)} 0 pwl(0 0 1e-9 0)" for p in inputs]
    lines += [f"c{p.lower()} {node(p)} 0 {LOAD_F:g}" for p in outputs]
    lines += [".end", ""]
    return "\n".join(lines)


# --- the session ----------------------------------------------------------------------------

@dataclass
class Wave:
    t: np.ndarray                       # ns
    v: dict[str, np.ndarray]            # pin -> volts

    def __getitem__(self, pin):
        return self.v[pin]


_NGSPICE_BAD = re.compile(r"error|abort|too small|singular|fatal|cannot|not found|"
                          r"unknown|no such", re.I)


def check_output(out: str, what: str) -> None:
    """An ngspice output that reports an error raises."""
    bad = [ln for ln in out.splitlines() if _NGSPICE_BAD.search(ln)]
    if bad:
        raise BenchError(f"ngspice {what}: " + " | ".join(bad[:5]))


def read_wrdata(path: Path, names: list[str], t_end: float) -> Wave:
    """ngspice's wrdata file of ``names`` (time, value pairs): every line must parse, the
    time columns agree and the run reach ``t_end`` (ns)."""
    if not path.exists():
        raise BenchError(f"{path}: the run wrote no waveform")
    rows = []
    n = 2 * len(names)
    for k, ln in enumerate(path.read_text().splitlines()):
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != n:
            raise BenchError(f"{path}:{k + 1}: {len(parts)} columns, expected {n}: {ln[:80]!r}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError as e:
            raise BenchError(f"{path}:{k + 1}: unparsed line {ln[:80]!r}") from e
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} time points")
    a = np.array(rows)
    t = a[:, 0]
    for j in range(1, len(names)):
        if not np.array_equal(a[:, 2 * j], t):
            raise BenchError(f"{path}: time columns differ")
    if np.any(np.diff(t) <= 0):
        raise BenchError(f"{path}: time not increasing")
    if abs(t[-1] * 1e9 - t_end) > 1e-6:
        raise BenchError(f"{path}: the run ended at {t[-1] * 1e9:.6g} ns, not {t_end:.6g}")
    return Wave(t * 1e9, {nm: a[:, 2 * j + 1] for j, nm in enumerate(names)})


def _fmt(x: float) -> str:
    return f"{x:.10g}"


class Session:
    """One interactive ngspice (``ngspice -p``) with one cell loaded at one corner; each
    :meth:`run` alters the PWL sources, runs ``tran 1p <end> 0 2p``, writes the waveforms and
    destroys the plot. Runs are cached by their stimulus."""

    LOAD_TIMEOUT = 600.0
    RUN_TIMEOUT = 900.0

    def __init__(self, cell: str, corner: str, workdir: Path, netlist: Path | None = None,
                 lib: dict[str, LibCell] | None = None):
        self.cell, self.corner = cell, corner
        self.vdd = tech.CORNER_VDD[corner]
        self.dir = tech.spiceinit(Path(workdir))
        lib = lib or load_liberty(corner)
        if cell not in lib:
            raise BenchError(f"{cell}: not in the Liberty")
        pins = lib[cell].pins
        self.inputs = sorted(p for p, d in pins.items() if d == "input")
        self.outputs = sorted(p for p, d in pins.items() if d == "output")
        self.family = family(pins)
        if netlist is None:
            from kanaryflop.libchar.run import extracted
            netlist = extracted(cell)
        self.net = read_netlist(netlist)
        if self.net.name != cell:
            raise BenchError(f"{netlist}: .subckt {self.net.name}, expected {cell}")
        self.deck = self.dir / f"{cell}_{corner}.spice"
        self.deck.write_text(deck_text(self.net, corner, self.inputs, self.outputs))
        self.names = self.inputs + self.outputs
        self.cache: dict = {}
        self.runs, self.seconds = 0, 0.0
        self.k = 0
        self.log = open(self.dir / f"{cell}_{corner}.log", "a")
        t0 = time.time()
        self.p = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.dir, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT,
                                  env={"OMP_NUM_THREADS": "1",
                                       "PATH": os.environ.get("PATH", "/usr/bin:/bin")})
        self.q: queue.Queue = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        out = self._command([], self.LOAD_TIMEOUT)
        check_output(out, f"loading {self.deck}")
        self.load_seconds = time.time() - t0

    def _read(self):
        for ln in self.p.stdout:
            self.q.put(ln)
        self.q.put(None)

    def _command(self, lines: list[str], timeout: float) -> str:
        self.k += 1
        mark = f"CBENCH_MARK_{self.k}"
        text = "".join(ln + "\n" for ln in lines) + f"echo {mark}\n"
        self.log.write(text)
        try:
            self.p.stdin.write(text)
            self.p.stdin.flush()
        except OSError as e:
            raise BenchError(f"ngspice session {self.deck}: {e}") from e
        out = []
        end = time.time() + timeout
        while True:
            try:
                ln = self.q.get(timeout=max(0.1, end - time.time()))
            except queue.Empty:
                self.close()
                raise BenchError(f"ngspice session {self.deck}: no answer in {timeout} s")
            if ln is None:
                self.log.write("".join(out))
                raise BenchError(f"ngspice session {self.deck} ended: "
                                 + "".join(out[-5:]).strip())
            if ln.strip() == mark:
                break
            out.append(ln)
        s = "".join(out)
        self.log.write(s)
        self.log.flush()
        return s

    def run(self, waves: dict[str, list[tuple[float, float]]], t_end: float) -> Wave:
        """Simulate the PWL ``waves`` (pin -> [(ns, V)], every input) to ``t_end`` ns."""
        if set(waves) != set(self.inputs):
            raise BenchError(f"stimulus for {sorted(waves)}, inputs are {self.inputs}")
        key = (tuple((p, tuple((round(t, 9), round(v, 9)) for t, v in waves[p]))
                     for p in self.inputs), round(t_end, 9))
        if key in self.cache:
            return self.cache[key]
        out_file = self.dir / "wave.txt"
        out_file.unlink(missing_ok=True)
        cmds = []
        for p in self.inputs:
            pts = waves[p]
            if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])) or pts[0][0] != 0:
                raise BenchError(f"PWL of {p} not increasing from 0: {pts}")
            vec = " ".join(f"{_fmt(t * 1e-9)} {_fmt(v)}" for t, v in pts)
            cmds.append(f"alter @v{p.lower()}[pwl] = [ {vec} ]")
        cmds.append(f"tran 1p {_fmt(t_end * 1e-9)} 0 {TMAX}")
        cmds.append(f"wrdata {out_file.name} " + " ".join(f"v({node(p)})" for p in self.names))
        cmds.append("destroy all")
        t0 = time.time()
        out = self._command(cmds, self.RUN_TIMEOUT)
        dt = time.time() - t0
        check_output(out, f"run {self.runs + 1} of {self.deck}")
        if "No. of Data Rows" not in out:
            raise BenchError(f"{self.deck}: the transient reported no data: {out[-300:]!r}")
        w = read_wrdata(out_file, self.names, t_end)
        self.runs += 1
        self.seconds += dt
        self.log.write(f"* run {self.runs}: {t_end:.4g} ns in {dt:.2f} s\n")
        self.cache[key] = w
        return w

    def close(self):
        try:
            if self.p.poll() is None:
                self.p.stdin.write("quit\n")
                self.p.stdin.flush()
                self.p.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.p.kill()
            self.p.wait()
        finally:
            self.log.close() if not self.log.closed else None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


# --- measurement (numpy, on the waveforms) ------------------------------------------------------

def crossings(t, y, level: float, rising: bool, after: float = -np.inf) -> np.ndarray:
    """Times (linearly interpolated) where y crosses ``level`` upwards (rising) or downwards,
    at or after ``after``."""
    s = y - level
    if rising:
        k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        k = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])
    return tc[tc >= after]


def at(t, y, x: float) -> float:
    if not t[0] <= x <= t[-1]:
        raise BenchError(f"no waveform at {x} ns (run {t[0]}..{t[-1]})")
    return float(np.interp(x, t, y))


def window(t, y, t0: float, t1: float | None = None) -> np.ndarray:
    """y over [t0, t1] (the end of the run if None), with the interpolated values at t0, t1."""
    t1 = t[-1] if t1 is None else t1
    m = (t > t0) & (t < t1)
    return np.concatenate([[at(t, y, t0)], y[m], [at(t, y, t1)]])


def stays_near(t, y, t0: float, target: float, band: float) -> bool:
    """y within ``band`` of ``target`` from t0 to the run's end."""
    return bool(np.all(np.abs(window(t, y, t0) - target) <= band))


def never_rises(t, y, t0: float, vdd: float) -> bool:
    """From t0 on, y never rises above 10 % of VDD: it is at most 10 % of VDD, or may only be
    coming down from where it was at t0 (it never climbs more than 10 % of VDD above its lowest
    value since t0), and it ends at most 10 % of VDD."""
    w = window(t, y, t0)
    low = np.minimum.accumulate(w)
    lim = np.maximum(BAND * vdd, low + BAND * vdd)
    return bool(np.all(w <= lim) and w[-1] <= BAND * vdd)


@dataclass
class Delays:
    d50: float      # to the output's last 50 % crossing in its direction
    dfull: float    # to its last crossing into full swing (within 10 % of VDD of the rail)


def transition(t, y, t_from: float, t_edge: float, high: bool, vdd: float) -> Delays | None:
    """The output's move to ``high`` (or low) after t_from: None unless it ends within 10 % of
    VDD of that rail and crosses 50 % and the full-swing level in that direction."""
    target = vdd if high else 0.0
    if abs(y[-1] - target) > BAND * vdd:
        return None
    c50 = crossings(t, y, 0.5 * vdd, high, t_from)
    full = crossings(t, y, (1 - BAND) * vdd if high else BAND * vdd, high, t_from)
    if len(c50) == 0 or len(full) == 0:
        return None
    return Delays(float(c50[-1] - t_edge), float(full[-1] - t_edge))


def pushout_ok(d: Delays, ref: Delays) -> bool:
    return d.d50 <= (1 + PUSHOUT) * ref.d50 and d.dfull <= (1 + PUSHOUT) * ref.dfull


# --- stimuli ------------------------------------------------------------------------------------

class Sig:
    """A PWL waveform built from edges: each edge a linear ramp centred on its 50 % time; a
    ramp may not start before the last one ended."""

    def __init__(self, v0: int):
        self.v = v0
        self.pts: list[tuple[float, float]] = [(0.0, float(v0))]
        self.t = 0.0

    def to(self, t50: float, v: int, rmp: float) -> "Sig":
        if v == self.v:
            return self
        t0, t1 = t50 - rmp / 2, t50 + rmp / 2
        if t0 <= self.t + 1e-6:
            raise BenchError(f"edge at {t50:.4f} ns (ramp {rmp:.4f}) overlaps the previous "
                             f"one (ended {self.t:.4f} ns)")
        self.pts += [(t0, float(self.v)), (t1, float(v))]
        self.v, self.t = v, t1
        return self

    def pulse(self, t50: float, w: float, rmp: float) -> "Sig":
        """A pulse away from the present level and back, 50 %-50 % width w, ramps ``rmp``; a
        pulse no wider than its ramp is a triangle that does not reach the other rail."""
        v0, v1 = self.v, 1 - self.v
        if w > rmp + 1e-6:
            return self.to(t50, v1, rmp).to(t50 + w, v0, rmp)
        t0 = t50 - rmp / 2
        if t0 <= self.t + 1e-6:
            raise BenchError(f"pulse at {t50:.4f} ns overlaps the previous edge")
        peak = min(0.5 + w / (2 * rmp), 1.0)
        self.pts += [(t0, float(v0)), (t50 + w / 2, v0 + (v1 - v0) * peak),
                     (t50 + w + rmp / 2, float(v0))]
        self.t = t50 + w + rmp / 2
        return self

    def volts(self, vdd: float) -> list[tuple[float, float]]:
        return [(t, v * vdd) for t, v in self.pts]


@dataclass
class Outcome:
    ok: bool
    delays: Delays | None = None
    why: str = ""


REF = "reference"       # the offset of a rising-edge check's reference run


class Probe:
    """One entry's experiment in one hidden state: the stimulus at an offset tau (a pulse
    width for min_pulse_width), the judgement of a run, the reference offset (a pushout's), and
    the range an offset may take.

    Time axis (ns; k the corner's scale): the Razor's preparation is CLK rising at T0 with
    D = Q_prev, D moving to S_prev PREP k later, CLK falling PREP k later and D moving to the
    check's start value PREP k after that (its ramp ends at ``prep_end``). The check's events
    follow as soon as the offset allows: a D change starts at least HOLDGAP k after the
    preparation's end, a CLK edge at least SETUPGAP k after the last D change it must capture,
    CLK falls and the D change of a falling-edge check starts at least QSETTLE k after CLK's
    rising ramp ended (Q and the shadow settled); a reference event is FAR (1 ns) from the edge
    it is measured against, ramp end to ramp start. After the long history (the state's last
    element) the check starts LONG_WAIT later and its high phase is LONG_WAIT longer."""

    def __init__(self, entry: Entry, state: tuple, vdd: float):
        self.e, self.st, self.vdd = entry, state, vdd
        self.kind = entry.kind
        self.hist = state[-1]
        if self.hist not in HISTORIES:
            raise BenchError(f"state {state}: no history, one of {HISTORIES}")
        self.wait = LONG_WAIT if self.hist == "long" else 0.0
        self.k = SCALE[entry.corner]
        self.r1 = ramp(entry.s1)                                  # the related pin's ramp
        self.r2 = ramp(entry.s2) if entry.s2 is not None else self.r1
        k = self.k
        self.a = T0
        self.b = self.a + PREP * k
        self.c = self.b + PREP * k
        self.dm = self.c + PREP * k
        self.prep_end = self.dm + PREP_RAMP / 2
        self.start = self.prep_end + self.wait        # the check's events from here on
        far = FAR + self.r1 / 2 + self.r2 / 2
        # the reference offset (None: no pushout criterion; REF: D at its value since the
        # preparation, CLK FAR after, shared by setup_rising and hold_rising)
        self.tau_ref = (REF if self.kind in ("setup_rising", "hold_rising") else far) \
            if self.kind in PUSHOUT_KINDS else None
        if self.kind in PULSE_KINDS:
            self.tau_min, self.tau_max = PW_FLOOR, PW_CAP
        elif self.kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                           "recovery", "removal"):
            self.tau_min, self.tau_max = -(SPAN + 1.0), far
        else:
            raise BenchError(f"no experiment for {self.kind}")

    @property
    def label(self) -> str:
        return state_label(self.kind, self.st)

    def times(self, tau) -> dict[str, float]:
        """The 50 % times of the check's edges at offset tau (REF: the reference run)."""
        k, r1, r2, kind = self.k, self.r1, self.r2, self.kind
        H, S, P, Q = HOLDGAP * k, SETUPGAP * k, self.start, QSETTLE * k + self.wait
        if tau is REF:
            return {"te": P + FAR + r1 / 2}
        if kind == "setup_rising":
            return {"te": P + max(H + tau + r2 / 2, S + r1 / 2)}
        if kind == "hold_rising":
            return {"te": P + max(S + r1 / 2, H - tau + r2 / 2)}
        if kind in ("setup_falling", "hold_falling", "mpw_low"):
            tr = P + S + r1 / 2
            if kind == "setup_falling":
                return {"tr": tr, "tf": max(tr + r1 / 2 + Q + r2 / 2 + tau, tr + r1 + Q)}
            if kind == "hold_falling":
                return {"tr": tr, "tf": max(tr + r1 + Q, tr + r1 / 2 + Q + r2 / 2 - tau)}
            tdv = tr + r1 / 2 + H + PREP_RAMP / 2
            return {"tr": tr, "tdv": tdv,
                    "tl": tdv + PREP_RAMP / 2 + S + self.wait + r1 / 2}
        if kind == "mpw_high":
            return {"tp": P + GAP + FAR + r1 / 2}       # D set FAR before the pulse
        t1 = self.a + PREP_RAMP / 2 + H
        t2 = t1 + PREP * k
        if kind == "set_pulse":
            return {"tp": self.a + PREP_RAMP / 2 + S + self.wait + r1 / 2}
        if kind == "clear_pulse":
            return {"t1": t1, "t2": t2, "tp": t2 + PREP_RAMP / 2 + S + self.wait + r1 / 2}
        held = t2 + PREP_RAMP / 2 + S + self.wait       # CLR_B low, E high, ERR cleared
        if kind == "recovery":
            tf = held + GAP + max(tau + r2 / 2, r1 / 2)
        else:
            tf = held + GAP + max(r1 / 2, -tau + r2 / 2)
        return {"t1": t1, "t2": t2, "held": held, "tf": tf}

    # -- stimulus
    def stimulus(self, tau: float) -> tuple[dict[str, Sig], float]:
        """(pin -> Sig, the run's end) at offset tau."""
        k, r1, r2, kind = self.k, self.r1, self.r2, self.kind
        T = self.times(tau)
        settle = SETTLE * k
        if kind in ("set_pulse", "clear_pulse", "recovery", "removal"):
            return self._latch(tau, T)
        v = self.e.v
        qp, sp = self.st[0], self.st[1]
        clk = Sig(0).to(self.a, 1, PREP_RAMP).to(self.c, 0, PREP_RAMP)
        d = Sig(qp).to(self.b, sp, PREP_RAMP)
        if tau is REF:          # D at the captured value since the preparation, CLK FAR after
            d.to(self.dm, v if kind == "setup_rising" else 1 - v, PREP_RAMP)
            clk.to(T["te"], 1, r1)
            end = T["te"] + r1 / 2 + settle
        elif kind == "setup_rising":
            te = T["te"]
            d.to(self.dm, 1 - v, PREP_RAMP).to(te - tau, v, r2)
            clk.to(te, 1, r1)
            end = te + max(r1 / 2, -tau + r2 / 2) + settle
        elif kind == "hold_rising":
            te = T["te"]
            d.to(self.dm, 1 - v, PREP_RAMP)
            clk.to(te, 1, r1)
            d.to(te + tau, v, r2)
            end = te + max(r1 / 2, tau + r2 / 2) + settle
        elif kind == "setup_falling":
            d.to(self.dm, 1 - v, PREP_RAMP)
            clk.to(T["tr"], 1, r1)
            d.to(T["tf"] - tau, v, r2)
            clk.to(T["tf"], 0, r1)
            end = T["tf"] + max(r1 / 2, -tau + r2 / 2) + settle
        elif kind == "hold_falling":
            d.to(self.dm, 1 - v, PREP_RAMP)
            clk.to(T["tr"], 1, r1).to(T["tf"], 0, r1)
            d.to(T["tf"] + tau, v, r2)
            end = T["tf"] + max(r1 / 2, tau + r2 / 2) + settle
        elif kind == "mpw_high":
            d.to(self.dm, self.st[2], PREP_RAMP)
            clk.pulse(T["tp"], tau, r1)
            end = T["tp"] + tau + r1 / 2 + settle
        elif kind == "mpw_low":
            dv = self.st[2]
            d.to(self.dm, 1 - dv, PREP_RAMP)
            clk.to(T["tr"], 1, r1)
            d.to(T["tdv"], dv, PREP_RAMP)
            clk.pulse(T["tl"], tau, r1)
            end = T["tl"] + tau + r1 / 2 + (TCLEAR + 0.3) * k
        else:
            raise BenchError(kind)
        return {"CLK": clk, "D": d}, end

    def _latch(self, tau, T):
        r1, r2, kind = self.r1, self.r2, self.kind
        settle = SETTLE * self.k
        clr = Sig(0).to(self.a, 1, PREP_RAMP)
        e = Sig(0)
        if kind == "set_pulse":
            e.pulse(T["tp"], tau, r1)
            end = T["tp"] + tau + r1 / 2 + settle
        elif kind == "clear_pulse":
            e.to(T["t1"], 1, PREP_RAMP).to(T["t2"], 0, PREP_RAMP)
            clr.pulse(T["tp"], tau, r1)
            end = T["tp"] + tau + r1 / 2 + settle
        else:
            if self.st[0]:          # set, then cleared while E is high
                e.to(T["t1"], 1, PREP_RAMP)
                clr.to(T["t2"], 0, PREP_RAMP)
            else:                   # cleared, then E rises
                clr.to(T["t1"], 0, PREP_RAMP)
                e.to(T["t2"], 1, PREP_RAMP)
            tf = T["tf"]
            if kind == "recovery":
                clr.to(tf - tau, 1, r2)
                e.to(tf, 0, r1)
                end = max(tf + r1 / 2, tf - tau + r2 / 2) + settle
            else:
                clr.to(tf + tau, 1, r2)
                e.to(tf, 0, r1)
                end = tf + max(r1 / 2, tau + r2 / 2) + settle
        return {"E": e, "CLR_B": clr}, end

    def run(self, ses: "Session", tau: float) -> Wave:
        sigs, end = self.stimulus(tau)
        return ses.run({p: s.volts(self.vdd) for p, s in sigs.items()}, end)

    # -- the preparation reached its state (else the bench is wrong: raise)
    def check_prep(self, w: Wave, T: dict) -> None:
        vdd, kind = self.vdd, self.kind
        if kind == "set_pulse":
            checks = [("ERR", T["tp"] - self.r1 / 2 - 0.005, 0)]
        elif kind == "clear_pulse":
            checks = [("ERR", T["tp"] - self.r1 / 2 - 0.005, 1)]
        elif kind in ("recovery", "removal"):
            checks = [("ERR", T["t2"] - PREP_RAMP / 2 - 0.005, self.st[0]),
                      ("ERR", T["held"] - 0.005, 0)]
        else:
            qp, sp = self.st[0], self.st[1]
            first = T.get("te", T.get("tr", T.get("tp")))
            tchk = first - self.r1 / 2 - 0.005
            checks = [("Q", tchk, qp), ("ERR", tchk, qp ^ sp)]
            if kind == "mpw_low":
                tl = T["tl"] - self.r1 / 2 - 0.005
                checks += [("Q", tl, 1 - self.st[2]), ("ERR", tl, 0)]
        for pin, tt, want in checks:
            got = at(w.t, w[pin], tt)
            if abs(got - want * vdd) > BAND * vdd:
                raise BenchError(f"{self.e.name} {self.label}: preparation not reached: {pin} "
                                 f"{got:.3f} V at {tt:.3f} ns, expected {want}")

    # -- the judgement
    def judge(self, w: Wave, tau: float, ref: Delays | None) -> Outcome:
        T = self.times(tau)
        self.check_prep(w, T)
        vdd, kind, t, r1 = self.vdd, self.kind, w.t, self.r1
        if kind in ("setup_rising", "hold_rising"):
            target = self.e.v if kind == "setup_rising" else 1 - self.e.v
            start = T["te"] - r1 / 2
            if self.st[0] == target:          # Q already there: it may not leave full swing
                ok = stays_near(t, w["Q"], start, target * vdd, BAND * vdd)
                return Outcome(ok, why="" if ok else "Q left full swing")
            d = transition(t, w["Q"], start, T["te"], bool(target), vdd)
            return self._pushout(d, ref, "Q")
        if kind == "setup_falling":
            d = transition(t, w["ERR"], T["tf"] - r1 / 2, T["tf"], True, vdd)
            return self._pushout(d, ref, "ERR")
        if kind == "hold_falling":
            ok = never_rises(t, w["ERR"], T["tf"], vdd)
            return Outcome(ok, why="" if ok else "ERR rose")
        if kind == "mpw_high":
            dv = self.st[2]
            q_ok = abs(w["Q"][-1] - dv * vdd) <= BAND * vdd
            if q_ok and self.st[0] == dv:
                q_ok = stays_near(t, w["Q"], T["tp"] - r1 / 2, dv * vdd, BAND * vdd)
            e_ok = never_rises(t, w["ERR"], T["tp"] + tau, vdd)
            return Outcome(q_ok and e_ok, why=("" if q_ok else "Q ") + ("" if e_ok else "ERR"))
        if kind == "mpw_low":
            dv = self.st[2]
            q_ok = abs(w["Q"][-1] - dv * vdd) <= BAND * vdd
            t_clear = T["tl"] + tau + r1 / 2 + TCLEAR * self.k
            e_ok = bool(np.all(window(t, w["ERR"], t_clear) <= BAND * vdd))
            return Outcome(q_ok and e_ok, why=("" if q_ok else "Q ") + ("" if e_ok else "ERR"))
        if kind == "set_pulse":
            y = w["ERR"]
            if y[-1] < (1 - BAND) * vdd:
                return Outcome(False, why="ERR not set")
            up = crossings(t, y, (1 - BAND) * vdd, True, T["tp"] - r1 / 2)
            ok = len(up) > 0 and bool(np.all(window(t, y, up[0] + 1e-6) >= (1 - BAND) * vdd))
            return Outcome(ok, why="" if ok else "ERR drooped")
        if kind == "clear_pulse":
            ok = never_rises(t, w["ERR"], T["tp"] + tau, vdd)
            return Outcome(ok, why="" if ok else "ERR not cleared")
        if kind == "recovery":
            rel = T["tf"] - tau
            d = transition(t, w["ERR"], rel - self.r2 / 2, rel, True, vdd)
            return self._pushout(d, ref, "ERR")
        if kind == "removal":
            ok = never_rises(t, w["ERR"], T["held"], vdd)
            return Outcome(ok, why="" if ok else "ERR rose")
        raise BenchError(kind)

    def _pushout(self, d: Delays | None, ref: Delays | None, pin: str) -> Outcome:
        if d is None:
            return Outcome(False, None, f"{pin} did not settle at its new value")
        if ref is None:
            return Outcome(True, d)
        ok = pushout_ok(d, ref)
        return Outcome(ok, d, "" if ok else
                       f"{pin} pushed out {d.d50 / ref.d50 - 1:+.1%} / "
                       f"{d.dfull / ref.dfull - 1:+.1%}")

    @property
    def needs_reference(self) -> bool:
        """A pushout criterion needs the reference delay, unless the output does not move."""
        if self.kind in ("setup_rising", "hold_rising"):
            target = self.e.v if self.kind == "setup_rising" else 1 - self.e.v
            return self.st[0] != target
        return self.kind in PUSHOUT_KINDS


# --- one state's evaluation -----------------------------------------------------------------

class StateEval:
    """Simulations of one (entry, state): pass/fail per offset, with the reference first."""

    def __init__(self, probe: Probe, ses: Session):
        self.p, self.ses = probe, ses
        self.ref: Delays | None = None
        self.seen: dict[float, bool] = {}
        self.why: dict[float, str] = {}
        self.sims, self.seconds = 0, 0.0
        self.error: str | None = None

    def _sim(self, tau):
        n0, s0 = self.ses.runs, self.ses.seconds
        w = self.p.run(self.ses, tau)
        self.sims += self.ses.runs - n0
        self.seconds += self.ses.seconds - s0
        return w

    def reference(self) -> Delays | None:
        if self.p.needs_reference and self.ref is None:
            w = self._sim(self.p.tau_ref)
            out = self.p.judge(w, self.p.tau_ref, None)
            if not out.ok or out.delays is None:
                raise BenchError(f"{self.p.e.name} {self.p.label}: the reference run (offset "
                                 f"{self.p.tau_ref}) fails: {out.why}")
            self.ref = out.delays
        return self.ref

    def passes(self, tau: float) -> bool:
        if tau is REF:
            raise BenchError("the reference is not an offset")
        tau = round(tau, 9)
        if tau in self.seen:
            return self.seen[tau]
        if not self.p.tau_min - 1e-9 <= tau <= self.p.tau_max + 1e-9:
            raise BenchError(f"{self.p.e.name} {self.p.label}: offset {tau} outside "
                             f"[{self.p.tau_min:.4f}, {self.p.tau_max:.4f}]")
        ref = self.reference()
        out = self.p.judge(self._sim(tau), tau, ref)
        out.ok = bool(out.ok)
        self.seen[tau] = out.ok
        self.why[tau] = out.why
        return out.ok

    def bound(self) -> "Bound":
        return bound_of(self.seen)


@dataclass
class Bound:
    """What the runs say of a state's boundary B (the least passing offset): lo < B <= hi; lo
    None: passed at every offset tried (down to the search's floor); hi None: never passed."""
    lo: float | None
    hi: float | None


def bound_of(seen: dict[float, bool]) -> Bound:
    """The bracket of a state's boundary from its runs; a pass below a failure (not
    monotonic) raises."""
    fails = [t for t, ok in seen.items() if not ok]
    passes = [t for t, ok in seen.items() if ok]
    lo = max(fails) if fails else None
    hi = min(passes) if passes else None
    if lo is not None and hi is not None and hi <= lo:
        raise BenchError(f"not monotonic: passes at {hi} ns, fails at {lo} ns")
    return Bound(lo, hi)


def search_boundary(st: StateEval, L: float, tol: float, res: float = RESOLUTION) -> Bound:
    """Bisect the state's boundary to ``res``: from L (and L - tol if L passes), widening the
    bracket (WIDEN, doubling) until it holds the boundary, within the probe's range."""
    lo_lim, hi_lim = st.p.tau_min, st.p.tau_max
    if st.p.kind not in PULSE_KINDS:
        lo_lim = max(lo_lim, L - SPAN)
    Lc = min(max(L, lo_lim), hi_lim)
    if st.passes(Lc):
        hi, lo = Lc, None
        x = max(Lc - tol, lo_lim)
        w = WIDEN
        while True:
            if st.passes(x):
                hi = x
                if x <= lo_lim:
                    return st.bound()           # passes down to the floor
                x = max(hi - w, lo_lim)
                w *= 2
            else:
                lo = x
                break
    else:
        lo, hi = Lc, None
        w = WIDEN
        while True:
            x = min(lo + w, hi_lim)
            if st.passes(x):
                hi = x
                break
            lo = x
            if x >= hi_lim:
                return st.bound()               # never passes
            w *= 2
    while hi - lo > res:
        mid = (lo + hi) / 2
        if st.passes(mid):
            hi = mid
        else:
            lo = mid
    return st.bound()


# --- the verdict ------------------------------------------------------------------------------

def worst(bounds: dict) -> tuple:
    """(state, Bound) of the worst state: the largest boundary (a state that never passed is
    the worst; one that passed everywhere the least). Ties: the first in sorted state order."""
    if not bounds:
        raise BenchError("no states to reduce")

    def key(item):
        b = item[1]
        hi = math.inf if b.hi is None else b.hi
        lo = -math.inf if b.lo is None else b.lo
        return (hi, lo)
    best = None
    for item in sorted(bounds.items(), key=lambda kv: str(kv[0])):
        if best is None or key(item) > key(best):
            best = item
    return best


@dataclass
class Verdict:
    agree: bool
    L: float
    tol: float
    at_L: dict                      # state -> passed at L
    bounds: dict                    # state -> Bound
    worst_state: tuple | None
    B: float | None                 # the worst state's least passing offset (None: unknown)
    why: str

    @property
    def optimistic_states(self) -> list:
        return [s for s, ok in self.at_L.items() if not ok]


def verdict(L: float, q: float, seen: dict[tuple, dict[float, bool]]) -> Verdict:
    """The verdict of one entry from every state's runs (state -> {offset: passed}):
    (a) every state passes at L (never optimistic) and (b) the worst state fails at L - tol
    (L - B < tol = one search step: not more than one step pessimistic), B the worst state's
    least passing offset. A state not simulated at L raises; so does a (b) the runs leave
    open."""
    tol = tolerance(q)
    key = round(L, 9)
    if not seen:
        raise BenchError("no states simulated")
    at_L = {}
    for s, runs in seen.items():
        runs = {round(t, 9): ok for t, ok in runs.items()}
        if key not in runs:
            raise BenchError(f"state {s} not simulated at L = {L}")
        at_L[s] = runs[key]
    bounds = {s: bound_of({round(t, 9): ok for t, ok in r.items()}) for s, r in seen.items()}
    ws, wb = worst(bounds)
    B = wb.hi
    bad = [s for s, ok in at_L.items() if not ok]
    if bad:
        return Verdict(False, L, tol, at_L, bounds, ws, B,
                       f"optimistic: fails at L in {len(bad)} state(s)")
    low = round(L - tol, 9)        # offsets are compared at the 1e-9 ns the runs are keyed by
    b_lo = max((b.lo for b in bounds.values() if b.lo is not None), default=None)
    if b_lo is not None and b_lo >= low - 1e-12:
        return Verdict(True, L, tol, at_L, bounds, ws, B, "agrees")
    if B is not None and B <= low + 1e-12:
        return Verdict(False, L, tol, at_L, bounds, ws, B,
                       f"pessimistic: every state passes at L - {tol * 1e3:.2f} ps")
    raise BenchError(f"the runs do not decide L - B < tol (L {L}, bounds {bounds})")


# --- one entry ------------------------------------------------------------------------------

def state_evals(entry: Entry, ses: Session, histories: tuple = HISTORIES
                ) -> dict[tuple, StateEval]:
    check_histories(histories)
    return {s: StateEval(Probe(entry, s, ses.vdd), ses) for s in states_of(entry.kind)
            if s[-1] in histories}


def judge_quick(entry: Entry, L: float, q: float, ses: Session,
                order: list | None = None, histories: tuple = HISTORIES) -> Verdict:
    """The verdict with the fewest runs: every state at L (stopping at the first failure),
    then states at L - tol until one fails (``order``: the states to try first, in both; it
    changes the number of runs, not the verdict). ``histories``: the states after these
    histories only (the verdict then of these states alone)."""
    tol = tolerance(q)
    evals = state_evals(entry, ses, histories)
    alien = [s for s in (order or []) if s not in evals]
    if alien:
        raise BenchError(f"{entry.name}: {alien} are not states of {entry.kind}")
    ordered = [s for s in (order or []) if s in evals] + [s for s in evals if s not in
                                                          (order or [])]
    for s in ordered:
        if not evals[s].passes(L):
            return verdict(L, q, {x: e.seen for x, e in evals.items() if e.seen})
    for s in ordered:
        if not evals[s].passes(L - tol):
            break
    return verdict(L, q, {x: e.seen for x, e in evals.items()})


def judge_full(entry: Entry, L: float, q: float, ses: Session) -> tuple[Verdict, dict]:
    """Every state's boundary bisected to RESOLUTION; returns (verdict, state -> StateEval)."""
    tol = tolerance(q)
    evals = state_evals(entry, ses)
    for s, st in evals.items():
        st.passes(L)
        search_boundary(st, L, tol)
    return verdict(L, q, {x: e.seen for x, e in evals.items()}), evals


# --- reports --------------------------------------------------------------------------------

def _ps(x):
    return None if x is None else round(x * 1e3, 2)


def entry_record(e: Entry, L: float, q: float, v: Verdict, evals: dict | None = None,
                 seconds: float = 0.0, sims: int = 0) -> dict:
    states = {}
    for s, b in v.bounds.items():
        rec = {"pass_at_L": v.at_L.get(s), "boundary_ps": _ps(b.hi), "fail_below_ps": _ps(b.lo),
               "hi_ns": b.hi, "lo_ns": b.lo}
        if evals:
            rec.update(sims=evals[s].sims, seconds=round(evals[s].seconds, 2))
        states[state_label(e.kind, s)] = rec
    return {"cell": e.cell, "corner": e.corner, "pin": e.pin, "related": e.related,
            "timing_type": e.timing_type, "table": e.table, "index_1": e.s1, "index_2": e.s2,
            "check": e.kind, "L_ps": _ps(L), "tol_ps": round(tolerance(q) * 1e3, 4),
            "states": states,
            "worst_state": state_label(e.kind, v.worst_state) if v.worst_state else None,
            "B_ps": _ps(v.B), "L_minus_B_ps": _ps(None if v.B is None else L - v.B),
            "agree": v.agree, "why": v.why, "sims": sims, "seconds": round(seconds, 1)}


def _state_key(kind: str, label: str) -> tuple:
    for s in states_of(kind):
        if state_label(kind, s) == label:
            return s
    raise BenchError(f"{label}: not a state of {kind}")


def merge_records(parts: list[list[dict]], libs: dict) -> list[dict]:
    """One record per entry from reports that each ran some of its states (``--histories``):
    the union of the states, the verdict taken again from each state's runs at L (L and its
    quantum read again from ``libs``, corner -> :func:`load_liberty`, and checked against the
    reports') and its bracket (exact when the report has ``lo_ns``/``hi_ns``, else its 0.01 ps
    figures). A state in two reports, or an entry whose states are not all there, raises."""
    by: dict = {}
    for recs in parts:
        for r in recs:
            key = (r["cell"], r["corner"], r["pin"], r["related"], r["timing_type"], r["table"],
                   r["index_1"], r["index_2"])
            m = by.setdefault(key, {"rec": r, "states": {}, "sims": 0, "seconds": 0.0,
                                    "errors": []})
            if r["L_ps"] != m["rec"]["L_ps"]:
                raise BenchError(f"{key}: judged at L {r['L_ps']} and {m['rec']['L_ps']} ps")
            if r["why"].startswith("ERROR"):
                m["errors"].append(r["why"])
            for lab, st in r["states"].items():
                if lab in m["states"]:
                    raise BenchError(f"{key}: state {lab} in two reports")
                m["states"][lab] = st
            m["sims"] += r["sims"]
            m["seconds"] += r["seconds"]
    out = []
    for key, m in by.items():
        r = m["rec"]
        e = Entry(r["cell"], r["corner"], r["pin"], r["related"], r["timing_type"], r["table"],
                  r["index_1"], r["index_2"])
        L, lib_q = liberty_value(libs[e.corner], e)
        if abs(_ps(L) - r["L_ps"]) > 0.006:
            raise BenchError(f"{e.name}: the Liberty states {L * 1e3:.3f} ps, the report "
                             f"{r['L_ps']} ps: judged against another Liberty")
        if m["errors"]:
            out.append({**r, "states": m["states"], "why": "; ".join(m["errors"]),
                        "agree": False, "sims": m["sims"], "seconds": round(m["seconds"], 1)})
            continue
        want = {state_label(e.kind, s) for s in states_of(e.kind)}
        if set(m["states"]) != want:
            raise BenchError(f"{e.name}: states {sorted(want - set(m['states']))} not in any "
                             "report")
        seen = {}
        for lab, st in m["states"].items():
            lo = st.get("lo_ns", None if st["fail_below_ps"] is None else st["fail_below_ps"] * 1e-3)
            hi = st.get("hi_ns", None if st["boundary_ps"] is None else st["boundary_ps"] * 1e-3)
            runs = {round(L, 9): bool(st["pass_at_L"])}
            if lo is not None:
                runs[round(lo, 9)] = False
            if hi is not None:
                runs[round(hi, 9)] = True
            seen[_state_key(e.kind, lab)] = runs
        v = verdict(L, lib_q, seen)
        rec = entry_record(e, L, lib_q, v, seconds=m["seconds"], sims=m["sims"])
        for lab, st in m["states"].items():
            rec["states"][lab] = st
        out.append(rec)
    return out


def _fmt_b(b: dict) -> str:
    if b["boundary_ps"] is None:
        return f">{b['fail_below_ps']}"
    if b["fail_below_ps"] is None:
        return f"<={b['boundary_ps']}"
    return f"{b['boundary_ps']}"


def write_reports(out: Path, records: list[dict], meta: dict) -> None:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # files named as a committed report names them (relative to the repository: the Liberty,
    # the run folders in a bench error's text; the command's other files by name)
    out.with_suffix(".json").write_text(
        report_text(json.dumps({**meta, "entries": records}, indent=1)) + "\n")
    n_bad = sum(not r["agree"] for r in records)
    libs = "; ".join(f"{c}: {report_path(v['path'])} sha256 {v['sha256'][:12]}"
                     f" ({'as committed' if v['same_as_HEAD'] else 'NOT the committed file'})"
                     for c, v in meta.get("liberty", {}).items())
    lines = ["# The independent constraint bench (issue 31)", "",
             f"`{meta['command']}` at commit {meta['commit']}"
             f"{' (work tree modified)' if meta.get('dirty') else ''}; {meta['date']}.",
             f"Liberty judged: {libs}.",
             f"{len(records)} entries, {n_bad} disagree; {meta['sims']} simulations, "
             f"{meta['sim_seconds']:.0f} s of ngspice ({meta['sim_seconds'] / max(meta['sims'], 1):.2f} s each), "
             f"{meta['wall_seconds']:.0f} s wall on {meta['jobs']} jobs. "
             "Criteria and verdict: README.md, \"The independent constraint bench\". "
             "Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; "
             f"tol = {STEP * 1e3:g} ps + L's rounding quantum.", "",
             "| entry | L | each state's boundary B | worst | L - B | verdict |",
             "|---|---|---|---|---|---|"]
    for r in records:
        sl = f"{r['index_1']:g}" + ("" if r["index_2"] is None else f"/{r['index_2']:g}")
        st = ", ".join(f"{k} {_fmt_b(b)}{'' if b['pass_at_L'] else '!'}"
                       for k, b in r["states"].items())
        lines.append(f"| {r['cell'].replace('kanaryflop__', '')} {r['corner']} {r['pin']}<-"
                     f"{r['related']} {r['timing_type']} {r['table'].split('_')[0]} @{sl} "
                     f"| {r['L_ps']} | {st} | {r['worst_state']} | {r['L_minus_B_ps']} | "
                     f"{'agrees' if r['agree'] else 'DISAGREES: ' + r['why']} |")
        if not r["states"]:
            lines[-1] = lines[-1].replace("|  |", "| - |")
    lines += ["", "A state marked ! fails at L itself. `<=x`: passes down to the search's "
              "floor; `>x`: never passes up to its cap.", ""]
    out.with_suffix(".md").write_text(report_text("\n".join(lines)))


# --- the command line -------------------------------------------------------------------------

def _git(*args) -> str:
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def _sha(b: bytes | None) -> str | None:
    import hashlib
    return None if b is None else hashlib.sha256(b).hexdigest()


def _git_bytes(p: Path) -> bytes | None:
    """The committed (HEAD) version of lib/<name>.lib, whatever directory p is in."""
    try:
        return subprocess.run(["git", "show", f"HEAD:lib/{p.name}"], cwd=ROOT,
                              capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None


class Workers:
    """``jobs`` threads, each keeping its own ngspice sessions (at most two open), taking the
    tasks of the (cell, corner) it already has loaded first."""

    def __init__(self, jobs: int, tag: str = "cli"):
        self.jobs, self.tag = jobs, tag

    def run(self, tasks: list[tuple], fn) -> list:
        """tasks: (cell, corner, payload); fn(session, payload) -> result."""
        lock = threading.Lock()
        todo = list(enumerate(tasks))
        results: list = [None] * len(tasks)
        errors: list = []

        def take(have):
            with lock:
                if not todo or errors:
                    return None
                for k, (i, t) in enumerate(todo):
                    if (t[0], t[1]) in have:
                        return todo.pop(k)
                counts: dict = {}
                for i, t in todo:
                    counts[(t[0], t[1])] = counts.get((t[0], t[1]), 0) + 1
                g = max(counts, key=counts.get)
                for k, (i, t) in enumerate(todo):
                    if (t[0], t[1]) == g:
                        return todo.pop(k)

        def work(wid):
            sessions: dict = {}
            order: list = []
            try:
                while True:
                    item = take(sessions)
                    if item is None:
                        return
                    i, (cell, corner, payload) = item
                    g = (cell, corner)
                    if g not in sessions:
                        if len(sessions) >= 2:
                            sessions.pop(order.pop(0)).close()
                        # one run folder per worker and process: two bench processes in one
                        # checkout once read each other's waveform files
                        sessions[g] = Session(cell, corner, RUN_DIR / f"{self.tag}-{os.getpid()}"
                                              / f"w{wid}")
                        order.append(g)
                    results[i] = fn(sessions[g], payload)
            except BaseException as e:      # noqa: BLE001 (re-raised in the caller)
                with lock:
                    errors.append(e)
            finally:
                for s in sessions.values():
                    s.close()

        threads = [threading.Thread(target=work, args=(w,)) for w in range(self.jobs)]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        if errors:
            raise errors[0]
        return results


def seeded() -> list[Entry]:
    """The CI's seeded entries (tests/test_constraint_bench.py, SEEDED)."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_constraint_bench import SEEDED
    return [Entry(*t) for t in SEEDED]


def bench(cells, corners, points: str, jobs: int, lib_dir: Path = LIB_DIR,
          tag: str = "cli", only: list[Entry] | None = None,
          histories: tuple = HISTORIES) -> list[dict]:
    """Every entry's full evaluation: per (entry, state) task, each state's boundary bisected.
    ``only``: these entries instead of ``points`` of every table; ``histories``: the states
    after these histories only (a partial report: its verdicts are not the entry's until
    merged with the other histories', :func:`merge_records`)."""
    check_histories(histories)
    work = []
    for corner in corners:
        lib = load_liberty(corner, lib_dir)
        for cell in cells:
            todo = entries(lib, cell, corner, points) if only is None else \
                [e for e in only if (e.cell, e.corner) == (cell, corner)]
            for e in todo:
                L, q = liberty_value(lib, e)
                for s in states_of(e.kind):
                    if s[-1] not in histories:
                        continue
                    work.append((cell, corner, (e, L, q, s)))

    def one(ses, payload):
        e, L, q, s = payload
        t0 = time.time()
        st = StateEval(Probe(e, s, ses.vdd), ses)
        try:
            st.passes(L)
            search_boundary(st, L, tolerance(q))
        except BenchError as err:       # this state cannot be judged: the entry fails
            st.error = str(err)
        print(f"  {e.name} {state_label(e.kind, s)}: "
              f"{st.error or st.bound()} ({st.sims} runs, {time.time() - t0:.0f} s)",
              flush=True)
        return st

    done = Workers(jobs, tag).run(work, one)
    by_entry: dict = {}
    for (cell, corner, (e, L, q, s)), st in zip(work, done):
        by_entry.setdefault((e, L, q), {})[s] = st
    records = []
    for (e, L, q), evals in by_entry.items():
        errors = {state_label(e.kind, s): st.error for s, st in evals.items() if st.error}
        secs = sum(st.seconds for st in evals.values())
        sims = sum(st.sims for st in evals.values())
        if errors:
            records.append({"cell": e.cell, "corner": e.corner, "pin": e.pin,
                            "related": e.related, "timing_type": e.timing_type,
                            "table": e.table, "index_1": e.s1, "index_2": e.s2,
                            "check": e.kind, "L_ps": _ps(L), "tol_ps": round(tolerance(q) * 1e3, 4),
                            "states": {}, "worst_state": None, "B_ps": None,
                            "L_minus_B_ps": None, "agree": False,
                            "why": "ERROR: " + "; ".join(f"{k}: {m}" for k, m in errors.items()),
                            "sims": sims, "seconds": round(secs, 1)})
            continue
        v = verdict(L, q, {s: st.seen for s, st in evals.items()})
        records.append(entry_record(e, L, q, v, evals, seconds=secs, sims=sims))
    return records


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", nargs="+", default=list(CELLS))
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], choices=list(LIB_NAMES))
    ap.add_argument("--points", default="first", choices=["first", "all", "off"])
    ap.add_argument("--seeded", action="store_true",
                    help="the CI's seeded entries (of --cells at --corners) instead of --points")
    ap.add_argument("--jobs", "-j", type=int, default=1)
    ap.add_argument("--out", default="reports/constraint_bench")
    ap.add_argument("--lib-dir", default=str(LIB_DIR))
    ap.add_argument("--timing-types", nargs="+", metavar="TYPE",
                    help="only the tables of these Liberty timing_types (e.g. min_pulse_width)")
    ap.add_argument("--histories", nargs="+", default=list(HISTORIES), choices=list(HISTORIES),
                    help="only the states after these histories (a partial report, to merge)")
    ap.add_argument("--merge", nargs="+", metavar="REPORT.json",
                    help="join partial reports (each entry's states from one of them) into --out")
    a = ap.parse_args(argv)
    if a.merge:
        return merge_main(a, argv)
    t0 = time.time()
    libs = {c: liberty_path(c, Path(a.lib_dir)) for c in a.corners}
    texts = {c: p.read_bytes() for c, p in libs.items()}     # as read by the run below
    only = seeded() if a.seeded else None
    if a.timing_types:
        if only is None:
            only = [e for c in a.corners for cell in a.cells
                    for e in entries(load_liberty(c, Path(a.lib_dir)), cell, c, a.points)]
        only = [e for e in only if e.timing_type in a.timing_types]
        if not only:
            raise BenchError(f"no entry of timing_type {a.timing_types} in the selection")
    records = bench(a.cells, a.corners, a.points, a.jobs, Path(a.lib_dir),
                    only=only, histories=tuple(a.histories))
    if any(libs[c].read_bytes() != texts[c] for c in libs):
        raise BenchError("a Liberty file changed during the run: run again")
    cmd = "python tests/cbench.py " + report_command(argv if argv is not None else sys.argv[1:])
    meta = {"command": cmd, "commit": _git("rev-parse", "--short", "HEAD"),
            "dirty": bool(_git("status", "--porcelain", "--", "lib", "tests/cbench.py")),
            "liberty": {c: {"path": str(p), "sha256": _sha(texts[c]),
                            "same_as_HEAD": _sha(texts[c]) == _sha(_git_bytes(p))}
                        for c, p in libs.items()},
            "date": time.strftime("%Y-%m-%d %H:%M"), "jobs": a.jobs,
            "histories": list(a.histories),
            "sims": sum(r["sims"] for r in records),
            "sim_seconds": sum(r["seconds"] for r in records),
            "wall_seconds": time.time() - t0}
    return _report(a.out, records, meta)


def _report(out: str, records: list[dict], meta: dict) -> int:
    """Write --out's reports (relative to the repository); 1 if an entry disagrees."""
    out = Path(out)
    if not out.is_absolute():
        out = ROOT / out
    write_reports(out, records, meta)
    bad = [r for r in records if not r["agree"]]
    print(f"{len(records)} entries, {len(bad)} disagree -> {out}.md")
    return 1 if bad else 0


def merge_main(a, argv) -> int:
    """``--merge``: the partial reports' entries joined (:func:`merge_records`) and judged
    against --lib-dir's Liberty files now: every entry's L read from them must be the value its
    parts were judged at (a part may have judged an earlier file whose entry was the same)."""
    parts = [json.loads(Path(x).read_text()) for x in a.merge]
    corners = sorted({c for p in parts for c in p["liberty"]})
    libs, info = {}, {}
    for c in corners:
        path = liberty_path(c, Path(a.lib_dir))
        text = path.read_bytes()
        libs[c] = read_liberty(text.decode())
        info[c] = {"path": str(path), "sha256": _sha(text),
                   "same_as_HEAD": _sha(text) == _sha(_git_bytes(path)),
                   "parts_judged": sorted({p["liberty"][c]["sha256"][:12] for p in parts
                                           if c in p["liberty"]})}
    records = merge_records([p["entries"] for p in parts], libs)
    cmd = "python tests/cbench.py " + report_command(argv if argv is not None else sys.argv[1:])
    meta = {"command": cmd + " (parts: " + "; ".join(
                f"`{p['command']}` at {p['commit']}{' (modified)' if p.get('dirty') else ''}, "
                f"{p['date']}, histories {'/'.join(p.get('histories', ['short']))}"
                for p in parts) + ")",
            "commit": _git("rev-parse", "--short", "HEAD"),
            "dirty": bool(_git("status", "--porcelain", "--", "lib", "tests/cbench.py")),
            "liberty": info, "date": time.strftime("%Y-%m-%d %H:%M"),
            "jobs": "/".join(str(p["jobs"]) for p in parts),
            "histories": list(HISTORIES),
            "sims": sum(p["sims"] for p in parts),
            "sim_seconds": sum(p["sim_seconds"] for p in parts),
            "wall_seconds": sum(p["wall_seconds"] for p in parts)}
    return _report(a.out, records, meta)


if __name__ == "__main__":
    sys.exit(main())
