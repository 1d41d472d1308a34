# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 1.9 | PASS 6.0 | PASS 0.3 | PASS 28.2 | PASS 0.1 | PASS 0.2 | 36.9 | PASS |
| kanaryflop__or4_1 | PASS 1.8 | PASS 5.7 | PASS 0.4 | PASS 29.7 | PASS 0.1 | PASS 0.3 | 38.1 | PASS |
| kanaryflop__or4_2 | PASS 1.9 | PASS 5.3 | PASS 0.3 | PASS 29.8 | PASS 0.1 | PASS 0.3 | 37.9 | PASS |
