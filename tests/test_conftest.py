"""tests/conftest.py's rule: a test that did not run fails. A small suite run with a copy of the
conftest in a folder of the test's: a test that stops itself before its check, one marked not to
run, one marked as an expected failure, and one that passes."""
import shutil
import subprocess
import sys
from pathlib import Path

SUITE = """
import pytest

def test_stops_itself():
    pytest.skip("no tool here")

@pytest.mark.skipif(True, reason="not on this machine")
def test_marked_not_to_run():
    assert False

@pytest.mark.xfail(reason="known")
def test_expected_to_fail():
    assert False

def test_runs():
    assert True
"""


def test_a_test_that_did_not_run_fails(tmp_path):
    shutil.copy(Path(__file__).with_name("conftest.py"), tmp_path / "conftest.py")
    (tmp_path / "test_suite.py").write_text(SUITE)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "-p", "no:xdist", "test_suite.py"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 1, out
    assert "2 failed, 1 passed, 1 error" in out, out    # the mark is judged at setup: an error
    assert out.count("did not run, or ran expected to fail") >= 3, out
