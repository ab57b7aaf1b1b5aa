"""The figures we aim for, each with its bound and how to measure it from a build.

OPEN is the list of figures not yet met: CI prints it (reports/not_yet_met.txt) and each
open figure's test is a strict expected failure, so meeting a figure fails CI until its id
is taken out of OPEN here. No release is cut while OPEN holds an id.
"""
import json
import pathlib
from dataclasses import dataclass
from typing import Callable, Optional


@dataclass(frozen=True)
class Goal:
    id: str
    figure: str
    bound: str
    measure: Callable[[pathlib.Path], Optional[float]]   # build dir -> value (None: unknown)
    met: Callable[[float], bool]
    unit: str


def _json(build, rel):
    p = pathlib.Path(build) / rel
    if not p.is_file():
        raise FileNotFoundError(f"{p}: missing (run make lib)")
    return json.loads(p.read_text())


def _fmax(corner):
    def f(build):
        return _json(build, "sim/sweep.json")["corners"][corner]["max_pass_mhz"] or 0.0
    return f


def _half_margin(build):
    return _json(build, "sim/chain_ss.json")["worst_margin_half_v"] * 1e3


def _cold(build):
    return 1.0 if _json(build, "sim/cold_ss.json")["pass"] else 0.0


GOALS = [
    Goal("fmax_ss", "highest PC frequency passing the 8-stage extracted chain, ss 27 C",
         ">= 100 MHz", _fmax("ss"), lambda v: v >= 100, "MHz"),
    Goal("fmax_tt", "highest PC frequency passing the 8-stage extracted chain, tt 27 C",
         ">= 100 MHz", _fmax("tt"), lambda v: v >= 100, "MHz"),
    Goal("cold_ss", "extracted chain passes at ss -40 C, 10 MHz", "pass (1)", _cold,
         lambda v: v >= 1, "pass"),
    Goal("margin_ss", "worst winner-minus-loser at half PC, extracted chain, ss 10 MHz",
         ">= 100 mV", _half_margin, lambda v: v >= 100, "mV"),
]

OPEN = ["fmax_ss", "fmax_tt", "cold_ss", "margin_ss"]

BY_ID = {g.id: g for g in GOALS}
assert set(OPEN) <= set(BY_ID), "OPEN names an unknown goal"


def test_params():
    """pytest parameters, one a goal: a goal in OPEN carries a strict expected failure, so
    the test fails once the figure is met, until the id leaves OPEN."""
    import pytest
    return [pytest.param(g.id, id=g.id, marks=[pytest.mark.xfail(
                strict=True, reason=f"not yet met: {g.figure} {g.bound}")] if g.id in OPEN else [])
            for g in GOALS]


def table(build) -> str:
    rows = [("figure", "bound", "measured")]
    for gid in OPEN:
        g = BY_ID[gid]
        try:
            v = g.measure(build)
            got = f"{v:g} {g.unit}"
        except (FileNotFoundError, KeyError, TypeError) as e:
            got = f"unknown ({e})"
        rows.append((f"{g.id}: {g.figure}", g.bound, got))
    w = [max(len(r[i]) for r in rows) for i in range(3)]
    lines = ["Figures not yet met (signoff/goals.py OPEN; no release while a row is here)", ""]
    for i, r in enumerate(rows):
        lines.append("  ".join(c.ljust(w[j]) for j, c in enumerate(r)).rstrip())
        if i == 0:
            lines.append("  ".join("-" * w[j] for j in range(3)))
    if len(rows) == 1:
        lines.append("(none)")
    return "\n".join(lines) + "\n"
