# Read a routed ORFS block (.odb), write its CDL (fillers and decaps included) and a
# plain-text fact sheet for the block report. Run by signoff/block.py:
#   openroad -no_init -exit block_db.tcl   with env ACORN_ODB, ACORN_CDL_MASTERS (list),
#   ACORN_CDL_OUT, ACORN_FACTS_OUT.
read_db $::env(ACORN_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc um { v } { return [format %.2f [expr { double($v) / $::dbu }]] }

write_cdl -include_fillers -masters $::env(ACORN_CDL_MASTERS) $::env(ACORN_CDL_OUT)

set f [open $::env(ACORN_FACTS_OUT) w]
set die [$block getDieArea]
set core [$block getCoreArea]
puts $f "die [um [$die xMin]] [um [$die yMin]] [um [$die xMax]] [um [$die yMax]]"
puts $f "core [um [$core xMin]] [um [$core yMin]] [um [$core xMax]] [um [$core yMax]]"
set ys {}
array set row_orient {}
foreach r [$block getRows] {
  lappend ys [lindex [$r getOrigin] 1]
  set row_orient([lindex [$r getOrigin] 1]) [$r getOrient]
}
set ys [lsort -integer -unique $ys]
# ours: double-height masters (two rows tall; no kit cell is)
set row_h [[[lindex [$block getRows] 0] getSite] getHeight]
puts $f "rows [llength $ys]"
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  puts $f "inst [$inst getName] [$m getName] [$m getType]"
  if { [$m getHeight] == 2 * $row_h } {
    set loc [$inst getLocation]
    puts $f "place [$inst getName] [$m getName] row [lsearch -exact $ys [lindex $loc 1]]\
 $row_orient([lindex $loc 1]) [$inst getOrient] [um [lindex $loc 0]] [um [lindex $loc 1]]"
  }
}
foreach bt [$block getBTerms] {
  set bb [$bt getBBox]
  set layer "-"
  foreach bp [$bt getBPins] { foreach box [$bp getBoxes] { set layer [[$box getTechLayer] getName] } }
  puts $f "pin [$bt getName] $layer [um [$bb xMin]] [um [$bb yMin]]"
}
foreach net [$block getNets] {
  if { [$net getSigType] eq "POWER" || [$net getSigType] eq "GROUND" } { continue }
  puts $f "net [$net getName] iterms [llength [$net getITerms]] bterms [llength [$net getBTerms]]"
}
close $f
