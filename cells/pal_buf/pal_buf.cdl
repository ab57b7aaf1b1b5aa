* pal_buf: one PAL buffer stage with a clocked loser clamp, hand-written (not extracted).
* N1/N2 pass the stage's clock to F/FB when A/AB is high; Q1/Q2 are the cross-coupled
* PMOS pair, bulk on the stage's clock (the NWell island). The clamp of F: PF passes AB to
* GF while the clock is low (PMOS, L 0.5, bulk VDD), CF then pulls F to VSS; RF1/RF2 empty GF
* once the clock is up. The same on FB with A and GB. pal_buf_p0 is clocked by PC,
* pal_buf_p1 by PCB; the other strap only passes through the cell.
.SUBCKT pal_buf_p0 A AB F FB PC PCB VDD VSS
MN1 F A PC VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 FB AB PC VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MQ1 F FB PC PC sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MQ2 FB F PC PC sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MCF F GF VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPF GF PC AB VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRF1 GF PC RF VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRF2 RF PC VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MCB FB GB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPB GB PC A VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRB1 GB PC RB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRB2 RB PC VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
.ENDS pal_buf_p0

.SUBCKT pal_buf_p1 A AB F FB PC PCB VDD VSS
MN1 F A PCB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MN2 FB AB PCB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MQ1 F FB PCB PCB sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MQ2 FB F PCB PCB sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MCF F GF VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPF GF PCB AB VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRF1 GF PCB RF VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRF2 RF PCB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MCB FB GB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPB GB PCB A VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRB1 GB PCB RB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRB2 RB PCB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
.ENDS pal_buf_p1
