# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 1.7 | PASS 5.8 | PASS 0.3 | PASS 23.6 | PASS 0.1 | PASS 0.2 | 32.2 | PASS |
| kanaryflop__or4_1 | PASS 1.7 | PASS 6.2 | PASS 0.4 | PASS 24.6 | PASS 0.1 | PASS 0.2 | 33.7 | PASS |
| kanaryflop__or4_2 | PASS 1.7 | PASS 5.7 | PASS 0.3 | PASS 24.0 | PASS 0.1 | PASS 0.2 | 32.6 | PASS |
| kanaryflop__razor_1 | PASS 2.1 | PASS 6.1 | PASS 0.4 | PASS 27.9 | PASS 0.1 | PASS 0.3 | 37.5 | PASS |
| kanaryflop__razor_2 | PASS 2.5 | PASS 6.2 | PASS 0.3 | PASS 29.4 | PASS 0.1 | PASS 0.2 | 39.3 | PASS |
