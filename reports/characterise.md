# SKY130 sizing characterisation

Models: `$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice` (per-corner (libs.tech/ngspice/sky130.lib.spice, .lib <file> <corner>)); ngspice-45 : Circuit level simulation program. 1853 simulations.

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
| tt | 25 | 1.8 | pfet_01v8/nfet_01v8 | 1.8237 | 20.82 ps | 20.85 ps | 0.165% | 2.5 (nominal 1.2 V) |
| tt | 25 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 4.4607 | 29.47 ps | 29.47 ps | 0.009% | 2.5 (nominal 1.2 V) |
| tt | 25 | 0.3 | pfet_01v8/nfet_01v8 | 0.076883 | 3.369 us | 3.363 us | 0.176% | slightly < 1.5 (0.3 V) |
| tt | 25 | 0.2 | pfet_01v8/nfet_01v8 | 0.084029 (not balanced) | 16.08 us | 22.61 us | 33.761% | 1.5 (0.2 V) |
| ss | 100 | 1.8 | pfet_01v8/nfet_01v8 | 1.4419 | 31.55 ps | 31.53 ps | 0.069% | 2.5 (nominal 1.2 V) |
| ss | 100 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 3.3102 | 42.02 ps | 42.06 ps | 0.080% | 2.5 (nominal 1.2 V) |
| ss | 100 | 0.3 | pfet_01v8/nfet_01v8 | 0.30202 | 1.903 us | 1.902 us | 0.032% | slightly < 1.5 (0.3 V) |
| ss | 100 | 0.2 | pfet_01v8/nfet_01v8 | 0.24642 | 13.42 us | 13.42 us | 0.018% | 1.5 (0.2 V) |
| ff | -40 | 1.8 | pfet_01v8/nfet_01v8 | 2.2176 | 15.08 ps | 15.08 ps | 0.017% | 2.5 (nominal 1.2 V) |
| ff | -40 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 5.5792 | 21.89 ps | 21.85 ps | 0.162% | 2.5 (nominal 1.2 V) |
| ff | -40 | 0.3 | pfet_01v8/nfet_01v8 | 0.083996 (not balanced) | 11.51 us | 26.73 us | 79.572% | slightly < 1.5 (0.3 V) |
| ff | -40 | 0.2 | pfet_01v8/nfet_01v8 | none | - | - | - | 1.5 (0.2 V) |
| sf | 25 | 1.8 | pfet_01v8/nfet_01v8 | 6.6402 | 31.33 ps | 31.27 ps | 0.178% | 2.5 (nominal 1.2 V) |
| sf | 25 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 14.54 | 54.52 ps | 54.54 ps | 0.033% | 2.5 (nominal 1.2 V) |
| sf | 25 | 0.3 | pfet_01v8/nfet_01v8 | 64 (not balanced) | 78.55 us | 63.86 us | 20.631% | slightly < 1.5 (0.3 V) |
| sf | 25 | 0.2 | pfet_01v8/nfet_01v8 | 64 (not balanced) | 1.237 ms | 609 us | 68.027% | 1.5 (0.2 V) |
| fs | 25 | 1.8 | pfet_01v8/nfet_01v8 | 0.69066 | 22.14 ps | 22.17 ps | 0.115% | 2.5 (nominal 1.2 V) |
| fs | 25 | 1.8 | pfet_01v8_hvt/nfet_01v8 | 1.063 | 24.29 ps | 24.3 ps | 0.043% | 2.5 (nominal 1.2 V) |
| fs | 25 | 0.3 | pfet_01v8/nfet_01v8 | none | - | - | - | slightly < 1.5 (0.3 V) |
| fs | 25 | 0.2 | pfet_01v8/nfet_01v8 | none | - | - | - | 1.5 (0.2 V) |

Points without a balanced ratio (the best ratio found is listed; `kanaryflop.sizing.pn_ratio` refuses them):

- tt 0.2 V pfet_01v8/nfet_01v8: rise/fall stays outside the 1 % band over Wp/Wn 0.03125..64: no balanced ratio
- ff 0.3 V pfet_01v8/nfet_01v8: rise/fall stays outside the 1 % band over Wp/Wn 0.03125..64: no balanced ratio
- ff 0.2 V pfet_01v8/nfet_01v8: the chain does not switch cleanly at any Wp/Wn in 0.03125..64
- sf 0.3 V pfet_01v8/nfet_01v8: no balanced ratio within Wp/Wn 0.03125..64
- sf 0.2 V pfet_01v8/nfet_01v8: no balanced ratio within Wp/Wn 0.03125..64
- fs 0.3 V pfet_01v8/nfet_01v8: the chain does not switch cleanly at any Wp/Wn in 0.03125..64
- fs 0.2 V pfet_01v8/nfet_01v8: the chain does not switch cleanly at any Wp/Wn in 0.03125..64

## Stack factors k_n = I_single / I_stack(n), fit k_n = 1 + alpha (n-1)

| corner | VDD (V) | device | k2 | k3 | k4 | alpha | 1+alpha | RMS residual | naive k4 | 0.13 um context |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | nfet_01v8 | 1.643 | 2.319 | 3.015 | 0.666 | 1.666 | 0.018 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| tt | 1.8 | pfet_01v8 | 2.170 | 3.380 | 4.607 | 1.196 | 2.196 | 0.019 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| tt | 1.8 | pfet_01v8_hvt | 2.173 | 3.381 | 4.605 | 1.196 | 2.196 | 0.018 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| tt | 0.3 | nfet_01v8 | 2.867 | 4.780 | 6.705 | 1.896 | 2.896 | 0.021 | 4 | 1+a 2.413, k2 2.44 (0.3 V) |
| tt | 0.3 | pfet_01v8 | 1.877 | 2.713 | 3.542 | 0.852 | 1.852 | 0.017 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| tt | 0.3 | pfet_01v8_hvt | 2.249 | 3.517 | 4.807 | 1.265 | 2.265 | 0.014 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| tt | 0.2 | nfet_01v8 | 2.491 | 3.856 | 5.025 | 1.377 | 2.377 | 0.107 | 4 | 1+a 2.259, k2 2.25 (0.2 V) |
| tt | 0.2 | pfet_01v8 | 1.912 | 2.813 | 3.715 | 0.906 | 1.906 | 0.004 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| tt | 0.2 | pfet_01v8_hvt | 2.172 | 3.433 | 4.822 | 1.250 | 2.250 | 0.072 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| ss | 1.8 | nfet_01v8 | 1.864 | 2.769 | 3.693 | 0.892 | 1.892 | 0.020 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| ss | 1.8 | pfet_01v8 | 2.246 | 3.534 | 4.839 | 1.274 | 2.274 | 0.021 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ss | 1.8 | pfet_01v8_hvt | 2.223 | 3.485 | 4.765 | 1.249 | 2.249 | 0.020 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ss | 0.3 | nfet_01v8 | 2.405 | 3.839 | 5.289 | 1.425 | 2.425 | 0.016 | 4 | 1+a 2.413, k2 2.44 (0.3 V) |
| ss | 0.3 | pfet_01v8 | 2.187 | 3.413 | 4.661 | 1.214 | 2.214 | 0.021 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| ss | 0.3 | pfet_01v8_hvt | 2.172 | 3.380 | 4.614 | 1.198 | 2.198 | 0.021 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| ss | 0.2 | nfet_01v8 | 2.242 | 3.487 | 4.716 | 1.240 | 2.240 | 0.005 | 4 | 1+a 2.259, k2 2.25 (0.2 V) |
| ss | 0.2 | pfet_01v8 | 2.156 | 3.353 | 4.575 | 1.185 | 2.185 | 0.023 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| ss | 0.2 | pfet_01v8_hvt | 2.119 | 3.315 | 4.606 | 1.183 | 2.183 | 0.057 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| ff | 1.8 | nfet_01v8 | 1.494 | 1.990 | 2.503 | 0.499 | 1.499 | 0.006 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| ff | 1.8 | pfet_01v8 | 2.039 | 3.111 | 4.198 | 1.061 | 2.061 | 0.017 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ff | 1.8 | pfet_01v8_hvt | 2.070 | 3.172 | 4.289 | 1.091 | 2.091 | 0.016 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| ff | 0.3 | nfet_01v8 | 3.825 | 6.729 | 9.562 | 2.855 | 3.855 | 0.021 | 4 | 1+a 2.413, k2 2.44 (0.3 V) |
| ff | 0.3 | pfet_01v8 | 1.840 | 2.565 | 3.258 | 0.767 | 1.767 | 0.052 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| ff | 0.3 | pfet_01v8_hvt | 2.273 | 3.524 | 4.782 | 1.262 | 2.262 | 0.007 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| ff | 0.2 | nfet_01v8 | 2.511 | 3.224 | 3.499 | 0.961 | 1.961 | 0.425 | 4 | 1+a 2.259, k2 2.25 (0.2 V) |
| ff | 0.2 | pfet_01v8 | 1.764 | 2.456 | 3.128 | 0.719 | 1.719 | 0.032 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| ff | 0.2 | pfet_01v8_hvt | 2.290 | 3.654 | 5.141 | 1.359 | 2.359 | 0.066 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| sf | 1.8 | nfet_01v8 | 1.512 | 2.033 | 2.569 | 0.520 | 1.520 | 0.008 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| sf | 1.8 | pfet_01v8 | 2.357 | 3.766 | 5.197 | 1.391 | 2.391 | 0.026 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| sf | 1.8 | pfet_01v8_hvt | 2.270 | 3.585 | 4.919 | 1.300 | 2.300 | 0.022 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| sf | 0.3 | nfet_01v8 | 3.238 | 5.573 | 7.955 | 2.304 | 3.304 | 0.050 | 4 | 1+a 2.413, k2 2.44 (0.3 V) |
| sf | 0.3 | pfet_01v8 | 3.277 | 7.918 | 17.850 | 4.762 | 5.762 | 2.552 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| sf | 0.3 | pfet_01v8_hvt | 17.141 | 286.655 | 4786.461 | 1067.417 | 1068.417 | 1530.925 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| sf | 0.2 | nfet_01v8 | 2.820 | 4.696 | 6.593 | 1.856 | 2.856 | 0.027 | 4 | 1+a 2.259, k2 2.25 (0.2 V) |
| sf | 0.2 | pfet_01v8 | 22.828 | 507.313 | 11258.546 | 2486.221 | 2487.221 | 3672.013 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| sf | 0.2 | pfet_01v8_hvt | 331.544 | 109825.581 | 36380288.125 | 7811488.649 | 7811489.649 | 12506883.227 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| fs | 1.8 | nfet_01v8 | 1.866 | 2.779 | 3.713 | 0.897 | 1.897 | 0.023 | 4 | 1+a 1.6 (DC fit, 1.2 V) |
| fs | 1.8 | pfet_01v8 | 1.938 | 2.905 | 3.885 | 0.957 | 1.957 | 0.015 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| fs | 1.8 | pfet_01v8_hvt | 1.974 | 2.975 | 3.988 | 0.992 | 1.992 | 0.013 | 4 | 1+a 2.1 (DC fit, 1.2 V) |
| fs | 0.3 | nfet_01v8 | 2.485 | 3.732 | 4.657 | 1.280 | 2.280 | 0.187 | 4 | 1+a 2.413, k2 2.44 (0.3 V) |
| fs | 0.3 | pfet_01v8 | 1.706 | 2.308 | 2.875 | 0.639 | 1.639 | 0.049 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| fs | 0.3 | pfet_01v8_hvt | 1.928 | 2.791 | 3.639 | 0.888 | 1.888 | 0.028 | 4 | 1+a 2.707, k2 2.64 (0.3 V) |
| fs | 0.2 | nfet_01v8 | 1.419 | 1.482 | 1.491 | 0.204 | 1.204 | 0.149 | 4 | 1+a 2.259, k2 2.25 (0.2 V) |
| fs | 0.2 | pfet_01v8 | 1.602 | 2.128 | 2.629 | 0.553 | 1.553 | 0.035 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |
| fs | 0.2 | pfet_01v8_hvt | 1.934 | 2.835 | 3.731 | 0.914 | 1.914 | 0.014 | 4 | 1+a 2.428, k2 2.4 (0.2 V) |

## nfet current per width versus L (reverse short-channel study)

Current per um of width relative to the minimum L (absolute at L min in uA/um).

| corner | VDD (V) | device | I/W at L min (uA/um) | L 0.15 | L 0.18 | L 0.25 | L 0.35 | L 0.5 | L 0.75 | L 1 | best L (um) | 0.13 um context |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | nfet_01v8 | 502.5 | 1.000 | 0.862 | 0.695 | 0.580 | 0.451 | 0.323 | 0.255 | 0.15 | best L = L_min (superthreshold) |
| tt | 0.3 | nfet_01v8 | 8.955e-05 | 1.000 | 0.355 | 0.761 | 1.865 | 2.089 | 1.910 | 1.667 | 0.5 | best L 0.55 um, 2.5x L_min (subthreshold) |
| tt | 0.2 | nfet_01v8 | 5.074e-06 | 1.000 | 0.216 | 0.724 | 2.123 | 2.673 | 1.953 | 1.502 | 0.5 | best L 0.55 um, 2.5x L_min (subthreshold) |
| ss | 1.8 | nfet_01v8 | 378 | 1.000 | 0.857 | 0.651 | 0.553 | 0.436 | 0.301 | 0.231 | 0.15 | best L = L_min (superthreshold) |
| ss | 0.3 | nfet_01v8 | 0.0003533 | 1.000 | 0.505 | 0.927 | 2.553 | 3.452 | 3.200 | 2.836 | 0.5 | best L 0.55 um, 2.5x L_min (subthreshold) |
| ss | 0.2 | nfet_01v8 | 3.347e-05 | 1.000 | 0.319 | 0.885 | 2.995 | 4.637 | 3.597 | 2.881 | 0.5 | best L 0.55 um, 2.5x L_min (subthreshold) |
| ff | 1.8 | nfet_01v8 | 633.7 | 1.000 | 0.872 | 0.718 | 0.604 | 0.475 | 0.357 | 0.287 | 0.15 | best L = L_min (superthreshold) |
| ff | 0.3 | nfet_01v8 | 1.61e-05 | 1.000 | 0.252 | 0.498 | 1.038 | 0.882 | 0.799 | 0.687 | 0.35 | best L 0.55 um, 2.5x L_min (subthreshold) |
| ff | 0.2 | nfet_01v8 | 4.551e-07 | 1.000 | 0.171 | 0.466 | 1.127 | 1.071 | 0.731 | 0.540 | 0.35 | best L 0.55 um, 2.5x L_min (subthreshold) |
| sf | 1.8 | nfet_01v8 | 585.3 | 1.000 | 0.853 | 0.708 | 0.572 | 0.434 | 0.318 | 0.253 | 0.15 | best L = L_min (superthreshold) |
| sf | 0.3 | nfet_01v8 | 0.0009444 | 1.000 | 0.487 | 0.615 | 0.828 | 0.591 | 0.566 | 0.501 | 0.15 | best L 0.55 um, 2.5x L_min (subthreshold) |
| sf | 0.2 | nfet_01v8 | 5.812e-05 | 1.000 | 0.346 | 0.595 | 0.906 | 0.697 | 0.539 | 0.425 | 0.15 | best L 0.55 um, 2.5x L_min (subthreshold) |
| fs | 1.8 | nfet_01v8 | 420.1 | 1.000 | 0.874 | 0.677 | 0.589 | 0.476 | 0.332 | 0.257 | 0.15 | best L = L_min (superthreshold) |
| fs | 0.3 | nfet_01v8 | 5.504e-06 | 1.000 | 0.253 | 0.906 | 5.429 | 11.311 | 9.780 | 8.350 | 0.5 | best L 0.55 um, 2.5x L_min (subthreshold) |
| fs | 0.2 | nfet_01v8 | 2.705e-07 | 1.000 | 0.167 | 0.801 | 6.460 | 16.678 | 11.362 | 8.442 | 0.5 | best L 0.55 um, 2.5x L_min (subthreshold) |
