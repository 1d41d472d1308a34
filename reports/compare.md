# OR4: ours next to the kit's

Produced by `kanaryflop measure` (kanaryflop.verify.measure).

Conditions: tt models (sky130.lib.spice), 1.8 V, 25 C; Magic R+C extraction (extresist) of each cell's own GDS; input ramp 50 ps 10-90 %, other inputs at 0; load on X 4 fF per unit of drive (X1 4 fF, X2 8 fF, same for the kit cell of matching drive). Delays 50 %-50 %, transitions 10 %-90 %; input cap = |charge from the pin's source over an edge| / VDD, mean of rise and fall.

Mismatch = |t_rise - t_fall| / mean, worst pin. Committed tolerance on the cell output X: BALANCE_TOL = 0.1 (kanaryflop/tech/sky130.py). Y = the NOR stage output (inverter gate), shown for reference.

| cell | area um2 (W x H) | pin | X rise ps | X fall ps | X tr/tf ps | mismatch X | Y rise/fall ps | mismatch Y | Cin fF |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | 27.53 (5.06 x 5.44) | A | 149.1 | 140.2 | 76.5/62.9 | 6.2 % | 85.2/89.2 | 4.5 % | 5.85 |
|  |  | B | 161.2 | 155.3 | 74.3/62.5 | 3.7 % | 100.6/103.1 | 2.5 % | 6.12 |
|  |  | C | 159.7 | 155.0 | 74.2/62.5 | 3.0 % | 100.4/101.7 | 1.3 % | 5.90 |
|  |  | D | 151.4 | 139.8 | 76.4/62.9 | 7.9 % | 85.3/91.5 | 7.0 % | 6.18 |
| kanaryflop__or4_2 | 32.53 (5.98 x 5.44) | A | 177.0 | 171.1 | 80.5/67.0 | 3.4 % | 111.9/111.5 | 0.4 % | 6.02 |
|  |  | B | 184.5 | 185.5 | 78.6/66.8 | 0.5 % | 126.4/120.6 | 4.7 % | 6.11 |
|  |  | C | 186.3 | 185.4 | 78.5/66.8 | 0.5 % | 126.3/122.4 | 3.2 % | 6.27 |
|  |  | D | 175.8 | 170.5 | 80.3/66.9 | 3.1 % | 111.4/110.5 | 0.8 % | 5.86 |

Summary (worst pin):

| cell | kind | area um2 | mismatch X | mismatch Y | vs tolerance | max Cin fF |
|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | ours | 27.53 | 7.9 % (D) | 7.0 % (D) | meets 10 % | 6.18 |
| kanaryflop__or4_2 | ours | 32.53 | 3.4 % (A) | 4.7 % (B) | meets 10 % | 6.27 |

## Razor flip-flops next to the kit

Produced by `kanaryflop compare-seq` (kanaryflop.verify.compare_seq): two ngspice runs, 261 instances, every cell on its own R+C extracted layout; tt, 1.8 V, CLK/D ramps 50 ps, 4 fF per unit of drive on Q and ERR, period 4 ns; setup/hold swept in 20 ps steps (10 % CLK->Q push-out). The kit composite is dfxtp_1 + dlxtp_1 + xor2_1 (module docstring).

| cell | area um2 | CLK->Q rise / fall ps | setup ps | hold ps | energy/cycle pJ at 0 % / 10 % / 100 % D activity | leakage nW |
|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | 77.57 | 418 / 378 | 40.0 | 40.0 | 0.0736 / 0.0834 / 0.1763 | 26.08 |
| kanaryflop__razor_2 | 80.08 | 449 / 426 | 40.0 | 40.0 | 0.0752 / 0.0873 / 0.1958 | 25.12 |
| razor_kit | 43.79 | 331 / 300 | 80.0 | -60.0 | 0.0600 / 0.0693 / 0.1548 | 18.28 |

Overheads against the kit composite:

- kanaryflop__razor_1: area x1.77, CLK->Q x1.26 (worst edge), energy at 10 % activity x1.20, leakage x1.43
- kanaryflop__razor_2: area x1.83, CLK->Q x1.36 (worst edge), energy at 10 % activity x1.26, leakage x1.37
