# kf_block: the routed block (issue 7)

Written by `make block` (block/flow.py); every figure below is from that run. Outputs (GDS, DEF, ODB, SPEF, SDF, reports, PNG) are in build/block/.

**The flow stopped**: RuntimeError: openroad failed (exit 1), see /work/main/build/block/pnr.log:
[INFO DRT-0033] licon shape region query size = 0.
[INFO DRT-0033] li1 shape region query size = 4013.
[INFO DRT-0033] mcon shape region query size = 2249.
[INFO DRT-0033] met1 shape region query size = 3407.
[INFO DRT-0033] via shape region query size = 679.
[INFO DRT-0033] met2 shape region query size = 1769.
[INFO DRT-0033] via2 shape region query size = 108.
[INFO DRT-0033] met3 shape region query size = 100.
[INFO DRT-0033] via3 shape region query size = 108.
[INFO DRT-0033] met4 shape region query size = 36.
[INFO DRT-0033] via4 shape region query size = 5.
[INFO DRT-0033] met5 shape region query size = 15.
[INFO DRT-0165] Start pin access.
[ERROR DRT-0073] No access point for u_errlatch/CLR_B (kanaryflop__errlatch_1).
Error: pnr.tcl, 181 DRT-0073

8-bit, 2-stage pipeline register of the library's Razor flip-flops; ERR outputs OR-collected through the library's OR4 cells into the sticky error latch; kit cells around them. Clock 10.0 ns, high 1.5 ns (the Razor's detection window); 4 kit delay cells per stage-to-stage path.

| | |
|---|---|
| die / core | 0.00 x 0.00 um / 0.00 x 0.00 um (0 um2) |
| cell area (logic + taps, no fill) | 0.0 um2 |
| utilisation (netlist cells / core) | 0.0 % |
| library cells |  |
| kit logic cells |  |
| taps / fill | 0 / 0 |
| router DRC (OpenROAD) | None |
| rail polarity | ? wrong of ? rail pins; double-height instances ?, wrong ? |
| Magic DRC (full, flat) | None  |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | None  |
| netgen LVS | NO MATCH (devices None, nets None) |
| simulation (Icarus, SDF tt) | not run |
| library LEF vs built GDS | same |
| run time | 16 s (cells 9, netlist 0, pnr 6) |

Checks: route_drc_zero NO, rails_ok NO, drc_magic_zero NO, drc_klayout_zero NO, lvs_match NO, sim_ok NO, sta_tt_ss_met NO, clock_phases_cover_min_pulse NO, lef_matches_gds yes

