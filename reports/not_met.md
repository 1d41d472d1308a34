# What the library does not meet yet

Written by `kanaryflop not-met` (kanaryflop/verify/not_met.py) from the specs, the library and the built GDS (build/cells); not edited by hand. Layout figures as in reports/layout_metrics.md.

35 rows.

| what | cell/family | measured | target | why |
|---|---|---|---|---|
| family without a generator | family canary_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family double_sampling_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family razor_ff_reset, drives X1/X2/X4 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family transition_detector_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| tests wall projected for the specs' cells | library at db077d1 | 2888 s | <= 1800 s on 2 cores | the test suite must stay within its time as the library grows to the specs' cells (issue 20; kanaryflop bench, reports/bench.md) |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_falling fall_constraint @0.01/0.01 ns | L 137.4 ps, worst state Q1S0 132.67 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 ss D setup_falling fall_constraint @0.01/0.01 ns | L 277.7 ps, worst state Q1S0 272.98 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 ss CLK min_pulse_width fall_constraint @0.01 ns | L 359.0 ps, worst state Q0S0D0 354.28 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 ss D setup_falling rise_constraint @0.01/0.01 ns | L 143.4 ps, worst state Q0S0 134.3 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 ss CLR_B recovery_falling rise_constraint @0.01/0.01 ns | L 204.9 ps, worst state ERR0 200.17 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 ff D setup_falling fall_constraint @0.01/0.01 ns | L 79.33 ps, worst state Q1S0 75.32 ps: pessimistic: every state passes at L - 4.01 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.01/0.5 ns | L 207.3 ps, worst state ERR0 202.58 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.01/1.5 ns | L 292.0 ps, worst state ERR0 287.9 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.5/0.01 ns | L 406.8 ps, worst state ERR0 402.7 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.5/0.5 ns | L 419.8 ps, worst state ERR0 413.2 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.5/1.5 ns | L 454.8 ps, worst state ERR0 450.07 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @1.5/0.5 ns | L 941.0 ps, worst state ERR0 931.27 ps: pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @1.5/1.5 ns | L 942.1 ps, worst state None None ps: ERROR: ERR0: ngspice run 82 of /work/main/build/cbench/cli-29228/w0/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" / tran simulation(s) aborted; ERR1: ngspice run 80 of /work/main/build/cbench/cli-29228/w1/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" / tran simulation(s) aborted | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entries checked by the independent bench | kanaryflop__errlatch_1, kanaryflop__razor_1, kanaryflop__razor_2, kanaryflop__razor_4 | 122 of 774 (ff 34 of 258, ss 34 of 258, tt 54 of 258) | every entry at tt, ss and ff | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt E min_pulse_width rise_constraint @0.164 ns | off-grid: L 146.54 ps interpolated between the 0.01 and 0.5 ns points; optimistic: fails at L from ERR = 0 (the full search at 78d7534's Liberty: the cell needs 173.77 ps); 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B min_pulse_width fall_constraint @0.103 ns | off-grid: L 135.25 ps interpolated; optimistic: fails at L from ERR = 1 (the full search at 78d7534's Liberty: the cell needs 154.45 ps); 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.313/0.277 ns | off-grid: L 316.39 ps interpolated; pessimistic: every state passes at L - 4.10 ps (the full search at 78d7534: worst state 306.04 ps); 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B removal_falling rise_constraint @0.337/0.064 ns | off-grid: L -169.57 ps interpolated; pessimistic: every state passes at L - 4.10 ps (the full search at 78d7534: worst state -189.28 ps); 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_2 tt D setup_rising fall_constraint @0.113/0.175 ns | off-grid: L 102.11 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_rising rise_constraint @0.026/0.073 ns | off-grid: L 34.33 ps interpolated; optimistic: fails at L from Q_prev = S_prev = 0; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_falling rise_constraint @0.089/0.368 ns | off-grid: L 130.76 ps interpolated; optimistic: fails at L from Q_prev = S_prev = 0; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D hold_falling rise_constraint @0.272/0.23 ns | off-grid: L 125.00 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D hold_falling fall_constraint @0.214/0.488 ns | off-grid: L -150.50 ps interpolated; optimistic: fails at L from Q_prev = S_prev = 0; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt CLK min_pulse_width rise_constraint @0.064 ns | off-grid: L 233.59 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_4 tt D setup_falling fall_constraint @0.177/0.206 ns | off-grid: L 165.75 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_4 tt CLK min_pulse_width fall_constraint @0.391 ns | off-grid: L 376.21 ps interpolated; optimistic: fails at L from Q_prev = S_prev = 0 with D = 1; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_2 tt D hold_rising fall_constraint @0.119/0.122 ns | off-grid: L 63.11 ps interpolated; pessimistic: every state passes at L - 4.10 ps; 3 slews per axis | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_falling fall_constraint @0.01/0.01 ns | first point: L 137.40 ps; pessimistic: every state passes at L - 4.10 ps: the Liberty states the worst over the characteriser's 6 ns high phase, which needs about 1 ps more setup than the bench's 1 ns (measured by the bench: 131.9 / 132.5 / 133.1 ps after 0.6 / 1.0 / 2.5 ns) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 ss D setup_falling fall_constraint @0.01/0.01 ns | first point: L 277.70 ps; pessimistic: every state passes at L - 4.10 ps (the characteriser's 6 ns high phase, as at tt) | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 ss CLR_B recovery_falling rise_constraint @0.01/0.01 ns | first point: L 204.90 ps; pessimistic: every state passes at L - 4.10 ps | agrees: passes at L in every state, the worst fails 4 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
