# acorn-chain

A cell library of **pass-transistor adiabatic logic** (PAL; Oklobdzija, Maksimovic and Lin,
1997) for the IHP SG13G2 130 nm open kit, for a quiet, low-energy shift path beside a
detector's front-ends. A PAL stage is dual-rail: NMOS pass devices carry the power clock to
F or FB, a cross-coupled PMOS pair restores the winner. One sinusoidal power clock PC feeds
even stages, PC-bar (PCB, 180 degrees) odd ones; each stage delays its input by half a PC
period.

Cells so far: `pal_buf` in two phase forms, `pal_buf_p0` (powered by PC) and `pal_buf_p1`
(powered by PCB), and `pal_chain<N>`, a chain assembled from them by abutment.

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

Developer targets: `make lef-update`, `make rules-update`, `make reports-update` copy a
regenerated LEF, rule table or report over the committed one; `make refs` copies the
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
| pal_buf width | 7.68 um | 16 sites |
| guard ring width | 0.30 um | contacted sides of every ptap and ntap ring (GR.a) |
| guard ring minimum | 0.25 um | the inner sides that signals cross on Metal1 (GR.b) |
| F/FB edge clearance | 0.48 um | our rule FFB.a: F/FB metal this far from the side edges (kit: 0.18-0.21) |
| PC strap centre | 3.28 um | Metal3, full width, just below the VDD rail's keep-out |
| PCB strap centre | 4.28 um | Metal3, full width, just above it |
| strap width | 0.38 um | the strap LEF pins stop 0.24 um short of the side edges |

- LEF `SYMMETRY Y` only: a slice may be mirrored left-right, never flipped onto the wrong
  rails; the placer puts it on a row whose bottom rail is VSS.
- The PMOS bulk is the stage's own power clock (bulk on VDD fails at ss, 10 MHz: the body
  effect stops the pair). So each cell's PMOS sit on an NWell island tied to PC or PCB, kept
  `NW.b1` (1.80 um, different nets) from the kit's VDD wells, which overhang into a
  neighbour by up to 0.30 um. The island lies in the kit's NWell band.
- F and FB are exact images under a 180-degree turn about the cell centre (FFB.b).
- Nothing of ours on Metal2/Metal3 comes within 0.355/0.31 um of a rail's centre line: the
  kit's power grid drops Via1-Via4 stacks on rails wherever a TopMetal stripe crosses them.
  F reaches the far PMOS gate on a GatPoly strip across the VDD rail's band; the two halves'
  PC meet through the ntap ring. The block flow fixes one stage over such a stack every run.

## Pins

`A AB F FB PC PCB VDD VSS` everywhere (CDL, LEF, Verilog, Liberty). A/AB: dual-rail input;
F/FB: dual-rail output; PC/PCB: the two power-clock straps (every cell carries both, a
`_p0` cell taps PC, a `_p1` cell PCB); VDD/VSS: the rails (VDD only passes through).

## Layout of the repository

- `acorn/` rule table, slice template, drawing primitives, LEF writer, kit locator, cell list
- `cells/<cell>/` one generator (klayout.db), hand-written CDL, Verilog model, datasheet, LEFs
- `signoff/` one module a check: `drc`, `lvs`, `extra` (our GR/FFB rules), `lefcheck`,
  `kit_xor`, `pex` (Magic), `netgen_lvs`, `abut`, `faults`, `block`, `report`, `goals`;
  `signoff/sim/` ngspice benches, sampler, Liberty writer, comparisons; `signoff/verilog/`
  the Icarus bench with delays from the Liberty (OpenSTA writes the SDF)
- `flow/` the OpenROAD (ORFS) block `pal_chain8` with the kit's tech LEF and power grid
- `liberty/` committed Liberty (tt, ss), `reports/` committed short reports
- `tests/` pytest; inputs we wrote in `tests/cases/`, files from elsewhere in `tests/fixtures/`

## Sign-off, each step a failure on a miss

DRC with the kit's `run_drc.py --no_density` (cells, 2- and 8-stage chains, an abutment
array of every cell beside every cell and beside the kit's filler and decap, the routed
block); LVS with the kit's `run_lvs.py` against the hand CDL, read from the `.lvsdb` (its
exit code is 0 on a mismatch); our GR/FFB check; Magic extraction and netgen; ngspice at tt
and ss (`cornerMOSlv`, 27 C, the kit's `.spiceinit`, one thread) on the extracted 8-stage
chain at 10 MHz with the pattern ...11101000..., sampled at each clock peak and compared
with Icarus on the Verilog models; Liberty regenerated from the extracted cells and compared
with the committed files (1 % or 0.5 ps), one arc a cell re-simulated (5 % or 2 ps);
OpenSTA reads the Liberty; OpenROAD places and routes the block, whose merged GDS passes the
kit's DRC and LVS; a KLayout XOR finds no cell equal to a kit cell.

Corners: `mos_tt` and `mos_ss` at the models' nominal 27 C. A chain needs one pattern
length to flush after power-up (the first periods are dropped; see `WARM` in the Makefile).

## Figures not yet met

`signoff/goals.py` holds them; `make lib` prints the table (also `reports/not_yet_met.txt`).
Each open figure's test is a strict expected failure: meeting it fails CI until the row is
removed. No release is cut while the list holds a row.

## Packages

Python tools run on `$PYTHON_EXE` (it has klayout and numpy). `make test` installs pytest
from PyPI (`requirements-test.txt`). matplotlib is not used: plots are plain SVG.
