# The independent constraint bench (issue 31)

`python tests/cbench.py --cells kanaryflop__razor_1 kanaryflop__razor_2 kanaryflop__razor_4 kanaryflop__errlatch_1 --corners tt --points off --jobs 6 at c05c2c3 (the short history only: the bench had no other then) against a676516's Liberty; its pulse-width entries dropped (the ten-slew Liberty moved them), every other entry's value the same in lib/'s Liberty now (checked entry by entry)` at commit c05c2c3; 2026-12-18 10:30.
Liberty judged: tt: lib/kanaryflop__tt_025C_1v80.lib sha256 492531899dfe (as committed).
26 entries, 22 disagree; 1279 simulations, 3225 s of ngspice (2.52 s each), 659 s wall on 6 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 4 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| razor_1 tt D<-CLK setup_rising rise @0.255/0.255 | 20.95 | Q0S0 13.1, Q0S1 7.48, Q1S0 5.6, Q1S1 6.23 | Q0S0 | 7.85 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_1 tt D<-CLK setup_rising fall @0.255/0.255 | 77.49 | Q0S0 -54.11, Q0S1 -54.74, Q1S0 51.51, Q1S1 67.14 | Q1S1 | 10.35 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_1 tt D<-CLK hold_rising rise @0.255/0.255 | -0.97 | Q0S0 -11.23, Q0S1 -4.98, Q1S0 0.91!, Q1S1 0.28! | Q1S0 | -1.88 | DISAGREES: optimistic: fails at L in 2 state(s) |
| razor_1 tt D<-CLK hold_rising fall @0.255/0.255 | 66.81 | Q0S0 62.71, Q0S1 63.23, Q1S0 53.34, Q1S1 33.34 | Q0S1 | 3.59 | agrees |
| razor_1 tt D<-CLK setup_falling rise @0.255/0.255 | 35.85 | Q0S0 30.5, Q0S1 11.13, Q1S0 13.0, Q1S1 20.5 | Q0S0 | 5.35 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_1 tt D<-CLK setup_falling fall @0.255/0.255 | 145.56 | Q0S0 117.72, Q0S1 96.46, Q1S0 127.09, Q1S1 109.59 | Q1S0 | 18.47 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_1 tt D<-CLK hold_falling rise @0.255/0.255 | 112.64 | Q0S0 86.66, Q0S1 101.66, Q1S0 97.29, Q1S1 103.54 | Q1S1 | 9.1 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_1 tt D<-CLK hold_falling fall @0.255/0.255 | -86.77 | Q0S0 -83.64!, Q0S1 -85.52!, Q1S0 -84.27!, Q1S1 -83.02! | Q1S1 | -3.75 | DISAGREES: optimistic: fails at L in 4 state(s) |
| razor_2 tt D<-CLK setup_rising rise @0.255/0.255 | 18.64 | Q0S0 11.42, Q0S1 5.79, Q1S0 3.92, Q1S1 3.92 | Q0S0 | 7.22 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_2 tt D<-CLK setup_rising fall @0.255/0.255 | 76.13 | Q0S0 -58.6, Q0S1 -58.6, Q1S0 50.15, Q1S1 66.4 | Q1S1 | 9.72 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_2 tt D<-CLK hold_rising rise @0.255/0.255 | 1.25 | Q0S0 -9.01, Q0S1 -3.38, Q1S0 2.5!, Q1S1 1.88! | Q1S0 | -1.25 | DISAGREES: optimistic: fails at L in 2 state(s) |
| razor_2 tt D<-CLK hold_rising fall @0.255/0.255 | 71.61 | Q0S0 66.88, Q0S1 68.02, Q1S0 56.26, Q1S1 36.26 | Q0S1 | 3.59 | agrees |
| razor_2 tt D<-CLK setup_falling rise @0.255/0.255 | 25.74 | Q0S0 22.66, Q0S1 5.39, Q1S0 4.14, Q1S1 11.64 | Q0S0 | 3.08 | agrees |
| razor_2 tt D<-CLK setup_falling fall @0.255/0.255 | 149.61 | Q0S0 122.39, Q0S1 101.14, Q1S0 131.76, Q1S1 113.01 | Q1S0 | 17.85 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_2 tt D<-CLK hold_falling rise @0.255/0.255 | 120.11 | Q0S0 91.63, Q0S1 104.13, Q1S0 103.5, Q1S1 110.38 | Q1S1 | 9.72 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_2 tt D<-CLK hold_falling fall @0.255/0.255 | -84.7 | Q0S0 -81.58!, Q0S1 -83.45!, Q1S0 -81.58!, Q1S1 -80.95! | Q1S1 | -3.75 | DISAGREES: optimistic: fails at L in 4 state(s) |
| razor_4 tt D<-CLK setup_rising rise @0.255/0.255 | 62.38 | Q0S0 54.53, Q0S1 50.78, Q1S0 47.66, Q1S1 47.66 | Q0S0 | 7.85 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_4 tt D<-CLK setup_rising fall @0.255/0.255 | 128.79 | Q0S0 -8.43, Q0S1 -7.18, Q1S0 99.69, Q1S1 114.69 | Q1S1 | 14.1 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_4 tt D<-CLK hold_rising rise @0.255/0.255 | -41.79 | Q0S0 -52.13, Q0S1 -47.14, Q1S0 -40.54!, Q1S1 -41.16! | Q1S0 | -1.25 | DISAGREES: optimistic: fails at L in 2 state(s) |
| razor_4 tt D<-CLK hold_rising fall @0.255/0.255 | 16.26 | Q0S0 17.51!, Q0S1 16.89!, Q1S0 5.91, Q1S1 -13.46 | Q0S0 | -1.25 | DISAGREES: optimistic: fails at L in 2 state(s) |
| razor_4 tt D<-CLK setup_falling rise @0.255/0.255 | 19.56 | Q0S0 18.54, Q0S1 0.46, Q1S0 1.09, Q1S1 7.96 | Q0S0 | 1.03 | agrees |
| razor_4 tt D<-CLK setup_falling fall @0.255/0.255 | 157.83 | Q0S0 131.85, Q0S1 112.48, Q1S0 141.23, Q1S1 123.73 | Q1S0 | 16.6 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_4 tt D<-CLK hold_falling rise @0.255/0.255 | 94.26 | Q0S0 69.54, Q0S1 80.17, Q1S0 78.91, Q1S1 83.92 | Q1S1 | 10.35 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| razor_4 tt D<-CLK hold_falling fall @0.255/0.255 | -92.76 | Q0S0 -90.26!, Q0S1 -92.76, Q1S0 -91.51!, Q1S1 -89.63! | Q1S1 | -3.13 | DISAGREES: optimistic: fails at L in 3 state(s) |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.255/0.255 | 283.45 | ERR0 273.1, ERR1 273.1 | ERR0 | 10.35 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.255/0.255 | -181.23 | ERR0 -205.95, ERR1 -205.33 | ERR1 | 24.1 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
