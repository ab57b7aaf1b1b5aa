# pal_buf — PAL buffer stage (pal_buf_p0, pal_buf_p1)

acorn-chain, IHP SG13G2 · {{width_um}} × {{height_um}} µm = **{{area_um2}} µm²** (both forms) ·
output valid **half a power-clock period** after the input · energy **{{energy_nom_fj}} fJ** per stage
and cycle at {{freq_mhz}} MHz, {{nom_corner}} (extracted chain) · Liberty at {{corner_list}}

## What it is

One stage of pass-transistor adiabatic logic (PAL): a dual-rail buffer that takes its
energy from a sinusoidal power clock instead of a DC supply, and gives most of it back to
the clock as the clock falls. Two NMOS pass devices ({{nmos}}) pass the power clock to F
(gate A) or to FB (gate AB); a cross-coupled PMOS pair ({{pmos}}) pulls the selected rail
the rest of the way up to the clock and holds it there once the input has gone. The pair's
bulk (an NWell island) sits on **the stage's own power clock**: on VDD the body effect
stopped the pair at ss, 10 MHz (measured).

A clocked clamp on each output empties the loser at the bottom of the clock: CF pulls F to
VSS while gF is high, and gF = "AB high while the own clock is low" (PF, a long PMOS on a
VDD well, passes AB to gF while the clock is low; RF1+RF2 in series empty gF once the
clock is up). The same on FB with A. Without the clamp the loser kept 0.3-0.4 V and a cold
chain picked the wrong side; with it the extracted chain passes every corner, -40 to
125 C, 0.3 to 100 MHz (the sign-off grid below, in CI). Twelve devices, every one W 0.15 µm.

## Pins (same order everywhere: `A AB F FB PC PCB VDD VSS`)

| Pin | Dir | Meaning |
|---|---|---|
| A, AB | in | dual-rail input from the previous stage: exactly one of them pulses high ({{a_cap_ff}} fF each, {{nom_corner}}) |
| F, FB | out | dual-rail output, F = A, FB = AB, one clock later; both 0 while the own clock is low |
| PC | clock | power clock, Metal3 strap through the cell; powers pal_buf_p0 (up to {{pc_cap_ff}} fF on p0, {{nom_corner}}) |
| PCB | clock | the other power clock (180° from PC), Metal3 strap; powers pal_buf_p1 |
| VDD, VSS | power | Metal1 rails; VSS is the NMOS bulk, VDD the clamp PMOS's wells (leakage only) |

## Using p0 and p1

The two forms have the same pins, size and drawing; they differ only in which strap the
cell taps. pal_buf_p0 is powered by PC, pal_buf_p1 by PCB. In a chain, stage *i* is
p(*i* mod 2): p0, p1, p0, … so every stage is fed by a stage on the other clock. Abut the
cells: PC, PCB, VDD and VSS run through. Never drive a stage from one on its own clock.

## Timing model

A stage evaluates while its own clock rises, during the input's pulse, and holds while
its clock is high; **the output is valid half a power-clock period after the input**
({{half_period_ns}} ns at {{freq_mhz}} MHz). The Liberty files, one a corner
(`liberty/acorn_pal_<corner>.lib`), model each form as a flip-flop clocked by its own
clock (`clocked_on` PC for p0, PCB for p1; F = IQ, FB = IQN); the arcs run **from the
power clock** to F/FB: `rising_edge` (cell_rise, output up, from the clock's
{{th_clock_pct}} % crossing) and `falling_edge` (cell_fall, output down through
{{th_fall_pct}} %; negative: it passes {{th_fall_pct}} % before its clock passes
{{th_clock_pct}} %). index_1 is the own clock's 10–90 % transition ({{sine_1090}} / f),
index_2 the total output load, one PAL input included. A and AB carry a setup
({{setup_type}}) and a hold ({{hold_type}}) check on their rise, from the window in which
the stage still passes.

As a timer reads them: {{lib_cell}} at {{freq_mhz}} MHz (clock transition {{tr_ns}} ns),
fanout 1 (one {{lib_next}} A pin); the slack is between two stages, {{lib_next}} driving
{{lib_cell}}:

{{liberty_table}}

## Simulated chain ({{chain_desc}}, {{freq_mhz}} MHz, pattern {{pattern}})

The Liberty's energy a cycle (own clock pin plus one output at fanout 1, no wire) beside
the chain's, whose stages also drive the jumpers between them:

{{chain_table}}

## Sign-off grid (extracted 8-stage chain, in CI)

Every corner (tt, ss, ff, sf, fs) at -40, 27 and 125 C and 1, 10, 100 MHz, plus 50 MHz,
0.3 MHz hot, other patterns and local mismatch: **{{grid_pass}} of {{grid_total}}** gated points
keep winner-minus-loser ≥ {{grid_bound_mv}} mV from half rise to peak; the worst is
**{{grid_worst_mv}} mV** ({{grid_worst_at}}). Every point passes up to **{{grid_fmax_mhz}} MHz**.
Mismatch: {{grid_mismatch}}.

![pal_buf_p0 layout]({{layout_png}}) ![chain waveforms, {{nom_corner}}]({{wave_svg}})

*Left: pal_buf_p0 layout. Right: {{wave_caption}}*
