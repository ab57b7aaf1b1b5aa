"""CLI: the sign-off grid as short text (reports/grid.txt): one line a point, the mismatch
sets, the 200 MHz measurement. Only rounded figures and no run times: the runs are
deterministic, so a rerun gives the same bytes.

  $PYTHON_EXE -m signoff.sim.gridreport build/sim/grid.json [--out build/reports/grid.txt]"""
import argparse
import json
import pathlib
import sys

from signoff import runutil


def _num(v, fmt):
    return "-" if v is None else format(v, fmt)


def _row(r) -> str:
    name = r["id"] if r["seed"] is not None else \
        f"{r['corner']} {r['temp_c']:g} C {r['mhz']:g} MHz {r['pattern']}"
    verdict = "pass" if r["pass"] else ("ERROR" if r.get("error") else "FAIL")
    return f"  {name:<30} {verdict:<5} {_num(r['margin_mv'], '6.0f'):>6} {_num(r['energy_fj'], '8.3f'):>8}"


def stage_table(res: dict) -> list[str]:
    """A design's grid: energy fJ per stage per cycle and margin mV of every stage, a point a
    line (stages by index; the header names each stage's instance and cell)."""
    cells = res["stage_cells"]
    keys = sorted(cells, key=int)
    L = [f"per stage (a design; cload {res.get('cload_f', 0) * 1e15:g} fF a node): "
         + ", ".join(f"{k} {cells[k][0]} {cells[k][1]}" for k in keys),
         f"  {'point':<30} " + " ".join(f"{'fJ ' + cells[k][0]:>8}" for k in keys)
         + " " + " ".join(f"{'mV ' + cells[k][0]:>7}" for k in keys)]
    for r in res["points"]:
        e, m = r.get("energy_fj_by_stage") or {}, r.get("margin_mv_by_stage") or {}
        name = r["id"] if r["seed"] is not None else \
            f"{r['corner']} {r['temp_c']:g} C {r['mhz']:g} MHz {r['pattern']}"
        L.append(f"  {name:<30} " + " ".join(f"{_num(e.get(k), '8.3f'):>8}" for k in keys)
                 + " " + " ".join(f"{_num(m.get(k), '7.0f'):>7}" for k in keys))
    return L


def text(res: dict) -> str:
    pts = res["points"]
    L = [f"Sign-off grid: {res['chain_cell'] or res.get('design') or 'chain'} ({res['stages']} "
         f"stages + {res['terminating_stages']} terminating), 1.2 V PC peak; netlists:",
         *(f"  {n}" for n in res["netlists"]),
         f"{res['steps_per_period']} steps a PC period, {res['warm_periods']:g} periods warm-up, "
         f">= {res['sampled_periods']} sampled (whole pattern repeats)",
         f"pass: every stage carries the pattern and winner-minus-loser >= "
         f"{res['margin_bound_mv']:g} mV from half rise to peak, every evaluation",
         ""]
    if res.get("margin_offset_mv"):
        L[-1:] = [f"MARGIN OFFSET {res['margin_offset_mv']:g} mV (test knob) subtracted", ""]
    head = f"  {'point':<30} {'pass':<5} {'mV':>6} {'fJ':>8}"
    L += ["gates (margin mV; energy fJ per stage per cycle)", head]
    L += [_row(r) for r in pts if r["kind"] == "gate"]
    L += ["", "mismatch (local, .options seed=N): pass / runs, margin mV min mean sd"]
    for name, m in res["mismatch"].items():
        L.append(f"  {name:<12} {m['corner']} {m['temp_c']:g} C {m['mhz']:g} MHz seeds "
                 f"{m['seeds'][0]}-{m['seeds'][-1]}: {m['passes']}/{m['n']}  "
                 f"{_num(m['min_mv'], '.0f')} {_num(m['mean_mv'], '.0f')} {_num(m['sd_mv'], '.1f')}")
    meas = [r for r in pts if r["kind"] == "measure"]
    if meas:
        L += ["", "measured, not gated", head] + [_row(r) for r in meas]
    if res.get("stage_cells"):
        L += ["", *stage_table(res)]
    worst = res["energy_worst_fj"]
    L += ["", f"highest frequency passing the whole grid: "
              f"{_num(res['fmax_mhz'], 'g')} MHz; worst energy over the gated points: "
              f"{_num(worst, '.3f')} fJ",
          f"gated points missed: {len(res['misses'])}" + (f" ({', '.join(res['misses'])})"
                                                           if res["misses"] else "")]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("grid_json")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        res = json.loads(pathlib.Path(a.grid_json).read_text())
        txt = text(res)
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"gridreport: {a.grid_json}: {e}", file=sys.stderr)
        return 2
    if a.out:
        runutil.atomic_write(a.out, txt)
    else:
        print(txt, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
