# When ERR is valid

Produced by `kanaryflop err-valid --corners tt ss ff -j 8` against the Liberty files in `lib`. R+C extracted netlist, the detection bench's stimulus (D rising at CLK rise + a, 2 ns period, the Liberty's first table slew on CLK and D, 4 fF on Q and ERR), each arrival its own run continued 3 ns past CLK's fall. Times are after CLK's falling 50 % point; ERR is valid once within 10 % of VDD of its final value for good.

*Stated*: the worst over every arrival outside the Liberty's apertures (the 1 % grid, the aperture ends and 10 arrivals 2 ps apart just outside each), rounded up to 10 ps; the datasheet prints it and the detection bench reads Q and ERR then. *Aperture*: the window-end aperture swept in 1 ps steps. *Decision point*: where ERR's final value turns from 1 to 0, bisected to 0.1 fs; settling at offsets delta of 1e-12, 1e-13, 1e-14, 1e-15 s fitted to t0 + tau ln(1/delta).

| cell | corner | stated ERR valid (ps) | worst outside: a (ns), region | aperture (ns) | aperture worst, 1 ps grid (ps at a ns) | decision a* (ns) | settling at delta 1e-12 .. 1e-15 s (ps) | tau (ps), R^2 ERR->1 / ERR->0 |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | tt | 480 | 1.0528, detected (480 ps) | 1.053 .. 1.077 | 653 at 1.073 | 1.0737635 | 653/778/902/1022 ; - | 53.5, 1.000 / - |
| kanaryflop__razor_1 | ss | 900 | 1.0518, detected (899 ps) | 1.052 .. 1.094 | 1460 at 1.092 | 1.092580934 | 1428/1754/2084/2393 ; - | 140.0, 1.000 / - |
| kanaryflop__razor_1 | ff | 320 | 1.0436, detected (314 ps) | 1.044 .. 1.059 | 448 at 1.056 | 1.055718063 | 385/451/518/585 ; - | 29.0, 1.000 / - |
| kanaryflop__razor_2 | tt | 500 | 1.0528, detected (499 ps) | 1.053 .. 1.077 | 704 at 1.072 | 1.07247047 | 683/818/952/1083 ; - | 58.0, 1.000 / - |
| kanaryflop__razor_2 | ss | 940 | 1.0468, detected (940 ps) | 1.047 .. 1.089 | 1538 at 1.088 | 1.088649568 | 1517/1909/2210 ; - | 150.4, 0.994 / - |
| kanaryflop__razor_2 | ff | 320 | 1.0436, detected (320 ps) | 1.044 .. 1.056 | 413 at 1.055 | 1.055172042 | 396/466/544/618 ; - | 32.3, 1.000 / - |

- kanaryflop__razor_1 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 tt: settling grows by 123 ps per decade of delta (R^2 0.9999): exponential regeneration, tau 53 ps
- kanaryflop__razor_1 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ss: settling grows by 322 ps per decade of delta (R^2 0.9998): exponential regeneration, tau 140 ps
- kanaryflop__razor_1 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_1 ff: settling grows by 67 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 29 ps
- kanaryflop__razor_2 tt: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 tt: settling grows by 133 ps per decade of delta (R^2 1.0000): exponential regeneration, tau 58 ps
- kanaryflop__razor_2 ss: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 3 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ss: settling grows by 346 ps per decade of delta (R^2 0.9941): exponential regeneration, tau 150 ps
- kanaryflop__razor_2 ff: past a* (ERR ends at 0) ERR never rose above 10 % of VDD at 4 of 4 offsets: nothing to settle on that side
- kanaryflop__razor_2 ff: settling grows by 74 ps per decade of delta (R^2 0.9997): exponential regeneration, tau 32 ps
