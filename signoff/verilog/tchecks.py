"""Setup/hold limits from the SDF to the Verilog models, and the models' violation lines back.

Icarus implements neither $setup/$hold nor SDF TIMINGCHECK, so the models check
procedurally (cells/pal_buf/pal_buf.v) against parameters CHECKS, SETUP_A, SETUP_AB,
HOLD_A, HOLD_AB (ns). limits() takes them from the SDF's TIMINGCHECK table
(signoff/verilog/sdf.py), write_defparams() writes them as the testbench's include file,
violations() reads the lines the models print:
    PAL-CHECK VIOLATION tb.dut.s0 SETUP A: required 13.2701 ns, actual 10.0000 ns (at 75.0000 ns)
"""
import os
import re

# the model's own clock per cell (pal_buf.v: `wire clk = ...`)
OWN_CLOCK = {"pal_buf_p0": "PC", "pal_buf_p1": "PCB"}
# (SDF check, clock edge the model checks against)
KINDS = (("SETUP", "posedge"), ("HOLD", "negedge"))
PINS = ("A", "AB")

_LINE = re.compile(r"PAL-CHECK VIOLATION (\S+) (SETUP|HOLD) (\w+): required (\S+) ns, "
                   r"actual (\S+) ns \(at (\S+) ns\)")


class CheckError(Exception):
    pass


def limits(checks, instances):
    """{inst: {'SETUP_A': ns, 'SETUP_AB': ns, 'HOLD_A': ns, 'HOLD_AB': ns}} for each instance.

    Every instance needs a SETUP and a HOLD entry on each input rail, against the edge of
    its own clock that the model checks (SETUP: rise, HOLD: fall); anything else is an error.
    """
    out = {}
    for inst in instances:
        entry = checks.get(inst)
        if entry is None:
            raise CheckError(f"SDF: no TIMINGCHECK for instance {inst}")
        clock = OWN_CLOCK.get(entry["celltype"])
        if clock is None:
            raise CheckError(f"SDF: {inst}: cell {entry['celltype']} has no Verilog model")
        vals = {}
        for kind, cedge in KINDS:
            for pin in PINS:
                got = entry[kind].get(pin)
                if got is None:
                    raise CheckError(f"SDF: {inst}: no {kind} for pin {pin} (the Liberty's "
                                     f"{kind.lower()} arc is missing)")
                if got[:2] != (cedge, clock) or got[2] is None:
                    raise CheckError(f"SDF: {inst}: {kind} {pin} is against ({got[0]} {got[1]}), "
                                     f"the model checks ({cedge} {clock})")
                vals[f"{kind}_{pin}"] = got[2]
        out[inst] = vals
    return out


def min_period(checks):
    """The largest PERIOD limit of any instance (ns), None when the SDF has none."""
    vals = [v for e in checks.values() for v in e["PERIOD"].values() if v is not None]
    return max(vals) if vals else None


def write_defparams(path, lims, scope="dut", source=""):
    """The include file: one defparam a limit, relative to the testbench module."""
    lines = [f"// setup/hold limits of the models, ns, from {source}'s TIMINGCHECK entries.",
             "// Written by signoff/verilog/run.py; do not edit."]
    for inst in sorted(lims, key=lambda s: (len(s), s)):
        lines.append(f"defparam {scope}.{inst}.CHECKS = 1;")
        for name, v in lims[inst].items():
            lines.append(f"defparam {scope}.{inst}.{name} = {v!r};")
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, path)
    return path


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
            raise CheckError(f"violation line not understood: {line.strip()}")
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
