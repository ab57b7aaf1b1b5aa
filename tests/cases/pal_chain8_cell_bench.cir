* PAL chain 8 stages, 100 MHz, ss
.lib cornerMOSlv.lib mos_ss_mismatch
.options seed=7
.temp -40
.options savecurrents=0
.options chgtol=1e-17 trtol=1
.include cells0_pal_buf.spice
.include cells1_fake_chain8.spice
VPC pc 0 SIN(0.6 0.6 100000000 0 0 -90)
VPCB pcb 0 SIN(0.6 0.6 100000000 0 0 90)
VVDD vdd 0 1.2
VVSS vss 0 0
VBIT bit 0 PWL(0.000000e+00 1 4.950000e-09 1 5.050000e-09 1 1.495000e-08 1 1.505000e-08 1 2.495000e-08 1 2.505000e-08 0 3.495000e-08 0 3.505000e-08 1 4.495000e-08 1 4.505000e-08 0 5.495000e-08 0 5.505000e-08 0 6.495000e-08 0 6.505000e-08 0 7.495000e-08 0 7.505000e-08 1 8.495000e-08 1 8.505000e-08 1 9.495000e-08 1 9.505000e-08 1 1.049500e-07 1 1.050500e-07 0 1.149500e-07 0 1.150500e-07 1 1.249500e-07 1 1.250500e-07 0 1.349500e-07 0 1.350500e-07 0)
BINA in_a 0 V = v(pcb) * v(bit)
BINAB in_ab 0 V = v(pcb) * (1 - v(bit))
XCHAIN in_a in_ab s0_f s0_fb s1_f s1_fb s2_f s2_fb s3_f s3_fb s4_f s4_fb s5_f s5_fb s6_f s6_fb s7_f s7_fb pc pcb vdd vss pal_chain8
VIPC8 pc s8_pc 0
VIPCB8 pcb s8_pcb 0
XS8 s7_f s7_fb s8_f s8_fb s8_pc s8_pcb vdd vss pal_buf_p0
VIPC9 pc s9_pc 0
VIPCB9 pcb s9_pcb 0
XS9 s8_f s8_fb s9_f s9_fb s9_pc s9_pcb vdd vss pal_buf_p1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(pc) v(pcb) i(vpc) i(vpcb) v(in_a) v(in_ab) v(s0_f) v(s0_fb) v(s1_f) v(s1_fb) v(s2_f) v(s2_fb) v(s3_f) v(s3_fb) v(s4_f) v(s4_fb) v(s5_f) v(s5_fb) v(s6_f) v(s6_fb) v(s7_f) v(s7_fb) i(vipc8) i(vipcb8) i(vipc9) i(vipcb9)
tran 5.000000e-11 1.300000e-07 0 5.000000e-11
wrdata waves.txt v(pc) v(pcb) i(vpc) i(vpcb) v(in_a) v(in_ab) v(s0_f) v(s0_fb) v(s1_f) v(s1_fb) v(s2_f) v(s2_fb) v(s3_f) v(s3_fb) v(s4_f) v(s4_fb) v(s5_f) v(s5_fb) v(s6_f) v(s6_fb) v(s7_f) v(s7_fb) i(vipc8) i(vipcb8) i(vipc9) i(vipcb9)
quit
.endc
.end
