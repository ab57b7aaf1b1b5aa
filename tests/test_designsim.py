"""Designs on the chain bench (signoff.sim.bench / designplan / sampler / chain / grid): the
N-stage chain's deck is the one it always was, a p0 input is a PC pulse, the sampler on a
made-up waveform of a 2-input design (a wrong bit fails; the 100 mV bound just past on each
side), and a stage that reads its own phase is refused naming the design."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from acorn import designs, library
from signoff.sim import bench, chain, designplan, grid, gridtable, ngspice, sampler

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOUND = sampler.MARGIN_BOUND_V
Stage, Design = designs.Stage, designs.Design
# the cells by the designs they belong to: the chain's (a buffer), and the mux chain's other
BUF_CELL = library.cell(designs.CHAIN_CELL)
P0, P1 = designs.chain_forms()
CHAIN8 = designs.chain(8).name                  # the design the goldens are the deck of
MUXCHAIN = designs.mux_chain()
MUX_STAGE = next(s for s in MUXCHAIN.stages if s.form[0].name != designs.CHAIN_CELL)
MUX_CELL = MUX_STAGE.form[0]
MUX_P1 = next(f for f in MUX_CELL.forms if MUX_CELL.phase(f) == "p1")
BUF, MUX = BUF_CELL.cdl, MUX_CELL.cdl


@pytest.fixture
def mux(monkeypatch):
    """The mux chain's cell in the registry (the lead adds it to REGISTRY; until then, here only)."""
    if MUX_CELL.name not in library.REGISTRY:
        monkeypatch.setattr(library, "REGISTRY", library.REGISTRY + [MUX_CELL.name])


def stage(inst, form, ins, outs) -> Stage:
    """A stage of a phase form: its input pairs (cell.json order) on the net pairs `ins`, its
    output pairs on `outs`."""
    cell, _ = library.form(form)
    assert len(ins) == len(cell.inputs) and len(outs) == len(cell.outputs), form
    conn = {p: n for pairs, nets in ((cell.inputs, ins), (cell.outputs, outs))
            for pair, two in zip(pairs, nets) for p, n in zip(pair, two)}
    return Stage(inst, form, tuple((p, conn[p]) for p in cell.ports if p in conn))


def two_input() -> Design:
    """DIN (p1) through two p0 buffers, one of them crossed (the complement); a p1 mux picks
    between them by DS, a p0 input: F2 = DIN if DS else ~DIN, half a period later (the mux's
    input pairs in cell.json order: the one taken when S, the other, the select S)."""
    st = (stage("s0", P0, [("DIN", "DINB")], [("F0", "FB0")]),
          stage("s1", P0, [("DINB", "DIN")], [("F1", "FB1")]),
          stage("m2", MUX_P1, [("F0", "FB0"), ("F1", "FB1"), ("DS", "DSB")], [("F2", "FB2")]))
    return Design("two_in", (("DIN", "DINB", "p1", "11101000"), ("DS", "DSB", "p0", "1100")),
                  st).check()


# --- the chain's deck has not moved ---------------------------------------------------------

@pytest.mark.parametrize("golden, files, kw", [
    ("pal_chain8_bench.cir", [BUF], dict(steps_per_period=200, warm_periods=4.5, repeats=1,
                                         cload_f=2e-15)),
    ("pal_chain8_cell_bench.cir", [BUF, CASES / "fake_chain8.spice"],
     dict(chain_cell=CHAIN8, steps_per_period=200, warm_periods=4.5, repeats=1, seed=7,
          corner="ss", temp_c=-40, freq=100e6))])
@pytest.mark.parametrize("how", [dict(stages=8), dict(design=CHAIN8)])
def test_pal_chain8_deck_is_the_one_before_designs(tmp_path, golden, files, kw, how):
    """The goldens were written by the bench before it read designs (git 3200445)."""
    bench.chain(bench.ChainSpec(**kw, **how), bench.Cells(files).resolve(), tmp_path)
    assert (tmp_path / "bench.cir").read_text() == (CASES / golden).read_text()


def test_run_folder_key_of_the_chain_is_kept():
    assert "design" not in bench.ChainSpec().key()
    assert f"design={CHAIN8!r}" in bench.ChainSpec(design=CHAIN8).key()


# --- a p0 input is a PC pulse train -------------------------------------------------------

def _pwl(deck: str, name: str):
    body = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    return np.array(body[0::2], float), np.array(body[1::2], float)


def test_p0_input_is_pc_times_its_bit_held_between_pc_zeros(tmp_path, mux):
    spec = bench.ChainSpec(design=MUXCHAIN.name, steps_per_period=50, warm_periods=4.5, repeats=1)
    plan = spec.plan()
    p0 = [i for i in plan.inputs if i.phase == 0]
    din = next(i for i in plan.inputs if i.phase == 1)
    assert p0 and all(i.clock == "pc" for i in p0) and din.clock == "pcb"
    bench.chain(spec, bench.Cells([BUF, MUX]).resolve(), tmp_path)
    deck = (tmp_path / "bench.cir").read_text()
    assert "BINA in_a 0 V = v(pcb) * v(bit)\n" in deck        # the p1 input, as always
    T = 1 / spec.freq
    n = int(spec.n_periods())
    for i in p0:
        assert re.search(rf"^B\S+ {i.node} 0 V = v\(pc\) \* v\({i.bit}\)$", deck, re.M), i
        assert re.search(rf"^B\S+ {i.cnode} 0 V = v\(pc\) \* \(1 - v\({i.bit}\)\)$", deck, re.M), i
        t, v = _pwl(deck, f"V{i.bit.upper()}")
        peaks = (np.arange(n) + 0.5) * T                      # PC peaks: bit k at (k + 1/2) T
        assert list(np.interp(peaks, t, v)) == [int(i.pattern[k % len(i.pattern)]) for k in range(n)]
        step = np.nonzero(np.diff(v))[0]                      # edges centred on PC's zeros, kT
        mids = (t[step] + t[step + 1]) / 2
        assert len(mids) and all(abs(m / T - round(m / T)) < 1e-6 and round(m / T) >= 1 for m in mids)
    t1, v1 = _pwl(deck, "VBIT")                                # PCB peaks: bit k at k T
    assert list(np.interp(np.arange(n) * T, t1, v1)) == [int(din.pattern[k % 8]) for k in range(n)]


def test_p0_input_drives_the_mux_on_a_real_run(mux, monkeypatch):
    """Hand CDL, one short run: DS at each PC peak is 1.2 V times its bit; every stage right."""
    monkeypatch.setitem(designs.DESIGNS, "two_in", two_input)
    spec = bench.ChainSpec(design="two_in", steps_per_period=100, warm_periods=4.5, repeats=1)
    r = chain.run(spec, [BUF, MUX], group="test_designsim")
    w = ngspice.read_wrdata(pathlib.Path(r["run_folder"]) / "waves.txt")
    T = 1 / spec.freq
    k = np.arange(int(spec.n_periods()))
    vs = np.interp((k + 0.5) * T, w["time"], w["v(in_s)"])
    assert np.allclose(vs, [1.2 * int("1100"[j % 4]) for j in k], atol=1e-3)
    assert r["bits_pass"] and r["pass"], r
    assert r["nets"]["F2"]["expected"] == r["nets"]["F2"]["bits"] and len(r["nets"]["F2"]["bits"]) >= 8
    assert set(r["energy_fj_by_stage"]) == {"0", "1", "2"}


# --- the sampler on a made-up waveform of a 2-input design -------------------------------

def fake_waves(plan, freq=10e6, margin=0.2, periods=13, steps=200, flip=None):
    """Every output follows its clock: the expected rail is the clock, the other the clock
    less `margin` (floored at 0), so the margin from half rise (0.6 V) to peak is `margin`.
    flip=(net, h): the other rail wins at that half-period index."""
    T = 1 / freq
    t = np.linspace(0, periods * T, periods * steps + 1)
    pc = 0.6 - 0.6 * np.cos(2 * np.pi * freq * t)
    pcb = 0.6 + 0.6 * np.cos(2 * np.pi * freq * t)
    w = {"time": t, "v(pc)": pc, "v(pcb)": pcb, "i(vpc)": 0 * t, "i(vpcb)": 0 * t}
    for o in plan.outputs:
        clk = pc if o.phase == 0 else pcb
        first = designplan.FIRST_PEAK[o.phase]
        j = np.floor(t / T - first + 0.5).astype(int)            # the own clock's pulse
        h = 2 * j + round(2 * first)
        bits = {}
        for hh in np.unique(h):
            v = plan.design.value(o.net, int(hh)) if hh >= 0 else None
            bits[hh] = -1 if v is None else (1 - v if flip == (o.net, hh) else v)
        b = np.array([bits[x] for x in h])
        lose = np.maximum(clk - margin, 0)
        w[f"v({o.node})"] = np.where(b == 1, clk, np.where(b == 0, lose, 0))
        w[f"v({o.cnode})"] = np.where(b == 0, clk, np.where(b == 1, lose, 0))
    for i in range(len(plan.stages) + len(plan.terms)):
        w[f"i(vipc{i})"] = w[f"i(vipcb{i})"] = 0 * t
    return w


@pytest.mark.parametrize("margin, ok", [(BOUND - 1e-4, False), (BOUND + 1e-4, True)])
def test_sampler_bound_just_past_on_each_side(mux, margin, ok):
    plan = designplan.plan(two_input())
    r = sampler.sample_plan(fake_waves(plan, margin=margin), 10e6, plan, 4.5)
    assert r["bits_pass"] is True
    assert abs(r["worst_margin_v"] - margin) < 1e-5
    assert r["pass"] is ok


def test_sampler_on_a_made_up_waveform_reads_every_output(mux):
    plan = designplan.plan(two_input())
    r = sampler.sample_plan(fake_waves(plan), 10e6, plan, 4.5)
    assert r["pass"] and set(r["nets"]) == {"F0", "F1", "F2"}
    f2 = r["nets"]["F2"]
    # m2 is p1: sampled at even half-period indices; DIN's bit k is F2's at 2 k + 2
    assert f2["phase"] == "p1" and f2["first_h"] % 2 == 0 and f2["first_h"] >= 10
    assert f2["first_h"] == 2 * r["first_k"]["2"] + plan.design.latency("F2")
    din, ds = "11101000", "1100"
    want = ""
    for j in range(len(f2["bits"])):
        h = f2["first_h"] + 2 * j
        a = int(din[((h - 2) // 2) % 8])          # F0 at h - 1 holds DIN's bit (h - 2) / 2
        s = int(ds[((h - 2) // 2) % 4])           # DS at h - 1 (odd): its bit (h - 2) / 2
        want += str(a if s else 1 - a)
    assert f2["bits"] == f2["expected"] == want
    assert r["nets"]["F0"]["first_h"] % 2 == 1 and r["nets"]["F1"]["bits"] == \
        "".join("1" if c == "0" else "0" for c in r["nets"]["F0"]["bits"])


@pytest.mark.parametrize("net", ["F1", "F2"])
def test_sampler_a_wrong_bit_fails(mux, net):
    plan = designplan.plan(two_input())
    good = sampler.sample_plan(fake_waves(plan), 10e6, plan, 4.5)
    h = good["nets"][net]["first_h"] + 4                  # the third sample
    r = sampler.sample_plan(fake_waves(plan, flip=(net, h)), 10e6, plan, 4.5)
    stage = {"F1": "1", "F2": "2"}[net]
    assert r["bits_pass"] is False and r["pass"] is False
    assert r["stage_pass"][stage] is False and r["nets"][net]["pass"] is False
    assert r["nets"][net]["bits"][2] != r["nets"][net]["expected"][2]
    assert r["nets"][net]["bits"][:2] == r["nets"][net]["expected"][:2]
    assert all(v["pass"] for k, v in r["nets"].items() if k != net)
    assert r["worst_margin_v"] < 0


def test_sampler_needs_a_whole_joint_pattern(mux):
    """A stage must be seen over the lcm of the inputs' patterns (8 here): 7 samples fail."""
    plan = designplan.plan(two_input())
    assert plan.period_bits == 8
    w = fake_waves(plan, periods=12)            # warm 4.5: F2 from 5 T on: 7 samples + ...
    r = sampler.sample_plan(w, 10e6, plan, 4.5)
    n = len(r["nets"]["F2"]["bits"])
    assert (n >= 8) is r["stage_pass"]["2"]
    cut = {k: v[w["time"] <= (4.5 + 7) * 1e-7] for k, v in w.items()}
    r = sampler.sample_plan(cut, 10e6, plan, 4.5)
    assert len(r["nets"]["F2"]["bits"]) == 7 and r["pass"] is False


# --- a stage reading its own phase, and other bad designs, are refused -------------------

def own_phase() -> Design:
    st = (stage("s0", P1, [("DIN", "DINB")], [("F0", "FB0")]),)
    return Design("own_phase", (("DIN", "DINB", "p1", "1100"),), st)


def test_a_stage_reading_its_own_phase_is_refused():
    with pytest.raises(designplan.DesignError) as e:
        designplan.plan(own_phase())
    msg = str(e.value)
    pin = BUF_CELL.inputs[0][0]
    assert "design own_phase" in msg and f"s0.{pin} on DIN" in msg and "own phase (p1)" in msg


def test_the_bench_and_the_grid_refuse_it_before_any_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(designs.DESIGNS, "own_phase", own_phase)
    with pytest.raises(designplan.DesignError, match="own phase"):
        bench.chain(bench.ChainSpec(design="own_phase"), bench.Cells([BUF]).resolve(), tmp_path)
    assert not (tmp_path / "bench.cir").exists()
    pts = tmp_path / "points.txt"
    pts.write_text("one  gate  tt  27  10  1100  -\n")
    out = tmp_path / "grid.json"
    rc = grid.main(["--design", "own_phase", "--points", str(pts), "--netlist", str(BUF),
                    "--out", str(out), "--workers", "1"])
    err = capsys.readouterr().err
    assert rc == 2 and "own phase" in err and "design own_phase" in err and not out.exists()


def test_unknown_design_names_the_known_ones():
    env = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, "-m", "signoff.sim.chain", "--design", "nosuch"],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert p.returncode == 2 and "nosuch" in p.stderr and all(n in p.stderr for n in designs.DESIGNS)


def test_a_design_cell_missing_from_the_netlists_is_named(mux, tmp_path, capsys):
    pts = tmp_path / "points.txt"
    pts.write_text("one  gate  tt  27  10  11101000  -\n")
    rc = grid.main(["--design", MUXCHAIN.name, "--points", str(pts), "--netlist", str(BUF),
                    "--out", str(tmp_path / "g.json")])
    err = capsys.readouterr().err
    assert rc == 2 and MUX_STAGE.cell in err and BUF.name in err


# --- the mux chain's grid table and spec -------------------------------------------------

MUX_POINTS = ROOT / "signoff" / "sim" / f"grid_points_{MUXCHAIN.name}.txt"


def test_muxchain_points_are_the_briefs():
    pts = gridtable.read(MUX_POINTS)
    ids = {p.id for p in pts if p.kind == "gate"}
    want = {f"{c}_{t}C_{f}MHz_11101000" for c in ("tt", "ss", "ff", "sf", "fs")
            for t in (-40, 27, 125) for f in (1, 10, 100)}
    assert ids == want | {"ff_125C_0.3MHz_11101000", "tt_125C_0.3MHz_11101000"}
    mc = [p for p in pts if p.kind == "mismatch"]
    assert {(p.corner, p.temp_c, p.mhz) for p in mc} == {("tt", 27, 10), ("ss", -40, 100)}
    assert sorted(p.seed for p in mc if p.corner == "tt") == list(range(1, 11))
    assert sorted(p.seed for p in mc if p.corner == "ss") == list(range(1, 11))
    assert all(p.gated for p in pts)


def test_muxchain_spec_spans_whole_joint_patterns(mux):
    pt = gridtable.Point("x", "gate", "tt", 27, 10, "11101000")
    sp = grid.spec_for(pt, design=MUXCHAIN.name, cload_f=2e-15)
    assert sp.stages == 8 and sp.cload_f == 2e-15
    assert sp.repeats == math.ceil(grid.SAMPLED_PERIODS / 8) and sp.n_periods() == 5 + 8
    p2 = gridtable.Point("x", "gate", "tt", 27, 10, "10")    # DIN 10, DS 1100: lcm 4
    sp2 = grid.spec_for(p2, design=MUXCHAIN.name)
    pats = {t: pat for t, _c, _ph, pat in sp2.get_design().inputs}
    assert pats["DIN"] == "10" and pats["DS"] == "1100"
    assert sp2.repeats == 2 and sp2.n_periods() == 5 + 8


def test_stages_that_contradict_the_design_are_refused(tmp_path, capsys):
    assert designplan.stage_count(None, None) == 8 and designplan.stage_count(None, 4) == 4
    assert designplan.stage_count(CHAIN8, None) == 8 == designplan.stage_count(CHAIN8, 8)
    with pytest.raises(designplan.DesignError, match=f"--stages 6: design {CHAIN8} has 8 stages"):
        designplan.stage_count(CHAIN8, 6)
    pts = tmp_path / "points.txt"
    pts.write_text("one  gate  tt  27  10  11101000  -\n")
    rc = grid.main(["--design", CHAIN8, "--stages", "6", "--points", str(pts),
                    "--netlist", str(BUF), "--out", str(tmp_path / "g.json")])
    assert rc == 2 and "has 8 stages" in capsys.readouterr().err
