"""Our own checks, on top of the kit's DRC (numbers from acorn/slice.py):

  GR.n  every NMOS (Activ x GatPoly outside NWell and pSD) lies inside the hole of a closed
        ptap ring (P+ Activ outside NWell); GR.p  every PMOS inside the hole of a closed
        ntap ring (N+ Activ in NWell);  GR.w  no ring is narrower than GUARD_W_MIN.
  FFB.a F and FB metal keeps FFB_EDGE from the cell's left and right edges.
  FFB.b the F metal turned 180 degrees about the cell centre is exactly the FB metal.
  FFB.c the whole cell (every drawn layer but Via2, which holds the one strap tap) is its
        own 180-degree turn, so every dual-rail pair, labelled or not (gF/gB), is an image.

    $PYTHON_EXE -m signoff.extra GDS CELL [--pair F FB]
Prints one line per finding and exits 1 on any.
"""
import argparse
import sys

import klayout.db as db

from acorn import rules_kit as K
from acorn import slice as S
from signoff import runutil

METALS = [(K.Metal1_drawing, K.Metal1_text), (K.Metal2_drawing, K.Metal2_text),
          (K.Metal3_drawing, K.Metal3_text)]
VIAS = [K.Via1_drawing, K.Via2_drawing]


def _region(ly, cell, layer):
    li = ly.find_layer(*layer)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def _labels(ly, cell, layer, text):
    li = ly.find_layer(*layer)
    pts = []
    if li is None:
        return pts
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh = it.shape()
        if sh.is_text() and sh.text_string == text:
            pts.append(it.trans() * sh.text_pos)   # text position in top coordinates
        it.next()
    return pts


def net_metal(ly, cell, name):
    """[Region per metal layer] of the net labelled `name`, flooded across Via1/Via2."""
    metals = [_region(ly, cell, m) for m, _ in METALS]
    vias = [_region(ly, cell, v) for v in VIAS]
    found = [db.Region() for _ in metals]
    for i, (_, txt) in enumerate(METALS):
        for p in _labels(ly, cell, txt, name):
            probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            found[i] += metals[i].interacting(probe)
    while True:
        before = sum(r.count() for r in found)
        for i in range(len(vias)):
            down, up = found[i], found[i + 1]
            v = vias[i].interacting(down) + vias[i].interacting(up)
            found[i] = (found[i] + metals[i].interacting(v)).merged()
            found[i + 1] = (found[i + 1] + metals[i + 1].interacting(v)).merged()
        for i in range(len(found)):
            found[i] = metals[i].interacting(found[i]).merged()
        if sum(r.count() for r in found) == before:
            return found


def guard_rings(ly, cell):
    out = []
    act = _region(ly, cell, K.Activ_drawing)
    poly = _region(ly, cell, K.GatPoly_drawing)
    nw = _region(ly, cell, K.NWell_drawing)
    psd = _region(ly, cell, K.pSD_drawing)
    gates = act & poly
    n_dev = act.interacting((gates - nw) - psd) - psd
    p_dev = act.interacting(gates & nw & psd) & psd
    ptap = (act & psd) - nw - p_dev
    ntap = (act & nw) - psd
    for kind, dev, ring in (("GR.n", n_dev, ptap), ("GR.p", p_dev, ntap)):
        loose = dev.not_inside(ring.holes())
        for poly_ in loose.each():
            out.append(f"{kind}: device at {poly_.bbox()} is not inside a closed "
                       f"{'ptap' if kind == 'GR.n' else 'ntap'} ring")
        for ep in ring.width_check(round(S.GUARD_W_MIN / ly.dbu)).each():
            out.append(f"GR.w: ring narrower than {S.GUARD_W_MIN} um at {ep.bbox()}")
    return out


def ffb(ly, cell, f="F", fb="FB"):
    out = []
    bnd = cell.bbox_per_layer(ly.find_layer(*K.prBoundary_boundary))
    if bnd.empty():
        return [f"{cell.name}: no prBoundary"]
    edge = round(S.FFB_EDGE / ly.dbu)
    fm, fbm = net_metal(ly, cell, f), net_metal(ly, cell, fb)
    if all(r.is_empty() for r in fm) or all(r.is_empty() for r in fbm):
        return [f"FFB: no metal found for {f} or {fb} (labels missing?)"]
    for name, regs in ((f, fm), (fb, fbm)):
        for (m, _), r in zip(METALS, regs):
            if r.is_empty():
                continue
            b = r.bbox()
            if b.left < bnd.left + edge or b.right > bnd.right - edge:
                out.append(f"FFB.a: {name} on layer {m[0]} reaches "
                           f"{min(b.left - bnd.left, bnd.right - b.right) * ly.dbu:.3f} um "
                           f"from a side edge (rule {S.FFB_EDGE})")
    turn = db.Trans(db.Trans.R180, bnd.left + bnd.right, bnd.bottom + bnd.top)
    for (m, _), a, b in zip(METALS, fm, fbm):
        diff = a.transformed(turn) ^ b
        if not diff.is_empty():
            out.append(f"FFB.b: {f} turned 180 degrees differs from {fb} on layer {m[0]} "
                       f"at {diff.bbox()}")
    return out


TURNED = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Metal3")


def turned(ly, cell):
    out = []
    bnd = cell.bbox_per_layer(ly.find_layer(*K.prBoundary_boundary))
    if bnd.empty():
        return [f"{cell.name}: no prBoundary"]
    turn = db.Trans(db.Trans.R180, bnd.left + bnd.right, bnd.bottom + bnd.top)
    for name in TURNED:
        r = _region(ly, cell, getattr(K, f"{name}_drawing"))
        diff = r.transformed(turn) ^ r
        if not diff.is_empty():
            out.append(f"FFB.c: {name} is not its own 180-degree turn at {diff.bbox()}")
    return out


def check(gds, cellname, pair=("F", "FB")):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cellname)
    if cell is None:
        return [f"{gds}: no cell {cellname}"]
    return guard_rings(ly, cell) + ffb(ly, cell, *pair) + turned(ly, cell)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.extra", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--pair", nargs=2, default=["F", "FB"])
    a = ap.parse_args(argv)
    found = check(a.gds, a.cell, a.pair)
    return runutil.print_findings("EXTRA", a.cell, found)


if __name__ == "__main__":
    sys.exit(main())
