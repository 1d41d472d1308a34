# The independent constraint bench (issue 31)

`python tests/cbench.py --cells kanaryflop__razor_1 kanaryflop__razor_2 kanaryflop__razor_4 kanaryflop__errlatch_1 --corners tt ss ff --points first --jobs 6 --out reports/constraint_bench` at commit 1c16a42; 2026-12-18 02:51.
Liberty judged: tt: lib/kanaryflop__tt_025C_1v80.lib sha256 714fe0ffa9f7 (as committed); ss: lib/kanaryflop__ss_100C_1v60.lib sha256 c7cb81dfbd19 (as committed); ff: lib/kanaryflop__ff_n40C_1v95.lib sha256 77c65148b0ce (as committed).
102 entries, 5 disagree; 3538 simulations, 6369 s of ngspice (1.80 s each), 1209 s wall on 6 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 5 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| razor_1 tt CLK<-CLK min_pulse_width rise @0.01 | 216.2 | Q0S0D0 <=1.0, Q0S0D1 150.47, Q0S1D0 160.47, Q0S1D1 162.35, Q1S0D0 210.47, Q1S0D1 154.22, Q1S1D0 212.38, Q1S1D1 <=1.0 | Q1S1D0 | 3.82 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width fall @0.01 | 204.2 | Q0S0D0 201.65, Q0S0D1 154.72, Q0S1D0 200.38, Q0S1D1 155.35, Q1S0D0 200.38, Q1S0D1 155.35, Q1S1D0 201.65, Q1S1D1 155.35 | Q0S0D0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.01/0.01 | 24.95 | Q0S0 23.07, Q0S1 20.57, Q1S0 18.69, Q1S1 18.69 | Q0S0 | 1.88 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.01/0.01 | 89.74 | Q0S0 -41.52, Q0S1 -41.52, Q1S0 72.86, Q1S1 87.23 | Q1S1 | 2.51 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.01/0.01 | -9.97 | Q0S0 -21.22, Q0S1 -18.1, Q1S0 -13.72, Q1S1 -13.72 | Q1S0 | 3.75 | agrees |
| razor_1 tt D<-CLK hold_rising fall @0.01/0.01 | 52.44 | Q0S0 51.19, Q0S1 51.19, Q1S0 40.55, Q1S1 21.18 | Q0S0 | 1.25 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.01/0.01 | 60.23 | Q0S0 57.1, Q0S1 38.34, Q1S0 39.59, Q1S1 48.97 | Q0S0 | 3.13 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.01/0.01 | 136.4 | Q0S0 120.05, Q0S1 92.55, Q1S0 132.57, Q1S1 109.42 | Q1S0 | 3.82 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.01/0.01 | 89.49 | Q0S0 75.11, Q0S1 85.73, Q1S0 82.61, Q1S1 87.61 | Q1S1 | 1.88 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.01/0.01 | -73.16 | Q0S0 -75.66, Q0S1 -77.54, Q1S0 -76.29, Q1S1 -75.66 | Q0S0 | 2.5 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width rise @0.01 | 249.4 | Q0S0D0 <=1.0, Q0S0D1 156.18, Q0S1D0 168.67, Q0S1D1 178.05, Q1S0D0 246.21, Q1S0D1 159.3, Q1S1D0 246.85, Q1S1D1 <=1.0 | Q1S1D0 | 2.55 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width fall @0.01 | 206.9 | Q0S0D0 204.35, Q0S0D1 159.93, Q0S1D0 203.08, Q0S1D1 160.55, Q1S0D0 203.71, Q1S0D1 161.18, Q1S1D0 204.35, Q1S1D1 161.18 | Q0S0D0 | 2.55 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.01/0.01 | 25.39 | Q0S0 22.26, Q0S1 19.76, Q1S0 17.88, Q1S1 17.88 | Q0S0 | 3.13 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.01/0.01 | 92.68 | Q0S0 -45.46, Q0S1 -44.83, Q1S0 72.67, Q1S1 88.3 | Q1S1 | 4.38 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.01/0.01 | -11.29 | Q0S0 -20.05, Q0S1 -16.93, Q1S0 -12.54, Q1S1 -13.17 | Q1S0 | 1.25 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.01/0.01 | 57.44 | Q0S0 54.93, Q0S1 54.93, Q1S0 43.68, Q1S1 23.68 | Q0S0 | 2.51 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.01/0.01 | 51.27 | Q0S0 50.02, Q0S1 32.51, Q1S0 31.88, Q1S1 41.26 | Q0S0 | 1.25 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.01/0.01 | 143.0 | Q0S0 126.65, Q0S1 100.4, Q1S0 139.17, Q1S1 114.78 | Q1S0 | 3.82 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.01/0.01 | 96.99 | Q0S0 80.1, Q0S1 88.86, Q1S0 88.86, Q1S1 93.23 | Q1S1 | 3.76 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.01/0.01 | -71.98 | Q0S0 -74.48, Q0S1 -76.36, Q1S0 -74.48, Q1S1 -74.48 | Q0S0 | 2.5 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width rise @0.01 | 240.6 | Q0S0D0 <=1.0, Q0S0D1 126.12, Q0S1D0 125.5, Q0S1D1 131.12, Q1S0D0 233.0, Q1S0D1 123.62, Q1S1D0 237.41, Q1S1D1 <=1.0 | Q1S1D0 | 3.19 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width fall @0.01 | 208.6 | Q0S0D0 204.78, Q0S0D1 182.88, Q0S1D0 203.5, Q0S1D1 183.5, Q1S0D0 203.5, Q1S0D1 183.5, Q1S1D0 204.78, Q1S1D1 183.5 | Q0S0D0 | 3.82 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.01/0.01 | 45.75 | Q0S0 43.24, Q0S1 41.99, Q1S0 38.86, Q1S1 38.86 | Q0S0 | 2.51 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.01/0.01 | 122.3 | Q0S0 -4.68, Q0S1 -2.17, Q1S0 105.33, Q1S1 118.47 | Q1S1 | 3.83 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.01/0.01 | -29.24 | Q0S0 -40.5, Q0S1 -38.62, Q1S0 -33.0, Q1S1 -33.0 | Q1S0 | 3.76 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.01/0.01 | 14.83 | Q0S0 14.83, Q0S1 12.32, Q1S0 2.32, Q1S1 -14.55 | Q0S0 | 0.0 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.01/0.01 | 45.23 | Q0S0 43.35, Q0S1 25.84, Q1S0 25.84, Q1S1 35.22 | Q0S0 | 1.88 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.01/0.01 | 153.9 | Q0S0 138.8, Q0S1 115.67, Q1S0 151.99, Q1S1 128.18 | Q1S0 | 1.91 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.01/0.01 | 74.93 | Q0S0 59.92, Q0S1 68.04, Q1S0 67.42, Q1S1 71.8 | Q1S1 | 3.13 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.01/0.01 | -81.1 | Q0S0 -82.35, Q0S1 -84.86, Q1S0 -84.23, Q1S1 -82.35 | Q0S0 | 1.25 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.01 | 95.53 | ERR1 92.4 | ERR1 | 3.13 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.01 | 101.6 | ERR0 96.5, ERR1 95.88 | ERR0 | 5.1 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.01 | -68.41 | ERR0 -71.54, ERR1 -70.92 | ERR1 | 2.51 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.01 | 90.62 | ERR0 88.74 | ERR0 | 1.88 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width rise @0.01 | 405.9 | Q0S0D0 <=1.0, Q0S0D1 295.18, Q0S1D0 310.17, Q0S1D1 317.05, Q1S0D0 399.55, Q1S0D1 294.55, Q1S1D0 402.71, Q1S1D1 <=1.0 | Q1S1D0 | 3.19 | agrees |
| razor_1 ss CLK<-CLK min_pulse_width fall @0.01 | 351.3 | Q0S0D0 348.75, Q0S0D1 273.7, Q0S1D0 346.84, Q0S1D1 274.32, Q1S0D0 346.84, Q1S0D1 274.95, Q1S1D0 348.75, Q1S1D1 274.95 | Q0S0D0 | 2.55 | agrees |
| razor_1 ss D<-CLK setup_rising rise @0.01/0.01 | 64.45 | Q0S0 61.95, Q0S1 58.19, Q1S0 53.19, Q1S1 53.19 | Q0S0 | 2.5 | agrees |
| razor_1 ss D<-CLK setup_rising fall @0.01/0.01 | 155.6 | Q0S0 -72.0, Q0S1 -72.62, Q1S0 124.88, Q1S1 153.05 | Q1S1 | 2.55 | agrees |
| razor_1 ss D<-CLK hold_rising rise @0.01/0.01 | -41.03 | Q0S0 -57.91, Q0S1 -52.91, Q1S0 -42.91, Q1S1 -43.53 | Q1S0 | 1.88 | agrees |
| razor_1 ss D<-CLK hold_rising fall @0.01/0.01 | 93.78 | Q0S0 90.65, Q0S1 93.15, Q1S0 70.02, Q1S1 38.14 | Q0S1 | 0.63 | agrees |
| razor_1 ss D<-CLK setup_falling rise @0.01/0.01 | 157.0 | Q0S0 156.36, Q0S1 111.9, Q1S0 108.77, Q1S1 130.65 | Q0S0 | 0.64 | agrees |
| razor_1 ss D<-CLK setup_falling fall @0.01/0.01 | 276.7 | Q0S0 252.22, Q0S1 197.23, Q1S0 272.88, Q1S1 227.23 | Q1S0 | 3.83 | agrees |
| razor_1 ss D<-CLK hold_falling rise @0.01/0.01 | 113.8 | Q0S0 83.7, Q0S1 102.45, Q1S0 101.83, Q1S1 111.89 | Q1S1 | 1.91 | agrees |
| razor_1 ss D<-CLK hold_falling fall @0.01/0.01 | -143.3 | Q0S0 -145.21, Q0S1 -149.02, Q1S0 -147.12, Q1S1 -145.85 | Q0S0 | 1.91 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width rise @0.01 | 461.8 | Q0S0D0 <=1.0, Q0S0D1 306.07, Q0S1D0 302.95, Q0S1D1 311.7, Q1S0D0 459.25, Q1S0D1 301.07, Q1S1D0 455.45, Q1S1D1 <=1.0 | Q1S0D0 | 2.55 | agrees |
| razor_2 ss CLK<-CLK min_pulse_width fall @0.01 | 358.9 | Q0S0D0 354.44, Q0S0D1 283.18, Q0S1D0 352.55, Q0S1D1 284.43, Q1S0D0 353.8, Q1S0D1 284.43, Q1S1D0 354.44, Q1S1D1 284.43 | Q0S0D0 | 4.46 | agrees |
| razor_2 ss D<-CLK setup_rising rise @0.01/0.01 | 64.45 | Q0S0 61.32, Q0S1 57.56, Q1S0 52.56, Q1S1 52.56 | Q0S0 | 3.13 | agrees |
| razor_2 ss D<-CLK setup_rising fall @0.01/0.01 | 155.1 | Q0S0 -79.38, Q0S1 -80.0, Q1S0 122.5, Q1S1 153.82 | Q1S1 | 1.27 | agrees |
| razor_2 ss D<-CLK hold_rising rise @0.01/0.01 | -41.03 | Q0S0 -56.66, Q0S1 -51.66, Q1S0 -42.28, Q1S1 -42.91 | Q1S0 | 1.25 | agrees |
| razor_2 ss D<-CLK hold_rising fall @0.01/0.01 | 101.8 | Q0S0 99.25, Q0S1 101.16, Q1S0 75.45, Q1S1 42.95 | Q0S1 | 0.64 | agrees |
| razor_2 ss D<-CLK setup_falling rise @0.01/0.01 | 143.2 | Q0S0 134.35, Q0S1 92.48, Q1S0 94.98, Q1S1 120.6 | Q0S0 | 8.85 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| razor_2 ss D<-CLK setup_falling fall @0.01/0.01 | 287.7 | Q0S0 258.22, Q0S1 210.1, Q1S0 283.88, Q1S1 246.35 | Q1S0 | 3.83 | agrees |
| razor_2 ss D<-CLK hold_falling rise @0.01/0.01 | 127.4 | Q0S0 97.3, Q0S1 119.8, Q1S0 112.92, Q1S1 124.21 | Q1S1 | 3.19 | agrees |
| razor_2 ss D<-CLK hold_falling fall @0.01/0.01 | -141.2 | Q0S0 -143.11, Q0S1 -146.93, Q1S0 -143.11, Q1S1 -143.75 | Q0S0 | 1.91 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width rise @0.01 | 438.8 | Q0S0D0 <=1.0, Q0S0D1 263.7, Q0S1D0 249.32, Q0S1D1 271.2, Q1S0D0 434.34, Q1S0D1 245.57, Q1S1D0 438.16, Q1S1D1 <=1.0 | Q1S1D0 | 0.64 | agrees |
| razor_4 ss CLK<-CLK min_pulse_width fall @0.01 | 364.1 | Q0S0D0 361.55, Q0S0D1 324.0, Q0S1D0 359.0, Q0S1D1 325.25, Q1S0D0 359.0, Q1S0D1 325.25, Q1S1D0 361.55, Q1S1D1 325.25 | Q0S0D0 | 2.55 | agrees |
| razor_4 ss D<-CLK setup_rising rise @0.01/0.01 | 101.5 | Q0S0 98.95, Q0S1 97.04, Q1S0 88.9, Q1S1 88.9 | Q0S0 | 2.55 | agrees |
| razor_4 ss D<-CLK setup_rising fall @0.01/0.01 | 215.6 | Q0S0 -5.12, Q0S1 -2.62, Q1S0 188.0, Q1S1 212.41 | Q1S1 | 3.19 | agrees |
| razor_4 ss D<-CLK hold_rising rise @0.01/0.01 | -73.12 | Q0S0 -92.51, Q0S1 -88.13, Q1S0 -75.62, Q1S1 -76.25 | Q1S0 | 2.5 | agrees |
| razor_4 ss D<-CLK hold_rising fall @0.01/0.01 | 24.85 | Q0S0 26.72!, Q0S1 24.85, Q1S0 1.09, Q1S1 -27.66 | Q0S0 | -1.87 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 ss D<-CLK setup_falling rise @0.01/0.01 | 129.0 | Q0S0 129.62!, Q0S1 88.28, Q1S0 90.15, Q1S1 110.15 | Q0S0 | -0.62 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 ss D<-CLK setup_falling fall @0.01/0.01 | 296.8 | Q0S0 271.7, Q0S1 231.7, Q1S0 296.8, Q1S1 249.82 | Q1S0 | 0.0 | agrees |
| razor_4 ss D<-CLK hold_falling rise @0.01/0.01 | 85.74 | Q0S0 56.98, Q0S1 78.85, Q1S0 72.61, Q1S1 81.98 | Q1S1 | 3.76 | agrees |
| razor_4 ss D<-CLK hold_falling fall @0.01/0.01 | -160.0 | Q0S0 -160.64, Q0S1 -164.46, Q1S0 -162.55, Q1S1 -160.64 | Q0S0 | 0.64 | agrees |
| errlatch_1 ss CLR_B<-CLR_B min_pulse_width fall @0.01 | 155.7 | ERR1 153.79 | ERR1 | 1.91 | agrees |
| errlatch_1 ss CLR_B<-E recovery_falling rise @0.01/0.01 | 203.8 | ERR0 199.98, ERR1 199.98 | ERR0 | 3.82 | agrees |
| errlatch_1 ss CLR_B<-E removal_falling rise @0.01/0.01 | -145.3 | ERR0 -145.94, ERR1 -145.94 | ERR0 | 0.64 | agrees |
| errlatch_1 ss E<-E min_pulse_width rise @0.01 | 191.2 | ERR0 188.65 | ERR0 | 2.55 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width rise @0.01 | 139.3 | Q0S0D0 <=1.0, Q0S0D1 96.07, Q0S1D0 104.2, Q0S1D1 107.33, Q1S0D0 135.48, Q1S0D1 100.45, Q1S1D0 134.84, Q1S1D1 <=1.0 | Q1S0D0 | 3.82 | agrees |
| razor_1 ff CLK<-CLK min_pulse_width fall @0.01 | 141.4 | Q0S0D0 136.94, Q0S0D1 101.3, Q0S1D0 135.67, Q0S1D1 101.92, Q1S0D0 136.94, Q1S0D1 101.92, Q1S1D0 136.94, Q1S1D1 101.92 | Q0S0D0 | 4.46 | agrees |
| razor_1 ff D<-CLK setup_rising rise @0.01/0.01 | 12.73 | Q0S0 10.22, Q0S1 8.35, Q1S0 7.72, Q1S1 7.72 | Q0S0 | 2.51 | agrees |
| razor_1 ff D<-CLK setup_rising fall @0.01/0.01 | 57.58 | Q0S0 -28.68, Q0S1 -28.05, Q1S0 46.32, Q1S1 55.07 | Q1S1 | 2.51 | agrees |
| razor_1 ff D<-CLK hold_rising rise @0.01/0.01 | -1.15 | Q0S0 -9.28, Q0S1 -6.78, Q1S0 -4.28, Q1S1 -4.28 | Q1S0 | 3.13 | agrees |
| razor_1 ff D<-CLK hold_rising fall @0.01/0.01 | 34.57 | Q0S0 33.94, Q0S1 33.32, Q1S0 28.31, Q1S1 14.56 | Q0S0 | 0.63 | agrees |
| razor_1 ff D<-CLK setup_falling rise @0.01/0.01 | 33.61 | Q0S0 31.11, Q0S1 20.48, Q1S0 21.73, Q1S1 27.35 | Q0S0 | 2.51 | agrees |
| razor_1 ff D<-CLK setup_falling fall @0.01/0.01 | 79.31 | Q0S0 66.17, Q0S1 53.67, Q1S0 75.55, Q1S1 64.3 | Q1S0 | 3.76 | agrees |
| razor_1 ff D<-CLK hold_falling rise @0.01/0.01 | 68.07 | Q0S0 57.44, Q0S1 64.31, Q1S0 62.43, Q1S1 65.56 | Q1S1 | 2.51 | agrees |
| razor_1 ff D<-CLK hold_falling fall @0.01/0.01 | -43.62 | Q0S0 -46.75, Q0S1 -48.0, Q1S0 -46.75, Q1S1 -46.12 | Q1S1 | 2.51 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width rise @0.01 | 160.7 | Q0S0D0 <=1.0, Q0S0D1 99.97, Q0S1D0 108.73, Q0S1D1 118.1, Q1S0D0 157.51, Q1S0D1 106.22, Q1S1D0 157.51, Q1S1D1 <=1.0 | Q1S0D0 | 3.19 | agrees |
| razor_2 ff CLK<-CLK min_pulse_width fall @0.01 | 141.6 | Q0S0D0 138.41, Q0S0D1 105.25, Q0S1D0 137.78, Q0S1D1 105.25, Q1S0D0 138.41, Q1S0D1 105.25, Q1S1D0 138.41, Q1S1D1 105.25 | Q0S0D0 | 3.19 | agrees |
| razor_2 ff D<-CLK setup_rising rise @0.01/0.01 | 12.73 | Q0S0 8.97, Q0S1 7.72, Q1S0 6.47, Q1S1 7.09 | Q0S0 | 3.76 | agrees |
| razor_2 ff D<-CLK setup_rising fall @0.01/0.01 | 58.17 | Q0S0 -31.21, Q0S1 -30.59, Q1S0 46.28, Q1S1 56.29 | Q1S1 | 1.88 | agrees |
| razor_2 ff D<-CLK hold_rising rise @0.01/0.01 | -1.36 | Q0S0 -8.23, Q0S1 -6.36, Q1S0 -3.23, Q1S1 -3.86 | Q1S0 | 1.88 | agrees |
| razor_2 ff D<-CLK hold_rising fall @0.01/0.01 | 37.07 | Q0S0 36.44, Q0S1 35.82, Q1S0 30.18, Q1S1 16.44 | Q0S0 | 0.63 | agrees |
| razor_2 ff D<-CLK setup_falling rise @0.01/0.01 | 31.11 | Q0S0 26.73, Q0S1 16.1, Q1S0 17.35, Q1S1 22.97 | Q0S0 | 4.38 | agrees |
| razor_2 ff D<-CLK setup_falling fall @0.01/0.01 | 85.19 | Q0S0 72.05, Q0S1 57.05, Q1S0 80.81, Q1S1 68.93 | Q1S0 | 4.38 | agrees |
| razor_2 ff D<-CLK hold_falling rise @0.01/0.01 | 73.07 | Q0S0 61.19, Q0S1 68.06, Q1S0 66.18, Q1S1 69.31 | Q1S1 | 3.76 | agrees |
| razor_2 ff D<-CLK hold_falling fall @0.01/0.01 | -44.5 | Q0S0 -45.75, Q0S1 -47.63, Q1S0 -45.75, Q1S1 -45.75 | Q0S0 | 1.25 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width rise @0.01 | 154.6 | Q0S0D0 <=1.0, Q0S0D1 81.38, Q0S1D0 78.88, Q0S1D1 85.12, Q1S0D0 150.14, Q1S0D1 82.62, Q1S1D0 151.41, Q1S1D1 <=1.0 | Q1S1D0 | 3.19 | agrees |
| razor_4 ff CLK<-CLK min_pulse_width fall @0.01 | 137.0 | Q0S0D0 134.45, Q0S0D1 119.4, Q0S1D0 133.81, Q0S1D1 120.03, Q1S0D0 134.45, Q1S0D1 120.03, Q1S1D0 134.45, Q1S1D1 120.03 | Q0S0D0 | 2.55 | agrees |
| razor_4 ff D<-CLK setup_rising rise @0.01/0.01 | 26.22 | Q0S0 23.71, Q0S1 22.46, Q1S0 21.21, Q1S1 21.21 | Q0S0 | 2.51 | agrees |
| razor_4 ff D<-CLK setup_rising fall @0.01/0.01 | 76.48 | Q0S0 -6.66, Q0S1 -4.16, Q1S0 65.84, Q1S1 74.6 | Q1S1 | 1.88 | agrees |
| razor_4 ff D<-CLK hold_rising rise @0.01/0.01 | -15.27 | Q0S0 -22.16, Q0S1 -20.91, Q1S0 -17.77, Q1S1 -17.77 | Q1S0 | 2.5 | agrees |
| razor_4 ff D<-CLK hold_rising fall @0.01/0.01 | 13.22 | Q0S0 11.97, Q0S1 9.46, Q1S0 5.08, Q1S1 -6.79 | Q0S0 | 1.25 | agrees |
| razor_4 ff D<-CLK setup_falling rise @0.01/0.01 | 23.91 | Q0S0 22.66, Q0S1 11.4, Q1S0 12.65, Q1S1 17.65 | Q0S0 | 1.25 | agrees |
| razor_4 ff D<-CLK setup_falling fall @0.01/0.01 | 91.81 | Q0S0 81.8, Q0S1 66.8, Q1S0 89.93, Q1S1 76.8 | Q1S0 | 1.88 | agrees |
| razor_4 ff D<-CLK hold_falling rise @0.01/0.01 | 55.13 | Q0S0 45.74, Q0S1 52.0, Q1S0 50.12, Q1S1 52.62 | Q1S1 | 2.51 | agrees |
| razor_4 ff D<-CLK hold_falling fall @0.01/0.01 | -46.56 | Q0S0 -50.94, Q0S1 -52.82, Q1S0 -50.94, Q1S1 -50.32 | Q1S1 | 3.76 | agrees |
| errlatch_1 ff CLR_B<-CLR_B min_pulse_width fall @0.01 | 67.24 | ERR1 64.11 | ERR1 | 3.13 | agrees |
| errlatch_1 ff CLR_B<-E recovery_falling rise @0.01/0.01 | 64.51 | ERR0 59.5, ERR1 59.5 | ERR0 | 5.01 | DISAGREES: pessimistic: every state passes at L - 5.01 ps |
| errlatch_1 ff CLR_B<-E removal_falling rise @0.01/0.01 | -41.31 | ERR0 -45.07, ERR1 -45.07 | ERR0 | 3.76 | agrees |
| errlatch_1 ff E<-E min_pulse_width rise @0.01 | 55.94 | ERR0 54.06 | ERR0 | 1.88 | agrees |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
