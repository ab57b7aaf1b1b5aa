"""CLI: characterize ONE cell at ONE Liberty corner; all its figures as one JSON (a job).
Jobs are merged into a Liberty file per corner by signoff.sim.liberty, so a change to one
cell re-runs only its jobs.

  $PYTHON_EXE -m signoff.sim.charjob --cell pal_buf_p0 --corner tt_1p20V_27C
      --netlist build/pex/pal_buf_p0/pal_buf_p0.pex.spice
      --netlist build/pex/pal_buf_p1/pal_buf_p1.pex.spice
      [--workers N] [--set full|quick] --out build/liberty/jobs/tt_1p20V_27C/pal_buf_p0.json

--cell is a phase form of a registered cell (acorn/library.py): its pins, function and
clock come from the cell's description (cells/<cell>/cell.json). The netlists must hold that
form (with exactly the description's ports) and both pal_buf forms (every source, PRE, DRV
and fanout stage is a pal_buf stage).

What a job runs on the characterization bench (charbench), every count fixed:
  table     the corner's table frequencies x loads: fanout 1, 2, 4 real stages, and
            fanout 1 + the largest passing grounded C (max_load); every point must carry
            the pattern. Delays, transitions, energy from the own clock, pin charges.
            Every input pair has its own source -> PRE -> DRV chain. A cell with several
            input pairs runs each table point as one run of segments (charcell.segments):
            each pair in turn carries the pattern while the others hold its first
            sensitizing configuration (pal_mux2: A with S=1 B=0, B with S=0 A=0, S with
            A=1 B=0); every figure is the worst over all of them (the energy: the largest
            over the segments, each integrated over its own cycles).
  window    at the window frequencies, fanout 1: the input's arrival window (charsearch),
            per input pair: only that pair's drivers move, the others hold its first
            sensitizing configuration; every pair at the corner's window frequencies
            (EXTRA_WINDOW_MHZ: fewer for the pairs after the first, a CI-time lever), and
            a multi-input cell's pairs also halfway (in transition) across every gap between
            them (dense_rows: its windows bend between the corner's rows), searched to a step
            half as fine (charsearch.MULTI_WINDOW_STEPS)
  max_load  at the fastest table frequency, fanout 1 + grounded C (charsearch.max_load);
            a multi-input cell on the table's segments (of the search pattern): every arc
  max_freq  at that load (charsearch.max_freq): min_period
  leakage   clocks stopped, own clock high and low (charbench.leakage); a multi-input cell:
            the largest over each pair's configuration (pattern bits at 1)
Output goes to a .tmp and is renamed: a failed job leaves the earlier JSON in place.
Exit 0, 1 when a point fails or a search finds no limit, 2 on bad input."""
import argparse
import json
import pathlib
import resource
import sys
import time
from dataclasses import replace

from signoff import runutil

from . import bench, charbench, charcell, charsearch, corners, ngspice

FANOUTS = (1, 2, 4)
# window rows of every input pair after the first: None = the corner's rows, as the first
# pair's. Fewer rows cut CI time but libcheck's between-rows check (the input moved by the
# interpolated slack plus a step must fail) then fails where a window's fraction of the
# period changes between rows (pal_mux2 tt: B's late window is 0.125 T at 1 MHz, 0.375 T at
# 10 MHz, 0.3125 T at 100 MHz)
EXTRA_WINDOW_MHZ = None
QUICK_EXTRA_WINDOW_MHZ = (1, 10, 100)    # --set quick: the pairs after the first (CI time)


def phase_of(cell: str) -> int:
    """The bench phase (0: the form on PC, 1: on PCB) of a registered phase form."""
    return charcell.of_form(cell)[1]


def _task(job):
    kind, pt, files, folder = job
    cells = bench.Cells([pathlib.Path(f) for f in files]).resolve()
    if kind == "point":
        return kind, pt, charbench.simulate(pt, cells, folder)
    if kind.startswith("window"):           # window, or window:late / window:early (one side)
        sides = tuple(kind.split(":")[1:]) or ("late", "early")
        steps = charsearch.WINDOW_STEPS if len(pt.desc().inputs) == 1 else charsearch.MULTI_WINDOW_STEPS
        return kind, pt, charsearch.window(pt, cells, folder, sides, steps)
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
    return {k: m[k] for k in keep + ("energy_segments_fj", "retried_tight") if k in m}


def plan(cell: str, lc: corners.LibCorner, quick: bool = False) -> dict:
    """What the job runs for a phase form at a corner (see the module text). quick: the
    pairs after the first get QUICK_EXTRA_WINDOW_MHZ rows (a one-pair cell: no change)."""
    extra = QUICK_EXTRA_WINDOW_MHZ if quick else EXTRA_WINDOW_MHZ
    desc, ph = charcell.of_form(cell)
    charcell.check(desc)
    pattern, drive, labels = charcell.segments(desc, charbench.PATTERN)
    base = dict(phase=ph, corner=lc.process, temp_c=lc.temp_c)
    if desc.name != charcell.STAGE_CELL:
        base["cell"] = desc.name
    single = len(desc.inputs) == 1
    windows = []
    for i, (x, xb) in enumerate(desc.inputs):
        d = () if single else charcell.drive(desc, x)
        rows = lc.window_mhz if i == 0 or extra is None else extra
        windows.append({"pair": [x, xb], "config": charcell.config_label(desc, d or ("P",)),
                        "mhz": list(rows) if single else dense_rows(rows),
                        "point": dict(base, drive=d, moved=() if single else (x,))})
    leak = [dict(base, drive=w["point"]["drive"]) for w in windows]
    table = dict(base, pattern=pattern, drive=drive)
    if not single:
        table["segment"] = len(charbench.PATTERN)
    return {"desc": desc, "phase": ph, "table": table,
            "table_configs": labels, "windows": windows, "limits": dict(table),
            "limits_config": " | ".join(labels), "leakage": leak}


def dense_rows(rows) -> list:
    """A multi-input cell's window rows: the given rows and the middle (in transition, the
    timer's index_1) of every gap between them. Its windows are no straight line between the
    corner's rows (pal_mux2 tt, on this bench: B's early limit 0.375 T at 1 and 3 MHz but
    0.25 T at 1.5 MHz; S's 0.1875 T at 63 MHz, 0.125 T at 100 MHz), and a timer interpolates
    linearly between rows."""
    rows = sorted(rows)
    mids = [float(f"{2 / (1 / a + 1 / b):.6g}") for a, b in zip(rows, rows[1:])]
    return sorted(rows + mids)


def _secs(kind, r) -> float:
    """ngspice wall seconds of a task's runs (what CI time is made of)."""
    if kind == "point":
        return r.get("seconds", 0.0)
    if kind == "window":
        return sum(t.get("seconds", 0.0) for side in r["trail"].values() for t in side)
    if kind == "limits":
        return sum(t.get("seconds", 0.0) for k in ("max_load", "max_freq") for t in r[k]["trail"])
    return 0.0


def _worst_leak(rs: list) -> dict:
    return {k: max((r[k] for r in rs), key=lambda v: v["nw"]) for k in rs[0]}


def run(cell: str, lc: corners.LibCorner, files, workers: int, quick: bool = False) -> dict:
    pl = plan(cell, lc, quick)
    desc, ph = pl["desc"], pl["phase"]
    folder = ("char", lc.name, cell)
    pt = lambda f, n=1, c=0.0: charbench.Point(freq=f * 1e6, fanout=n, cload=c, **pl["table"])  # noqa: E731
    fast = max(lc.table_mhz)
    jobs = [("point", pt(f, n), files, folder) for f in lc.table_mhz for n in FANOUTS]
    for w in pl["windows"]:
        jobs += [("window", charbench.Point(freq=f * 1e6, **w["point"]), files, folder) for f in w["mhz"]]
    jobs += [("limits", charbench.Point(freq=fast * 1e6, **pl["limits"]), files, folder)]
    jobs += [("leakage", charbench.Point(freq=fast * 1e6, **lk), files, folder) for lk in pl["leakage"]]
    res = ngspice.pool_map(_task, jobs, workers)
    out = {"cell": cell, "phase": ph, "corner": lc.name, "process": lc.process,
           "temp_c": lc.temp_c, "vpeak": lc.corner().vpeak,
           "margin_bound_mv": charsearch.sampler.MARGIN_BOUND_V * 1e3,
           "table_mhz": list(lc.table_mhz), "window_mhz": list(lc.window_mhz),
           "points": [], "window": {}, "steps_per_period": charbench.STEPS_PER_PERIOD,
           "warm_periods": charbench.WARM_PERIODS, "pattern": charbench.PATTERN,
           "fall_at": charbench.FALL_AT, "fall_slew_factor": charbench.FALL_SLEW}
    out.update(description={"cell": desc.name, "function": desc.function,
                            "inputs": [list(p) for p in desc.inputs],
                            "outputs": [list(p) for p in desc.outputs], "ports": list(desc.ports),
                            "own_clock": charcell.CLOCK_OF_PHASE[ph]},
               table_pattern=pl["table"]["pattern"], table_drive=list(pl["table"]["drive"]),
               table_configs=pl["table_configs"], limits_config=pl["limits_config"],
               windows={w["pair"][0]: {"pins": w["pair"], "config": w["config"], "mhz": w["mhz"],
                                       "by_mhz": {}} for w in pl["windows"]})
    leaks = []
    out["ngspice_seconds"] = secs = {}
    for kind, p, r in res:
        secs[kind] = round(secs.get(kind, 0.0) + _secs(kind, r), 2)
        if kind == "point":
            out["points"].append({"mhz": p.freq / 1e6, "fanout": p.fanout, "cload_ff": 0.0, **_slim(r)})
        elif kind == "window":
            # every pair's windows; `window`: the first pair's (the single pair of pal_buf)
            x = next(t for i, (t, _) in enumerate(desc.inputs) if p.is_moved(i))
            out["windows"][x]["by_mhz"][f"{p.freq / 1e6:g}"] = r
            if x == desc.inputs[0][0]:
                out["window"][f"{p.freq / 1e6:g}"] = r
        elif kind == "limits":
            out.update(r)
        else:
            leaks.append(r)
    out["leakage"] = leaks[0] if len(leaks) == 1 else _worst_leak(leaks)
    cmax = out["max_load"]["cload_ff"] * 1e-15
    more = [("point", pt(f, 1, cmax), files, folder) for f in lc.table_mhz]
    for kind, p, r in ngspice.pool_map(_task, more, workers):
        k = kind.split(":")[0]
        secs[k] = round(secs[k] + _secs(k, r), 2)
        if k == "window":       # one side of an added row: its own entry (rows of setup and hold may differ)
            x = next(t for i, (t, _) in enumerate(desc.inputs) if p.is_moved(i))
            out["windows"][x]["by_mhz"][f"{p.freq / 1e6:.6g}:{kind.split(':')[1]}"] = r
            continue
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
    ap.add_argument("--set", choices=("full", "quick"), default="full",
                    help="quick: a multi-input cell's pairs after the first at fewer window rows "
                         f"({', '.join(map(str, QUICK_EXTRA_WINDOW_MHZ))} MHz; CI time); a one-pair cell: the same job")
    a = ap.parse_args(argv)
    try:
        lc = corners.lib_corner(a.corner)
        desc, _ = charcell.of_form(a.cell)
        charcell.check(desc)
        cells = bench.Cells([pathlib.Path(f) for f in a.netlist]).resolve()
        cells.find(a.cell, list(desc.ports))
    except SystemExit as e:
        print(f"charjob: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    cpu0 = sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                  resource.getrusage(resource.RUSAGE_CHILDREN)))
    try:
        out = run(a.cell, lc, a.netlist, a.workers, a.set == "quick")
    except RuntimeError as e:
        print(f"charjob: {e}", file=sys.stderr)
        return 1
    out["netlists"] = [str(pathlib.Path(f)) for f in a.netlist]
    out["set"] = a.set
    out["wall_seconds"] = round(time.time() - t0, 1)
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    out["cpu_seconds"] = round(sum(r.ru_utime + r.ru_stime for r in ru) - cpu0, 1)
    runutil.atomic_write(a.out, json.dumps(out, indent=1) + "\n")
    print(f"{a.out}: {len(out['points'])} table points, windows at {', '.join(out['window'])} MHz, "
          f"max load +{out['max_load']['cload_ff']:.2f} fF, {out['wall_seconds']} s, {out['cpu_seconds']} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
