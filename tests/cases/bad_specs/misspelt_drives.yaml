# expect: field 'drievs': unknown field (did you mean 'drives'?)
name: badcell
function: razor_ff
drievs: [X1, X2]
supplies: [1.8]
corners: [tt, ss]
devices:
  logic: {pull_up: pfet_01v8_hvt, pull_down: nfet_01v8}
