"""The Icarus testbench of a design (acorn/designs.py), written per run.

Time base (as designs.py): T the PC period; PC = 0.6 - 0.6 cos(wt) is high (above half
its peak) from T/4 to 3T/4 and peaks at (m + 1/2) T, PCB is its complement and peaks at
m T. In half periods h (t = h T/2): PC peaks at odd h, PCB at even h.

  clocks   PC/PCB as digital images of the two sines, NCYC + 1 periods.
  inputs   every primary input pair (true, complement, phase, pattern) is a pulse train of
           its phase: bit k of its (repeating) pattern is valid in the window of its phase's
           clock peak c_k = k T (p1) or (k + 1/2) T (p0), from c_k - T/4 + TDRV to
           c_k + T/4 + TDRV (0/0 outside it); a pulse that would start before 0 starts at
           0, one that would end by 0 is left out. TDRV is the run's --tdrv, per input.
  samples  every stage output pair at each peak of its stage's own clock: NCYC samples,
           sample k at h = 2k + 1 (p0) or 2k + 2 (p1); '1' for true/complement = 1/0, '0'
           for 0/1, 'x' for anything else. +json=<file>: {"<true net>": "<NCYC chars>"}.
  delays   per stage, the last measured delay from its clock edge to an output rail edge
           (rise: posedge clock -> rising rail; fall: negedge clock -> falling rail), ns,
           -1 when never seen. +delays=<file>: {"<instance>": {"rise": ns, "fall": ns}}.
  SDF      +sdf=<file>: $sdf_annotate on the design instance `dut`; with -DSDF_CHECKS the
           run folder's sdf_checks.vh (the models' setup/hold defparams) is included.
"""
import os

from signoff.verilog import netlist


def first_sample_h(phase: int) -> int:
    """Half-period index of a stage's sample 0 (p0: its first PC peak, p1: its first PCB peak)."""
    return 1 if phase == 0 else 2


def text(design, period_ns, ncyc, tdrv):
    """tdrv: {true input net: ns}."""
    ins, outs = netlist.input_nets(design), netlist.output_nets(design)
    pairs = design.outputs()
    L = [f"// Icarus testbench of design {design.name}; written by signoff/verilog/testbench.py.",
         "`timescale 1ns/1ps", "", "module tb;",
         f"  parameter real PERIOD = {period_ns!r};   // ns",
         f"  parameter integer NCYC = {ncyc};     // samples per output pair",
         "  reg PC = 1'b0, PCB = 1'b1;",
         "  reg " + ", ".join(n + " = 1'b0" for n in ins) + ";",
         f"  wire {', '.join(outs)};",
         f"  {design.name} dut ({', '.join(f'.{n}({n})' for n in ['PC', 'PCB'] + ins + outs)});",
         "`ifdef SDF_CHECKS", '`include "sdf_checks.vh"', "`endif", "",
         "  reg [8*1024-1:0] sdf_file, json_file, delays_file;",
         f"  reg [7:0] smp [0:{len(pairs)}*NCYC-1];",
         "  function [7:0] bitchar(input f, input fb);",
         "    bitchar = (f === 1'b1 && fb === 1'b0) ? \"1\" : (f === 1'b0 && fb === 1'b1) ? \"0\" : \"x\";",
         "  endfunction", "",
         "  initial begin",
         "    if ($value$plusargs(\"sdf=%s\", sdf_file)) begin",
         "      $display(\"tb: annotating %0s\", sdf_file);",
         "      $sdf_annotate(sdf_file, dut);",
         "    end else",
         "      $display(\"tb: no +sdf, default specify delays\");",
         "  end", "",
         "  // power clocks",
         "  integer c;",
         "  initial begin",
         "    for (c = 0; c <= NCYC; c = c + 1) begin",
         "      #(PERIOD / 4.0) PC = 1'b1; PCB = 1'b0;",
         "      #(PERIOD / 2.0) PC = 1'b0; PCB = 1'b1;",
         "      #(PERIOD / 4.0);",
         "    end",
         "  end"]
    for n, (t, cnet, ph, pat) in enumerate(design.inputs):
        centre = "0.0" if ph == "p1" else "0.5"
        L += ["",
              f"  // input {t}/{cnet}: phase {ph}, pattern {pat}, TDRV {tdrv[t]!r} ns",
              f"  localparam [8*{len(pat)}-1:0] PAT{n} = \"{pat}\";",
              f"  integer j{n};",
              f"  real on{n}, off{n};",
              "  initial begin",
              f"    for (j{n} = 0; j{n} <= NCYC + 1; j{n} = j{n} + 1) begin",
              f"      on{n} = (j{n} + {centre} - 0.25) * PERIOD + {tdrv[t]!r};",
              f"      off{n} = (j{n} + {centre} + 0.25) * PERIOD + {tdrv[t]!r};",
              f"      if (off{n} > 0.0) begin",
              f"        if (on{n} > $realtime) #(on{n} - $realtime);",
              f"        {t} = (PAT{n}[8*({len(pat)}-1-(j{n} % {len(pat)})) +: 8] == \"1\"); {cnet} = !{t};",
              f"        #(off{n} - $realtime) {t} = 1'b0; {cnet} = 1'b0;",
              "      end",
              "    end",
              "  end"]
    # clock-edge -> output-edge delays, per stage
    L += ["", "  // clock-edge -> output-edge delays, per stage (clean 0->1 and 1->0 rail edges only)"]
    for i, s in enumerate(design.stages):
        cell, _ph = s.form
        clk = cell.clock(s.cell)
        rails = [s.conn[p] for p in cell.output_pins]
        L += [f"  real up{i} = -1.0, dn{i} = -1.0, dr{i} = -1.0, df{i} = -1.0;",
              f"  always @(posedge {clk}) up{i} = $realtime;",
              f"  always @(negedge {clk}) dn{i} = $realtime;"]
        for r in rails:
            L += [f"  reg p_{r} = 1'bx;",
                  f"  always @({r}) begin",
                  f"    if (up{i} >= 0.0 && p_{r} === 1'b0 && {r} === 1'b1) dr{i} = $realtime - up{i};",
                  f"    if (dn{i} >= 0.0 && p_{r} === 1'b1 && {r} === 1'b0) df{i} = $realtime - dn{i};",
                  f"    p_{r} = {r};",
                  "  end"]
    # samples and files
    odd = [(k, s, t, c) for k, (s, t, c) in enumerate(pairs) if s.phase == 0]
    even = [(k, s, t, c) for k, (s, t, c) in enumerate(pairs) if s.phase == 1]
    L += ["", "  // samples at each peak of each stage's own clock; then the files",
          "  integer h, k, fd;", "  initial begin",
          "    for (h = 1; h <= 2 * NCYC; h = h + 1) begin",
          "      #(PERIOD / 2.0);",
          "      if (h % 2 == 1) begin",
          "        k = (h - 1) / 2;"]
    L += [f"        smp[{k} * NCYC + k] = bitchar({t}, {c});" for k, s, t, c in odd]
    L += ["      end else begin", "        k = h / 2 - 1;"]
    L += [f"        smp[{k} * NCYC + k] = bitchar({t}, {c});" for k, s, t, c in even]
    L += ["      end", "    end"]
    for k, (s, t, c) in enumerate(pairs):
        L += [f"    $write(\"{t} ({s.inst}):\");",
              f"    for (h = 0; h < NCYC; h = h + 1) $write(\" %s\", smp[{k} * NCYC + h]);",
              "    $write(\"\\n\");"]
    L += ["    if ($value$plusargs(\"json=%s\", json_file)) begin",
          "      fd = $fopen(json_file, \"w\");",
          "      $fwrite(fd, \"{\");"]
    for k, (s, t, c) in enumerate(pairs):
        sep = ", " if k else ""
        L += [f"      $fwrite(fd, \"{sep}\\\"{t}\\\": \\\"\");",
              f"      for (h = 0; h < NCYC; h = h + 1) $fwrite(fd, \"%s\", smp[{k} * NCYC + h]);",
              "      $fwrite(fd, \"\\\"\");"]
    L += ["      $fwrite(fd, \"}\\n\");", "      $fclose(fd);", "    end",
          "    if ($value$plusargs(\"delays=%s\", delays_file)) begin",
          "      fd = $fopen(delays_file, \"w\");",
          "      $fwrite(fd, \"{\");"]
    for i, s in enumerate(design.stages):
        sep = ", " if i else ""
        L.append(f"      $fwrite(fd, \"{sep}\\\"{s.inst}\\\": {{\\\"rise\\\": %.6f, \\\"fall\\\": %.6f}}\", dr{i}, df{i});")
    L += ["      $fwrite(fd, \"}\\n\");", "      $fclose(fd);", "    end",
          "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def write(path, design, period_ns, ncyc, tdrv):
    missing = [t for t, *_ in design.inputs if t not in tdrv]
    if missing:
        raise ValueError(f"testbench: no TDRV for input(s) {', '.join(missing)}")
    tmp = f"{path}.tmp"
    with open(tmp, "w") as f:
        f.write(text(design, period_ns, ncyc, tdrv))
    os.replace(tmp, path)
    return path
