# The independent constraint bench (issue 31)

`python tests/cbench.py --cells kanaryflop__errlatch_1 --corners tt --points all --jobs 2 --out <part> (the Razors' points beyond the first not re-run against this Liberty)` at commit ac5bbe9; 2026-12-18 07:57.
Liberty judged: tt: lib/kanaryflop__tt_025C_1v80.lib sha256 1865879f7ceb (as committed).
24 entries, 7 disagree; 265 simulations, 161 s of ngspice (0.61 s each), 137 s wall on 2 jobs. Criteria and verdict: README.md, "The independent constraint bench". Offsets in ps; L - B > 0: pessimistic, < 0: optimistic; tol = 4 ps + L's rounding quantum.

| entry | L | each state's boundary B | worst | L - B | verdict |
|---|---|---|---|---|---|
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.01 | 95.02 | ERR1 92.01 | ERR1 | 3.01 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @0.5 | 307.0 | ERR1 303.93 | ERR1 | 3.07 | agrees |
| errlatch_1 tt CLR_B<-CLR_B min_pulse_width fall @1.5 | 494.5 | ERR1 491.43 | ERR1 | 3.07 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.01 | 99.9 | ERR0 96.39, ERR1 95.89 | ERR0 | 3.51 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/0.5 | 207.3 | ERR0 202.58, ERR1 202.58 | ERR0 | 4.73 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.01/1.5 | 292.0 | ERR0 287.9, ERR1 287.9 | ERR0 | 4.1 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/0.01 | 406.8 | ERR0 402.7, ERR1 402.7 | ERR0 | 4.1 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/0.5 | 419.8 | ERR0 413.2, ERR1 413.2 | ERR0 | 6.6 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @0.5/1.5 | 454.8 | ERR0 450.07, ERR1 450.07 | ERR0 | 4.72 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/0.01 | 1113.0 | ERR0 1109.25, ERR1 1111.75 | ERR1 | 1.25 | agrees |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/0.5 | 941.0 | ERR0 931.27, ERR1 930.65 | ERR0 | 9.72 | DISAGREES: pessimistic: every state passes at L - 4.10 ps |
| errlatch_1 tt CLR_B<-E recovery_falling rise @1.5/1.5 | 942.1 | - | None | None | DISAGREES: ERROR: ERR0: ngspice run 82 of /work/main/build/cbench/cli-29228/w0/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" | tran simulation(s) aborted; ERR1: ngspice run 80 of /work/main/build/cbench/cli-29228/w1/kanaryflop__errlatch_1_tt.spice: doAnalyses: TRAN:  Timestep too small; time = 5.503e-09, timestep = 2.5e-24: trouble with node "vgnd#branch" | tran simulation(s) aborted |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.01 | -69.21 | ERR0 -71.72, ERR1 -71.22 | ERR1 | 2.01 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/0.5 | -168.3 | ERR0 -170.35, ERR1 -170.35 | ERR0 | 2.05 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.01/1.5 | -233.7 | ERR0 -236.78, ERR1 -236.78 | ERR0 | 3.08 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/0.01 | -205.8 | ERR0 -208.36, ERR1 -207.85 | ERR1 | 2.05 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/0.5 | -281.6 | ERR0 -283.14, ERR1 -282.62 | ERR1 | 1.02 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @0.5/1.5 | -345.4 | ERR0 -346.42, ERR1 -346.42 | ERR0 | 1.02 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/0.01 | -331.3 | ERR0 -333.86, ERR1 -333.86 | ERR0 | 2.56 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/0.5 | -404.5 | ERR0 -406.55, ERR1 -406.04 | ERR1 | 1.54 | agrees |
| errlatch_1 tt CLR_B<-E removal_falling rise @1.5/1.5 | -477.5 | ERR0 -478.52, ERR1 -478.52 | ERR0 | 1.02 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.01 | 91.74 | ERR0 88.73 | ERR0 | 3.01 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @0.5 | 266.1 | ERR0 263.03 | ERR0 | 3.07 | agrees |
| errlatch_1 tt E<-E min_pulse_width rise @1.5 | 391.1 | ERR0 388.54 | ERR0 | 2.56 | agrees |

A state marked ! fails at L itself. `<=x`: passes down to the search's floor; `>x`: never passes up to its cap.
