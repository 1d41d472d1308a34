# The independent constraint bench (issue 31)

`python tests/cbench.py --cells kanaryflop__errlatch_1 --corners tt --points all --jobs 2 --out latch_all` at commit 337b898; 2026-12-18 12:04.
Liberty judged: tt: lib/kanaryflop__tt_025C_1v80.lib sha256 492531899dfe (as committed).
38 entries, 4 disagree; 663 simulations, 935 s of ngspice (1.41 s each), 608 s wall on 2 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 4 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.01 | 95.37 | ERR1 92.36, ERR1/long 92.36 | ERR1/long | 3.01 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.025 | 102.4 | ERR1 99.84, ERR1/long 99.84 | ERR1/long | 2.56 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.055 | 122.0 | ERR1 119.44, ERR1/long 119.44 | ERR1/long | 2.56 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.1 | 155.6 | ERR1 152.53, ERR1/long 152.53 | ERR1/long | 3.07 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.17 | 196.1 | ERR1 192.51, ERR1/long 192.51 | ERR1/long | 3.59 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.29 | 245.4 | ERR1 242.33, ERR1/long 242.33 | ERR1/long | 3.07 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.5 | 307.1 | ERR1 304.02, ERR1/long 304.02 | ERR1/long | 3.07 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.8 | 374.3 | ERR1 370.71, ERR1/long 370.71 | ERR1/long | 3.59 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @1.15 | 438.3 | ERR1 434.71, ERR1/long 434.71 | ERR1/long | 3.59 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @1.5 | 494.6 | ERR1 491.01, ERR1/long 491.01 | ERR1/long | 3.59 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.01 | 99.9 | ERR0 96.39, ERR1 95.89, ERR0/long 96.89, ERR1/long 96.89 | ERR0/long | 3.01 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.5 | 207.3 | ERR0 202.58, ERR1 202.58, ERR0/long 203.71, ERR1/long 203.71 | ERR0/long | 3.59 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/1.5 | 292.0 | ERR0 287.9, ERR1 287.9, ERR0/long 288.41, ERR1/long 288.41 | ERR0/long | 3.59 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/0.01 | 406.8 | ERR0 402.7, ERR1 402.7, ERR0/long 403.21, ERR1/long 403.21 | ERR0/long | 3.59 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/0.5 | 419.8 | ERR0 413.2, ERR1 413.2, ERR0/long 414.45, ERR1/long 414.45 | ERR0/long | 5.35 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/1.5 | 454.8 | ERR0 450.07, ERR1 450.07, ERR0/long 450.7, ERR1/long 450.7 | ERR0/long | 4.1 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/0.01 | 1113.0 | ERR0 1109.25, ERR1 1111.75, ERR0/long 1108.0, ERR1/long 1108.0 | ERR1 | 1.25 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/0.5 | 941.0 | ERR0 931.27, ERR1 930.65, ERR0/long 932.53, ERR1/long 932.53 | ERR0/long | 8.47 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/1.5 | 942.1 | - | None | None | DISAGREES: ERROR: ERR0: ngspice run 176 of build/cbench/cli-11674/w1/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" | tran simulation(s) aborted; ERR1: ngspice run 191 of build/cbench/cli-11674/w0/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" | tran simulation(s) aborted |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.01 | -69.21 | ERR0 -71.72, ERR1 -71.22, ERR0/long -72.22, ERR1/long -72.22 | ERR1 | 2.01 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.5 | -168.3 | ERR0 -170.35, ERR1 -170.35, ERR0/long -171.38, ERR1/long -171.38 | ERR0 | 2.05 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/1.5 | -233.7 | ERR0 -236.78, ERR1 -236.78, ERR0/long -237.29, ERR1/long -237.29 | ERR0 | 3.08 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/0.01 | -205.8 | ERR0 -208.36, ERR1 -207.85, ERR0/long -208.88, ERR1/long -208.88 | ERR1 | 2.05 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/0.5 | -281.6 | ERR0 -283.14, ERR1 -282.62, ERR0/long -284.16, ERR1/long -284.16 | ERR1 | 1.02 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/1.5 | -345.4 | ERR0 -346.42, ERR1 -346.42, ERR0/long -346.94, ERR1/long -346.94 | ERR0 | 1.02 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/0.01 | -331.3 | ERR0 -333.86, ERR1 -333.86, ERR0/long -334.38, ERR1/long -334.38 | ERR0 | 2.56 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/0.5 | -404.5 | ERR0 -406.55, ERR1 -406.04, ERR0/long -407.58, ERR1/long -407.58 | ERR1 | 1.54 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/1.5 | -477.5 | ERR0 -478.52, ERR1 -478.52, ERR0/long -479.55, ERR1/long -479.55 | ERR0 | 1.02 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.01 | 91.93 | ERR0 88.42, ERR0/long 88.42 | ERR0/long | 3.51 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.025 | 98.81 | ERR0 95.8, ERR0/long 95.8 | ERR0/long | 3.01 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.055 | 117.3 | ERR0 114.22, ERR0/long 114.22 | ERR0/long | 3.08 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.1 | 145.9 | ERR0 142.83, ERR0/long 142.83 | ERR0/long | 3.07 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.17 | 178.7 | ERR0 176.14, ERR0/long 176.14 | ERR0/long | 2.56 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.29 | 218.5 | ERR0 215.43, ERR0/long 215.43 | ERR0/long | 3.07 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.5 | 266.2 | ERR0 263.12, ERR0/long 263.12 | ERR0/long | 3.07 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.8 | 314.6 | ERR0 311.52, ERR0/long 311.52 | ERR0/long | 3.07 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @1.15 | 356.8 | ERR0 354.24, ERR0/long 354.24 | ERR0/long | 2.56 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @1.5 | 391.2 | ERR0 388.64, ERR0/long 388.64 | ERR0/long | 2.56 | agrees |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
