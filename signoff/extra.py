"""Our own checks, on top of the kit's DRC (numbers from acorn/slice.py):

  GR.n  every NMOS (Activ x GatPoly outside NWell and pSD) lies inside the hole of a closed
        ptap ring (P+ Activ outside NWell); GR.p  every PMOS inside the hole of a closed
        ntap ring (N+ Activ in NWell);  GR.w  no ring is narrower than GUARD_W_MIN.
  FFB.a F and FB metal keeps FFB_EDGE from the cell's left and right edges.
  FFB.b the F metal turned 180 degrees about the cell centre is exactly the FB metal.
  FFB.c the whole cell (every drawn layer but Via2, which holds the one strap tap) is its
        own 180-degree turn, so every dual-rail pair, labelled or not (gF/gB), is an image;
        and under the net renaming the cell's generator states (its MIRROR dict, an
        involution) the metal of every labelled dual-rail pin turned is exactly the metal of
        the pin it is renamed to (a pin it leaves alone is its own turn).
F/FB are every output pair of the cell's description (cells/<cell>/cell.json, through the
registry: CELL is a phase form); --pair T C (repeatable) names the pairs instead.

    $PYTHON_EXE -m signoff.extra GDS CELL [--pair F FB ...]
Prints one line per finding and exits 1 on any.
"""
import argparse
import sys

import klayout.db as db

from acorn import library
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
    """[Region per metal layer] of the net labelled `name`, flooded across Via1/Via2 and,
    through gate contacts, along GatPoly (a net whose halves meet on a poly strip, as F does
    in the turned copy, is one net; S/D contacts are not followed into Activ)."""
    metals = [_region(ly, cell, m) for m, _ in METALS]
    vias = [_region(ly, cell, v) for v in VIAS]
    conts = _region(ly, cell, K.Cont_drawing)
    poly = _region(ly, cell, K.GatPoly_drawing)
    found = [db.Region() for _ in metals]
    found_poly = db.Region()
    for i, (_, txt) in enumerate(METALS):
        for p in _labels(ly, cell, txt, name):
            probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            found[i] += metals[i].interacting(probe)
    while True:
        before = sum(r.count() for r in found) + found_poly.count()
        for i in range(len(vias)):
            down, up = found[i], found[i + 1]
            v = vias[i].interacting(down) + vias[i].interacting(up)
            found[i] = (found[i] + metals[i].interacting(v)).merged()
            found[i + 1] = (found[i + 1] + metals[i + 1].interacting(v)).merged()
        found_poly = poly.interacting(conts.interacting(found[0]))
        found[0] = (found[0] + metals[0].interacting(conts.interacting(found_poly))).merged()
        for i in range(len(found)):
            found[i] = metals[i].interacting(found[i]).merged()
        if sum(r.count() for r in found) + found_poly.count() == before:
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


def renamed(ly, cell, mirror, pins):
    """FFB.c under the renaming: every labelled pin's metal, turned, is its image's metal."""
    out = []
    for a, b in sorted(mirror.items()):
        if mirror.get(b) != a:
            out.append(f"FFB.c: the renaming is not an involution: {a} -> {b} -> {mirror.get(b, b)}")
    bnd = cell.bbox_per_layer(ly.find_layer(*K.prBoundary_boundary))
    if bnd.empty():
        return out + [f"{cell.name}: no prBoundary"]
    turn = db.Trans(db.Trans.R180, bnd.left + bnd.right, bnd.bottom + bnd.top)
    for p in pins:
        q = mirror.get(p, p)
        if q not in pins:
            out.append(f"FFB.c: {p} is renamed to {q}, not a dual-rail pin ({' '.join(pins)})")
            continue
        mp, mq = net_metal(ly, cell, p), net_metal(ly, cell, q)
        if all(r.is_empty() for r in mp):
            out.append(f"FFB.c: no metal found for {p} (label missing?)")
            continue
        for (m, _), a, b in zip(METALS, mp, mq):
            diff = a.transformed(turn) ^ b
            if not diff.is_empty():
                out.append(f"FFB.c: {p} turned 180 degrees differs from {q} on layer {m[0]} "
                           f"at {diff.bbox()}")
    return out


def describe(cellname):
    """(output pairs, dual-rail pins, renaming) of a registered phase form."""
    c, _ = library.form(cellname)
    mirror = getattr(c.generator(), "MIRROR", None)
    if not isinstance(mirror, dict):
        raise library.CellError(f"{c.script}: no MIRROR dict (the turn's net renaming)")
    return list(c.outputs), c.input_pins + c.output_pins, mirror


def check(gds, cellname, pairs=None):
    """Findings of GR/FFB for the phase form cellname in gds. pairs: [(true, complement)]
    output pairs to check instead of the description's (then no renaming check)."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cellname)
    if cell is None:
        return [f"{gds}: no cell {cellname}"]
    out = guard_rings(ly, cell)
    if pairs is None:
        try:
            pairs, pins, mirror = describe(cellname)
        except library.CellError as e:
            return out + [f"FFB: {e}"]
        named = renamed(ly, cell, mirror, pins)
    else:
        named = []
    for f, fb in pairs:
        out += ffb(ly, cell, f, fb)
    return out + turned(ly, cell) + named


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.extra", description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--pair", nargs=2, action="append", metavar=("TRUE", "COMPLEMENT"),
                    help="an output pair to check (repeatable); default: the description's outputs")
    a = ap.parse_args(argv)
    found = check(a.gds, a.cell, [tuple(p) for p in a.pair] if a.pair else None)
    return runutil.print_findings("EXTRA", a.cell, found)


if __name__ == "__main__":
    sys.exit(main())
