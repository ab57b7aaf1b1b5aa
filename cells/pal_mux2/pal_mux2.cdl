* pal_mux2: one PAL 2-input multiplexer stage, F = A.S + B.SB, with a clocked loser clamp;
* hand-written (not extracted). Twenty-two lv devices, every one W 0.15 um.
* Pass network: two series NMOS a branch from the stage's clock, the select next to the
* clock: F = (S then A) | (SB then B), FB = (S then AB) | (SB then BB); the inner nodes
* XA, XB, XAB, XBB. Q1/Q2 are the cross-coupled PMOS pair, bulk on the stage's clock (the
* NWell island).
* The clamp of F, as pal_buf's with the complementary function as its gate condition:
* PFA passes AB to ZF while SB is low (S = 1), PFB passes BB to ZF while S is low; PF passes
* ZF to GF while the clock is low (L 0.5), CF then pulls F to VSS; RF1/RF2 empty GF once the
* clock is up. The same on FB with A, B, ZB and GB. Every clamp PMOS sits on a VDD well.
* pal_mux2_p0 is clocked by PC, pal_mux2_p1 by PCB; the other strap only passes through.
.SUBCKT pal_mux2_p0 A AB B BB S SB F FB PC PCB VDD VSS
MSA XA S PC VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNA F A XA VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MSB XB SB PC VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNB F B XB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MSAB XAB S PC VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNAB FB AB XAB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MSBB XBB SB PC VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNBB FB BB XBB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MQ1 F FB PC PC sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MQ2 FB F PC PC sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MCF F GF VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPFA ZF SB AB VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPFB ZF S BB VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPF GF PC ZF VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRF1 GF PC RF VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRF2 RF PC VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MCB FB GB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPBA ZB SB A VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPBB ZB S B VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPB GB PC ZB VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRB1 GB PC RB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRB2 RB PC VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
.ENDS pal_mux2_p0

.SUBCKT pal_mux2_p1 A AB B BB S SB F FB PC PCB VDD VSS
MSA XA S PCB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNA F A XA VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MSB XB SB PCB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNB F B XB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MSAB XAB S PCB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNAB FB AB XAB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MSBB XBB SB PCB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MNBB FB BB XBB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MQ1 F FB PCB PCB sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MQ2 FB F PCB PCB sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MCF F GF VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPFA ZF SB AB VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPFB ZF S BB VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPF GF PCB ZF VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRF1 GF PCB RF VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRF2 RF PCB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MCB FB GB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MPBA ZB SB A VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPBB ZB S B VDD sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
MPB GB PCB ZB VDD sg13_lv_pmos W=0.15u L=0.5u ng=1 m=1
MRB1 GB PCB RB VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
MRB2 RB PCB VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1 m=1
.ENDS pal_mux2_p1
