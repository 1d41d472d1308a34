# When ERR is valid

Produced by `kanaryflop err-valid --corners tt ss ff -j 4` against the Liberty files in `lib`. R+C extracted netlist, the detection bench's stimulus (D rising at CLK rise + a, 2 ns period, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival its own run continued 3 ns past CLK's fall. Times are after CLK's falling 50 % point; ERR is valid once within 10 % of VDD of its final value for good.

*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % grid, the aperture ends and 10 arrivals 2 ps apart just outside each), rounded up to 10 ps; the datasheet prints it and the detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in 1 ps steps. *Decision point*: where ERR's final value turns from 1 to 0, bisected to 0.1 fs; settling at offsets delta of 1e-12, 1e-13, 1e-14, 1e-15 s fitted to t0 + tau ln(1/delta).

| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 320 | 0.9409, detected (310 ps) | 0.941 .. 1.075 | 555 at 1.074 | 1.074748978 | 549/646/741/826 ; - | 40.3, 0.999 / - |
| kanaryflop__razor_1 | ss | 570 | 0.8429, detected (563 ps) | 0.843 .. 1.084 | 1243 at 1.083 | 1.083462775 | 1183/1425/1669/1919 ; - | 106.5, 1.000 / - |
| kanaryflop__razor_1 | ff | 210 | 0.9683, detected (206 ps) | 0.968 .. 1.058 | 332 at 1.056 | 1.05712318 | 329/379/430/479 ; - | 21.8, 1.000 / - |
| kanaryflop__razor_2 | tt | 310 | 0.9459, detected (303 ps) | 0.946 .. 1.080 | 558 at 1.079 | 1.079596146 | 543/641/739/832 ; - | 41.9, 1.000 / - |
| kanaryflop__razor_2 | ss | 570 | 0.8581, detected (567 ps) | 0.858 .. 1.097 | 1225 at 1.094 | 1.094807733 | 1188/1433/1678/1902 ; - | 103.8, 1.000 / - |
| kanaryflop__razor_2 | ff | 200 | 0.9733, detected (198 ps) | 0.973 .. 1.063 | 351 at 1.060 | 1.06053474 | 321/373/425/476 ; - | 22.4, 1.000 / - |
| kanaryflop__razor_4 | tt | 340 | 0.9559, detected (331 ps) | 0.956 .. 1.063 | 576 at 1.059 | 1.059419449 | 548/651/754/855 ; - | 44.5, 1.000 / - |
| kanaryflop__razor_4 | ss | 630 | 0.8728, detected (628 ps) | 0.873 .. 1.058 | 1230 at 1.056 | 1.056644757 | 1211/1469/1726/1958 ; - | 108.5, 0.999 / - |
| kanaryflop__razor_4 | ff | 220 | 0.9768, detected (212 ps) | 0.977 .. 1.048 | 326 at 1.045 | 1.045473033 | 317/372/427/484 ; - | 24.1, 1.000 / - |

- kanaryflop__razor_1 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 tt: settling grows by 93 ps per decade of delta (R^2 0.9993): exponential regeneration, tau 40 ps
- kanaryflop__razor_1 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ss: settling grows by 245 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 106 ps
- kanaryflop__razor_1 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ff: settling grows by 50 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 22 ps
- kanaryflop__razor_2 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 tt: settling grows by 96 ps per decade of delta (R^2 0.9998): exponential regeneration, tau 42 ps
- kanaryflop__razor_2 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ss: settling grows by 239 ps per decade of delta (R^2 0.9995): exponential regeneration, tau 104 ps
- kanaryflop__razor_2 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ff: settling grows by 52 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 22 ps
- kanaryflop__razor_4 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 tt: settling grows by 102 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 44 ps
- kanaryflop__razor_4 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ss: settling grows by 250 ps per decade of delta (R^2 0.9994): exponential regeneration, tau 109 ps
- kanaryflop__razor_4 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ff: settling grows by 56 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 24 ps
