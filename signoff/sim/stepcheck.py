"""CLI: does halving the fixed timestep move the chain figures? Runs the chain at --steps S
and 2S (steps per PC period) and reports the relative changes of energy and margins.

  $PYTHON_EXE -m signoff.sim.stepcheck --freq 10e6 --corner tt --steps 400 [--out F.json]
Exit 0 when bits agree and energy moves < --tol (default 1 %) and margins < 5 mV."""
import argparse
import json
import pathlib
import sys

from . import chain, ngspice


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--freq", type=float, default=10e6)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--tol", type=float, default=0.01)
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--out")
    chain.add_common(ap)
    a = ap.parse_args(argv)
    files = a.netlist or [chain.DEFAULT_NETLIST]
    specs = []
    for s in (a.steps, 2 * a.steps):
        sp = chain.spec_from(a, a.freq, a.corner)
        sp.steps_per_period = s
        specs.append(sp)
    r1, r2 = ngspice.pool_map(_one, [(sp, files, a.p0, a.p1) for sp in specs], a.workers)
    e1, e2 = r1["energy_fj_per_stage_cycle"], r2["energy_fj_per_stage_cycle"]
    dm_peak = max(abs(r1["margin_peak_v"][k] - r2["margin_peak_v"][k]) for k in r1["margin_peak_v"])
    dm_half = max(abs(r1["margin_half_v"][k] - r2["margin_half_v"][k]) for k in r1["margin_half_v"])
    rep = {"freq_hz": a.freq, "corner": a.corner, "steps": [a.steps, 2 * a.steps],
           "bits_equal": r1["bits"] == r2["bits"],
           "energy_fj": [e1, e2], "energy_rel_change": round(abs(e1 - e2) / abs(e2), 6),
           "margin_peak_max_change_v": round(dm_peak, 6),
           "margin_half_max_change_v": round(dm_half, 6),
           "seconds": [r1["seconds"], r2["seconds"]]}
    rep["pass"] = bool(rep["bits_equal"] and rep["energy_rel_change"] < a.tol
                       and dm_peak < 0.005 and dm_half < 0.005)
    txt = json.dumps(rep, indent=1)
    if a.out:
        pathlib.Path(a.out).write_text(txt + "\n")
    print(txt)
    return 0 if rep["pass"] else 1


def _one(job):
    sp, files, p0, p1 = job
    return chain.run(sp, files, p0, p1, group="stepcheck")


if __name__ == "__main__":
    sys.exit(main())
