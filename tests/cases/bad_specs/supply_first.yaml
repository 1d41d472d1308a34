# expect: field 'supplies': the first supply is 1.2 V; the first must be the nominal 1.8 V
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.2, 1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
