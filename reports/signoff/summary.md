# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 3.1 | PASS 13.9 | PASS 0.6 | PASS 102.5 | PASS 0.3 | PASS 0.5 | 122.5 | PASS |
| kanaryflop__or4_1 | PASS 3.1 | PASS 13.4 | PASS 0.5 | PASS 102.3 | PASS 0.3 | PASS 0.7 | 121.6 | PASS |
| kanaryflop__or4_2 | PASS 3.0 | PASS 14.7 | PASS 0.6 | PASS 113.6 | PASS 0.3 | PASS 0.7 | 134.3 | PASS |
| kanaryflop__razor_1 | PASS 3.2 | PASS 14.4 | PASS 0.7 | PASS 128.7 | PASS 0.3 | PASS 0.5 | 149.3 | PASS |
| kanaryflop__razor_2 | PASS 3.6 | PASS 15.0 | PASS 0.5 | PASS 114.8 | PASS 0.3 | PASS 0.3 | 135.5 | PASS |
| kanaryflop__razor_4 | PASS 3.2 | PASS 14.6 | PASS 0.9 | PASS 126.6 | PASS 0.2 | PASS 0.3 | 147.5 | PASS |
