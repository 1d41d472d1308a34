# When ERR is valid

Produced by `kanaryflop err-valid --corners tt ss ff -j 4` against the Liberty files in `lib`. R+C extracted netlist, the detection bench's stimulus (D rising at CLK rise + a, 2 ns period, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival its own run continued 3 ns past CLK's fall. Times are after CLK's falling 50 % point; ERR is valid once within 10 % of VDD of its final value for good.

*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % grid, the aperture ends and 10 arrivals 2 ps apart just outside each), rounded up to 10 ps; the datasheet prints it and the detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in 1 ps steps. *Decision point*: where ERR's final value turns from 1 to 0, bisected to 0.1 fs; settling at offsets delta of 1e-12, 1e-13, 1e-14, 1e-15 s fitted to t0 + tau ln(1/delta).

| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 510 | 1.0529, detected (504 ps) | 1.053 .. 1.074 | 745 at 1.071 | 1.071132858 | 673/803/930/1052 ; - | 54.9, 1.000 / - |
| kanaryflop__razor_1 | ss | 940 | 1.0469, detected (940 ps) | 1.047 .. 1.087 | 1659 at 1.086 | 1.086186519 | 1480/1799/2133 ; - | 141.8, 1.000 / - |
| kanaryflop__razor_1 | ff | 330 | 1.0442, detected (329 ps) | 1.044 .. 1.055 | 465 at 1.054 | 1.054280876 | 396/465/547/602 ; - | 30.5, 0.995 / - |
| kanaryflop__razor_2 | tt | 510 | 1.0479, detected (507 ps) | 1.048 .. 1.074 | 708 at 1.069 | 1.069776962 | 703/839/987/1098 ; - | 58.0, 0.997 / - |
| kanaryflop__razor_2 | ss | 980 | 1.0419, detected (979 ps) | 1.042 .. 1.082 | 1761 at 1.082 | 1.082207513 | 1567/2040/2218 ; - | 141.3, 0.936 / - |
| kanaryflop__razor_2 | ff | 330 | 1.0392, detected (320 ps) | 1.039 .. 1.057 | 426 at 1.053 | 1.053710731 | 406/479/557/632 ; - | 32.9, 1.000 / - |

- kanaryflop__razor_1 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 tt: settling grows by 126 ps per decade of delta (R^2 0.9998): exponential regeneration, tau 55 ps
- kanaryflop__razor_1 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 3 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ss: settling grows by 326 ps per decade of delta (R^2 0.9998): exponential regeneration, tau 142 ps
- kanaryflop__razor_1 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ff: settling grows by 70 ps per decade of delta (R^2 0.9947): exponential regeneration, tau 30 ps
- kanaryflop__razor_2 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 tt: settling grows by 133 ps per decade of delta (R^2 0.9969): exponential regeneration, tau 58 ps
- kanaryflop__razor_2 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 3 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ss: the settling times near the decision point do not fit t0 + tau ln(1/delta) (R^2 < 0.95): no regeneration time constant is claimed
- kanaryflop__razor_2 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ff: settling grows by 76 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 33 ps
