# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 1.2 | PASS 4.3 | PASS 0.2 | PASS 16.7 | PASS 0.1 | PASS 0.2 | 23.1 | PASS |
| kanaryflop__or4_1 | PASS 1.2 | PASS 4.3 | PASS 0.2 | PASS 17.5 | PASS 0.1 | PASS 0.1 | 23.9 | PASS |
| kanaryflop__or4_2 | PASS 1.2 | PASS 4.2 | PASS 0.2 | PASS 17.8 | PASS 0.1 | PASS 0.2 | 24.2 | PASS |
