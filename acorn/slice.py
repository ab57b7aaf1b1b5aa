"""The acorn slice template: our own numbers, in um. Kit values come from rules_kit.

A slice is two kit rows tall (VSS-VDD-VSS rails on Metal1), a whole number of kit
sites wide, with the PC and PCB power-clock straps on Metal3 running through it.
The README quotes these numbers; tests check the README against this file.
"""
from acorn import rules_kit as K


def snap(v: float) -> float:
    """Round to the kit's grid."""
    return round(round(v / K.grid) * K.grid, 4)


ROWS = 2                                  # kit rows per slice
HEIGHT = round(ROWS * K.ROW_h, 3)         # 7.56
SITE = K.ROW_site_w                       # 0.48: cell widths are multiples of this
RAIL_W = K.ROW_rail_w                     # 0.44, as the kit's rails and followpin straps
MID_Y = K.ROW_h                           # the VDD rail's centre line

# Guard rings (our rule GR.a/GR.b): every NMOS sits in a closed ptap ring, every PMOS in a
# closed ntap ring. GR.a: a contacted ring side is GUARD_W wide; GR.b: no ring side is narrower
# than GUARD_W_MIN (the inner sides that signals cross on Metal1 carry no contacts).
GUARD_W = 0.30
GUARD_W_MIN = 0.25

# F/FB rule (our own, FFB.a): F and FB metal keeps FFB_EDGE from the cell's left and right
# edges, so a neighbour's metal is never nearer than FFB_EDGE (the kit allows 0.18-0.21).
# FFB.b: the F shapes, turned 180 degrees about the cell centre, are exactly the FB shapes.
FFB_EDGE = SITE

# Side margins set by kit neighbours, whose pSD and NWell reach into our cell by up to
# ROW_max_*_overhang: our ptap rings keep pSD.b from their pSD, our NWell islands (on PC or
# PCB, never VDD) keep NW.b1 (different nets) from their NWell.
EDGE = snap(K.ROW_max_psd_overhang + K.pSD_b + K.pSD_c1)
ISLAND_EDGE = snap(K.ROW_max_nwell_overhang + K.NW_b1)

# The kit's power grid (ORFS pdn.tcl) drops a Via1..Via4 stack on any rail that a TopMetal
# stripe of its net crosses, wherever our cell sits. So no Metal2 or Metal3 of ours comes
# near a rail's centre line: keep-out = the stack's landing pad (via + V*.c1 / Vn.c) plus
# Mn.b. Signals cross the VDD rail's band on GatPoly or Activ only.
PDN_KEEP_M2 = snap(K.V1_a / 2 + K.V1_c1 + K.Mn_b)      # half-height about a rail: 0.355
PDN_KEEP_M3 = snap(K.Vn_a / 2 + K.Vn_c + K.Mn_b)       # 0.315

# Power-clock straps on Metal3, just outside the VDD rail's keep-out, and their width.
STRAP_W = 0.38
STRAP_Y = {"PC": snap(MID_Y - PDN_KEEP_M3 - STRAP_W / 2),
           "PCB": snap(MID_Y + PDN_KEEP_M3 + STRAP_W / 2)}
# LEF pins of the straps stop this far from the side edges (the ends are OBS), so a router
# never lands a via on the shared edge of two abutted straps.
STRAP_PIN_INSET = SITE / 2

# The PAL devices: every one minimum width (at 2.5 um, pass-device leakage lifted the
# floating loser to 0.45 V at ff 125 C, 1 MHz; measured at schematic level).
L = K.Gat_a            # 0.13: minimum gate length
WN = 0.15              # every NMOS (pass, clamp, reset)
WP = 0.15              # every PMOS (the cross-coupled pair, the clamp-gate PMOS)
L_CLAMP_P = 0.50       # the clamp-gate PMOS PF/PB: long, so that while the clock passes
                       # 0.2-0.6 V it drains little through the reset (ff 125 C 0.3 MHz fails
                       # with 0.13, passes with 0.5; schematic, 8-stage chain)
