"""CLI: is the run fine and long enough? Runs the chain twice and compares the figures:
  --vary step   (default) at --steps S and 2S steps per PC period: halving the step
  --vary warm   with the warm-up as given and one pattern length later (the sampled
                window moves by a whole pattern: the warm-up must not matter)
Reports the largest change of the energy (relative) and of every stage's margins (peak,
half rise, and the worst over half rise -> peak).

  $PYTHON_EXE -m signoff.sim.stepcheck --freq 10e6 --corner tt --steps 400 [--out F.json]
      [--grid]   take steps, warm-up and sampled periods from the sign-off grid (signoff.sim.grid)
      [--design NAME]  a design of acorn/designs.py (its joint pattern length: the warm shift)
Exit 0 when the bits agree, energy moves < --tol (default 1 %) and margins < 5 mV."""
import argparse
import json
import math
import pathlib
import sys

from . import chain, designplan, grid, ngspice

TOL_ENERGY = 0.01
TOL_MARGIN_V = 0.005
MARGINS = ("margin_peak_v", "margin_half_v", "margin_v")


def verdict(r1: dict, r2: dict, tol: float = TOL_ENERGY, tol_margin_v: float = TOL_MARGIN_V) -> dict:
    """Compare two chain results; 'pass' when bits agree and the figures moved less than the
    tolerances (strictly)."""
    e1, e2 = r1["energy_fj_per_stage_cycle"], r2["energy_fj_per_stage_cycle"]
    rep = {"bits_equal": r1["bits"] == r2["bits"], "energy_fj": [e1, e2],
           "energy_rel_change": round(abs(e1 - e2) / abs(e2), 6)}
    for key in MARGINS:
        rep[key.replace("_v", "") + "_max_change_v"] = round(
            max(abs(r1[key][k] - r2[key][k]) for k in r1[key]), 6)
    rep["pass"] = bool(rep["bits_equal"] and rep["energy_rel_change"] < tol and all(
        rep[k.replace("_v", "") + "_max_change_v"] < tol_margin_v for k in MARGINS))
    return rep


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--freq", type=float, default=10e6)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--tol", type=float, default=TOL_ENERGY)
    ap.add_argument("--vary", choices=("step", "warm"), default="step")
    ap.add_argument("--grid", action="store_true",
                    help="steps, warm-up and sampled periods of the sign-off grid")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--out")
    chain.add_common(ap)
    a = ap.parse_args(argv)
    try:
        # the pattern length a run spans whole repeats of: a design's joint pattern
        plen = len(a.pattern) if a.design is None else designplan.plan(
            designplan.for_spec(a.design, a.stages, a.pattern)).period_bits
        if a.grid:
            a.steps, a.warm = grid.STEPS_PER_PERIOD, grid.WARM_PERIODS
            a.repeats = math.ceil(grid.SAMPLED_PERIODS / plen)
        base = chain.spec_from(a, a.freq, a.corner)
        other = chain.spec_from(a, a.freq, a.corner)
    except designplan.DesignError as e:
        print(f"stepcheck: {e}", file=sys.stderr)
        return 2
    files = a.netlist or [chain.DEFAULT_NETLIST]
    if a.vary == "step":
        other.steps_per_period = 2 * a.steps
    else:
        other.warm_periods = a.warm + plen
    # one group a kind of check: a step and a warm check of one point may run side by side
    jobs = [(sp, files, a.p0, a.p1, f"stepcheck_{a.vary}") for sp in (base, other)]
    r1, r2 = ngspice.pool_map(_one, jobs, a.workers)
    rep = {"freq_hz": a.freq, "corner": a.corner, "temp_c": r1["temp_c"], "vary": a.vary,
           "steps": [base.steps_per_period, other.steps_per_period],
           "warm_periods": [base.warm_periods, other.warm_periods],
           "periods": [r1["periods"], r2["periods"]],
           **verdict(r1, r2, a.tol), "seconds": [r1["seconds"], r2["seconds"]]}
    txt = json.dumps(rep, indent=1)
    if a.out:
        pathlib.Path(a.out).write_text(txt + "\n")
    print(txt)
    return 0 if rep["pass"] else 1


def _one(job):
    sp, files, p0, p1, group = job
    return chain.run(sp, files, p0, p1, group=group)


if __name__ == "__main__":
    sys.exit(main())
