"""pal_chain<N>: N pal_buf stages (p0, p1, p0, ...) placed by abutment, assembled by script;
and any other design of acorn/designs.py whose stages read the stage before them.

Stage i's F/FB reach stage i+1's A/AB on Metal3 jumpers (Via1, a Metal2 stub, Via2) on
tracks beside the VSS rails.
Top-level pins: DIN DINB (stage 0's A/AB), F<i> FB<i> (every stage's outputs, on the
jumpers), PC PCB (the abutted straps), VDD VSS (the abutted rails). In a design, every
other input pin that a primary input drives (a mux's B and S, say) gets a top-level pin
over the cell's own Metal1 pin, named by the design's net.

pal_chain<N> lands its jumpers on pal_buf's jumper_points(): ((F via x, y), (A via x, y))
in its bottom half, FB/AB at their 180-degree turns. A design lands them on each cell's
pin_points() ({pin: (x, y)} for F, FB and the first input pair, each rail where it is: a
mux's AB is not the turn of its A) and keeps to its JUMPER_TRACKS; a stage's outputs may
feed only the next stage's first input pair (anything else is refused with an error).

Usage: python cells/pal_chain/pal_chain.py N OUTDIR       -> OUTDIR/pal_chain<N>.gds
       python cells/pal_chain/pal_chain.py DESIGN OUTDIR  -> OUTDIR/DESIGN.gds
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


def _finish(ly, top, width, outdir: pathlib.Path, name: str) -> pathlib.Path:
    """The top cell's boundary (width x the slice height); write OUTDIR/<name>.gds through a
    temporary name (a failed write leaves the earlier file)."""
    li = ly.layer(*K.prBoundary_boundary)
    top.shapes(li).insert(db.Box(0, 0, round(width / ly.dbu), round(S.HEIGHT / ly.dbu)))
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{name}.gds"
    tmp = out.with_name(out.stem + ".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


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
    return _finish(ly, top, n * BUF.WIDTH, outdir, name)


def _points(gen, phase):
    """A cell's jumper contract: (pin_points(), JUMPER_TRACKS or every pin on both tracks,
    {net: [Metal1 pin boxes]}, {net: [Metal2 boxes]}) of its phase form."""
    pts = gen.pin_points()
    reach = getattr(gen, "JUMPER_TRACKS", {})
    pins, m2 = {}, {}
    for sh in gen.draw(phase).shapes:
        if sh.layer == "Metal1" and sh.tag == f"pin:{sh.net}":
            pins.setdefault(sh.net, []).append(sh.box)
        elif sh.layer == "Metal2":
            m2.setdefault(sh.net, []).append(sh.box)
    return pts, reach, pins, m2


def _touches(b, boxes):
    return any(b.x0 <= o.x1 and o.x0 <= b.x1 and b.y0 <= o.y1 and o.y0 <= b.y1 for o in boxes)


def _design_stack(d, x0, pt, y_track, net, own_m2):
    """The contract's stub at a cell's pin point (cell coordinates pt, cell at x0): Via1 on the
    Metal1 pin, a VS-wide Metal2 stub to the track, Via2 onto it (as _stack); the stub is
    grown for Mn.d only when it does not join the cell's own Metal2 of its net."""
    w2 = S.snap(K.V1_a + 2 * K.V1_c)
    lng = S.snap(K.V1_a + 2 * K.V1_c1)
    x, y_pin = pt
    lo, hi = sorted((y_pin, y_track))
    stub = Box(x - w2 / 2, lo - lng / 2, x + w2 / 2, hi + lng / 2)
    if _touches(stub, own_m2):
        d.via(1, x0 + x, y_pin, net, below="v", above="v")
        d.add("Metal2", Box(x0 + stub.x0, stub.y0, x0 + stub.x1, stub.y1), net)
        d.via(2, x0 + x, y_track, net, below="v", above="h")
    else:
        _stack(d, x0 + x, y_pin, y_track, net, "v")


def _check_reads(design):
    """Every stage input a stage drives must be the first input pair of the next stage, true
    rail on true output: the jumpers reach only there. Raises ValueError naming the stage."""
    st = design.stages
    where = {}
    for j, s in enumerate(st):
        cell, _ = s.form
        for t, c in cell.outputs:
            where[s.conn[t]] = (j, t, True)
            where[s.conn[c]] = (j, t, False)
    for i, s in enumerate(st):
        cell, _ = s.form
        for k, pair in enumerate(cell.inputs):
            for p, is_true in zip(pair, (True, False)):
                net = s.conn[p]
                if net not in where:
                    continue                      # a primary input: a top-level pin
                j, _, src_true = where[net]
                why = None
                if j != i - 1:
                    why = f"driven by {st[j].inst}, which is not the stage before it"
                elif k != 0:
                    why = f"driven by {st[j].inst} but not the first input pair {pair}"
                elif src_true != is_true:
                    why = f"driven by {st[j].inst}'s complement rail (crossed pair)"
                if why:
                    raise ValueError(f"{design.name}: {s.inst}.{p} on {net}: {why}; the chain "
                                     f"layout jumpers reach only the next stage's first input "
                                     f"pair, true rail on true rail")


def design_jumpers(design, gens, xs):
    """Drawing of the jumpers, stubs and top-level pins of a design laid out left to right:
    gens[i] the generator module of stage i, xs[i] its left edge. Each cell's pin_points()
    (and JUMPER_TRACKS) say where its rails' stubs land; stage i's true output runs on
    tracks()[i % 2] in the bottom half, its complement on the turn of that track."""
    H = S.HEIGHT
    d = Drawing()
    w3 = S.snap(max(K.Mn_a, K.Vn_a + 2 * max(K.Vn_c, K.grid * 2)))
    stub = S.snap(K.Mn_d / w3 + K.grid)
    trk = tracks()
    st = design.stages
    _check_reads(design)
    info = [_points(g, s.form[1]) for g, s in zip(gens, st)]

    def point(i, pin, k):
        pts, reach, pins, m2 = info[i]
        s = st[i]
        if pin not in pts:
            raise ValueError(f"{design.name}: {s.inst} ({s.cell}) gives no jumper point for {pin}")
        if k not in reach.get(pin, (0, 1)):
            raise ValueError(f"{design.name}: {s.inst} ({s.cell}) {pin}'s stub does not reach "
                             f"jumper track {k} ({gens[i].NAME}.JUMPER_TRACKS); place it at a "
                             f"stage of the other parity")
        return pts[pin], m2.get(pin, [])

    reached = set()
    for i, s in enumerate(st):
        cell, _ = s.form
        k = i % 2
        t = trk[k]
        nxt = st[i + 1] if i + 1 < len(st) else None
        first = nxt.form[0].inputs[0] if nxt else None
        for true, comp in cell.outputs:
            feeds = nxt is not None and nxt.conn[first[0]] == s.conn[true]
            for rail, nrail, ty in ((true, first and first[0], t), (comp, first and first[1], H - t)):
                net = s.conn[rail]
                src, own = point(i, rail, k)
                _design_stack(d, xs[i], src, ty, net, own)
                x_src = xs[i] + src[0]
                if feeds:
                    dst, own = point(i + 1, nrail, k)
                    _design_stack(d, xs[i + 1], dst, ty, net, own)
                    end = xs[i + 1] + dst[0]
                    reached.add((i + 1, nrail))
                else:
                    end = x_src + (stub if ty < S.MID_Y else -stub)
                d.add("Metal3", Box(x_src, ty - w3 / 2, end, ty + w3 / 2), net)
                d.pin("Metal3", Box(x_src - 0.1, ty - w3 / 2, x_src + 0.1, ty + w3 / 2), net)
    # inputs no jumper reaches (primary inputs): a top-level pin over the cell's own Metal1 pin
    for i, s in enumerate(st):
        cell, phase = s.form
        pins = info[i][2]
        for p in cell.input_pins:
            if (i, p) in reached:
                continue
            if p not in pins:
                raise ValueError(f"{design.name}: {s.inst} ({s.cell}) has no Metal1 pin {p}")
            b = pins[p][0]
            d.pin("Metal1", Box(xs[i] + b.x0, b.y0, xs[i] + b.x1, b.y1), s.conn[p])
    total = xs[-1] + gens[-1].WIDTH
    for net, y in S.STRAP_Y.items():
        d.pin("Metal3", Box(0, y - S.STRAP_W / 2, total, y + S.STRAP_W / 2), net)
    d.pin("Metal1", Box(0, S.MID_Y - S.RAIL_W / 2, total, S.MID_Y + S.RAIL_W / 2), "VDD")
    d.pin("Metal1", Box(0, -S.RAIL_W / 2, total, S.RAIL_W / 2), "VSS")
    return d, total


def build_design(name: str, outdir: pathlib.Path) -> pathlib.Path:
    """A design of acorn/designs.py, its stages abutted left to right in design order."""
    from acorn import designs
    design = designs.get(name)
    ly = db.Layout()
    ly.dbu = 0.001
    gens, masters, xs, x = [], {}, [], 0.0
    for s in design.stages:
        cell, phase = s.form
        g = generator(cell.name)
        gens.append(g)
        if s.cell not in masters:
            masters[s.cell] = g.draw(phase).to_cell(ly, s.cell)
        xs.append(S.snap(x))
        x += g.WIDTH
    d, total = design_jumpers(design, gens, xs)
    top = d.to_cell(ly, name)
    for s, x0 in zip(design.stages, xs):
        top.insert(db.CellInstArray(masters[s.cell].cell_index(), db.Trans(round(x0 / ly.dbu), 0)))
    return _finish(ly, top, total, outdir, name)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    if sys.argv[1].isdigit():
        print(build(int(sys.argv[1]), pathlib.Path(sys.argv[2])))
    else:
        try:
            print(build_design(sys.argv[1], pathlib.Path(sys.argv[2])))
        except ValueError as e:
            sys.exit(f"pal_chain: {e}")
