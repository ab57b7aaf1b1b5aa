"""The sign-off grid (signoff.sim.grid): the build's result, every gate just past its limit
on each side (margin bound via the offset knob on short real runs, bits, counts, step-check
tolerances, goal bounds), mismatch seeds that repeat, and bad input that names its file."""
import copy
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from acorn import designs, library
from signoff import goals
from signoff.sim import bench, chain, grid, gridreport, gridtable, netlist, ngspice, sampler, stepcheck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = library.cell(designs.CHAIN_CELL)                 # the cell the chain is made of
CDL = CELL.cdl                                          # its hand CDL: short real runs
P0, P1 = designs.chain_forms()                          # the subcircuits a chain bench calls
PORTS = " ".join(CELL.ports)
IN, OUT = CELL.inputs[0][0], CELL.outputs[0][0]         # a made-up body's two nodes
BOUND_MV = sampler.MARGIN_BOUND_V * 1e3
# a short run with the grid's steps, warm-up and sampled periods on the smallest chain
SHORT = ["--stages", "4", "--steps", str(grid.STEPS_PER_PERIOD), "--warm", str(grid.WARM_PERIODS),
         "--repeats", "1", "--corner", "tt", "--freq", "10e6", "--netlist", str(CDL)]
ONE_POINT = "one  gate  tt  27  10  11101000  -\n"


def _run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=ROOT, env=env)


def _grid_cli(points, out, *extra):
    return _run("-m", "signoff.sim.grid", "--points", str(points), "--netlist", str(CDL),
                "--stages", "4", "--workers", "1", "--out", str(out), *extra)


# --- the build's grid -------------------------------------------------------------------

@pytest.fixture(scope="module")
def result(build):
    return json.loads((build / "sim" / "grid.json").read_text())


def test_grid_has_every_point_and_every_gate_meets_the_bound(result):
    assert grid.check(result, gridtable.read()) == []
    assert result["pass"] and not result["misses"]
    assert result["margin_bound_mv"] == BOUND_MV == 100 and result["margin_offset_mv"] == 0
    for r in result["points"]:
        if r["kind"] in gridtable.GATED:
            assert r["pass"] and r["bits_pass"] and r["margin_mv"] >= BOUND_MV, r


def test_grid_table_lists_the_sign_off_points():
    pts = gridtable.read()
    ids = {p.id for p in pts if p.kind == "gate"}
    for c in ("tt", "ss", "ff", "sf", "fs"):
        for t in (-40, 27, 125):
            for f in (1, 10, 100):
                assert f"{c}_{t}C_{f}MHz_11101000" in ids
            assert f"{c}_{t}C_200MHz_11101000" in {p.id for p in pts if p.kind == "measure"}
    assert {"tt_27C_50MHz_11101000", "ss_27C_50MHz_11101000", "ff_125C_0.3MHz_11101000",
            "tt_125C_0.3MHz_11101000"} <= ids
    for c in ("tt", "ss", "ff"):
        assert {f"{c}_27C_10MHz_1100", f"{c}_27C_10MHz_10"} <= ids
    assert len(ids) == 45 + 2 + 2 + 6


MISMATCH = {"mc_tt": ("tt", 27, 10, 30), "mc_ss": ("ss", 27, 10, 30), "mc_ss_cold": ("ss", -40, 100, 10)}


def test_mismatch_sets_have_the_stated_counts_and_seeds(result):
    for name, (corner, temp, mhz, n) in MISMATCH.items():
        m = result["mismatch"][name]
        assert (m["corner"], m["temp_c"], m["mhz"]) == (corner, temp, mhz)
        assert m["seeds"] == list(range(1, n + 1)) and m["n"] == n and m["passes"] == n
        assert m["min_mv"] >= BOUND_MV
    for r in result["points"]:
        if r["kind"] == "mismatch":       # each seed fixed in its own deck
            deck = (pathlib.Path(r["run_folder"]) / "bench.cir").read_text()
            assert f".lib cornerMOSlv.lib mos_{r['corner']}_mismatch" in deck
            assert f".options seed={r['seed']}\n" in deck


def test_check_catches_each_gate_just_past_its_limit(result):
    pts = gridtable.read()
    gate = next(i for i, r in enumerate(result["points"]) if r["kind"] == "gate")
    at = copy.deepcopy(result)
    at["points"][gate]["margin_mv"] = BOUND_MV              # exactly the bound: a pass
    assert grid.check(at, pts) == []
    under = copy.deepcopy(result)
    under["points"][gate]["margin_mv"] = BOUND_MV - 0.01
    assert any("miss" in p for p in grid.check(under, pts))
    bits = copy.deepcopy(result)
    bits["points"][gate]["bits_pass"] = False
    assert any("miss" in p for p in grid.check(bits, pts))
    seed = next(i for i, r in enumerate(result["points"]) if r["id"] == "mc_tt_seed30")
    short = copy.deepcopy(result)                            # 29 of 30 seeds
    del short["points"][seed]
    assert grid.check(short, pts) == ["mc_tt_seed30: missing"]
    twice = copy.deepcopy(result)
    twice["points"].append(copy.deepcopy(twice["points"][seed]))
    assert grid.check(twice, pts) == ["mc_tt_seed30: listed twice"]
    moved = copy.deepcopy(result)
    moved["points"][seed]["seed"] = 31
    assert len(grid.check(moved, pts)) == 1


def test_grid_report_is_the_builds_and_reads_the_json(build, result):
    text = gridreport.text(result)
    assert (build / "reports" / "grid.txt").read_text() == text
    assert "mc_tt        tt 27 C 10 MHz seeds 1-30: 30/30" in text
    for r in result["points"]:
        if r["kind"] != "mismatch":
            assert gridreport._row(r) + "\n" in text


def test_gridchecks_pass(build):
    for name in ("step_cold", "step_hot", "warm_cold", "warm_hot"):
        r = json.loads((build / "sim" / f"gridcheck_{name}.json").read_text())
        assert r["pass"] and r["steps"][0] == grid.STEPS_PER_PERIOD, (name, r)
        assert r["energy_rel_change"] < 0.01 and r["margin_max_change_v"] < 0.005, (name, r)


# --- the margin gate on a short real run: 99 mV fails, 101 mV passes --------------------

@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("short") / "r.json"
    p = _run("-m", "signoff.sim.chain", *SHORT, "--out", str(out))
    r = json.loads(out.read_text())
    assert r["bits_pass"], f"the short run must carry the pattern:\n{p.stdout[-2000:]}"
    return r


@pytest.mark.parametrize("target_mv, ok", [(99, False), (101, True)])
def test_margin_knob_just_past_the_bound(short_run, tmp_path, target_mv, ok):
    m = short_run["worst_margin_v"] * 1e3
    out = tmp_path / "r.json"
    p = _run("-m", "signoff.sim.chain", *SHORT, "--margin-offset-mv", f"{m - target_mv:.5f}",
             "--out", str(out))
    r = json.loads(out.read_text())
    assert abs(r["worst_margin_v"] * 1e3 - target_mv) < 0.02
    assert r["bits_pass"] and r["pass"] is ok and p.returncode == (0 if ok else 1)


@pytest.mark.parametrize("target_mv, ok", [(99, False), (101, True)])
def test_grid_exit_code_just_past_the_bound(short_run, tmp_path, target_mv, ok):
    pts = tmp_path / "points.txt"
    pts.write_text(ONE_POINT)
    out = tmp_path / "grid.json"
    m = short_run["worst_margin_v"] * 1e3          # the same spec: the same numbers
    p = _grid_cli(pts, out, "--margin-offset-mv", f"{m - target_mv:.5f}")
    r = json.loads(out.read_text())
    assert p.returncode == (0 if ok else 1), p.stderr
    assert r["pass"] is ok and abs(r["points"][0]["margin_mv"] - target_mv) < 0.02
    assert (r["misses"] == []) is ok
    assert ("tt_27C_10MHz_11101000: miss" in p.stderr) is not ok


def test_margin_gate_on_the_recorded_waveform(short_run):
    w = ngspice.read_wrdata(pathlib.Path(short_run["run_folder"]) / "waves.txt")
    args = (w, 10e6, 4, bench.PATTERN, grid.WARM_PERIODS)
    m = sampler.sample(*args)["worst_margin_v"]
    assert sampler.sample(*args, margin_offset_v=m - 0.099)["pass"] is False
    assert sampler.sample(*args, margin_offset_v=m - 0.101)["pass"] is True
    r = sampler.sample(*args)
    # the interval holds both of its ends: never above the half-rise or the peak margin
    assert r["worst_margin_v"] <= min(r["worst_margin_half_v"], r["worst_margin_peak_v"])
    flipped = sampler.sample(w, 10e6, 4, "00010111", grid.WARM_PERIODS, m - 0.101)
    assert flipped["bits_pass"] is False and flipped["pass"] is False
    # a stage must see a whole pattern: cut the run one sample short of it
    t = w["time"]
    last = t[-1] - 1.0 / 10e6
    cut = {k: v[t <= last] for k, v in w.items()}
    r_cut = sampler.sample(cut, 10e6, 4, bench.PATTERN, grid.WARM_PERIODS)
    assert any(len(b) < len(bench.PATTERN) for b in r_cut["bits"].values())
    assert r_cut["pass"] is False


# --- mismatch seeds ----------------------------------------------------------------------

def _seed_run(seed, group):
    spec = bench.ChainSpec(stages=4, steps_per_period=grid.STEPS_PER_PERIOD,
                           warm_periods=grid.WARM_PERIODS, repeats=1, seed=seed)
    r = chain.run(spec, [CDL], group=group)
    return r, ngspice.read_wrdata(pathlib.Path(r["run_folder"]) / "waves.txt")


def test_same_seed_repeats_and_two_seeds_differ():
    (a, wa), (b, wb), (c, wc), (n, wn) = ngspice.pool_map(
        _seed_args, [(1, "test_seed_a"), (1, "test_seed_b"), (2, "test_seed_a"), (None, "test_seed_a")], 2)
    deck = (pathlib.Path(a["run_folder"]) / "bench.cir").read_text()
    assert "mos_tt_mismatch" in deck and ".options seed=1\n" in deck
    assert a["run_folder"] != b["run_folder"]
    for k in wa:                                          # same seed: the same waveforms
        assert np.array_equal(wa[k], wb[k]), k
    assert a["energy_fj_per_stage_cycle"] == b["energy_fj_per_stage_cycle"]
    for other in (wc, wn):                                # another seed, or none: they differ
        d = max(float(np.max(np.abs(np.interp(wa["time"], other["time"], other[k]) - wa[k])))
                for k in ("v(s0_f)", "v(s1_fb)", "v(s3_f)"))
        assert d > 1e-4
    assert c["energy_fj_per_stage_cycle"] != a["energy_fj_per_stage_cycle"]


def _seed_args(job):
    return _seed_run(*job)


def test_seed_must_be_a_positive_whole_number():
    c = bench.corners.get("tt")
    assert ".options seed=1" in bench.header(c, "x", 1)
    for bad in (0, -3, 1.5):
        with pytest.raises(SystemExit, match="seed"):
            bench.header(c, "x", bad)


# --- run length: whole pattern repeats, two terminating stages, step-check tolerances --

def test_energy_spans_whole_pattern_repeats_and_drops_both_terminators():
    T = 1e-7
    t = np.linspace(0, 21 * T - 1e-12, 4001)        # warm 4.5 -> from 5 T; 16 T less a hair
    w = {"time": t, "v(pc)": np.ones_like(t), "v(pcb)": np.zeros_like(t),
         "i(vpc)": -np.full_like(t, 10e-15 / T), "i(vpcb)": np.zeros_like(t)}
    for j, watts in ((4, 1e-15 / T), (5, 2e-15 / T)):    # two terminating stages' meters
        w[f"i(vipc{j})"], w[f"i(vipcb{j})"] = np.full_like(t, watts), np.zeros_like(t)
    e = sampler.energy(w, 1 / T, 4, 4.5, pattern_len=8)
    assert e["energy_cycles"] == 8                   # one whole repeat, not 15 periods
    assert math.isclose(e["energy_fj_per_stage_cycle"], (10 - 1 - 2) / 4, rel_tol=1e-6)
    w2 = {k: v for k, v in w.items() if k not in ("i(vipc5)", "i(vipcb5)")}
    assert not math.isclose(sampler.energy(w2, 1 / T, 4, 4.5, 8)["energy_fj_per_stage_cycle"],
                            e["energy_fj_per_stage_cycle"])


def test_bench_has_two_terminators_and_the_options(tmp_path):
    cells = bench.Cells([CDL]).resolve()
    bench.chain(bench.ChainSpec(stages=4, repeats=1, warm_periods=4.5), cells, tmp_path)
    deck = (tmp_path / "bench.cir").read_text()
    assert bench.TERM_STAGES == 2 and "XS5 " in deck and "XS6 " not in deck
    assert ".options chgtol=1e-17 trtol=1" in deck and "set num_threads=1" in deck
    assert bench.ChainSpec(stages=8, warm_periods=4.5, repeats=1).n_periods() == 13
    assert bench.ChainSpec(stages=8, warm_periods=9.5, repeats=2).n_periods() == 26


def _res(e, m):
    return {"energy_fj_per_stage_cycle": e, "bits": {"0": "10"},
            **{k: {"0": m} for k in stepcheck.MARGINS}}


@pytest.mark.parametrize("key", stepcheck.MARGINS)
def test_stepcheck_tolerances_just_past(key):
    base = _res(1.0, 0.300)
    assert stepcheck.verdict(_res(1.0099, 0.300), base)["pass"]
    assert not stepcheck.verdict(_res(1.0101, 0.300), base)["pass"]
    ok, bad = copy.deepcopy(base), copy.deepcopy(base)
    ok[key]["0"], bad[key]["0"] = 0.3049, 0.3051
    assert stepcheck.verdict(ok, base)["pass"] and not stepcheck.verdict(bad, base)["pass"]
    flipped = copy.deepcopy(base)
    flipped["bits"]["0"] = "11"
    assert not stepcheck.verdict(flipped, base)["pass"]


# --- goals read from the grid, each bound just past ---------------------------------------

@pytest.mark.parametrize("gid, inside, outside", [
    ("energy_tt10", 1.1, 1.1001), ("energy_worst", 5.0, 5.001), ("fmax_grid", 200, 199.9),
    ("area", 24.5, 24.5001)])
def test_goal_bounds_just_past(gid, inside, outside):
    g = goals.BY_ID[gid]
    assert g.met(inside) and not g.met(outside)


def _rows(spec):
    return [{"id": f"p{i}", "mhz": f, "pass": ok, "kind": "gate"} for i, (f, ok) in enumerate(spec)]


def test_fmax_is_the_highest_frequency_with_everything_at_and_below_passing():
    assert grid.fmax_mhz(_rows([(1, True), (10, True), (200, True)])) == 200
    assert grid.fmax_mhz(_rows([(1, True), (10, True), (200, False), (200, True)])) == 10
    assert grid.fmax_mhz(_rows([(1, True), (10, False), (200, True)])) == 1
    assert grid.fmax_mhz(_rows([(0.3, False), (10, True)])) is None


def test_goals_read_the_grid_json(tmp_path):
    (tmp_path / "sim").mkdir()
    rows = [{"id": goals.TT10, "energy_fj": 0.9}]
    (tmp_path / "sim" / "grid.json").write_text(json.dumps(
        {"points": rows, "energy_worst_fj": 4.2, "fmax_mhz": 100}))
    assert goals.BY_ID["energy_tt10"].measure(tmp_path) == 0.9
    assert goals.BY_ID["energy_worst"].measure(tmp_path) == 4.2
    assert goals.BY_ID["fmax_grid"].measure(tmp_path) == 100
    assert goals.BY_ID["area"].measure(tmp_path) > 0


# --- bad input: a clear error naming the file; an earlier output stays ---------------------

BAD_TABLES = {
    "columns": "one gate tt 27 10 11101000\n",
    "kind": "one gates tt 27 10 11101000 -\n",
    "corner": "one gate tt,xx 27 10 11101000 -\n",
    "temp": "one gate tt warm 10 11101000 -\n",
    "freq": "one gate tt 27 0 11101000 -\n",
    "pattern": "one gate tt 27 10 11201000 -\n",
    "seedless mismatch": "one mismatch tt 27 10 11101000 -\n",
    "seeded gate": "one gate tt 27 10 11101000 1-3\n",
    "seed zero": "one mismatch tt 27 10 11101000 0-3\n",
    "set twice": ONE_POINT + ONE_POINT.replace("10 ", "1 ", 1),
    "point twice": ONE_POINT + ONE_POINT.replace("one", "two"),
    "empty": "# nothing\n",
}


@pytest.mark.parametrize("case", sorted(BAD_TABLES))
def test_malformed_points_table_names_the_file(tmp_path, case):
    pts = tmp_path / "bad_points.txt"
    pts.write_text(BAD_TABLES[case])
    with pytest.raises(gridtable.TableError, match="bad_points.txt"):
        gridtable.read(pts)


def test_grid_cli_on_bad_input_names_the_file_and_keeps_the_old_output(tmp_path):
    out = tmp_path / "grid.json"
    out.write_text("earlier good output\n")
    pts = tmp_path / "bad_points.txt"
    pts.write_text(BAD_TABLES["kind"])
    p = _grid_cli(pts, out)
    assert p.returncode == 2 and f"{pts}:1" in p.stderr
    good = tmp_path / "points.txt"
    good.write_text(ONE_POINT)
    for net, words in ((CASES / "no_subckt.cdl", ("no_subckt.cdl", P0)),
                       (tmp_path / "absent.cdl", ("absent.cdl", "not found"))):
        p = _run("-m", "signoff.sim.grid", "--points", str(good), "--netlist", str(net),
                 "--out", str(out))
        assert p.returncode == 2 and all(w in p.stderr for w in words), p.stderr
    p = _grid_cli(good, out, "--only", "nosuchset")
    assert p.returncode == 2 and "points.txt" in p.stderr and "nosuchset" in p.stderr
    assert out.read_text() == "earlier good output\n"


P1_TEXT = f".subckt {P1} {PORTS}\nR1 {IN} {OUT} 1k\n.ends\n"


def test_a_cell_with_other_pins_is_refused_naming_the_file(tmp_path):
    bad = tmp_path / "extra_port.cdl"
    bad.write_text(f".subckt {P0} {PORTS} X1\nR1 {IN} {OUT} 1k\n.ends\n" + P1_TEXT)
    with pytest.raises(netlist.NetlistError, match="extra_port.cdl"):
        bench.Cells([bad]).resolve()


def test_a_later_definition_is_renamed_not_silently_dropped(tmp_path):
    """A hierarchical chain extraction may define the chain cell's p0 form with other ports:
    its copy is renamed, calls included, and the terminators take the definition with
    exactly PINS."""
    ports = PORTS.split()
    other = " ".join(ports[-1:] + ports[:-1])                 # another order, and one more
    call = " ".join(["0", "A", "B"] + ["0"] * (len(ports) + 1 - 3))
    chainfile = tmp_path / "chain.spice"
    chainfile.write_text(f".subckt {P0} {other} N1\nR1 {IN} N1 1k\n.ends\n"
                         f".subckt top A B\nX1 {call} {P0}\n.ends\n")
    cellfile = tmp_path / "cells.cdl"
    cellfile.write_text(f".subckt {P0} {PORTS}\nR1 {IN} {OUT} 1k\n.ends {P0}\n" + P1_TEXT)
    cells = bench.Cells([chainfile, cellfile]).resolve()
    name, pins = cells.ports[P0]
    assert name == f"{P0}__f1" and pins[0] == ports[0]
    assert cells.ports[P1][0] == P1
    lines = cells.includes(tmp_path)
    copy1 = (tmp_path / "cells1_cells.spice").read_text()
    assert f".subckt {P0}__f1 {ports[0]} {ports[1]}" in copy1 and f".ends {P0}__f1" in copy1
    assert len(lines) == 2
    assert f"X1 {call} {P0}\n" in (tmp_path / "cells0_chain.spice").read_text()


def test_extracted_netlists_carry_the_chosen_pre_layout(tmp_path):
    ext = tmp_path / "x.pex.spice"
    ext.write_text("* NGSPICE file created from x.ext - technology: ihp-sg13g2\n\n"
                   ".subckt x A B\nX0 A B A B sg13_lv_nmos w=0.15u l=0.13u\n.ends\n")
    netlist.ngspice_copy(ext, tmp_path / "a.spice")
    assert f"l=0.13u pre_layout={netlist.EXTRACTED_PRE_LAYOUT}\n" in (tmp_path / "a.spice").read_text()
    netlist.ngspice_copy(CDL, tmp_path / "b.spice")
    assert "pre_layout" not in (tmp_path / "b.spice").read_text()


def test_a_failed_run_is_a_miss_that_names_its_deck(tmp_path):
    bad = tmp_path / "broken.cdl"
    bad.write_text(f".subckt {P0} {PORTS}\nXN1 {OUT} {IN} PC VSS no_such_model\n.ends\n" + P1_TEXT)
    pts = tmp_path / "points.txt"
    pts.write_text(ONE_POINT)
    out = tmp_path / "grid.json"
    p = _run("-m", "signoff.sim.grid", "--points", str(pts), "--netlist", str(bad), "--stages", "4",
             "--out", str(out))
    assert p.returncode == 1 and "run failed" in p.stderr and "bench.cir" in p.stderr, p.stderr
    r = json.loads(out.read_text())
    assert r["pass"] is False and r["points"][0]["error"]
