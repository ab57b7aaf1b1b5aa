// Test bench of the pal_mux2 models alone (tests/test_verilog_mux.py), no SDF, CHECKS off.
// PC is high from T/4 to 3T/4 of each period T, PCB is its complement (as in
// signoff/verilog/testbench.py). u0 (pal_mux2_p0) reads pulses of the PCB phase (around
// k T), u1 (pal_mux2_p1) pulses of the PC phase (around (k + 1/2) T); each is sampled at
// its own clock's next peak. Step k < 8: A, B, S = the bits of k (A the MSB); k = 8: no
// S pulse (A, B = 1, 1); k = 9: an invalid S pulse (S and SB both rise); k = 10: 1, 1, 1
// again. One line a step and stage: "MUX <p0|p1> <k> <A><B><S> <F><FB>".
`timescale 1ns/1ps
module tb;
  parameter real T = 100.0;
  reg PC = 1'b0, PCB = 1'b1;
  reg A0 = 0, AB0 = 0, B0 = 0, BB0 = 0, S0 = 0, SB0 = 0;
  reg A1 = 0, AB1 = 0, B1 = 0, BB1 = 0, S1 = 0, SB1 = 0;
  wire F0, FB0, F1, FB1;
  pal_mux2_p0 u0 (.A(A0), .AB(AB0), .B(B0), .BB(BB0), .S(S0), .SB(SB0), .F(F0), .FB(FB0), .PC(PC), .PCB(PCB));
  pal_mux2_p1 u1 (.A(A1), .AB(AB1), .B(B1), .BB(BB1), .S(S1), .SB(SB1), .F(F1), .FB(FB1), .PC(PC), .PCB(PCB));
  localparam integer STEPS = 11;

  integer c;
  initial for (c = 0; c <= STEPS + 1; c = c + 1) begin
    #(T / 4) PC = 1; PCB = 0;
    #(T / 2) PC = 0; PCB = 1;
    #(T / 4);
  end

  function [2:0] abs_of(input integer k);       // A B S of step k
    abs_of = (k < 8) ? k[2:0] : 3'b111;
  endfunction

  // one pulse of step k on the p-th input set, from now for T/2
  task pulse(input integer p, input integer k);
    reg [2:0] v;
    begin
      v = abs_of(k);
      if (p == 0) begin
        A0 = v[2]; AB0 = !v[2]; B0 = v[1]; BB0 = !v[1];
        if (k != 8) begin S0 = v[0] | (k == 9); SB0 = !v[0] | (k == 9); end
        #(T / 2) {A0, AB0, B0, BB0, S0, SB0} = 6'b0;
      end else begin
        A1 = v[2]; AB1 = !v[2]; B1 = v[1]; BB1 = !v[1];
        if (k != 8) begin S1 = v[0] | (k == 9); SB1 = !v[0] | (k == 9); end
        #(T / 2) {A1, AB1, B1, BB1, S1, SB1} = 6'b0;
      end
    end
  endtask

  integer k0, k1;
  initial begin                                 // u0's inputs: ((k + 1) T - T/4 + 1, (k + 1) T + T/4 + 1)
    #(T - T / 4 + 1.0);
    for (k0 = 0; k0 < STEPS; k0 = k0 + 1) begin pulse(0, k0); #(T / 2); end
  end
  initial begin                                 // u1's inputs: (k T + T/4 + 1, k T + 3T/4 + 1)
    #(T / 4 + 1.0);
    for (k1 = 0; k1 < STEPS; k1 = k1 + 1) begin pulse(1, k1); #(T / 2); end
  end

  function [7:0] ch(input x);
    ch = (x === 1'b1) ? "1" : (x === 1'b0) ? "0" : "x";
  endfunction

  reg [2:0] v;
  initial begin : sample0                      // u0's peaks: (k + 1) T + T/2
    integer k; #(T + T / 2);
    for (k = 0; k < STEPS; k = k + 1) begin
      v = abs_of(k);
      $display("MUX p0 %0d %b%b%b %s%s", k, v[2], v[1], v[0], ch(F0), ch(FB0));
      #(T);
    end
  end
  initial begin : sample1                      // u1's peaks: (k + 1) T
    integer k; #(T);
    for (k = 0; k < STEPS; k = k + 1) begin
      v = abs_of(k);
      $display("MUX p1 %0d %b%b%b %s%s", k, v[2], v[1], v[0], ch(F1), ch(FB1));
      #(T);
    end
    #(T) $finish;
  end
endmodule
