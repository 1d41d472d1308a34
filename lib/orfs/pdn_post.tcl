# kanaryflop (POST_PDN_TCL): the double-height rows pdn_pre.tcl took out, back as they were.
set kf_block [ord::get_db_block]
foreach r $::kanaryflop_rows {
  lassign $r name site x y orient dir count spacing
  odb::dbRow_create $kf_block $name $site $x $y $orient $dir $count $spacing
}
utl::info FLW 9803 "kanaryflop: [llength $::kanaryflop_rows] rows of $::env(KANARYFLOP_SITE) back"
