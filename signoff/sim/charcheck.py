"""CLI: the characterization bench's ngspice options have converged. A few points of every
kind (a fast loaded table point, a slow leaky one, a light one, a shifted search point) run
with charbench.OPTIONS and again with the grid's tight bench.OPTIONS (trtol 1); every figure
must agree within the tolerances below, far inside the Liberty's 1 % regeneration gate.

  $PYTHON_EXE -m signoff.sim.charcheck --netlist P0 --netlist P1 [--workers N] [--out JSON]
      [--cell pal_mux2]      (the same points on another cell's bench; its netlists too)
Exit 0 when every figure agrees, 1 when one does not, 2 on bad input."""
import argparse
import json
import pathlib
import sys
from dataclasses import replace

from signoff import runutil

from . import bench, charbench, charcell, charsearch, ngspice

REL = 0.0025           # delays, transitions, energies, capacitances (table points)
ABS_PS = 1.0           # or this, for times
ABS_FF = 0.5           # or this, for pin charges / peak (at 1 MHz hot they are mostly leakage)
MARGIN_MV = 2.5        # every point: near a window's edge a margin moves fastest
POINTS = (     # table points (the slowest table row is 5 MHz), then search points (margins)
    charbench.Point(phase=0, freq=10e6, fanout=1, corner="tt", temp_c=27.0),
    charbench.Point(phase=1, freq=100e6, fanout=4, corner="ss", temp_c=-40.0),
    charbench.Point(phase=0, freq=5e6, fanout=2, corner="ff", temp_c=125.0),
    charbench.Point(phase=0, freq=100e6, fanout=1, corner="ss", temp_c=-40.0, shift=-1.25e-9,
                    steps_per_period=charsearch.SEARCH_STEPS, pattern=charsearch.SEARCH_PATTERN),
    charbench.Point(phase=0, freq=1e6, fanout=1, corner="ff", temp_c=125.0, shift=-5e-8,
                    steps_per_period=charsearch.SEARCH_STEPS, pattern=charsearch.SEARCH_PATTERN),
)


def compare(a: dict, b: dict, table=True, rel=REL, abs_ps=ABS_PS, margin_mv=MARGIN_MV) -> list[str]:
    """Problems of run a (the bench's options) against run b (tight); a search point
    (table=False) is judged on its margins only: searches use nothing else."""
    probs = []
    for k, x in a["margin_min_v"].items():
        if abs(x - b["margin_min_v"][k]) * 1e3 > margin_mv:
            probs.append(f"margin {k}: {x * 1e3:.2f} vs {b['margin_min_v'][k] * 1e3:.2f} mV")
    if not table:
        return probs
    for pin in ("F", "FB"):
        for k, x in a["arcs"][pin].items():
            y = b["arcs"][pin][k]
            if abs(x - y) > max(rel * abs(y), abs_ps * 1e-12):
                probs.append(f"{pin} {k}: {x * 1e9:.5f} vs {y * 1e9:.5f} ns")
    for k in ("energy_own_fj",):
        if abs(a[k] - b[k]) > rel * abs(b[k]):
            probs.append(f"{k}: {a[k]:.5f} vs {b[k]:.5f}")
    for k, x in a["cap_ff"].items():
        if abs(x - b["cap_ff"][k]) > max(rel * abs(b["cap_ff"][k]), ABS_FF):
            probs.append(f"cap {k}: {x:.4f} vs {b['cap_ff'][k]:.4f} fF")
    return probs


def points_for(cell: str) -> list:
    """POINTS for a registered cell: the library stage's as they are; another cell's table
    points with its table drive (segments), its search points with its first pair moving
    and the others held, as charjob runs them."""
    if cell == charcell.STAGE_CELL:
        return list(POINTS)
    c = charcell.check(charcell.describe(cell))
    pattern, drive, _ = charcell.segments(c, charbench.PATTERN)
    x = c.inputs[0][0]
    out = []
    for p in POINTS:
        if p.shift == 0:
            out.append(replace(p, cell=cell, pattern=pattern, drive=drive,
                               segment=len(charbench.PATTERN) if len(c.inputs) > 1 else 0))
        else:
            out.append(replace(p, cell=cell, drive=charcell.drive(c, x) if len(c.inputs) > 1 else (),
                               moved=(x,) if len(c.inputs) > 1 else ()))
    return out


def _one(job):
    pt, files = job
    cells = bench.Cells([pathlib.Path(f) for f in files]).resolve()
    return charbench.simulate(pt, cells, ("charcheck",))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--out")
    ap.add_argument("--cell", default=charcell.STAGE_CELL,
                    help="the registered cell whose bench is checked (default: the library stage, pal_buf)")
    a = ap.parse_args(argv)
    try:
        cells = bench.Cells([pathlib.Path(f) for f in a.netlist]).resolve()
        points = points_for(a.cell)
        for f in charcell.describe(a.cell).forms:
            cells.find(f, list(charcell.describe(a.cell).ports))
    except SystemExit as e:
        print(f"charcheck: {e}", file=sys.stderr)
        return 2
    jobs = [(p, a.netlist) for p in points] + [(replace(p, options=bench.OPTIONS), a.netlist) for p in points]
    res = ngspice.pool_map(_one, jobs, a.workers)
    rows, bad = [], []
    for p, x, y in zip(points, res[:len(points)], res[len(points):]):
        probs = compare(x, y, table=p.shift == 0)
        rows.append({"point": p.tag(), "problems": probs, "seconds": [x["seconds"], y["seconds"]]})
        bad += [f"{p.tag()}: {q}" for q in probs]
    out = {"cell": a.cell, "options": charbench.OPTIONS, "tight": bench.OPTIONS, "rel": REL, "abs_ps": ABS_PS, "abs_ff": ABS_FF,
           "margin_mv": MARGIN_MV, "points": rows, "pass": not bad}
    if a.out:
        runutil.atomic_write(a.out, json.dumps(out, indent=1) + "\n")
    for b in bad:
        print(f"charcheck: {b}", file=sys.stderr)
    print(f"charcheck: {'' if a.cell == charcell.STAGE_CELL else a.cell + ': '}{len(points)} points, {charbench.OPTIONS!r} against {bench.OPTIONS!r}: "
          + ("converged" if not bad else "NOT converged"))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())
