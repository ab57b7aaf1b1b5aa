# every double-height cell of ours (a master two rows tall: no kit cell is) must have its
# origin on a row of orientation R0 (VSS at the bottom, VDD at mid-height on the MX row
# above, VSS on top) and must not be flipped about the x axis (LEF SYMMETRY Y: R0 or MY
# only). Errors out otherwise.
set block [ord::get_db_block]
set ::acorn_row_h [[[lindex [$block getRows] 0] getSite] getHeight]
proc acorn_ours { m } { return [expr { [$m getHeight] == 2 * $::acorn_row_h }] }
array set row_orient {}
foreach r [$block getRows] { set row_orient([lindex [$r getOrigin] 1]) [$r getOrient] }
set bad 0
foreach inst [$block getInsts] {
  if { ![acorn_ours [$inst getMaster]] } { continue }
  set m [[$inst getMaster] getName]
  set y [lindex [$inst getLocation] 1]
  set ro [expr { [info exists row_orient($y)] ? $row_orient($y) : "none" }]
  set orient [$inst getOrient]
  if { $ro ne "R0" || ($orient ne "R0" && $orient ne "MY") } {
    puts "acorn: ERROR [$inst getName] ($m) at y=$y on a row of orientation $ro, cell orient $orient"
    incr bad
  } else {
    puts "acorn: [$inst getName] ($m) y=$y row R0 orient $orient"
  }
}
if { $bad } { error "acorn: $bad double-height instance(s) not on an R0 row / wrongly flipped" }

# At least one of our cells must sit over a VDD via stack (pre_place.tcl puts one there): the
# block's DRC and LVS then show that the cell tolerates the power grid's stacks.
source [file join [file dirname [info script]] pdn_vias.tcl]
set vias [acorn_rail_vias $block]
set over 0
foreach inst [$block getInsts] {
  if { ![acorn_ours [$inst getMaster]] } { continue }
  set bb [$inst getBBox]
  foreach v $vias {
    lassign $v vx0 vy0 vx1 vy1
    if { $vx1 > [$bb xMin] && $vx0 < [$bb xMax] && $vy1 > [$bb yMin] + 500 && $vy0 < [$bb yMax] - 500 } {
      puts "acorn: [$inst getName] sits over a VDD via stack at ($vx0 $vy0 $vx1 $vy1)"
      incr over
    }
  }
}
if { $over == 0 } { error "acorn: no double-height cell over a VDD via stack: the block proves nothing about it" }
