"""Planted faults: a copy of the kanaryflop package with patches of tests/faults/ applied, and
code run in that copy.

A planted fault is a patch under tests/faults/ (its first lines say it is a deliberate test bug),
never a switch in the product. :func:`patched_copy` copies the repository's package (and what it
reads beside itself: specs/ and reports/characterise.json) under a folder of the test's, checks
each named patch with ``patch -p1 --dry-run`` (no fuzz) and fails clearly if one does not apply,
then applies it. :func:`call` runs one function of the copy in a subprocess whose ``kanaryflop``
is the copy's (checked), arguments and result passed as JSON; a ``ValueError`` raised in the
copy is raised again here with its message, anything else fails the test with the copy's
traceback.

``python tests/planted.py ROOT PATCH...`` makes such a copy from the command line
(tests/naive_stack.py uses it).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).resolve().parent / "faults"
# beside the package, read by it (kanaryflop.spec.DEFAULT_SPECS, kanaryflop.sizing.DEFAULT_REPORT)
SPECS = "specs"
READ_REPORTS = ("characterise.json",)


class PatchError(RuntimeError):
    """A patch of tests/faults/ that does not apply to the package as it is."""


def _fail(msg: str):
    try:
        import pytest
    except ImportError:          # run as a script
        raise PatchError(msg) from None
    pytest.fail(msg, pytrace=False)


def patched_copy(root: Path, *patches: str) -> Path:
    """A copy of the repository's kanaryflop package under ``root`` with each named patch of
    tests/faults/ applied in order (``patch -p1``, no fuzz; each checked with ``--dry-run``
    first). Returns ``root``, the folder to put on PYTHONPATH."""
    root = Path(root).resolve()
    root.mkdir(parents=True, exist_ok=True)
    shutil.copytree(REPO / "kanaryflop", root / "kanaryflop",
                    ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    (root / SPECS).symlink_to(REPO / SPECS, target_is_directory=True)
    (root / "reports").mkdir(exist_ok=True)
    for name in READ_REPORTS:
        shutil.copy2(REPO / "reports" / name, root / "reports" / name)
    for name in patches:
        p = FAULTS / name
        if not p.is_file():
            _fail(f"no planted fault {p}")
        first = p.read_text().splitlines()[0]
        if not first.startswith("DELIBERATE TEST"):
            _fail(f"{p}: its first line does not say it is a deliberate test patch: {first!r}")
        args = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(p)]
        dry = subprocess.run(args + ["--dry-run"], cwd=root, capture_output=True, text=True)
        if dry.returncode != 0:
            _fail(f"tests/faults/{name} does not apply to the package (patch -p1 --dry-run "
                  f"--fuzz=0, after {list(patches[:patches.index(name)])}): the code it patches "
                  f"has changed; remake the patch.\n{dry.stdout}{dry.stderr}")
        r = subprocess.run(args, cwd=root, capture_output=True, text=True)
        if r.returncode != 0:
            _fail(f"tests/faults/{name}: patch failed after its dry run passed:\n"
                  f"{r.stdout}{r.stderr}")
    return root


CALL = """
import importlib, json, sys, traceback
from pathlib import Path
import kanaryflop
root = Path(sys.argv[1]).resolve()
assert Path(kanaryflop.__file__).resolve().is_relative_to(root), kanaryflop.__file__
module, func, args = json.load(sys.stdin)
try:
    out = {"value": getattr(importlib.import_module(module), func)(*args)}
except ValueError as e:
    out = {"ValueError": str(e)}
except Exception:
    out = {"error": traceback.format_exc()}
print(json.dumps(out, default=str))
"""


def env_of(root: Path) -> dict:
    """The environment of a process that imports the copy under ``root`` as kanaryflop."""
    return {**os.environ, "PYTHONPATH": str(Path(root).resolve())}


def call(root: Path, module: str, func: str, *args, timeout: float = 600):
    """``module.func(*args)`` in the copy under ``root`` (a subprocess); JSON in and out (a
    Path returned comes back as its str)."""
    r = subprocess.run([sys.executable, "-c", CALL, str(root)], cwd=root, env=env_of(root),
                       input=json.dumps([module, func, [str(a) if isinstance(a, Path) else a
                                                        for a in args]]),
                       capture_output=True, text=True, timeout=timeout)
    if r.returncode != 0 or not r.stdout.strip():
        _fail(f"{module}.{func} in the copy {root} failed:\n{r.stdout[-3000:]}{r.stderr[-3000:]}")
    out = json.loads(r.stdout.strip().splitlines()[-1])
    if "ValueError" in out:
        raise ValueError(out["ValueError"])
    if "error" in out:
        _fail(f"{module}.{func} in the copy {root} raised:\n{out['error']}")
    return out["value"]


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(f"usage: {sys.argv[0]} ROOT PATCH...  (patches by name, from {FAULTS})")
    print(patched_copy(Path(sys.argv[1]), *sys.argv[2:]))
