"""CLI: compare two Liberty files entry by entry (a regenerated file against the committed one).

  $PYTHON_EXE -m signoff.sim.libcompare A.lib B.lib [--rel 0.01] [--cell pal_buf_p0 ...]

Both files are flattened to {path: value}: every simple and complex attribute and every
table (index_1, index_2, values) of every group, a group named by its kind and its name or,
for timing and internal_power groups, by related_pin and timing_type. The same paths must
exist in both; words must be equal; every number must agree within --rel (1 %) of the larger
or an absolute floor by quantity (ABS: 0.5 ps for times, 0.01 fF for capacitances,
0.001 fJ for energies, 0.001 pW for leakage), whichever is looser. The units must be ours
(ns, fF, pW) in both. Exit 0 on pass, 1 on a difference (each printed), 2 on bad input."""
import argparse
import re
import sys

from . import libparse

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "1us": 1e-6}
CAP_UNITS = {"ff": 1e-15, "pf": 1e-12}
ABS = {"time": 0.0005, "cap": 0.01, "energy": 0.001, "leak": 0.001, "other": 0.0}
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def units(lib) -> tuple[float, float]:
    tu = lib.attrs.get("time_unit", "1ns").replace(" ", "").lower()
    if tu not in TIME_UNITS:
        raise libparse.LibertyError(f"time_unit {tu!r}: not understood")
    cl = lib.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    return TIME_UNITS[tu], float(cl[0]) * CAP_UNITS[cl[1].strip().lower()]


def quantity(path: str) -> str:
    """Which absolute floor a path's numbers get."""
    last = path.rsplit("/", 1)[-1]
    if "leakage_power" in path:
        return "leak"
    if "internal_power" in path:
        return "energy" if path.endswith("values") else ("time" if path.endswith("index_1") else "cap")
    if path.endswith("index_2"):
        return "cap"
    if path.endswith("index_1"):
        return "time"
    if "capacitance" in last:
        return "cap"
    if any(k in path for k in ("cell_rise", "cell_fall", "transition", "constraint", "min_period")):
        return "time"
    return "other"


def _name(g) -> str:
    if g.kind in ("timing", "internal_power"):
        return f"{g.kind}[{g.attrs.get('related_pin', '')}:{g.attrs.get('timing_type', '')}]"
    if g.kind == "leakage_power":
        return f"leakage_power[{g.attrs.get('when', '')}]"
    return f"{g.kind}({','.join(g.args)})"


def flatten(g, prefix="", out=None) -> dict:
    out = {} if out is None else out
    for k, v in g.attrs.items():
        out[f"{prefix}{k}"] = v
    for k, lists in g.complex.items():
        for i, args in enumerate(lists):
            out[f"{prefix}{k}" + (f"#{i}" if i else "")] = ", ".join(args)
    seen = {}
    for sub in g.groups:
        n = _name(sub)
        seen[n] = seen.get(n, 0) + 1
        flatten(sub, f"{prefix}{n}{'#' + str(seen[n] - 1) if seen[n] > 1 else ''}/", out)
    return out


def _numbers(s: str):
    toks = s.replace('"', " ").replace(",", " ").split()
    if toks and all(_NUM.match(t) for t in toks):
        return [float(t) for t in toks]
    return None


def compare(pa, pb, rel=0.01, cells=()):
    """Differences of B against A; `cells`: only those cell groups (e.g. the cells a file
    had before another cell joined it)."""
    la, lb = libparse.parse(pa), libparse.parse(pb)
    if units(la) != units(lb):
        raise libparse.LibertyError(f"units differ: {units(la)} vs {units(lb)}")
    fa, fb = flatten(la), flatten(lb)
    if cells:
        keep = tuple(f"cell({c})/" for c in cells)
        for f, p in ((fa, pa), (fb, pb)):
            missing = [c for c, k in zip(cells, keep) if not any(x.startswith(k) for x in f)]
            if missing:
                raise libparse.LibertyError(f"{p}: no cell {', '.join(missing)}")
        fa = {k: v for k, v in fa.items() if k.startswith(keep)}
        fb = {k: v for k, v in fb.items() if k.startswith(keep)}
    diffs, checked = [], 0
    worst = {"rel": 0.0, "where": ""}
    for k in sorted(set(fa) ^ set(fb)):
        diffs.append(f"{k}: only in {'A' if k in fa else 'B'}")
    for k in sorted(set(fa) & set(fb)):
        na, nb = _numbers(fa[k]), _numbers(fb[k])
        if na is None or nb is None:
            if fa[k] != fb[k]:
                diffs.append(f"{k}: {fa[k]!r} vs {fb[k]!r}")
            continue
        if len(na) != len(nb):
            diffs.append(f"{k}: {len(na)} vs {len(nb)} numbers")
            continue
        floor = ABS[quantity(k)]
        for i, (x, y) in enumerate(zip(na, nb)):
            checked += 1
            big = max(abs(x), abs(y))
            r = abs(x - y) / big if big else 0.0
            if r > worst["rel"]:
                worst.update(rel=r, where=f"{k}[{i}]")
            if abs(x - y) > max(rel * big, floor):
                diffs.append(f"{k}[{i}]: {x:g} vs {y:g}")
    return diffs, checked, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("a")
    ap.add_argument("b")
    ap.add_argument("--rel", type=float, default=0.01)
    ap.add_argument("--cell", action="append", default=[],
                    help="compare only this cell's group (repeatable; default: the whole file)")
    a = ap.parse_args(argv)
    try:
        diffs, n, worst = compare(a.a, a.b, a.rel, a.cell)
    except libparse.LibertyError as e:
        print(f"libcompare: {e}", file=sys.stderr)
        return 2
    for d in diffs[:50]:
        print("DIFF", d)
    if len(diffs) > 50:
        print(f"DIFF ... and {len(diffs) - 50} more")
    if worst["where"]:
        print(f"libcompare: largest relative difference {worst['rel'] * 100:.3f} % at {worst['where']}")
    print(f"libcompare: {n} numbers compared, {len(diffs)} differences (tolerance {a.rel * 100:g} % "
          f"or {ABS['time'] * 1e3:g} ps / {ABS['cap']:g} fF / {ABS['energy']:g} fJ / {ABS['leak']:g} pW): "
          + ("PASS" if not diffs else "FAIL"))
    return 0 if not diffs else 1


if __name__ == "__main__":
    sys.exit(main())
