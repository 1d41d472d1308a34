# The sticky error latch fed directly by a Razor's ERR

Razor ERR wired to kanaryflop__errlatch_1 E (no gate), 200 cycles of seeded random D (seed 16) meeting the Razor's Liberty constraints with 50 ps margin, 2 ns clock; clean: both ERRs below 10 % VDD throughout; fault: D late inside the window at a seeded cycle sets the latch, which holds until CLR_B (`kanaryflop sticky`).

The netlist column: `rc` is the R+C extraction of the built GDS (LVS against the topology the code states: `= topology` or `old layout`), `schematic` the topology's netlist (no parasitics).

| cell | netlist | corner | run | cycles | Q toggles | Razor ERR max (V) | latch max (V) | first ERR > 10 % (cycle) | latch set (cycle) | ngspice s | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | rc (old layout) | tt | clean | 200 | 101 | 1.514 | 0.042 | 14 | None | 37.5 | Razor ERR reached 1.514 V (> 0.180 V) in 50 of 200 cycles, first in cycle 14 (258.2 ps after its rising edge) |
| kanaryflop__razor_1 | rc (old layout) | tt | fault | 200 | 99 | 1.854 | 1.801 | 14 | 78 | 37.3 | before D arrived late: Razor ERR 1.514 V, latch 0.042 V (> 0.180 V); Razor ERR 1.485 V after the late cycle |
| kanaryflop__razor_1 | rc (old layout) | ss | clean | 200 | 101 | 1.362 | 0.010 | 14 | None | 33.3 | Razor ERR reached 1.362 V (> 0.160 V) in 50 of 200 cycles, first in cycle 14 (493.2 ps after its rising edge) |
| kanaryflop__razor_1 | rc (old layout) | ss | fault | 200 | 99 | 1.657 | 1.625 | 14 | 78 | 33.8 | before D arrived late: Razor ERR 1.362 V, latch 0.010 V (> 0.160 V); Razor ERR 1.298 V after the late cycle |
| kanaryflop__razor_2 | rc (old layout) | tt | clean | 200 | 101 | 1.835 | 1.802 | 14 | 14 | 41.0 | Razor ERR reached 1.835 V (> 0.180 V) in 50 of 200 cycles, first in cycle 14 (271.3 ps after its rising edge); latch ERR reached 1.802 V, first above 10 % in cycle 14, set (90 %) in cycle 14 |
| kanaryflop__razor_2 | rc (old layout) | tt | fault | 200 | 99 | 1.847 | 1.802 | 14 | 14 | 41.9 | before D arrived late: Razor ERR 1.835 V, latch 1.802 V (> 0.180 V); Razor ERR 1.834 V after the late cycle; latch not set between the late D and fall(k+1) (set at 2.90226e-08); latch 1.802 V after the clear |
| kanaryflop__razor_2 | rc (old layout) | ss | clean | 200 | 101 | 1.648 | 1.602 | 14 | 14 | 37.0 | Razor ERR reached 1.648 V (> 0.160 V) in 50 of 200 cycles, first in cycle 14 (513.5 ps after its rising edge); latch ERR reached 1.602 V, first above 10 % in cycle 14, set (90 %) in cycle 14 |
| kanaryflop__razor_2 | rc (old layout) | ss | fault | 200 | 99 | 1.650 | 1.625 | 14 | 14 | 37.5 | before D arrived late: Razor ERR 1.648 V, latch 1.602 V (> 0.160 V); Razor ERR 1.646 V after the late cycle; latch not set between the late D and fall(k+1) (set at 2.94921e-08); latch 1.602 V after the clear |
| kanaryflop__razor_4 | rc (old layout) | tt | clean | 200 | 101 | 1.827 | 1.802 | 14 | 14 | 49.9 | Razor ERR reached 1.827 V (> 0.180 V) in 50 of 200 cycles, first in cycle 14 (277.4 ps after its rising edge); latch ERR reached 1.802 V, first above 10 % in cycle 14, set (90 %) in cycle 14 |
| kanaryflop__razor_4 | rc (old layout) | tt | fault | 200 | 99 | 1.837 | 1.802 | 14 | 14 | 51.2 | before D arrived late: Razor ERR 1.827 V, latch 1.802 V (> 0.180 V); Razor ERR 1.825 V after the late cycle; latch not set between the late D and fall(k+1) (set at 2.90303e-08); latch 1.802 V after the clear |
| kanaryflop__razor_4 | rc (old layout) | ss | clean | 200 | 101 | 1.622 | 1.601 | 14 | 14 | 46.2 | Razor ERR reached 1.622 V (> 0.160 V) in 50 of 200 cycles, first in cycle 14 (527.1 ps after its rising edge); latch ERR reached 1.601 V, first above 10 % in cycle 14, set (90 %) in cycle 14 |
| kanaryflop__razor_4 | rc (old layout) | ss | fault | 200 | 99 | 1.640 | 1.625 | 14 | 14 | 46.4 | before D arrived late: Razor ERR 1.622 V, latch 1.601 V (> 0.160 V); Razor ERR 1.616 V after the late cycle; latch not set between the late D and fall(k+1) (set at 2.95946e-08); latch 1.601 V after the clear |
| kanaryflop__razor_1 | schematic | tt | clean | 200 | 101 | 0.009 | 0.003 | None | None | 28.2 | pass |
| kanaryflop__razor_1 | schematic | tt | fault | 200 | 99 | 1.863 | 1.801 | 78 | 78 | 27.0 | pass |
| kanaryflop__razor_1 | schematic | ss | clean | 200 | 101 | 0.013 | 0.004 | None | None | 24.7 | pass |
| kanaryflop__razor_1 | schematic | ss | fault | 200 | 99 | 1.667 | 1.625 | 78 | 78 | 30.9 | pass |
| kanaryflop__razor_2 | schematic | tt | clean | 200 | 101 | 0.005 | 0.003 | None | None | 28.5 | pass |
| kanaryflop__razor_2 | schematic | tt | fault | 200 | 99 | 1.855 | 1.801 | 78 | 78 | 43.3 | pass |
| kanaryflop__razor_2 | schematic | ss | clean | 200 | 101 | 0.009 | 0.004 | None | None | 29.6 | pass |
| kanaryflop__razor_2 | schematic | ss | fault | 200 | 99 | 1.659 | 1.625 | 78 | 78 | 37.6 | pass |
| kanaryflop__razor_4 | schematic | tt | clean | 200 | 101 | 0.003 | 0.003 | None | None | 52.3 | pass |
| kanaryflop__razor_4 | schematic | tt | fault | 200 | 99 | 1.838 | 1.801 | 78 | 78 | 44.9 | pass |
| kanaryflop__razor_4 | schematic | ss | clean | 200 | 101 | 0.005 | 0.004 | None | None | 48.2 | pass |
| kanaryflop__razor_4 | schematic | ss | fault | 200 | 99 | 1.644 | 1.625 | 78 | 78 | 32.9 | pass |
