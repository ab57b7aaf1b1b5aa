"""Abutment array: every library cell beside every library cell and beside the kit's
filler and decap (stacked two rows high, as the placer puts them), both sides, one
pair a slice row, the rows stacked on each other. The array must be DRC clean.

    $PYTHON_EXE -m signoff.abut OUT.gds
"""
import pathlib
import sys

import klayout.db as db

from acorn import kit
from acorn import slice as S
from acorn.library import cells, generator

KIT_NEIGHBOURS = ("sg13g2_fill_1", "sg13g2_decap_4")
TOP = "abut_array"


def _kit_double(ly, kit_ly, name):
    """A kit cell in a double-height wrapper: R0 in the lower row, mirrored in the upper."""
    src = kit_ly.cell(name)
    if src is None:
        raise kit.NoKit(f"nokit: the kit's stdcell GDS has no {name}")
    inner = ly.create_cell(name)
    inner.copy_tree(src)
    wrap = ly.create_cell(f"{name}_x2")
    h = round(S.HEIGHT / ly.dbu)
    wrap.insert(db.CellInstArray(inner.cell_index(), db.Trans(0, 0)))
    wrap.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.M0, 0, h)))
    return wrap


def build(out: pathlib.Path) -> pathlib.Path:
    ly = db.Layout()
    ly.dbu = 0.001
    ours = {}
    for gen, name, phase in cells():
        ours[name] = generator(gen).draw(phase).to_cell(ly, name)
    kit_ly = db.Layout()
    kit_ly.read(str(kit.path(kit.STDCELL_GDS)))
    theirs = {n: _kit_double(ly, kit_ly, n) for n in KIT_NEIGHBOURS}
    everyone = {**ours, **theirs}
    pairs = [(a, b) for a in everyone for b in everyone if a in ours or b in ours]
    top = ly.create_cell(TOP)
    h = round(S.HEIGHT / ly.dbu)
    for row, (a, b) in enumerate(pairs):
        x = 0
        for name in (a, b):
            c = everyone[name]
            top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, row * h)))
            x += _width(ly, c)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(out)
    return out


def _width(ly, cell):
    """The cell's placement width: its prBoundary (ours 189/0 or the kit's 189/4)."""
    box = db.Box()
    for dt in (0, 4):
        li = ly.find_layer(189, dt)
        if li is not None:
            box += cell.bbox_per_layer(li)
    if box.empty():
        raise ValueError(f"{cell.name}: no prBoundary")
    return box.width()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    print(build(pathlib.Path(sys.argv[1])))
