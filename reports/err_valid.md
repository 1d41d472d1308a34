# When ERR is valid

Produced by `kanaryflop err-valid --corners tt ss ff -j 7` against the Liberty files in `lib`. R+C extracted netlist, the detection bench's stimulus (D rising at CLK rise + a, 2 ns period, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival its own run continued 3 ns past CLK's fall. Times are after CLK's falling 50 % point; ERR is valid once within 10 % of VDD of its final value for good.

*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % grid, the aperture ends and 10 arrivals 2 ps apart just outside each), rounded up to 10 ps; the datasheet prints it and the detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in 1 ps steps. *Decision point*: where ERR's final value turns from 1 to 0, bisected to 0.1 fs; settling at offsets delta of 1e-12, 1e-13, 1e-14, 1e-15 s fitted to t0 + tau ln(1/delta).

| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 510 | 1.0529, detected (503 ps) | 1.053 .. 1.074 | 750 at 1.071 | 1.071121078 | 674/804/936/1072 ; - | 57.6, 1.000 / - |
| kanaryflop__razor_1 | ss | 940 | 1.0469, detected (939 ps) | 1.047 .. 1.087 | 1631 at 1.086 | 1.086228663 | 1478/1813/2150/2487 ; - | 146.1, 1.000 / - |
| kanaryflop__razor_1 | ff | 330 | 1.0442, detected (329 ps) | 1.044 .. 1.055 | 463 at 1.054 | 1.05428571 | 396/465/537/606 ; - | 30.6, 1.000 / - |
| kanaryflop__razor_2 | tt | 510 | 1.0479, detected (506 ps) | 1.048 .. 1.074 | 708 at 1.069 | 1.069779769 | 703/844/989/1135 ; - | 62.5, 1.000 / - |
| kanaryflop__razor_2 | ss | 980 | 1.0419, detected (979 ps) | 1.042 .. 1.082 | 1712 at 1.082 | 1.082268083 | 1565/1925/2281/2590 ; - | 149.1, 0.999 / - |
| kanaryflop__razor_2 | ff | 330 | 1.0392, detected (320 ps) | 1.039 .. 1.057 | 425 at 1.053 | 1.053720985 | 406/481/559/639 ; - | 33.8, 1.000 / - |

- kanaryflop__razor_1 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 tt: settling grows by 133 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 58 ps
- kanaryflop__razor_1 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ss: settling grows by 336 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 146 ps
- kanaryflop__razor_1 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ff: settling grows by 70 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 31 ps
- kanaryflop__razor_2 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 tt: settling grows by 144 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 63 ps
- kanaryflop__razor_2 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ss: settling grows by 343 ps per decade of delta (R^2 0.9987): exponential regeneration, tau 149 ps
- kanaryflop__razor_2 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ff: settling grows by 78 ps per decade of delta (R^2 0.9998): exponential regeneration, tau 34 ps
