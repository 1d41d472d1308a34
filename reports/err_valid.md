# When ERR is valid

Produced by `kanaryflop err-valid --corners tt ss ff -j 8` against the Liberty files in `lib`. R+C extracted netlist, the detection bench's stimulus (D rising at CLK rise + a, 2 ns period, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival its own run continued 3 ns past CLK's fall. Times are after CLK's falling 50 % point; ERR is valid once within 10 % of VDD of its final value for good.

*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % grid, the aperture ends and 10 arrivals 2 ps apart just outside each), rounded up to 10 ps; the datasheet prints it and the detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in 1 ps steps. *Decision point*: where ERR's final value turns from 1 to 0, bisected to 0.1 fs; settling at offsets delta of 1e-12, 1e-13, 1e-14, 1e-15 s fitted to t0 + tau ln(1/delta).

| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 460 | 1.0399, detected (460 ps) | 1.040 .. 1.063 | 607 at 1.058 | 1.058773068 | 600/705/812/919 ; - | 46.2, 1.000 / - |
| kanaryflop__razor_1 | ss | 840 | 1.0125, detected (833 ps) | 1.013 .. 1.059 | 1536 at 1.059 | 1.058613718 | 1276/1540/1806/2073 ; - | 115.4, 1.000 / - |
| kanaryflop__razor_1 | ff | 310 | 1.0376, detected (308 ps) | 1.038 .. 1.048 | 376 at 1.046 | 1.046185065 | 361/418/477/536 ; - | 25.4, 1.000 / - |
| kanaryflop__razor_2 | tt | 450 | 1.0400, detected (446 ps) | 1.040 .. 1.059 | 619 at 1.058 | 1.058482136 | 585/690/797/902 ; - | 46.0, 1.000 / - |
| kanaryflop__razor_2 | ss | 830 | 1.0126, detected (820 ps) | 1.013 .. 1.059 | 1276 at 1.058 | 1.058492965 | 1262/1524/1789/2039 ; - | 112.8, 1.000 / - |
| kanaryflop__razor_2 | ff | 290 | 1.0352, detected (288 ps) | 1.035 .. 1.048 | 352 at 1.045 | 1.045961066 | 347/405/464/524 ; - | 25.6, 1.000 / - |
| kanaryflop__razor_4 | tt | 440 | 1.0146, detected (434 ps) | 1.015 .. 1.036 | 599 at 1.034 | 1.034223839 | 579/687/796/899 ; - | 46.5, 1.000 / - |
| kanaryflop__razor_4 | ss | 840 | 0.9771, detected (835 ps) | 0.977 .. 1.015 | 1434 at 1.011 | 1.011329625 | 1252/1521/1793/2065 ; - | 117.6, 1.000 / - |
| kanaryflop__razor_4 | ff | 290 | 1.0227, detected (290 ps) | 1.023 .. 1.033 | 373 at 1.030 | 1.029902411 | 338/397/457/519 ; - | 26.1, 1.000 / - |

- kanaryflop__razor_1 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 tt: settling grows by 106 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 46 ps
- kanaryflop__razor_1 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ss: settling grows by 266 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 115 ps
- kanaryflop__razor_1 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ff: settling grows by 58 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 25 ps
- kanaryflop__razor_2 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 tt: settling grows by 106 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 46 ps
- kanaryflop__razor_2 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ss: settling grows by 260 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 113 ps
- kanaryflop__razor_2 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ff: settling grows by 59 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 26 ps
- kanaryflop__razor_4 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 tt: settling grows by 107 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 46 ps
- kanaryflop__razor_4 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ss: settling grows by 271 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 118 ps
- kanaryflop__razor_4 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ff: settling grows by 60 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 26 ps
