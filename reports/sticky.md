# The sticky error latch fed directly by a Razor's ERR

Razor ERR wired to kanaryflop__errlatch_1 E (no gate), 200 cycles of seeded random D (seed 16) meeting the Razor's Liberty constraints with 50 ps margin, 2 ns clock; clean: both ERRs below 10 % VDD throughout; fault: D late inside the window at a seeded cycle sets the latch, which holds until CLR_B (`kanaryflop sticky`).

The netlist column: `rc` is the R+C extraction of the built GDS, `schematic` the topology's netlist (no parasitics).

| cell | netlist | corner | run | cycles | Q toggles | Razor ERR max (V) | latch max (V) | first ERR > 10 % (cycle) | latch set (cycle) | ngspice s | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | rc | tt | clean | 200 | 101 | 0.010 | 0.003 | None | None | 75.7 | pass |
| kanaryflop__razor_1 | rc | tt | fault | 200 | 99 | 1.863 | 1.801 | 78 | 78 | 75.9 | pass |
| kanaryflop__razor_1 | rc | ss | clean | 200 | 101 | 0.012 | 0.004 | None | None | 41.0 | pass |
| kanaryflop__razor_1 | rc | ss | fault | 200 | 99 | 1.658 | 1.625 | 78 | 78 | 40.1 | pass |
| kanaryflop__razor_2 | rc | tt | clean | 200 | 101 | 0.006 | 0.003 | None | None | 51.7 | pass |
| kanaryflop__razor_2 | rc | tt | fault | 200 | 99 | 1.855 | 1.801 | 78 | 78 | 47.0 | pass |
| kanaryflop__razor_2 | rc | ss | clean | 200 | 101 | 0.009 | 0.004 | None | None | 42.5 | pass |
| kanaryflop__razor_2 | rc | ss | fault | 200 | 99 | 1.650 | 1.625 | 78 | 78 | 44.9 | pass |
| kanaryflop__razor_4 | rc | tt | clean | 200 | 101 | 0.004 | 0.003 | None | None | 98.9 | pass |
| kanaryflop__razor_4 | rc | tt | fault | 200 | 99 | 1.834 | 1.801 | 78 | 78 | 100.5 | pass |
| kanaryflop__razor_4 | rc | ss | clean | 200 | 101 | 0.005 | 0.004 | None | None | 103.9 | pass |
| kanaryflop__razor_4 | rc | ss | fault | 200 | 99 | 1.632 | 1.625 | 78 | 78 | 103.2 | pass |
