"""Command-line entry point: ``kanaryflop <command> --help``."""
from __future__ import annotations

import argparse
import importlib
import os
import sys

# command -> (module, help). Each module provides add_arguments(parser) and run(args) -> int.
COMMANDS = {
    "check-tools": ("kanaryflop.tools", "check that every external tool and the PDK are present"),
    "validate": ("kanaryflop.spec", "validate the YAML cell specs"),
    "characterise": ("kanaryflop.characterise.run", "measure P:N ratios and stack factors in ngspice"),
    "bench-characterise": ("kanaryflop.characterise.benchmark",
                           "time the 1.8 V characterisation of all corners"),
    "build": ("kanaryflop.library", "generate every cell: schematic, GDS, .mag"),
    "views": ("kanaryflop.views.writer",
              "write (or --check) the LEF, CDL, Liberty and Verilog under lib/"),
    "bench-liberty": ("kanaryflop.libchar.run",
                      "time the Liberty characterisation of all cells at its corners"),
    "check-liberty": ("kanaryflop.libchar.check",
                      "OpenSTA reads and report_checks, off-grid interpolation check, Verilog "
                      "models against the Liberty functions"),
    "datasheet": ("kanaryflop.views.datasheet", "write the one-page PDF datasheet of each cell"),
    "signoff": ("kanaryflop.verify.harness", "run the sign-off harness on built cells"),
    "measure": ("kanaryflop.verify.measure", "measure rise/fall balance and compare with kit cells"),
    "compare-seq": ("kanaryflop.verify.compare_seq",
                    "the Razor flip-flops next to the kit composite (dfxtp_1 + dlxtp_1 + xor2_1): "
                    "area, CLK->Q, setup/hold, energy per cycle, leakage -> reports/compare.md"),
    "balance": ("kanaryflop.verify.balance",
                "rise/fall mismatch of every output and CLK->Q skew across drives, from the "
                "Liberty files, against the committed tolerance -> reports/balance.md"),
    "err-valid": ("kanaryflop.verify.err_valid",
                  "when ERR is valid after CLK falls (per corner) and how it settles inside the "
                  "window-end aperture -> reports/err_valid.{json,md}"),
    "detection": ("kanaryflop.verify.detection",
                  "sweep D across the clock edge on extracted error-detecting cells and compare "
                  "ERR and Q with the Liberty's window"),
    "sticky": ("kanaryflop.verify.sticky",
               "the sticky error latch fed directly by each Razor's ERR (no gate): seeded random "
               "D that meets the Liberty's constraints must leave it clear, a late D must set it "
               "until CLR_B -> reports/sticky.md"),
    "layout-metrics": ("kanaryflop.verify.layout_metrics",
                       "width, device density, li1/met1/met2 cover, met2 shapes and via1 cuts of "
                       "the library's cells and kit cells -> reports/layout_metrics.{md,json}"),
    "bench": ("kanaryflop.bench",
              "benchmark: wall and CPU seconds, peak memory and ngspice simulations of each "
              "stage of the build and checks, and the projection for every cell of the specs "
              "-> reports/bench.{md,json}"),
    "not-met": ("kanaryflop.verify.not_met",
                "the figures the library does not meet yet (missing cells, width, wiring "
                "style) -> reports/not_met.md"),
}


def main(argv: list[str] | None = None) -> int:
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    parser = argparse.ArgumentParser(prog="kanaryflop", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    for name, (module, help_text) in COMMANDS.items():
        p = sub.add_parser(name, help=help_text, description=help_text)
        p.set_defaults(_module=module)
        mod = importlib.import_module(module)
        mod.add_arguments(p)
    args = parser.parse_args(argv)
    return importlib.import_module(args._module).run(args) or 0


if __name__ == "__main__":
    sys.exit(main())
