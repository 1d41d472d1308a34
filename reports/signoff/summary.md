# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 3.2 | PASS 9.2 | PASS 0.5 | PASS 55.0 | PASS 0.1 | PASS 0.3 | 68.6 | PASS |
| kanaryflop__or4_1 | PASS 3.4 | PASS 10.4 | PASS 0.5 | PASS 51.5 | PASS 0.1 | PASS 0.2 | 66.6 | PASS |
| kanaryflop__or4_2 | PASS 3.1 | PASS 9.0 | PASS 0.7 | PASS 53.4 | PASS 0.2 | PASS 0.4 | 67.1 | PASS |
