# guard OpenRCX against ODB-0390. The PC/PCB straps of two abutting cells of ours form
# one Metal3 bar made of two pins of the same net; when the router lands a via exactly on the
# shared cell edge, the wire point lies in both pins and odb's order_wires (run by
# extract_parasitics) stops with "order_wires failed: net PCB, shorts to another term".
# The layout is fine (same net; LVS sees one net). Here the failure is caught, logged
# ("acorn: RCX skipped"), parasitics fall back to placement estimates and no 6_final.spef is
# written, so the flow can finish; signoff/block.py reports which way it went.
rename extract_parasitics acorn_orig_extract_parasitics
set ::acorn_rcx_ok 1
proc extract_parasitics { args } {
  if { [catch { acorn_orig_extract_parasitics {*}$args } msg] } {
    set ::acorn_rcx_ok 0
    puts "acorn: RCX skipped: $msg"
    estimate_parasitics -placement
  }
}
foreach cmd { write_spef read_spef } {
  rename $cmd acorn_orig_$cmd
  proc $cmd { args } [format {
    if { $::acorn_rcx_ok } { acorn_orig_%s {*}$args } else { puts "acorn: %s skipped (no RCX)" }
  } $cmd $cmd]
}
