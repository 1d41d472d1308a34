# expect: field 'l': L 0.13 um is below the device minimum; allowed: >= 0.15 um
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
l: 0.13
