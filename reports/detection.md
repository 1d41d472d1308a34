# Detection bench

D arrival swept across the clock edge in steps of 1% of a 2 ns period, one instance per arrival, on the R+C extracted netlist; the window is the cell's Liberty; Q and ERR are read at the stated ERR valid time after CLK falls (reports/err_valid.md) (`kanaryflop detection`).

| cell | corner | points | read after CLK falls (ps) | Liberty: ERR certain (ns) | Liberty: ERR possible (ns) | measured ERR (ns) | disagreements |
|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 101 | 460 | 0.019 .. 1.040 | -0.037 .. 1.063 | -0.02 .. 1.02 | 0 |
| kanaryflop__razor_1 | ss | 101 | 840 | 0.036 .. 1.012 | -0.084 .. 1.059 | -0.06 .. 1.00 | 0 |
| kanaryflop__razor_2 | tt | 101 | 450 | 0.021 .. 1.040 | -0.037 .. 1.059 | -0.02 .. 1.04 | 0 |
| kanaryflop__razor_2 | ss | 101 | 830 | 0.036 .. 1.013 | -0.084 .. 1.059 | -0.06 .. 1.00 | 0 |
| kanaryflop__razor_4 | tt | 101 | 440 | -0.001 .. 1.015 | -0.051 .. 1.036 | -0.04 .. 1.00 | 0 |
| kanaryflop__razor_4 | ss | 101 | 840 | -0.002 .. 0.977 | -0.112 .. 1.015 | -0.10 .. 0.96 | 0 |
