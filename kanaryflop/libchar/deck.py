"""Simulation decks: every probe an *instance* of a cell, planned side by side in one deck.

Every cell's extracted subcircuit is defined once and every measurement point is an instance of
it with its own supply source (``VP<k>``, so its energy can be integrated alone), its own input
sources and its own load. Switching inputs change at ``T1`` (first edge) and ``T2`` (second
edge, back again); the run ends at ``T_END``. ngspice ``.meas`` statements measure each
instance (named ``<instance>_...``); only the vectors they read are saved (``.save``).

The characterisation runs each instance on its own (:meth:`Deck.split`, :meth:`Deck.run_each`,
:mod:`.runner`): instances side by side share one time axis, so each is solved at every time
point any of them needs, and a deck of instances whose edges fall at different times costs many
times the sum of its instances alone. Alone, a run is as long as its own events need
(``Deck.ends``) and loads only the models it uses (:mod:`.models`). :meth:`Deck.run` still runs
a whole deck in one ngspice process (other benches use it).

Bodies: VPB is tied to the instance's VPWR and VNB to VGND (ground), as the taps in a placed row
do. Extra ports of an extracted netlist (Magic sometimes keeps a well under its own name) are
left open.
"""
from __future__ import annotations

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from kanaryflop.tech import sky130 as tech
from kanaryflop.verify.pex_sim import renamed_subckt

# time axis (seconds)
T1 = 0.2e-9
WINDOW = 7.0e-9          # from one edge to the next: ramp + delay + output settling, ss corner
T2 = T1 + WINDOW
T_END = T2 + WINDOW
SLEW_LO, SLEW_HI = 0.2, 0.8   # slew thresholds (fractions of VDD), the kit's 20 %-80 %
RAMP_PER_SLEW = 1.0 / (SLEW_HI - SLEW_LO)   # full 0-100 % ramp time per 20-80 % slew
# Time-step control. All instances share one time axis, so the run's cost is (instances x
# Newton iterations). A tight relative tolerance with trtol=1 puts the time points where some
# instance is switching and lets quiet stretches take long steps (up to TMAX). Against a run with
# a 2 ps maximum step (7168 time points, 6.7x the iterations) on the full OR4 deck, these settings
# (605 points) agreed within 0.4 ps on every 50 % crossing, 3.4 % on the 20-80 % transitions
# (the fastest, ~30 ps edges, where the measurement interpolates between time points) and 0.4 %
# on energies. reltol 2e-4 gave 5.5 %, trtol 3 7.9 %, Gear integration more points.
RELTOL, TRTOL = 1e-4, 1
TSTEP, TMAX = 2e-12, 100e-12
# A single-instance run (Deck.split, what the characterisation runs) has only its own instance's
# time points: with trtol=1 its 20 %-80 % transitions of fast edges interpolated over too few
# points (up to 11 % off a 2 ps max-step reference on the Razor's tables, where the deck of all
# instances side by side had 6 %), and its setup/hold boundaries moved by up to 4.5 ps
# (optimistic by 3.5 ps on a hold). trtol=0.1: transitions within 1.4 %, delays within 0.06 %,
# energies within 0.35 % of the reference, constraint boundaries within 0-1 ps above a 2 ps
# max-step search's; 1.5x the time of trtol=1. (trtol=0.2 and 0.3 left holds up to 0.9 ps
# optimistic; a 1 ns maximum step with trtol=0.1 one hold 0.9 ps optimistic.)
SPLIT_TRTOL = 0.1
# Operating point: ngspice's own sequence (direct Newton, gmin stepping, source stepping, then a
# pseudo-transient). gmin stays at 1e-15 so that it adds nothing to leakage. The pseudo-transient's
# end point is not a DC solution (at ff, -40 C, it left -140 nW "leakage" on static instances), so
# Deck.op records which way ngspice started and leakage falls back to a late-run average; the
# switching instances' outputs are checked at their rail just before the first edge.

class SimulationError(RuntimeError):
    pass


def pwl_points(edges, vdd: float) -> str:
    """A PWL source's points (SI units, as text) from an edge list [(0, level0, 0), (t, level,
    slew_seconds), ...]: each edge a linear ramp of slew * RAMP_PER_SLEW from t."""
    (_, level0, _), *rest = edges
    pts = [(0.0, level0 * vdd)]
    for t, lvl, slew in rest:
        prev = pts[-1][1]
        pts += [(t, prev), (t + slew * RAMP_PER_SLEW, lvl * vdd)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


@dataclass
class Series:
    """An input driven by voltage sources in series (SPICE source specs, e.g. ``PWL(...)``,
    ``PULSE(...)``); the last one's name is the pin's source."""
    specs: list[str]


@dataclass
class Wire:
    """An input driven by a node already in the deck: another instance's output
    (``Instance.nodes[pin]``), so two cells are wired together. A deck with wired instances
    runs whole (:meth:`Deck.run`); :meth:`Deck.split` refuses it."""
    node: str


@dataclass
class Instance:
    name: str                 # k<n>
    cell: str
    vdd: str                  # its supply source
    sources: dict[str, str]   # switching input pin -> its source
    nodes: dict[str, str]     # pin -> node


@dataclass
class Deck:
    corner: str
    t_end: float = T_END
    title: str = ""
    subckts: dict[str, tuple[str, list[str], list[str], list[str]]] = field(default_factory=dict)
    lines: list[str] = field(default_factory=list)
    meas: list[str] = field(default_factory=list)
    saves: list[str] = field(default_factory=list)
    n: int = 0
    op: str = ""          # after run(): "dc" or "transient" (how ngspice found the start point)
    lib: Path | None = None   # the model file (default: the kit's corner cut to the devices used)
    trtol: float = TRTOL
    reltol: float = RELTOL    # a bench that resolves a latch's decision point asks for less
    spans: dict[str, tuple[int, int]] = field(default_factory=dict)   # instance -> its lines
    cells: dict[str, str] = field(default_factory=dict)               # instance -> cell
    meas_saves: dict[str, list[str]] = field(default_factory=dict)    # measurement -> vectors
    ends: dict[str, float] = field(default_factory=dict)     # instance -> a longer run (s)
    netlists: dict[str, Path] = field(default_factory=dict)  # cell -> its netlist file
    # measurements that may be missing (an output that never crossed): the probe that planned
    # them reports a missing one itself, naming the cell and the point
    optional: set[str] = field(default_factory=set)
    wired: dict[str, str] = field(default_factory=dict)      # instance -> an input's Wire node
    known_nodes: set[str] = field(default_factory=set)       # every instance's pin nodes

    @property
    def vdd(self) -> float:
        return tech.CORNER_VDD[self.corner]

    @property
    def single_cell(self) -> str | None:
        """The cell of a deck of one cell (every split deck), else None: the cell a run of it
        is counted for in the simulation log (:mod:`kanaryflop.simlog`)."""
        return next(iter(self.subckts)) if len(self.subckts) == 1 else None

    def add_cell(self, cell: str, netlist: Path, inputs: list[str], outputs: list[str]) -> None:
        if cell in self.subckts:
            return
        text, ports = renamed_subckt(Path(netlist).read_text(), cell, f"{cell}__rc")
        absent = [p for p in [*inputs, *outputs, "VPWR", "VGND"] if p not in ports]
        if absent:
            raise ValueError(f"{cell}: pins {absent} are not ports of the extracted netlist")
        self.subckts[cell] = (text, ports, list(inputs), list(outputs))
        self.netlists[cell] = Path(netlist)

    def instance(self, cell: str, drive: dict[str, object], loads: dict[str, float]) -> Instance:
        """An instance of ``cell``. ``drive`` maps each input to a level (0/1) or an edge list
        [(t, level, slew_seconds), ...] starting from ``level0`` given as the first item
        ``(0, level0, 0)``, a :class:`Series` of sources, or a :class:`Wire` to a node of an
        instance added before; ``loads`` maps outputs to a capacitance in pF."""
        text, ports, inputs, outputs = self.subckts[cell]
        k = f"k{self.n}"
        self.n += 1
        start = len(self.lines)
        vp = f"VP{k}"
        pwr = f"p{k}"
        self.lines.append(f"{vp} {pwr} 0 {self.vdd:g}")
        sources, nodes = {}, {}
        for pin in inputs:
            w = drive[pin]
            if isinstance(w, int):
                nodes[pin] = pwr if w else "0"
                continue
            if isinstance(w, Wire):
                if w.node not in self.known_nodes:
                    raise ValueError(f"{cell} {pin}: {w.node!r} is no pin node of an instance "
                                     f"already in the deck ({sorted(self.known_nodes)})")
                nodes[pin] = w.node
                self.wired[k] = w.node
                continue
            if isinstance(w, Series):
                # sources in series from ground: their voltages add (a fixed preparation
                # waveform plus a PULSE whose timing ``alter`` can change between runs)
                node, prev, names = f"{k}_{pin}", "0", []
                for j, spec in enumerate(w.specs):
                    nxt = node if j == len(w.specs) - 1 else f"{k}_{pin}_s{j}"
                    src = f"VI{k}_{pin}_{j}"
                    self.lines.append(f"{src} {nxt} {prev} {spec}")
                    names.append(src)
                    prev = nxt
                sources[pin], nodes[pin] = names[-1], node
                continue
            node = f"{k}_{pin}"
            src = f"VI{k}_{pin}"
            self.lines.append(f"{src} {node} 0 PWL({self._pwl(w)})")
            sources[pin], nodes[pin] = src, node
        for o in outputs:
            nodes[o] = f"{k}_{o}"
            c = loads.get(o, 0.0)
            if c:
                self.lines.append(f"CL{k}_{o} {nodes[o]} 0 {c:.6g}p")
        conn = []
        for p in ports:
            if p in nodes:
                conn.append(nodes[p])
            elif p in ("VPWR", "VPB"):
                conn.append(pwr)
            elif p in ("VGND", "VNB"):
                conn.append("0")
            else:
                conn.append(f"{k}_nc_{p}")
        self.lines.append(f"X{k} {' '.join(conn)} {cell}__rc")
        self.known_nodes.update(nodes.values())
        self.spans[k] = (start, len(self.lines))
        self.cells[k] = cell
        return Instance(k, cell, vp, sources, nodes)

    def _pwl(self, edges) -> str:
        return pwl_points(edges, self.vdd)

    def measure(self, name: str, spec: str, save: list[str] = (), optional: bool = False) -> str:
        self.meas.append(f".meas tran {name} {spec}")
        self.saves.extend(save)
        self.meas_saves[name] = list(save)
        if optional:
            self.optional.add(name.lower())
        return name

    def model_lib(self) -> Path:
        """The model file: the kit's corner cut to the devices of this deck's cells
        (:mod:`.models`; the same numbers, ~0.05 s to load instead of ~20 s), or the kit's
        library itself for netlists whose device sizes are not plain numbers."""
        if self.lib is None:
            from . import models
            try:
                self.lib = models.library_for(self.corner,
                                              [t for t, *_ in self.subckts.values()])
            except ValueError:
                self.lib = Path(tech.NGSPICE_LIB)
        return self.lib

    def _lib_line(self) -> str:
        lib = self.model_lib()
        if lib == Path(tech.NGSPICE_LIB):
            return f'.lib "{lib}" {self.corner}'
        return f'.include "{lib}"'

    def text(self) -> str:
        out = [f"* {self.title or 'kanaryflop characterisation'}: corner {self.corner}",
               self._lib_line(),
               f".temp {tech.CORNER_TEMPS[self.corner]:g}",
               f".option gmin=1e-15 klu reltol={self.reltol:g} trtol={self.trtol:g}",
               ""]
        for text, *_ in self.subckts.values():
            out.append(text)
        out += self.lines
        if self.saves:
            out.append(".save " + " ".join(dict.fromkeys(self.saves)))
        out += self.meas
        t_end = max([self.t_end, *self.ends.values()])
        out += [f".tran {TSTEP:g} {t_end:.6g} 0 {TMAX:g}", ".end"]
        return "\n".join(out) + "\n"

    def split(self) -> dict[str, "Deck"]:
        """One deck per instance (its lines, its cell, its measurements: those named
        ``<instance>_...``), on the same model file and time axis. Instances wired to each
        other (:class:`Wire`) cannot run apart: a deck with one is refused."""
        if self.wired:
            raise ValueError(f"instances {sorted(self.wired)} are wired to other instances' "
                             "nodes; run the deck whole (Deck.run)")
        self.model_lib()
        mine: dict[str, list[str]] = {k: [] for k in self.spans}
        for m in self.meas:
            name = m.split()[2]
            k = name.split("_", 1)[0]
            if k not in mine:
                raise ValueError(f"measurement {name} names no instance")
            mine[k].append(m)
        out = {}
        for k, (a, b) in self.spans.items():
            cell = self.cells[k]
            d = Deck(self.corner, self.ends.get(k, self.t_end), f"{self.title} {k}",
                     {cell: self.subckts[cell]},
                     self.lines[a:b], mine[k], lib=self.lib, trtol=SPLIT_TRTOL,
                     reltol=self.reltol)
            for m in mine[k]:
                d.saves += self.meas_saves.get(m.split()[2], [])
            d.n = 1
            out[k] = d
        return out

    def run_each(self, pool, work: Path) -> tuple[dict[str, float], float]:
        """Every instance in its own ngspice run (:mod:`.runner`), ``pool`` running them;
        the same result as :meth:`run` (measurement -> value) and the runs' summed seconds.
        ``op`` is "transient" if any run had to start from a pseudo-transient.

        Instances whose decks differ only in the values of their PWL sources and load
        capacitors (the points of one table) run one after the other in one interactive
        session (:func:`_run_group`): the circuit is parsed once and ``alter``-ed between
        runs, which saves about 0.1 s a run (half of a small cell's run)."""
        from . import runner
        cwd = runner.prepare(work)
        groups: dict[str, list[tuple[str, Deck]]] = {}
        for k, d in self.split().items():
            groups.setdefault(_shape(d.text(), k), []).append((k, d))
        futs = [pool.call(_run_group, members[i:i + GROUP_SIZE], cwd)
                for members in groups.values() for i in range(0, len(members), GROUP_SIZE)]
        got, ops, secs = {}, set(), 0.0
        for f in futs:
            g, op, dt = f.result()
            got.update(g)
            ops.update(op)
            secs += dt
        self.op = "transient" if "transient" in ops else "dc"
        names = [m.split()[2].lower() for m in self.meas]
        missing = [n for n in names if n not in got and n not in self.optional]
        if missing:
            raise SimulationError(
                f"ngspice ({self.corner}): {len(missing)} of {len(names)} measurements missing "
                f"(first: {missing[:5]}); decks under {cwd}")
        return {n: got[n] for n in names if n in got}, secs

    def run(self, work: Path, timeout: float = 3000) -> tuple[dict[str, float], float]:
        """Run ngspice once; returns (measurement name -> value, seconds)."""
        from kanaryflop import simlog

        from . import runner
        work = runner.prepare(work)
        (work / "deck.spice").write_text(self.text())
        t0 = time.time()
        simlog.record("deck.run", self.single_cell)
        env = {"OMP_NUM_THREADS": "1", "PATH": _path()}
        p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=work, env=env, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, timeout=timeout)
        dt = time.time() - t0
        (work / "ngspice.log").write_text(p.stdout)
        self.op = "transient" if "Transient op started" in p.stdout else "dc"
        got = {m.group(1).lower(): float(m.group(2))
               for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
        names = [m.split()[2].lower() for m in self.meas]
        missing = [n for n in names if n not in got and n not in self.optional]
        if p.returncode != 0 or missing:
            errs = [ln for ln in p.stdout.splitlines() if "rror" in ln][:10]
            raise SimulationError(
                f"ngspice ({self.corner}) exit {p.returncode}, {len(missing)} of {len(names)} "
                f"measurements missing (first: {missing[:5]}); errors: {errs}; "
                f"log {work / 'ngspice.log'}")
        return {n: got[n] for n in names if n in got}, dt


_INST = r"(?<![A-Za-z0-9_])(VP|VI|CL|X|p)?{k}(?![0-9])"
_VALUED = re.compile(r"^(VI\S+|CL\S+) (\S+) (\S+) (.*)$")
GROUP_SIZE = 6        # runs of one session at most (a table's points spread over workers)


def _rename(text: str, k: str, to: str) -> str:
    return re.sub(_INST.format(k=re.escape(k)), lambda m: (m.group(1) or "") + to, text)


def _shape(text: str, k: str) -> str:
    """A deck with its instance named K, its title dropped and the values of its PWL sources
    and load capacitors masked: decks of one shape differ only in those values."""
    lines = _rename(text, k, "K").splitlines()[1:]
    out = []
    for ln in lines:
        m = _VALUED.match(ln)
        if m and (ln.startswith("CL") or m.group(4).startswith("PWL(")):
            ln = f"{m.group(1)} {m.group(2)} {m.group(3)} *"
        out.append(ln)
    return "\n".join(out)


def _values(text: str) -> dict[str, str]:
    """source or capacitor name (lower case) -> its value (PWL points, or a capacitance)."""
    out = {}
    for ln in text.splitlines():
        m = _VALUED.match(ln)
        if m and ln.startswith("CL"):
            out[m.group(1).lower()] = m.group(4)
        elif m and m.group(4).startswith("PWL("):
            out[m.group(1).lower()] = m.group(4)[4:-1]
    return out


def _run_group(members: list, cwd: Path):
    """Run decks of one shape in one session: the first as loaded, each other one by altering
    the first's PWL sources and capacitors to its values (its measurements come back under
    its own names). Returns ((values, ops, seconds), runs, seconds)."""
    from . import runner
    got, ops, secs, runs = {}, set(), 0.0, 0
    k0, d0 = members[0]
    base = _values(d0.text())
    prefix = f"{k0}_".lower()
    with runner.Session(d0.text(), cwd, k0, cell=d0.single_cell) as ses:
        for k, d in members:
            mine = _values(_rename(d.text(), k, k0))
            if set(mine) != set(base):
                raise ValueError(f"{k}: not the shape of {k0}")
            alters = [f"alter {name} = {val}" if name.startswith("cl")
                      else f"alter @{name}[pwl] = [ {val} ]" for name, val in mine.items()]
            g, op, dt = ses.run(alters)
            got.update({(f"{k}_{n[len(prefix):]}" if n.startswith(prefix) else n): v
                        for n, v in g.items()})
            ops.add(op)
            secs += dt
            runs += 1
    return (got, ops, secs), runs, secs


def _path() -> str:
    import os
    return os.environ.get("PATH", "/usr/bin:/bin")
