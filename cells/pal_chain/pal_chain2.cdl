* pal_chain2: two pal_buf stages by abutment, hand-written.
* Stage 0 (p0, on PC) feeds stage 1 (p1, on PCB); every stage's outputs are pins.
.INCLUDE ../pal_buf/pal_buf.cdl

.SUBCKT pal_chain2 DIN DINB F0 FB0 F1 FB1 PC PCB VDD VSS
X0 DIN DINB F0 FB0 PC PCB VDD VSS pal_buf_p0
X1 F0 FB0 F1 FB1 PC PCB VDD VSS pal_buf_p1
.ENDS pal_chain2
