"""The sign-off build: every step's result, read back from build/ (make lib made it)."""
import json
import pathlib
import re

import pytest

from acorn import designs, library
from signoff import goals
from signoff.sim import corners

LIBCORNERS = list(corners.LIB_CORNERS)
ROOT = pathlib.Path(__file__).resolve().parents[1]

CELLS = library.forms()                      # every phase form of every registered cell
BLOCKS = ["pal_chain8", "pal_muxchain"]      # the Makefile's BLOCKS
DESIGNS = ["pal_muxchain"]                   # the Makefile's DESIGNS (beside pal_chain8)
LAYOUTS = CELLS + ["pal_chain2", "pal_chain8", "abut_array"]


@pytest.mark.parametrize("name", LAYOUTS)
def test_drc_clean(build, name):
    text = (build / "drc" / name / "summary.txt").read_text()
    assert re.search(r"^total 0$", text, re.M), text


@pytest.mark.parametrize("name", CELLS + ["pal_chain2"])
def test_lvs_match(build, name):
    assert (build / "lvs" / name / "summary.txt").read_text().splitlines()[0] == "match"


@pytest.mark.parametrize("name", CELLS)
def test_extra_and_lef_checks_clean(build, name):
    assert (build / "extra" / f"{name}.txt").read_text().strip().endswith(": clean")
    assert (build / "lefcheck" / f"{name}.txt").read_text().strip().endswith(": clean")


@pytest.mark.parametrize("name", CELLS)
def test_extraction_matches_hand_cdl(build, name):
    assert (build / "netgen" / name / "summary.txt").read_text().splitlines()[0] == "match"


def test_no_cell_equals_a_kit_cell(build):
    text = (build / "xor" / "kit_xor.txt").read_text()
    assert text.count("differs from every kit cell") == len(CELLS), text


@pytest.mark.parametrize("corner", LIBCORNERS)
def test_extracted_chain_carries_the_pattern(build, corner):
    r = json.loads((build / "sim" / f"chain_{corner}.json").read_text())
    assert r["pass"] and r["stages"] >= 4 and r["freq_hz"] == 10e6
    assert r["pattern"] == "11101000"
    assert all(len(b) >= 16 for b in r["bits"].values())


@pytest.mark.parametrize("design", DESIGNS)
def test_design_layout_signs_off(build, design):
    assert re.search(r"^total 0$", (build / "drc" / design / "summary.txt").read_text(), re.M)
    assert (build / "lvs" / design / "summary.txt").read_text().splitlines()[0] == "match"


@pytest.mark.parametrize("design", DESIGNS)
@pytest.mark.parametrize("corner", LIBCORNERS)
def test_design_carries_its_pattern_and_agrees_with_icarus(build, design, corner):
    r = json.loads((build / "sim" / f"{design}_{corner}.json").read_text())
    assert r["pass"] and r["freq_hz"] == 10e6, r.get("errors")
    text = (build / "sim" / f"compare_{design}_{corner}.txt").read_text().strip()
    assert "agree" in text.splitlines()[-1] and "DISAGREE" not in text, text


@pytest.mark.parametrize("design", DESIGNS)
def test_design_grid_passes(build, design):
    g = json.loads((build / "sim" / f"grid_{design}.json").read_text())
    gated = [p for p in g["points"] if p.get("kind") in ("gate", "mismatch")]
    assert gated and all(p["pass"] for p in gated), [p["id"] for p in gated if not p["pass"]]


@pytest.mark.parametrize("corner", LIBCORNERS)
def test_chain_agrees_with_icarus(build, corner):
    assert (build / "sim" / f"compare_{corner}.txt").read_text().strip().endswith("agree (8 stages)")


@pytest.mark.parametrize("corner", LIBCORNERS)
def test_liberty_regenerates_and_resimulates(build, corner):
    assert "PASS" in (build / "liberty" / f"compare_{corner}.txt").read_text()
    r = json.loads((build / "liberty" / f"libcheck_{corner}.json").read_text())
    assert r["pass"] and not r["problems"] and r["corner"] == corner
    kinds = " ".join(c["check"] for c in r["checks"])
    for word in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "setup_rising",
                 "hold_falling", "energy", "leakage_power", "capacitance", "max_capacitance",
                 "min_period"):
        assert word in kinds, f"{corner}: no {word} check"


def test_opensta_reads_the_liberty(build):
    assert (build / "sta.txt").read_text().rstrip().endswith("\nPASS")


def test_the_makefile_lists_these_blocks_and_designs():
    text = (ROOT / "Makefile").read_text()
    assert re.search(r"^BLOCKS := (.*)$", text, re.M).group(1).split() == BLOCKS
    assert re.search(r"^DESIGNS := (.*)$", text, re.M).group(1).split() == DESIGNS


@pytest.mark.parametrize("name", BLOCKS)
def test_block_routes_and_signs_off(build, name):
    text = (build / "flow" / name / f"{name}.txt").read_text()
    assert "DRC (kit deck, --no_density, flat): 0 violations" in text
    assert "LVS (kit deck, deep, CDL from write_cdl -include_fillers): match" in text
    uses = {}
    for s in designs.get(name).stages:
        uses[s.cell] = uses.get(s.cell, 0) + 1
    for cell, n in uses.items():
        assert re.search(rf"^\s+{cell}\s+{n}$", text, re.M), f"block lacks {n} x {cell}"


@pytest.mark.parametrize("gid", goals.test_params())
def test_goal(build, gid):
    """Each figure meets its bound; the not-yet-met list (goals.OPEN) marks its own rows."""
    g = goals.BY_ID[gid]
    assert g.met(g.measure(build)), f"{g.figure}: bound {g.bound}, measured {g.measure(build)} {g.unit}"


@pytest.mark.parametrize("check", ["step_cold", "step_hot", "warm_cold", "warm_hot"])
def test_grid_run_length_is_enough(build, check):
    """Halving the grid's step, or sampling a pattern later, moves nothing that matters."""
    r = json.loads((build / "sim" / f"gridcheck_{check}.json").read_text())
    assert r["pass"] and r["bits_equal"] and r["energy_rel_change"] < 0.01, r
