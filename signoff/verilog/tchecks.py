"""Setup/hold limits from the SDF to the Verilog models (writing their defparams).

Icarus implements neither $setup/$hold nor SDF TIMINGCHECK, so the models check
procedurally (cells/<cell>/<cell>.v) against parameters CHECKS, SETUP_<pin>, HOLD_<pin>
(ns), one a dual-rail input pin of the cell (acorn/library.py: Cell.input_pins). limits()
takes them from the SDF's TIMINGCHECK table (signoff/verilog/sdf.py), write_defparams()
writes them as the testbench's include file. The violation lines the models print are
read back by signoff/verilog/simout.py.
"""
import os

from acorn import library

# (SDF check, clock edge the model checks against)
KINDS = (("SETUP", "posedge"), ("HOLD", "negedge"))


class CheckError(Exception):
    pass


def model_of(celltype):
    """(own clock, input pins) of a phase form of a registered cell."""
    try:
        cell, _ph = library.form(celltype)
    except library.CellError as e:
        raise CheckError(f"SDF: cell {celltype} has no Verilog model ({e})") from None
    return cell.clock(celltype), cell.input_pins


def limits(checks, instances):
    """{inst: {'SETUP_<pin>': ns, ..., 'HOLD_<pin>': ns, ...}} for each instance.

    Every instance needs a SETUP and a HOLD entry on each input rail of its cell, against
    the edge of its own clock that the model checks (SETUP: rise, HOLD: fall); anything
    else is an error.
    """
    out = {}
    for inst in instances:
        entry = checks.get(inst)
        if entry is None:
            raise CheckError(f"SDF: no TIMINGCHECK for instance {inst}")
        clock, pins = model_of(entry["celltype"])
        vals = {}
        for kind, cedge in KINDS:
            for pin in pins:
                got = entry[kind].get(pin)
                if got is None:
                    raise CheckError(f"SDF: {inst}: no {kind} for pin {pin} (the Liberty's "
                                     f"{kind.lower()} arc is missing)")
                if got[:2] != (cedge, clock) or got[2] is None:
                    raise CheckError(f"SDF: {inst}: {kind} {pin} is against ({got[0]} {got[1]}), "
                                     f"the model checks ({cedge} {clock})")
                vals[f"{kind}_{pin}"] = got[2]
        extra = sorted((set(entry["SETUP"]) | set(entry["HOLD"])) - set(pins))
        if extra:
            raise CheckError(f"SDF: {inst}: checks on {', '.join(extra)}, not input pins of "
                             f"{entry['celltype']} ({', '.join(pins)})")
        out[inst] = vals
    return out


def min_period(checks):
    """The largest PERIOD limit of any instance (ns), None when the SDF has none."""
    vals = [v for e in checks.values() for v in e["PERIOD"].values() if v is not None]
    return max(vals) if vals else None


def write_defparams(path, lims, scope="dut", source="", order=None):
    """The include file: one defparam a limit, relative to the testbench module; instances
    in `order` (the design's stage order) when given."""
    lines = [f"// setup/hold limits of the models, ns, from {source}'s TIMINGCHECK entries.",
             "// Written by signoff/verilog/tchecks.py; do not edit."]
    for inst in order or sorted(lims, key=lambda s: (len(s), s)):
        lines.append(f"defparam {scope}.{inst}.CHECKS = 1;")
        for name, v in lims[inst].items():
            lines.append(f"defparam {scope}.{inst}.{name} = {v!r};")
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, path)
    return path
