"""signoff.sim.compare_rtl on every shape it accepts (its docstring defines the per-net
one): the chain JSON of signoff.sim.chain, a design's per-net JSON and the former
per-stage RTL JSON, against the per-net bits.json of signoff.verilog.run. The analog side
is made here from the design's expected-bit model (acorn/designs.py), laid out as each
shape lays it out, so the shapes' time bases are checked against one another; a flipped
bit, another design and too few common samples (just under --min-common; at it passes)
must fail."""
import json
import pathlib

import pytest

from acorn import designs, library
from signoff.sim import compare_rtl
from signoff.verilog import run as vrun

ROOT = pathlib.Path(__file__).resolve().parents[1]
DROP = 4


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    """Per-net bits.json of pal_chain8 and pal_muxchain (models' default delays)."""
    mp = pytest.MonkeyPatch()
    if "pal_mux2" not in library.REGISTRY:
        mp.setattr(library, "REGISTRY", library.REGISTRY + ["pal_mux2"])
    out = {}
    for name in ("pal_chain8", "pal_muxchain"):
        f = tmp_path_factory.mktemp(name) / "bits.json"
        vrun.run(freq=10e6, out=str(f), drop=DROP, samples=32, use_sdf=False, design=name)
        out[name] = json.loads(f.read_text())
    mp.undo()
    library.cell.cache_clear()
    return out


def chain_json(n=8, k0=6, length=17):
    """The shape signoff.sim.chain writes: stage i, pattern index k at k T + (i + 1) T / 2."""
    pat = designs.PATTERN
    bits = {str(i): "".join(pat[(k0 + j) % len(pat)] for j in range(length)) for i in range(n)}
    return {"bits": bits, "first_k": {str(i): k0 for i in range(n)}, "stages": n}


def per_net(design, first=7, length=20):
    d = designs.get(design)
    nets = {}
    for s, t, _c in d.outputs():
        h0 = 2 * first + (1 if s.phase == 0 else 0)
        nets[t] = {"bits": "".join(str(d.value(t, h0 + 2 * j)) for j in range(length)),
                   "first_h": h0, "inst": s.inst}
    return {"design": design, "nets": nets}


def test_chain_json_against_the_rtl(rtl):
    problems, design, n = compare_rtl.compare(chain_json(), rtl["pal_chain8"], DROP, 16)
    assert problems == [] and design == "pal_chain8" and n == "8 stages"


def test_a_flipped_bit_in_the_chain_json_is_named(rtl):
    a = chain_json()
    s = a["bits"]["3"]
    a["bits"]["3"] = s[:5] + ("0" if s[5] == "1" else "1") + s[6:]
    problems, _, _ = compare_rtl.compare(a, rtl["pal_chain8"], DROP, 16)
    assert len(problems) == 1 and problems[0].startswith("stage 3: analog and RTL differ")


@pytest.mark.parametrize("design", ["pal_chain8", "pal_muxchain"])
def test_per_net_shape_against_the_rtl(rtl, design):
    problems, name, n = compare_rtl.compare(per_net(design), rtl[design], None, 16)
    assert problems == [] and name == design and n == "8 stages"


def test_a_flipped_mux_bit_is_named(rtl):
    a = per_net("pal_muxchain")
    s = a["nets"]["F3"]["bits"]
    a["nets"]["F3"]["bits"] = s[:2] + ("0" if s[2] == "1" else "1") + s[3:]
    problems, _, _ = compare_rtl.compare(a, rtl["pal_muxchain"], None, 16)
    assert len(problems) == 1 and problems[0].startswith("F3 (m3): analog and RTL differ")


def test_a_sample_one_period_off_differs(rtl):
    a = per_net("pal_muxchain")
    for r in a["nets"].values():
        r["first_h"] += 2
    problems, _, _ = compare_rtl.compare(a, rtl["pal_muxchain"], None, 16)
    assert problems and all("differ" in p for p in problems)


def test_another_design_is_refused(rtl):
    problems, _, _ = compare_rtl.compare(per_net("pal_muxchain"), rtl["pal_chain8"], None, 16)
    assert any("designs differ" in p for p in problems)


@pytest.mark.parametrize("need,ok", [(20, True), (21, False)])
def test_min_common_at_and_just_past(rtl, need, ok):
    problems, _, _ = compare_rtl.compare(per_net("pal_muxchain", length=20), rtl["pal_muxchain"], None, need)
    assert (problems == []) is ok
    if not ok:
        assert all("only 20 common samples (need 21)" in p for p in problems)


def test_the_former_per_stage_rtl_json(rtl):
    old = {str(i): rtl["pal_chain8"]["nets"][f"F{i}"]["bits"] for i in range(8)}
    assert compare_rtl.compare(chain_json(), old, DROP, 16)[0] == []
    assert compare_rtl.compare(chain_json(), old, DROP + 1, 16)[0] != []
    with pytest.raises(compare_rtl.ShapeError, match="needs --drop"):
        compare_rtl.compare(chain_json(), old, None, 16)


def test_cli_exit_codes(rtl, tmp_path, capsys):
    a, r = tmp_path / "a.json", tmp_path / "r.json"
    a.write_text(json.dumps(chain_json()))
    r.write_text(json.dumps(rtl["pal_chain8"]))
    assert compare_rtl.main([str(a), str(r), "--drop", str(DROP)]) == 0
    assert capsys.readouterr().out.strip().endswith("compare_rtl: agree (8 stages)")
    assert compare_rtl.main([str(a), str(r), "--drop", str(DROP + 1)]) == 2     # not what it dropped
    assert "dropped 4 samples, --drop says 5" in capsys.readouterr().out
    r.write_text(json.dumps({"nets": {}}))
    assert compare_rtl.main([str(a), str(r)]) == 2
    assert "without 'design'" in capsys.readouterr().out


def test_nets_are_read_before_the_per_stage_keys(rtl):
    """signoff.sim.chain writes both; the per-net part is the one compared (here the
    per-stage part is made wrong on purpose, and a null first_h has no samples)."""
    a = per_net("pal_chain8")
    for r in a["nets"].values():
        r.update(expected=r["bits"], phase="p?", complement="?", **{"pass": True})
    a.update(chain_json())
    a["bits"] = {k: "0" * len(v) for k, v in a["bits"].items()}
    assert compare_rtl.compare(a, rtl["pal_chain8"], DROP, 16)[0] == []
    a["nets"]["F2"].update(first_h=None, bits="")
    problems, _, _ = compare_rtl.compare(a, rtl["pal_chain8"], DROP, 16)
    assert problems == ["F2 (s2): only 0 common samples (need 16)"]
