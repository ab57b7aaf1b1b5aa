"""CLI: every kind of Liberty entry re-simulated on an independent bench (lcbench: a plain
chain with its own measuring code), at the table's corners and inside it.

  $PYTHON_EXE -m signoff.sim.libcheck --lib liberty/acorn_pal_tt_1p20V_27C.lib
      --netlist P0.pex.spice --netlist P1.pex.spice [--set full|quick] [--workers N]
      [--out build/liberty/libcheck_<corner>.json]

Checks (pal_buf_p0 is chain stage 2, pal_buf_p1 stage 5, each driven by a chain stage):
  arcs      cell_rise/fall, rise/fall_transition of F and FB; energy a cycle (the own clock
            pin's internal power + one output's); A/AB and clock pin capacitances; at
            (fastest, fanout 1), (slowest, fanout 1), (fastest, max_capacitance),
            (slowest, max_capacitance) and, inside, fanout 3 halfway (in transition) across
            the two widest gaps between table rows above 10 MHz
  window    setup and hold as a timer reads them (libmodel.window_slack): the input moved
            later by the setup slack (less the tolerance) must pass and by the slack plus
            the characterizer's step (plus the tolerance) must fail; earlier likewise for
            hold; pal_buf_p0 at the fastest frequency and halfway (in transition) across
            the two widest gaps between window rows
  max_cap   fanout 1 + (max_capacitance - C_A) at the fastest frequency passes; 1.25 x that
            grounded C fails
  min_period  at that load, 1 / min_period passes and 1.25 x that frequency fails
  leakage   the chain with one clock held high, per stage, against leakage_power (when)
  capacitance  the clock pin's capacitance must be the largest of the runs (a max, not a min)
A run passes when its stages carry the pattern, every figure is measurable, and
winner-minus-loser from half rise to peak is at least sampler.MARGIN_BOUND_V at the stage
and at the next one. Figures agree within REL (5 %) or ABS_PS (2 ps) for times, REL for
energies and capacitances, REL or ABS_LEAK_PW for leakage. --set quick runs the first arc
point, the fastest window, max_cap, min_period and leakage. Exit 0 pass, 1 on a miss, 2 on
bad input."""
import argparse
import json
import math
import pathlib
import sys
import time

from signoff import runutil

from . import bench, charbench, charsearch, corners, lcbench, libmodel, ngspice, sampler

REL = 0.05
ABS_PS = 2.0
ABS_LEAK_PW = 0.01
BEYOND = 1.25            # a load or frequency this much past the stated limit must fail
STAGE = {"pal_buf_p0": 2, "pal_buf_p1": 5}


def agree(sim: float, lib: float, rel=REL, abs_=0.0) -> bool:
    return abs(sim - lib) <= max(rel * abs(lib), abs_)


def corner_of(lib: libmodel.Library) -> corners.LibCorner:
    name = lib.lib.args[0].removeprefix("acorn_pal_") if lib.lib.args else ""
    return corners.lib_corner(name)


def run_passes(m_list) -> bool:
    return all(m["bits_ok"] and m["measurable"] and m["margin_v"] >= sampler.MARGIN_BOUND_V
               and m["margin_next_v"] >= sampler.MARGIN_BOUND_V for m in m_list)


class Checker:
    def __init__(self, lib, files, workers):
        self.lib = lib
        self.lc = corner_of(lib)
        self.c = self.lc.corner()
        self.cells = bench.Cells([pathlib.Path(f) for f in files]).resolve()
        self.files = files
        self.workers = workers
        self.th = lcbench.Thresholds(rise=lib.threshold("output_threshold_pct_rise"),
                                     fall=lib.threshold("output_threshold_pct_fall"),
                                     clock=lib.threshold("input_threshold_pct_rise"),
                                     slew_hi=lib.threshold("slew_upper_threshold_pct_rise"))
        self.rows, self.problems = [], []
        self.key = charbench.run_key(self.cells)

    # ---- running -----------------------------------------------------------------------
    def sim(self, runs, stages):
        """[(run, {stage: measure})] for the runs, in a pool."""
        jobs = [(r, stages, self.files, self.key, self.th, self.c.vpeak) for r in runs]
        return ngspice.pool_map(_sim_one, jobs, self.workers)

    def check(self, what, sim, lib, ok, unit=""):
        self.rows.append({"check": what, "sim": _r(sim), "lib": _r(lib), "unit": unit, "pass": bool(ok)})
        if not ok:
            self.problems.append(f"{what}: simulated {_r(sim)} {unit}, Liberty {_r(lib)} {unit}")

    # ---- the checks ----------------------------------------------------------------------
    def arcs(self, quick):
        p0 = self.lib.cell("pal_buf_p0")
        f_fast, f_slow = max(self.lc.table_mhz), min(self.lc.table_mhz)
        # inside: the middle (in transition, index_1) of the two widest gaps above 10 MHz,
        # where the delay bends most
        rows = sorted(self.lc.table_mhz)
        gaps = sorted(((b / a, a, b) for a, b in zip(rows, rows[1:]) if a >= 10), reverse=True)[:2]
        mids = [2 / (1 / a + 1 / b) for _, a, b in gaps]
        c_in = max(p0.attr("A", "capacitance"), p0.attr("AB", "capacitance"))
        cmax = {n: self.lib.cell(n).attr("F", "max_capacitance") for n in STAGE}
        pts = [("fastest, fanout 1", f_fast, 1, 0.0)]
        if not quick:
            pts += [("slowest, fanout 1", f_slow, 1, 0.0), ("fastest, max load", f_fast, 1, None),
                    ("slowest, max load", f_slow, 1, None)]
            pts += [("between rows, fanout 3", f, 3, 0.0) for f in mids]
        runs = []
        for label, f, n, c in pts:
            loads = tuple((k, (cmax[cell] - c_in) * 1e-15 if c is None else c) for cell, k in STAGE.items())
            loads = tuple((k, x) for k, x in loads if x > 0)
            runs.append(lcbench.Run(f * 1e6, self.lc.process, self.lc.temp_c, loads=loads,
                                    fanout=tuple((k, n) for k in STAGE.values() if n > 1)))
        res = self.sim(runs, list(STAGE.values()))
        own_caps = {cell: [] for cell in STAGE}
        for (label, f, n, c), (r, ms) in zip(pts, res):
            tr = charbench.sine_transition(f * 1e6) * 1e9
            for cell, k in STAGE.items():
                m = ms[k]
                cl = self.lib.cell(cell)
                load = n * c_in + (cmax[cell] - c_in if c is None else 0.0)
                if not m["measurable"] or not m["bits_ok"]:
                    self.problems.append(f"{cell} {label}: the run does not carry the pattern measurably")
                    continue
                where = f"{cell} {label} ({f:g} MHz, {load:.2f} fF)"
                for pin in ("F", "FB"):
                    for kind, key in (("cell_rise", "rise_d_ns"), ("cell_fall", "fall_d_ns"),
                                      ("rise_transition", "rise_t_ns"), ("fall_transition", "fall_t_ns")):
                        lv = cl.arc(pin, kind, tr, load)
                        self.check(f"{where} {pin} {kind}", m[key], lv, agree(m[key], lv, REL, ABS_PS / 1e3), "ns")
                e = cl.energy(tr, load)
                self.check(f"{where} energy a cycle", m["energy_fj"], e, agree(m["energy_fj"], e), "fJ")
                for pin in ("A", "AB"):
                    if n == 1 and c == 0.0:      # the pin capacitance is a max over the table
                        lc = cl.attr(pin, "capacitance")
                        self.check(f"{where} {pin} capacitance >= this run's", lc * (1 + REL), m["cap_ff"][pin],
                                   lc * (1 + REL) >= m["cap_ff"][pin], "fF")
                own_caps[cell].append(m["cap_ff"])
                oth = "PCB" if cl.own == "PC" else "PC"
                lo = cl.attr(oth, "capacitance")
                self.check(f"{where} {oth} capacitance", m["cap_ff"]["other"], lo, agree(m["cap_ff"]["other"], lo), "fF")
        for cell, caps in own_caps.items():
            if not caps:
                continue
            cl = self.lib.cell(cell)
            for kind, key in (("rise_capacitance", "own_rise"), ("fall_capacitance", "own_fall")):
                sim = max(x[key] for x in caps)
                lv = cl.attr(cl.own, kind)
                self.check(f"{cell} {cl.own} {kind} (largest of the runs{'' if quick else ', max load'})",
                           sim, lv, agree(sim, lv) if not quick else lv >= sim * (1 - REL), "fF")
            cap = cl.attr(cl.own, "capacitance")
            rc = cl.attr(cl.own, "rise_capacitance")
            self.check(f"{cell} {cl.own} capacitance is the largest", cap, rc, cap >= rc, "fF")

    def window(self, quick):
        cell, k = "pal_buf_p0", STAGE["pal_buf_p0"]
        cl, drv = self.lib.cell(cell), self.lib.cell("pal_buf_p1")
        c_in = max(cl.attr("A", "capacitance"), cl.attr("AB", "capacitance"))
        wf = sorted(self.lc.window_mhz)
        gaps = sorted(((b / a, a, b) for a, b in zip(wf, wf[1:])), reverse=True)[:2]
        freqs = [max(wf)] + ([] if quick else [2 / (1 / a + 1 / b) for _, a, b in gaps])
        runs, plan = [], []
        for f in freqs:
            T = 1e3 / f
            tr = charbench.sine_transition(f * 1e6) * 1e9
            d = drv.arc("F", "cell_rise", tr, c_in)
            step = charsearch.MAX_SHIFT / 2 ** charsearch.WINDOW_STEPS * T
            cap = charsearch.MAX_SHIFT * T
            for side, sign in (("setup", 1), ("hold", -1)):
                ttype, kind, t = cl.constraint("A", side)
                if kind != "rise_constraint":
                    self.problems.append(f"{cell}/A {ttype}: {kind}; a PAL input is timed on its rise")
                    continue
                val = libmodel.interp(t["index_1"], [], t["values"], tr)
                slack = libmodel.window_slack(ttype, val, T, d)
                tol = max(REL * abs(slack), ABS_PS / 1e3)
                # a window the characterizer capped at MAX_SHIFT has no failing end to find
                capped = slack >= cap - step / 2
                for expect, shift in ((True, slack - tol), (False, slack + step + tol))[:1 if capped else 2]:
                    plan.append((f, side, ttype, val, slack, expect, shift))
                    runs.append(lcbench.Run(f * 1e6, self.lc.process, self.lc.temp_c,
                                            shift=sign * shift * 1e-9, shift_before=k, stages=k + 3))
        res = self.sim(runs, [k]) if runs else []
        for (f, side, ttype, val, slack, expect, shift), (r, ms) in zip(plan, res):
            ok = run_passes([ms[k]])
            self.check(f"{cell}/A {ttype} {val:.4g} ns at {f:g} MHz: input {'later' if side == 'setup' else 'earlier'} "
                       f"by {shift:.4g} ns (slack {slack:.4g}) {'passes' if expect else 'fails'}",
                       "pass" if ok else "fail", "pass" if expect else "fail", ok == expect)

    def limits(self):
        cell, k = "pal_buf_p0", STAGE["pal_buf_p0"]
        cl = self.lib.cell(cell)
        c_in = max(cl.attr("A", "capacitance"), cl.attr("AB", "capacitance"))
        cg = cl.attr("F", "max_capacitance") - c_in
        f = max(self.lc.table_mhz)
        fmax = 1e3 / cl.attr(cl.own, "min_period")
        plan = [("max_capacitance", True, f, cg * (1 - REL)), ("max_capacitance", False, f, cg * BEYOND),
                ("min_period", True, fmax * (1 - REL), cg), ("min_period", False, fmax * BEYOND, cg)]
        runs = [lcbench.Run(ff * 1e6, self.lc.process, self.lc.temp_c, loads=((k, c * 1e-15),), stages=k + 3)
                for _, _, ff, c in plan]
        for (what, expect, ff, c), (r, ms) in zip(plan, self.sim(runs, [k])):
            ok = run_passes([ms[k]])
            self.check(f"{cell} {what}: {ff:.4g} MHz, fanout 1 + {c:.3g} fF {'passes' if expect else 'fails'}",
                       "pass" if ok else "fail", "pass" if expect else "fail", ok == expect)

    def leakage(self):
        r = lcbench.Run(max(self.lc.table_mhz) * 1e6, self.lc.process, self.lc.temp_c)
        for clock in ("pc", "pcb"):
            p = lcbench.park(r, self.cells, self.key, clock)
            for cell, k in STAGE.items():
                cl = self.lib.cell(cell)
                when = cl.own if cl.own.lower() == clock else "!" + cl.own
                lk = cl.leakage()
                if when not in lk:
                    self.problems.append(f"{cell}: no leakage_power when {when}")
                    continue
                sim = p[k] * 1e12
                self.check(f"{cell} leakage_power when {when}", sim, lk[when],
                           agree(sim, lk[when], REL, ABS_LEAK_PW), "pW")


def _r(v):
    return round(v, 6) if isinstance(v, float) else v


def _sim_one(job):
    r, stages, files, key, th, vpeak = job
    cells = bench.Cells([pathlib.Path(f) for f in files]).resolve()
    s = lcbench.simulate(r, cells, key)
    return r, {k: lcbench.measure(s["waves"], r, k, th, vpeak) for k in stages}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--set", choices=("full", "quick"), default="full")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        lib = libmodel.Library(a.lib)
        ch = Checker(lib, a.netlist, a.workers)
        for cell in STAGE:
            lib.cell(cell)
    except SystemExit as e:
        print(f"libcheck: {a.lib}: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    quick = a.set == "quick"
    try:
        ch.arcs(quick)
        ch.window(quick)
        ch.limits()
        ch.leakage()
    except libmodel.ModelError as e:
        ch.problems.append(f"the Liberty cannot be read as a timer reads it: {e}")
    res = {"lib": a.lib, "corner": ch.lc.name, "set": a.set, "rel": REL, "abs_ps": ABS_PS,
           "checks": ch.rows, "problems": ch.problems, "pass": not ch.problems,
           "wall_seconds": round(time.time() - t0, 1)}
    if a.out:
        runutil.atomic_write(a.out, json.dumps(res, indent=1) + "\n")
    for p in ch.problems:
        print(f"libcheck: {a.lib}: {p}", file=sys.stderr)
    print(f"libcheck: {a.lib}: {len(ch.rows)} checks, {len(ch.problems)} misses: "
          + ("PASS" if not ch.problems else "FAIL"))
    return 0 if not ch.problems else 1


if __name__ == "__main__":
    sys.exit(main())
