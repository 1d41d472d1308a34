# Rail polarity of every placed instance, read from the routed database (KF_ODB).
# Each met1 shape of an instance's VPWR / VGND pin must overlap met1 followpin rails of the net the
# pin is connected to, and of no other net; that net must be a power net for VPWR and a ground net
# for VGND (whatever the flow calls them: VPWR/VGND here, VDD/VSS in OpenROAD-flow-scripts).
# Writes KF_OUT/rails.txt (one line per instance) and prints KF_RAILS.
read_db $::env(KF_ODB)
set out $::env(KF_OUT)
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set dh_site kanaryflop_dh

set rails {}
foreach net [$block getNets] {
  if {[lsearch {POWER GROUND} [$net getSigType]] < 0} { continue }
  set netname [$net getName]
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if {[$w isVia]} { continue }
      if {[[$w getTechLayer] getName] ne "met1"} { continue }
      lappend rails [list $netname [$w xMin] [$w yMin] [$w xMax] [$w yMax]]
    }
  }
}

# a master-frame box to the placed frame, by the instance's orientation (LEF/DEF convention)
proc place_box {inst xl yl xh yh} {
  set m [$inst getMaster]
  set w [$m getWidth]
  set h [$m getHeight]
  lassign [$inst getLocation] ox oy
  switch [$inst getOrient] {
    R0   { set b [list $xl $yl $xh $yh] }
    MX   { set b [list $xl [expr {$h - $yh}] $xh [expr {$h - $yl}]] }
    MY   { set b [list [expr {$w - $xh}] $yl [expr {$w - $xl}] $yh] }
    R180 { set b [list [expr {$w - $xh}] [expr {$h - $yh}] [expr {$w - $xl}] [expr {$h - $yl}]] }
    default { error "unexpected orientation [$inst getOrient] of [$inst getName]" }
  }
  lassign $b a c d e
  return [list [expr {$ox + $a}] [expr {$oy + $c}] [expr {$ox + $d}] [expr {$oy + $e}]]
}

set f [open $out/rails.txt w]
set bad 0
set bad_dh 0
set ndh 0
set npins 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set site [$m getSite]
  set is_dh [expr {$site ne "NULL" && [$site getName] eq $dh_site}]
  if {$is_dh} { incr ndh }
  set checks {}
  foreach mt [$m getMTerms] {
    set pn [$mt getName]
    if {$pn ne "VPWR" && $pn ne "VGND"} { continue }
    set it [$inst findITerm $pn]
    set pnet [expr {$it eq "NULL" ? "NULL" : [$it getNet]}]
    if {$pnet eq "NULL"} {
      set want "(unconnected)"
    } elseif {[$pnet getSigType] ne [expr {$pn eq "VPWR" ? "POWER" : "GROUND"}]} {
      set want "([$pnet getName]:[$pnet getSigType])"
    } else {
      set want [$pnet getName]
    }
    foreach mp [$mt getMPins] {
      foreach g [$mp getGeometry] {
        if {[$g getTechLayer] eq "NULL" || [[$g getTechLayer] getName] ne "met1"} { continue }
        lassign [place_box $inst [$g xMin] [$g yMin] [$g xMax] [$g yMax]] bxl byl bxh byh
        set hit {}
        foreach rl $rails {
          lassign $rl rn xl yl xh yh
          if {$bxl < $xh && $bxh > $xl && $byl < $yh && $byh > $yl} { lappend hit $rn }
        }
        set hit [lsort -unique $hit]
        incr npins
        set ok [expr {$hit eq $want}]
        if {!$ok} {
          incr bad
          if {$is_dh} { incr bad_dh }
        }
        lappend checks [format "%s@y=%.2f:%s" $pn [expr {($byl + $byh) / 2.0 / $dbu}] \
            [expr {$ok ? "ok" : "BAD($hit)"}]]
      }
    }
  }
  puts $f [format "%s %s %s %s %s" [$inst getName] [$m getName] [expr {$is_dh ? "dh" : "sh"}] \
      [$inst getOrient] [join $checks " "]]
}
close $f
puts "KF_RAILS instances [llength [$block getInsts]] dh_instances $ndh rail_pins $npins bad $bad bad_dh $bad_dh"
exit
