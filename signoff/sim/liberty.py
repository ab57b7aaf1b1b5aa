"""CLI: characterize pal_buf_p0 / pal_buf_p1 on a netlist and write a Liberty file.

  $PYTHON_EXE -m signoff.sim.liberty --corner tt [--netlist cells/pal_buf/pal_buf.cdl]
      [--out liberty/acorn_pal_tt.lib] [--workers 4] [--steps 400] [--area UM2]

Tables (both cells, pins F and FB):
  index_1 = own power-clock 10-90 % transition (ns) of the 1.2 V sine, i.e. 0.2952 / f,
            at FREQS_MHZ (ascending transition);
  index_2 = total output load (fF) = C_fanout + EXTRA_FF, C_fanout being the corner's
            largest A/AB pin capacitance (one PAL stage is the smallest real load; a
            grounded C alone does not behave like one, see charbench).
  rising_edge arc: cell_rise / rise_transition; falling_edge arc: cell_fall / fall_transition.
The cells are modelled as registers clocked by their power clock (ff group), PC/PCB are
plain clock pins (not pg_pins); VDD/VSS are pg_pins. Every table point must evaluate
correctly (bits checked) or nothing is written. Output goes to a temp name, then renamed."""
import argparse
import re
import json
import pathlib
import sys
import time

from . import bench, charbench, corners, ngspice

FREQS_MHZ = (10, 20, 35, 50)     # default; each corner names its own (corners.Corner.char_mhz)
EXTRA_FF = (0, 1, 2, 5)
CELLS = (("pal_buf_p0", 0), ("pal_buf_p1", 1))
LEF_DIR = ngspice.ROOT / "cells/pal_buf"
DEFAULT_AREA = 1.0   # placeholder when no LEF exists: stated in the file's comment
TABLES = (("rise", "rising_edge", "cell_rise", "rise_transition", "rise_d", "rise_t"),
          ("fall", "falling_edge", "cell_fall", "fall_transition", "fall_d", "fall_t"))


def lef_area(cell: str) -> float | None:
    lef = LEF_DIR / f"{cell}.lef"
    if not lef.is_file():
        return None
    m = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text())
    if not m:
        raise SystemExit(f"{lef}: no SIZE statement")
    return float(m.group(1)) * float(m.group(2))


def _sim(job):
    pt, files, p0, p1 = job
    cells = bench.Cells([pathlib.Path(f) for f in files], p0, p1).resolve()
    return pt, charbench.simulate(pt, cells)


def characterize(corner: str, files, p0="pal_buf_p0", p1="pal_buf_p1", workers=4, steps=400,
                 freqs_mhz=FREQS_MHZ, extra_ff=EXTRA_FF):
    names = {0: p0, 1: p1}
    jobs = [(charbench.Point(names[ph], ph, f * 1e6, x * 1e-15, corner=corner,
                             steps_per_period=steps), files, p0, p1)
            for _, ph in CELLS for f in freqs_mhz for x in extra_ff]
    res = ngspice.pool_map(_sim, jobs, workers)
    bad = [(pt.tag(), m["errors"]) for pt, m in res if not m["bits_ok"] or m["errors"]]
    if bad:
        raise SystemExit("characterization failed at:\n" + "\n".join(f"  {t}: {e}" for t, e in bad))
    return res


def build(corner_name: str, res, areas: dict, freqs_mhz=FREQS_MHZ, extra_ff=EXTRA_FF,
          netlist_names=()) -> tuple[str, dict]:
    c = corners.get(corner_name)
    by = {}
    for pt, m in res:
        by[(pt.phase, round(pt.freq / 1e6, 6), round(pt.cload * 1e15, 6))] = m
    # pin capacitances (fF): worst over the cell's points
    caps = {}
    for cell, ph in CELLS:
        ms = [m for (p, _, _), m in by.items() if p == ph]
        caps[cell] = {
            "A": max(m["cap_A"] for m in ms) * 1e15,
            "AB": max(m["cap_AB"] for m in ms) * 1e15,
            "own": max(m["cap_own_clock"] for (p, _, x), m in by.items() if p == ph and x == min(extra_ff)) * 1e15,
            "other": max(m["cap_other_clock"] for m in ms) * 1e15,
        }
    cfo = round(max(max(v["A"], v["AB"]) for v in caps.values()), 4)
    freqs_sorted = sorted(freqs_mhz, reverse=True)                # ascending transition
    idx1 = [charbench.sine_transition(f * 1e6) * 1e9 for f in freqs_sorted]
    idx2 = [cfo + x for x in sorted(extra_ff)]
    f6 = lambda v: f"{v:.5f}"                                    # noqa: E731
    row = lambda vals: '"' + ", ".join(f6(v) for v in vals) + '"'  # noqa: E731
    tname = f"pal_{len(idx1)}x{len(idx2)}"
    L = []
    a = L.append
    a(f"/* acorn-chain PAL cells, corner {c.name}: written by signoff/sim/liberty.py from")
    a(f"   ngspice runs ({c.section}, {c.temp_c:g} C, 1.2 V sine power clocks). Do not edit: regenerate.")
    a(f"   netlist(s): {', '.join(netlist_names)}")
    a(f"   index_1: own power-clock 10-90 % transition (ns) = 0.29517 / f, f = "
      f"{', '.join(str(f) for f in freqs_sorted)} MHz")
    a(f"   index_2: total output load (fF) = C_fanout {cfo:.4f} (largest A/AB pin capacitance, one PAL")
    a(f"            stage, always present in characterization) + {', '.join(str(x) for x in sorted(extra_ff))} fF grounded")
    a("   delay: own clock 50 % -> output 50 %; transition: 2 x (50 <-> 90 %), i.e. 10-90 % equivalent")
    area_note = ", ".join(f"{k}: {'LEF SIZE' if v[1] else 'placeholder parameter'}" for k, v in areas.items())
    a(f"   area: {area_note} */")
    a(f"library (acorn_pal_{c.name}) {{")
    a('  comment : "acorn-chain PAL cells (pass-transistor adiabatic logic), power-clocked by PC/PCB";')
    a("  delay_model : table_lookup;")
    a('  time_unit : "1ns";')
    a('  voltage_unit : "1V";')
    a('  current_unit : "1uA";')
    a('  pulling_resistance_unit : "1kohm";')
    a('  leakage_power_unit : "1nW";')
    a("  capacitive_load_unit (1, ff);")
    a(f"  nom_process : {c.process:g};")
    a(f"  nom_temperature : {c.temp_c:g};")
    a(f"  nom_voltage : {c.vpeak:g};")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall"):
        a(f"  {k} : 50;")
    for k, v in (("slew_lower_threshold_pct_rise", 10), ("slew_lower_threshold_pct_fall", 10),
                 ("slew_upper_threshold_pct_rise", 90), ("slew_upper_threshold_pct_fall", 90)):
        a(f"  {k} : {v};")
    a("  slew_derate_from_library : 1;")
    a("  default_cell_leakage_power : 0;")
    a("  default_fanout_load : 1;")
    a("  default_max_transition : " + f6(max(idx1)) + ";")
    a(f"  voltage_map (VDD, {c.vpeak:g});")
    a("  voltage_map (VSS, 0);")
    oc = f"{c.name}_{c.vpeak:g}V_{c.temp_c:g}C".replace(".", "p")
    a(f"  operating_conditions ({oc}) {{")
    a(f"    process : {c.process:g};")
    a(f"    temperature : {c.temp_c:g};")
    a(f"    voltage : {c.vpeak:g};")
    a("  }")
    a(f"  default_operating_conditions : {oc};")
    a(f"  lu_table_template ({tname}) {{")
    a("    variable_1 : input_net_transition;")
    a("    variable_2 : total_output_net_capacitance;")
    a(f"    index_1 ({row(idx1)});")
    a(f"    index_2 ({row(idx2)});")
    a("  }")
    summary = {"corner": c.name, "c_fanout_ff": cfo, "index_1_ns": idx1, "index_2_ff": idx2,
               "freqs_mhz": freqs_sorted, "cells": {}}
    for cell, ph in CELLS:
        own, other = ("PC", "PCB") if ph == 0 else ("PCB", "PC")
        cp = caps[cell]
        a(f"  cell ({cell}) {{")
        a(f"    area : {areas[cell][0]:.4f};")
        a("    pg_pin (VDD) {")
        a("      voltage_name : VDD;")
        a("      pg_type : primary_power;")
        a("    }")
        a("    pg_pin (VSS) {")
        a("      voltage_name : VSS;")
        a("      pg_type : primary_ground;")
        a("    }")
        a("    ff (IQ, IQN) {")
        a(f'      clocked_on : "{own}";')
        a('      next_state : "A";')
        a("    }")
        for pin in ("A", "AB"):
            a(f"    pin ({pin}) {{")
            a("      direction : input;")
            a(f"      capacitance : {cp[pin]:.4f};")
            a("      related_power_pin : VDD;")
            a("      related_ground_pin : VSS;")
            a("    }")
        a(f"    pin ({own}) {{")
        a("      direction : input;")
        a("      clock : true;")
        a(f"      capacitance : {cp['own']:.4f};")
        a(f"      min_period : {1e3 / max(freqs_mhz):.4f};")
        a(f"      max_transition : {f6(max(idx1))};")
        a("      related_power_pin : VDD;")
        a("      related_ground_pin : VSS;")
        a("    }")
        a(f"    pin ({other}) {{")
        a("      direction : input;")
        a("      clock : true;")
        a(f"      capacitance : {cp['other']:.4f};")
        a("      related_power_pin : VDD;")
        a("      related_ground_pin : VSS;")
        a("    }")
        summary["cells"][cell] = {"caps_ff": {k: round(v, 4) for k, v in cp.items()}, "arcs": {}}
        for pin in ("F", "FB"):
            a(f"    pin ({pin}) {{")
            a("      direction : output;")
            a(f'      function : "{"IQ" if pin == "F" else "IQN"}";')
            a(f"      max_capacitance : {max(idx2):.4f};")
            a("      related_power_pin : VDD;")
            a("      related_ground_pin : VSS;")
            for edge, ttype, dname, tname2, dk, tk in TABLES:
                a("      timing () {")
                a(f'        related_pin : "{own}";')
                a(f"        timing_type : {ttype};")
                for tab, key in ((dname, dk), (tname2, tk)):
                    vals = [[by[(ph, round(float(f), 6), round(float(x), 6))]["arcs"][pin][key] * 1e9
                             for x in sorted(extra_ff)] for f in freqs_sorted]
                    summary["cells"][cell]["arcs"][f"{pin}/{tab}"] = vals
                    a(f"        {tab} ({tname}) {{")
                    a(f"          index_1 ({row(idx1)});")
                    a(f"          index_2 ({row(idx2)});")
                    a("          values ( \\")
                    for i, r in enumerate(vals):
                        a(f"            {row(r)}" + (", \\" if i < len(vals) - 1 else " \\"))
                    a("          );")
                    a("        }")
                a("      }")
            a("    }")
        a("  }")
    a("}")
    return "\n".join(L) + "\n", summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--netlist", action="append", help="netlist file(s) with the cells")
    ap.add_argument("--p0", default="pal_buf_p0")
    ap.add_argument("--p1", default="pal_buf_p1")
    ap.add_argument("--out")
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--steps", type=int, default=400, help="fixed steps per PC period")
    ap.add_argument("--area", type=float, default=None, help="area (um2) when no LEF exists")
    ap.add_argument("--summary", help="also write the raw figures as JSON here")
    a = ap.parse_args(argv)
    corners.get(a.corner)
    files = [pathlib.Path(f) for f in (a.netlist or [ngspice.ROOT / "cells/pal_buf/pal_buf.cdl"])]
    bench.Cells(files, a.p0, a.p1).resolve()          # fail early on a bad netlist
    out = pathlib.Path(a.out or ngspice.ROOT / f"liberty/acorn_pal_{a.corner}.lib")
    areas = {}
    for cell, _ in CELLS:
        la = lef_area(cell)
        areas[cell] = (la, True) if la is not None else (a.area if a.area is not None else DEFAULT_AREA, False)
        if la is None:
            print(f"note: no {LEF_DIR / (cell + '.lef')}: area {areas[cell][0]} (parameter)", file=sys.stderr)
    t0 = time.time()
    freqs = corners.get(a.corner).char_mhz
    res = characterize(a.corner, files, a.p0, a.p1, a.workers, a.steps, freqs_mhz=freqs)
    names = []
    for f in files:
        r = f.resolve()
        names.append(str(r.relative_to(ngspice.ROOT)) if r.is_relative_to(ngspice.ROOT) else str(f))
    text, summary = build(a.corner, res, areas, freqs_mhz=freqs, netlist_names=names)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    summary["seconds"] = round(time.time() - t0, 1)
    summary["sim_seconds"] = round(sum(m["seconds"] for _, m in res), 1)
    if a.summary:
        pathlib.Path(a.summary).write_text(json.dumps(summary, indent=1) + "\n")
    print(f"{out}: {len(res)} points, {summary['seconds']} s wall, {summary['sim_seconds']} s ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
