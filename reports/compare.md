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
