# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | PASS 4.8 | PASS 17.6 | PASS 0.8 | PASS 85.2 | PASS 0.2 | PASS 0.3 | 110.5 | PASS |
| kanaryflop__razor_2 | PASS 4.1 | PASS 17.8 | PASS 0.9 | PASS 88.6 | PASS 0.2 | PASS 0.6 | 113.8 | PASS |
| kanaryflop__razor_4 | PASS 4.6 | PASS 18.2 | PASS 0.6 | PASS 91.9 | PASS 0.2 | PASS 0.4 | 117.6 | PASS |
