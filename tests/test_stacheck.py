"""signoff/sim/stacheck.py: its energy bounds just past their limits, and OpenSTA on the
build's block and a 2-stage chain catching damage planted in a copy of a Liberty file."""
import json
import pathlib
import re

import pytest

from signoff.sim import stacheck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_1p20V_27C"


def _judged(wired, ratio, grid=2.0):
    res = {"messages": [], "rc": 0, "violations": False, "period_ns": 100.0}
    s = {"ends": {"s1/A"}, "missing": {"max": [], "min": []}, "negative": [], "zero": [],
         "slews": [stacheck.charbench.sine_transition(1e7) * 1e9], "energy_fj": grid * ratio}
    return stacheck.judge(wired, res, s, grid)


@pytest.mark.parametrize("wired,ratio,ok", [
    (True, 1 + stacheck.BLOCK_TOL - 0.001, True), (True, 1 + stacheck.BLOCK_TOL + 0.001, False),
    (True, 1 - stacheck.BLOCK_TOL + 0.001, True), (True, 1 - stacheck.BLOCK_TOL - 0.001, False),
    (False, stacheck.TWO_LO + 0.001, True), (False, stacheck.TWO_LO - 0.001, False),
    (False, 1 + stacheck.BLOCK_TOL + 0.001, False)])
def test_energy_bounds(wired, ratio, ok):
    assert (_judged(wired, ratio) == []) is ok


def test_activity_follows_the_pattern():
    assert stacheck.activities("11101000") == {"F": 1.0, "FB": 1.0}
    assert stacheck.activities("1110") == {"F": 1.5, "FB": 0.5}


# --- OpenSTA on the build (the block run and the grid) ---------------------------------

@pytest.fixture(scope="module")
def grid(build):
    return json.loads((build / "sim" / "grid.json").read_text())


@pytest.fixture(scope="module")
def good(build, grid):
    rows, notes, probs = stacheck.check_corner(CORNER, ROOT / "liberty" / f"acorn_pal_{CORNER}.lib",
                                               build / "flow" / "pal_chain8", grid)
    assert probs == [] and notes == [], probs + notes
    return {r["netlist"]: r for r in rows}


def _lib(tmp_path, fn) -> pathlib.Path:
    src = (ROOT / "liberty" / f"acorn_pal_{CORNER}.lib").read_text()
    out = fn(src)
    assert out != src
    p = tmp_path / f"acorn_pal_{CORNER}.lib"
    p.write_text(out)
    return p


def _scale(anchor: str, k: float):
    """The first values(...) after every match of the regex anchor (a timing_type line, a
    power group's opening) scaled by k."""
    def fn(text):
        parts = re.split(f"({anchor})", text)
        for i in range(2, len(parts), 2):
            head, sep, rest = parts[i].partition("values (")
            body, close, tail = rest.partition(");")
            nums = re.sub(r"-?\d+\.\d+", lambda m: f"{float(m.group(0)) * k:.5f}", body)
            parts[i] = head + sep + nums + close + tail
        return "".join(parts)
    return fn


def _setup(k):
    return _scale(r"timing_type : setup_rising;", k)


def _hold(k):
    return _scale(r"timing_type : hold_falling;", k)


def _power(k):
    return lambda t: _scale(r"fall_power \(", k)(_scale(r"rise_power \(", k)(t))


def _check(build, grid, lib):
    return stacheck.check_corner(CORNER, lib, build / "flow" / "pal_chain8", grid)


def test_good_liberty_passes(good):
    assert good["block"]["ends"] == 14 and good["two"]["ends"] == 2
    assert good["block"]["setup"] > 0 and good["block"]["hold"] > 0


@pytest.mark.parametrize("name,fn,want", [
    ("setup x4", _setup(4.0), "negative slack"),
    ("hold positive", _hold(-1.1), "negative slack"),
    ("no hold arcs", lambda t: t.replace("timing_type : hold_falling;", "timing_type : min_pulse_width;"),
     "no stage-to-stage hold path"),
    ("no setup arcs", lambda t: t.replace("timing_type : setup_rising;", "timing_type : min_pulse_width;"),
     "no stage-to-stage setup path"),
    ("power zero", _power(0.0), "internal power zero"),
    ("unknown template", lambda t: t.replace("rise_power (pal_energy_clock)", "rise_power (pal_energy_x)"),
     "Warning"),
])
def test_damaged_liberty_fails(build, grid, good, tmp_path, name, fn, want):
    _, _, probs = _check(build, grid, _lib(tmp_path, fn))
    assert any(want in p for p in probs), probs


@pytest.mark.parametrize("side,edge,ok", [(+1, 0.99, True), (+1, 1.01, False), (-1, 1.01, True), (-1, 0.99, False)])
def test_energy_just_past_the_tolerance(build, grid, good, tmp_path, side, edge, ok):
    """Every internal_power table scaled so that the block's ratio lands 1 % inside or
    outside its bound (internal power is linear in the tables)."""
    r0 = good["block"]["energy_fj"] / good["block"]["grid_fj"]
    k = (1 + side * stacheck.BLOCK_TOL) / r0 * edge
    lib = _lib(tmp_path, _power(k))
    _, _, probs = _check(build, grid, lib)
    block = [p for p in probs if " block: " in p]
    assert (block == []) is ok, probs


def test_sdc_without_clock_transition_fails(build, grid, good, tmp_path, monkeypatch):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text(re.sub(r"^set_clock_transition.*$", "", stacheck.SDC.read_text(), flags=re.M))
    monkeypatch.setattr(stacheck, "SDC", sdc)
    _, _, probs = _check(build, grid, ROOT / "liberty" / f"acorn_pal_{CORNER}.lib")
    assert any("clock slew" in p for p in probs), probs


def test_block_without_spef_runs_unwired_and_says_so(build, grid, good, tmp_path):
    v, spef = stacheck.block_files(build / "flow" / "pal_chain8")
    dst = tmp_path / "results" / "p" / "d" / "base"
    dst.mkdir(parents=True)
    (dst / v.name).write_text(v.read_text())
    rows, notes, probs = stacheck.check_corner(CORNER, ROOT / "liberty" / f"acorn_pal_{CORNER}.lib",
                                               tmp_path, grid)
    assert any("no 6_final.spef" in n for n in notes) and probs == [], probs
    assert rows[0]["netlist"] == "block (no SPEF)" and rows[0]["wire_ff"] == 0


def test_missing_block_fails(grid, tmp_path):
    _, _, probs = stacheck.check_corner(CORNER, ROOT / "liberty" / f"acorn_pal_{CORNER}.lib", tmp_path, grid)
    assert any("no 6_final.v" in p for p in probs)


def test_cli_writes_the_report_and_fails_on_a_damaged_copy(build, good, tmp_path):
    bad = _lib(tmp_path, _setup(4.0))
    out = tmp_path / "sta.txt"
    assert stacheck.main(["--out", str(out), "--corner", CORNER, "--lib", f"{CORNER}={bad}"]) == 1
    text = out.read_text()
    assert "FAIL" in text and "negative slack" in text and "tolerance" in text
