"""Digital simulation of an N-stage PAL chain: Liberty -> SDF (OpenSTA) -> Icarus -> bits.

    $PYTHON_EXE -m signoff.verilog.run --stages 8 --freq 10e6 \\
        --lib liberty/acorn_pal_tt_1p20V_27C.lib --out build/verilog/tt_1p20V_27C/bits.json

One run folder, the folder of --out (default build/verilog/pal_chain<N>/), holds:
  pal_chain<N>.v       structural netlist (signoff/verilog/chain.py)
  sta.tcl, sta.log     the OpenSTA run (clock transition: the sine's slew between the
                       Liberty's rise slew thresholds, so the tables are not extrapolated)
  sta_raw.sdf          the SDF exactly as OpenSTA's write_sdf wrote it
  arcs.txt             OpenSTA's arc delays per timing arc (instance, pins, edges)
  pal_chain<N>.sdf     the copy Icarus reads (signoff/verilog/sdf.py): clock edges on the
                       IOPATHs, values in ns, NEGATIVE DELAYS CLAMPED TO 0 (the falling_edge
                       arcs: a falling output is timed at 70 %, the clock at 50 %; Icarus
                       cannot schedule a negative delay; the output then falls with its
                       clock, and the next stage, which latches its input at the input's
                       rise, is not raced), no TIMINGCHECK (Icarus: "not supported")
  sdf_checks.vh        the SDF's SETUP/HOLD limits as defparams of each model instance
                       (signoff/verilog/tchecks.py); the models check them procedurally
  tb.vvp, sim.log      Icarus build and run
  delays.json          clock-edge -> output-edge delays measured in the simulation
  bits.json            {"stage": "bits"} sampled at each peak of the stage's own clock
  run.json             summary: paths, clamps, limits, violations, SDF vs measured delays

The run fails (exit 1, bits.json left as it was; run.json still written when Icarus ran)
when a tool fails, when Icarus reports an SDF problem, when a model prints a setup/hold
violation, when the bench's period is below the SDF's PERIOD (min_period), or when a
measured delay differs from the SDF copy (annotation not in effect; a clamped delay is
checked at 0 and listed as clamped); exit 2 when the bits differ from the pattern.
--tdrv moves DIN (stage 0's input) against its clock: setup slack T/2 - TDRV - SETUP,
hold slack TDRV - HOLD; it plants violations on purpose (tests/test_verilog_checks.py).
--no-sdf runs on the model's default 1 ps delays and without setup/hold checks.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

from signoff.verilog import chain, sdf, tchecks

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
MODEL = os.path.join(REPO, "cells", "pal_buf", "pal_buf.v")
TB = os.path.join(HERE, "tb_pal_chain.v")
PATTERN = "11101000"


class RunError(Exception):
    pass


def lib_facts(lib):
    """Time unit (s) and rise slew thresholds (fractions) of a Liberty file."""
    try:
        text = open(lib).read()
    except OSError as e:
        raise RunError(f"{lib}: {e.strerror}") from None
    m = re.search(r'time_unit\s*:\s*"?([^";]+)"?\s*;', text)
    if not m:
        raise RunError(f"{lib}: no time_unit")
    try:
        unit = sdf.unit_seconds(m.group(1), lib)
    except sdf.SdfError as e:
        raise RunError(str(e)) from None
    lo = re.search(r"slew_lower_threshold_pct_rise\s*:\s*([\d.]+)", text)
    hi = re.search(r"slew_upper_threshold_pct_rise\s*:\s*([\d.]+)", text)
    lo = float(lo.group(1)) / 100 if lo else 0.2  # Liberty's defaults
    hi = float(hi.group(1)) / 100 if hi else 0.8
    for cell in ("pal_buf_p0", "pal_buf_p1"):
        if not re.search(r"cell\s*\(\s*\"?%s\"?\s*\)" % cell, text):
            raise RunError(f"{lib}: no cell {cell}")
    return unit, lo, hi


def sine_slew(period, lo, hi):
    """lo..hi transition time of 0.5 - 0.5 cos(2 pi t / period)."""
    return period * (math.acos(1 - 2 * hi) - math.acos(1 - 2 * lo)) / (2 * math.pi)


def sta_script(lib, netlist, top, period, slew, raw_sdf, arcs):
    """Times in Liberty units. DOUT/DOUTB carry one more stage input (pin A)."""
    return f"""\
read_liberty {{{lib}}}
read_verilog {{{netlist}}}
link_design {top}
create_clock -name pc -period {period:.6g} -waveform {{{period / 4:.6g} {3 * period / 4:.6g}}} [get_ports PC]
create_clock -name pcb -period {period:.6g} -waveform {{{3 * period / 4:.6g} {5 * period / 4:.6g}}} [get_ports PCB]
set_clock_transition {slew:.6g} [all_clocks]
set_load [get_property [lindex [get_lib_pins */pal_buf_p0/A] 0] capacitance] [get_ports {{DOUT DOUTB}}]
write_sdf -include_typ -digits 6 -no_timestamp -no_version {{{raw_sdf}}}
set f [open {{{arcs}}} w]
foreach inst [get_cells *] {{
  foreach pin [get_pins -of_objects $inst -filter "direction == input"] {{
    foreach v [$pin vertices] {{
      set it [$v out_edge_iterator]
      while {{[$it has_next]}} {{
        set e [$it next]
        set r [$e role]
        if {{$r == "wire"}} continue
        set line "[get_full_name [$e from_pin]] [get_full_name [$e to_pin]] {{$r}}"
        foreach arc [$e timing_arcs] {{
          append line " [$arc from_edge_name]/[$arc to_edge_name]=[lindex [$e arc_delays $arc] end]"
        }}
        puts $f $line
      }}
      $it finish
    }}
  }}
}}
close $f
"""


def read_arcs(path):
    """{(inst, from, to): [ {'edges': set(from_edge), 'delay': {to_edge: seconds}} ... ]}"""
    out = {}
    for line in open(path):
        m = re.match(r"(\S+) (\S+) \{([^}]*)\}(.*)", line.strip())
        if not m:
            continue
        fp, tp, role, rest = m.groups()
        inst, frm = fp.rsplit("/", 1)
        tinst, to = tp.rsplit("/", 1)
        if tinst != inst:
            raise RunError(f"{path}: arc across instances: {line.strip()}")
        arcset = {"role": role, "edges": set(), "delay": {}}
        for fe, te, d in re.findall(r"(\w+)/(\w+)=(\S+)", rest):
            arcset["edges"].add(fe)
            arcset["delay"][te] = float(d)
        out.setdefault((inst, frm, to), []).append(arcset)
    return out


def check_delays(stages, table, measured, period_ns, tol=0.0015):
    """Compare measured clock->output delays (ns) with the SDF copy. Returns (ok, rows).

    A negative SDF delay is clamped to 0 in the copy and is checked at 0 (row 'used'),
    within half a ps, so that the model's 1 ps default would not pass for it.
    A delay of half a period or more cannot be seen (the clock turns before the
    output would move, and the path delay swallows the pulse): such rows are not
    checked (ok None) and show up as wrong bits instead.
    """
    rows, ok = [], True
    for i in range(stages):
        clk = "PC" if i % 2 == 0 else "PCB"
        inst = f"s{i}"
        m = measured.get(str(i), {})
        slow = any(v >= period_ns / 2 - tol for (ins, _e, _f, _t), d in table.items()
                   if ins == inst for v in d.values())
        for kind, edge in (("rise", "posedge"), ("fall", "negedge")):
            want = [table[(inst, edge, clk, o)][kind] for o in ("F", "FB")
                    if kind in table.get((inst, edge, clk, o), {})]
            used = [max(w, 0.0) for w in want]
            got = m.get(kind, -1.0)
            row = {"stage": i, "edge": kind, "sdf": want, "used": used, "sim": got}
            if any(w < 0 for w in want):
                row["note"] = "negative SDF delay, clamped to 0 for Icarus"
            if not want:
                row.update(sdf=None, used=None, ok=None)
            elif slow:
                row.update(ok=None, note="delay >= half period, not checkable")
            else:
                # Icarus times are whole ps: a clamped 0 is told from the 1 ps default
                tl = min(tol, 0.0005) if all(u == 0.0 for u in used) else tol
                row["ok"] = got >= 0 and any(abs(got - u) <= tl for u in used)
                ok = ok and row["ok"]
            rows.append(row)
    return ok, rows


def _run(cmd, log, cwd):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if p.returncode != 0:
        raise RunError(f"{cmd[0]} failed (exit {p.returncode}), see {log}:\n{text[-2000:]}")
    return text


def _write_summary(rundir, summary):
    path = os.path.join(rundir, "run.json")
    with open(path + ".tmp", "w") as f:
        json.dump(summary, f, indent=1)
    os.replace(path + ".tmp", path)


def _sta_sdf(lib, netlist, top, period_ns, rundir, summary):
    """OpenSTA: Liberty -> SDF, Icarus copy, limits. Returns (sdf path, delay table, limits)."""
    lib = os.path.abspath(lib)
    unit, lo, hi = lib_facts(lib)
    period_lib = period_ns * 1e-9 / unit
    slew_lib = sine_slew(period_lib, lo, hi)
    summary["clock_slew_ns"] = slew_lib * unit * 1e9
    summary["slew_thresholds"] = [lo, hi]
    raw = os.path.join(rundir, "sta_raw.sdf")
    arcs = os.path.join(rundir, "arcs.txt")
    tcl = os.path.join(rundir, "sta.tcl")
    with open(tcl, "w") as f:
        f.write(sta_script(lib, netlist, top, period_lib, slew_lib, raw, arcs))
    for p in (raw, arcs):
        if os.path.exists(p):
            os.remove(p)
    log = _run(["sta", "-no_init", "-no_splash", "-exit", tcl],
               os.path.join(rundir, "sta.log"), rundir)
    errs = [l for l in log.splitlines() if re.match(r"\s*(Error|Warning)\b", l)]
    if any(l.strip().startswith("Error") for l in errs) or not os.path.exists(raw):
        raise RunError(f"sta: {lib}: " + "; ".join(errs or ["no SDF written"]))
    sdf_path = os.path.join(rundir, f"{top}.sdf")
    try:
        table, clamps, checks, dropped = sdf.to_icarus(raw, read_arcs(arcs), sdf_path)
        lims = tchecks.limits(checks, [f"s{i}" for i in range(summary["stages"])])
    except (sdf.SdfError, tchecks.CheckError) as e:
        raise RunError(str(e)) from None
    tchecks.write_defparams(os.path.join(rundir, "sdf_checks.vh"), lims,
                            source=os.path.basename(raw))
    summary.update(sdf=sdf_path, sdf_zero_interconnects_dropped=dropped, sta_warnings=errs,
                   clamped=clamps, limits=lims, min_period_ns=tchecks.min_period(checks))
    if clamps:
        summary["clamp_note"] = (f"{len(clamps)} negative SDF delays (falling_edge arcs) set to 0 "
                                 "for Icarus; the delay check expects 0 for them")
    if summary["min_period_ns"] is not None and period_ns < summary["min_period_ns"]:
        raise RunError(f"period {period_ns} ns is below the SDF's PERIOD limit "
                       f"{summary['min_period_ns']} ns (the Liberty's min_period)")
    return sdf_path, table, lims


def run(stages=8, freq=10e6, lib=None, out=None, drop=None, samples=16, use_sdf=True,
        tdrv=0.01):
    if stages < 1:
        raise RunError(f"--stages must be >= 1, got {stages}")
    if freq <= 0:
        raise RunError(f"--freq must be > 0, got {freq}")
    top = chain.top_name(stages)
    out = out or os.path.join("build", "verilog", top, "bits.json")
    rundir = os.path.dirname(os.path.abspath(out))
    os.makedirs(rundir, exist_ok=True)
    period_ns = 1e9 / freq
    if not -period_ns / 2 < tdrv < period_ns / 2:
        raise RunError(f"--tdrv must lie within +-half a period ({period_ns / 2} ns), got {tdrv}")
    drop = stages // 2 if drop is None else drop
    ncyc = drop + samples
    for tool in ("iverilog", "vvp") + (("sta",) if use_sdf else ()):
        if not shutil.which(tool):
            raise RunError(f"{tool} not found on PATH")

    netlist = chain.write(os.path.join(rundir, f"{top}.v"), stages)
    summary = {"stages": stages, "freq": freq, "period_ns": period_ns, "pattern": PATTERN,
               "drop": drop, "samples": samples, "tdrv_ns": tdrv,
               "lib": lib and os.path.abspath(lib)}
    sdf_path, table, checks_on = None, {}, []
    if use_sdf:
        if not lib:
            raise RunError("--lib is required (or --no-sdf)")
        sdf_path, table, _lims = _sta_sdf(lib, netlist, top, period_ns, rundir, summary)
        checks_on = ["-DSDF_CHECKS", f"-I{rundir}"]
    summary["timing_checks"] = "setup/hold from the SDF" if use_sdf else "off (--no-sdf)"

    vvp = os.path.join(rundir, "tb.vvp")
    _run(["iverilog", "-g2005", "-gspecify", "-ginterconnect", f"-DCHAIN={top}", *checks_on,
          f"-Ptb.N={stages}", f"-Ptb.PERIOD={period_ns!r}", f"-Ptb.TDRV={tdrv!r}",
          f"-Ptb.DROP={drop}", f"-Ptb.NCYC={ncyc}", f'-Ptb.PATTERN="{PATTERN}"',
          f"-Ptb.PLEN={len(PATTERN)}", "-o", vvp, TB, netlist, MODEL],
         os.path.join(rundir, "iverilog.log"), rundir)
    bits_tmp = os.path.join(rundir, "bits.json.tmp")
    delays = os.path.join(rundir, "delays.json")
    args = ["vvp", "-n", vvp, f"+json={bits_tmp}", f"+delays={delays}"]
    if sdf_path:
        args.append(f"+sdf={sdf_path}")
    simlog = _run(args, os.path.join(rundir, "sim.log"), rundir)
    sdf_msgs = [l for l in simlog.splitlines()
                if ("SDF" in l and ("WARNING" in l or "ERROR" in l)) or "VPI error" in l]
    if sdf_msgs:
        raise RunError("Icarus SDF annotation problems: " + "; ".join(sdf_msgs[:5]))
    try:
        viols = tchecks.violations(simlog)
    except tchecks.CheckError as e:
        raise RunError(str(e)) from None
    summary["violations"] = [{k: v[k] for k in ("instance", "check", "pin", "required", "actual", "at")}
                             for v in viols]
    try:
        bits = json.load(open(bits_tmp))
        measured = json.load(open(delays))
    except (OSError, ValueError) as e:
        raise RunError(f"simulation output unreadable: {e}") from None
    if sorted(bits, key=int) != [str(i) for i in range(stages)]:
        raise RunError(f"{bits_tmp}: stages {sorted(bits)} != 0..{stages - 1}")
    summary["bits"] = bits
    if viols:
        summary["pass"] = False
        _write_summary(rundir, summary)
        raise RunError(f"{len(viols)} setup/hold violations (see {os.path.join(rundir, 'sim.log')}):\n  "
                       + "\n  ".join(tchecks.summary(viols)))

    if use_sdf:
        ok, rows = check_delays(stages, table, measured, period_ns)
        summary["delay_check"] = rows
        checked = [r for r in rows if r["ok"] is not None]
        summary["annotated"] = ok if checked else None
        if not ok:
            summary["pass"] = False
            _write_summary(rundir, summary)
            bad = [r for r in rows if r["ok"] is False]
            raise RunError(f"SDF not in effect: simulated delays differ from {sdf_path}: {bad[:4]}")
    # Expected bits: stage i holds pattern bit k - floor(i/2) at sample k.
    expect = {str(i): "".join(PATTERN[(k - i // 2) % len(PATTERN)] for k in range(drop, ncyc))
              for i in range(stages)}
    summary["match"] = {i: bits[i] == expect[i] for i in bits}
    summary["pass"] = all(summary["match"].values())
    os.replace(bits_tmp, out)
    summary["out"] = out
    _write_summary(rundir, summary)
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stages", type=int, default=8)
    ap.add_argument("--freq", type=float, default=10e6, help="power-clock frequency, Hz")
    ap.add_argument("--lib", help="Liberty file with pal_buf_p0/p1 "
                                  "(e.g. liberty/acorn_pal_tt_1p20V_27C.lib)")
    ap.add_argument("--out", help="bits JSON; its folder is the run folder "
                                  "(default build/verilog/pal_chain<N>/bits.json)")
    ap.add_argument("--drop", type=int, help="warm-up samples dropped per stage (default stages//2)")
    ap.add_argument("--samples", type=int, default=16, help="samples kept per stage")
    ap.add_argument("--tdrv", type=float, default=0.01,
                    help="DIN change after a PCB edge, ns, within +-T/2: stage 0's setup slack "
                         "is T/2 - TDRV - SETUP, its hold slack TDRV - HOLD")
    ap.add_argument("--no-sdf", action="store_true",
                    help="model's default delays, no Liberty, no setup/hold checks")
    a = ap.parse_args(argv)
    try:
        s = run(a.stages, a.freq, a.lib, a.out, a.drop, a.samples, not a.no_sdf, a.tdrv)
    except RunError as e:
        sys.exit(f"signoff.verilog.run: {e}")
    for i, b in s["bits"].items():
        print(f"{i}: {b}")
    if "annotated" in s:
        verdict = {True: "yes", False: "NO", None: "not checkable (delays >= half period)"}
        print(f"SDF annotation checked: {verdict[s['annotated']]} ({s['sdf']})")
        if s.get("clamp_note"):
            print(f"clamped: {s['clamp_note']}")
        print(f"setup/hold checks: {len(s['limits'])} instances, no violation")
    print(f"pattern {PATTERN}: {'pass' if s['pass'] else 'FAIL'}; {s['out']}")
    return 0 if s["pass"] else 2


if __name__ == "__main__":
    sys.exit(main())
