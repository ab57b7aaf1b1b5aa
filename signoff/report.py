"""Short sign-off reports from a build: one per cell family, and the not-yet-met list.

    $PYTHON_EXE -m signoff.report --build build --out build/reports

Writes <out>/pal_buf.txt and <out>/not_yet_met.txt. No timestamps and no run times: the
same tree gives the same bytes, so the committed copies in reports/ can be compared with
a fresh build (tests/test_reports.py) and read in a diff.
"""
import argparse
import json
import pathlib
import re
import sys

from signoff import goals
from signoff.sim import grid, libparse, tiecheck

ROOT = pathlib.Path(__file__).resolve().parents[1]


def _read(p):
    p = pathlib.Path(p)
    if not p.is_file():
        raise FileNotFoundError(f"{p}: missing (run make lib)")
    return p.read_text()


def drc_total(build, cell):
    m = re.search(r"^total (\d+)", _read(build / "drc" / cell / "summary.txt"), re.M)
    if not m:
        raise ValueError(f"{build / 'drc' / cell / 'summary.txt'}: no total line")
    return int(m.group(1))


def lvs_result(build, cell):
    return _read(build / "lvs" / cell / "summary.txt").splitlines()[0].strip()


def last_line(path):
    return _read(path).strip().splitlines()[-1]


def area(cell):
    m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", _read(ROOT / "cells/pal_buf" / f"{cell}.lef"))
    return float(m.group(1)), float(m.group(2))


def arc(lib_path, cell, table="cell_rise", timing_type="rising_edge"):
    """The first point (fastest PC transition, lightest load) of cell/F's table, in ns."""
    lib = libparse.parse(lib_path)
    c = lib.one("cell", cell)
    pin = c.one("pin", "F") if c else None
    tg = [g for g in (pin.find("timing") if pin else []) if g.attrs.get("timing_type") == timing_type
          and g.one(table)]
    if not tg:
        raise ValueError(f"{lib_path}: no {timing_type} {table} on {cell}/F")
    return libparse.table(tg[0].one(table), libparse.templates(lib))["values"][0][0]


def pal_buf(build) -> str:
    L = ["pal_buf sign-off (make lib); cornerMOSlv, 1.2 V PC peak; Liberty and the 10 MHz chain "
         "at tt and ss 27 C, the grid at every corner", ""]
    w, h = area("pal_buf_p0")
    L.append(f"area            {w:.2f} x {h:.2f} um = {w * h:.2f} um2 (both phase forms)")
    for cell in ("pal_buf_p0", "pal_buf_p1"):
        L.append(f"{cell}")
        L.append(f"  DRC (kit, no density)   {drc_total(build, cell)} errors")
        L.append(f"  LVS (kit, vs hand CDL)  {lvs_result(build, cell)}")
        L.append(f"  extra (GR, FFB)         {last_line(build / 'extra' / f'{cell}.txt').split(': ', 1)[1]}")
        L.append(f"  LEF against layout      {last_line(build / 'lefcheck' / f'{cell}.txt').split(': ', 1)[1]}")
        for corner in ("tt", "ss"):
            d = arc(ROOT / "liberty" / f"acorn_pal_{corner}.lib", cell)
            L.append(f"  PC->F rise delay {corner}     {d:.3f} ns (Liberty: fastest PC listed, C_fanout)")
    L.append(f"chain2 DRC {drc_total(build, 'pal_chain2')} errors, LVS {lvs_result(build, 'pal_chain2')}; "
             f"abutment array DRC {drc_total(build, 'abut_array')} errors")
    xor = _read(build / "xor" / "kit_xor.txt")
    same = xor.count("differs from every kit cell") == 2
    L.append(f"kit XOR (Activ, GatPoly, Metal1, 8 orientations): "
             f"{'no cell equals a kit cell' if same else 'A CELL EQUALS A KIT CELL'}")
    L.append("")
    L.append("extracted 8-stage chain (pal_chain8, Magic), 10 MHz, pattern ...11101000...")
    for corner in ("tt", "ss"):
        r = json.loads(_read(build / "sim" / f"chain_{corner}.json"))
        L.append(f"  {corner}: {'pass' if r['pass'] else 'FAIL'}; last stage sampled {r['bits'][str(len(r['bits']) - 1)]}")
        L.append(f"      energy lost {r['energy_fj_per_stage_cycle']:.3f} fJ per stage per cycle; "
                 f"margin at peak {r['worst_margin_peak_v'] * 1e3:.0f} mV, at half PC "
                 f"{r['worst_margin_half_v'] * 1e3:.0f} mV")
        L.append(f"      Icarus on the Verilog models: {last_line(build / 'sim' / f'compare_{corner}.txt').split(': ', 1)[1]}")
    g = json.loads(_read(build / "sim" / "grid.json"))
    gs = grid.gated_summary(g)
    worst = gs["worst"]
    L.append("")
    L.append(f"sign-off grid (reports/grid.txt): {gs['passes']} of {gs['total']} "
             f"gated points pass (margin >= {g['margin_bound_mv']:g} mV from half rise to peak)")
    L.append(f"  worst margin {worst['margin_mv']:.0f} mV at {worst['id']}; "
             f"highest frequency passing every point {g['fmax_mhz']:g} MHz")
    x = json.loads(_read(build / "sim" / "xcheck.json"))
    L.append(f"  an independent bench (signoff/sim/xcheck.py, ngspice .meas) at {len(x['points'])} points: "
             f"{'agrees' if x['pass'] else 'DISAGREES'} (margin within {x['xmargin_mv']:g} mV, "
             f"energy within {x['xenergy_rel']:.0%}; worst differences "
             f"{max(abs(p['margin_diff_mv']) for p in x['points']):.2f} mV, "
             f"{max(abs(p['energy_diff_rel']) for p in x['points']):.2%})")
    L.append("")
    L.append(tiecheck.text(json.loads(_read(build / "sim" / "tiecheck.json"))).rstrip("\n"))
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="build/reports")
    a = ap.parse_args(argv)
    build, out = pathlib.Path(a.build), pathlib.Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        texts = {"pal_buf.txt": pal_buf(build), "not_yet_met.txt": goals.table(build)}
    except (FileNotFoundError, ValueError, KeyError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        tmp = out / (name + ".tmp")
        tmp.write_text(text)
        tmp.replace(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
