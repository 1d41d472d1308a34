# Detection bench

D arrival swept across the clock edge in steps of 1% of a 2 ns period, one instance per arrival, on the R+C extracted netlist; the window is the cell's Liberty (`kanaryflop detection`).

| cell | corner | points | Liberty: ERR certain (ns) | Liberty: ERR possible (ns) | measured ERR (ns) | disagreements |
|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 101 | 0.045 .. 1.054 | -0.039 .. 1.074 | -0.02 .. 1.06 | 0 |
| kanaryflop__razor_1 | ss | 101 | 0.080 .. 1.052 | -0.107 .. 1.093 | -0.08 .. 1.02 | 2 |
| kanaryflop__razor_2 | tt | 101 | 0.045 .. 1.054 | -0.041 .. 1.076 | -0.02 .. 1.06 | 0 |
| kanaryflop__razor_2 | ss | 101 | 0.075 .. 1.054 | -0.114 .. 1.095 | -0.10 .. 1.04 | 2 |
