# The independent constraint bench (issue 31)

`python tests/cbench.py --merge part_short.json part_long.json part_mpw.json --out reports/constraint_bench (parts: `python tests/cbench.py --cells <cells> --corners <corner> --points first --jobs 2 --out <part>: one process per corner (ss: one per cell, razor_4 with errlatch_1), five at once on 6-8 cores beside CI, their reports joined` at ac5bbe9, 2026-12-18 08:51, histories short; `python tests/cbench.py --cells kanaryflop__razor_1 kanaryflop__razor_2 kanaryflop__razor_4 kanaryflop__errlatch_1 --corners tt ss ff --points first --histories long --jobs 5 (at 8131e50's bench against a676516's Liberty; the run ended on 'a Liberty file changed during the run' when lib/ was regenerated with ten pulse slews, so its report was rebuilt from its log's per-state brackets; pulse widths dropped)` at 8131e50, 2026-12-18 10:50-13:20 (at the lowest priorities beside the characterisation, err-valid and detection), histories long; `python tests/cbench.py --cells <the four> --corners tt ss ff --points first --timing-types min_pulse_width --jobs 4 (run as cbench.bench(only=those entries) from a /tmp driver before --timing-types was added)` at a8d2019 (modified), 2026-12-18 13:25, histories short/long)` at commit a8d2019; 2026-12-18 13:26.
Liberty judged: ff: lib/kanaryflop__ff_n40C_1v95.lib sha256 a09e4578386c (as committed); ss: lib/kanaryflop__ss_100C_1v60.lib sha256 34a0e907cfd7 (as committed); tt: lib/kanaryflop__tt_025C_1v80.lib sha256 492531899dfe (as committed).
102 entries, 3 disagree; 8614 simulations, 61883 s of ngspice (7.18 s each), 16733 s wall on 10/5/4 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 4 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| razor_1 tt D<-CLK setup_rising rise @0.01/0.01 | 26.15 | Q0S0 23.14, Q0S1 20.26, Q1S0 18.39, Q1S1 18.39, Q0S0/long 23.14, Q0S1/long 20.89, Q1S0/long 19.02, Q1S1/long 19.02 | Q0S0/long | 3.01 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.01/0.01 | 90.73 | Q0S0 -42.03, Q0S1 -41.4, Q1S0 72.97, Q1S1 87.22, Q0S0/long -39.53, Q0S1/long -39.53, Q1S0/long 76.09, Q1S1/long 87.22 | Q1S1/long | 3.51 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.01/0.01 | -10.84 | Q0S0 -21.1, Q0S1 -17.98, Q1S0 -13.85, Q1S1 -13.85, Q0S0/long -21.1, Q0S1/long -18.6, Q1S0/long -13.85, Q1S1/long -14.35 | Q1S0/long | 3.01 | agrees |
| razor_1 tt D<-CLK hold_rising fall @0.01/0.01 | 54.21 | Q0S0 51.2, Q0S1 51.2, Q1S0 40.83, Q1S1 21.45, Q0S0/long 49.58, Q0S1/long 49.58, Q1S0/long 38.95, Q1S1/long 21.45 | Q0S0 | 3.01 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.01/0.01 | 60.04 | Q0S0 57.03, Q0S1 37.91, Q1S0 39.16, Q1S1 48.53, Q0S0/long 57.53, Q0S1/long 37.91, Q1S0/long 39.16, Q1S1/long 49.78 | Q0S0/long | 2.51 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.01/0.01 | 137.4 | Q0S0 119.55, Q0S1 92.67, Q1S0 132.67, Q1S1 109.55, Q0S0/long 122.05, Q0S1/long 95.8, Q1S0/long 133.81, Q1S1/long 112.67 | Q1S0/long | 3.59 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.01/0.01 | 90.47 | Q0S0 75.21, Q0S1 85.83, Q1S0 82.71, Q1S1 87.46, Q0S0/long 74.58, Q0S1/long 85.83, Q1S0/long 82.71, Q1S1/long 87.46 | Q1S1/long | 3.01 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.01/0.01 | -73.63 | Q0S0 -75.63, Q0S1 -77.64, Q1S0 -76.64, Q1S1 -75.63, Q0S0/long -76.64, Q0S1/long -78.89, Q1S0/long -77.64, Q1S1/long -76.64 | Q0S0 | 2.0 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.01/0.01 | 24.9 | Q0S0 21.89, Q0S1 19.64, Q1S0 17.77, Q1S1 17.77, Q0S0/long 21.89, Q0S1/long 20.26, Q1S0/long 18.39, Q1S1/long 18.39 | Q0S0/long | 3.01 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.01/0.01 | 90.91 | Q0S0 -45.6, Q0S1 -44.98, Q1S0 72.53, Q1S1 87.9, Q0S0/long -43.73, Q0S1/long -43.1, Q1S0/long 75.65, Q1S1/long 87.9 | Q1S1/long | 3.01 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.01/0.01 | -9.2 | Q0S0 -20.08, Q0S1 -16.95, Q1S0 -12.7, Q1S1 -13.2, Q0S0/long -20.08, Q0S1/long -17.58, Q1S0/long -13.2, Q1S1/long -13.83 | Q1S0 | 3.5 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.01/0.01 | 58.12 | Q0S0 55.11, Q0S1 55.11, Q1S0 43.48, Q1S1 24.11, Q0S0/long 53.48, Q0S1/long 53.48, Q1S0/long 41.61, Q1S1/long 24.11 | Q0S0 | 3.01 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.01/0.01 | 52.66 | Q0S0 49.65, Q0S1 32.4, Q1S0 31.77, Q1S1 41.15, Q0S0/long 50.66, Q0S1/long 32.4, Q1S0/long 31.77, Q1S1/long 41.77 | Q0S0/long | 2.0 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.01/0.01 | 142.6 | Q0S0 126.62, Q0S1 100.38, Q1S0 139.01, Q1S1 114.75, Q0S0/long 128.5, Q0S1/long 104.12, Q1S0/long 140.55, Q1S1/long 118.5 | Q1S0/long | 2.05 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.01/0.01 | 96.61 | Q0S0 80.1, Q0S1 88.85, Q1S0 88.85, Q1S1 93.6, Q0S0/long 80.1, Q0S1/long 88.85, Q1S0/long 88.85, Q1S1/long 93.6 | Q1S1/long | 3.01 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.01/0.01 | -72.57 | Q0S0 -74.58, Q0S1 -76.58, Q1S0 -75.08, Q1S1 -74.58, Q0S0/long -75.58, Q0S1/long -77.83, Q1S0/long -75.58, Q1S1/long -75.58 | Q0S0 | 2.01 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.01/0.01 | 46.39 | Q0S0 43.38, Q0S1 41.76, Q1S0 39.25, Q1S1 38.63, Q0S0/long 43.38, Q0S1/long 42.38, Q1S0/long 39.25, Q1S1/long 39.25 | Q0S0/long | 3.01 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.01/0.01 | 121.5 | Q0S0 -4.47, Q0S1 -2.6, Q1S0 105.52, Q1S1 118.42, Q0S0/long -3.23, Q0S1/long -0.72, Q1S0/long 108.65, Q1S1/long 118.42 | Q1S1/long | 3.07 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.01/0.01 | -29.68 | Q0S0 -40.56, Q0S1 -38.07, Q1S0 -32.69, Q1S1 -32.69, Q0S0/long -40.56, Q0S1/long -38.69, Q1S0/long -33.19, Q1S1/long -33.69 | Q1S0 | 3.01 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.01/0.01 | 17.64 | Q0S0 14.63, Q0S1 12.38, Q1S0 2.38, Q1S1 -14.49, Q0S0/long 13.0, Q0S1/long 10.51, Q1S0/long 0.51, Q1S1/long -14.49 | Q0S0 | 3.01 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.01/0.01 | 46.26 | Q0S0 43.75, Q0S1 26.0, Q1S0 26.0, Q1S1 35.38, Q0S0/long 44.26, Q0S1/long 26.0, Q1S0/long 26.0, Q1S1/long 36.0 | Q0S0/long | 2.0 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.01/0.01 | 154.8 | Q0S0 138.83, Q0S1 115.7, Q1S0 151.72, Q1S1 128.2, Q0S0/long 141.33, Q0S1/long 119.45, Q1S0/long 153.26, Q1S1/long 131.95 | Q1S0/long | 1.54 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.01/0.01 | 74.37 | Q0S0 59.74, Q0S1 67.86, Q1S0 67.23, Q1S1 71.36, Q0S0/long 59.74, Q0S1/long 68.48, Q1S0/long 67.23, Q1S1/long 71.36 | Q1S1/long | 3.01 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.01/0.01 | -80.59 | Q0S0 -82.59, Q0S1 -85.22, Q1S0 -84.1, Q1S1 -82.59, Q0S0/long -83.6, Q0S1/long -86.47, Q1S0/long -84.6, Q1S1/long -83.6 | Q0S0 | 2.0 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.01 | 99.9 | ERR0 96.39, ERR1 95.89, ERR0/long 96.89, ERR1/long 96.89 | ERR0/long | 3.01 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.01 | -69.21 | ERR0 -71.72, ERR1 -71.22, ERR0/long -72.22, ERR1/long -72.22 | ERR1 | 2.01 | agrees |
| razor_1 ss D<-CLK setup_rising rise @0.01/0.01 | 64.93 | Q0S0 61.92, Q0S1 58.42, Q1S0 53.42, Q1S1 53.42, Q0S0/long 61.92, Q0S1/long 59.05, Q1S0/long 54.05, Q1S1/long 54.67 | Q0S0/long | 3.01 | agrees |
| razor_1 ss D<-CLK setup_rising fall @0.01/0.01 | 156.6 | Q0S0 -71.88, Q0S1 -72.5, Q1S0 125.0, Q1S1 153.01, Q0S0/long -68.75, Q0S1/long -70.0, Q1S0/long 131.25, Q1S1/long 153.53 | Q1S1/long | 3.07 | agrees |
| razor_1 ss D<-CLK hold_rising rise @0.01/0.01 | -39.28 | Q0S0 -57.66, Q0S1 -52.66, Q1S0 -42.79, Q1S1 -43.29, Q0S0/long -57.66, Q0S1/long -53.29, Q1S0/long -43.91, Q1S1/long -44.54 | Q1S0 | 3.51 | agrees |
| razor_1 ss D<-CLK hold_rising fall @0.01/0.01 | 96.18 | Q0S0 90.92, Q0S1 92.67, Q1S0 70.3, Q1S1 37.8, Q0S0/long 88.42, Q0S1/long 90.92, Q1S0/long 67.17, Q1S1/long 37.8 | Q0S1 | 3.51 | agrees |
| razor_1 ss D<-CLK setup_falling rise @0.01/0.01 | 158.8 | Q0S0 156.24, Q0S1 112.2, Q1S0 108.45, Q1S1 130.95, Q0S0/long 156.24, Q0S1/long 111.57, Q1S0/long 109.08, Q1S1/long 131.57 | Q0S0 | 2.56 | agrees |
| razor_1 ss D<-CLK setup_falling fall @0.01/0.01 | 277.7 | Q0S0 252.35, Q0S1 197.35, Q1S0 272.98, Q1S1 226.73, Q0S0/long 256.1, Q0S1/long 206.1, Q1S0/long 276.16, Q1S1/long 234.22 | Q1S0/long | 1.54 | agrees |
| razor_1 ss D<-CLK hold_falling rise @0.01/0.01 | 115.2 | Q0S0 83.6, Q0S1 102.35, Q1S0 101.72, Q1S1 111.61, Q0S0/long 83.6, Q0S1/long 102.97, Q1S0/long 101.1, Q1S1/long 112.12 | Q1S1/long | 3.07 | agrees |
| razor_1 ss D<-CLK hold_falling fall @0.01/0.01 | -143.5 | Q0S0 -145.04, Q0S1 -148.85, Q1S0 -147.09, Q1S1 -145.55, Q0S0/long -146.58, Q0S1/long -150.1, Q1S0/long -148.22, Q1S1/long -146.58 | Q0S0 | 1.54 | agrees |
| razor_2 ss D<-CLK setup_rising rise @0.01/0.01 | 64.71 | Q0S0 61.2, Q0S1 57.58, Q1S0 52.57, Q1S1 52.57, Q0S0/long 61.2, Q0S1/long 58.2, Q1S0/long 53.2, Q1S1/long 53.82 | Q0S0/long | 3.51 | agrees |
| razor_2 ss D<-CLK setup_rising fall @0.01/0.01 | 156.1 | Q0S0 -79.25, Q0S1 -79.88, Q1S0 122.62, Q1S1 153.54, Q0S0/long -76.75, Q0S1/long -77.38, Q1S0/long 128.88, Q1S1/long 154.05 | Q1S1/long | 2.05 | agrees |
| razor_2 ss D<-CLK hold_rising rise @0.01/0.01 | -38.6 | Q0S0 -56.36, Q0S1 -51.36, Q1S0 -42.11, Q1S1 -42.61, Q0S0/long -56.36, Q0S1/long -52.61, Q1S0/long -42.61, Q1S1/long -43.86 | Q1S0 | 3.51 | agrees |
| razor_2 ss D<-CLK hold_rising fall @0.01/0.01 | 104.0 | Q0S0 99.28, Q0S1 100.92, Q1S0 75.52, Q1S1 43.02, Q0S0/long 96.78, Q0S1/long 99.28, Q1S0/long 72.4, Q1S1/long 43.02 | Q0S1 | 3.08 | agrees |
| razor_2 ss D<-CLK setup_falling rise @0.01/0.01 | 143.4 | Q0S0 134.3, Q0S1 92.42, Q1S0 94.92, Q1S1 120.55, Q0S0/long 134.92, Q0S1/long 92.42, Q1S0/long 95.55, Q1S1/long 120.55 | Q0S0/long | 8.48 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_2 ss D<-CLK setup_falling fall @0.01/0.01 | 287.0 | Q0S0 257.9, Q0S1 209.77, Q1S0 283.92, Q1S1 246.03, Q0S0/long 261.65, Q0S1/long 217.9, Q1S0/long 285.97, Q1S1/long 250.4 | Q1S0/long | 1.02 | agrees |
| razor_2 ss D<-CLK hold_falling rise @0.01/0.01 | 127.6 | Q0S0 97.25, Q0S1 119.75, Q1S0 112.88, Q1S1 124.52, Q0S0/long 96.62, Q0S1/long 119.75, Q1S0/long 112.88, Q1S1/long 124.52 | Q1S1/long | 3.07 | agrees |
| razor_2 ss D<-CLK hold_falling fall @0.01/0.01 | -141.2 | Q0S0 -143.25, Q0S1 -147.18, Q1S0 -143.25, Q1S1 -143.76, Q0S0/long -144.79, Q0S1/long -148.43, Q1S0/long -144.27, Q1S1/long -144.79 | Q0S0 | 2.05 | agrees |
| razor_4 ss D<-CLK setup_rising rise @0.01/0.01 | 101.7 | Q0S0 99.14, Q0S1 96.98, Q1S0 88.85, Q1S1 88.85, Q0S0/long 99.14, Q0S1/long 97.6, Q1S0/long 89.47, Q1S1/long 90.1 | Q0S0 | 2.56 | agrees |
| razor_4 ss D<-CLK setup_rising fall @0.01/0.01 | 214.9 | Q0S0 -5.45, Q0S1 -2.95, Q1S0 187.68, Q1S1 212.85, Q0S0/long -2.32, Q0S1/long -0.45, Q1S0/long 193.3, Q1S1/long 212.85 | Q1S1 | 2.05 | agrees |
| razor_4 ss D<-CLK hold_rising rise @0.01/0.01 | -72.1 | Q0S0 -92.36, Q0S1 -87.98, Q1S0 -75.61, Q1S1 -76.11, Q0S0/long -92.36, Q0S1/long -89.23, Q1S0/long -76.11, Q1S1/long -76.73 | Q1S0 | 3.51 | agrees |
| razor_4 ss D<-CLK hold_rising fall @0.01/0.01 | 29.47 | Q0S0 26.96, Q0S1 24.84, Q1S0 1.08, Q1S1 -27.66, Q0S0/long 24.21, Q0S1/long 22.34, Q1S0/long -1.42, Q1S1/long -27.66 | Q0S0 | 2.51 | agrees |
| razor_4 ss D<-CLK setup_falling rise @0.01/0.01 | 130.1 | Q0S0 129.59, Q0S1 88.5, Q1S0 90.38, Q1S1 109.75, Q0S0/long 131.35!, Q0S1/long 88.5, Q1S0/long 91.0, Q1S1/long 111.0 | Q0S0/long | -1.25 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 ss D<-CLK setup_falling fall @0.01/0.01 | 297.9 | Q0S0 271.92, Q0S1 231.3, Q1S0 296.88, Q1S1 250.05, Q0S1/long 239.43, Q0S0/long 276.3, Q1S0/long 299.15!, Q1S1/long 256.3 | Q1S0/long | -1.25 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 ss D<-CLK hold_falling rise @0.01/0.01 | 84.61 | Q0S0 56.85, Q0S1 78.73, Q1S0 72.47, Q1S1 81.6, Q0S0/long 56.85, Q0S1/long 78.73, Q1S1/long 82.1, Q1S0/long 72.47 | Q1S1/long | 2.51 | agrees |
| razor_4 ss D<-CLK hold_falling fall @0.01/0.01 | -158.4 | Q0S0 -160.45, Q0S1 -164.38, Q1S0 -162.5, Q1S1 -160.96, Q0S0/long -161.99, Q0S1/long -166.25, Q1S1/long -161.99, Q1S0/long -163.75 | Q0S0 | 2.05 | agrees |
| errlatch_1 ss CLR_B<-E recovery_falling rise @0.01/0.01 | 204.9 | ERR0 200.17, ERR1 199.55, ERR1/long 201.31, ERR0/long 201.31 | ERR0/long | 3.59 | agrees |
| errlatch_1 ss CLR_B<-E removal_falling rise @0.01/0.01 | -144.8 | ERR0 -146.34, ERR1 -145.83, ERR0/long -147.36, ERR1/long -147.36 | ERR1 | 1.03 | agrees |
| razor_1 ff D<-CLK setup_rising rise @0.01/0.01 | 13.33 | Q0S0 9.82, Q0S1 8.07, Q1S0 7.45, Q1S1 7.45, Q0S0/long 9.82, Q0S1/long 8.7, Q1S0/long 7.45, Q1S1/long 8.07 | Q0S0/long | 3.51 | agrees |
| razor_1 ff D<-CLK setup_rising fall @0.01/0.01 | 58.58 | Q0S0 -28.55, Q0S1 -28.55, Q1S0 46.45, Q1S1 55.07, Q0S0/long -27.3, Q0S1/long -27.3, Q1S0/long 48.32, Q1S1/long 55.07 | Q1S1/long | 3.51 | agrees |
| razor_1 ff D<-CLK hold_rising rise @0.01/0.01 | -0.93 | Q0S0 -8.68, Q0S1 -6.8, Q1S0 -3.93, Q1S1 -4.43, Q0S0/long -9.3, Q0S1/long -7.43, Q1S0/long -4.43, Q1S1/long -4.93 | Q1S0 | 3.0 | agrees |
| razor_1 ff D<-CLK hold_rising fall @0.01/0.01 | 36.83 | Q0S0 33.82, Q0S1 33.32, Q1S0 28.45, Q1S1 14.7, Q0S0/long 32.2, Q0S1/long 32.2, Q1S0/long 27.2, Q1S1/long 14.7 | Q0S0 | 3.01 | agrees |
| razor_1 ff D<-CLK setup_falling rise @0.01/0.01 | 34.61 | Q0S0 31.1, Q0S1 20.6, Q1S0 21.85, Q1S1 27.47, Q0S0/long 31.6, Q0S1/long 20.6, Q1S0/long 21.85, Q1S1/long 27.47 | Q0S0/long | 3.01 | agrees |
| razor_1 ff D<-CLK setup_falling fall @0.01/0.01 | 79.33 | Q0S0 65.95, Q0S1 53.45, Q1S0 75.32, Q1S1 64.7, Q0S0/long 67.2, Q0S1/long 54.7, Q1S0/long 76.32, Q1S1/long 65.95 | Q1S0/long | 3.01 | agrees |
| razor_1 ff D<-CLK hold_falling rise @0.01/0.01 | 68.7 | Q0S0 57.19, Q0S1 64.06, Q1S0 62.19, Q1S1 65.19, Q0S0/long 57.19, Q0S1/long 64.06, Q1S0/long 62.19, Q1S1/long 65.69 | Q1S1/long | 3.01 | agrees |
| razor_1 ff D<-CLK hold_falling fall @0.01/0.01 | -44.11 | Q0S0 -46.62, Q0S1 -47.62, Q1S0 -46.62, Q1S1 -46.62, Q0S0/long -47.12, Q0S1/long -48.74, Q1S0/long -47.12, Q1S1/long -47.12 | Q0S0 | 2.51 | agrees |
| razor_2 ff D<-CLK setup_rising rise @0.01/0.01 | 12.08 | Q0S0 9.07, Q0S1 7.45, Q1S0 6.82, Q1S1 6.82, Q0S0/long 9.07, Q0S1/long 8.07, Q1S0/long 6.82, Q1S1/long 7.45 | Q0S0/long | 3.01 | agrees |
| razor_2 ff D<-CLK setup_rising fall @0.01/0.01 | 59.17 | Q0S0 -31.71, Q0S1 -30.46, Q1S0 46.41, Q1S1 56.16, Q0S0/long -29.84, Q0S1/long -29.84, Q1S0/long 48.29, Q1S1/long 56.16 | Q1S1/long | 3.01 | agrees |
| razor_2 ff D<-CLK hold_rising rise @0.01/0.01 | -0.03 | Q0S0 -8.4, Q0S1 -6.53, Q1S0 -3.53, Q1S1 -4.03, Q0S0/long -8.4, Q0S1/long -6.53, Q1S0/long -3.53, Q1S1/long -4.03 | Q1S0/long | 3.5 | agrees |
| razor_2 ff D<-CLK hold_rising fall @0.01/0.01 | 39.41 | Q0S0 36.4, Q0S1 35.9, Q1S0 29.77, Q1S1 16.65, Q0S0/long 35.4, Q0S1/long 34.77, Q1S0/long 28.52, Q1S1/long 16.65 | Q0S0 | 3.01 | agrees |
| razor_2 ff D<-CLK setup_falling rise @0.01/0.01 | 29.42 | Q0S0 26.91, Q0S1 16.04, Q1S0 17.28, Q1S1 23.54, Q0S0/long 27.41, Q0S1/long 16.04, Q1S0/long 17.28, Q1S1/long 23.54 | Q0S0/long | 2.01 | agrees |
| razor_2 ff D<-CLK setup_falling fall @0.01/0.01 | 84.29 | Q0S0 72.16, Q0S1 57.15, Q1S0 80.78, Q1S1 69.03, Q0S0/long 73.41, Q0S1/long 58.41, Q1S0/long 81.28, Q1S1/long 70.28 | Q1S0/long | 3.01 | agrees |
| razor_2 ff D<-CLK hold_falling rise @0.01/0.01 | 72.28 | Q0S0 61.39, Q0S1 67.64, Q1S0 66.39, Q1S1 69.27, Q0S0/long 61.39, Q0S1/long 67.64, Q1S0/long 65.77, Q1S1/long 69.27 | Q1S1/long | 3.01 | agrees |
| razor_2 ff D<-CLK hold_falling fall @0.01/0.01 | -43.51 | Q0S0 -46.02, Q0S1 -47.52, Q1S0 -46.02, Q1S1 -45.52, Q0S0/long -46.52, Q0S1/long -48.15, Q1S0/long -46.52, Q1S1/long -46.52 | Q1S1 | 2.01 | agrees |
| razor_4 ff D<-CLK setup_rising rise @0.01/0.01 | 26.84 | Q0S0 23.83, Q0S1 22.83, Q1S0 21.58, Q1S1 21.58, Q0S0/long 23.83, Q1S0/long 21.58, Q0S1/long 22.83, Q1S1/long 21.58 | Q0S0/long | 3.01 | agrees |
| razor_4 ff D<-CLK setup_rising fall @0.01/0.01 | 76.91 | Q0S0 -6.47, Q0S1 -4.6, Q1S0 66.03, Q1S1 74.4, Q0S0/long -5.22, Q0S1/long -3.35, Q1S0/long 67.28, Q1S1/long 74.4 | Q1S1/long | 2.51 | agrees |
| razor_4 ff D<-CLK hold_rising rise @0.01/0.01 | -14.77 | Q0S0 -22.53, Q0S1 -21.28, Q1S0 -17.78, Q1S1 -17.78, Q0S0/long -22.53, Q0S1/long -21.28, Q1S0/long -17.78, Q1S1/long -18.28 | Q1S0/long | 3.01 | agrees |
| razor_4 ff D<-CLK hold_rising fall @0.01/0.01 | 15.09 | Q0S0 11.58, Q0S1 9.83, Q1S0 4.83, Q1S1 -6.42, Q0S0/long 10.46, Q0S1/long 8.58, Q1S1/long -6.42, Q1S0/long 3.58 | Q0S0 | 3.51 | agrees |
| razor_4 ff D<-CLK setup_falling rise @0.01/0.01 | 24.94 | Q0S0 22.43, Q0S1 11.55, Q1S0 12.8, Q1S1 17.8, Q0S0/long 22.94, Q0S1/long 11.55, Q1S0/long 12.8, Q1S1/long 18.43 | Q0S0/long | 2.0 | agrees |
| razor_4 ff D<-CLK setup_falling fall @0.01/0.01 | 93.02 | Q0S0 82.14, Q0S1 67.14, Q1S0 90.01, Q1S1 76.51, Q0S0/long 83.39, Q0S1/long 69.01, Q1S0/long 91.02, Q1S1/long 79.01 | Q1S0/long | 2.01 | agrees |
| razor_4 ff D<-CLK hold_falling rise @0.01/0.01 | 55.97 | Q0S0 45.71, Q0S1 51.96, Q1S0 50.09, Q1S1 52.96, Q0S0/long 45.71, Q0S1/long 51.96, Q1S1/long 52.96, Q1S0/long 50.09 | Q1S1/long | 3.01 | agrees |
| razor_4 ff D<-CLK hold_falling fall @0.01/0.01 | -48.03 | Q0S0 -50.54, Q0S1 -52.66, Q1S0 -51.04, Q1S1 -50.54, Q0S0/long -51.54, Q0S1/long -53.29, Q1S0/long -51.54, Q1S1/long -51.04 | Q0S0 | 2.51 | agrees |
| errlatch_1 ff CLR_B<-E recovery_falling rise @0.01/0.01 | 62.96 | ERR0 59.45, ERR1 59.45, ERR1/long 59.95, ERR0/long 59.95 | ERR0/long | 3.01 | agrees |
| errlatch_1 ff CLR_B<-E removal_falling rise @0.01/0.01 | -41.92 | ERR0 -44.93, ERR1 -44.93, ERR1/long -45.43, ERR0/long -45.43 | ERR0 | 3.01 | agrees |
| errlatch_1 ff E<-E min_pulse_width rise @0.01 | 57.27 | ERR0 54.26, ERR0/long 54.26 | ERR0/long | 3.01 | agrees |
| errlatch_1 ff CLR_B<-CLR_B min_pulse_width fall @0.01 | 66.88 | ERR1 63.87, ERR1/long 63.87 | ERR1/long | 3.01 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width rise @0.01 | 138.8 | Q0S0D0 <=1.0, Q0S0D1 95.95, Q0S1D0 104.08, Q0S1D1 107.2, Q1S0D0 135.73, Q1S0D1 100.33, Q1S1D0 134.7, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 95.95, Q0S1D0/long 104.08, Q0S1D1/long 107.83, Q1S0D0/long 135.73, Q1S0D1/long 100.33, Q1S1D0/long 134.7, Q1S1D1/long <=1.0 | Q1S0D0/long | 3.07 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width fall @0.01 | 140.4 | Q0S0D0 136.81, Q0S0D1 101.3, Q0S1D0 135.67, Q0S1D1 101.92, Q1S0D0 136.81, Q1S0D1 101.92, Q1S1D0 136.81, Q1S1D1 101.92, Q0S0D0/long 137.32, Q0S0D1/long 101.3, Q0S1D0/long 136.3, Q0S1D1/long 101.92, Q1S0D0/long 137.32, Q1S0D1/long 101.92, Q1S1D0/long 137.32, Q1S1D1/long 101.92 | Q0S0D0/long | 3.07 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width rise @0.01 | 160.3 | Q0S0D0 <=1.0, Q0S0D1 99.95, Q0S1D0 108.7, Q0S1D1 118.08, Q1S0D0 157.74, Q1S0D1 106.2, Q1S1D0 157.22, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 99.95, Q0S1D0/long 108.7, Q0S1D1/long 118.7, Q1S0D0/long 157.74, Q1S0D1/long 106.2, Q1S1D0/long 157.22, Q1S1D1/long <=1.0 | Q1S0D0/long | 2.56 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width fall @0.01 | 142.4 | Q0S0D0 138.3, Q0S0D1 105.18, Q0S1D0 137.67, Q0S1D1 105.18, Q1S0D0 138.3, Q1S0D1 105.18, Q1S1D0 138.3, Q1S1D1 105.8, Q0S0D0/long 138.81, Q0S0D1/long 105.18, Q0S1D0/long 138.3, Q0S1D1/long 105.18, Q1S0D0/long 138.81, Q1S0D1/long 105.18, Q1S1D0/long 139.33, Q1S1D1/long 105.18 | Q1S1D0/long | 3.07 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width rise @0.01 | 154.1 | Q0S0D0 <=1.0, Q0S0D1 81.88, Q0S1D0 79.38, Q0S1D1 85.62, Q1S0D0 150.0, Q1S0D1 82.5, Q1S1D0 151.54, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 81.88, Q0S1D0/long 79.38, Q0S1D1/long 85.62, Q1S0D0/long 150.0, Q1S0D1/long 82.5, Q1S1D0/long 151.54, Q1S1D1/long <=1.0 | Q1S1D0/long | 2.56 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width fall @0.01 | 138.3 | Q0S0D0 134.2, Q0S0D1 119.83, Q0S1D0 133.57, Q0S1D1 120.45, Q1S0D0 134.2, Q1S0D1 119.83, Q1S1D0 134.2, Q1S1D1 120.45, Q0S0D0/long 135.23, Q0S0D1/long 119.83, Q0S1D0/long 134.71, Q0S1D1/long 119.83, Q1S0D0/long 134.71, Q1S0D1/long 119.83, Q1S1D0/long 135.23, Q1S1D1/long 119.83 | Q0S0D0/long | 3.07 | agrees |
| errlatch_1 ss E<-E min_pulse_width rise @0.01 | 191.5 | ERR0 188.94, ERR0/long 188.94 | ERR0/long | 2.56 | agrees |
| errlatch_1 ss CLR_B<-CLR_B min_pulse_width fall @0.01 | 156.8 | ERR1 153.72, ERR1/long 153.72 | ERR1/long | 3.07 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width rise @0.01 | 405.9 | Q0S0D0 <=1.0, Q0S0D1 295.55, Q0S1D0 309.93, Q0S1D1 316.8, Q1S0D0 399.3, Q1S0D1 294.3, Q1S1D0 402.82, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 296.18, Q0S1D0/long 311.17, Q0S1D1/long 319.93, Q1S0D0/long 399.92, Q1S0D1/long 294.93, Q1S1D0/long 402.82, Q1S1D1/long <=1.0 | Q1S1D0/long | 3.07 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width fall @0.01 | 351.3 | Q0S0D0 348.74, Q0S0D1 273.45, Q0S1D0 346.58, Q0S1D1 274.07, Q1S0D0 346.58, Q1S0D1 274.7, Q1S1D0 348.74, Q1S1D1 274.7, Q0S0D0/long 350.79, Q0S0D1/long 273.45, Q0S1D0/long 348.74, Q0S1D1/long 273.45, Q1S0D0/long 348.74, Q1S0D1/long 274.07, Q1S1D0/long 350.79, Q1S1D1/long 274.07 | Q0S0D0/long | 0.51 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width rise @0.01 | 461.6 | Q0S0D0 <=1.0, Q0S0D1 306.25, Q0S1D0 303.12, Q0S1D1 311.88, Q1S0D0 459.04, Q1S0D1 301.25, Q1S1D0 455.62, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 307.5, Q0S1D0/long 303.12, Q0S1D1/long 312.5, Q1S0D0/long 459.04, Q1S0D1/long 301.88, Q1S1D0/long 455.62, Q1S1D1/long <=1.0 | Q1S0D0/long | 2.56 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width fall @0.01 | 358.8 | Q0S0D0 354.7, Q0S0D1 282.82, Q0S1D0 352.2, Q0S1D1 284.08, Q1S0D0 354.07, Q1S0D1 284.08, Q1S1D0 354.07, Q1S1D1 284.7, Q0S0D0/long 356.24, Q0S0D1/long 282.82, Q0S1D0/long 354.7, Q0S1D1/long 283.45, Q1S0D0/long 355.73, Q1S0D1/long 283.45, Q1S1D0/long 356.24, Q1S1D1/long 284.08 | Q0S0D0/long | 2.56 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width rise @0.01 | 439.3 | Q0S0D0 <=1.0, Q0S0D1 263.32, Q0S1D0 248.95, Q0S1D1 270.82, Q1S0D0 433.95, Q1S0D1 245.82, Q1S1D0 437.76, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 264.57, Q0S1D0/long 248.95, Q0S1D1/long 271.45, Q1S0D0/long 434.57, Q1S0D1/long 245.82, Q1S1D0/long 438.28, Q1S1D1/long <=1.0 | Q1S1D0/long | 1.02 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width fall @0.01 | 364.3 | Q0S0D0 361.23, Q0S0D1 323.95, Q0S1D0 358.95, Q0S1D1 325.2, Q1S0D0 358.95, Q1S0D1 325.2, Q1S1D0 361.23, Q1S1D1 325.2, Q0S0D0/long 363.79, Q0S0D1/long 323.32, Q0S1D0/long 362.25, Q0S1D1/long 324.57, Q1S0D0/long 362.25, Q1S0D1/long 324.57, Q1S1D0/long 363.79, Q1S1D1/long 324.57 | Q0S0D0/long | 0.51 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.01 | 91.93 | ERR0 88.42, ERR0/long 88.42 | ERR0/long | 3.51 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.01 | 95.37 | ERR1 92.36, ERR1/long 92.36 | ERR1/long | 3.01 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width rise @0.01 | 215.6 | Q0S0D0 <=1.0, Q0S0D1 150.25, Q0S1D0 160.25, Q0S1D1 162.12, Q1S0D0 210.25, Q1S0D1 154.0, Q1S1D0 212.01, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 150.88, Q0S1D0/long 160.88, Q0S1D1/long 163.38, Q1S0D0/long 210.25, Q1S0D1/long 154.0, Q1S1D0/long 212.53, Q1S1D1/long <=1.0 | Q1S1D0/long | 3.08 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width fall @0.01 | 204.6 | Q0S0D0 201.53, Q0S0D1 154.88, Q0S1D0 199.88, Q0S1D1 155.5, Q1S0D0 200.5, Q1S0D1 155.5, Q1S1D0 201.53, Q1S1D1 155.5, Q0S0D0/long 202.55, Q0S0D1/long 154.88, Q0S1D0/long 201.53, Q0S1D1/long 155.5, Q1S0D0/long 201.53, Q1S0D1/long 155.5, Q1S1D0/long 202.55, Q1S1D1/long 155.5 | Q0S0D0/long | 2.05 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width rise @0.01 | 249.4 | Q0S0D0 <=1.0, Q0S0D1 155.93, Q0S1D0 168.42, Q0S1D1 178.43, Q1S0D0 246.32, Q1S0D1 159.05, Q1S1D0 246.32, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 156.55, Q0S1D0/long 169.05, Q0S1D1/long 179.68, Q1S0D0/long 246.32, Q1S0D1/long 159.05, Q1S1D0/long 246.32, Q1S1D1/long <=1.0 | Q1S0D0/long | 3.08 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width fall @0.01 | 207.7 | Q0S0D0 204.11, Q0S0D1 159.85, Q0S1D0 202.97, Q0S1D1 160.47, Q1S0D0 204.11, Q1S0D1 161.1, Q1S1D0 204.11, Q1S1D1 161.1, Q0S0D0/long 205.65, Q0S0D1/long 159.85, Q0S1D0/long 204.62, Q0S1D1/long 159.85, Q1S0D0/long 205.14, Q1S0D1/long 160.47, Q1S1D0/long 205.65, Q1S1D1/long 160.47 | Q0S0D0/long | 2.05 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width rise @0.01 | 240.0 | Q0S0D0 <=1.0, Q0S0D1 126.53, Q0S1D0 125.27, Q0S1D1 131.53, Q1S0D0 232.78, Q1S0D1 123.4, Q1S1D0 237.44, Q1S1D1 <=1.0, Q0S0D0/long <=1.0, Q0S0D1/long 126.53, Q0S1D0/long 125.27, Q0S1D1/long 131.53, Q1S0D0/long 233.4, Q1S0D1/long 124.02, Q1S1D0/long 237.44, Q1S1D1/long <=1.0 | Q1S1D0/long | 2.56 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width fall @0.01 | 207.9 | Q0S0D0 204.83, Q0S0D1 182.55, Q0S1D0 203.17, Q0S1D1 183.18, Q1S0D0 203.8, Q1S0D1 183.8, Q1S1D0 204.83, Q1S1D1 183.8, Q0S0D0/long 206.36, Q0S0D1/long 182.55, Q0S1D0/long 205.34, Q0S1D1/long 183.18, Q1S0D0/long 205.34, Q1S0D1/long 183.18, Q1S1D0/long 206.36, Q1S1D1/long 183.8 | Q0S0D0/long | 1.54 | agrees |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
