"""CLI: is PF/PB's bulk on VDD as good as on the other clock? The issue's design ties the
clamp-gate PMOS's well to the other clock; ours ties it to VDD (a VDD well merges with a
kit neighbour's). Shown by measurement: the extracted chain is rerun at the weak points
of the grid (TIE_POINTS) with every clamp-gate PMOS's bulk moved to the other clock, and
compared point by point with the grid's own (VDD) rows.

  $PYTHON_EXE -m signoff.sim.tiecheck --grid build/sim/grid.json --netlist CELL_P0 ...
      --chain-cell pal_chain8 [--workers N] [--out build/sim/tiecheck.json]

The VDD tie passes where, at every point, its margin is at most MARGIN_TOL_MV below the
other tie's and its energy at most ENERGY_TOL above it. Exit 0 / 1 (worse) / 2 (bad input).
"""
import argparse
import json
import pathlib
import re
import sys

from signoff import runutil

from . import bench, grid, gridtable, netlist, ngspice

TIE_POINTS = pathlib.Path(__file__).with_name("tie_points.txt")
MARGIN_TOL_MV = 10.0
ENERGY_TOL = 0.05
CLAMP_L = re.compile(r"\bl=0\.5u?\b", re.I)       # the clamp-gate PMOS, the only L 0.5 device
OTHER = {"pc": "PCB", "pcb": "PC"}


def other_clock_copy(src, dst) -> int:
    """dst: src with the bulk of every sg13_lv_pmos of L 0.5 (PF/PB) on the clock that is not
    its gate. Returns how many devices were moved; 0 is an error (nothing to compare)."""
    n = 0
    out = []
    for line in pathlib.Path(src).read_text().splitlines():
        tok = line.split()
        if (len(tok) > 5 and tok[0][:1] in "xXmM" and "sg13_lv_pmos" in tok
                and CLAMP_L.search(line) and tok[2].lower() in OTHER):
            tok[4] = OTHER[tok[2].lower()]
            line = " ".join(tok)
            n += 1
        out.append(line)
    if n == 0:
        raise netlist.NetlistError(f"{src}: no clamp-gate PMOS (sg13_lv_pmos, l=0.5u, gate on a clock)")
    pathlib.Path(dst).write_text("\n".join(out) + "\n")
    return n


def judge(rows: list[dict], margin_tol_mv=MARGIN_TOL_MV, energy_tol=ENERGY_TOL) -> list[str]:
    """rows: {id, vdd_margin_mv, other_margin_mv, vdd_energy_fj, other_energy_fj}."""
    probs = []
    for r in rows:
        if None in (r["vdd_margin_mv"], r["other_margin_mv"], r["vdd_energy_fj"], r["other_energy_fj"]):
            probs.append(f"{r['id']}: a run failed")
            continue
        if r["vdd_margin_mv"] < r["other_margin_mv"] - margin_tol_mv:
            probs.append(f"{r['id']}: VDD tie margin {r['vdd_margin_mv']} mV < other-clock tie "
                         f"{r['other_margin_mv']} mV - {margin_tol_mv:g}")
        if r["vdd_energy_fj"] > r["other_energy_fj"] * (1 + energy_tol):
            probs.append(f"{r['id']}: VDD tie energy {r['vdd_energy_fj']} fJ > other-clock tie "
                         f"{r['other_energy_fj']} fJ + {energy_tol:.0%}")
    return probs


def compare(vdd_rows: list[dict], other_rows: list[dict]) -> list[dict]:
    by_id = {r["id"]: r for r in vdd_rows}
    out = []
    for o in other_rows:
        v = by_id.get(o["id"])
        if v is None:
            raise SystemExit(f"tiecheck: point {o['id']} is not in the grid result")
        out.append({"id": o["id"], "vdd_margin_mv": v["margin_mv"], "other_margin_mv": o["margin_mv"],
                    "vdd_energy_fj": v["energy_fj"], "other_energy_fj": o["energy_fj"],
                    "vdd_pass": v["pass"], "other_pass": o["pass"]})
    return out


def text(res: dict) -> str:
    L = [f"clamp-gate PMOS bulk: VDD (ours) against the other clock, extracted chain "
         f"(pass: margin within {res['margin_tol_mv']:g} mV, energy within {res['energy_tol']:.0%})",
         f"  {'point':28s} {'margin mV vdd/other':>20s} {'energy fJ vdd/other':>22s}"]
    for r in res["rows"]:
        L.append(f"  {r['id']:28s} {r['vdd_margin_mv']:>9} / {r['other_margin_mv']:<9} "
                 f"{r['vdd_energy_fj']:>10} / {r['other_energy_fj']:<10}")
    L.append(f"  {'VDD tie as good: yes' if res['pass'] else 'VDD TIE WORSE: ' + '; '.join(res['problems'])}")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--grid", required=True, help="the grid's JSON (the VDD-tie rows)")
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--chain-cell", default=None)
    ap.add_argument("--points", default=str(TIE_POINTS))
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--out", default=str(ngspice.ROOT / "build/sim/tiecheck.json"))
    a = ap.parse_args(argv)
    folder = ngspice.ROOT / "build/sim/tie"
    try:
        g = json.loads(runutil.need_file(a.grid, "grid JSON").read_text())
        points = gridtable.read(a.points)
        folder.mkdir(parents=True, exist_ok=True)
        files = []
        for f in a.netlist:
            dst = folder / f"{pathlib.Path(f).stem}.other.spice"
            other_clock_copy(f, dst)
            files.append(str(dst))
        bench.Cells([pathlib.Path(f) for f in files]).resolve()
    except (SystemExit, runutil.RunError, json.JSONDecodeError) as e:
        print(f"tiecheck: {e}", file=sys.stderr)
        return 2
    jobs = [(p, grid.spec_for(p, chain_cell=a.chain_cell), files, bench.Cells.p0, bench.Cells.p1, 0.0)
            for p in points]
    other = ngspice.pool_map(grid.run_point, jobs, a.workers)
    rows = compare(g["points"], other)
    probs = judge(rows)
    res = {"rows": rows, "problems": probs, "pass": not probs, "margin_tol_mv": MARGIN_TOL_MV,
           "energy_tol": ENERGY_TOL, "grid": grid.rel(a.grid)}
    runutil.atomic_write(a.out, json.dumps(res, indent=1) + "\n")
    print(text(res), end="")
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
