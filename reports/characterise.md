# SKY130 sizing characterisation

Models: `/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice` (per-corner (libs.tech/ngspice/sky130.lib.spice, .lib <file> <corner>)); ngspice-45 : Circuit level simulation program. 79 simulations in 37.4 s.

The right-hand column quotes the 0.13 um papers in shared/reference for context only: another process, not a pass mark. The 1.8 V rows are set against the papers' nominal 1.2 V figures.

## Method

- pn_ratio: 8 equal inverters (FO1), nfet W 0.42 um, L minimum; rise/fall delay of stage 4 at VDD/2; regula falsi on ln(Wp/Wn) until |tr-tf|/mean < 0.2 %, reported ratio rounded to 5 digits and re-simulated
- stack: DC operating point, all gates on, drain at VDD (nfet) or 0 (pfet), every device W 0.42 um, L minimum; k_n = I_1/I_n; alpha: least squares of k_n = 1 + alpha (n-1) through k_1 = 1 (n = 1..4, n = 1 adds nothing), residual = RMS over n = 2..4
- nfet_l_study: DC, gate = drain = VDD, W 1.0 um; current per um of width
- low_supply: below 1 V: .option gmin=1e-15 abstol=1e-15
- temperatures: tt 25 C, ss 100 C, ff -40 C, sf 25 C, fs 25 C

## Balanced P:N width ratio (inverter chain)

| corner | T (C) | VDD (V) | pair | Wp/Wn | t_rise | t_fall | mismatch | 0.13 um context |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 4.4607 | 29.47 ps | 29.47 ps | 0.009% | 2.5 (nominal 1.2 V) |
| tt | 25 | 1.8 | pfet_01v8/nfet_01v8 | 1.8237 | 20.82 ps | 20.85 ps | 0.165% | 2.5 (nominal 1.2 V) |
| ss | 100 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 3.3102 | 42.02 ps | 42.06 ps | 0.079% | 2.5 (nominal 1.2 V) |
| ss | 100 | 1.8 | pfet_01v8/nfet_01v8 | 1.4481 | 31.56 ps | 31.55 ps | 0.018% | 2.5 (nominal 1.2 V) |
| ff | -40 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 5.5795 | 21.89 ps | 21.85 ps | 0.160% | 2.5 (nominal 1.2 V) |
| ff | -40 | 1.8 | pfet_01v8/nfet_01v8 | 2.2175 | 15.08 ps | 15.08 ps | 0.016% | 2.5 (nominal 1.2 V) |
| sf | 25 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 14.542 | 54.53 ps | 54.55 ps | 0.043% | 2.5 (nominal 1.2 V) |
| sf | 25 | 1.8 | pfet_01v8/nfet_01v8 | 6.6402 | 31.33 ps | 31.27 ps | 0.180% | 2.5 (nominal 1.2 V) |
| fs | 25 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 1.063 | 24.29 ps | 24.3 ps | 0.043% | 2.5 (nominal 1.2 V) |
| fs | 25 | 1.8 | pfet_01v8/nfet_01v8 | 0.69066 | 22.14 ps | 22.17 ps | 0.115% | 2.5 (nominal 1.2 V) |

## Stack factors k_n = I_single / I_stack(n), fit k_n = 1 + alpha (n-1)

| corner | VDD (V) | device | k2 | k3 | k4 | alpha | 1+alpha | RMS residual | naive k4 | 0.13 um context |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | nfet_01v8 | 1.643 | 2.319 | 3.015 | 0.666 | 1.666 | 0.018 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| tt | 1.8 | pfet_01v8_hvt | 2.173 | 3.381 | 4.605 | 1.196 | 2.196 | 0.018 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| tt | 1.8 | pfet_01v8 | 2.170 | 3.380 | 4.607 | 1.196 | 2.196 | 0.019 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ss | 1.8 | nfet_01v8 | 1.864 | 2.769 | 3.693 | 0.892 | 1.892 | 0.020 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| ss | 1.8 | pfet_01v8_hvt | 2.223 | 3.485 | 4.765 | 1.249 | 2.249 | 0.020 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ss | 1.8 | pfet_01v8 | 2.246 | 3.534 | 4.839 | 1.274 | 2.274 | 0.021 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ff | 1.8 | nfet_01v8 | 1.494 | 1.990 | 2.503 | 0.499 | 1.499 | 0.006 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| ff | 1.8 | pfet_01v8_hvt | 2.070 | 3.172 | 4.289 | 1.091 | 2.091 | 0.016 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ff | 1.8 | pfet_01v8 | 2.039 | 3.111 | 4.198 | 1.061 | 2.061 | 0.017 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| sf | 1.8 | nfet_01v8 | 1.512 | 2.033 | 2.569 | 0.520 | 1.520 | 0.008 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| sf | 1.8 | pfet_01v8_hvt | 2.270 | 3.585 | 4.919 | 1.300 | 2.300 | 0.022 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| sf | 1.8 | pfet_01v8 | 2.357 | 3.766 | 5.197 | 1.391 | 2.391 | 0.026 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| fs | 1.8 | nfet_01v8 | 1.866 | 2.779 | 3.713 | 0.897 | 1.897 | 0.023 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| fs | 1.8 | pfet_01v8_hvt | 1.974 | 2.975 | 3.988 | 0.992 | 1.992 | 0.013 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| fs | 1.8 | pfet_01v8 | 1.938 | 2.905 | 3.885 | 0.957 | 1.957 | 0.015 | 4 | 1+a 2.1 (DC fit, 1.2 V) |

## nfet current per width versus L (reverse short-channel study)

Current per um of width relative to the minimum L (absolute at L min in uA/um).

| corner | VDD (V) | device | I/W at L min (uA/um) | L 0.15 | L 0.18 | L 0.25 | L 0.35 | L 0.5 | L 0.75 | L 1 | best L (um) | 0.13 um context |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | nfet_01v8 | 502.5 | 1.000 | 0.862 | 0.695 | 0.580 | 0.451 | 0.323 | 0.255 | 0.15 | best L = L_min (superthreshold) |
| ss | 1.8 | nfet_01v8 | 378 | 1.000 | 0.857 | 0.651 | 0.553 | 0.436 | 0.301 | 0.231 | 0.15 | best L = L_min (superthreshold) |
| ff | 1.8 | nfet_01v8 | 633.7 | 1.000 | 0.872 | 0.718 | 0.604 | 0.475 | 0.357 | 0.287 | 0.15 | best L = L_min (superthreshold) |
| sf | 1.8 | nfet_01v8 | 585.3 | 1.000 | 0.853 | 0.708 | 0.572 | 0.434 | 0.318 | 0.253 | 0.15 | best L = L_min (superthreshold) |
| fs | 1.8 | nfet_01v8 | 420.1 | 1.000 | 0.874 | 0.677 | 0.589 | 0.476 | 0.332 | 0.257 | 0.15 | best L = L_min (superthreshold) |
