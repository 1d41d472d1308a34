# The independent constraint bench (issue 31)

`python tests/cbench.py --cells <cells> --corners <corner> --points first --jobs 2 --out <part>: one process per corner (ss: one per cell, razor_4 with errlatch_1), five at once on 6-8 cores beside CI, their reports joined` at commit ac5bbe9; 2026-12-18 08:51.
Liberty judged: tt: lib/kanaryflop__tt_025C_1v80.lib sha256 1865879f7ceb (as committed); ss: lib/kanaryflop__ss_100C_1v60.lib sha256 39ca1d6f0e27 (as committed); ff: lib/kanaryflop__ff_n40C_1v95.lib sha256 5904f3630ae1 (as committed).
102 entries, 6 disagree; 3664 simulations, 17178 s of ngspice (4.69 s each), 2247 s wall on 10 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 4 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| razor_1 tt CLK<-CLK min_pulse_width rise @0.01 | 215.3 | Q0S0D0 <=1.0, Q0S0D1 150.57, Q0S1D0 160.57, Q0S1D1 162.45, Q1S0D0 210.58, Q1S0D1 153.7, Q1S1D0 212.22, Q1S1D1 <=1.0 | Q1S1D0 | 3.07 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width fall @0.01 | 205.0 | Q0S0D0 201.41, Q0S0D1 154.65, Q0S1D0 200.28, Q0S1D1 155.9, Q1S0D0 200.9, Q1S0D1 155.9, Q1S1D0 201.41, Q1S1D1 155.9 | Q0S0D0 | 3.59 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.01/0.01 | 26.15 | Q0S0 23.14, Q0S1 20.26, Q1S0 18.39, Q1S1 18.39 | Q0S0 | 3.01 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.01/0.01 | 90.73 | Q0S0 -42.03, Q0S1 -41.4, Q1S0 72.97, Q1S1 87.22 | Q1S1 | 3.51 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.01/0.01 | -10.84 | Q0S0 -21.1, Q0S1 -17.98, Q1S0 -13.85, Q1S1 -13.85 | Q1S0 | 3.01 | agrees |
| razor_1 tt D<-CLK hold_rising fall @0.01/0.01 | 54.21 | Q0S0 51.2, Q0S1 51.2, Q1S0 40.83, Q1S1 21.45 | Q0S0 | 3.01 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.01/0.01 | 60.04 | Q0S0 57.03, Q0S1 37.91, Q1S0 39.16, Q1S1 48.53 | Q0S0 | 3.01 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.01/0.01 | 137.4 | Q0S0 119.55, Q0S1 92.67, Q1S0 132.67, Q1S1 109.55 | Q1S0 | 4.73 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_1 tt D<-CLK hold_falling rise @0.01/0.01 | 90.47 | Q0S0 75.21, Q0S1 85.83, Q1S0 82.71, Q1S1 87.46 | Q1S1 | 3.01 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.01/0.01 | -73.63 | Q0S0 -75.63, Q0S1 -77.64, Q1S0 -76.64, Q1S1 -75.63 | Q0S0 | 2.0 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width rise @0.01 | 249.7 | Q0S0D0 <=1.0, Q0S0D1 156.22, Q0S1D0 168.73, Q0S1D1 178.1, Q1S0D0 246.11, Q1S0D1 158.72, Q1S1D0 246.62, Q1S1D1 <=1.0 | Q1S1D0 | 3.07 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width fall @0.01 | 207.6 | Q0S0D0 204.53, Q0S0D1 160.38, Q0S1D0 202.88, Q0S1D1 160.38, Q1S0D0 204.01, Q1S0D1 161.0, Q1S1D0 204.53, Q1S1D1 161.0 | Q0S0D0 | 3.07 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.01/0.01 | 24.9 | Q0S0 21.89, Q0S1 19.64, Q1S0 17.77, Q1S1 17.77 | Q0S0 | 3.01 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.01/0.01 | 90.91 | Q0S0 -45.6, Q0S1 -44.98, Q1S0 72.53, Q1S1 87.9 | Q1S1 | 3.01 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.01/0.01 | -9.2 | Q0S0 -20.08, Q0S1 -16.95, Q1S0 -12.7, Q1S1 -13.2 | Q1S0 | 3.5 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.01/0.01 | 58.12 | Q0S0 55.11, Q0S1 55.11, Q1S0 43.48, Q1S1 24.11 | Q0S0 | 3.01 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.01/0.01 | 52.66 | Q0S0 49.65, Q0S1 32.4, Q1S0 31.77, Q1S1 41.15 | Q0S0 | 3.01 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.01/0.01 | 142.6 | Q0S0 126.62, Q0S1 100.38, Q1S0 139.01, Q1S1 114.75 | Q1S0 | 3.59 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.01/0.01 | 96.61 | Q0S0 80.1, Q0S1 88.85, Q1S0 88.85, Q1S1 93.6 | Q1S1 | 3.01 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.01/0.01 | -72.57 | Q0S0 -74.58, Q0S1 -76.58, Q1S0 -75.08, Q1S1 -74.58 | Q0S0 | 2.01 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width rise @0.01 | 240.0 | Q0S0D0 <=1.0, Q0S0D1 126.53, Q0S1D0 125.27, Q0S1D1 131.53, Q1S0D0 232.78, Q1S0D1 123.4, Q1S1D0 237.44, Q1S1D1 <=1.0 | Q1S1D0 | 2.56 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width fall @0.01 | 208.1 | Q0S0D0 204.51, Q0S0D1 182.75, Q0S1D0 203.38, Q0S1D1 183.38, Q1S0D0 203.38, Q1S0D1 183.38, Q1S1D0 204.51, Q1S1D1 183.38 | Q0S0D0 | 3.59 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.01/0.01 | 46.39 | Q0S0 43.38, Q0S1 41.76, Q1S0 39.25, Q1S1 38.63 | Q0S0 | 3.01 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.01/0.01 | 121.5 | Q0S0 -4.47, Q0S1 -2.6, Q1S0 105.52, Q1S1 118.42 | Q1S1 | 3.07 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.01/0.01 | -29.68 | Q0S0 -40.56, Q0S1 -38.07, Q1S0 -32.69, Q1S1 -32.69 | Q1S0 | 3.01 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.01/0.01 | 17.64 | Q0S0 14.63, Q0S1 12.38, Q1S0 2.38, Q1S1 -14.49 | Q0S0 | 3.01 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.01/0.01 | 46.26 | Q0S0 43.75, Q0S1 26.0, Q1S0 26.0, Q1S1 35.38 | Q0S0 | 2.51 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.01/0.01 | 154.8 | Q0S0 138.83, Q0S1 115.7, Q1S0 151.72, Q1S1 128.2 | Q1S0 | 3.07 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.01/0.01 | 74.37 | Q0S0 59.74, Q0S1 67.86, Q1S0 67.23, Q1S1 71.36 | Q1S1 | 3.01 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.01/0.01 | -80.59 | Q0S0 -82.59, Q0S1 -85.22, Q1S0 -84.1, Q1S1 -82.59 | Q0S0 | 2.01 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.01 | 95.02 | ERR1 92.01 | ERR1 | 3.01 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.01 | 99.9 | ERR0 96.39, ERR1 95.89 | ERR0 | 3.51 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.01 | -69.21 | ERR0 -71.72, ERR1 -71.22 | ERR1 | 2.01 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.01 | 91.74 | ERR0 88.73 | ERR0 | 3.01 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width rise @0.01 | 405.7 | Q0S0D0 <=1.0, Q0S0D1 295.35, Q0S1D0 310.35, Q0S1D1 316.6, Q1S0D0 399.73, Q1S0D1 294.73, Q1S1D0 402.62, Q1S1D1 <=1.0 | Q1S1D0 | 3.07 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width fall @0.01 | 351.5 | Q0S0D0 348.94, Q0S0D1 273.65, Q0S1D0 346.77, Q0S1D1 274.27, Q1S0D0 346.77, Q1S0D1 274.9, Q1S1D0 348.43, Q1S1D1 274.9 | Q0S0D0 | 2.56 | agrees |
| razor_1 ss D<-CLK setup_rising rise @0.01/0.01 | 64.93 | Q0S0 61.92, Q0S1 58.42, Q1S0 53.42, Q1S1 53.42 | Q0S0 | 3.01 | agrees |
| razor_1 ss D<-CLK setup_rising fall @0.01/0.01 | 156.6 | Q0S0 -71.88, Q0S1 -72.5, Q1S0 125.0, Q1S1 153.01 | Q1S1 | 3.59 | agrees |
| razor_1 ss D<-CLK hold_rising rise @0.01/0.01 | -39.28 | Q0S0 -57.66, Q0S1 -52.66, Q1S0 -42.79, Q1S1 -43.29 | Q1S0 | 3.51 | agrees |
| razor_1 ss D<-CLK hold_rising fall @0.01/0.01 | 96.18 | Q0S0 90.92, Q0S1 92.67, Q1S0 70.3, Q1S1 37.8 | Q0S1 | 3.51 | agrees |
| razor_1 ss D<-CLK setup_falling rise @0.01/0.01 | 158.8 | Q0S0 156.24, Q0S1 112.2, Q1S0 108.45, Q1S1 130.95 | Q0S0 | 2.56 | agrees |
| razor_1 ss D<-CLK setup_falling fall @0.01/0.01 | 277.7 | Q0S0 252.35, Q0S1 197.35, Q1S0 272.98, Q1S1 226.73 | Q1S0 | 4.72 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_1 ss D<-CLK hold_falling rise @0.01/0.01 | 115.2 | Q0S0 83.6, Q0S1 102.35, Q1S0 101.72, Q1S1 111.61 | Q1S1 | 3.59 | agrees |
| razor_1 ss D<-CLK hold_falling fall @0.01/0.01 | -143.5 | Q0S0 -145.04, Q0S1 -148.85, Q1S0 -147.09, Q1S1 -145.55 | Q0S0 | 1.54 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width rise @0.01 | 461.4 | Q0S0D0 <=1.0, Q0S0D1 306.05, Q0S1D0 302.93, Q0S1D1 311.67, Q1S0D0 459.35, Q1S0D1 301.05, Q1S1D0 455.43, Q1S1D1 <=1.0 | Q1S0D0 | 2.05 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width fall @0.01 | 359.0 | Q0S0D0 354.28, Q0S0D1 283.03, Q0S1D0 352.4, Q0S1D1 284.27, Q1S0D0 354.28, Q1S0D1 284.27, Q1S1D0 354.28, Q1S1D1 284.27 | Q0S0D0 | 4.72 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_2 ss D<-CLK setup_rising rise @0.01/0.01 | 64.71 | Q0S0 61.2, Q0S1 57.58, Q1S0 52.57, Q1S1 52.57 | Q0S0 | 3.51 | agrees |
| razor_2 ss D<-CLK setup_rising fall @0.01/0.01 | 156.1 | Q0S0 -79.25, Q0S1 -79.88, Q1S0 122.62, Q1S1 153.54 | Q1S1 | 2.56 | agrees |
| razor_2 ss D<-CLK hold_rising rise @0.01/0.01 | -38.6 | Q0S0 -56.36, Q0S1 -51.36, Q1S0 -42.11, Q1S1 -42.61 | Q1S0 | 3.51 | agrees |
| razor_2 ss D<-CLK hold_rising fall @0.01/0.01 | 104.0 | Q0S0 99.28, Q0S1 100.92, Q1S0 75.52, Q1S1 43.02 | Q0S1 | 3.07 | agrees |
| razor_2 ss D<-CLK setup_falling rise @0.01/0.01 | 143.4 | Q0S0 134.3, Q0S1 92.42, Q1S0 94.92, Q1S1 120.55 | Q0S0 | 9.1 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_2 ss D<-CLK setup_falling fall @0.01/0.01 | 287.0 | Q0S0 257.9, Q0S1 209.77, Q1S0 283.92, Q1S1 246.03 | Q1S0 | 3.07 | agrees |
| razor_2 ss D<-CLK hold_falling rise @0.01/0.01 | 127.6 | Q0S0 97.25, Q0S1 119.75, Q1S0 112.88, Q1S1 124.52 | Q1S1 | 3.07 | agrees |
| razor_2 ss D<-CLK hold_falling fall @0.01/0.01 | -141.2 | Q0S0 -143.25, Q0S1 -147.18, Q1S0 -143.25, Q1S1 -143.76 | Q0S0 | 2.05 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width rise @0.01 | 439.8 | Q0S0D0 <=1.0, Q0S0D1 263.2, Q0S1D0 249.45, Q0S1D1 271.32, Q1S0D0 433.82, Q1S0D1 245.7, Q1S1D0 437.75, Q1S1D1 <=1.0 | Q1S1D0 | 2.05 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width fall @0.01 | 364.7 | Q0S0D0 361.11, Q0S0D1 323.72, Q0S1D0 358.73, Q0S1D1 324.98, Q1S0D0 359.35, Q1S0D1 324.98, Q1S1D0 361.62, Q1S1D1 324.98 | Q1S1D0 | 3.08 | agrees |
| razor_4 ss D<-CLK setup_rising rise @0.01/0.01 | 101.7 | Q0S0 99.14, Q0S1 96.98, Q1S0 88.85, Q1S1 88.85 | Q0S0 | 2.56 | agrees |
| razor_4 ss D<-CLK setup_rising fall @0.01/0.01 | 214.9 | Q0S0 -5.45, Q0S1 -2.95, Q1S0 187.68, Q1S1 212.85 | Q1S1 | 2.05 | agrees |
| razor_4 ss D<-CLK hold_rising rise @0.01/0.01 | -72.1 | Q0S0 -92.36, Q0S1 -87.98, Q1S0 -75.61, Q1S1 -76.11 | Q1S0 | 3.51 | agrees |
| razor_4 ss D<-CLK hold_rising fall @0.01/0.01 | 29.47 | Q0S0 26.96, Q0S1 24.84, Q1S0 1.08, Q1S1 -27.66 | Q0S0 | 2.51 | agrees |
| razor_4 ss D<-CLK setup_falling rise @0.01/0.01 | 130.1 | Q0S0 129.59, Q0S1 88.5, Q1S0 90.38, Q1S1 109.75 | Q0S0 | 0.51 | agrees |
| razor_4 ss D<-CLK setup_falling fall @0.01/0.01 | 297.9 | Q0S0 271.92, Q0S1 231.3, Q1S0 296.88, Q1S1 250.05 | Q1S0 | 1.02 | agrees |
| razor_4 ss D<-CLK hold_falling rise @0.01/0.01 | 84.61 | Q0S0 56.85, Q0S1 78.73, Q1S0 72.47, Q1S1 81.6 | Q1S1 | 3.01 | agrees |
| razor_4 ss D<-CLK hold_falling fall @0.01/0.01 | -158.4 | Q0S0 -160.45, Q0S1 -164.38, Q1S0 -162.5, Q1S1 -160.96 | Q0S0 | 2.05 | agrees |
| errlatch_1 ss CLR_B<-CLR_B min_pulse_width fall @0.01 | 157.1 | ERR1 153.51 | ERR1 | 3.59 | agrees |
| errlatch_1 ss CLR_B<-E recovery_falling rise @0.01/0.01 | 204.9 | ERR0 200.17, ERR1 199.55 | ERR0 | 4.73 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 ss CLR_B<-E removal_falling rise @0.01/0.01 | -144.8 | ERR0 -146.34, ERR1 -145.83 | ERR1 | 1.02 | agrees |
| errlatch_1 ss E<-E min_pulse_width rise @0.01 | 191.5 | ERR0 188.94 | ERR0 | 2.56 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width rise @0.01 | 138.8 | Q0S0D0 <=1.0, Q0S0D1 95.95, Q0S1D0 104.08, Q0S1D1 107.2, Q1S0D0 135.73, Q1S0D1 100.33, Q1S1D0 134.7, Q1S1D1 <=1.0 | Q1S0D0 | 3.07 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width fall @0.01 | 140.2 | Q0S0D0 136.61, Q0S0D1 101.72, Q0S1D0 136.1, Q0S1D1 102.35, Q1S0D0 136.61, Q1S0D1 102.35, Q1S1D0 136.61, Q1S1D1 102.35 | Q0S0D0 | 3.59 | agrees |
| razor_1 ff D<-CLK setup_rising rise @0.01/0.01 | 13.33 | Q0S0 9.82, Q0S1 8.07, Q1S0 7.45, Q1S1 7.45 | Q0S0 | 3.51 | agrees |
| razor_1 ff D<-CLK setup_rising fall @0.01/0.01 | 58.58 | Q0S0 -28.55, Q0S1 -28.55, Q1S0 46.45, Q1S1 55.07 | Q1S1 | 3.51 | agrees |
| razor_1 ff D<-CLK hold_rising rise @0.01/0.01 | -0.93 | Q0S0 -8.68, Q0S1 -6.8, Q1S0 -3.93, Q1S1 -4.43 | Q1S0 | 3.0 | agrees |
| razor_1 ff D<-CLK hold_rising fall @0.01/0.01 | 36.83 | Q0S0 33.82, Q0S1 33.32, Q1S0 28.45, Q1S1 14.7 | Q0S0 | 3.01 | agrees |
| razor_1 ff D<-CLK setup_falling rise @0.01/0.01 | 34.61 | Q0S0 31.1, Q0S1 20.6, Q1S0 21.85, Q1S1 27.47 | Q0S0 | 3.51 | agrees |
| razor_1 ff D<-CLK setup_falling fall @0.01/0.01 | 79.33 | Q0S0 65.95, Q0S1 53.45, Q1S0 75.32, Q1S1 64.7 | Q1S0 | 4.01 | DISAGREES: pessimistic: every state passes at L - 4.01 ps |
| razor_1 ff D<-CLK hold_falling rise @0.01/0.01 | 68.7 | Q0S0 57.19, Q0S1 64.06, Q1S0 62.19, Q1S1 65.19 | Q1S1 | 3.51 | agrees |
| razor_1 ff D<-CLK hold_falling fall @0.01/0.01 | -44.11 | Q0S0 -46.62, Q0S1 -47.62, Q1S0 -46.62, Q1S1 -46.62 | Q0S0 | 2.51 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width rise @0.01 | 160.3 | Q0S0D0 <=1.0, Q0S0D1 99.95, Q0S1D0 108.7, Q0S1D1 118.08, Q1S0D0 157.74, Q1S0D1 106.2, Q1S1D0 157.22, Q1S1D1 <=1.0 | Q1S0D0 | 2.56 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width fall @0.01 | 142.1 | Q0S0D0 138.51, Q0S0D1 104.88, Q0S1D0 137.38, Q0S1D1 105.5, Q1S0D0 138.51, Q1S0D1 105.5, Q1S1D0 138.51, Q1S1D1 105.5 | Q0S0D0 | 3.59 | agrees |
| razor_2 ff D<-CLK setup_rising rise @0.01/0.01 | 12.08 | Q0S0 9.07, Q0S1 7.45, Q1S0 6.82, Q1S1 6.82 | Q0S0 | 3.01 | agrees |
| razor_2 ff D<-CLK setup_rising fall @0.01/0.01 | 59.17 | Q0S0 -31.71, Q0S1 -30.46, Q1S0 46.41, Q1S1 56.16 | Q1S1 | 3.01 | agrees |
| razor_2 ff D<-CLK hold_rising rise @0.01/0.01 | -0.03 | Q0S0 -8.4, Q0S1 -6.53, Q1S0 -3.53, Q1S1 -4.03 | Q1S0 | 3.5 | agrees |
| razor_2 ff D<-CLK hold_rising fall @0.01/0.01 | 39.41 | Q0S0 36.4, Q0S1 35.9, Q1S0 29.77, Q1S1 16.65 | Q0S0 | 3.01 | agrees |
| razor_2 ff D<-CLK setup_falling rise @0.01/0.01 | 29.42 | Q0S0 26.91, Q0S1 16.04, Q1S0 17.28, Q1S1 23.54 | Q0S0 | 2.51 | agrees |
| razor_2 ff D<-CLK setup_falling fall @0.01/0.01 | 84.29 | Q0S0 72.16, Q0S1 57.15, Q1S0 80.78, Q1S1 69.03 | Q1S0 | 3.51 | agrees |
| razor_2 ff D<-CLK hold_falling rise @0.01/0.01 | 72.28 | Q0S0 61.39, Q0S1 67.64, Q1S0 66.39, Q1S1 69.27 | Q1S1 | 3.01 | agrees |
| razor_2 ff D<-CLK hold_falling fall @0.01/0.01 | -43.51 | Q0S0 -46.02, Q0S1 -47.52, Q1S0 -46.02, Q1S1 -45.52 | Q1S1 | 2.0 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width rise @0.01 | 154.0 | Q0S0D0 <=1.0, Q0S0D1 81.78, Q0S1D0 79.27, Q0S1D1 85.53, Q1S0D0 149.9, Q1S0D1 82.4, Q1S1D0 151.44, Q1S1D1 <=1.0 | Q1S1D0 | 2.56 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width fall @0.01 | 138.2 | Q0S0D0 134.61, Q0S0D1 119.72, Q0S1D0 133.48, Q0S1D1 120.35, Q1S0D0 134.1, Q1S0D1 120.35, Q1S1D0 134.61, Q1S1D1 120.35 | Q0S0D0 | 3.59 | agrees |
| razor_4 ff D<-CLK setup_rising rise @0.01/0.01 | 26.84 | Q0S0 23.83, Q0S1 22.83, Q1S0 21.58, Q1S1 21.58 | Q0S0 | 3.01 | agrees |
| razor_4 ff D<-CLK setup_rising fall @0.01/0.01 | 76.91 | Q0S0 -6.47, Q0S1 -4.6, Q1S0 66.03, Q1S1 74.4 | Q1S1 | 2.51 | agrees |
| razor_4 ff D<-CLK hold_rising rise @0.01/0.01 | -14.77 | Q0S0 -22.53, Q0S1 -21.28, Q1S0 -17.78, Q1S1 -17.78 | Q1S0 | 3.01 | agrees |
| razor_4 ff D<-CLK hold_rising fall @0.01/0.01 | 15.09 | Q0S0 11.58, Q0S1 9.83, Q1S0 4.83, Q1S1 -6.42 | Q0S0 | 3.51 | agrees |
| razor_4 ff D<-CLK setup_falling rise @0.01/0.01 | 24.94 | Q0S0 22.43, Q0S1 11.55, Q1S0 12.8, Q1S1 17.8 | Q0S0 | 2.51 | agrees |
| razor_4 ff D<-CLK setup_falling fall @0.01/0.01 | 93.02 | Q0S0 82.14, Q0S1 67.14, Q1S0 90.01, Q1S1 76.51 | Q1S0 | 3.01 | agrees |
| razor_4 ff D<-CLK hold_falling rise @0.01/0.01 | 55.97 | Q0S0 45.71, Q0S1 51.96, Q1S0 50.09, Q1S1 52.96 | Q1S1 | 3.01 | agrees |
| razor_4 ff D<-CLK hold_falling fall @0.01/0.01 | -48.03 | Q0S0 -50.54, Q0S1 -52.66, Q1S0 -51.04, Q1S1 -50.54 | Q0S0 | 2.51 | agrees |
| errlatch_1 ff CLR_B<-CLR_B min_pulse_width fall @0.01 | 66.86 | ERR1 63.85 | ERR1 | 3.01 | agrees |
| errlatch_1 ff CLR_B<-E recovery_falling rise @0.01/0.01 | 62.96 | ERR0 59.45, ERR1 59.45 | ERR0 | 3.51 | agrees |
| errlatch_1 ff CLR_B<-E removal_falling rise @0.01/0.01 | -41.92 | ERR0 -44.93, ERR1 -44.93 | ERR0 | 3.01 | agrees |
| errlatch_1 ff E<-E min_pulse_width rise @0.01 | 57.27 | ERR0 54.26 | ERR0 | 3.01 | agrees |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
