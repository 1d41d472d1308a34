"""A per-corner subset of the kit's ngspice model library: only what the cells' devices use.

Loading ``sky130.lib.spice <corner>`` costs ngspice about 20 s (every device of the kit: 950
model cards, 170 subcircuits, thousands of parameters), far more than one simulation of one
cell instance (0.1-1 s). Characterisation simulates each probe on its own (:mod:`.runner`), so
the load would dominate. This module writes the same corner as one flat file that keeps, from
the kit's own text, only:

* the subcircuits of the devices the netlists instantiate (``sky130_fd_pr__nfet_01v8`` ...)
  and any subcircuit they call;
* inside them, the model bins whose (L, W) range holds a device size the netlists use
  (ngspice picks the bin by size; a size outside every kept bin is an ngspice error, never
  another bin, so a missing bin cannot give a silently different model);
* the top-level ``.param`` assignments those reference, transitively (an undefined parameter
  is an ngspice error too), and every ``.option``.

Nothing is rewritten: each kept statement is the kit's text. Loading the subset takes ~0.3 s.
tests/test_liberty_models.py checks that a transient on the subset gives the same numbers as on
the full library.
"""
from __future__ import annotations

import hashlib
import os
import re
import threading
from pathlib import Path

from kanaryflop.tech import sky130 as tech
from kanaryflop.tech.sky130 import model_section as section

_ASSIGN = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|[^\s'{\"]+)")
_IDENT = re.compile(r"[A-Za-z_]\w*")
_DEVICE = re.compile(r"^\s*X\S*\s.*?\b(sky130_fd_pr__\w+)\b(.*)$", re.I)
WORK = Path(__file__).resolve().parents[2] / "build" / "libchar" / "models"   # library.BUILD
SCALE = 1e-6        # the kit's ``.option scale=1.0u``: netlist sizes are in um


def _statements(lines: list[str]) -> list[list[str]]:
    """Lines grouped into statements (a line and its ``+`` continuations); comments dropped."""
    st: list[list[str]] = []
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and st:
            st[-1].append(ln)
        else:
            st.append([ln])
    return st


def _text(s: list[str]) -> str:
    return " ".join(x.strip().lstrip("+") for x in s)


def _strip_comment(t: str) -> str:
    """A line without its inline comment (``; ...`` or `` $ ...``)."""
    return re.split(r"\s\$|;", t, maxsplit=1)[0]


def _code(s: list[str]) -> str:
    """A statement's text without its lines' inline comments, continuations joined."""
    return " ".join(_strip_comment(x).strip().lstrip("+") for x in s)


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


def _num(text: str) -> float:
    """A SPICE number (``0.42``, ``420000u``, ``1meg``); ValueError for anything else (an
    expression)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def device_sizes(texts) -> dict[str, set[tuple[float, float]]]:
    """Kit device -> {(L, W) in metres} instantiated by the netlist texts (``l=`` ``w=``
    ``nf=``: the bin is chosen on W per finger, and both W and W/nf are kept to be safe)."""
    out: dict[str, set] = {}
    for net in texts:
        for ln in net.splitlines():
            m = _DEVICE.match(ln)
            if not m:
                continue
            kv = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(2))}
            sizes = out.setdefault(m.group(1).lower(), set())
            if "w" not in kv and "l" not in kv:
                continue            # a diode: not binned by size (and not a subcircuit)
            try:
                w, l_ = _num(kv["w"]) * SCALE, _num(kv["l"]) * SCALE
                nf = _num(kv.get("nf", "1"))
            except (KeyError, ValueError) as e:
                raise ValueError(f"device size not understood: {ln}") from e
            sizes.update({(l_, w), (l_, w / nf)})
    return out


def subset(corner: str, sizes: dict[str, set[tuple[float, float]]],
           lib: Path = tech.NGSPICE_LIB, tol: float = 1e-3) -> str:
    """The flat subset text (see the module docstring)."""
    st = _statements(section(corner, lib))
    top: list[tuple[str, object]] = []
    blocks: dict[str, list[list[str]]] = {}
    cur = None
    for s in st:
        head = s[0].strip().lower()
        if head.startswith(".subckt"):
            if cur is not None:
                raise ValueError("nested .subckt in the model library")
            cur = (head.split()[1], [s])
            continue
        if cur is not None:
            cur[1].append(s)
            if head.startswith(".ends"):
                blocks[cur[0]] = cur[1]
                top.append(("sub", cur[0]))
                cur = None
            continue
        top.append(("st", s))
    need = set(sizes)
    missing = need - set(blocks)
    if missing:       # e.g. a diode, a model card instantiated as X: the caller uses the kit's
        raise ValueError(f"devices {sorted(missing)} are not subcircuits of {corner}")
    todo = list(need)
    while todo:
        for s in blocks[todo.pop()]:
            for w in _code(s).lower().split():
                if w in blocks and w not in need:
                    need.add(w)
                    todo.append(w)
    all_sizes = [x for v in sizes.values() for x in v]
    unbinned = any(not sizes[n] for n in need)

    def keep_bin(s):
        head = s[0].strip().lower()
        if unbinned or not head.startswith(".model") or \
                not re.search(r"\.\d+$", head.split()[1]):
            return True
        t = _code(s).lower()
        g = {}
        for k in ("lmin", "lmax", "wmin", "wmax"):
            m = re.search(rf"\b{k}\s*=\s*([-+0-9.e]+)", t)
            if not m:
                return True        # not a bin with a plain range: keep it
            g[k] = float(m.group(1))
        return any(g["lmin"] * (1 - tol) <= l_ <= g["lmax"] * (1 + tol)
                   and g["wmin"] * (1 - tol) <= w <= g["wmax"] * (1 + tol)
                   for l_, w in all_sizes)

    kept_blocks = {n: [s for s in blocks[n] if keep_bin(s)] for n in need}
    for n, b in kept_blocks.items():
        if any(s[0].strip().lower().startswith(".model") for s in blocks[n]) and \
                not any(s[0].strip().lower().startswith(".model") for s in b):
            raise ValueError(f"{n}: no model bin holds the sizes used")
    # top-level parameters: those the kept text references, transitively
    params: dict[str, str] = {}
    order: list[tuple[int, str]] = []
    for i, (kind, s) in enumerate(top):
        if kind == "st" and s[0].strip().lower().startswith(".param"):
            body = _code(s).strip()[len(".param"):]
            rest = _ASSIGN.sub("", body).strip()
            if rest:
                raise ValueError(f"a .param statement not understood: {s[0]} ... ({rest!r})")
            for m in _ASSIGN.finditer(body):
                name = m.group(1).lower()
                params[name] = m.group(2)
                order.append((i, m.group(0)))
    refs: set[str] = set()
    for b in kept_blocks.values():
        for s in b:
            refs.update(x.lower() for x in _IDENT.findall(_code(s)))
    for kind, s in top:
        if kind != "st":
            continue
        head = s[0].strip().lower()
        if not head.startswith((".param", ".model")):
            refs.update(x.lower() for x in _IDENT.findall(_code(s)))
    # top-level model cards the kept subcircuits use (a diode's), with what they reference
    cards = {s[0].split()[1].lower() for kind, s in top
             if kind == "st" and s[0].strip().lower().startswith(".model")} & refs
    for kind, s in top:
        if kind == "st" and s[0].strip().lower().startswith(".model") and \
                s[0].split()[1].lower() in cards:
            refs.update(x.lower() for x in _IDENT.findall(_code(s)))
    want: set[str] = set()
    todo = [r for r in refs if r in params]
    while todo:
        p = todo.pop()
        if p in want:
            continue
        want.add(p)
        todo += [x.lower() for x in _IDENT.findall(params[p]) if x.lower() in params]
    out = [f"* {tech.LIBRARY}: subset of {lib} section {corner} for "
           f"{', '.join(sorted(sizes))} (kanaryflop.libchar.models)"]
    by_stmt: dict[int, list[str]] = {}
    for j, a in order:
        by_stmt.setdefault(j, []).append(a)
    for i, (kind, s) in enumerate(top):
        if kind == "sub":
            if s in need:
                out += [ln for st_ in kept_blocks[s] for ln in st_]
            continue
        head = s[0].strip().lower()
        if head.startswith(".param"):
            for a in by_stmt.get(i, []):
                if _ASSIGN.match(a).group(1).lower() in want:
                    out.append(f".param {a}")
        elif head.startswith(".model"):
            if head.split()[1] in cards:
                out += s       # other devices' cards (diodes, resistors, ...) are left out
        elif head.startswith((".option", ".func", ".temp")):
            out += s
        else:
            raise ValueError(f"unexpected top-level statement in the model library: {s[0]}")
    return "\n".join(out) + "\n"


def library_for(corner: str, texts, work: Path = WORK) -> Path:
    """The subset file for ``corner`` and the devices of the netlist ``texts``, written once
    under ``work`` (named by a hash of the sizes and of the kit's section text)."""
    sizes = device_sizes(texts)
    memo = (corner, str(work), repr(sorted((k, sorted(v)) for k, v in sizes.items())))
    with _LOCK:
        if memo in _MEMO and _MEMO[memo].exists():
            return _MEMO[memo]
        path = _write(corner, sizes, Path(work))
        _MEMO[memo] = path
        return path


_MEMO: dict = {}
_LOCK = threading.Lock()


def model_line(corner: str, texts, work: Path = WORK) -> str:
    """A deck's model statement for the netlist ``texts``: ``.include`` of the subset
    (:func:`library_for`), or the kit's ``.lib <corner>`` itself when the netlists' device sizes
    are not plain numbers (the subset cannot be cut then)."""
    try:
        return f'.include "{library_for(corner, texts, work)}"'
    except ValueError:
        return f'.lib "{tech.NGSPICE_LIB}" {corner}'


def _write(corner: str, sizes, work: Path) -> Path:
    key = hashlib.sha256(repr((corner, str(tech.NGSPICE_LIB),
                               sorted((k, sorted(v)) for k, v in sizes.items())))
                         .encode())
    key.update("\n".join(section(corner)).encode())
    path = work / f"{corner}_{key.hexdigest()[:16]}.spice"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(subset(corner, sizes))
        tmp.replace(path)
    return path
