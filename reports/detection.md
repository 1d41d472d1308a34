# Detection bench

D's arrival swept across the clock edge in steps of 1% of a 2 ns period, D rising (Q 0 -> 1) and falling (Q 1 -> 0), one ngspice run per arrival on the netlist named below; the window per direction is the cell's Liberty (each direction's own constraints), the values the reference model's. ERR and Q are watched, not sampled (`.meas` max and min over intervals): outside the window ERR stays below 10 % of VDD over the whole run (from the stated ERR valid time after the first falling edge to the end); a detected error holds ERR at or above 90 % of VDD from the stated valid time after CLK falls (reports/err_valid.md) until the next rising edge, and ERR is below 10 % from the same time after that edge to the end (`kanaryflop detection`; kanaryflop/verify/detection.py).

| cell | corner | D | points | ERR valid after fall (ps) | max ERR outside the window, mV (at a, ns) | min ERR while it must hold, mV (at a, ns) | Liberty: detected (ns) | measured: ERR held (ns) | disagreements |
|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | rise | 101 | 460 | 2.7 (-0.46) | 1766 (1.02) | -0.021 .. 1.040 | -0.02 .. 1.04 | 0 |
| kanaryflop__razor_1 | tt | fall | 101 | 460 | 1563.2 (-0.12) | 1799 (0.88) | 0.019 .. 0.892 | 0.00 .. 0.90 | 101 |
| kanaryflop__razor_1 | ss | rise | 101 | 840 | 2.7 (1.06) | 1564 (1) | -0.059 .. 1.012 | -0.06 .. 1.02 | 56 |
| kanaryflop__razor_1 | ss | fall | 101 | 840 | 1314.7 (-0.22) | 1600 (0.8) | 0.036 .. 0.802 | 0.00 .. 0.82 | 101 |
| kanaryflop__razor_1 | ff | rise | 101 | 310 | 2.9 (-0.5) | 1919 (1.02) | -0.012 .. 1.038 | 0.00 .. 1.02 | 0 |
| kanaryflop__razor_1 | ff | fall | 101 | 310 | 1611.6 (-0.08) | 1949 (0.92) | 0.012 .. 0.931 | 0.00 .. 0.92 | 53 |
| kanaryflop__razor_2 | tt | rise | 101 | 450 | 4.4 (-0.04) | 1714 (1.04) | -0.021 .. 1.040 | -0.02 .. 1.04 | 54 |
| kanaryflop__razor_2 | tt | fall | 101 | 450 | 1839.1 (-0.12) | 1800 (0.88) | 0.021 .. 0.884 | 0.00 .. 0.90 | 101 |
| kanaryflop__razor_2 | ss | rise | 101 | 830 | 3.5 (1.06) | 1582 (1) | -0.059 .. 1.013 | -0.06 .. 1.02 | 56 |
| kanaryflop__razor_2 | ss | fall | 101 | 830 | 1647.0 (-0.2) | 1600 (0.78) | 0.036 .. 0.790 | 0.00 .. 0.82 | 101 |
| kanaryflop__razor_2 | ff | rise | 101 | 290 | 6.6 (1.06) | 1930 (1.02) | -0.012 .. 1.035 | 0.00 .. 1.02 | 53 |
| kanaryflop__razor_2 | ff | fall | 101 | 290 | 1962.8 (-0.08) | 1949 (0.92) | 0.012 .. 0.926 | 0.00 .. 0.92 | 101 |
| kanaryflop__razor_4 | tt | rise | 101 | 440 | 2.9 (-0.44) | 1788 (1) | -0.035 .. 1.015 | -0.04 .. 1.02 | 54 |
| kanaryflop__razor_4 | tt | fall | 101 | 440 | 1836.8 (-0.14) | 1800 (0.86) | -0.001 .. 0.879 | -0.02 .. 0.90 | 101 |
| kanaryflop__razor_4 | ss | rise | 101 | 840 | 4.4 (1.02) | 1589 (0.96) | -0.085 .. 0.977 | -0.10 .. 0.98 | 56 |
| kanaryflop__razor_4 | ss | fall | 101 | 840 | 1638.6 (-0.24) | 1600 (0.78) | -0.002 .. 0.781 | -0.04 .. 0.80 | 101 |
| kanaryflop__razor_4 | ff | rise | 101 | 290 | 4.2 (1.04) | 1905 (1.02) | -0.022 .. 1.023 | -0.02 .. 1.02 | 53 |
| kanaryflop__razor_4 | ff | fall | 101 | 290 | 1965.4 (-0.1) | 1949 (0.9) | 0.001 .. 0.921 | 0.00 .. 0.92 | 101 |

Netlists: `build/libchar/extract/kanaryflop__razor_1/kanaryflop__razor_1.rc.spice`, `build/libchar/extract/kanaryflop__razor_2/kanaryflop__razor_2.rc.spice`, `build/libchar/extract/kanaryflop__razor_4/kanaryflop__razor_4.rc.spice`

Disagreements by kind:

- kanaryflop__razor_1 tt D fall: ERR >= 10 % of VDD with D outside the window at 50 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_1 tt D fall: ERR set although Q did not clearly miss D at 5 arrivals (-0.1 .. -0.02 ns)
- kanaryflop__razor_1 tt D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 46 arrivals (0 .. 0.9 ns)
- kanaryflop__razor_1 ss D rise: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 56 arrivals (-0.06 .. 1.04 ns)
- kanaryflop__razor_1 ss D fall: ERR >= 10 % of VDD with D outside the window at 49 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_1 ss D fall: ERR set although Q did not clearly miss D at 10 arrivals (-0.2 .. -0.02 ns)
- kanaryflop__razor_1 ss D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 42 arrivals (0 .. 0.82 ns)
- kanaryflop__razor_1 ff D fall: ERR >= 10 % of VDD with D outside the window at 50 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_1 ff D fall: ERR set although Q did not clearly miss D at 3 arrivals (-0.06 .. -0.02 ns)
- kanaryflop__razor_2 tt D rise: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 54 arrivals (-0.02 .. 1.04 ns)
- kanaryflop__razor_2 tt D fall: ERR >= 10 % of VDD with D outside the window at 50 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_2 tt D fall: ERR set although Q did not clearly miss D at 5 arrivals (-0.1 .. -0.02 ns)
- kanaryflop__razor_2 tt D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 76 arrivals (0 .. 1.5 ns)
- kanaryflop__razor_2 ss D rise: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 56 arrivals (-0.06 .. 1.04 ns)
- kanaryflop__razor_2 ss D fall: ERR >= 10 % of VDD with D outside the window at 50 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_2 ss D fall: ERR set although Q did not clearly miss D at 9 arrivals (-0.18 .. -0.02 ns)
- kanaryflop__razor_2 ss D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 76 arrivals (0 .. 1.5 ns)
- kanaryflop__razor_2 ff D rise: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 53 arrivals (0 .. 1.04 ns)
- kanaryflop__razor_2 ff D fall: ERR >= 10 % of VDD with D outside the window at 50 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_2 ff D fall: ERR set although Q did not clearly miss D at 3 arrivals (-0.06 .. -0.02 ns)
- kanaryflop__razor_2 ff D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 76 arrivals (0 .. 1.5 ns)
- kanaryflop__razor_4 tt D rise: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 54 arrivals (-0.04 .. 1.02 ns)
- kanaryflop__razor_4 tt D fall: ERR >= 10 % of VDD with D outside the window at 49 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_4 tt D fall: ERR set although Q did not clearly miss D at 5 arrivals (-0.12 .. -0.04 ns)
- kanaryflop__razor_4 tt D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 77 arrivals (-0.02 .. 1.5 ns)
- kanaryflop__razor_4 ss D rise: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 56 arrivals (-0.1 .. 1 ns)
- kanaryflop__razor_4 ss D fall: ERR >= 10 % of VDD with D outside the window at 48 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_4 ss D fall: ERR set although Q did not clearly miss D at 9 arrivals (-0.22 .. -0.06 ns)
- kanaryflop__razor_4 ss D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 78 arrivals (-0.04 .. 1.5 ns)
- kanaryflop__razor_4 ff D rise: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 53 arrivals (-0.02 .. 1.02 ns)
- kanaryflop__razor_4 ff D fall: ERR >= 10 % of VDD with D outside the window at 49 arrivals (-0.5 .. 1.5 ns)
- kanaryflop__razor_4 ff D fall: ERR set although Q did not clearly miss D at 4 arrivals (-0.08 .. -0.02 ns)
- kanaryflop__razor_4 ff D fall: ERR >= 10 % of VDD after the next window's valid time (not cleared) at 76 arrivals (0 .. 1.5 ns)
