"""The committed reports are the build's: a change in layout or figures must be committed
with its report (make reports-update), so the reports read true in a diff. Every registered
cell (acorn/library.py) has one, reports/<cell>.txt: its per-corner rows are what a timer
reads from the committed Liberty and what the build's runs of the cell's design, Icarus,
libcompare and libcheck files say; a missing or bad one is named. pal_mux2, registered here
only, is refused today naming every missing input, and renders from stand-in inputs."""
import json
import math
import pathlib
import re

import pytest

from acorn import designs, library
from signoff import faults, dsinputs, figures, goals, report
from signoff.sim import corners, libmodel

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "tt_1p20V_27C"
CELLS = [c.name for c in library.all_cells()]
FIRST = next(iter(designs.DESIGNS))             # the block flow's design


def _files(cell: str) -> dict:
    design, _runs = dsinputs.design_of(library.cell(cell))
    return dsinputs.design_files(design.name)


def _names() -> list[str]:
    """Every report the build writes and reports/ holds: one a cell, the goals, the grid's and
    the block's, and whatever else is committed (a stale leftover fails too)."""
    want = [f"{c}.txt" for c in CELLS] + ["not_yet_met.txt", f"{FIRST}.txt",
                                          pathlib.Path(dsinputs.design_files(FIRST)["gridtext"]).name]
    return sorted(set(want) | {p.name for p in (ROOT / "reports").glob("*.txt")})


@pytest.mark.parametrize("name", _names())
def test_committed_report_is_current(build, name):
    built = (build / "reports" / name).read_text()
    committed = (ROOT / "reports" / name).read_text()
    assert built == committed, f"reports/{name} is stale: make reports-update"


def test_not_yet_met_list_names_its_figures(build):
    text = (build / "reports" / "not_yet_met.txt").read_text()
    for gid in goals.OPEN:
        g = goals.BY_ID[gid]
        assert f"{gid}: {g.figure}" in text and g.bound in text


def _rows(text, corner):
    """The two rows of `corner` in a cell's report: the Liberty one and the run/verdict one."""
    rows = [ln.split() for ln in text.splitlines() if ln.startswith(f"  {corner} ")]
    assert len(rows) == 2, f"{len(rows)} rows for {corner}, expected 2"
    return rows


@pytest.mark.parametrize("cell", CELLS)
def test_report_quotes_every_phase_form(build, cell):
    text = (build / "reports" / f"{cell}.txt").read_text()
    c = library.cell(cell)
    for form in c.forms:
        total = re.search(r"^total (\d+)", (build / "drc" / form / "summary.txt").read_text(), re.M).group(1)
        lvs = (build / "lvs" / form / "summary.txt").read_text().splitlines()[0].strip()
        assert f"\n{form}\n  DRC (kit, no density)   {total} errors\n  LVS (kit, vs hand CDL)  {lvs}\n" in text
    w, h = c.lef_size(c.forms[0])
    assert f"{w:.2f} x {h:.2f} um = {w * h:.2f} um2" in text


@pytest.mark.parametrize("corner", list(corners.LIB_CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_report_reads_the_committed_liberty(build, cell, corner):
    """Recomputed here from libmodel directly: the cell's first form at the run's frequency,
    index_1 the sine's 10-90 % time, fanout 1 = the other form's first input pin, slack with
    the other form driving."""
    c = library.cell(cell)
    form, nxt = c.forms[0], c.forms[1]
    pin, opin, own = c.inputs[0][0], c.outputs[0][0], c.clock(form)
    lib_row = _rows((build / "reports" / f"{cell}.txt").read_text(), corner)[0]
    f = json.loads((build / _files(cell)["runs"].format(corner=corner)).read_text())["freq_hz"]
    lib = libmodel.Library(ROOT / "liberty" / f"acorn_pal_{corner}.lib")
    lc, n = lib.cell(form), lib.cell(nxt)
    tr, T = math.asin(0.8) / math.pi / f * 1e9, 1e9 / f
    load = n.attr(pin, "capacitance")
    d = n.arc(opin, "cell_rise", tr, lc.attr(pin, "capacitance"))
    su_t, _, su = lc.constraint(pin, "setup")
    ho_t, _, ho = lc.constraint(pin, "hold")
    su_v = libmodel.interp(su["index_1"], [], su["values"], tr)
    ho_v = libmodel.interp(ho["index_1"], [], ho["values"], tr)
    lk = lc.leakage()
    want = [corner, f"{lc.arc(opin, 'cell_rise', tr, load):.3f}", f"{lc.arc(opin, 'cell_fall', tr, load):.2f}",
            f"{su_v:.2f}", f"{ho_v:.2f}", f"{libmodel.window_slack(su_t, su_v, T, d):.2f}",
            f"{libmodel.window_slack(ho_t, ho_v, T, d):.2f}", f"{lc.energy(tr, load):.3f}",
            figures.sig(lk[own]), figures.sig(lk["!" + own]), f"{lc.attr(opin, 'max_capacitance'):.1f}",
            f"{lc.attr(own, 'min_period'):.2f}"]
    assert lib_row == want


@pytest.mark.parametrize("corner", list(corners.LIB_CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_report_quotes_each_corner_verdict(build, cell, corner):
    files = _files(cell)
    row = " ".join(_rows((build / "reports" / f"{cell}.txt").read_text(), corner)[1])
    r = json.loads((build / files["runs"].format(corner=corner)).read_text())
    assert row.startswith(f"{corner} {'pass' if r['pass'] else 'FAIL'} {r['energy_fj_per_stage_cycle']:.3f} "
                          f"{r['worst_margin_v'] * 1e3:.0f} ")
    rtl = (build / files["rtl"].format(corner=corner)).read_text().strip().splitlines()[-1]
    assert rtl.split(": ", 1)[1] in row
    lc = re.search(r"(\d+) numbers compared, (\d+) differences .*: (PASS|FAIL)$",
                   (build / "liberty" / f"compare_{corner}.txt").read_text().strip().splitlines()[-1])
    assert f"{lc.group(3)} {lc.group(2)}/{lc.group(1)}" in row
    chk = json.loads((build / "liberty" / f"libcheck_{corner}.json").read_text())
    assert row.endswith(f"{'PASS' if chk['pass'] else 'FAIL'} {len(chk['problems'])}/{len(chk['checks'])} "
                        f"{chk['set']}")


@pytest.mark.parametrize("cell", CELLS)
def test_xcheck_and_tiecheck_only_where_the_design_has_them(build, cell):
    files = _files(cell)
    text = (build / "reports" / f"{cell}.txt").read_text()
    assert f"sign-off grid ({files['gridtext']}):" in text
    assert ("an independent bench (signoff/sim/xcheck.py" in text) == (build / files["xcheck"]).is_file()
    assert ("clamp-gate PMOS bulk:" in text) == (build / files["tiecheck"]).is_file()


# --- the readers on planted input (no build needed) ---------------------------------------

def _libcheck(tmp_path, **kw):
    r = {"corner": CORNER, "set": "quick", "pass": True, "problems": [],
         "checks": [{"check": "x", "sim": 1.0, "lib": 1.0, "unit": "ns", "pass": True}]}
    r.update(kw)
    p = tmp_path / f"libcheck_{CORNER}.json"
    p.write_text(json.dumps(r))
    return p


def test_libcheck_verdict_counts_and_names_a_bad_file(tmp_path):
    v = figures.libcheck_verdict(_libcheck(tmp_path), CORNER)
    assert v == {"set": "quick", "checks": 1, "failed": 0, "problems": 0, "pass": True}
    bad = _libcheck(tmp_path, **{"pass": False, "problems": ["x: simulated 2, Liberty 1"],
                                 "checks": [{"check": "x", "sim": 2.0, "lib": 1.0, "unit": "ns", "pass": False}]})
    assert figures.libcheck_verdict(bad, CORNER)["pass"] is False
    with pytest.raises(figures.InputError, match=f"libcheck_{CORNER}.json: corner"):
        figures.libcheck_verdict(_libcheck(tmp_path), "ss_1p20V_m40C")
    with pytest.raises(figures.InputError, match=f"libcheck_{CORNER}.json: pass is True with 1 problems"):
        figures.libcheck_verdict(_libcheck(tmp_path, problems=["x"]), CORNER)
    with pytest.raises(figures.MissingFile, match="libcheck_ff_1p20V_125C.json"):
        figures.libcheck_verdict(tmp_path / "libcheck_ff_1p20V_125C.json", "ff_1p20V_125C")


def test_libcompare_and_rtl_verdicts_read_the_last_line(tmp_path):
    p = tmp_path / f"compare_{CORNER}.txt"
    p.write_text("DIFF a: 1 vs 2\nlibcompare: 734 numbers compared, 1 differences (tolerance 1 %): FAIL\n")
    assert figures.libcompare_verdict(p) == {"numbers": 734, "diffs": 1, "pass": False}
    p.write_text("libcompare: 398 figures compared, 0 differences (tolerance 1 %): PASS\n")   # the old format
    with pytest.raises(figures.InputError, match=f"compare_{CORNER}.txt: last line"):
        figures.libcompare_verdict(p)
    q = tmp_path / "rtl.txt"
    q.write_text("stage 3: bit 5 differs\ncompare_rtl: DIFFER (8 stages)\n")
    assert figures.rtl_verdict(q) == "DIFFER (8 stages)"
    q.write_text("")
    with pytest.raises(figures.InputError, match="rtl.txt: empty"):
        figures.rtl_verdict(q)


def test_a_liberty_of_another_corner_is_refused(tmp_path):
    p = tmp_path / "acorn_pal_ss_1p20V_m40C.lib"
    p.write_text((ROOT / "liberty" / f"acorn_pal_{CORNER}.lib").read_text())
    with pytest.raises(figures.InputError, match=f"{p.name}: library 'acorn_pal_{CORNER}'"):
        figures.liberty_row(p, "ss_1p20V_m40C", 1e7)
    with pytest.raises(figures.MissingFile, match="acorn_pal_ff_1p20V_125C.lib"):
        figures.liberty_row(tmp_path / "acorn_pal_ff_1p20V_125C.lib", "ff_1p20V_125C", 1e7)


def test_report_names_the_first_missing_corner_file(tmp_path, capsys):
    assert report.main(["--build", str(tmp_path), "--out", str(tmp_path / "r")]) == 1
    err = capsys.readouterr().err
    first = next(iter(corners.LIB_CORNERS))
    for cell in CELLS:
        assert _files(cell)["runs"].format(corner=first) in err and "make lib" in err
    assert not (tmp_path / "r").exists()


# --- pal_mux2 (registered here only) against stand-in inputs ---------------------------------

MUX = "pal_mux2"


@pytest.fixture
def mux(monkeypatch):
    """pal_mux2 in the registry for this test (until the lead registers it)."""
    if MUX not in library.REGISTRY:
        monkeypatch.setattr(library, "REGISTRY", library.REGISTRY + [MUX])
    library.cell.cache_clear()
    yield library.cell(MUX)
    library.cell.cache_clear()            # no cached pal_mux2 outlives the registry entry


def _write(p: pathlib.Path, text: str):
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)


def _stand_ins(tmp_path, monkeypatch, cells, size=(20.16, 7.56)):
    """A build, Liberty folder and LEFs with everything the reports of `cells` read at CORNER
    (the made-up Liberty tests/cases/acorn_pal_mux2_made_up_tt.lib has the buffer's and the mux's forms);
    no xcheck/tiecheck JSON. Returns (build, lib_dir)."""
    b, lib_dir, lefs = tmp_path / "b", tmp_path / "lib", tmp_path / "lef"
    _write(lib_dir / f"acorn_pal_{CORNER}.lib", (ROOT / "tests/cases/acorn_pal_mux2_made_up_tt.lib").read_text())
    monkeypatch.setattr(library.Cell, "lef", lambda self, form: lefs / f"{form}.lef")
    for f in library.forms():
        _write(lefs / f"{f}.lef", f"MACRO {f}\n  SIZE {size[0]} BY {size[1]} ;\nEND {f}\n")
        _write(b / "drc" / f / "summary.txt", "total 0\n")
        _write(b / "lvs" / f / "summary.txt", "match\n")
        _write(b / "extra" / f"{f}.txt", f"EXTRA {f}: clean\n")
        _write(b / "lefcheck" / f"{f}.txt", f"LEFCHECK {f}: clean\n")
        _write(b / "netgen" / f / "summary.txt", "match\n")
    for rel in report.KIT_WIDE:
        _write(b / rel, "match\n" if rel.startswith("lvs/") else "total 0\n")
    _write(b / "xor/kit_xor.txt", "".join(f"KIT_XOR {f}: differs from every kit cell (0 same-size XORs, 0.00 s)\n"
                                          for f in library.forms()))
    _write(b / "liberty" / f"compare_{CORNER}.txt",
           "libcompare: 10 numbers compared, 0 differences (tolerance 1 %): PASS\n")
    _write(b / "liberty" / f"libcheck_{CORNER}.json", json.dumps(
        {"corner": CORNER, "set": "quick", "pass": True, "problems": [],
         "checks": [{"check": "x", "sim": 1.0, "lib": 1.0, "unit": "ns", "pass": True}]}))
    for cell in cells:
        files = _files(cell)
        _write(b / files["runs"].format(corner=CORNER), json.dumps({
            "pass": True, "bits": {"F3": "0110"}, "expected": {"F3": "0110"}, "worst_margin_peak_v": 0.9,
            "worst_margin_half_v": 0.5, "worst_margin_v": 0.5, "energy_fj_per_stage_cycle": 3.0,
            "freq_hz": 1e7, "corner": "tt", "temp_c": 27.0, "stages": 8, "pattern": "11101000",
            "margin_bound_v": 0.1, "netlists": [f"cells/{cell}/{cell}.cdl"]}))
        _write(b / files["rtl"].format(corner=CORNER), "compare_rtl: agree (8 stages)\n")
        _write(b / files["grid"], json.dumps({
            "margin_bound_mv": 100.0, "fmax_mhz": 50.0,
            "points": [{"id": "tt_27C_10MHz_11101000", "kind": "gate", "pass": True, "margin_mv": 321.0},
                       {"id": "ss_-40C_100MHz_11101000", "kind": "gate", "pass": False, "margin_mv": 42.0},
                       {"id": "tt_27C_200MHz_11101000", "kind": "explore", "pass": False, "margin_mv": 1.0}]}))
    return b, lib_dir


def _run(capsys, b, lib_dir, out, *cells):
    rc = report.main(["--build", str(b), "--out", str(out), "--lib-dir", str(lib_dir), "--corner", CORNER]
                     + [x for c in cells for x in ("--cell", c)])
    return rc, capsys.readouterr().err


def test_mux_today_names_everything_missing(mux, tmp_path, capsys, monkeypatch):
    """The build has nothing of the mux: one message names each of its files, nothing is written."""
    b, lib_dir = _stand_ins(tmp_path, monkeypatch, cells=[])
    files, out = _files(MUX), tmp_path / "r"
    (tmp_path / "lef" / f"{mux.forms[0]}.lef").unlink()
    (b / "drc" / mux.forms[1] / "summary.txt").unlink()
    text = (ROOT / "liberty" / f"acorn_pal_{CORNER}.lib").read_text()
    for form in mux.forms:                    # the committed file, the mux's groups taken out
        if f"cell ({form})" in text:
            a, z = faults._cell_span(text, form, "committed Liberty")
            text = text[:a] + text[z:]
    _write(lib_dir / f"acorn_pal_{CORNER}.lib", text)
    rc, err = _run(capsys, b, lib_dir, out, MUX)
    assert rc == 1 and "make lib" in err
    for want in (f"{mux.forms[0]}.lef: LEF not found", f"drc/{mux.forms[1]}/summary.txt: DRC summary not found",
                 f"acorn_pal_{CORNER}.lib: no cell {', '.join(mux.forms)} (not characterized yet)",
                 files["runs"].format(corner=CORNER), files["rtl"].format(corner=CORNER), files["grid"]):
        assert f"{MUX}: " in err and want in err, err
    assert err.count(f"\n  {MUX}: ") == 6 and not out.exists()


def test_mux_report_renders_from_stand_ins(mux, tmp_path, capsys, monkeypatch):
    b, lib_dir = _stand_ins(tmp_path, monkeypatch, list(dict.fromkeys(CELLS + [MUX])))
    rc, err = _run(capsys, b, lib_dir, tmp_path / "r", *dict.fromkeys(CELLS + [MUX]))
    assert rc == 0, err
    design, _ = dsinputs.design_of(mux)
    text = (tmp_path / "r" / f"{MUX}.txt").read_text()
    assert text.startswith(f"{MUX} sign-off (make lib); cornerMOSlv, 1.2 V PC peak; Liberty and the 10 MHz chain")
    assert "area            20.16 x 7.56 um = 152.41 um2 (both phase forms)" in text
    for f in mux.forms:
        assert f"\n{f}\n  DRC (kit, no density)   0 errors\n  LVS (kit, vs hand CDL)  match\n" in text
    assert "kit XOR (Activ, GatPoly, Metal1, 8 orientations): no cell equals a kit cell" in text
    assert f"fanout 1 ({mux.forms[1]}/A)" in text and "leak PC hi" in text
    assert f"the schematic 8-stage chain ({design.name}) at 10 MHz" in text
    row = " ".join(_rows(text, CORNER)[1])
    assert row == f"{CORNER} pass 3.000 500 agree (8 stages) PASS 0/10 PASS 0/1 quick"
    gridtext = dsinputs.design_files(design.name)["gridtext"]
    assert f"sign-off grid ({gridtext}): 1 of 2 gated points pass (margin >= 100 mV" in text
    assert "worst margin 42 mV at ss_-40C_100MHz_11101000; highest frequency passing every point 50 MHz" in text
    assert "xcheck" not in text and "clamp-gate" not in text        # no JSON of its design
    assert (tmp_path / "r" / f"{CELLS[0]}.txt").is_file()
    assert not (tmp_path / "r" / "not_yet_met.txt").exists()       # only with every cell


def test_xcheck_and_tiecheck_go_to_their_designs_report(mux, tmp_path, capsys, monkeypatch):
    b, lib_dir = _stand_ins(tmp_path, monkeypatch, list(dict.fromkeys(CELLS + [MUX])))
    own = _files(CELLS[0])
    _write(b / own["xcheck"], json.dumps({"pass": True, "xmargin_mv": 3.0, "xenergy_rel": 0.01, "points": [
        {"margin_diff_mv": -0.25, "energy_diff_rel": 0.0017}, {"margin_diff_mv": 0.1, "energy_diff_rel": -0.002}]}))
    _write(b / own["tiecheck"], json.dumps({"pass": True, "problems": [], "margin_tol_mv": 10.0,
                                            "energy_tol": 0.05, "rows": []}))
    rc, err = _run(capsys, b, lib_dir, tmp_path / "r", *dict.fromkeys(CELLS + [MUX]))
    assert rc == 0, err
    first = (tmp_path / "r" / f"{CELLS[0]}.txt").read_text()
    assert "at 2 points: agrees (margin within 3 mV, energy within 1%; worst differences 0.25 mV, 0.20%)" in first
    assert "\n\nclamp-gate PMOS bulk:" in first and first.endswith("VDD tie as good: yes\n")
    text = (tmp_path / "r" / f"{MUX}.txt").read_text()
    assert "xcheck" not in text and "clamp-gate" not in text


def test_a_form_the_kit_xor_has_not_compared_is_named(mux, tmp_path, capsys, monkeypatch):
    b, lib_dir = _stand_ins(tmp_path, monkeypatch, [MUX])
    xor = b / "xor/kit_xor.txt"
    _write(xor, "".join(ln + "\n" for ln in xor.read_text().splitlines() if mux.forms[1] not in ln))
    rc, err = _run(capsys, b, lib_dir, tmp_path / "r", MUX)
    assert rc == 1 and f"every cell: {xor}: no KIT_XOR verdict for {mux.forms[1]}" in err


def test_a_kit_cell_equal_is_shouted(mux, tmp_path, capsys, monkeypatch):
    b, lib_dir = _stand_ins(tmp_path, monkeypatch, [MUX])
    xor = b / "xor/kit_xor.txt"
    was = f"KIT_XOR {mux.forms[0]}: differs from every kit cell (0 same-size XORs, 0.00 s)"
    _write(xor, xor.read_text().replace(was, f"KIT_XOR {mux.forms[0]}: EQUAL to sg13g2_inv_1 (R0)"))
    rc, err = _run(capsys, b, lib_dir, tmp_path / "r", MUX)
    assert rc == 0, err
    assert (f"A CELL EQUALS A KIT CELL OR WAS NOT COMPARED: {mux.forms[0]} EQUAL to sg13g2_inv_1 (R0)"
            in (tmp_path / "r" / f"{MUX}.txt").read_text())


def test_forms_of_different_sizes_get_an_area_line_each(mux, tmp_path, capsys, monkeypatch):
    b, lib_dir = _stand_ins(tmp_path, monkeypatch, [MUX])
    _write(tmp_path / "lef" / f"{mux.forms[1]}.lef", "MACRO x\n  SIZE 20.16 BY 7.57 ;\nEND x\n")
    rc, err = _run(capsys, b, lib_dir, tmp_path / "r", MUX)
    assert rc == 0, err
    text = (tmp_path / "r" / f"{MUX}.txt").read_text()
    assert f"area {mux.forms[0]}  20.16 x 7.56 um" in text and f"area {mux.forms[1]}  20.16 x 7.57 um" in text


def test_no_frequency_passing_the_grid_is_said(mux, tmp_path, capsys, monkeypatch):
    b, lib_dir = _stand_ins(tmp_path, monkeypatch, [MUX])
    g = b / _files(MUX)["grid"]
    _write(g, g.read_text().replace('"fmax_mhz": 50.0', '"fmax_mhz": null'))
    rc, err = _run(capsys, b, lib_dir, tmp_path / "r", MUX)
    assert rc == 0, err
    assert "NO FREQUENCY PASSES EVERY POINT" in (tmp_path / "r" / f"{MUX}.txt").read_text()
    _write(g, json.dumps({"margin_bound_mv": 100.0, "fmax_mhz": None, "points": []}))
    rc, err = _run(capsys, b, lib_dir, tmp_path / "r", MUX)
    assert rc == 1 and f"{g}: malformed points (no gated points)" in err
