# expect: field 'supplies': supply 3.3 V is outside the range of the devices (nfet_01v8, pfet_01v8_hvt): allowed 0 < V <= 1.95
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8, 3.3]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
