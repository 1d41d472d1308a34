# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__or4_1 | PASS 1.7 | PASS 5.6 | PASS 0.3 | PASS 27.7 | PASS 0.1 | PASS 0.2 | 35.8 | PASS |
| kanaryflop__or4_2 | PASS 1.7 | PASS 5.7 | PASS 0.3 | PASS 28.2 | PASS 0.1 | PASS 0.2 | 36.4 | PASS |
