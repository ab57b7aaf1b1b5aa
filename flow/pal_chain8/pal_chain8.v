// pal_chain8: 8-stage PAL shift register, structural (no synthesis).
// Stage i is pal_buf_p(i mod 2); dual-rail data DIN/DINB -> DOUT/DOUTB.
// Power pins VDD/VSS are connected by the PDN (global_connect), not here.
module pal_chain8 (PC, PCB, DIN, DINB, DOUT, DOUTB);
  input PC, PCB, DIN, DINB;
  output DOUT, DOUTB;
  wire d1, d1b, d2, d2b, d3, d3b, d4, d4b, d5, d5b, d6, d6b, d7, d7b;
  pal_buf_p0 s0 (.A(DIN), .AB(DINB), .F(d1), .FB(d1b), .PC(PC), .PCB(PCB));
  pal_buf_p1 s1 (.A(d1), .AB(d1b), .F(d2), .FB(d2b), .PC(PC), .PCB(PCB));
  pal_buf_p0 s2 (.A(d2), .AB(d2b), .F(d3), .FB(d3b), .PC(PC), .PCB(PCB));
  pal_buf_p1 s3 (.A(d3), .AB(d3b), .F(d4), .FB(d4b), .PC(PC), .PCB(PCB));
  pal_buf_p0 s4 (.A(d4), .AB(d4b), .F(d5), .FB(d5b), .PC(PC), .PCB(PCB));
  pal_buf_p1 s5 (.A(d5), .AB(d5b), .F(d6), .FB(d6b), .PC(PC), .PCB(PCB));
  pal_buf_p0 s6 (.A(d6), .AB(d6b), .F(d7), .FB(d7b), .PC(PC), .PCB(PCB));
  pal_buf_p1 s7 (.A(d7), .AB(d7b), .F(DOUT), .FB(DOUTB), .PC(PC), .PCB(PCB));
endmodule
