"""CI checks of the Liberty's constraints by the independent constraint bench (tests/cbench.py;
README.md, "The independent constraint bench"; issue 31).

* Seeded entries (a fixed list, drawn once with random.Random(31) and written here): every
  constraint table (rise and fall) of every Razor at tt at its first point (0.01 ns slews), and
  at one off-grid point on one of the three Razors (the cells spread over the tables: an
  off-grid point on every Razor's every table would cost twice the file's ~10 CPU-minute
  budget); the error latch's tables at tt at both; one entry per kind at ss (razor_1 and the
  latch) and at ff (razor_4 and the latch). Each must agree. One test per (cell, corner): its
  ngspice session (~20 s to parse the kit's models) is loaded once, whichever xdist worker
  runs it.
* Damaged Liberty copies the bench must catch (one test, one session): a table doubled, rise
  and fall exchanged, the least state's boundary written where the worst state's belongs.
* The verdict's logic, the Liberty reading, the stimulus and the waveform reading, without
  simulation.

The seeded tests run the bench's short history only (:data:`CI_HISTORIES`; the long one's
states are in the full bench's reports; a row of reports/not_met.md says so) and use the quick
form of the verdict (:func:`cbench.judge_quick`: every state at
L, then states at L - tol until one fails): the same verdict as the full search with fewer runs.
``python tests/cbench.py --seeded`` runs the full search on these entries (each state's
boundary to 1 ps).
"""
from __future__ import annotations

import os
import queue
import re

import numpy as np
import pytest

import cbench as cb

SEEDED = [
    # (cell, corner, pin, related, timing_type, table, index_1 slew, index_2 slew)
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_rising', 'rise_constraint', 0.026, 0.073),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_rising', 'rise_constraint', 0.085, 0.073),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_falling', 'rise_constraint', 0.089, 0.368),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_falling', 'rise_constraint', 0.272, 0.23),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_falling', 'fall_constraint', 0.214, 0.488),
    ('kanaryflop__razor_1', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'rise_constraint', 0.01, None),
    ('kanaryflop__razor_1', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'rise_constraint', 0.064, None),
    ('kanaryflop__razor_1', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'fall_constraint', 0.01, None),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'setup_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'setup_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'setup_rising', 'fall_constraint', 0.113, 0.175),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'hold_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'hold_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'hold_rising', 'fall_constraint', 0.119, 0.122),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'setup_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'setup_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'hold_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'D', 'CLK', 'hold_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_2', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'rise_constraint', 0.01, None),
    ('kanaryflop__razor_2', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'fall_constraint', 0.01, None),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'setup_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'setup_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'hold_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'hold_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'setup_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'setup_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'setup_falling', 'fall_constraint', 0.177, 0.206),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'hold_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'D', 'CLK', 'hold_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'rise_constraint', 0.01, None),
    ('kanaryflop__razor_4', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'fall_constraint', 0.01, None),
    ('kanaryflop__razor_4', 'tt', 'CLK', 'CLK', 'min_pulse_width', 'fall_constraint', 0.391, None),
    ('kanaryflop__errlatch_1', 'tt', 'E', 'E', 'min_pulse_width', 'rise_constraint', 0.01, None),
    ('kanaryflop__errlatch_1', 'tt', 'E', 'E', 'min_pulse_width', 'rise_constraint', 0.164, None),
    ('kanaryflop__errlatch_1', 'tt', 'CLR_B', 'CLR_B', 'min_pulse_width', 'fall_constraint', 0.01, None),
    ('kanaryflop__errlatch_1', 'tt', 'CLR_B', 'CLR_B', 'min_pulse_width', 'fall_constraint', 0.103, None),
    ('kanaryflop__errlatch_1', 'tt', 'CLR_B', 'E', 'recovery_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__errlatch_1', 'tt', 'CLR_B', 'E', 'recovery_falling', 'rise_constraint', 0.313, 0.277),
    ('kanaryflop__errlatch_1', 'tt', 'CLR_B', 'E', 'removal_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__errlatch_1', 'tt', 'CLR_B', 'E', 'removal_falling', 'rise_constraint', 0.337, 0.064),
    ('kanaryflop__razor_1', 'ss', 'D', 'CLK', 'setup_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'ss', 'D', 'CLK', 'hold_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'ss', 'D', 'CLK', 'setup_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'ss', 'D', 'CLK', 'hold_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_1', 'ss', 'CLK', 'CLK', 'min_pulse_width', 'fall_constraint', 0.01, None),
    ('kanaryflop__errlatch_1', 'ss', 'E', 'E', 'min_pulse_width', 'rise_constraint', 0.01, None),
    ('kanaryflop__errlatch_1', 'ss', 'CLR_B', 'E', 'recovery_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__errlatch_1', 'ss', 'CLR_B', 'E', 'removal_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'ff', 'D', 'CLK', 'setup_rising', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'ff', 'D', 'CLK', 'hold_rising', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'ff', 'D', 'CLK', 'setup_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'ff', 'D', 'CLK', 'hold_falling', 'fall_constraint', 0.01, 0.01),
    ('kanaryflop__razor_4', 'ff', 'CLK', 'CLK', 'min_pulse_width', 'fall_constraint', 0.01, None),
    ('kanaryflop__errlatch_1', 'ff', 'CLR_B', 'CLR_B', 'min_pulse_width', 'fall_constraint', 0.01, None),
    ('kanaryflop__errlatch_1', 'ff', 'CLR_B', 'E', 'recovery_falling', 'rise_constraint', 0.01, 0.01),
    ('kanaryflop__errlatch_1', 'ff', 'CLR_B', 'E', 'removal_falling', 'rise_constraint', 0.01, 0.01),
]
GROUPS = sorted({(c, corner) for c, corner, *_ in SEEDED},
                key=lambda g: (("tt", "ss", "ff").index(g[1]), g[0]))

# CI judges the seeded entries after the bench's short history only: a run after the long one
# (5 ns more of 2 ps time steps) costs about three times as much, and both histories took the
# seeded tests from about 17 to about 54 CPU-minutes (pytest -n 6 on 6 cores, this change's work
# tree against a676516's Liberty). The
# long history's states are judged by the full bench's runs (reports/constraint_bench*.md;
# `make constraint-bench`), and reports/not_met.md lists the CI's check as short-history only.
CI_HISTORIES = (cb.HISTORIES[0],)

# Which stored states to try first at L - tol (the worst ones of razor_1 at tt, from the full
# bench): only the number of runs depends on it, not the verdict.
_WORST_FIRST = {
    ("setup_rising", "rise_constraint"): [(0, 0)], ("setup_rising", "fall_constraint"): [(1, 1)],
    ("hold_rising", "rise_constraint"): [(1, 0)], ("hold_rising", "fall_constraint"): [(0, 0)],
    ("setup_falling", "rise_constraint"): [(0, 0)],
    ("setup_falling", "fall_constraint"): [(1, 0)],
    ("hold_falling", "rise_constraint"): [(1, 1)], ("hold_falling", "fall_constraint"): [(0, 0)],
    ("mpw_high", "rise_constraint"): [(1, 1, 0), (1, 0, 0)],
    ("mpw_low", "fall_constraint"): [(0, 0, 0), (1, 1, 0)],
}   # keyed by the bench's kind (the Razor's pulse widths; the latch's have no order)
WORST_FIRST = {k: [st + (h,) for st in v for h in CI_HISTORIES] for k, v in _WORST_FIRST.items()}
SHORT, LONG = cb.HISTORIES

_SESSIONS: dict = {}


def session(cell: str, corner: str) -> cb.Session:
    """This worker's ngspice session of (cell, corner), loaded once; decks and logs under
    build/cbench/pytest/<worker>-<pid>/ (one run folder per worker and process)."""
    if (cell, corner) not in _SESSIONS:
        wid = f'{os.environ.get("PYTEST_XDIST_WORKER", "main")}-{os.getpid()}'
        _SESSIONS[(cell, corner)] = cb.Session(
            cell, corner, cb.RUN_DIR / "pytest" / wid / f"{cell}_{corner}")
    return _SESSIONS[(cell, corner)]


@pytest.fixture(scope="module", autouse=True)
def _close_sessions():
    yield
    while _SESSIONS:
        _SESSIONS.popitem()[1].close()


def entry(t) -> cb.Entry:
    return cb.Entry(*t)


def describe(e: cb.Entry, v: cb.Verdict) -> str:
    bad = ", ".join(cb.state_label(e.kind, s) for s in v.optimistic_states)
    return (f"{e.name}: L {v.L * 1e3:.2f} ps: {v.why}" + (f" ({bad})" if bad else ""))


# --- the seeded entries --------------------------------------------------------------------

# The seeded entries that disagree with the committed Liberty: listed misses (reason in
# MISSES_FILE), kept in the list and in reports/not_met.md (kanaryflop not-met) until they agree;
# they do not fail CI. Any other entry that disagrees fails it, and so does a listed entry that
# agrees (the list is kept exact: a mended entry leaves it).
MISSES_FILE = cb.ROOT / "tests" / "cases" / "constraint_bench_misses.tsv"


def listed_misses(path=MISSES_FILE) -> dict[tuple, str]:
    """(cell, corner, pin, related, timing_type, table, s1, s2) -> the reason written."""
    from kanaryflop.verify.not_met import read_constraint_misses
    out = {}
    for n, f in read_constraint_misses(path):
        key = (*f[:6], float(f[6]), None if f[7] == "-" else float(f[7]))
        if key not in SEEDED:
            raise ValueError(f"{path}:{n}: {key} is not a seeded entry")
        out[key] = f[8]
    return out


@pytest.mark.parametrize("cell,corner", GROUPS, ids=[f"{c.split('__')[1]}-{k}" for c, k in GROUPS])
def test_seeded_entries_agree(cell, corner):
    """Every seeded entry of (cell, corner) agrees with the bench (no state fails at L, and the
    worst state fails one search step below it), but for the listed misses, which must still
    disagree."""
    lib = cb.load_liberty(corner)
    ses = session(cell, corner)
    listed = {k for k in listed_misses() if k[:2] == (cell, corner)}
    new, mended, known = [], [], []
    mine = [t for t in SEEDED if t[:2] == (cell, corner)]
    assert mine
    for t in mine:
        e = entry(t)
        L, q = cb.liberty_value(lib, e)
        v = cb.judge_quick(e, L, q, ses, WORST_FIRST.get((e.kind, e.table)), CI_HISTORIES)
        if not v.agree and t not in listed:
            new.append(describe(e, v))
        elif v.agree and t in listed:
            mended.append(describe(e, v))
        elif not v.agree:
            known.append(describe(e, v))
    print(f"{cell} {corner}: {len(known)} listed misses still disagree:\n" + "\n".join(known))
    assert not new, f"{len(new)} of {len(mine)} entries disagree:\n" + "\n".join(new)
    assert not mended, (f"listed misses that now agree (remove them from {MISSES_FILE.name}):\n"
                        + "\n".join(mended))


def test_the_misses_list_is_read_strictly(tmp_path):
    """The listed misses: every line a seeded entry with a reason, else an error naming it."""
    assert all(r.strip() for r in listed_misses().values())
    bad = tmp_path / "m.tsv"
    bad.write_text("kanaryflop__razor_1\ttt\tD\tCLK\tsetup_rising\trise_constraint\t0.01\n")
    with pytest.raises(ValueError, match="9 tab-separated fields"):
        listed_misses(bad)
    bad.write_text("kanaryflop__razor_1\ttt\tD\tCLK\tsetup_rising\trise_constraint\t0.3\t0.3"
                   "\twhy\n")
    with pytest.raises(ValueError, match="not a seeded entry"):
        listed_misses(bad)


def test_seeded_list_covers_every_table():
    """Every constraint table of every Razor and of the latch at tt at its first point; every
    table at one off-grid point (on one Razor); every kind at ss and ff; no entry twice."""
    assert len(set(SEEDED)) == len(SEEDED)
    lib = cb.load_liberty("tt")
    for cell in cb.CELLS:
        for e in cb.entries(lib, cell, "tt", "first"):
            mine = [s for s in SEEDED if s[:2] == (cell, "tt") and s[2:6] == e.key]
            assert [s for s in mine if s[6:] == (e.s1, e.s2)], (cell, e.key)
    for key in set(cb.RAZOR_TABLES) | set(cb.LATCH_TABLES):
        offs = [s for s in SEEDED if s[1] == "tt" and s[2:6] == key
                and (s[6] not in (0.01, 0.5, 1.5) or s[7] not in (None, 0.01, 0.5, 1.5))]
        assert len(offs) == 1, (key, offs)
    for corner in ("ss", "ff"):
        kinds = {(s[0] == cb.ERRLATCH, s[4]) for s in SEEDED if s[1] == corner}
        assert kinds == {(False, k) for k in ("setup_rising", "hold_rising", "setup_falling",
                                              "hold_falling", "min_pulse_width")} | \
            {(True, k) for k in ("min_pulse_width", "recovery_falling", "removal_falling")}


# --- damaged copies ----------------------------------------------------------------------------

def _block(text: str, start: int) -> int:
    """The index just past the '}' closing the group whose '{' is the first at or after
    start."""
    k = text.index("{", start)
    depth = 0
    for j in range(k, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise ValueError("unbalanced braces")


def _table_span(text: str, cell: str, pin: str, timing_type: str, table: str) -> tuple[int, int]:
    """(start, end) of the ``values(...)`` text of one constraint table in a Liberty text."""
    c0 = text.index(f'cell ("{cell}")')
    c1 = _block(text, c0)
    p0 = text.index(f'pin ("{pin}")', c0, c1)
    p1 = _block(text, p0)
    for m in re.finditer(r"timing \(\) \{", text[p0:p1]):
        t0 = p0 + m.start()
        t1 = _block(text, t0)
        if f'timing_type : "{timing_type}";' not in text[t0:t1]:
            continue
        g0 = text.index(f"{table} (", t0, t1)
        g1 = _block(text, g0)
        v0 = text.index("values(", g0, g1)
        return v0, text.index(");", v0, g1) + 2
    raise ValueError(f"{cell} {pin} {timing_type} {table}: no such table")


def damaged(tmp_path, corner: str, edit) -> dict:
    """A copy of the corner's Liberty in tmp_path with ``edit(text) -> text`` applied, read
    by the bench."""
    src = cb.liberty_path(corner)
    text = src.read_text()
    new = edit(text)
    assert new != text
    (tmp_path / src.name).write_text(new)
    return cb.load_liberty(corner, tmp_path)


def _scale(text, cell, pin, tt, table, k):
    a, b = _table_span(text, cell, pin, tt, table)
    vals = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?",
                  lambda m: f"{float(m.group(0)) * k:.4g}", text[a:b])
    return text[:a] + vals + text[b:]


def _swap(text, cell, pin, tt):
    a1, b1 = _table_span(text, cell, pin, tt, "rise_constraint")
    a2, b2 = _table_span(text, cell, pin, tt, "fall_constraint")
    (a1, b1, x1), (a2, b2, x2) = sorted([(a1, b1, text[a1:b1]), (a2, b2, text[a2:b2])])
    return text[:a1] + x2 + text[b1:a2] + x1 + text[b2:]


def _set_first(text, cell, pin, tt, table, value):
    a, b = _table_span(text, cell, pin, tt, table)
    old = text[a:b]
    first = re.search(r"-?\d+(\.\d+)?(e-?\d+)?", old)
    new = old[:first.start()] + f"{value:.4g}" + old[first.end():]
    return text[:a] + new + text[b:]


# ns: how far beyond a passing end the characteriser states a constraint (its guard), to write
# the least state's boundary as the Liberty would
STATED_BEYOND = 0.002


def test_damaged_copies_are_caught(tmp_path):
    """Three damaged copies of the tt Liberty, each judged on one seeded entry of razor_1
    (one session for the three):

    * a table doubled: hold_falling fall_constraint (D falling after CLK falls, -75 ps at
      0.01 ns slews; agrees as committed) with every value x2 is ~75 ps optimistic;
    * rise and fall exchanged: setup_rising's fall entry then states the rise table's value and
      is optimistic (D falling needs ~60 ps more setup than D rising at 0.01 ns slews);
    * a min-side value where the max belongs: hold_falling rise_constraint (D rising after CLK
      falls), whose states differ by more than a step (Q0S0 the least, Q1S1 the worst: the
      flip-flop and the shadow latch holding 1 before the cycle), written with Q0S0's boundary
      as the Liberty would state it (2 ps beyond, rounded up at the 4th digit): optimistic,
      Q1S1 fails at it."""
    ses = session("kanaryflop__razor_1", "tt")
    missed = []
    base = cb.load_liberty("tt")

    def copy(name, edit):
        d = tmp_path / name
        d.mkdir()
        return damaged(d, "tt", edit)

    # a table doubled
    d = entry(('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_falling', 'fall_constraint',
               0.01, 0.01))
    lib = copy("doubled", lambda t: _scale(t, d.cell, d.pin, d.timing_type, d.table, 2))
    L0 = cb.liberty_value(base, d)[0]
    L, q = cb.liberty_value(lib, d)
    assert L == pytest.approx(2 * L0, rel=1e-3) and L0 < -0.02
    v = cb.judge_quick(d, L, q, ses, [(0, 0, SHORT)], CI_HISTORIES)
    if v.agree or not v.why.startswith("optimistic"):
        missed.append("doubled: " + describe(d, v))
    # rise and fall exchanged
    e = entry(('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_rising', 'fall_constraint',
               0.01, 0.01))
    L0 = cb.liberty_value(base, e)[0]
    lib = copy("swapped", lambda t: _swap(t, e.cell, e.pin, e.timing_type))
    rise = cb.Entry(e.cell, e.corner, e.pin, e.related, e.timing_type, "rise_constraint",
                    e.s1, e.s2)
    assert cb.liberty_value(lib, e)[0] == cb.liberty_value(base, rise)[0]
    assert cb.liberty_value(lib, rise)[0] == L0
    L, q = cb.liberty_value(lib, e)
    v = cb.judge_quick(e, L, q, ses, [(1, 1, SHORT)], CI_HISTORIES)
    if v.agree or not v.why.startswith("optimistic"):
        missed.append("exchanged: " + describe(e, v))
    # the least state's boundary where the worst state's belongs
    e = entry(('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'hold_falling', 'rise_constraint',
               0.01, 0.01))
    L0, q0 = cb.liberty_value(base, e)
    least = cb.StateEval(cb.Probe(e, (0, 0, SHORT), ses.vdd), ses)
    b = cb.search_boundary(least, L0, cb.tolerance(q0))
    assert b.lo is not None and b.hi is not None, b
    value = float(f"{b.hi + STATED_BEYOND:.4g}")
    if value < b.hi + STATED_BEYOND:
        value = float(f"{value + cb.quantum(value):.4g}")
    worst = cb.StateEval(cb.Probe(e, (1, 1, SHORT), ses.vdd), ses)
    assert not worst.passes(value + cb.tolerance(cb.quantum(value))), \
        "the states are within a step: pick another entry"
    lib = copy("least", lambda t: _set_first(t, e.cell, e.pin, e.timing_type, e.table, value))
    L, q = cb.liberty_value(lib, e)
    assert L == pytest.approx(value)
    v = cb.judge_quick(e, L, q, ses, [(1, 1, SHORT)], CI_HISTORIES)
    if v.agree or not v.why.startswith("optimistic"):
        missed.append("least state: " + describe(e, v))
    assert not missed, "damaged copies judged agreeing:\n" + "\n".join(missed)


# --- the verdict's logic, without simulation -------------------------------------------------

A, B = (0, 0, "short"), (1, 1, "short")


def test_worst_is_the_largest_boundary_in_either_order():
    lo_b, hi_b = cb.Bound(0.010, 0.011), cb.Bound(0.030, 0.031)
    for d in ({A: lo_b, B: hi_b}, {B: hi_b, A: lo_b}, {A: hi_b, B: lo_b}, {B: lo_b, A: hi_b}):
        s, b = cb.worst(d)
        assert b is hi_b and d[s] is hi_b
    assert cb.worst({A: cb.Bound(0.01, 0.02), B: cb.Bound(0.5, None)})[0] == B   # never passes
    assert cb.worst({A: cb.Bound(None, 0.001), B: cb.Bound(0.01, 0.02)})[0] == B  # passes all


def test_the_verdict_takes_the_worst_state_in_either_order():
    """One state fails at L - tol, the other passes far below it: the entry agrees, on the
    worst state; with the states' roles exchanged too (min and max must not change places)."""
    L, q = 0.1, 1e-4
    tol = cb.tolerance(q)
    early = {L: True, L - tol: True, L - 0.05: False, L - 0.049: True}
    late = {L: True, L - tol: False, L - 0.003: True, L - 0.004: False}
    for seen in ({A: early, B: late}, {B: late, A: early}):
        v = cb.verdict(L, q, seen)
        assert v.agree and v.worst_state == B and v.B == pytest.approx(L - 0.003)
    for seen in ({A: late, B: early}, {B: early, A: late}):
        v = cb.verdict(L, q, seen)
        assert v.agree and v.worst_state == A


def _seen(L, B_, res=cb.RESOLUTION):
    """Runs of a state whose boundary is B_ (passes at and above it), resolved to res, and
    at L and L - tol."""
    pts = {B_: True, B_ - res: False}
    for x in (L, L - cb.tolerance(cb.quantum(L))):
        pts.setdefault(x, x >= B_)
    return pts


@pytest.mark.parametrize("L", [0.07523, -0.07611, 0.1535, 0.002108])
def test_the_verdict_limits(L):
    q = cb.quantum(L)
    tol = cb.tolerance(q)
    other = _seen(L, L - 0.05)
    # one quantum optimistic: the worst state fails at L
    v = cb.verdict(L, q, {A: other, B: _seen(L, L + q)})
    assert not v.agree and v.why.startswith("optimistic") and v.optimistic_states == [B]
    # exactly at L: agrees
    assert cb.verdict(L, q, {A: other, B: _seen(L, L)}).agree
    # pessimistic by a step less 1 ps: agrees; by a step and 1 ps: disagrees
    assert cb.verdict(L, q, {A: other, B: _seen(L, L - tol + 0.001)}).agree
    v = cb.verdict(L, q, {A: other, B: _seen(L, L - tol - 0.001)})
    assert not v.agree and v.why.startswith("pessimistic")


def test_a_state_not_simulated_at_L_or_an_undecided_verdict_raises():
    with pytest.raises(cb.BenchError, match="not simulated at L"):
        cb.verdict(0.1, 1e-4, {A: {0.1: True}, B: {0.09: False}})
    with pytest.raises(cb.BenchError, match="do not decide"):
        cb.verdict(0.1, 1e-4, {A: {0.1: True}})
    with pytest.raises(cb.BenchError, match="not monotonic"):
        cb.verdict(0.1, 1e-4, {A: {0.1: True, 0.05: True, 0.08: False}})


def test_the_tolerance_is_one_search_step():
    assert cb.quantum(0.07523) == pytest.approx(1e-5)
    assert cb.quantum(-0.1535) == pytest.approx(1e-4)
    assert cb.quantum(2.5) == pytest.approx(1e-3)
    assert cb.tolerance(1e-5) == pytest.approx(0.00401)


def test_a_missing_table_raises(tmp_path):
    cell = "kanaryflop__razor_1"

    def drop(text):
        a, b = _table_span(text, cell, "D", "hold_falling", "fall_constraint")
        g0 = text.rindex("fall_constraint (", 0, a)
        return text[:g0] + text[_block(text, g0):]
    lib = damaged(tmp_path, "tt", drop)
    e = cb.Entry(cell, "tt", "D", "CLK", "hold_falling", "fall_constraint", 0.01, 0.01)
    with pytest.raises(cb.BenchError, match="no such table"):
        cb.liberty_value(lib, e)
    with pytest.raises(cb.BenchError, match="no table"):
        cb.entries(lib, cell, "tt", "first")
    with pytest.raises(cb.BenchError, match="no such Liberty"):
        cb.load_liberty("tt", tmp_path / "nowhere")


def test_the_liberty_reading_and_interpolation():
    t = cb.Table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5],
                 [[0.02555, 0.1106, 0.1781], [-0.06757, 0.007425, 0.06993],
                  [-0.1319, -0.06445, -0.00195]])
    assert t.value(0.01, 0.01) == (0.02555, pytest.approx(1e-5))
    v, q = t.value(0.255, 0.255)
    assert v == pytest.approx((0.02555 + 0.1106 - 0.06757 + 0.007425) / 4)
    assert q == pytest.approx(1e-4)
    with pytest.raises(cb.BenchError):
        t.value(2.0, 0.01)
    lib = cb.load_liberty("tt")
    e = cb.Entry("kanaryflop__razor_1", "tt", "D", "CLK", "hold_falling", "rise_constraint",
                 0.01, 0.01)
    L, q = cb.liberty_value(lib, e)
    rows = lib["kanaryflop__razor_1"].tables[e.key].values
    assert (L, q) == (rows[0][0], cb.quantum(rows[0][0]))
    assert lib["kanaryflop__razor_1"].pins == {"CLK": "input", "D": "input", "ERR": "output",
                                               "Q": "output"}


# --- reading ngspice and the netlist, without simulation ----------------------------------------

def test_an_unparsed_waveform_line_raises(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("".join(f"{k}e-12 0 {k}e-12 1.8\n" for k in range(20)) + "0 0 1e-12 oops\n")
    with pytest.raises(cb.BenchError, match="unparsed line"):
        cb.read_wrdata(p, ["CLK", "Q"], 19e-3)
    p.write_text("".join(f"{k}e-12 0 {k}e-12 1.8\n" for k in range(20)) + "1 2 3\n")
    with pytest.raises(cb.BenchError, match="columns"):
        cb.read_wrdata(p, ["CLK", "Q"], 19e-3)
    p.write_text("".join(f"{k}e-12 0 {k}e-12 1.8\n" for k in range(20)))
    with pytest.raises(cb.BenchError, match="ended at"):
        cb.read_wrdata(p, ["CLK", "Q"], 1.0)       # a run that stopped short
    assert cb.read_wrdata(p, ["CLK", "Q"], 19e-3)["Q"][0] == 1.8
    with pytest.raises(cb.BenchError, match="wrote no waveform"):
        cb.read_wrdata(tmp_path / "none.txt", ["CLK"], 1.0)


class _Proc:
    """A stand-in ngspice for Session.run: answers every command batch with ``out``."""

    def __init__(self, ses, out: str):
        self.ses, self.out = ses, out

        class _In:
            def write(_, text):
                mark = re.findall(r"echo (\S+)", text)[-1]
                for ln in self.out.splitlines(keepends=True):
                    self.ses.q.put(ln)
                self.ses.q.put(mark + "\n")

            def flush(_):
                pass
        self.stdin = _In()

    def poll(self):
        return 0


def _fake_session(tmp_path, out: str) -> cb.Session:
    ses = object.__new__(cb.Session)
    ses.cell, ses.corner, ses.vdd = "kanaryflop__razor_1", "tt", 1.8
    ses.inputs, ses.outputs = ["CLK", "D"], ["ERR", "Q"]
    ses.names = ses.inputs + ses.outputs
    ses.dir, ses.deck = tmp_path, tmp_path / "fake.spice"
    ses.cache, ses.runs, ses.seconds, ses.k = {}, 0, 0.0, 0
    ses.log = open(tmp_path / "fake.log", "w")
    ses.q = queue.Queue()
    ses.p = _Proc(ses, out)
    return ses


WAVES = {"CLK": [(0.0, 0.0), (1.0, 1.8)], "D": [(0.0, 0.0), (1.0, 0.0)]}


def test_a_failed_run_raises(tmp_path):
    for out in ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n"
                "run simulation(s) aborted\n",
                "Error: no such vector v(n_q)\nNo. of Data Rows : 100\n"):
        ses = _fake_session(tmp_path, out)
        with pytest.raises(cb.BenchError, match="ngspice run"):
            ses.run(WAVES, 2.0)
    ses = _fake_session(tmp_path, "Doing analysis at TEMP = 25\n")   # no data, no file
    with pytest.raises(cb.BenchError, match="no data"):
        ses.run(WAVES, 2.0)
    ses = _fake_session(tmp_path, "No. of Data Rows : 100\n")        # no waveform written
    (tmp_path / "wave.txt").unlink(missing_ok=True)
    with pytest.raises(cb.BenchError, match="wrote no waveform"):
        ses.run(WAVES, 2.0)


def test_a_run_without_its_measurement_raises():
    """A run whose preparation did not reach its state, or whose reference does not settle,
    is an error, not a failure of the check."""
    e = cb.Entry("kanaryflop__razor_1", "tt", "D", "CLK", "setup_rising", "rise_constraint",
                 0.01, 0.01)
    p = cb.Probe(e, (0, 1, SHORT), 1.8)
    t = np.linspace(0, 5, 2501)
    flat = cb.Wave(t, {"CLK": 0 * t, "D": 0 * t, "Q": 0 * t, "ERR": 0 * t})  # ERR should be 1

    class Ses:
        vdd, runs, seconds = 1.8, 0, 0.0

        def run(self, waves, end):
            self.runs += 1
            return flat
    with pytest.raises(cb.BenchError, match="preparation not reached"):
        cb.StateEval(p, Ses()).passes(0.05)
    p = cb.Probe(e, (0, 0, SHORT), 1.8)      # prep fine (Q 0, ERR 0), Q never rises
    with pytest.raises(cb.BenchError, match="reference run"):
        cb.StateEval(p, Ses()).passes(0.05)


def test_the_netlist_reading(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text("* x\n.subckt kanaryflop__x VGND VPWR\n+ VPB VNB CLK Q\n"
                 "C0 CLK Q 0.1f\nC1 CLK.n0 VNB 0.2f **FLOATING\nX0 Q CLK VGND VNB m w=1\n"
                 ".ends\n")
    n = cb.read_netlist(p)
    assert n.name == "kanaryflop__x" and n.ports == ["VGND", "VPWR", "VPB", "VNB", "CLK", "Q"]
    assert "FLOATING" not in n.text and "C1 CLK.n0 VNB 0.2f\n" in n.text
    d = cb.deck_text(n, "ss", ["CLK"], ["Q"])
    assert "xdut vgnd vpwr vpwr vgnd n_clk n_q kanaryflop__x" in d
    assert '.lib "' in d and '" ss\n' in d and ".temp 100" in d and "vpwr vpwr 0 1.6" in d
    assert "cq n_q 0 5e-16" in d
    real = cb.read_netlist(cb.ROOT / "build/libchar/extract/kanaryflop__razor_1/"
                           "kanaryflop__razor_1.rc.spice")
    assert real.ports == ["VGND", "VPWR", "VPB", "VNB", "CLK", "D", "ERR", "Q"]
    with pytest.raises(cb.BenchError, match="no such netlist"):
        cb.read_netlist(tmp_path / "none.spice")


# --- the stimulus, without simulation ---------------------------------------------------------

def _edge(sig: cb.Sig, rising: bool, after: float = 0.0) -> np.ndarray:
    t = np.array([x for x, _ in sig.pts])
    v = np.array([y for _, y in sig.pts])
    return cb.crossings(t, v, 0.5, rising, after)


@pytest.mark.parametrize("kind,table", [(k, t) for k in ("setup_rising", "hold_rising",
                                                         "setup_falling", "hold_falling")
                                        for t in ("rise_constraint", "fall_constraint")])
def test_the_offset_is_where_the_criteria_say(kind, table):
    """Setup: D's 50 % point tau before CLK's; hold: tau after; rise_constraint: D rising."""
    e = cb.Entry("kanaryflop__razor_2", "ss", "D", "CLK", kind, table, 0.5, 0.2)
    for st in cb.states_of(e.kind):
        p = cb.Probe(e, st, 1.6)
        tau = 0.123
        sig, end = p.stimulus(tau)
        rising = table == "rise_constraint"
        t_d = _edge(sig["D"], rising, p.prep_end + 0.01)
        assert len(t_d) == 1 and len(_edge(sig["D"], not rising, p.prep_end + 0.01)) == 0
        if kind.endswith("rising"):
            (t_clk,) = _edge(sig["CLK"], True, p.prep_end)
        else:
            (t_clk,) = _edge(sig["CLK"], False, p.prep_end)
        want = t_clk - tau if kind.startswith("setup") else t_clk + tau
        assert t_d[0] == pytest.approx(want, abs=1e-9)
        assert end > max(t_clk, t_d[0]) + cb.SETTLE * cb.SCALE["ss"]
        # the preparation: CLK rises with D = Q_prev, D moves to S_prev while CLK is high
        d = dict(sig["D"].pts)
        assert d[0.0] == st[0]
        assert np.interp(p.c, *zip(*sig["D"].pts)) == st[1]


@pytest.mark.parametrize("w", [0.001, 0.05, 0.2, 1.5])
@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
def test_a_pulse_is_its_width_at_50_percent(w, table):
    """A pulse narrower than its ramp is a triangle; its 50 %-50 % width is still w."""
    e = cb.Entry("kanaryflop__razor_1", "tt", "CLK", "CLK", "min_pulse_width", table, 0.5, None)
    p = cb.Probe(e, (0, 1, 1, SHORT), 1.8)
    sig, _ = p.stimulus(w)
    start = p.times(w)["tp" if table == "rise_constraint" else "tl"]
    hi = table == "rise_constraint"
    (a,) = _edge(sig["CLK"], hi, start - 1)
    (b,) = _edge(sig["CLK"], not hi, a)
    assert a == pytest.approx(start, abs=1e-9) and b - a == pytest.approx(w, abs=1e-9)
    vals = [v for x, v in sig["CLK"].pts if x > start - 1]
    reaches = max(vals) == 1 if hi else min(vals) == 0
    assert reaches == (w > cb.ramp(0.5))


def test_the_criteria_on_synthetic_waveforms():
    t = np.linspace(0, 4, 4001)
    vdd = 1.8
    step = np.clip((t - 1.0) / 0.1, 0, 1) * vdd
    d = cb.transition(t, step, 0.5, 0.9, True, vdd)
    assert d.d50 == pytest.approx(0.15, abs=2e-3) and d.dfull == pytest.approx(0.19, abs=2e-3)
    assert cb.pushout_ok(cb.Delays(0.165, 0.209), d) and not cb.pushout_ok(
        cb.Delays(0.167, 0.19), d)
    assert cb.transition(t, step, 0.5, 0.9, False, vdd) is None
    falling = vdd - step                           # coming down from high: allowed
    assert cb.never_rises(t, falling, 0.5, vdd)
    bump = falling + 0.19 * vdd * np.exp(-((t - 2.0) / 0.05) ** 2)
    assert not cb.never_rises(t, bump, 0.5, vdd)   # climbs 19 % of VDD after coming down
    low = np.exp(-((t - 2.0) / 0.05) ** 2) * vdd
    assert cb.never_rises(t, 0.099 * low, 0.5, vdd)        # just under 10 % of VDD
    assert not cb.never_rises(t, 0.101 * low, 0.5, vdd)    # just over
    assert not cb.never_rises(t, np.full_like(t, 0.5 * vdd), 0.5, vdd)   # never comes down
    assert cb.stays_near(t, np.full_like(t, 0.95 * vdd), 0, vdd, 0.1 * vdd)
    assert not cb.stays_near(t, vdd - 0.11 * vdd * (t > 3), 0, vdd, 0.1 * vdd)


@pytest.mark.parametrize("kind,table,cell", [
    ("setup_rising", "rise_constraint", "kanaryflop__razor_1"),
    ("hold_rising", "fall_constraint", "kanaryflop__razor_1"),
    ("setup_falling", "fall_constraint", "kanaryflop__razor_1"),
    ("hold_falling", "rise_constraint", "kanaryflop__razor_1"),
    ("min_pulse_width", "rise_constraint", "kanaryflop__razor_1"),
    ("min_pulse_width", "fall_constraint", "kanaryflop__razor_1"),
    ("recovery_falling", "rise_constraint", cb.ERRLATCH),
    ("removal_falling", "rise_constraint", cb.ERRLATCH),
    ("min_pulse_width", "rise_constraint", cb.ERRLATCH),
    ("min_pulse_width", "fall_constraint", cb.ERRLATCH)])
def test_every_state_is_run_after_both_histories(kind, table, cell):
    """Every stored state after the short and the long history; after the long one the check's
    events come LONG_WAIT later (the stored state's preparation unchanged) and a falling-edge
    check's high phase, a low pulse's high phase and the latch's held clear last LONG_WAIT
    longer: the offset between the check's own events is the same."""
    pins = {"kanaryflop__razor_1": ("D", "CLK"), cb.ERRLATCH: ("CLR_B", "E")}[cell]
    pin, related = pins
    if kind == "min_pulse_width":
        pin = related = {"kanaryflop__razor_1": "CLK", cb.ERRLATCH: (
            "E" if table == "rise_constraint" else "CLR_B")}[cell]
    e = cb.Entry(cell, "tt", pin, related, kind, table, 0.5, None if kind ==
                 "min_pulse_width" else 0.2)
    states = cb.states_of(e.kind)
    assert {s[-1] for s in states} == set(cb.HISTORIES) and len(states) % 2 == 0
    short = [s for s in states if s[-1] == SHORT]
    assert sorted(s[:-1] + (LONG,) for s in short) == sorted(s for s in states if s[-1] == LONG)
    assert len({cb.state_label(e.kind, s) for s in states}) == len(states)
    for s in short:
        a, b = cb.Probe(e, s, 1.8), cb.Probe(e, s[:-1] + (LONG,), 1.8)
        ta, tb = a.times(0.1), b.times(0.1)
        assert ta.keys() == tb.keys()
        W = cb.LONG_WAIT
        want = {"setup_rising": {"te": W}, "hold_rising": {"te": W}, "mpw_high": {"tp": W},
                "setup_falling": {"tr": W, "tf": 2 * W}, "hold_falling": {"tr": W, "tf": 2 * W},
                "mpw_low": {"tr": W, "tdv": W, "tl": 2 * W},
                "set_pulse": {"tp": W}, "clear_pulse": {"t1": 0, "t2": 0, "tp": W},
                "recovery": {"t1": 0, "t2": 0, "held": W, "tf": W},
                "removal": {"t1": 0, "t2": 0, "held": W, "tf": W}}[e.kind]
        assert {k: round(tb[k] - ta[k], 9) for k in ta} == pytest.approx(want)
        if e.kind in ("setup_falling", "hold_falling"):
            assert (tb["tf"] - tb["tr"]) - (ta["tf"] - ta["tr"]) == pytest.approx(cb.LONG_WAIT)
    with pytest.raises(cb.BenchError, match="history"):
        cb.state_label(e.kind, short[0][:-1])
    with pytest.raises(cb.BenchError, match="history"):
        cb.Probe(e, short[0][:-1] + ("medium",), 1.8)


def _partial(e: cb.Entry, L: float, q: float, his: str, bounds: dict) -> dict:
    """A report's record of entry e with the states of one history: stored state -> (lo, hi)."""
    seen = {}
    for st, (lo, hi) in bounds.items():
        s = st + (his,)
        seen[s] = {round(L, 9): hi <= L, round(lo, 9): False, round(hi, 9): True}
    return cb.entry_record(e, L, q, cb.verdict(L, q, seen))


def test_partial_reports_merge_into_the_entrys_verdict():
    """Short-history states from one report, long-history ones from another: the merged
    verdict is taken over all of them, whichever report comes first; a missing or a doubled
    state raises."""
    e = entry(('kanaryflop__razor_1', 'tt', 'D', 'CLK', 'setup_falling', 'fall_constraint',
               0.01, 0.01))
    lib = cb.load_liberty("tt")
    L, q = cb.liberty_value(lib, e)
    tol = cb.tolerance(q)
    early = {st: (L - 0.050, L - 0.049) for st in cb._stored(e.kind)}
    near = dict(early)
    near[(1, 0)] = (L - tol + 0.0005, L - tol + 0.0011)        # within a step: agrees
    short = _partial(e, L, q, SHORT, early)
    long_ = _partial(e, L, q, LONG, near)
    assert not short["agree"] and short["why"].startswith("pessimistic") and long_["agree"]
    for parts in ([[short], [long_]], [[long_], [short]]):
        (m,) = cb.merge_records(parts, {"tt": lib})
        assert m["agree"] and m["worst_state"] == "Q1S0/long" and len(m["states"]) == 8
    late = dict(early)
    late[(0, 1)] = (L + 0.0004, L + 0.001)                      # fails at L: optimistic
    for parts in ([[_partial(e, L, q, SHORT, late)], [long_]],
                  [[long_], [_partial(e, L, q, SHORT, late)]]):
        (m,) = cb.merge_records(parts, {"tt": lib})
        assert not m["agree"] and m["why"].startswith("optimistic")
    with pytest.raises(cb.BenchError, match="not in any report"):
        cb.merge_records([[short]], {"tt": lib})
    with pytest.raises(cb.BenchError, match="in two reports"):
        cb.merge_records([[short], [short], [long_]], {"tt": lib})
    with pytest.raises(cb.BenchError, match="judged at L"):
        cb.merge_records([[dict(short, L_ps=short["L_ps"] + 1)], [long_]], {"tt": lib})
    with pytest.raises(cb.BenchError, match="another Liberty"):
        cb.merge_records([[dict(short, L_ps=short["L_ps"] + 1)],
                          [dict(long_, L_ps=short["L_ps"] + 1)]], {"tt": lib})


def test_the_short_history_only_ci_is_a_not_met_row():
    """While CI judges fewer histories than the bench has, reports/not_met.md says so."""
    from kanaryflop.verify import not_met
    rows = [r for r in not_met.constraint_rows() if r.what == not_met.CI_SHORT_HISTORY[0]]
    if set(CI_HISTORIES) != set(cb.HISTORIES):
        assert len(rows) == 1 and "short" in rows[0].measured
    else:
        assert not rows


def test_not_met_knows_the_benchs_histories():
    from kanaryflop.verify import not_met
    assert tuple(not_met.BENCH_HISTORIES) == tuple(cb.HISTORIES)
