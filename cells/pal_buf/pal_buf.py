"""pal_buf: one PAL buffer stage with a clocked loser clamp, drawn with klayout.db from the
rule table. Twelve devices, every one W 0.15 um; own clock PC (p0) or PCB (p1):

    N1: PC -> F, gate A          Q1: PC -> F, gate FB   (PMOS on the PC island)
    CF: F -> VSS, gate gF        PF: AB -> gF, gate PC  (PMOS, L 0.5, bulk VDD)
    RF1, RF2: gF -> VSS in series, gates PC
and the same on FB (N2, Q2, CB, PB, RB1, RB2 with A and gB). gF is "AB high while the own
clock is low": the clamp empties the loser at the bottom of the clock, and is off while the
next stage reads this one.

The bottom half (N1, Q1 and the FB clamp CB/PB/RB, whose inputs A and FB both live here) is
drawn; the top half is the same drawing turned 180 degrees about the cell centre with
F<->FB, A<->AB, gF<->gB, so F and FB, gF and gB are exact images.
- NMOS: one ptap ring a half, merged with the VSS tap strip; horizontal strips, gates up.
- Q1/Q2: an NWell island on the own clock in the middle of the cell, inside one ntap ring.
  F and FB cross the VDD rail's band on GatPoly: each strip is the far PMOS's gate.
- PB/PF: each on an NWell at a side edge, on VDD (the kit's wells are VDD too, so a kit
  neighbour's overhang merges), in an ntap ring whose contacted side lies under the VDD
  rail. They are NW.b1 from the island.
- Nothing on Metal2/Metal3 comes near a rail's centre line (the kit's PDN via stacks).
- PC reaches N1's source and the RB gates on Metal2 from a spine at the right, which meets
  the island's ring; PB's gate on a Metal1 link from the island's ring. The p0 spine taps
  the PC strap, the p1 spine (the turn) the PCB strap.

Usage: python cells/pal_buf/pal_buf.py GDSDIR [LEFDIR]
   -> GDSDIR/pal_buf_p{0,1}.gds and, with LEFDIR, LEFDIR/pal_buf_p{0,1}.lef
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acorn import mos  # noqa: E402
from acorn import rules_kit as K  # noqa: E402
from acorn import slice as S  # noqa: E402
from acorn import template as T  # noqa: E402
from acorn.draw import Box, Drawing, centred  # noqa: E402
from acorn.slice import snap  # noqa: E402

NAME = "pal_buf"
SITES = 27
WIDTH = round(SITES * S.SITE, 3)
PHASES = {"p0": "PC", "p1": "PCB"}
MIRROR = {"F": "FB", "FB": "F", "A": "AB", "AB": "A", "GB": "GF", "GF": "GB"}
L_PB = S.L_CLAMP_P             # the clamp-gate PMOS: long (acorn/slice.py says why)
N1_ITEMS = [("c", "PC"), ("g", "A", K.Gat_a), ("c", "F")]
Q1_ITEMS = [("c", "F"), ("g", "FB", K.Gat_a), ("c", "PC")]
PB_ITEMS = [("c", "GB"), ("g", "PC", L_PB), ("c", "A")]
M1_VIA = T.M1_VIA                 # a Metal1 line a router's Via1 can land on: 0.21
HALF_CUT = T.HALF_CUT


def geometry():
    """Every anchor of the bottom half, derived from the kit rules and the slice."""
    g = {}
    half = S.MID_Y
    xc = WIDTH / 2
    g["xc"] = xc
    clear = mos.PAD_CLEAR
    # --- y: Q1 as high as the VDD rail allows; the wells below it; the NMOS ring below them
    m1_top = half - S.RAIL_W / 2 - K.M1_b                          # 3.38
    g["y_q"] = snap(m1_top - HALF_CUT)                              # Q1 strip centre
    g["y_fpad"] = snap(g["y_q"] - mos.CW / 2 - clear)               # F/FB pads under Q1
    ring_in = snap(g["y_fpad"] - mos.PAD / 2 - K.Gat_d)             # island ring, inner bottom
    g["well_y0"] = snap(ring_in - S.GUARD_W_MIN - K.NW_e)
    # PB: its pSD (pSD.i beyond the gate's W) keeps 0.03 from its ring's inner side
    g["y_pb"] = snap(g["well_y0"] + K.NW_e + S.GUARD_W_MIN + K.pSD_c1 + K.pSD_i + mos.W / 2)
    assert g["y_pb"] + HALF_CUT + K.M1_c1 <= m1_top + 1e-6, "PB's contacts under the VDD rail"
    g["ring_top"] = snap(g["well_y0"] - K.NW_f)                     # ptap ring, outer top
    g["y_n"] = 0.62                                                 # NMOS strips' centre
    assert g["y_n"] - mos.CW / 2 >= K.ROW_tap_h / 2 + K.Act_b - 1e-6
    assert g["y_n"] - K.V1_a / 2 - K.V1_c >= S.RAIL_W / 2 + K.M1_e - 1e-6
    # NMOS gate pads: their contacts' Metal1 (with end caps) keeps M1.b from the S/D's
    g["y_pad"] = snap(g["y_n"] + 2 * (HALF_CUT + K.M1_c1) + K.M1_b)
    assert g["y_pad"] >= g["y_n"] + mos.CW / 2 + clear - 1e-6
    g["y_ch"] = snap(g["y_pad"] + K.V1_a / 2 + K.V1_c + K.M1_b + M1_VIA / 2)   # M1 channel
    assert g["y_pad"] + mos.PAD / 2 + K.Gat_d <= g["ring_top"] - S.GUARD_W_MIN + 1e-6
    # FB's Metal2 run, level with the channel: low, so that the chain's Metal3 jumpers above
    # it keep well away from the PC strap (F-to-PC coupling cost margin and energy)
    g["y_fb2"] = g["y_ch"]
    # the A run: its Metal1 keeps M1.b above the (upright) Via1 landings of FB's run
    g["y_a"] = snap(g["y_fb2"] + K.V1_a / 2 + K.V1_c1 + K.M1_b + M1_VIA / 2)
    # --- x: PB at the left edge, the island in the middle
    ring_m1 = S.EDGE + S.GUARD_W / 2 + HALF_CUT                     # ptap ring's M1, right edge
    g["x_gb"] = snap(ring_m1 + K.M1_b + HALF_CUT)                   # gB: PB's drain, straight down
    g["pb_x0"] = snap(g["x_gb"] - mos.CW / 2)
    g["clamp_x0"] = snap(S.EDGE + S.GUARD_W + K.Act_b)               # Act.b from the ptap ring
    g["vring_x0"] = snap(g["pb_x0"] - K.Act_b - S.GUARD_W_MIN)      # PB's ring, outer left
    assert g["vring_x0"] >= K.ROW_max_psd_overhang + K.pSD_d - 1e-6, "kit pSD over PB's ring"
    pb_x1 = mos.place(g["pb_x0"], 0, PB_ITEMS).x1
    g["pb_pad_x"] = snap(pb_x1 + clear + 0.02)   # its M1 keeps M1.b from the gB contact's
    g["vring_x1"] = snap(g["pb_pad_x"] + mos.PAD / 2 + K.Gat_d + S.GUARD_W_MIN)
    g["vwell_x1"] = snap(g["vring_x1"] + K.NW_e)
    # island: Q1 [F | gate FB | PC], the F strip's pad below Q1's left end, FB's below its gate
    qa0 = snap(xc - 0.15)
    g["q_x0"] = qa0
    q1 = mos.place(qa0, 0, Q1_ITEMS)
    qx0, qx1, _ = q1.gate(0)
    g["x_fb"] = snap((qx0 + qx1) / 2)
    g["x_f"] = snap(2 * xc - g["x_fb"])
    assert g["x_f"] + K.Gat_a / 2 + K.Gat_d <= qa0 + 1e-6, "F strip on Q1"
    q_x1 = q1.x1
    q2_x0 = snap(2 * xc - q_x1)
    g["iring_in_x0"] = snap(min(q2_x0 - K.Act_b, g["x_f"] - mos.PAD / 2 - K.Gat_d))
    g["iring_x0"] = snap(g["iring_in_x0"] - S.GUARD_W)
    g["iwell_x0"] = snap(g["iring_x0"] - K.NW_e)
    assert g["iwell_x0"] - g["vwell_x1"] >= K.NW_b1 - 1e-6, "island too near PB's well"
    return g


def draw(phase: str) -> Drawing:
    if phase not in PHASES:
        raise ValueError(f"pal_buf: unknown phase {phase!r} (expected one of {sorted(PHASES)})")
    pc = PHASES[phase]
    g = geometry()
    d = Drawing()
    xc, W = g["xc"], WIDTH
    half = S.MID_Y
    hc = HALF_CUT

    # --- VSS rail and tap strip (the top ones come from the turn); the ptap ring around the
    #     NMOS (joins the tap strip), contacted sides left and right ---
    T.vss_rail(d, W)
    T.ptap_ring(d, W, g["ring_top"])

    # --- NMOS: N1 [PC | A | F] under the F line; the clamp [gB | PC PC | VSS | gB | FB]
    #     right under PB, so that gB (charged and dumped every cycle) stays short ---
    yn, yp, ych = g["y_n"], g["y_pad"], g["y_ch"]
    x_f, x_fb = g["x_f"], g["x_fb"]
    probe = mos.place(0, yn, N1_ITEMS)
    n1 = mos.strip(d, x_f - probe.contact("F"), yn, N1_ITEMS, "N1")
    assert abs(n1.contact("F") - x_f) < 1e-6, n1.contacts
    a_pad_x = snap(x_f - M1_VIA / 2 - K.M1_b - hc)     # A's pad M1 clears the F pin
    mos.gate_to_pad(d, n1, 0, a_pad_x, yp, "A", "N1")
    # the clamp (template): RB1/RB2 on one poly bar, CB's pad flush with its gate's right
    # edge, its Metal1 M1.b from FB's drop at the strip's end
    cl, rb_x, cb_pad_x = T.clamp(d, g["clamp_x0"], yn, yp, pc)
    # VSS: CB/RB2's source straight down to the rail
    x_vss = cl.contact("VSS")
    T.vline(d, x_vss, 0, yn + hc + K.M1_c1, "VSS", "sd:CB:VSS")

    # --- the NWell island (own clock) and its ntap ring ---
    ir, isides = T.island(d, xc, g["iwell_x0"], g["iring_x0"], g["well_y0"])

    # --- Q1 [F | FB | PC] and the two strips' pads below it ---
    yq, yfp = g["y_q"], g["y_fpad"]
    q1 = mos.strip(d, g["q_x0"], yq, Q1_ITEMS, "Q1", pmos=True, psd_to=half)   # Q2's pSD joins it
    qx0, qx1, _ = q1.gate(0)
    assert abs((qx0 + qx1) / 2 - x_fb) < 1e-6
    # FB's strip: Q1's gate, from its pad under Q1 up to the cell centre (the turn goes on)
    d.add("GatPoly", Box(qx0, yfp, qx1, half), "FB", "strip:FB")
    d.add("GatPoly", centred(x_fb, yfp, mos.PAD, mos.PAD), "FB", "strip:FB")
    d.contact(x_fb, yfp, "FB", "gcont:FB")
    # F's strip: from its pad under Q1's left end up to the centre (the turn: Q2's gate)
    d.add("GatPoly", Box(x_f - K.Gat_a / 2, yfp, x_f + K.Gat_a / 2, half), "F", "strip:F")
    d.add("GatPoly", centred(x_f, yfp, mos.PAD, mos.PAD), "F", "strip:F")
    d.contact(x_f, yfp, "F", "gcont:Q2")
    # F: Q1's drain -> left -> down to its pad -> down the F line to N1's drain
    xq_f = q1.contact("F")
    T.hline(d, yq, x_f - hc, xq_f + hc + K.M1_c1, "F", "wire:F:hop")
    T.vline(d, x_f, yfp - hc - K.M1_c1, yq + hc, "F", "wire:F:hop")
    T.vline(d, x_f, yn - hc - K.M1_c1, yfp, "F", "wire:F:col")
    # the F pin: the line, widened for a router's Via1, where nothing else is beside it
    f_pin = Box(x_f - M1_VIA / 2, snap(ych + M1_VIA / 2 + K.M1_b), x_f + M1_VIA / 2, snap(yfp - hc - K.M1_c1))
    d.pin("Metal1", f_pin, "F")

    # --- the island ring: contacts left (PB's gate link) and right (Q1's source, the spine) ---
    yl = g["y_pb"]
    il, irr = isides["l"], isides["r"]
    d.contact(il.cx, yl, "PC", "ring:ntap")
    d.add("Metal1", Box(il.cx - hc, yl - hc - K.M1_c1, il.cx + hc, yl + hc + K.M1_c1), "PC", "ring:ntap")
    y_spine_link = snap(yfp)
    T.col_contacts(d, irr, snap(ir.y0 + K.Cnt_c), yq - hc - K.M1_c1, "PC", "ring:ntap")
    d.add("Metal1", Box(irr.cx - hc, y_spine_link, irr.cx + hc, yq + hc), "PC", "ring:ntap")
    xq_pc = q1.contact("PC")
    T.hline(d, yq, xq_pc - hc - K.M1_c1, irr.cx + hc, "PC", "sd:Q1:PC")

    # --- PC spine (Metal2) on the island ring's right side: down to a Metal2 run along the
    #     NMOS strips to N1's source and the RB gates; the strap tap at its top ---
    x_s = irr.cx
    spine_w = snap(K.Vn_a + 2 * K.Vn_c1)
    tap_y = S.STRAP_Y["PC"]
    spine_top = snap(tap_y + K.Vn_a / 2 + K.Vn_c1)
    assert spine_top <= half - S.PDN_KEEP_M2 + 1e-6, "spine enters the VDD rail's Metal2 keep-out"
    d.via(1, x_s, y_spine_link, "PC", "via:spine:ring", below="h", above="h")
    d.add("Metal2", Box(x_s - spine_w / 2, yn - spine_w / 2, x_s + spine_w / 2, spine_top), "PC", "spine")
    x_n1pc = n1.contact("PC")
    d.via(1, x_n1pc, yn, "PC", "via:spine:N1", below="h", above="h")
    T.m1_area(d, x_n1pc, yn, "PC", "via:spine:N1", left=True)
    d.via(1, rb_x, yp, "PC", "via:spine:RB", below="h", above="h")
    T.m1_area(d, rb_x, yp, "PC", "via:spine:RB", left=False)
    d.add("Metal2", Box(rb_x - spine_w / 2, yn - spine_w / 2, x_s, yn + spine_w / 2), "PC", "spine")
    d.add("Metal2", Box(rb_x - spine_w / 2, yn, rb_x + spine_w / 2, yp), "PC", "spine")
    assert yn - spine_w / 2 >= S.PDN_KEEP_M2 - 1e-6, "Metal2 near the VSS rail's stack"

    # --- FB to the clamp: its line down from its pad to a Via1, Metal2 left, down to CB ---
    y2 = g["y_fb2"]
    x_cfb = cl.contact("FB")
    d.via(1, x_fb, y2, "FB", "via:FB", below="v", above="h")
    T.vline(d, x_fb, y2, yfp + hc, "FB", "wire:FB:col")
    T.hline(d, yfp, x_fb - hc - K.M1_c1, x_fb + hc + K.M1_c1, "FB", "wire:FB:col")   # Q1 above
    d.add("Metal2", Box(x_cfb, y2 - spine_w / 2, x_fb, y2 + spine_w / 2), "FB", "wire:FB")
    d.via(1, x_cfb, y2, "FB", "via:FB", below="v", above="h")
    T.vline(d, x_cfb, yn - hc - K.M1_c1, y2, "FB", "wire:FB")

    # --- PB's well (VDD) at the left edge, its ntap ring (contacted under the VDD rail) ---
    T.vdd_well(d, g["well_y0"], g["vwell_x1"], g["vring_x0"], g["vring_x1"])

    # --- PB [gB | PC, L 0.5 | A]: gate up over the strip, across to a pad at the right ---
    ypb = g["y_pb"]
    pb = mos.strip(d, g["pb_x0"], ypb, T.clocked(PB_ITEMS, pc), "PB", pmos=True)
    gx0, gx1, _ = pb.gate(0)
    ny0, ny1 = pb.narrow
    wy0, wy1 = pb.wide
    bar_y0 = snap(wy1 + K.Gat_d)
    bar = Box(gx0, bar_y0, g["pb_pad_x"] + mos.PAD / 2, bar_y0 + K.Gat_a)
    d.add("GatPoly", Box(gx0, ny0 - K.Gat_c, gx1, bar.y1), pc, "gate:PB")
    d.add("GatPoly", bar, pc, "gate:PB")
    pad = centred(g["pb_pad_x"], ypb, mos.PAD, mos.PAD)
    d.add("GatPoly", Box(pad.x0, pad.y0, pad.x1, bar.y1), pc, "gate:PB")
    d.contact(g["pb_pad_x"], ypb, pc, "gcont:PB")
    # PB's gate link to the island ring
    T.hline(d, ypb, g["pb_pad_x"] - hc - K.M1_c1, il.cx + hc, "PC", "link:PB")

    # --- gB: PB's drain down to the channel over the RB pad, which drops to the clamp's gB
    #     contact and to CB's pad ---
    x_gb, x_cgb = g["x_gb"], cl.contact("GB")
    T.vline(d, x_gb, ych - M1_VIA / 2, ypb + hc + K.M1_c1, "GB", "wire:GB")
    T.hline(d, ych, x_gb - hc, cb_pad_x + hc, "GB", "wire:GB", w=M1_VIA)
    T.vline(d, x_cgb, yn - hc - K.M1_c1, ych, "GB", "wire:GB")
    T.vline(d, cb_pad_x, yp - hc - K.M1_c1, ych, "GB", "wire:GB")

    # --- A: PB's source down to the A run (above FB's Metal2), along it, down to N1's pad ---
    x_a, ya = pb.contact("A"), g["y_a"]
    T.vline(d, x_a, ya, ypb + hc + K.M1_c1, "A", "wire:A")
    d.pin("Metal1", Box(x_a - hc, ya - M1_VIA / 2, a_pad_x + hc, ya + M1_VIA / 2), "A")
    T.vline(d, a_pad_x, yp - hc - K.M1_c1, ya, "A", "wire:A")

    # the top half, and what is not turned (VDD rail, straps, the tap via on the p0 spine or
    # its p1 turn, boundary, the clock's net)
    T.finish(d, W, pc, MIRROR, x_s)
    return d


def jumper_points():
    """Where a chain's jumpers land on a stage: (F via, A via), both in the bottom half; the
    FB/AB points are their turns. The F via sits on the F pin above FB's Metal2 run, the A
    via on the A line from PB, above the A run (FB's Metal2 run passes under the run)."""
    g = geometry()
    d = draw("p0")
    f_pin = next(s.box for s in d.shapes if s.tag == "pin:F" and s.layer == "Metal1")
    a_pin = next(s.box for s in d.shapes if s.tag == "pin:A" and s.layer == "Metal1")
    y2 = g["y_fb2"]
    spine_w = snap(K.Vn_a + 2 * K.Vn_c1)
    f_y = snap(y2 + spine_w / 2 + K.Mn_b + K.V1_a / 2 + K.V1_c1)
    assert f_pin.y0 < f_y < f_pin.y1, "F jumper via off the F pin"
    # A: on the A line above its run, where FB's Metal2 run (below the run) is out of reach
    x_a = a_pin.x0 + HALF_CUT
    a_y = snap(a_pin.y1 + K.M1_b + K.V1_a / 2 + K.V1_c1)
    assert a_y + K.V1_a / 2 + K.V1_c1 <= g["y_pb"] - HALF_CUT - K.M1_b + 1e-6
    return (g["x_f"], f_y), (x_a, a_y)


def pin_points():
    """The per-rail contract of a chain's jumpers: {pin: (x, y)} for F, FB, A and AB, where a
    Via1 on the pin's Metal1 and a vertical Metal2 stub to either of pal_chain's jumper tracks
    (tracks(): F and A in the bottom half, FB and AB on their turns) clear the cell's own
    metal. From jumper_points: FB and AB are the turns of F and A."""
    (fx, fy), (ax, ay) = jumper_points()
    return {"F": (fx, fy), "FB": (snap(WIDTH - fx), snap(S.HEIGHT - fy)),
            "A": (ax, ay), "AB": (snap(WIDTH - ax), snap(S.HEIGHT - ay))}


def build(gdsdir: pathlib.Path, lefdir: pathlib.Path = None) -> list:
    return T.build(NAME, PHASES, draw, WIDTH, gdsdir, lefdir)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    for p in build(pathlib.Path(sys.argv[1]), *(pathlib.Path(a) for a in sys.argv[2:])):
        print(p)
