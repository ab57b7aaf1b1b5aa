"""CLI: characterize ONE cell at ONE Liberty corner; all its figures as one JSON (a job).
Jobs are merged into a Liberty file per corner by signoff.sim.liberty, so a change to one
cell re-runs only its jobs.

  $PYTHON_EXE -m signoff.sim.charjob --cell pal_buf_p0 --corner tt_1p20V_27C
      --netlist build/pex/pal_buf_p0/pal_buf_p0.pex.spice
      --netlist build/pex/pal_buf_p1/pal_buf_p1.pex.spice
      [--workers N] --out build/liberty/jobs/tt_1p20V_27C/pal_buf_p0.json

What a job runs on the characterization bench (charbench), every count fixed:
  table     the corner's table frequencies x loads: fanout 1, 2, 4 real stages, and
            fanout 1 + the largest passing grounded C (max_load); every point must carry
            the pattern. Delays, transitions, energy from the own clock, pin charges.
  window    at the window frequencies, fanout 1: the input's arrival window (charsearch)
  max_load  at the fastest table frequency, fanout 1 + grounded C (charsearch.max_load)
  max_freq  at that load (charsearch.max_freq): min_period
  leakage   clocks stopped, own clock high and low (charbench.leakage)
The cell's phase form is the last part of its name (_p0: PC, _p1: PCB); both forms must
be in the netlists (the DUT's neighbours are real stages of the other form).
Output goes to a .tmp and is renamed: a failed job leaves the earlier JSON in place.
Exit 0, 1 when a point fails or a search finds no limit, 2 on bad input."""
import argparse
import json
import pathlib
import sys
import time
from dataclasses import replace

from signoff import runutil

from . import bench, charbench, charsearch, corners, ngspice

FANOUTS = (1, 2, 4)


def phase_of(cell: str) -> int:
    suffix = cell.rsplit("_", 1)[-1]
    if suffix not in ("p0", "p1"):
        raise SystemExit(f"cell {cell!r}: the name must end in _p0 or _p1 (its phase form)")
    return int(suffix[1])


def _task(job):
    kind, pt, files, folder = job
    cells = bench.Cells([pathlib.Path(f) for f in files]).resolve()
    if kind == "point":
        return kind, pt, charbench.simulate(pt, cells, folder)
    if kind == "window":
        return kind, pt, charsearch.window(pt, cells, folder)
    if kind == "limits":
        ml = charsearch.max_load(pt, cells, folder)
        at = replace(pt, cload=ml["cload_ff"] * 1e-15)
        return kind, pt, {"max_load": ml, "max_freq": charsearch.max_freq(at, cells, folder)}
    if kind == "leakage":
        return kind, pt, charbench.leakage(pt, cells, folder)
    raise ValueError(kind)


def _slim(m: dict) -> dict:
    keep = ("bits_ok", "errors", "arcs", "margin_min_v", "energy_own_fj", "energy_other_fj",
            "energy_vdd_fj", "cap_ff", "edges_ns", "seconds")
    return {k: m[k] for k in keep}


def run(cell: str, lc: corners.LibCorner, files, workers: int) -> dict:
    ph = phase_of(cell)
    folder = ("char", lc.name, cell)
    pt = lambda f, n=1, c=0.0: charbench.Point(phase=ph, freq=f * 1e6, fanout=n, cload=c,  # noqa: E731
                                               corner=lc.process, temp_c=lc.temp_c)
    fast = max(lc.table_mhz)
    jobs = [("point", pt(f, n), files, folder) for f in lc.table_mhz for n in FANOUTS]
    jobs += [("window", pt(f), files, folder) for f in lc.window_mhz]
    jobs += [("limits", pt(fast), files, folder), ("leakage", pt(fast), files, folder)]
    res = ngspice.pool_map(_task, jobs, workers)
    out = {"cell": cell, "phase": ph, "corner": lc.name, "process": lc.process,
           "temp_c": lc.temp_c, "vpeak": lc.corner().vpeak,
           "margin_bound_mv": charsearch.sampler.MARGIN_BOUND_V * 1e3,
           "table_mhz": list(lc.table_mhz), "window_mhz": list(lc.window_mhz),
           "points": [], "window": {}, "steps_per_period": charbench.STEPS_PER_PERIOD,
           "warm_periods": charbench.WARM_PERIODS, "pattern": charbench.PATTERN,
           "fall_at": charbench.FALL_AT, "fall_slew_factor": charbench.FALL_SLEW}
    for kind, p, r in res:
        if kind == "point":
            out["points"].append({"mhz": p.freq / 1e6, "fanout": p.fanout, "cload_ff": 0.0, **_slim(r)})
        elif kind == "window":
            out["window"][f"{p.freq / 1e6:g}"] = r
        elif kind == "limits":
            out.update(r)
        else:
            out["leakage"] = r
    cmax = out["max_load"]["cload_ff"] * 1e-15
    more = ngspice.pool_map(_task, [("point", pt(f, 1, cmax), files, folder) for f in lc.table_mhz], workers)
    for _, p, r in more:
        out["points"].append({"mhz": p.freq / 1e6, "fanout": 1, "cload_ff": cmax * 1e15, **_slim(r)})
    bad = [f"{q['mhz']:g} MHz fanout {q['fanout']} +{q['cload_ff']:g} fF: {q['errors']}"
           for q in out["points"] if not q["bits_ok"] or q["errors"]]
    if bad:
        raise RuntimeError(f"{cell} {lc.name}: table points fail:\n  " + "\n  ".join(bad))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True, help="a Liberty corner, e.g. tt_1p20V_27C")
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--workers", type=int, default=1)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        lc = corners.lib_corner(a.corner)
        phase_of(a.cell)
        cells = bench.Cells([pathlib.Path(f) for f in a.netlist]).resolve()
        if a.cell not in (cells.p0, cells.p1):
            raise SystemExit(f"cell {a.cell!r}: not one of the phase forms {cells.p0}, {cells.p1}")
    except SystemExit as e:
        print(f"charjob: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    try:
        out = run(a.cell, lc, a.netlist, a.workers)
    except RuntimeError as e:
        print(f"charjob: {e}", file=sys.stderr)
        return 1
    out["netlists"] = [str(pathlib.Path(f)) for f in a.netlist]
    out["wall_seconds"] = round(time.time() - t0, 1)
    runutil.atomic_write(a.out, json.dumps(out, indent=1) + "\n")
    print(f"{a.out}: {len(out['points'])} table points, windows at {', '.join(out['window'])} MHz, "
          f"max load +{out['max_load']['cload_ff']:.2f} fF, {out['wall_seconds']} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
