# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 2.6 | PASS 9.1 | PASS 1.4 | PASS 2.3 | PASS 0.1 | PASS 0.3 | 16.1 | PASS |
| kanaryflop__or4_1 | PASS 2.6 | PASS 9.5 | PASS 1.2 | PASS 4.6 | PASS 0.1 | PASS 0.3 | 18.6 | PASS |
| kanaryflop__or4_2 | PASS 2.6 | PASS 9.4 | PASS 1.3 | PASS 4.7 | PASS 0.1 | PASS 0.3 | 18.7 | PASS |
| kanaryflop__razor_1 | PASS 3.3 | PASS 9.3 | PASS 1.3 | PASS 9.0 | PASS 0.1 | PASS 0.3 | 23.6 | PASS |
| kanaryflop__razor_2 | PASS 3.0 | PASS 9.6 | PASS 1.5 | PASS 9.8 | PASS 0.1 | PASS 0.3 | 24.6 | PASS |
| kanaryflop__razor_4 | PASS 3.1 | PASS 9.6 | PASS 1.3 | PASS 11.4 | PASS 0.1 | PASS 0.3 | 26.1 | PASS |
