* pal_buf: one PAL buffer stage, hand-written (not extracted from layout).
* N1/N2 pass PC to F/FB when A/AB is high; Q1/Q2 are the cross-coupled PMOS
* pair. PMOS bulk (the ntap ring's NWell island) is on the stage's own power
* clock. pal_buf_p0 is clocked by PC, pal_buf_p1 by PCB; the other strap and
* the VDD rail only pass through the cell.
.SUBCKT pal_buf_p0 A AB F FB PC PCB VDD VSS
MN1 F A PC VSS sg13_lv_nmos W=2.5u L=0.13u ng=1 m=1
MN2 FB AB PC VSS sg13_lv_nmos W=2.5u L=0.13u ng=1 m=1
MQ1 F FB PC PC sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MQ2 FB F PC PC sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
.ENDS pal_buf_p0

.SUBCKT pal_buf_p1 A AB F FB PC PCB VDD VSS
MN1 F A PCB VSS sg13_lv_nmos W=2.5u L=0.13u ng=1 m=1
MN2 FB AB PCB VSS sg13_lv_nmos W=2.5u L=0.13u ng=1 m=1
MQ1 F FB PCB PCB sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
MQ2 FB F PCB PCB sg13_lv_pmos W=0.3u L=0.13u ng=1 m=1
.ENDS pal_buf_p1
