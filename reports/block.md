# kf_block: the routed block (issue 7)

Written by `make block` (block/flow.py); every figure below is from that run. Outputs (GDS, DEF, ODB, SPEF, SDF, reports, PNG) are in build/block/.

**The flow stopped**: ValueError: kanaryflop__razor_1 is in /work/main/lib/kanaryflop.lef but missing from: ['tt', 'ss', 'ff', 'verilog']

No netlist was generated.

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
| library LEF vs built GDS | DIFFERS:  |
| run time | 0 s (cells 0) |

Checks: route_drc_zero NO, rails_ok NO, drc_magic_zero NO, drc_klayout_zero NO, lvs_match NO, sim_ok NO, sta_tt_ss_met NO, clock_phases_cover_min_pulse NO, lef_matches_gds NO

