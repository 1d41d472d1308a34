"""How pytest-xdist shares the tests among the cores (``make pytest``: ``-n <cores> --dist
loadgroup``), and one rule for every test: a test that did not run is a failure (a check that
cannot run fails; :func:`pytest_runtest_makereport`). No test's content depends on either.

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


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A test that did not run (or ran expected to fail), in any phase and for any reason, is
    reported as failed with that reason: never a silent pass (tests/test_conftest.py)."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped:
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid} did not run, or ran expected to fail ({rep.longrepr}): "
                        "a check that cannot run fails")
