# When ERR is valid

Produced by `kanaryflop err-valid --corners tt ss ff -j 7` against the Liberty files in `lib`. R+C extracted netlist, the detection bench's stimulus (D rising at CLK rise + a, 2 ns period, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival its own run continued 3 ns past CLK's fall. Times are after CLK's falling 50 % point; ERR is valid once within 10 % of VDD of its final value for good.

*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % grid, the aperture ends and 10 arrivals 2 ps apart just outside each), rounded up to 10 ps; the datasheet prints it and the detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in 1 ps steps. *Decision point*: where ERR's final value turns from 1 to 0, bisected to 0.1 fs; settling at offsets delta of 1e-12, 1e-13, 1e-14, 1e-15 s fitted to t0 + tau ln(1/delta).

| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 310 | 0.9398, detected (309 ps) | 0.940 .. 1.089 | 550 at 1.074 | 1.074749156 | 549/646/741/833 ; - | 41.2, 1.000 / - |
| kanaryflop__razor_1 | ss | 570 | 0.8430, detected (563 ps) | 0.843 .. 1.114 | 1264 at 1.083 | 1.083462616 | 1183/1426/1667/1890 ; - | 102.6, 1.000 / - |
| kanaryflop__razor_1 | ff | 210 | 0.9664, detected (205 ps) | 0.966 .. 1.068 | 335 at 1.056 | 1.057123185 | 329/379/430/479 ; - | 21.8, 1.000 / - |
| kanaryflop__razor_2 | tt | 310 | 0.9487, detected (304 ps) | 0.949 .. 1.097 | 549 at 1.079 | 1.079596119 | 543/641/739/834 ; - | 42.2, 1.000 / - |
| kanaryflop__razor_2 | ss | 570 | 0.8568, detected (567 ps) | 0.857 .. 1.127 | 1703 at 1.095 | 1.09480766 | 1188/1432/1678/1903 ; - | 103.9, 1.000 / - |
| kanaryflop__razor_2 | ff | 200 | 0.9689, detected (196 ps) | 0.969 .. 1.073 | 331 at 1.060 | 1.060534745 | 321/373/425/476 ; - | 22.5, 1.000 / - |
| kanaryflop__razor_4 | tt | 340 | 0.9548, detected (330 ps) | 0.955 .. 1.075 | 567 at 1.059 | 1.059419445 | 548/651/754/854 ; - | 44.3, 1.000 / - |
| kanaryflop__razor_4 | ss | 630 | 0.8710, detected (627 ps) | 0.871 .. 1.086 | 1260 at 1.056 | 1.056644989 | 1211/1469/1730/2036 ; - | 118.8, 0.998 / - |
| kanaryflop__razor_4 | ff | 220 | 0.9761, detected (212 ps) | 0.976 .. 1.055 | 340 at 1.045 | 1.045473026 | 317/372/427/481 ; - | 23.8, 1.000 / - |

- kanaryflop__razor_1 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 tt: settling grows by 95 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 41 ps
- kanaryflop__razor_1 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ss: settling grows by 236 ps per decade of delta (R^2 0.9996): exponential regeneration, tau 103 ps
- kanaryflop__razor_1 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ff: settling grows by 50 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 22 ps
- kanaryflop__razor_2 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 tt: settling grows by 97 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 42 ps
- kanaryflop__razor_2 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ss: settling grows by 239 ps per decade of delta (R^2 0.9996): exponential regeneration, tau 104 ps
- kanaryflop__razor_2 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ff: settling grows by 52 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 23 ps
- kanaryflop__razor_4 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 tt: settling grows by 102 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 44 ps
- kanaryflop__razor_4 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ss: settling grows by 274 ps per decade of delta (R^2 0.9983): exponential regeneration, tau 119 ps
- kanaryflop__razor_4 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_4 ff: settling grows by 55 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 24 ps
