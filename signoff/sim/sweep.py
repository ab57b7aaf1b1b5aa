"""CLI: highest power-clock frequency (from a fixed list) where the N-stage chain passes
the pattern, per corner. "Max" is the highest frequency with every lower listed
frequency also passing; every point is listed too.

  $PYTHON_EXE -m signoff.sim.sweep [--corners tt,ss] [--freqs-mhz 10,20,50,100,150,200,250]
      [--workers 4] [--out reports/pal_chain_sweep.json] [chain options]"""
import argparse
import json
import pathlib
import sys
import time

from . import chain, ngspice

FREQS_MHZ = (10, 20, 50, 100, 150, 200, 250)


def _one(job):
    spec, files, p0, p1 = job
    return chain.run(spec, files, p0, p1, group="sweep")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--freqs-mhz", default=",".join(str(f) for f in FREQS_MHZ))
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--out", default=str(ngspice.ROOT / "reports/pal_chain_sweep.json"))
    chain.add_common(ap)
    a = ap.parse_args(argv)
    files = a.netlist or [chain.DEFAULT_NETLIST]
    corners_ = a.corners.split(",")
    freqs = sorted(float(f) for f in a.freqs_mhz.split(","))
    jobs = [(chain.spec_from(a, f * 1e6, c), files, a.p0, a.p1) for c in corners_ for f in freqs]
    t0 = time.time()
    res = ngspice.pool_map(_one, jobs, a.workers)
    rep = {"stages": a.stages, "pattern": a.pattern, "steps_per_period": a.steps,
           "netlists": [str(pathlib.Path(f).resolve().relative_to(ngspice.ROOT))
                        if pathlib.Path(f).resolve().is_relative_to(ngspice.ROOT) else str(f)
                        for f in files],
           "corners": {}}
    for c in corners_:
        pts = [r for r in res if r["corner"] == c]
        pts.sort(key=lambda r: r["freq_hz"])
        fmax = None
        for r in pts:
            if not r["pass"]:
                break
            fmax = r["freq_hz"] / 1e6
        rep["corners"][c] = {
            "max_pass_mhz": fmax,
            "points": [{"mhz": r["freq_hz"] / 1e6, "pass": r["pass"],
                        "failing_stages": [k for k, v in r["stage_pass"].items() if not v],
                        "worst_margin_peak_v": r["worst_margin_peak_v"],
                        "worst_margin_half_v": r["worst_margin_half_v"],
                        "energy_fj_per_stage_cycle": r["energy_fj_per_stage_cycle"]}
                       for r in pts]}
    rep["seconds"] = round(time.time() - t0, 1)
    txt = json.dumps(rep, indent=1)
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(out.suffix + ".tmp")
    tmp.write_text(txt + "\n")
    tmp.replace(out)
    print(txt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
