# pal_muxchain pins: data in on the left, the mux's B and S inputs at the bottom, data out
# on the right, the two power clocks on top.
set_io_pin_constraint -pin_names {DIN DINB}       -region left:*
set_io_pin_constraint -pin_names {DB DBB DS DSB}  -region bottom:*
set_io_pin_constraint -pin_names {F7 FB7}         -region right:*
set_io_pin_constraint -pin_names {PC PCB}         -region top:*
