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
| kanaryflop__razor_1 | ERR | D (combinational) | D (combinational) | 403 / 410 (1.5 %) | 765 / 726 (5.3 %) | 260 / 272 (4.2 %) |
| kanaryflop__razor_1 | Q | CLK (rising_edge) | CLK (rising_edge) | 370 / 366 (0.8 %) | 670 / 658 (1.8 %) | 244 / 238 (2.3 %) |
| kanaryflop__razor_2 | ERR | D (combinational) | D (combinational) | 425 / 443 (4.2 %) | 810 / 784 (3.2 %) | 274 / 294 (7.0 %) |
| kanaryflop__razor_2 | Q | CLK (rising_edge) | CLK (rising_edge) | 390 / 389 (0.1 %) | 715 / 708 (1.0 %) | 255 / 248 (2.6 %) |
| kanaryflop__razor_4 | ERR | D (combinational) | D (combinational) | 471 / 506 (7.2 %) | 903 / 896 (0.8 %) | 302 / 334 (9.9 %) |
| kanaryflop__razor_4 | Q | CLK (rising_edge) | CLK (rising_edge) | 376 / 393 (4.4 %) | 691 / 709 (2.5 %) | 244 / 246 (0.8 %) |
| kanaryflop__errlatch_1 | ERR | E (preset) | CLR_B (clear) | 213 / 194 (9.7 %) | 378 / 314 (18.5 %) | 143 / 140 (1.8 %) |

| family | tt CLK->Q per drive ps (skew) | ss CLK->Q per drive ps (skew) | ff CLK->Q per drive ps (skew) |
|---|---|---|---|
| kanaryflop__razor | 1: 368, 2: 389, 4: 385 (5.6 %) | 1: 664, 2: 712, 4: 700 (6.9 %) | 1: 241, 2: 252, 4: 245 (4.3 %) |

tt: every output and family within the tolerance
