# expect: field 'min_nfet_w': nfet width 0.3 um is below the library minimum; allowed: >= 0.36 um
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
min_nfet_w: 0.3
