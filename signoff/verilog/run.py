"""Digital simulation of a design: Liberty -> SDF (OpenSTA) -> Icarus -> bits per net.

    $PYTHON_EXE -m signoff.verilog.run [--design pal_chain8] [--stages 8] --freq 10e6 \\
        --lib liberty/acorn_pal_tt_1p20V_27C.lib --out build/verilog/tt_1p20V_27C/bits.json

--design is one of acorn/designs.py (default pal_chain8; --stages N with it makes the
N-stage chain pal_chain<N>). One run folder, the folder of --out (default
build/verilog/<design>/), holds:
  <design>.v           structural netlist (signoff/verilog/netlist.py)
  sta.tcl, sta.log     the OpenSTA run (signoff/verilog/sta.py)
  sta_raw.sdf          the SDF exactly as OpenSTA's write_sdf wrote it
  arcs.txt             OpenSTA's arc delays per timing arc (instance, pins, edges)
  <design>.sdf         the copy Icarus reads (signoff/verilog/sdf.py): clock edges on the
                       IOPATHs, values in ns, NEGATIVE DELAYS CLAMPED TO 0 (the falling_edge
                       arcs: a falling output is timed at 70 %, the clock at 50 %; Icarus
                       cannot schedule a negative delay; the output then falls with its
                       clock, and the next stage, which latches its input at the input's
                       rise, is not raced), no TIMINGCHECK (Icarus: "not supported")
  sdf_checks.vh        the SDF's SETUP/HOLD limits as defparams of each model instance,
                       one a dual-rail input pin (signoff/verilog/tchecks.py)
  tb.v                 the testbench (signoff/verilog/testbench.py)
  tb.vvp, sim.log      Icarus build and run (signoff/verilog/icarus.py)
  delays.json          clock-edge -> output-edge delays measured in the simulation
  bits.json            per output net, the bits at its stage's clock peaks after --drop
                       warm-up samples and the half period of the first (the shape is
                       defined in signoff/sim/compare_rtl.py)
  run.json             summary: paths, clamps, limits, violations, SDF vs measured delays

The run fails (exit 1, bits.json left as it was; run.json still written when Icarus ran)
when a tool fails, when the Liberty lacks a cell the design uses, when Icarus reports an
SDF problem, when a model prints a setup/hold violation, when the bench's period is below
the SDF's PERIOD (min_period), or when a measured delay differs from the SDF copy
(annotation not in effect; a clamped delay is checked at 0 and listed as clamped); exit 2
when the bits differ from the design's expected bits (Design.value).
--tdrv moves every primary input against its phase's clock (--tdrv-input NET=NS one input
pair, by its true net): for a stage reading it, setup slack T/2 - TDRV - SETUP, hold slack
TDRV - HOLD; it plants violations on purpose (tests/test_verilog_checks.py).
--no-sdf runs on the model's default 1 ps delays and without setup/hold checks.
"""
import argparse
import json
import os
import sys

from acorn import library
from signoff.verilog import (designarg, icarus, libfacts, netlist, sdf, simout, sta, tchecks,
                             testbench, verdict)

ERRORS = (icarus.IcarusError, libfacts.LibError, sta.StaError, sdf.SdfError, tchecks.CheckError,
          simout.OutputError, verdict.VerdictError, library.CellError, ValueError)


class RunError(Exception):
    pass


def _write_json(path, data, indent=1):
    with open(path + ".tmp", "w") as f:
        json.dump(data, f, indent=indent)
    os.replace(path + ".tmp", path)


def _sdf(lib, design, netlist_path, period_ns, rundir, summary):
    """Liberty -> OpenSTA's SDF -> the Icarus copy and the models' limits.
    Returns (sdf path, delay table)."""
    lib = os.path.abspath(lib)
    forms = sorted({s.cell for s in design.stages})
    unit, lo, hi = libfacts.read(lib, forms)
    period_lib = period_ns * 1e-9 / unit
    slew_lib = libfacts.sine_slew(period_lib, lo, hi)
    summary["clock_slew_ns"] = slew_lib * unit * 1e9
    summary["slew_thresholds"] = [lo, hi]
    raw, arcs, warns = sta.run(lib, netlist_path, design, period_lib, slew_lib, rundir)
    sdf_path = os.path.join(rundir, f"{design.name}.sdf")
    table, clamps, checks, dropped = sdf.to_icarus(raw, arcs, sdf_path)
    insts = [s.inst for s in design.stages]
    lims = tchecks.limits(checks, insts)
    tchecks.write_defparams(os.path.join(rundir, "sdf_checks.vh"), lims,
                            source=os.path.basename(raw), order=insts)
    summary.update(sdf=sdf_path, sdf_zero_interconnects_dropped=dropped, sta_warnings=warns,
                   clamped=clamps, limits=lims, min_period_ns=tchecks.min_period(checks))
    if clamps:
        summary["clamp_note"] = (f"{len(clamps)} negative SDF delays (falling_edge arcs) set to 0 "
                                 "for Icarus; the delay check expects 0 for them")
    if summary["min_period_ns"] is not None and period_ns < summary["min_period_ns"]:
        raise RunError(f"period {period_ns} ns is below the SDF's PERIOD limit "
                       f"{summary['min_period_ns']} ns (the Liberty's min_period)")
    return sdf_path, table


def tdrvs(design, tdrv, per_input, period_ns):
    """{true input net: TDRV ns}: tdrv for every input, per_input ({net: ns}) overriding."""
    nets = [t for t, *_ in design.inputs]
    unknown = sorted(set(per_input) - set(nets))
    if unknown:
        raise RunError(f"--tdrv-input {', '.join(unknown)}: not a primary input of {design.name} "
                       f"({', '.join(nets)})")
    out = {t: per_input.get(t, tdrv) for t in nets}
    for t, v in out.items():
        if not -period_ns / 2 < v < period_ns / 2:
            raise RunError(f"--tdrv of {t} must lie within +-half a period ({period_ns / 2} ns), got {v}")
    return out


def run(stages=None, freq=10e6, lib=None, out=None, drop=None, samples=16, use_sdf=True,
        tdrv=0.01, design=None, tdrv_inputs=None):
    """design: a Design or the name of one (default pal_chain8, or the stages-stage chain)."""
    try:
        return _run(stages, freq, lib, out, drop, samples, use_sdf, tdrv, design, tdrv_inputs or {})
    except ERRORS as e:
        raise RunError(str(e)) from None


def _run(stages, freq, lib, out, drop, samples, use_sdf, tdrv, design, tdrv_inputs):
    if design is None or isinstance(design, str):
        design = designarg.design(design or designarg.DEFAULT, stages)
    if freq <= 0:
        raise RunError(f"--freq must be > 0, got {freq}")
    if samples < 1:
        raise RunError(f"--samples must be >= 1, got {samples}")
    out = out or os.path.join("build", "verilog", design.name, "bits.json")
    rundir = os.path.dirname(os.path.abspath(out))
    os.makedirs(rundir, exist_ok=True)
    period_ns = 1e9 / freq
    tdrv_of = tdrvs(design, tdrv, tdrv_inputs, period_ns)
    least = verdict.min_drop(design)
    drop = max(len(design.stages) // 2, least) if drop is None else drop
    if drop < least:
        raise RunError(f"--drop {drop}: {design.name} needs at least {least} warm-up samples "
                       f"(before them a net has no expected bit)")
    ncyc = drop + samples
    icarus.need("iverilog", "vvp", *(("sta",) if use_sdf else ()))
    models = sorted({str(s.form[0].verilog) for s in design.stages})
    for m in models:
        if not os.path.isfile(m):
            raise RunError(f"{m}: Verilog model missing")

    netlist_path = netlist.write(os.path.join(rundir, f"{design.name}.v"), design)
    summary = {"design": design.name, "stages": len(design.stages), "freq": freq,
               "period_ns": period_ns, "pattern": design.inputs[0][3],
               "inputs": [{"true": t, "complement": c, "phase": ph, "pattern": pat, "tdrv_ns": tdrv_of[t]}
                          for t, c, ph, pat in design.inputs],
               "drop": drop, "samples": samples, "tdrv_ns": tdrv_of[design.inputs[0][0]],
               "lib": lib and os.path.abspath(lib), "models": models}
    sdf_path, table = None, {}
    if use_sdf:
        if not lib:
            raise RunError("--lib is required (or --no-sdf)")
        sdf_path, table = _sdf(lib, design, netlist_path, period_ns, rundir, summary)
    summary["timing_checks"] = "setup/hold from the SDF" if use_sdf else "off (--no-sdf)"

    tb = testbench.write(os.path.join(rundir, "tb.v"), design, period_ns, ncyc, tdrv_of)
    vvp = icarus.compile(rundir, [tb, netlist_path, *models], checks=use_sdf)
    raw_bits = os.path.join(rundir, "samples.json")
    delays_path = os.path.join(rundir, "delays.json")
    simlog = icarus.simulate(rundir, vvp, raw_bits, delays_path, sdf_path)
    problems = simout.sdf_problems(simlog)
    if problems:
        raise RunError("Icarus SDF annotation problems: " + "; ".join(problems[:5]))
    viols = simout.violations(simlog)
    summary["violations"] = [{k: v[k] for k in ("instance", "check", "pin", "required", "actual", "at")}
                             for v in viols]
    nets = simout.nets(raw_bits, design, ncyc, drop)
    measured = simout.delays(delays_path, design)
    summary["bits"] = {n: r["bits"] for n, r in nets.items()}
    summary["first_h"] = {n: r["first_h"] for n, r in nets.items()}
    if viols:
        summary["pass"] = False
        _write_json(os.path.join(rundir, "run.json"), summary)
        raise RunError(f"{len(viols)} setup/hold violations (see {os.path.join(rundir, 'sim.log')}):\n  "
                       + "\n  ".join(simout.summary(viols)))
    if use_sdf:
        ok, rows = verdict.check_delays(design, table, measured, period_ns)
        summary["delay_check"] = rows
        checked = [r for r in rows if r["ok"] is not None]
        summary["annotated"] = ok if checked else None
        if not ok:
            summary["pass"] = False
            _write_json(os.path.join(rundir, "run.json"), summary)
            bad = [r for r in rows if r["ok"] is False]
            raise RunError(f"SDF not in effect: simulated delays differ from {sdf_path}: {bad[:4]}")
    expect = verdict.expected(design, nets)
    summary["expected"] = expect
    summary["match"] = {n: nets[n]["bits"] == expect[n] for n in nets}
    summary["pass"] = all(summary["match"].values())
    _write_json(out, {"design": design.name, "period_ns": period_ns, "drop": drop, "nets": nets})
    summary["out"] = out
    _write_json(os.path.join(rundir, "run.json"), summary)
    return summary


def _net_ns(text):
    net, sep, v = text.partition("=")
    try:
        if not sep or not net:
            raise ValueError
        return net, float(v)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: expected NET=NS, e.g. DS=30.5") from None


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    designarg.add(ap)
    ap.add_argument("--freq", type=float, default=10e6, help="power-clock frequency, Hz")
    ap.add_argument("--lib", help="Liberty file with every phase form the design uses "
                                  "(e.g. liberty/acorn_pal_tt_1p20V_27C.lib)")
    ap.add_argument("--out", help="bits JSON; its folder is the run folder "
                                  "(default build/verilog/<design>/bits.json)")
    ap.add_argument("--drop", type=int, help="warm-up samples dropped per net "
                                             "(default half the stage count, at least what the design needs)")
    ap.add_argument("--samples", type=int, default=16, help="samples kept per net")
    ap.add_argument("--tdrv", type=float, default=0.01,
                    help="primary inputs' change after their phase's clock edge, ns, within +-T/2: "
                         "a stage reading one has setup slack T/2 - TDRV - SETUP, hold slack TDRV - HOLD")
    ap.add_argument("--tdrv-input", type=_net_ns, action="append", default=[], metavar="NET=NS",
                    help="TDRV of one primary input pair (its true net), overriding --tdrv")
    ap.add_argument("--no-sdf", action="store_true",
                    help="model's default delays, no Liberty, no setup/hold checks")
    a = ap.parse_args(argv)
    try:
        s = run(a.stages, a.freq, a.lib, a.out, a.drop, a.samples, not a.no_sdf, a.tdrv,
                a.design, dict(a.tdrv_input))
    except RunError as e:
        sys.exit(f"signoff.verilog.run: {e}")
    for n, b in s["bits"].items():
        print(f"{n}: {b}")
    if "annotated" in s:
        verdict_text = {True: "yes", False: "NO", None: "not checkable (delays >= half period)"}
        print(f"SDF annotation checked: {verdict_text[s['annotated']]} ({s['sdf']})")
        if s.get("clamp_note"):
            print(f"clamped: {s['clamp_note']}")
        print(f"setup/hold checks: {len(s['limits'])} instances, no violation")
    pats = ", ".join(f"{i['true']} {i['pattern']}" for i in s["inputs"])
    bad = [n for n, ok in s["match"].items() if not ok]
    print(f"{s['design']} ({pats}): {'pass' if s['pass'] else 'FAIL at ' + ', '.join(bad)}; {s['out']}")
    return 0 if s["pass"] else 2


if __name__ == "__main__":
    sys.exit(main())
