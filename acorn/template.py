"""The shared slice template: what every cell generator draws the same way.

A cell is a slice (acorn/slice.py): VSS-VDD-VSS Metal1 rails, a VSS tap strip under each VSS
rail, the PC and PCB Metal3 straps through the whole cell at STRAP_Y, the own-clock tap via
on a strap, the prBoundary. A generator draws the bottom half of its cell (devices, wiring,
and the template's rings and wells, placed where its devices need them), then calls
`finish`, which adds the turned copy (the top half) and the parts that are not turned.

Helpers here:
  vss_rail          the bottom VSS rail, its tap strip and contacts (the turn adds the top one)
  ptap_ring         the closed ptap ring around the bottom half's NMOS, joined to the tap strip
  island            the NWell island on the own clock (drawn as PC) and its ntap ring sides
  vdd_well          a VDD side well with its ntap ring, contacted under the VDD rail
  ring, col_contacts, vline, hline, m1_area, clocked: drawing helpers
  finish            the turn, VDD rail, straps, the strap tap via, boundary, the clock's net
Every number comes from acorn/rules_kit.py and acorn/slice.py.
"""
from acorn import mos
from acorn import rules_kit as K
from acorn import slice as S
from acorn.draw import Box
from acorn.slice import snap

HALF_CUT = K.Cnt_a / 2
CONT_PITCH = snap(K.Cnt_a + K.Cnt_b)
M1_VIA = snap(K.V1_a + 2 * K.V1_c)          # a Metal1 line a router's Via1 can land on: 0.21
SPINE_W = snap(K.Vn_a + 2 * K.Vn_c1)        # a Metal2 run as wide as a Via1's long landing


def sites_width(sites: int) -> float:
    return round(sites * S.SITE, 3)


def ring(d, outer, sides, net, kind, tag):
    """A guard ring's sides: {'l','r','b','t'} -> width, only the sides given (the turn
    closes a ring that reaches the cell centre); Activ (+pSD for ptap)."""
    o = outer
    make = {"l": lambda w: Box(o.x0, o.y0, o.x0 + w, o.y1),
            "r": lambda w: Box(o.x1 - w, o.y0, o.x1, o.y1),
            "b": lambda w: Box(o.x0, o.y0, o.x1, o.y0 + w),
            "t": lambda w: Box(o.x0, o.y1 - w, o.x1, o.y1)}
    boxes = {k: make[k](w) for k, w in sides.items()}
    for b in boxes.values():
        d.add("Activ", b, net, tag)
        if kind == "ptap":
            d.add("pSD", b.grow(K.pSD_c1), net, tag)
    return boxes


def col_contacts(d, side, y0, y1, net, tag):
    """Contacts up a ring side between y0 and y1, with their Metal1 strip."""
    cy = snap(y0 + HALF_CUT)
    last = None
    while cy + HALF_CUT <= y1 + 1e-6:
        d.contact(side.cx, cy, net, tag)
        last = cy
        cy = snap(cy + CONT_PITCH)
    d.add("Metal1", Box(side.cx - HALF_CUT, y0 - K.M1_c1, side.cx + HALF_CUT, last + HALF_CUT + K.M1_c1),
          net, tag)


def clocked(items, pc):
    """Strip items drawn on the stage's own clock: net 'PC' becomes pc."""
    return [(it[0], pc, *it[2:]) if it[1] == "PC" else it for it in items]


def vline(d, x, y0, y1, net, tag, w=K.M1_a, layer="Metal1"):
    return d.add(layer, Box(x - w / 2, y0, x + w / 2, y1), net, tag)


def hline(d, y, x0, x1, net, tag, w=K.M1_a, layer="Metal1"):
    return d.add(layer, Box(x0, y - w / 2, x1, y + w / 2), net, tag)


def m1_area(d, x, y, net, tag, left):
    """Widen a Via1's Metal1 landing sideways until it meets M1.d."""
    h = K.V1_a + 2 * K.V1_c
    w = snap(K.M1_d / h + K.grid)
    x0, x1 = (x + (K.V1_a / 2 + K.V1_c1) - w, x + (K.V1_a / 2 + K.V1_c1)) if left else \
             (x - (K.V1_a / 2 + K.V1_c1), x - (K.V1_a / 2 + K.V1_c1) + w)
    d.add("Metal1", Box(x0, y - h / 2, x1, y + h / 2), net, tag)


def vss_rail(d, width):
    """The bottom VSS rail (pin), its ptap tap strip and a contact a site."""
    d.pin("Metal1", Box(0, -S.RAIL_W / 2, width, S.RAIL_W / 2), "VSS")
    d.add("Activ", Box(0, -K.ROW_tap_h / 2, width, K.ROW_tap_h / 2), "VSS")
    d.add("pSD", Box(-K.ROW_tap_psd_overhang, -K.ROW_tap_psd_h / 2,
                     width + K.ROW_tap_psd_overhang, K.ROW_tap_psd_h / 2), "VSS")
    sites = round(width / S.SITE)
    for i in range(sites):
        d.contact((i + 0.5) * S.SITE, 0, "VSS", "tap:VSS")


def ptap_ring(d, width, ring_top):
    """The ptap ring around the bottom half's NMOS, from EDGE to the far EDGE, its bottom the
    tap strip; contacted sides left and right (to the rail). Returns its sides."""
    pr = Box(S.EDGE, -K.ROW_tap_h / 2, width - S.EDGE, ring_top)
    ps = ring(d, pr, {"l": S.GUARD_W, "r": S.GUARD_W, "b": K.ROW_tap_h, "t": S.GUARD_W_MIN},
              "VSS", "ptap", "ring:ptap")
    for k in ("l", "r"):
        side = ps[k]
        ys = snap(K.ROW_tap_h / 2 + K.Cnt_b)
        top = ring_top - K.Cnt_c
        col_contacts(d, side, ys, top, "VSS", "ring:ptap")
        d.add("Metal1", Box(side.cx - HALF_CUT, 0, side.cx + HALF_CUT, ys), "VSS", "ring:ptap")
    return ps


def island(d, xc, well_x0, ring_x0, well_y0):
    """The NWell island on the own clock (drawn as PC; finish renames it) about the cell's
    centre line x = xc, from well_y0 up to the VDD rail's centre (the turn closes it), and its
    ntap ring's left, right and bottom sides. Returns (ring box, sides)."""
    half = S.MID_Y
    iw = Box(well_x0, well_y0, 2 * xc - well_x0, half)
    d.add("NWell", iw, "PC")
    ir = Box(ring_x0, well_y0 + K.NW_e, 2 * xc - ring_x0, half)
    sides = ring(d, ir, {"l": S.GUARD_W, "r": S.GUARD_W, "b": S.GUARD_W_MIN}, "PC", "ntap", "ring:ntap")
    return ir, sides


def vdd_well(d, well_y0, well_x1, ring_x0, ring_x1):
    """A VDD side well at the left edge (the turn puts its image at the right edge): NWell from
    x 0 to well_x1, from well_y0 up past the VDD rail; its ntap ring from ring_x0 to ring_x1,
    its contacted top side under the VDD rail. Returns the ring box."""
    half = S.MID_Y
    vw_y1 = snap(half + K.ROW_rail_w / 2 + 0.08 + K.NW_e)
    vring_y1 = snap(half + S.GUARD_W / 2)
    d.add("NWell", Box(0, well_y0, well_x1, vw_y1), "VDD")
    vr = Box(ring_x0, well_y0 + K.NW_e, ring_x1, vring_y1)
    ring(d, vr, {"l": S.GUARD_W_MIN, "r": S.GUARD_W_MIN, "b": S.GUARD_W_MIN, "t": S.GUARD_W},
         "VDD", "ntap", "ring:vdd")
    cx = snap(vr.x0 + K.Cnt_c + HALF_CUT + 0.05)
    while cx + HALF_CUT + K.Cnt_c <= vr.x1 + 1e-6:
        d.contact(cx, half, "VDD", "ring:vdd")
        cx = snap(cx + CONT_PITCH)
    return vr


def finish(d, width, pc, mirror, tap_x):
    """Turn the bottom half about the cell centre (nets renamed by mirror), then draw what is
    not turned: the VDD rail, the PC and PCB straps (pins), the own clock's Via2 on its strap
    (tap_x: the x of the bottom half's clock spine; p1's tap is on the turned spine), the
    prBoundary; in a PCB form every 'PC' shape but the strap pins becomes PCB."""
    xc, half, H = width / 2, S.MID_Y, S.HEIGHT
    d.rot180_copy(xc, half, mirror)
    d.pin("Metal1", Box(0, half - S.RAIL_W / 2, width, half + S.RAIL_W / 2), "VDD")
    for net, y in S.STRAP_Y.items():
        d.pin("Metal3", Box(0, y - S.STRAP_W / 2, width, y + S.STRAP_W / 2), net)
    tx = tap_x if pc == "PC" else snap(2 * xc - tap_x)
    ty = S.STRAP_Y["PC"] if pc == "PC" else snap(H - S.STRAP_Y["PC"])
    d.via(2, tx, ty, pc, f"via:tap:{pc}", below="v", above="h")
    d.add("prBoundary", Box(0, 0, width, H))
    if pc != "PC":
        for s in d.shapes:
            if s.net == "PC" and not s.tag.startswith("pin:"):
                s.net = pc
    return d


def build(name, phases, draw, width, gdsdir, lefdir=None):
    """Write GDSDIR/<name>_<phase>.gds (and LEFDIR/<name>_<phase>.lef) for every phase, each
    through a temp file renamed on success. Returns the paths written."""
    import pathlib

    import klayout.db as db

    from acorn import lef
    gdsdir = pathlib.Path(gdsdir)
    gdsdir.mkdir(parents=True, exist_ok=True)
    written = []
    for phase in phases:
        form = f"{name}_{phase}"
        drawing = draw(phase)
        ly = db.Layout()
        ly.dbu = 0.001
        drawing.to_cell(ly, form)
        out = gdsdir / f"{form}.gds"
        tmp = out.with_name(out.stem + ".tmp.gds")
        ly.write(str(tmp))
        tmp.replace(out)
        written.append(out)
        if lefdir is not None:
            out = pathlib.Path(lefdir) / f"{form}.lef"
            tmp = out.with_name(out.name + ".tmp")
            inset = (S.STRAP_PIN_INSET, width - S.STRAP_PIN_INSET)
            tmp.write_text(lef.write(drawing, form, width, S.HEIGHT,
                                     pin_clip={"PC": inset, "PCB": inset}))
            tmp.replace(out)
            written.append(out)
    return written


# the clamp of one output: [gB | own clock, own clock | VSS | gB | FB] (RB1, RB2, CB)
CLAMP_ITEMS = [("c", "GB"), ("g", "PC", K.Gat_a), ("s", K.Gat_b), ("g", "PC", K.Gat_a), ("c", "VSS"),
               ("g", "GB", K.Gat_a), ("c", "FB")]


def clamp(d, x0, yn, yp, pc):
    """The clamp strip at x0 (row centre yn) with its gates up to pads at yp: RB1/RB2's two
    gates on one poly bar with one contact, CB's pad flush with its gate's right edge (Gat.b
    from the RB bar). Returns (strip, RB contact x, CB pad x)."""
    cl = mos.strip(d, x0, yn, clocked(CLAMP_ITEMS, pc), "CB")
    (r1x0, _, _), (_, r2x1, _) = cl.gate(0), cl.gate(1)
    rb_x = snap((r1x0 + r2x1) / 2)
    ny0, _ = cl.narrow
    for gx0, gx1, _ in (cl.gate(0), cl.gate(1)):
        d.add("GatPoly", Box(gx0, ny0 - K.Gat_c, gx1, yp), pc, "gate:RB")
    d.add("GatPoly", Box(r1x0, yp - mos.PAD / 2, r2x1, yp + mos.PAD / 2), pc, "gate:RB")
    d.contact(rb_x, yp, pc, "gcont:RB")
    _, cb_x1, _ = cl.gate(2)
    cb_pad_x = snap(cb_x1 - mos.PAD / 2)
    assert cb_pad_x - mos.PAD / 2 - r2x1 >= K.Gat_b - 1e-6
    mos.gate_to_pad(d, cl, 2, cb_pad_x, yp, "GB", "CB")
    return cl, rb_x, cb_pad_x
