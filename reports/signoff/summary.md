# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | PASS 3.1 | PASS 11.2 | PASS 0.6 | PASS 64.9 | PASS 0.3 | PASS 0.5 | 81.6 | PASS |
| kanaryflop__razor_2 | PASS 3.8 | PASS 11.1 | PASS 0.6 | PASS 75.7 | PASS 0.2 | PASS 0.3 | 92.9 | PASS |
| kanaryflop__razor_4 | PASS 3.8 | PASS 10.5 | PASS 0.6 | PASS 76.4 | PASS 0.2 | PASS 0.3 | 93.2 | PASS |
