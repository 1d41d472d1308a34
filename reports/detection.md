# Detection bench

D's arrival swept across the clock edge in steps of 1% of a 2 ns period (101 arrivals), and at each of the four ends of its direction's window with 2, 4, 6, 8, 10 ps either side of each (up to 145 points per direction: `points`), D rising (Q 0 -> 1) and falling (Q 1 -> 0), one ngspice run per arrival on the netlist named below; the window per direction is the cell's Liberty (each direction's own constraints, each table by its label: rise_constraint is D rising), the values the reference model's. ERR and Q are watched, not sampled (`.meas` max and min over intervals): outside the window ERR stays below 10 % of VDD over the whole run (from the stated ERR valid time after the first falling edge to the end); a detected error holds ERR at or above 90 % of VDD from the stated valid time after CLK falls (reports/err_valid.md) until the next rising edge, and ERR is below 10 % from the same time after that edge to the end (`kanaryflop detection`; kanaryflop/verify/detection.py).

| cell | corner | D | points | ERR valid after fall (ps) | max ERR outside the window, mV (at a, ns) | min ERR while it must hold, mV (at a, ns) | Liberty: detected (ns) | measured: ERR held (ns) | disagreements |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | rise | 145 | 310 | 4.9 (-0.16) | 1635 (0.93977) | -0.010 .. 0.940 | -0.02 .. 0.95 | 0 |
| kanaryflop__razor_1 | tt | fall | 145 | 310 | 6.6 (1) | 1735 (0.8636) | 0.052 .. 0.864 | 0.04 .. 0.90 | 0 |
| kanaryflop__razor_1 | ss | rise | 145 | 570 | 4.4 (-0.26) | 1477 (0.837) | -0.041 .. 0.843 | -0.06 .. 0.86 | 0 |
| kanaryflop__razor_1 | ss | fall | 145 | 570 | 6.3 (1) | 1558 (0.7173) | 0.094 .. 0.723 | 0.04 .. 0.80 | 0 |
| kanaryflop__razor_1 | ff | rise | 145 | 210 | 5.5 (-0.1) | 1808 (0.96639) | -0.001 .. 0.966 | -0.01 .. 0.98 | 0 |
| kanaryflop__razor_1 | ff | fall | 145 | 210 | 6.5 (1) | 1872 (0.92069) | 0.035 .. 0.921 | 0.02 .. 0.94 | 0 |
| kanaryflop__razor_2 | tt | rise | 145 | 310 | 3.8 (-0.5) | 1669 (0.94873) | -0.011 .. 0.949 | -0.02 .. 0.96 | 0 |
| kanaryflop__razor_2 | tt | fall | 145 | 310 | 5.6 (1) | 1773 (0.857) | 0.057 .. 0.857 | 0.04 .. 0.90 | 0 |
| kanaryflop__razor_2 | ss | rise | 145 | 570 | 3.9 (-0.48) | 1477 (0.8548) | -0.041 .. 0.857 | -0.06 .. 0.86 | 0 |
| kanaryflop__razor_2 | ss | fall | 145 | 570 | 5.7 (1) | 1566 (0.7023) | 0.102 .. 0.712 | 0.06 .. 0.80 | 0 |
| kanaryflop__razor_2 | ff | rise | 145 | 200 | 4.3 (-0.08) | 1805 (0.96889) | -0.001 .. 0.969 | -0.01 .. 0.98 | 0 |
| kanaryflop__razor_2 | ff | fall | 145 | 200 | 5.3 (1) | 1901 (0.91081) | 0.037 .. 0.915 | 0.02 .. 0.94 | 0 |
| kanaryflop__razor_4 | tt | rise | 145 | 340 | 3.4 (-0.44) | 1702 (0.95477) | -0.029 .. 0.955 | -0.04 .. 0.96 | 0 |
| kanaryflop__razor_4 | tt | fall | 145 | 340 | 5.3 (1) | 1776 (0.8461) | 0.015 .. 0.846 | 0.00 .. 0.90 | 0 |
| kanaryflop__razor_4 | ss | rise | 145 | 630 | 3.8 (1.08574) | 1475 (0.865) | -0.073 .. 0.871 | -0.09 .. 0.88 | 0 |
| kanaryflop__razor_4 | ss | fall | 144 | 630 | 5.9 (1) | 1576 (0.7032) | 0.025 .. 0.703 | -0.02 .. 0.80 | 0 |
| kanaryflop__razor_4 | ff | rise | 145 | 220 | 3.1 (-0.5) | 1863 (0.97609) | -0.015 .. 0.976 | -0.02 .. 0.99 | 0 |
| kanaryflop__razor_4 | ff | fall | 145 | 220 | 4.7 (1) | 1922 (0.90419) | 0.013 .. 0.908 | 0.00 .. 0.94 | 0 |

Netlists: `build/libchar/extract/kanaryflop__razor_1/kanaryflop__razor_1.rc.spice`, `build/libchar/extract/kanaryflop__razor_2/kanaryflop__razor_2.rc.spice`, `build/libchar/extract/kanaryflop__razor_4/kanaryflop__razor_4.rc.spice`

