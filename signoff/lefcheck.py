"""LEF against layout: every LEF pin rectangle lies on the layout's pin shape (x/2) of the
net that the layout labels (x/25) with the pin's name, every labelled layout pin has a LEF
pin, and SIZE equals the layout's prBoundary.

    $PYTHON_EXE -m signoff.lefcheck LEF GDS CELL
"""
import re
import sys

import klayout.db as db

from acorn import rules_kit as K
from signoff import runutil

LAYERS = {"Metal1": (K.Metal1_pin, K.Metal1_text), "Metal2": (K.Metal2_pin, K.Metal2_text),
          "Metal3": (K.Metal3_pin, K.Metal3_text)}


class LefError(ValueError):
    pass


def parse(path, cell):
    """{'size': (w, h), 'pins': {name: [(layer, (x0, y0, x1, y1))]}} of MACRO cell."""
    text = open(path).read()
    m = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise LefError(f"{path}: no MACRO {cell}")
    body = m.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    if not size:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        layer, rects = None, []
        for ln in pm.group(2).splitlines():
            t = ln.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                if layer is None:
                    raise LefError(f"{path}: PIN {pm.group(1)} has a RECT before any LAYER")
                rects.append((layer, tuple(float(v) for v in t[1:5])))
        pins[pm.group(1)] = rects
    return {"size": (float(size.group(1)), float(size.group(2))), "pins": pins}


def check(lef_path, gds, cell):
    out = []
    lef = parse(lef_path, cell)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        return [f"{gds}: no cell {cell}"]
    u = lambda v: round(v / ly.dbu)  # noqa: E731
    bnd = db.Box()
    for dt in (0, 4):
        li = ly.find_layer(189, dt)
        if li is not None:
            bnd += top.bbox_per_layer(li)
    w, h = lef["size"]
    if bnd.empty() or (u(w), u(h)) != (bnd.width(), bnd.height()):
        out.append(f"SIZE {w} BY {h} differs from the layout boundary {bnd}")
    labelled = {}
    for metal, (pin_l, txt_l) in LAYERS.items():
        li_p, li_t = ly.find_layer(*pin_l), ly.find_layer(*txt_l)
        if li_p is None or li_t is None:
            continue
        pins = db.Region(top.begin_shapes_rec(li_p)).merged()
        for sh in top.shapes(li_t).each():
            if sh.is_text():
                p = sh.text_pos
                hit = pins.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                labelled.setdefault(sh.text_string, {}).setdefault(metal, db.Region())
                labelled[sh.text_string][metal] += hit
    for name, rects in lef["pins"].items():
        if name not in labelled:
            out.append(f"PIN {name}: no labelled pin shape of that name in {gds}")
            continue
        for metal, r in rects:
            shape = labelled[name].get(metal, db.Region()).merged()
            rect = db.Region(db.Box(u(r[0]), u(r[1]), u(r[2]), u(r[3])))
            if not (rect - shape).is_empty():
                out.append(f"PIN {name}: RECT {metal} {r} is not on the layout's {name} pin shape")
    for name in labelled:
        if name not in lef["pins"]:
            out.append(f"layout pin {name} has no LEF PIN")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        found = check(*argv)
    except (LefError, OSError) as e:
        found = [str(e)]
    return runutil.print_findings("LEFCHECK", argv[2], found)


if __name__ == "__main__":
    sys.exit(main())
