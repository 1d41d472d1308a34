# OR4: ours next to the kit's

Produced by `KANARYFLOP_CHARACTERISE=build/measure/char/characterise.json kanaryflop measure --naive --kit` (kanaryflop.verify.measure).

Conditions: tt models (sky130.lib.spice), 1.8 V, 25 C; Magic R+C extraction (extresist) of each cell's own GDS; input ramp 50 ps 10-90 %, other inputs at 0; load on X 4 fF per unit of drive (X1 4 fF, X2 8 fF, same for the kit cell of matching drive). Delays 50 %-50 %, transitions 10 %-90 %; input cap = |charge from the pin's source over an edge| / VDD, mean of rise and fall.

Mismatch = |t_rise - t_fall| / mean, worst pin. Committed tolerance on the cell output X: BALANCE_TOL = 0.1 (kanaryflop/tech/sky130.py). Y = the NOR stage output (inverter gate), shown for reference.

| cell | area um2 (W x H) | pin | X rise ps | X fall ps | X tr/tf ps | mismatch X | Y rise/fall ps | mismatch Y | Cin fF |
|---|---|---|---|---|---|---|---|---|---|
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
| sky130_fd_sc_hd__or4_1 | kit | 7.51 | 127.5 % (A) | 163.3 % (A) | breaks 10 % | 2.31 |
| sky130_fd_sc_hd__or4_2 | kit | 8.76 | 135.8 % (A) | 166.8 % (A) | breaks 10 % | 2.31 |

Not measured (the error as raised):

- kanaryflop__or4_1: or4: pfet 4300 nm / inverter nfet 960 nm do not fit the template
- kanaryflop__or4_1 (naive): or4: pfet 3750 nm / inverter nfet 840 nm do not fit the template
- kanaryflop__or4_2: or4: pfet 4300 nm / inverter nfet 960 nm do not fit the template
- kanaryflop__or4_2 (naive): or4: pfet 3750 nm / inverter nfet 840 nm do not fit the template
