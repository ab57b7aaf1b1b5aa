"""Is any of our cells a copy of a kit standard cell?  XOR of Activ, GatPoly and Metal1.

    $PYTHON_EXE -m signoff.kit_xor GDS [GDS ...] [--cell NAME ...]

Each of our cells (the top cells of each GDS, or those named with --cell) is compared
against every cell of the kit's stdcell GDS (kit.STDCELL_GDS) in all 8 orientations:
both sides flattened, the three layers (acorn.rules_kit Activ/GatPoly/Metal1 drawing)
merged, each side moved so the bbox of the three layers starts at the origin.  A kit cell
whose bbox size differs is skipped without an XOR.  Equal = XOR empty on all three layers.
Prints the equalities; exits 1 on any equality (or if one of our cells has none of the
three layers, which cannot be told apart from an empty kit cell).
"""
import argparse
import dataclasses
import pathlib
import sys
import time

from acorn import kit, rules_kit
from signoff import runutil

LAYERS = {"Activ": rules_kit.Activ_drawing, "GatPoly": rules_kit.GatPoly_drawing,
          "Metal1": rules_kit.Metal1_drawing}


def _orientations():
    import klayout.db as db
    return [("R0", db.Trans.R0), ("R90", db.Trans.R90), ("R180", db.Trans.R180), ("R270", db.Trans.R270),
            ("M0", db.Trans.M0), ("M45", db.Trans.M45), ("M90", db.Trans.M90), ("M135", db.Trans.M135)]


def cell_regions(layout, cell, to_dbu=None):
    """{layer name: merged flat Region} of CELL, in to_dbu units if given."""
    import klayout.db as db
    out = {}
    mag = 1.0 if to_dbu is None else layout.dbu / to_dbu
    for name, (ln, dt) in LAYERS.items():
        idx = layout.find_layer(ln, dt)
        r = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
        if abs(mag - 1.0) > 1e-12:
            r = r.transformed(db.ICplxTrans(mag))
        out[name] = r.merged()
    return out


def normalise(regs, trans=None):
    """Apply trans, then move so the combined bbox starts at (0, 0). Returns (regs, (w, h))."""
    import klayout.db as db
    if trans is not None:
        regs = {k: r.transformed(trans) for k, r in regs.items()}
    box = db.Box()
    for r in regs.values():
        box += r.bbox()
    if box.empty():
        return regs, (0, 0)
    move = db.Trans(-box.left, -box.bottom)
    return {k: r.transformed(move) for k, r in regs.items()}, (box.width(), box.height())


def equal(a, b):
    for k in LAYERS:
        ra, rb = a[k], b[k]
        if ra.bbox() != rb.bbox() or ra.count() != rb.count() or ra.area() != rb.area():
            return False
        if not (ra ^ rb).is_empty():
            return False
    return True


@dataclasses.dataclass
class XorResult:
    cell: str
    equal_to: list          # [(kit cell, orientation)]
    compared: int           # XORs actually run (bbox-size matches)
    seconds: float
    error: str = ""

    @property
    def ok(self):
        return not self.equal_to and not self.error

    def text(self):
        if self.error:
            return f"KIT_XOR {self.cell}: ERROR {self.error}"
        if self.equal_to:
            return f"KIT_XOR {self.cell}: EQUAL to " + ", ".join(f"{c} ({o})" for c, o in self.equal_to)
        return f"KIT_XOR {self.cell}: differs from every kit cell ({self.compared} same-size XORs, {self.seconds:.2f} s)"


_KIT_CACHE = {}


def kit_index():
    """(kit dbu, {(w, h): [(name, regions)]}), loaded once per process."""
    import klayout.db as db
    gds = str(kit.path(kit.STDCELL_GDS))
    if gds not in _KIT_CACHE:
        ly = db.Layout()
        ly.read(gds)
        index = {}
        for c in ly.each_cell():
            regs, size = normalise(cell_regions(ly, c))
            index.setdefault(size, []).append((c.name, regs))
        _KIT_CACHE[gds] = (ly.dbu, index)
    return _KIT_CACHE[gds]


def check_cell(layout, cell):
    t0 = time.monotonic()
    dbu, index = kit_index()
    ours = cell_regions(layout, cell, to_dbu=dbu)
    if all(r.is_empty() for r in ours.values()):
        return XorResult(cell.name, [], 0, time.monotonic() - t0,
                         error="no Activ, GatPoly or Metal1 shapes: nothing to compare")
    hits, compared = [], 0
    for oname, t in _orientations():
        regs, size = normalise(ours, t)
        for kname, kregs in index.get(size, []):
            compared += 1
            if equal(regs, kregs):
                hits.append((kname, oname))
    return XorResult(cell.name, hits, compared, time.monotonic() - t0)


def run(gds, cells=None):
    """XorResults for the named cells of GDS (default: its top cells)."""
    import klayout.db as db
    gds = runutil.need_file(gds, "GDS")
    ly = db.Layout()
    ly.read(str(gds))
    if cells:
        missing = [c for c in cells if not ly.has_cell(c)]
        if missing:
            raise runutil.RunError(f"{gds}: no cell {', '.join(missing)}")
        targets = [ly.cell(c) for c in cells]
    else:
        targets = list(ly.each_top_cell())
        targets = [ly.cell(i) for i in targets] if targets and isinstance(targets[0], int) else targets
    return [check_cell(ly, c) for c in targets]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.kit_xor", description=__doc__.split("\n")[0])
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--cell", action="append", help="check only this cell (repeatable)")
    a = ap.parse_args(argv)
    results = []
    try:
        for g in a.gds:
            results += run(g, a.cell)
    except (runutil.RunError, kit.NoKit) as e:
        print(f"KIT_XOR: ERROR {e}")
        return 1
    for r in results:
        print(r.text())
    return 0 if results and all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
