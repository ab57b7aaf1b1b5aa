"""Write a cell's LEF (MACRO, CLASS CORE, SYMMETRY Y) from its Drawing.

Pins are the shapes drawn with Drawing.pin; everything else on Metal1-Metal3 is OBS.
A pin's DIRECTION and USE come from the cell's description (acorn/library.py: the phase
form's Cell.direction / Cell.use); pins are written in the description's port order. A pin
that is not a port of the cell is an error naming the cell.
Output is deterministic: the same drawing gives the same bytes.
"""
import klayout.db as db

from acorn import library
from acorn.draw import METALS

DBU = 1000


def _region(boxes):
    r = db.Region()
    for b in boxes:
        r.insert(db.Box(round(b.x0 * DBU), round(b.y0 * DBU), round(b.x1 * DBU), round(b.y1 * DBU)))
    return r.merged()


def _rects(region):
    """Rectangles covering a merged rectilinear region, in a fixed order."""
    out = []
    for poly in region.each():
        for t in db.Region(poly).decompose_trapezoids_to_region().each():
            b = t.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def _fmt(v):
    return f"{v / DBU:.3f}"


def write(drawing, name, width, height, pin_clip=None, cell=None):
    """name: the phase form (its Cell is looked up in the registry unless `cell` is given).
    pin_clip: {net: (x0, x1)}: that net's pin shapes are cut to x0..x1; the cut-off ends
    become OBS (the metal is still there, it just is not offered to the router as pin)."""
    cell = cell if cell is not None else library.form(name)[0]
    pin_clip = pin_clip or {}
    pins = {}
    for s in drawing.shapes:
        if s.tag == f"pin:{s.net}" and s.layer in METALS:
            pins.setdefault(s.net, {}).setdefault(s.layer, []).append(s.box)
    stray = sorted(set(pins) - set(cell.ports))
    if stray:
        raise library.CellError(f"{name}: pin(s) {', '.join(stray)} drawn but not port(s) of "
                                f"{cell.name} ({cell.folder / 'cell.json'}: ports {' '.join(cell.ports)})")
    lines = [
        "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY Y ;",
        "  SITE CoreSite ;",
    ]
    pin_region = {m: db.Region() for m in METALS}
    for net in sorted(pins, key=cell.ports.index):
        lines.append(f"  PIN {net}")
        lines.append(f"    DIRECTION {cell.direction(net)} ;")
        use = cell.use(net)
        if use:
            lines.append(f"    USE {use} ;")
        if net in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal not in pins[net]:
                continue
            reg = _region(pins[net][metal])
            if net in pin_clip:
                x0, x1 = pin_clip[net]
                reg = reg & db.Region(db.Box(round(x0 * DBU), reg.bbox().bottom, round(x1 * DBU), reg.bbox().top))
            pin_region[metal] += reg
            lines.append(f"      LAYER {metal} ;")
            for r in _rects(reg):
                lines.append("        RECT " + " ".join(_fmt(v) for v in r) + " ;")
        lines.append("    END")
        lines.append(f"  END {net}")
    lines.append("  OBS")
    for metal in METALS:
        everything = _region([s.box for s in drawing.shapes if s.layer == metal])
        obs = everything - pin_region[metal].merged()
        rects = _rects(obs)
        if rects:
            lines.append(f"    LAYER {metal} ;")
            for r in rects:
                lines.append("      RECT " + " ".join(_fmt(v) for v in r) + " ;")
    lines.append("  END")
    lines.append(f"END {name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"

