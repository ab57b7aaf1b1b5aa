"""Sign-off of a routed ORFS block: CDL out of the .odb, kit DRC and LVS of the final GDS, report.

    $PYTHON_EXE -m signoff.block DESIGN WORK_HOME REPORT [--cdl CELL_CDL ...] [--flow-seconds S]

WORK_HOME is the ORFS work folder of the run (build/flow/DESIGN/, as set by flow/Makefile);
the block's results are WORK_HOME/results/ihp-sg13g2/DESIGN/base/. Steps:
  1. OpenROAD (flow/block_db.tcl) reads 6_final.odb and writes the block's CDL with
     write_cdl -include_fillers (masters: the kit's stdcell CDL and each --cdl) and a fact
     sheet (die, rows, instances, placement of our double-height cells, pins);
  2. WORK_HOME/signoff/DESIGN.cdl = kit stdcell CDL + each --cdl + the block CDL (the LVS
     schematic must hold every subcircuit);
  3. signoff.drc (kit deck, --no_density, flat) into WORK_HOME/drc/ and signoff.lvs (kit deck,
     deep) into WORK_HOME/lvs/, both on 6_final.gds, run side by side;
  4. REPORT (text, no timestamps, no hashes: the same tree gives the same report) and
     WORK_HOME/runtime.txt (the measured seconds, which do change from run to run).
Exits 1 if DRC is not clean or LVS does not match; the report is written either way.
"""
import argparse
import collections
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from acorn import kit
from signoff import drc, lvs, runutil

PLATFORM = "ihp-sg13g2"
FLOW_DIR = pathlib.Path(__file__).resolve().parent.parent / "flow"


def results_dir(work_home, design):
    return pathlib.Path(work_home) / "results" / PLATFORM / design / "base"


def write_cdl_and_facts(design, work_home, cell_cdls, out_dir):
    """OpenROAD: block CDL (fillers included) and the fact sheet. Returns (cdl, facts)."""
    odb = runutil.need_file(results_dir(work_home, design) / "6_final.odb", "routed block (.odb)")
    masters = [kit.path(kit.STDCELL_CDL)] + [runutil.need_file(c, "cell CDL") for c in cell_cdls]
    top_cdl, facts = out_dir / f"{design}.top.cdl", out_dir / "facts.txt"
    env = dict(os.environ, ACORN_ODB=str(odb), ACORN_CDL_OUT=str(top_cdl), ACORN_FACTS_OUT=str(facts),
               ACORN_CDL_MASTERS=" ".join(str(m) for m in masters))
    openroad = shutil.which("openroad")
    if openroad is None:
        raise runutil.RunError("openroad: not on PATH")
    rc, _ = runutil.run([openroad, "-no_init", "-exit", FLOW_DIR / "block_db.tcl"],
                        out_dir / "block_db.log", env=env, cwd=out_dir)
    if rc != 0 or not top_cdl.is_file() or not facts.is_file():
        raise runutil.RunError(f"openroad block_db.tcl failed (exit {rc}; log {out_dir / 'block_db.log'})")
    full = out_dir / f"{design}.cdl"
    parts = [f"* {design}: schematic for LVS = kit stdcell CDL + our cell CDL(s) + write_cdl of 6_final.odb\n"]
    for m in masters + [top_cdl]:
        parts.append(f"\n* ---- {pathlib.Path(m).name}\n" + pathlib.Path(m).read_text(errors="replace"))
    runutil.atomic_write(full, "".join(parts))
    return full, facts


def read_facts(path):
    f = {"masters": collections.Counter(), "types": collections.Counter(), "place": [], "pins": [], "nets": []}
    for ln in pathlib.Path(path).read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] in ("die", "core"):
            f[t[0]] = [float(v) for v in t[1:5]]
        elif t[0] == "rows":
            f["rows"] = int(t[1])
        elif t[0] == "inst":
            f["masters"][t[2]] += 1
            f["types"][t[3]] += 1
        elif t[0] == "place":
            f["place"].append(t[1:])
        elif t[0] == "pin":
            f["pins"].append(t[1:])
        elif t[0] == "net":
            f["nets"].append(t[1:])
    return f


def route_stats(log):
    """(total wirelength um, {layer: um}, vias) from the last detailed-route summary in 5_2_route.log."""
    text = pathlib.Path(log).read_text(errors="replace")
    tot = re.findall(r"^Total wire length = (\d+) um", text, re.M)
    layers = dict(re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um", text, re.M))  # last wins
    vias = re.findall(r"^Total number of vias = (\d+)", text, re.M)
    drt = re.findall(r"Number of violations = (\d+)", text)
    return (int(tot[-1]) if tot else None, {k: int(v) for k, v in layers.items()},
            int(vias[-1]) if vias else None, int(drt[-1]) if drt else None)


def rcx_state(work_home, design):
    """One line: did OpenRCX run in the final report (flow/<design>/pre_final_report.tcl)."""
    log = pathlib.Path(work_home) / "logs" / PLATFORM / design / "base" / "6_report.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    m = re.search(r"^acorn: RCX skipped: (.*)$", text, re.M)
    if m:
        return f"skipped, no 6_final.spef ({m.group(1).strip()})"
    if (results_dir(work_home, design) / "6_final.spef").is_file():
        return "6_final.spef written"
    return "no 6_final.spef"


def report_text(design, work_home, facts, route, d, l, extra):
    die, core = facts["die"], facts["core"]
    wl, layers, vias, drt = route
    out = [f"{design}: ORFS place and route ({PLATFORM}) + kit sign-off",
           "", "inputs"] + [f"  {k}: {v}" for k, v in extra] + [
        "", "floorplan",
        f"  die  {die[2] - die[0]:.2f} x {die[3] - die[1]:.2f} um",
        f"  core {core[2] - core[0]:.2f} x {core[3] - core[1]:.2f} um at ({core[0]:.2f}, {core[1]:.2f}), "
        f"{facts['rows']} rows of 3.78 um",
        "", f"instances: {sum(facts['masters'].values())}"]
    out += [f"  {n:<16} {c}" for n, c in sorted(facts["masters"].items())]
    out += ["", "placement of our cells (row index from the core bottom, row orientation, cell orientation;",
            "an R0 row has VSS at its bottom)"]
    out += [f"  {p[0]:<4} {p[1]:<11} row {p[3]:>2} {p[4]:<3} cell {p[5]:<3} x {float(p[6]):7.2f} y {float(p[7]):6.2f}"
            for p in sorted(facts["place"], key=lambda p: (int(p[0][1:]), p[0]) if p[0][1:].isdigit() else (0, p[0]))]
    out += ["", "top pins"] + [f"  {p[0]:<6} {p[1]:<7} ({float(p[2]):.2f}, {float(p[3]):.2f})"
                               for p in sorted(facts["pins"])]
    out += ["", "routing (OpenROAD detailed route)",
            f"  wirelength {wl} um; " + ", ".join(f"{k} {v}" for k, v in layers.items() if v),
            f"  vias {vias}; router DRC violations at the end: {drt}",
            f"  parasitics (OpenRCX): {rcx_state(work_home, design)}",
            "", "sign-off on 6_final.gds (merged: kit stdcells + our cells)",
            f"  DRC (kit deck, --no_density, flat): " + (
                f"ERROR {d.error}" if d.error else f"{d.total} violations" + (
                    " (" + ", ".join(f"{k}={v}" for k, v in sorted(d.counts.items())) + ")" if d.counts else "")),
            f"  LVS (kit deck, deep, CDL from write_cdl -include_fillers): " + (
                f"ERROR {l.error}" if l.error else ("match" if l.ok else "MISMATCH"))]
    out += [f"    {p}" for p in l.problems[:20]]
    out += ["", f"run time: not in this report (it differs from machine to machine); see "
                f"build/flow/{design}/runtime.txt"]
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.block", description=__doc__.split("\n")[0])
    ap.add_argument("design")
    ap.add_argument("work_home")
    ap.add_argument("report")
    ap.add_argument("--cdl", action="append", default=[], help="CDL of our cells (repeatable)")
    ap.add_argument("--flow-seconds", type=float, default=0.0, help="seconds the ORFS run took")
    ap.add_argument("--input", action="append", default=[], metavar="KEY=VALUE",
                    help="an input line for the report (repeatable)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    work = pathlib.Path(a.work_home).resolve()
    res = results_dir(work, a.design)
    try:
        gds = runutil.need_file(res / "6_final.gds", "final GDS")
        out_dir = work / "signoff"
        out_dir.mkdir(parents=True, exist_ok=True)
        cdl, facts_path = write_cdl_and_facts(a.design, work, a.cdl, out_dir)
        facts = read_facts(facts_path)
        route = route_stats(runutil.need_file(work / "logs" / PLATFORM / a.design / "base" / "5_2_route.log",
                                              "route log"))
    except (runutil.RunError, kit.NoKit) as e:
        print(f"block {a.design}: ERROR {e}")
        return 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        fd = ex.submit(drc.run, gds, a.design, work / "drc")
        fl = ex.submit(lvs.run, gds, cdl, a.design, work / "lvs")
        d, l = fd.result(), fl.result()
    seconds = a.flow_seconds + time.monotonic() - t0
    extra = [kv.split("=", 1) for kv in a.input]
    runutil.atomic_write(pathlib.Path(a.report),
                         report_text(a.design, work, facts, route, d, l, extra))
    runutil.atomic_write(work / "runtime.txt",
                         f"flow {a.flow_seconds:.0f} s\nsign-off {time.monotonic() - t0:.0f} s\n"
                         f"total {seconds:.0f} s\n")
    print(d.text())
    print(l.text())
    print(f"report: {a.report}; total {seconds:.0f} s")
    return 0 if d.ok and l.ok else 1


if __name__ == "__main__":
    sys.exit(main())
