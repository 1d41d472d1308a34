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
| STA tt worst slack setup / hold | 2.0622 / 0.9083 ns; 0 violators of any check; OpenSTA's worst pulse-width slack 1.2331 ns; Razor CLK pulse-width margin 1.2424 ns; to err (ERR network, clr_b) 2.828 / 4.87 ns |
| STA ss worst slack setup / hold | 1.2386 / 1.3796 ns; 0 violators of any check; OpenSTA's worst pulse-width slack 0.9952 ns; Razor CLK pulse-width margin 1.012 ns; to err (ERR network, clr_b) 2.055 / 5.569 ns |
| STA ff worst slack setup / hold | 2.3399 / 0.0706 ns; 0 violators of any check; OpenSTA's worst pulse-width slack 1.3299 ns; Razor CLK pulse-width margin 1.335 ns; to err (ERR network, clr_b) 3.193 / 4.426 ns |
| Magic DRC (full, flat) | 0  |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0  |
| netgen LVS | match uniquely (devices [100, 100], nets [128, 128]) |
| simulation (Icarus, SDF tt) | 97 checks passed, 0 failed; late arrival at bit 3; SDF messages all expected (19: Icarus has no timing checks, the header's conditions carry no typical value) |
| library LEF vs built GDS | same |
| run time | 132 s on 2 cores (cells 11, rtl 0, orfs 85, instances 0, clock 0, routed 1, rails 0, sta 2, gds 0, png 1, drc_magic 3, drc_klayout 6, sim 0, lvs 26, signoff 31); the flow's stages: 1_1_yosys_canonicalize 1, 1_2_yosys 2, 1_synth 1, 2_1_floorplan 1, 2_2_floorplan_macro 1, 2_3_floorplan_tapcell 1, 2_4_floorplan_pdn 1, 3_1_place_gp_skip_io 1, 3_2_place_iop 1, 3_3_place_gp 1, 3_4_place_resized 1, 3_5_place_dp 1, 4_1_cts 5, 5_1_grt 17, 5_2_route 20, 5_3_fillcell 1, 6_1_fill 1, 6_1_merge 3, 6_report 2 |

Checks: lef_matches_gds yes, library_instances_kept yes, final_sdc_clock_is_spec yes, route_drc_zero yes, routed_views_complete yes, routed_spef_annotated yes, rails_ok yes, sta_complete yes, sta_worst_slack_met yes, sta_setup_met yes, sta_hold_met yes, sta_recovery_removal_met yes, sta_pulse_width_met yes, sta_max_slew_met yes, sta_max_capacitance_met yes, sta_max_fanout_met yes, sta_other_checks_met yes, sta_nothing_unconstrained yes, clock_phases_cover_min_pulse yes, gds_top_labels_are_ports yes, drc_magic_zero yes, drc_klayout_zero yes, lvs_match yes, sim_ok yes

