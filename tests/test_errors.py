"""Bad input: a clear error that names the file and the problem, and earlier good outputs
stay in place."""
import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from acorn import designs, library

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, *args], capture_output=True, text=True, cwd=ROOT, env=env)


@pytest.mark.parametrize("form", library.forms())
def test_lvs_names_a_cdl_without_the_cell(build, tmp_path, form):
    p = _run("-m", "signoff.lvs", str(build / f"gds/{form}.gds"), str(CASES / "no_subckt.cdl"),
             form, str(tmp_path / "lvs"))
    assert p.returncode == 1
    assert "no_subckt.cdl" in p.stdout and f"no .SUBCKT {form}" in p.stdout


def test_libcompare_names_a_broken_liberty():
    p = _run("-m", "signoff.sim.libcompare", "liberty/acorn_pal_tt_1p20V_27C.lib", str(CASES / "broken.lib"))
    assert p.returncode != 0
    assert "broken.lib" in p.stdout + p.stderr


@pytest.mark.parametrize("form", [c.forms[0] for c in library.all_cells()])
def test_charjob_on_a_bad_netlist_keeps_the_old_job(tmp_path, form):
    out = tmp_path / f"{form}.json"
    out.write_text("{}")
    p = _run("-m", "signoff.sim.charjob", "--corner", "tt_1p20V_27C", "--cell", form,
             "--netlist", str(CASES / "no_subckt.cdl"), "--out", str(out))
    assert p.returncode == 2
    # it names the first subcircuit it misses: the form, or a library stage its bench needs
    err = p.stdout + p.stderr
    assert any(f"'{f}' not found" in err for f in (form, *designs.chain_forms())), err
    assert "no_subckt.cdl" in err and out.read_text() == "{}"


@pytest.mark.parametrize("cell", library.all_cells(), ids=lambda c: c.name)
def test_generator_refuses_an_unknown_phase(cell):
    bad = f"p{len(cell.phases)}"
    assert bad not in cell.phases
    with pytest.raises(ValueError, match=f"unknown phase '{bad}'"):
        cell.generator().draw(bad)


def test_chain_refuses_no_stages(tmp_path):
    p = _run("cells/pal_chain/pal_chain.py", "0", str(tmp_path))
    assert p.returncode != 0 and "at least one stage" in p.stderr


def test_report_names_what_is_missing(tmp_path):
    p = _run("-m", "signoff.report", "--build", str(tmp_path / "nothing"), "--out", str(tmp_path / "r"))
    assert p.returncode == 1 and "nothing" in p.stderr and "make lib" in p.stderr


def test_rtl_comparison_catches_a_flipped_bit(build, tmp_path):
    rtl = json.loads((build / "verilog/tt_1p20V_27C/bits.json").read_text())
    s = rtl["nets"]["F3"]["bits"]
    rtl["nets"]["F3"]["bits"] = s[:5] + ("0" if s[5] == "1" else "1") + s[6:]
    bad = tmp_path / "bits.json"
    bad.write_text(json.dumps(rtl))
    analog = build / "sim/chain_tt_1p20V_27C.json"
    p = _run("-m", "signoff.sim.compare_rtl", str(analog), str(bad), "--drop", "4")
    where = "F3 (s3)" if "nets" in json.loads(analog.read_text()) else "stage 3"
    assert p.returncode == 1 and where in p.stdout, p.stdout
