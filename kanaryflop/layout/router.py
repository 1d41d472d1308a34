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

    tree: set[Node] = set(terms[0]) if len(terms[0]) == 1 else {min(terms[0])}
    remaining = [t for t in terms[1:]]
    # start from the candidate of the first terminal closest to the others
    if len(terms[0]) > 1 and remaining:
        others = [n for t in remaining for n in t]
        tree = {min(terms[0], key=lambda a: min(abs(a[0] - b[0]) + abs(a[1] - b[1]) for b in others))}
    for n in tree:
        if not free(n):
            raise RoutingError(f"{net}: terminal {n} blocked")
    while remaining:
        targets = {n: i for i, t in enumerate(remaining) for n in t}
        dist = {n: 0 for n in tree}
        prev: dict[Node, Node | None] = {n: None for n in tree}
        heap = [(0, n) for n in tree]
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


def edges(tree: set[Node]) -> list[tuple[Node, Node]]:
    """Grid edges between adjacent nodes of one tree."""
    out = []
    for k, r in tree:
        if (k + 1, r) in tree:
            out.append(((k, r), (k + 1, r)))
        if (k, r + 1) in tree:
            out.append(((k, r), (k, r + 1)))
    return out
