# acorn_rail_vias: the power grid's via stacks that reach down to a Metal1 rail, as
# {xMin yMin xMax yMax} in DBU (pdngen puts one wherever a TopMetal stripe crosses a rail).
proc acorn_rail_vias { block } {
  set vias {}
  foreach net [$block getNets] {
    if { [$net getSigType] ne "POWER" } { continue }
    foreach sw_ [$net getSWires] {
      foreach box [$sw_ getWires] {
        if { ![$box isVia] } { continue }
        set tv [$box getTechVia]
        set bv [$box getBlockVia]
        set bottom [expr { $tv ne "NULL" ? [[$tv getBottomLayer] getName] : ($bv ne "NULL" ? [[$bv getBottomLayer] getName] : "") }]
        if { $bottom eq "Metal1" } { lappend vias [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]] }
      }
    }
  }
  return $vias
}
