"""PAL simulation and characterization for acorn-chain (ngspice on the IHP SG13G2 kit).

Modules, one job each:
  corners    corner table: model section, temperature, supply
  netlist    read .subckt port lists; make an ngspice-ready copy (M -> X device calls)
  ngspice    run folders (.spiceinit, one thread), batch runs, wrdata reader, worker pool
  waves      crossing times, integrals on non-uniform time grids
  bench      PAL chain testbench text (N stages, sine power clocks, pattern input)
  sampler    bits per stage at clock peaks, margin, energy per stage per cycle
  chain      CLI: one chain run -> JSON
  stepcheck  CLI: halve the timestep, compare figures
  sweep      CLI: highest passing frequency per corner
  charbench  single-cell characterization bench (driver stage -> DUT -> load)
  liberty    CLI: characterize and write liberty/acorn_pal_<corner>.lib
  libparse   minimal Liberty reader (groups, attributes, tables)
  libcompare CLI: compare two Liberty files table by table
  resim      CLI: re-simulate one arc point against a committed Liberty table
  stacheck   CLI: OpenSTA reads the Liberty files cleanly and times a small chain
"""
