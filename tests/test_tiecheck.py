"""The clamp-gate PMOS tie check (signoff/sim/tiecheck.py): its netlist rewrite, its two
gates just past their limits, and its verdict in the build."""
import json
import pathlib

import pytest

from signoff.sim import tiecheck

CASES = pathlib.Path(__file__).parent / "cases"


def _row(dm=0.0, er=1.0):
    return {"id": "p", "vdd_margin_mv": 300.0 + dm, "other_margin_mv": 300.0,
            "vdd_energy_fj": 2.0 * er, "other_energy_fj": 2.0}


def test_other_clock_copy_moves_only_the_clamp_pmos(tmp_path):
    dst = tmp_path / "o.spice"
    assert tiecheck.other_clock_copy(CASES / "clamp_cell.spice", dst) == 2
    lines = dst.read_text().splitlines()
    assert "X3 A PC gb PCB sg13_lv_pmos" in lines[2] and "X4 PC FB F PC " in lines[3]
    assert "X3 A PCB gb PC sg13_lv_pmos" in lines[6]


def test_netlist_without_a_clamp_pmos_is_named(tmp_path):
    src = tmp_path / "none.spice"
    src.write_text(".subckt x A B\nX1 A B A B sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(SystemExit, match="none.spice"):
        tiecheck.other_clock_copy(src, tmp_path / "o.spice")


@pytest.mark.parametrize("dm,er,ok", [
    (-tiecheck.MARGIN_TOL_MV + 0.1, 1.0, True), (-tiecheck.MARGIN_TOL_MV - 0.1, 1.0, False),
    (0.0, 1 + tiecheck.ENERGY_TOL - 0.001, True), (0.0, 1 + tiecheck.ENERGY_TOL + 0.001, False),
    (50.0, 0.5, True)])
def test_judge_limits(dm, er, ok):
    assert (tiecheck.judge([_row(dm, er)]) == []) is ok


def test_judge_flags_a_failed_run():
    r = _row()
    r["other_margin_mv"] = None
    assert tiecheck.judge([r])


def test_build_shows_the_vdd_tie_as_good(build):
    res = json.loads((build / "sim" / "tiecheck.json").read_text())
    assert res["pass"] and not res["problems"]
    ids = {r["id"] for r in res["rows"]}
    assert len(ids) == 4 and {"ff_125C_0.3MHz_11101000", "ss_-40C_100MHz_11101000"} <= ids
