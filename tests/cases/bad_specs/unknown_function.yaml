# expect: field 'function': unknown function 'razor_flop' (did you mean 'razor_ff'?)
name: badcell
function: razor_flop
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
