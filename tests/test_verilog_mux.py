"""pal_mux2's Verilog models (cells/pal_mux2/pal_mux2.v) and the Verilog flow on designs.

The models alone (tests/cases/tb_pal_mux2.v): the truth table at both phases, all 8 input
combinations, against the registry's function; x on a missing and on an invalid S pulse.
The flow (signoff.verilog.run) on the made-up Liberty tests/cases/acorn_pal_mux2_made_up_tt.lib
(the buffer's numbers under the mux's pins; tests/cases/make_mux2_lib.py): setup and hold
misses on S and on B flagged 2 ps past the limit and not 2 ps inside, the limits read from
each run's SDF (run.json); pal_muxchain's Icarus bits equal Design.value on every stage;
a Liberty without pal_mux2 is refused by name.
"""
import json
import pathlib
import re
import subprocess

import pytest

from acorn import designs, library
from signoff.verilog import run as vrun

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MADE_UP = CASES / "acorn_pal_mux2_made_up_tt.lib"
MODEL = ROOT / "cells" / "pal_mux2" / "pal_mux2.v"
PERIOD = 100.0                 # ns (10 MHz)
JUST = 0.002                   # ns: 2 Icarus time steps


@pytest.fixture(autouse=True)
def mux_registered(monkeypatch):
    """pal_mux2 in the registry for this process (until the lead registers it)."""
    if "pal_mux2" not in library.REGISTRY:
        monkeypatch.setattr(library, "REGISTRY", library.REGISTRY + ["pal_mux2"])
    yield library.cell("pal_mux2")
    library.cell.cache_clear()            # no cached pal_mux2 outlives the registry entry


def mux_alone():
    """One pal_mux2_p1 stage reading three p0 primary inputs: every pair can be moved alone."""
    st = designs.Stage("m0", "pal_mux2_p1", (("A", "IA"), ("AB", "IAB"), ("B", "IB"), ("BB", "IBB"),
                                             ("S", "IS"), ("SB", "ISB"), ("F", "F0"), ("FB", "FB0")))
    return designs.Design("mux_alone", (("IA", "IAB", "p0", "11110000"), ("IB", "IBB", "p0", "11001100"),
                                        ("IS", "ISB", "p0", "10101010")), (st,)).check()


# ---------------------------------------------------------------- the models alone

@pytest.fixture(scope="module")
def truth(tmp_path_factory):
    d = tmp_path_factory.mktemp("mux_tb")
    c = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", "t.vvp", str(CASES / "tb_pal_mux2.v"),
                        str(MODEL)], cwd=d, capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    r = subprocess.run(["vvp", "-n", "t.vvp"], cwd=d, capture_output=True, text=True)
    rows = re.findall(r"^MUX (p[01]) (\d+) ([01]{3}) ([01x]{2})$", r.stdout, re.M)
    return {(ph, int(k)): (abc, out) for ph, k, abc, out in rows}


@pytest.mark.parametrize("phase", ["p0", "p1"])
@pytest.mark.parametrize("k", range(8))
def test_truth_table(truth, phase, k, mux_registered):
    abc, out = truth[(phase, k)]
    a, b, s = (int(x) for x in abc)
    f = mux_registered.evaluate({"A": a, "B": b, "S": s})
    assert out == f"{f}{1 - f}", f"{phase} A B S = {abc}: F FB = {out}, function gives {f}"


@pytest.mark.parametrize("phase", ["p0", "p1"])
def test_missing_or_invalid_select_gives_x(truth, phase):
    assert truth[(phase, 8)] == ("111", "xx")      # no S pulse (A = B = 1: not an x of the data)
    assert truth[(phase, 9)] == ("111", "xx")      # S and SB both rose
    assert truth[(phase, 10)] == ("111", "10")     # and the next valid pulse is taken again


def test_the_two_mux_models_differ_only_in_their_clock():
    text = MODEL.read_text()
    p0 = text[text.index("module pal_mux2_p0"):text.index("endmodule") + 9]
    p1 = text[text.index("module pal_mux2_p1"):text.rindex("endmodule") + 9]
    assert "wire clk = PC;" in p0 and "wire clk = PCB;" in p1 and "(posedge PCB =>" in p1
    as_p0 = (p1.replace("pal_mux2_p1", "pal_mux2_p0").replace("wire clk = PCB;", "wire clk = PC;")
             .replace("edge PCB =>", "edge PC =>"))
    assert as_p0 == p0


def test_every_input_rail_has_its_limits_and_checks(mux_registered):
    text = MODEL.read_text()
    for pin in mux_registered.input_pins:
        for kind in ("SETUP", "HOLD"):
            assert text.count(f"parameter real {kind}_{pin} = 0.0;") == 2
            assert text.count(f'`PAL_VIOLATION("{kind}", "{pin}", {kind}_{pin},') == 2 * (1 if kind == "SETUP" else 2)


# ---------------------------------------------------------------- the flow

def flow(tmp_path, design, **kw):
    out = tmp_path / "bits.json"
    try:
        s = vrun.run(freq=1e9 / PERIOD, lib=str(kw.pop("lib", MADE_UP)), out=str(out), design=design, **kw)
        return s, None
    except vrun.RunError as e:
        rj = tmp_path / "run.json"
        return (json.loads(rj.read_text()) if rj.exists() else {}), str(e)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    mp = pytest.MonkeyPatch()
    if "pal_mux2" not in library.REGISTRY:
        mp.setattr(library, "REGISTRY", library.REGISTRY + ["pal_mux2"])
    s, err = flow(tmp_path_factory.mktemp("mux_nominal"), mux_alone())
    mp.undo()
    library.cell.cache_clear()
    assert err is None, err
    return s


def test_mux_alone_nominal_passes_with_every_combination(nominal):
    assert nominal["pass"] and nominal["violations"] == [] and nominal["annotated"] is True
    assert set(nominal["limits"]["m0"]) == {f"{k}_{p}" for k in ("SETUP", "HOLD")
                                            for p in ("A", "AB", "B", "BB", "S", "SB")}
    assert nominal["bits"]["F0"] == nominal["expected"]["F0"] and len(set(nominal["bits"]["F0"])) == 2


def _cases(lim, pin):
    comp = library.cell("pal_mux2").complement(pin)
    su = (lim[f"SETUP_{pin}"], lim[f"SETUP_{comp}"])
    ho = (lim[f"HOLD_{pin}"], lim[f"HOLD_{comp}"])
    return {"setup-out": (PERIOD / 2 - min(su) + JUST, "SETUP"),
            "setup-in": (PERIOD / 2 - max(su) - JUST, None),
            "hold-out": (min(ho) - JUST, "HOLD"),
            "hold-in": (max(ho) + JUST, None)}


@pytest.mark.parametrize("pin", ["S", "B"])
@pytest.mark.parametrize("case", ["setup-out", "setup-in", "hold-out", "hold-in"])
def test_setup_hold_misses_on_s_and_b(pin, case, nominal, tmp_path):
    tdrv, check = _cases(nominal["limits"]["m0"], pin)[case]
    net = {"S": "IS", "B": "IB"}[pin]
    s, err = flow(tmp_path, mux_alone(), tdrv_inputs={net: tdrv})
    if check is None:
        assert err is None and s["violations"] == [], f"{pin} {case} (TDRV {tdrv}): {err}"
        return
    assert err and "setup/hold violations" in err, f"{pin} {case} (TDRV {tdrv}): not flagged"
    comp = library.cell("pal_mux2").complement(pin)
    for rail in (pin, comp):
        assert f"m0 {check} {rail}:" in err, err
    v = s["violations"]
    assert v and all(x["instance"] == "m0" and x["check"] == check and x["pin"] in (pin, comp) for x in v)
    assert all(x["actual"] < x["required"] for x in v)
    lines = [ln for ln in (tmp_path / "sim.log").read_text().splitlines() if "PAL-CHECK" in ln]
    assert len(lines) == len(v) and all(re.fullmatch(
        rf"PAL-CHECK VIOLATION tb\.dut\.m0 {check} ({pin}|{comp}): required -?[\d.]+ ns, "
        r"actual -?[\d.]+ ns \(at [\d.]+ ns\)", ln) for ln in lines)
    assert not (tmp_path / "bits.json").exists()


def test_muxchain_bits_equal_the_design_model(tmp_path):
    d = designs.get("pal_muxchain")
    s, err = flow(tmp_path, "pal_muxchain", samples=24)
    assert err is None, err
    out = json.loads((tmp_path / "bits.json").read_text())
    assert out["design"] == "pal_muxchain"
    nets = out["nets"]
    assert sorted(nets) == sorted(t for _s, t, _c in d.outputs())
    for net, r in nets.items():
        want = "".join(str(d.value(net, r["first_h"] + 2 * j)) for j in range(len(r["bits"])))
        assert r["bits"] == want, net
        assert len(r["bits"]) == 24 and "x" not in r["bits"]
    # the mux really selects: its output is neither of its data inputs' bits all along
    mux = next(st for st in d.stages if st.form[0].name == "pal_mux2")
    out = nets[mux.conn["F"]]
    for pin in ("A", "B"):
        other = "".join(str(d.value(mux.conn[pin], out["first_h"] - 1 + 2 * j)) for j in range(24))
        assert out["bits"] != other, pin
    assert s["limits"][mux.inst]["SETUP_S"] > 0


def test_muxchain_without_checks(tmp_path):
    s, err = flow(tmp_path, "pal_muxchain", use_sdf=False, lib="")
    assert err is None and s["pass"] and s["timing_checks"] == "off (--no-sdf)"


def test_a_liberty_without_the_mux_is_refused_by_name(tmp_path):
    from signoff import faults
    text = (ROOT / "liberty" / "acorn_pal_tt_1p20V_27C.lib").read_text()
    for form in ("pal_mux2_p0", "pal_mux2_p1"):          # the committed file, the mux taken out
        if f"cell ({form})" in text:
            a, b = faults._cell_span(text, form, "committed Liberty")
            text = text[:a] + text[b:]
    lib = tmp_path / "acorn_pal_tt_1p20V_27C.lib"
    lib.write_text(text)
    s, err = flow(tmp_path, "pal_muxchain", lib=lib)
    assert err and "acorn_pal_tt_1p20V_27C.lib: no cell pal_mux2_p1" in err


@pytest.mark.parametrize("short", [0, 1])
def test_drop_below_the_design_latency_is_refused(tmp_path, short):
    from signoff.verilog import verdict
    least = verdict.min_drop(designs.get("pal_muxchain"))
    s, err = flow(tmp_path, "pal_muxchain", use_sdf=False, lib="", drop=least - short)
    if short:
        assert err and f"needs at least {least} warm-up samples" in err
    else:
        assert err is None and s["pass"]


def test_an_unknown_tdrv_input_is_named(tmp_path):
    s, err = flow(tmp_path, "pal_muxchain", use_sdf=False, lib="", tdrv_inputs={"NOPE": 1.0})
    names = ", ".join(t for t, *_ in designs.get("pal_muxchain").inputs)
    assert err and "--tdrv-input NOPE: not a primary input of pal_muxchain" in err and f"({names})" in err


@pytest.mark.parametrize("tdrv,ok", [(PERIOD / 2 - 0.001, True), (PERIOD / 2, False),
                                     (-PERIOD / 2 + 0.001, True), (-PERIOD / 2, False)])
def test_tdrv_within_half_a_period(tmp_path, tdrv, ok):
    s, err = flow(tmp_path, mux_alone(), use_sdf=False, lib="", tdrv_inputs={"IS": tdrv})
    if ok:
        assert err is None and s["inputs"][2]["tdrv_ns"] == tdrv
    else:
        assert err and "--tdrv of IS must lie within +-half a period" in err
