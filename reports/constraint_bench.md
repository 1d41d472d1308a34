# The independent constraint bench (issue 31)

`python tests/cbench.py --cells kanaryflop__razor_1 kanaryflop__razor_2 kanaryflop__razor_4 kanaryflop__errlatch_1 --corners tt ss ff --points first --jobs 4 --lib-dir build/cbench/lib_c9bfa06 --out reports/constraint_bench` at commit 9e802d1 (work tree modified); 2026-12-18 02:06.
Liberty judged: tt: build/cbench/lib_c9bfa06/kanaryflop__tt_025C_1v80.lib sha256 714fe0ffa9f7 (as committed); ss: build/cbench/lib_c9bfa06/kanaryflop__ss_100C_1v60.lib sha256 c7cb81dfbd19 (as committed); ff: build/cbench/lib_c9bfa06/kanaryflop__ff_n40C_1v95.lib sha256 77c65148b0ce (as committed).
102 entries, 5 disagree; 3523 simulations, 7561 s of ngspice (2.15 s each), 2082 s wall on 4 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 5 ps + 0.1 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| razor_1 tt CLK<-CLK min_pulse_width rise @0.01 | 216.2 | Q0S0D0 <=1.0, Q0S0D1 150.38, Q0S1D0 160.38, Q0S1D1 162.25, Q1S0D0 210.38, Q1S0D1 154.12, Q1S1D0 212.3, Q1S1D1 <=1.0 | Q1S1D0 | 3.9 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width fall @0.01 | 204.2 | Q0S0D0 201.6, Q0S0D1 154.62, Q0S1D0 200.3, Q0S1D1 155.88, Q1S0D0 200.95, Q1S0D1 155.88, Q1S1D0 201.6, Q1S1D1 155.88 | Q0S0D0 | 2.6 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.01/0.01 | 24.95 | Q0S0 23.03, Q0S1 20.48, Q1S0 18.59, Q1S1 18.59 | Q0S0 | 1.92 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.01/0.01 | 89.74 | Q0S0 -41.62, Q0S1 -41.62, Q1S0 72.75, Q1S1 87.19 | Q1S1 | 2.56 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.01/0.01 | -9.97 | Q0S0 -21.32, Q0S1 -18.2, Q1S0 -13.8, Q1S1 -13.8 | Q1S0 | 3.83 | agrees |
| razor_1 tt D<-CLK hold_rising fall @0.01/0.01 | 52.44 | Q0S0 51.16, Q0S1 51.16, Q1S0 40.45, Q1S1 21.08 | Q0S0 | 1.28 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.01/0.01 | 60.23 | Q0S0 57.04, Q0S1 38.25, Q1S0 39.5, Q1S1 48.87 | Q0S0 | 3.19 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.01/0.01 | 136.4 | Q0S0 119.95, Q0S1 92.45, Q1S0 132.5, Q1S1 109.33 | Q1S0 | 3.9 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.01/0.01 | 89.49 | Q0S0 75.0, Q0S1 85.66, Q1S0 82.5, Q1S1 87.57 | Q1S1 | 1.92 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.01/0.01 | -73.16 | Q0S0 -75.72, Q0S1 -77.63, Q1S0 -76.35, Q1S1 -75.72 | Q0S0 | 2.56 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width rise @0.01 | 249.4 | Q0S0D0 <=1.0, Q0S0D1 156.07, Q0S1D0 168.57, Q0S1D1 177.95, Q1S0D0 246.15, Q1S0D1 159.2, Q1S1D0 246.8, Q1S1D1 <=1.0 | Q1S1D0 | 2.6 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width fall @0.01 | 206.9 | Q0S0D0 204.3, Q0S0D1 159.82, Q0S1D0 203.0, Q0S1D1 160.45, Q1S0D0 203.65, Q1S0D1 161.07, Q1S1D0 204.3, Q1S1D1 161.07 | Q0S0D0 | 2.6 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.01/0.01 | 25.39 | Q0S0 22.2, Q0S1 19.65, Q1S0 17.78, Q1S1 17.78 | Q0S0 | 3.19 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.01/0.01 | 92.68 | Q0S0 -45.55, Q0S1 -44.93, Q1S0 72.57, Q1S1 88.21 | Q1S1 | 4.47 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.01/0.01 | -11.29 | Q0S0 -20.15, Q0S1 -17.02, Q1S0 -12.57, Q1S1 -13.21 | Q1S0 | 1.28 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.01/0.01 | 57.44 | Q0S0 54.89, Q0S1 55.52, Q1S0 43.58, Q1S1 24.21 | Q0S1 | 1.92 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.01/0.01 | 51.27 | Q0S0 49.99, Q0S1 32.41, Q1S0 31.79, Q1S1 41.16 | Q0S0 | 1.28 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.01/0.01 | 143.0 | Q0S0 126.55, Q0S1 100.3, Q1S0 139.1, Q1S1 114.67 | Q1S0 | 3.9 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.01/0.01 | 96.99 | Q0S0 80.01, Q0S1 88.75, Q1S0 88.75, Q1S1 93.8 | Q1S1 | 3.19 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.01/0.01 | -71.98 | Q0S0 -74.54, Q0S1 -76.45, Q1S0 -74.54, Q1S1 -74.54 | Q0S0 | 2.56 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width rise @0.01 | 240.6 | Q0S0D0 <=1.0, Q0S0D1 126.02, Q0S1D0 125.4, Q0S1D1 131.03, Q1S0D0 232.9, Q1S0D1 123.52, Q1S1D0 237.35, Q1S1D1 <=1.0 | Q1S1D0 | 3.25 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width fall @0.01 | 208.6 | Q0S0D0 204.7, Q0S0D1 182.78, Q0S1D0 203.4, Q0S1D1 183.4, Q1S0D0 203.4, Q1S0D1 183.4, Q1S1D0 204.7, Q1S1D1 183.4 | Q0S0D0 | 3.9 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.01/0.01 | 45.75 | Q0S0 43.2, Q0S1 41.92, Q1S0 38.77, Q1S1 38.77 | Q0S0 | 2.56 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.01/0.01 | 122.3 | Q0S0 -4.77, Q0S1 -2.27, Q1S0 105.22, Q1S1 118.4 | Q1S1 | 3.9 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.01/0.01 | -29.24 | Q0S0 -40.6, Q0S1 -38.1, Q1S0 -32.43, Q1S1 -32.43 | Q1S0 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.01/0.01 | 14.83 | Q0S0 14.83, Q0S1 12.27, Q1S0 2.22, Q1S1 -14.03 | Q0S0 | 0.0 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.01/0.01 | 45.23 | Q0S0 43.31, Q0S1 25.75, Q1S0 25.75, Q1S1 35.12 | Q0S0 | 1.92 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.01/0.01 | 153.9 | Q0S0 138.7, Q0S1 115.58, Q1S0 151.95, Q1S1 128.7 | Q1S0 | 1.95 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.01/0.01 | 74.93 | Q0S0 59.82, Q0S1 67.95, Q1S0 67.32, Q1S1 71.74 | Q1S1 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.01/0.01 | -81.1 | Q0S0 -82.38, Q0S1 -84.93, Q1S0 -83.65, Q1S1 -82.38 | Q0S0 | 1.28 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.01 | 95.53 | ERR1 92.34 | ERR1 | 3.19 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.01 | 101.6 | ERR0 96.4, ERR1 95.78 | ERR0 | 5.2 | DISAGREES: pessimistic: every state passes at L - 5.20 ps |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.01 | -68.41 | ERR0 -71.6, ERR1 -70.97 | ERR1 | 2.56 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.01 | 90.62 | ERR0 88.7 | ERR0 | 1.92 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width rise @0.01 | 405.9 | Q0S0D0 <=1.0, Q0S0D1 295.07, Q0S1D0 310.07, Q0S1D1 316.95, Q1S0D0 399.45, Q1S0D1 294.45, Q1S1D0 402.65, Q1S1D1 <=1.0 | Q1S1D0 | 3.25 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width fall @0.01 | 351.3 | Q0S0D0 348.7, Q0S0D1 273.6, Q0S1D0 346.75, Q0S1D1 274.23, Q1S0D0 346.75, Q1S0D1 274.85, Q1S1D0 348.7, Q1S1D1 274.85 | Q0S0D0 | 2.6 | agrees |
| razor_1 ss D<-CLK setup_rising rise @0.01/0.01 | 64.45 | Q0S0 61.89, Q0S1 58.09, Q1S0 53.09, Q1S1 53.09 | Q0S0 | 2.55 | agrees |
| razor_1 ss D<-CLK setup_rising fall @0.01/0.01 | 155.6 | Q0S0 -72.1, Q0S1 -72.72, Q1S0 124.77, Q1S1 153.0 | Q1S1 | 2.6 | agrees |
| razor_1 ss D<-CLK hold_rising rise @0.01/0.01 | -41.03 | Q0S0 -58.02, Q0S1 -52.39, Q1S0 -42.95, Q1S1 -43.59 | Q1S0 | 1.92 | agrees |
| razor_1 ss D<-CLK hold_rising fall @0.01/0.01 | 93.78 | Q0S0 90.59, Q0S1 93.14, Q1S0 70.55, Q1S1 38.05 | Q0S1 | 0.64 | agrees |
| razor_1 ss D<-CLK setup_falling rise @0.01/0.01 | 157.0 | Q0S0 156.35, Q0S1 111.8, Q1S0 108.67, Q1S1 130.55 | Q0S0 | 0.65 | agrees |
| razor_1 ss D<-CLK setup_falling fall @0.01/0.01 | 276.7 | Q0S0 252.12, Q0S1 197.12, Q1S0 273.45, Q1S1 227.12 | Q1S0 | 3.25 | agrees |
| razor_1 ss D<-CLK hold_falling rise @0.01/0.01 | 113.8 | Q0S0 83.6, Q0S1 102.35, Q1S0 101.72, Q1S1 111.85 | Q1S1 | 1.95 | agrees |
| razor_1 ss D<-CLK hold_falling fall @0.01/0.01 | -143.3 | Q0S0 -145.25, Q0S1 -149.12, Q1S0 -147.2, Q1S1 -145.9 | Q0S0 | 1.95 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width rise @0.01 | 461.8 | Q0S0D0 <=1.0, Q0S0D1 306.6, Q0S1D0 303.48, Q0S1D1 311.6, Q1S0D0 459.2, Q1S0D1 300.97, Q1S1D0 455.35, Q1S1D1 <=1.0 | Q1S0D0 | 2.6 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width fall @0.01 | 358.9 | Q0S0D0 354.35, Q0S0D1 283.08, Q0S1D0 352.45, Q0S1D1 284.32, Q1S0D0 353.7, Q1S0D1 284.32, Q1S1D0 354.35, Q1S1D1 284.32 | Q0S0D0 | 4.55 | agrees |
| razor_2 ss D<-CLK setup_rising rise @0.01/0.01 | 64.45 | Q0S0 61.26, Q0S1 57.47, Q1S0 52.46, Q1S1 52.46 | Q0S0 | 3.19 | agrees |
| razor_2 ss D<-CLK setup_rising fall @0.01/0.01 | 155.1 | Q0S0 -79.48, Q0S1 -80.1, Q1S0 122.4, Q1S1 153.8 | Q1S1 | 1.3 | agrees |
| razor_2 ss D<-CLK hold_rising rise @0.01/0.01 | -41.03 | Q0S0 -56.77, Q0S1 -51.77, Q1S0 -42.31, Q1S1 -42.95 | Q1S0 | 1.28 | agrees |
| razor_2 ss D<-CLK hold_rising fall @0.01/0.01 | 101.8 | Q0S0 99.2, Q0S1 101.15, Q1S0 75.35, Q1S1 42.85 | Q0S1 | 0.65 | agrees |
| razor_2 ss D<-CLK setup_falling rise @0.01/0.01 | 143.2 | Q0S0 134.25, Q0S1 92.38, Q1S0 94.88, Q1S1 120.5 | Q0S0 | 8.95 | DISAGREES: pessimistic: every state passes at L - 5.20 ps |
| razor_2 ss D<-CLK setup_falling fall @0.01/0.01 | 287.7 | Q0S0 258.12, Q0S1 210.0, Q1S0 283.8, Q1S1 246.25 | Q1S0 | 3.9 | agrees |
| razor_2 ss D<-CLK hold_falling rise @0.01/0.01 | 127.4 | Q0S0 97.2, Q0S1 119.7, Q1S0 112.82, Q1S1 124.15 | Q1S1 | 3.25 | agrees |
| razor_2 ss D<-CLK hold_falling fall @0.01/0.01 | -141.2 | Q0S0 -143.15, Q0S1 -147.02, Q1S0 -143.15, Q1S1 -143.8 | Q0S0 | 1.95 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width rise @0.01 | 438.8 | Q0S0D0 <=1.0, Q0S0D1 263.6, Q0S1D0 249.22, Q0S1D1 271.1, Q1S0D0 434.25, Q1S0D1 245.47, Q1S1D0 438.15, Q1S1D1 <=1.0 | Q1S1D0 | 0.65 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width fall @0.01 | 364.1 | Q0S0D0 361.5, Q0S0D1 323.9, Q0S1D0 358.9, Q0S1D1 325.15, Q1S0D0 359.55, Q1S0D1 325.15, Q1S1D0 361.5, Q1S1D1 325.15 | Q0S0D0 | 2.6 | agrees |
| razor_4 ss D<-CLK setup_rising rise @0.01/0.01 | 101.5 | Q0S0 98.9, Q0S1 96.95, Q1S0 88.8, Q1S1 88.8 | Q0S0 | 2.6 | agrees |
| razor_4 ss D<-CLK setup_rising fall @0.01/0.01 | 215.6 | Q0S0 -5.22, Q0S1 -2.73, Q1S0 187.9, Q1S1 213.0 | Q1S1 | 2.6 | agrees |
| razor_4 ss D<-CLK hold_rising rise @0.01/0.01 | -73.12 | Q0S0 -91.98, Q0S1 -88.23, Q1S0 -75.68, Q1S1 -75.68 | Q1S0 | 2.56 | agrees |
| razor_4 ss D<-CLK hold_rising fall @0.01/0.01 | 24.85 | Q0S0 26.72!, Q0S1 24.85, Q1S0 0.99, Q1S1 -27.76 | Q0S0 | -1.87 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 ss D<-CLK setup_falling rise @0.01/0.01 | 129.0 | Q0S0 129.62!, Q0S1 88.17, Q1S0 90.68, Q1S1 110.05 | Q0S0 | -0.62 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 ss D<-CLK setup_falling fall @0.01/0.01 | 296.8 | Q0S0 271.6, Q0S1 231.6, Q1S0 296.8, Q1S1 249.72 | Q1S0 | 0.0 | agrees |
| razor_4 ss D<-CLK hold_falling rise @0.01/0.01 | 85.74 | Q0S0 56.88, Q0S1 78.76, Q1S0 72.5, Q1S1 81.91 | Q1S1 | 3.83 | agrees |
| razor_4 ss D<-CLK hold_falling fall @0.01/0.01 | -160.0 | Q0S0 -160.0, Q0S1 -164.55, Q1S0 -162.6, Q1S1 -160.65 | Q0S0 | 0.0 | agrees |
| errlatch_1 ss CLR_B<-CLR_B min_pulse_width fall @0.01 | 155.7 | ERR1 153.75 | ERR1 | 1.95 | agrees |
| errlatch_1 ss CLR_B<-E recovery_falling rise @0.01/0.01 | 203.8 | ERR0 199.9, ERR1 199.9 | ERR0 | 3.9 | agrees |
| errlatch_1 ss CLR_B<-E removal_falling rise @0.01/0.01 | -145.3 | ERR0 -145.95, ERR1 -145.95 | ERR0 | 0.65 | agrees |
| errlatch_1 ss E<-E min_pulse_width rise @0.01 | 191.2 | ERR0 188.6 | ERR0 | 2.6 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width rise @0.01 | 139.3 | Q0S0D0 <=1.0, Q0S0D1 95.98, Q0S1D0 104.1, Q0S1D1 107.22, Q1S0D0 135.4, Q1S0D1 100.35, Q1S1D0 134.75, Q1S1D1 <=1.0 | Q1S0D0 | 3.9 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width fall @0.01 | 141.4 | Q0S0D0 136.85, Q0S0D1 101.83, Q0S1D0 136.2, Q0S1D1 101.83, Q1S0D0 136.85, Q1S0D1 101.83, Q1S1D0 136.85, Q1S1D1 102.45 | Q0S0D0 | 4.55 | agrees |
| razor_1 ff D<-CLK setup_rising rise @0.01/0.01 | 12.73 | Q0S0 10.18, Q0S1 8.26, Q1S0 7.62, Q1S1 7.62 | Q0S0 | 2.56 | agrees |
| razor_1 ff D<-CLK setup_rising fall @0.01/0.01 | 57.58 | Q0S0 -28.78, Q0S1 -28.16, Q1S0 46.84, Q1S1 55.02 | Q1S1 | 2.56 | agrees |
| razor_1 ff D<-CLK hold_rising rise @0.01/0.01 | -1.15 | Q0S0 -8.75, Q0S1 -6.88, Q1S0 -3.7, Q1S1 -4.34 | Q1S0 | 2.55 | agrees |
| razor_1 ff D<-CLK hold_rising fall @0.01/0.01 | 34.57 | Q0S0 33.93, Q0S1 33.29, Q1S0 28.21, Q1S1 14.46 | Q0S0 | 0.64 | agrees |
| razor_1 ff D<-CLK setup_falling rise @0.01/0.01 | 33.61 | Q0S0 31.05, Q0S1 20.38, Q1S0 21.62, Q1S1 27.25 | Q0S0 | 2.56 | agrees |
| razor_1 ff D<-CLK setup_falling fall @0.01/0.01 | 79.31 | Q0S0 66.07, Q0S1 53.57, Q1S0 75.48, Q1S1 64.2 | Q1S0 | 3.83 | agrees |
| razor_1 ff D<-CLK hold_falling rise @0.01/0.01 | 68.07 | Q0S0 57.33, Q0S1 64.24, Q1S0 62.34, Q1S1 65.52 | Q1S1 | 2.56 | agrees |
| razor_1 ff D<-CLK hold_falling fall @0.01/0.01 | -43.62 | Q0S0 -46.81, Q0S1 -47.45, Q1S0 -46.81, Q1S1 -46.18 | Q1S1 | 2.56 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width rise @0.01 | 160.7 | Q0S0D0 <=1.0, Q0S0D1 99.88, Q0S1D0 108.62, Q0S1D1 118.0, Q1S0D0 157.45, Q1S0D1 106.12, Q1S1D0 157.45, Q1S1D1 <=1.0 | Q1S0D0 | 3.25 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width fall @0.01 | 141.6 | Q0S0D0 138.35, Q0S0D1 105.15, Q0S1D0 137.7, Q0S1D1 105.15, Q1S0D0 138.35, Q1S0D1 105.15, Q1S1D0 138.35, Q1S1D1 105.77 | Q0S0D0 | 3.25 | agrees |
| razor_2 ff D<-CLK setup_rising rise @0.01/0.01 | 12.73 | Q0S0 9.54, Q0S1 7.62, Q1S0 7.0, Q1S1 7.0 | Q0S0 | 3.19 | agrees |
| razor_2 ff D<-CLK setup_rising fall @0.01/0.01 | 58.17 | Q0S0 -31.32, Q0S1 -30.69, Q1S0 46.81, Q1S1 56.25 | Q1S1 | 1.92 | agrees |
| razor_2 ff D<-CLK hold_rising rise @0.01/0.01 | -1.36 | Q0S0 -8.34, Q0S1 -6.46, Q1S0 -3.27, Q1S1 -3.91 | Q1S0 | 1.91 | agrees |
| razor_2 ff D<-CLK hold_rising fall @0.01/0.01 | 37.07 | Q0S0 36.43, Q0S1 35.79, Q1S0 30.09, Q1S1 16.33 | Q0S0 | 0.64 | agrees |
| razor_2 ff D<-CLK setup_falling rise @0.01/0.01 | 31.11 | Q0S0 26.64, Q0S1 16.0, Q1S0 17.25, Q1S1 23.5 | Q0S0 | 4.47 | agrees |
| razor_2 ff D<-CLK setup_falling fall @0.01/0.01 | 85.19 | Q0S0 71.95, Q0S1 56.95, Q1S0 80.72, Q1S1 68.83 | Q1S0 | 4.47 | agrees |
| razor_2 ff D<-CLK hold_falling rise @0.01/0.01 | 73.07 | Q0S0 61.09, Q0S1 67.96, Q1S0 66.09, Q1S1 69.24 | Q1S1 | 3.83 | agrees |
| razor_2 ff D<-CLK hold_falling fall @0.01/0.01 | -44.5 | Q0S0 -45.78, Q0S1 -47.05, Q1S0 -45.78, Q1S1 -45.78 | Q0S0 | 1.28 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width rise @0.01 | 154.6 | Q0S0D0 <=1.0, Q0S0D1 81.9, Q0S1D0 79.4, Q0S1D1 85.65, Q1S0D0 150.05, Q1S0D1 82.53, Q1S1D0 151.35, Q1S1D1 <=1.0 | Q1S1D0 | 3.25 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width fall @0.01 | 137.0 | Q0S0D0 134.4, Q0S0D1 119.92, Q0S1D0 133.75, Q0S1D1 119.92, Q1S0D0 134.4, Q1S0D1 119.92, Q1S1D0 134.4, Q1S1D1 119.92 | Q0S0D0 | 2.6 | agrees |
| razor_4 ff D<-CLK setup_rising rise @0.01/0.01 | 26.22 | Q0S0 23.66, Q0S1 22.39, Q1S0 21.75, Q1S1 21.75 | Q0S0 | 2.56 | agrees |
| razor_4 ff D<-CLK setup_rising fall @0.01/0.01 | 76.48 | Q0S0 -6.75, Q0S1 -4.25, Q1S0 65.75, Q1S1 74.56 | Q1S1 | 1.92 | agrees |
| razor_4 ff D<-CLK hold_rising rise @0.01/0.01 | -15.27 | Q0S0 -22.25, Q0S1 -21.0, Q1S0 -17.82, Q1S1 -17.82 | Q1S0 | 2.56 | agrees |
| razor_4 ff D<-CLK hold_rising fall @0.01/0.01 | 13.22 | Q0S0 11.94, Q0S1 10.03, Q1S0 4.98, Q1S1 -6.89 | Q0S0 | 1.28 | agrees |
| razor_4 ff D<-CLK setup_falling rise @0.01/0.01 | 23.91 | Q0S0 22.63, Q0S1 11.3, Q1S0 13.17, Q1S1 18.18 | Q0S0 | 1.28 | agrees |
| razor_4 ff D<-CLK setup_falling fall @0.01/0.01 | 91.81 | Q0S0 81.7, Q0S1 67.33, Q1S0 90.53, Q1S1 76.7 | Q1S0 | 1.28 | agrees |
| razor_4 ff D<-CLK hold_falling rise @0.01/0.01 | 55.13 | Q0S0 45.64, Q0S1 51.94, Q1S0 50.02, Q1S1 52.57 | Q1S1 | 2.56 | agrees |
| razor_4 ff D<-CLK hold_falling fall @0.01/0.01 | -46.56 | Q0S0 -50.39, Q0S1 -52.3, Q1S0 -51.03, Q1S1 -50.39 | Q0S0 | 3.83 | agrees |
| errlatch_1 ff CLR_B<-CLR_B min_pulse_width fall @0.01 | 67.24 | ERR1 64.05 | ERR1 | 3.19 | agrees |
| errlatch_1 ff CLR_B<-E recovery_falling rise @0.01/0.01 | 64.51 | ERR0 59.4, ERR1 59.4 | ERR0 | 5.11 | DISAGREES: pessimistic: every state passes at L - 5.11 ps |
| errlatch_1 ff CLR_B<-E removal_falling rise @0.01/0.01 | -41.31 | ERR0 -45.14, ERR1 -45.14 | ERR0 | 3.83 | agrees |
| errlatch_1 ff E<-E min_pulse_width rise @0.01 | 55.94 | ERR0 54.02 | ERR0 | 1.92 | agrees |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
