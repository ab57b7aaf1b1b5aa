// pal_buf: behavioural models of one PAL buffer stage (Oklobdzija 1997), hand-written.
//
// Pins as everywhere: A AB F FB PC PCB [VDD VSS]. pal_buf_p0 is powered by PC,
// pal_buf_p1 by PCB; the other strap only passes through the cell.
//
// The power clocks are modelled as digital clocks: 1 while the sine is above half
// its peak. On the rising edge of its own clock the stage samples the dual-rail
// input and, while the clock stays high, drives F/FB = the sampled A/AB. While
// the clock is low (discharge phase) both outputs are 0. An invalid sample
// (A == AB, or either rail X/Z) gives X on both outputs for that high window.
// Output is valid half a clock period after the input.
//
// Timing: clock edge -> F/FB path delays in the specify block. The small default
// values (1 ps) only keep zero-delay races away (one stage samples on the same edge at
// which the stage before it discharges); real values come from an SDF written by
// OpenSTA from the Liberty (signoff/verilog/run.py). Icarus needs -gspecify.

`timescale 1ns/1ps

module pal_buf_p0 (A, AB, F, FB, PC, PCB
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A, AB, PC, PCB;
  output F, FB;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  reg s, sb;
  initial begin s = 1'bx; sb = 1'bx; end

  always @(posedge PC)
    if ((A === 1'b1 && AB === 1'b0) || (A === 1'b0 && AB === 1'b1)) begin
      s = A; sb = AB;
    end else begin
      s = 1'bx; sb = 1'bx;
    end

  assign F  = (PC === 1'b1) ? s  : (PC === 1'b0) ? 1'b0 : 1'bx;
  assign FB = (PC === 1'b1) ? sb : (PC === 1'b0) ? 1'b0 : 1'bx;

  specify
    (posedge PC => (F  : A))  = (0.001, 0.001);
    (negedge PC => (F  : A))  = (0.001, 0.001);
    (posedge PC => (FB : AB)) = (0.001, 0.001);
    (negedge PC => (FB : AB)) = (0.001, 0.001);
  endspecify
endmodule

module pal_buf_p1 (A, AB, F, FB, PC, PCB
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A, AB, PC, PCB;
  output F, FB;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  reg s, sb;
  initial begin s = 1'bx; sb = 1'bx; end

  always @(posedge PCB)
    if ((A === 1'b1 && AB === 1'b0) || (A === 1'b0 && AB === 1'b1)) begin
      s = A; sb = AB;
    end else begin
      s = 1'bx; sb = 1'bx;
    end

  assign F  = (PCB === 1'b1) ? s  : (PCB === 1'b0) ? 1'b0 : 1'bx;
  assign FB = (PCB === 1'b1) ? sb : (PCB === 1'b0) ? 1'b0 : 1'bx;

  specify
    (posedge PCB => (F  : A))  = (0.001, 0.001);
    (negedge PCB => (F  : A))  = (0.001, 0.001);
    (posedge PCB => (FB : AB)) = (0.001, 0.001);
    (negedge PCB => (FB : AB)) = (0.001, 0.001);
  endspecify
endmodule
