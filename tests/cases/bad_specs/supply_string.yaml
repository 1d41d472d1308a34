# expect: field 'supplies': expected a number in volts, got str '1.8V'
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8V]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
