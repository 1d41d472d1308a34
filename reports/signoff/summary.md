# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS 1.6 | PASS 5.7 | PASS 0.3 | PASS 27.5 | PASS 0.1 | PASS 0.2 | 36.0 | PASS |
| kanaryflop__or4_1 | PASS 1.7 | PASS 5.5 | PASS 0.3 | PASS 29.0 | PASS 0.1 | PASS 0.2 | 37.4 | PASS |
| kanaryflop__or4_2 | PASS 1.7 | PASS 5.9 | PASS 0.3 | PASS 28.8 | PASS 0.1 | PASS 0.2 | 37.6 | PASS |
| kanaryflop__razor_1 | PASS 1.7 | PASS 5.8 | PASS 0.3 | PASS 31.4 | PASS 0.1 | PASS 0.2 | 40.1 | PASS |
| kanaryflop__razor_2 | PASS 1.8 | PASS 5.7 | PASS 0.3 | PASS 32.3 | PASS 0.1 | PASS 0.2 | 41.1 | PASS |
| kanaryflop__razor_4 | PASS 1.9 | PASS 5.6 | PASS 0.4 | PASS 33.5 | PASS 0.1 | PASS 0.2 | 42.3 | PASS |
