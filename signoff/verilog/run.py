"""Digital simulation of an N-stage PAL chain: Liberty -> SDF (OpenSTA) -> Icarus -> bits.

    $PYTHON_EXE -m signoff.verilog.run --stages 8 --freq 10e6 \\
        --lib liberty/acorn_pal_tt.lib --out build/verilog/tt/bits.json

One run folder, the folder of --out (default build/verilog/pal_chain<N>/), holds:
  pal_chain<N>.v       structural netlist (signoff/verilog/chain.py)
  sta.tcl, sta.log     the OpenSTA run
  sta_raw.sdf          the SDF exactly as OpenSTA's write_sdf wrote it
  arcs.txt             OpenSTA's arc delays per timing arc (instance, pins, edges)
  pal_chain<N>.sdf     sta_raw.sdf with edge specifiers added: (IOPATH (posedge PC) F ...),
                       values in ns (Icarus ignores TIMESCALE); left out for Icarus: zero
                       INTERCONNECTs, VOLTAGE/PROCESS/TEMPERATURE, TIMINGCHECK (PERIOD).
                       write_sdf drops the clock edge of rising_edge/falling_edge arcs, so
                       the two IOPATHs PC->F would annotate both specify paths alike; the
                       k-th IOPATH of a pin pair is matched to the k-th arc set OpenSTA
                       reports and its values are checked against that arc set.
  tb.vvp, sim.log      Icarus build and run
  delays.json          clock-edge -> output-edge delays measured in the simulation
  bits.json            {"stage": "bits"} sampled at each peak of the stage's own clock
  run.json             summary: paths, SDF vs measured delays, annotation verdict

The run fails (exit 1, bits.json left as it was) when a tool fails, when Icarus
reports an SDF problem, or when a measured delay differs from the SDF (annotation
not in effect). --no-sdf runs on the model's default 1 ps delays instead.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys

from signoff.verilog import chain

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
MODEL = os.path.join(REPO, "cells", "pal_buf", "pal_buf.v")
TB = os.path.join(HERE, "tb_pal_chain.v")
PATTERN = "11101000"

_TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class RunError(Exception):
    pass


def _unit_seconds(text, what):
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?s)\s*", text)
    if not m:
        raise RunError(f"{what}: cannot read time unit {text!r}")
    return float(m.group(1)) * _TIME_UNITS[m.group(2)]


def lib_facts(lib):
    """Time unit (s) and rise slew thresholds (fractions) of a Liberty file."""
    try:
        text = open(lib).read()
    except OSError as e:
        raise RunError(f"{lib}: {e.strerror}") from None
    m = re.search(r'time_unit\s*:\s*"?([^";]+)"?\s*;', text)
    if not m:
        raise RunError(f"{lib}: no time_unit")
    unit = _unit_seconds(m.group(1), lib)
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


_IOPATH = re.compile(r"^(\s*)\(IOPATH (\S+) (\S+) (.*)\)\s*$")
_TRIPLE = re.compile(r"\(([^()]*)\)")


def _triples(text, scale):
    """SDF delay values of one IOPATH: list of typ (or max) values in ns, None for ()."""
    vals = []
    for t in _TRIPLE.findall(text):
        parts = [p for p in t.split(":")]
        if not t.strip():
            vals.append(None)
            continue
        pick = parts[1] if len(parts) == 3 and parts[1].strip() else parts[-1]
        vals.append(float(pick) * scale)
    return vals


def add_edges(raw_sdf, arcs, out_sdf):
    """Copy OpenSTA's SDF, scaled to ns, with (posedge|negedge PIN) on IOPATH sources.

    Returns {(inst, edge, from, to): {'rise': ns, 'fall': ns}}.
    """
    text = open(raw_sdf).read()
    m = re.search(r"\(TIMESCALE\s+([^)]+)\)", text)
    scale = _unit_seconds(m.group(1), raw_sdf) / 1e-9 if m else 1.0
    seen = {}
    table = {}
    dropped = 0
    inst = None
    lines = []
    for line in text.splitlines():
        mi = re.match(r"\s*\(INSTANCE\s*(\S*)\)", line)
        if mi:
            inst = mi.group(1)
        if re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE)\b", line):
            continue  # header facts with an empty typ value, which Icarus rejects
        if "TIMESCALE" in line:
            line = re.sub(r"\(TIMESCALE[^)]*\)", "(TIMESCALE 1ns)", line)
        mc = re.match(r"\s*\(INTERCONNECT \S+ \S+ (.*)\)\s*$", line)
        if mc and all(float(v) == 0.0 for t in _TRIPLE.findall(mc.group(1))
                      for v in t.split(":") if v.strip()):
            dropped += 1  # zero-delay wire (no parasitics): nothing to annotate
            continue
        mp = _IOPATH.match(line)
        if mp:
            ind, frm, to, rest = mp.groups()
            key = (inst, frm, to)
            k = seen.get(key, 0)
            seen[key] = k + 1
            sets = arcs.get(key, [])
            if k >= len(sets):
                raise RunError(f"{raw_sdf}: IOPATH {inst}/{frm} -> {to} #{k + 1} has no OpenSTA arc")
            arcset = sets[k]
            vals = _triples(rest, scale)
            rise = vals[0] if vals else None
            fall = vals[1] if len(vals) > 1 else rise
            for name, v in (("rise", rise), ("fall", fall)):
                want = arcset["delay"].get(name)
                if v is not None and want is not None and abs(v - want * 1e9) > 1e-5:
                    raise RunError(f"{raw_sdf}: IOPATH {inst}/{frm} -> {to} {name} {v} ns does not "
                                   f"match OpenSTA's arc ({want * 1e9} ns)")
            # rescale the values to ns
            def fix(mt):
                body = mt.group(1)
                if not body.strip():
                    return "()"
                return "(" + ":".join(f"{float(p) * scale:.6f}" if p.strip() else ""
                                      for p in body.split(":")) + ")"
            rest = _TRIPLE.sub(fix, rest)
            if arcset["edges"] == {"rise"}:
                edge = "posedge"
            elif arcset["edges"] == {"fall"}:
                edge = "negedge"
            else:
                edge = None
            src = f"({edge} {frm})" if edge else frm
            line = f"{ind}(IOPATH {src} {to} {rest})"
            entry = table.setdefault((inst, edge, frm, to), {})
            if rise is not None:
                entry["rise"] = rise
            if fall is not None:
                entry["fall"] = fall
        lines.append(line)
    text = "\n".join(lines) + "\n"
    # timing checks (PERIOD from min_period) are not modelled; Icarus does not support them
    checks = len(re.findall(r"\(TIMINGCHECK", text))
    text = re.sub(r"\n\s*\(TIMINGCHECK(?:\s*\([^()]*(?:\([^()]*\)[^()]*)*\))*\s*\)", "", text)
    # a CELL whose DELAY block lost all its lines is a syntax error for Icarus
    text = re.sub(r"\s*\(CELL\s*\(CELLTYPE [^)]*\)\s*\(INSTANCE[^)]*\)\s*"
                  r"\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)", "", text)
    tmp = out_sdf + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out_sdf)
    return table, dropped, checks


def check_delays(stages, table, measured, period_ns, tol=0.0015):
    """Compare measured clock->output delays (ns) with the SDF. Returns (ok, rows).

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
            got = m.get(kind, -1.0)
            if not want:
                rows.append({"stage": i, "edge": kind, "sdf": None, "sim": got, "ok": None})
                continue
            if slow:
                rows.append({"stage": i, "edge": kind, "sdf": want, "sim": got, "ok": None,
                             "note": "delay >= half period, not checkable"})
                continue
            good = got >= 0 and any(abs(got - w) <= tol for w in want)
            ok = ok and good
            rows.append({"stage": i, "edge": kind, "sdf": want, "sim": got, "ok": good})
    return ok, rows


def _run(cmd, log, cwd):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    text = open(log).read()
    if p.returncode != 0:
        raise RunError(f"{cmd[0]} failed (exit {p.returncode}), see {log}:\n{text[-2000:]}")
    return text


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
    drop = stages // 2 if drop is None else drop
    ncyc = drop + samples
    for tool in ("iverilog", "vvp") + (("sta",) if use_sdf else ()):
        if not shutil.which(tool):
            raise RunError(f"{tool} not found on PATH")

    netlist = chain.write(os.path.join(rundir, f"{top}.v"), stages)
    summary = {"stages": stages, "freq": freq, "period_ns": period_ns, "pattern": PATTERN,
               "drop": drop, "samples": samples, "lib": lib and os.path.abspath(lib)}
    sdf = None
    table = {}
    if use_sdf:
        if not lib:
            raise RunError("--lib is required (or --no-sdf)")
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
        sdf = os.path.join(rundir, f"{top}.sdf")
        table, dropped, checks = add_edges(raw, read_arcs(arcs), sdf)
        summary["sdf_timingchecks_dropped"] = checks
        summary["sdf"] = sdf
        summary["sdf_zero_interconnects_dropped"] = dropped
        summary["sta_warnings"] = errs

    vvp = os.path.join(rundir, "tb.vvp")
    _run(["iverilog", "-g2005", "-gspecify", "-ginterconnect", f"-DCHAIN={top}", f"-Ptb.N={stages}",
          f"-Ptb.PERIOD={period_ns!r}", f"-Ptb.TDRV={tdrv!r}", f"-Ptb.DROP={drop}",
          f"-Ptb.NCYC={ncyc}", f'-Ptb.PATTERN="{PATTERN}"', f"-Ptb.PLEN={len(PATTERN)}",
          "-o", vvp, TB, netlist, MODEL], os.path.join(rundir, "iverilog.log"), rundir)
    bits_tmp = os.path.join(rundir, "bits.json.tmp")
    delays = os.path.join(rundir, "delays.json")
    args = ["vvp", "-n", vvp, f"+json={bits_tmp}", f"+delays={delays}"]
    if sdf:
        args.append(f"+sdf={sdf}")
    simlog = _run(args, os.path.join(rundir, "sim.log"), rundir)
    sdf_msgs = [l for l in simlog.splitlines()
                if ("SDF" in l and ("WARNING" in l or "ERROR" in l)) or "VPI error" in l]
    if sdf_msgs:
        raise RunError("Icarus SDF annotation problems: " + "; ".join(sdf_msgs[:5]))
    try:
        bits = json.load(open(bits_tmp))
        measured = json.load(open(delays))
    except (OSError, ValueError) as e:
        raise RunError(f"simulation output unreadable: {e}") from None
    if sorted(bits, key=int) != [str(i) for i in range(stages)]:
        raise RunError(f"{bits_tmp}: stages {sorted(bits)} != 0..{stages - 1}")

    if use_sdf:
        ok, rows = check_delays(stages, table, measured, period_ns)
        summary["delay_check"] = rows
        checked = [r for r in rows if r["ok"] is not None]
        summary["annotated"] = ok if checked else None
        if not ok:
            bad = [r for r in rows if r["ok"] is False]
            raise RunError(f"SDF not in effect: simulated delays differ from {sdf}: {bad[:4]}")
    # Expected bits: stage i holds pattern bit k - floor(i/2) at sample k.
    expect = {str(i): "".join(PATTERN[(k - i // 2) % len(PATTERN)] for k in range(drop, ncyc))
              for i in range(stages)}
    summary["match"] = {i: bits[i] == expect[i] for i in bits}
    summary["pass"] = all(summary["match"].values())
    summary["bits"] = bits
    os.replace(bits_tmp, out)
    summary["out"] = out
    with open(os.path.join(rundir, "run.json"), "w") as f:
        json.dump(summary, f, indent=1)
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--stages", type=int, default=8)
    ap.add_argument("--freq", type=float, default=10e6, help="power-clock frequency, Hz")
    ap.add_argument("--lib", help="Liberty file with pal_buf_p0/p1 (e.g. liberty/acorn_pal_tt.lib)")
    ap.add_argument("--out", help="bits JSON; its folder is the run folder "
                                  "(default build/verilog/pal_chain<N>/bits.json)")
    ap.add_argument("--drop", type=int, help="warm-up samples dropped per stage (default stages//2)")
    ap.add_argument("--samples", type=int, default=16, help="samples kept per stage")
    ap.add_argument("--tdrv", type=float, default=0.01, help="DIN change after a PCB edge, ns")
    ap.add_argument("--no-sdf", action="store_true", help="model's default delays, no Liberty")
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
    print(f"pattern {PATTERN}: {'pass' if s['pass'] else 'FAIL'}; {s['out']}")
    return 0 if s["pass"] else 2


if __name__ == "__main__":
    sys.exit(main())
