"""Layout facts a library user relies on, for every registered cell: LEF from the generator,
slice numbers, symmetry, device sizes, the power grid's keep-outs."""
import pathlib
import re

import pytest

from acorn import library, rules_kit as K, slice as S

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = library.all_cells()
IDS = [c.name for c in CELLS]


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_committed_lef_equals_the_generator(build, cell):
    for form in cell.forms:
        assert (build / "lef" / f"{form}.lef").read_bytes() == cell.lef(form).read_bytes(), form


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_slice_shares_rows_with_the_kit(cell):
    assert S.HEIGHT == round(2 * K.ROW_h, 3)
    gen = cell.generator()
    assert abs(gen.WIDTH / S.SITE - round(gen.WIDTH / S.SITE)) < 1e-9
    for form in cell.forms:
        text = cell.lef(form).read_text()
        assert "SYMMETRY Y ;" in text and "SYMMETRY X" not in text
        assert cell.lef_size(form) == (round(gen.WIDTH, 3), S.HEIGHT)


def test_readme_quotes_the_slice_numbers():
    readme = (ROOT / "README.md").read_text()
    rows = [("slice height", S.HEIGHT), ("cell pitch", S.SITE), ("guard ring width", S.GUARD_W),
            ("guard ring minimum", S.GUARD_W_MIN), ("F/FB edge clearance", S.FFB_EDGE),
            ("PC strap centre", S.STRAP_Y["PC"]), ("PCB strap centre", S.STRAP_Y["PCB"]),
            ("strap width", S.STRAP_W)]
    rows += [(f"{c.name} width", c.generator().WIDTH) for c in CELLS]
    for label, value in rows:
        m = re.search(rf"\|\s*{re.escape(label)}\s*\|\s*([\d.]+) um", readme)
        assert m, f"README lacks the row '{label}'"
        assert abs(float(m.group(1)) - value) < 1e-9, f"README {label} {m.group(1)} != {value}"


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_cdl_device_sizes_are_the_slice_s(cell):
    """Every device minimum width; lengths the slice's minimum or its long clamp PMOS."""
    cdl = cell.cdl.read_text()
    devices = re.findall(r"^M\S+ .* (sg13_lv_[np]mos) W=([\d.]+)u L=([\d.]+)u", cdl, re.M)
    assert devices, f"{cell.cdl}: no devices"
    assert {w for _, w, _ in devices} == {f"{S.WN:g}"}, devices
    assert {(t, float(l)) for t, _, l in devices} <= {("sg13_lv_nmos", S.L), ("sg13_lv_pmos", S.L),
                                                      ("sg13_lv_pmos", S.L_CLAMP_P)}, devices
    subckts = re.findall(r"^\.SUBCKT (\S+) (.*)$", cdl, re.M | re.I)
    assert sorted(n for n, _ in subckts) == sorted(cell.forms)
    for _, ports in subckts:
        assert ports.split() == list(cell.ports)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_straps_keep_out_of_the_power_grid_stacks(cell):
    mid = S.MID_Y
    for phase in cell.phases:
        for s in cell.generator().draw(phase).shapes:
            b = s.box
            if s.layer == "Metal2":
                assert b.y1 <= mid - S.PDN_KEEP_M2 + 1e-9 or b.y0 >= mid + S.PDN_KEEP_M2 - 1e-9, (s.tag, b)
                assert b.y0 >= S.PDN_KEEP_M2 - 1e-9 and b.y1 <= S.HEIGHT - S.PDN_KEEP_M2 + 1e-9, (s.tag, b)
            if s.layer == "Metal3":
                assert b.y1 <= mid - S.PDN_KEEP_M3 + 1e-9 or b.y0 >= mid + S.PDN_KEEP_M3 - 1e-9, (s.tag, b)


@pytest.mark.parametrize("cell", CELLS, ids=IDS)
def test_lef_pin_that_is_not_a_port_is_an_error(cell):
    from acorn import lef
    from acorn.draw import Box, Drawing
    d = Drawing()
    d.pin("Metal1", Box(0, 0, 1, 1), "X")
    form = cell.forms[0]
    with pytest.raises(library.CellError, match=rf"{form}: pin\(s\) X drawn but not port\(s\) of {cell.name}"):
        lef.write(d, form, 1.0, 1.0)


def test_lef_direction_and_use_come_from_the_description():
    for form in library.forms():
        cell, _ = library.form(form)
        text = cell.lef(form).read_text()
        for pin in cell.ports:
            block = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
            assert f"DIRECTION {cell.direction(pin)} ;" in block
            assert (f"USE {cell.use(pin)} ;" in block) == (cell.use(pin) is not None)


def test_renaming_check_catches_a_wrong_renaming(build):
    import klayout.db as db
    from signoff import extra
    form = library.forms()[0]
    cell, _ = library.form(form)
    ly = db.Layout()
    ly.read(str(build / "gds" / f"{form}.gds"))
    top = ly.cell(form)
    (a, ab), (f, fb) = cell.inputs[0], cell.outputs[0]
    pins = [a, ab, f, fb]
    good = {a: ab, ab: a, f: fb, fb: f}
    assert extra.renamed(ly, top, good, pins) == []
    assert any("not an involution" in x for x in extra.renamed(ly, top, {a: ab}, pins))
    assert any(x.startswith(f"FFB.c: {a} turned") for x in extra.renamed(ly, top, {a: f, f: a}, pins))
