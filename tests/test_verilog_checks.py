"""The Verilog models' setup/hold checks, limits from the committed Liberty via OpenSTA's SDF.

signoff.verilog.run --tdrv moves DIN, stage 0's input: setup slack T/2 - TDRV - SETUP,
hold slack TDRV - HOLD. Every corner: the nominal chain flags nothing; a clear miss and a
miss just past each limit are flagged (exit 1, one line per violation); just inside is not.
The limits are read from each run's SDF (run.json), never typed here.
"""
import json
import pathlib
import re
import subprocess
import sys

import pytest

from acorn import designs, library

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt_1p20V_27C", "ss_1p20V_m40C", "ss_1p20V_125C", "ff_1p20V_m40C", "ff_1p20V_125C"]
FREQ = 10e6
PERIOD = 1e9 / FREQ            # ns
STAGES = 4
JUST = 0.002                   # ns past / short of a limit: 2 Icarus time steps (1 ps)
CHAIN = designs.chain(STAGES)  # the design signoff.verilog.run --stages STAGES simulates


def lib(corner):
    path = ROOT / "liberty" / f"acorn_pal_{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path}: Liberty of corner {corner} not committed")
    return path


def run(corner, folder, tdrv=None):
    cmd = [sys.executable, "-m", "signoff.verilog.run", "--stages", str(STAGES), "--freq",
           str(FREQ), "--lib", str(lib(corner)), "--out", str(folder / "bits.json")]
    if tdrv is not None:
        cmd.append(f"--tdrv={tdrv!r}")
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    summary = json.loads((folder / "run.json").read_text()) if (folder / "run.json").exists() else {}
    return p, summary


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    cache = {}

    def get(corner):
        if corner not in cache:
            folder = tmp_path_factory.mktemp(f"nominal_{corner}")
            cache[corner] = (folder,) + run(corner, folder)
        return cache[corner]
    return get


def group(text, header):
    """Body of the Liberty group that starts with header (brace matched)."""
    i = text.index(header)
    i = text.index("{", i) + 1
    depth, j = 1, i
    while depth:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        j += 1
    return text[i:j - 1]


def constraint(text, cell, pin, timing_type, slew):
    """The Liberty's rise_constraint of one arc, linearly interpolated at slew."""
    body = group(group(text, f"cell ({cell})"), f"pin ({pin})")
    for m in re.finditer(r"timing \(\) \{", body):
        t = group(body[m.start():], "timing ()")
        if f"timing_type : {timing_type};" in t:
            rc = group(t, "rise_constraint")
            xs = [float(v) for v in re.search(r'index_1 \("([^"]*)"\)', rc).group(1).split(",")]
            ys = [float(v) for v in re.search(r'values \("([^"]*)"\)', rc).group(1).split(",")]
            k = max(i for i in range(len(xs) - 1) if xs[i] <= slew or i == 0)
            return ys[k] + (ys[k + 1] - ys[k]) * (slew - xs[k]) / (xs[k + 1] - xs[k])
    raise AssertionError(f"{cell}/{pin}: no {timing_type} arc")


def limits_s0(summary):
    lim = summary["limits"]["s0"]
    return (min(lim["SETUP_A"], lim["SETUP_AB"]), max(lim["SETUP_A"], lim["SETUP_AB"]),
            min(lim["HOLD_A"], lim["HOLD_AB"]), max(lim["HOLD_A"], lim["HOLD_AB"]))


def test_icarus_has_no_timing_checks_of_its_own(tmp_path):
    """Why the models check procedurally: Icarus ignores $setup/$hold and SDF TIMINGCHECK."""
    (tmp_path / "m.v").write_text(
        "`timescale 1ns/1ps\nmodule m(input A, input C);\n  reg n;\n"
        "  specify $setup(posedge A, posedge C, 10, n); endspecify\nendmodule\n"
        "module t; reg A = 0, C = 0; m u (.A(A), .C(C));\n"
        "  initial begin $sdf_annotate(\"t.sdf\", u); #1 A = 1; #1 C = 1; #1 $finish; end\n"
        "  always @(u.n) $display(\"NOTIFIER\");\nendmodule\n")
    (tmp_path / "t.sdf").write_text(
        '(DELAYFILE (SDFVERSION "3.0") (TIMESCALE 1ns) (CELL (CELLTYPE "m") (INSTANCE)\n'
        "  (TIMINGCHECK (SETUP (posedge A) (posedge C) (10:10:10)))))\n")
    c = subprocess.run(["iverilog", "-gspecify", "-o", "t.vvp", "m.v"], cwd=tmp_path,
                       capture_output=True, text=True)
    assert c.returncode == 0 and "Timing checks are not supported" in c.stderr
    r = subprocess.run(["vvp", "-n", "t.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "TIMINGCHECK not supported" in r.stdout + r.stderr
    assert "NOTIFIER" not in r.stdout


def module(text, name):
    """Verilog module `name`, from its `module` line to its `endmodule`."""
    i = text.index(f"module {name} ")
    return text[i:text.index("endmodule", i) + 9]


@pytest.mark.parametrize("cell", library.all_cells(), ids=lambda c: c.name)
def test_the_two_models_differ_only_in_their_clock(cell):
    """Every registered cell's model file: each phase form's module is the first form's with
    its own name and its own clock (cell.json phases), in `wire clk` and the specify paths."""
    text = cell.verilog.read_text()
    first = cell.forms[0]
    mods = {f: module(text, f) for f in cell.forms}
    for f, m in mods.items():
        clk = cell.clock(f)
        assert f"wire clk = {clk};" in m and "posedge clk" in m and f"(posedge {clk} =>" in m, f
    assert len(set(cell.clock(f) for f in cell.forms)) == len(cell.forms) > 1
    for f in cell.forms[1:]:
        clk, clk0 = cell.clock(f), cell.clock(first)
        as_first = (mods[f].replace(f, first).replace(f"wire clk = {clk};", f"wire clk = {clk0};")
                    .replace(f"edge {clk} =>", f"edge {clk0} =>"))
        assert as_first == mods[first], f


@pytest.mark.parametrize("corner", CORNERS)
def test_nominal_chain_flags_nothing(corner, nominal):
    folder, p, s = nominal(corner)
    assert p.returncode == 0, p.stderr
    assert s["pass"] and s["violations"] == [] and s["annotated"] is True
    assert "no violation" in p.stdout and "PAL-CHECK" not in (folder / "sim.log").read_text()
    # the negative cell_fall arcs were clamped to 0 for Icarus, said so, and checked at 0
    assert s["clamped"] and all(c["sdf"] < 0 and c["used"] == 0.0 for c in s["clamped"])
    assert not re.search(r"\(-\d", (folder / f"{CHAIN.name}.sdf").read_text())
    falls = [r for r in s["delay_check"] if r["edge"] == "fall"]
    assert falls and all(r["ok"] and r["sim"] == 0.0 and "clamped" in r["note"] for r in falls)


@pytest.mark.parametrize("corner", CORNERS)
def test_limits_are_the_liberty_arcs_at_the_clock_slew(corner, nominal):
    folder, p, s = nominal(corner)
    text = lib(corner).read_text()
    vh = (folder / "sdf_checks.vh").read_text()
    for i, stage in enumerate(CHAIN.stages):
        cell = stage.cell
        assert f"defparam dut.s{i}.CHECKS = 1;" in vh
        for name, v in s["limits"][f"s{i}"].items():
            kind, pin = name.split("_")
            tt = {"SETUP": "setup_rising", "HOLD": "hold_falling"}[kind]
            assert v == pytest.approx(constraint(text, cell, pin, tt, s["clock_slew_ns"]), abs=1e-4)
            assert f"defparam dut.s{i}.{name} = {v!r};" in vh


def _cases(summary):
    """(name, tdrv, flagged check or None) at stage 0's limits from the SDF."""
    su_lo, su_hi, ho_lo, ho_hi = limits_s0(summary)
    su_edge, ho_edge = PERIOD / 2 - su_hi, ho_lo   # TDRV at which the first rail misses
    assert -PERIOD / 2 < ho_lo - JUST and ho_hi + JUST < PERIOD / 2 - su_hi - JUST
    return [("setup clear miss", (PERIOD / 2 + PERIOD / 2 - su_lo) / 2, "SETUP"),
            ("setup just outside", PERIOD / 2 - su_lo + JUST, "SETUP"),
            ("setup just inside", su_edge - JUST, None),
            ("hold clear miss", (-PERIOD / 2 + ho_lo) / 2, "HOLD"),
            ("hold just outside", ho_lo - JUST, "HOLD"),
            ("hold just inside", ho_hi + JUST, None)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", range(6), ids=["setup-clear", "setup-out", "setup-in",
                                                "hold-clear", "hold-out", "hold-in"])
def test_planted_violations_are_flagged(corner, case, nominal, tmp_path):
    name, tdrv, check = _cases(nominal(corner)[2])[case]
    p, s = run(corner, tmp_path, tdrv)
    if check is None:
        assert p.returncode == 0 and s["violations"] == [], f"{name}: {p.stderr}"
        return
    assert p.returncode == 1, f"{name}: exit {p.returncode}: {p.stderr}"
    assert "setup/hold violations" in p.stderr
    for pin in ("A", "AB"):
        assert f"s0 {check} {pin}:" in p.stderr, f"{name}: {p.stderr}"
    v = s["violations"]
    assert v and all(x["instance"] == "s0" and x["check"] == check for x in v), name
    assert all(x["actual"] < x["required"] for x in v)
    lines = [l for l in (tmp_path / "sim.log").read_text().splitlines() if "PAL-CHECK" in l]
    assert len(lines) == len(v) and all(re.fullmatch(
        rf"PAL-CHECK VIOLATION tb\.dut\.s0 {check} (A|AB): required -?[\d.]+ ns, "
        r"actual -?[\d.]+ ns \(at [\d.]+ ns\)", l) for l in lines)
    assert not (tmp_path / "bits.json").exists()


def test_a_liberty_without_setup_hold_arcs_is_refused(tmp_path):
    text = lib(CORNERS[0]).read_text()
    out = []
    i = 0
    for m in re.finditer(r"timing \(\) \{", text):
        body = group(text[m.start():], "timing ()")
        if "setup_rising" in body or "hold_falling" in body:
            out.append(text[i:m.start()])
            i = m.start() + text[m.start():].index("{") + len(body) + 2
    bare = tmp_path / "bare.lib"
    bare.write_text("".join(out) + text[i:])
    assert "timing_type : setup_rising" not in bare.read_text() and "cell_fall" in bare.read_text()
    p = subprocess.run([sys.executable, "-m", "signoff.verilog.run", "--stages", "2", "--lib",
                        str(bare), "--out", str(tmp_path / "r" / "bits.json")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "no SETUP for pin A" in p.stderr


def test_a_positive_hold_is_checked_at_the_rise(tmp_path, nominal):
    """A copy of the tt Liberty with hold_falling planted at +T/10: every stage's next input
    rises after its clock's fall by less (stage 0: TDRV; the others: the stage before's
    rise delay), so every stage flags HOLD, and actual = that delay from the SDF."""
    text = lib(CORNERS[0]).read_text()
    arcs = text.count("timing_type : hold_falling;")
    planted = PERIOD / 10
    text, n = re.subn(r'(timing_type : hold_falling;\s*rise_constraint \(\w+\) \{\s*index_1 \("[^"]*"\);'
                      r'\s*values \()"[^"]*"', lambda m: m.group(1) + '"' + ", ".join(
                          [f"{planted:.5f}"] * 3) + '"', text)
    assert n == arcs > 0
    pos = tmp_path / "pos.lib"
    pos.write_text(text)
    out = tmp_path / "r"
    p = subprocess.run([sys.executable, "-m", "signoff.verilog.run", "--stages", str(STAGES),
                        "--freq", str(FREQ), "--lib", str(pos), "--out", str(out / "bits.json")],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "setup/hold violations" in p.stderr
    v = json.loads((out / "run.json").read_text())["violations"]
    assert {x["instance"] for x in v} == {f"s{i}" for i in range(STAGES)}
    assert all(x["check"] == "HOLD" and x["required"] == pytest.approx(planted) for x in v)
    s = nominal(CORNERS[0])[2]
    rise = {r["stage"]: r["used"] for r in s["delay_check"] if r["edge"] == "rise"}
    for x in v:
        i = int(x["instance"][1:])
        want = [s["tdrv_ns"]] if i == 0 else rise[i - 1]
        assert any(abs(x["actual"] - w) <= 0.0015 for w in want), x
