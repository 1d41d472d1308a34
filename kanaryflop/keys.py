"""Content keys: one hash of every input a stored result depends on, so that a result is reused
exactly while its inputs are unchanged and re-computed as soon as one changes.

The stored results of the library (the Liberty characterisation database lib/libchar/, the P:N
characterisation reports/characterise.json) carry such a key; the step that computes them reuses
one whose key is the current inputs' (``KANARYFLOP_NOCACHE=1`` refuses every stored result:
the benchmark's cold figures). Used by kanaryflop.libchar.run and kanaryflop.characterise.run.
"""
from __future__ import annotations

import hashlib
import os
from pathlib import Path

from kanaryflop.tech import sky130 as tech

PACKAGE = Path(__file__).resolve().parent
NOCACHE = "KANARYFLOP_NOCACHE"      # set (non-empty): every stored result is refused


def sha(*parts: bytes) -> str:
    """One hash of the parts (each hashed first: no two lists of parts collide by
    concatenation)."""
    h = hashlib.sha256()
    for p in parts:
        h.update(hashlib.sha256(p).digest())
    return h.hexdigest()


def code(*names: str) -> str:
    """Every source file named: a sub-package of kanaryflop ("libchar": all its modules) or one
    module ("verify/sweep.py"), each with its path."""
    files = set()
    for n in names:
        p = PACKAGE / n
        if p.is_dir():
            files.update(p.glob("*.py"))
        elif p.suffix == ".py" and p.is_file():
            files.add(p)
        else:
            raise ValueError(f"keys.code: {n!r} is neither a sub-package nor a module of "
                             f"kanaryflop")
    if not files:
        raise ValueError(f"keys.code: no source file in {names}")
    return sha(*(part for f in sorted(files)
                 for part in (str(f.relative_to(PACKAGE)).encode(), f.read_bytes())))


def models(corner: str) -> str:
    """The kit's model text of ``corner`` (its ``.lib`` section, every include expanded) and
    where it was read from."""
    return sha(str(tech.NGSPICE_LIB).encode(), "\n".join(tech.model_section(corner)).encode())


def fresh() -> bool:
    """Whether stored results are refused (NOCACHE set in the environment)."""
    return bool(os.environ.get(NOCACHE))
