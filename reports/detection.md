# Detection bench

D's arrival swept across the clock edge in steps of 1% of a 2 ns period, D rising (Q 0 -> 1) and falling (Q 1 -> 0), one ngspice run per arrival on the netlist named below; the window per direction is the cell's Liberty (each direction's own constraints), the values the reference model's. ERR and Q are watched, not sampled (`.meas` max and min over intervals): outside the window ERR stays below 10 % of VDD over the whole run (from the stated ERR valid time after the first falling edge to the end); a detected error holds ERR at or above 90 % of VDD from the stated valid time after CLK falls (reports/err_valid.md) until the next rising edge, and ERR is below 10 % from the same time after that edge to the end (`kanaryflop detection`; kanaryflop/verify/detection.py).

| cell | corner | D | points | ERR valid after fall (ps) | max ERR outside the window, mV (at a, ns) | min ERR while it must hold, mV (at a, ns) | Liberty: detected (ns) | measured: ERR held (ns) | disagreements |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | rise | 101 | 320 | 4.9 (-0.16) | 1700 (0.94) | -0.014 .. 0.941 | -0.02 .. 0.96 | 0 |
| kanaryflop__razor_1 | tt | fall | 101 | 320 | 6.6 (1) | 1740 (0.88) | 0.051 .. 0.886 | 0.04 .. 0.90 | 0 |
| kanaryflop__razor_1 | ss | rise | 101 | 570 | 4.4 (-0.26) | 1497 (0.84) | -0.042 .. 0.843 | -0.04 .. 0.86 | 0 |
| kanaryflop__razor_1 | ss | fall | 101 | 570 | 6.3 (1) | 1543 (0.76) | 0.089 .. 0.772 | 0.04 .. 0.80 | 0 |
| kanaryflop__razor_1 | ff | rise | 101 | 210 | 5.5 (-0.1) | 1824 (0.96) | -0.004 .. 0.968 | 0.00 .. 0.96 | 0 |
| kanaryflop__razor_1 | ff | fall | 101 | 210 | 6.5 (1) | 1875 (0.92) | 0.035 .. 0.930 | 0.02 .. 0.94 | 0 |
| kanaryflop__razor_2 | tt | rise | 101 | 310 | 3.8 (-0.5) | 1696 (0.94) | -0.012 .. 0.946 | -0.02 .. 0.96 | 0 |
| kanaryflop__razor_2 | tt | fall | 101 | 310 | 5.6 (1) | 1754 (0.88) | 0.056 .. 0.882 | 0.04 .. 0.90 | 0 |
| kanaryflop__razor_2 | ss | rise | 101 | 570 | 3.9 (-0.48) | 1504 (0.84) | -0.042 .. 0.858 | -0.04 .. 0.86 | 0 |
| kanaryflop__razor_2 | ss | fall | 101 | 570 | 5.7 (1) | 1556 (0.74) | 0.097 .. 0.755 | 0.06 .. 0.80 | 0 |
| kanaryflop__razor_2 | ff | rise | 101 | 200 | 4.3 (-0.08) | 1833 (0.96) | -0.001 .. 0.973 | 0.00 .. 0.98 | 0 |
| kanaryflop__razor_2 | ff | fall | 101 | 200 | 5.3 (1) | 1889 (0.92) | 0.035 .. 0.925 | 0.02 .. 0.94 | 0 |
| kanaryflop__razor_4 | tt | rise | 101 | 340 | 3.4 (-0.44) | 1735 (0.94) | -0.032 .. 0.956 | -0.04 .. 0.96 | 0 |
| kanaryflop__razor_4 | tt | fall | 101 | 340 | 5.3 (1) | 1775 (0.86) | 0.013 .. 0.869 | 0.00 .. 0.90 | 0 |
| kanaryflop__razor_4 | ss | rise | 101 | 630 | 4.4 (1.06) | 1502 (0.86) | -0.075 .. 0.873 | -0.08 .. 0.88 | 0 |
| kanaryflop__razor_4 | ss | fall | 101 | 630 | 5.9 (1) | 1567 (0.74) | 0.025 .. 0.752 | -0.02 .. 0.80 | 0 |
| kanaryflop__razor_4 | ff | rise | 101 | 220 | 3.1 (-0.5) | 1888 (0.96) | -0.016 .. 0.977 | -0.02 .. 0.98 | 0 |
| kanaryflop__razor_4 | ff | fall | 101 | 220 | 4.7 (1) | 1911 (0.92) | 0.010 .. 0.920 | 0.00 .. 0.94 | 0 |

Netlists: `build/libchar/extract/kanaryflop__razor_1/kanaryflop__razor_1.rc.spice`, `build/libchar/extract/kanaryflop__razor_2/kanaryflop__razor_2.rc.spice`, `build/libchar/extract/kanaryflop__razor_4/kanaryflop__razor_4.rc.spice`

