# Rise/fall balance and CLK->Q skew across drives

Written by `kanaryflop balance` from the Liberty files in lib/ (R+C extracted netlists, the project's own ngspice runs), at each table's middle point (middle input slew, middle load; loads scale with drive). Mismatch = |rise - fall| / mean. The committed tolerance is 10 %, held at tt (the corner the cells are sized at); ss and ff are shown beside it.

| cell | output | rise arc | fall arc | tt rise / fall ps (mismatch) | ss rise / fall ps (mismatch) | ff rise / fall ps (mismatch) |
|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | X | A (combinational) | A (combinational) | 198 / 185 (6.7 %) | 331 / 315 (5.0 %) | 139 / 125 (10.5 %) |
| kanaryflop__or4_1 | X | B (combinational) | B (combinational) | 208 / 200 (4.3 %) | 350 / 340 (2.9 %) | 146 / 133 (9.0 %) |
| kanaryflop__or4_1 | X | C (combinational) | C (combinational) | 207 / 199 (3.7 %) | 349 / 340 (2.6 %) | 144 / 133 (8.2 %) |
| kanaryflop__or4_1 | X | D (combinational) | D (combinational) | 200 / 184 (8.0 %) | 333 / 314 (6.0 %) | 141 / 125 (12.0 %) |
| kanaryflop__or4_2 | X | A (combinational) | A (combinational) | 228 / 218 (4.3 %) | 383 / 374 (2.3 %) | 160 / 146 (9.2 %) |
| kanaryflop__or4_2 | X | B (combinational) | B (combinational) | 234 / 232 (0.7 %) | 397 / 399 (0.5 %) | 163 / 154 (5.6 %) |
| kanaryflop__or4_2 | X | C (combinational) | C (combinational) | 236 / 232 (1.5 %) | 399 / 399 (0.0 %) | 164 / 154 (6.5 %) |
| kanaryflop__or4_2 | X | D (combinational) | D (combinational) | 226 / 217 (4.1 %) | 381 / 373 (2.2 %) | 158 / 145 (8.9 %) |
| kanaryflop__razor_1 | ERR | D (combinational) | D (combinational) | 432 / 469 (8.2 %) | 834 / 840 (0.7 %) | 276 / 311 (11.9 %) |
| kanaryflop__razor_1 | Q | CLK (rising_edge) | CLK (rising_edge) | 485 / 447 (8.1 %) | 887 / 807 (9.4 %) | 319 / 293 (8.7 %) |
| kanaryflop__razor_2 | ERR | D (combinational) | D (combinational) | 478 / 524 (9.1 %) | 928 / 941 (1.4 %) | 305 / 346 (12.4 %) |
| kanaryflop__razor_2 | Q | CLK (rising_edge) | CLK (rising_edge) | 518 / 498 (3.9 %) | 952 / 902 (5.3 %) | 341 / 325 (4.7 %) |
| kanaryflop__errlatch_1 | ERR | E (preset) | CLR_B (clear) | 215 / 208 (3.4 %) | 390 / 340 (13.7 %) | 141 / 149 (5.7 %) |

| family | tt CLK->Q per drive ps (skew) | ss CLK->Q per drive ps (skew) | ff CLK->Q per drive ps (skew) |
|---|---|---|---|
| kanaryflop__razor | 1: 466, 2: 508 (8.7 %) | 1: 847, 2: 927 (9.1 %) | 1: 306, 2: 333 (8.5 %) |

tt: every output and family within the tolerance
