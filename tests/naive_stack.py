"""The OR4s sized with the textbook stack factor (k4 = 4), for the measured comparison of README,
Balance: ``make naive-stack``.

The product has no switch for this sizing. This script copies the package into a run folder
(default build/naive_stack/), applies tests/faults/naive_stack.patch to the copy
(tests/planted.py: checked with ``patch --dry-run`` first), runs the copy's own ``kanaryflop
measure`` on the OR4s (the copy builds them into its own build/cells/ and reports them as kind
"naive"), and copies the copy's reports/measure/<cell>__naive.json into the repository's
reports/measure/ (``--out``). Nothing else of the repository is written.

    python tests/naive_stack.py [CELL ...] [--work DIR] [--out DIR] [-j N]
"""
from __future__ import annotations

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import planted  # noqa: E402
from kanaryflop.paths import report_path  # noqa: E402

REPO = planted.REPO
CELLS = ["kanaryflop__or4_1", "kanaryflop__or4_2"]
MAIN = "import sys; from kanaryflop.cli import main; sys.exit(main(sys.argv[1:]))"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*", default=CELLS)
    ap.add_argument("--work", type=Path, default=REPO / "build" / "naive_stack",
                    help="run folder (emptied first)")
    ap.add_argument("--out", type=Path, default=REPO / "reports" / "measure",
                    help="where <cell>__naive.json is copied")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    t0 = time.time()
    work = args.work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    root = planted.patched_copy(work, "naive_stack.patch")
    r = subprocess.run([sys.executable, "-c", MAIN, "measure", *args.cells, "-j", str(args.jobs)],
                       cwd=root, env=planted.env_of(root))
    if r.returncode != 0:
        print(f"naive_stack: the patched copy's measure failed ({r.returncode})", file=sys.stderr)
        return r.returncode
    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        src = root / "reports" / "measure" / f"{cell}__naive.json"
        if not src.exists():
            print(f"naive_stack: the copy wrote no {src}", file=sys.stderr)
            return 1
        # the copy names its files relative to itself: named here relative to this repository
        d = json.loads(src.read_text())
        d["source_gds"] = report_path(root / d["source_gds"])
        (args.out / src.name).write_text(json.dumps(d, indent=1) + "\n")
        print(f"naive_stack: {src.name} -> {args.out}")
    print(f"naive_stack: {len(args.cells)} cells in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
