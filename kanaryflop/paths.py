"""How the committed reports name files: relative to the repository, the kit's as
``$PDK_ROOT/...``, any other by its name alone; no machine's folder in a report, so a report is
the same on every checkout (and `make` and `make test` leave the work tree as they found it)."""
from __future__ import annotations

from pathlib import Path

from kanaryflop.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[1]


def report_path(path) -> str:
    """How a committed report names a file: relative to the repository; a kit file as
    ``$PDK_ROOT/...``; any other file by its name alone (a folder of one machine means nothing on
    another, and a report is the same on every checkout)."""
    p = Path(path)
    if not p.is_absolute():
        return str(p)
    for base, head in ((ROOT, ""), (tech.PDK_ROOT.resolve(), "$PDK_ROOT/")):
        try:
            return head + str(p.resolve().relative_to(base))
        except ValueError:
            pass
    return p.name


def report_text(text: str) -> str:
    """``text`` with the repository's and the kit's folders written as :func:`report_path`
    writes them (for free text: tool messages, whole reports)."""
    return text.replace(str(ROOT) + "/", "").replace(str(tech.PDK_ROOT.resolve()) + "/",
                                                      "$PDK_ROOT/")


def report_command(argv) -> str:
    """A command line as a report names it: each absolute path by :func:`report_path`."""
    return " ".join(report_path(a) if a.startswith("/") else a for a in map(str, argv))
