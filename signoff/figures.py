"""Figures read from the build and the committed Liberty, shared by the sign-off report
(signoff/report.py) and the datasheet (signoff/datasheet.py). Nothing here is typed: every
number comes from a file, and a missing or malformed file raises InputError naming it.

A cell's figures are those of its first phase form read in a chain of its own phase forms
(cell_forms: for pal_buf, pal_buf_p0 between pal_buf_p1 stages), through its first input
pin and first output pin (cells/<cell>/cell.json); the cell defaults to the registry's
first (acorn/library.py).
Per Liberty corner (signoff/sim/corners.py LIB_CORNERS):
  liberty_row   the form in a chain ... p1 -> p0 -> p1 ... as a timer reads
                liberty/acorn_pal_<corner>.lib (signoff/sim/libmodel.py) at the chain's
                frequency: index_1 = the sine's 10-90 % time (charbench.sine_transition,
                0.29517 / f), load = fanout 1 (the next stage's input pin capacitance); setup
                and hold of the input pin, the slack between two stages (libmodel.window_slack
                with the driving other form's cell_rise into the input pin), energy a cycle
                (Cell.energy), leakage in both clock states, max_capacitance, min_period
  chain_result  build/sim/chain_<corner>.json (or the run of the cell's design), the
                extracted chain at 10 MHz
  rtl_verdict   build/sim/compare_<corner>.txt, Icarus on the Verilog models against it
  libcompare_verdict  build/liberty/compare_<corner>.txt, regenerated against committed
  libcheck_verdict    build/liberty/libcheck_<corner>.json, independent re-simulation
The cell's own files: lef_size (the LEF's SIZE), device_text (W/L of a device in the CDL).
Formatting: sig (significant digits, no exponent), text_table (aligned plain-text columns)."""
import json
import math
import pathlib
import re

from acorn import library
from signoff.sim import charbench, corners, libmodel, libparse

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = "sim/chain_{corner}.json"           # the per-corner chain runs, relative to the build
CHAIN_KEYS = ("pass", "bits", "expected", "worst_margin_peak_v", "worst_margin_half_v", "worst_margin_v",
              "energy_fj_per_stage_cycle", "freq_hz", "corner", "temp_c", "stages", "pattern")


class InputError(Exception):
    pass


class MissingFile(InputError):
    pass


def need_file(p, what: str) -> pathlib.Path:
    p = pathlib.Path(p)
    if not p.is_file():
        raise MissingFile(f"{p}: {what} not found")
    return p


def read_json(p, what: str) -> dict:
    p = need_file(p, what)
    try:
        r = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise InputError(f"{p}: not valid JSON ({e})") from None
    if not isinstance(r, dict):
        raise InputError(f"{p}: expected a JSON object")
    return r


def lib_corners(names=None) -> list[str]:
    """The Liberty corners asked for (default every one, in corners.LIB_CORNERS order)."""
    names = list(names or corners.LIB_CORNERS)
    bad = [n for n in names if n not in corners.LIB_CORNERS]
    if bad:
        raise InputError(f"Liberty corner(s) {', '.join(bad)}: unknown (known: {', '.join(corners.LIB_CORNERS)})")
    return names


def lib_path(lib_dir, corner: str) -> pathlib.Path:
    return pathlib.Path(lib_dir) / f"acorn_pal_{corner}.lib"


def cell_forms(name: str | None = None) -> tuple:
    """(Cell, the form read, the form on the other clock, its first input pin, its first
    output pin) of a registered cell (default the registry's first)."""
    try:
        c = library.cell(name or library.REGISTRY[0])
    except library.CellError as e:
        raise InputError(str(e)) from None
    if len(c.forms) < 2:
        raise InputError(f"{c.folder / 'cell.json'}: {c.name} has one phase form; its figures are "
                         "read in a chain of two")
    return c, c.forms[0], c.forms[1], c.inputs[0][0], c.outputs[0][0]


# ---------------------------------------------------------------- the Liberty, as a timer reads it

def liberty_row(path, corner: str, freq_hz: float, cell: str | None = None, nxt: str | None = None) -> dict:
    """The Liberty's figures of the phase form `cell` (default: cell_forms()'s) at freq_hz and
    fanout 1 of `nxt`, the form on the other clock (module text). Times ns, capacitances fF,
    energy fJ a cycle, leakage pW."""
    if cell is None:
        _c, cell, nxt0, _i, _o = cell_forms()
        nxt = nxt or nxt0
    owner, _ph = _form(cell)
    if nxt is None:
        nxt = next(f for f in owner.forms if f != cell)
    pin, opin = owner.inputs[0][0], owner.outputs[0][0]
    path = need_file(path, f"{corner} Liberty file")
    if not freq_hz > 0:
        raise InputError(f"{path}: frequency {freq_hz} is not positive")
    try:
        lib = libmodel.Library(path)
        name = lib.lib.args[0] if lib.lib.args else ""
        if name != f"acorn_pal_{corner}":
            raise InputError(f"{path}: library {name!r}, expected acorn_pal_{corner}")
        c, n = lib.cell(cell), lib.cell(nxt)
        tr = charbench.sine_transition(freq_hz) * 1e9
        T = 1e9 / freq_hz
        load = n.attr(pin, "capacitance")             # c drives the next stage's input pin
        d_drv = n.arc(opin, "cell_rise", tr, c.attr(pin, "capacitance"))   # the driver into c
        out = {"corner": corner, "lib_name": name, "cell": cell, "next": nxt, "own": c.own,
               "vpeak": float(lib.lib.attrs["nom_voltage"]),
               "th_clock_pct": lib.threshold("input_threshold_pct_rise") * 100,
               "th_fall_pct": lib.threshold("output_threshold_pct_fall") * 100,
               "freq_hz": freq_hz, "tr_ns": tr, "load_ff": load,
               "cell_rise": c.arc(opin, "cell_rise", tr, load),
               "cell_fall": c.arc(opin, "cell_fall", tr, load),
               "driver_rise": d_drv,
               "energy_fj": c.energy(tr, load),
               "max_cap_ff": c.attr(opin, "max_capacitance"),
               "min_period_ns": c.attr(c.own, "min_period"),
               "cap_a_ff": c.attr(pin, "capacitance"),
               "cap_clock_ff": c.attr(c.own, "capacitance")}
        for side in ("setup", "hold"):
            ttype, kind, t = c.constraint(pin, side)
            v = libmodel.interp(t["index_1"], [], t["values"], tr)
            out[side] = v
            out[f"{side}_type"] = ttype
            out[f"{side}_slack"] = libmodel.window_slack(ttype, v, T, d_drv)
        lk = c.leakage()
        for key, when in (("leak_on_pw", c.own), ("leak_off_pw", "!" + c.own)):
            if when not in lk:
                raise InputError(f"{path}: {cell} has no leakage_power when {when}")
            out[key] = lk[when]
    except SystemExit as e:        # libmodel.ModelError, libparse.LibertyError
        msg = str(e)
        raise InputError(msg if msg.startswith(str(path)) else f"{path}: {msg}") from None
    except (IndexError, KeyError, ValueError, ZeroDivisionError) as e:
        raise InputError(f"{path}: malformed Liberty ({e})") from None
    return out


# ---------------------------------------------------------------- sign-off results per corner

def _form(name: str):
    try:
        return library.form(name)
    except library.CellError as e:
        raise InputError(str(e)) from None


def corner_rows(lib_dir, build, names, cell: str | None = None, runs: str = RUNS) -> tuple[dict, float, list]:
    """The per-corner chain runs (<build>/<runs>, runs a pattern with {corner}: by default
    build/sim/chain_<corner>.json), their one frequency, and a liberty_row of the cell
    (cell_forms) per corner at it: what the report and the datasheet both tabulate."""
    _c, form, nxt, _i, _o = cell_forms(cell)
    paths = {c: pathlib.Path(build) / runs.format(corner=c) for c in names}
    chains = {c: chain_result(paths[c], c) for c in names}
    freqs = {r["freq_hz"] for r in chains.values()}
    if len(freqs) != 1:
        raise InputError("the chain runs " + ", ".join(str(paths[c]) for c in names)
                         + f" are at different frequencies ({', '.join(f'{f:g}' for f in sorted(freqs))} Hz)")
    f = freqs.pop()
    return chains, f, [liberty_row(lib_path(lib_dir, c), c, f, form, nxt) for c in names]


def chain_result(path, corner: str) -> dict:
    """A 10 MHz extracted-chain run (signoff/sim/chain.py) of a Liberty corner, checked to be
    that corner's; adds _summary ('pass, 8/8 stages, 120 bits checked')."""
    r = read_json(path, f"{corner} chain result JSON")
    path = pathlib.Path(path)
    missing = [k for k in CHAIN_KEYS if k not in r]
    if missing:
        raise InputError(f"{path}: missing key(s) {', '.join(missing)}")
    lc = corners.LIB_CORNERS.get(corner)
    try:
        for k in ("worst_margin_peak_v", "worst_margin_half_v", "worst_margin_v",
                  "energy_fj_per_stage_cycle", "freq_hz", "temp_c"):
            r[k] = float(r[k])
        bits, exp = dict(r["bits"]), dict(r["expected"])
    except (TypeError, ValueError) as e:
        raise InputError(f"{path}: malformed value ({e})") from None
    if lc is None or r["corner"] != lc.process or r["temp_c"] != lc.temp_c:
        raise InputError(f"{path}: a run at {r['corner']} {r['temp_c']:g} C, not Liberty corner {corner}")
    if r["freq_hz"] <= 0:
        raise InputError(f"{path}: freq_hz {r['freq_hz']} is not positive")
    stages = sorted(exp, key=lambda s: int(s) if str(s).isdigit() else s)
    ok = sum(1 for s in stages if bits.get(s) == exp[s])
    nbits = sum(len(str(exp[s])) for s in stages)
    r["_summary"] = (("pass" if r["pass"] is True else "**FAIL**")
                     + f", {ok}/{len(stages)} stages, {nbits} bits checked")
    return r


def last_line(path, what: str) -> str:
    lines = need_file(path, what).read_text(errors="replace").strip().splitlines()
    if not lines:
        raise InputError(f"{path}: empty")
    return lines[-1]


def rtl_verdict(path) -> str:
    """'agree (8 stages)' from compare_rtl's last line."""
    ln = last_line(path, "Icarus comparison (compare_rtl)")
    m = re.match(r"compare_rtl: ((agree|DIFFER)\b.*)$", ln)
    if not m:
        raise InputError(f"{path}: last line {ln!r} is not a compare_rtl verdict")
    return m.group(1)


def libcompare_verdict(path) -> dict:
    """{numbers, diffs, pass} from libcompare's last line."""
    ln = last_line(path, "Liberty comparison (libcompare)")
    m = re.match(r"libcompare: (\d+) numbers compared, (\d+) differences .*: (PASS|FAIL)$", ln)
    if not m:
        raise InputError(f"{path}: last line {ln!r} is not a libcompare verdict")
    n, d, v = int(m.group(1)), int(m.group(2)), m.group(3)
    if (v == "PASS") != (d == 0):
        raise InputError(f"{path}: {v} with {d} differences")
    return {"numbers": n, "diffs": d, "pass": v == "PASS"}


def libcheck_verdict(path, corner: str) -> dict:
    """{set, checks, failed, problems, pass} of libcheck's JSON, checked to be the corner's."""
    r = read_json(path, "Liberty re-simulation (libcheck) JSON")
    path = pathlib.Path(path)
    missing = [k for k in ("corner", "set", "checks", "problems", "pass") if k not in r]
    if missing:
        raise InputError(f"{path}: missing key(s) {', '.join(missing)}")
    if r["corner"] != corner:
        raise InputError(f"{path}: corner {r['corner']!r}, expected {corner!r}")
    try:
        failed = sum(1 for c in r["checks"] if not c["pass"])
        problems = len(r["problems"])
    except (TypeError, KeyError) as e:
        raise InputError(f"{path}: malformed checks/problems ({e})") from None
    ok = r["pass"] is True
    if ok != (problems == 0):
        raise InputError(f"{path}: pass is {r['pass']} with {problems} problems")
    return {"set": str(r["set"]), "checks": len(r["checks"]), "failed": failed,
            "problems": problems, "pass": ok}


# ---------------------------------------------------------------- the cell's own files

def lef_size(path) -> tuple[float, float]:
    path = need_file(path, "LEF")
    m = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", path.read_text(errors="replace"),
                  re.M)
    if not m:
        raise InputError(f"{path}: no 'SIZE w BY h ;' statement")
    try:
        w, h = float(m.group(1)), float(m.group(2))
    except ValueError:
        raise InputError(f"{path}: malformed SIZE {m.group(0).strip()!r}") from None
    if w <= 0 or h <= 0:
        raise InputError(f"{path}: SIZE {w} BY {h} is not positive")
    return w, h


def device_text(cdl: pathlib.Path, cell: str, model: str) -> str:
    """'W=.. L=..' of the first device of `model` in cell's hand-written CDL subckt."""
    text = need_file(cdl, "CDL").read_text(errors="replace")
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b(.*?)^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise InputError(f"{cdl}: no .SUBCKT {cell}")
    for line in m.group(1).splitlines():
        if re.search(rf"\s{re.escape(model)}\s", line):
            wl = re.search(r"W=(\S+)\s+L=(\S+)", line)
            if wl:
                return f"{model} W={wl.group(1)} L={wl.group(2)}"
    raise InputError(f"{cdl}: {cell} has no {model} device with W= L=")



# ---------------------------------------------------------------- formatting

def sig(x: float, n: int = 3) -> str:
    """n significant digits, never an exponent (0.00598, 22.2, 1234)."""
    if x == 0:
        return "0"
    d = max(0, n - 1 - math.floor(math.log10(abs(x))))
    return f"{x:.{d}f}"


def text_table(header: list[list[str]], rows: list[list[str]], align: str = "", indent: str = "  ",
               gap: int = 2) -> list[str]:
    """Aligned columns: align[i] 'l' or 'r' (default: the first left, the rest right)."""
    allr = header + rows
    n = len(allr[0])
    align = align or "l" + "r" * (n - 1)
    w = [max(len(r[i]) for r in allr) for i in range(n)]
    return [(indent + (" " * gap).join(c.ljust(w[i]) if align[i] == "l" else c.rjust(w[i])
                                       for i, c in enumerate(r))).rstrip() for r in allr]
