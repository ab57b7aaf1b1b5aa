"""Short sign-off reports from a build: one per registered cell, and the not-yet-met list.

    $PYTHON_EXE -m signoff.report --build build --out build/reports [--cell CELL ...]

Writes <out>/<cell>.txt for every cell of acorn/library.py REGISTRY (or each --cell) and,
when no --cell is given, <out>/not_yet_met.txt (signoff/goals.py). A cell's report reads:
  area          the committed LEF's SIZE of each phase form (cells/<cell>/<form>.lef)
  per form      DRC (<build>/drc/<form>/summary.txt), LVS (lvs/<form>/summary.txt), extra
                (extra/<form>.txt), LEF against layout (lefcheck/<form>.txt), Magic +
                netgen (netgen/<form>/summary.txt)
  kit-wide      chain2 DRC/LVS, the abutment array's DRC, the kit XOR of every registered
                phase form (xor/kit_xor.txt): these lines are in every cell's report
  Liberty       a row a Liberty corner (signoff/sim/corners.py LIB_CORNERS; --corner to
                restrict, --lib-dir for the files) of what a timer reads from the committed
                Liberty: the cell's first phase form (signoff/figures.py corner_rows)
  design        the first design of acorn/designs.py that uses the cell (dsinputs.design_of)
                and its files (dsinputs.design_files): a row a corner of its per-corner runs
                with the Icarus, libcompare and libcheck verdicts; the grid summary of
                sim/grid.json (the first design's) or sim/grid_<design>.json (another's, the
                same JSON shape as grid.json); the xcheck and tiecheck lines only where that
                design's JSON exist (sim/xcheck.json, sim/tiecheck.json are the first's)
Every input but xcheck/tiecheck is required: before anything is read, every missing one
of every cell asked for is listed in one message (exit 1) and nothing is written. No
timestamps and no run times: the same tree gives the same bytes, so the committed copies
in reports/ can be compared with a fresh build (tests/test_reports.py) and read in a diff.
"""
import argparse
import pathlib
import re
import sys

from acorn import library
from signoff import dsinputs, figures, goals
from signoff.sim import grid, tiecheck

ROOT = pathlib.Path(__file__).resolve().parents[1]
# kit-wide layouts (Makefile CHAINS and the abutment array), quoted in every report
KIT_WIDE = {"drc/pal_chain2/summary.txt": "chain2 DRC summary", "lvs/pal_chain2/summary.txt": "chain2 LVS summary",
            "drc/abut_array/summary.txt": "abutment array DRC summary", "xor/kit_xor.txt": "kit XOR result"}


def _read(p) -> str:
    return figures.need_file(p, "input").read_text()


def drc_total(path) -> int:
    m = re.search(r"^total (\d+)", _read(path), re.M)
    if not m:
        raise figures.InputError(f"{path}: no total line")
    return int(m.group(1))


def lvs_result(path) -> str:
    lines = _read(path).splitlines()
    if not lines:
        raise figures.InputError(f"{path}: empty")
    return lines[0].strip()


def verdict(path, what: str) -> str:
    """'clean' from 'EXTRA pal_buf_p0: clean' (runutil.print_findings's last line)."""
    ln = figures.last_line(path, what)
    if ": " not in ln:
        raise figures.InputError(f"{path}: last line {ln!r} is not a verdict")
    return ln.split(": ", 1)[1]


def _need_keys(path, d: dict, keys) -> dict:
    missing = [k for k in keys if k not in d]
    if missing:
        raise figures.InputError(f"{path}: missing key(s) {', '.join(missing)}")
    return d


# ---------------------------------------------------------------- what a cell's report reads

def sources(name: str) -> tuple:
    """(Cell, its design, the design's files relative to the build) of a registered cell."""
    c = figures.cell_forms(name)[0]
    design, _runs = dsinputs.design_of(c)
    if design is None:
        raise figures.InputError(f"{c.name}: no design of acorn/designs.py uses it, so there are no "
                                 "runs or grid to report")
    return c, design, dsinputs.design_files(design.name)


def missing_kit_wide(build) -> list[str]:
    """The kit-wide inputs every report quotes that are not there, and the registered phase
    forms the kit XOR has no verdict for."""
    build = pathlib.Path(build)
    out = [f"{build / rel}: {what} not found" for rel, what in KIT_WIDE.items() if not (build / rel).is_file()]
    xor = build / "xor" / "kit_xor.txt"
    if xor.is_file():
        found = set(re.findall(r"^KIT_XOR (\S+):", xor.read_text(errors="replace"), re.M))
        absent = [f for f in library.forms() if f not in found]
        if absent:
            out.append(f"{xor}: no KIT_XOR verdict for {', '.join(absent)}")
    return out


def missing(name: str, build, lib_dir, names) -> list[str]:
    """Every required input of a cell's own report lines that is not there (the kit-wide
    ones: missing_kit_wide)."""
    c, _design, files = sources(name)
    _c, form, nxt, _i, _o = figures.cell_forms(name)
    build = pathlib.Path(build)
    need = []
    for f in c.forms:
        need += [(c.lef(f), "LEF"), (build / "drc" / f / "summary.txt", "DRC summary"),
                 (build / "lvs" / f / "summary.txt", "LVS summary"), (build / "extra" / f"{f}.txt", "extra result"),
                 (build / "netgen" / f / "summary.txt", "netgen summary"),
                 (build / "lefcheck" / f"{f}.txt", "LEF check result")]
    out = [f"{p}: {what} not found" for p, what in need if not pathlib.Path(p).is_file()]
    for corner in names:
        lib = figures.lib_path(lib_dir, corner)
        if not lib.is_file():
            out.append(f"{lib}: {corner} Liberty file not found")
        elif lacking := dsinputs.liberty_lacking(lib, (form, nxt)):
            out.append(f"{lib}: no cell {', '.join(lacking)} (not characterized yet)")
        for p, what in ((build / files["runs"].format(corner=corner), f"{corner} run result JSON"),
                        (build / files["rtl"].format(corner=corner), f"{corner} Icarus comparison"),
                        (build / "liberty" / f"compare_{corner}.txt", f"{corner} Liberty comparison"),
                        (build / "liberty" / f"libcheck_{corner}.json", f"{corner} Liberty re-simulation")):
            if not p.is_file():
                out.append(f"{p}: {what} not found")
    if not (build / files["grid"]).is_file():
        out.append(f"{build / files['grid']}: grid JSON not found")
    return out


# ---------------------------------------------------------------- the report's blocks

def area_lines(c) -> list[str]:
    sizes = {f: figures.lef_size(c.lef(f)) for f in c.forms}
    if len(set(sizes.values())) == 1:
        w, h = sizes[c.forms[0]]
        which = "both phase forms" if len(sizes) == 2 else f"all {len(sizes)} phase forms"
        return [f"area            {w:.2f} x {h:.2f} um = {w * h:.2f} um2 ({which})"]
    return [f"area {f}  {w:.2f} x {h:.2f} um = {w * h:.2f} um2" for f, (w, h) in sizes.items()]


def form_lines(build, form: str) -> list[str]:
    return [form,
            f"  DRC (kit, no density)   {drc_total(build / 'drc' / form / 'summary.txt')} errors",
            f"  LVS (kit, vs hand CDL)  {lvs_result(build / 'lvs' / form / 'summary.txt')}",
            f"  extra (GR, FFB)         {verdict(build / 'extra' / f'{form}.txt', 'extra result')}",
            f"  LEF against layout      {verdict(build / 'lefcheck' / f'{form}.txt', 'LEF check result')}",
            f"  Magic + netgen          {lvs_result(build / 'netgen' / form / 'summary.txt')}"]


def xor_line(path) -> str:
    """Every registered phase form must have a KIT_XOR verdict that it differs from every kit cell."""
    found = dict(re.findall(r"^KIT_XOR (\S+): (.*)$", _read(path), re.M))
    absent = [f for f in library.forms() if f not in found]
    if absent:
        raise figures.InputError(f"{path}: no KIT_XOR verdict for {', '.join(absent)} (rerun make xor)")
    bad = [f"{f} {found[f]}" for f in library.forms() if not found[f].startswith("differs from every kit cell")]
    return ("kit XOR (Activ, GatPoly, Metal1, 8 orientations): "
            + ("no cell equals a kit cell" if not bad else "A CELL EQUALS A KIT CELL OR WAS NOT COMPARED: "
               + "; ".join(bad)))


def kit_lines(build) -> list[str]:
    return [f"chain2 DRC {drc_total(build / 'drc/pal_chain2/summary.txt')} errors, "
            f"LVS {lvs_result(build / 'lvs/pal_chain2/summary.txt')}; "
            f"abutment array DRC {drc_total(build / 'drc/abut_array/summary.txt')} errors",
            xor_line(build / "xor" / "kit_xor.txt")]


def liberty_block(lib_dir, build, names, cell: str, runs: str):
    """One row a Liberty corner: the cell's first phase form read from the committed Liberty
    as a timer reads it (signoff/figures.py liberty_row) at the runs' frequency and fanout 1."""
    _c, _form, _nxt, pin, opin = figures.cell_forms(cell)
    chains, f, lrs = figures.corner_rows(lib_dir, build, names, cell=cell, runs=runs)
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
         f"the sine's 10-90 %), fanout 1 ({lr['next']}/{pin}); {lr['setup_type']} / {lr['hold_type']} of {pin}; "
         f"their slack with {lr['next']}/{opin}",
         f"driving {pin}; energy a cycle (own clock + {opin}); leakage_power when {own} / !{own}"]
    L += figures.text_table(head, rows)
    return L, chains, lrs


def run_kind(r: dict) -> tuple[str, str]:
    """('extracted', ', Magic') when every netlist of the run is an extraction (pex)."""
    nets = [str(x) for x in r.get("netlists") or []]
    return ("extracted", ", Magic") if nets and all("pex" in x for x in nets) else ("schematic", "")


def corner_block(build, names, chains, design: str, files: dict) -> list[str]:
    """One row a Liberty corner: the design's run, Icarus against it, libcompare, libcheck."""
    rows = []
    for c in names:
        r = chains[c]
        _need_keys(build / files["runs"].format(corner=c), r, ("margin_bound_v",))
        cmp_ = figures.libcompare_verdict(build / "liberty" / f"compare_{c}.txt")
        chk = figures.libcheck_verdict(build / "liberty" / f"libcheck_{c}.json", c)
        rows.append([c, "pass" if r["pass"] is True else "FAIL", f"{r['energy_fj_per_stage_cycle']:.3f}",
                     f"{r['worst_margin_v'] * 1e3:.0f}",
                     figures.rtl_verdict(build / files["rtl"].format(corner=c)),
                     f"{'PASS' if cmp_['pass'] else 'FAIL'} {cmp_['diffs']}/{cmp_['numbers']}",
                     f"{'PASS' if chk['pass'] else 'FAIL'} {chk['problems']}/{chk['checks']} {chk['set']}"])
    r = chains[names[0]]
    kind, tool = run_kind(r)
    head = [["corner", "chain", "energy", "margin", "Icarus", "libcompare", "libcheck"],
            ["", "", "fJ/stage/cycle", "mV", "", "diffs/numbers", "misses/checks"]]
    L = [f"per Liberty corner: the {kind} {r['stages']}-stage chain ({design}{tool}) at "
         f"{r['freq_hz'] / 1e6:g} MHz, pattern ...{r['pattern']}..., margin",
         f"winner - loser from half rise to peak (>= {r['margin_bound_v'] * 1e3:g} mV); Icarus on the "
         f"Verilog models against it; libcompare (the",
         "regenerated Liberty against the committed); libcheck (the committed Liberty re-simulated on an "
         "independent bench)"]
    L += figures.text_table(head, rows, align="llrrlll")
    return L


def grid_lines(build, files: dict) -> list[str]:
    path = build / files["grid"]
    g = _need_keys(path, figures.read_json(path, "grid JSON"), ("points", "margin_bound_mv", "fmax_mhz"))
    try:
        gs = grid.gated_summary(g)
        worst = gs["worst"]
        where = f"{worst['margin_mv']:.0f} mV at {worst['id']}"
    except (ValueError, KeyError, TypeError) as e:
        raise figures.InputError(f"{path}: malformed points ({e})") from None
    fmax = (f"highest frequency passing every point {g['fmax_mhz']:g} MHz" if g["fmax_mhz"]
            else "NO FREQUENCY PASSES EVERY POINT")
    L = [f"sign-off grid ({files['gridtext']}): {gs['passes']} of {gs['total']} "
         f"gated points pass (margin >= {g['margin_bound_mv']:g} mV from half rise to peak)",
         f"  worst margin {where}; {fmax}"]
    xpath = build / files["xcheck"]
    if xpath.is_file():
        x = _need_keys(xpath, figures.read_json(xpath, "xcheck JSON"), ("points", "pass", "xmargin_mv", "xenergy_rel"))
        try:
            dm = max(abs(p["margin_diff_mv"]) for p in x["points"])
            de = max(abs(p["energy_diff_rel"]) for p in x["points"])
        except (ValueError, KeyError, TypeError) as e:
            raise figures.InputError(f"{xpath}: malformed points ({e})") from None
        L.append(f"  an independent bench (signoff/sim/xcheck.py, ngspice .meas) at {len(x['points'])} points: "
                 f"{'agrees' if x['pass'] else 'DISAGREES'} (margin within {x['xmargin_mv']:g} mV, "
                 f"energy within {x['xenergy_rel']:.0%}; worst differences {dm:.2f} mV, {de:.2%})")
    tpath = build / files["tiecheck"]
    if tpath.is_file():
        t = _need_keys(tpath, figures.read_json(tpath, "tiecheck JSON"),
                       ("rows", "problems", "pass", "margin_tol_mv", "energy_tol"))
        try:
            L += ["", tiecheck.text(t).rstrip("\n")]
        except (KeyError, TypeError, ValueError) as e:
            raise figures.InputError(f"{tpath}: malformed rows ({e})") from None
    return L


def cell_report(build, name: str, lib_dir=ROOT / "liberty", names=None) -> str:
    """The report of one registered cell (its inputs are assumed present: see missing)."""
    build = pathlib.Path(build)
    names = figures.lib_corners(names)
    c, design, files = sources(name)
    lib_lines, chains, lrs = liberty_block(lib_dir, build, names, c.name, files["runs"])
    vpeak = sorted({lr["vpeak"] for lr in lrs})
    f = chains[names[0]]["freq_hz"]
    L = [f"{c.name} sign-off (make lib); cornerMOSlv, {'/'.join(f'{v:g}' for v in vpeak)} V PC peak; "
         f"Liberty and the {f / 1e6:g} MHz chain at the Liberty corners below, the grid at every corner", ""]
    L += area_lines(c)
    for form in c.forms:
        L += form_lines(build, form)
    L += kit_lines(build)
    L.append("")
    L += lib_lines
    L.append("")
    L += corner_block(build, names, chains, design.name, files)
    L.append("")
    L += grid_lines(build, files)
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="build/reports")
    ap.add_argument("--lib-dir", default=str(ROOT / "liberty"),
                    help="the committed Liberty files, acorn_pal_<corner>.lib")
    ap.add_argument("--corner", action="append",
                    help="only this Liberty corner (repeatable; default every one in corners.LIB_CORNERS)")
    ap.add_argument("--cell", action="append",
                    help="only this registered cell's report, and no not_yet_met.txt (repeatable; "
                         "default every cell of acorn/library.py REGISTRY)")
    a = ap.parse_args(argv)
    build, out, lib_dir = pathlib.Path(a.build), pathlib.Path(a.out), pathlib.Path(a.lib_dir)
    cells = a.cell or list(library.REGISTRY)
    try:
        names = figures.lib_corners(a.corner)
        gone = [f"{c}: {m}" for c in cells for m in missing(c, build, lib_dir, names)]
        gone += [f"every cell: {m}" for m in missing_kit_wide(build)]
        if gone:
            print(f"report: {len(gone)} input(s) missing (run make lib):\n  " + "\n  ".join(gone),
                  file=sys.stderr)
            return 1
        texts = {f"{c}.txt": cell_report(build, c, lib_dir, names) for c in cells}
        if not a.cell:
            texts["not_yet_met.txt"] = goals.table(build)
    except figures.MissingFile as e:
        print(f"report: {e} (run make lib)", file=sys.stderr)
        return 1
    except (FileNotFoundError, ValueError, KeyError, figures.InputError, library.CellError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        tmp = out / (name + ".tmp")
        tmp.write_text(text)
    for name in texts:
        (out / (name + ".tmp")).replace(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
