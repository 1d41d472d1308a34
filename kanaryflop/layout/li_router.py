"""li1-first router of the dense template: li1 everywhere, met1 jumpers only where li1 cannot pass.

The lattice is the laygo2 li1 grid of the cell: x on every S/D, gate and li1 pin-track column,
y on the li1 tracks (LI_OFFSET_Y + k LI_PITCH_Y). A li1 node is a 170 nm square; a met1 node is
an mcon pad (290 x 230). Fixed shapes (contact strips, gate-contact pads, power strips, rails)
make the nodes they overlap terminals of their net and block the nodes of other nets that would
come closer than the layer's spacing; a routed node blocks other nets the same way. met1 never
comes within m1.space of a rail (so it never crosses the VPWR rail: nets change rows on li1).

Routing is negotiated congestion (PathFinder): every net is routed by Dijkstra from its growing
tree to the nearest unreached terminal, with a price on nodes other nets use and a history that
grows where they collide, for a fixed number of passes in a fixed net order. met1 costs
``M1_COST`` per nm and each mcon ``VIA_COST``, so it is used only where li1 has no way through.
Deterministic: the same cell always routes the same way; nothing is kept from one build to the next.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass

from kanaryflop.layout.shapes import Rect
from kanaryflop.tech import sky130 as tech

R = tech.R
LI_HALF = R["li.width"] // 2                                   # 85
M1_HALF_X = R["mcon.size"] // 2 + R["m1.mcon_enc2"]            # 145
M1_HALF_Y = R["mcon.size"] // 2 + R["m1.mcon_enc"]             # 115
M1_COST = 4
VIA_COST = 3000
PASSES = 60

Node = tuple[int, int, int]          # (x index, y index, layer 0 = li1 / 1 = met1)


class RoutingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fixed:
    layer: str            # "li1" or "met1"
    rect: Rect
    net: str


def _square(x: int, y: int, z: int) -> Rect:
    if z == 0:
        return Rect(x - LI_HALF, y - LI_HALF, x + LI_HALF, y + LI_HALF)
    return Rect(x - M1_HALF_X, y - M1_HALF_Y, x + M1_HALF_X, y + M1_HALF_Y)


class Lattice:
    def __init__(self, xs: list[int], ys: list[int], m1_ys: list[int], fixed: list[Fixed]):
        self.xs, self.ys = xs, ys
        self.m1_rows = {ys.index(y) for y in m1_ys if y in ys}
        self.fixed = fixed
        # owner of each node made by fixed shapes, and nodes they block for other nets
        self.owner: dict[Node, str] = {}
        self.blocked: dict[Node, set[str]] = {}
        self._index_fixed()

    def nodes(self):
        for i in range(len(self.xs)):
            for j in range(len(self.ys)):
                yield (i, j, 0)
                if j in self.m1_rows:
                    yield (i, j, 1)

    def xy(self, n: Node) -> tuple[int, int]:
        return self.xs[n[0]], self.ys[n[1]]

    def square(self, n: Node) -> Rect:
        x, y = self.xy(n)
        return _square(x, y, n[2])

    def _index_fixed(self):
        for n in self.nodes():
            sq = self.square(n)
            layer = "li1" if n[2] == 0 else "met1"
            rule = R["li.space"] if n[2] == 0 else R["m1.space"]
            for f in self.fixed:
                if f.layer != layer:
                    continue
                if f.rect.overlaps(sq) and self._covers(f.rect, sq, n[2]):
                    self.owner.setdefault(n, f.net)
                    if self.owner[n] != f.net:
                        self.blocked.setdefault(n, set()).add("*")
                elif f.rect.spacing(sq) < rule or f.rect.overlaps(sq):
                    self.blocked.setdefault(n, set()).add(f.net)

    @staticmethod
    def _covers(rect: Rect, sq: Rect, z: int) -> bool:
        """A fixed li1 shape makes a node its own when the node's centre lies on it (a wire from
        the node then joins the shape without a notch)."""
        cx, cy = (sq.x0 + sq.x1) // 2, (sq.y0 + sq.y1) // 2
        return rect.x0 <= cx <= rect.x1 and rect.y0 <= cy <= rect.y1

    def usable(self, n: Node, net: str) -> bool:
        own = self.owner.get(n)
        if own is not None and own != net:
            return False
        b = self.blocked.get(n, ())
        return not any(o != net for o in b)

    def neighbours(self, n: Node):
        i, j, z = n
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            a, b = i + di, j + dj
            if 0 <= a < len(self.xs) and 0 <= b < len(self.ys):
                if z == 1 and b not in self.m1_rows:
                    continue
                yield (a, b, z)
        if j in self.m1_rows:
            yield (i, j, 1 - z)

    def conflicts(self, n: Node) -> list[Node]:
        """Nodes another net may not use while this one is used (closer than the spacing)."""
        i, j, z = n
        sq = self.square(n)
        rule = R["li.space"] if z == 0 else R["m1.space"]
        out = []
        reach = 2 * M1_HALF_X + R["m1.space"]        # no square beyond this x distance is near
        x = self.xs[i]
        for a in range(len(self.xs)):
            if abs(self.xs[a] - x) >= reach:
                continue
            for b in range(max(0, j - 1), min(len(self.ys), j + 2)):
                m = (a, b, z)
                if m == n or (z == 1 and b not in self.m1_rows):
                    continue
                if self.square(m).spacing(sq) < rule:
                    out.append(m)
        return out


def route(lat: Lattice, terminals: dict[str, list[set[Node]]],
          pins: dict[str, set[Node]] | None = None) -> dict[str, list[list[Node]]]:
    """Route every net (terminals: groups of nodes already joined) and return, per net, its paths
    (lists of nodes, each from the tree to a newly reached terminal). A net in ``pins`` must
    also reach one of its pin nodes (any one: only the path to it joins the net)."""
    pins = pins or {}
    nets = sorted(terminals)
    for net in nets:
        for grp in terminals[net]:
            bad = [n for n in grp if not lat.usable(n, net)]
            if len(bad) == len(grp):
                raise RoutingError(f"terminal of {net} at {[lat.xy(n) for n in grp]} is blocked")
    conflicts_cache: dict[Node, list[Node]] = {}

    def conf(n):
        if n not in conflicts_cache:
            conflicts_cache[n] = lat.conflicts(n)
        return conflicts_cache[n]

    history: dict[Node, float] = {}
    result: dict[str, list[list[Node]]] = {}
    for p in range(PASSES):
        pres = 0.5 * (1.6 ** p)
        used: dict[Node, set[str]] = {}         # node -> nets occupying or claiming it
        result = {}
        for net in nets:
            paths = _route_net(lat, net, terminals[net], used, history, pres, pins.get(net))
            result[net] = paths
            for path in paths:
                for n in path:
                    used.setdefault(n, set()).add(net)
                    for m in conf(n):
                        used.setdefault(m, set()).add(net)
        # a pass free of congestion may still hop one net's mcons too close: penalise those
        over = _overused(result, used, conf) or _close_vias(lat, result)
        if not over:
            return result
        for n in over:
            history[n] = history.get(n, 0.0) + 1.0
    err = RoutingError(f"no legal routing after {PASSES} passes; congested at "
                       f"{sorted({lat.xy(n) for n in over})[:12]}")
    err.congested = sorted(lat.xy(n) for n in over)     # for a caller that widens the cell
    raise err


def _close_vias(lat: Lattice, result) -> set[Node]:
    """Nodes of mcons of one net closer than ct.2 allows (a path that hops onto met1 and
    straight back, or two branches): counted as overuse, so later passes avoid them."""
    out = set()
    for net, paths in result.items():
        cuts = [(a, b) for path in paths for a, b in zip(path, path[1:]) if a[2] != b[2]]
        for k, (a, b) in enumerate(cuts):
            for c, d in cuts[k + 1:]:
                if not _via_clear(lat.xy(a), [lat.xy(c)]):
                    out |= {a, b, c, d}
    return out


def _overused(result, used, conf) -> set[Node]:
    over = set()
    for net, paths in result.items():
        for path in paths:
            for n in path:
                if any(o != net for o in used.get(n, ())):
                    over.add(n)
    return over


def _route_net(lat: Lattice, net: str, groups: list[set[Node]], used, history, pres, pin=None):
    groups = [set(n for n in g if lat.usable(n, net)) for g in groups]
    tree = set(groups[0])
    left = [g for g in groups[1:]]
    paths = []
    vias: list[tuple[int, int]] = []        # the net's mcons so far: others keep ct.2 from them
    while left or (pin and not tree & pin):
        if not left:
            left = [set(n for n in pin if lat.usable(n, net))]
            pin = None
        targets = {n: k for k, g in enumerate(left) for n in g}
        dist = {n: 0.0 for n in tree}
        prev: dict[Node, Node] = {}
        heap = [(0.0, n) for n in sorted(tree)]
        heapq.heapify(heap)
        hit = None
        while heap:
            d, n = heapq.heappop(heap)
            if d > dist.get(n, float("inf")):
                continue
            if n in targets:
                hit = n
                break
            for m in lat.neighbours(n):
                if not lat.usable(m, net):
                    continue
                if m[2] != n[2] and not _via_clear(lat.xy(m), vias):
                    continue
                step = _step_cost(lat, n, m)
                others = len([o for o in used.get(m, ()) if o != net])
                c = step * (1.0 + history.get(m, 0.0)) + others * pres * step
                nd = d + c
                if nd < dist.get(m, float("inf")):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(heap, (nd, m))
        if hit is None:
            raise RoutingError(f"{net}: no path to terminal "
                               f"{sorted(lat.xy(n) for n in left[0])[:3]}")
        path = [hit]
        while path[-1] not in tree:
            path.append(prev[path[-1]])
        path.reverse()
        paths.append(path)
        vias += [lat.xy(a) for a, b in zip(path, path[1:]) if a[2] != b[2]]
        k = targets[hit]
        tree |= set(path) | left[k]
        left.pop(k)
    return paths


def _via_clear(xy: tuple[int, int], vias: list[tuple[int, int]]) -> bool:
    """An mcon at xy keeps ct.2's spacing from the net's other mcons (same-net cuts too)."""
    size, space = R["mcon.size"], R["mcon.space"]
    for x, y in vias:
        dx = max(abs(xy[0] - x) - size, 0)
        dy = max(abs(xy[1] - y) - size, 0)
        if (dx or dy) and dx * dx + dy * dy < space * space:
            return False
    return True


def _step_cost(lat: Lattice, a: Node, b: Node) -> float:
    if a[2] != b[2]:
        return VIA_COST
    (xa, ya), (xb, yb) = lat.xy(a), lat.xy(b)
    length = abs(xa - xb) + abs(ya - yb)
    return length * (M1_COST if a[2] == 1 else 1)
