# expect: field 'devices.logic.pull_up': unknown pull-up device 'pfet_03v3'
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_03v3, pull_down: nfet_01v8}
