# put one stage of ours (ACORN_OVER_STACK, default s0) right over a VDD via stack of the
# platform's power grid.
# pdngen (floorplan stage, before placement) drops a Metal1->TopMetal1 via stack on every
# VDD rail where a VDD TopMetal1 stripe crosses it; a double-height cell of ours has its VDD rail
# at mid-height. The cell keeps its Metal2/Metal3 out of that rail's band (acorn/slice.py
# PDN_KEEP_M2/M3), so it may sit anywhere: this block proves it on every run by fixing s0
# over the first such stack (centred on it) and letting the kit's DRC and LVS judge.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set rows [$block getRows]
set site [[lindex $rows 0] getSite]
set sw [$site getWidth]
set core [$block getCoreArea]
source [file join [file dirname [info script]] pdn_vias.tcl]
set vias {}
foreach v [acorn_rail_vias $block] {
  lassign $v vx0 vy0 vx1 vy1
  if { $vx0 >= [$core xMin] && $vx1 <= [$core xMax] } { lappend vias $v }
}
if { [llength $vias] == 0 } { error "acorn: no VDD via stack on a Metal1 rail inside the core" }
# R0 rows (VSS at the bottom) by origin y; a stack on the VDD rail at y sits in the middle
# of a double-height cell whose origin is on the R0 row one row below
array set r0 {}
foreach r $rows { if { [$r getOrient] eq "R0" } { set r0([lindex [$r getOrigin] 1]) 1 } }
set over [expr { [info exists ::env(ACORN_OVER_STACK)] ? $::env(ACORN_OVER_STACK) : "s0" }]
set inst [$block findInst $over]
if { $inst eq "NULL" } { error "acorn: no instance $over (ACORN_OVER_STACK)" }
set w [[$inst getMaster] getWidth]
set h [[$inst getMaster] getHeight]
set placed 0
foreach v [lsort -index 0 -integer $vias] {
  lassign $v vx0 vy0 vx1 vy1
  set y [expr { ($vy0 + $vy1) / 2 - $h / 2 }]
  if { ![info exists r0($y)] } { continue }
  set x [expr { [$core xMin] + (((($vx0 + $vx1) / 2 - $w / 2) - [$core xMin]) / $sw) * $sw }]
  if { $x < [$core xMin] || $x + $w > [$core xMax] } { continue }
  $inst setOrient R0
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  puts "acorn: $over fixed at ([expr {double($x) / $dbu}], [expr {double($y) / $dbu}]) over the VDD via stack at x [expr {double($vx0) / $dbu}]..[expr {double($vx1) / $dbu}]"
  set placed 1
  break
}
if { !$placed } { error "acorn: found no VDD via stack at mid-height of an R0 double row" }
