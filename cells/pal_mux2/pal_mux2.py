"""pal_mux2: one PAL 2-input multiplexer stage, F = A.S + B.SB, with a clocked loser clamp,
drawn with klayout.db on the shared slice template (acorn/template.py). Twenty-two devices,
every one W 0.15 um (cells/pal_mux2/pal_mux2.cdl is the authority); own clock c = PC (p0) or
PCB (p1).

The bottom half is drawn; the top half is the same drawing turned 180 degrees about the cell
centre with the nets renamed by MIRROR:
    F<->FB, A<->BB, AB<->B, S<->SB, XA<->XBB, XB<->XAB, ZF<->ZB, GF<->GB, RF<->RB
(checked against the CDL: SA(XA,S,c) turns into SBB(XBB,SB,c), NA(F,A,XA) into NBB,
PBA(ZB,SB,A) into PFB(ZF,S,BB), PBB(ZB,S,B) into PFA(ZF,SB,AB), and so on). So F and FB,
GF and GB, ZF and ZB are exact images, and each half holds S and SB.

Bottom half:
- NMOS in one ptap ring: the pass strip [c | S | XA | A | F | B | XB | SB | c] under the
  island, its F contact straight under the F line (XA, XB uncontacted); the FB clamp
  [GB | c c | VSS | GB | FB] (RB1, RB2, CB) at the left, as in pal_buf.
- Q1/Q2 on the own-clock NWell island in the middle, inside one ntap ring (as pal_buf: F and
  FB cross the VDD rail's band on GatPoly as the far PMOS's gate).
- The FB clamp's PMOS on a VDD well at the left edge, in one row:
  [c pad] [GB | c (L 0.5) | ZB | SB | A] [SB pad] [ZB | S | B] [S pad]
  (PB, PBA; PBB), ZB's two contacts joined on Metal2.
- S and SB cross the VDD rail's band on GatPoly columns, S in the gap between the VDD well
  and the island, SB in its turn (the turned SB column is S's upper half, and back).
- Wiring: Metal1 verticals; the inputs on Metal2 tracks between the pass strip's pads and
  the PMOS row (SB, B, A, S from the bottom up, spread apart); FB from the island, past the
  clock spine, to CB on a Metal3 track over the gap between SB's and B's (Via1/Via2 stacks
  at both ends), away from the inputs and below pal_chain's Metal3 jumper tracks; the own clock on a Metal2 run along the NMOS strips (the pass strip's two
  clock contacts, RB's gates, the c pad's drop) and a spine on the island ring's right side
  that taps the strap.
- Pins (Metal1, M1_VIA wide): F on its line under the island; A and B on their lines down
  from the PMOS row; S on a stub at its column's pad, SB on its line up to its column (each
  of S and SB has a pin in both halves, joined by the column); B has a second pin on its
  line at the pass strip's B pad (its turn, an AB pin, is where a chain's AB jumper lands).
  A's and B's Metal2 tracks are pins as well (the turns: BB's and AB's): no Via1 + Metal2
  landing fits on A's Metal1 stub (Mn.b from A's own track and ZB's Metal2, both OBS), and
  one on B's stubs overlaps B's track; OpenROAD's pin access (DRT-0073) found no access
  point for A, AB, B, BB with the tracks as OBS. A's track takes a Via2 (no Metal3 within
  Mn.b of it), B's track is what a Via1 on B's Metal1 pins lands beside.
- Chain jumpers (pin_points, JUMPER_TRACKS; cells/pal_chain/pal_chain.py): A's pass pad and
  B's sit Mn.b on Metal2 from a Via1/Metal2 stub down the F pin, the clamp's FB stack Metal2
  is one landing high so that A's stub reaches the lower jumper track above it. F's stub
  reaches the upper track only (B's Metal2 track passes under the F pin): a mux drives its
  jumpers as a p1 stage of a chain.
Nothing on Metal2/Metal3 comes near a rail's centre line (the kit's PDN via stacks).

Usage: python cells/pal_mux2/pal_mux2.py GDSDIR [LEFDIR]
   -> GDSDIR/pal_mux2_p{0,1}.gds and, with LEFDIR, LEFDIR/pal_mux2_p{0,1}.lef
"""
import math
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

NAME = "pal_mux2"
PHASES = {"p0": "PC", "p1": "PCB"}
MIRROR = {a: b for x, y in (("F", "FB"), ("A", "BB"), ("AB", "B"), ("S", "SB"), ("XA", "XBB"),
                            ("XB", "XAB"), ("ZF", "ZB"), ("GF", "GB"), ("RF", "RB"))
          for a, b in ((x, y), (y, x))}
L = K.Gat_a
L_PB = S.L_CLAMP_P
PASS_ITEMS = [("c", "PC"), ("g", "S", L), ("s", K.Gat_b), ("g", "A", L), ("c", "F"),
              ("g", "B", L), ("s", K.Gat_b), ("g", "SB", L), ("c", "PC")]
Q1_ITEMS = [("c", "F"), ("g", "FB", L), ("c", "PC")]
CLAMP_ITEMS = T.CLAMP_ITEMS                       # RB1, RB2, CB (the template's clamp)
PBA_ITEMS = [("c", "GB"), ("g", "PC", L_PB), ("c", "ZB"), ("g", "SB", L), ("c", "A")]   # PB, PBA
PBB_ITEMS = [("c", "ZB"), ("g", "S", L), ("c", "B")]                                   # PBB
HC = T.HALF_CUT
M1W = K.M1_a
VL = snap(K.V1_a + 2 * K.V1_c1)             # a Via1 landing's long side: 0.29
VS = snap(K.V1_a + 2 * K.V1_c)              # its short side: 0.21
M2_PITCH = snap(VS + K.Mn_b)                # Metal2 tracks: 0.21 wide, Mn.b apart


def _place_x():
    """x of everything at the left (VDD well, clamp) and the width they need."""
    g = {}
    hc = HC
    # the clamp NMOS strip as in pal_buf: Act.b from the ptap ring's left side
    g["clamp_x0"] = snap(S.EDGE + S.GUARD_W + K.Act_b)
    cl = mos.place(g["clamp_x0"], 0, CLAMP_ITEMS)
    g["x_cfb"] = cl.contact("FB")
    # the VDD well's ring: as pal_buf's (PB's GB contact M1.b right of the ptap ring's M1)
    ring_m1 = S.EDGE + S.GUARD_W / 2 + hc
    x_gb0 = snap(ring_m1 + K.M1_b + hc)
    g["vring_x0"] = snap(x_gb0 - mos.CW / 2 - K.Act_b - S.GUARD_W_MIN)
    assert g["vring_x0"] >= K.ROW_max_psd_overhang + K.pSD_d - 1e-6, "kit pSD over the VDD ring"
    hole_x0 = snap(g["vring_x0"] + S.GUARD_W_MIN)
    g["cpad_x"] = snap(hole_x0 + K.Gat_d + mos.PAD / 2)
    # SB's line down from its pad keeps M1.b from the FB via at the clamp and from A's via
    # (both landings "h")
    def sb_pad(x0):
        pa = mos.place(x0, 0, PBA_ITEMS)
        return snap(max(pa.x1 + K.Gat_d + mos.PAD / 2, pa.contact("A") + VL / 2 + K.M1_b + M1W / 2))

    x0 = snap(g["cpad_x"] + mos.PAD / 2 + K.Gat_d)
    x0 = snap(x0 + max(0.0, g["x_cfb"] + VL / 2 + K.M1_b + M1W / 2 - sb_pad(x0)))
    sbpad = sb_pad(x0)
    g["pba_x0"], g["sbpad_x"] = x0, sbpad
    g["pbb_x0"] = snap(sbpad + mos.PAD / 2 + K.Gat_d)
    pb = mos.place(g["pbb_x0"], 0, PBB_ITEMS)
    g["spad_x"] = snap(pb.x1 + K.Gat_d + mos.PAD / 2)
    hole_x1 = snap(g["spad_x"] + mos.PAD / 2 + K.Gat_d)
    g["vring_x1"] = snap(hole_x1 + S.GUARD_W_MIN)
    g["vwell_x1"] = snap(g["vring_x1"] + K.NW_e)
    return g


def _island_x(xc):
    """pal_buf's island about xc: Q1 [F | FB | PC], the F strip left of it."""
    g = {}
    qa0 = snap(xc - 0.15)
    g["q_x0"] = qa0
    q1 = mos.place(qa0, 0, Q1_ITEMS)
    qx0, qx1, _ = q1.gate(0)
    g["x_fb"] = snap((qx0 + qx1) / 2)
    g["x_f"] = snap(2 * xc - g["x_fb"])
    assert g["x_f"] + K.Gat_a / 2 + K.Gat_d <= qa0 + 1e-6, "F strip on Q1"
    q2_x0 = snap(2 * xc - q1.x1)
    g["iring_in_x0"] = snap(min(q2_x0 - K.Act_b, g["x_f"] - mos.PAD / 2 - K.Gat_d))
    g["iring_x0"] = snap(g["iring_in_x0"] - S.GUARD_W)
    g["iwell_x0"] = snap(g["iring_x0"] - K.NW_e)
    return g


def geometry():
    """Every anchor of the bottom half, from the kit rules and the slice."""
    g = _place_x()
    half = S.MID_Y
    # --- width: the island NW.b1 right of the VDD well, a whole number of sites
    probe = _island_x(0.0)
    need = 2 * (g["vwell_x1"] + K.NW_b1 - probe["iwell_x0"])
    g["sites"] = math.ceil(need / S.SITE - 1e-9)
    g["width"] = round(g["sites"] * S.SITE, 3)
    xc = snap(g["width"] / 2)
    g["xc"] = xc
    g.update(_island_x(xc))
    assert g["iwell_x0"] - g["vwell_x1"] >= K.NW_b1 - 1e-6, "island too near the VDD well"
    # --- y: as pal_buf (Q1 under the VDD rail, the wells, the ptap ring below them)
    m1_top = half - S.RAIL_W / 2 - K.M1_b
    g["y_q"] = snap(m1_top - HC)
    g["y_fpad"] = snap(g["y_q"] - mos.CW / 2 - mos.PAD_CLEAR)
    ring_in = snap(g["y_fpad"] - mos.PAD / 2 - K.Gat_d)
    g["well_y0"] = snap(ring_in - S.GUARD_W_MIN - K.NW_e)
    g["y_pb"] = snap(g["well_y0"] + K.NW_e + S.GUARD_W_MIN + K.pSD_c1 + K.pSD_i + mos.W / 2)
    assert g["y_pb"] + HC + K.M1_c1 <= m1_top + 1e-6
    g["ring_top"] = snap(g["well_y0"] - K.NW_f)
    g["y_n"] = 0.62
    assert g["y_n"] - mos.CW / 2 >= K.ROW_tap_h / 2 + K.Act_b - 1e-6
    g["y_pad"] = snap(g["y_n"] + 2 * (HC + K.M1_c1) + K.M1_b)       # pad row on the strips
    # S/SB pads on the pass strip: Cnt.e above its clock contacts' Activ (Metal1 enclosure
    # sideways); A/B pads Gat.b above them
    g["y_sp"] = snap(g["y_n"] + mos.CW / 2 + K.Cnt_e + K.Cnt_a / 2)
    g["y_hi"] = snap(g["y_sp"] + mos.PAD + K.Gat_b)
    assert g["y_hi"] + HC + K.Cnt_e <= g["ring_top"] - S.GUARD_W_MIN + 1e-6, "A/B pads on the ring"
    g["y_ch"] = snap(g["y_pad"] + K.V1_a / 2 + K.V1_c + K.M1_b + T.M1_VIA / 2)   # GB channel
    # Metal2 tracks, bottom up; SB's sits on its pad row. FB's level holds no Metal2: FB runs
    # on Metal3 above it (away from the inputs' tracks: on Metal2 beside A's and B's it
    # coupled 1.1-1.3 fF onto each, extracted)
    # The inputs' tracks are spread over the room there is (input-to-input coupling: at the
    # minimum pitch S coupled 1.0-1.2 fF onto A and AB): A's clears the FB stack at the
    # clamp, S's rises to just under the PMOS row.
    g["t_SB"] = g["y_pad"]
    g["t_A"] = snap(g["y_pad"] + 3 * M2_PITCH)
    g["t_B"] = snap(g["t_SB"] + M2_PITCH + 0.15)
    g["t_S"] = snap(g["y_pb"] - VL / 2 + VS / 2 - 0.02)
    assert g["t_B"] - VL / 2 >= g["t_SB"] + VL / 2 + K.Mn_b - 1e-6
    # FB's Metal3 track: over the gap between SB's and B's tracks, and below the band of
    # pal_chain's Metal3 jumper tracks (those of pal_buf's F via: at least Mn.b under
    # the lower one), so that a chain's jumpers cross the cell clear of it
    g["t_FB"] = snap(g["t_B"] - VS / 2 - K.grid - VS / 2)
    assert g["t_FB"] - VS / 2 >= g["t_SB"] + VS / 2 - 1e-6
    assert g["y_n"] + VS / 2 + K.Mn_b <= g["t_SB"] - VS / 2 + 1e-6, "clock run on SB's track"
    assert g["t_S"] + VL / 2 <= half - S.PDN_KEEP_M2 + 1e-6
    # --- the pass strip: F contact under the F line
    x_f = g["x_f"]
    probe = mos.place(0, 0, PASS_ITEMS)
    g["pass_x0"] = snap(x_f - probe.contact("F"))
    ps = mos.place(g["pass_x0"], 0, PASS_ITEMS)
    (sx0, sx1, _), (ax0, ax1, _), (bx0, bx1, _), (tx0, tx1, _) = (ps.gate(i) for i in range(4))
    # A/B pads: their Via1's "v" landings keep M1.b from the F pin (M1_VIA wide) and, on
    # Metal2, Mn.b from a chain's F stub (pin_points: a VS-wide Metal2 stub down the F line)
    g["x_pa"] = snap(x_f - max(T.M1_VIA / 2 + K.M1_b, VS / 2 + K.Mn_b) - VS / 2)
    g["x_pb"] = snap(2 * x_f - g["x_pa"])
    # S/SB pads on the pad row, M1.b beside the A/B lines
    g["x_ps"] = snap(min(g["x_pa"] - VS / 2 - K.M1_b - M1W / 2, sx1 - mos.PAD / 2))
    g["x_psb"] = snap(2 * x_f - g["x_ps"])
    # FB's drop from the island jogs right, past the clock spine (on the island ring's right
    # side), to its Via1/Via2 stack; the stack's Metal1 keeps M1.b above SB's line to its
    # column (on the S/SB pad row)
    x_spine = snap(2 * xc - g["iring_x0"] - S.GUARD_W / 2)
    g["x_fbj"] = snap(x_spine + T.SPINE_W / 2 + K.Mn_b + VS / 2)
    g["y_fbj"] = snap(g["ring_top"] + 0.2)
    g["y_fbs"] = snap(max(g["t_FB"], g["y_sp"] + M1W / 2 + K.M1_b + VL / 2))
    # --- the gap columns: S between the VDD well and the island, SB its turn
    g["x_scol"] = snap((g["vwell_x1"] + g["iwell_x0"]) / 2)
    g["x_sbcol"] = snap(2 * xc - g["x_scol"])
    g["y_sbcol"] = snap(g["ring_top"] + K.Gat_d + mos.PAD / 2 + 0.05)
    return g


WIDTH = geometry()["width"]


def draw(phase: str) -> Drawing:
    if phase not in PHASES:
        raise ValueError(f"{NAME}: unknown phase {phase!r} (expected one of {sorted(PHASES)})")
    pc = PHASES[phase]
    g = geometry()
    d = Drawing()
    W, xc, half, hc = WIDTH, g["xc"], S.MID_Y, HC
    yn, yp, yhi, ych, ypb = g["y_n"], g["y_pad"], g["y_hi"], g["y_ch"], g["y_pb"]
    yq, yfp = g["y_q"], g["y_fpad"]
    t = {k[2:]: v for k, v in g.items() if k.startswith("t_")}
    x_f, x_fb = g["x_f"], g["x_fb"]
    vl, vs = T.vline, T.hline

    # --- template: VSS rail + tap strip, ptap ring, island, VDD well ---
    T.vss_rail(d, W)
    T.ptap_ring(d, W, g["ring_top"])
    ir, isides = T.island(d, xc, g["iwell_x0"], g["iring_x0"], g["well_y0"])
    T.vdd_well(d, g["well_y0"], g["vwell_x1"], g["vring_x0"], g["vring_x1"])

    # --- the pass strip [c | S | XA | A | F | B | XB | SB | c] ---
    ps = mos.strip(d, g["pass_x0"], yn, T.clocked(PASS_ITEMS, pc), "N")
    assert abs(ps.contact("F") - x_f) < 1e-6
    ysp = g["y_sp"]
    mos.gate_to_pad(d, ps, 0, g["x_ps"], ysp, "S", "NS")
    mos.gate_to_pad(d, ps, 1, g["x_pa"], yhi, "A", "N1")
    mos.gate_to_pad(d, ps, 2, g["x_pb"], yhi, "B", "NB")
    mos.gate_to_pad(d, ps, 3, g["x_psb"], ysp, "SB", "NSB")
    for x, net in ((g["x_ps"], "S"), (g["x_psb"], "SB")):
        d.add("Metal1", centred(x, ysp, K.Cnt_a + 2 * K.M1_c1, K.Cnt_a), net, f"gcont:N{net}")
    # F: the line from the pass strip's F contact up to the island
    vl(d, x_f, yn - hc - K.M1_c1, yfp, "F", "wire:F:col")
    # the clock contacts: Via1 to the clock run; their Metal1 grown down to meet M1.d
    x_c0, x_c1 = ps.contact(pc, 0), ps.contact(pc, 1)
    m1d_y0 = snap(S.RAIL_W / 2 + K.M1_b)
    for i, x in enumerate((x_c0, x_c1)):
        d.via(1, x, yn, "PC", "via:spine:N1" if i == 0 else "via:spine:N2", below="h", above="h")
        d.add("Metal1", Box(x - VL / 2, m1d_y0, x + VL / 2, yn + VS / 2), "PC", "via:spine:N")

    # --- the clamp [GB | c c | VSS | GB | FB] (RB1, RB2, CB), as pal_buf's ---
    cl, rb_x, cb_pad_x = T.clamp(d, g["clamp_x0"], yn, yp, pc)
    vl(d, cl.contact("VSS"), 0, yn + hc + K.M1_c1, "VSS", "sd:CB:VSS")
    d.via(1, rb_x, yp, "PC", "via:spine:RB", below="h", above="h")
    T.m1_area(d, rb_x, yp, "PC", "via:spine:RB", left=False)

    # --- the PMOS row in the VDD well ---
    pa = mos.strip(d, g["pba_x0"], ypb, T.clocked(PBA_ITEMS, pc), "PB", pmos=True)
    pb = mos.strip(d, g["pbb_x0"], ypb, PBB_ITEMS, "PBB", pmos=True)
    wy0, wy1 = pa.wide
    pny0, pny1 = pa.narrow
    # one pSD over the row (pads between the strips)
    d.add("pSD", Box(pa.x0 - K.pSD_c, pny0 - K.pSD_i, pb.x1 + K.pSD_c, pny1 + K.pSD_i), "", "dev:PB")
    bar_y0 = snap(wy1 + K.Gat_d)
    bar_y1 = snap(bar_y0 + K.Gat_a)

    def side_pad(strip, nth, pad_x, net, dev):
        gx0, gx1, _ = strip.gate(nth)
        sy0, _ = strip.narrow
        d.add("GatPoly", Box(gx0, sy0 - K.Gat_c, gx1, bar_y1), net, f"gate:{dev}")
        pad = centred(pad_x, ypb, mos.PAD, mos.PAD)
        d.add("GatPoly", Box(min(gx0, pad.x0), bar_y0, max(gx1, pad.x1), bar_y1), net, f"gate:{dev}")
        d.add("GatPoly", Box(pad.x0, pad.y0, pad.x1, bar_y1), net, f"gate:{dev}")
        d.contact(pad_x, ypb, net, f"gcont:{dev}")
        return pad

    side_pad(pa, 0, g["cpad_x"], pc, "PB")
    side_pad(pa, 1, g["sbpad_x"], "SB", "PBA")
    side_pad(pb, 0, g["spad_x"], "S", "PBB")
    # c pad: Via1 and a Metal2 drop to the clock run
    x_cp = g["cpad_x"]
    d.via(1, x_cp, ypb, "PC", "via:cpad", below="v", above="v")
    m1d_h = snap(K.M1_d / VS + K.grid)            # a VS-wide Metal1 meeting M1.d
    d.add("Metal1", Box(x_cp - VS / 2, ypb + VL / 2 - m1d_h, x_cp + VS / 2, ypb + VL / 2), "PC", "via:cpad")
    vl(d, x_cp, yn, ypb, "PC", "spine", w=VS, layer="Metal2")
    # ZB: its two contacts on Metal2
    x_zb0, x_zb1 = pa.contact("ZB"), pb.contact("ZB")
    for x in (x_zb0, x_zb1):
        d.via(1, x, ypb, "ZB", "via:ZB", below="v", above="v")
        need = snap(K.M1_d / VS + K.grid)
        d.add("Metal1", Box(x - VS / 2, ypb + VL / 2 - need, x + VS / 2, ypb + VL / 2), "ZB", "via:ZB")
    vs(d, ypb, x_zb0, x_zb1, "ZB", "wire:ZB", w=VS, layer="Metal2")

    # --- GB: PB's drain down to the channel over the RB pad, to the clamp's GB and CB's pad ---
    x_gb, x_cgb = pa.contact("GB"), cl.contact("GB")
    vl(d, x_gb, ych - T.M1_VIA / 2, ypb + hc + K.M1_c1, "GB", "wire:GB")
    vs(d, ych, min(x_gb, x_cgb) - hc, cb_pad_x + hc, "GB", "wire:GB", w=T.M1_VIA)
    vl(d, x_cgb, yn - hc - K.M1_c1, ych, "GB", "wire:GB")
    vl(d, cb_pad_x, yp - hc - K.M1_c1, ych, "GB", "wire:GB")

    # --- inputs: Metal1 down from the row, Metal2 tracks, Metal1 up from the pass pads ---
    x_a, x_b = pa.contact("A"), pb.contact("B")
    x_sbp, x_sp = g["sbpad_x"], g["spad_x"]
    x_pa, x_pb, x_ps, x_psb = g["x_pa"], g["x_pb"], g["x_ps"], g["x_psb"]
    row_bot = ypb - hc - K.M1_c1
    row_top = ypb + hc + K.M1_c1
    m1d_h = snap(K.M1_d / VS + K.grid)            # a VS-wide Metal1 meeting M1.d
    s_m1_y0 = snap(min(t["S"] - VL / 2, row_top - m1d_h))
    # A
    vl(d, x_a, t["A"], row_bot + 2 * (hc + K.M1_c1), "A", "wire:A")
    d.via(1, x_a, t["A"], "A", "via:A", below="h", above="h")
    vs(d, t["A"], x_a, x_pa, "A", "wire:A", w=VS, layer="Metal2")
    d.via(1, x_pa, t["A"], "A", "via:A", below="v", above="v")
    vl(d, x_pa, yhi - hc - K.M1_c1, t["A"], "A", "wire:A")
    # A's Metal2 track is a pin too: the router's Via2 lands on it (no Via1 + Metal2 landing
    # fits on A's Metal1 stub, Mn.b from this track and ZB's Metal2 above it)
    d.pin("Metal2", Box(x_a - VL / 2, t["A"] - VS / 2, x_pa + VS / 2, t["A"] + VS / 2), "A")
    d.pin("Metal2", centred(x_pa, t["A"], VS, VL), "A")
    # A's pin: its line from the row, down over the Via1 to its track (a chain's A jumper
    # lands on that via: pin_points)
    a_pin = Box(x_a - T.M1_VIA / 2, snap(t["A"] - VS / 2), x_a + T.M1_VIA / 2, snap(ypb - hc - K.M1_c1 - 0.1))
    d.pin("Metal1", a_pin, "A")
    # B
    vl(d, x_b, t["B"], row_bot + 2 * (hc + K.M1_c1), "B", "wire:B")
    d.via(1, x_b, t["B"], "B", "via:B", below="v", above="h")
    vs(d, t["B"], x_b, x_pb, "B", "wire:B", w=VS, layer="Metal2")
    d.via(1, x_pb, t["B"], "B", "via:B", below="v", above="v")
    # B's Metal2 track and its landing at the pass pad are pins too: a router's Via1 on B's
    # Metal1 pins lands on or beside them
    d.pin("Metal2", Box(x_b - VL / 2, t["B"] - VS / 2, x_pb + VS / 2, t["B"] + VS / 2), "B")
    d.pin("Metal2", centred(x_pb, t["B"], VS, VL), "B")
    b_y0 = snap(yhi - hc - K.M1_c1)
    d.add("Metal1", Box(x_pb - VS / 2, b_y0, x_pb + VS / 2,
                        max(snap(t["B"] + VL / 2), snap(b_y0 + K.M1_d / VS + K.grid))), "B", "wire:B")
    # B's pin: on its line from the row, below the S pad's via
    b_pin = Box(x_b - T.M1_VIA / 2, t["B"], x_b + T.M1_VIA / 2, snap(s_m1_y0 - K.M1_b))
    d.pin("Metal1", b_pin, "B")
    # and a second B pin on its line at the pass pad: its turn is where a chain's AB jumper
    # lands (pin_points; A's track crosses the column above)
    d.pin("Metal1", Box(x_pb - VS / 2, b_y0, x_pb + VS / 2, snap(t["B"] + VL / 2)), "B")
    # SB: its pad in the row down to its track, along to the pass strip's SB pad; from
    # there on Metal1 to its column in the right gap
    vl(d, x_sbp, t["SB"], ypb + hc + K.M1_c1, "SB", "wire:SB")
    d.via(1, x_sbp, t["SB"], "SB", "via:SB", below="v", above="h")
    vs(d, t["SB"], x_sbp, x_psb, "SB", "wire:SB", w=VS, layer="Metal2")
    d.via(1, x_psb, t["SB"], "SB", "via:SB", below="v", above="h")
    x_sbc, y_sbc = g["x_sbcol"], g["y_sbcol"]
    vs(d, ysp, x_psb, x_sbc + hc, "SB", "wire:SB")
    vl(d, x_sbc, ysp - M1W / 2, y_sbc + hc + K.M1_c1, "SB", "wire:SB")
    d.pin("Metal1", Box(x_sbc - T.M1_VIA / 2, snap(ysp - M1W / 2), x_sbc + T.M1_VIA / 2,
                        snap(y_sbc - hc - K.M1_c1 - 0.05)), "SB")
    # S: its pad in the row down to its track, along over its column to the pass strip
    d.add("Metal1", Box(x_sp - VS / 2, s_m1_y0, x_sp + VS / 2, row_top), "S", "wire:S")
    d.via(1, x_sp, t["S"], "S", "via:S", below="v", above="h")
    vs(d, t["S"], x_sp, x_ps, "S", "wire:S", w=VS, layer="Metal2")
    d.via(1, x_ps, t["S"], "S", "via:S", below="v", above="h")
    vl(d, x_ps, ysp - hc, t["S"], "S", "wire:S")
    x_sc = g["x_scol"]
    d.via(1, x_sc, t["S"], "S", "via:S", below="v", above="h")
    s_pin = Box(x_sc - T.M1_VIA / 2, snap(g["ring_top"] + 0.1), x_sc + T.M1_VIA / 2, t["S"])
    d.pin("Metal1", s_pin, "S")

    # --- the columns: poly pads with a contact, a GatPoly line up to the centre line ---
    for x, y, net in ((x_sc, t["S"], "S"), (x_sbc, y_sbc, "SB")):
        d.add("GatPoly", centred(x, y, mos.PAD, mos.PAD), net, f"col:{net}")
        d.add("GatPoly", Box(x - K.Gat_a / 2, y, x + K.Gat_a / 2, half), net, f"col:{net}")
        d.contact(x, y, net, f"gcont:col:{net}")
    vl(d, x_sc, t["S"] - VL / 2, t["S"] + hc + K.M1_c1, "S", "wire:S")

    # --- Q1 [F | FB | PC] and the two strips' pads below it (pal_buf's island) ---
    q1 = mos.strip(d, g["q_x0"], yq, Q1_ITEMS, "Q1", pmos=True, psd_to=half)
    qx0, qx1, _ = q1.gate(0)
    assert abs((qx0 + qx1) / 2 - x_fb) < 1e-6
    d.add("GatPoly", Box(qx0, yfp, qx1, half), "FB", "strip:FB")
    d.add("GatPoly", centred(x_fb, yfp, mos.PAD, mos.PAD), "FB", "strip:FB")
    d.contact(x_fb, yfp, "FB", "gcont:FB")
    d.add("GatPoly", Box(x_f - K.Gat_a / 2, yfp, x_f + K.Gat_a / 2, half), "F", "strip:F")
    d.add("GatPoly", centred(x_f, yfp, mos.PAD, mos.PAD), "F", "strip:F")
    d.contact(x_f, yfp, "F", "gcont:Q2")
    xq_f = q1.contact("F")
    vs(d, yq, x_f - hc, xq_f + hc + K.M1_c1, "F", "wire:F:hop")
    vl(d, x_f, yfp - hc - K.M1_c1, yq + hc, "F", "wire:F:hop")
    # the F pin: its line above B's track (the last Metal2 over it) by a Via1's landing
    f_pin = Box(x_f - T.M1_VIA / 2, snap(t["B"] + VS / 2 + K.Mn_b + VL / 2), x_f + T.M1_VIA / 2,
                snap(yfp - hc - K.M1_c1))
    d.pin("Metal1", f_pin, "F")

    # --- the island ring's right side: contacts, Q1's source, the spine ---
    irr = isides["r"]
    y_link = snap(yfp)
    T.col_contacts(d, irr, snap(ir.y0 + K.Cnt_c), yq - hc - K.M1_c1, "PC", "ring:ntap")
    d.add("Metal1", Box(irr.cx - hc, y_link, irr.cx + hc, yq + hc), "PC", "ring:ntap")
    xq_pc = q1.contact("PC")
    vs(d, yq, xq_pc - hc - K.M1_c1, irr.cx + hc, "PC", "sd:Q1:PC")
    x_sp2 = irr.cx
    spine_w = T.SPINE_W
    tap_y = S.STRAP_Y["PC"]
    spine_top = snap(tap_y + K.Vn_a / 2 + K.Vn_c1)
    assert spine_top <= half - S.PDN_KEEP_M2 + 1e-6
    d.via(1, x_sp2, y_link, "PC", "via:spine:ring", below="h", above="h")
    d.add("Metal2", Box(x_sp2 - spine_w / 2, yn - VS / 2, x_sp2 + spine_w / 2, spine_top), "PC", "spine")
    # the clock run along the NMOS strips: the c pad's drop, RB's stub, the pass strip's
    # clock contacts, the spine
    vs(d, yn, x_cp - VS / 2, x_sp2, "PC", "spine", w=VS, layer="Metal2")
    d.add("Metal2", Box(rb_x - VS / 2, yn, rb_x + VS / 2, yp), "PC", "spine")
    assert yn - VS / 2 >= S.PDN_KEEP_M2 - 1e-6

    # --- FB: from its pad under Q1 down, a jog right of B's pad, a Via1/Via2 stack, its
    #     Metal3 track, a stack, down to CB ---
    x_j, y_j = g["x_fbj"], g["y_fbj"]
    vl(d, x_fb, y_j - M1W / 2, yfp + hc, "FB", "wire:FB:col")
    vs(d, yfp, x_fb - hc - K.M1_c1, x_fb + hc + K.M1_c1, "FB", "wire:FB:col")
    vs(d, y_j, x_fb - M1W / 2, x_j + M1W / 2, "FB", "wire:FB")
    vl(d, x_j, g["y_fbs"], y_j + M1W / 2, "FB", "wire:FB", w=VS)
    x_cfb, y3, ys = g["x_cfb"], t["FB"], g["y_fbs"]
    m2_h = snap(K.Mn_d / VS + K.grid)           # a stack's Metal2, VS wide, meets Mn.d
    d.via(1, x_j, ys, "FB", "via:FB", below="v", above="v")
    d.via(2, x_j, ys, "FB", "via:FB", below="v", above="h")
    d.add("Metal2", Box(x_j - VS / 2, ys - VL / 2, x_j + VS / 2, ys - VL / 2 + m2_h), "FB", "via:FB")
    vs(d, y3, x_cfb, x_j, "FB", "wire:FB", w=VS, layer="Metal3")
    # at the clamp: a square Metal2 (Mn.d) set off to the left, clear of SB's track
    d.via(2, x_cfb, y3, "FB", "via:FB", below="h", above="h")
    d.via(1, x_cfb, y3, "FB", "via:FB", below="v", above="h")
    # its Metal2 (Mn.d) grown to the left, only a landing high: a chain's A stub (pin_points)
    # comes down to its lower jumper track above it
    m2_w = snap(K.Mn_d / VL + K.grid)
    d.add("Metal2", Box(x_cfb + VL / 2 - m2_w, y3 - VL / 2, x_cfb + VL / 2, y3 + VL / 2), "FB", "via:FB")
    vl(d, g["x_cfb"], yn - hc - K.M1_c1, t["FB"], "FB", "wire:FB")

    # the top half and what is not turned; the tap on the spine (p1: its turn)
    T.finish(d, W, pc, MIRROR, x_sp2)
    return d


# the jumper tracks (pal_chain's tracks(): 0 the lower, 1 the upper, counted in the pin's own
# half) each pin's stub reaches; a pin not named reaches both. B's Metal2 track passes under
# the F pin, so F's stub reaches only the upper track: a mux stage drives its jumpers as a p1
# (odd) stage of a chain does.
JUMPER_TRACKS = {"F": (1,), "FB": (1,)}


def pin_points():
    """The per-rail contract of a chain's jumpers: {pin: (x, y)} for F, FB and the first input
    pair A, AB, where a Via1 on the pin's Metal1 and a vertical Metal2 stub to pal_chain's
    jumper tracks (JUMPER_TRACKS) clear the cell's own metal. F on its pin under the island;
    A on its pin's Via1 to A's track (its stub goes down past the clamp's FB stack or up
    along A's track, clear of ZB's Metal2); AB on the turn of B's second pin, at the pass
    strip's B pad (B's column is crossed by A's track). FB is the turn of F."""
    g = geometry()
    d = draw("p0")
    pins = {}
    for sh in d.shapes:
        if sh.layer == "Metal1" and sh.tag == f"pin:{sh.net}":
            pins.setdefault(sh.net, []).append(sh.box)
    f_pin = pins["F"][0]
    a_pin = pins["A"][0]
    b_pin = next(b for b in pins["B"] if abs(b.cx - g["x_pb"]) < 1e-6)
    f = (g["x_f"], snap(f_pin.y0 + VL / 2))
    a = (snap(a_pin.cx), g["t_A"])
    b = (g["x_pb"], g["t_B"])
    assert b_pin.y0 < b[1] < b_pin.y1, "AB's point off B's pad pin"

    def turn(p):
        return (snap(WIDTH - p[0]), snap(S.HEIGHT - p[1]))
    return {"F": f, "FB": turn(f), "A": a, "AB": turn(b)}


def ffb_fault():
    """(layer, box) of a planted FFB.a fault that the kit's DRC cannot see: F's Metal3 track
    (the turn of FB's, in the top half) run on to 0.30 um from the right edge; no other
    Metal3 is there. (pal_buf's fault, a Metal2 stub from the F pin to the left edge, would
    cross this cell's input tracks.)"""
    d = draw("p0")
    b = max((s.box for s in d.shapes if s.layer == "Metal3" and s.net == "F"), key=lambda b: b.x1 - b.x0)
    return "Metal3", Box(b.x1 - 0.1, b.y0, WIDTH - 0.30, b.y1)


def build(gdsdir: pathlib.Path, lefdir: pathlib.Path = None) -> list:
    return T.build(NAME, PHASES, draw, WIDTH, gdsdir, lefdir)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    for p in build(pathlib.Path(sys.argv[1]), *(pathlib.Path(a) for a in sys.argv[2:])):
        print(p)
