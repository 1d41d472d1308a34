# expect: field 'devices.logic.pull_down': unknown pull-down device 'nfet_01v8_hvt' (did you mean 'nfet_01v8_lvt'?)
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8_hvt}
