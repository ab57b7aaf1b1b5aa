"""netgen LVS of an extracted netlist (signoff.pex output) against the hand CDL.

    $PYTHON_EXE -m signoff.netgen_lvs LAYOUT_SPICE CDL CELL RUN_DIR [--allow-symmetric]

netgen wants X-prefixed instances: the CDL's M lines are rewritten to X lines (MN1 -> XMN1)
in RUN_DIR/CELL.sch.spice; the CDL itself is not touched.  The kit's netgen setup is
sourced, then the parasitic capacitor class 'c' is ignored on both sides.  netgen's exit
code is always 0: the verdict is read from its report.  Clean means 'Final result:
Circuits match uniquely.' with no property errors, no pin-matching failure, and empty
badnets/badelements/properties in the JSON for CELL.  ('match correctly', i.e. with
unresolved symmetries, is a miss unless --allow-symmetric.)  Writes RUN_DIR/summary.txt,
RUN_DIR/netgen.out (report) and .json; exits 1 on a miss.
"""
import argparse
import dataclasses
import json
import pathlib
import re
import sys

from acorn import kit
from signoff import runutil


@dataclasses.dataclass
class NetgenResult:
    cell: str
    match: bool
    problems: list
    seconds: float
    error: str = ""

    @property
    def ok(self):
        return self.match and not self.error

    def text(self):
        if self.error:
            return f"NETGEN {self.cell}: ERROR {self.error}"
        return "\n".join([f"NETGEN {self.cell}: {'match' if self.ok else 'MISMATCH'} ({self.seconds:.1f} s)"]
                         + ["  " + p for p in self.problems[:30]])


def cdl_to_x(cdl_text):
    """CDL -> netgen-readable SPICE: M instances become X calls (the kit's MOS models are
    subcircuits); CDL-only lines (*.PININFO etc.) are comments already and stay."""
    out = []
    for ln in cdl_text.splitlines():
        if ln[:1] and ln[:1] in "mM":         # ("" is in every string: keep blank lines)
            ln = "X" + ln
        out.append(ln)
    return "\n".join(out) + "\n"


def judge(report, js, cell, allow_symmetric=False):
    """(match, problems) from netgen's text report and its parsed JSON."""
    problems = []
    finals = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    final = finals[-1].strip() if finals else ""
    good = {"Circuits match uniquely."}
    if allow_symmetric:
        good.add("Circuits match correctly.")
    if final not in good:
        problems.append(f"final result: {final or '(none)'}")
    for pat in ("Property errors were found", "Top level cell failed pin matching",
                "Netlists do not match", "(no matching pin)", "(no matching element)",
                "(no matching net)"):
        if pat in report:
            problems.append(f"report says: {pat}")
    top = [e for e in (js or []) if isinstance(e, dict) and e.get("name")
           and [n.lower() for n in e["name"]] == [cell.lower(), cell.lower()]]
    if not top:
        problems.append(f"no comparison of {cell} vs {cell} in the JSON")
    for e in top:
        for key in ("badnets", "badelements", "properties"):
            if e.get(key):
                problems.append(f"{key}: {json.dumps(e[key])[:300]}")
        pins = e.get("pins")
        if pins and len(pins) == 2 and sorted(map(str.lower, pins[0])) != sorted(map(str.lower, pins[1])):
            problems.append(f"pins differ: layout {pins[0]} / schematic {pins[1]}")
    problems = list(dict.fromkeys(problems))
    return not problems, problems


def run(layout_spice, cdl, cell, run_dir, allow_symmetric=False):
    run_dir = pathlib.Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    seconds = 0.0
    try:
        lay = runutil.need_file(layout_spice, "layout netlist")
        cdl = runutil.need_file(cdl, "CDL")
        runutil.subckt_ports(cdl, cell)          # names the file if CELL is not in it
        runutil.subckt_ports(lay, cell)
        work = runutil.fresh_dir(run_dir / "_work")
        sch = work / f"{cell}.sch.spice"
        sch.write_text(cdl_to_x(cdl.read_text(errors="replace")))
        setup = work / "setup.tcl"
        setup.write_text(f"source {{{kit.path(kit.NETGEN_SETUP)}}}\n"
                         'ignore class "-circuit1 c"\nignore class "-circuit2 c"\n')
        cmd = ["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch} {cell}", setup, "netgen.out", "-json"]
        rc, seconds = runutil.run(cmd, work / "netgen.log", env=kit.env(), cwd=work, timeout=600)
        rep, jf = work / "netgen.out", work / "netgen.json"
        if not rep.is_file():
            raise runutil.RunError(f"netgen exit {rc}, no report (log {work / 'netgen.log'})")
        js = json.loads(jf.read_text()) if jf.is_file() else None
        match, problems = judge(rep.read_text(errors="replace"), js, cell, allow_symmetric)
        runutil.promote(work, run_dir)
        res = NetgenResult(cell, match, problems, seconds)
    except (runutil.RunError, kit.NoKit, json.JSONDecodeError) as e:
        res = NetgenResult(cell, False, [], seconds, error=str(e))
    runutil.write_verdict(run_dir, res)
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m signoff.netgen_lvs", description=__doc__.split("\n")[0])
    ap.add_argument("layout_spice")
    ap.add_argument("cdl")
    ap.add_argument("cell")
    ap.add_argument("run_dir")
    ap.add_argument("--allow-symmetric", action="store_true",
                    help="accept 'Circuits match correctly' (unresolved symmetries)")
    a = ap.parse_args(argv)
    r = run(a.layout_spice, a.cdl, a.cell, a.run_dir, a.allow_symmetric)
    print(r.text())
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
