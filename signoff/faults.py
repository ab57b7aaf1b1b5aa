"""Planted faults: damaged copies of good outputs, each with the check that must catch it.

Every fault edits a copy (never the original) of one phase form's output and names the
catcher:
  drc    the kit's DRC                 lvs    the kit's LVS against the hand CDL
  extra  signoff.extra (our rules)     lef    signoff.lefcheck
  libcheck  signoff.sim.libcheck (the Liberty re-simulated on an independent bench)
A layout fault finds the shapes it damages by their drawing tags (acorn/draw.py Shape.tag),
so it applies to every registered cell whose drawing has them (NEEDS below); `cases()`
lists every (fault, phase form) pair that applies: every fault is run on every cell it
applies to, in the cell's first phase form (tests/test_faults.py).

    $PYTHON_EXE -m signoff.faults          (the list, and where each applies)
"""
import functools
import pathlib
import re
import sys

import klayout.db as db

from acorn import library
from acorn import rules_kit as K
from acorn import slice as S

_FORM = None          # the phase form a fault is being planted in (set by plant())


@functools.lru_cache(maxsize=None)
def drawing(form):
    cell, phase = library.form(form)
    return cell.generator().draw(phase)


def _shapes(tag_prefix, layer=None, form=None):
    """Boxes of the form's drawing whose tag starts with tag_prefix (optionally on one layer)."""
    return [s.box for s in drawing(form or _FORM).shapes
            if s.tag.startswith(tag_prefix) and (layer is None or s.layer == layer)]


def _width():
    cell, _ = library.form(_FORM)
    return cell.generator().WIDTH


def _edit(src, dst, fn):
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(_FORM)
    if top is None:
        raise RuntimeError(f"fault: {src} has no cell {_FORM}")
    fn(ly, top, lambda v: round(v / ly.dbu))
    ly.write(str(dst))
    return dst


def _add(ly, top, layer, box):
    top.shapes(ly.layer(*layer)).insert(box)


def _cut(ly, top, layer, box):
    li = ly.layer(*layer)
    r = db.Region(top.shapes(li)) - db.Region(box)
    top.shapes(li).clear()
    top.shapes(li).insert(r)


def _remove_inside(ly, top, layer, box):
    li = ly.layer(*layer)
    doomed = [s for s in top.shapes(li).each() if box.contains(s.bbox().center())]
    if not doomed:
        raise RuntimeError(f"fault: nothing on {layer} at {box}")
    for s in doomed:
        top.shapes(li).erase(s)


def drc_spacing(src, dst):
    """Metal1 under N1's source landing pushed down to 0.10 um from the VSS rail (M1.b 0.18)."""
    row = [b for b in _shapes("via:spine:N1", "Metal1")][0]

    def fn(ly, top, u):
        _add(ly, top, K.Metal1_drawing, db.Box(u(row.x0), u(S.RAIL_W / 2 + 0.10), u(row.x1), u(row.y0) + 1))
    return _edit(src, dst, fn)


def _drop_contact(src, dst, tag):
    c = _shapes(tag, "Cont")[0]
    return _edit(src, dst, lambda ly, top, u: _remove_inside(
        ly, top, K.Cont_drawing, db.Box(u(c.x0), u(c.y0), u(c.x1), u(c.y1))))


def lvs_only_contact(src, dst):
    """The A gate contact removed: it is the only contact of node A (N1's gate)."""
    return _drop_contact(src, dst, "gcont:N1")


def _swap_labels(src, dst, a, b):
    def fn(ly, top, u):
        n = 0
        for layer in (K.Metal1_text, K.Metal2_text, K.Metal3_text):
            li = ly.layer(*layer)
            for s in top.shapes(li).each():
                if s.is_text() and s.text_string in (a, b):
                    t = s.text
                    t.string = b if t.string == a else a
                    s.text = t
                    n += 1
        if n < 2:
            raise RuntimeError(f"fault: {src}: labels {a}/{b} not both found")
    return _edit(src, dst, fn)


def lvs_swap_a_ab(src, dst):
    """The labels of the first input pair's rails swapped (A and AB)."""
    a, ab = library.form(_FORM)[0].inputs[0]
    return _swap_labels(src, dst, a, ab)


def lvs_swap_a_s(src, dst):
    """The labels of the first input pair's true rail and the last pair's swapped (on
    pal_mux2: A and S, the data input and the select)."""
    pairs = library.form(_FORM)[0].inputs
    return _swap_labels(src, dst, pairs[0][0], pairs[-1][0])


def lvs_zb_cut(src, dst):
    """ZB's Metal2 run (PBA/PBB's common node, the clamp PMOS PB's source) cut in its
    middle: an inner node, no pin, split in two."""
    run = max(_shapes("wire:ZB", "Metal2"), key=lambda b: b.x1 - b.x0)
    x = (run.x0 + run.x1) / 2
    return _edit(src, dst, lambda ly, top, u: _cut(
        ly, top, K.Metal2_drawing, db.Box(u(x - 0.1), u(run.y0 - 0.1), u(x + 0.1), u(run.y1 + 0.1))))


def lvs_inner_cut(src, dst):
    """The F column cut between N1's drain row and Q1's drain: an inner node split in two."""
    col = _shapes("wire:F:col", "Metal1")[0]
    g = library.form(_FORM)[0].generator().geometry()
    y = (g["ring_top"] + g["well_y0"]) / 2
    return _edit(src, dst, lambda ly, top, u: _cut(
        ly, top, K.Metal1_drawing, db.Box(u(col.x0 - 0.1), u(y - 0.1), u(col.x1 + 0.1), u(y + 0.1))))


def lvs_pc_vdd(src, dst):
    """The PC strap shorted onto the VDD rail by a Via2-Metal2-Via1 stack near the left edge."""
    x, ys, yr = 0.40, S.STRAP_Y["PC"], S.MID_Y

    def fn(ly, top, u):
        v = K.Vn_a / 2
        _add(ly, top, K.Via2_drawing, db.Box(u(x - v), u(ys - v), u(x + v), u(ys + v)))
        _add(ly, top, K.Metal2_drawing, db.Box(u(x - 0.15), u(ys - 0.2), u(x + 0.15), u(yr + 0.2)))
        _add(ly, top, K.Via1_drawing, db.Box(u(x - v), u(yr - v), u(x + v), u(yr + v)))
    return _edit(src, dst, fn)


def extra_ffb(src, dst):
    """F's metal run out to 0.30 um from a side edge: kit-legal, below our FFB_EDGE. Where
    the generator gives its own recipe (ffb_fault(): a layer and a box on F that the kit's
    DRC accepts), that; else a Metal2 stub on F (Via1 at the top of the F pin) to the left."""
    gen = library.form(_FORM)[0].generator()
    if hasattr(gen, "ffb_fault"):
        layer, b = gen.ffb_fault()
        return _edit(src, dst, lambda ly, top, u: _add(ly, top, getattr(K, f"{layer}_drawing"),
                                                       db.Box(u(b.x0), u(b.y0), u(b.x1), u(b.y1))))
    row = [b for b in _shapes("pin:F", "Metal1")][0]
    x, y = row.cx, row.y1 - 0.15

    def fn(ly, top, u):
        v = K.V1_a / 2
        _add(ly, top, K.Via1_drawing, db.Box(u(x - v), u(y - v), u(x + v), u(y + v)))
        _add(ly, top, K.Metal2_drawing, db.Box(u(0.30), u(y - 0.15), u(x + 0.15), u(y + 0.15)))
    return _edit(src, dst, fn)


def extra_gb_turn(src, dst):
    """gB's line down from PB widened 0.02 um on its right: kit-legal, but gB is no longer
    gF's image (FFB.c; gB has no label, so FFB.b cannot see it)."""
    line = max((b for b in _shapes("wire:GB", "Metal1") if b.x1 < _width() / 2),
               key=lambda b: b.y1 - b.y0)
    return _edit(src, dst, lambda ly, top, u: _add(
        ly, top, K.Metal1_drawing, db.Box(u(line.x1 - 0.05), u(line.y0), u(line.x1 + 0.02), u(line.y1))))


def lvs_q1_gate(src, dst):
    """The gate contact of Q1 cut (on FB's jog, where FB's GatPoly strip to Q1 starts)."""
    return _drop_contact(src, dst, "gcont:Q2:rot")


def lvs_clamp_gate(src, dst):
    """The gate contact of the clamp CB cut: CB's gate (gB) floats."""
    return _drop_contact(src, dst, "gcont:CB")


def lvs_clamp_bulk(src, dst):
    """PB's well tied to the stage's own clock instead of VDD: the ring's contacts under the
    VDD rail removed, one contact put under PB's gate link (PC) on the ring's side."""
    left = _width() / 2                        # PB's ring is the left one (PF's is its turn)
    under_rail = [c for c in _shapes("ring:vdd", "Cont") if c.x1 < left]
    sides = [b for b in _shapes("ring:vdd", "Activ") if b.y1 - b.y0 > b.x1 - b.x0 and b.x1 < left]
    side = max(sides, key=lambda b: b.x0)      # its right side, under the link
    link = _shapes("link:PB", "Metal1")[0]

    def fn(ly, top, u):
        for c in under_rail:
            _remove_inside(ly, top, K.Cont_drawing, db.Box(u(c.x0), u(c.y0), u(c.x1), u(c.y1)))
        h = K.Cnt_a / 2
        _add(ly, top, K.Cont_drawing, db.Box(u(side.cx - h), u(link.cy - h), u(side.cx + h), u(link.cy + h)))
    return _edit(src, dst, fn)


def lef_pin_moved(src, dst):
    """The first input pin's (A's) rectangle moved 2 um right, off its shape."""
    a = library.form(_FORM)[0].inputs[0][0]
    text = pathlib.Path(src).read_text()
    m = re.search(rf"(PIN {a}\n.*?RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text, re.S)
    if not m:
        raise RuntimeError(f"fault: no PIN {a} RECT in {src}")
    x0, y0, x1, y1 = (float(m.group(i)) for i in range(2, 6))
    moved = f"{m.group(1)}{x0 + 2:.3f} {y0:.3f} {x1 + 2:.3f} {y1:.3f}"
    pathlib.Path(dst).write_text(text[:m.start()] + moved + text[m.end():])
    return dst


def _lib_tables(text, kind):
    """(start, end) of the values ( ... ) text of every `kind` table."""
    return [(m.start(2), m.end(2)) for m in
            re.finditer(r"(\b%s\s*\([^)]*\)\s*\{.*?values\s*\()(.*?)\);" % kind, text, flags=re.S)]


def _cell_span(text, form, src):
    """(start, end) of the `cell (form) { ... }` group in a Liberty text."""
    m = re.search(r"^\s*cell \(%s\) \{" % re.escape(form), text, re.M)
    if not m:
        raise RuntimeError(f"fault: {src} has no cell ({form})")
    depth, i = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        if depth == 0:
            return m.start(), i + 1
        i += 1


def _lib_edit(src, dst, fn):
    """fn edits the text of the planting form's cell group only."""
    text = pathlib.Path(src).read_text()
    a, b = _cell_span(text, _FORM, src)
    out = text[:a] + fn(text[a:b]) + text[b:]
    if out == text:
        raise RuntimeError(f"fault: nothing changed in {src} (cell {_FORM})")
    pathlib.Path(dst).write_text(out)
    return dst


def lib_delay_doubled(src, dst):
    """Every cell_rise value of the cell doubled (a factor of 2)."""
    def fn(text):
        for a, b in reversed(_lib_tables(text, "cell_rise")):
            nums = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: f"{float(n.group(0)) * 2:.5f}", text[a:b])
            text = text[:a] + nums + text[b:]
        return text
    return _lib_edit(src, dst, fn)


def lib_rise_fall_swapped(src, dst):
    """cell_rise and cell_fall tables swapped (rise and fall exchanged)."""
    def fn(text):
        r, f = _lib_tables(text, "cell_rise"), _lib_tables(text, "cell_fall")
        if len(r) != len(f) or not r:
            raise RuntimeError(f"fault: {len(r)} cell_rise vs {len(f)} cell_fall tables in {src} ({_FORM})")
        spans = sorted([(a, b, text[c:d]) for (a, b), (c, d) in zip(r, f)]
                       + [(c, d, text[a:b]) for (a, b), (c, d) in zip(r, f)], reverse=True)
        for a, b, new in spans:
            text = text[:a] + new + text[b:]
        return text
    return _lib_edit(src, dst, fn)


def lib_hold_sense(src, dst):
    """The hold check related to the own clock's rising edge (hold_rising) instead of its
    falling edge (the wrong timing sense)."""
    return _lib_edit(src, dst, lambda t: t.replace("timing_type : hold_falling;", "timing_type : hold_rising;"))


def lib_cap_min_for_max(src, dst):
    """The own clock pin's capacitance and rise_capacitance given as the smallest of the
    table (its range's minimum) instead of the largest (a min given for a max)."""
    def fn(text):
        def one(m):
            lo = m.group("lo")
            body = re.sub(r"(\n\s*capacitance : )[\d.]+;", lambda x: f"{x.group(1)}{lo};", m.group(0), count=1)
            return re.sub(r"(rise_capacitance : )[\d.]+;", lambda x: f"{x.group(1)}{lo};", body, count=1)
        return re.sub(r"pin \(PCB?\) \{[^{}]*?rise_capacitance_range \((?P<lo>[\d.]+),[^{}]*?"
                      r"(?=internal_power)", one, text, flags=re.S)
    return _lib_edit(src, dst, fn)


# name -> (function, catcher, input kind)
FAULTS = {
    "drc_spacing": (drc_spacing, "drc", "gds"),
    "lvs_only_contact": (lvs_only_contact, "lvs", "gds"),
    "lvs_swap_a_ab": (lvs_swap_a_ab, "lvs", "gds"),
    "lvs_inner_cut": (lvs_inner_cut, "lvs", "gds"),
    "lvs_swap_a_s": (lvs_swap_a_s, "lvs", "gds"),
    "lvs_zb_cut": (lvs_zb_cut, "lvs", "gds"),
    "lvs_pc_vdd": (lvs_pc_vdd, "lvs", "gds"),
    "extra_ffb": (extra_ffb, "extra", "gds"),
    "extra_gb_turn": (extra_gb_turn, "extra", "gds"),
    "lvs_q1_gate": (lvs_q1_gate, "lvs", "gds"),
    "lvs_clamp_gate": (lvs_clamp_gate, "lvs", "gds"),
    "lvs_clamp_bulk": (lvs_clamp_bulk, "lvs", "gds"),
    "lef_pin_moved": (lef_pin_moved, "lef", "lef"),
    "lib_delay_doubled": (lib_delay_doubled, "libcheck", "lib"),
    "lib_rise_fall_swapped": (lib_rise_fall_swapped, "libcheck", "lib"),
    "lib_hold_sense": (lib_hold_sense, "libcheck", "lib"),
    "lib_cap_min_for_max": (lib_cap_min_for_max, "libcheck", "lib"),
}

# the drawing tags (and the geometry() keys) a layout fault finds its shapes by; a cell whose
# drawing lacks one is not a place for that fault
NEEDS = {
    "drc_spacing": ["via:spine:N1"],
    "lvs_only_contact": ["gcont:N1"],
    "lvs_inner_cut": ["wire:F:col"],
    "lvs_zb_cut": ["wire:ZB"],
    "extra_ffb": ["pin:F"],
    "extra_gb_turn": ["wire:GB"],
    "lvs_q1_gate": ["gcont:Q2:rot"],
    "lvs_clamp_gate": ["gcont:CB"],
    "lvs_clamp_bulk": ["ring:vdd", "link:PB"],
}
GEOMETRY_NEEDS = {"lvs_inner_cut": ["ring_top", "well_y0"]}
# the libcheck that must catch a Liberty fault: its set (quick: the first arc point, the
# fastest window, max_cap, min_period, leakage; a min given for a max needs the full set's
# capacitance check) and the one kind of check that sees the damage
LIB_CHECK = {"lib_delay_doubled": ("quick", "arcs"), "lib_rise_fall_swapped": ("quick", "arcs"),
             "lib_hold_sense": ("quick", "window"), "lib_cap_min_for_max": ("full", "arcs")}
PAIRS_NEEDED = {"lvs_swap_a_s": 2}          # input pairs a cell must have


def applies(name, form) -> bool:
    """Every fault is planted in one phase form a cell, its first (the Liberty faults in
    that form's cell group); a layout fault only where the drawing has its tags."""
    cell, _ = library.form(form)
    if form != cell.forms[0]:
        return False
    if len(cell.inputs) < PAIRS_NEEDED.get(name, 1):
        return False
    if FAULTS[name][2] == "lib":
        return True
    tags = {s.tag for s in drawing(form).shapes}
    if not all(any(t.startswith(n) for t in tags) for n in NEEDS.get(name, [])):
        return False
    if name in GEOMETRY_NEEDS:
        g = library.form(form)[0].generator()
        if not hasattr(g, "geometry") or not all(k in g.geometry() for k in GEOMETRY_NEEDS[name]):
            return False
    return True


def cases() -> list:
    """[(fault, phase form)] for every registered cell a fault applies to."""
    return [(n, f) for n in FAULTS for f in library.forms() if applies(n, f)]


def plant(name, form, src, dst):
    """Damage a copy of src (an output of `form`) into dst; returns dst."""
    global _FORM
    fn = FAULTS[name][0]
    _FORM = form
    try:
        return fn(src, dst)
    finally:
        _FORM = None


if __name__ == "__main__":
    for name, (fn, catcher, kind) in FAULTS.items():
        where = ", ".join(f for n, f in cases() if n == name) or "NOWHERE"
        print(f"{name:22s} {catcher:8s} {fn.__doc__.strip().splitlines()[0]}  [{where}]")
    sys.exit(0)
