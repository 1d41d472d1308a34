# What the library does not meet yet

Written by `kanaryflop not-met` (kanaryflop/verify/not_met.py) from the specs, the library and the built GDS (build/cells); not edited by hand. Layout figures as in reports/layout_metrics.md.

5 rows.

| what | cell/family | measured | target | why |
|---|---|---|---|---|
| family without a generator | family canary_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family double_sampling_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family razor_ff_reset, drives X1/X2/X4 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| family without a generator | family transition_detector_ff, drives X1/X2 | no generator | every spec drive in the library | no generator module in library.FAMILIES yet |
| tests wall projected for the specs' cells | library at db077d1 | 2888 s | <= 1800 s on 2 cores | the test suite must stay within its time as the library grows to the specs' cells (issue 20; kanaryflop bench, reports/bench.md) |
