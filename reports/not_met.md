# What the library does not meet yet

Written by `kanaryflop not-met` (kanaryflop/verify/not_met.py) from the specs, the library and the built GDS (build/cells); not edited by hand. Layout figures as in reports/layout_metrics.md.

52 rows.

| what | cell/family | measured | target | why |
|---|---|---|---|---|
| family without a generator | family canary_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family double_sampling_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family razor_ff_reset, drives X1/X2/X4 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family transition_detector_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| tests wall projected for the specs' cells | library at db077d1 | 2888 s | <= 1800 s on 2 cores | the test suite must stay within its time as the library grows to the specs' cells (issue 20; kanaryflop bench, reports/bench.md) |
| independent constraint bench | library (constraint_bench_off_tt.json) | judged after the short history only | every state after each of short, long (tests/cbench.py HISTORIES) | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 ss D setup_falling rise_constraint @0.01/0.01 ns | L 143.4 ps, worst state Q0S0/long 134.92 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 ss D setup_falling rise_constraint @0.01/0.01 ns | L 130.1 ps, worst state Q0S0/long 131.35 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 ss D setup_falling fall_constraint @0.01/0.01 ns | L 297.9 ps, worst state Q1S0/long 299.15 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.5/0.5 ns | L 419.8 ps, worst state ERR0/long 414.45 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.5/1.5 ns | L 454.8 ps, worst state ERR0/long 450.7 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @1.5/0.5 ns | L 941.0 ps, worst state ERR0/long 932.53 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @1.5/1.5 ns | L 942.1 ps, worst state None None ps: ERROR: ERR0: ngspice run 176 of build/cbench/cli-11674/w1/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" / tran simulation(s) aborted; ERR1: ngspice run 191 of build/cbench/cli-11674/w0/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" / tran simulation(s) aborted | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_rising rise_constraint @0.255/0.255 ns | L 20.95 ps, worst state Q0S0 13.1 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_rising fall_constraint @0.255/0.255 ns | L 77.49 ps, worst state Q1S1 67.14 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D hold_rising rise_constraint @0.255/0.255 ns | L -0.97 ps, worst state Q1S0 0.91 ps: optimistic: fails at L in 2 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_falling rise_constraint @0.255/0.255 ns | L 35.85 ps, worst state Q0S0 30.5 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_falling fall_constraint @0.255/0.255 ns | L 145.56 ps, worst state Q1S0 127.09 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D hold_falling rise_constraint @0.255/0.255 ns | L 112.64 ps, worst state Q1S1 103.54 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D hold_falling fall_constraint @0.255/0.255 ns | L -86.77 ps, worst state Q1S1 -83.02 ps: optimistic: fails at L in 4 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D setup_rising rise_constraint @0.255/0.255 ns | L 18.64 ps, worst state Q0S0 11.42 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D setup_rising fall_constraint @0.255/0.255 ns | L 76.13 ps, worst state Q1S1 66.4 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D hold_rising rise_constraint @0.255/0.255 ns | L 1.25 ps, worst state Q1S0 2.5 ps: optimistic: fails at L in 2 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D setup_falling fall_constraint @0.255/0.255 ns | L 149.61 ps, worst state Q1S0 131.76 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D hold_falling rise_constraint @0.255/0.255 ns | L 120.11 ps, worst state Q1S1 110.38 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D hold_falling fall_constraint @0.255/0.255 ns | L -84.7 ps, worst state Q1S1 -80.95 ps: optimistic: fails at L in 4 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D setup_rising rise_constraint @0.255/0.255 ns | L 62.38 ps, worst state Q0S0 54.53 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D setup_rising fall_constraint @0.255/0.255 ns | L 128.79 ps, worst state Q1S1 114.69 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D hold_rising rise_constraint @0.255/0.255 ns | L -41.79 ps, worst state Q1S0 -40.54 ps: optimistic: fails at L in 2 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D hold_rising fall_constraint @0.255/0.255 ns | L 16.26 ps, worst state Q0S0 17.51 ps: optimistic: fails at L in 2 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D setup_falling fall_constraint @0.255/0.255 ns | L 157.83 ps, worst state Q1S0 141.23 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D hold_falling rise_constraint @0.255/0.255 ns | L 94.26 ps, worst state Q1S1 83.92 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D hold_falling fall_constraint @0.255/0.255 ns | L -92.76 ps, worst state Q1S1 -89.63 ps: optimistic: fails at L in 3 state(s) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.255/0.255 ns | L 283.45 ps, worst state ERR0 273.1 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B removal_falling rise_constraint @0.255/0.255 ns | L -181.23 ps, worst state ERR1 -205.33 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entries checked by the independent bench | kanaryflop__errlatch_1, kanaryflop__razor_1, kanaryflop__razor_2, kanaryflop__razor_4 | 136 of 942 (ff 34 of 314, ss 34 of 314, tt 68 of 314) | every entry at tt, ss and ff | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint checks judge one history | tests/test_constraint_bench.py (CI) | the bench's short history only: its long history (5 ns more settling) costs about 3x per run, 17 -> 54 CPU-minutes | every hidden state after both histories, as the full bench (reports/constraint_bench*.md) | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.313/0.277 ns | off-grid: L 316.39 ps interpolated; pessimistic: every state passes at L - 4.10 ps (the full search at 78d7534: worst state 306.04 ps); 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B removal_falling rise_constraint @0.337/0.064 ns | off-grid: L -169.57 ps interpolated; pessimistic: every state passes at L - 4.10 ps (the full search at 78d7534: worst state -189.28 ps); 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_2 tt D setup_rising fall_constraint @0.113/0.175 ns | off-grid: L 102.11 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_rising rise_constraint @0.026/0.073 ns | off-grid: L 34.33 ps interpolated; optimistic: fails at L from Q_prev = S_prev = 0; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_falling rise_constraint @0.089/0.368 ns | off-grid: L 130.76 ps interpolated; optimistic: fails at L from Q_prev = S_prev = 0; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D hold_falling rise_constraint @0.272/0.23 ns | off-grid: L 125.00 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D hold_falling fall_constraint @0.214/0.488 ns | off-grid: L -150.50 ps interpolated; optimistic: fails at L from Q_prev = S_prev = 0; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_4 tt D setup_falling fall_constraint @0.177/0.206 ns | off-grid: L 165.75 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_4 tt CLK min_pulse_width fall_constraint @0.391 ns | off-grid: L 378.82 ps interpolated between the 0.29 and 0.5 ns points of the ten-slew table; optimistic: Q1S1D1 needs 380.07 ps and Q1S0D1 fails at L too (the full search, short history): the width is concave there by more than the 3 ps guard covers (the three-slew table interpolated 376.21 ps) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_2 tt D hold_rising fall_constraint @0.119/0.122 ns | off-grid: L 63.11 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_falling fall_constraint @0.01/0.01 ns | first point: L 137.40 ps; pessimistic after the bench's short history, which CI runs (every state passes at L - 4.10 ps): the Liberty states the worst over the characteriser's 6 ns high phase; after the long history (5 ns more of high phase) the bench's Q1S0 needs 133.81 ps and the entry agrees (the quick verdict over both histories in this change's work tree) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 ss D setup_falling fall_constraint @0.01/0.01 ns | first point: L 277.70 ps; pessimistic after the bench's short history, which CI runs (every state passes at L - 4.10 ps); agrees over both histories (the quick verdict, as at tt) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 ss CLR_B recovery_falling rise_constraint @0.01/0.01 ns | first point: L 204.90 ps; pessimistic after the bench's short history, which CI runs (every state passes at L - 4.10 ps); agrees over both histories (the quick verdict: E high 5 ns longer while CLR_B holds the clear) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_4 ff CLK min_pulse_width fall_constraint @0.01 ns | first point: L 138.30 ps; pessimistic: every state passes at L - 4.10 ps (the full search, short history: worst state Q0S0D0 134.2 ps); a676516's Liberty stated 138.2 ps and agreed: the characteriser's search of this point ends anywhere in its 1 ps bracket, and the ten-slew axis starts it from another guess | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| stale figure in the code | kanaryflop/tech/sky130.py:160 | Measured (reports/compare.md): OR4 X1 7.9 %, X2 3.5 % sized with the measured delay-equivalent | reports/compare.md: OR4 X1 6.5 %, X2 2.5 %; the textbook stack factor 7.8 % / 3.7 % (make naive-stack at 9af4b85), where the comment says 9.1 % / 4.8 % | a figure in docs or code names the run that made it, and is that run's; the tech module is in the characterisation's key, so the comment is mended with the next change that re-characterises |
