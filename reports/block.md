# kf_block: the routed block (issue 7)

Written by `make block` (block/flow.py); every figure below is from that run. Outputs (GDS, DEF, ODB, SPEF, SDF, reports, PNG) are in build/block/.

8-bit, 2-stage pipeline register of the library's Razor flip-flops; ERR outputs OR-collected through the library's OR4 cells into the sticky error latch; kit cells around them. Clock 10.0 ns, high 1.5 ns (the Razor's detection window); 4 kit delay cells per stage-to-stage path.

| | |
|---|---|
| die / core | 75.44 x 76.16 um / 57.04 x 54.40 um (3103 um2) |
| cell area (logic + taps, no fill) | 1594.0 um2 |
| utilisation (netlist cells / core) | 49.0 % |
| library cells | kanaryflop__errlatch_1 x1, kanaryflop__or4_1 x2, kanaryflop__or4_2 x3, kanaryflop__razor_1 x6, kanaryflop__razor_2 x5, kanaryflop__razor_4 x5 |
| kit logic cells | and2b_1 x1, buf_1 x1, buf_2 x9, clkbuf_8 x1, dlygate4sd3_1 x40, xor2_1 x8 |
| taps / fill | 60 / 305 |
| router DRC (OpenROAD) | 0 |
| rail polarity | 0 wrong of 916 rail pins; double-height instances 22, wrong 0 |
| STA tt worst slack setup / hold | 2.3901 / 0.7017 ns; 0 violators; Razor CLK pulse-width margin 1.2195 ns |
| STA ss worst slack setup / hold | 1.848 / 1.0774 ns; 0 violators; Razor CLK pulse-width margin 1.0325 ns |
| STA ff worst slack setup / hold | 2.5606 / 0.1204 ns; 0 violators; Razor CLK pulse-width margin 1.3017 ns |
| Magic DRC (full, flat) | 0  |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0  |
| netgen LVS | match uniquely (devices [82, 82], nets [110, 110]) |
| simulation (Icarus, SDF tt) | 97 checks passed, 0 failed; late arrival at bit 3 |
| library LEF vs built GDS | same |
| run time | 35 s (cells 4, netlist 0, pnr 13, rails 0, sta 1, gds 0, png 0, drc_magic 1, drc_klayout 4, sim 0, lvs 13, signoff 16) |

Checks: route_drc_zero yes, rails_ok yes, drc_magic_zero yes, drc_klayout_zero yes, lvs_match yes, sim_ok yes, sta_tt_ss_met yes, clock_phases_cover_min_pulse yes, lef_matches_gds yes

