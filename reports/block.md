# kf_block: the routed block (issues 7, 17)

Written by `make block` (block/flow.py); every figure below is from that run. The block goes through OpenROAD-flow-scripts' sky130hd platform (its own tapcell.tcl, pdn.tcl, CTS and resizer) with the library added by lib/orfs/config.mk and nothing else changed (block/config.mk); constraints from block/spec.yaml. Outputs are in build/block/ (the flow's own in build/block/orfs).

8-bit, 2-stage pipeline register of the library's Razor flip-flops; ERR outputs OR-collected through the library's OR4 cells into the sticky error latch; kit cells around them, synthesised from RTL. Clock 10.0 ns, high 1.5 ns (the Razor's detection window); the flow's hold repair padded the paths into the Razors to the falling edge (48 hold buffers).

| | |
|---|---|
| die / core | 53.20 x 53.20 um / 50.60 x 48.96 um (2477 um2) |
| cell area (logic + taps, no fill) | 1773.0 um2 |
| utilisation (cells and taps / core) | 71.6 % |
| library cells | kanaryflop__errlatch_1 x1, kanaryflop__or4_1 x2, kanaryflop__or4_2 x3, kanaryflop__razor_1 x6, kanaryflop__razor_2 x5, kanaryflop__razor_4 x5 |
| kit logic cells | clkbuf_1 x1, clkbuf_4 x3, clkdlybuf4s50_1 x18, dlygate4sd3_1 x48, xor2_1 x8 |
| taps / fill and decap | 30 / 156 |
| library instances after the flow | 22; missing [], swapped [], inserted [] |
| final SDC clock | {'name': 'clk', 'period_ns': 10.0, 'waveform_ns': [0.0, 1.5]} (spec {'name': 'clk', 'period_ns': 10.0, 'waveform_ns': [0.0, 1.5]}) |
| router DRC (OpenROAD) | 0 |
| rail polarity | 0 wrong of 594 rail pins; double-height instances 22, wrong 0 |
| STA tt worst slack setup / hold | 1.7045 / 0.9327 ns; 0 violators; Razor CLK pulse-width margin 1.2424 ns; to err (ERR network, clr_b) 2.828 / 4.615 ns |
| STA ss worst slack setup / hold | 0.6338 / 2.0909 ns; 0 violators; Razor CLK pulse-width margin 1.012 ns; to err (ERR network, clr_b) 2.055 / 5.569 ns |
| STA ff worst slack setup / hold | 2.1203 / 0.0704 ns; 0 violators; Razor CLK pulse-width margin 1.335 ns; to err (ERR network, clr_b) 3.193 / 4.196 ns |
| Magic DRC (full, flat) | 0  |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0  |
| netgen LVS | match uniquely (devices [100, 100], nets [128, 128]) |
| simulation (Icarus, SDF tt) | 97 checks passed, 0 failed; late arrival at bit 3 |
| library LEF vs built GDS | same |
| run time | 199 s on 6 cores (cells 13, rtl 0, orfs 138, instances 0, clock 0, routed 1, rails 0, sta 3, gds 0, png 1, drc_magic 4, drc_klayout 11, sim 0, lvs 31, signoff 42); the flow's stages: 1_1_yosys_canonicalize 1, 1_2_yosys 3, 1_synth 1, 2_1_floorplan 1, 2_2_floorplan_macro 1, 2_3_floorplan_tapcell 1, 2_4_floorplan_pdn 1, 3_1_place_gp_skip_io 1, 3_2_place_iop 1, 3_3_place_gp 2, 3_4_place_resized 1, 3_5_place_dp 2, 4_1_cts 9, 5_1_grt 30, 5_2_route 34, 5_3_fillcell 1, 6_1_fill 1, 6_1_merge 5, 6_report 4 |

Checks: route_drc_zero yes, library_instances_kept yes, final_sdc_clock_is_spec yes, rails_ok yes, drc_magic_zero yes, drc_klayout_zero yes, lvs_match yes, sim_ok yes, sta_tt_ss_ff_met yes, sta_nothing_unconstrained yes, clock_phases_cover_min_pulse yes, lef_matches_gds yes

