"""CLI: re-simulate one arc at one index point of a committed Liberty table and compare.

  $PYTHON_EXE -m signoff.sim.resim --lib liberty/acorn_pal_tt.lib --netlist NETLIST
      [--cell pal_buf_p0] [--pin F] [--table cell_rise] [--i 0] [--j 0] [--corner tt]
      [--p0 pal_buf_p0 --p1 pal_buf_p1] [--steps 400]

The point is rebuilt from the table itself: index_1 (own power-clock 10-90 % transition)
gives the sine frequency, index_2 (total load) minus C_fanout (the largest A/AB pin
capacitance in the file, as liberty.py defines it) gives the extra grounded load.
Pass when |sim - table| <= max(5 % of the table value, 2 ps). Exit 0 pass, 1 fail,
2 bad input (file, cell, pin, table or index not found)."""
import argparse
import json
import re
import sys

from . import bench, charbench, libcompare, libparse, ngspice

KEYS = {"cell_rise": ("rise_d", "rising_edge"), "rise_transition": ("rise_t", "rising_edge"),
        "cell_fall": ("fall_d", "falling_edge"), "fall_transition": ("fall_t", "falling_edge")}


def c_fanout(lib) -> float:
    caps = [float(p.attrs["capacitance"]) for c in lib.find("cell") for p in c.find("pin")
            if p.args[0] in ("A", "AB") and "capacitance" in p.attrs]
    if not caps:
        raise libparse.LibertyError("no A/AB pin capacitance in the file")
    return max(caps)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--netlist", action="append")
    ap.add_argument("--cell", default="pal_buf_p0")
    ap.add_argument("--pin", default="F")
    ap.add_argument("--table", default="cell_rise", choices=sorted(KEYS))
    ap.add_argument("--i", type=int, default=0, help="index_1 position (transition)")
    ap.add_argument("--j", type=int, default=0, help="index_2 position (load)")
    ap.add_argument("--corner", help="default: from the library name acorn_pal_<corner>")
    ap.add_argument("--p0", default="pal_buf_p0")
    ap.add_argument("--p1", default="pal_buf_p1")
    ap.add_argument("--steps", type=int, default=400)
    ap.add_argument("--rel", type=float, default=0.05)
    ap.add_argument("--abs-ps", type=float, default=2.0)
    a = ap.parse_args(argv)
    try:
        lib = libparse.parse(a.lib)
        tunit, cunit = libcompare.units(lib)
        corner = a.corner or (re.sub(r"^acorn_pal_", "", lib.args[0]) if lib.args else None)
        cell = lib.one("cell", a.cell)
        if cell is None:
            raise libparse.LibertyError(f"no cell {a.cell}")
        pin = cell.one("pin", a.pin)
        if pin is None:
            raise libparse.LibertyError(f"cell {a.cell}: no pin {a.pin}")
        key, ttype = KEYS[a.table]
        tg = [g for g in pin.find("timing") if g.attrs.get("timing_type") == ttype and g.one(a.table)]
        if not tg:
            raise libparse.LibertyError(f"{a.cell}/{a.pin}: no {ttype} timing with {a.table}")
        rel_pin = tg[0].attrs.get("related_pin")
        phase = {"PC": 0, "PCB": 1}.get(rel_pin)
        if phase is None:
            raise libparse.LibertyError(f"{a.cell}/{a.pin}: related_pin {rel_pin!r} is not PC/PCB")
        tab = libparse.table(tg[0].one(a.table), libparse.templates(lib))
        if not (0 <= a.i < len(tab["index_1"]) and 0 <= a.j < len(tab["index_2"])):
            raise libparse.LibertyError(f"index ({a.i}, {a.j}) outside the "
                                        f"{len(tab['index_1'])}x{len(tab['index_2'])} table")
        tr = tab["index_1"][a.i] * tunit
        load = tab["index_2"][a.j] * cunit
        cfo = c_fanout(lib) * cunit
        want = tab["values"][a.i][a.j] * tunit
    except libparse.LibertyError as e:
        print(f"resim: {a.lib}: {e}", file=sys.stderr)
        return 2
    extra = load - cfo
    if extra < -1e-18:
        print(f"resim: {a.lib}: load {load*1e15:g} fF below C_fanout {cfo*1e15:g} fF", file=sys.stderr)
        return 2
    extra = max(extra, 0.0)
    freq = charbench.freq_for_transition(tr)
    files = a.netlist or [ngspice.ROOT / "cells/pal_buf/pal_buf.cdl"]
    cells = bench.Cells(files, a.p0, a.p1).resolve()
    pt = charbench.Point({0: a.p0, 1: a.p1}[phase], phase, freq, round(extra * 1e15, 6) * 1e-15,
                         corner=corner, steps_per_period=a.steps)
    m = charbench.simulate(pt, cells, ("resim",))
    got = m["arcs"][a.pin][key]
    tol = max(a.rel * abs(want), a.abs_ps * 1e-12)
    ok = m["bits_ok"] and abs(got - want) <= tol
    rep = {"lib": str(a.lib), "netlists": [str(f) for f in files], "cell": a.cell, "pin": a.pin,
           "table": a.table, "i": a.i, "j": a.j, "corner": corner,
           "transition_ns": tr * 1e9, "freq_mhz": round(freq / 1e6, 4), "load_ff": load * 1e15,
           "extra_ff": round(extra * 1e15, 4), "table_ns": want * 1e9,
           "sim_ns": round(got * 1e9, 5), "diff_ps": round((got - want) * 1e12, 2),
           "tolerance_ps": round(tol * 1e12, 2), "bits_ok": m["bits_ok"], "pass": bool(ok),
           "run_folder": m["run_folder"]}
    print(json.dumps(rep, indent=1))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
