"""Layout facts a library user relies on: LEF from the generator, slice numbers, symmetry."""
import pathlib
import re

from acorn import lef, rules_kit as K, slice as S
from acorn.library import generator

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUF = generator("pal_buf")


def test_committed_lef_equals_the_generator(build):
    for phase in BUF.PHASES:
        name = f"pal_buf_{phase}"
        assert (build / "lef" / f"{name}.lef").read_bytes() == (ROOT / "cells/pal_buf" / f"{name}.lef").read_bytes()


def test_slice_shares_rows_with_the_kit():
    assert S.HEIGHT == round(2 * K.ROW_h, 3)
    assert abs(BUF.WIDTH / S.SITE - round(BUF.WIDTH / S.SITE)) < 1e-9
    text = (ROOT / "cells/pal_buf/pal_buf_p0.lef").read_text()
    assert "SYMMETRY Y ;" in text and "SYMMETRY X" not in text


def test_readme_quotes_the_slice_numbers():
    readme = (ROOT / "README.md").read_text()
    for label, value in [("slice height", S.HEIGHT), ("cell pitch", S.SITE), ("guard ring width", S.GUARD_W),
                         ("guard ring minimum", S.GUARD_W_MIN), ("F/FB edge clearance", S.FFB_EDGE),
                         ("PC strap centre", S.STRAP_Y["PC"]), ("PCB strap centre", S.STRAP_Y["PCB"]),
                         ("strap width", S.STRAP_W), ("pal_buf width", BUF.WIDTH)]:
        m = re.search(rf"\|\s*{re.escape(label)}\s*\|\s*([\d.]+) um", readme)
        assert m, f"README lacks the row '{label}'"
        assert abs(float(m.group(1)) - value) < 1e-9, f"README {label} {m.group(1)} != {value}"


def test_cdl_device_sizes_are_the_slice_s():
    cdl = (ROOT / "cells/pal_buf/pal_buf.cdl").read_text()
    assert f"sg13_lv_nmos W={S.WN:g}u L={S.L:g}u" in cdl
    assert f"sg13_lv_pmos W={S.WP:g}u L={S.L:g}u" in cdl
    assert f"sg13_lv_pmos W={S.WP:g}u L={S.L_CLAMP_P:g}u" in cdl
    sizes = re.findall(r"W=([\d.]+)u L=([\d.]+)u", cdl)
    assert len(sizes) == 24 and {w for w, _ in sizes} == {f"{S.WN:g}"}, sizes


def test_straps_keep_out_of_the_power_grid_stacks():
    d = BUF.draw("p0")
    mid = S.MID_Y
    for s in d.shapes:
        b = s.box
        if s.layer == "Metal2":
            assert b.y1 <= mid - S.PDN_KEEP_M2 + 1e-9 or b.y0 >= mid + S.PDN_KEEP_M2 - 1e-9, (s.tag, b)
            assert b.y0 >= S.PDN_KEEP_M2 - 1e-9 and b.y1 <= S.HEIGHT - S.PDN_KEEP_M2 + 1e-9, (s.tag, b)
        if s.layer == "Metal3":
            assert b.y1 <= mid - S.PDN_KEEP_M3 + 1e-9 or b.y0 >= mid + S.PDN_KEEP_M3 - 1e-9, (s.tag, b)
