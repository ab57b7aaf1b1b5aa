"""The chain layout's per-rail contract (every cell generator's pin_points() and
JUMPER_TRACKS, cells/pal_chain/pal_chain.py design_jumpers) and the design layout's
refusals. Pure geometry on the generators' drawings: no build needed."""
import klayout.db as db
import pytest

from acorn import designs, library, rules_kit as K, slice as S
from acorn.draw import LAYERS, Box, Drawing

CHAIN = library.generator("pal_chain")
FORMS = library.cells()                      # [(generator, phase form, phase)]
BUF_FORMS = designs.chain_forms()            # the chain cell's (p0, p1) forms
MUX_CELL = next(s.form[0] for s in designs.mux_chain().stages if s.form[0].name != designs.CHAIN_CELL)
MUX_FORM = {MUX_CELL.phase(f): f for f in MUX_CELL.forms}     # {"p0": form, "p1": form}
DBU = 0.001
RULES = {"Metal1": K.M1_b, "Metal2": K.Mn_b, "Metal3": K.Mn_b}


def _region(d, layer, pred=lambda s: True):
    r = db.Region()
    for s in d.shapes:
        if s.layer == layer and pred(s):
            b = s.box
            r.insert(db.Box(round(b.x0 / DBU), round(b.y0 / DBU), round(b.x1 / DBU), round(b.y1 / DBU)))
    return r.merged()


def _track(pt, k):
    """Jumper track k (0 lower, 1 upper) in the half of the slice the point lies in."""
    t = CHAIN.tracks()[k]
    return t if pt[1] < S.MID_Y else S.snap(S.HEIGHT - t)


def _stub(cell, pin, pt, k):
    """The contract's stub at pt on track k, drawn as design_jumpers draws it."""
    own = [s.box for s in cell.shapes if s.layer == "Metal2" and s.net == pin]
    d = Drawing()
    CHAIN._design_stack(d, 0.0, pt, _track(pt, k), pin, own)
    return d


def stub_problems(cell, stub):
    """What a stub (a Drawing, every shape on one net) does wrong against a cell's drawing:
    a touch of another net's metal or via on the same layer (a short), a metal spacing
    below the kit's rule (M1.b, Mn.b) in the merged result, a Metal2 polygon under Mn.d."""
    net = stub.shapes[0].net
    out = []
    for layer in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        mine = _region(stub, layer)
        other = _region(cell, layer, lambda s: s.net != net)
        if mine.is_empty():
            continue
        if not mine.interacting(other).is_empty():
            out.append(f"{layer}: touches another net")
        if layer in RULES:
            both = (_region(cell, layer) + mine).merged()
            n = both.space_check(round(RULES[layer] / DBU)).count()
            if n:
                out.append(f"{layer}: {n} spacing violation(s) below {RULES[layer]}")
            if layer == "Metal2":
                small = [p for p in both.each() if p.area() * DBU * DBU < K.Mn_d - 1e-9]
                if small:
                    out.append(f"Metal2: {len(small)} polygon(s) under Mn.d")
    return out


def _contract(gen):
    g = library.generator(gen)
    return g.pin_points(), getattr(g, "JUMPER_TRACKS", {})


@pytest.mark.parametrize("gen,form,phase", FORMS)
def test_pin_points_cover_the_jumper_rails(gen, form, phase):
    cell = library.cell(gen)
    pts, reach = _contract(gen)
    need = set(cell.outputs[0]) | set(cell.inputs[0])
    assert need <= set(pts), f"{gen}: pin_points lacks {sorted(need - set(pts))}"
    assert set(reach) <= set(pts)
    for pin, ks in reach.items():
        assert ks and set(ks) <= {0, 1}, f"{gen}: JUMPER_TRACKS[{pin}] = {ks}"


@pytest.mark.parametrize("gen,form,phase", FORMS)
def test_pin_points_lie_on_the_pins(gen, form, phase):
    """Each point lies on the cell's Metal1 pin of that name: inside the merged Metal1 polygon
    that carries the pin's labelled box (the buffer's A point is on its A line, above the box),
    and only that net's Metal1 is there. (The Via1's own landing is the stub's.)"""
    d = library.generator(gen).draw(phase)
    for pin, (x, y) in _contract(gen)[0].items():
        assert on_pin(d, pin, x, y), f"{form}: {pin} point {(x, y)} off its Metal1 pin"


def on_pin(d, pin, x, y):
    """(x, y) on the merged Metal1 polygon carrying a Metal1 pin box of `pin`, and on no
    other net's Metal1."""
    pins = _region(d, "Metal1", lambda s: s.tag == f"pin:{pin}")
    at = db.Point(round(x / DBU), round(y / DBU))
    if not any(p.inside(at) for p in _region(d, "Metal1").interacting(pins).each()):
        return False
    return {s.net for s in d.shapes if s.layer == "Metal1"
            and s.box.x0 <= x <= s.box.x1 and s.box.y0 <= y <= s.box.y1} == {pin}


@pytest.mark.parametrize("dx,ok", [(0.0, True), (K.grid, False)])
@pytest.mark.parametrize("gen,form,phase", FORMS)
def test_on_pin_limit(gen, form, phase, dx, ok):
    """Each cell's true output point moved to its pin's right edge passes, a grid step past
    it fails; the point is not on the complement's pin."""
    f, fb = library.cell(gen).outputs[0]
    g = library.generator(gen)
    d = g.draw(phase)
    x, y = g.pin_points()[f]
    edge = max(s.box.x1 for s in d.shapes if s.layer == "Metal1" and s.tag == f"pin:{f}"
               and s.box.x0 <= x <= s.box.x1 and s.box.y0 <= y <= s.box.y1)
    assert on_pin(d, f, S.snap(edge + dx), y) == ok
    assert not on_pin(d, fb, x, y)


@pytest.mark.parametrize("gen,form,phase", FORMS)
def test_stubs_clear_the_cells_own_metal(gen, form, phase):
    d = library.generator(gen).draw(phase)
    pts, reach = _contract(gen)
    for pin, pt in pts.items():
        for k in reach.get(pin, (0, 1)):
            probs = stub_problems(d, _stub(d, pin, pt, k))
            assert not probs, f"{form}: {pin}'s stub to track {k}: {probs}"


UNDECLARED = [(gen, form, phase, pin, k) for gen, form, phase in FORMS
              for pin, ks in _contract(gen)[1].items() for k in (0, 1) if k not in ks]


@pytest.mark.parametrize("gen,form,phase,pin,k", UNDECLARED)
def test_stub_check_catches_a_stub_the_cell_does_not_declare(gen, form, phase, pin, k):
    """A stub to a track the cell's JUMPER_TRACKS leaves out is caught (the mux's F reaches
    only the upper track: B's Metal2 track passes under the F pin)."""
    g = library.generator(gen)
    d = g.draw(phase)
    assert k not in g.JUMPER_TRACKS[pin]
    assert any("Metal2" in p for p in stub_problems(d, _stub(d, pin, g.pin_points()[pin], k)))


def _out_stub(gen, phase):
    """A cell's drawing, its true output's stub to the upper track it declares, the point."""
    f = library.cell(gen).outputs[0][0]
    g = library.generator(gen)
    d = g.draw(phase)
    pt = g.pin_points()[f]
    k = max(_contract(gen)[1].get(f, (0, 1)))
    return d, _stub(d, f, pt, k), pt


@pytest.mark.parametrize("gap,ok", [(K.Mn_b, True), (S.snap(K.Mn_b - K.grid), False)])
@pytest.mark.parametrize("gen,form,phase", FORMS)
def test_stub_check_spacing_limit(gen, form, phase, gap, ok):
    """A foreign Metal2 box beside a cell's F stub: at Mn.b passes, a grid step nearer fails."""
    d, stub, pt = _out_stub(gen, phase)
    x1 = max(s.box.x1 for s in stub.shapes if s.layer == "Metal2")
    d.add("Metal2", Box(x1 + gap, pt[1], x1 + gap + 0.5, pt[1] + 0.5), "X")
    assert (not stub_problems(d, stub)) == ok


@pytest.mark.parametrize("gen,form,phase", FORMS)
def test_stub_check_catches_a_short(gen, form, phase):
    d, stub, pt = _out_stub(gen, phase)
    x1 = max(s.box.x1 for s in stub.shapes if s.layer == "Metal2")
    d.add("Metal2", Box(x1, pt[1], x1 + 0.5, pt[1] + 0.5), "X")
    assert any("touches" in p for p in stub_problems(d, stub))


# --- the design layout: what it accepts and what it refuses ---------------------------------

def _lay(design):
    gens, xs, x = [], [], 0.0
    for s in design.stages:
        g = library.generator(s.form[0].name)
        gens.append(g)
        xs.append(S.snap(x))
        x += g.WIDTH
    return CHAIN.design_jumpers(design, gens, xs)


def _stage(inst, form, ins, outs):
    """A stage of a phase form: its input pairs (cell.json order) on the net pairs `ins`, its
    output pairs on `outs`."""
    cell, _ = library.form(form)
    assert len(ins) == len(cell.inputs) and len(outs) == len(cell.outputs), form
    conn = {p: n for pairs, nets in ((cell.inputs, ins), (cell.outputs, outs))
            for pair, two in zip(pairs, nets) for p, n in zip(pair, two)}
    return designs.Stage(inst, form, tuple((p, conn[p]) for p in cell.ports if p in conn))


def _buf(i, a, ab, f=None):
    f = f or f"F{i}"
    return _stage(f"s{i}", BUF_FORMS[i % 2], [(a, ab)], [(f, "FB" + f[1:])])


def _pin(form, k=0):
    """A phase form's k-th input pin (pairs flattened, cell.json order), for the messages."""
    return library.form(form)[0].input_pins[k]


def _design(stages, inputs=(("DIN", "DINB", "p1", "1100"),)):
    return designs.Design("t", tuple(inputs), tuple(stages)).check()


def test_muxchain_jumpers_land_on_the_pin_points():
    design = designs.mux_chain()
    d, total = _lay(design)
    gens = [library.generator(s.form[0].name) for s in design.stages]
    xs = [sum(g.WIDTH for g in gens[:i]) for i in range(len(gens))]
    v1 = [s.box for s in d.shapes if s.layer == "Via1"]
    for i, s in enumerate(design.stages[1:], 1):
        cell, _ = s.form
        for pin in cell.inputs[0]:
            x, y = gens[i].pin_points()[pin]
            assert any(abs(b.cx - (xs[i] + x)) < 1e-6 and abs(b.cy - y) < 1e-6 for b in v1), \
                f"{s.inst}.{pin}: no Via1 at its pin point"
    assert abs(total - sum(g.WIDTH for g in gens)) < 1e-6
    # every stub is the contract's stub (what test_stubs_clear_the_cells_own_metal checks)
    m2 = {(round(b.x0, 4), round(b.y0, 4), round(b.x1, 4), round(b.y1, 4))
          for b in (s.box for s in d.shapes if s.layer == "Metal2")}
    for i, s in enumerate(design.stages):
        cell, phase = s.form
        drawn = gens[i].draw(phase)
        pins = list(cell.outputs[0]) + (list(cell.inputs[0]) if i else [])
        for pin in pins:
            k = i % 2 if pin in cell.outputs[0] else (i - 1) % 2
            for b in (sh.box for sh in _stub(drawn, pin, gens[i].pin_points()[pin], k).shapes
                      if sh.layer == "Metal2"):
                key = tuple(round(v, 4) for v in (xs[i] + b.x0, b.y0, xs[i] + b.x1, b.y1))
                assert key in m2, f"{s.inst}.{pin}: the design's stub is not the contract's"


def test_refuses_a_non_adjacent_driver():
    st = [_buf(0, "DIN", "DINB"), _buf(1, "F0", "FB0"), _buf(2, "F1", "FB1"), _buf(3, "F0", "FB0")]
    a = _pin(BUF_FORMS[1])
    with pytest.raises(ValueError, match=rf"s3\.{a} on F0: driven by s0, which is not the stage before"):
        _lay(_design(st))


def test_refuses_a_crossed_pair():
    st = [_buf(0, "DIN", "DINB"), _buf(1, "FB0", "F0")]
    with pytest.raises(ValueError, match=rf"s1\.{_pin(BUF_FORMS[1])} on FB0: .*complement rail"):
        _lay(_design(st))


def test_refuses_a_stage_output_on_a_later_input_pair():
    """The jumpers reach a stage's first input pair only: a mux whose B pair the stage
    before drives (A from a primary input) is refused."""
    st = [_buf(0, "DIN", "DINB"), _buf(1, "F0", "FB0"), _buf(2, "F1", "FB1"),
          _stage("m3", MUX_FORM["p1"], [("DA", "DAB"), ("F2", "FB2"), ("DS", "DSB")], [("F3", "FB3")])]
    ins = (("DIN", "DINB", "p1", "1100"), ("DA", "DAB", "p0", "10"), ("DS", "DSB", "p0", "10"))
    b = _pin(MUX_FORM["p1"], 2)                 # the second pair's true rail
    with pytest.raises(ValueError, match=rf"m3\.{b} on F2: .*not the first input pair"):
        _lay(_design(st, ins))


def test_refuses_a_mux_at_a_track_it_cannot_reach():
    """A mux p0 stage (even) would drive its F jumper on the lower track."""
    form = MUX_FORM["p0"]
    st = [_buf(0, "DIN", "DINB"), _buf(1, "F0", "FB0"),
          _stage("m2", form, [("F1", "FB1"), ("DB", "DBB"), ("DS", "DSB")], [("F2", "FB2")]),
          _buf(3, "F2", "FB2")]
    ins = (("DIN", "DINB", "p1", "1100"), ("DB", "DBB", "p1", "10"), ("DS", "DSB", "p1", "10"))
    f = MUX_CELL.outputs[0][0]
    with pytest.raises(ValueError, match=rf"m2 \({form}\) {f}'s stub does not reach jumper track 0"):
        _lay(_design(st, ins))
