# kf_block: the routed block (issue 7)

Written by `make block` (block/flow.py); every figure below is from that run. Outputs (GDS, DEF, ODB, SPEF, SDF, reports, PNG) are in build/block/.

8-bit, 2-stage pipeline register of the library's Razor flip-flops; ERR outputs OR-collected through the library's OR4 cells into the sticky error latch; kit cells around them. Clock 10.0 ns, high 1.5 ns (the Razor's detection window); 4 kit delay cells per stage-to-stage path.

| | |
|---|---|
| die / core | 75.44 x 92.48 um / 57.04 x 70.72 um (4034 um2) |
| cell area (logic + taps, no fill) | 2074.5 um2 |
| utilisation (netlist cells / core) | 49.0 % |
| library cells | kanaryflop__errlatch_1 x1, kanaryflop__or4_1 x2, kanaryflop__or4_2 x3, kanaryflop__razor_1 x8, kanaryflop__razor_2 x8 |
| kit logic cells | and2b_1 x1, buf_1 x1, buf_2 x9, clkbuf_8 x1, dlygate4sd3_1 x40, xor2_1 x8 |
| taps / fill | 78 / 375 |
| router DRC (OpenROAD) | 0 |
| rail polarity | 0 wrong of 1092 rail pins; double-height instances 22, wrong 0 |
| STA tt worst slack setup / hold | 2.4631 / 0.6872 ns; 0 violators; Razor CLK pulse-width margin 1.1078 ns |
| STA ss worst slack setup / hold | 1.9475 / 1.0494 ns; 0 violators; Razor CLK pulse-width margin 0.8831 ns |
| STA ff worst slack setup / hold | 2.6126 / 0.2375 ns; 0 violators; Razor CLK pulse-width margin 1.212 ns |
| Magic DRC (full, flat) | 0  |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0  |
| netgen LVS | match uniquely (devices [82, 82], nets [110, 110]) |
| simulation (Icarus, SDF tt) | 97 checks passed, 0 failed; late arrival at bit 3 |
| library LEF vs built GDS | same |
| run time | 242 s (cells 42, netlist 0, pnr 145, rails 1, sta 4, gds 0, png 1, drc_magic 7, drc_klayout 12, sim 0, lvs 37, signoff 49) |

Checks: route_drc_zero yes, rails_ok yes, drc_magic_zero yes, drc_klayout_zero yes, lvs_match yes, sim_ok yes, sta_tt_ss_met yes, clock_phases_cover_min_pulse yes, lef_matches_gds yes

