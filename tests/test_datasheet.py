"""The datasheet is rendered from this build: every placeholder filled, the grid's figures
those of build/sim/grid.json, and bad input named."""
import json
import re

import pytest

from signoff import datasheet


def test_datasheet_is_complete_and_quotes_the_grid(build):
    text = (build / "datasheet" / "pal_buf.md").read_text()
    assert "{{" not in text and "}}" not in text
    g = json.loads((build / "sim" / "grid.json").read_text())
    gated = [r for r in g["points"] if r["kind"] in ("gate", "mismatch")]
    worst = min(gated, key=lambda r: r["margin_mv"])
    m = re.search(r"\*\*(\d+) of (\d+)\*\* gated points", text)
    assert m and int(m.group(1)) == sum(r["pass"] for r in gated) and int(m.group(2)) == len(gated)
    assert f"**{worst['margin_mv']:.0f} mV** ({worst['id']})" in text
    assert f"**{g['fmax_mhz']:g} MHz**" in text


def test_a_bad_grid_file_is_named(tmp_path):
    bad = tmp_path / "grid.json"
    bad.write_text(json.dumps({"points": []}))
    with pytest.raises(datasheet.DatasheetError, match="grid.json"):
        datasheet.grid_values(bad)
    with pytest.raises(datasheet.DatasheetError, match="nothere.json"):
        datasheet.grid_values(tmp_path / "nothere.json")
