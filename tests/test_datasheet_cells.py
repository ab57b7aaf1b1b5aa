"""The datasheet for any registered cell (signoff/datasheet.py with signoff/dsinputs.py):
pal_mux2 today is refused with one message naming every missing input of its own (LEF,
its cells in each Liberty file, its design's runs) and nothing written; with those inputs
present (the made-up Liberty tests/cases/acorn_pal_mux2_made_up_tt.lib, a stand-in run,
LEF, GDS and waveforms made here) its page renders from cells/pal_mux2/datasheet.md."""
import json
import pathlib

import numpy as np
import pytest

from acorn import library
from signoff import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_1p20V_27C"


def _main(capsys, *args):
    rc = datasheet.main(list(args))
    return rc, capsys.readouterr()


def test_an_unregistered_cell_is_named(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(library, "REGISTRY", [c for c in library.REGISTRY if c != "pal_mux2"])
    library.cell.cache_clear()            # library.cell() caches a cell once registered
    rc, io = _main(capsys, "--cell", "pal_mux2", "--out", str(tmp_path / "d" / "m.md"), "--build", str(tmp_path))
    assert rc == 2 and "pal_mux2" in io.err and "not in the registry" in io.err


def test_mux_today_names_everything_missing(tmp_path, capsys):
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    # two corners: one Liberty without the mux (its groups taken out), one absent
    from signoff import faults
    text = (ROOT / "liberty" / f"acorn_pal_{CORNER}.lib").read_text()
    for form in ("pal_mux2_p0", "pal_mux2_p1"):
        if f"cell ({form})" in text:
            a, b = faults._cell_span(text, form, "committed Liberty")
            text = text[:a] + text[b:]
    (lib_dir / f"acorn_pal_{CORNER}.lib").write_text(text)
    out = tmp_path / "d" / "pal_mux2.md"
    rc, io = _main(capsys, "--cell", "pal_mux2", "--out", str(out), "--build", str(tmp_path / "b"),
                   "--lef", str(tmp_path / "nolef" / "pal_mux2_p0.lef"),
                   "--lib-dir", str(lib_dir), "--corner", CORNER, "--corner", "ss_1p20V_m40C")
    assert rc == 2
    for want in ("pal_mux2_p0.lef: LEF not found",
                 f"acorn_pal_{CORNER}.lib: no cell pal_mux2_p0, pal_mux2_p1 (not characterized yet)",
                 "acorn_pal_ss_1p20V_m40C.lib: ss_1p20V_m40C Liberty file not found",
                 f"sim/pal_muxchain_{CORNER}.json: {CORNER} chain result JSON not found",
                 "sim/pal_muxchain_ss_1p20V_m40C.json"):
        assert want in io.err, io.err
    assert not out.parent.exists() or not any(out.parent.iterdir())


def _stand_ins(tmp_path):
    """Everything pal_mux2's page reads, at one corner."""
    import klayout.db as kdb
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    (lib_dir / f"acorn_pal_{CORNER}.lib").write_text(
        (ROOT / "tests" / "cases" / "acorn_pal_mux2_made_up_tt.lib").read_text())
    lef = tmp_path / "pal_mux2_p0.lef"
    lef.write_text("MACRO pal_mux2_p0\n  SIZE 20.16 BY 7.56 ;\nEND pal_mux2_p0\n")
    ly = kdb.Layout()
    top = ly.create_cell("pal_mux2_p0")
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 20160, 7560))
    gds = tmp_path / "pal_mux2_p0.gds"
    ly.write(str(gds))
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    T, n = 100e-9, 8
    t = np.linspace(0, n * T, n * 200 + 1)
    pc = 0.6 - 0.6 * np.cos(2 * np.pi * t / T)
    cols = {"time": t, "v(pc)": pc, "v(pcb)": 1.2 - pc}
    for inst in ("s0", "s1", "s2", "m3"):
        cols[f"v({inst}_f)"], cols[f"v({inst}_fb)"] = pc, np.zeros_like(t)
    names = list(cols)
    rows = np.column_stack([cols[k] for k in names])
    (run_folder / "waves.txt").write_text(" ".join(names) + "\n"
                                         + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")
    sim = tmp_path / "b" / "sim"
    sim.mkdir(parents=True)
    (sim / f"pal_muxchain_{CORNER}.json").write_text(json.dumps({
        "pass": True, "bits": {"F3": "0110"}, "expected": {"F3": "0110"}, "worst_margin_peak_v": 0.9,
        "worst_margin_half_v": 0.5, "worst_margin_v": 0.5, "energy_fj_per_stage_cycle": 3.0,
        "freq_hz": 1e7, "corner": "tt", "temp_c": 27.0, "stages": 8, "pattern": "11101000",
        "run_folder": str(run_folder)}))
    (sim / "grid_pal_muxchain.json").write_text(json.dumps({     # the mux's design's grid
        "points": [{"id": "tt_27C_10MHz_11101000", "kind": "gate", "pass": True, "margin_mv": 432.0}],
        "margin_bound_mv": 100.0, "fmax_mhz": 100.0,
        "mismatch": {"mc_tt": {"corner": "tt", "temp_c": 27.0, "mhz": 10.0, "passes": 3, "n": 3,
                               "min_mv": 401.0}}}))
    return lib_dir, lef, gds


def test_mux_page_renders_once_its_inputs_exist(tmp_path, capsys):
    lib_dir, lef, gds = _stand_ins(tmp_path)
    out = tmp_path / "d" / "pal_mux2.md"
    rc, io = _main(capsys, "--cell", "pal_mux2", "--out", str(out), "--build", str(tmp_path / "b"),
                   "--lib-dir", str(lib_dir), "--corner", CORNER, "--lef", str(lef), "--gds", str(gds))
    assert rc == 0, io.err
    text = out.read_text()
    assert "{{" not in text and "}}" not in text
    assert "20.160 × 7.560 µm" in text and "pal_mux2_p0 at 10 MHz" in text
    assert "**1 of 1** gated points" in text and "**432 mV**\n(tt_27C_10MHz_11101000)" in text
    assert f"| `{CORNER}` |" in text and "sg13_lv_nmos W=0.15u L=0.13u" in text
    assert "stages s0, s1, s2, m3" in text
    assert (out.parent / "pal_mux2_layout.png").stat().st_size > 0
    svg = (out.parent / "pal_mux2_waves.svg").read_text()
    assert ">m3 (p1)</text>" in svg and ">s0 (p0)</text>" in svg
