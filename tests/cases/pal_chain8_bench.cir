* PAL chain 8 stages, 10 MHz, tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.options savecurrents=0
.options chgtol=1e-17 trtol=1
.include cells0_pal_buf.spice
VPC pc 0 SIN(0.6 0.6 10000000 0 0 -90)
VPCB pcb 0 SIN(0.6 0.6 10000000 0 0 90)
VVDD vdd 0 1.2
VVSS vss 0 0
VBIT bit 0 PWL(0.000000e+00 1 4.950000e-08 1 5.050000e-08 1 1.495000e-07 1 1.505000e-07 1 2.495000e-07 1 2.505000e-07 0 3.495000e-07 0 3.505000e-07 1 4.495000e-07 1 4.505000e-07 0 5.495000e-07 0 5.505000e-07 0 6.495000e-07 0 6.505000e-07 0 7.495000e-07 0 7.505000e-07 1 8.495000e-07 1 8.505000e-07 1 9.495000e-07 1 9.505000e-07 1 1.049500e-06 1 1.050500e-06 0 1.149500e-06 0 1.150500e-06 1 1.249500e-06 1 1.250500e-06 0 1.349500e-06 0 1.350500e-06 0)
BINA in_a 0 V = v(pcb) * v(bit)
BINAB in_ab 0 V = v(pcb) * (1 - v(bit))
VIPC0 pc s0_pc 0
VIPCB0 pcb s0_pcb 0
XS0 in_a in_ab s0_f s0_fb s0_pc s0_pcb vdd vss pal_buf_p0
CLF0 s0_f 0 2.000000e-15
CLFB0 s0_fb 0 2.000000e-15
VIPC1 pc s1_pc 0
VIPCB1 pcb s1_pcb 0
XS1 s0_f s0_fb s1_f s1_fb s1_pc s1_pcb vdd vss pal_buf_p1
CLF1 s1_f 0 2.000000e-15
CLFB1 s1_fb 0 2.000000e-15
VIPC2 pc s2_pc 0
VIPCB2 pcb s2_pcb 0
XS2 s1_f s1_fb s2_f s2_fb s2_pc s2_pcb vdd vss pal_buf_p0
CLF2 s2_f 0 2.000000e-15
CLFB2 s2_fb 0 2.000000e-15
VIPC3 pc s3_pc 0
VIPCB3 pcb s3_pcb 0
XS3 s2_f s2_fb s3_f s3_fb s3_pc s3_pcb vdd vss pal_buf_p1
CLF3 s3_f 0 2.000000e-15
CLFB3 s3_fb 0 2.000000e-15
VIPC4 pc s4_pc 0
VIPCB4 pcb s4_pcb 0
XS4 s3_f s3_fb s4_f s4_fb s4_pc s4_pcb vdd vss pal_buf_p0
CLF4 s4_f 0 2.000000e-15
CLFB4 s4_fb 0 2.000000e-15
VIPC5 pc s5_pc 0
VIPCB5 pcb s5_pcb 0
XS5 s4_f s4_fb s5_f s5_fb s5_pc s5_pcb vdd vss pal_buf_p1
CLF5 s5_f 0 2.000000e-15
CLFB5 s5_fb 0 2.000000e-15
VIPC6 pc s6_pc 0
VIPCB6 pcb s6_pcb 0
XS6 s5_f s5_fb s6_f s6_fb s6_pc s6_pcb vdd vss pal_buf_p0
CLF6 s6_f 0 2.000000e-15
CLFB6 s6_fb 0 2.000000e-15
VIPC7 pc s7_pc 0
VIPCB7 pcb s7_pcb 0
XS7 s6_f s6_fb s7_f s7_fb s7_pc s7_pcb vdd vss pal_buf_p1
CLF7 s7_f 0 2.000000e-15
CLFB7 s7_fb 0 2.000000e-15
VIPC8 pc s8_pc 0
VIPCB8 pcb s8_pcb 0
XS8 s7_f s7_fb s8_f s8_fb s8_pc s8_pcb vdd vss pal_buf_p0
CLF8 s8_f 0 2.000000e-15
CLFB8 s8_fb 0 2.000000e-15
VIPC9 pc s9_pc 0
VIPCB9 pcb s9_pcb 0
XS9 s8_f s8_fb s9_f s9_fb s9_pc s9_pcb vdd vss pal_buf_p1
CLF9 s9_f 0 2.000000e-15
CLFB9 s9_fb 0 2.000000e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(pc) v(pcb) i(vpc) i(vpcb) v(in_a) v(in_ab) v(s0_f) v(s0_fb) i(vipc0) i(vipcb0) v(s1_f) v(s1_fb) i(vipc1) i(vipcb1) v(s2_f) v(s2_fb) i(vipc2) i(vipcb2) v(s3_f) v(s3_fb) i(vipc3) i(vipcb3) v(s4_f) v(s4_fb) i(vipc4) i(vipcb4) v(s5_f) v(s5_fb) i(vipc5) i(vipcb5) v(s6_f) v(s6_fb) i(vipc6) i(vipcb6) v(s7_f) v(s7_fb) i(vipc7) i(vipcb7) i(vipc8) i(vipcb8) i(vipc9) i(vipcb9)
tran 5.000000e-10 1.300000e-06 0 5.000000e-10
wrdata waves.txt v(pc) v(pcb) i(vpc) i(vpcb) v(in_a) v(in_ab) v(s0_f) v(s0_fb) i(vipc0) i(vipcb0) v(s1_f) v(s1_fb) i(vipc1) i(vipcb1) v(s2_f) v(s2_fb) i(vipc2) i(vipcb2) v(s3_f) v(s3_fb) i(vipc3) i(vipcb3) v(s4_f) v(s4_fb) i(vipc4) i(vipcb4) v(s5_f) v(s5_fb) i(vipc5) i(vipcb5) v(s6_f) v(s6_fb) i(vipc6) i(vipcb6) v(s7_f) v(s7_fb) i(vipc7) i(vipcb7) i(vipc8) i(vipcb8) i(vipc9) i(vipcb9)
quit
.endc
.end
