# kf_block: the routed block (issue 7)

Written by `make block` (block/flow.py); every figure below is from that run. Outputs (GDS, DEF, ODB, SPEF, SDF, reports, PNG) are in build/block/.

8-bit, 2-stage pipeline register of the library's Razor flip-flops; ERR outputs OR-collected through the library's OR4 cells into the sticky error latch; kit cells around them. Clock 10.0 ns, high 1.5 ns (the Razor's detection window); 4 kit delay cells per stage-to-stage path.

| | |
|---|---|
| die / core | 75.44 x 76.16 um / 57.04 x 54.40 um (3103 um2) |
| cell area (logic + taps, no fill) | 1586.5 um2 |
| utilisation (netlist cells / core) | 48.7 % |
| library cells | kanaryflop__errlatch_1 x1, kanaryflop__or4_1 x2, kanaryflop__or4_2 x3, kanaryflop__razor_1 x6, kanaryflop__razor_2 x5, kanaryflop__razor_4 x5 |
| kit logic cells | buf_1 x1, buf_2 x9, clkbuf_8 x1, dlygate4sd3_1 x40, xor2_1 x8 |
| taps / fill | 60 / 315 |
| router DRC (OpenROAD) | 0 |
| rail polarity | 0 wrong of 934 rail pins; double-height instances 22, wrong 0 |
| STA tt worst slack setup / hold | 2.4082 / 0.6823 ns; 0 violators; Razor CLK pulse-width margin 1.1957 ns |
| STA ss worst slack setup / hold | 1.8874 / 1.0441 ns; 0 violators; Razor CLK pulse-width margin 1.0083 ns |
| STA ff worst slack setup / hold | 2.5728 / 0.123 ns; 0 violators; Razor CLK pulse-width margin 1.2847 ns |
| Magic DRC (full, flat) | 0  |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0  |
| netgen LVS | match uniquely (devices [81, 81], nets [109, 109]) |
| simulation (Icarus, SDF tt) | 97 checks passed, 0 failed; late arrival at bit 3 |
| library LEF vs built GDS | same |
| run time | 107 s (cells 25, netlist 0, pnr 41, rails 0, sta 3, gds 0, png 1, drc_magic 7, drc_klayout 11, sim 0, lvs 25, signoff 36) |

Checks: route_drc_zero yes, rails_ok yes, drc_magic_zero yes, drc_klayout_zero yes, lvs_match yes, sim_ok yes, sta_tt_ss_met yes, clock_phases_cover_min_pulse yes, lef_matches_gds yes

