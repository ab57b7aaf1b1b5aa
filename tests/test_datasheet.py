"""The chain cell's datasheet (acorn/designs.py CHAIN_CELL) is rendered from this build:
every placeholder filled, the grid's figures those of build/sim/grid.json, a row per Liberty
corner in both tables with the chain's energy beside the Liberty's, and bad input named."""
import json
import pathlib
import re

import pytest

from acorn import designs
from signoff import datasheet, figures
from signoff.sim import corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = designs.CHAIN_CELL          # the cell the grid and the chain runs sign off


def test_datasheet_is_complete_and_quotes_the_grid(build):
    text = (build / "datasheet" / f"{CELL}.md").read_text()
    assert "{{" not in text and "}}" not in text
    g = json.loads((build / "sim" / "grid.json").read_text())
    gated = [r for r in g["points"] if r["kind"] in ("gate", "mismatch")]
    worst = min(gated, key=lambda r: r["margin_mv"])
    m = re.search(r"\*\*(\d+) of (\d+)\*\* gated points", text)
    assert m and int(m.group(1)) == sum(r["pass"] for r in gated) and int(m.group(2)) == len(gated)
    assert f"**{worst['margin_mv']:.0f} mV** ({worst['id']})" in text
    assert f"**{g['fmax_mhz']:g} MHz**" in text


@pytest.mark.parametrize("corner", list(corners.LIB_CORNERS))
def test_datasheet_has_every_liberty_corner(build, corner):
    text = (build / "datasheet" / f"{CELL}.md").read_text()
    rows = [ln for ln in text.splitlines() if ln.startswith(f"| `{corner}` |")]
    assert len(rows) == 2, f"{corner}: {len(rows)} table rows, expected 2 (Liberty, chain)"
    j = json.loads((build / "sim" / f"chain_{corner}.json").read_text())
    lr = figures.liberty_row(ROOT / "liberty" / f"acorn_pal_{corner}.lib", corner, j["freq_hz"])
    lib, chain = (rows[0], rows[1]) if "stages" not in rows[0] else (rows[1], rows[0])
    assert f"| {lr['cell_rise']:.3f} |" in lib and f"| {lr['min_period_ns']:.2f} |" in lib
    assert chain.endswith(f"| {j['energy_fj_per_stage_cycle']:.2f} | {lr['energy_fj']:.2f} |")


def test_a_bad_grid_file_is_named(tmp_path):
    bad = tmp_path / "grid.json"
    bad.write_text(json.dumps({"points": []}))
    with pytest.raises(datasheet.DatasheetError, match="grid.json"):
        datasheet.grid_values(bad)
    with pytest.raises(datasheet.DatasheetError, match="nothere.json"):
        datasheet.grid_values(tmp_path / "nothere.json")


def _chain(path, corner, **kw):
    lc = corners.LIB_CORNERS[corner]
    r = {"pass": True, "bits": {"0": "1110"}, "expected": {"0": "1110"}, "worst_margin_peak_v": 1.0,
         "worst_margin_half_v": 0.5, "worst_margin_v": 0.5, "energy_fj_per_stage_cycle": 2.0,
         "freq_hz": 1e7, "corner": lc.process, "temp_c": lc.temp_c, "stages": 1, "pattern": "1110"}
    r.update(kw)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(r))


def _run(tmp_path, capsys, *extra):
    out = tmp_path / "ds" / f"{CELL}.md"
    rc = datasheet.main(["--cell", CELL, "--out", str(out), "--build", str(tmp_path / "b"), *extra])
    return rc, capsys.readouterr().err, out


def test_a_missing_chain_run_is_named_and_nothing_written(tmp_path, capsys):
    rc, err, out = _run(tmp_path, capsys)
    first = next(iter(corners.LIB_CORNERS))
    assert rc == 2 and f"chain_{first}.json" in err
    assert not out.parent.exists() or not any(out.parent.iterdir())


def test_a_missing_liberty_corner_is_named(tmp_path, capsys):
    corner = "ff_1p20V_125C"
    _chain(tmp_path / "b" / "sim" / f"chain_{corner}.json", corner)
    rc, err, _ = _run(tmp_path, capsys, "--corner", corner, "--lib-dir", str(tmp_path / "lib"))
    assert rc == 2 and f"acorn_pal_{corner}.lib" in err


def test_a_chain_run_of_another_corner_is_refused(tmp_path, capsys):
    corner = "ss_1p20V_m40C"
    _chain(tmp_path / "b" / "sim" / f"chain_{corner}.json", corner, temp_c=27.0)
    rc, err, _ = _run(tmp_path, capsys, "--corner", corner)
    assert rc == 2 and f"chain_{corner}.json: a run at ss 27 C, not Liberty corner {corner}" in err


def test_chain_runs_at_different_frequencies_are_refused(tmp_path, capsys):
    a, b = "tt_1p20V_27C", "ss_1p20V_m40C"
    _chain(tmp_path / "b" / "sim" / f"chain_{a}.json", a)
    _chain(tmp_path / "b" / "sim" / f"chain_{b}.json", b, freq_hz=2e7)
    rc, err, _ = _run(tmp_path, capsys, "--corner", a, "--corner", b)
    assert rc == 2 and "different frequencies" in err
