"""Characterization of cells with several dual-rail inputs (pal_mux2): sensitization chosen
from the description's function, the bench's drive and its checks, the Liberty groups a
multi-input job gives, the independent bench's DUT plan, and bad descriptions."""
import dataclasses
import pathlib

import pytest

from acorn import designs, library
from signoff.sim import bench, charbench, charcell, charjob, corners, lcbench, libparse, libwriter

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUF = designs.CHAIN_CELL                   # the library stage every bench is built of
P0, P1 = designs.chain_forms()
CDL = [ROOT / "cells/pal_mux2/pal_mux2.cdl", library.cell(BUF).cdl]


def mux():
    return charcell.describe("pal_mux2")


def fake(**kw):
    """A description that is not on disk (its folder does not exist): for bad-input cases."""
    c = mux()
    return dataclasses.replace(c, name="fake_cell", **kw)


# ---- sensitization from the function ----------------------------------------------------
def test_mux_sensitization_follows_the_function():
    c = mux()
    assert charcell.sensitizing(c, "A") == [({"B": 0, "S": 1}, 1), ({"B": 1, "S": 1}, 1)]
    assert charcell.sensitizing(c, "B") == [({"A": 0, "S": 0}, 1), ({"A": 1, "S": 0}, 1)]
    # S: A != B, the output following S first, then the inverting configuration
    assert charcell.sensitizing(c, "S") == [({"A": 1, "B": 0}, 1), ({"A": 0, "B": 1}, -1)]
    # a complement pin names its pair
    assert charcell.sensitizing(c, "SB") == charcell.sensitizing(c, "S")


def test_buf_sensitization_is_its_one_input():
    c = charcell.describe(BUF)
    assert charcell.sensitizing(c, "A") == [({}, 1)]
    assert charcell.segments(c, "1100") == ("1100", (), ["A"])


def test_every_sensitizing_configuration_changes_the_output_with_the_pin():
    c = mux()
    for x, _ in c.inputs:
        for held, pol in charcell.sensitizing(c, x):
            hi, lo = c.evaluate({**held, x: 1}), c.evaluate({**held, x: 0})
            assert hi != lo and (hi == 1) == (pol == 1)
        # and no other configuration does
        n = sum(c.evaluate({**h, x: 1}) != c.evaluate({**h, x: 0})
                for h in ({t: (m >> i) & 1 for i, t in enumerate(t for t, _ in c.inputs if t != x)}
                          for m in range(4)))
        assert n == len(charcell.sensitizing(c, x))


def test_segments_take_every_pair_in_turn():
    c = mux()
    pattern, drive, labels = charcell.segments(c, "1100")
    assert labels == ["A (B=0 S=1)", "B (A=0 S=0)", "S (A=1 B=0)"]
    pt = charbench.Point(phase=0, freq=10e6, cell="pal_mux2", pattern=pattern, drive=drive, segment=4)
    bits = [pt.bits(k) for k in range(len(pattern))]
    outs = "".join(str(c.evaluate(b)) for b in bits)
    assert outs == "1100" * 3                      # the output follows the moving pair in each
    moving = [[t for t, _ in c.inputs if len({bits[i][t] for i in range(s, s + 4)}) > 1]
              for s in (0, 4, 8)]
    assert moving == [["A"], ["B"], ["S"]]


# ---- bad input ----------------------------------------------------------------------------
def test_a_description_with_an_unknown_pin_is_refused():
    c = fake(ports=mux().ports + ("EN",))
    with pytest.raises(library.CellError, match=r"fake_cell.*cell.json.*'EN'"):
        charcell.check(c)


def test_an_input_that_never_matters_is_refused():
    c = fake(function="A & S")                     # B never reaches the output
    with pytest.raises(charcell.CharError, match=r"cell.json.*never depends on B"):
        charcell.sensitizing(c, "B")


def test_an_unknown_pin_in_a_configuration_is_refused():
    with pytest.raises(charcell.CharError, match=r"pal_mux2/cell.json.*unknown pin"):
        charcell.output_of(mux(), {"A": 1, "B": 0, "S": 1, "EN": 1})
    with pytest.raises(charcell.CharError, match=r"not an input pin of pal_mux2"):
        charcell.drive(mux(), "F")


def test_two_output_pairs_are_refused():
    c = fake(outputs=(("F", "FB"), ("G", "GB")))
    with pytest.raises(charcell.CharError, match="2 output pairs"):
        charcell.check(c)


@pytest.mark.parametrize("d, ok", [(("P", "0", "1"), True), (("P", "0"), False), (("P", "0", "2"), False),
                                   (("P", "1100", "0000"), True),            # the pattern's length
                                   (("P", "110", "0"), False), (("P", "11000", "0"), False)])
def test_a_drive_must_fit_the_pattern(d, ok):
    pt = charbench.Point(phase=0, freq=10e6, cell="pal_mux2", drive=d)
    if ok:
        assert len(pt.drives()) == 3
    else:
        with pytest.raises(charcell.CharError, match="drive"):
            pt.drives()


def test_charjob_refuses_a_form_of_no_registered_cell(tmp_path):
    with pytest.raises(charcell.CharError, match="pal_mux3_p0"):
        charjob.plan("pal_mux3_p0", corners.lib_corner("tt_1p20V_27C"))


# ---- the bench ----------------------------------------------------------------------------
def _deck(tmp_path, **kw):
    cells = bench.Cells(CDL).resolve()
    pt = charbench.Point(phase=0, freq=10e6, cell="pal_mux2", **kw)
    charbench.write(pt, cells, tmp_path)
    return (tmp_path / "bench.cir").read_text()


def test_every_pair_has_its_own_driver_chain(tmp_path):
    pattern, drive, _ = charcell.segments(mux(), "1100")
    deck = _deck(tmp_path, pattern=pattern, drive=drive, segment=4)
    for x in ("a", "b", "s"):
        assert f"XPRE_{x} " in deck and f"XDRV_{x} " in deck and f"VBIT_{x} " in deck
    assert "XDUT dut_a dut_ab dut_b dut_bb dut_s dut_sb f fb dut_pc dut_pcb dut_vdd vss pal_mux2_p0" in deck


def test_a_window_moves_only_its_pair(tmp_path):
    deck = _deck(tmp_path, drive=("1", "0", "P"), moved=("S",), shift=1e-9)
    lines = {ln.split()[0]: ln for ln in deck.splitlines() if ln.split()}
    assert lines["XPRE_s"].split()[5:7] == ["pcs", "pcbs"]
    assert lines["XPRE_a"].split()[5:7] == ["pc", "pcb"] and lines["XDRV_b"].split()[5:7] == ["pc", "pcb"]
    assert lines["BINA"].endswith("* 1") and lines["BINAB"].endswith("* 0")     # A held at 1
    assert lines["BINB"].endswith("* 0") and lines["BINBB"].endswith("* 1")     # B held at 0


def test_the_buf_bench_has_no_load_meter(tmp_path):
    # pal_buf's deck keeps its text (its Liberty must not move): the fanout-input meter is
    # only for a DUT that is not the library stage
    cells = bench.Cells([library.cell(BUF).cdl]).resolve()
    charbench.write(charbench.Point(phase=0, freq=10e6), cells, tmp_path)
    deck = (tmp_path / "bench.cir").read_text()
    assert "VMLF" not in deck and "XPRE " in deck and "BINA in_a 0 V = v(pcbs) * v(bit)" in deck
    (tmp_path / "m").mkdir()
    assert "VMLF f fo0_a 0" in _deck(tmp_path / "m", drive=("P", "0", "1"))


@pytest.mark.parametrize("cycles, ok", [(12, True), (11, False), (13, False)])
def test_segment_energy_needs_whole_segments(cycles, ok):
    pt = charbench.Point(phase=0, freq=10e6, cell="pal_mux2", pattern="1" * cycles, segment=4)
    import numpy as np
    T = 1e-7
    t = np.linspace(0, pt.periods() * T, 4000)
    w = {"time": t}
    for n in ("v(pc)", "v(pcb)", "v(f)", "v(fb)", "v(o0_f)", "v(o0_fb)", "i(vmpc)", "i(vmpcb)", "i(vmvdd)",
              *[f"v(dut_{x})" for x in ("a", "ab", "b", "bb", "s", "sb")],
              *[f"i(vm{x})" for x in ("a", "ab", "b", "bb", "s", "sb")]):
        w[n] = np.zeros_like(t)
    if ok:
        assert len(charbench.measure(w, pt, 1.2)["energy_segments_fj"]) == 3
    else:
        with pytest.raises(ValueError, match="segments"):
            charbench.measure(w, pt, 1.2)


# ---- the independent bench ---------------------------------------------------------------
def test_lcbench_dut_plan():
    assert lcbench.dut_plan("pal_mux2_p0", 2, "S") == (2, "pal_mux2_p0", "S", (("A", 1), ("B", 0)))
    assert lcbench.dut_plan("pal_mux2_p1", 5, "BB") == (5, "pal_mux2_p1", "B", (("A", 0), ("S", 0)))
    with pytest.raises(charcell.CharError, match="taps PCB, stage 2 is on PC"):
        lcbench.dut_plan("pal_mux2_p1", 2, "A")
    with pytest.raises(charcell.CharError, match="does not follow S"):
        lcbench.dut_plan("pal_mux2_p0", 2, "S", {"A": 0, "B": 1})       # F = not S there


def test_lcbench_deck_gives_every_held_pair_a_side_chain(tmp_path):
    cells = bench.Cells(CDL).resolve()
    r = lcbench.Run(10e6, "tt", 27.0, duts=(lcbench.dut_plan("pal_mux2_p0", 2, "S"),), stages=5,
                    shift=1e-9, shift_before=2)
    lcbench.deck(r, cells, tmp_path)
    deck = (tmp_path / "lc.cir").read_text()
    lines = {ln.split()[0]: ln.split() for ln in deck.splitlines() if ln.split()}
    # the held pairs come from their own two stages on the unshifted clocks
    assert lines["Xy2a0"][-1] == P0 and lines["Xy2a1"][-1] == P1
    assert "pcs" not in lines["Xy2a0"] and "pcbs" not in lines["Xy2b1"]
    assert lines["By2as"][-1] == "1" and lines["By2bs"][-1] == "0"
    # the DUT: S/SB on the chain, A/B from the side chains
    x = lines["XS2"]
    assert x[-1] == "pal_mux2_p0" and x[1:7] == ["y2a1f", "y2a1fb", "y2b1f", "y2b1fb", "x2a", "x2ab"]


# ---- the Liberty of a multi-input job -----------------------------------------------------
def _job(c, phase=0):
    pins = c.input_pins
    arcs = {p: {"rise_d": 5e-11, "rise_t": 3e-9, "fall_d": -6e-10, "fall_t": 3e-9} for p in ("F", "FB")}
    pts = []
    for f in (5, 100):
        for n, cl in ((1, 0.0), (2, 0.0), (1, 60.0)):
            caps = {p: 1.0 + 0.1 * i for i, p in enumerate(pins)}
            caps.update(own_rise=6.0, own_fall=5.0, other=0.0, load_in=1.7)
            pts.append({"mhz": f, "fanout": n, "cload_ff": cl, "arcs": arcs, "energy_own_fj": 1.0 + n + cl / 100,
                        "cap_ff": caps})
    win = lambda f: {"period_ns": 1e3 / f, "late_lead_ns": {p: 100 / f for p in pins},  # noqa: E731
                     "early_lead_ns": {p: 300 / f for p in pins}}
    windows = {t: {"pins": [t, b], "by_mhz": {f"{f:g}": win(f) for f in ((1, 3, 100) if i == 0 else (1, 100))}}
               for i, (t, b) in enumerate(c.inputs)}
    return {"cell": c.forms[phase], "phase": phase, "points": pts, "windows": windows, "window": {},
            "description": {"function": c.function, "inputs": c.inputs, "outputs": c.outputs},
            "max_load": {"cload_ff": 60.0}, "max_freq": {"freq_mhz": 150.0},
            "leakage": {"own_high": {"nw": 0.01}, "own_low": {"nw": 0.02}},
            "steps_per_period": 200, "warm_periods": 2.5, "pattern": "1100", "table_mhz": [5, 100],
            "margin_bound_mv": 100}


def test_liberty_groups_of_a_multi_input_cell(tmp_path):
    c = mux()
    job = _job(c)
    txt = libwriter.text(corners.lib_corner("tt_1p20V_27C"), {"pal_mux2_p0": job}, {"pal_mux2_p0": 18.0}, [])
    (tmp_path / "x.lib").write_text(txt)
    lib = libparse.parse(tmp_path / "x.lib")
    cell = lib.one("cell", "pal_mux2_p0")
    assert cell.one("ff").attrs["next_state"] == "(A & S) | (B & !S)"
    pins = {g.args[0]: g for g in cell.find("pin")}
    assert sorted(pins) == sorted(c.input_pins + ["F", "FB", "PC", "PCB"])
    for p in c.input_pins:
        assert pins[p].attrs["direction"] == "input"
        assert sorted(t.attrs["timing_type"] for t in pins[p].find("timing")) == ["hold_falling", "setup_rising"]
    # each pair's window rows are its own (the first pair 3 rows, the others 2)
    s_setup = next(t for t in pins["S"].find("timing") if t.attrs["timing_type"] == "setup_rising")
    assert len(libparse.floats(s_setup.one("rise_constraint").complex["index_1"][0][0])) == 2
    assert pins["F"].attrs["function"] == "IQ" and pins["FB"].attrs["function"] == "IQN"
    # the loads are fanout x the fanout stage's input (load_in), not the DUT's own pins
    idx2 = libparse.floats(lib.one("lu_table_template", "pal_delay").complex["index_2"][0][0])
    assert idx2 == pytest.approx([1.7, 3.4, 61.7])


def test_liberty_refuses_a_job_without_a_window_for_a_pin():
    c = mux()
    job = _job(c)
    del job["windows"]["S"]
    with pytest.raises(SystemExit, match="no arrival window for the pin.*S, SB"):
        libwriter.cell_data(job)


def test_job_plan_of_the_mux_and_of_the_buf():
    lc = corners.lib_corner("tt_1p20V_27C")
    pl = charjob.plan("pal_mux2_p1", lc)
    assert pl["phase"] == 1 and pl["table"]["segment"] == 4 and pl["table"]["pattern"] == "110000001111"
    assert [w["pair"] for w in pl["windows"]] == [["A", "AB"], ["B", "BB"], ["S", "SB"]]
    assert [w["point"]["moved"] for w in pl["windows"]] == [("A",), ("B",), ("S",)]
    assert all(w["mhz"] == charjob.dense_rows(lc.window_mhz) for w in pl["windows"])   # full: every pair's rows
    quick = charjob.plan("pal_mux2_p1", lc, quick=True)
    assert [w["mhz"] for w in quick["windows"]][1:] == [charjob.dense_rows(charjob.QUICK_EXTRA_WINDOW_MHZ)] * 2
    assert quick["windows"][0]["mhz"] == charjob.dense_rows(lc.window_mhz)
    # pal_buf: the points as they always were (no drive, no segments, every pair moved)
    for q in (False, True):
        b = charjob.plan(P0, lc, quick=q)
        assert b["table"] == dict(phase=0, corner="tt", temp_c=27.0, pattern="1100", drive=())
        assert b["windows"][0]["point"] == dict(phase=0, corner="tt", temp_c=27.0, drive=(), moved=())
        assert b["windows"][0]["mhz"] == list(lc.window_mhz)


@pytest.mark.parametrize("late_periods, refined, found", [
    (1 / 16 + 1e-6, False, 1 / 16),          # just wide enough for the first step: no refinement
    (1 / 16 - 1e-6, True, 7 / 128),          # just too narrow: halved on, the passing end kept
    (1 / 128 - 1e-6, None, None)])           # narrower than the last halving: no window (an error)
def test_window_refines_a_window_narrower_than_a_step(monkeypatch, late_periods, refined, found):
    from signoff.sim import charsearch
    T = 1e-7

    def fake(pt, cells, folder):
        ok = -0.2 * T <= pt.shift <= late_periods * T
        e = {p: {"rise_before_clock": 1.0, "fall_after_clock": 1.0} for p in ("A", "AB")}
        return {"bits_ok": ok, "errors": [], "margin_min_v": {"F": 0.3 if ok else 0.0}, "edges_ns": e,
                "seconds": 0.0}
    monkeypatch.setattr(charbench, "simulate", fake)
    base = charbench.Point(phase=0, freq=1 / T)
    if refined is None:
        with pytest.raises(RuntimeError, match="no window"):
            charsearch.window(base, None, ())
        return
    w = charsearch.window(base, None, ())
    assert bool(w.get("late_refined")) == refined and not w.get("early_refined")
    assert w["late_shift_ns"] == pytest.approx(found * T * 1e9)


def test_limits_search_every_arc():
    from signoff.sim import charsearch
    lc = corners.lib_corner("tt_1p20V_27C")
    mux_limits = charbench.Point(freq=100e6, **charjob.plan("pal_mux2_p0", lc)["limits"])
    s = charsearch.search_point(mux_limits)
    assert s.segment == 8 and len(s.pattern) == 24 and s.steps_per_period == charsearch.SEARCH_STEPS
    outs = "".join(str(mux().evaluate(s.bits(k))) for k in range(24))
    assert outs == charsearch.SEARCH_PATTERN * 3
    buf = charsearch.search_point(charbench.Point(phase=0, freq=100e6))
    assert buf == charbench.Point(phase=0, freq=100e6, pattern=charsearch.SEARCH_PATTERN,
                                  steps_per_period=charsearch.SEARCH_STEPS)


def test_dense_window_rows_of_a_multi_input_cell():
    lc = corners.lib_corner("tt_1p20V_27C")
    rows = charjob.dense_rows(lc.window_mhz)
    assert rows == [1, 1.5, 3, 4.61538, 10, 15, 30, 46.1538, 100]
    pl = charjob.plan("pal_mux2_p0", lc)
    assert all(w["mhz"] == rows for w in pl["windows"])
    assert charjob.plan(P0, lc)["windows"][0]["mhz"] == list(lc.window_mhz)


def test_setup_and_hold_rows_may_differ():
    c = mux()
    job = _job(c)
    w = job["windows"]["B"]["by_mhz"]
    extra = dict(w["1"])
    del extra["late_lead_ns"]                   # an added hold-only row
    w["2:early"] = extra
    d = libwriter.cell_data(job)
    assert len(d["w_idx1"][("B", "hold")]) == 3 and len(d["w_idx1"][("B", "setup")]) == 2
    assert len(d["hold"]["BB"]) == 3 and len(d["setup"]["BB"]) == 2


def test_a_multi_input_window_is_searched_a_step_finer(monkeypatch):
    from signoff.sim import charsearch
    T = 1e-7
    seen = []

    def fake(pt, cells, folder):
        seen.append(round(pt.shift / T, 6))
        ok = -0.2 * T <= pt.shift <= 0.3 * T
        e = {p: {"rise_before_clock": 1.0, "fall_after_clock": 1.0} for p in ("S", "SB")}
        return {"bits_ok": ok, "errors": [], "margin_min_v": {"F": 0.3 if ok else 0.0}, "edges_ns": e, "seconds": 0.0}
    monkeypatch.setattr(charbench, "simulate", fake)
    pt = charbench.Point(phase=0, freq=1 / T, cell="pal_mux2", drive=("1", "0", "P"), moved=("S",))
    kind, _, w = charjob._task(("window", pt, [str(p) for p in CDL], ()))
    assert w["late_shift_ns"] == pytest.approx(0.28125 * T * 1e9)      # 9/32: a 1/32 step
    assert w["early_shift_ns"] == pytest.approx(-0.1875 * T * 1e9)     # -6/32
