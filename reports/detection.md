# Detection bench

D's arrival swept across the clock edge in steps of 1% of a 2 ns period (101 arrivals), and at each of the four ends of its direction's window with 2, 4, 6, 8, 10 ps either side of each (up to 145 points per direction: `points`), D rising (Q 0 -> 1) and falling (Q 1 -> 0), one ngspice run per arrival on the netlist named below; the window per direction is the cell's Liberty (each direction's own constraints, each table by its label: rise_constraint is D rising), the values the reference model's. ERR and Q are watched, not sampled (`.meas` max and min over intervals): outside the window ERR stays below 10 % of VDD over the whole run (from the stated ERR valid time after the first falling edge to the end); a detected error holds ERR at or above 90 % of VDD from the stated valid time after CLK falls (reports/err_valid.md) until the next rising edge, and ERR is below 10 % from the same time after that edge to the end (`kanaryflop detection`; kanaryflop/verify/detection.py).

| cell | corner | D | points | ERR valid after fall (ps) | max ERR outside the window, mV (at a, ns) | min ERR while it must hold, mV (at a, ns) | Liberty: detected (ns) | measured: ERR held (ns) | disagreements |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | rise | 145 | 310 | 4.9 (-0.16) | 1637 (0.93996) | -0.011 .. 0.940 | -0.02 .. 0.94 | 0 |
| kanaryflop__razor_1 | tt | fall | 145 | 310 | 6.6 (1) | 1734 (0.8626) | 0.054 .. 0.863 | 0.04 .. 0.90 | 0 |
| kanaryflop__razor_1 | ss | rise | 145 | 570 | 4.5 (-0.07493) | 1479 (0.8332) | -0.039 .. 0.841 | -0.06 .. 0.86 | 0 |
| kanaryflop__razor_1 | ss | fall | 145 | 570 | 6.3 (1) | 1559 (0.7223) | 0.096 .. 0.722 | 0.04 .. 0.80 | 0 |
| kanaryflop__razor_1 | ff | rise | 145 | 210 | 5.5 (-0.1) | 1812 (0.96339) | -0.001 .. 0.965 | -0.01 .. 0.98 | 0 |
| kanaryflop__razor_1 | ff | fall | 145 | 210 | 6.5 (1) | 1872 (0.92067) | 0.037 .. 0.921 | 0.02 .. 0.94 | 0 |
| kanaryflop__razor_2 | tt | rise | 145 | 310 | 3.8 (-0.5) | 1667 (0.94734) | -0.009 .. 0.947 | -0.02 .. 0.96 | 0 |
| kanaryflop__razor_2 | tt | fall | 145 | 310 | 5.6 (1) | 1773 (0.8574) | 0.058 .. 0.857 | 0.04 .. 0.90 | 0 |
| kanaryflop__razor_2 | ss | rise | 145 | 570 | 3.9 (-0.48) | 1475 (0.8566) | -0.039 .. 0.857 | -0.06 .. 0.86 | 0 |
| kanaryflop__razor_2 | ss | fall | 144 | 570 | 5.7 (1) | 1566 (0.709) | 0.104 .. 0.713 | 0.06 .. 0.80 | 0 |
| kanaryflop__razor_2 | ff | rise | 145 | 200 | 4.3 (-0.08) | 1804 (0.96858) | -0.000 .. 0.971 | -0.01 .. 0.98 | 0 |
| kanaryflop__razor_2 | ff | fall | 145 | 200 | 5.3 (1) | 1898 (0.91571) | 0.039 .. 0.916 | 0.02 .. 0.94 | 0 |
| kanaryflop__razor_4 | tt | rise | 145 | 330 | 3.4 (-0.44) | 1647 (0.95174) | -0.030 .. 0.954 | -0.04 .. 0.96 | 0 |
| kanaryflop__razor_4 | tt | fall | 145 | 330 | 5.3 (1) | 1768 (0.8452) | 0.018 .. 0.845 | 0.00 .. 0.88 | 0 |
| kanaryflop__razor_4 | ss | rise | 145 | 630 | 3.8 (1.08461) | 1480 (0.8699) | -0.072 .. 0.870 | -0.09 .. 0.88 | 0 |
| kanaryflop__razor_4 | ss | fall | 145 | 630 | 5.9 (1) | 1577 (0.7001) | 0.029 .. 0.702 | -0.02 .. 0.80 | 0 |
| kanaryflop__razor_4 | ff | rise | 145 | 220 | 3.1 (-0.5) | 1866 (0.97506) | -0.015 .. 0.975 | -0.02 .. 0.99 | 0 |
| kanaryflop__razor_4 | ff | fall | 145 | 220 | 4.7 (1) | 1923 (0.90298) | 0.015 .. 0.907 | 0.00 .. 0.94 | 0 |

Netlists: `build/libchar/extract/kanaryflop__razor_1/kanaryflop__razor_1.rc.spice`, `build/libchar/extract/kanaryflop__razor_2/kanaryflop__razor_2.rc.spice`, `build/libchar/extract/kanaryflop__razor_4/kanaryflop__razor_4.rc.spice`

