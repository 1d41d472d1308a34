# expect: field 'corners': unknown corner 'tf'; allowed: tt, ss, ff, sf, fs
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, tf]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
