// Icarus testbench for a structural PAL chain (signoff/verilog/chain.py).
//
// Compile: iverilog -gspecify -DCHAIN=pal_chain<N> -Ptb.N=<N> -Ptb.PERIOD=<ns> ...
//          [-DSDF_CHECKS -I<run folder>]: include sdf_checks.vh, the defparams of the
//          models' setup/hold limits that run.py writes from the SDF's TIMINGCHECKs
// Run:     vvp tb.vvp +sdf=<file> +json=<file> +delays=<file>
//
// PC/PCB are the digital images of the two power-clock sines (1 while the sine
// is above half its peak): PC = 0.6 - 0.6 cos(wt) is high from T/4 to 3T/4,
// PCB is its complement. DIN/DINB carry PATTERN (repeating) in the phase a PCB
// stage would: bit j is valid in the PCB-high window around j*T (0/0 outside it),
// changing TDRV after the PCB edges (-T/2 < TDRV < T/2; a pulse that would start
// before 0 starts at 0, one that would end by 0 is left out). TDRV sets stage 0's
// setup and hold: its input rises T/2 - TDRV before its clock's rise and TDRV after
// the fall of the window before. Stage i is sampled at each peak of its own
// clock (p0: T/2 + kT, p1: T + kT, k = 0..NCYC-1): '1' for F/FB = 1/0,
// '0' for 0/1, 'x' for anything else. The JSON {"i": "bits"} drops the first
// DROP samples of every stage. Stage i holds bit k - floor(i/2) at sample k.
//
// The delays file gives, per stage, the last measured delay from the stage's
// clock edge to an F/FB edge (rise: posedge clock -> rising rail, fall: negedge
// clock -> falling rail), in ns; -1 when never seen. It is how run.py checks
// that the SDF annotation took effect.

`timescale 1ns/1ps

module tb;
  parameter integer N = 8;
  parameter real PERIOD = 100.0;      // ns
  parameter real TDRV = 0.01;         // ns, DIN change after a PCB edge
  parameter integer DROP = 4;         // warm-up samples dropped from the JSON
  parameter integer NCYC = 20;        // samples per stage
  parameter PATTERN = "11101000";
  parameter integer PLEN = 8;         // characters in PATTERN

  reg PC = 1'b0, PCB = 1'b1;
  reg DIN = 1'b0, DINB = 1'b0;
  wire DOUT, DOUTB;
  wire [N-1:0] F, FB;

  `CHAIN dut (.PC(PC), .PCB(PCB), .DIN(DIN), .DINB(DINB), .DOUT(DOUT), .DOUTB(DOUTB),
              .F(F), .FB(FB));
`ifdef SDF_CHECKS
`include "sdf_checks.vh"
`endif

  reg [8*1024-1:0] sdf_file, json_file, delays_file;
  reg [7:0] smp [0:N*NCYC-1];
  real t_up [0:N-1];
  real t_dn [0:N-1];
  real d_rise [0:N-1];
  real d_fall [0:N-1];

  function [7:0] pat_bit(input integer j);
    pat_bit = PATTERN[8*(PLEN-1-(j % PLEN)) +: 8];
  endfunction

  function [7:0] bitchar(input f, input fb);
    bitchar = (f === 1'b1 && fb === 1'b0) ? "1" : (f === 1'b0 && fb === 1'b1) ? "0" : "x";
  endfunction

  integer i;
  initial begin
    for (i = 0; i < N; i = i + 1) begin
      t_up[i] = -1.0; t_dn[i] = -1.0; d_rise[i] = -1.0; d_fall[i] = -1.0;
    end
    if ($value$plusargs("sdf=%s", sdf_file)) begin
      $display("tb: annotating %0s", sdf_file);
      $sdf_annotate(sdf_file, dut);
    end else
      $display("tb: no +sdf, default specify delays");
  end

  // Power clocks.
  integer c;
  initial begin
    for (c = 0; c <= NCYC; c = c + 1) begin
      #(PERIOD / 4.0) PC = 1'b1; PCB = 1'b0;
      #(PERIOD / 2.0) PC = 1'b0; PCB = 1'b1;
      #(PERIOD / 4.0);
    end
  end

  // Dual-rail input, phase of a PCB stage: bit j from (j - 1/4) T + TDRV to (j + 1/4) T + TDRV.
  integer j;
  reg [7:0] b;
  real t_on, t_off;
  initial begin
    for (j = 0; j <= NCYC + 1; j = j + 1) begin
      t_on = (j - 0.25) * PERIOD + TDRV;
      t_off = (j + 0.25) * PERIOD + TDRV;
      if (t_off > 0.0) begin
        if (t_on > $realtime) #(t_on - $realtime);
        b = pat_bit(j); DIN = (b == "1"); DINB = (b != "1");
        #(t_off - $realtime) DIN = 1'b0; DINB = 1'b0;
      end
    end
  end

  // Clock-edge -> output-edge delays, per stage.
  genvar g;
  generate
    for (g = 0; g < N; g = g + 1) begin : meas
      wire clk = (g % 2 == 0) ? PC : PCB;
      always @(posedge clk) t_up[g] = $realtime;
      always @(negedge clk) t_dn[g] = $realtime;
      reg pf = 1'bx, pfb = 1'bx;   // only clean 0->1 and 1->0 rail edges count
      always @(F[g] or FB[g]) begin
        if (t_up[g] >= 0.0 && ((pf === 1'b0 && F[g] === 1'b1) || (pfb === 1'b0 && FB[g] === 1'b1)))
          d_rise[g] = $realtime - t_up[g];
        if (t_dn[g] >= 0.0 && ((pf === 1'b1 && F[g] === 1'b0) || (pfb === 1'b1 && FB[g] === 1'b0)))
          d_fall[g] = $realtime - t_dn[g];
        pf = F[g]; pfb = FB[g];
      end
    end
  endgenerate

  // Samples at each peak of each stage's own clock; then the files.
  integer m, k, s, fd;
  initial begin
    for (m = 1; m <= 2 * NCYC; m = m + 1) begin
      #(PERIOD / 2.0);
      for (s = (m % 2 == 1) ? 0 : 1; s < N; s = s + 2) begin
        k = (m % 2 == 1) ? (m - 1) / 2 : m / 2 - 1;
        smp[s * NCYC + k] = bitchar(F[s], FB[s]);
      end
    end
    for (s = 0; s < N; s = s + 1) begin
      $write("stage %0d:", s);
      for (k = 0; k < NCYC; k = k + 1) begin
        if (k == DROP) $write(" |");
        $write(" %s", smp[s * NCYC + k]);
      end
      $write("\n");
    end
    if ($value$plusargs("json=%s", json_file)) begin
      fd = $fopen(json_file, "w");
      $fwrite(fd, "{");
      for (s = 0; s < N; s = s + 1) begin
        if (s > 0) $fwrite(fd, ", ");
        $fwrite(fd, "\"%0d\": \"", s);
        for (k = DROP; k < NCYC; k = k + 1) $fwrite(fd, "%s", smp[s * NCYC + k]);
        $fwrite(fd, "\"");
      end
      $fwrite(fd, "}\n");
      $fclose(fd);
    end
    if ($value$plusargs("delays=%s", delays_file)) begin
      fd = $fopen(delays_file, "w");
      $fwrite(fd, "{");
      for (s = 0; s < N; s = s + 1) begin
        if (s > 0) $fwrite(fd, ", ");
        $fwrite(fd, "\"%0d\": {\"rise\": %.6f, \"fall\": %.6f}", s, d_rise[s], d_fall[s]);
      end
      $fwrite(fd, "}\n");
      $fclose(fd);
    end
    $finish;
  end
endmodule
