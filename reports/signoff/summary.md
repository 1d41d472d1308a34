# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | PASS 4.3 | PASS 21.5 | PASS 1.1 | PASS 210.6 | PASS 0.7 | PASS 1.1 | 242.0 | PASS |
| kanaryflop__razor_2 | PASS 4.7 | PASS 18.8 | PASS 1.8 | PASS 217.6 | PASS 0.3 | PASS 0.6 | 246.4 | PASS |
| kanaryflop__razor_4 | PASS 5.6 | PASS 15.6 | PASS 1.3 | PASS 221.8 | PASS 0.6 | PASS 0.7 | 247.8 | PASS |
