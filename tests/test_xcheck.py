"""The grid's independent re-simulation (signoff/sim/xcheck.py): its comparison just past
each tolerance on each side, the gross errors it exists to catch, its sampling plan, bad
input that names its file, and its verdict in the build."""
import json
import pathlib

import pytest

from acorn import designs
from signoff.sim import grid, xcheck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHAIN_LAYOUT = designs.chain(grid.STAGES).name   # the extracted chain the grid runs (--chain-cell)
CHAIN8 = [a for f in (*designs.chain_forms(), CHAIN_LAYOUT)
          for a in ("--netlist", f"build/pex/{f}/{f}.pex.spice")] + ["--chain-cell", CHAIN_LAYOUT]
M, E = 200.0, 3.0          # an honest bench's figures: margin mV, energy fJ


def _grid(dm=0.0, er=1.0):
    return {"id": "p", "margin_mv": M + dm, "energy_fj": E * er}


@pytest.mark.parametrize("dm,er,ok", [
    (xcheck.XMARGIN_MV - 0.01, 1.0, True), (xcheck.XMARGIN_MV + 0.01, 1.0, False),
    (-xcheck.XMARGIN_MV + 0.01, 1.0, True), (-xcheck.XMARGIN_MV - 0.01, 1.0, False),
    (0.0, 1 + xcheck.XENERGY_REL - 1e-4, True), (0.0, 1 + xcheck.XENERGY_REL + 1e-4, False),
    (0.0, 1 - xcheck.XENERGY_REL + 1e-4, True), (0.0, 1 - xcheck.XENERGY_REL - 1e-4, False)])
def test_compare_limits_on_each_side(dm, er, ok):
    assert (xcheck.compare(_grid(dm, er), M, E) == []) is ok


@pytest.mark.parametrize("grid_margin,grid_energy,what", [
    (-M, E, "margin"),            # the winner swapped: the sign of winner-minus-loser
    (2 * M, E, "margin"), (M / 2, E, "margin"),
    (M + 300.0, E, "margin"),     # the interval's max given for its min
    (M, 2 * E, "energy"), (M, E / 2, "energy"), (M, -E, "energy")])
def test_compare_catches_gross_errors(grid_margin, grid_energy, what):
    probs = xcheck.compare({"id": "p", "margin_mv": grid_margin, "energy_fj": grid_energy}, M, E)
    assert len(probs) == 1 and what in probs[0]


def test_compare_flags_a_missing_figure():
    assert xcheck.compare({"id": "p", "margin_mv": None, "energy_fj": E}, M, E)
    assert xcheck.compare(_grid(), M, None)


def test_evaluations_match_the_grid_sampling():
    """8 stages, 13 periods, warm-up 4.5: stage 0 carries bits 4..12 at (j + 1/2) T, stage 7
    bits 1..8 at (j + 4) T (the grid's bits strings: 9 and 8 long)."""
    T = 1e-7
    ev = xcheck.evaluations(8, "11101000", T, grid.WARM_PERIODS, 13 * T)
    s0 = [e for e in ev if e[0] == 0]
    s7 = [e for e in ev if e[0] == 7]
    assert [e[1] for e in s0] == list(range(4, 13)) and [e[1] for e in s7] == list(range(1, 9))
    assert s0[0][2] == pytest.approx(4.5 * T) and s7[0][2] == pytest.approx(5 * T)
    assert "".join(e[3] for e in s0) == "100011101"          # grid.json bits of stage 0


def test_bad_input_names_the_file(tmp_path, capsys):
    missing = tmp_path / "nogrid.json"
    assert xcheck.main(["--grid", str(missing), "--points", "x", *CHAIN8]) == 2
    assert "nogrid.json" in capsys.readouterr().err
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    assert xcheck.main(["--grid", str(bad), "--points", "x", *CHAIN8]) == 2
    assert "bad.json" in capsys.readouterr().err
    one = tmp_path / "one.json"
    one.write_text(json.dumps({"points": [{"id": "a"}], "chain_cell": CHAIN_LAYOUT}))
    assert xcheck.main(["--grid", str(one), "--points", "b", *CHAIN8]) == 2
    err = capsys.readouterr().err
    assert "one.json" in err and "no point(s) b" in err
    rows = {"points": [{"id": "a"}], "chain_cell": CHAIN_LAYOUT, "stages": grid.STAGES,
            "steps_per_period": 100, "warm_periods": grid.WARM_PERIODS,
            "sampled_periods": grid.SAMPLED_PERIODS, "terminating_stages": 2}
    one.write_text(json.dumps(rows))
    assert xcheck.main(["--grid", str(one), "--points", "a", *CHAIN8]) == 2
    assert "one.json" in (err := capsys.readouterr().err) and "steps_per_period" in err
    rows["steps_per_period"] = grid.STEPS_PER_PERIOD
    one.write_text(json.dumps(rows))
    nonet = tmp_path / "nonet.spice"
    assert xcheck.main(["--grid", str(one), "--points", "a", "--netlist", str(nonet),
                        "--chain-cell", CHAIN_LAYOUT]) == 2
    assert "nonet.spice" in capsys.readouterr().err


def test_build_grid_agrees_with_the_independent_bench(build):
    res = json.loads((build / "sim" / "xcheck.json").read_text())
    assert res["pass"] and not res["problems"]
    assert res["xmargin_mv"] == xcheck.XMARGIN_MV and res["xenergy_rel"] == xcheck.XENERGY_REL
    ids = {r["id"] for r in res["points"]}
    assert ids == {"tt_27C_10MHz_11101000", "ss_-40C_100MHz_11101000", "ff_125C_0.3MHz_11101000"}
    for r in res["points"]:
        assert not r.get("error") and r["evaluations"] == 68, r
        assert abs(r["margin_diff_mv"]) <= xcheck.XMARGIN_MV
        assert abs(r["energy_diff_rel"]) <= xcheck.XENERGY_REL
