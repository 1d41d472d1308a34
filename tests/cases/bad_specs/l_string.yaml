# expect: field 'l': expected a number in um, got str '150n'
name: badcell
function: razor_ff
drives: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
l: 150n
