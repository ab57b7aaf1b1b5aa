"""Reading what Icarus gave: the simulation log (SDF annotation problems, the models'
violation lines), the testbench's raw samples (per output net, from its first sample) and
its measured delays.

A violation line (cells/<cell>/<cell>.v):
    PAL-CHECK VIOLATION tb.dut.s0 SETUP A: required 13.2701 ns, actual 10.0000 ns (at 75.0000 ns)
"""
import json
import re

from signoff.verilog import testbench

_LINE = re.compile(r"PAL-CHECK VIOLATION (\S+) (SETUP|HOLD) (\w+): required (\S+) ns, "
                   r"actual (\S+) ns \(at (\S+) ns\)")


class OutputError(Exception):
    pass


def sdf_problems(log):
    return [ln for ln in log.splitlines()
            if ("SDF" in ln and ("WARNING" in ln or "ERROR" in ln)) or "VPI error" in ln]


def violations(log):
    """Violation lines of a simulation log as dicts (instance without the testbench scope)."""
    out = []
    for line in log.splitlines():
        m = _LINE.search(line)
        if m:
            inst, kind, pin, need, got, at = m.groups()
            out.append({"instance": inst.split(".")[-1], "path": inst, "check": kind, "pin": pin,
                        "required": float(need), "actual": float(got), "at": float(at),
                        "line": line.strip()})
        elif "PAL-CHECK VIOLATION" in line:
            raise OutputError(f"violation line not understood: {line.strip()}")
    return out


def summary(viols, first=6):
    """One line a (instance, check, pin): the count and the worst case."""
    groups = {}
    for v in viols:
        groups.setdefault((v["instance"], v["check"], v["pin"]), []).append(v)
    rows = []
    for (inst, kind, pin), vs in sorted(groups.items()):
        worst = min(vs, key=lambda v: v["actual"] - v["required"])
        rows.append(f"{inst} {kind} {pin}: {len(vs)}x, required {worst['required']:.4f} ns, "
                    f"actual {worst['actual']:.4f} ns (first at {vs[0]['at']:.4f} ns)")
    return rows[:first] + ([f"... {len(rows) - first} more"] if len(rows) > first else [])


def _load(path):
    try:
        with open(path) as f:
            return json.load(f)
    except (OSError, ValueError) as e:
        raise OutputError(f"simulation output unreadable: {path}: {e}") from None


def nets(path, design, ncyc, drop):
    """The bench's samples as {true net: {'inst', 'bits', 'first_h'}}, the first `drop`
    samples of every net left out (signoff/sim/compare_rtl.py's per-net shape)."""
    raw = _load(path)
    want = {t: s for s, t, _c in design.outputs()}
    if sorted(raw) != sorted(want):
        raise OutputError(f"{path}: nets {sorted(raw)} != the design's outputs {sorted(want)}")
    out = {}
    for t, s in want.items():
        bits = raw[t]
        if len(bits) != ncyc or set(bits) - set("01x"):
            raise OutputError(f"{path}: {t}: {bits!r} is not {ncyc} samples of 0/1/x")
        out[t] = {"inst": s.inst, "bits": bits[drop:],
                  "first_h": testbench.first_sample_h(s.phase) + 2 * drop}
    return out


def delays(path, design):
    """{inst: {'rise': ns, 'fall': ns}} measured (-1: never seen)."""
    raw = _load(path)
    missing = [s.inst for s in design.stages if s.inst not in raw]
    if missing:
        raise OutputError(f"{path}: no delays for {', '.join(missing)}")
    return raw
