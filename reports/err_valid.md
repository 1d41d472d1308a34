# When ERR is valid

Produced by `kanaryflop err-valid --corners tt ss ff -j 4` against the Liberty files in `lib`. R+C extracted netlist, the detection bench's stimulus (D rising at CLK rise + a, 2 ns period, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival its own run continued 3 ns past CLK's fall. Times are after CLK's falling 50 % point; ERR is valid once within 10 % of VDD of its final value for good.

*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % grid, the aperture ends and 10 arrivals 2 ps apart just outside each), rounded up to 10 ps; the datasheet prints it and the detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in 1 ps steps. *Decision point*: where ERR's final value turns from 1 to 0, bisected to 0.1 fs; settling at offsets delta of 1e-12, 1e-13, 1e-14, 1e-15 s fitted to t0 + tau ln(1/delta).

| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 310 | 0.9400, detected (310 ps) | 0.940 .. 1.090 | 559 at 1.074 | 1.074749215 | 549/645/742/843 ; - | 42.5, 1.000 / - |
| kanaryflop__razor_1 | ss | 570 | 0.8412, detected (562 ps) | 0.841 .. 1.115 | 1324 at 1.083 | 1.083462787 | 1183/1425/1668/1909 ; - | 105.2, 1.000 / - |
| kanaryflop__razor_1 | ff | 210 | 0.9654, detected (204 ps) | 0.965 .. 1.069 | 335 at 1.056 | 1.057123185 | 329/379/430/479 ; - | 21.8, 1.000 / - |
| kanaryflop__razor_2 | tt | 310 | 0.9473, detected (304 ps) | 0.947 .. 1.097 | 601 at 1.079 | 1.079596073 | 543/641/739/830 ; - | 41.6, 1.000 / - |
| kanaryflop__razor_2 | ss | 570 | 0.8566, detected (567 ps) | 0.857 .. 1.128 | 1355 at 1.095 | 1.094807733 | 1188/1433/1678/1902 ; - | 103.8, 1.000 / - |
| kanaryflop__razor_2 | ff | 200 | 0.9706, detected (197 ps) | 0.971 .. 1.072 | 322 at 1.060 | 1.060534742 | 321/373/425/476 ; - | 22.5, 1.000 / - |
| kanaryflop__razor_4 | tt | 330 | 0.9537, detected (330 ps) | 0.954 .. 1.074 | 565 at 1.059 | 1.059419474 | 548/651/755/864 ; - | 45.7, 1.000 / - |
| kanaryflop__razor_4 | ss | 630 | 0.8699, detected (626 ps) | 0.870 .. 1.085 | 1244 at 1.056 | 1.056644659 | 1211/1469/1724/1966 ; - | 109.4, 1.000 / - |
| kanaryflop__razor_4 | ff | 220 | 0.9751, detected (211 ps) | 0.975 .. 1.056 | 338 at 1.045 | 1.045472994 | 317/372/427/483 ; - | 24.0, 1.000 / - |

- kanaryflop__razor_1 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 tt: settling grows by 98 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 42 ps
- kanaryflop__razor_1 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ss: settling grows by 242 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 105 ps
- kanaryflop__razor_1 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ff: settling grows by 50 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 22 ps
- kanaryflop__razor_2 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 tt: settling grows by 96 ps per decade of delta (R^2 0.9997): exponential regeneration, tau 42 ps
- kanaryflop__razor_2 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ss: settling grows by 239 ps per decade of delta (R^2 0.9995): exponential regeneration, tau 104 ps
- kanaryflop__razor_2 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ff: settling grows by 52 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 22 ps
- kanaryflop__razor_4 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 tt: settling grows by 105 ps per decade of delta (R^2 0.9998): exponential regeneration, tau 46 ps
- kanaryflop__razor_4 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ss: settling grows by 252 ps per decade of delta (R^2 0.9998): exponential regeneration, tau 109 ps
- kanaryflop__razor_4 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ff: settling grows by 55 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 24 ps
