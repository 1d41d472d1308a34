"""Compose a stick plan from stages placed left to right in the two rows of the cell.

A stage is a small group of islands (a clocked inverter, an inverter, an AOI) written relative to
its own first S/D column. :class:`RowComposer` places each stage at the leftmost position where

- every island of the stage starts at least two S/D columns after the last island of its region
  (one empty column keeps the diffusion spacing), or exactly on that island's last S/D column
  when both are the same supply rail, and then the two islands merge into one strip;
- its gate columns lie right of every gate column the same row already uses (a column carries
  one net per row), unless a stage asks to share a column with the same net.

Bottom row = regions NB and PB, top row = PT and NT. The stages' text is the same stick
notation :meth:`stick.Island.parse` reads.
"""
from __future__ import annotations

from dataclasses import dataclass

from kanaryflop.layout.stick import RAILS, Island

ROW_OF = {"NB": "B", "PB": "B", "PT": "T", "NT": "T"}


@dataclass
class Part:
    region: str
    offset: int           # S/D column of the island's first node, relative to the stage
    text: str             # "n0 g0 n1 ..." stick notation
    w: int


class RowComposer:
    def __init__(self):
        self.islands: dict[str, list[list]] = {r: [] for r in ROW_OF}   # [start, terms, gates, w]
        self.last_gate: dict[str, int] = {"B": -1, "T": -1}
        self.anchor: dict[str, int] = {}

    def _fits(self, s: int, parts: list[Part]) -> bool | None:
        row_gates: dict[str, list[int]] = {}
        for p in parts:
            tok = p.text.split()
            a = s + p.offset
            if a < 0:
                return False
            isl = self.islands[p.region]
            if isl:
                start, terms, gates, w = isl[-1]
                end = start + len(gates)
                merge = (a == end and tok[0] == terms[-1] and tok[0] in RAILS and w == p.w)
                if not (a >= end + 2 or merge):
                    return False
            for i, g in enumerate(tok[1::2]):
                if g != "-":
                    row_gates.setdefault(ROW_OF[p.region], []).append(a + i)
        return all(min(cols) > self.last_gate[row] for row, cols in row_gates.items())

    def _origin(self, parts: list[Part], at_least: int) -> int:
        s = at_least
        while not self._fits(s, parts):
            s += 1
        return s

    def place(self, parts: list[Part], name: str = "", at_least: int = 0,
              flip: bool = True) -> int:
        """Place a stage, or its mirror image if that ends further left (``flip``); returns
        the stage's S/D origin."""
        options = [parts] + ([reversed_stage(parts)] if flip else [])
        best = min(options, key=lambda ps: (self._origin(ps, at_least) + _span(ps),
                                            options.index(ps)))
        parts = best
        s = self._origin(parts, at_least)
        for p in parts:
            tok = p.text.split()
            a = s + p.offset
            isl = self.islands[p.region]
            terms, gates = tok[0::2], tok[1::2]
            if isl and isl[-1][0] + len(isl[-1][2]) == a:      # merge on a shared rail
                isl[-1][1].extend(terms[1:])
                isl[-1][2].extend(gates)
            else:
                isl.append([a, list(terms), list(gates), p.w])
            used = [a + i for i, g in enumerate(gates) if g != "-"]
            if used:
                row = ROW_OF[p.region]
                self.last_gate[row] = max(self.last_gate[row], max(used))
        if name:
            self.anchor[name] = s
        return s

    def result(self) -> tuple[list[Island], int]:
        """The islands, and the number of S/D columns the plan needs."""
        out = []
        n_sd = 0
        for region, isls in self.islands.items():
            for start, terms, gates, w in isls:
                text = " ".join(t for pair in zip(terms, gates + [""]) for t in pair if t)
                out.append(Island.parse(region, start, text, w))
                n_sd = max(n_sd, start + len(gates) + 1)
        return out, n_sd


def _span(parts: list[Part]) -> int:
    return max(p.offset + len(p.text.split()) // 2 for p in parts)


def reversed_stage(parts: list[Part]) -> list[Part]:
    """The stage mirrored left to right (same devices, same series order from each rail)."""
    n = _span(parts)
    return [Part(p.region, n - (p.offset + len(p.text.split()) // 2),
                 " ".join(reversed(p.text.split())), p.w) for p in parts]


def _row_options(stages) -> list[tuple[int, tuple]]:
    """Every (length, choice) of one row's stages, shortest first."""
    import itertools
    options = []
    for st in stages:
        alts = st.alternatives if isinstance(st, Alternatives) else [st]
        options.append([a for alt in alts for a in (alt, reversed_stage(alt))])
    out = []
    for choice in itertools.product(*options):
        trial = RowComposer()
        end = 0
        for st in choice:
            o = trial.place(st, flip=False)
            end = max(end, o + _span(st))
        out.append((end, choice))
    out.sort(key=lambda t: t[0])
    return out


@dataclass
class Stage:
    """A stage of a cell: ``build(row)`` gives its Parts (or Alternatives) in row "B" or "T";
    ``rows`` are the rows it may take. Stages keep their listed order within a row."""
    name: str
    build: object
    rows: str = "BT"


def arrangements(stages: list[Stage], limit: int = 8):
    """Arrangements of the stages, shortest rows first: every assignment of the stages to
    their allowed rows, and in each row every choice of alternative and orientation (as
    written or mirrored), searched exhaustively. Yields (composer, {stage name: (row,
    origin)}) for the ``limit`` arrangements whose longer row is shortest (ties: the shorter
    total)."""
    import itertools
    flexible = [st for st in stages if len(st.rows) > 1]
    cache: dict[tuple, list] = {}
    found = []
    for assign in itertools.product(*[st.rows for st in flexible]):
        row_of = {st.name: st.rows for st in stages}
        row_of.update({st.name: r for st, r in zip(flexible, assign)})
        per_row = []
        for row in "BT":
            names = tuple(st.name for st in stages if row_of[st.name] == row)
            if (names, row) not in cache:
                built = [st.build(row) for st in stages if row_of[st.name] == row]
                cache[(names, row)] = _row_options(built)[:limit]
            per_row.append((names, cache[(names, row)]))
        for (nb, ob), (nt, ot) in [(per_row[0], per_row[1])]:
            for cb in ob:
                for ct in ot:
                    found.append((max(cb[0], ct[0]), cb[0] + ct[0], nb, cb[1], nt, ct[1]))
    found.sort(key=lambda f: (f[0], f[1]))
    for _, _, nb, cb, nt, ct in found[:limit]:
        c = RowComposer()
        where = {}
        for names, choice, row in ((nb, cb, "B"), (nt, ct, "T")):
            for name, st in zip(names, choice):
                where[name] = (row, c.place(st, flip=False))
        yield c, where


def realise_first(stages: list[Stage], make_plan, limit: int = 8, widen_rounds: int = 8,
                  tries: int = 40, seeds: int = 3, all_wide: bool = False):
    """The first arrangement (shortest first) whose plan realises, with its shapes.

    ``make_plan(composer, where, wide)`` turns an arrangement into a Plan. When routing fails,
    the through nearest the congestion is widened (stick.WIDE_GAP: a met1 node between the
    through and each pad beside it) and the plan is routed again, up to ``widen_rounds``
    times; then the next arrangement is tried (``all_wide``: every through widened from the
    start). Raises the last error if none realises."""
    from kanaryflop.layout import stick
    from kanaryflop.layout.router import RoutingError
    last = None
    for c, where in arrangements(stages, limit):
        wide: set[int] = set(make_plan(c, where, frozenset()).geometry.thr) if all_wide else set()
        for _ in range(widen_rounds + 1):
            plan = make_plan(c, where, frozenset(wide))
            congested: list[int] = []
            try:
                for seed in range(seeds):       # other net orders before widening
                    plan.route_tries, plan.route_seed = tries, seed
                    try:
                        return plan, stick.realise(plan)
                    except RoutingError as e:
                        last = e
                        congested += e.congested
            except stick.PlanError as e:        # this arrangement cannot be drawn
                last = e
                break
            geo = plan.geometry
            near = [geo.sd_of_x(geo.x(k)) for k in congested if k < len(geo.lattice)]
            # widen the narrow through closest to most of the congestion
            cand = sorted(geo.thr - wide, key=lambda i: sum(abs(i - n) for n in near))
            if not cand or not near:
                break
            wide.add(cand[0])
    raise last


def realise_narrowest(stages: list[Stage], make_plan, limit: int = 60, tries: int = 80,
                      seeds: int = 3, hint: tuple[int, int] | None = None):
    """The narrowest plan that routes: the ``limit`` shortest arrangements are turned into
    plans, ranked by their real width (throughs widen a plan, so S/D count alone misleads),
    and routed in that order with ``seeds`` net orders each. ``hint`` = (rank, seed) of a
    known winner is tried first (the build records it, so a rebuild routes once); if it no
    longer routes, the search runs. Returns (plan, shapes, (rank, seed))."""
    from kanaryflop.layout import stick
    from kanaryflop.layout.router import RoutingError
    plans = [make_plan(c, where, frozenset()) for c, where in arrangements(stages, limit)]
    order = sorted(range(len(plans)), key=lambda r: (plans[r].width, r))
    attempts = [(r, sd) for r in order for sd in range(seeds)]
    if hint is not None and hint[0] < len(plans):
        attempts.insert(0, hint)
    last = None
    for rank, seed in attempts:
        plan = plans[rank]
        plan.route_tries, plan.route_seed = tries, seed
        try:
            return plan, stick.realise(plan), (rank, seed)
        except (RoutingError, stick.PlanError) as e:
            last = e
    raise last


@dataclass
class Alternatives:
    """Equivalent layouts of one stage (same devices), for :func:`compose` to choose from."""
    alternatives: list[list[Part]]


# --- stages ---------------------------------------------------------------------------------
def inverter(a: str, y: str, wn: int, wp: int, row: str = "B", fingers: int = 1,
             p_first: str = "VPWR") -> list[Part]:
    """``fingers`` inverter fingers on shared gate columns: "VPWR a y a VPWR ..." over
    "VGND a y a VGND ...": the outputs are throughs."""
    p_nodes, n_nodes = ["VPWR"], ["VGND"]
    for f in range(fingers):
        out = y if f % 2 == 0 else "VPWR"
        p_nodes.append(out)
        n_nodes.append(y if f % 2 == 0 else "VGND")
    p = " ".join(x for i, n in enumerate(p_nodes) for x in ((n, a) if i < fingers else (n,)))
    n = " ".join(x for i, m in enumerate(n_nodes) for x in ((m, a) if i < fingers else (m,)))
    pr, nr = ("PB", "NB") if row == "B" else ("PT", "NT")
    return [Part(pr, 0, p, wp), Part(nr, 0, n, wn)]


def split_inverter(a: str, y: str, wn: int, wp: int, row: str = "B") -> list[Part]:
    """An inverter whose pfet and nfet gates stand in neighbouring columns (the gate net gets a
    pad in each): "VPWR a y" then "y a VGND", the output a through. It fits the zig-zag of
    clocked inverters without the empty columns a shared-gate inverter needs."""
    pr, nr = ("PB", "NB") if row == "B" else ("PT", "NT")
    return [Part(pr, 0, f"VPWR {a} {y}", wp), Part(nr, 1, f"{y} {a} VGND", wn)]


def any_inverter(a: str, y: str, wn: int, wp: int, row: str = "B") -> Alternatives:
    return Alternatives([inverter(a, y, wn, wp, row), split_inverter(a, y, wn, wp, row)])


def clocked_inverter(data: str, out: str, p_clk: str, n_clk: str, wn: int, wp: int,
                     internal: str, row: str = "B", mirrored: bool = False) -> list[Part]:
    """VPWR -p_clk- .p -data- out over out -data- .n -n_clk- VGND, the output a through; the
    pfets take the first two gate columns and the nfets the next two (or the mirror image:
    nfets first), so each stack's clock device sits at its rail."""
    pr, nr = ("PB", "NB") if row == "B" else ("PT", "NT")
    if not mirrored:
        return [Part(pr, 0, f"VPWR {p_clk} .{internal}p {data} {out}", wp),
                Part(nr, 2, f"{out} {data} .{internal}n {n_clk} VGND", wn)]
    return [Part(nr, 0, f"VGND {n_clk} .{internal}n {data} {out}", wn),
            Part(pr, 2, f"{out} {data} .{internal}p {p_clk} VPWR", wp)]
