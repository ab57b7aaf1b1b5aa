"""CLI: merge one corner's characterization jobs (charjob JSON, one a cell) into its Liberty.

  $PYTHON_EXE -m signoff.sim.liberty --corner tt_1p20V_27C
      --job build/liberty/jobs/tt_1p20V_27C/pal_buf_p0.json --job ...
      [--out liberty/acorn_pal_tt_1p20V_27C.lib] [--lef build/lef/pal_mux2_p0.lef ...]

The groups and their conventions: signoff/sim/libwriter.py (and the file's header). Areas
come from the committed LEFs (cells/<generator>/<cell>.lef, SIZE). Every job must be of
this corner and carry every figure; nothing is written otherwise (2). --lef FILE (repeatable)
gives the area of a cell whose LEF is not committed yet (its MACRO's SIZE). Output goes to a
temp name, then is renamed: a failed merge leaves the earlier file in place."""
import argparse
import json
import pathlib
import re
import sys

from signoff import runutil

from . import corners, libwriter, ngspice

sys.path.insert(0, str(ngspice.ROOT))
from acorn import library  # noqa: E402

NEEDED = ("cell", "phase", "corner", "points", "window", "max_load", "max_freq", "leakage")


def lib_path(corner_name: str) -> pathlib.Path:
    return ngspice.ROOT / "liberty" / f"acorn_pal_{corner_name}.lib"


def lef_area(cell: str, lefs=()) -> float:
    """The cell's area from its committed LEF (cells/<cell>/<form>.lef), or from the first of
    `lefs` (--lef: e.g. a freshly built LEF of a cell not yet committed) with a MACRO of
    that name."""
    for gen, name, _ in library.cells():
        if name == cell:
            lef = ngspice.ROOT / "cells" / gen / f"{cell}.lef"
            break
    else:
        raise SystemExit(f"cell {cell}: not in the library (acorn/library.py)")
    for f in lefs:
        f = pathlib.Path(f)
        if not f.is_file():
            raise SystemExit(f"{f}: LEF not found")
        m = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (re.escape(cell), re.escape(cell)),
                      f.read_text(), flags=re.S | re.M)
        if m:
            lef, text = f, m.group(1)
            break
    else:
        if not lef.is_file():
            raise SystemExit(f"{lef}: no LEF for the area (or give one with --lef)")
        text = lef.read_text()
    m = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text)
    if not m:
        raise SystemExit(f"{lef}: no SIZE statement for {cell}")
    return float(m.group(1)) * float(m.group(2))


def read_job(path, corner_name: str) -> dict:
    p = pathlib.Path(path)
    try:
        job = json.loads(p.read_text())
    except (OSError, ValueError) as e:
        raise SystemExit(f"{p}: not a readable job ({e})") from None
    missing = [k for k in NEEDED if k not in job]
    if missing:
        raise SystemExit(f"{p}: not a characterization job (no {', '.join(missing)})")
    if job["corner"] != corner_name:
        raise SystemExit(f"{p}: a job of corner {job['corner']}, not {corner_name}")
    return job


def rel(f) -> str:
    r = pathlib.Path(f).resolve()
    return str(r.relative_to(ngspice.ROOT)) if r.is_relative_to(ngspice.ROOT) else str(f)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--job", action="append", required=True)
    ap.add_argument("--out")
    ap.add_argument("--lef", action="append", default=[],
                    help="a LEF file whose MACRO SIZE gives a cell's area (before its LEF is committed)")
    a = ap.parse_args(argv)
    try:
        lc = corners.lib_corner(a.corner)
        jobs = {}
        for f in a.job:
            j = read_job(f, lc.name)
            if j["cell"] in jobs:
                raise SystemExit(f"{f}: a second job for {j['cell']}")
            jobs[j["cell"]] = j
        areas = {cell: lef_area(cell, a.lef) for cell in jobs}
        names = sorted({rel(n) for j in jobs.values() for n in j.get("netlists", [])})
        txt = libwriter.text(lc, jobs, areas, names)
    except SystemExit as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 2
    out = pathlib.Path(a.out) if a.out else lib_path(lc.name)
    runutil.atomic_write(out, txt)
    print(f"{out}: {len(jobs)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
