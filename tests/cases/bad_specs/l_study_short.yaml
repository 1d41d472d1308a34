# expect: field 'nfet_l_study': L 0.12 um is not longer than the nfet minimum; allowed: L > 0.15 um
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
nfet_l_study: [0.5, 0.12]
