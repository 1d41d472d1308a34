# The independent constraint bench (issue 31)

`python tests/cbench.py --cells kanaryflop__razor_1 kanaryflop__razor_2 kanaryflop__razor_4 kanaryflop__errlatch_1 --corners tt --points all --jobs 7 --out reports/constraint_bench_tt_all` at commit 78d7534; 2026-12-18 03:49.
Liberty judged: tt: lib/kanaryflop__tt_025C_1v80.lib sha256 714fe0ffa9f7 (as committed).
258 entries, 19 disagree; 8156 simulations, 18188 s of ngspice (2.23 s each), 2736 s wall on 7 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 5 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| razor_1 tt CLK<-CLK min_pulse_width rise @0.01 | 216.2 | Q0S0D0 <=1.0, Q0S0D1 150.47, Q0S1D0 160.47, Q0S1D1 162.35, Q1S0D0 210.47, Q1S0D1 154.22, Q1S1D0 212.38, Q1S1D1 <=1.0 | Q1S1D0 | 3.82 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width rise @0.5 | 380.3 | Q0S0D0 <=1.0, Q0S0D1 332.7, Q0S1D0 347.7, Q0S1D1 345.2, Q1S0D0 378.39, Q1S0D1 343.32, Q1S1D0 375.84, Q1S1D1 <=1.0 | Q1S0D0 | 1.91 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width rise @1.5 | 557.7 | Q0S0D0 <=1.0, Q0S0D1 484.47, Q0S1D0 505.1, Q0S1D1 498.22, Q1S0D0 554.51, Q1S0D1 503.85, Q1S1D0 549.48, Q1S1D1 <=1.0 | Q1S0D0 | 3.19 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width fall @0.01 | 204.2 | Q0S0D0 201.65, Q0S0D1 154.72, Q0S1D0 200.38, Q0S1D1 155.35, Q1S0D0 200.38, Q1S0D1 155.35, Q1S1D0 201.65, Q1S1D1 155.35 | Q0S0D0 | 2.55 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width fall @0.5 | 405.4 | Q0S0D0 404.12, Q0S0D1 380.93, Q0S1D0 402.21, Q0S1D1 382.18, Q1S0D0 402.85, Q1S0D1 382.18, Q1S1D0 404.12, Q1S1D1 382.8 | Q0S0D0 | 1.27 | agrees |
| razor_1 tt CLK<-CLK min_pulse_width fall @1.5 | 611.2 | Q0S0D0 608.65, Q0S0D1 579.85, Q0S1D0 606.1, Q0S1D1 582.98, Q1S0D0 606.74, Q1S0D1 582.98, Q1S1D0 608.65, Q1S1D1 582.98 | Q0S0D0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.01/0.01 | 24.95 | Q0S0 23.07, Q0S1 20.57, Q1S0 18.69, Q1S1 18.69 | Q0S0 | 1.88 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.01/0.5 | 112.5 | Q0S0 109.95, Q0S1 107.4, Q1S0 104.28, Q1S1 104.28 | Q0S0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.01/1.5 | 180.9 | Q0S0 175.8, Q0S1 177.08, Q1S0 170.8, Q1S1 170.8 | Q0S1 | 3.82 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.5/0.01 | -65.67 | Q0S0 -68.8, Q0S1 -75.68, Q1S0 -77.55, Q1S1 -76.3 | Q0S0 | 3.13 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.5/0.5 | 9.32 | Q0S0 5.57, Q0S1 -1.3, Q1S0 -3.8, Q1S1 -3.18 | Q0S0 | 3.75 | agrees |
| razor_1 tt D<-CLK setup_rising rise @0.5/1.5 | 70.27 | Q0S0 67.14, Q0S1 63.38, Q1S0 59.63, Q1S1 60.89 | Q0S0 | 3.13 | agrees |
| razor_1 tt D<-CLK setup_rising rise @1.5/0.01 | -130.0 | Q0S0 -133.82, Q0S1 -145.72, Q1S0 -148.85, Q1S1 -145.72 | Q0S0 | 3.82 | agrees |
| razor_1 tt D<-CLK setup_rising rise @1.5/0.5 | -62.55 | Q0S0 -65.06, Q0S1 -76.94, Q1S0 -80.06, Q1S1 -77.56 | Q0S0 | 2.51 | agrees |
| razor_1 tt D<-CLK setup_rising rise @1.5/1.5 | 0.89 | Q0S0 -2.86, Q0S1 -11.61, Q1S0 -15.36, Q1S1 -12.24 | Q0S0 | 3.75 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.01/0.01 | 89.74 | Q0S0 -41.52, Q0S1 -41.52, Q1S0 72.86, Q1S1 87.23 | Q1S1 | 2.51 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.01/0.5 | 227.8 | Q0S0 85.83, Q0S1 86.45, Q1S0 212.08, Q1S1 225.25 | Q1S1 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.01/1.5 | 365.0 | Q0S0 204.28, Q0S1 204.9, Q1S0 351.77, Q1S1 362.45 | Q1S1 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.5/0.01 | -73.24 | Q0S0 -190.75, Q0S1 -193.88, Q1S0 -97.62, Q1S1 -78.25 | Q1S1 | 5.01 | DISAGREES: pessimistic: every state passes at L - 5.01 ps |
| razor_1 tt D<-CLK setup_rising fall @0.5/0.5 | 65.12 | Q0S0 -68.02, Q0S1 -69.89, Q1S0 42.61, Q1S1 61.36 | Q1S1 | 3.76 | agrees |
| razor_1 tt D<-CLK setup_rising fall @0.5/1.5 | 200.2 | Q0S0 45.73, Q0S1 45.1, Q1S0 179.47, Q1S1 197.65 | Q1S1 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_rising fall @1.5/0.01 | -216.5 | Q0S0 -315.98, Q0S1 -323.48, Q1S0 -244.72, Q1S1 -222.22 | Q1S1 | 5.73 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| razor_1 tt D<-CLK setup_rising fall @1.5/0.5 | -80.24 | Q0S0 -205.88, Q0S1 -212.75, Q1S0 -109.62, Q1S1 -84.0 | Q1S1 | 3.76 | agrees |
| razor_1 tt D<-CLK setup_rising fall @1.5/1.5 | 52.77 | Q0S0 -100.36, Q0S1 -105.36, Q1S0 21.51, Q1S1 48.39 | Q1S1 | 4.38 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.01/0.01 | -9.97 | Q0S0 -21.22, Q0S1 -18.1, Q1S0 -13.72, Q1S1 -13.72 | Q1S0 | 3.75 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.01/0.5 | -91.66 | Q0S0 -107.3, Q0S1 -103.55, Q1S0 -94.16, Q1S1 -94.79 | Q1S0 | 2.5 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.01/1.5 | -148.1 | Q0S0 -171.33, Q0S1 -170.08, Q1S0 -151.93, Q1S1 -153.2 | Q1S0 | 3.82 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.5/0.01 | 82.97 | Q0S0 69.83, Q0S1 77.34, Q1S0 81.72, Q1S1 80.46 | Q1S0 | 1.25 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.5/0.5 | 13.78 | Q0S0 -4.36, Q0S1 3.77, Q1S0 10.65, Q1S1 9.4 | Q1S0 | 3.13 | agrees |
| razor_1 tt D<-CLK hold_rising rise @0.5/1.5 | -44.83 | Q0S0 -64.84, Q0S1 -59.84, Q1S0 -47.96, Q1S1 -49.84 | Q1S0 | 3.13 | agrees |
| razor_1 tt D<-CLK hold_rising rise @1.5/0.01 | 155.1 | Q0S0 135.0, Q0S1 146.88, Q1S0 151.91, Q1S1 148.75 | Q1S0 | 3.19 | agrees |
| razor_1 tt D<-CLK hold_rising rise @1.5/0.5 | 85.84 | Q0S0 65.83, Q0S1 78.33, Q1S0 83.96, Q1S1 81.46 | Q1S0 | 1.88 | agrees |
| razor_1 tt D<-CLK hold_rising rise @1.5/1.5 | 24.73 | Q0S0 4.09, Q0S1 13.47, Q1S0 21.6, Q1S1 18.47 | Q1S0 | 3.13 | agrees |
| razor_1 tt D<-CLK hold_rising fall @0.01/0.01 | 52.44 | Q0S0 51.19, Q0S1 51.19, Q1S0 40.55, Q1S1 21.18 | Q0S0 | 1.25 | agrees |
| razor_1 tt D<-CLK hold_rising fall @0.01/0.5 | -74.62 | Q0S0 -73.37!, Q0S1 -74.0!, Q1S0 -88.38, Q1S1 -114.0 | Q0S0 | -1.25 | DISAGREES: optimistic: fails at L in 2 state(s) |
| razor_1 tt D<-CLK hold_rising fall @0.01/1.5 | -185.0 | Q0S0 -182.5!, Q0S1 -183.12!, Q1S0 -209.47, Q1S1 -246.97 | Q0S0 | -2.5 | DISAGREES: optimistic: fails at L in 2 state(s) |
| razor_1 tt D<-CLK hold_rising fall @0.5/0.01 | 202.5 | Q0S0 195.53, Q0S1 199.31, Q1S0 193.03, Q1S1 177.4 | Q0S1 | 3.19 | agrees |
| razor_1 tt D<-CLK hold_rising fall @0.5/0.5 | 77.88 | Q0S0 76.0, Q0S1 78.51!, Q1S0 68.5, Q1S1 42.87 | Q0S1 | -0.63 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_1 tt D<-CLK hold_rising fall @0.5/1.5 | -34.18 | Q0S0 -33.55!, Q0S1 -31.68!, Q1S0 -48.56, Q1S1 -85.44 | Q0S1 | -2.5 | DISAGREES: optimistic: fails at L in 2 state(s) |
| razor_1 tt D<-CLK hold_rising fall @1.5/0.01 | 330.9 | Q0S0 318.93, Q0S1 327.07, Q1S0 323.93, Q1S1 310.8 | Q0S1 | 3.83 | agrees |
| razor_1 tt D<-CLK hold_rising fall @1.5/0.5 | 221.4 | Q0S0 210.05, Q0S1 218.21, Q1S0 211.3, Q1S1 189.43 | Q0S1 | 3.19 | agrees |
| razor_1 tt D<-CLK hold_rising fall @1.5/1.5 | 114.3 | Q0S0 107.95, Q0S1 113.66, Q1S0 103.58, Q1S1 67.95 | Q0S1 | 0.64 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.01/0.01 | 60.23 | Q0S0 57.1, Q0S1 38.34, Q1S0 39.59, Q1S1 48.97 | Q0S0 | 3.13 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.01/0.5 | 198.5 | Q0S0 194.67, Q0S1 174.03, Q1S0 175.27, Q1S1 184.65 | Q0S0 | 3.83 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.01/1.5 | 321.9 | Q0S0 319.35, Q0S1 296.18, Q1S0 296.8, Q1S1 305.55 | Q0S0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.5/0.01 | -129.1 | Q0S0 -131.65, Q0S1 -154.2, Q1S0 -151.7, Q1S1 -144.83 | Q0S0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.5/0.5 | 14.16 | Q0S0 10.4, Q0S1 -13.97, Q1S0 -11.48, Q1S1 -5.22 | Q0S0 | 3.76 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.5/1.5 | 135.7 | Q0S0 133.15, Q0S1 103.72, Q1S0 106.22, Q1S1 111.85 | Q0S0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_falling rise @1.5/0.01 | -281.8 | Q0S0 -286.26, Q0S1 -315.65, Q1S0 -312.52, Q1S1 -305.02 | Q0S0 | 4.46 | agrees |
| razor_1 tt D<-CLK setup_falling rise @1.5/0.5 | -143.5 | Q0S0 -146.05, Q0S1 -179.85, Q1S0 -176.1, Q1S1 -169.22 | Q0S0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_falling rise @1.5/1.5 | -24.11 | Q0S0 -27.24, Q0S1 -67.25, Q1S0 -63.49, Q1S1 -57.87 | Q0S0 | 3.13 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.01/0.01 | 136.4 | Q0S0 120.05, Q0S1 92.55, Q1S0 132.57, Q1S1 109.42 | Q1S0 | 3.82 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.01/0.5 | 274.9 | Q0S0 258.55, Q0S1 224.8, Q1S0 271.07, Q1S1 244.8 | Q1S0 | 3.82 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.01/1.5 | 439.9 | Q0S0 421.68, Q0S1 379.18, Q1S0 437.35, Q1S1 403.55 | Q1S0 | 2.55 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.5/0.01 | 23.32 | Q0S0 11.44, Q0S1 -4.81, Q1S0 19.56, Q1S1 5.19 | Q1S0 | 3.76 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.5/0.5 | 144.3 | Q0S0 131.7, Q0S1 107.33, Q1S0 141.11, Q1S1 121.7 | Q1S0 | 3.19 | agrees |
| razor_1 tt D<-CLK setup_falling fall @0.5/1.5 | 292.6 | Q0S0 274.38, Q0S1 236.88, Q1S0 288.14, Q1S1 259.38 | Q1S0 | 4.46 | agrees |
| razor_1 tt D<-CLK setup_falling fall @1.5/0.01 | -55.19 | Q0S0 -66.45, Q0S1 -75.83, Q1S0 -59.57, Q1S1 -71.45 | Q1S0 | 4.38 | agrees |
| razor_1 tt D<-CLK setup_falling fall @1.5/0.5 | 53.42 | Q0S0 42.16, Q0S1 29.03, Q1S0 50.91, Q1S1 34.66 | Q1S0 | 2.51 | agrees |
| razor_1 tt D<-CLK setup_falling fall @1.5/1.5 | 189.0 | Q0S0 171.4, Q0S1 148.9, Q1S0 183.9, Q1S1 158.9 | Q1S0 | 5.1 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| razor_1 tt D<-CLK hold_falling rise @0.01/0.01 | 89.49 | Q0S0 75.11, Q0S1 85.73, Q1S0 82.61, Q1S1 87.61 | Q1S1 | 1.88 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.01/0.5 | -38.65 | Q0S0 -63.66, Q0S1 -43.66, Q1S0 -49.29, Q1S1 -41.15 | Q1S1 | 2.51 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.01/1.5 | -138.0 | Q0S0 -180.6, Q0S1 -144.97, Q1S0 -156.22, Q1S1 -141.19 | Q1S1 | 3.19 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.5/0.01 | 259.0 | Q0S0 244.53, Q0S1 254.54, Q1S0 252.03, Q1S1 256.45 | Q1S1 | 2.55 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.5/0.5 | 137.9 | Q0S0 112.8, Q0S1 132.8, Q1S0 127.18, Q1S1 135.35 | Q1S1 | 2.55 | agrees |
| razor_1 tt D<-CLK hold_falling rise @0.5/1.5 | 40.54 | Q0S0 -1.97, Q0S1 33.03, Q1S0 23.03, Q1S1 37.41 | Q1S1 | 3.13 | agrees |
| razor_1 tt D<-CLK hold_falling rise @1.5/0.01 | 419.9 | Q0S0 406.05, Q0S1 416.07, Q1S0 415.44, Q1S1 417.99 | Q1S1 | 1.91 | agrees |
| razor_1 tt D<-CLK hold_falling rise @1.5/0.5 | 313.8 | Q0S0 288.7, Q0S1 306.82, Q1S0 304.32, Q1S1 310.61 | Q1S1 | 3.19 | agrees |
| razor_1 tt D<-CLK hold_falling rise @1.5/1.5 | 223.9 | Q0S0 181.93, Q0S1 214.43, Q1S0 208.18, Q1S1 220.07 | Q1S1 | 3.82 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.01/0.01 | -73.16 | Q0S0 -75.66, Q0S1 -77.54, Q1S0 -76.29, Q1S1 -75.66 | Q0S0 | 2.5 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.01/0.5 | -198.1 | Q0S0 -199.38, Q0S1 -201.92, Q1S0 -200.65, Q1S1 -198.74 | Q1S1 | 0.64 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.01/1.5 | -326.5 | Q0S0 -329.05, Q0S1 -333.48, Q1S0 -330.96, Q1S1 -328.41 | Q1S1 | 1.91 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.5/0.01 | 15.66 | Q0S0 13.78, Q0S1 11.9, Q1S0 13.15, Q1S1 13.78 | Q0S0 | 1.88 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.5/0.5 | -92.29 | Q0S0 -94.8, Q0S1 -96.67, Q1S0 -95.42, Q1S1 -94.17 | Q1S1 | 1.88 | agrees |
| razor_1 tt D<-CLK hold_falling fall @0.5/1.5 | -213.2 | Q0S0 -215.11, Q0S1 -217.66, Q1S0 -216.39, Q1S1 -213.84 | Q1S1 | 0.64 | agrees |
| razor_1 tt D<-CLK hold_falling fall @1.5/0.01 | 84.88 | Q0S0 81.12, Q0S1 80.5, Q1S0 81.12, Q1S1 81.75 | Q1S1 | 3.13 | agrees |
| razor_1 tt D<-CLK hold_falling fall @1.5/0.5 | -18.07 | Q0S0 -22.45, Q0S1 -23.71, Q1S0 -22.45, Q1S1 -21.2 | Q1S1 | 3.13 | agrees |
| razor_1 tt D<-CLK hold_falling fall @1.5/1.5 | -133.9 | Q0S0 -138.36, Q0S1 -140.25, Q1S0 -139.0, Q1S1 -137.09 | Q1S1 | 3.19 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width rise @0.01 | 249.4 | Q0S0D0 <=1.0, Q0S0D1 156.18, Q0S1D0 168.67, Q0S1D1 178.05, Q1S0D0 246.21, Q1S0D1 159.3, Q1S1D0 246.85, Q1S1D1 <=1.0 | Q1S1D0 | 2.55 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width rise @0.5 | 403.6 | Q0S0D0 <=1.0, Q0S0D1 341.62, Q0S1D0 349.12, Q0S1D1 349.12, Q1S0D0 401.69, Q1S0D1 350.38, Q1S1D0 398.5, Q1S1D1 <=1.0 | Q1S0D0 | 1.91 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width rise @1.5 | 592.0 | Q0S0D0 <=1.0, Q0S0D1 498.15, Q0S1D0 515.02, Q0S1D1 511.9, Q1S0D0 589.45, Q1S0D1 515.65, Q1S1D0 583.78, Q1S1D1 <=1.0 | Q1S0D0 | 2.55 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width fall @0.01 | 206.9 | Q0S0D0 204.35, Q0S0D1 159.93, Q0S1D0 203.08, Q0S1D1 160.55, Q1S0D0 203.71, Q1S0D1 161.18, Q1S1D0 204.35, Q1S1D1 161.18 | Q0S0D0 | 2.55 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width fall @0.5 | 410.4 | Q0S0D0 408.49, Q0S0D1 389.68, Q0S1D0 406.58, Q0S1D1 390.3, Q1S0D0 408.49, Q1S0D1 391.55, Q1S1D0 408.49, Q1S1D1 391.55 | Q0S0D0 | 1.91 | agrees |
| razor_2 tt CLK<-CLK min_pulse_width fall @1.5 | 616.9 | Q0S0D0 614.99, Q0S0D1 594.3, Q0S1D0 612.44, Q0S1D1 595.55, Q1S0D0 614.35, Q1S0D1 597.42, Q1S1D0 614.35, Q1S1D1 598.05 | Q0S0D0 | 1.91 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.01/0.01 | 25.39 | Q0S0 22.26, Q0S1 19.76, Q1S0 17.88, Q1S1 17.88 | Q0S0 | 3.13 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.01/0.5 | 112.9 | Q0S0 109.08, Q0S1 107.18, Q1S0 103.42, Q1S1 104.05 | Q0S0 | 3.82 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.01/1.5 | 178.9 | Q0S0 176.35, Q0S1 176.99, Q1S0 170.67, Q1S1 171.3 | Q0S1 | 1.91 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.5/0.01 | -67.73 | Q0S0 -72.11, Q0S1 -78.99, Q1S0 -80.87, Q1S1 -79.62 | Q0S0 | 4.38 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.5/0.5 | 7.26 | Q0S0 2.89, Q0S1 -4.61, Q1S0 -7.11, Q1S1 -5.86 | Q0S0 | 4.38 | agrees |
| razor_2 tt D<-CLK setup_rising rise @0.5/1.5 | 68.21 | Q0S0 64.45, Q0S1 61.32, Q1S0 57.58, Q1S1 58.83 | Q0S0 | 3.76 | agrees |
| razor_2 tt D<-CLK setup_rising rise @1.5/0.01 | -137.1 | Q0S0 -140.92, Q0S1 -152.2, Q1S0 -155.32, Q1S1 -152.82 | Q0S0 | 3.82 | agrees |
| razor_2 tt D<-CLK setup_rising rise @1.5/0.5 | -66.67 | Q0S0 -71.68, Q0S1 -83.56, Q1S0 -86.06, Q1S1 -83.56 | Q0S0 | 5.01 | DISAGREES: pessimistic: every state passes at L - 5.01 ps |
| razor_2 tt D<-CLK setup_rising rise @1.5/1.5 | -6.17 | Q0S0 -8.67, Q0S1 -17.42, Q1S0 -20.55, Q1S1 -18.05 | Q0S0 | 2.5 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.01/0.01 | 92.68 | Q0S0 -45.46, Q0S1 -44.83, Q1S0 72.67, Q1S1 88.3 | Q1S1 | 4.38 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.01/0.5 | 230.8 | Q0S0 82.57, Q0S1 83.2, Q1S0 211.95, Q1S1 226.34 | Q1S1 | 4.46 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.01/1.5 | 367.9 | Q0S0 200.92, Q0S1 201.55, Q1S0 352.8, Q1S1 365.35 | Q1S1 | 2.55 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.5/0.01 | -77.36 | Q0S0 -196.75, Q0S1 -199.25, Q1S0 -101.75, Q1S1 -81.12 | Q1S1 | 3.76 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.5/0.5 | 63.06 | Q0S0 -73.83, Q0S1 -75.7, Q1S0 39.3, Q1S1 59.3 | Q1S1 | 3.76 | agrees |
| razor_2 tt D<-CLK setup_rising fall @0.5/1.5 | 199.5 | Q0S0 40.02, Q0S1 39.4, Q1S0 177.52, Q1S1 197.59 | Q1S1 | 1.91 | agrees |
| razor_2 tt D<-CLK setup_rising fall @1.5/0.01 | -226.0 | Q0S0 -326.1, Q0S1 -332.98, Q1S0 -254.22, Q1S1 -229.82 | Q1S1 | 3.82 | agrees |
| razor_2 tt D<-CLK setup_rising fall @1.5/0.5 | -87.3 | Q0S0 -215.43, Q0S1 -222.31, Q1S0 -119.19, Q1S1 -91.06 | Q1S1 | 3.76 | agrees |
| razor_2 tt D<-CLK setup_rising fall @1.5/1.5 | 45.71 | Q0S0 -109.92, Q0S1 -114.92, Q1S0 12.57, Q1S1 43.2 | Q1S1 | 2.51 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.01/0.01 | -11.29 | Q0S0 -20.05, Q0S1 -16.93, Q1S0 -12.54, Q1S1 -13.17 | Q1S0 | 1.25 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.01/0.5 | -91.22 | Q0S0 -106.23, Q0S1 -103.11, Q1S0 -93.73, Q1S1 -94.35 | Q1S0 | 2.51 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.01/1.5 | -150.1 | Q0S0 -171.45, Q0S1 -170.2, Q1S0 -152.01, Q1S1 -153.29 | Q1S0 | 1.91 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.5/0.01 | 87.97 | Q0S0 73.58, Q0S1 80.46, Q1S0 85.47, Q1S1 84.21 | Q1S0 | 2.51 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.5/0.5 | 16.28 | Q0S0 -0.6, Q0S1 6.9, Q1S0 13.78, Q1S1 12.52 | Q1S0 | 2.5 | agrees |
| razor_2 tt D<-CLK hold_rising rise @0.5/1.5 | -42.86 | Q0S0 -62.25, Q0S1 -57.87, Q1S0 -45.99, Q1S1 -47.87 | Q1S0 | 3.13 | agrees |
| razor_2 tt D<-CLK hold_rising rise @1.5/0.01 | 160.1 | Q0S0 141.88, Q0S1 153.75, Q1S0 158.19, Q1S1 155.64 | Q1S0 | 1.91 | agrees |
| razor_2 tt D<-CLK hold_rising rise @1.5/0.5 | 93.34 | Q0S0 72.71, Q0S1 84.58, Q1S0 90.21, Q1S1 87.7 | Q1S0 | 3.13 | agrees |
| razor_2 tt D<-CLK hold_rising rise @1.5/1.5 | 29.73 | Q0S0 10.35, Q0S1 19.1, Q1S0 26.6, Q1S1 24.09 | Q1S0 | 3.13 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.01/0.01 | 57.44 | Q0S0 54.93, Q0S1 54.93, Q1S0 43.68, Q1S1 23.68 | Q0S0 | 2.51 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.01/0.5 | -69.18 | Q0S0 -69.18, Q0S1 -69.81, Q1S0 -86.69, Q1S1 -111.69 | Q0S0 | 0.0 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.01/1.5 | -179.5 | Q0S0 -178.88!, Q0S1 -179.5, Q1S0 -208.97, Q1S1 -245.85 | Q0S0 | -0.62 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_2 tt D<-CLK hold_rising fall @0.5/0.01 | 208.2 | Q0S0 201.85, Q0S1 205.01, Q1S0 197.48, Q1S1 182.47 | Q0S1 | 3.19 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.5/0.5 | 85.38 | Q0S0 82.25, Q0S1 84.13, Q1S0 72.25, Q1S1 47.25 | Q0S1 | 1.25 | agrees |
| razor_2 tt D<-CLK hold_rising fall @0.5/1.5 | -26.24 | Q0S0 -27.49, Q0S1 -26.24, Q1S0 -45.62, Q1S1 -81.88 | Q0S1 | 0.0 | agrees |
| razor_2 tt D<-CLK hold_rising fall @1.5/0.01 | 338.4 | Q0S0 328.93, Q0S1 336.49, Q1S0 332.05, Q1S1 318.93 | Q0S1 | 1.91 | agrees |
| razor_2 tt D<-CLK hold_rising fall @1.5/0.5 | 228.9 | Q0S0 220.05, Q0S1 227.62, Q1S0 219.43, Q1S1 197.55 | Q0S1 | 1.27 | agrees |
| razor_2 tt D<-CLK hold_rising fall @1.5/1.5 | 121.8 | Q0S0 117.97, Q0S1 123.05!, Q1S0 110.45, Q1S1 75.45 | Q0S1 | -1.25 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_2 tt D<-CLK setup_falling rise @0.01/0.01 | 51.27 | Q0S0 50.02, Q0S1 32.51, Q1S0 31.88, Q1S1 41.26 | Q0S0 | 1.25 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.01/0.5 | 189.6 | Q0S0 187.69, Q0S1 169.5, Q1S0 167.62, Q1S1 177.0 | Q0S0 | 1.91 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.01/1.5 | 315.4 | Q0S0 312.85, Q0S1 292.8, Q1S0 289.05, Q1S1 297.8 | Q0S0 | 2.55 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.5/0.01 | -142.3 | Q0S0 -144.21, Q0S1 -163.03, Q1S0 -163.65, Q1S1 -157.4 | Q0S0 | 1.91 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.5/0.5 | 0.19 | Q0S0 -1.06, Q0S1 -21.68, Q1S0 -23.56, Q1S1 -17.31 | Q0S0 | 1.25 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.5/1.5 | 126.8 | Q0S0 122.34, Q0S1 97.95, Q1S0 94.83, Q1S1 99.83 | Q0S0 | 4.46 | agrees |
| razor_2 tt D<-CLK setup_falling rise @1.5/0.01 | -305.8 | Q0S0 -308.99, Q0S1 -333.4, Q1S0 -334.65, Q1S1 -328.4 | Q0S0 | 3.19 | agrees |
| razor_2 tt D<-CLK setup_falling rise @1.5/0.5 | -165.0 | Q0S0 -168.19, Q0S1 -196.35, Q1S0 -198.85, Q1S1 -193.22 | Q0S0 | 3.19 | agrees |
| razor_2 tt D<-CLK setup_falling rise @1.5/1.5 | -45.58 | Q0S0 -48.09, Q0S1 -81.21, Q1S0 -84.97, Q1S1 -80.59 | Q0S0 | 2.51 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.01/0.01 | 143.0 | Q0S0 126.65, Q0S1 100.4, Q1S0 139.17, Q1S1 114.78 | Q1S0 | 3.82 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.01/0.5 | 280.3 | Q0S0 265.2, Q0S1 235.83, Q1S0 278.39, Q1S1 251.45 | Q1S0 | 1.91 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.01/1.5 | 448.5 | Q0S0 431.52, Q0S1 395.27, Q1S0 447.22, Q1S1 413.4 | Q1S0 | 1.28 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.5/0.01 | 24.95 | Q0S0 14.31, Q0S1 -3.81, Q1S0 22.45, Q1S1 6.81 | Q1S0 | 2.51 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.5/0.5 | 149.3 | Q0S0 135.45, Q0S1 111.7, Q1S0 145.47, Q1S1 125.45 | Q1S0 | 3.82 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.5/1.5 | 297.1 | Q0S0 281.38, Q0S1 247.62, Q1S0 295.19, Q1S1 265.75 | Q1S0 | 1.91 | agrees |
| razor_2 tt D<-CLK setup_falling fall @1.5/0.01 | -55.6 | Q0S0 -67.48, Q0S1 -79.98, Q1S0 -59.98, Q1S1 -74.36 | Q1S0 | 4.38 | agrees |
| razor_2 tt D<-CLK setup_falling fall @1.5/0.5 | 55.97 | Q0S0 42.84, Q0S1 25.96, Q1S0 51.59, Q1S1 33.46 | Q1S0 | 4.38 | agrees |
| razor_2 tt D<-CLK setup_falling fall @1.5/1.5 | 190.7 | Q0S0 174.35, Q0S1 147.47, Q1S0 186.88, Q1S1 160.6 | Q1S0 | 3.82 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.01/0.01 | 96.99 | Q0S0 80.1, Q0S1 88.86, Q1S0 88.86, Q1S1 93.23 | Q1S1 | 3.76 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.01/0.5 | -32.03 | Q0S0 -58.91, Q0S1 -42.66, Q1S0 -42.66, Q1S1 -34.54 | Q1S1 | 2.51 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.01/1.5 | -131.4 | Q0S0 -177.12, Q0S1 -148.38, Q1S0 -149.0, Q1S1 -133.95 | Q1S1 | 2.55 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.5/0.01 | 268.5 | Q0S0 251.53, Q0S1 259.65, Q1S0 260.27, Q1S1 264.68 | Q1S1 | 3.83 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.5/0.5 | 147.0 | Q0S0 119.4, Q0S1 135.03, Q1S0 135.65, Q1S1 144.45 | Q1S1 | 2.55 | agrees |
| razor_2 tt D<-CLK hold_falling rise @0.5/1.5 | 49.09 | Q0S0 4.71, Q0S1 31.58, Q1S0 32.2, Q1S1 46.59 | Q1S1 | 2.51 | agrees |
| razor_2 tt D<-CLK hold_falling rise @1.5/0.01 | 434.9 | Q0S0 419.18, Q0S1 425.43, Q1S0 428.55, Q1S1 431.71 | Q1S1 | 3.19 | agrees |
| razor_2 tt D<-CLK hold_falling rise @1.5/0.5 | 326.3 | Q0S0 301.82, Q0S1 313.7, Q1S0 318.07, Q1S1 324.39 | Q1S1 | 1.91 | agrees |
| razor_2 tt D<-CLK hold_falling rise @1.5/1.5 | 238.4 | Q0S0 195.17, Q0S1 217.68, Q1S0 223.3, Q1S1 235.21 | Q1S1 | 3.19 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.01/0.01 | -71.98 | Q0S0 -74.48, Q0S1 -76.36, Q1S0 -74.48, Q1S1 -74.48 | Q0S0 | 2.5 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.01/0.5 | -196.9 | Q0S0 -198.17, Q0S1 -201.36, Q1S0 -198.81, Q1S1 -198.17 | Q0S0 | 1.27 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.01/1.5 | -325.4 | Q0S0 -327.95, Q0S1 -332.38, Q1S0 -329.22, Q1S1 -327.31 | Q1S1 | 1.91 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.5/0.01 | 19.78 | Q0S0 17.27, Q0S1 15.4, Q1S0 17.27, Q1S1 17.27 | Q0S0 | 2.51 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.5/0.5 | -90.23 | Q0S0 -91.48, Q0S1 -93.36, Q1S0 -91.48, Q1S1 -90.86 | Q1S1 | 0.63 | agrees |
| razor_2 tt D<-CLK hold_falling fall @0.5/1.5 | -209.0 | Q0S0 -211.55, Q0S1 -214.72, Q1S0 -212.19, Q1S1 -210.91 | Q1S1 | 1.91 | agrees |
| razor_2 tt D<-CLK hold_falling fall @1.5/0.01 | 89.0 | Q0S0 87.75, Q0S1 86.5, Q1S0 87.75, Q1S1 88.37 | Q1S1 | 0.63 | agrees |
| razor_2 tt D<-CLK hold_falling fall @1.5/0.5 | -13.95 | Q0S0 -16.46, Q0S1 -17.71, Q1S0 -15.83, Q1S1 -15.2 | Q1S1 | 1.25 | agrees |
| razor_2 tt D<-CLK hold_falling fall @1.5/1.5 | -129.8 | Q0S0 -132.35, Q0S1 -134.9, Q1S0 -132.35, Q1S1 -131.07 | Q1S1 | 1.27 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width rise @0.01 | 240.6 | Q0S0D0 <=1.0, Q0S0D1 126.12, Q0S1D0 125.5, Q0S1D1 131.12, Q1S0D0 233.0, Q1S0D1 123.62, Q1S1D0 237.41, Q1S1D1 <=1.0 | Q1S1D0 | 3.19 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width rise @0.5 | 312.4 | Q0S0D0 <=1.0, Q0S0D1 249.18, Q0S1D0 255.43, Q0S1D1 254.17, Q1S0D0 308.57, Q1S0D1 254.17, Q1S1D0 307.94, Q1S1D1 <=1.0 | Q1S0D0 | 3.83 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width rise @1.5 | 398.4 | Q0S0D0 <=1.0, Q0S0D1 306.43, Q0S1D0 317.05, Q0S1D1 317.05, Q1S0D0 397.12, Q1S0D1 318.93, Q1S1D0 394.57, Q1S1D1 <=1.0 | Q1S0D0 | 1.27 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width fall @0.01 | 208.6 | Q0S0D0 204.78, Q0S0D1 182.88, Q0S1D0 203.5, Q0S1D1 183.5, Q1S0D0 203.5, Q1S0D1 183.5, Q1S1D0 204.78, Q1S1D1 183.5 | Q0S0D0 | 3.82 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width fall @0.5 | 423.3 | Q0S0D0 409.45, Q0S0D1 420.11, Q0S1D0 407.58, Q0S1D1 421.39, Q1S0D0 408.2, Q1S0D1 422.02, Q1S1D0 409.45, Q1S1D1 422.02 | Q1S0D1 | 1.28 | agrees |
| razor_4 tt CLK<-CLK min_pulse_width fall @1.5 | 689.5 | Q0S0D0 658.77, Q0S0D1 685.04, Q0S1D0 655.65, Q0S1D1 686.31, Q1S0D0 656.28, Q1S0D1 687.59, Q1S1D0 658.15, Q1S1D1 687.59 | Q1S0D1 | 1.91 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.01/0.01 | 45.75 | Q0S0 43.24, Q0S1 41.99, Q1S0 38.86, Q1S1 38.86 | Q0S0 | 2.51 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.01/0.5 | 142.6 | Q0S0 140.05, Q0S1 138.78, Q1S0 133.75, Q1S1 134.38 | Q0S0 | 2.55 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.01/1.5 | 221.6 | Q0S0 217.14, Q0S1 219.05, Q1S0 210.25, Q1S1 210.88 | Q0S1 | 2.55 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.5/0.01 | -10.03 | Q0S0 -13.79, Q0S1 -19.42, Q1S0 -21.91, Q1S1 -20.66 | Q0S0 | 3.76 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.5/0.5 | 69.97 | Q0S0 66.84, Q0S1 61.84, Q1S0 58.71, Q1S1 59.34 | Q0S0 | 3.13 | agrees |
| razor_4 tt D<-CLK setup_rising rise @0.5/1.5 | 138.5 | Q0S0 136.59, Q0S1 134.67, Q1S0 129.65, Q1S1 130.28 | Q0S0 | 1.91 | agrees |
| razor_4 tt D<-CLK setup_rising rise @1.5/0.01 | -19.6 | Q0S0 -22.11, Q0S1 -30.86, Q1S0 -33.98, Q1S1 -32.11 | Q0S0 | 2.51 | agrees |
| razor_4 tt D<-CLK setup_rising rise @1.5/0.5 | 55.98 | Q0S0 52.22, Q0S1 43.47, Q1S0 39.72, Q1S1 41.59 | Q0S0 | 3.76 | agrees |
| razor_4 tt D<-CLK setup_rising rise @1.5/1.5 | 124.4 | Q0S0 120.58, Q0S1 114.3, Q1S0 110.55, Q1S1 112.42 | Q0S0 | 3.82 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.01/0.01 | 122.3 | Q0S0 -4.68, Q0S1 -2.17, Q1S0 105.33, Q1S1 118.47 | Q1S1 | 3.83 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.01/0.5 | 263.1 | Q0S0 122.38, Q0S1 125.5, Q1S0 247.38, Q1S1 259.27 | Q1S1 | 3.83 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.01/1.5 | 405.4 | Q0S0 244.68, Q0S1 247.18, Q1S0 390.93, Q1S1 401.57 | Q1S1 | 3.82 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.5/0.01 | -4.01 | Q0S0 -128.39, Q0S1 -129.01, Q1S0 -26.51, Q1S1 -7.76 | Q1S1 | 3.75 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.5/0.5 | 136.5 | Q0S0 -1.1, Q0S1 -0.47, Q1S0 115.78, Q1S1 133.95 | Q1S1 | 2.55 | agrees |
| razor_4 tt D<-CLK setup_rising fall @0.5/1.5 | 279.0 | Q0S0 116.4, Q0S1 117.65, Q1S0 258.27, Q1S1 275.18 | Q1S1 | 3.83 | agrees |
| razor_4 tt D<-CLK setup_rising fall @1.5/0.01 | -81.26 | Q0S0 -200.64, Q0S1 -205.02, Q1S0 -106.9, Q1S1 -83.14 | Q1S1 | 1.88 | agrees |
| razor_4 tt D<-CLK setup_rising fall @1.5/0.5 | 60.71 | Q0S0 -84.3, Q0S1 -87.42, Q1S0 33.83, Q1S1 58.83 | Q1S1 | 1.88 | agrees |
| razor_4 tt D<-CLK setup_rising fall @1.5/1.5 | 199.2 | Q0S0 26.6, Q0S1 25.35, Q1S0 170.35, Q1S1 196.65 | Q1S1 | 2.55 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.01/0.01 | -29.24 | Q0S0 -40.5, Q0S1 -38.62, Q1S0 -33.0, Q1S1 -33.0 | Q1S0 | 3.76 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.01/0.5 | -120.0 | Q0S0 -136.35, Q0S1 -133.85, Q1S0 -123.19, Q1S1 -123.19 | Q1S0 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.01/1.5 | -185.8 | Q0S0 -210.9, Q0S1 -210.27, Q1S0 -188.99, Q1S1 -190.26 | Q1S0 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.5/0.01 | 29.83 | Q0S0 16.07, Q0S1 21.7, Q1S0 26.7, Q1S1 26.07 | Q1S0 | 3.13 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.5/0.5 | -49.36 | Q0S0 -64.99, Q0S1 -58.74, Q1S0 -50.61, Q1S1 -51.87 | Q1S0 | 1.25 | agrees |
| razor_4 tt D<-CLK hold_rising rise @0.5/1.5 | -112.9 | Q0S0 -133.0, Q0S1 -129.88, Q1S0 -115.45, Q1S1 -117.36 | Q1S0 | 2.55 | agrees |
| razor_4 tt D<-CLK hold_rising rise @1.5/0.01 | 39.59 | Q0S0 23.33, Q0S1 32.7, Q1S0 38.34, Q1S1 35.83 | Q1S0 | 1.25 | agrees |
| razor_4 tt D<-CLK hold_rising rise @1.5/0.5 | -33.43 | Q0S0 -50.94, Q0S1 -40.94, Q1S0 -34.68, Q1S1 -36.56 | Q1S0 | 1.25 | agrees |
| razor_4 tt D<-CLK hold_rising rise @1.5/1.5 | -100.1 | Q0S0 -118.33, Q0S1 -111.45, Q1S0 -101.38, Q1S1 -103.92 | Q1S0 | 1.28 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.01/0.01 | 14.83 | Q0S0 14.83, Q0S1 12.32, Q1S0 2.32, Q1S1 -14.55 | Q0S0 | 0.0 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.01/0.5 | -107.4 | Q0S0 -108.04, Q0S1 -110.59, Q1S0 -126.87, Q1S1 -151.88 | Q0S0 | 0.64 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.01/1.5 | -221.5 | Q0S0 -220.25!, Q0S1 -222.14, Q1S0 -252.85, Q1S1 -288.47 | Q0S0 | -1.25 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 tt D<-CLK hold_rising fall @0.5/0.01 | 138.0 | Q0S0 135.45, Q0S1 136.09, Q1S0 128.53, Q1S1 112.28 | Q0S1 | 1.91 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.5/0.5 | 10.87 | Q0S0 10.87, Q0S1 10.87, Q1S0 -1.02, Q1S1 -26.02 | Q0S0 | 0.0 | agrees |
| razor_4 tt D<-CLK hold_rising fall @0.5/1.5 | -100.7 | Q0S0 -100.7, Q0S1 -101.34, Q1S0 -122.05, Q1S1 -157.68 | Q0S0 | 0.0 | agrees |
| razor_4 tt D<-CLK hold_rising fall @1.5/0.01 | 213.0 | Q0S0 204.78, Q0S1 209.81, Q1S0 204.78, Q1S1 191.65 | Q0S1 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_rising fall @1.5/0.5 | 96.11 | Q0S0 91.73, Q0S1 95.48, Q1S0 85.47, Q1S1 62.98 | Q0S1 | 0.63 | agrees |
| razor_4 tt D<-CLK hold_rising fall @1.5/1.5 | -13.92 | Q0S0 -14.55, Q0S1 -12.67!, Q1S0 -28.3, Q1S1 -63.3 | Q0S1 | -1.25 | DISAGREES: optimistic: fails at L in 1 state(s) |
| razor_4 tt D<-CLK setup_falling rise @0.01/0.01 | 45.23 | Q0S0 43.35, Q0S1 25.84, Q1S0 25.84, Q1S1 35.22 | Q0S0 | 1.88 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.01/0.5 | 188.5 | Q0S0 187.22, Q0S1 168.4, Q1S0 167.78, Q1S1 176.52 | Q0S0 | 1.27 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.01/1.5 | 324.8 | Q0S0 320.98, Q0S1 299.7, Q1S0 298.45, Q1S1 306.57 | Q0S0 | 3.82 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.5/0.01 | -154.1 | Q0S0 -155.38, Q0S1 -174.83, Q1S0 -174.2, Q1S1 -167.95 | Q0S0 | 1.28 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.5/0.5 | -5.84 | Q0S0 -7.09, Q0S1 -27.72, Q1S0 -27.72, Q1S1 -22.72 | Q0S0 | 1.25 | agrees |
| razor_4 tt D<-CLK setup_falling rise @0.5/1.5 | 128.7 | Q0S0 126.15, Q0S1 100.47, Q1S0 99.85, Q1S1 104.22 | Q0S0 | 2.55 | agrees |
| razor_4 tt D<-CLK setup_falling rise @1.5/0.01 | -352.3 | Q0S0 -353.57, Q0S1 -374.28, Q1S0 -374.28, Q1S1 -369.9 | Q0S0 | 1.27 | agrees |
| razor_4 tt D<-CLK setup_falling rise @1.5/0.5 | -206.0 | Q0S0 -207.27, Q0S1 -232.97, Q1S0 -232.97, Q1S1 -229.23 | Q0S0 | 1.27 | agrees |
| razor_4 tt D<-CLK setup_falling rise @1.5/1.5 | -76.48 | Q0S0 -77.73, Q0S1 -109.62, Q1S0 -109.62, Q1S1 -107.74 | Q0S0 | 1.25 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.01/0.01 | 153.9 | Q0S0 138.8, Q0S1 115.67, Q1S0 151.99, Q1S1 128.18 | Q1S0 | 1.91 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.01/0.5 | 295.5 | Q0S0 281.65, Q0S1 255.4, Q1S0 294.23, Q1S1 269.15 | Q1S0 | 1.27 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.01/1.5 | 474.8 | Q0S0 457.82, Q0S1 424.7, Q1S0 474.16, Q1S1 440.95 | Q1S0 | 0.64 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.5/0.01 | 25.82 | Q0S0 14.56, Q0S1 -0.44, Q1S0 23.31, Q1S1 8.31 | Q1S0 | 2.51 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.5/0.5 | 155.2 | Q0S0 140.1, Q0S1 119.47, Q1S0 150.1, Q1S1 131.35 | Q1S0 | 5.1 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| razor_4 tt D<-CLK setup_falling fall @0.5/1.5 | 311.4 | Q0S0 294.43, Q0S1 263.18, Q1S0 308.21, Q1S1 280.68 | Q1S0 | 3.19 | agrees |
| razor_4 tt D<-CLK setup_falling fall @1.5/0.01 | -93.9 | Q0S0 -100.16, Q0S1 -103.91, Q1S0 -96.41, Q1S1 -102.66 | Q1S0 | 2.51 | agrees |
| razor_4 tt D<-CLK setup_falling fall @1.5/0.5 | 20.81 | Q0S0 10.18, Q0S1 5.8, Q1S0 16.43, Q1S1 7.05 | Q1S0 | 4.38 | agrees |
| razor_4 tt D<-CLK setup_falling fall @1.5/1.5 | 159.7 | Q0S0 142.72, Q0S1 133.98, Q1S0 155.24, Q1S1 136.48 | Q1S0 | 4.46 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.01/0.01 | 74.93 | Q0S0 59.92, Q0S1 68.04, Q1S0 67.42, Q1S1 71.8 | Q1S1 | 3.13 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.01/0.5 | -60.41 | Q0S0 -84.8, Q0S1 -69.8, Q1S0 -71.67, Q1S1 -64.17 | Q1S1 | 3.76 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.01/1.5 | -172.6 | Q0S0 -210.83, Q0S1 -184.57, Q1S0 -188.32, Q1S1 -176.43 | Q1S1 | 3.82 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.5/0.01 | 246.5 | Q0S0 232.65, Q0S1 240.15, Q1S0 240.15, Q1S1 243.31 | Q1S1 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.5/0.5 | 117.0 | Q0S0 93.15, Q0S1 107.52, Q1S0 106.27, Q1S1 113.81 | Q1S1 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_falling rise @0.5/1.5 | 7.96 | Q0S0 -30.16, Q0S1 -5.16, Q1S0 -7.66, Q1S1 4.21 | Q1S1 | 3.75 | agrees |
| razor_4 tt D<-CLK hold_falling rise @1.5/0.01 | 425.4 | Q0S0 410.93, Q0S1 417.8, Q1S0 419.05, Q1S1 422.21 | Q1S1 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_falling rise @1.5/0.5 | 307.9 | Q0S0 283.42, Q0S1 296.55, Q1S0 297.8, Q1S1 304.07 | Q1S1 | 3.83 | agrees |
| razor_4 tt D<-CLK hold_falling rise @1.5/1.5 | 203.9 | Q0S0 164.42, Q0S1 188.18, Q1S0 189.43, Q1S1 200.07 | Q1S1 | 3.82 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.01/0.01 | -81.1 | Q0S0 -82.35, Q0S1 -84.86, Q1S0 -84.23, Q1S1 -82.35 | Q0S0 | 1.25 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.01/0.5 | -210.6 | Q0S0 -211.88, Q0S1 -215.06, Q1S0 -213.79, Q1S1 -211.24 | Q1S1 | 0.64 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.01/1.5 | -347.4 | Q0S0 -350.59, Q0S1 -356.25, Q1S0 -354.38, Q1S1 -350.59 | Q0S0 | 3.19 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.5/0.01 | 15.66 | Q0S0 13.15, Q0S1 11.9, Q1S0 12.53, Q1S1 13.78 | Q1S1 | 1.88 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.5/0.5 | -97.29 | Q0S0 -99.8, Q0S1 -102.3, Q1S0 -101.05, Q1S1 -99.17 | Q1S1 | 1.88 | agrees |
| razor_4 tt D<-CLK hold_falling fall @0.5/1.5 | -225.7 | Q0S0 -228.89, Q0S1 -232.67, Q1S0 -231.42, Q1S1 -228.25 | Q1S1 | 2.55 | agrees |
| razor_4 tt D<-CLK hold_falling fall @1.5/0.01 | 112.9 | Q0S0 109.71, Q0S1 108.44, Q1S0 109.71, Q1S1 110.35 | Q1S1 | 2.55 | agrees |
| razor_4 tt D<-CLK hold_falling fall @1.5/0.5 | 5.01 | Q0S0 1.89, Q0S1 0.01, Q1S0 1.26, Q1S1 3.14 | Q1S1 | 1.88 | agrees |
| razor_4 tt D<-CLK hold_falling fall @1.5/1.5 | -118.9 | Q0S0 -122.09, Q0S1 -125.25, Q1S0 -123.36, Q1S1 -121.45 | Q1S1 | 2.55 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.01 | 95.53 | ERR1 92.4 | ERR1 | 3.13 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.5 | 307.2 | ERR1 304.01 | ERR1 | 3.19 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @1.5 | 493.2 | ERR1 491.29 | ERR1 | 1.91 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.01 | 101.6 | ERR0 96.5, ERR1 95.88 | ERR0 | 5.1 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.5 | 206.0 | ERR0 202.81, ERR1 202.81 | ERR0 | 3.19 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/1.5 | 292.8 | ERR0 287.7, ERR1 287.7 | ERR0 | 5.1 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/0.01 | 405.5 | ERR0 402.95, ERR1 402.31 | ERR0 | 2.55 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/0.5 | 418.5 | ERR0 413.4, ERR1 412.77 | ERR0 | 5.1 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/1.5 | 454.6 | ERR0 450.14, ERR1 450.14 | ERR0 | 4.46 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/0.01 | 1111.0 | ERR0 1109.5, ERR1 1111.62! | ERR1 | -0.63 | DISAGREES: optimistic: fails at L in 1 state(s) |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/0.5 | 938.5 | ERR0 930.9, ERR1 930.9 | ERR0 | 7.6 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/1.5 | 941.2 | ERR0 932.98, ERR1 932.98 | ERR0 | 8.23 | DISAGREES: pessimistic: every state passes at L - 5.10 ps |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.01 | -68.41 | ERR0 -71.54, ERR1 -70.92 | ERR1 | 2.51 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.5 | -167.5 | ERR0 -170.69, ERR1 -170.69 | ERR0 | 3.19 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/1.5 | -234.5 | ERR0 -236.41, ERR1 -236.41 | ERR0 | 1.91 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/0.01 | -204.5 | ERR0 -208.33, ERR1 -207.69 | ERR1 | 3.19 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/0.5 | -280.6 | ERR0 -283.15, ERR1 -282.51 | ERR1 | 1.91 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/1.5 | -345.6 | ERR0 -346.24, ERR1 -346.24 | ERR0 | 0.64 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/0.01 | -331.2 | ERR0 -333.75, ERR1 -333.75 | ERR0 | 2.55 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/0.5 | -406.1 | ERR0 -406.1, ERR1 -406.1 | ERR0 | 0.0 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/1.5 | -478.5 | ERR0 -478.5, ERR1 -478.5 | ERR0 | 0.0 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.01 | 90.62 | ERR0 88.74 | ERR0 | 1.88 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.5 | 265.7 | ERR0 263.15 | ERR0 | 2.55 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @1.5 | 390.7 | ERR0 388.79 | ERR0 | 1.91 | agrees |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
