"""CLI: an independent re-simulation of grid points (the rule: every reported figure is
compared with another bench than the one that made it).

  $PYTHON_EXE -m signoff.sim.xcheck --grid build/sim/grid.json --points ID[,ID...]
      --netlist CELL_P0 --netlist CELL_P1 --netlist CHAIN --chain-cell pal_chain8
      [--workers N] [--out build/sim/xcheck.json]

Shares with the grid only what defines the point: the netlists as the grid takes them
(bench.Cells: the ngspice copies, the two per-cell extractions as the terminating stages),
corner section and temperature (corners), steps a period, options, warm-up and sampled
periods (grid, bench.OPTIONS). Everything else is written again and differently:
  clocks  behavioural sources PC = V/2 (1 - cos wt), PCB = V/2 (1 + cos wt) behind 0 V
          meters (the grid: SIN sources with a phase, power read as -v * i(source));
  input   two PWL sources sampled from that PCB formula at every step, bit j of the
          pattern on [(j - 1/2)T, (j + 1/2)T] (the grid: a B-source v(pcb) * v(bit) with a
          0/1 PWL with finite edges);
  figures ngspice `meas` in the deck: per stage, per sampled evaluation (stage i carries
          bit j at its clock peak (j + (i+1)/2) T, sampled from WARM_PERIODS on) MIN over
          [peak - T/4, peak] of F - FB (bit 1) or FB - F (bit 0); energy = INTEG of the
          power into the chain through both clocks' meters less the terminating stages'
          meters, over whole pattern repeats from the first whole period after the warm-up,
          / stages / periods (the grid: numpy on a wrdata dump, sampler.py).

Tolerances: the worst margin within XMARGIN_MV, the energy within XENERGY_REL of this
bench's figure. Measured at tt 27 C 10 MHz / ss -40 C 100 MHz / ff 125 C 0.3 MHz (grid
minus xcheck): worst margin -0.16 / +0.18 / -0.15 mV (per stage at most 0.35 mV), energy
-0.004 / +0.001 / +0.17 %. The 0.17 % at the slow leaky point is of the order of the
grid's own step check there (halving the step moved tt 125 C 0.3 MHz by 0.18 %); ngspice's
MIN takes simulated points only, so the interval's ends are FIND AT (without them the
half-rise end read up to 1.4 mV high at tt). So 3 mV (about 10x) and 1 % (about 6x, the
grid's own step bound). Both still catch, at these points: a factor of 2 (margins >= 192
mV, energy 50 %); a swapped winner (margin -1038 to -1270 mV); a max for the min (892 to
1041 mV); the wrong edge (peak to half fall: 75 to 455 mV off).
Exit 0 when every point agrees, 1 when one does not (or a run failed), 2 on bad input."""
import argparse
import json
import math
import pathlib
import subprocess
import sys
import time

from signoff import runutil

from . import bench, corners, grid, netlist, ngspice

XMARGIN_MV = 3.0
XENERGY_REL = 0.01


class XcheckError(SystemExit):
    pass


def compare(row: dict, margin_mv, energy_fj, margin_tol_mv=XMARGIN_MV,
            energy_tol=XENERGY_REL) -> list[str]:
    """Problems of one grid row (margin_mv, energy_fj) against this bench's figures."""
    pid = row.get("id", "?")
    if None in (row.get("margin_mv"), row.get("energy_fj"), margin_mv, energy_fj):
        return [f"{pid}: a figure is missing (grid {row.get('margin_mv')} mV "
                f"{row.get('energy_fj')} fJ, xcheck {margin_mv} mV {energy_fj} fJ)"]
    probs = []
    dm = row["margin_mv"] - margin_mv
    if abs(dm) > margin_tol_mv:
        probs.append(f"{pid}: margin grid {row['margin_mv']} mV, xcheck {margin_mv} mV "
                     f"(differ by {dm:+.2f} mV > {margin_tol_mv:g})")
    de = (row["energy_fj"] - energy_fj) / abs(energy_fj) if energy_fj else math.inf
    if abs(de) > energy_tol:
        probs.append(f"{pid}: energy grid {row['energy_fj']} fJ, xcheck {energy_fj} fJ "
                     f"(differ by {de:+.2%} > {energy_tol:.1%})")
    return probs


def evaluations(stages, pattern, T, warm, tend):
    """(stage, bit index j, peak time, expected bit) of every sampled evaluation."""
    out = []
    for i in range(stages):
        j = 0
        while (p := (j + (i + 1) / 2) * T) < tend - 1e-3 * T:
            if p >= warm * T - 1e-6 * T:
                out.append((i, j, p, pattern[j % len(pattern)]))
            j += 1
    return out


def deck(row: dict, cells: bench.Cells, chain_cell: str, folder: pathlib.Path) -> dict:
    """Write folder/xcheck.cir; returns the run's plan (times, evaluations)."""
    c = corners.get(row["corner"], row["temp_c"])
    f, h, pat = row["mhz"] * 1e6, c.vpeak / 2, row["pattern"]
    T = 1 / f
    n_rep = math.ceil(grid.SAMPLED_PERIODS / len(pat))
    e0 = math.ceil(grid.WARM_PERIODS - 1e-9)
    tend = (max(e0, math.ceil((grid.STAGES + 1) / 2)) + n_rep * len(pat)) * T
    e1 = e0 + n_rep * len(pat)
    steps = round(tend / T * grid.STEPS_PER_PERIOD)
    dt = tend / steps
    lib = c.section if row.get("seed") is None else c.section + "_mismatch"
    L = [f"* xcheck {row['id']}", ngspice.lib_line(lib), f".temp {c.temp_c:g}", bench.OPTIONS]
    if row.get("seed") is not None:
        L.append(f".options seed={int(row['seed'])}")
    L += cells.includes(folder)
    w = 2 * math.pi * f
    L += [f"BCLK1 pc_src 0 V = {h:g} - {h:g} * cos({w:.12g} * time)", "VMPC pc_src pc 0",
          f"BCLK2 pcb_src 0 V = {h:g} + {h:g} * cos({w:.12g} * time)", "VMPCB pcb_src pcb 0",
          f"VSUP vdd 0 {c.vpeak:g}", "VGND vss 0 0"]
    for name, node, one in (("VDIN", "din", "1"), ("VDINB", "dinb", "0")):
        pts = []
        for n in range(steps + 1):
            t = n * dt
            bit = pat[math.floor(t / T + 0.5) % len(pat)]
            pts.append(f"{t:.9e} {h * (1 + math.cos(w * t)) if bit == one else 0.0:.9e}")
        L.append(f"{name} {node} 0 PWL(" + " ".join(pts) + ")")
    exact, pins = cells.find(chain_cell)
    conn = dict(DIN="din", DINB="dinb", PC="pc", PCB="pcb", VDD="vdd", VSS="vss")
    conn.update({f"F{i}": f"f{i}" for i in range(grid.STAGES)})
    conn.update({f"FB{i}": f"fb{i}" for i in range(grid.STAGES)})
    L.append(netlist.call("XC", exact, pins, conn))
    prev = (f"f{grid.STAGES - 1}", f"fb{grid.STAGES - 1}")
    for k in range(bench.TERM_STAGES):
        L += [f"VTPC{k} pc t{k}pc 0", f"VTPCB{k} pcb t{k}pcb 0"]
        L.append(cells.call(f"XT{k}", (grid.STAGES + k) % 2,
                            dict(A=prev[0], AB=prev[1], F=f"t{k}f", FB=f"t{k}fb", PC=f"t{k}pc",
                                 PCB=f"t{k}pcb", VDD="vdd", VSS="vss")))
        prev = (f"t{k}f", f"t{k}fb")
    ev = evaluations(grid.STAGES, pat, T, grid.WARM_PERIODS, tend)
    term = " + ".join(f"v(pc) * i(vtpc{k}) + v(pcb) * i(vtpcb{k})" for k in range(bench.TERM_STAGES))
    C = [".control", "set num_threads=1", f"tran {dt:.9e} {tend:.9e} 0 {dt:.9e}",
         "let psrc = v(pc) * i(vmpc) + v(pcb) * i(vmpcb)", f"let pterm = {term}",
         f"meas tran esrc integ psrc from={e0 * T:.9e} to={e1 * T:.9e}",
         f"meas tran eterm integ pterm from={e0 * T:.9e} to={e1 * T:.9e}"]
    for i in range(grid.STAGES):
        C += [f"let w1_{i} = v(f{i}) - v(fb{i})", f"let w0_{i} = v(fb{i}) - v(f{i})"]
    names = []
    for i, j, p, b in ev:      # MIN takes simulated points only: the two ends by FIND AT
        names += [f"{x}{i}_{j}" for x in "amz"]
        C += [f"meas tran a{i}_{j} find w{b}_{i} at={p - T / 4:.9e}",
              f"meas tran m{i}_{j} min w{b}_{i} from={p - T / 4:.9e} to={p:.9e}",
              f"meas tran z{i}_{j} find w{b}_{i} at={p:.9e}"]
    C += [f"print {' '.join(['esrc', 'eterm'] + names)} > meas.txt", "quit", ".endc", ".end"]
    (folder / "xcheck.cir").write_text("\n".join(L + C) + "\n")
    return {"T": T, "cycles": e1 - e0, "evals": ev, "tend": tend}


def read_meas(path: pathlib.Path) -> dict:
    """`print` output: lines `name = value`."""
    out = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        a, eq, b = line.partition("=")
        if eq:
            try:
                out[a.strip().lower()] = float(b.split()[0])
            except (ValueError, IndexError):
                pass
    return out


def run_point(job) -> dict:
    row, files, chain_cell = job
    cells = bench.Cells([pathlib.Path(f) for f in files]).resolve()
    folder = ngspice.run_folder("xcheck", row["id"])
    plan = deck(row, cells, chain_cell, folder)
    out = {"id": row["id"], "run_folder": grid.rel(folder)}
    try:
        out["seconds"] = round(ngspice.run(folder, "xcheck.cir"), 1)
        m = read_meas(folder / "meas.txt")
        want = ["esrc", "eterm"] + [f"{x}{i}_{j}" for i, j, _, _ in plan["evals"] for x in "amz"]
        if missing := [k for k in want if k not in m]:
            raise RuntimeError(f"{folder}/meas.txt: no {', '.join(missing[:5])}")
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as e:
        return {**out, "error": str(e).splitlines()[0], "margin_mv": None, "energy_fj": None}
    by_stage = {}
    for i, j, _, _ in plan["evals"]:
        v = min(m[f"{x}{i}_{j}"] for x in "amz") * 1e3
        by_stage[str(i)] = min(by_stage.get(str(i), math.inf), v)
    e = (m["esrc"] - m["eterm"]) / plan["cycles"] / grid.STAGES * 1e15
    return {**out, "margin_mv": round(min(by_stage.values()), 2), "energy_fj": round(e, 5),
            "margin_mv_by_stage": {k: round(v, 2) for k, v in by_stage.items()},
            "evaluations": len(plan["evals"]), "cycles": plan["cycles"],
            "sources_fj_over_n": round(m["esrc"] / plan["cycles"] / grid.STAGES * 1e15, 5)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--grid", required=True, help="the grid's JSON")
    ap.add_argument("--points", required=True, help="comma list of point ids of the grid")
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--chain-cell", required=True)
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--out", default=str(ngspice.ROOT / "build/sim/xcheck.json"))
    a = ap.parse_args(argv)
    try:
        path = runutil.need_file(a.grid, "grid JSON")
        try:
            g = json.loads(path.read_text())
            by_id = {r["id"]: r for r in g["points"]}
        except (json.JSONDecodeError, KeyError, TypeError) as e:
            raise XcheckError(f"{a.grid}: not a grid result ({e})")
        ids = [p for p in a.points.split(",") if p]
        if not ids or (unknown := [p for p in ids if p not in by_id]):
            raise XcheckError(f"{a.grid}: no point(s) {', '.join(unknown) if ids else '(none given)'}")
        ours = {"chain_cell": a.chain_cell, "stages": grid.STAGES, "steps_per_period":
                grid.STEPS_PER_PERIOD, "warm_periods": grid.WARM_PERIODS, "sampled_periods":
                grid.SAMPLED_PERIODS, "terminating_stages": bench.TERM_STAGES}
        if differ := [f"{k} {g.get(k)} (here {v})" for k, v in ours.items() if g.get(k) != v]:
            raise XcheckError(f"{a.grid}: run with {', '.join(differ)}")
        bench.Cells([pathlib.Path(f) for f in a.netlist]).resolve().find(a.chain_cell)
    except (SystemExit, runutil.RunError) as e:
        print(f"xcheck: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    rows = ngspice.pool_map(run_point, [(by_id[p], a.netlist, a.chain_cell) for p in ids],
                            max(1, a.workers))
    probs = []
    for r in rows:
        gr = by_id[r["id"]]
        r.update(grid_margin_mv=gr["margin_mv"], grid_energy_fj=gr["energy_fj"])
        if r.get("error"):
            probs.append(f"{r['id']}: run failed: {r['error']}")
            continue
        if None not in (gr["margin_mv"], gr["energy_fj"]) and r["energy_fj"]:
            r["margin_diff_mv"] = round(gr["margin_mv"] - r["margin_mv"], 3)
            r["energy_diff_rel"] = round((gr["energy_fj"] - r["energy_fj"]) / r["energy_fj"], 6)
        probs += compare(gr, r["margin_mv"], r["energy_fj"])
    res = {"grid": grid.rel(a.grid), "netlists": [grid.rel(f) for f in a.netlist],
           "xmargin_mv": XMARGIN_MV, "xenergy_rel": XENERGY_REL, "points": rows,
           "problems": probs, "pass": not probs, "wall_seconds": round(time.time() - t0, 1)}
    runutil.atomic_write(a.out, json.dumps(res, indent=1) + "\n")
    for r in rows:
        print(f"{r['id']:28s} margin grid {r['grid_margin_mv']} / xcheck {r['margin_mv']} mV, "
              f"energy grid {r['grid_energy_fj']} / xcheck {r['energy_fj']} fJ")
    for p in probs:
        print(f"xcheck: {p}", file=sys.stderr)
    return 0 if not probs else 1


if __name__ == "__main__":
    sys.exit(main())
