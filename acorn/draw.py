"""Drawing primitives on klayout.db, in um, with the kit's layers (from rules_kit).

Shapes are kept in a Drawing: a list of (layer name, box, net) so that generators,
LEF writers and checks read one source. `to_cell` puts them into a klayout.db cell.
"""
from dataclasses import dataclass, field

import klayout.db as db

from acorn import rules_kit as K
from acorn.slice import snap

LAYERS = {
    "Activ": K.Activ_drawing, "GatPoly": K.GatPoly_drawing, "Cont": K.Cont_drawing,
    "pSD": K.pSD_drawing, "NWell": K.NWell_drawing,
    "Metal1": K.Metal1_drawing, "Via1": K.Via1_drawing, "Metal2": K.Metal2_drawing,
    "Via2": K.Via2_drawing, "Metal3": K.Metal3_drawing,
    "Metal1.pin": K.Metal1_pin, "Metal2.pin": K.Metal2_pin, "Metal3.pin": K.Metal3_pin,
    "Metal1.text": K.Metal1_text, "Metal2.text": K.Metal2_text, "Metal3.text": K.Metal3_text,
    "prBoundary": K.prBoundary_boundary,
}
METALS = ("Metal1", "Metal2", "Metal3")


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        self.x0, self.y0, self.x1, self.y1 = (snap(v) for v in (self.x0, self.y0, self.x1, self.y1))
        if self.x1 < self.x0:
            self.x0, self.x1 = self.x1, self.x0
        if self.y1 < self.y0:
            self.y0, self.y1 = self.y1, self.y0

    def rot180(self, cx: float, cy: float) -> "Box":
        return Box(2 * cx - self.x1, 2 * cy - self.y1, 2 * cx - self.x0, 2 * cy - self.y0)

    def grow(self, dx: float, dy: float = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2


def centred(cx: float, cy: float, w: float, h: float) -> Box:
    return Box(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


@dataclass
class Shape:
    layer: str
    box: Box
    net: str = ""
    tag: str = ""      # a name a check or a planted fault can find the shape by


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)   # (layer, x, y, text)

    def add(self, layer, box, net="", tag=""):
        self.shapes.append(Shape(layer, box, net, tag))
        return box

    def label(self, metal, x, y, text):
        self.labels.append((metal, snap(x), snap(y), text))

    def pin(self, metal, box, net):
        """A pin: the metal, its /2 pin box (Magic wants it) and a /25 text (KLayout LVS)."""
        self.add(metal, box, net, tag=f"pin:{net}")
        self.add(metal + ".pin", box, net, tag=f"pin:{net}")
        self.label(metal, box.cx, box.cy, net)

    def contact(self, cx, cy, net="", tag=""):
        return self.add("Cont", centred(cx, cy, K.Cnt_a, K.Cnt_a), net, tag)

    def via(self, n, cx, cy, net="", tag="", below="h", above="h"):
        """Via1 (n=1) or Via2 (n=2) with its two landing pads.

        A pad is "h" (the V*.c1 end enclosure left and right, V*.c above and below), "v"
        (turned), or "sq" (a square pad big enough to meet Mn.d alone).
        """
        size = K.V1_a if n == 1 else K.Vn_a
        self.add(f"Via{n}", centred(cx, cy, size, size), net, tag)
        c1 = K.V1_c1 if n == 1 else K.Vn_c1
        c = K.V1_c if n == 1 else K.Vn_c
        c = max(c, K.grid * 2)
        for metal, kind in ((METALS[n - 1], below), (METALS[n], above)):
            long_, short = size + 2 * c1, size + 2 * c
            w, h = {"h": (long_, short), "v": (short, long_),
                    "sq": (snap(K.Mn_d ** 0.5 + K.grid),) * 2}[kind]
            self.add(metal, centred(cx, cy, w, h), net, tag)

    def rot180_copy(self, cx, cy, rename):
        """Add every shape again, turned 180 degrees about (cx, cy), nets renamed by `rename`."""
        for s in list(self.shapes):
            net = rename.get(s.net, s.net)
            tag = f"pin:{net}" if s.tag.startswith("pin:") else (s.tag and s.tag + ":rot")
            self.shapes.append(Shape(s.layer, s.box.rot180(cx, cy), net, tag))
        for (metal, x, y, text) in list(self.labels):
            self.labels.append((metal, snap(2 * cx - x), snap(2 * cy - y), rename.get(text, text)))

    def to_cell(self, layout: db.Layout, name: str) -> db.Cell:
        cell = layout.create_cell(name)
        dbu = layout.dbu
        for s in self.shapes:
            li = layout.layer(*LAYERS[s.layer])
            b = s.box
            cell.shapes(li).insert(db.Box(round(b.x0 / dbu), round(b.y0 / dbu),
                                          round(b.x1 / dbu), round(b.y1 / dbu)))
        # merge touching shapes per layer so the GDS holds clean polygons
        for key, lp in LAYERS.items():
            if key.endswith(".text"):
                continue
            li = layout.layer(*lp)
            region = db.Region(cell.shapes(li))
            if region.is_empty():
                continue
            cell.shapes(li).clear()
            cell.shapes(li).insert(region.merged())
        for (metal, x, y, text) in self.labels:
            li = layout.layer(*LAYERS[metal + ".text"])
            t = db.Text(text, db.Trans(round(x / dbu), round(y / dbu)))
            t.size = round(0.1 / dbu)
            cell.shapes(li).insert(t)
        return cell
