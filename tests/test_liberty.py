"""The Liberty files: every corner present and readable by the tools a user has, the
regeneration gate (1 %) and the re-simulation gate (5 % or 2 ps) just past their limits on
both sides, and the merge's errors."""
import json
import re
import shutil
import subprocess
import sys

import pytest

from acorn import designs, library
from signoff.sim import corners, libcheck, libcompare, liberty

ROOT = liberty.ngspice.ROOT
P0, P1 = designs.chain_forms()
CHAIN_CDL = str(library.cell(designs.CHAIN_CELL).cdl)
LIBS = {c: ROOT / "liberty" / f"acorn_pal_{c}.lib" for c in corners.LIB_CORNERS}
TT = LIBS["tt_1p20V_27C"]


def test_every_corner_is_committed_and_named_like_the_kits():
    found = sorted(p.name for p in (ROOT / "liberty").glob("*.lib"))
    assert found == sorted(p.name for p in LIBS.values())
    for name in corners.LIB_CORNERS:
        assert re.fullmatch(r"(tt|ss|ff|sf|fs)_\dp\d\dV_m?\d+C", name), name


@pytest.mark.parametrize("corner", list(LIBS))
def test_liberty_parser_reads_every_group(corner):
    from liberty.parser import parse_liberty
    lib = parse_liberty(LIBS[corner].read_text())
    cells = {c.args[0]: c for c in lib.get_groups("cell")}
    assert set(cells) == set(library.forms())
    for name, c in cells.items():
        cell, _ = library.form(name)
        own = cell.clock(name)
        pins = {p.args[0]: p for p in c.get_groups("pin")}
        assert len(c.get_groups("leakage_power")) == 2
        assert pins[own].get_groups("internal_power")
        for p in cell.input_pins:
            types = sorted(t["timing_type"] for t in pins[p].get_groups("timing"))
            assert types == ["hold_falling", "setup_rising"], (name, p, types)
        for p in cell.output_pins:
            types = sorted(t["timing_type"] for t in pins[p].get_groups("timing"))
            assert types == ["falling_edge", "rising_edge"]
            assert pins[p].get_groups("internal_power")


@pytest.mark.parametrize("corner", list(LIBS))
def test_yosys_reads_it(tmp_path, corner):
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIBS[corner]}"],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr


def _scaled(src, dst, pattern, factor=None, value=None):
    """A copy with the first number after `pattern` scaled (or replaced)."""
    text = src.read_text()
    m = re.search(pattern + r'[^"]*"\s*(-?[\d.]+)', text, flags=re.S)
    assert m, pattern
    v = float(m.group(1))
    new = f"{v * factor:.6f}" if factor is not None else f"{value:.6f}"
    dst.write_text(text[:m.start(1)] + new + text[m.end(1):])
    return v


@pytest.mark.parametrize("factor, ok", [(1.011, False), (1.009, True), (0.989, False), (0.991, True)])
def test_regeneration_gate_one_percent(tmp_path, factor, ok):
    bad = tmp_path / "x.lib"
    v = _scaled(TT, bad, r"setup_rising;\s*rise_constraint \(pal_window\) \{.*?values \(", factor)
    assert abs(v * 0.01) > libcompare.ABS["time"]           # the relative bound decides here
    diffs, n, _ = libcompare.compare(TT, bad)
    assert (not diffs) == ok, diffs


@pytest.mark.parametrize("value, ok", [(0.0011, False), (0.0009, True), (-0.0011, False)])
def test_regeneration_gate_absolute_floor(tmp_path, value, ok):
    # the extra energy of the lightest load is 0 fJ: only the floor can decide there
    bad = tmp_path / "x.lib"
    v = _scaled(TT, bad, r"pin \(F\).*?internal_power \(\) \{.*?rise_power \(pal_energy_load\) \{.*?values \( \\\s*", value=value)
    assert v == 0.0
    diffs, n, _ = libcompare.compare(TT, bad)
    assert (not diffs) == ok, diffs


@pytest.mark.parametrize("rel, ok", [(1.051, False), (1.049, True), (0.949, False), (0.951, True)])
def test_resimulation_gate_five_percent(rel, ok):
    assert libcheck.agree(1.0 * rel, 1.0, libcheck.REL, libcheck.ABS_PS / 1e3) == ok


@pytest.mark.parametrize("d_ps, ok", [(2.1, False), (1.9, True), (-2.1, False), (-1.9, True)])
def test_resimulation_gate_two_ps(d_ps, ok):
    lib = 0.020                                          # 20 ps: 5 % is 1 ps, the 2 ps decide
    assert libcheck.agree(lib + d_ps / 1e3, lib, libcheck.REL, libcheck.ABS_PS / 1e3) == ok


def test_merge_refuses_a_job_of_another_corner(tmp_path):
    job = tmp_path / "job.json"
    job.write_text(json.dumps({"cell": P0, "phase": 0, "corner": "ss_1p20V_m40C", "points": [],
                               "window": {}, "max_load": {}, "max_freq": {}, "leakage": {}}))
    out = tmp_path / "out.lib"
    shutil.copy(TT, out)
    p = subprocess.run([sys.executable, "-m", "signoff.sim.liberty", "--corner", "tt_1p20V_27C",
                        "--job", str(job), "--out", str(out)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert str(job) in p.stderr and "ss_1p20V_m40C" in p.stderr
    assert out.read_text() == TT.read_text()                # the earlier output is kept


def test_merge_refuses_a_file_that_is_no_job(tmp_path):
    job = tmp_path / "job.json"
    job.write_text("{}")
    p = subprocess.run([sys.executable, "-m", "signoff.sim.liberty", "--corner", "tt_1p20V_27C",
                        "--job", str(job), "--out", str(tmp_path / "o.lib")], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "not a characterization job" in p.stderr


def test_charjob_refuses_an_unknown_corner_and_cell(tmp_path):
    for args, word in ((["--corner", "nokit_1p20V_27C", "--cell", P0], "nokit_1p20V_27C"),
                       (["--corner", "tt_1p20V_27C", "--cell", designs.CHAIN_CELL], designs.CHAIN_CELL)):
        p = subprocess.run([sys.executable, "-m", "signoff.sim.charjob", *args, "--netlist",
                            CHAIN_CDL, "--out", str(tmp_path / "j.json")],
                           capture_output=True, text=True, cwd=ROOT)
        assert p.returncode == 2 and word in p.stderr, p.stderr
        assert not (tmp_path / "j.json").exists()


def test_libcheck_names_a_missing_liberty(tmp_path):
    p = subprocess.run([sys.executable, "-m", "signoff.sim.libcheck", "--lib", str(tmp_path / "none.lib"),
                        "--netlist", CHAIN_CDL], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "none.lib" in p.stderr


def test_libcheck_refuses_an_unknown_corner(tmp_path):
    bad = tmp_path / "x.lib"
    bad.write_text(TT.read_text().replace("library (acorn_pal_tt_1p20V_27C)", "library (acorn_pal_nokit_1p20V_27C)"))
    p = subprocess.run([sys.executable, "-m", "signoff.sim.libcheck", "--lib", str(bad),
                        "--netlist", CHAIN_CDL], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and "nokit_1p20V_27C" in p.stderr


def _run(d_ps=0.0, d_rel=0.0, d_mv=0.0):
    arcs = {p: {"rise_d": 1e-9 * (1 + d_rel) + d_ps * 1e-12, "fall_d": -6e-9} for p in ("F", "FB")}
    return {"arcs": arcs, "energy_own_fj": 2.0 * (1 + d_rel), "cap_ff": {"A": 4.0},
            "margin_min_v": {"A": 0.2 + d_mv * 1e-3, "AB": 0.2}}


@pytest.mark.parametrize("kw, ok", [({"d_rel": 0.0026}, False), ({"d_rel": 0.0024}, True),
                                    ({"d_rel": -0.0026}, False), ({"d_mv": 2.6}, False),
                                    ({"d_mv": -2.4}, True), ({"d_mv": -2.6}, False)])
def test_charcheck_gate(kw, ok):
    from signoff.sim import charcheck
    assert (not charcheck.compare(_run(**kw), _run())) == ok


def test_charcheck_search_points_are_judged_on_margins_only():
    from signoff.sim import charcheck
    assert not charcheck.compare(_run(d_rel=0.01), _run(), table=False)
    assert charcheck.compare(_run(d_mv=3), _run(), table=False)


def test_extraction_is_written_in_one_order():
    """Magic's capacitor order changes from run to run; pex writes one canonical order, so
    two builds simulate the same netlist text (a window's edge moved by 49 mV otherwise)."""
    from signoff import pex
    a = ".subckt x A B C\nX0 A B C VSS sg13_lv_nmos w=1u l=1u\nC0 B A 1f\nC1 C A 0\nC2 A VDD 2f\n.ends\n"
    b = ".subckt x A B C\nX0 A B C VSS sg13_lv_nmos w=1u l=1u\nC0 A VDD 2f\nC1 A B 1f\nC2 A C 0\n.ends\n"
    assert pex.canonical_caps(a) == pex.canonical_caps(b)
    assert "C0 A B 1f\nC1 A C 0\nC2 A VDD 2f\n" in pex.canonical_caps(a)


def _m(margin_mv=200.0, next_mv=200.0, bits=True, errors=()):
    return {"bits_ok": bits, "errors": list(errors), "measurable": not errors,
            "margin_min_v": {"A": margin_mv / 1e3, "AB": 0.3},
            "margin_v": margin_mv / 1e3, "margin_next_v": next_mv / 1e3}


@pytest.mark.parametrize("kw, ok", [({"margin_mv": 100.1}, True), ({"margin_mv": 99.9}, False),
                                    ({"bits": False}, False), ({"errors": ["F rise_t: no measurement"]}, False)])
def test_search_pass_gate(kw, ok):
    """The characterizer's searches pass a run at the grid's 100 mV bound, not below it."""
    from signoff.sim import charsearch
    assert charsearch.passes(_m(**kw)) == ok


@pytest.mark.parametrize("kw, ok", [({"margin_mv": 100.1}, True), ({"margin_mv": 99.9}, False),
                                    ({"next_mv": 100.1}, True), ({"next_mv": 99.9}, False)])
def test_libcheck_run_pass_gate(kw, ok):
    assert libcheck.run_passes([_m(**kw)]) == ok


@pytest.mark.parametrize("d, ok", [(0.011, False), (0.009, True), (-0.011, False), (-0.009, True)])
def test_libcheck_leakage_floor(d, ok):
    # 0.1 pW: 5 % is 0.005 pW, the 0.01 pW floor decides
    assert libcheck.agree(0.1 + d, 0.1, libcheck.REL, libcheck.ABS_LEAK_PW) == ok


@pytest.mark.parametrize("d_ff, ok", [(0.51, False), (0.49, True), (-0.51, False)])
def test_charcheck_capacitance_floor(d_ff, ok):
    from signoff.sim import charcheck
    a, b = _run(), _run()
    b["cap_ff"] = {"A": 4.0 + d_ff}
    assert (not charcheck.compare(a, b)) == ok
