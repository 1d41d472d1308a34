# What the library does not meet yet

Written by `kanaryflop not-met` (kanaryflop/verify/not_met.py) from the specs, the library and the built GDS (build/cells); not edited by hand. Layout figures as in reports/layout_metrics.md.

48 rows.

| what | cell/family | measured | target | why |
|---|---|---|---|---|
| family without a generator | family canary_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family double_sampling_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family razor_ff_reset, drives X1/X2/X4 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family transition_detector_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| tests wall projected for the specs' cells | library at db077d1 | 2888 s | <= 1800 s on 2 cores | the test suite must stay within its time as the library grows to the specs' cells (issue 20; kanaryflop bench, reports/bench.md) |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.01/0.01 ns | L 101.6 ps, worst state ERR0 96.5 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 ss D setup_falling rise_constraint @0.01/0.01 ns | L 143.2 ps, worst state Q0S0 134.35 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 ss D hold_rising fall_constraint @0.01/0.01 ns | L 24.85 ps, worst state Q0S0 26.72 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 ss D setup_falling rise_constraint @0.01/0.01 ns | L 129.0 ps, worst state Q0S0 129.62 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 ff CLR_B recovery_falling rise_constraint @0.01/0.01 ns | L 64.51 ps, worst state ERR0 59.5 ps: pessimistic: every state passes at L - 5.01 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_rising fall_constraint @0.5/0.01 ns | L -73.24 ps, worst state Q1S1 -78.25 ps: pessimistic: every state passes at L - 5.01 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_rising fall_constraint @1.5/0.01 ns | L -216.5 ps, worst state Q1S1 -222.22 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D hold_rising fall_constraint @0.01/0.5 ns | L -74.62 ps, worst state Q0S0 -73.37 ps: optimistic: fails at L in 2 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D hold_rising fall_constraint @0.01/1.5 ns | L -185.0 ps, worst state Q0S0 -182.5 ps: optimistic: fails at L in 2 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D hold_rising fall_constraint @0.5/0.5 ns | L 77.88 ps, worst state Q0S1 78.51 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D hold_rising fall_constraint @0.5/1.5 ns | L -34.18 ps, worst state Q0S1 -31.68 ps: optimistic: fails at L in 2 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_1 tt D setup_falling fall_constraint @1.5/1.5 ns | L 189.0 ps, worst state Q1S0 183.9 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D setup_rising rise_constraint @1.5/0.5 ns | L -66.67 ps, worst state Q0S0 -71.68 ps: pessimistic: every state passes at L - 5.01 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D hold_rising fall_constraint @0.01/1.5 ns | L -179.5 ps, worst state Q0S0 -178.88 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_2 tt D hold_rising fall_constraint @1.5/1.5 ns | L 121.8 ps, worst state Q0S1 123.05 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D hold_rising fall_constraint @0.01/1.5 ns | L -221.5 ps, worst state Q0S0 -220.25 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D hold_rising fall_constraint @1.5/1.5 ns | L -13.92 ps, worst state Q0S1 -12.67 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__razor_4 tt D setup_falling fall_constraint @0.5/0.5 ns | L 155.2 ps, worst state Q1S0 150.1 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.01/1.5 ns | L 292.8 ps, worst state ERR0 287.7 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.5/0.5 ns | L 418.5 ps, worst state ERR0 413.4 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @1.5/0.01 ns | L 1111.0 ps, worst state ERR1 1111.62 ps: optimistic: fails at L in 1 state(s) | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @1.5/0.5 ns | L 938.5 ps, worst state ERR0 930.9 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entry disagrees with the independent bench | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @1.5/1.5 ns | L 941.2 ps, worst state ERR0 932.98 ps: pessimistic: every state passes at L - 5.10 ps | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| constraint entries checked by the independent bench | kanaryflop__errlatch_1, kanaryflop__razor_1, kanaryflop__razor_2, kanaryflop__razor_4 | 326 of 774 (ff 34 of 258, ss 34 of 258, tt 258 of 258) | every entry at tt, ss and ff | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 ff CLR_B recovery_falling rise_constraint @0.01/0.01 ns | first point: L 64.51 ps, worst state 59.40 ps: 5.11 ps pessimistic, past one step (5 ps + 0.01 ps rounding): the characteriser's 3 ps bracket and 2 ps guard beside the bench's 1 ps resolution | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt E min_pulse_width rise_constraint @0.164 ns | off-grid: L 145.65 ps interpolated between the 0.01 and 0.5 ns points, the cell needs 173.77 ps (ERR0): 28.1 ps optimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B min_pulse_width fall_constraint @0.103 ns | off-grid: L 135.70 ps interpolated, the cell needs 154.45 ps (ERR1): 18.8 ps optimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.01/0.01 ns | first point: L 101.6 ps, worst state 96.4 ps: 5.2 ps pessimistic, past one step (5 ps + 0.1 ps rounding): the characteriser's 3 ps bracket and 2 ps guard beside the bench's 1 ps resolution | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B recovery_falling rise_constraint @0.313/0.277 ns | off-grid: L 315.61 ps interpolated, worst state 306.04 ps: 9.6 ps pessimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__errlatch_1 tt CLR_B removal_falling rise_constraint @0.337/0.064 ns | off-grid: L -168.46 ps interpolated, worst state -189.28 ps: 20.8 ps pessimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_2 tt D setup_rising fall_constraint @0.113/0.175 ns | off-grid: L 103.61 ps interpolated, worst state 96.53 ps (Q1S1): 7.1 ps pessimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_rising rise_constraint @0.026/0.073 ns | off-grid: L 33.19 ps interpolated, Q0S0 needs 36.32 ps: 3.1 ps optimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D setup_falling rise_constraint @0.089/0.368 ns | off-grid: L 131.31 ps interpolated, Q0S0 needs 132.56 ps: 1.3 ps optimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D hold_falling rise_constraint @0.272/0.23 ns | off-grid: L 124.28 ps interpolated, worst state 116.58 ps (Q1S1): 7.7 ps pessimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt D hold_falling fall_constraint @0.214/0.488 ns | off-grid: L -151.16 ps interpolated, every state needs -139.29 .. -136.79 ps: 14.4 ps optimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_1 tt CLK min_pulse_width rise_constraint @0.064 ns | off-grid: L 234.28 ps interpolated, worst state 217.21 ps (Q1S1 D0): 17.1 ps pessimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_4 tt D setup_falling fall_constraint @0.177/0.206 ns | off-grid: L 165.22 ps interpolated, worst state 148.15 ps (Q1S0): 17.1 ps pessimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| seeded constraint check disagrees (a listed miss) | kanaryflop__razor_4 tt CLK min_pulse_width fall_constraint @0.391 ns | off-grid: L 375.54 ps interpolated, Q1S0 D1 needs 379.92 ps: 4.4 ps optimistic; 3 slews per axis | agrees: passes at L in every state, the worst fails 5 ps (+ rounding) below | the Liberty's constraints are the library's contract with every timing tool: never optimistic, at most one search step pessimistic (issue 31; README, "The independent constraint bench") |
| fault switch in the product | kanaryflop/verify/detection.py:624 | def ungate_compare(netlist: str) -> str: | a patch under tests/ applied to a copy | a planted bug is a patch under tests/ that a test applies to a copy, never a switch in the product |
| fault switch in the product | kanaryflop/verify/detection.py:662 | def weaken_err_pullup(netlist: str, factor: float) -> str: | a patch under tests/ applied to a copy | a planted bug is a patch under tests/ that a test applies to a copy, never a switch in the product |
| fault switch in the product | kanaryflop/verify/detection.py:698 | def cut_shadow_node(cell: str, out_dir: Path, cells_dir: Path / None = None) -> Path: | a patch under tests/ applied to a copy | a planted bug is a patch under tests/ that a test applies to a copy, never a switch in the product |
| fault switch in the product | kanaryflop/verify/sticky.py:326 | def ungated_netlist(cell: str, work: Path) -> Path: | a patch under tests/ applied to a copy | a planted bug is a patch under tests/ that a test applies to a copy, never a switch in the product |
| fault switch in the product | kanaryflop/library.py:169 | parser.add_argument("--naive-stack", action="store_true", | a patch under tests/ applied to a copy | a planted bug is a patch under tests/ that a test applies to a copy, never a switch in the product |
