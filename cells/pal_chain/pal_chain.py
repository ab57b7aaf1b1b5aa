"""pal_chain<N>: N pal_buf stages (p0, p1, p0, ...) placed by abutment, assembled by script.

Stage i's F/FB reach stage i+1's A/AB on Metal3 jumpers (Via1, a Metal2 stub, Via2) on
tracks beside the VSS rails.
Top-level pins: DIN DINB (stage 0's A/AB), F<i> FB<i> (every stage's outputs, on the
jumpers), PC PCB (the abutted straps), VDD VSS (the abutted rails).

Usage: python cells/pal_chain/pal_chain.py N OUTDIR  -> OUTDIR/pal_chain<N>.gds
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from acorn import rules_kit as K  # noqa: E402
from acorn import slice as S  # noqa: E402
from acorn.draw import Box, Drawing  # noqa: E402
from acorn.library import generator  # noqa: E402

BUF = generator("pal_buf")


def pin_points():
    """Where the jumpers land, relative to a pal_buf: (F via, A via); FB/AB are their turns."""
    return BUF.jumper_points()


def tracks():
    """Metal3 jumper tracks in the bottom half, as low as the F via (which sits above FB's
    Metal2 run), so as far from the PC strap's Metal3 as they can be (an F jumper beside
    the strap coupled 2 fF onto PC): even stages' F on the lower, odd stages' on the upper.
    A stage's FB jumper (the turn of F's) reaches past the next stage's FB stub, so
    alternate stages must not share a track; FB's tracks are F's turned."""
    (_, fy), _ = pin_points()
    w3 = S.snap(max(K.Mn_a, K.Vn_a + 2 * max(K.Vn_c, K.grid * 2)))
    lo = fy
    hi = S.snap(lo + w3 + K.Mn_b)
    assert hi + w3 / 2 + K.Mn_b <= S.STRAP_Y["PC"] - S.STRAP_W / 2 + 1e-6, "jumper track on the PC strap"
    return lo, hi


def _stack(d, x, y_pin, y_track, net, m1_pad):
    """Via1 on a Metal1 pin, a Metal2 stub to the track, Via2 onto it."""
    w2 = S.snap(K.V1_a + 2 * K.V1_c)                 # as wide as the via pads it joins
    d.via(1, x, y_pin, net, below=m1_pad, above="v")
    need = S.snap(K.Mn_d / w2 + K.grid)              # Mn.d: the stub alone meets the area
    lo, hi = sorted((y_pin, y_track))
    if hi - lo < need:
        grow = need - (hi - lo)
        # towards the slice's centre line, away from the stage's own Metal2 near its rails
        lo, hi = (lo, hi + grow) if y_pin < S.MID_Y else (lo - grow, hi)
    d.add("Metal2", Box(x - w2 / 2, lo, x + w2 / 2, hi), net)
    d.via(2, x, y_track, net, below="v", above="h")


def jumpers(n, names):
    """Drawing of the Metal3 jumpers and top-level pins for an n-stage chain."""
    W, H = BUF.WIDTH, S.HEIGHT
    (fx, fy), (ax, ay) = pin_points()
    d = Drawing()
    w3 = S.snap(max(K.Mn_a, K.Vn_a + 2 * max(K.Vn_c, K.grid * 2)))
    stub = S.snap(K.Mn_d / w3 + K.grid)  # a pin stub alone meets Mn.d
    ta, tb = tracks()
    for i in range(n):
        x0 = i * W
        t = ta if i % 2 == 0 else tb
        for true, fxy, axy, ty in (("F", (fx, fy), (ax, ay), t),
                                   ("FB", (W - fx, H - fy), (W - ax, H - ay), H - t)):
            net = names(i, true)
            src = (x0 + fxy[0], fxy[1])
            _stack(d, *src, ty, net, "v")                  # as wide as the F pin
            end = x0 + W + axy[0] if i + 1 < n else src[0] + (stub if true == "F" else -stub)
            if i + 1 < n:
                _stack(d, end, axy[1], ty, net, "v")
            d.add("Metal3", Box(src[0], ty - w3 / 2, end, ty + w3 / 2), net)
            d.pin("Metal3", Box(src[0] - 0.1, ty - w3 / 2, src[0] + 0.1, ty + w3 / 2), net)
        if i == 0:
            for net, axy, ty in (("DIN", (ax, ay), tb), ("DINB", (W - ax, H - ay), H - tb)):
                _stack(d, *axy, ty, net, "v")
                x1 = axy[0] - stub if net == "DIN" else axy[0] + stub
                d.add("Metal3", Box(x1, ty - w3 / 2, axy[0], ty + w3 / 2), net)
                d.pin("Metal3", Box(axy[0] - 0.1, ty - w3 / 2, axy[0] + 0.1, ty + w3 / 2), net)
    # top-level labels for the abutted straps and rails
    for net, y in S.STRAP_Y.items():
        d.pin("Metal3", Box(0, y - S.STRAP_W / 2, W, y + S.STRAP_W / 2), net)
    d.pin("Metal1", Box(0, S.MID_Y - S.RAIL_W / 2, W, S.MID_Y + S.RAIL_W / 2), "VDD")
    d.pin("Metal1", Box(0, -S.RAIL_W / 2, W, S.RAIL_W / 2), "VSS")
    return d


def stage_net(i, rail):
    return f"{rail}{i}"


def build(n: int, outdir: pathlib.Path) -> pathlib.Path:
    if n < 1:
        raise ValueError(f"pal_chain: need at least one stage, got {n}")
    ly = db.Layout()
    ly.dbu = 0.001
    masters = {ph: BUF.draw(ph).to_cell(ly, f"pal_buf_{ph}") for ph in BUF.PHASES}
    name = f"pal_chain{n}"
    top = jumpers(n, stage_net).to_cell(ly, name)
    for i in range(n):
        m = masters["p0" if i % 2 == 0 else "p1"]
        top.insert(db.CellInstArray(m.cell_index(), db.Trans(round(i * BUF.WIDTH / ly.dbu), 0)))
    li = ly.layer(*K.prBoundary_boundary)
    top.shapes(li).insert(db.Box(0, 0, round(n * BUF.WIDTH / ly.dbu), round(S.HEIGHT / ly.dbu)))
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{name}.gds"
    tmp = out.with_name(out.stem + ".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


if __name__ == "__main__":
    if len(sys.argv) != 3 or not sys.argv[1].isdigit():
        sys.exit(__doc__)
    print(build(int(sys.argv[1]), pathlib.Path(sys.argv[2])))
