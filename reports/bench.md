# Benchmark of the library's stages (kanaryflop bench)

Command: `kanaryflop bench -j 2`  
Cores: 2 given to each stage (-j; the stage pinned to them), of 2 this process may run on (os.sched_getaffinity)  
Commit: db077d1  
Date: 2026-12-17T17:45:37+00:00  
Where: each stage a subprocess in the repository; logs under build/bench/, every figure and stage command in bench.json

| stage | exit | wall s | CPU s | peak MB | simulations |
|---|---|---|---|---|---|
| build | 0 | 7.0 | 11.9 | 136 | 0 |
| pn-ratios | 0 | 1682.7 | 2642.3 | 3967 | 1853 |
| characterise-cold:tt | 0 | 362.6 | 716.5 | 188 | 2209 |
| characterise-cold:ss | 0 | 343.3 | 681.3 | 189 | 2167 |
| characterise-cold:ff | 0 | 414.2 | 823.4 | 189 | 2300 |
| signoff | 0 | 53.1 | 97.7 | 402 | 12 |
| measure | 0 | 5.6 | 8.9 | 166 | 2 |
| compare-seq | 0 | 591.3 | 624.9 | 744 | 2 |
| err-valid | 0 | 2063.4 | 4115.5 | 188 | 2687 |
| detection | 0 | 577.3 | 1128.3 | 186 | 1872 |
| block | 0 | 118.3 | 124.6 | 561 | 0 |
| tests | 0 | 783.4 | 1551.6 | 399 | 2147 |
| all | 0 | 7002.3 | 12527.0 | 3967 | 15251 |

Cold characterisation per corner, from its libchar json: tt 2209 instances, ngspice 690.3 s; ss 2167 instances, ngspice 656.6 s; ff 2300 instances, ngspice 799.1 s.

Tracked files the stages rewrote: reports/compare_seq.json, reports/err_valid.json, reports/err_valid.md, reports/measure/kanaryflop__or4_1.json, reports/measure/kanaryflop__or4_2.json.

## Per built cell

Wall seconds of each stage on each cell (its share, from: s = the stage's own per-cell seconds, n = its simulations naming the cell, = an equal share), and the simulations naming the cell.

| cell | build (s) | characterise-cold:tt (n) | characterise-cold:ss (n) | characterise-cold:ff (n) | signoff (s) | measure (n) | compare-seq (=) | err-valid (n) | detection (n) | tests (n) |
|---|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | 0.7 s, 0 sims | 26.9 s, 164 sims | 26.0 s, 164 sims | 29.5 s, 164 sims | 8.2 s, 2 sims | 2.8 s, 1 sims | 0.0 s, 0 sims | 0.0 s, 0 sims | 0.0 s, 0 sims | 63.3 s, 173 sims |
| kanaryflop__or4_2 | 0.7 s, 0 sims | 26.9 s, 164 sims | 26.0 s, 164 sims | 29.5 s, 164 sims | 8.2 s, 2 sims | 2.8 s, 1 sims | 0.0 s, 0 sims | 0.0 s, 0 sims | 0.0 s, 0 sims | 2.6 s, 7 sims |
| kanaryflop__razor_1 | 1.6 s, 0 sims | 91.9 s, 560 sims | 93.8 s, 592 sims | 103.2 s, 573 sims | 9.6 s, 2 sims | 0.0 s, 0 sims | 197.1 s, 0 sims | 713.4 s, 929 sims | 192.4 s, 624 sims | 505.6 s, 1381 sims |
| kanaryflop__razor_2 | 2.2 s, 0 sims | 61.4 s, 374 sims | 60.5 s, 382 sims | 65.2 s, 362 sims | 10.1 s, 2 sims | 0.0 s, 0 sims | 197.1 s, 0 sims | 710.3 s, 925 sims | 192.4 s, 624 sims | 16.5 s, 45 sims |
| kanaryflop__razor_4 | 1.6 s, 0 sims | 117.0 s, 713 sims | 99.5 s, 628 sims | 142.6 s, 792 sims | 10.6 s, 2 sims | 0.0 s, 0 sims | 197.1 s, 0 sims | 639.7 s, 833 sims | 192.4 s, 624 sims | 16.5 s, 45 sims |
| kanaryflop__errlatch_1 | 0.3 s, 0 sims | 38.4 s, 234 sims | 37.5 s, 237 sims | 44.1 s, 245 sims | 6.4 s, 2 sims | 0.0 s, 0 sims | 0.0 s, 0 sims | 0.0 s, 0 sims | 0.0 s, 0 sims | 179.0 s, 489 sims |

Simulations naming no built cell (- : several cells or none): -: pn-ratios 1853, compare-seq 2, tests 5; kitdev_or4: tests 2.

## Projection: the 15 cells of the specs

| stage | share from | measured wall s | projected wall s | projected CPU s |
|---|---|---|---|---|
| build | seconds | 7.0 | 23.9 | 40.5 |
| pn-ratios | fixed | 1682.7 | 1682.7 | 2642.3 |
| characterise-cold:tt | simulations | 362.6 | 1093.0 | 2159.7 |
| characterise-cold:ss | simulations | 343.3 | 1059.9 | 2103.6 |
| characterise-cold:ff | simulations | 414.2 | 1230.3 | 2445.7 |
| signoff | seconds | 53.1 | 142.6 | 262.3 |
| measure | simulations | 5.6 | 5.6 | 8.9 |
| compare-seq | equal | 591.3 | 2365.4 | 2499.6 |
| err-valid | simulations | 2063.4 | 8398.0 | 16750.0 |
| detection | simulations | 577.3 | 2309.1 | 4513.1 |
| block | fixed | 118.3 | 118.3 | 124.6 |
| tests | simulations | 783.4 | 2888.0 | 5720.0 |
| all | | 7002.3 | **21316.8** | 39270.5 |

Costed as: kanaryflop__razor_1 <- canaryff X1 (canary_ff), dsff X1 (double_sampling_ff), kanaryflop__razor_1, razorffr X1 (razor_ff_reset), tdff X1 (transition_detector_ff); kanaryflop__razor_2 <- canaryff X2 (canary_ff), dsff X2 (double_sampling_ff), kanaryflop__razor_2, razorffr X2 (razor_ff_reset), tdff X2 (transition_detector_ff); kanaryflop__or4_1 <- kanaryflop__or4_1; kanaryflop__or4_2 <- kanaryflop__or4_2; kanaryflop__razor_4 <- kanaryflop__razor_4, razorffr X4 (razor_ff_reset); kanaryflop__errlatch_1 <- kanaryflop__errlatch_1.

Method: every cell the specs ask for is costed as the nearest built cell: itself when built, else a built cell of its own family, else (a flip-flop-class family: razor_ff, razor_ff_reset, transition_detector_ff, double_sampling_ff, canary_ff) a built Razor flip-flop, of the same drive or the nearest one (a tie: the larger). A stage's measured wall and CPU seconds are split among the built cells by each cell's share: the per-cell seconds the stage reports where it does (build, sign-off), else its ngspice simulations that name the cell, else an equal share among the cells the stage works on; a stage's projection is the sum of the shares of the cells it is costed as, times the stage's figure, on the same 2 cores. Everything a per-cell stage spends is taken to grow with the cells (its fixed part is projected as if it did, so the projection errs high); the P:N characterisation (per spec set) and the block (a fixed design) are projected as measured. A failed stage is left out of the totals.
