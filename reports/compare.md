# OR4: ours next to the kit's

Produced by `kanaryflop measure` (kanaryflop.verify.measure).

Conditions: tt models (sky130.lib.spice), 1.8 V, 25 C; Magic R+C extraction (extresist) of each cell's own GDS; input ramp 50 ps 10-90 %, other inputs at 0; load on X 4 fF per unit of drive (X1 4 fF, X2 8 fF, same for the kit cell of matching drive). Delays 50 %-50 %, transitions 10 %-90 %; input cap = |charge from the pin's source over an edge| / VDD, mean of rise and fall.

Mismatch = |t_rise - t_fall| / mean, worst pin. Committed tolerance on the cell output X: BALANCE_TOL = 0.1 (kanaryflop/tech/sky130.py). Y = the NOR stage output (inverter gate), shown for reference.

| cell | area um2 (W x H) | pin | X rise ps | X fall ps | X tr/tf ps | mismatch X | Y rise/fall ps | mismatch Y | Cin fF |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | 27.53 (5.06 x 5.44) | A | 146.3 | 139.3 | 71.7/56.4 | 4.9 % | 89.1/91.9 | 3.1 % | 5.83 |
|  |  | B | 158.8 | 154.9 | 69.8/56.0 | 2.5 % | 104.8/105.8 | 0.9 % | 6.08 |
|  |  | C | 156.5 | 154.4 | 69.9/56.0 | 1.4 % | 104.3/103.4 | 0.9 % | 5.97 |
|  |  | D | 148.2 | 138.8 | 72.2/56.5 | 6.5 % | 88.8/93.2 | 4.9 % | 5.90 |
| kanaryflop__or4_2 | 32.53 (5.98 x 5.44) | A | 173.7 | 171.8 | 82.3/64.7 | 1.1 % | 115.8/111.6 | 3.7 % | 5.83 |
|  |  | B | 184.9 | 186.9 | 80.7/64.6 | 1.1 % | 131.0/123.9 | 5.5 % | 6.08 |
|  |  | C | 182.6 | 186.4 | 80.7/64.6 | 2.1 % | 130.5/121.6 | 7.1 % | 5.97 |
|  |  | D | 175.6 | 171.3 | 82.8/64.7 | 2.5 % | 115.4/113.1 | 2.1 % | 5.90 |

Summary (worst pin):

| cell | kind | area um2 | mismatch X | mismatch Y | vs tolerance | max Cin fF |
|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | ours | 27.53 | 6.5 % (D) | 4.9 % (D) | meets 10 % | 6.08 |
| kanaryflop__or4_2 | ours | 32.53 | 2.5 % (D) | 7.1 % (C) | meets 10 % | 6.08 |

## Razor flip-flops next to the kit

Produced by `kanaryflop compare-seq` (kanaryflop.verify.compare_seq): 348 instances, each its own ngspice run, every cell on its own R+C extracted layout; tt, 1.8 V, CLK/D ramps 50 ps, 4 fF per unit of drive on Q and ERR, period 4 ns; setup/hold swept in 20 ps steps (10 % CLK->Q push-out). The kit composite is dfxtp_1 + dlxtp_1 + xor2_1 (module docstring).

| cell | area um2 | CLK->Q rise / fall ps | setup ps | hold ps | energy/cycle pJ at 0 % / 10 % / 100 % D activity | leakage nW |
|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | 47.55 | 336 / 326 | 40.0 | 60.0 | 0.0653 / 0.0720 / 0.1385 | 20.25 |
| kanaryflop__razor_2 | 50.05 | 349 / 343 | 40.0 | 60.0 | 0.0676 / 0.0760 / 0.1563 | 19.05 |
| kanaryflop__razor_4 | 55.05 | 325 / 337 | 60.0 | 20.0 | 0.0691 / 0.0814 / 0.1821 | 21.34 |
| razor_kit | 43.79 | 331 / 300 | 80.0 | -60.0 | 0.0600 / 0.0693 / 0.1547 | 18.23 |

Overheads against the kit composite:

- kanaryflop__razor_1: area x1.09, CLK->Q x1.02 (worst edge), energy at 10 % activity x1.04, leakage x1.11
- kanaryflop__razor_2: area x1.14, CLK->Q x1.05 (worst edge), energy at 10 % activity x1.10, leakage x1.05
- kanaryflop__razor_4: area x1.26, CLK->Q x1.02 (worst edge), energy at 10 % activity x1.17, leakage x1.17
