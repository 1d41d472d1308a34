# Layout metrics: the library's cells and the kit's

Written by `kanaryflop layout-metrics` from the GDS (library: build/cells; kit: sky130_fd_sc_hd), one code for both (kanaryflop/verify/layout_metrics.py). Devices: poly AND diff regions; covers: merged layer inside the frame over the frame's area; met1 without the rail bands. Wiring style: met2 shapes none, via1 cuts none, met1 outside the rails at most 10 % of the frame.

| cell | sites | devices | per um2 | li1 | met1 outside rails | met2 | met2 shapes | via1 cuts | wiring style |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | 11 | 24 | 0.87 | 20 % | 3.2 % | 0.0 % | 0 | 0 | kept |
| kanaryflop__or4_2 | 13 | 28 | 0.86 | 20 % | 2.7 % | 0.0 % | 0 | 0 | kept |
| kanaryflop__razor_1 | 19 | 50 | 1.05 | 28 % | 7.8 % | 0.0 % | 0 | 0 | kept |
| kanaryflop__razor_2 | 20 | 54 | 1.08 | 30 % | 9.9 % | 0.0 % | 0 | 0 | kept |
| kanaryflop__razor_4 | 22 | 62 | 1.13 | 28 % | 8.5 % | 0.0 % | 0 | 0 | kept |
| kanaryflop__errlatch_1 | 6 | 12 | 0.80 | 21 % | 4.3 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__dfxtp_1 | 16 | 24 | 1.20 | 48 % | 6.3 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__dfrtp_1 | 20 | 28 | 1.12 | 49 % | 9.7 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__dlxtn_1 | 12 | 18 | 1.20 | 47 % | 4.7 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__xor2_1 | 7 | 10 | 1.14 | 47 % | 0.0 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__or4_1 | 6 | 10 | 1.33 | 52 % | 0.0 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__or4_2 | 7 | 12 | 1.37 | 50 % | 0.0 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__o21ai_1 | 4 | 6 | 1.20 | 49 % | 0.0 % | 0.0 % | 0 | 0 | kept |
| sky130_fd_sc_hd__inv_1 | 3 | 2 | 0.53 | 38 % | 0.0 % | 0.0 % | 0 | 0 | kept |
