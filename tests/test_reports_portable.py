"""The committed reports and views are the same on every checkout: they name the repository's
files relative to it and the kit's as $PDK_ROOT/... (kanaryflop.paths), never a folder of the
machine that wrote them; and the reports `make` rewrites hold no run times (they differ run to
run, so `make` and `make test` would leave the work tree changed; `kanaryflop bench` measures
them: reports/bench.*, and the constraint bench's own reports keep their run's figures)."""
import json
import re
import subprocess

import pytest

from kanaryflop import library
from kanaryflop.paths import ROOT, report_command, report_path, report_text
from kanaryflop.tech import sky130 as tech

# an absolute path of two folders or more, where a path can start in text, JSON or markdown
ABSOLUTE = re.compile(r"""(?:^|[\s"'`(=,\[])(/[A-Za-z_][\w.+-]*/[\w.+-][^\s"'`),\]]*)""", re.M)
# the reports `make` writes (or keeps under their key): no run time in them
NO_RUN_TIMES = ["reports/characterise.json", "reports/compare_seq.json", "reports/err_valid.json",
                "reports/detection.json", "reports/signoff/*.json", "reports/measure/*.json"]
RUN_TIME_KEY = re.compile(r"(^|_)(seconds|wall_s|cpu_s)$")


def _tracked() -> list[str]:
    p = subprocess.run(["git", "ls-files", "reports", "lib"], cwd=library.ROOT,
                       capture_output=True, text=True, check=True)
    # lib/orfs/ is the flow fragment a user includes: written by hand, its usage comments name
    # /path/to/kanaryflop; every other file there is written by the library's commands
    files = [f for f in p.stdout.split() if not f.startswith("lib/orfs/")]
    assert files, "git lists no committed report"
    return files


def machine_paths(text: str) -> list[str]:
    return [m.group(1) for m in ABSOLUTE.finditer(text)]


def run_time_keys(x, where="") -> list[str]:
    if isinstance(x, dict):
        return [f"{where}/{k}" for k in x if RUN_TIME_KEY.search(k)] + \
            [p for k, v in x.items() for p in run_time_keys(v, f"{where}/{k}")]
    return [p for i, v in enumerate(x) for p in run_time_keys(v, f"{where}[{i}]")] \
        if isinstance(x, list) else []


def test_no_committed_report_names_a_machine_folder():
    bad = {f: found[:3] for f in _tracked()
           if (found := machine_paths((library.ROOT / f).read_text(errors="replace")))}
    assert bad == {}, bad


def test_the_reports_make_writes_hold_no_run_time():
    files = sorted({str(p.relative_to(library.ROOT)) for g in NO_RUN_TIMES
                    for p in library.ROOT.glob(g)})
    assert len(files) >= 10, files
    bad = {f: keys[:3] for f in files
           if (keys := run_time_keys(json.loads((library.ROOT / f).read_text())))}
    assert bad == {}, bad


@pytest.mark.parametrize("text, found", [
    ('"gds": "/work/main/build/cells/x.gds"', ["/work/main/build/cells/x.gds"]),
    ("models `/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice`",
     ["/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice"]),
    ("--merge /tmp/s40/part.json --out x", ["/tmp/s40/part.json"]),
    ("in the repository (/work/bench/build); logs", ["/work/bench/build"]),
    ("tt/ss/ff, rise / fall, 1/2, $PDK_ROOT/sky130A/x, build/cells/x.gds, a/b", []),
])
def test_the_scan_finds_a_machine_path_and_nothing_else(text, found):
    assert machine_paths(text) == found


@pytest.mark.parametrize("data, keys", [
    ({"seconds": 1.0}, ["/seconds"]),
    ({"a": [{"sim_seconds": 1}, {"b": {"wall_s": 2}}]}, ["/a[0]/sim_seconds", "/a[1]/b/wall_s"]),
    ({"ngspice_seconds": 3, "period_s": 1e-9, "settle_ns": 0.3}, ["/ngspice_seconds"]),
])
def test_the_scan_finds_a_run_time(data, keys):
    assert run_time_keys(data) == keys


def test_paths_as_reports_name_them(tmp_path):
    kit = tech.PDK_ROOT.resolve()
    assert report_path(ROOT / "build" / "cells" / "x.gds") == "build/cells/x.gds"
    assert report_path(kit / "sky130A" / "x.lib") == "$PDK_ROOT/sky130A/x.lib"
    assert report_path(tmp_path / "part.json") == "part.json"
    assert report_path("lib/x.lib") == "lib/x.lib"
    assert report_text(f"error in {ROOT}/build/a.spice and {kit}/sky130A/b") == \
        "error in build/a.spice and $PDK_ROOT/sky130A/b"
    assert report_command(["--merge", str(tmp_path / "p.json"), "--jobs", "2"]) == \
        "--merge p.json --jobs 2"
    for t in (report_text(f"{ROOT}/x"), report_path(ROOT / "x"), report_command([str(ROOT / "x")])):
        assert machine_paths(t) == []
