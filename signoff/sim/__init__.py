"""PAL simulation and characterization for acorn-chain (ngspice on the IHP SG13G2 kit).

Modules, one job each:
  corners    corner table: model section, temperature, supply
  netlist    read .subckt port lists; make an ngspice-ready copy (M -> X device calls,
             pre_layout on extracted netlists, renamed repeat definitions)
  ngspice    run folders (.spiceinit, one thread), batch runs, wrdata reader, worker pool
  waves      crossing times, integrals on non-uniform time grids
  bench      PAL chain testbench text (N stages + 2 terminating, sine power clocks, pattern
             input, local mismatch seed)
  sampler    bits per stage at clock peaks, margins (worst from half rise to peak), pass,
             energy per stage per cycle over whole pattern repeats
  chain      CLI: one chain run -> JSON
  stepcheck  CLI: halve the timestep (or sample a pattern later), compare figures
  gridtable  the sign-off grid's points table (grid_points.txt): read, check, expand
  grid       CLI: every grid point on the extracted chain, a pool of runs -> JSON, exit 1 on a miss
  gridreport CLI: the grid as short text (reports/grid.txt)
  tiecheck   CLI: the clamp-gate PMOS's bulk on VDD against the other clock, at the grid's
             weak points (tie_points.txt)
  xcheck     CLI: grid points re-simulated by an independent bench (.meas in ngspice) -> JSON
  charbench  single-cell characterization bench (driver stage -> DUT -> load)
  liberty    CLI: characterize and write liberty/acorn_pal_<corner>.lib
  libparse   minimal Liberty reader (groups, attributes, tables)
  libcompare CLI: compare two Liberty files table by table
  resim      CLI: re-simulate one arc point against a committed Liberty table
  stacheck   CLI: OpenSTA reads the Liberty files cleanly and times a small chain
"""
