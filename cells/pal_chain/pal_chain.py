"""pal_chain<N>: N pal_buf stages (p0, p1, p0, ...) placed by abutment, assembled by script.

Stage i's F/FB reach stage i+1's A/AB on Metal3 jumpers (Via1+Via2 stacks on the pins).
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
    g = BUF.geometry()
    d = BUF.draw("p0")
    f_pin = next(s.box for s in d.shapes if s.tag == "pin:F" and s.layer == "Metal1")
    a_pin = next(s.box for s in d.shapes if s.tag == "pin:A" and s.layer == "Metal1")
    y = f_pin.cy
    # on the F row, one via pad plus Mn.b clear of the spine
    f_x = S.snap(g["xc"] - 0.6)
    assert f_pin.x0 < f_x < f_pin.x1, "F jumper via off the F row"
    return (f_x, y), (a_pin.cx, y)


def jumpers(n, names):
    """Drawing of the Metal3 jumpers and top-level pins for an n-stage chain."""
    W, H = BUF.WIDTH, S.HEIGHT
    (fx, fy), (ax, ay) = pin_points()
    d = Drawing()
    w3 = K.Mn_a
    for i in range(n):
        x0 = i * W
        # FB leaves left of AB (the turn of F right of A), so its jumper runs on a track
        # one via pad plus Mn.b above the pads
        lift = S.snap(0.385 + K.Mn_b)
        for true, fxy, axy, dy in (("F", (fx, fy), (ax, ay), 0.0),
                                   ("FB", (W - fx, H - fy), (W - ax, H - ay), lift)):
            net = names(i, true)
            src = (x0 + fxy[0], fxy[1])
            d.via(1, *src, net, below="h", above="sq")
            if i + 1 < n:
                dst = (x0 + W + axy[0], axy[1])
                d.via(1, *dst, net, below="v", above="sq")
                for x, y in (src, dst):
                    d.add("Metal2", Box(x - w3 / 2, y, x + w3 / 2, y + dy), net)
                    d.via(2, x, y + dy, net, below="sq", above="sq")
                d.add("Metal3", Box(src[0], src[1] + dy - w3 / 2, dst[0], src[1] + dy + w3 / 2), net)
            else:
                d.via(2, *src, net, below="sq", above="sq")
            py = src[1] + (dy if i + 1 < n else 0.0)
            pad = Box(src[0] - 0.19, py - 0.19, src[0] + 0.19, py + 0.19)
            d.pin("Metal3", pad, net)
        if i == 0:
            for net, axy in (("DIN", (ax, ay)), ("DINB", (W - ax, H - ay))):
                d.via(1, *axy, net, below="v", above="sq")
                d.via(2, *axy, net, below="sq", above="sq")
                d.pin("Metal3", Box(axy[0] - 0.19, axy[1] - 0.19, axy[0] + 0.19, axy[1] + 0.19), net)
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
