"""Rise/fall balance of every output, and clock-to-output skew across drives, read from the
library's Liberty files (the project's own ngspice runs on the R+C extracted layouts).

The product promise is that every drive is sized so its rise and fall delays balance. This
module states, per cell and output, the mismatch |rise - fall| / mean at the Liberty table's
middle point (middle input slew, middle load; the load axis scales with drive), and per family
the spread of the clock-to-Q delay (mean of rise and fall) across its drives at those
drive-scaled loads. Both are held to :data:`kanaryflop.tech.sky130.BALANCE_TOL` at tt; ss and
ff are reported beside it.

Which delays pair up for an output:
* an arc with both cell_rise and cell_fall (combinational A -> X, CLK -> Q): its two tables;
* an output with no such arc: the rise of the arc that only rises against the fall of the arc
  that only falls -- the sticky latch's ERR (set by E, cleared by CLR_B), and the Razor's ERR
  (flagged at CLK's falling edge, ``falling_edge`` CLK -> ERR, cell_rise only; cleared at its
  rising edge, ``rising_edge`` CLK -> ERR, cell_fall only).
An arc that only ever moves one way beside an arc with both has no partner and is not a
balance figure.

Before any figure, the Liberty is held to the library (issue 32: a lost edge is a failure, never
a missing figure): every library cell is in it and nothing else, and each cell's delay arcs are
exactly those the library declares (:func:`expected_arcs`), each with the output edges it
declares, every edge with both its delay (cell_rise/cell_fall) and its transition table
(rise_transition/fall_transition). What is missing or extra is listed in ``incomplete``, at
every corner.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from kanaryflop import library
from kanaryflop.libchar import cell_arcs, setclear
from kanaryflop.tech import sky130 as tech
from kanaryflop.views import liberty

LIB_DIR = Path(__file__).resolve().parents[2] / "lib"
CLOCK_TYPES = ("rising_edge", "falling_edge")
DELAY_TYPES = ("combinational", *CLOCK_TYPES, "preset", "clear")
EDGE_TABLES = {e: (f"cell_{e}", f"{e}_transition") for e in ("rise", "fall")}


def tolerance() -> float:
    """The balance tolerance the library commits to, from its one place
    (``kanaryflop.tech.sky130.BALANCE_TOL``). None there, or not a fraction in (0, 1): an error
    (issue 32: a figure is never reported without its verdict)."""
    tol = getattr(tech, "BALANCE_TOL", None)
    if isinstance(tol, bool) or not isinstance(tol, (int, float)) or not 0 < tol < 1:
        raise ValueError(f"no balance tolerance: kanaryflop.tech.sky130.BALANCE_TOL is {tol!r}, "
                         "a fraction in (0, 1) is expected: no verdict without it")
    return float(tol)


def expected_arcs(cell: str) -> dict[tuple[str, str, str], set[str]]:
    """The delay arcs the library declares for a cell, (output, related pin, timing_type) ->
    the output edges each carries: a set/clear latch's preset (rise) and clear (fall)
    (libchar.setclear), any other cell's from its functions or its family's description
    (libchar.cell_arcs)."""
    topo = library.topology(cell)
    if setclear.handles(topo):
        r = setclear.roles(topo)
        return {(r["q"], r["set"], "preset"): {"rise"}, (r["q"], r["clear"], "clear"): {"fall"}}
    return {(a.pin, a.related, a.kind): set(a.edges) for a in cell_arcs.arcs(topo)}


def incomplete(lib: liberty.Group, cells: list[str]) -> list[str]:
    """What the Liberty lacks, or holds beyond, against the library's ``cells`` (see the module
    docstring): one message each."""
    out = []
    found = [c.args[0] for c in lib.find("cell")]
    out += [f"{c}: not in the Liberty (a drive of {family_of(c)} missing)"
            for c in cells if c not in found]
    out += [f"{c}: in the Liberty twice" for c in sorted({c for c in found if found.count(c) > 1})]
    out += [f"{c}: in the Liberty, not a library cell" for c in found if c not in cells]
    for cell in lib.find("cell"):
        name = cell.args[0]
        if name not in cells:
            continue
        want = expected_arcs(name)
        got: dict[tuple[str, str, str], set[str]] = {}
        for pin, rel, kind, t in liberty.timing_arcs(cell):
            tables = {e: [bool(t.find(x)) for x in EDGE_TABLES[e]] for e in EDGE_TABLES}
            if kind not in DELAY_TYPES and not any(any(v) for v in tables.values()):
                continue                                 # a constraint arc
            arc = f"{name} {pin}: {rel} ({kind})"
            if (pin, rel, kind) in got:
                out.append(f"{arc}: twice")
            got[(pin, rel, kind)] = {e for e, (d, _) in tables.items() if d}
            for e, (d, tr) in tables.items():
                if d != tr:
                    have, lack = EDGE_TABLES[e] if d else EDGE_TABLES[e][::-1]
                    out.append(f"{arc}: {have} without {lack}")
        for out_pin in sorted({k[0] for k in want} - {k[0] for k in got}):
            out.append(f"{name} {out_pin}: no delay arc in the Liberty")
        for key in sorted(want):
            arc = f"{name} {key[0]}: {key[1]} ({key[2]})"
            if key[0] not in {k[0] for k in got}:
                continue
            if key not in got:
                out.append(f"{arc}: arc missing")
            elif got[key] != want[key]:
                lost = [EDGE_TABLES[e][0] for e in sorted(want[key] - got[key])]
                extra = [EDGE_TABLES[e][0] for e in sorted(got[key] - want[key])]
                out.append(f"{arc}: " + "; ".join(
                    [f"{x} missing (the library declares it)" for x in lost]
                    + [f"{x} the library does not declare" for x in extra]))
        out += [f"{name} {k[0]}: {k[1]} ({k[2]}): a delay arc the library does not declare"
                for k in sorted(set(got) - set(want))]
    return out


@dataclass(frozen=True)
class Pair:
    """One output's rise and fall delay (ns) at the middle table point."""
    cell: str
    output: str
    rise_arc: str          # "REL (timing_type)"
    fall_arc: str
    rise: float
    fall: float
    slew: float            # ns, the middle input slew
    load: float            # pF, the middle load

    @property
    def mismatch(self) -> float:
        return abs(self.rise - self.fall) / ((self.rise + self.fall) / 2)


def pairs(cell: liberty.Group) -> list[Pair]:
    """Every output's rise/fall pairs (see the module docstring)."""
    name = cell.args[0]
    out: list[Pair] = []
    singles: dict[str, dict[str, tuple]] = {}
    both_seen: set[str] = set()
    for pin, rel, kind, t in liberty.timing_arcs(cell):
        r, f = t.find("cell_rise"), t.find("cell_fall")
        label = f"{rel} ({kind})"
        if r and f:
            (vr, s, l), (vf, _, _) = liberty.middle(r[0]), liberty.middle(f[0])
            out.append(Pair(name, pin, label, label, vr, vf, s, l))
            both_seen.add(pin)
        elif r:
            singles.setdefault(pin, {}).setdefault("rise", (label, *liberty.middle(r[0])))
        elif f:
            singles.setdefault(pin, {}).setdefault("fall", (label, *liberty.middle(f[0])))
    for pin, edges in singles.items():
        if pin in both_seen or len(edges) != 2:
            continue
        (lr, vr, s, l), (lf, vf, _, _) = edges["rise"], edges["fall"]
        out.append(Pair(name, pin, lr, lf, vr, vf, s, l))
    return out


def clock_to_q(cell: liberty.Group) -> float | None:
    """Mean of the clock -> Q rise and fall delay at the middle point (ns), None if the cell has
    no clocked Q."""
    for pin, rel, kind, t in liberty.timing_arcs(cell):
        if pin == "Q" and kind in CLOCK_TYPES and t.find("cell_rise") and t.find("cell_fall"):
            return (liberty.middle(t.find("cell_rise")[0])[0] + liberty.middle(t.find("cell_fall")[0])[0]) / 2
    return None


def family_of(cell: str) -> str:
    """kanaryflop__razor_2 -> kanaryflop__razor: drives of one family share the stem."""
    return cell.rsplit("_", 1)[0]


def report(text: str, tol: float | None = None, cells: list[str] | None = None) -> dict:
    """{"pairs": [...], "skew": {family: {...}}, "failures": [...], "incomplete": [...]} for one
    Liberty text, against the library's ``cells`` (default: every library cell) and the
    tolerance ``tol`` (default: :func:`tolerance`). ``failures`` are the figures over the
    tolerance; ``incomplete`` what the Liberty lacks (:func:`incomplete`), a failure at any
    corner."""
    tol = tolerance() if tol is None else tol
    cells = [c.name for c in library.cells()] if cells is None else cells
    lib = liberty.parse(text)
    res = {"tolerance": tol, "pairs": [], "skew": {}, "failures": [],
           "incomplete": incomplete(lib, cells)}
    ckq: dict[str, dict[str, float]] = {}
    clocked = {family_of(c) for c in cells
               if any(k[0] == "Q" and k[2] in CLOCK_TYPES and e == {"rise", "fall"}
                      for k, e in expected_arcs(c).items())}
    for cell in lib.find("cell"):
        name = cell.args[0]
        for p in pairs(cell):
            res["pairs"].append({"cell": name, "output": p.output, "rise_arc": p.rise_arc,
                                 "fall_arc": p.fall_arc, "rise_ns": p.rise, "fall_ns": p.fall,
                                 "slew_ns": p.slew, "load_pf": p.load,
                                 "mismatch": round(p.mismatch, 4)})
            if p.mismatch > tol:
                res["failures"].append(f"{name} {p.output}: rise {1000 * p.rise:.0f} ps "
                                       f"({p.rise_arc}) vs fall {1000 * p.fall:.0f} ps "
                                       f"({p.fall_arc}): {100 * p.mismatch:.1f} % > "
                                       f"{100 * tol:.0f} %")
        q = clock_to_q(cell)
        if q is not None:
            ckq.setdefault(family_of(name), {})[name] = q
    for fam in sorted(clocked):
        drives = [c for c in cells if family_of(c) == fam]
        per = ckq.get(fam, {})
        if len(drives) < 2:
            continue
        if set(per) != set(drives):
            res["incomplete"].append(f"{fam}: no CLK->Q skew across drives: no CLK->Q of "
                                     f"{', '.join(sorted(set(drives) - set(per)))}")
            continue
        lo, hi = min(per.values()), max(per.values())
        skew = (hi - lo) / (sum(per.values()) / len(per))
        res["skew"][fam] = {"clk_to_q_ns": per, "skew": round(skew, 4)}
        if skew > tol:
            res["failures"].append(f"{fam}: CLK->Q across drives {1000 * lo:.0f}..{1000 * hi:.0f}"
                                   f" ps: skew {100 * skew:.1f} % > {100 * tol:.0f} %")
    return res


def of_cell(cell: str, corner: str = "tt", lib_dir: Path = LIB_DIR) -> dict:
    """The figures of one cell (its pairs, and its family's skew) from the committed Liberty, and
    what the Liberty lacks of the cell or its family."""
    path = lib_dir / liberty.file_name(corner)
    rep = report(path.read_text())
    return {"pairs": [p for p in rep["pairs"] if p["cell"] == cell],
            "skew": rep["skew"].get(family_of(cell)), "tolerance": rep["tolerance"],
            "incomplete": [m for m in rep["incomplete"]
                           if m.split(":")[0].split()[0] in (cell, family_of(cell))]}


def report_md(reports: dict[str, dict]) -> str:
    """reports/balance.md from {corner: report}."""
    tol = next(iter(reports.values()))["tolerance"]
    lines = ["# Rise/fall balance and CLK->Q skew across drives", "",
             "Written by `kanaryflop balance` from the Liberty files in lib/ (R+C extracted "
             "netlists, the project's own ngspice runs), at each table's middle point (middle "
             "input slew, middle load; loads scale with drive). Mismatch = |rise - fall| / "
             f"mean. The committed tolerance is {100 * tol:.0f} %, held at tt (the corner the "
             "cells are sized at); ss and ff are shown beside it.", "",
             "| cell | output | rise arc | fall arc | " + " | ".join(
                 f"{k} rise / fall ps (mismatch)" for k in reports) + " |",
             "|---|---|---|---|" + "---|" * len(reports)]
    first = next(iter(reports.values()))
    key = lambda p: (p["cell"], p["output"], p["rise_arc"], p["fall_arc"])  # noqa: E731
    by_corner = {c: {key(p): p for p in rep["pairs"]} for c, rep in reports.items()}
    for p in first["pairs"]:
        row = [p["cell"], p["output"], p["rise_arc"], p["fall_arc"]]
        for c in reports:
            q = by_corner[c].get(key(p))
            row.append("missing" if q is None else
                       f"{1000 * q['rise_ns']:.0f} / {1000 * q['fall_ns']:.0f} "
                       f"({100 * q['mismatch']:.1f} %)")
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "| family | " + " | ".join(f"{k} CLK->Q per drive ps (skew)" for k in reports)
              + " |", "|---|" + "---|" * len(reports)]
    for fam in first["skew"]:
        row = [fam]
        for rep in reports.values():
            s = rep["skew"].get(fam)
            row.append("missing" if s is None else
                       ", ".join(f"{c.rsplit('_', 1)[1]}: {1000 * v:.0f}"
                                 for c, v in s["clk_to_q_ns"].items())
                       + f" ({100 * s['skew']:.1f} %)")
        lines.append("| " + " | ".join(row) + " |")
    tt = reports.get("tt", first)
    lines += ["", f"tt: {'every output and family within the tolerance' if not tt['failures'] else 'NOT met: ' + '; '.join(tt['failures'])}"]
    for c, rep in reports.items():
        if rep["incomplete"]:
            lines.append(f"{c}: the Liberty is incomplete: {'; '.join(rep['incomplete'])}")
    return "\n".join(lines + [""])


def add_arguments(parser) -> None:
    parser.add_argument("--lib-dir", type=Path, default=LIB_DIR)
    parser.add_argument("--out", type=Path, default=LIB_DIR.parent / "reports" / "balance.md")


def run(args) -> int:
    reps = {c: report((args.lib_dir / liberty.file_name(c)).read_text())
            for c in ("tt", "ss", "ff")}
    out = args.out
    out.write_text(report_md(reps))
    print(f"wrote {out}")
    for f in reps["tt"]["failures"]:
        print(f"kanaryflop balance: tt: {f}")
    for c, rep in reps.items():
        for f in rep["incomplete"]:
            print(f"kanaryflop balance: {c}: incomplete: {f}")
    return 1 if reps["tt"]["failures"] or any(r["incomplete"] for r in reps.values()) else 0
