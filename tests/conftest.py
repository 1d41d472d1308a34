"""How pytest-xdist shares the tests among the cores (``make pytest``: ``-n <cores> --dist
loadgroup``). Scheduling only: no test's content depends on it.

* The tests that read one long run guarded by a lock (the routed block, fixture ``report``) form
  one xdist group, so they run on one worker and no other worker idles waiting on the lock.
* That group, then the tests marked ``long`` (single runs of a minute or more), come first:
  the longest runs start while every core has other work to do beside them, instead of leaving
  one core busy and the others idle at the end.
"""
import pytest

# (test file, module fixture) -> the xdist group of every test of that file using it
SHARED_RUNS = {("test_block.py", "report"): "block"}
GROUPS = ("block",)                 # the longest first


def _group(item) -> str | None:
    groups = sorted({SHARED_RUNS[(item.path.name, f)] for f in getattr(item, "fixturenames", ())
                     if (item.path.name, f) in SHARED_RUNS})
    if len(groups) > 1:
        raise pytest.UsageError(f"{item.nodeid} uses the shared runs of several groups "
                                f"{groups}: give it one")
    return groups[0] if groups else None


def pytest_configure(config):
    config.addinivalue_line("markers", "long: a single run of a minute or more (scheduled early)")


def pytest_collection_modifyitems(config, items):
    rank = {}
    for item in items:
        g = _group(item)
        if g:
            item.add_marker(pytest.mark.xdist_group(g))
        rank[item.nodeid] = (GROUPS.index(g) if g else
                             len(GROUPS) + (0 if item.get_closest_marker("long") else 1))
    items.sort(key=lambda it: rank[it.nodeid])      # stable: collection order within a rank
