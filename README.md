# acorn-chain

A cell library of **pass-transistor adiabatic logic** (PAL; Oklobdzija, Maksimovic and Lin,
1997) for the IHP SG13G2 130 nm open kit, for a quiet, low-energy shift path beside a
detector's front-ends. A PAL stage is dual-rail: NMOS pass devices carry the power clock to
F or FB, a cross-coupled PMOS pair restores the winner. One sinusoidal power clock PC feeds
even stages, PC-bar (PCB, 180 degrees) odd ones; each stage delays its input by half a PC
period.

Cells so far, each in two phase forms, `_p0` (powered by PC) and `_p1` (powered by PCB):
`pal_buf`, the buffer stage, and `pal_mux2`, a 2-input multiplexer stage (F = A.S + B.SB).
Designs assembled from them by script (`acorn/designs.py`): `pal_chain<N>` (N buffer
stages by abutment) and `pal_muxchain` (a chain with a `pal_mux2` stage that selects
between two delayed copies of the pattern, its select toggling).

## The cell registry: a cell is one folder

`acorn/library.py` holds `REGISTRY`, one line a cell folder. `cells/<cell>/cell.json` is the
cell's one description: its pins as dual-rail pairs (`inputs`, `outputs`), its `function`
(the true output of the true input rails, e.g. `(A & S) | (B & ~S)`), its port order
(`ports`) and its phase forms with the power clock each taps (`phases`). Everything else
derives from it: the Makefile's per-cell rules (`scripts/cellsmk.py` writes `build/cells.mk`),
the LEF pin directions and uses (`acorn/lef.py`; a drawn pin that is not a port is an error),
the Liberty jobs, pin groups and functions, the Verilog checks and testbenches, the planted
faults (each runs on every cell whose drawing has the shapes it damages), the abutment array,
the reports (`reports/<cell>.txt`), the datasheets and the tests, which walk the registry.

The folder holds the generator `<cell>.py` (klayout.db; the shared slice template
`acorn/template.py` draws the rails, tap strips, straps, guard rings, the own-clock island,
the VDD side wells and the boundary, the generator only its devices and wiring), the
hand-written `<cell>.cdl`, the Verilog model `<cell>.v`, the datasheet prose `datasheet.md`
and the committed LEFs `<cell>_p0.lef`, `<cell>_p1.lef`.

**Adding a cell** touches its folder and one registry line:
1. `cells/<cell>/`: `cell.json`, `<cell>.py` (API as `pal_buf.py`: `draw(phase)`,
   `build(gdsdir, lefdir)`, `WIDTH`, `PHASES`, `MIRROR` (the net renaming of its 180-degree
   turn), `geometry()`, and `pin_points()` if a chain's jumpers are to reach it),
   `<cell>.cdl`, `<cell>.v`, `datasheet.md`;
2. its name in `REGISTRY`;
3. `make lef-update liberty-update reports-update` to commit its generated LEF, its Liberty
   groups and its report, and a README row for its width (`tests/test_layout.py` asks for one).
A cell that only a design exercises also needs that design in `acorn/designs.py` (and, for a
sign-off grid of its own, `signoff/sim/grid_points_<design>.txt` and the design in the
Makefile's `DESIGNS`).

## The stage

`pal_buf` is the plain PAL stage (N1/N2 pass devices from the stage's own clock, the
cross-coupled PMOS pair Q1/Q2 with its bulk on that clock) plus a clocked clamp on each
output, twelve lv devices in all, every one W 0.15 um (hand CDL: `cells/pal_buf/pal_buf.cdl`):

| device | type | from -> to | gate | bulk | L (um) |
|---|---|---|---|---|---|
| N1 / N2 | sg13_lv_nmos | own clock -> F / FB | A / AB | VSS | 0.13 |
| Q1 / Q2 | sg13_lv_pmos | own clock -> F / FB | FB / F | own clock | 0.13 |
| CF / CB | sg13_lv_nmos | F / FB -> VSS | gF / gB | VSS | 0.13 |
| PF / PB | sg13_lv_pmos | AB / A -> gF / gB | own clock | VDD | 0.50 |
| RF1+RF2 / RB1+RB2 | sg13_lv_nmos, in series | gF / gB -> VSS | own clock | VSS | 0.13 |

gF means "AB high while the own clock is low": the clamp empties the loser at the bottom of
the clock (the plain stage's loser kept 0.3-0.4 V and the PMOS pair then picked the wrong
side when cold), and is off while the next stage reads this one. PF/PB are long so that the
window in which PF and the reset conduct together (the clock at 0.2-0.6 V) drains little: with
L 0.13 the chain failed at ff 125 C, 0.3 MHz. PF/PB sit on VDD wells rather than on the other
clock: both ties were simulated on the chain (schematic, 2 fF loads) and gave margins within
5 mV of each other, the VDD tie 17 % less energy at ff 125 C 1 MHz; a VDD well also merges
with a kit neighbour's well. VDD is therefore a real supply of the cell now (the wells of
PF/PB), though it carries only junction leakage.

## The multiplexer stage

`pal_mux2` (F = A.S + B.SB, FB = AB.S + BB.SB) is the same kind of stage with a two-branch pass
network a rail and the clamp's gate condition the complementary function; 22 lv devices,
every one W 0.15 um (hand CDL: `cells/pal_mux2/pal_mux2.cdl`):

| device | type | from -> to | gate | bulk | L (um) |
|---|---|---|---|---|---|
| SA, NA / SB, NB | sg13_lv_nmos, in series | own clock -> XA -> F / own clock -> XB -> F | S, A / SB, B | VSS | 0.13 |
| SAB, NAB / SBB, NBB | sg13_lv_nmos, in series | own clock -> XAB -> FB / own clock -> XBB -> FB | S, AB / SB, BB | VSS | 0.13 |
| Q1 / Q2 | sg13_lv_pmos | own clock -> F / FB | FB / F | own clock | 0.13 |
| PFA, PFB / PBA, PBB | sg13_lv_pmos | AB, BB -> ZF / A, B -> ZB | SB, S / SB, S | VDD | 0.13 |
| PF / PB | sg13_lv_pmos | ZF -> gF / ZB -> gB | own clock | VDD | 0.50 |
| CF / CB, RF1+RF2 / RB1+RB2 | sg13_lv_nmos | as `pal_buf`'s | | VSS | 0.13 |

ZF carries AB when S is 1 and BB when S is 0 (the complementary function's pulse), so gF
means "FB wins, while the own clock is low", as in `pal_buf`. The select sits next to the
clock in each branch. The cell is 36 sites wide, on the same floorplan as `pal_buf`; its
180-degree turn renames F<->FB, A<->BB, AB<->B, S<->SB (S and SB each have a Metal1 pin in
both halves, joined by a GatPoly column outside the island). Its F stub reaches only the
upper jumper track, so in a hand-assembled chain a `pal_mux2` stage sits at an odd (p1)
position (`cells/pal_chain/pal_chain.py` refuses anything else, naming the track).

## Two commands

On a fresh machine with the kit under `$PDK_ROOT` and the tools of the `chip` machine:

```
make lib      # build the library and run every sign-off step; reports in build/reports/
make test     # (builds what is missing, installs pytest, then) runs the tests
```

Both run in parallel with `make -j$(nproc)`. `make lib` stops at the first miss: a DRC
error, an LVS mismatch, a failed pattern, a Liberty figure that drifted. It prints the list
of figures not yet met at the end. `make test` reads that build, damages copies of its
outputs and expects every planted fault to be caught, and checks that the committed LEFs,
Liberty files and reports are what the build gives. `.ci/run` runs `make test`.

Developer targets: `make lef-update`, `make rules-update`, `make reports-update`,
`make liberty-update` copy a regenerated LEF, rule table, report or Liberty file over the
committed one; `make refs` copies the
reference papers from `../shared/refs` into `docs/refs/` (`SHARED=...` to point elsewhere).

## The slice template

Every cell is a slice: two kit rows high, so it shares rows with the kit's cells and sits on
the kit's power grid. The numbers live in `acorn/slice.py` (ours) and `acorn/rules_kit.py`
(the kit's, written by `scripts/make_rules.py` from the kit's tech JSON, layer file,
stdcell LEF and GDS; never typed). `tests/test_layout.py` checks this table against them.

| slice number | value | why |
|---|---|---|
| slice height | 7.56 um | two kit rows (3.78 um): VSS-VDD-VSS rails on Metal1, 0.44 um wide |
| cell pitch | 0.48 um | the kit's CoreSite width; cell widths are whole sites |
| pal_buf width | 12.96 um | 27 sites: a VDD well (PB or PF) at each side edge, NW.b1 from the clock island in the middle |
| pal_mux2 width | 17.28 um | 36 sites: the same floorplan, with three clamp PMOS in each VDD well and four pass branches a half |
| guard ring width | 0.30 um | contacted sides of every ptap and ntap ring (GR.a) |
| guard ring minimum | 0.25 um | the inner sides that signals cross on Metal1 (GR.b) |
| F/FB edge clearance | 0.48 um | our rule FFB.a: F/FB metal this far from the side edges (kit: 0.18-0.21) |
| PC strap centre | 3.28 um | Metal3, full width, just below the VDD rail's keep-out |
| PCB strap centre | 4.28 um | Metal3, full width, just above it |
| strap width | 0.38 um | the strap LEF pins stop 0.24 um short of the side edges |

- LEF `SYMMETRY Y` only: a slice may be mirrored left-right, never flipped onto the wrong
  rails; the placer puts it on a row whose bottom rail is VSS.
- The PMOS pair's bulk is the stage's own power clock (bulk on VDD failed at ss, 10 MHz: the
  body effect stops the pair). So Q1/Q2 sit on an NWell island tied to PC or PCB in the
  middle of the cell, kept `NW.b1` (1.80 um, different nets) from PF/PB's VDD wells at the
  side edges; a kit neighbour's VDD well overhangs into ours (same net, it merges). Both
  lie in the kit's NWell band.
- The clamp of FB (CB, RB1, RB2) sits right under PB, so gB, which is charged and dumped
  every cycle, stays short (extracted: 1.0 fF); FB comes to it on Metal2 low in the cell.
- The whole cell is its own 180-degree turn (our rule FFB.c, checked): F/FB, gF/gB and every
  other pair are images.
- F and FB are exact images under a 180-degree turn about the cell centre (FFB.b).
- Nothing of ours on Metal2/Metal3 comes within 0.355/0.31 um of a rail's centre line: the
  kit's power grid drops Via1-Via4 stacks on rails wherever a TopMetal stripe crosses them.
  F crosses the VDD rail's band on GatPoly: its strip is the far PMOS's (Q2's) gate; the two
  halves' clock meets through the island's ntap ring. The block flow fixes one stage over
  such a stack every run.

## Pins

A cell's ports, in the order of its `cell.json` `ports`, everywhere (CDL, LEF, Verilog,
Liberty): `pal_buf` `A AB F FB PC PCB VDD VSS`, `pal_mux2` `A AB B BB S SB F FB PC PCB VDD VSS`.
A/AB, B/BB, S/SB: dual-rail inputs; F/FB: dual-rail output; PC/PCB: the two power-clock
straps (every cell carries both, a `_p0` cell taps PC, a `_p1` cell PCB); VDD/VSS: the
rails (VDD ties the clamp PMOS wells only).

## Layout of the repository

- `acorn/` rule table (`rules_kit.py`, `slice.py`), the slice template (`template.py`),
  drawing primitives (`draw.py`, `mos.py`), LEF writer, kit locator, the cell registry
  (`library.py`), designs made of cells with their expected-bit model (`designs.py`) and
  their CDL writer (`design_cdl.py`)
- `cells/<cell>/` one description (`cell.json`), one generator (klayout.db), hand-written CDL,
  Verilog model, datasheet prose, LEFs; `cells/pal_chain/` lays chains and designs out
- `signoff/` one module a check: `drc`, `lvs`, `extra` (our GR/FFB rules), `lefcheck`,
  `kit_xor`, `pex` (Magic), `netgen_lvs`, `abut`, `faults`, `block`, `report`, `goals`, the
  datasheet (`datasheet`: `dsinputs` reads, `dsvalues`/`dstables`/`figures`/`pictures` make);
  `signoff/sim/` ngspice benches, sampler, Liberty writer, comparisons; `signoff/verilog/`
  the Icarus side: `libfacts` and `sta` read the Liberty and have OpenSTA write the SDF,
  `netlist` and `testbench` write a design's Verilog, `tchecks` the checks' limits, `icarus`
  runs it, `simout` and `verdict` read and judge its output, `run` the CLI
- `flow/` the OpenROAD (ORFS) blocks `pal_chain8` and `pal_muxchain`; what every block shares
  (the registry's cells and Liberty, hooks, flow settings) in `flow/common/`
- `mk/` make fragments: `designs.mk` (a design's layout, extraction, runs, Icarus, grid),
  `refs.mk`; `scripts/cellsmk.py` writes the registry's make rules
- `liberty/` committed Liberty, one file a corner; `reports/` committed short reports:
  `<cell>.txt` one a registered cell, `not_yet_met.txt`, `grid.txt` and `grid_<design>.txt`,
  `<block>.txt`
- `tests/` pytest; inputs we wrote in `tests/cases/`, files from elsewhere in `tests/fixtures/`

## Sign-off, each step a failure on a miss

Every step runs for every registered cell (each phase form) and every design.
DRC with the kit's `run_drc.py --no_density` (cells, 2- and 8-stage chains, `pal_muxchain`,
an abutment array of every cell beside every cell and beside the kit's filler and decap, the
routed blocks); LVS with the kit's `run_lvs.py` against the hand CDL (a design's against its
CDL written from `acorn/designs.py`), read from the `.lvsdb` (its exit code is 0 on a
mismatch); our GR/FFB check (guard rings, F/FB edges and images, the whole cell its own
180-degree turn under the generator's net renaming); Magic extraction and netgen; the
sign-off grid of the extracted 8-stage chain and of the extracted `pal_muxchain` at every
corner, -40 to 125 C, 0.3 to 100 MHz and under local mismatch (below); the clamp PMOS's VDD
tie against the other clock; ngspice at every Liberty corner on the extracted 8-stage chain
and `pal_muxchain` at 10 MHz (`cornerMOSlv`, the kit's `.spiceinit`, one thread), sampled at
each clock peak against the design's expected bits and compared with Icarus on the Verilog
models; Liberty regenerated from the extracted cells and compared with the committed files
(1 %, below), every kind of Liberty entry re-simulated on an independent bench (5 % or 2 ps,
below); OpenSTA times a 2-stage netlist and the routed `pal_chain8` block at every corner;
OpenROAD places and routes the blocks `pal_chain8` and `pal_muxchain`, whose merged GDS pass
the kit's DRC and LVS; a KLayout XOR finds no cell equal to a kit cell; planted faults
(`signoff/faults.py`, each on every cell it applies to, among them on `pal_mux2` A and S
swapped and its inner node ZB cut) must each be caught by their check.

**`pal_muxchain`** (`acorn/designs.py`): s0-s2 buffer stages from DIN, then `pal_mux2_p1`
with A from s2, B from DB (a PC-phase input carrying the pattern one bit older than A), S from
DS (...1100...), then four buffer stages: the mux selects between two copies of the pattern
one bit apart while S toggles, so its output matches neither. `cells/pal_chain/pal_chain.py`
lays it out (Metal3 jumpers between neighbours, top-level pins on the mux's B and S pins),
`mk/designs.mk` holds its rules; its grid points are `signoff/sim/grid_points_pal_muxchain.txt`
(every corner x -40/27/125 C x 1/10/100 MHz, 0.3 MHz at ff and tt 125 C, 10 mismatch seeds at
tt 27 C 10 MHz and at ss -40 C 100 MHz; report `reports/grid_pal_muxchain.txt`). The
hierarchical chain extraction gives one clock pair for the whole chain, so its energy is a
mean over its stages.

The 10 MHz chain runs that Icarus is compared with run at every Liberty corner (below), each
at its process and temperature. A chain needs time to flush after power-up: those runs drop
the first periods (`WARM` in the Makefile), the grid its own (below).

### The Verilog models (`make rtl`)

`cells/<cell>/<cell>.v` models a stage digitally. A power clock is 1 while its sine is
above half its peak. An input pulse is latched at its rail's rise (A: 1, AB: 0), each input
pair on its own; the stage takes them at its own clock's rise and drives the description's
function on F/FB while the clock is high, 0/0 while it is low. A missing or invalid pulse
on any pair gives x (for `pal_mux2` also on the unselected pair: conservative).

Delays and setup/hold limits come from each committed Liberty file. OpenSTA's `write_sdf`
writes the SDF, with the clock transition set to the sine's 10-90 % time (0.29517/f).
`signoff.verilog.run` gives Icarus a copy with the clock edges put back on the IOPATHs; the
structural netlist and the testbench are written from the design (`acorn/designs.py`:
every primary input a pulse train of its phase, every stage's outputs sampled at its clock's
peaks against the design's expected bits).
The negative `cell_fall` (a falling output timed at 70 %, the clock at 50 %) is clamped to 0
in that copy: the output falls with its clock. The clamp is listed in `run.json` and checked
at 0.

Icarus 13 implements neither `$setup`/`$hold` nor SDF TIMINGCHECK (a test pins that). So
`run.py` turns the SDF's SETUP/HOLD entries (from `setup_rising`/`hold_falling`) into
parameters of each model instance, and the models check them: at the clock's rise, the
winning rail rose at least SETUP before it; the next rise comes at least HOLD after the
clock's fall (HOLD is negative: that long before it). A violation prints
`PAL-CHECK VIOLATION <instance> SETUP|HOLD <pin>: required ... ns, actual ... ns` and fails
the run; so do a simulated delay that differs from the SDF copy, a period below
`min_period`, and a wrong bit. Every Liberty corner runs the 8-stage chain and
`pal_muxchain` at 10 MHz with no violation, and their bits equal the extracted designs' at
that corner.
`tests/test_verilog_checks.py` moves DIN (`--tdrv`) to plant a setup miss and a hold miss at
every corner: a clear miss and one 2 ps past each limit must be flagged, one 2 ps inside
must not.

### The sign-off grid (`make grid`, part of `make lib`)

The extracted 8-stage chain (`pal_chain8`; two more extracted stages terminate it and are
neither sampled nor counted) runs every point of `signoff/sim/grid_points.txt`:

- corners tt, ss, ff, sf, fs x -40, 27, 125 C x 1, 10, 100 MHz, pattern 11101000;
- 50 MHz at tt and ss 27 C; 0.3 MHz at ff and tt 125 C (leakage is worst there);
- patterns 1100 and 10 at tt, ss and ff 27 C, 10 MHz;
- local mismatch (`mos_<corner>_mismatch`, `.options seed=N` in each deck): 30 seeds at
  tt and at ss 27 C 10 MHz, 10 seeds at ss -40 C 100 MHz.

A point passes when every stage carries the pattern at its clock peaks **and**
winner-minus-loser stays at or above **100 mV** over the whole interval from the stage's
half rise (its clock at half peak, a quarter period before the peak) to the peak, at every
sampled evaluation. Any miss fails `make lib`. 200 MHz at every corner and temperature is
measured, not gated (the goal `fmax_grid`). Report: `reports/grid.txt`.

**Supported power-clock frequency**, every corner (tt, ss, ff, sf, fs), -40 to 125 C:
**1 to 100 MHz**, gated; down to **0.3 MHz** gated at ff and tt 125 C, where leakage drains a
stage most; 200 MHz passes everywhere but is measured, not gated.

Run length is count-based: 200 fixed steps a PC period with `.options chgtol=1e-17 trtol=1`
(with ngspice's defaults a marginal point failed at 100 and 200 steps and passed at 400),
4.5 periods dropped at start-up, then whole pattern repeats covering at least 8 periods, over
which energy is integrated. `make grid` checks at ss -40 C 100 MHz and tt 125 C 0.3 MHz that
halving the step moves energy < 1 % and margins < 5 mV, and that sampling one pattern later
changes nothing. One ngspice thread a run, a pool of runs, one run folder each.

Magic writes a subckt's parasitic capacitors in an order that changes from run to run, and
ngspice's round-off follows the order: a run at a setup/hold window's edge moved by 49 mV
between two builds. `signoff/pex.py` therefore writes them in one canonical order, so every
build simulates the same netlist text.

Extracted netlists run with the kit's `pre_layout=1` on every lv MOS (written explicitly;
`signoff/sim/netlist.py`). With 0 the model drops about 9 nm of gate overlap that Magic does
not extract (the kit's Magic deck has no gate-to-diffusion coupling); on the extracted chain,
0 read 18-22 % less energy and 3-8 mV less margin, i.e. it would flatter the cell.

`make xcheck` re-simulates three grid points (tt 27 C 10 MHz, ss -40 C 100 MHz, ff 125 C
0.3 MHz) on an independent bench (`signoff/sim/xcheck.py`: behavioural clocks, a sampled PWL
input, the figures measured by ngspice `.meas`): the worst margin must agree within 3 mV
and the energy within 1 %.

`make tiecheck` reruns the grid's weak points (`signoff/sim/tie_points.txt`) with PF/PB's
bulk moved from VDD to the other clock and requires the VDD tie to be as good: margin at most
10 mV lower and energy at most 5 % higher at every point (`reports/pal_buf.txt`).

### The block (`flow/pal_chain8`)

Every block of ours shares `flow/common/` (`acorn.mk`: the registry's cells and our Liberty,
the hooks that keep PC/PCB and the data rails untouched, fix one stage (`ACORN_OVER_STACK`)
over a VDD via stack of the power grid, check rows and orientation of every double-height
cell, guard OpenRCX; `corners.mk`: our Liberty in each ORFS corner). `flow/pal_muxchain/`
places and routes `pal_muxchain` (its netlist written from the design, the mux over the VDD
via stack) beside the kit's decap and fill; merged kit DRC and LVS must be clean
(`reports/pal_muxchain.txt`). OpenSTA does not time it yet (`make sta` times `pal_chain8`).

Its constraints, as `flow/pal_chain8/constraint.sdc`, `config.mk` and `corners.mk` set them
(`tests/test_block_constraints.py` reads them, the ORFS platform's `config.mk` and
`setRC.tcl` and our Liberty files, and compares them with this table):

| block setting | value |
|---|---|
| PC clock period | 100.0 ns (10 MHz), rising at 0 |
| PCB clock | the same period, rising half a period after PC |
| PC/PCB clock transition | 29.517 ns, the sine's 10-90 % time (asin(0.8) / pi of a period) |
| DIN/DINB input delay | 25.0 ns from PCB (a quarter period) |
| DOUT/DOUTB output delay | 25.0 ns to PC (a quarter period) |
| DIN/DINB input transition | 0.5 ns |
| DOUT/DOUTB load | 0.005 pF |
| timing derates | none |
| max transition | none set in the SDC; the Liberty files' own (A/AB and the own clock pin) |
| max capacitance | none set in the SDC; the Liberty files' own (F/FB) |
| max fanout | none |
| typical corner | kit stdcell typ + acorn tt_1p20V_27C; RC `rcx_patterns.rules` |
| slow corner | kit stdcell slow + acorn ss_1p20V_m40C; RC `rcx_patterns.rules` |
| fast corner | kit stdcell fast + acorn ff_1p20V_125C; RC `rcx_patterns.rules` |
| RC, every corner | the platform's one set: `setRC.tcl` (estimates while placing and routing) and the OpenRCX rule file `rcx_patterns.rules` (the final SPEF) |

Slow and fast are picked by the Liberty values, not by name: at the block's clock and fanout 1
the slow file has the largest clock-to-output delay plus setup (it bounds the setup checks),
the fast file the least hold room, delay minus hold (it bounds the hold checks); the test
recomputes both over all five files. The platform sets no `CORNERS`, so ORFS itself times the
typical corner only; `make sta` times every corner. ORFS's own final report makes the clocks
propagated after CTS, and `set_clock_transition` then no longer reaches the PAL clock pins:
its hold line there reads our tables extrapolated to a 0.01-0.07 ns slew and is not a
sign-off figure; `make sta` is.

`make sta` (`signoff/sim/stacheck.py`) runs OpenSTA on every Liberty corner for the routed
block (ORFS's `6_final.v` with its OpenRCX `6_final.spef`; without one it runs unwired and
says so) and a 2-stage chain p0 -> p1 without wires, under this SDC. Every stage-to-stage
endpoint must have a setup and a hold check with non-negative slack, and sta may print no
Warning or Error. F and FB each carry one transition a clock period (a winning output rises
and falls once a cycle; 11101000 has as many 1s as 0s), set with `set_power_activity`. The
block's internal power per stage / 10 MHz must lie within 10 % of the grid's energy per stage
per cycle at the corner's process and temperature (10 MHz, 11101000). The 2-stage chain reads
low by what the wires cost (5-15 % of the grid) and must lie between 0.75 of the grid and the
block. Report: `build/sta.txt`.

## Liberty: timing, power and limits at every corner

One file a corner, named as the kit names its files (process, supply, temperature), each from
its own ngspice runs on the extracted cells:

| file | process | temperature |
|---|---|---|
| `liberty/acorn_pal_tt_1p20V_27C.lib` | mos_tt | 27 C |
| `liberty/acorn_pal_ss_1p20V_m40C.lib` | mos_ss | -40 C |
| `liberty/acorn_pal_ss_1p20V_125C.lib` | mos_ss | 125 C |
| `liberty/acorn_pal_ff_1p20V_m40C.lib` | mos_ff | -40 C |
| `liberty/acorn_pal_ff_1p20V_125C.lib` | mos_ff | 125 C |

`make liberty` characterizes: one job per cell and corner (`signoff/sim/charjob.py`, a JSON
in `build/liberty/jobs/<corner>/<cell>.json`), merged per corner (`signoff/sim/liberty.py`),
so a change to one cell re-runs only its jobs; the merged file must equal the committed one
within 1 % (or 0.5 ps, 0.01 fF, 0.001 fJ, 0.001 pW where a value is near zero;
`signoff/sim/libcompare.py`). `make liberty-update` copies fresh files over the committed ones.

**The bench** (`signoff/sim/charbench.py`): source -> PRE -> DRV -> the cell -> fanout
stages; the first of them, whose margin is judged, drives one more stage whose outputs
carry 4 fF, the other fanout stages' outputs carry 4 fF. Every stage is a real
opposite-phase stage of the library; loads are fanout 1, 2 and 4 and fanout 1 plus a grounded
C up to `max_capacitance`. Table frequencies 5, 10, 14, 20, 30, 50, 70 and 100 MHz (index_1
is the clock's transition; setup/hold rows 1, 3, 10, 30, 100 MHz), 200 steps a period,
2.5 periods dropped (against 3.5 and 4.5: the same figures), then the pattern ...1100... (every history a bit
can have; against ...11101000... it moved delays by at most 1.6 ps and energies by 1.8 %);
every point must carry the pattern or nothing is written. The rows are dense where the delay bends: a timer
interpolates linearly in transition, and with rows at 10, 20, 30 and 100 MHz only, the rise
delay halfway across 10-20 and 30-100 MHz was off by 7 % and 8 % (tt, fanout 3). The delay
tables start at 5 MHz: below it a rising output trails its slow clock by about a millivolt,
so its 50 % crossing moves by 0.1-0.2 ns with the history and the bench (tt 1 MHz: 0.12 to
0.38 ns from cycle to cycle; ss -40 C 2 MHz: 1.25 against 1.40 ns on two benches), which no
5 % check can hold. A timer extrapolates below 5 MHz (OpenSTA flags the clock pin's
max_transition there); the delays are a fraction of a nanosecond against a half period of
100-500 ns, and the setup/hold rows do reach 1 MHz.
Searches (window, limits) run at 100 steps a period (100 against 200 steps moved delays by
at most 0.1 % and margins by 0.2 mV) on ...11101000..., which holds every 3-bit history: on
...1100... the early window at ss 125 C 100 MHz came out 0.13 ns wider than the independent
chain allows. The bench keeps the grid's `chgtol=1e-17` but
ngspice's default `trtol` (the grid uses 1): a third less time, and `make liberty` checks
that it converged (`signoff/sim/charcheck.py`: five points of every kind, table and
search, again with trtol 1; delays, energies and capacitances within 0.25 % or 1 ps / 0.5 fF, margins within
2.5 mV). A point whose transient ngspice gives up on (timestep too small: it then writes a
truncated result and exits 0, which every bench now treats as an error) runs once more
with trtol 1 (seen once: tt 1 MHz, the input 0.44 periods late).

**How to read it as a timer** (the header of every file says the same):
- A power clock is a square clock of the sine's period whose edges are the sine's 50 %
  crossings; PCB rises half a period after PC. Give OpenSTA the sine's 10-90 % time as the
  clock transition (`set_clock_transition`, 0.29517 / f: 29.52 ns at 10 MHz): the tables are
  indexed by it, and without it OpenSTA extrapolates.
- Rising edges are timed at 50 %, a falling PAL signal at 70 % (`output_threshold_pct_fall`):
  a falling output follows its clock down to about half the peak and then hangs on a
  plateau (0.60-0.62 V at tt 27 C and ss -40 C) until the clamp empties it, so its 50 %
  crossing is ill-defined. Falling delays are from the clock's 50 % crossing, so `cell_fall`
  is negative (about -0.066 periods): the output passes 70 % before its clock passes 50 %.
  That keeps the natural 50 %-duty clock right for hold; a clock drawn at 70 % would not be.
- Transitions are the 10-90 % equivalents of a waveform that follows the sine.
- `setup_rising` and `hold_falling` on A and AB (rise_constraint, indexed by the clock's
  transition): a PAL input is a pulse, timed on its rise. The setup is how far the input's
  rise must lead the own clock's rising edge; the hold is how soon after the own clock's
  FALLING edge the next pulse may rise. Both come from the arrival window, found by moving
  the input (the clocks of the source, PRE and DRV) later and earlier until the cell or its
  fanout drops below the grid's margin bound (100 mV winner - loser from half rise to peak;
  `signoff/sim/charsearch.py`): the timer's slack is then exactly how far the input may
  move. Why hold_falling: moving the input earlier first breaks the stage that reads this
  one, not this one: the next pulse starts the clamp's gate (gF/gB) while the fanout still
  reads the output. Moving it later breaks this stage's own evaluation, hence setup_rising.
  The search steps by 1/16 of half a period and keeps the passing end; a window that still
  passes at half a period (slow clocks, hot) is capped there.
- Power: the own clock pin's `internal_power` is the net energy a cycle drawn from the own
  clock at fanout 1 (rise_power; fall_power 0, as OpenSTA adds both once a period); F and FB
  carry the extra energy of a larger load per output transition (related_pin the own clock):
  give F and FB an activity of 1 transition a period each (`set_power_activity`) for random
  data. `leakage_power` is the static power with the clocks stopped, own clock high or low
  (`when`); the internal power already holds the leakage of a running cell. OpenSTA's
  "Switching" column (C V^2 / 2 a transition) is not spent by a PAL output: its clock takes
  the charge back; read Internal.
- Supplies: PC and PCB are the cell's real supplies but clock pins to a timer; VDD ties only
  the clamp PMOS wells (junction leakage, in leakage_power), VSS the NMOS bulks and clamps.
  A flow must treat PC/PCB as pre-routed straps (no buffering, no tree).
- Pin capacitances are the largest over the table (A/AB: charge into the input / peak; the
  own clock: charge while it rises, with `rise_/fall_capacitance_range`). A fanout stage is
  not a grounded capacitor of its pin capacitance: a wire of 4.7 fF slows the output more
  than a second fanout stage does (tt 30 MHz: 0.57 against 0.36 ns); loads in the tables are
  real fanout stages, except the last column.
- Limits: `max_capacitance` is fanout 1 plus the largest grounded C that passes (the margin
  bound, and the output reaching 90 % and falling through 70 %) at the fastest table
  frequency (100 MHz); `min_period` the highest passing frequency at that load;
  `max_transition` on A/AB the largest output transition in the tables. The slowest clock is
  not a Liberty attribute: the grid gates 1 MHz (0.3 MHz at tt and ff 125 C).

**Cells with several input pairs** (`pal_mux2`; `signoff/sim/charcell.py`): every input pair
has its own source -> PRE -> DRV chain. The sensitizing configurations come from the
description's function (`cell.json`): an arc through pair X holds the other pairs where the
output depends on X (`pal_mux2`: A with S=1, B with S=0, S with A != B). A table point is one
run in which each pair in turn carries the pattern while the others hold their first
configuration (A with S=1 B=0, B with S=0 A=0, S with A=1 B=0); every figure is the worst
over the segments, the energy the largest. `setup_rising`/`hold_falling` sit on every input
pin, each from a window in which only that pair's drivers move. A multi-input cell's windows
bend between the buffer's rows (B's hold window at 1.5 MHz is 0.25 of a period, at 1 and
3 MHz 0.375), so its windows have nine rows (1, 1.5, 3, 4.6, 10, 15, 30, 46, 100 MHz) and a
search step half as fine; `max_capacitance` and `min_period` must hold for every pair, and
the leakage is the largest over the configurations. Such a job costs about nine buffer jobs,
so `make lib` regenerates the buffer's forms at every corner and every cell's first form at
`tt_1p20V_27C` (`pal_mux2_p0`) and compares them with the committed files; the mux's other
committed groups are re-simulated by libcheck (the full set at tt, the quick set at the other
corners) but not regenerated in CI. `make liberty-update` (LIB_REGEN=all) regenerates every
form at every corner.

**Independent check** (`make liberty`, `signoff/sim/libcheck.py`): a plain chain with its
own measuring code (`signoff/sim/lcbench.py`) re-simulates every kind of entry: delays and
transitions of F and FB, energy a cycle, pin capacitances at the corners of the table
(fastest and slowest, fanout 1 and max_capacitance) and inside it (fanout 3, halfway across
the two widest gaps between rows above 10 MHz); setup and hold as a timer reads them (`signoff/sim/libmodel.py`): the input moved
by the slack less the tolerance must pass, by the slack plus the search step must fail;
max_capacitance and min_period (at the limit passes, 1.25 x past it fails); leakage with one
clock held. Within 5 % or 2 ps (times), 5 % (energies, capacitances), 5 % or 0.01 pW
(leakage). The full set at tt, a quicker one (the first arc point, the fastest window,
max_capacitance, min_period, leakage) at the other corners: CI time. Planted in a copy of
the tt file and caught (`signoff/faults.py`): every cell_rise doubled, cell_rise and
cell_fall swapped, hold on the wrong clock edge (hold_rising), the clock pin capacitance
given as the table's minimum.

## Figures not yet met

`signoff/goals.py` holds them; `make lib` prints the table (also `reports/not_yet_met.txt`).
Each open figure's test is a strict expected failure: meeting it fails CI until the row is
removed. No release is cut while the list holds a row.

## Packages

Python tools run on `$PYTHON_EXE` (it has klayout and numpy). `make test` installs pytest
and liberty-parser from PyPI (`requirements-test.txt`); the tests read every Liberty file
with liberty-parser and with Yosys as a user's tools would. matplotlib is not used: plots are
plain SVG.
