# expect: field 'devices.logic.pullup': unknown field (did you mean 'pull_up'?)
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pullup: pfet_01v8_hvt, pull_down: nfet_01v8}
