# pal_chain8 pins: data in on the left, data out on the right, the two power clocks on top.
set_io_pin_constraint -pin_names {DIN DINB}  -region left:*
set_io_pin_constraint -pin_names {DOUT DOUTB} -region right:*
set_io_pin_constraint -pin_names {PC PCB}     -region top:*
