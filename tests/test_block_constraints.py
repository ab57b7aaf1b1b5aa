"""The block's SDC, derates, limits and corner/RC pairs are what the README states, and the
slow/fast Liberty files are the ones the Liberty values make slow/fast.

Sources: flow/pal_chain8/constraint.sdc (evaluated by a Tcl interpreter whose SDC commands
only record their arguments), config.mk with flow/common/acorn.mk and corners.mk, the ORFS platform's config.mk and
setRC.tcl (FLOW_HOME, default as flow/Makefile's), our Liberty files, and the README table
under "### The block". `problems()` takes all of them as text, so a damaged copy of any one
must come back with a problem (the cases below, each just past its limit)."""
import collections
import os
import pathlib
import re
import tkinter

import pytest

from acorn import designs
from signoff.sim import charbench, corners, libparse

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "pal_chain8"
README = ROOT / "README.md"
TR_TOL = 1e-6            # the SDC's clock transition against the sine's 10-90 % time, relative
SDC_CMDS = ("create_clock", "set_clock_transition", "set_input_delay", "set_output_delay",
            "set_input_transition", "set_load", "set_timing_derate", "set_max_transition",
            "set_max_capacitance", "set_max_fanout", "set_propagated_clock",
            "set_clock_uncertainty", "set_driving_cell")
KEYS = ("TYP", "SLOW", "FAST")
ROWS = {"TYP": "typical corner", "SLOW": "slow corner", "FAST": "fast corner"}


def flow_home() -> pathlib.Path:
    m = re.search(r"^FLOW_HOME \?= (\S+)", (ROOT / "flow" / "Makefile").read_text(), re.M)
    return pathlib.Path(os.environ.get("FLOW_HOME", m.group(1)))


def inputs() -> dict:
    plat = flow_home() / "platforms" / "ihp-sg13g2"
    return {"readme": README.read_text(), "sdc": (FLOW / "constraint.sdc").read_text(),
            "config": (FLOW / "config.mk").read_text() + (FLOW.parent / "common" / "acorn.mk").read_text(), "corners": (FLOW.parent / "common" / "corners.mk").read_text(),
            "platform": (plat / "config.mk").read_text(), "setrc": (plat / "setRC.tcl").read_text(),
            "libdir": ROOT / "liberty"}


def readme_table(text: str) -> dict:
    sec = text.split("### The block (`flow/pal_chain8`)", 1)[1].split("\n## ", 1)[0]
    rows = collections.defaultdict(str)      # a missing row reads as empty
    for line in sec.splitlines():
        m = re.match(r"\|\s*([^|]+?)\s*\|\s*([^|]+?)\s*\|$", line)
        if m and not set(m.group(1)) <= set("-"):
            rows[m.group(1)] = m.group(2)
    return rows


def sdc_commands(text: str) -> list[tuple]:
    """Every SDC command the file runs, with its evaluated arguments (Tcl lists as tuples)."""
    tcl = tkinter.Tcl()
    tcl.eval("set ::acorn_cmds {}\nproc get_ports {p} {return $p}\nproc get_clocks {p} {return $p}\n"
             "proc all_clocks {} {return {PC PCB}}\nproc current_design {args} {return pal_chain8}")
    for c in SDC_CMDS:
        tcl.eval(f"proc {c} {{args}} {{lappend ::acorn_cmds [list {c} {{*}}$args]}}")
    tcl.eval(text)
    split = tcl.splitlist
    return [tuple(split(c)) for c in split(tcl.eval("set ::acorn_cmds"))]


def opts(cmd: tuple) -> tuple[dict, list]:
    """-flag value pairs and the positional arguments of one command."""
    o, pos, i = {}, [], 1
    while i < len(cmd):
        if cmd[i].startswith("-") and not re.match(r"-\d", cmd[i]):
            o[cmd[i]] = cmd[i + 1] if i + 1 < len(cmd) and not cmd[i + 1].startswith("-") else ""
            i += 1 + (o[cmd[i]] != "")
        else:
            pos.append(cmd[i])
            i += 1
    return o, pos


def as_stated(value: float, cell: str, rounded: bool = False) -> bool:
    """value is the first number of a README cell: exactly, or (rounded) to the decimals the
    cell gives (a derived value such as the clock transition)."""
    m = re.search(r"(\d+)(?:\.(\d+))?", cell)
    tol = 0.5 * 10 ** -len(m.group(2) or "") if m and rounded else 0.0
    return bool(m) and abs(value - float(m.group(0))) <= tol + 1e-12 * abs(value)


def _interp(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"{x} outside {xs}")


BLOCK_CELLS = {s.cell for s in designs.get("pal_chain8").stages}     # the cells the block uses


def bounds(lib: pathlib.Path, tr: float) -> dict:
    """At clock transition tr and fanout 1 (index_2's first load), over the block's cells and
    their pins: the largest clock-to-output delay plus setup (what a setup check needs) and
    the smallest delay minus hold (the room a hold check has)."""
    L = libparse.parse(lib)
    tm = libparse.templates(L)
    d, setup, hold = [], [], []
    for cell in L.find("cell"):
        if cell.args[0] not in BLOCK_CELLS:
            continue
        for pin in cell.find("pin"):
            for t in pin.find("timing"):
                kind = t.attrs.get("timing_type")
                for g in t.groups:
                    tab = libparse.table(g, tm)
                    col = [r[0] for r in tab["values"]] if tab["index_2"] else tab["values"][0]
                    v = _interp(tab["index_1"], col, tr)
                    if kind == "rising_edge" and g.kind == "cell_rise":
                        d.append(v)
                    elif kind == "setup_rising":
                        setup.append(v)
                    elif kind == "hold_falling":
                        hold.append(v)
    return {"setup_need": max(d) + max(setup), "hold_room": min(d) - max(hold)}


def choose(libdir: pathlib.Path, tr: float) -> dict:
    """Slow: the largest setup need; fast: the least hold room; over every Liberty corner."""
    b = {n: bounds(libdir / f"acorn_pal_{n}.lib", tr) for n in corners.LIB_CORNERS}
    return {"SLOW": max(b, key=lambda n: b[n]["setup_need"]),
            "FAST": min(b, key=lambda n: b[n]["hold_room"]), "values": b}


def corner_files(cfg: str, cmk: str) -> dict:
    """ORFS corner -> our Liberty corner name, through config.mk and corners.mk."""
    out = {}
    for k in KEYS:
        m = re.search(rf"^export ADDITIONAL_{k}_LIBS\s*=\s*\$\(ACORN_LIB_(\w+)\)\s*$", cfg, re.M)
        var = m.group(1) if m else None
        f = re.search(rf"^ACORN_LIB_{var}\s*\?=\s*\$\(ACORN_ROOT\)/liberty/acorn_pal_(\S+)\.lib\s*$", cmk, re.M)
        out[k] = f.group(1) if var and f else None
    return out


def problems(i: dict) -> list[str]:
    """Every disagreement between the README table and the block's files (empty: none)."""
    rows = readme_table(i["readme"])
    p, sine = sdc_problems(rows, i["sdc"])
    return p + corner_problems(rows, i, sine) if sine else p


def sdc_problems(rows: dict, sdc: str) -> tuple[list[str], float | None]:
    """The SDC against the README rows; also the sine's 10-90 % time at the SDC's period."""
    p = []
    cmds = sdc_commands(sdc)
    by = {}
    for c in cmds:
        by.setdefault(c[0], []).append(opts(c))
    clocks = {o["-name"]: (float(o["-period"]), [float(x) for x in tkinter.Tcl().splitlist(o.get("-waveform", ""))], pos)
              for o, pos in by.get("create_clock", [])}
    if set(clocks) != {"PC", "PCB"}:
        return [f"SDC clocks {sorted(clocks)}, not PC and PCB"], None
    per = clocks["PC"][0]
    if clocks["PC"][1:] != ([0.0, per / 2], ["PC"]) or clocks["PCB"][1:] != ([per / 2, per], ["PCB"]) \
            or clocks["PCB"][0] != per:
        p.append(f"SDC clocks {clocks}: not PC rising at 0, PCB half a period later")
    if not as_stated(per, rows["PC clock period"]) or "half a period after PC" not in rows["PCB clock"]:
        p.append("clock period/phase not as the README states")
    sine = charbench.sine_transition(1e9 / per) * 1e9
    tr = [(float(pos[0]), o, pos[1:]) for o, pos in by.get("set_clock_transition", [])]
    if not tr or any(abs(v / sine - 1) > TR_TOL or set(tkinter.Tcl().splitlist(" ".join(c))) != {"PC", "PCB"}
                     for v, o, c in tr):
        p.append(f"clock transition {tr}: not the sine's 10-90 % time {sine:.6f} ns on PC and PCB")
    elif not as_stated(tr[0][0], rows["PC/PCB clock transition"], rounded=True):
        p.append("clock transition not as the README states")
    for cmd, row, clock in (("set_input_delay", "DIN/DINB input delay", "PCB"),
                            ("set_output_delay", "DOUT/DOUTB output delay", "PC")):
        got = [(float(pos[0]), o.get("-clock")) for o, pos in by.get(cmd, [])]
        if got != [(per / 4, clock)] or not as_stated(per / 4, rows[row]):
            p.append(f"{cmd} {got}: not a quarter period from {clock} as the README states")
    for cmd, row in (("set_input_transition", "DIN/DINB input transition"), ("set_load", "DOUT/DOUTB load")):
        got = [float(pos[0]) for o, pos in by.get(cmd, [])]
        if len(got) != 1 or not as_stated(got[0], rows[row]):
            p.append(f"{cmd} {got}: not as the README states ({rows[row]})")
    if rows["timing derates"] != "none" or "set_timing_derate" in by:
        p.append("timing derates: the README states none")
    for lim, row in (("transition", "max transition"), ("capacitance", "max capacitance"), ("fanout", "max fanout")):
        if not rows[row].startswith("none") or f"set_max_{lim}" in by:
            p.append(f"max {lim}: the README states none set in the SDC")
    return p, sine


def corner_problems(rows: dict, i: dict, sine: float) -> list[str]:
    """Corner/RC pairs against the README rows and the platform; slow/fast against the
    Liberty values; the Liberty files' own limits."""
    p = []
    files = corner_files(i["config"], i["corners"])
    rc = re.search(r"^export RCX_RULES\s*\??=\s*\$\(PLATFORM_DIR\)/(\S+)", i["platform"], re.M)
    for k in KEYS:
        row = rows[ROWS[k]]
        lib = re.search(r"acorn (\S+?);", row)
        kit = re.search(r"kit stdcell (\w+)", row)
        rcr = re.search(r"RC `([^`]+)`", row)
        if not (lib and files[k] == lib.group(1)):
            p.append(f"{k} corner: config/corners.mk give {files[k]}, the README {row!r}")
        if not (kit and re.search(rf"^export {k}_LIB_FILES \?= \$\(PLATFORM_DIR\)/lib/sg13g2_stdcell_{kit.group(1)}_",
                                  i["platform"], re.M)):
            p.append(f"{k} corner: the platform's {k}_LIB_FILES is not the README's kit stdcell file")
        if not (rc and rcr and rcr.group(1) == rc.group(1)):
            p.append(f"{k} corner: RC {rcr and rcr.group(1)}, the platform's rule file {rc and rc.group(1)}")
    if re.search(r"^export (RCX_RULES|SET_RC_TCL|\w+_LIB_FILES|CORNERS)\b", i["config"], re.M):
        p.append("config.mk overrides the platform's RC, kit Liberty or corners")
    if re.search(r"-corner\b", i["setrc"]) or "setRC.tcl" not in rows["RC, every corner"]:
        p.append("the platform's setRC.tcl is not one set for every corner as the README states")
    missing = [n for n in corners.LIB_CORNERS if not (i["libdir"] / f"acorn_pal_{n}.lib").is_file()]
    if missing:
        p.append(f"no Liberty for {', '.join(missing)} in {i['libdir']}: slow/fast cannot be checked")
    elif None not in files.values():
        ch = choose(i["libdir"], sine)
        for k in ("SLOW", "FAST"):
            if files[k] != ch[k]:
                p.append(f"{k} corner {files[k]}: the Liberty values make {ch[k]} {k.lower()} ({ch['values']})")
        for k in KEYS:
            p += lib_limits(i["libdir"] / f"acorn_pal_{files[k]}.lib")
    return p


def lib_limits(lib: pathlib.Path) -> list[str]:
    """The README's 'the Liberty files' own' limits: max_transition on A/AB and the own
    clock pin, max_capacitance on F/FB, in every cell."""
    p = []
    for cell in libparse.parse(lib).find("cell"):
        own = cell.one("ff").attrs.get("clocked_on", "").strip('"')
        for pin, attr in (("A", "max_transition"), ("AB", "max_transition"), (own, "max_transition"),
                          ("F", "max_capacitance"), ("FB", "max_capacitance")):
            g = cell.one("pin", pin)
            if g is None or attr not in g.attrs:
                p.append(f"{lib.name} {cell.args[0]} pin {pin}: no {attr}")
    return p


def test_block_is_as_the_readme_states():
    assert problems(inputs()) == []


def _sub(i, key, old, new, count=1):
    assert old in i[key], (key, old)
    return {**i, key: i[key].replace(old, new, count)}


def _damaged_lib(tmp_path, i, name, old, new):
    d = tmp_path / "liberty"
    d.mkdir()
    for f in i["libdir"].glob("acorn_pal_*.lib"):
        (d / f.name).write_text(f.read_text())
    f = d / f"acorn_pal_{name}.lib"
    assert old in f.read_text()
    f.write_text(f.read_text().replace(old, new))
    return {**i, "libdir": d}


DAMAGE = [
    ("sdc", "set period 100.0", "set period 100.1", "period"),
    ("sdc", "asin(0.8) / acos(-1)", f"asin(0.8) / acos(-1) * {1 + 2 * TR_TOL}", "clock transition"),
    ("sdc", "set_clock_transition", "#", "clock transition"),
    ("sdc", "[get_clocks {PC PCB}]", "[get_clocks PC]", "clock transition"),
    ("sdc", "[expr {$period / 4}] -clock PCB", "[expr {$period / 4 + 0.001}] -clock PCB", "set_input_delay"),
    ("sdc", "-clock PC  [get_ports {DOUT", "-clock PCB [get_ports {DOUT", "set_output_delay"),
    ("sdc", "set_load 0.005", "set_load 0.0051", "set_load"),
    ("sdc", "set_load", "set_timing_derate -late 1.001\nset_load", "derates"),
    ("sdc", "set_load", "set_max_transition 300 [current_design]\nset_load", "max transition"),
    ("sdc", "set_load", "set_max_capacitance 0.07 [current_design]\nset_load", "max capacitance"),
    ("config", "ADDITIONAL_FAST_LIBS = $(ACORN_LIB_FAST)", "ADDITIONAL_FAST_LIBS = $(ACORN_LIB_TYP)", "FAST corner"),
    ("config", "export ADDITIONAL_LEFS", "export RCX_RULES = /tmp/x.rules\nexport ADDITIONAL_LEFS", "overrides"),
    ("setrc", "set_layer_rc -layer Metal2 ", "set_layer_rc -corner slow -layer Metal2 ", "setRC"),
    ("readme", "| PC clock period | 100.0 ns", "| PC clock period | 100.1 ns", "period"),
    ("readme", "| PC/PCB clock transition | 29.517", "| PC/PCB clock transition | 29.518", "clock transition"),
    ("readme", "| timing derates | none", "| timing derates | late 1.05", "derates"),
    ("readme", "| max fanout | none", "| max fanout | 4", "max fanout"),
    ("readme", "| slow corner | kit stdcell slow + acorn ss_1p20V_m40C",
     "| slow corner | kit stdcell slow + acorn ss_1p20V_125C", "SLOW corner"),
    ("readme", "RC `rcx_patterns.rules` |\n| RC, every", "RC `IHP_rcx_slow.rules` |\n| RC, every", "FAST corner: RC"),
]


@pytest.mark.parametrize("key,old,new,want", DAMAGE, ids=[f"{d[0]}:{d[3]}:{i}" for i, d in enumerate(DAMAGE)])
def test_damaged_copy_fails(key, old, new, want):
    probs = problems(_sub(inputs(), key, old, new))
    assert any(want in x for x in probs), probs


def test_clock_transition_just_inside_passes():
    i = _sub(inputs(), "sdc", "asin(0.8) / acos(-1)", f"asin(0.8) / acos(-1) * {1 + TR_TOL / 2}")
    assert problems(i) == []


def _move(i, key, other):
    """The key's corner moved to another Liberty corner in corners.mk and the README alike."""
    have = corner_files(i["config"], i["corners"])[key]
    cmk = re.sub(rf"^(ACORN_LIB_{key}\s*\?=.*acorn_pal_){re.escape(have)}\.lib", rf"\g<1>{other}.lib",
                 i["corners"], flags=re.M)
    rd = re.sub(rf"^(\| {ROWS[key]} \|.*acorn ){re.escape(have)};", rf"\g<1>{other};", i["readme"], flags=re.M)
    assert cmk != i["corners"] and rd != i["readme"]
    return {**i, "corners": cmk, "readme": rd}


@pytest.mark.parametrize("key", ["SLOW", "FAST"])
def test_other_corner_file_fails(key):
    """The slow/fast file moved to any other Liberty corner, README row along, fails: the
    Liberty values pick the file, not its name."""
    i = inputs()
    have = corner_files(i["config"], i["corners"])[key]
    for other in set(corners.LIB_CORNERS) - {have}:
        assert any(f"{key} corner" in x for x in problems(_move(i, key, other))), other


def test_liberty_without_its_own_limit_fails(tmp_path):
    i = inputs()
    name = corner_files(i["config"], i["corners"])["FAST"]
    j = _damaged_lib(tmp_path, i, name, "max_capacitance :", "max_capacitancx :")
    assert any("no max_capacitance" in x for x in problems(j))
