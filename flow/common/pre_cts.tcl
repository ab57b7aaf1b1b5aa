# PC and PCB are power clocks (sine sources that drive the cells' channels), not
# a clock tree to be buffered; CTS would split them (it tries to, even with the nets
# dont_touch: ODB-0372). This ORFS has no SKIP_CTS, so clock_tree_synthesis is replaced by a
# no-op for this step only. The SDC clocks stay as they are for the later stages.
foreach n {PC PCB} {
  set net [[ord::get_db_block] findNet $n]
  puts "acorn: net $n dont_touch=[$net isDoNotTouch] sinks=[llength [$net getITerms]]"
}
rename clock_tree_synthesis acorn_orig_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  puts "acorn: clock_tree_synthesis skipped (PC/PCB are power clocks)"
}
