# What the library does not meet yet

Written by `kanaryflop not-met` (kanaryflop/verify/not_met.py) from the specs, the library and the built GDS (build/cells); not edited by hand. Layout figures as in reports/layout_metrics.md.

13 rows.

| what | cell/family | measured | target | why |
|---|---|---|---|---|
| cell the specs ask for, not in the library | kanaryflop__razor_4 | not built | in the library | narrowest arrangement 15.64 um > 15.18 um (latch-up tap distance in the abutment array) |
| family without a generator | family canary_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family double_sampling_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family razor_ff_reset, drives X1/X2/X4 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family transition_detector_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| cell width | kanaryflop__razor_1 | 31 sites (14.26 um) | at most 29 sites | ORFS sky130hd's tap checkerboard leaves 29 sites between the taps a double-height cell spans; wider cells stay unplaced (tech.MAX_CELL_SITES) |
| cell width | kanaryflop__razor_2 | 32 sites (14.72 um) | at most 29 sites | ORFS sky130hd's tap checkerboard leaves 29 sites between the taps a double-height cell spans; wider cells stay unplaced (tech.MAX_CELL_SITES) |
| wiring style: met2 in the cell | kanaryflop__razor_1 | 13 shapes, 16.8 % of the area | none | a cell wires on li1 and met1; met2 is the block router's |
| wiring style: via1 in the cell | kanaryflop__razor_1 | 33 cuts | none | a cell wires on li1 and met1; via1 is the block router's |
| wiring style: met1 outside the rails | kanaryflop__razor_1 | 20.3 % of the area | at most 10 % | met1 only where li1 cannot cross (the kit's cells: 0-10 %) |
| wiring style: met2 in the cell | kanaryflop__razor_2 | 12 shapes, 19.0 % of the area | none | a cell wires on li1 and met1; met2 is the block router's |
| wiring style: via1 in the cell | kanaryflop__razor_2 | 35 cuts | none | a cell wires on li1 and met1; via1 is the block router's |
| wiring style: met1 outside the rails | kanaryflop__razor_2 | 21.0 % of the area | at most 10 % | met1 only where li1 cannot cross (the kit's cells: 0-10 %) |
