# Detection bench

D arrival swept across the clock edge in steps of 1% of a 2 ns period, one instance per arrival, on the R+C extracted netlist; the window is the cell's Liberty; Q and ERR are read at the stated ERR valid time after CLK falls (reports/err_valid.md) (`kanaryflop detection`).

| cell | corner | points | read after CLK falls (ps) | Liberty: ERR certain (ns) | Liberty: ERR possible (ns) | measured ERR (ns) | disagreements |
|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 101 | 510 | 0.048 .. 1.053 | -0.039 .. 1.075 | -0.02 .. 1.04 | 0 |
| kanaryflop__razor_1 | ss | 101 | 940 | 0.079 .. 1.047 | -0.107 .. 1.087 | -0.08 .. 1.04 | 0 |
| kanaryflop__razor_2 | tt | 101 | 510 | 0.048 .. 1.048 | -0.039 .. 1.075 | -0.02 .. 1.04 | 0 |
| kanaryflop__razor_2 | ss | 101 | 980 | 0.084 .. 1.042 | -0.112 .. 1.082 | -0.08 .. 1.04 | 0 |
