// pal_mux2: behavioural models of one PAL 2-input multiplexer stage, hand-written.
//
// Pins as everywhere (cells/pal_mux2/cell.json): A AB B BB S SB F FB PC PCB [VDD VSS].
// F = A.S + B.SB, FB its complement. pal_mux2_p0 is powered by PC, pal_mux2_p1 by PCB (its
// own clock, clk below); the other strap only passes through. The two modules differ only
// in their clock: `wire clk = ...;` and the specify paths (tests/test_verilog_mux.py).
//
// The clock model is pal_buf's (cells/pal_buf/pal_buf.v): a power clock is 1 while its
// sine is above half its peak. Each input pair is latched on its own: a pulse is a rise of
// the true rail (value 1, complement low) or of the complement (value 0, true rail low),
// taken at that rise. On the rising edge of its own clock the stage takes each pair's
// value from the pulse that came since its last rising edge and, while the clock stays
// high, drives F/FB = f/not f; while the clock is low both outputs are 0. A pair with no
// pulse since the last rising edge, an invalid one (the other rail not 0) or a setup miss
// is x, and any x pair gives x on both outputs for that high window (conservative: a
// missing S pulse leaves both pass branches off; a missing pulse on the unselected input
// would not, but a PAL design drives every pair every cycle and the Liberty's checks do
// not depend on S either). Output is valid half a clock period after the inputs.
//
// Timing: clock edge -> F/FB path delays in the specify block, 1 ps defaults; real values
// come from an SDF written by OpenSTA from the Liberty (signoff/verilog/; Icarus needs
// -gspecify). Setup and hold are procedural, as in pal_buf.v (Icarus 13 implements neither
// $setup/$hold nor SDF TIMINGCHECK), one parameter a rail, set from the SDF's SETUP/HOLD
// entries (the Liberty's setup_rising / hold_falling arcs at the clock's slew):
//   SETUP_<rail>: at the clock's rise, each pair's winning rail rose at least this before it;
//   HOLD_<rail>:  the next rise of the rail comes at least this after the clock's fall
//                 (negative: it may come that long before the fall; a rise while the clock
//                 is high is checked at the fall, a rise while it is low at the rise).
// A violation prints one line
//   PAL-CHECK VIOLATION <instance> SETUP|HOLD <rail>: required <ns> ns, actual <ns> ns (at <ns> ns)
// and a setup miss makes that window's output x. CHECKS = 0 (the default) turns them off.

`timescale 1ns/1ps

`define PAL_VIOLATION(check, pin, need, got) \
  $display("PAL-CHECK VIOLATION %m %0s %0s: required %.4f ns, actual %.4f ns (at %.4f ns)", \
           check, pin, need, got, $realtime)

module pal_mux2_p0 (A, AB, B, BB, S, SB, F, FB, PC, PCB
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A, AB, B, BB, S, SB, PC, PCB;
  output F, FB;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  wire clk = PC;

  // setup/hold limits, ns, set by signoff/verilog from the SDF (header); CHECKS = 0: no checks
  parameter integer CHECKS = 0;
  parameter real SETUP_A = 0.0;    // a rail's rise at least this before the clock's rise
  parameter real SETUP_AB = 0.0;
  parameter real SETUP_B = 0.0;
  parameter real SETUP_BB = 0.0;
  parameter real SETUP_S = 0.0;
  parameter real SETUP_SB = 0.0;
  parameter real HOLD_A = 0.0;     // the next rise of a rail at least this after the clock's fall
  parameter real HOLD_AB = 0.0;    // (negative: it may come that long before the fall)
  parameter real HOLD_B = 0.0;
  parameter real HOLD_BB = 0.0;
  parameter real HOLD_S = 0.0;
  parameter real HOLD_SB = 0.0;

  reg da, db, ds;                  // value of each pair's last pulse: 1 true rail, 0 complement, x invalid
  reg fa, fb, fs;                  // that pair pulsed since the last rising clock edge
  reg va, vb, vs;                  // each pair's value taken at the clock's rise
  reg o, ob;                       // the value driven in this high window
  reg [1:0] ph;                    // clock: 0 no rise yet, 1 high (rose), 2 low (fell after a rise)
  real t_a, t_ab, t_b, t_bb, t_s, t_sb, t_up, t_dn;   // last rise of each rail; of the clock, its fall
  initial begin
    da = 1'bx; db = 1'bx; ds = 1'bx; fa = 1'b0; fb = 1'b0; fs = 1'b0;
    va = 1'bx; vb = 1'bx; vs = 1'bx; o = 1'bx; ob = 1'bx; ph = 2'd0;
    t_a = -1.0e30; t_ab = -1.0e30; t_b = -1.0e30; t_bb = -1.0e30; t_s = -1.0e30; t_sb = -1.0e30;
    t_up = -1.0e30; t_dn = -1.0e30;
  end

  // An input pulse is latched at its rail's rise (header); the hold check of a rise while
  // the clock is low is made here, of one while it is high at the clock's fall.
  always @(posedge A) begin
    t_a = $realtime; da = (AB === 1'b0) ? 1'b1 : 1'bx; fa = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
  end
  always @(posedge AB) begin
    t_ab = $realtime; da = (A === 1'b0) ? 1'b0 : 1'bx; fa = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
  end
  always @(posedge B) begin
    t_b = $realtime; db = (BB === 1'b0) ? 1'b1 : 1'bx; fb = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_b - t_dn < HOLD_B) `PAL_VIOLATION("HOLD", "B", HOLD_B, t_b - t_dn);
  end
  always @(posedge BB) begin
    t_bb = $realtime; db = (B === 1'b0) ? 1'b0 : 1'bx; fb = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_bb - t_dn < HOLD_BB) `PAL_VIOLATION("HOLD", "BB", HOLD_BB, t_bb - t_dn);
  end
  always @(posedge S) begin
    t_s = $realtime; ds = (SB === 1'b0) ? 1'b1 : 1'bx; fs = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_s - t_dn < HOLD_S) `PAL_VIOLATION("HOLD", "S", HOLD_S, t_s - t_dn);
  end
  always @(posedge SB) begin
    t_sb = $realtime; ds = (S === 1'b0) ? 1'b0 : 1'bx; fs = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_sb - t_dn < HOLD_SB) `PAL_VIOLATION("HOLD", "SB", HOLD_SB, t_sb - t_dn);
  end

  // Rising clock: each pair's value is its last pulse's (x when none came since the last
  // window, it was invalid, or its winning rail missed its setup); the window drives
  // F = A.S + B.SB, FB its complement, and x on both when any pair is x.
  always @(posedge clk) begin
    t_up = $realtime; ph = 2'd1;
    va = fa ? da : 1'bx;
    vb = fb ? db : 1'bx;
    vs = fs ? ds : 1'bx;
    if (CHECKS != 0 && va === 1'b1 && t_up - t_a < SETUP_A) begin
      `PAL_VIOLATION("SETUP", "A", SETUP_A, t_up - t_a); va = 1'bx;
    end
    if (CHECKS != 0 && va === 1'b0 && t_up - t_ab < SETUP_AB) begin
      `PAL_VIOLATION("SETUP", "AB", SETUP_AB, t_up - t_ab); va = 1'bx;
    end
    if (CHECKS != 0 && vb === 1'b1 && t_up - t_b < SETUP_B) begin
      `PAL_VIOLATION("SETUP", "B", SETUP_B, t_up - t_b); vb = 1'bx;
    end
    if (CHECKS != 0 && vb === 1'b0 && t_up - t_bb < SETUP_BB) begin
      `PAL_VIOLATION("SETUP", "BB", SETUP_BB, t_up - t_bb); vb = 1'bx;
    end
    if (CHECKS != 0 && vs === 1'b1 && t_up - t_s < SETUP_S) begin
      `PAL_VIOLATION("SETUP", "S", SETUP_S, t_up - t_s); vs = 1'bx;
    end
    if (CHECKS != 0 && vs === 1'b0 && t_up - t_sb < SETUP_SB) begin
      `PAL_VIOLATION("SETUP", "SB", SETUP_SB, t_up - t_sb); vs = 1'bx;
    end
    o = (va === 1'bx || vb === 1'bx || vs === 1'bx) ? 1'bx : ((va & vs) | (vb & ~vs));
    ob = (o === 1'bx) ? 1'bx : !o;
    fa = 1'b0; fb = 1'b0; fs = 1'b0;
  end

  // Falling clock (only after a rise: not the x -> 0 at time 0): a rail that rose since
  // the clock's rise (its pair fresh: after it in event order, even at the same instant)
  // is the next pulse.
  always @(negedge clk) if (ph == 2'd1) begin
    t_dn = $realtime; ph = 2'd2;
    if (CHECKS != 0 && fa && t_a >= t_up && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
    if (CHECKS != 0 && fa && t_ab >= t_up && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
    if (CHECKS != 0 && fb && t_b >= t_up && t_b - t_dn < HOLD_B) `PAL_VIOLATION("HOLD", "B", HOLD_B, t_b - t_dn);
    if (CHECKS != 0 && fb && t_bb >= t_up && t_bb - t_dn < HOLD_BB) `PAL_VIOLATION("HOLD", "BB", HOLD_BB, t_bb - t_dn);
    if (CHECKS != 0 && fs && t_s >= t_up && t_s - t_dn < HOLD_S) `PAL_VIOLATION("HOLD", "S", HOLD_S, t_s - t_dn);
    if (CHECKS != 0 && fs && t_sb >= t_up && t_sb - t_dn < HOLD_SB) `PAL_VIOLATION("HOLD", "SB", HOLD_SB, t_sb - t_dn);
  end

  assign F  = (clk === 1'b1) ? o  : (clk === 1'b0) ? 1'b0 : 1'bx;
  assign FB = (clk === 1'b1) ? ob : (clk === 1'b0) ? 1'b0 : 1'bx;

  specify
    (posedge PC => (F  : A))  = (0.001, 0.001);
    (negedge PC => (F  : A))  = (0.001, 0.001);
    (posedge PC => (FB : AB)) = (0.001, 0.001);
    (negedge PC => (FB : AB)) = (0.001, 0.001);
  endspecify
endmodule

module pal_mux2_p1 (A, AB, B, BB, S, SB, F, FB, PC, PCB
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  input A, AB, B, BB, S, SB, PC, PCB;
  output F, FB;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  wire clk = PCB;

  // setup/hold limits, ns, set by signoff/verilog from the SDF (header); CHECKS = 0: no checks
  parameter integer CHECKS = 0;
  parameter real SETUP_A = 0.0;    // a rail's rise at least this before the clock's rise
  parameter real SETUP_AB = 0.0;
  parameter real SETUP_B = 0.0;
  parameter real SETUP_BB = 0.0;
  parameter real SETUP_S = 0.0;
  parameter real SETUP_SB = 0.0;
  parameter real HOLD_A = 0.0;     // the next rise of a rail at least this after the clock's fall
  parameter real HOLD_AB = 0.0;    // (negative: it may come that long before the fall)
  parameter real HOLD_B = 0.0;
  parameter real HOLD_BB = 0.0;
  parameter real HOLD_S = 0.0;
  parameter real HOLD_SB = 0.0;

  reg da, db, ds;                  // value of each pair's last pulse: 1 true rail, 0 complement, x invalid
  reg fa, fb, fs;                  // that pair pulsed since the last rising clock edge
  reg va, vb, vs;                  // each pair's value taken at the clock's rise
  reg o, ob;                       // the value driven in this high window
  reg [1:0] ph;                    // clock: 0 no rise yet, 1 high (rose), 2 low (fell after a rise)
  real t_a, t_ab, t_b, t_bb, t_s, t_sb, t_up, t_dn;   // last rise of each rail; of the clock, its fall
  initial begin
    da = 1'bx; db = 1'bx; ds = 1'bx; fa = 1'b0; fb = 1'b0; fs = 1'b0;
    va = 1'bx; vb = 1'bx; vs = 1'bx; o = 1'bx; ob = 1'bx; ph = 2'd0;
    t_a = -1.0e30; t_ab = -1.0e30; t_b = -1.0e30; t_bb = -1.0e30; t_s = -1.0e30; t_sb = -1.0e30;
    t_up = -1.0e30; t_dn = -1.0e30;
  end

  // An input pulse is latched at its rail's rise (header); the hold check of a rise while
  // the clock is low is made here, of one while it is high at the clock's fall.
  always @(posedge A) begin
    t_a = $realtime; da = (AB === 1'b0) ? 1'b1 : 1'bx; fa = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
  end
  always @(posedge AB) begin
    t_ab = $realtime; da = (A === 1'b0) ? 1'b0 : 1'bx; fa = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
  end
  always @(posedge B) begin
    t_b = $realtime; db = (BB === 1'b0) ? 1'b1 : 1'bx; fb = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_b - t_dn < HOLD_B) `PAL_VIOLATION("HOLD", "B", HOLD_B, t_b - t_dn);
  end
  always @(posedge BB) begin
    t_bb = $realtime; db = (B === 1'b0) ? 1'b0 : 1'bx; fb = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_bb - t_dn < HOLD_BB) `PAL_VIOLATION("HOLD", "BB", HOLD_BB, t_bb - t_dn);
  end
  always @(posedge S) begin
    t_s = $realtime; ds = (SB === 1'b0) ? 1'b1 : 1'bx; fs = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_s - t_dn < HOLD_S) `PAL_VIOLATION("HOLD", "S", HOLD_S, t_s - t_dn);
  end
  always @(posedge SB) begin
    t_sb = $realtime; ds = (S === 1'b0) ? 1'b0 : 1'bx; fs = 1'b1;
    if (CHECKS != 0 && ph == 2'd2 && t_sb - t_dn < HOLD_SB) `PAL_VIOLATION("HOLD", "SB", HOLD_SB, t_sb - t_dn);
  end

  // Rising clock: each pair's value is its last pulse's (x when none came since the last
  // window, it was invalid, or its winning rail missed its setup); the window drives
  // F = A.S + B.SB, FB its complement, and x on both when any pair is x.
  always @(posedge clk) begin
    t_up = $realtime; ph = 2'd1;
    va = fa ? da : 1'bx;
    vb = fb ? db : 1'bx;
    vs = fs ? ds : 1'bx;
    if (CHECKS != 0 && va === 1'b1 && t_up - t_a < SETUP_A) begin
      `PAL_VIOLATION("SETUP", "A", SETUP_A, t_up - t_a); va = 1'bx;
    end
    if (CHECKS != 0 && va === 1'b0 && t_up - t_ab < SETUP_AB) begin
      `PAL_VIOLATION("SETUP", "AB", SETUP_AB, t_up - t_ab); va = 1'bx;
    end
    if (CHECKS != 0 && vb === 1'b1 && t_up - t_b < SETUP_B) begin
      `PAL_VIOLATION("SETUP", "B", SETUP_B, t_up - t_b); vb = 1'bx;
    end
    if (CHECKS != 0 && vb === 1'b0 && t_up - t_bb < SETUP_BB) begin
      `PAL_VIOLATION("SETUP", "BB", SETUP_BB, t_up - t_bb); vb = 1'bx;
    end
    if (CHECKS != 0 && vs === 1'b1 && t_up - t_s < SETUP_S) begin
      `PAL_VIOLATION("SETUP", "S", SETUP_S, t_up - t_s); vs = 1'bx;
    end
    if (CHECKS != 0 && vs === 1'b0 && t_up - t_sb < SETUP_SB) begin
      `PAL_VIOLATION("SETUP", "SB", SETUP_SB, t_up - t_sb); vs = 1'bx;
    end
    o = (va === 1'bx || vb === 1'bx || vs === 1'bx) ? 1'bx : ((va & vs) | (vb & ~vs));
    ob = (o === 1'bx) ? 1'bx : !o;
    fa = 1'b0; fb = 1'b0; fs = 1'b0;
  end

  // Falling clock (only after a rise: not the x -> 0 at time 0): a rail that rose since
  // the clock's rise (its pair fresh: after it in event order, even at the same instant)
  // is the next pulse.
  always @(negedge clk) if (ph == 2'd1) begin
    t_dn = $realtime; ph = 2'd2;
    if (CHECKS != 0 && fa && t_a >= t_up && t_a - t_dn < HOLD_A) `PAL_VIOLATION("HOLD", "A", HOLD_A, t_a - t_dn);
    if (CHECKS != 0 && fa && t_ab >= t_up && t_ab - t_dn < HOLD_AB) `PAL_VIOLATION("HOLD", "AB", HOLD_AB, t_ab - t_dn);
    if (CHECKS != 0 && fb && t_b >= t_up && t_b - t_dn < HOLD_B) `PAL_VIOLATION("HOLD", "B", HOLD_B, t_b - t_dn);
    if (CHECKS != 0 && fb && t_bb >= t_up && t_bb - t_dn < HOLD_BB) `PAL_VIOLATION("HOLD", "BB", HOLD_BB, t_bb - t_dn);
    if (CHECKS != 0 && fs && t_s >= t_up && t_s - t_dn < HOLD_S) `PAL_VIOLATION("HOLD", "S", HOLD_S, t_s - t_dn);
    if (CHECKS != 0 && fs && t_sb >= t_up && t_sb - t_dn < HOLD_SB) `PAL_VIOLATION("HOLD", "SB", HOLD_SB, t_sb - t_dn);
  end

  assign F  = (clk === 1'b1) ? o  : (clk === 1'b0) ? 1'b0 : 1'bx;
  assign FB = (clk === 1'b1) ? ob : (clk === 1'b0) ? 1'b0 : 1'bx;

  specify
    (posedge PCB => (F  : A))  = (0.001, 0.001);
    (negedge PCB => (F  : A))  = (0.001, 0.001);
    (posedge PCB => (FB : AB)) = (0.001, 0.001);
    (negedge PCB => (FB : AB)) = (0.001, 0.001);
  endspecify
endmodule

`undef PAL_VIOLATION
