"""The block's SDC, derates, limits and corner/RC pairs are what the README states."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "pal_chain8"


def readme_table():
    text = (ROOT / "README.md").read_text()
    sec = text.split("### The block (`flow/pal_chain8`)", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in sec.splitlines():
        m = re.match(r"\|\s*([^|]+?)\s*\|\s*([^|]+?)\s*\|$", line)
        if m and not set(m.group(1)) <= set("-"):
            rows[m.group(1)] = m.group(2)
    return rows


def sdc():
    text = (FLOW / "constraint.sdc").read_text()
    period = float(re.search(r"^set period ([\d.]+)", text, re.M).group(1))
    return text, period


def first_ns(cell):
    return float(re.match(r"([\d.]+) (?:ns|pF)", cell).group(1))


def test_clock_period_and_phases():
    text, period = sdc()
    rows = readme_table()
    assert first_ns(rows["PC clock period"]) == period
    assert re.search(r"create_clock -name PC\s+-period \$period -waveform \[list 0 ", text)
    assert re.search(r"create_clock -name PCB -period \$period -waveform \[list \[expr \{\$period / 2\}\]", text)


@pytest.mark.parametrize("row,cmd,clock", [("DIN/DINB input delay", "set_input_delay", "PCB"),
                                           ("DOUT/DOUTB output delay", "set_output_delay", "PC")])
def test_io_delays_are_a_quarter_period(row, cmd, clock):
    text, period = sdc()
    assert re.search(rf"{cmd}\s+\[expr \{{\$period / 4\}}\] -clock {clock} ", text)
    assert first_ns(readme_table()[row]) == period / 4


def test_transition_and_load():
    text, _ = sdc()
    rows = readme_table()
    tr = float(re.search(r"set_input_transition ([\d.]+)", text).group(1))
    load = float(re.search(r"set_load ([\d.]+)", text).group(1))
    assert first_ns(rows["DIN/DINB input transition"]) == tr
    assert first_ns(rows["DOUT/DOUTB load"]) == load


def test_no_derates_and_no_limits():
    text, _ = sdc()
    rows = readme_table()
    assert rows["timing derates"] == "none" and not re.search(r"set_timing_derate", text)
    assert rows["max transition, capacitance, fanout"].startswith("none")
    assert not re.search(r"set_max_(transition|capacitance|fanout)", text)


def test_corner_liberty_and_rc_pairs():
    cfg = (FLOW / "config.mk").read_text()
    rows = readme_table()
    want = {"TYP": ("typical corner", "ACORN_LIB_TT", "acorn tt"),
            "SLOW": ("slow corner", "ACORN_LIB_SS", "acorn ss"),
            "FAST": ("fast corner", "ACORN_LIB_TT", "acorn tt")}
    for key, (row, var, words) in want.items():
        m = re.search(rf"^export ADDITIONAL_{key}_LIBS\s*=\s*\$\((\w+)\)", cfg, re.M)
        assert m and m.group(1) == var, f"config.mk: ADDITIONAL_{key}_LIBS"
        assert words in rows[row], rows[row]
    # no RC override: the platform's rule file for every corner, as the README says
    assert "RCX_RULES" not in cfg and "rcx_patterns.rules" in rows["RC, every corner"]
