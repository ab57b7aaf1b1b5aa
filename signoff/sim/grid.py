"""CLI: the sign-off grid. Every point of the points table (gridtable) on the extracted
chain, one single-thread ngspice run a point in build/sim/grid/<point>_<key>/, a pool of
--workers runs; one JSON out (written to a .tmp, then renamed: a crash or bad input
leaves an earlier output in place).

  $PYTHON_EXE -m signoff.sim.grid --netlist build/pex/<p0 form>/<p0 form>.pex.spice
      --netlist build/pex/<p1 form>/<p1 form>.pex.spice
      --netlist build/pex/pal_chain8/pal_chain8.pex.spice --chain-cell pal_chain8
      [--points signoff/sim/grid_points.txt] [--workers N] [--only SET,SET]
      [--margin-offset-mv 0] [--out build/sim/grid.json]
(the per-cell extractions first: they are the two terminating stages, bench.Cells)

  $PYTHON_EXE -m signoff.sim.grid --design pal_muxchain --points signoff/sim/grid_points_pal_muxchain.txt
      --netlist CELL ... [--netlist DESIGN.pex.spice --chain-cell pal_muxchain]
      [--cload 2e-15] [--group grid_pal_muxchain] [--out F.json]
(a design of acorn/designs.py: flat, every stage a call of its cell from the netlists, or
its whole extraction as --chain-cell (ports: the design's nets); a point's pattern is the
design's (designplan.for_spec); the rows add per-stage margins, per-stage energy (flat
only: a chain cell has one clock pair) and the CPU seconds of each run)

A point passes when every stage carries the pattern and its worst winner-minus-loser from
half rise to peak is at least sampler.MARGIN_BOUND_V (100 mV). Run length is count-based:
STEPS_PER_PERIOD fixed steps a PC period; WARM_PERIODS dropped (the first terminating stage
carries bit 0 by then, and every evaluation is within 1 mV of its value a pattern later);
then whole pattern repeats covering at least SAMPLED_PERIODS, sampled and integrated.
Exit 0 when every gated point passes, 1 on any miss (or a run that failed), 2 on bad input."""
import argparse
import json
import math
import pathlib
import statistics
import sys
import time

from signoff import runutil

from . import bench, chain, designplan, gridreport, gridtable, ngspice, sampler

STEPS_PER_PERIOD = 200
WARM_PERIODS = 4.5
SAMPLED_PERIODS = 8
STAGES = 8


def spec_for(pt: gridtable.Point, stages=STAGES, steps=STEPS_PER_PERIOD,
             chain_cell=None, design=None, cload_f=0.0) -> bench.ChainSpec:
    """A point's spec: the N-stage chain, or a design (its stage count; the point's pattern
    on its first input; repeats cover SAMPLED_PERIODS of its joint pattern)."""
    plen = len(pt.pattern)
    if design is not None:
        d = designplan.for_spec(design, stages, pt.pattern)
        stages, plen = len(d.stages), math.lcm(*(len(i[3]) for i in d.inputs))
    return bench.ChainSpec(freq=pt.mhz * 1e6, corner=pt.corner, temp_c=pt.temp_c, stages=stages,
                           pattern=pt.pattern, steps_per_period=steps, warm_periods=WARM_PERIODS,
                           repeats=math.ceil(SAMPLED_PERIODS / plen), cload_f=cload_f,
                           chain_cell=chain_cell, seed=pt.seed, design=design)


def run_point(job) -> dict:
    """One point's run -> its grid row (also the tie check's runner). job: (point, spec,
    files, p0, p1, margin offset[, run folder group])."""
    pt, spec, files, p0, p1, offset, *rest = job
    group = rest[0] if rest else "grid"
    row = {"id": pt.id, "set": pt.set, "kind": pt.kind, "corner": pt.corner,
           "temp_c": pt.temp_c, "mhz": pt.mhz, "pattern": pt.pattern, "seed": pt.seed}
    try:
        r = chain.run(spec, files, p0, p1, tag=pt.id, group=group, margin_offset_v=offset)
    except Exception as e:     # a failed run is a miss of its point, not of the grid run
        return {**row, "pass": False, "bits_pass": False, "error": str(e).splitlines()[0],
                "margin_mv": None, "energy_fj": None, "failing_stages": [], "seconds": None}
    out = {**row, "pass": r["pass"], "bits_pass": r["bits_pass"],
           "margin_mv": round(r["worst_margin_v"] * 1e3, 2),
           "energy_fj": r["energy_fj_per_stage_cycle"],
           "failing_stages": [k for k, v in r["stage_pass"].items() if not v],
           "periods": r["periods"], "run_folder": r["run_folder"], "seconds": r["seconds"]}
    if spec.design is not None:          # a design's rows: per stage energy and margins, CPU
        out.update(energy_fj_by_stage=r["energy_fj_by_stage"],
                   margin_mv_by_stage={k: round(v * 1e3, 2) for k, v in r["margin_v"].items()},
                   cpu_seconds=r["cpu_seconds"])
    return out


def mismatch_summary(rows: list[dict]) -> dict:
    out = {}
    for r in rows:
        if r["kind"] == "mismatch":
            out.setdefault(r["set"], []).append(r)
    summ = {}
    for name, rs in out.items():
        m = [r["margin_mv"] for r in rs if r["margin_mv"] is not None]
        summ[name] = {"corner": rs[0]["corner"], "temp_c": rs[0]["temp_c"], "mhz": rs[0]["mhz"],
                      "seeds": sorted(r["seed"] for r in rs), "n": len(rs),
                      "passes": sum(bool(r["pass"]) for r in rs),
                      "min_mv": round(min(m), 1) if m else None,
                      "mean_mv": round(statistics.fmean(m), 1) if m else None,
                      "sd_mv": round(statistics.stdev(m), 1) if len(m) > 1 else None}
    return summ


def gated_summary(res: dict) -> dict:
    """Of a grid result: how many gated points pass, of how many, and the worst gated row
    (smallest margin). The reports and the datasheet quote these."""
    gated = [r for r in res["points"] if r["kind"] in gridtable.GATED]
    if not gated:
        raise ValueError("no gated points")
    return {"passes": sum(bool(r["pass"]) for r in gated), "total": len(gated),
            "worst": min(gated, key=lambda r: r["margin_mv"])}


def fmax_mhz(rows: list[dict]):
    """Highest listed frequency at which every point (any kind) at it and below passes."""
    best = None
    for f in sorted({r["mhz"] for r in rows}):
        if not all(r["pass"] for r in rows if r["mhz"] <= f):
            break
        best = f
    return best


def summarize(rows, files, chain_cell, stages, steps, offset_v, design=None, cload_f=0.0) -> dict:
    gated = [r for r in rows if r["kind"] in gridtable.GATED]
    energies = [r["energy_fj"] for r in gated if r["energy_fj"] is not None]
    extra = {}
    if design is not None:               # a design's grid names it, its stages and loads
        d = designplan.for_spec(design, stages, None)
        extra = {"design": design, "stage_cells": {str(i): [s.inst, s.cell]
                                                    for i, s in enumerate(d.stages)},
                 "inputs": {t: {"phase": ph, "pattern": pat} for t, _c, ph, pat in d.inputs},
                 "cload_f": cload_f}
    elif cload_f:
        extra = {"cload_f": cload_f}
    return {**extra, "netlists": [rel(f) for f in files], "chain_cell": chain_cell, "stages": stages,
            "terminating_stages": bench.TERM_STAGES, "steps_per_period": steps,
            "warm_periods": WARM_PERIODS, "sampled_periods": SAMPLED_PERIODS,
            "margin_bound_mv": sampler.MARGIN_BOUND_V * 1e3, "margin_offset_mv": offset_v * 1e3,
            "points": rows, "mismatch": mismatch_summary(rows),
            "misses": [r["id"] for r in gated if not r["pass"]],
            "pass": all(r["pass"] for r in gated),
            "fmax_mhz": fmax_mhz(rows),
            "energy_worst_fj": max(energies) if len(energies) == len(gated) else None}


def check(res: dict, points: list) -> list[str]:
    """Problems of a grid result against its table: every point run once as listed, every
    gated point passing with margin >= the bound. [] when good."""
    probs = []
    by_id = {}
    for r in res["points"]:
        if r["id"] in by_id:
            probs.append(f"{r['id']}: listed twice")
        by_id[r["id"]] = r
    want = {p.id: p for p in points}
    for pid in sorted(set(by_id) - set(want)):
        probs.append(f"{pid}: not in the points table")
    for p in points:
        r = by_id.get(p.id)
        if r is None:
            probs.append(f"{p.id}: missing")
            continue
        got = (r["set"], r["kind"], r["corner"], r["temp_c"], r["mhz"], r["pattern"], r["seed"])
        if got != (p.set, p.kind, p.corner, p.temp_c, p.mhz, p.pattern, p.seed):
            probs.append(f"{p.id}: run as {got}, listed as {p}")
        if r.get("error"):
            probs.append(f"{p.id}: run failed: {r['error']}")
        elif p.gated and not (r["pass"] and r["bits_pass"] and r["margin_mv"] is not None
                            and r["margin_mv"] >= res["margin_bound_mv"]):
            probs.append(f"{p.id}: miss (bits {'ok' if r['bits_pass'] else 'wrong'}, margin "
                         f"{r['margin_mv']} mV, bound {res['margin_bound_mv']:g} mV)")
    return probs


def rel(f) -> str:
    p = pathlib.Path(f).resolve()
    return str(p.relative_to(ngspice.ROOT)) if p.is_relative_to(ngspice.ROOT) else str(f)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--points", default=str(gridtable.DEFAULT))
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--chain-cell", default=None)
    ap.add_argument("--p0", default=bench.Cells.p0)
    ap.add_argument("--p1", default=bench.Cells.p1)
    ap.add_argument("--stages", type=int, default=None,
                    help=f"the N-stage chain (default {STAGES}; with --design only its own count)")
    ap.add_argument("--design", default=None,
                    help="a design of acorn/designs.py (e.g. pal_muxchain); a point's pattern "
                         "drives its first input")
    ap.add_argument("--cload", type=float, default=0.0,
                    help="load on every F/FB, farad (a schematic netlist's wiring)")
    ap.add_argument("--group", default="grid", help="run folders under build/sim/GROUP/")
    ap.add_argument("--steps", type=int, default=STEPS_PER_PERIOD)
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--only", default=None, help="comma list of sets to run (default all)")
    ap.add_argument("--margin-offset-mv", type=float, default=0.0,
                    help="subtracted from every margin (test knob)")
    ap.add_argument("--out", default=str(ngspice.ROOT / "build/sim/grid.json"))
    a = ap.parse_args(argv)
    try:
        points = gridtable.read(a.points)
        if a.only:
            only = a.only.split(",")
            unknown = set(only) - {p.set for p in points}
            if unknown:
                raise gridtable.TableError(f"{a.points}: no set(s) {', '.join(sorted(unknown))}")
            points = [p for p in points if p.set in only]
        a.stages = designplan.stage_count(a.design, a.stages, STAGES)
        if a.design is None and a.stages < 4:
            raise SystemExit(f"--stages {a.stages}: need >= 4")
        if a.steps < 10:
            raise SystemExit(f"--steps {a.steps}: need >= 10")
        cells = bench.Cells([pathlib.Path(f) for f in a.netlist], a.p0, a.p1).resolve()
        if a.chain_cell:
            cells.find(a.chain_cell)
        if a.cload < 0:
            raise SystemExit(f"--cload {a.cload}: need >= 0")
        if a.design is not None:         # every stage's cell in the netlists, the design sound
            plan = designplan.plan(designplan.for_spec(a.design, a.stages, None))
            if not a.chain_cell:
                for s in plan.stages:
                    cells.form(s.form)
    except SystemExit as e:            # TableError, NetlistError, DesignError: names the file
        print(f"grid: {e}", file=sys.stderr)
        return 2
    offset = a.margin_offset_mv * 1e-3
    jobs = [(p, spec_for(p, a.stages, a.steps, a.chain_cell, a.design, a.cload), a.netlist, a.p0,
             a.p1, offset, a.group) for p in points]
    t0 = time.time()
    rows = ngspice.pool_map(run_point, jobs, a.workers)
    res = summarize(rows, a.netlist, a.chain_cell, a.stages, a.steps, offset, a.design, a.cload)
    res["wall_seconds"] = round(time.time() - t0, 1)
    res["problems"] = check(res, points)
    runutil.atomic_write(a.out, json.dumps(res, indent=1) + "\n")
    print(gridreport.text(res), end="")
    for p in res["problems"]:
        print(f"grid: {p}", file=sys.stderr)
    if res["problems"]:
        print(f"grid: {len(res['problems'])} problem(s); the whole result is in {a.out}",
              file=sys.stderr)
    return 0 if not res["problems"] else 1


if __name__ == "__main__":
    sys.exit(main())

