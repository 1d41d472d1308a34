"""A two-layer (met1, met2) maze router on the template's grid, with negotiated congestion.

Nodes are (k, i, z): x = 240 k, y = template.ROWS2[i], z = 1 (met1) or 2 (met2). met1 exists only
on the met1 rows (template.ROWS) and never crosses the shared VPWR rail; met2 also has three rows
under the rail, so nets cross between the halves on met2. A via1 joins the layers at a met1 row.

Spacing is kept by occupancy: a node used by a net claims its two neighbours in the same row and
layer (pads 240 apart would touch); a via also claims the met1 nodes of the rows above and below
(its 260 nm pad is too tall for a 370 nm row pitch next to another pad). Nets are routed with
Dijkstra from their growing tree to the nearest unreached terminal; PathFinder passes raise the
price of shared nodes until no node is claimed by two nets.
"""
from __future__ import annotations

import heapq

from kanaryflop.tech import sky130 as tech
from kanaryflop.tech import template as T

Node = tuple[int, int, int]
BLOCKED = "\0"
M1_ROWS = {T.ROWS2.index(y) for y in T.ROWS}
NROWS = len(T.ROWS2)


class RoutingError(RuntimeError):
    """Routing failed; ``congested`` lists the lattice x indices (k) where nets still collide."""

    def __init__(self, msg: str, congested=()):
        super().__init__(msg)
        self.congested = sorted(set(congested))


def m1(k: int, r: int) -> Node:
    """The met1 node at grid x k on met1 row index r (an index into template.ROWS)."""
    return (k, T.ROWS2.index(T.ROWS[r]), 1)


def _crosses_rail(i0: int, i1: int) -> bool:
    lo, hi = sorted((T.ROWS2[i0], T.ROWS2[i1]))
    return lo < tech.ROW_H < hi or tech.ROW_H in (lo, hi)


PASS: set[Node] = set()
# lattice x indices whose met1 nodes (on the rows next to a via's) come too close to the via's
# 320 x 260 pad: centre distance under VIA_REACH (a met1 node or another via pad diagonally)
VIA_REACH = 407
VIA_NEAR: dict[int, list[int]] = {}


def _neighbours(n: Node):
    k, i, z = n
    if n in PASS:                      # straight through on met1 only
        for j in (i - 1, i + 1):
            if j in M1_ROWS and not _crosses_rail(i, j):
                yield (k, j, 1), 1.5
        return
    for kk in (k + 1, k - 1):
        if (kk, i, z) not in PASS:
            yield (kk, i, z), 1.0
    for j in (i - 1, i + 1):
        if not 0 <= j < NROWS:
            continue
        if z == 1:
            if j in M1_ROWS and not _crosses_rail(i, j):
                yield (k, j, 1), 1.5
        else:
            yield (k, j, 2), 1.5
    if i in M1_ROWS and not _near_pass(k, i) and 0 < i < NROWS - 1:
        # (no via on the outermost rows: its 260 nm pad would come within 140 of a VGND rail)
        yield (k, i, 3 - z), 4.0


def _near_pass(k: int, i: int) -> bool:
    """A via here would come too close to a pass-through wire (or be on one)."""
    return any((kk, i, 1) in PASS for kk in (k - 1, k, k + 1))


class Tree(set):
    """A routed net: its nodes, and ``vias``, the (k, i) where the path changes layer (a tree
    may also hold a met1 and a met2 node at one place without a via between them)."""

    def __init__(self, nodes=()):
        super().__init__(nodes)
        self.vias: set[tuple[int, int]] = set()


def _claims(tree: set[Node]):
    """Every node a tree keeps other nets away from."""
    for k, i, z in tree:
        if (k, i, z) in PASS:
            yield (k, i, z)
            continue
        for kk in (k - 1, k, k + 1):
            if (kk, i, z) not in PASS:
                yield (kk, i, z)
        if z == 2 and (k, i, 1) in tree:          # a via
            for j in (i - 1, i + 1):
                if not 0 <= j < NROWS or abs(T.ROWS2[j] - T.ROWS2[i]) >= T.VIA_FREE_PITCH:
                    continue                      # far enough for any pad or node there
                for kk in VIA_NEAR.get(k, (k - 1, k, k + 1)):
                    yield (kk, j, 1)


def _usage(trees: dict[str, set[Node]]) -> dict[Node, set[str]]:
    use: dict[Node, set[str]] = {}
    for net, tree in trees.items():
        for nd in _claims(tree):
            use.setdefault(nd, set()).add(net)
    return use


def _conflicts(trees: dict[str, set[Node]]) -> set[Node]:
    use = _usage(trees)
    return {nd for net, tree in trees.items() for nd in tree if use.get(nd, set()) - {net}}


def route(nets: dict[str, list[set[tuple[int, int]]]], kmax: int,
          tries: int = 120, passes: set[tuple[int, int]] = frozenset(),
          seed: int = 0, xs: list[int] | None = None,
          access: dict[str, tuple[int, int]] | None = None) -> dict[str, set[Node]]:
    """Route every net. Terminals are sets of met1 candidates (k, r) joined by the terminal's own
    li1; the result is each net's set of nodes (k, i, z).

    ``passes`` are met1 nodes (k, r) between two pads far enough apart for a minimum-width
    vertical met1 wire (no landing pad, no via): a net may cross there straight up or down;
    such a node keeps no neighbours and is kept by none.

    ``access`` maps each pin net to its access node (k, r) on the pin's pad: the cell's own
    routing keeps it, and the nodes around it, for that net on both layers (the node and both
    neighbours in its row; on the rows next to it closer than VIA_FREE_PITCH, every node within
    VIA_REACH), so that a block's detailed router can land an mcon with its met1 pad and go up a
    via1 wherever its tracks put them on the pin (its y track is 45 nm off the cell's row: a
    met2 wire on the next row left its via1 pad 125 nm away on the Razor X2's Q)."""
    global PASS, VIA_NEAR
    PASS = {m1(k, r) for k, r in passes}
    VIA_NEAR = {} if xs is None else {
        k: [kk for kk in range(len(xs)) if abs(xs[kk] - xs[k]) < VIA_REACH] for k in range(len(xs))}
    # a pass-through carries no landing pad: never a terminal's contact point
    terms = {n: [{m1(k, r) for k, r in t if m1(k, r) not in PASS} for t in ts]
             for n, ts in nets.items()}
    hard: dict[Node, str] = {}
    for n, ts in terms.items():
        for t in ts:
            if len(t) == 1:
                (k, i, z), = t
                if hard.get((k, i, z), n) not in (n, BLOCKED):
                    raise RoutingError(f"terminals of {n} and {hard[(k, i, z)]} meet at {(k, i)}")
                hard[(k, i, z)] = n
                for kk in (k - 1, k + 1):    # the gap between two pins' pads is nobody's
                    if (kk, i, z) in PASS:
                        continue
                    hard[(kk, i, z)] = n if hard.get((kk, i, z), n) == n else BLOCKED
    for n, (k, r) in (access or {}).items():
        _, i, _ = m1(k, r)
        keep = [(kk, i) for kk in (k - 1, k, k + 1)]
        keep += [(kk, j) for j in (i - 1, i + 1)
                 if 0 <= j < NROWS and abs(T.ROWS2[j] - T.ROWS2[i]) < T.VIA_FREE_PITCH
                 for kk in VIA_NEAR.get(k, (k - 1, k, k + 1))]
        for kk, j in keep:
            for z in (1, 2):
                if (kk, j, z) not in PASS:
                    hard[(kk, j, z)] = n if hard.get((kk, j, z), n) == n else BLOCKED
    hist: dict[Node, float] = {}
    trees: dict[str, set[Node]] = {}
    order = sorted(terms, key=lambda n: (len(terms[n]), n))
    if seed:   # another net order (PathFinder's result depends on it)
        import random
        random.Random(seed).shuffle(order)
    pres = 0.5
    conflicts: set[Node] = set()
    for _ in range(tries):
        for net in order:
            trees.pop(net, None)
            trees[net] = _route_one(terms[net], net, kmax, hard, _usage(trees), hist, pres)
        conflicts = _conflicts(trees)
        if not conflicts:
            return trees
        for nd in conflicts:
            hist[nd] = hist.get(nd, 0.0) + 1.0
        pres *= 1.5
    use = _usage(trees)
    who = {nd: sorted(use.get(nd, ())) for nd in sorted(conflicts)[:6]}
    err = RoutingError(f"congestion left after {tries} passes at {who}",
                       [k for k, _, _ in conflicts])
    err.trees = trees
    raise err


def _route_one(terms, net, kmax, hard, usage, hist, pres) -> set[Node]:
    def cost(n: Node) -> float | None:
        k, i, z = n
        if not (1 <= k <= kmax and 0 <= i < NROWS) or (z == 1 and i not in M1_ROWS):
            return None
        h = hard.get(n)
        if h is not None and h != net:
            return None
        others = len(usage.get(n, set()) - {net})
        return (1.0 + hist.get(n, 0.0)) * (1.0 + pres * others) * (1.3 if z == 2 else 1.0)

    sources = {n for n in terms[0] if cost(n) is not None}
    if not sources:
        raise RoutingError(f"{net}: every candidate of terminal {sorted(terms[0])} is blocked")
    tree: Tree = Tree()
    remaining = list(terms[1:])
    while remaining:
        targets = {n: i for i, t in enumerate(remaining) for n in t}
        starts = sources | tree
        dist = {n: 0.0 for n in starts}
        prev: dict[Node, Node | None] = {n: None for n in starts}
        heap = [(0.0, n) for n in starts]
        hit = None
        while heap:
            d, n = heapq.heappop(heap)
            if d > dist[n]:
                continue
            if n in targets:
                hit = n
                break
            for m, step in _neighbours(n):
                c = cost(m)
                if c is None:
                    continue
                nd = d + step * c
                if nd < dist.get(m, float("inf")):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(heap, (nd, m))
        if hit is None:
            raise RoutingError(f"{net}: cannot reach {sorted(remaining[0])}")
        n = hit
        while n is not None:
            tree.add(n)
            p = prev[n]
            if p is not None and p[:2] == n[:2]:       # a layer change: a via
                tree.vias.add(n[:2])
            n = p
        sources |= {m for m in remaining[targets[hit]] if cost(m) is not None}
        remaining.pop(targets[hit])
    if not tree:
        tree = Tree({min(sources)})
    return tree


def edges(tree: set[Node]) -> list[tuple[Node, Node]]:
    """Wire segments between adjacent nodes of one tree on one layer."""
    out = []
    for k, i, z in tree:
        if (k + 1, i, z) in tree:
            out.append(((k, i, z), (k + 1, i, z)))
        j = i + 1
        if (k, j, z) in tree and (z == 2 or not _crosses_rail(i, j)):
            out.append(((k, i, z), (k, j, z)))
    return out
