"""``kanaryflop characterise``: P:N ratios, stack factors and the nfet L study in ngspice.

One ngspice session per corner; corner sessions run in parallel (-j workers, OMP_NUM_THREADS=1).
Writes reports/characterise.json and reports/characterise.md. Work files (decks, .spiceinit,
ngspice logs) go to build/characterise/<corner>/.

The report carries the key of its inputs (:func:`report_key`: what the specs ask for, this
package's and kanaryflop.tech's code, the kit's model text of every corner, the simulator's
version). A report already there whose key is the current inputs' is kept, not re-simulated
(the cells are sized from it: :mod:`kanaryflop.sizing`); ``--force`` or ``KANARYFLOP_NOCACHE=1``
re-simulates.
"""
from __future__ import annotations

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kanaryflop import keys
from kanaryflop import spec as specmod
from kanaryflop.characterise import netlist
from kanaryflop.characterise.corner import CharacteriseError, characterise_corner
from kanaryflop.characterise.report import write_markdown
from kanaryflop.paths import report_path
from kanaryflop.tech import sky130 as tech

ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
BUILD = ROOT / "build" / "characterise"


def default_jobs() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def ngspice_version() -> str:
    import subprocess
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    return "unknown"


def plan(cfg: specmod.Configuration, supplies=None, corners=None):
    """What to simulate: supplies, corners, device pairs, stack devices, L study."""
    supplies = tuple(supplies) if supplies else cfg.supplies
    corners = tuple(corners) if corners else cfg.corners
    stack_devices = list(cfg.devices)
    l_study = {}
    if cfg.nfet_l_study:
        for dev in cfg.l_study_devices:
            lmin = netlist.L_MIN[dev]
            l_study[dev] = [lmin] + [v for v in cfg.nfet_l_study if v > lmin]
    return supplies, corners, list(cfg.pairs), stack_devices, l_study, dict(cfg.pair_supplies)


def report_key(cfg: specmod.Configuration, supplies=None, corners=None) -> str:
    """The key of a report: the plan (supplies, corners, pairs, stack devices, L study), the code
    (kanaryflop/characterise, kanaryflop/tech), the model text of every corner, the simulator."""
    p = plan(cfg, supplies, corners)
    return keys.sha(repr(p).encode(), keys.code("characterise", "tech").encode(),
                    *(keys.models(c).encode() for c in p[1]), ngspice_version().encode())


def characterise(cfg, supplies=None, corners=None, jobs=None, workdir=BUILD, log=None) -> dict:
    """Run every corner in parallel; return the report dictionary."""
    supplies, corners, pairs, stack_devices, l_study, pair_supplies = plan(cfg, supplies, corners)
    jobs = max(1, min(jobs or default_jobs(), len(corners)))
    os.environ["OMP_NUM_THREADS"] = "1"
    log = log or (lambda msg: print(msg, file=sys.stderr, flush=True))
    log(f"characterise: {len(corners)} corners x {len(supplies)} supplies "
        f"({', '.join(f'{v:g}' for v in supplies)} V), {jobs} parallel ngspice sessions")
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {c: pool.submit(characterise_corner, c, supplies, pairs, stack_devices, l_study,
                                  Path(workdir) / c, log, pair_supplies) for c in corners}
        results = {c: f.result() for c, f in futures.items()}
    log(f"characterise: every corner in {time.monotonic() - t0:.1f} s")
    sims = sum(r.pop("simulations") for r in results.values())
    for r in results.values():
        r.pop("wall_s", None)
    return {
        "models": {
            "library": report_path(tech.NGSPICE_LIB),
            "kind": "per-corner (libs.tech/ngspice/sky130.lib.spice, .lib <file> <corner>)",
            "spinit": report_path(tech.NGSPICE_SPINIT),
            "simulator": ngspice_version(),
        },
        "method": {
            "pn_ratio": (f"{netlist.CHAIN_STAGES} equal inverters (FO1), nfet W "
                         f"{netlist.CHAIN_WN} um, L minimum; rise/fall delay of stage "
                         f"{netlist.MEASURE_STAGE} at VDD/2; regula falsi on ln(Wp/Wn) until "
                         f"|tr-tf|/mean < 0.2 %, reported ratio rounded to 5 digits and "
                         f"re-simulated"),
            "stack": (f"DC operating point, all gates on, drain at VDD (nfet) or 0 (pfet), every "
                      f"device W {netlist.STACK_W} um, L minimum; k_n = I_1/I_n; alpha: "
                      f"least squares of k_n = 1 + alpha (n-1) through k_1 = 1 (n = 1..4, n = 1 "
                      f"adds nothing), residual = RMS over n = 2..4"),
            "nfet_l_study": (f"DC, gate = drain = VDD, W {netlist.STUDY_W} um; current per um "
                             f"of width"),
            "low_supply": "below 1 V: .option gmin=1e-15 abstol=1e-15",
            "temperatures": "tt 25 C, ss 100 C, ff -40 C, sf 25 C, fs 25 C",
        },
        "corners": {c: results[c] for c in corners},
        "simulations": sims,        # run times: `kanaryflop bench` (they differ run to run)
    }


def add_arguments(parser) -> None:
    parser.add_argument("-j", "--jobs", type=int, default=None,
                        help="parallel ngspice sessions (default: CPUs available)")
    parser.add_argument("--specs", nargs="*", default=None,
                        help="spec files or directories (default: specs/)")
    parser.add_argument("--supplies", type=float, nargs="+", default=None,
                        help="override the supplies the specs ask for (V)")
    parser.add_argument("--corners", nargs="+", choices=tech.CORNERS, default=None,
                        help="override the corners the specs ask for")
    parser.add_argument("--out", type=Path, default=REPORTS,
                        help="report directory (default: reports/)")
    parser.add_argument("--work", type=Path, default=BUILD,
                        help="work directory for decks and logs (default: build/characterise)")
    parser.add_argument("--force", action="store_true",
                        help="re-simulate even when the report there is the current inputs'")


def run(args) -> int:
    out = args.out / "characterise.json"
    try:
        cfg = specmod.configuration(specmod.load_specs(args.specs))
        key = report_key(cfg, args.supplies, args.corners)
        if not (args.force or keys.fresh()) and out.exists() \
                and json.loads(out.read_text()).get("key") == key:
            print(f"characterise: {out} is the current inputs' (key {key[:12]}): kept, not "
                  f"re-simulated (--force or KANARYFLOP_NOCACHE=1 re-simulates)")
            return 0
        report = characterise(cfg, args.supplies, args.corners, args.jobs, args.work)
    except (specmod.SpecError, CharacteriseError) as e:
        print(f"kanaryflop characterise: error: {e}", file=sys.stderr)
        return 1
    report["key"] = key
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "characterise.json").write_text(json.dumps(report, indent=1) + "\n")
    write_markdown(report, args.out / "characterise.md")
    print(f"characterise: {report['simulations']} simulations; wrote "
          f"{args.out / 'characterise.json'} and {args.out / 'characterise.md'}")
    return 0
