# kanaryflop (PRE_PDN_TCL): take the rows of the library's double-height site out while pdngen
# runs; pdn_post.tcl puts them back. pdngen chooses each met1 followpin's net from the
# orientation of the rows it meets; the kanaryflop_dh rows (5.44 um, alternating R0/MX, VGND at
# both edges) overlap the platform's rows with another orientation, and some rails that must be
# VGND come out VPWR: every cell on them shorts the supplies, and neither routing nor the power
# grid check reports it. With only the platform's rows pdngen lays the same rails the
# double-height cells need (VGND, VPWR, VGND every 2.72 um).
set kf_block [ord::get_db_block]
set ::kanaryflop_rows {}
foreach row [$kf_block getRows] {
  set site [$row getSite]
  if {[$site getName] ne $::env(KANARYFLOP_SITE)} { continue }
  lappend ::kanaryflop_rows [list [$row getName] $site {*}[$row getOrigin] [$row getOrient] \
                               [$row getDirection] [$row getSiteCount] [$row getSpacing]]
  odb::dbRow_destroy $row
}
if {[llength $::kanaryflop_rows] == 0} {
  utl::error FLW 9801 "kanaryflop: no rows of site $::env(KANARYFLOP_SITE): is it in ADDITIONAL_SITES?"
}
utl::info FLW 9802 "kanaryflop: [llength $::kanaryflop_rows] rows of $::env(KANARYFLOP_SITE) out while pdngen runs"
