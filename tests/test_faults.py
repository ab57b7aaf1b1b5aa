"""Planted faults: each damages a copy of a good output and must be caught by its check.
A fault that is not caught fails here (signoff/faults.py lists them and where they apply:
every fault on every registered cell whose drawing it applies to)."""
import json
import os
import subprocess
import sys

import pytest

from acorn import library
from signoff import drc, extra, faults, lefcheck, lvs

LIB_CORNER = "tt_1p20V_27C"     # the Liberty damages are planted in this corner's file


@pytest.mark.parametrize("name,form", faults.cases(), ids=[f"{n}-{f}" for n, f in faults.cases()])
def test_fault_is_caught(build, tmp_path, name, form):
    fn, catcher, kind = faults.FAULTS[name]
    cell, _ = library.form(form)
    gds = build / "gds" / f"{form}.gds"
    if kind == "gds":
        bad = faults.plant(name, form, gds, tmp_path / f"{name}.gds")
    elif kind == "lef":
        bad = faults.plant(name, form, cell.lef(form), tmp_path / f"{name}.lef")
    else:
        bad = faults.plant(name, form, build.parent / "liberty" / f"acorn_pal_{LIB_CORNER}.lib",
                           tmp_path / f"{name}.lib")

    if catcher == "drc":
        r = drc.run(bad, form, tmp_path / "drc")
        assert not r.ok and r.total > 0, r.text()
    elif catcher == "lvs":
        r = lvs.run(bad, cell.cdl, form, tmp_path / "lvs")
        assert not r.ok and not r.error, r.text()
    elif catcher == "extra":
        found = extra.check(bad, form)
        assert any(f.startswith("FFB") for f in found), found
        # and the kit's own DRC does not see it: this is our rule, stricter than the kit's
        assert drc.run(bad, form, tmp_path / "drc").ok
    elif catcher == "lef":
        found = lefcheck.check(bad, gds, form)
        assert any("not on the layout" in f for f in found), found
    elif catcher == "libcheck":
        pex = [build / "pex" / f / f"{f}.pex.spice" for f in library.forms()]
        out = tmp_path / "libcheck.json"
        workers = str(max(2, len(os.sched_getaffinity(0))))
        which, kinds = faults.LIB_CHECK[name]
        cmd = [sys.executable, "-m", "signoff.sim.libcheck", "--lib", str(bad), "--cell", cell.name,
               "--set", which, "--kinds", kinds, "--workers", workers,
               "--out", str(out)] + [a for p in pex for a in ("--netlist", str(p))]
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=build.parent)
        assert p.returncode == 1, p.stdout + p.stderr
        assert json.loads(out.read_text())["pass"] is False
    else:
        pytest.fail(f"fault {name}: unknown catcher {catcher}")


def test_every_liberty_fault_names_its_check():
    assert {n for n, (_, c, _) in faults.FAULTS.items() if c == "libcheck"} == set(faults.LIB_CHECK)


def test_every_fault_applies_somewhere():
    where = {n for n, _ in faults.cases()}
    assert where == set(faults.FAULTS), set(faults.FAULTS) - where


def test_every_cell_gets_the_generic_faults():
    """The faults that need no cell-specific shape reach every registered cell."""
    generic = [n for n in faults.FAULTS if n not in faults.NEEDS and n not in faults.PAIRS_NEEDED]
    for cell in library.all_cells():
        for n in generic:
            assert (n, cell.forms[0]) in faults.cases(), (n, cell.name)
