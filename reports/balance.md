# Rise/fall balance and CLK->Q skew across drives

Written by `kanaryflop balance` from the Liberty files in lib/ (R+C extracted netlists, the project's own ngspice runs), at each table's middle point (middle input slew, middle load; loads scale with drive). Mismatch = |rise - fall| / mean. The committed tolerance is 10 %, held at tt (the corner the cells are sized at); ss and ff are shown beside it.

| cell | output | rise arc | fall arc | tt rise / fall ps (mismatch) | ss rise / fall ps (mismatch) | ff rise / fall ps (mismatch) |
|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | X | A (combinational) | A (combinational) | 197 / 184 (6.8 %) | 330 / 327 (0.7 %) | 139 / 123 (12.5 %) |
| kanaryflop__or4_1 | X | B (combinational) | B (combinational) | 208 / 199 (4.4 %) | 350 / 356 (1.6 %) | 146 / 131 (11.1 %) |
| kanaryflop__or4_1 | X | C (combinational) | C (combinational) | 206 / 198 (3.6 %) | 348 / 355 (2.1 %) | 144 / 130 (10.1 %) |
| kanaryflop__or4_1 | X | D (combinational) | D (combinational) | 199 / 183 (8.0 %) | 332 / 327 (1.6 %) | 141 / 123 (13.9 %) |
| kanaryflop__or4_2 | X | A (combinational) | A (combinational) | 226 / 218 (3.8 %) | 381 / 392 (2.8 %) | 159 / 144 (10.2 %) |
| kanaryflop__or4_2 | X | B (combinational) | B (combinational) | 236 / 233 (1.4 %) | 399 / 420 (4.9 %) | 166 / 153 (8.2 %) |
| kanaryflop__or4_2 | X | C (combinational) | C (combinational) | 234 / 232 (0.6 %) | 397 / 419 (5.4 %) | 164 / 152 (7.2 %) |
| kanaryflop__or4_2 | X | D (combinational) | D (combinational) | 228 / 217 (4.9 %) | 383 / 391 (2.1 %) | 161 / 144 (11.4 %) |
| kanaryflop__razor_1 | Q | CLK (rising_edge) | CLK (rising_edge) | 401 / 393 (2.1 %) | 727 / 705 (3.0 %) | 268 / 259 (3.3 %) |
| kanaryflop__razor_1 | ERR | CLK (falling_edge) | CLK (rising_edge) | 310 / 328 (5.8 %) | 537 / 612 (13.1 %) | 212 / 221 (4.3 %) |
| kanaryflop__razor_2 | Q | CLK (rising_edge) | CLK (rising_edge) | 416 / 408 (2.0 %) | 751 / 729 (2.9 %) | 279 / 266 (5.1 %) |
| kanaryflop__razor_2 | ERR | CLK (falling_edge) | CLK (rising_edge) | 338 / 365 (7.8 %) | 593 / 682 (13.9 %) | 229 / 245 (6.7 %) |
| kanaryflop__razor_4 | Q | CLK (rising_edge) | CLK (rising_edge) | 392 / 402 (2.4 %) | 717 / 721 (0.6 %) | 258 / 256 (0.9 %) |
| kanaryflop__razor_4 | ERR | CLK (falling_edge) | CLK (rising_edge) | 382 / 372 (2.8 %) | 684 / 704 (2.9 %) | 258 / 244 (5.7 %) |
| kanaryflop__errlatch_1 | ERR | E (preset) | CLR_B (clear) | 213 / 194 (9.7 %) | 378 / 314 (18.5 %) | 143 / 140 (1.8 %) |

| family | tt CLK->Q per drive ps (skew) | ss CLK->Q per drive ps (skew) | ff CLK->Q per drive ps (skew) |
|---|---|---|---|
| kanaryflop__razor | 1: 397, 2: 412, 4: 397 (3.7 %) | 1: 716, 2: 740, 4: 719 (3.3 %) | 1: 263, 2: 272, 4: 257 (5.8 %) |

tt: every output and family within the tolerance
