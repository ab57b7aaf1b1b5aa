# no optimisation may touch the chain. Every net is dont_touch (stored in
# the odb), so repair_design/repair_timing/CTS add no buffers on PC, PCB or the data rails.
# (Instances are not marked: a dont_touch instance is skipped by global_connect, VDD/VSS.)
foreach net [[ord::get_db_block] getNets] {
  $net setDoNotTouch 1
}
puts "acorn: dont_touch on [llength [[ord::get_db_block] getNets]] nets"
