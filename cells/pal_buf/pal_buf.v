// pal_buf: behavioural models of one PAL buffer stage (Oklobdzija 1997), hand-written.
//
// Pins as everywhere: A AB F FB PC PCB [VDD VSS]. pal_buf_p0 is powered by PC,
// pal_buf_p1 by PCB (its own clock, clk below); the other strap only passes through.
// The two modules differ only in their clock: `wire clk = ...;` and the specify paths
// (tests/test_verilog_checks.py).
//
// The power clocks are modelled as digital clocks: 1 while the sine is above half its
// peak. An input pulse is a rise of A (value 1, AB low) or of AB (value 0, A low); the
// stage latches it at that rise. On the rising edge of its own clock the stage takes the
// value of the pulse that came since its last rising edge and, while the clock stays
// high, drives F/FB = value/not value; while the clock is low both outputs are 0. No pulse
// since the last rising edge, an invalid one (the other rail not 0) or a setup miss gives
// x on both outputs for that high window. Output is valid half a clock period after the
// input. The input is not sampled at the clock edge: the stage before falls at the very
// instant this clock rises (its negative cell_fall, clamped to 0 for Icarus by run.py).
//
// Timing: clock edge -> F/FB path delays in the specify block; the 1 ps defaults only
// keep zero-delay races away, real values come from an SDF written by OpenSTA from the
// Liberty (signoff/verilog/run.py; Icarus needs -gspecify). Setup and hold: Icarus 13
// implements neither $setup/$hold (parsed, "Timing checks are not supported") nor SDF
// TIMINGCHECK ("TIMINGCHECK not supported"), so the checks are procedural below and
// their limits are parameters that run.py sets (defparam) from the SDF's SETUP/HOLD
// entries, i.e. from the Liberty's setup_rising / hold_falling arcs at the clock's slew:
//   SETUP: at the clock's rise, the winning rail rose at least SETUP_<pin> before it;
//   HOLD:  the next rise of a rail comes at least HOLD_<pin> after the clock's fall
//          (negative: it may come that long before the fall; a rise while the clock is
//          high is checked at the fall, a rise while it is low at the rise).
// A violation prints one line
//   PAL-CHECK VIOLATION <instance> SETUP|HOLD A|AB: required <ns> ns, actual <ns> ns (at <ns> ns)
// and a setup miss makes that window's output x. CHECKS = 0 (the default) turns them off.

`timescale 1ns/1ps

`define PAL_VIOLATION(check, pin, need, got) \
  $display("PAL-CHECK VIOLATION %m %0s %0s: required %.4f ns, actual %.4f ns (at %.4f ns)", \
           check, pin, need, got, $realtime)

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
  wire clk = PC;

  // setup/hold limits, ns, set by run.py from the SDF (header); CHECKS = 0: no checks
  parameter integer CHECKS = 0;
  parameter real SETUP_A = 0.0;    // A's rise at least this before the clock's rise
  parameter real SETUP_AB = 0.0;   // AB's rise likewise
  parameter real HOLD_A = 0.0;     // the next rise of A at least this after the clock's fall
  parameter real HOLD_AB = 0.0;    // (negative: it may come that long before the fall)

  reg d;                           // value of the last input pulse: 1 A, 0 AB, x invalid
  reg fresh;                       // an input rail rose since the last rising clock edge
  reg s, sb;                       // the value driven in this high window
  reg [1:0] ph;                    // clock: 0 no rise yet, 1 high (rose), 2 low (fell after a rise)
  real t_a, t_ab, t_up, t_dn;      // last rise of A, of AB; last rise, fall of the clock
  initial begin
    d = 1'bx; fresh = 1'b0; s = 1'bx; sb = 1'bx; ph = 2'd0;
    t_a = -1.0e30; t_ab = -1.0e30; t_up = -1.0e30; t_dn = -1.0e30;
  end

  // An input pulse is latched at its rail's rise (header); the hold check of a rise while
  // the clock is low is made here, of one while it is high at the clock's fall.
  always @(posedge A) begin
    t_a = $realtime; d = (AB === 1'b0) ? 1'b1 : 1'bx; fresh = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
  end
  always @(posedge AB) begin
    t_ab = $realtime; d = (A === 1'b0) ? 1'b0 : 1'bx; fresh = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
  end

  // Rising clock: drive the last pulse's value for this high window; x when there was
  // no pulse since the last window, an invalid one, or a setup miss.
  always @(posedge clk) begin
    t_up = $realtime; ph = 2'd1;
    s = fresh ? d : 1'bx;
    if (CHECKS != 0 && s === 1'b1 && t_up - t_a < SETUP_A) begin
      `PAL_VIOLATION("SETUP", "A", SETUP_A, t_up - t_a);
      s = 1'bx;
    end
    if (CHECKS != 0 && s === 1'b0 && t_up - t_ab < SETUP_AB) begin
      `PAL_VIOLATION("SETUP", "AB", SETUP_AB, t_up - t_ab);
      s = 1'bx;
    end
    sb = (s === 1'bx) ? 1'bx : !s;
    fresh = 1'b0;
  end

  // Falling clock (only after a rise: not the x -> 0 at time 0): a rail that rose since
  // the clock's rise (fresh: after it in event order, even at the same instant) is the
  // next pulse.
  always @(negedge clk) if (ph == 2'd1) begin
    t_dn = $realtime; ph = 2'd2;
    if (CHECKS != 0 && fresh && t_a >= t_up && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
    if (CHECKS != 0 && fresh && t_ab >= t_up && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
  end

  assign F  = (clk === 1'b1) ? s  : (clk === 1'b0) ? 1'b0 : 1'bx;
  assign FB = (clk === 1'b1) ? sb : (clk === 1'b0) ? 1'b0 : 1'bx;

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
  wire clk = PCB;

  // setup/hold limits, ns, set by run.py from the SDF (header); CHECKS = 0: no checks
  parameter integer CHECKS = 0;
  parameter real SETUP_A = 0.0;    // A's rise at least this before the clock's rise
  parameter real SETUP_AB = 0.0;   // AB's rise likewise
  parameter real HOLD_A = 0.0;     // the next rise of A at least this after the clock's fall
  parameter real HOLD_AB = 0.0;    // (negative: it may come that long before the fall)

  reg d;                           // value of the last input pulse: 1 A, 0 AB, x invalid
  reg fresh;                       // an input rail rose since the last rising clock edge
  reg s, sb;                       // the value driven in this high window
  reg [1:0] ph;                    // clock: 0 no rise yet, 1 high (rose), 2 low (fell after a rise)
  real t_a, t_ab, t_up, t_dn;      // last rise of A, of AB; last rise, fall of the clock
  initial begin
    d = 1'bx; fresh = 1'b0; s = 1'bx; sb = 1'bx; ph = 2'd0;
    t_a = -1.0e30; t_ab = -1.0e30; t_up = -1.0e30; t_dn = -1.0e30;
  end

  // An input pulse is latched at its rail's rise (header); the hold check of a rise while
  // the clock is low is made here, of one while it is high at the clock's fall.
  always @(posedge A) begin
    t_a = $realtime; d = (AB === 1'b0) ? 1'b1 : 1'bx; fresh = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
  end
  always @(posedge AB) begin
    t_ab = $realtime; d = (A === 1'b0) ? 1'b0 : 1'bx; fresh = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
  end

  // Rising clock: drive the last pulse's value for this high window; x when there was
  // no pulse since the last window, an invalid one, or a setup miss.
  always @(posedge clk) begin
    t_up = $realtime; ph = 2'd1;
    s = fresh ? d : 1'bx;
    if (CHECKS != 0 && s === 1'b1 && t_up - t_a < SETUP_A) begin
      `PAL_VIOLATION("SETUP", "A", SETUP_A, t_up - t_a);
      s = 1'bx;
    end
    if (CHECKS != 0 && s === 1'b0 && t_up - t_ab < SETUP_AB) begin
      `PAL_VIOLATION("SETUP", "AB", SETUP_AB, t_up - t_ab);
      s = 1'bx;
    end
    sb = (s === 1'bx) ? 1'bx : !s;
    fresh = 1'b0;
  end

  // Falling clock (only after a rise: not the x -> 0 at time 0): a rail that rose since
  // the clock's rise (fresh: after it in event order, even at the same instant) is the
  // next pulse.
  always @(negedge clk) if (ph == 2'd1) begin
    t_dn = $realtime; ph = 2'd2;
    if (CHECKS != 0 && fresh && t_a >= t_up && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
    if (CHECKS != 0 && fresh && t_ab >= t_up && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
  end

  assign F  = (clk === 1'b1) ? s  : (clk === 1'b0) ? 1'b0 : 1'bx;
  assign FB = (clk === 1'b1) ? sb : (clk === 1'b0) ? 1'b0 : 1'bx;

  specify
    (posedge PCB => (F  : A))  = (0.001, 0.001);
    (negedge PCB => (F  : A))  = (0.001, 0.001);
    (posedge PCB => (FB : AB)) = (0.001, 0.001);
    (negedge PCB => (FB : AB)) = (0.001, 0.001);
  endspecify
endmodule

`undef PAL_VIOLATION
