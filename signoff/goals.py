"""The figures we aim for, each with its bound and how to measure it from a build.

OPEN is the list of figures not yet met: CI prints it (reports/not_yet_met.txt) and each
open figure's test is a strict expected failure, so meeting a figure fails CI until its id
is taken out of OPEN here. No release is cut while OPEN holds an id.
"""
import json
import pathlib
from dataclasses import dataclass
from typing import Callable, Optional

from acorn import designs, library
from signoff.sim import gridtable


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


def _grid(build):
    return _json(build, "sim/grid.json")


TT10 = gridtable.Point("main", "gate", "tt", 27.0, 10.0, "11101000").id   # a grid point


def _energy_tt10(build):
    pts = [p for p in _grid(build)["points"] if p["id"] == TT10]
    if not pts:
        raise KeyError(f"{pathlib.Path(build) / 'sim/grid.json'}: no point {TT10}")
    return pts[0]["energy_fj"]


def _energy_worst(build):
    return _grid(build)["energy_worst_fj"]


def _fmax(build):
    return _grid(build)["fmax_mhz"] or 0.0


def chain_stage() -> str:
    """The phase form a stage of the grid's chain (pal_chain8) is made of."""
    return designs.chain(8).stages[0].cell


def _area(build):
    form = chain_stage()
    w, h = library.form(form)[0].lef_size(form)
    return round(w * h, 4)


# The grid (make grid, signoff/sim/grid_points.txt) gates pass and margin (>= 100 mV from
# half rise to peak) at every corner and temperature from 0.3 to 100 MHz and under local
# mismatch; these rows are what it measures beyond its gates.
GOALS = [
    Goal("energy_tt10", "energy per stage per cycle, tt 27 C 10 MHz (grid)", "<= 1.1 fJ",
         _energy_tt10, lambda v: v <= 1.1, "fJ"),
    Goal("energy_worst", "worst energy per stage per cycle, grid gates", "<= 5 fJ",
         _energy_worst, lambda v: v <= 5.0, "fJ"),
    Goal("fmax_grid", "highest PC frequency passing the whole grid", ">= 200 MHz", _fmax,
         lambda v: v >= 200, "MHz"),
    Goal("area", f"area of a {library.form(chain_stage())[0].name} stage (LEF SIZE)", "<= 24.5 um2", _area,
         lambda v: v <= 24.5, "um2"),
]

OPEN = ["energy_tt10", "energy_worst", "area"]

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
        except (FileNotFoundError, KeyError, TypeError, library.CellError) as e:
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
