"""The count of ngspice simulations, for ``kanaryflop bench`` (:mod:`kanaryflop.bench`).

Every ngspice simulation the project runs passes through :func:`record` just before ngspice
is asked for it: a batch run of a deck (``ngspice -b``), one ``run`` in an interactive session,
one analysis of the P:N characterisation's session. When the environment variable
``KANARYFLOP_SIM_LOG`` names a file, :func:`record` appends one line to it,
``<kind>\\t<cell>\\n`` (the cell ``-`` when the deck simulates no single cell), with
``O_APPEND`` in one ``write``: lines from any number of processes and threads (pytest-xdist
workers, the sign-off's process pool, the characterisation's thread pool) neither interleave
nor overwrite each other. Unset, it does nothing. :func:`count` reads such a file back.
"""
from __future__ import annotations

import os
from collections import Counter
from pathlib import Path

ENV = "KANARYFLOP_SIM_LOG"
UNKNOWN = "-"      # the cell of a simulation of no single cell (several cells, or none)


def record(kind: str, cell: str | None = None) -> None:
    """One simulation of ``kind`` (where it was run from), of ``cell`` if it simulates one."""
    path = os.environ.get(ENV)
    if not path:
        return
    for what, v in (("kind", kind), ("cell", cell or UNKNOWN)):
        if not v or any(ch in v for ch in "\t\n"):
            raise ValueError(f"simlog.record: {what} {v!r} is empty or holds a tab or newline")
    line = f"{kind}\t{cell or UNKNOWN}\n".encode()
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line)
    finally:
        os.close(fd)


def count(path: str | Path) -> dict:
    """{"total": simulations, "by_kind": {kind: n}, "by_cell": {cell: n}} of a log written by
    :func:`record` (no file: none). A line not of that form is an error naming its number."""
    path = Path(path)
    kinds: Counter = Counter()
    cells: Counter = Counter()
    total = 0
    if path.exists():
        for i, line in enumerate(path.read_text().splitlines(), 1):
            parts = line.split("\t")
            if len(parts) != 2 or not all(parts):
                raise ValueError(f"{path}:{i}: not '<kind>\\t<cell>': {line!r}")
            kinds[parts[0]] += 1
            cells[parts[1]] += 1
            total += 1
    return {"total": total, "by_kind": dict(sorted(kinds.items())),
            "by_cell": dict(sorted(cells.items()))}
