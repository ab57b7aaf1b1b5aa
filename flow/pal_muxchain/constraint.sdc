# pal_muxchain: the power clocks as in pal_chain8 (its constraint.sdc says why). DIN feeds a
# p0 stage (a PCB-phase pulse); DB and DS feed the p1 mux stage directly (PC-phase pulses);
# F7/FB7 leave the last (p1) stage for a p0 reader.
set period 100.0
create_clock -name PC  -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports PC]
create_clock -name PCB -period $period -waveform [list [expr {$period / 2}] $period] [get_ports PCB]
set_clock_transition [expr {$period * asin(0.8) / acos(-1)}] [get_clocks {PC PCB}]
set_input_delay  [expr {$period / 4}] -clock PCB [get_ports {DIN DINB}]
set_input_delay  [expr {$period / 4}] -clock PC  [get_ports {DB DBB DS DSB}]
set_output_delay [expr {$period / 4}] -clock PC  [get_ports {F7 FB7}]
set_input_transition 0.5 [get_ports {DIN DINB DB DBB DS DSB}]
set_load 0.005 [get_ports {F7 FB7}]
