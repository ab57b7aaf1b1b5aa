# pal_mux2 — PAL 2-input multiplexer stage (pal_mux2_p0, pal_mux2_p1)

acorn-chain, IHP SG13G2 · {{width_um}} × {{height_um}} µm = **{{area_um2}} µm²** (both forms) ·
F = A·S + B·SB, output valid **half a power-clock period** after the inputs · energy
**{{energy_nom_fj}} fJ** per stage and cycle at {{freq_mhz}} MHz, {{nom_corner}} ({{chain_desc}}) ·
Liberty at {{corner_list}}

## What it is

One stage of pass-transistor adiabatic logic (PAL) that selects: a dual-rail multiplexer
powered by a sinusoidal power clock, with pal_buf's restoring pair and clamp. Each output
has two pass branches from the stage's own clock, each two NMOS in series ({{nmos}}), the
select device next to the clock: F is reached through S then A, or through SB then B; FB
through S then AB, or through SB then BB. Exactly one select rail pulses, so exactly one
branch pair conducts, and the selected input's rails decide which output rises. The
cross-coupled PMOS pair ({{pmos}}) pulls the selected rail up to the clock and holds it,
its bulk (an NWell island) on **the stage's own power clock**, as in pal_buf.

The clamp is pal_buf's with the complementary function as its gate condition: ZF is "FB's
branch is the live one" (PFA passes AB to ZF while SB is low, i.e. S = 1; PFB passes BB to
ZF while S is low), PF (L 0.5 µm, a VDD well) passes ZF to GF while the own clock is low,
CF then empties F, and RF1+RF2 in series empty GF once the clock is up. The same on FB
with A, B, ZB and GB. Twenty-two devices, every one W 0.15 µm (hand CDL
`cells/pal_mux2/pal_mux2.cdl`).

**Signed off in `pal_muxchain`** (acorn/designs.py; every corner, -40 to 125 C, 0.3 to
100 MHz, in CI): the extracted chain (three buffer stages, the mux, four buffer stages) kept
winner-minus-loser ≥ {{grid_bound_mv}} mV from half rise to peak at
**{{grid_pass}} of {{grid_total}}** gated points; the worst is **{{grid_worst_mv}} mV**
({{grid_worst_at}}). Every point passes up to **{{grid_fmax_mhz}} MHz**. Mismatch:
{{grid_mismatch}}.

## Pins (same order everywhere: `A AB B BB S SB F FB PC PCB VDD VSS`)

| Pin | Dir | Meaning |
|---|---|---|
| A, AB | in | data input selected while S pulses ({{a_cap_ff}} fF each, {{nom_corner}}) |
| B, BB | in | data input selected while SB pulses |
| S, SB | in | dual-rail select: exactly one of them pulses high each cycle |
| F, FB | out | dual-rail output, F = A·S + B·SB, FB its complement, one half period later; both 0 while the own clock is low |
| PC | clock | power clock, Metal3 strap through the cell; powers pal_mux2_p0 (up to {{pc_cap_ff}} fF on p0, {{nom_corner}}) |
| PCB | clock | the other power clock (180° from PC), Metal3 strap; powers pal_mux2_p1 |
| VDD, VSS | power | Metal1 rails; VSS is the NMOS bulk, VDD the clamp PMOS's wells (leakage only) |

## Using p0 and p1

As with pal_buf, pal_mux2_p0 is powered by PC, pal_mux2_p1 by PCB, and **every input pair,
the select included, must come from a stage (or a primary input) on the other clock**: a
PAL input is a pulse of the other phase. A select that must change with the data is itself
a pipeline stage: to select between signals of different depth, delay the shallower one by
whole stages (two a period). In `pal_muxchain` (acorn/designs.py) a pal_mux2_p1 picks
between the pattern three stages after DIN and a copy one bit older on the p0-phase input
DB, its select DS another p0-phase input.

## Timing model

A stage evaluates while its own clock rises, during its inputs' pulses, and holds while its
clock is high; **the output is valid half a power-clock period after the inputs**
({{half_period_ns}} ns at {{freq_mhz}} MHz). The Liberty files model each form as a
flip-flop clocked by its own clock (`clocked_on` PC for p0, PCB for p1; next_state the mux
function; F = IQ, FB = IQN); the arcs run **from the power clock** to F/FB: `rising_edge`
(cell_rise, from the clock's {{th_clock_pct}} % crossing) and `falling_edge` (cell_fall,
output down through {{th_fall_pct}} %, negative as for pal_buf). index_1 is the own clock's
10–90 % transition ({{sine_1090}} / f), index_2 the total output load. Every input rail
carries a setup ({{setup_type}}) and a hold ({{hold_type}}) check on its rise.

As a timer reads them: {{lib_cell}} at {{freq_mhz}} MHz (clock transition {{tr_ns}} ns),
fanout 1 (one {{lib_next}} A pin); setup and hold of pin A; the slack is between two
stages, {{lib_next}} driving {{lib_cell}}:

{{liberty_table}}

## Simulated design ({{chain_desc}}, {{freq_mhz}} MHz, pattern {{pattern}})

The Liberty's energy a cycle (own clock pin plus one output at fanout 1, no wire) beside
the design's, per stage:

{{chain_table}}

## Verilog model

`cells/pal_mux2/pal_mux2.v` uses pal_buf's clock model: each input pair is latched at its
rail's rise, the stage takes every pair at its own clock's rise and drives F/FB while the
clock is high. A pair with no pulse since the last window, an invalid one or a setup miss
is x, and any x pair gives x on both outputs (conservative: a missing pulse on the
unselected input would not stop the cell). Setup and hold are checked per rail from the
SDF (`SETUP_<pin>`, `HOLD_<pin>` for A AB B BB S SB).

![pal_mux2_p0 layout]({{layout_png}}) ![waveforms, {{nom_corner}}]({{wave_svg}})

*Left: pal_mux2_p0 layout. Right: {{wave_caption}}*
