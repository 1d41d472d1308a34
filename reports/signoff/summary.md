# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 5.2 | PASS 19.0 | PASS 1.0 | PASS 114.0 | PASS 0.4 | PASS 0.7 | 140.7 | PASS |
| kanaryflop__or4_1 | PASS 5.2 | PASS 18.8 | PASS 1.0 | PASS 119.1 | PASS 0.3 | PASS 0.6 | 145.5 | PASS |
| kanaryflop__or4_2 | PASS 5.3 | PASS 18.6 | PASS 1.0 | PASS 121.9 | PASS 0.2 | PASS 0.5 | 148.1 | PASS |
| kanaryflop__razor_1 | PASS 6.9 | PASS 18.4 | PASS 1.1 | PASS 138.8 | PASS 0.2 | PASS 0.4 | 166.4 | PASS |
| kanaryflop__razor_2 | PASS 7.1 | PASS 18.7 | PASS 1.1 | PASS 142.7 | PASS 0.2 | PASS 0.4 | 170.7 | PASS |
