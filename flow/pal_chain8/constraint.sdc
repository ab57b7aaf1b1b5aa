# pal_chain8: PC and PCB are the two power clocks (PCB = PC shifted by half a period).
# 10 MHz, inside the supported 0.3-100 MHz (README, the sign-off grid). Timing is nominal here:
# the router treats PC/PCB as clock-like signal nets; no CTS is built on them.
set period 100.0
create_clock -name PC  -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports PC]
create_clock -name PCB -period $period -waveform [list [expr {$period / 2}] $period] [get_ports PCB]
# In STA a power clock is a square clock whose edges are the sine's 50 % crossings; its
# transition is the sine's 10-90 % time, asin(0.8) / pi of a period (the Liberty's index_1;
# without it OpenSTA extrapolates the tables below their first point).
set_clock_transition [expr {$period * asin(0.8) / acos(-1)}] [get_clocks {PC PCB}]
set_input_delay  [expr {$period / 4}] -clock PCB [get_ports {DIN DINB}]
set_output_delay [expr {$period / 4}] -clock PC  [get_ports {DOUT DOUTB}]
set_input_transition 0.5 [get_ports {DIN DINB}]
set_load 0.005 [get_ports {DOUT DOUTB}]
