"""PAL simulation and characterization for acorn-chain (ngspice on the IHP SG13G2 kit).

Modules, one job each:
  corners    corner table: model section, temperature, supply
  netlist    read .subckt port lists; make an ngspice-ready copy (M -> X device calls,
             pre_layout on extracted netlists, renamed repeat definitions)
  ngspice    run folders (.spiceinit, one thread), batch runs, wrdata reader, worker pool
  waves      crossing times, integrals on non-uniform time grids
  designplan a design (acorn/designs.py) as the bench and sampler see it: node names,
             input pulses, stages, terminating stages
  bench      PAL chain testbench text (a design's stages + 2 terminating, sine power clocks,
             pattern inputs, local mismatch seed)
  sampler    bits per output net at its clock peaks against the design's model, margins (worst from half rise to peak), pass,
             energy per stage per cycle over whole pattern repeats
  chain      CLI: one chain run -> JSON
  stepcheck  CLI: halve the timestep (or sample a pattern later), compare figures
  gridtable  the sign-off grid's points table (grid_points.txt): read, check, expand
  grid       CLI: every grid point on the extracted chain, a pool of runs -> JSON, exit 1 on a miss
  gridreport CLI: the grid as short text (reports/grid.txt)
  tiecheck   CLI: the clamp-gate PMOS's bulk on VDD against the other clock, at the grid's
             weak points (tie_points.txt)
  xcheck     CLI: grid points re-simulated by an independent bench (.meas in ngspice) -> JSON
  corners    also the Liberty corners (process at a temperature, named like the kit's files)
  charbench  characterization bench (source -> PRE -> DRV -> cell -> fanout stages), its
             figures, and the same bench with the clocks stopped (leakage)
  charsearch limits by bisection on that bench: arrival window, max load, max frequency
  charjob    CLI: one cell at one Liberty corner -> a job JSON
  charcheck  CLI: the bench's ngspice options converged (against the grid's tighter ones)
  libwriter  Liberty text of one corner from its jobs
  liberty    CLI: merge a corner's jobs into liberty/acorn_pal_<corner>.lib
  libparse   minimal Liberty reader (groups, attributes, tables)
  libcompare CLI: compare two Liberty files entry by entry (1 %)
  libmodel   what a Liberty predicts, read as a timer reads it
  lcbench    the independent bench of the Liberty check: a plain chain, its own measuring
  libcheck   CLI: every kind of Liberty entry re-simulated on lcbench
  stacheck   CLI: OpenSTA times a 2-stage netlist and the routed block at every corner
"""
