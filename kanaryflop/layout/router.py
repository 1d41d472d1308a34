"""A small met1 maze router on the template's grid.

Nodes are (k, row): x = 230 k, y = template.ROWS[row]. A node used by one net blocks the nodes
beside it in the same row (x +- 230) for every other net, which keeps met1 pads 170 nm apart;
rows are 370 nm apart so vertical neighbours never clash. Nets are routed one after another
(Dijkstra from the growing tree to the nearest unreached terminal); if a net fails, the order is
rotated and the whole cell is routed again.
"""
from __future__ import annotations

import heapq
import itertools

from kanaryflop.tech import template as T

Node = tuple[int, int]


class RoutingError(RuntimeError):
    pass


def _route_net(terms: list[set[Node]], owner: dict[Node, str], net: str, kmax: int,
               reserved: dict[Node, str]) -> set[Node]:
    nrows = len(T.ROWS)

    def free(n: Node) -> bool:
        k, r = n
        if not (1 <= k <= kmax and 0 <= r < nrows):
            return False
        for kk in (k - 1, k, k + 1):
            for table in (owner, reserved):
                o = table.get((kk, r))
                if o is not None and o != net:
                    return False
        return True

    # Candidates of one terminal are joined by the terminal's own li1 (a strip or pad), so once
    # a terminal is reached all its free candidates become sources; only nodes on a path are drawn.
    tree: set[Node] = set()
    sources: set[Node] = {n for n in terms[0] if free(n)}
    remaining = list(terms[1:])
    if not sources:
        raise RoutingError(f"{net}: every candidate of terminal {sorted(terms[0])} is blocked")
    while remaining:
        targets = {n: i for i, t in enumerate(remaining) for n in t}
        starts = sources | tree
        dist = {n: 0 for n in starts}
        prev: dict[Node, Node | None] = {n: None for n in starts}
        heap = [(0, n) for n in starts]
        hit = None
        while heap:
            d, n = heapq.heappop(heap)
            if d > dist[n]:
                continue
            if n in targets:
                hit = n
                break
            k, r = n
            for m, c in (((k + 1, r), 1), ((k - 1, r), 1), ((k, r + 1), 3), ((k, r - 1), 3)):
                if m[1] != r and 0 <= m[1] < nrows and _crosses_rail(r, m[1]):
                    continue
                if free(m) and d + c < dist.get(m, 1 << 30):
                    dist[m] = d + c
                    prev[m] = n
                    heapq.heappush(heap, (d + c, m))
        if hit is None:
            raise RoutingError(f"{net}: cannot reach {remaining[0]}")
        n = hit
        while n is not None:
            tree.add(n)
            n = prev[n]
        sources |= {m for m in remaining[targets[hit]] if free(m)}
        remaining.pop(targets[hit])
    return tree


def route(nets: dict[str, list[set[Node]]], kmax: int, tries: int = 24) -> dict[str, set[Node]]:
    """Route every net; returns the node set of each net's tree."""
    order = sorted(nets, key=lambda n: (-len(nets[n]), n))
    last = None
    for attempt, perm in enumerate(itertools.islice(_orders(order), tries)):
        owner: dict[Node, str] = {}
        # single-candidate terminals are reserved for their net from the start
        reserved = {next(iter(t)): n for n, ts in nets.items() for t in ts if len(t) == 1}
        result = {}
        try:
            for net in perm:
                tree = _route_net(nets[net], owner, net, kmax, reserved)
                for nd in tree:
                    owner[nd] = net
                result[net] = tree
            return result
        except RoutingError as e:
            last = e
    raise RoutingError(f"no routing found after {tries} orders: {last}")


def _orders(order: list[str]):
    yield list(order)
    for i in range(1, len(order)):
        yield order[i:] + order[:i]
    yield from itertools.permutations(order)


def _crosses_rail(r0: int, r1: int) -> bool:
    """met1 cannot pass the shared VPWR rail between the two halves."""
    lo, hi = sorted((T.ROWS[r0], T.ROWS[r1]))
    return lo < T.tech.ROW_H < hi


def edges(tree: set[Node]) -> list[tuple[Node, Node]]:
    """Grid edges between adjacent nodes of one tree."""
    out = []
    for k, r in tree:
        if (k + 1, r) in tree:
            out.append(((k, r), (k + 1, r)))
        if (k, r + 1) in tree and not _crosses_rail(r, r + 1):
            out.append(((k, r), (k, r + 1)))
    return out
