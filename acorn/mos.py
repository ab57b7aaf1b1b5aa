"""A MOS strip: one horizontal Activ run with vertical gates, contacted S/D where a net leaves.

Devices are minimum-width (W = S.WN = S.WP under every gate); a contacted S/D is widened to the
contact's enclosure (a dog-bone), kept GATE_GAP from the gate so that the notch between two
widened parts across a gate is wider than Act.b and the gate poly beside a widened part keeps
Gat.d from it. The strip draws Activ, Cont and, for a
PMOS, pSD; the caller draws the gate poly (a gate's pad or strip) and the metal.

    items: ("c", net) a contacted S/D, ("g", net, L) a gate, ("s", length) an uncontacted
    S/D between two gates (at least Gat.b).
"""
from dataclasses import dataclass, field

from acorn import rules_kit as K
from acorn import slice as S
from acorn.draw import Box, centred
from acorn.slice import snap

W = S.WN                                      # every device's width
CW = snap(K.Cnt_a + 2 * K.Cnt_c)              # 0.30: a contacted S/D region, square
GATE_GAP = snap(K.Cnt_c + K.Gat_d)            # contact edge to gate edge: 0.14 (>= Cnt.f)
PAD = snap(K.Cnt_a + 2 * K.Cnt_d)             # 0.30: poly pad around a gate contact
PAD_CLEAR = snap(K.Cnt_e + K.Cnt_a / 2)       # a pad contact's centre to Activ: 0.22


@dataclass
class Strip:
    x0: float
    yc: float
    contacts: list = field(default_factory=list)   # (x, net)
    gates: list = field(default_factory=list)      # (x0, x1, net)
    x1: float = 0.0

    def contact(self, net, nth=0):
        return [x for x, n in self.contacts if n == net][nth]

    def gate(self, nth):
        return self.gates[nth]

    @property
    def narrow(self):
        """The narrow band's y range (the gates' W)."""
        return snap(self.yc - W / 2), snap(self.yc + W / 2)

    @property
    def wide(self):
        return snap(self.yc - CW / 2), snap(self.yc + CW / 2)


def place(x0, yc, items) -> Strip:
    """Positions of a strip's contacts and gates, nothing drawn."""
    s = Strip(snap(x0), snap(yc))
    x = snap(x0)
    prev = None                 # the last contact or gate ("s" only adds length)
    for it in items:
        if it[0] == "c":
            x = snap(x + (GATE_GAP + K.Cnt_a / 2 if prev == "g" else CW / 2))
            s.contacts.append((x, it[1]))
            x = snap(x + K.Cnt_a / 2)                     # the contact's right edge
        elif it[0] == "g":
            if prev == "c":
                x = snap(x + GATE_GAP)
            s.gates.append((x, snap(x + it[2]), it[1]))
            x = snap(x + it[2])
        elif it[0] == "s":
            x = snap(x + it[1])
            continue
        prev = it[0]
    s.x1 = snap(x + K.Cnt_c) if prev == "c" else x
    return s


def strip(d, x0, yc, items, dev, pmos=False, psd_to=None):
    """Draw the strip starting at x0 (left edge of its first contacted region) centred at yc.
    dev: a tag stem ('N1', 'CB', ...) for the shapes. Returns a Strip with positions."""
    s = place(x0, yc, items)
    end = s.x1
    wy0, wy1 = s.wide
    ny0, ny1 = s.narrow
    d.add("Activ", Box(s.x0, ny0, end, ny1), "", f"dev:{dev}")
    for cx, net in s.contacts:
        d.add("Activ", Box(cx - CW / 2, wy0, cx + CW / 2, wy1), "", f"dev:{dev}")
        d.contact(cx, yc, net, f"sd:{dev}:{net}")
    if pmos:
        # pSD.c beyond the S/D ends, pSD.i beyond the gates' W (or on to psd_to, a y)
        py0, py1 = snap(ny0 - K.pSD_i), snap(ny1 + K.pSD_i)
        if psd_to is not None:
            py0, py1 = min(py0, psd_to), max(py1, psd_to)
        d.add("pSD", Box(s.x0 - K.pSD_c, py0, end + K.pSD_c, py1), "", f"dev:{dev}")
    return s


def gate_to_pad(d, s, nth, pad_x, pad_y, net, dev, below=None):
    """Gate nth of strip s: its poly across the strip (end cap below), up (or down) to a
    square pad centred at (pad_x, pad_y) with one contact. Returns the pad box."""
    gx0, gx1, _ = s.gate(nth)
    ny0, ny1 = s.narrow
    up = pad_y > s.yc
    if up:
        d.add("GatPoly", Box(gx0, ny0 - K.Gat_c, gx1, pad_y), net, f"gate:{dev}")
    else:
        d.add("GatPoly", Box(gx0, pad_y, gx1, ny1 + K.Gat_c), net, f"gate:{dev}")
    pad = centred(pad_x, pad_y, PAD, PAD)
    d.add("GatPoly", pad, net, f"gate:{dev}")
    # join pad and gate where the pad sits off the gate
    lo, hi = min(pad.x0, gx0), max(pad.x1, gx1)
    d.add("GatPoly", Box(lo, pad_y - K.Gat_a / 2, hi, pad_y + K.Gat_a / 2), net, f"gate:{dev}")
    d.contact(pad_x, pad_y, net, f"gcont:{dev}")
    return pad
