"""CLI: OpenSTA times and powers PAL chains from every corner's Liberty; the timing must hold
and the internal power must agree with the sign-off grid's energy per stage per cycle.

  $PYTHON_EXE -m signoff.sim.stacheck --out build/reports/sta.txt
      [--corner NAME ...]      only these Liberty corners (default: corners.LIB_CORNERS)
      [--lib NAME=PATH ...]    a Liberty copy in place of liberty/acorn_pal_<NAME>.lib (the
                               tests plant damage in one)
      [--run build/flow/pal_chain8] [--grid build/sim/grid.json]

Per corner, two netlists with the block's own constraints (flow/pal_chain8/constraint.sdc:
PC/PCB at 10 MHz, PCB half a period after PC, set_clock_transition = the sine's 10-90 % time):
  block  the routed pal_chain8 as ORFS wrote it (results/.../6_final.v) with its OpenRCX
         parasitics (6_final.spef); without a SPEF (the flow's RCX guard can skip it) it runs
         with no parasitics, says so, and its energy is judged by the unwired bounds;
  two    a 2-stage chain p0 -> p1 of the chain cell (acorn/designs.py) on the block's port
         names, no wires.
The SDC is read after `set_cmd_units -capacitance pF`: in ORFS the kit's Liberty (pF) is
read first and sets the SDC's units; ours are fF, and set_load 0.005 would be 0.005 fF.
F/FB switching activity (set_power_activity): a PAL output rises and falls in every cycle
its stage holds the bit, so F carries 2 x (ones in bench.PATTERN) / its length transitions a
clock period, FB the zeros (1 and 1 for 11101000).

Checks, each a failure (exit 1): a 'Warning' or 'Error' line from sta or a non-zero exit;
a stage-to-stage endpoint (an A/AB pin whose net a stage's F/FB drives) without a setup (max)
or a hold (min) path launched by a stage; any negative slack; a max slew/capacitance/fanout
violation; a launching clock slew not the sine's 10-90 % time (charbench.sine_transition,
0.1 %); a stage with zero internal power; energy off the grid's beyond the tolerance.

Energy: internal power per stage / f, the mean over the stages that drive a stage (every
stage the grid counts drives one; the block's last stage drives the DOUT port, shown apart),
against the grid's energy (build/sim/grid.json: the extracted 8-stage chain at the corner's
process and temperature, the SDC's frequency, bench.PATTERN). Tolerances, from the five
corners measured when this was written (the report prints the figures of each run):
  block (SPEF) within BLOCK_TOL = 10 % of the grid. The fair comparison: both have wires
        between stages. Measured 0.943 (ss -40 C) to 1.017 (ff 125 C), so 10 % is about
        twice the worst. The two wires differ in kind: the routed block's are OpenRCX
        wire capacitance to ground (about 1.1 fF a net), the chain's are Magic's jumpers
        between abutted cells, mostly coupling to the clock straps and the other rail; and
        OpenSTA interpolates the F/FB load table linearly from fanout 1 upward. A table
        that drifted by more than a tenth fails.
  two   (no wires) from TWO_LO = 0.75 of the grid up to the wired block's figure. The
        Liberty's clock-pin energy is at fanout 1 without wire, so this reads low by what
        the wires cost, i.e. by the block's F/FB internal power at its wire load: measured
        0.789-0.968 of the grid, the wires 5-15 % of the grid's energy (the report's
        "wires" lines). 0.75 = the block's lowest 0.90 less that 15 %. Unwired above wired
        fails: wires only add energy."""
import argparse
import json
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from acorn import designs

from . import bench, charbench, corners, ngspice

ROOT = ngspice.ROOT
SDC = ROOT / "flow" / "pal_chain8" / "constraint.sdc"
BLOCK_TOL = 0.10          # |block / grid - 1| (module docstring: why)
TWO_LO = 0.75             # the 2-stage (no wires) / grid, lower bound (why: the same)
SLEW_TOL = 0.001

TWO = """module pal_chain2 (PC, PCB, DIN, DINB, DOUT, DOUTB);
  input PC, PCB, DIN, DINB;
  output DOUT, DOUTB;
  wire d1, d1b;
  {0} s0 (.A(DIN), .AB(DINB), .F(d1), .FB(d1b), .PC(PC), .PCB(PCB));
  {1} s1 (.A(d1), .AB(d1b), .F(DOUT), .FB(DOUTB), .PC(PC), .PCB(PCB));
endmodule
""".format(*designs.chain_forms())

NUM = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"


def activities(pattern: str = bench.PATTERN) -> dict:
    ones = pattern.count("1") / len(pattern)
    return {"F": 2 * ones, "FB": 2 * (1 - ones)}


def block_files(run: pathlib.Path) -> tuple[pathlib.Path | None, pathlib.Path | None]:
    """ORFS's final netlist and SPEF of a block run folder (results/<platform>/<design>/<variant>)."""
    v = sorted(run.glob("results/*/*/*/6_final.v"))
    if not v:
        return None, None
    spef = v[0].with_suffix(".spef")
    return v[0], spef if spef.is_file() else None


def tcl(lib, verilog, top, spef) -> str:
    """The sta script (sta runs in a temporary folder: every path absolute)."""
    act = activities()
    lib, verilog = pathlib.Path(lib).resolve(), pathlib.Path(verilog).resolve()
    spef = pathlib.Path(spef).resolve() if spef else None
    return f"""read_liberty {{{lib}}}
read_verilog {{{verilog}}}
link_design {top}
{f"read_spef {{{spef}}}" if spef else ""}
set_cmd_units -capacitance pF -time ns
source {{{pathlib.Path(SDC).resolve()}}}
set_power_activity -pins [get_pins */F] -activity {act["F"]}
set_power_activity -pins [get_pins */FB] -activity {act["FB"]}
report_clock_properties
foreach pin [get_pins {{*/A */AB}}] {{
  set net [get_full_name [get_nets -of_objects $pin]]
  foreach d [get_pins -of_objects [get_nets $net] -filter "direction == output"] {{
    puts "acorn_stage_input [get_full_name $pin] [get_full_name $d] $net"
    report_net -digits 6 $net
  }}
}}
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -fields {{slew}} -digits 4
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -fields {{slew}} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_power -instances [get_cells *] -digits 6
"""


def parse_paths(out: str) -> list[dict]:
    paths = []
    for b in re.split(r"\n(?=Startpoint: )", out)[1:]:
        st = re.search(r"^Startpoint: (\S+) \((.*)\)", b, re.M)
        en = re.search(r"^Endpoint: (\S+) \((.*)\)", b, re.M)
        ty = re.search(r"^Path Type: (max|min)", b, re.M)
        sl = re.search(rf"^\s*({NUM})\s+slack \((MET|VIOLATED)\)", b, re.M)
        data = b.split("data arrival time", 1)[0]
        pins = re.findall(rf"^\s*(?:{NUM}\s+)+[\^v] (\S+) \(", data, re.M)
        clk = re.search(rf"^\s*({NUM})\s+{NUM}\s+{NUM}\s+clock (\S+) \((rise|fall) edge\)", b, re.M)
        if not (st and en and ty and sl and pins):
            continue
        paths.append({"start": st.group(1), "stage_start": "flip-flop" in st.group(2),
                      "end": pins[-1], "stage_end": "flip-flop" in en.group(2),
                      "type": ty.group(1), "slack": float(sl.group(1)),
                      "clock_slew": float(clk.group(1)) if clk else None})
    return paths


def parse(out: str) -> dict:
    period = re.search(rf"^PC\s+({NUM})\s+{NUM}\s+{NUM}\s*$", out, re.M)
    power = {m.group(2): float(m.group(1)) for m in
             re.finditer(rf"^\s*({NUM})\s+{NUM}\s+{NUM}\s+{NUM}\s+(\S+)\s*$", out, re.M)}
    wires = {m.group(1): float(m.group(2)) for m in
             re.finditer(rf"^Net (\S+)\n(?:.*\n)*? Wire capacitance: ({NUM})", out, re.M)}
    links = re.findall(r"^acorn_stage_input (\S+) (\S+) (\S+)", out, re.M)
    viol = re.search(r"^(max slew|max capacitance|max fanout)\b", out, re.M | re.I)
    return {"period_ns": float(period.group(1)) if period else None, "paths": parse_paths(out),
            "internal_w": power, "wire_pf": wires, "links": links, "violations": bool(viol)}


def run_sta(lib, verilog, top, spef) -> tuple[dict, str]:
    with tempfile.TemporaryDirectory() as d:
        (pathlib.Path(d) / "t.tcl").write_text(tcl(lib, verilog, top, spef))
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=d,
                           capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    res = parse(out)
    res["rc"] = r.returncode
    res["messages"] = [ln for ln in out.splitlines() if re.match(r"\s*\[?(warning|error)\b", ln, re.I)]
    return res, out


def summarize(res: dict) -> dict:
    """Stage-to-stage slacks, the energy per stage per cycle and its wire load, from a parse."""
    ends = {pin for pin, _, _ in res["links"]}
    drivers = {drv.split("/")[0] for _, drv, _ in res["links"]}
    nets = {net for _, _, net in res["links"]}
    s = {"ends": ends, "missing": {}, "worst": {}, "negative": [], "slews": []}
    for t in ("max", "min"):
        got = {p["end"]: p for p in res["paths"] if p["type"] == t and p["stage_start"] and p["stage_end"]}
        s["missing"][t] = sorted(ends - set(got))
        s["worst"][t] = min((got[e]["slack"] for e in ends if e in got), default=None)
    s["negative"] = [p for p in res["paths"] if p["slack"] < 0]
    s["slews"] = [p["clock_slew"] for p in res["paths"]]
    f = 1e9 / res["period_ns"] if res["period_ns"] else None
    pw = res["internal_w"]
    s["zero"] = sorted(i for i, w in pw.items() if w <= 0) if pw else ["(no instance in report_power)"]
    e = [pw[i] / f * 1e15 for i in sorted(drivers) if i in pw] if f else []
    s["energy_fj"] = sum(e) / len(e) if e else None
    s["last_fj"] = {i: pw[i] / f * 1e15 for i in pw if i not in drivers} if f else {}
    w = [res["wire_pf"].get(n, 0.0) for n in nets]
    s["wire_ff"] = sum(w) / len(w) * 1e3 if w else 0.0
    return s


def judge(wired: bool, res: dict, s: dict, grid_fj: float | None) -> list[str]:
    """Problems of one sta run; wired: parasitics between the stages (the block's SPEF)."""
    p = [f"sta: {m}" for m in res["messages"]]
    if res["rc"]:
        p.append(f"sta exit code {res['rc']}")
    if not s["ends"]:
        p.append("no stage-to-stage endpoint in the netlist")
    for t, name in (("max", "setup"), ("min", "hold")):
        if s["missing"][t]:
            p.append(f"no stage-to-stage {name} path to {', '.join(s['missing'][t])}")
    p += [f"negative slack {q['slack']:.3f} ns ({q['type']}) {q['start']} -> {q['end']}" for q in s["negative"]]
    if res["violations"]:
        p.append("max slew/capacitance/fanout violation")
    if res["period_ns"] is None:
        p.append("no PC clock")
    else:
        want = charbench.sine_transition(1e9 / res["period_ns"]) * 1e9
        bad = [x for x in s["slews"] if x is None or abs(x / want - 1) > SLEW_TOL]
        if bad or not s["slews"]:
            p.append(f"clock slew {bad[:1] or 'none'} ns, not the sine's 10-90 % time {want:.4f} ns")
    if s["zero"]:
        p.append(f"internal power zero: {', '.join(s['zero'])}")
    if grid_fj is None:
        p.append("no grid energy for this corner")
    elif s["energy_fj"] is None:
        p.append("no stage energy")
    else:
        r = s["energy_fj"] / grid_fj
        lo, hi = (1 - BLOCK_TOL, 1 + BLOCK_TOL) if wired else (TWO_LO, 1 + BLOCK_TOL)
        if not lo <= r <= hi:
            p.append(f"energy {s['energy_fj']:.4f} fJ = {r:.3f} x grid {grid_fj:.4f} fJ, outside {lo:.2f}-{hi:.2f}")
    return p


def grid_energy(grid: dict, lc: corners.LibCorner, mhz: float) -> float | None:
    for r in grid["points"]:
        if (r["corner"] == lc.process and r["temp_c"] == lc.temp_c and abs(r["mhz"] - mhz) < 1e-9
                and r["pattern"] == bench.PATTERN and r.get("seed") is None and r["energy_fj"]):
            return r["energy_fj"]
    return None


def check_corner(name: str, lib: pathlib.Path, run: pathlib.Path, grid: dict) -> tuple[list, list, list]:
    """(table rows, notes, problems) of one Liberty corner."""
    lc = corners.lib_corner(name)
    if not lib.is_file():
        return [], [], [f"{name}: {lib}: Liberty not found"]
    v, spef = block_files(run)
    notes, rows, probs = [], [], []
    with tempfile.TemporaryDirectory() as d:
        two = pathlib.Path(d) / "pal_chain2.v"
        two.write_text(TWO)
        nets = [("two", two, "pal_chain2", None)]
        if v is None:
            probs.append(f"{name}: no 6_final.v under {run} (run the block flow)")
        else:
            nets.insert(0, ("block", v, "pal_chain8", spef))
            if spef is None:
                notes.append(f"{name}: {_rel(v.parent)}: no 6_final.spef; the block runs with no parasitics "
                         f"(energy judged as the 2-stage's, unwired)")
        for kind, net, top, sp in nets:
            res, _ = run_sta(lib, net, top, sp)
            s = summarize(res)
            g = grid_energy(grid, lc, 1e3 / res["period_ns"]) if res["period_ns"] else None
            probs += [f"{name} {kind}: {x}" for x in judge(sp is not None, res, s, g)]
            rows.append({"corner": name, "netlist": kind + ("" if kind == "two" or sp else " (no SPEF)"),
                         "setup": s["worst"]["max"], "hold": s["worst"]["min"],
                         "power_w": s["energy_fj"] / 1e15 * 1e9 / res["period_ns"] if s["energy_fj"] else None,
                         "energy_fj": s["energy_fj"], "grid_fj": g, "wire_ff": s["wire_ff"],
                         "ends": len(s["ends"]), "last_fj": s["last_fj"]})
    by = {r["netlist"]: r["energy_fj"] for r in rows}
    if by.get("block") and by.get("two") and by["two"] > by["block"]:
        probs.append(f"{name}: the 2-stage (no wires) takes more energy than the wired block")
    return rows, notes, probs


def _rel(path) -> str:
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _n(x, fmt):
    return "-" if x is None else format(x, fmt)


def report(rows, notes, probs, libs, run, grid_path) -> str:
    L = ["OpenSTA (sta) on the PAL Liberty: stage-to-stage setup/hold and internal power vs the grid",
         f"SDC: {_rel(SDC)}; F/FB activity {activities()} transitions a period; "
         f"grid: {_rel(grid_path)}; block run: {_rel(run)}",
         f"tolerance: block (SPEF) energy within {BLOCK_TOL:.0%} of the grid (wires on both sides; "
         f"they differ in kind: routed vs abutment jumpers); 2-stage (no wires) from {TWO_LO:.2f} x the grid "
         f"up to the block's figure and at most {1 + BLOCK_TOL:.2f} (it lacks the wires' energy, see 'wires')", ""]
    L.append(f"{'corner':<15} {'netlist':<16} {'ends':>4} {'setup ns':>9} {'hold ns':>9} "
             f"{'int W/stage':>12} {'fJ/stage':>9} {'grid fJ':>8} {'ratio':>6} {'wire fF':>8} {'last fJ':>8}")
    for r in rows:
        ratio = r["energy_fj"] / r["grid_fj"] if r["energy_fj"] and r["grid_fj"] else None
        L.append(f"{r['corner']:<15} {r['netlist']:<16} {r['ends']:>4} {_n(r['setup'], '9.3f')} "
                 f"{_n(r['hold'], '9.3f')} {_n(r['power_w'], '12.4e')} {_n(r['energy_fj'], '9.4f')} "
                 f"{_n(r['grid_fj'], '8.4f')} {_n(ratio, '6.3f')} {r['wire_ff']:8.3f} "
                 f"{_n(max(r['last_fj'].values(), default=None), '8.4f')}")
    L.append("")
    L.append("ends: stage-to-stage endpoints (A/AB pins a stage drives); setup/hold: their worst slack")
    L.append("fJ/stage: mean internal power / f of the stages that drive a stage (as every stage the grid")
    L.append("counts does); last fJ: the stage driving the DOUT port (set_load, not judged; below the")
    L.append("Liberty's fanout-1 load OpenSTA extrapolates its F/FB table)")
    L.append("wire fF: mean wire capacitance of the nets F/FB drive between stages (SPEF; 0 without)")
    by = {(r["corner"], r["netlist"]): r for r in rows}
    for c in dict.fromkeys(r["corner"] for r in rows):
        b, w = by.get((c, "block")), by.get((c, "two"))
        if b and w and b["energy_fj"] and w["energy_fj"] and b["grid_fj"]:
            d = b["energy_fj"] - w["energy_fj"]
            L.append(f"wires {c}: block - 2-stage = {d:.4f} fJ a stage ({d / b['grid_fj']:.1%} of the grid's "
                     f"energy), the F/FB tables at {b['wire_ff']:.2f} fF of wire")
    L.append("liberty: " + ", ".join(f"{k}={_rel(v)}" for k, v in libs.items()))
    L += notes
    L += [f"FAIL {p}" for p in probs] or ["PASS"]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    ap.add_argument("--out", required=True, type=pathlib.Path)
    ap.add_argument("--corner", action="append", choices=sorted(corners.LIB_CORNERS))
    ap.add_argument("--lib", action="append", default=[], metavar="NAME=PATH")
    ap.add_argument("--run", type=pathlib.Path, default=ROOT / "build/flow/pal_chain8")
    ap.add_argument("--grid", type=pathlib.Path, default=ROOT / "build/sim/grid.json")
    a = ap.parse_args(argv)
    if not shutil.which("sta"):
        print("stacheck: sta (OpenSTA) not on PATH", file=sys.stderr)
        return 2
    libs = {n: ROOT / "liberty" / f"acorn_pal_{n}.lib" for n in (a.corner or corners.LIB_CORNERS)}
    for item in a.lib:
        n, _, p = item.partition("=")
        if n not in libs:
            ap.error(f"--lib {item}: corner not checked (known: {', '.join(libs)})")
        libs[n] = pathlib.Path(p)
    grid = json.loads(a.grid.read_text())
    rows, notes, probs = [], [], []
    for n, lib in libs.items():
        r, no, pr = check_corner(n, lib, a.run, grid)
        rows, notes, probs = rows + r, notes + no, probs + pr
    text = report(rows, notes, probs, libs, a.run, a.grid)
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    print(text, end="")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
