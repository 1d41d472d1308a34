# Sign-off summary

Each entry: PASS/FAIL of the check (run times: `kanaryflop bench`). Details in <cell>.json.

| cell | drc_magic | drc_klayout | lvs | pex_sim | invariants | xor_kit | result |
|---|---|---|---|---|---|---|---|
| kanaryflop__errlatch_1 | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| kanaryflop__or4_1 | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| kanaryflop__or4_2 | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| kanaryflop__razor_1 | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| kanaryflop__razor_2 | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
| kanaryflop__razor_4 | PASS | PASS | PASS | PASS | PASS | PASS | PASS |
