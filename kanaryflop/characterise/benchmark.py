"""``kanaryflop bench-characterise``: time the 1.8 V characterisation of all corners.

Runs every corner at 1.8 V only, in parallel sessions (-j, default: the CPUs this process may use,
so ``taskset -c 0,1 kanaryflop bench-characterise`` measures a 2-core machine). Work files go to
build/bench-characterise/; the reports/ files are not touched.
"""
from __future__ import annotations

import sys
import time

from kanaryflop import spec as specmod
from kanaryflop.characterise.corner import CharacteriseError
from kanaryflop.characterise.run import ROOT, characterise, default_jobs
from kanaryflop.tech import sky130 as tech

TARGET_S = 300.0


def add_arguments(parser) -> None:
    parser.add_argument("-j", "--jobs", type=int, default=None,
                        help="parallel ngspice sessions (default: CPUs available)")


def run(args) -> int:
    jobs = args.jobs or default_jobs()
    try:
        cfg = specmod.configuration(specmod.load_specs())
        t0 = time.monotonic()
        rep = characterise(cfg, supplies=[1.8], corners=tech.CORNERS, jobs=jobs,
                           workdir=ROOT / "build" / "bench-characterise")
        wall = time.monotonic() - t0
    except (specmod.SpecError, CharacteriseError) as e:
        print(f"kanaryflop bench-characterise: error: {e}", file=sys.stderr)
        return 1
    verdict = "within" if wall < TARGET_S else "OVER"
    print(f"bench-characterise: {len(tech.CORNERS)} corners at 1.8 V on {default_jobs()} CPUs "
          f"(-j {jobs}): {wall:.1f} s wall, {rep['simulations']} simulations "
          f"({verdict} the {TARGET_S:.0f} s target)")
    return 0 if wall < TARGET_S else 1
