"""CLI: every kind of Liberty entry re-simulated on an independent bench (lcbench: a plain
chain with its own measuring code), at the table's corners and inside it.

  $PYTHON_EXE -m signoff.sim.libcheck --lib liberty/acorn_pal_tt_1p20V_27C.lib
      --netlist P0.pex.spice --netlist P1.pex.spice [--set full|quick] [--workers N]
      [--out build/liberty/libcheck_<corner>.json] [--cell pal_mux2 ...] [--kinds arcs,window,...]

Every cell of the file is checked (--cell: only those registered cells), each a group of
its phase forms: the form on PC is chain stage 2, the form on PCB stage 5, each driven by a
chain stage (pal_buf, the library stage: its forms must be in the file). A cell with several
input pairs (pal_mux2) sits in the chain as a DUT whose main pair reads the chain while each
other pair comes from its own side chain holding the main pair's first sensitizing
configuration (lcbench.dut_plan); the arcs run once per pair as main pair and the Liberty's
figure (the worst the characterizer found) is compared with the worst of those runs; the
setup/hold checks run on each pair's true pin, moving only that pair; max_capacitance and
min_period with the first pair as main (as characterized); leakage against the largest of
the configurations.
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

from . import bench, charbench, charcell, charsearch, corners, lcbench, libmodel, ngspice, sampler

REL = 0.05
ABS_PS = 2.0
ABS_LEAK_PW = 0.01
BEYOND = 1.25            # a load or frequency this much past the stated limit must fail
STAGE_AT = (2, 5)        # the chain stage of a cell's form on PC (even) and on PCB (odd)


def agree(sim: float, lib: float, rel=REL, abs_=0.0) -> bool:
    return abs(sim - lib) <= max(rel * abs(lib), abs_)


def corner_of(lib: libmodel.Library) -> corners.LibCorner:
    name = lib.lib.args[0].removeprefix("acorn_pal_") if lib.lib.args else ""
    return corners.lib_corner(name)


def run_passes(m_list) -> bool:
    return all(m["bits_ok"] and m["measurable"] and m["margin_v"] >= sampler.MARGIN_BOUND_V
               and m["margin_next_v"] >= sampler.MARGIN_BOUND_V for m in m_list)


class Group:
    """The phase forms of one registered cell in the Liberty, their chain stages (the form on
    PC at STAGE[0], on PCB at STAGE[1]) and the configurations the chain runs: the stage cell
    (pal_buf) as a plain chain; any other cell as a DUT per stage whose main input pair is
    each pair in turn (the others on side chains holding that pair's first sensitizing
    configuration, as the characterizer ran it)."""

    def __init__(self, desc, forms: dict):
        self.desc = desc
        self.stage = forms                                   # {form: chain stage}
        self.plain = desc.name == charcell.STAGE_CELL
        pairs = [desc.inputs[0][0]] if self.plain else [t for t, _ in desc.inputs]
        self.pairs = pairs

    def duts(self, main: str, stages=None) -> tuple:
        """The Run.duts of the configuration with `main` on the chain ((): the plain chain)."""
        if self.plain:
            return ()
        return tuple(lcbench.dut_plan(f, k, main) for f, k in self.stage.items()
                     if stages is None or k in stages)

    def main_pins(self, main: str) -> tuple:
        return tuple(self.desc.inputs[charcell.pair_index(self.desc, main)])


class Checker:
    def __init__(self, lib, files, workers, only=()):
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
        groups = {}
        for name in lib.cells:
            desc, phase = charcell.of_form(name)
            groups.setdefault(desc.name, (desc, {}))[1][name] = STAGE_AT[phase]
        unknown = sorted(set(only) - set(groups))
        if unknown:
            raise SystemExit(f"{lib.path}: no cell {', '.join(unknown)} (it has {', '.join(sorted(groups))})")
        self.groups = [Group(d, f) for n, (d, f) in groups.items() if not only or n in only]
        for g in self.groups:
            charcell.check(g.desc)
            for form in g.stage:
                self.cells.find(form, list(g.desc.ports))
        # the chain's stages, drivers and loads are the stage cell: its forms must be in the file
        st = charcell.describe(charcell.STAGE_CELL)
        self.stage_form = {charcell.of_form(f)[1]: f for f in st.forms}
        for f in st.forms:
            lib.cell(f)
        p0 = lib.cell(self.stage_form[0])
        self.c_stage = max(p0.attr(x, "capacitance") for x in p0.inputs[:2])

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
        for g in self.groups:
            self._arcs(g, quick)

    def _arcs(self, g, quick):
        f_fast, f_slow = max(self.lc.table_mhz), min(self.lc.table_mhz)
        # inside: the middle (in transition, index_1) of the two widest gaps above 10 MHz,
        # where the delay bends most
        rows = sorted(self.lc.table_mhz)
        gaps = sorted(((b / a, a, b) for a, b in zip(rows, rows[1:]) if a >= 10), reverse=True)[:2]
        mids = [2 / (1 / a + 1 / b) for _, a, b in gaps]
        c_in = self.c_stage                                   # a fanout stage's input
        out0 = {n: self.lib.cell(n).outputs[0] for n in g.stage}
        cmax = {n: self.lib.cell(n).attr(out0[n], "max_capacitance") for n in g.stage}
        pts = [("fastest, fanout 1", f_fast, 1, 0.0)]
        if not quick:
            pts += [("slowest, fanout 1", f_slow, 1, 0.0), ("fastest, max load", f_fast, 1, None),
                    ("slowest, max load", f_slow, 1, None)]
            pts += [("between rows, fanout 3", f, 3, 0.0) for f in mids]
        runs, plan = [], []
        for label, f, n, c in pts:
            loads = tuple((k, (cmax[cell] - c_in) * 1e-15 if c is None else c) for cell, k in g.stage.items())
            loads = tuple((k, x) for k, x in loads if x > 0)
            for main in g.pairs:
                runs.append(lcbench.Run(f * 1e6, self.lc.process, self.lc.temp_c, loads=loads,
                                        fanout=tuple((k, n) for k in g.stage.values() if n > 1),
                                        duts=g.duts(main)))
                plan.append((label, f, n, c, main))
        res = self.sim(runs, list(g.stage.values()))
        own_caps = {cell: [] for cell in g.stage}
        by_pt = {}
        for (label, f, n, c, main), (r, ms) in zip(plan, res):
            by_pt.setdefault((label, f, n, c), []).append((main, ms))
        for (label, f, n, c), runs_ in by_pt.items():
            tr = charbench.sine_transition(f * 1e6) * 1e9
            for cell, k in g.stage.items():
                cl = self.lib.cell(cell)
                load = n * c_in + (cmax[cell] - c_in if c is None else 0.0)
                ms = [(main, m[k]) for main, m in runs_]
                if any(not m["measurable"] or not m["bits_ok"] for _, m in ms):
                    self.problems.append(f"{cell} {label}: the run does not carry the pattern measurably")
                    continue
                where = f"{cell} {label} ({f:g} MHz, {load:.2f} fF)"
                worst = "" if g.plain else f", worst of the arcs through {'/'.join(g.pairs)}"
                for pin in cl.outputs:
                    for kind, key in (("cell_rise", "rise_d_ns"), ("cell_fall", "fall_d_ns"),
                                      ("rise_transition", "rise_t_ns"), ("fall_transition", "fall_t_ns")):
                        lv = cl.arc(pin, kind, tr, load)
                        # the cycles this output won (a cell's F and FB need not be images)
                        sim = max(m["rails"][pin][key] for _, m in ms)
                        self.check(f"{where} {pin} {kind}{worst}", sim, lv, agree(sim, lv, REL, ABS_PS / 1e3), "ns")
                e = cl.energy(tr, load)
                sim = max(m["energy_fj"] for _, m in ms)
                self.check(f"{where} energy a cycle{worst}", sim, e, agree(sim, e), "fJ")
                for main, m in ms:
                    for pin in g.main_pins(main):
                        if n == 1 and c == 0.0:      # the pin capacitance is a max over the table
                            lc = cl.attr(pin, "capacitance")
                            self.check(f"{where} {pin} capacitance >= this run's", lc * (1 + REL), m["cap_ff"][pin],
                                       lc * (1 + REL) >= m["cap_ff"][pin], "fF")
                    own_caps[cell].append(m["cap_ff"])
                oth = "PCB" if cl.own == "PC" else "PC"
                lo = cl.attr(oth, "capacitance")
                sim = max(m["cap_ff"]["other"] for _, m in ms)
                self.check(f"{where} {oth} capacitance", sim, lo, agree(sim, lo), "fF")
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
        for g in self.groups:
            for main in g.pairs:
                self._window(g, main, quick)

    def _window(self, g, main, quick):
        cell = next(f for f, k in g.stage.items() if k == STAGE_AT[0])
        k = g.stage[cell]
        cl, drv = self.lib.cell(cell), self.lib.cell(self.stage_form[1])
        pin = main
        c_in = max(cl.attr(x, "capacitance") for x in g.main_pins(main))
        runs, plan = [], []
        # each side at its own table's fastest row and halfway (in transition) across the two
        # widest gaps between its rows (setup and hold rows may differ)
        for side, sign in (("setup", 1), ("hold", -1)):
            ttype, kind, t = cl.constraint(pin, side)
            if kind != "rise_constraint":
                self.problems.append(f"{cell}/{pin} {ttype}: {kind}; a PAL input is timed on its rise")
                continue
            wf = sorted(float(f"{charbench.freq_for_transition(x * 1e-9) / 1e6:.6g}") for x in t["index_1"])
            gaps = sorted(((b / a, a, b) for a, b in zip(wf, wf[1:])), reverse=True)[:2]
            for f in [max(wf)] + ([] if quick else [2 / (1 / a + 1 / b) for _, a, b in gaps]):
                T = 1e3 / f
                tr = charbench.sine_transition(f * 1e6) * 1e9
                d = drv.arc(drv.outputs[0], "cell_rise", tr, c_in)
                step = charsearch.MAX_SHIFT / 2 ** charsearch.WINDOW_STEPS * T
                cap = charsearch.MAX_SHIFT * T
                val = libmodel.interp(t["index_1"], [], t["values"], tr)
                slack = libmodel.window_slack(ttype, val, T, d)
                tol = max(REL * abs(slack), ABS_PS / 1e3)
                # a window the characterizer capped at MAX_SHIFT has no failing end to find
                capped = slack >= cap - step / 2
                for expect, shift in ((True, slack - tol), (False, slack + step + tol))[:1 if capped else 2]:
                    plan.append((f, side, ttype, val, slack, expect, shift))
                    runs.append(lcbench.Run(f * 1e6, self.lc.process, self.lc.temp_c,
                                            shift=sign * shift * 1e-9, shift_before=k, stages=k + 3,
                                            duts=g.duts(main, stages=(k,))))
        res = self.sim(runs, [k]) if runs else []
        for (f, side, ttype, val, slack, expect, shift), (r, ms) in zip(plan, res):
            ok = run_passes([ms[k]])
            self.check(f"{cell}/{pin} {ttype} {val:.4g} ns at {f:g} MHz: input {'later' if side == 'setup' else 'earlier'} "
                       f"by {shift:.4g} ns (slack {slack:.4g}) {'passes' if expect else 'fails'}",
                       "pass" if ok else "fail", "pass" if expect else "fail", ok == expect)

    def limits(self):
        for g in self.groups:
            self._limits(g)

    def _limits(self, g):
        cell = next(f for f, k in g.stage.items() if k == STAGE_AT[0])
        k = g.stage[cell]
        cl = self.lib.cell(cell)
        cg = cl.attr(cl.outputs[0], "max_capacitance") - self.c_stage
        f = max(self.lc.table_mhz)
        fmax = 1e3 / cl.attr(cl.own, "min_period")
        plan = [("max_capacitance", True, f, cg * (1 - REL)), ("max_capacitance", False, f, cg * BEYOND),
                ("min_period", True, fmax * (1 - REL), cg), ("min_period", False, fmax * BEYOND, cg)]
        # every arc (each pair as the main one): the limit must hold for all of them, and past
        # it at least one must fail
        runs = [lcbench.Run(ff * 1e6, self.lc.process, self.lc.temp_c, loads=((k, c * 1e-15),), stages=k + 3,
                            duts=g.duts(main, stages=(k,)))
                for _, _, ff, c in plan for main in g.pairs]
        res = self.sim(runs, [k])
        n = len(g.pairs)
        for i, (what, expect, ff, c) in enumerate(plan):
            ok = run_passes([ms[k] for _, ms in res[i * n:(i + 1) * n]])
            self.check(f"{cell} {what}: {ff:.4g} MHz, fanout 1 + {c:.3g} fF {'passes' if expect else 'fails'}"
                       + ("" if g.plain else f" (arcs through {'/'.join(g.pairs)})"),
                       "pass" if ok else "fail", "pass" if expect else "fail", ok == expect)

    def leakage(self):
        for g in self.groups:
            self._leakage(g)

    def _leakage(self, g):
        parks = {}
        for main in g.pairs:
            r = lcbench.Run(max(self.lc.table_mhz) * 1e6, self.lc.process, self.lc.temp_c, duts=g.duts(main))
            for clock in ("pc", "pcb"):
                parks.setdefault(clock, []).append(lcbench.park(r, self.cells, self.key, clock))
        for clock, ps in parks.items():
            for cell, k in g.stage.items():
                cl = self.lib.cell(cell)
                when = cl.own if cl.own.lower() == clock else "!" + cl.own
                lk = cl.leakage()
                if when not in lk:
                    self.problems.append(f"{cell}: no leakage_power when {when}")
                    continue
                sim = max(p[k] for p in ps) * 1e12
                self.check(f"{cell} leakage_power when {when}" + ("" if g.plain else ", largest of the configurations"),
                           sim, lk[when], agree(sim, lk[when], REL, ABS_LEAK_PW), "pW")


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
    ap.add_argument("--kinds", default="arcs,window,limits,leakage",
                    help="the kinds of check to run (comma list; default all): a planted fault's test "
                         "runs only the kind that must catch it")
    ap.add_argument("--cell", action="append", default=[],
                    help="check only this cell (a registered cell, e.g. pal_mux2; repeatable; default: every cell)")
    a = ap.parse_args(argv)
    kinds = [k for k in a.kinds.split(",") if k]
    unknown = sorted(set(kinds) - {"arcs", "window", "limits", "leakage"})
    if unknown or not kinds:
        print(f"libcheck: --kinds {a.kinds!r}: not of arcs, window, limits, leakage", file=sys.stderr)
        return 2
    try:
        lib = libmodel.Library(a.lib)
        ch = Checker(lib, a.netlist, a.workers, a.cell)
    except SystemExit as e:
        print(f"libcheck: {a.lib}: {e}", file=sys.stderr)
        return 2
    t0 = time.time()
    quick = a.set == "quick"
    try:
        for k in kinds:
            {"arcs": lambda: ch.arcs(quick), "window": lambda: ch.window(quick),
             "limits": ch.limits, "leakage": ch.leakage}[k]()
    except libmodel.ModelError as e:
        ch.problems.append(f"the Liberty cannot be read as a timer reads it: {e}")
    res = {"lib": a.lib, "corner": ch.lc.name, "set": a.set, "kinds": kinds, "rel": REL, "abs_ps": ABS_PS,
           "cells": [g.desc.name for g in ch.groups],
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
