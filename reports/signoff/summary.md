# Sign-off summary

Each entry: PASS/FAIL and the check's run time in seconds (one core). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | total s | result |
|---|---|---|---|---|---|---|---|---|
| kanaryflop__razor_1 | PASS 4.5 | PASS 18.8 | PASS 0.8 | PASS 116.0 | PASS 0.2 | PASS 0.6 | 142.2 | PASS |
| kanaryflop__razor_2 | PASS 4.5 | PASS 19.4 | PASS 0.8 | PASS 115.4 | PASS 0.2 | PASS 0.6 | 142.7 | PASS |
| kanaryflop__razor_4 | PASS 4.9 | PASS 20.5 | PASS 0.8 | PASS 107.3 | PASS 0.3 | PASS 0.6 | 135.5 | PASS |
