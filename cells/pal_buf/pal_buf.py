"""pal_buf: one PAL buffer stage, drawn with klayout.db from the rule table.

    N1: PC -> F, gate A        Q1: PC -> F, gate FB  (PMOS, bulk = PC)
    N2: PC -> FB, gate AB      Q2: PC -> FB, gate F

The bottom half (N1, Q1, F) is drawn; the top half is the same drawing turned 180 degrees
about the cell centre with F<->FB, A<->AB, N1<->N2, Q1<->Q2, so F and FB are exact images.
N1/N2 sit in ptap rings merged with the VSS tap strips; Q1/Q2 share one ntap ring on an
NWell island tied to the stage's own power clock. Nothing on Metal2/Metal3 comes near the
VDD rail (the kit's power grid drops via stacks there): F reaches Q2's gate on a GatPoly
strip across the rail's band, and the two halves' PC meet through the ntap ring. Each half
has a PC spine (Metal2) beside its F column, never over it; the lower spine taps the PC
strap (pal_buf_p0), the upper one the PCB strap (pal_buf_p1), with one Via2.

Usage: python cells/pal_buf/pal_buf.py GDSDIR [LEFDIR]
   -> GDSDIR/pal_buf_p{0,1}.gds and, with LEFDIR, LEFDIR/pal_buf_p{0,1}.lef
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acorn import rules_kit as K  # noqa: E402
from acorn import slice as S  # noqa: E402
from acorn.draw import Box, Drawing, centred  # noqa: E402
from acorn.slice import snap  # noqa: E402

NAME = "pal_buf"
SITES = 16
WIDTH = SITES * S.SITE
PHASES = {"p0": "PC", "p1": "PCB"}
MIRROR = {"F": "FB", "FB": "F", "A": "AB", "AB": "A"}

SD = snap(K.Cnt_f + K.Cnt_a + K.Cnt_c)      # source/drain length beside a gate: 0.34
CPAD = snap(K.Cnt_a + 2 * K.Cnt_d)          # poly pad around a gate contact: 0.30
CPITCH = snap(K.Cnt_a + K.Cnt_b)            # contact pitch in a row: 0.34
SPINE_DX = 0.40                             # the lower spine's offset right of the F column
# Contacts only where a net leaves a diffusion: the currents are sub-uA (C dV/dt), so a
# few contacts cost nothing, and F's metal then never runs beside PC's (coupling).
N1_F_CONTACTS = 3                           # N1 drain (F) contacts, ending at the F column
N1_PC_CONTACTS = 2                          # N1 source (PC) contacts, from the lower spine
RING_CONTACTS = 2                           # ntap ring contacts on the spine's side, a half
STRIP_W = 0.20                              # the GatPoly strip from F's jog to Q2's gate


def geometry():
    """Every coordinate of the bottom half, derived from the kit rules and the slice."""
    g = {}
    xc = WIDTH / 2
    g["xc"] = xc
    tap_top = K.ROW_tap_h / 2                                   # VSS tap strip top
    # N1: horizontal gate, width along x
    # the PC row (with its Via1 pad) keeps the wide-metal M1.e from the VSS rail
    pc_row = S.RAIL_W / 2 + K.M1_e + K.V1_a / 2 + K.V1_c
    n_y0 = snap(max(tap_top + K.Act_b, pc_row - K.Cnt_a / 2 - K.Cnt_c))
    g["n_act"] = Box(0, n_y0, 0, n_y0 + 2 * SD + S.L)            # x filled below
    g["n_gate_y"] = (n_y0 + SD, n_y0 + SD + S.L)
    ring_x0 = S.EDGE
    g["pring_out"] = Box(ring_x0, -K.ROW_tap_h / 2, WIDTH - ring_x0,
                         g["n_act"].y1 + K.Act_b + S.GUARD_W_MIN)
    # N1 reaches one contact past the lower spine; its A gate pad lies left of it
    g["spine_x"] = snap(xc + SPINE_DX)
    n_x1 = snap(g["spine_x"] + (N1_PC_CONTACTS - 1) * CPITCH + K.Cnt_a / 2 + K.Cnt_c)
    g["n_act"] = Box(n_x1 - S.WN, g["n_act"].y0, n_x1, g["n_act"].y1)
    pad_cx = snap(n_x1 - S.WN - K.Cnt_e - K.Cnt_a / 2)
    g["a_pad"] = Box(pad_cx - CPAD / 2, 0, pad_cx + CPAD / 2, 0)
    assert g["a_pad"].x0 >= ring_x0 + S.GUARD_W + K.Gat_d, "A pad runs into the ptap ring"
    # NWell island (net PC or PCB): NW.f above the ptap ring; NW.b1 (different nets) from a
    # neighbour's NWell, which may be a kit cell's VDD well overhanging into this cell
    nw_y0 = snap(g["pring_out"].y1 + K.NW_f)
    nw_x0 = S.ISLAND_EDGE
    g["nwell"] = Box(nw_x0, nw_y0, WIDTH - nw_x0, S.HEIGHT - nw_y0)
    g["nring_out"] = g["nwell"].grow(-K.NW_e)
    # Q1: horizontal gate across a WP-wide activ, centred on the spine column
    q_y0 = snap(g["nring_out"].y0 + S.GUARD_W_MIN + K.Act_b)
    g["q_act"] = Box(xc - S.WP / 2, q_y0, xc + S.WP / 2, q_y0 + 2 * SD + S.L)
    g["q_gate_y"] = (q_y0 + SD, q_y0 + SD + S.L)
    # Q1's gate pad (net FB) to the right; the F column of the top half mirrors it
    # Q1's gate pad (FB) as far right as the ring allows; its turn is the F hop, far left
    g["q_pad_x"] = snap(g["nring_out"].x1 - S.GUARD_W - K.Gat_d - CPAD / 2)
    assert g["q_pad_x"] - xc > SPINE_DX + 0.5, "FB strip too near the lower spine"
    return g


def draw(phase: str) -> Drawing:
    if phase not in PHASES:
        raise ValueError(f"pal_buf: unknown phase {phase!r} (expected one of {sorted(PHASES)})")
    pc = PHASES[phase]
    g = geometry()
    d = Drawing()
    xc, H, W = g["xc"], S.HEIGHT, WIDTH
    half = S.HEIGHT / 2

    # --- rails and VSS tap strip (bottom half; the top half comes from the turn) ---
    d.pin("Metal1", Box(0, -S.RAIL_W / 2, W, S.RAIL_W / 2), "VSS")
    d.add("Activ", Box(0, -K.ROW_tap_h / 2, W, K.ROW_tap_h / 2), "VSS")
    d.add("pSD", Box(-K.ROW_tap_psd_overhang, -K.ROW_tap_psd_h / 2,
                     W + K.ROW_tap_psd_overhang, K.ROW_tap_psd_h / 2), "VSS")
    for i in range(SITES):
        d.contact((i + 0.5) * S.SITE, 0, "VSS", "tap:VSS")

    # --- ptap ring around N1 (joins the tap strip) ---
    ro = g["pring_out"]
    sides = [Box(ro.x0, ro.y0, ro.x0 + S.GUARD_W, ro.y1),            # left, contacted
             Box(ro.x1 - S.GUARD_W, ro.y0, ro.x1, ro.y1),            # right, contacted
             Box(ro.x0, ro.y1 - S.GUARD_W_MIN, ro.x1, ro.y1)]        # inner side, crossed by F
    for b in sides:
        d.add("Activ", b, "VSS", "ring:ptap")
        d.add("pSD", b.grow(K.pSD_c1), "VSS", "ring:ptap")
    for b in sides[:2]:
        ys = snap(K.ROW_tap_h / 2 + K.Cnt_b)
        cy = ys + K.Cnt_a / 2
        while cy + K.Cnt_a / 2 + K.Cnt_c <= ro.y1 + 1e-6:
            d.contact(b.cx, cy, "VSS", "ring:ptap")
            cy = snap(cy + CPITCH)
        d.add("Metal1", Box(b.cx - K.Cnt_a / 2, 0, b.cx + K.Cnt_a / 2, cy - CPITCH + K.Cnt_a / 2 + K.M1_c1),
              "VSS", "ring:ptap")

    # --- N1 ---
    na = g["n_act"]
    gy0, gy1 = g["n_gate_y"]
    d.add("Activ", na, "", "dev:N1")
    pad = g["a_pad"]
    gcy = (gy0 + gy1) / 2
    pad = Box(pad.x0, gcy - CPAD / 2, pad.x1, gcy + CPAD / 2)
    d.add("GatPoly", Box(pad.x0, gy0, na.x1 + K.Gat_c, gy1), "A", "gate:N1")
    d.add("GatPoly", pad, "A", "gate:N1")
    d.contact(pad.cx, gcy, "A", "gcont:N1")
    pin_w = snap(K.V1_a + 2 * K.V1_c)        # wide enough for a router's Via1 landing
    a_m1 = Box(pad.cx - pin_w / 2, pad.y0 - 0.15, pad.cx + pin_w / 2, pad.y1 + 0.15)
    d.pin("Metal1", a_m1, "A")
    # source/drain contact rows: lower = PC, upper = F
    rows = {"PC": snap(na.y0 + K.Cnt_c + K.Cnt_a / 2), "F": snap(na.y1 - K.Cnt_c - K.Cnt_a / 2)}
    where = {"F": [snap(xc - i * CPITCH) for i in reversed(range(N1_F_CONTACTS))],
             "PC": [snap(g["spine_x"] + i * CPITCH) for i in range(N1_PC_CONTACTS)]}
    assert where["F"][0] - K.Cnt_a / 2 - K.M1_c1 >= a_m1.x1 + K.M1_b, "F row runs into the A pin"
    for net, cy in rows.items():
        xs = where[net]
        for x in xs:
            d.contact(x, cy, net, f"sd:N1:{net}")
        # the F row is an output pin: tall enough for a router's Via1 landing
        h = (K.V1_a + 2 * K.V1_c1) if net == "F" else K.Cnt_a
        m1 = Box(xs[0] - K.Cnt_a / 2 - K.M1_c1, cy - h / 2, xs[-1] + K.Cnt_a / 2 + K.M1_c1, cy + h / 2)
        if net == "F":
            d.pin("Metal1", m1, "F")
        else:
            d.add("Metal1", m1, net, "sd:N1:PC")
    # spine landing on the PC row
    d.via(1, g["spine_x"], rows["PC"], "PC", "via:spine:N1", below="h", above="h")

    # --- NWell island, ntap ring (bottom half of it; the turn closes it) ---
    nw = g["nwell"]
    d.add("NWell", Box(nw.x0, nw.y0, nw.x1, half), "PC")
    nr = g["nring_out"]
    nsides = [Box(nr.x0, nr.y0, nr.x0 + S.GUARD_W, half),          # left, contacted
              Box(nr.x1 - S.GUARD_W, nr.y0, nr.x1, half),          # right, contacted
              Box(nr.x0, nr.y0, nr.x1, nr.y0 + S.GUARD_W_MIN)]     # inner side, crossed by F
    for b in nsides:
        d.add("Activ", b, "PC", "ring:ntap")
    rail_keep = snap(half - S.RAIL_W / 2 - K.M1_b)                  # M1 must stay below this
    b = nsides[1]                                   # the spine's side; the turn does the other
    cy = snap(nr.y0 + K.Cnt_c + K.Cnt_a / 2)
    link_y, last = cy, cy
    for _ in range(RING_CONTACTS):
        assert cy + K.Cnt_a / 2 + K.M1_c1 <= rail_keep + 1e-6, "ring contact under the VDD rail"
        d.contact(b.cx, cy, "PC", "ring:ntap")
        last = cy
        cy = snap(cy + CPITCH)
    d.add("Metal1", Box(b.cx - K.Cnt_a / 2, nr.y0 + K.Cnt_c - K.M1_c1, b.cx + K.Cnt_a / 2,
                        last + K.Cnt_a / 2 + K.M1_c1), "PC", "ring:ntap")
    # Metal1 link from the ring to the lower spine, level with the lowest ring contact
    d.add("Metal1", Box(g["spine_x"], link_y - K.Cnt_a / 2, b.cx, link_y + K.Cnt_a / 2), "PC", "link:ring")
    d.via(1, g["spine_x"], link_y, "PC", "via:ring", below="v", above="h")

    # --- Q1 ---
    qa = g["q_act"]
    qy0, qy1 = g["q_gate_y"]
    d.add("Activ", qa, "", "dev:Q1")
    d.add("pSD", Box(qa.x0 - K.pSD_i, qa.y0 - K.pSD_c, qa.x1 + K.pSD_i, qa.y1 + K.pSD_c), "PC", "dev:Q1")
    qcy = (qy0 + qy1) / 2
    qpad = centred(g["q_pad_x"], qcy, CPAD, CPAD)
    d.add("GatPoly", Box(qa.x0 - K.Gat_c, qy0, qpad.x1, qy1), "FB", "gate:Q1")
    d.add("GatPoly", qpad, "FB", "gate:Q1")   # FB's strip (the turn of F's) lands here
    q_f = snap(qa.y0 + K.Cnt_c + K.Cnt_a / 2)
    q_pc = snap(qa.y1 - K.Cnt_c - K.Cnt_a / 2)
    d.contact(xc, q_f, "F", "sd:Q1:F")
    d.contact(xc, q_pc, "PC", "sd:Q1:PC")
    d.via(1, xc, q_pc, "PC", "via:spine:Q1", below="h", above="h")
    # widen the landing downwards (to M1.b from the F column) and sideways to meet M1.d
    lo, hi = q_f + K.Cnt_a / 2 + K.M1_c1 + K.M1_b, q_pc + K.Cnt_a / 2
    vpad = snap(K.M1_d / (hi - lo) + 2 * K.grid)
    d.add("Metal1", Box(xc - vpad / 2, lo, xc + vpad / 2, hi), "PC", "sd:Q1:PC")

    # --- F: N1 drain row -> up the centre column -> Q1 drain -> jog left -> GatPoly strip
    #     across the VDD rail's band to Q2's gate pad (the turn of Q1's pad) ---
    hop_x = snap(2 * xc - g["q_pad_x"])
    d.add("Metal1", Box(xc - K.Cnt_a / 2, rows["F"] - K.Cnt_a / 2, xc + K.Cnt_a / 2, q_f + K.Cnt_a / 2 + K.M1_c1),
          "F", "wire:F:col")
    d.add("Metal1", Box(hop_x - K.Cnt_a / 2 - K.M1_c1, q_f - K.Cnt_a / 2, xc + K.Cnt_a / 2, q_f + K.Cnt_a / 2),
          "F", "wire:F:jog")
    d.contact(hop_x, q_f, "F", "gcont:Q2")
    d.add("GatPoly", centred(hop_x, q_f, CPAD, CPAD), "F", "strip:F")
    top = 2 * half - qcy                          # Q2's gate line
    d.add("GatPoly", Box(hop_x - STRIP_W / 2, q_f, hop_x + STRIP_W / 2, top), "F", "strip:F")

    # --- PC spine (Metal2) beside the F column: N1's PC row, the ring link, Q1's source,
    #     and up to the PC strap's tap (all below the VDD rail's Metal2 keep-out) ---
    spine_w = snap(K.Vn_a + 2 * K.Vn_c1)
    sx = g["spine_x"]
    tap_y = S.STRAP_Y["PC"]
    spine_top = snap(tap_y + K.Vn_a / 2 + K.Vn_c1)
    assert spine_top <= half - S.PDN_KEEP_M2 + 1e-6, "spine enters the VDD rail's Metal2 keep-out"
    assert rows["PC"] - (K.V1_a / 2 + K.V1_c) >= S.PDN_KEEP_M2 - 1e-6, "spine near the VSS rail's stack"
    d.add("Metal2", Box(sx - spine_w / 2, rows["PC"], sx + spine_w / 2, spine_top), "PC", "spine")
    jog = K.V1_a / 2 + K.V1_c                  # as tall as the Via1 pad it meets
    d.add("Metal2", Box(xc - spine_w / 2, q_pc - jog, sx + spine_w / 2, q_pc + jog), "PC", "spine")

    # the top half: turn everything about the cell centre
    d.rot180_copy(xc, half, MIRROR)

    # things that are not turned: the VDD rail, straps, the tap via, boundary
    d.pin("Metal1", Box(0, half - S.RAIL_W / 2, W, half + S.RAIL_W / 2), "VDD")
    for net, y in S.STRAP_Y.items():
        d.pin("Metal3", Box(0, y - S.STRAP_W / 2, W, y + S.STRAP_W / 2), net)
    # the tap: p0 on the lower spine to PC, p1 on the upper spine (the turn) to PCB
    tx = g["spine_x"] if pc == "PC" else snap(2 * xc - g["spine_x"])
    d.via(2, tx, S.STRAP_Y[pc], pc, f"via:tap:{pc}", below="v", above="h")
    d.add("prBoundary", Box(0, 0, W, H))
    # nets: in p1 the stage's clock is PCB
    if pc != "PC":
        for s in d.shapes:
            if s.net == "PC" and not s.tag.startswith("pin:"):
                s.net = pc
    return d


def build(gdsdir: pathlib.Path, lefdir: pathlib.Path = None) -> list:
    import klayout.db as db
    from acorn import lef
    gdsdir.mkdir(parents=True, exist_ok=True)
    written = []
    for phase in PHASES:
        name = f"{NAME}_{phase}"
        drawing = draw(phase)
        ly = db.Layout()
        ly.dbu = 0.001
        drawing.to_cell(ly, name)
        out = gdsdir / f"{name}.gds"
        tmp = out.with_name(out.stem + ".tmp.gds")
        ly.write(str(tmp))
        tmp.replace(out)
        written.append(out)
        if lefdir is not None:
            out = pathlib.Path(lefdir) / f"{name}.lef"
            tmp = out.with_name(out.name + ".tmp")
            inset = (S.STRAP_PIN_INSET, WIDTH - S.STRAP_PIN_INSET)
            tmp.write_text(lef.write(drawing, name, WIDTH, S.HEIGHT,
                                     pin_clip={"PC": inset, "PCB": inset}))
            tmp.replace(out)
            written.append(out)
    return written


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    for p in build(pathlib.Path(sys.argv[1]), *(pathlib.Path(a) for a in sys.argv[2:])):
        print(p)
