"""CLI: compare two Liberty files table by table.

  $PYTHON_EXE -m signoff.sim.libcompare A.lib B.lib [--rel 0.01] [--abs-ps 0.5] [--abs-ff 0.01]

Every timing table (cell_rise, rise_transition, cell_fall, fall_transition, and any other
table in a timing group) must have the same indices and values within --rel (1 %) or
--abs-ps (0.5 ps, converted with each file's time_unit), whichever is looser; pin
capacitances and areas within --rel or --abs-ff (0.01 fF). The same cells, pins and
arcs must exist in both. Exit 0 on pass, 1 on a difference (each one printed), 2 on bad input."""
import argparse
import re
import sys

from . import libparse

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "1us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}


def units(lib) -> tuple[float, float]:
    tu = lib.attrs.get("time_unit", "1ns").replace(" ", "").lower()
    if tu not in TIME_UNITS:
        raise libparse.LibertyError(f"time_unit {tu!r}: not understood")
    cl = lib.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    return TIME_UNITS[tu], float(cl[0]) * CAP_UNITS[cl[1].strip().lower()]


def _timings(pin):
    out = {}
    for tg in pin.find("timing"):
        key = (tg.attrs.get("related_pin", ""), tg.attrs.get("timing_type", "combinational"),
               tg.attrs.get("timing_sense", ""))
        out[key] = tg
    return out


def compare(pa, pb, rel=0.01, abs_ps=0.5, abs_ff=0.01) -> list[str]:
    la, lb = libparse.parse(pa), libparse.parse(pb)
    (ta, ca), (tb, cb) = units(la), units(lb)
    tmpl_a, tmpl_b = libparse.templates(la), libparse.templates(lb)
    diffs = []
    checked = 0
    worst = {"rel": 0.0, "abs_si": 0.0, "where": ""}

    def close(x, y, scale_a, scale_b, abs_si, what):
        xs, ys = x * scale_a, y * scale_b
        r = abs(xs - ys) / max(abs(xs), abs(ys)) if max(abs(xs), abs(ys)) > 0 else 0.0
        if r > worst["rel"]:
            worst.update(rel=r, abs_si=abs(xs - ys), where=what)
        return abs(xs - ys) <= max(rel * max(abs(xs), abs(ys)), abs_si)

    def same_list(what, xa, xb, sa, sb, abs_si):
        nonlocal checked
        if len(xa) != len(xb):
            diffs.append(f"{what}: {len(xa)} vs {len(xb)} entries")
            return
        for i, (x, y) in enumerate(zip(xa, xb)):
            checked += 1
            if not close(x, y, sa, sb, abs_si, f"{what}[{i}]"):
                diffs.append(f"{what}[{i}]: {x:g} vs {y:g}")

    cells_a = {c.args[0]: c for c in la.find("cell")}
    cells_b = {c.args[0]: c for c in lb.find("cell")}
    for name in sorted(set(cells_a) ^ set(cells_b)):
        diffs.append(f"cell {name}: only in {'A' if name in cells_a else 'B'}")
    for name in sorted(set(cells_a) & set(cells_b)):
        A, B = cells_a[name], cells_b[name]
        if "area" in A.attrs or "area" in B.attrs:
            same_list(f"{name} area", [float(A.attrs.get("area", "nan"))],
                      [float(B.attrs.get("area", "nan"))], 1, 1, 0)
        pins_a = {p.args[0]: p for p in A.find("pin")}
        pins_b = {p.args[0]: p for p in B.find("pin")}
        for pn in sorted(set(pins_a) ^ set(pins_b)):
            diffs.append(f"{name}/{pn}: pin only in {'A' if pn in pins_a else 'B'}")
        for pn in sorted(set(pins_a) & set(pins_b)):
            PA, PB = pins_a[pn], pins_b[pn]
            for attr in ("direction", "clock", "function"):
                if PA.attrs.get(attr) != PB.attrs.get(attr):
                    diffs.append(f"{name}/{pn} {attr}: {PA.attrs.get(attr)} vs {PB.attrs.get(attr)}")
            for attr in ("capacitance", "max_capacitance"):
                if attr in PA.attrs or attr in PB.attrs:
                    same_list(f"{name}/{pn} {attr}", [float(PA.attrs.get(attr, "nan"))],
                              [float(PB.attrs.get(attr, "nan"))], ca, cb, abs_ff * 1e-15)
            tga, tgb = _timings(PA), _timings(PB)
            for k in sorted(set(tga) ^ set(tgb)):
                diffs.append(f"{name}/{pn} timing {k}: only in {'A' if k in tga else 'B'}")
            for k in sorted(set(tga) & set(tgb)):
                GA, GB = tga[k], tgb[k]
                kinds = sorted({g.kind for g in GA.groups} | {g.kind for g in GB.groups})
                for kind in kinds:
                    what = f"{name}/{pn} {k[0]} {k[1]} {kind}"
                    ga, gb = GA.one(kind), GB.one(kind)
                    if ga is None or gb is None:
                        diffs.append(f"{what}: only in {'A' if gb is None else 'B'}")
                        continue
                    xa, xb = libparse.table(ga, tmpl_a), libparse.table(gb, tmpl_b)
                    same_list(what + " index_1", xa["index_1"], xb["index_1"], ta, tb, abs_ps * 1e-12)
                    same_list(what + " index_2", xa["index_2"], xb["index_2"], ca, cb, abs_ff * 1e-15)
                    if len(xa["values"]) != len(xb["values"]):
                        diffs.append(f"{what}: {len(xa['values'])} vs {len(xb['values'])} rows")
                        continue
                    for r, (ra, rb) in enumerate(zip(xa["values"], xb["values"])):
                        same_list(f"{what} values[{r}]", ra, rb, ta, tb, abs_ps * 1e-12)
    return diffs, checked, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("a")
    ap.add_argument("b")
    ap.add_argument("--rel", type=float, default=0.01)
    ap.add_argument("--abs-ps", type=float, default=0.5)
    ap.add_argument("--abs-ff", type=float, default=0.01)
    a = ap.parse_args(argv)
    try:
        diffs, n, worst = compare(a.a, a.b, a.rel, a.abs_ps, a.abs_ff)
    except libparse.LibertyError as e:
        print(f"libcompare: {e}", file=sys.stderr)
        return 2
    for d in diffs:
        print("DIFF", d)
    if worst["where"]:
        print(f"libcompare: largest relative difference {worst['rel']*100:.3f} % at {worst['where']} "
              f"(|diff| {worst['abs_si']:.4g} s or F)")
    print(f"libcompare: {n} figures compared, {len(diffs)} differences "
          f"(tolerance {a.rel*100:g} % or {a.abs_ps:g} ps / {a.abs_ff:g} fF): "
          + ("PASS" if not diffs else "FAIL"))
    return 0 if not diffs else 1


if __name__ == "__main__":
    sys.exit(main())
