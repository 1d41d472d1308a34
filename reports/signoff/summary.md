# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 1.6 | PASS 5.7 | PASS 0.3 | PASS 25.9 | PASS 0.1 | PASS 0.2 | 34.5 | PASS |
| kanaryflop__or4_1 | PASS 1.6 | PASS 5.7 | PASS 0.3 | PASS 28.3 | PASS 0.1 | PASS 0.2 | 36.8 | PASS |
| kanaryflop__or4_2 | PASS 1.7 | PASS 5.8 | PASS 0.3 | PASS 27.9 | PASS 0.1 | PASS 0.2 | 36.6 | PASS |
| kanaryflop__razor_1 | PASS 1.7 | PASS 5.7 | PASS 0.3 | PASS 30.1 | PASS 0.1 | PASS 0.2 | 38.7 | PASS |
| kanaryflop__razor_2 | PASS 1.9 | PASS 5.9 | PASS 0.3 | PASS 30.4 | PASS 0.1 | PASS 0.2 | 39.5 | PASS |
| kanaryflop__razor_4 | PASS 1.9 | PASS 5.8 | PASS 0.3 | PASS 33.1 | PASS 0.1 | PASS 0.2 | 42.1 | PASS |
