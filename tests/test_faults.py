"""Planted faults: each damages a copy of a good output and must be caught by its check.
A fault that is not caught fails here (signoff/faults.py lists them)."""
import json
import subprocess
import sys

import pytest

from signoff import drc, extra, faults, lefcheck, lvs

CELL = faults.CELL
LIB_CORNER = "tt_1p20V_27C"     # the Liberty damages are planted in this corner's file


@pytest.mark.parametrize("name", list(faults.FAULTS))
def test_fault_is_caught(build, tmp_path, name):
    fn, catcher, kind = faults.FAULTS[name]
    gds = build / "gds" / f"{CELL}.gds"
    if kind == "gds":
        bad = fn(gds, tmp_path / f"{name}.gds")
    elif kind == "lef":
        bad = fn(build.parent / "cells/pal_buf" / f"{CELL}.lef", tmp_path / f"{name}.lef")
    else:
        bad = fn(build.parent / "liberty" / f"acorn_pal_{LIB_CORNER}.lib", tmp_path / f"{name}.lib")

    if catcher == "drc":
        r = drc.run(bad, CELL, tmp_path / "drc")
        assert not r.ok and r.total > 0, r.text()
    elif catcher == "lvs":
        r = lvs.run(bad, build.parent / "cells/pal_buf/pal_buf.cdl", CELL, tmp_path / "lvs")
        assert not r.ok and not r.error, r.text()
    elif catcher == "extra":
        found = extra.check(bad, CELL)
        assert any(f.startswith("FFB") for f in found), found
        # and the kit's own DRC does not see it: this is our rule, stricter than the kit's
        assert drc.run(bad, CELL, tmp_path / "drc").ok
    elif catcher == "lef":
        found = lefcheck.check(bad, gds, CELL)
        assert any("not on the layout" in f for f in found), found
    elif catcher == "libcheck":
        pex = [build / "pex" / c / f"{c}.pex.spice" for c in ("pal_buf_p0", "pal_buf_p1")]
        out = tmp_path / "libcheck.json"
        cmd = [sys.executable, "-m", "signoff.sim.libcheck", "--lib", str(bad), "--set", "full",
               "--workers", "2", "--out", str(out)] + [a for p in pex for a in ("--netlist", str(p))]
        p = subprocess.run(cmd, capture_output=True, text=True, cwd=build.parent)
        assert p.returncode == 1, p.stdout + p.stderr
        assert json.loads(out.read_text())["pass"] is False
    else:
        pytest.fail(f"fault {name}: unknown catcher {catcher}")
