"""The committed reports are the build's: a change in layout or figures must be committed
with its report (make reports-update), so the reports read true in a diff. pal_buf.txt's
per-corner rows are what a timer reads from the committed Liberty and what the build's chain,
Icarus, libcompare and libcheck files say; a missing or bad one is named."""
import json
import math
import pathlib
import re

import pytest

from signoff import figures, goals, report
from signoff.sim import corners, libmodel

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAMES = ["pal_buf.txt", "not_yet_met.txt", "pal_chain8.txt", "grid.txt"]
CORNER = "tt_1p20V_27C"


@pytest.mark.parametrize("name", NAMES)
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
    """The two rows of `corner` in pal_buf.txt: the Liberty one and the chain/verdict one."""
    rows = [ln.split() for ln in text.splitlines() if ln.startswith(f"  {corner} ")]
    assert len(rows) == 2, f"pal_buf.txt: {len(rows)} rows for {corner}, expected 2"
    return rows


@pytest.mark.parametrize("corner", list(corners.LIB_CORNERS))
def test_pal_buf_report_reads_the_committed_liberty(build, corner):
    """Recomputed here from libmodel directly: pal_buf_p0 at the chain's frequency, index_1 the
    sine's 10-90 % time, fanout 1 = pal_buf_p1's A pin, slack with pal_buf_p1 driving."""
    text = (build / "reports" / "pal_buf.txt").read_text()
    lib_row = _rows(text, corner)[0]
    f = json.loads((build / "sim" / f"chain_{corner}.json").read_text())["freq_hz"]
    lib = libmodel.Library(ROOT / "liberty" / f"acorn_pal_{corner}.lib")
    c, n = lib.cell("pal_buf_p0"), lib.cell("pal_buf_p1")
    tr, T = math.asin(0.8) / math.pi / f * 1e9, 1e9 / f
    load = n.attr("A", "capacitance")
    d = n.arc("F", "cell_rise", tr, c.attr("A", "capacitance"))
    su_t, _, su = c.constraint("A", "setup")
    ho_t, _, ho = c.constraint("A", "hold")
    su_v = libmodel.interp(su["index_1"], [], su["values"], tr)
    ho_v = libmodel.interp(ho["index_1"], [], ho["values"], tr)
    lk = c.leakage()
    want = [corner, f"{c.arc('F', 'cell_rise', tr, load):.3f}", f"{c.arc('F', 'cell_fall', tr, load):.2f}",
            f"{su_v:.2f}", f"{ho_v:.2f}", f"{libmodel.window_slack(su_t, su_v, T, d):.2f}",
            f"{libmodel.window_slack(ho_t, ho_v, T, d):.2f}", f"{c.energy(tr, load):.3f}",
            figures.sig(lk["PC"]), figures.sig(lk["!PC"]), f"{c.attr('F', 'max_capacitance'):.1f}",
            f"{c.attr('PC', 'min_period'):.2f}"]
    assert lib_row == want


@pytest.mark.parametrize("corner", list(corners.LIB_CORNERS))
def test_pal_buf_report_quotes_each_corner_verdict(build, corner):
    text = (build / "reports" / "pal_buf.txt").read_text()
    row = " ".join(_rows(text, corner)[1])
    r = json.loads((build / "sim" / f"chain_{corner}.json").read_text())
    assert row.startswith(f"{corner} {'pass' if r['pass'] else 'FAIL'} {r['energy_fj_per_stage_cycle']:.3f} "
                          f"{r['worst_margin_v'] * 1e3:.0f} ")
    rtl = (build / "sim" / f"compare_{corner}.txt").read_text().strip().splitlines()[-1]
    assert rtl.split(": ", 1)[1] in row
    lc = re.search(r"(\d+) numbers compared, (\d+) differences .*: (PASS|FAIL)$",
                   (build / "liberty" / f"compare_{corner}.txt").read_text().strip().splitlines()[-1])
    assert f"{lc.group(3)} {lc.group(2)}/{lc.group(1)}" in row
    chk = json.loads((build / "liberty" / f"libcheck_{corner}.json").read_text())
    assert row.endswith(f"{'PASS' if chk['pass'] else 'FAIL'} {len(chk['problems'])}/{len(chk['checks'])} "
                        f"{chk['set']}")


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
    assert f"chain_{first}.json" in err and "make lib" in err
    assert not (tmp_path / "r" / "pal_buf.txt").exists()
