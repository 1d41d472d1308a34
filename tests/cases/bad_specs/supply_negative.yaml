# expect: field 'supplies': supply -0.5 V is outside the range
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8, -0.5]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
