"""Short sign-off reports from a build: one per cell family, and the not-yet-met list.

    $PYTHON_EXE -m signoff.report --build build --out build/reports

Writes <out>/pal_buf.txt and <out>/not_yet_met.txt. pal_buf.txt has a row a Liberty corner
(signoff/sim/corners.py LIB_CORNERS; --corner to restrict, --lib-dir for the Liberty files)
of what a timer reads from the committed Liberty, and one of the 10 MHz chain with its
Icarus, libcompare and libcheck verdicts (signoff/figures.py reads them all; a missing file
is an error that names it). No timestamps and no run times: the
same tree gives the same bytes, so the committed copies in reports/ can be compared with
a fresh build (tests/test_reports.py) and read in a diff.
"""
import argparse
import json
import pathlib
import re
import sys

from signoff import figures, goals
from signoff.sim import grid, tiecheck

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


def liberty_block(lib_dir, build, names):
    """One row a Liberty corner: pal_buf_p0 read from the committed Liberty as a timer reads
    it (signoff/figures.py liberty_row) at the chain's frequency and fanout 1."""
    chains, f, lrs = figures.corner_rows(lib_dir, build, names)
    lr, own = lrs[0], lrs[0]["own"]
    head = [["corner", "cell_rise", "cell_fall", "setup", "hold", "slack setup", "slack hold",
             "energy", f"leak {own} hi", f"leak {own} lo", "max_cap", "min_period"],
            ["", "ns", "ns", "ns", "ns", "ns", "ns", "fJ/cycle", "pW", "pW", "fF", "ns"]]
    rows = [[r["corner"], f"{r['cell_rise']:.3f}", f"{r['cell_fall']:.2f}", f"{r['setup']:.2f}",
             f"{r['hold']:.2f}", f"{r['setup_slack']:.2f}", f"{r['hold_slack']:.2f}",
             f"{r['energy_fj']:.3f}", figures.sig(r["leak_on_pw"]), figures.sig(r["leak_off_pw"]),
             f"{r['max_cap_ff']:.1f}", f"{r['min_period_ns']:.2f}"] for r in lrs]
    L = [f"Liberty (liberty/acorn_pal_<corner>.lib) as a timer reads it: {lr['cell']} at {f / 1e6:g} MHz "
         f"(clock transition {lr['tr_ns']:.2f} ns,",
         f"the sine's 10-90 %), fanout 1 ({lr['next']}/A); {lr['setup_type']} / {lr['hold_type']} of A; "
         f"their slack with {lr['next']}/F",
         f"driving A; energy a cycle (own clock + F); leakage_power when {own} / !{own}"]
    L += figures.text_table(head, rows)
    return L, chains, lrs


def corner_block(build, names, chains) -> list[str]:
    """One row a Liberty corner: the 10 MHz chain, Icarus against it, libcompare, libcheck."""
    rows = []
    for c in names:
        r = chains[c]
        cmp_ = figures.libcompare_verdict(build / "liberty" / f"compare_{c}.txt")
        chk = figures.libcheck_verdict(build / "liberty" / f"libcheck_{c}.json", c)
        rows.append([c, "pass" if r["pass"] is True else "FAIL", f"{r['energy_fj_per_stage_cycle']:.3f}",
                     f"{r['worst_margin_v'] * 1e3:.0f}",
                     figures.rtl_verdict(build / "sim" / f"compare_{c}.txt"),
                     f"{'PASS' if cmp_['pass'] else 'FAIL'} {cmp_['diffs']}/{cmp_['numbers']}",
                     f"{'PASS' if chk['pass'] else 'FAIL'} {chk['problems']}/{chk['checks']} {chk['set']}"])
    r = chains[names[0]]
    head = [["corner", "chain", "energy", "margin", "Icarus", "libcompare", "libcheck"],
            ["", "", "fJ/stage/cycle", "mV", "", "diffs/numbers", "misses/checks"]]
    L = [f"per Liberty corner: the extracted {r['stages']}-stage chain (pal_chain8, Magic) at "
         f"{r['freq_hz'] / 1e6:g} MHz, pattern ...{r['pattern']}..., margin",
         f"winner - loser from half rise to peak (>= {r['margin_bound_v'] * 1e3:g} mV); Icarus on the "
         f"Verilog models against it; libcompare (the",
         "regenerated Liberty against the committed); libcheck (the committed Liberty re-simulated on an "
         "independent bench)"]
    L += figures.text_table(head, rows, align="llrrlll")
    return L


def pal_buf(build, lib_dir=ROOT / "liberty", names=None) -> str:
    names = figures.lib_corners(names)
    lib_lines, chains, lrs = liberty_block(lib_dir, build, names)
    vpeak = sorted({lr["vpeak"] for lr in lrs})
    f = chains[names[0]]["freq_hz"]
    L = [f"pal_buf sign-off (make lib); cornerMOSlv, {'/'.join(f'{v:g}' for v in vpeak)} V PC peak; "
         f"Liberty and the {f / 1e6:g} MHz chain at the Liberty corners below, the grid at every corner", ""]
    w, h = area("pal_buf_p0")
    L.append(f"area            {w:.2f} x {h:.2f} um = {w * h:.2f} um2 (both phase forms)")
    for cell in ("pal_buf_p0", "pal_buf_p1"):
        L.append(f"{cell}")
        L.append(f"  DRC (kit, no density)   {drc_total(build, cell)} errors")
        L.append(f"  LVS (kit, vs hand CDL)  {lvs_result(build, cell)}")
        L.append(f"  extra (GR, FFB)         {last_line(build / 'extra' / f'{cell}.txt').split(': ', 1)[1]}")
        L.append(f"  LEF against layout      {last_line(build / 'lefcheck' / f'{cell}.txt').split(': ', 1)[1]}")
    L.append(f"chain2 DRC {drc_total(build, 'pal_chain2')} errors, LVS {lvs_result(build, 'pal_chain2')}; "
             f"abutment array DRC {drc_total(build, 'abut_array')} errors")
    xor = _read(build / "xor" / "kit_xor.txt")
    same = xor.count("differs from every kit cell") == 2
    L.append(f"kit XOR (Activ, GatPoly, Metal1, 8 orientations): "
             f"{'no cell equals a kit cell' if same else 'A CELL EQUALS A KIT CELL'}")
    L.append("")
    L += lib_lines
    L.append("")
    L += corner_block(build, names, chains)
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
    ap.add_argument("--lib-dir", default=str(ROOT / "liberty"),
                    help="the committed Liberty files, acorn_pal_<corner>.lib")
    ap.add_argument("--corner", action="append",
                    help="only this Liberty corner (repeatable; default every one in corners.LIB_CORNERS)")
    a = ap.parse_args(argv)
    build, out = pathlib.Path(a.build), pathlib.Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        texts = {"pal_buf.txt": pal_buf(build, pathlib.Path(a.lib_dir), a.corner),
                 "not_yet_met.txt": goals.table(build)}
    except figures.MissingFile as e:
        print(f"report: {e} (run make lib)", file=sys.stderr)
        return 1
    except (FileNotFoundError, ValueError, KeyError, figures.InputError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        tmp = out / (name + ".tmp")
        tmp.write_text(text)
        tmp.replace(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
