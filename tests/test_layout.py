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
