# OR4: ours next to the kit's

Produced by `kanaryflop measure --naive --kit` (kanaryflop.verify.measure).

Conditions: tt models (sky130.lib.spice), 1.8 V, 25 C; Magic R+C extraction (extresist) of each cell's own GDS; input ramp 50 ps 10-90 %, other inputs at 0; load on X 4 fF per unit of drive (X1 4 fF, X2 8 fF, same for the kit cell of matching drive). Delays 50 %-50 %, transitions 10 %-90 %; input cap = |charge from the pin's source over an edge| / VDD, mean of rise and fall.

Mismatch = |t_rise - t_fall| / mean, worst pin. Committed tolerance on the cell output X: BALANCE_TOL = 0.1 (kanaryflop/tech/sky130.py). Y = the NOR stage output (inverter gate), shown for reference.

| cell | area um2 (W x H) | pin | X rise ps | X fall ps | X tr/tf ps | mismatch X | Y rise/fall ps | mismatch Y | Cin fF |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | 27.53 (5.06 x 5.44) | A | 148.6 | 139.8 | 76.5/62.8 | 6.1 % | 84.3/88.2 | 4.5 % | 5.82 |
|  |  | B | 160.7 | 154.9 | 74.3/62.4 | 3.7 % | 99.8/102.2 | 2.4 % | 6.12 |
|  |  | C | 159.2 | 154.6 | 74.2/62.4 | 2.9 % | 99.5/100.8 | 1.2 % | 6.04 |
|  |  | D | 150.9 | 139.4 | 76.3/62.8 | 7.9 % | 84.4/90.5 | 6.9 % | 6.19 |
| kanaryflop__or4_2 | 32.53 (5.98 x 5.44) | A | 175.6 | 169.7 | 79.5/66.2 | 3.5 % | 112.6/111.0 | 1.5 % | 6.25 |
|  |  | B | 183.2 | 184.1 | 77.6/66.1 | 0.5 % | 127.1/120.1 | 5.7 % | 5.95 |
|  |  | C | 185.0 | 184.0 | 77.6/66.0 | 0.5 % | 127.1/121.9 | 4.2 % | 6.00 |
|  |  | D | 174.5 | 169.0 | 79.3/66.2 | 3.2 % | 112.1/110.0 | 1.9 % | 5.87 |
| kanaryflop__or4_1__naive | 27.53 (5.06 x 5.44) | A | 149.3 | 138.8 | 75.9/62.6 | 7.3 % | 83.5/89.4 | 6.9 % | 5.87 |
|  |  | B | 161.5 | 153.9 | 73.7/62.2 | 4.9 % | 98.8/103.5 | 4.6 % | 6.18 |
|  |  | C | 160.0 | 153.6 | 73.5/62.2 | 4.1 % | 98.6/102.1 | 3.5 % | 6.10 |
|  |  | D | 151.6 | 138.4 | 75.8/62.6 | 9.1 % | 83.5/91.7 | 9.3 % | 6.25 |
| kanaryflop__or4_2__naive | 32.53 (5.98 x 5.44) | A | 176.5 | 168.3 | 79.2/65.9 | 4.8 % | 111.3/113.3 | 1.8 % | 6.31 |
|  |  | B | 184.2 | 182.6 | 77.2/65.7 | 0.8 % | 125.7/122.5 | 2.6 % | 6.01 |
|  |  | C | 186.0 | 182.6 | 77.2/65.7 | 1.8 % | 125.7/124.3 | 1.1 % | 6.06 |
|  |  | D | 175.3 | 167.6 | 79.0/65.8 | 4.5 % | 110.8/112.3 | 1.3 % | 5.93 |
| sky130_fd_sc_hd__or4_1 | 7.51 (2.76 x 2.72) | A | 110.5 | 499.3 | 92.9/135.1 | 127.5 % | 417.1/42.1 | 163.3 % | 1.66 |
|  |  | B | 111.8 | 489.3 | 91.3/135.1 | 125.6 % | 407.1/43.4 | 161.5 % | 2.31 |
|  |  | C | 109.0 | 462.9 | 90.2/135.0 | 123.8 % | 380.6/42.3 | 160.0 % | 1.91 |
|  |  | D | 104.6 | 410.1 | 89.7/135.0 | 118.7 % | 327.9/39.0 | 157.4 % | 1.72 |
| sky130_fd_sc_hd__or4_2 | 8.76 (3.22 x 2.72) | A | 126.6 | 662.7 | 91.7/177.0 | 135.8 % | 581.9/52.7 | 166.8 % | 1.66 |
|  |  | B | 126.9 | 652.7 | 90.2/177.0 | 134.9 % | 572.0/53.7 | 165.7 % | 2.31 |
|  |  | C | 124.1 | 626.2 | 89.4/177.0 | 133.8 % | 545.5/52.4 | 165.0 % | 1.91 |
|  |  | D | 119.7 | 574.0 | 88.9/177.0 | 131.0 % | 493.3/48.8 | 164.0 % | 1.72 |

Summary (worst pin):

| cell | kind | area um2 | mismatch X | mismatch Y | vs tolerance | max Cin fF |
|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | ours | 27.53 | 7.9 % (D) | 6.9 % (D) | meets 10 % | 6.19 |
| kanaryflop__or4_2 | ours | 32.53 | 3.5 % (A) | 5.7 % (B) | meets 10 % | 6.25 |
| kanaryflop__or4_1__naive | naive | 27.53 | 9.1 % (D) | 9.3 % (D) | meets 10 % | 6.25 |
| kanaryflop__or4_2__naive | naive | 32.53 | 4.8 % (A) | 2.6 % (B) | meets 10 % | 6.31 |
| sky130_fd_sc_hd__or4_1 | kit | 7.51 | 127.5 % (A) | 163.3 % (A) | breaks 10 % | 2.31 |
| sky130_fd_sc_hd__or4_2 | kit | 8.76 | 135.8 % (A) | 166.8 % (A) | breaks 10 % | 2.31 |

## Razor flip-flops next to the kit

Produced by `kanaryflop compare-seq` (kanaryflop.verify.compare_seq): two ngspice runs, 261 instances, every cell on its own R+C extracted layout; tt, 1.8 V, CLK/D ramps 50 ps, 4 fF per unit of drive on Q and ERR, period 4 ns; setup/hold swept in 20 ps steps (10 % CLK->Q push-out). The kit composite is dfxtp_1 + dlxtp_1 + xor2_1 (module docstring).

| cell | area um2 | CLK->Q rise / fall ps | setup ps | hold ps | energy/cycle pJ at 0 % / 10 % / 100 % D activity | leakage nW |
|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | 77.57 | 422 / 365 | 40.0 | 40.0 | 0.0736 / 0.0831 / 0.1739 | 26.27 |
| kanaryflop__razor_2 | 80.08 | 451 / 409 | 40.0 | 40.0 | 0.0752 / 0.0870 / 0.1917 | 25.49 |
| razor_kit | 43.79 | 331 / 300 | 80.0 | -60.0 | 0.0600 / 0.0693 / 0.1548 | 18.29 |

Overheads against the kit composite:

- kanaryflop__razor_1: area x1.77, CLK->Q x1.28 (worst edge), energy at 10 % activity x1.20, leakage x1.44
- kanaryflop__razor_2: area x1.83, CLK->Q x1.36 (worst edge), energy at 10 % activity x1.26, leakage x1.39
