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


def code(*packages: str) -> str:
    """Every source file of the named sub-packages of kanaryflop ("libchar", "tech", ...; ""
    for the package's own top-level modules), each with its path."""
    files = sorted(f for p in packages for f in (PACKAGE / p).glob("*.py"))
    if not files:
        raise ValueError(f"keys.code: no source file in {packages}")
    return sha(*(part for f in files
                 for part in (str(f.relative_to(PACKAGE)).encode(), f.read_bytes())))


def models(corner: str) -> str:
    """The kit's model text of ``corner`` (its ``.lib`` section, every include expanded) and
    where it was read from."""
    return sha(str(tech.NGSPICE_LIB).encode(), "\n".join(tech.model_section(corner)).encode())


def fresh() -> bool:
    """Whether stored results are refused (NOCACHE set in the environment)."""
    return bool(os.environ.get(NOCACHE))
