"""Analog against RTL: the bits a simulated (extracted or schematic) design holds at each
peak of each stage's own clock must equal the bits Icarus gives on the Verilog models
(signoff.verilog.run), sample for sample on the common time span.

One time base (acorn/designs.py): T the PC period, h a half-period index, t = h T/2. PC
peaks at odd h (p0 stages sample there), PCB at even h (p1 stages); a p1 primary input
carries bit k of its pattern at h = 2k, a p0 input at h = 2k + 1.

The per-net shape (what signoff.verilog.run writes as bits.json, and what a design's
simulation writes):
    {"design": "pal_muxchain",          the acorn/designs.py design (required)
     "nets": {"F3": {"bits": "0110...",  one char a sample: '1' true rail won, '0' the
                                         complement won, 'x' neither / both / unreadable
                     "first_h": 10,      the half-period index of bits[0]; bits[j] is at
                                         h = first_h + 2 j (a net is sampled once a period,
                                         at its own clock's peak); null with no samples
                     "inst": "m3"},      optional: the stage driving the net
              ...},                      keyed by the stage's TRUE output net (Design.outputs());
                                         other keys (signoff/sim/sampler.py adds expected,
                                         pass, phase, ...) are not read
     "drop": 4,                          optional: warm-up samples left out before bits[0]
     "period_ns": 100.0}                 optional
A JSON with "nets" is read by it alone (signoff.sim.chain writes it beside its per-stage
keys). Also accepted:
  - the per-stage chain JSON of signoff.sim.chain (analog, before it had "nets"):
    {"bits": {"<stage i>": bits}, "first_k": {"<stage i>": k0}, "stages": N}: stage i
    carries pattern bit k at k T + (i + 1) T / 2, i.e. h = 2 k + i + 1; it is the N-stage
    chain designs.chain(N), stage i's true output net;
  - the former RTL JSON {"<stage i>": bits} (with --drop): sample j at k_v = drop + j, at
    k_v T + T/2 (p0, i even) or k_v T + T (p1), i.e. h = 2 (drop + j) + 1 + i % 2.

    $PYTHON_EXE -m signoff.sim.compare_rtl ANALOG.json RTL.json [--drop N] [--min-common 16]
--drop: the samples a former-shape RTL JSON dropped; with a per-net RTL JSON it must equal
its "drop" when both are given. Exit 0 when every analog net is in the RTL result and
agrees on at least --min-common samples, 1 when not, 2 on unreadable input.
"""
import argparse
import json
import sys


class ShapeError(Exception):
    pass


def _chain_nets(n):
    from acorn import designs
    return [t for _s, t, _c in designs.chain(n).outputs()]


def per_net(data: dict, what: str, drop=None) -> tuple:
    """(design name, {net: {h: bit}}, {net: label}) of any accepted shape."""
    if not isinstance(data, dict):
        raise ShapeError(f"{what}: not a JSON object")
    try:
        if "nets" in data:
            if "design" not in data:
                raise ShapeError(f"{what}: per-net shape without 'design'")
            if drop is not None and "drop" in data and data["drop"] != drop:
                raise ShapeError(f"{what}: dropped {data['drop']} samples, --drop says {drop}")
            out = {net: ({} if r["first_h"] is None else
                         {int(r["first_h"]) + 2 * j: b for j, b in enumerate(r["bits"])})
                   for net, r in data["nets"].items()}
            labels = {net: f"{net} ({r['inst']})" if "inst" in r else net for net, r in data["nets"].items()}
            return data["design"], out, labels
        if "bits" in data and "first_k" in data:
            n = int(data.get("stages", len(data["bits"])))
            nets = _chain_nets(n)
            out, labels = {}, {}
            for st, bits in data["bits"].items():
                i = int(st)
                k0 = int(data["first_k"][st])
                out[nets[i]] = {2 * (k0 + j) + i + 1: b for j, b in enumerate(bits)}
                labels[nets[i]] = f"stage {i}"
            return f"pal_chain{n}", out, labels
        if data and all(str(k).isdigit() for k in data):
            if drop is None:
                raise ShapeError(f"{what}: a per-stage RTL JSON needs --drop")
            nets = _chain_nets(len(data))
            out, labels = {}, {}
            for st, bits in data.items():
                i = int(st)
                out[nets[i]] = {2 * (drop + j) + 1 + i % 2: b for j, b in enumerate(bits)}
                labels[nets[i]] = f"stage {i}"
            return f"pal_chain{len(data)}", out, labels
    except (KeyError, TypeError, ValueError, IndexError) as e:
        raise ShapeError(f"{what}: malformed ({type(e).__name__}: {e})") from None
    raise ShapeError(f"{what}: neither the per-net shape, a chain result nor a per-stage RTL JSON")


def compare(analog: dict, rtl: dict, drop, min_common: int) -> tuple:
    """(problems, design, '<n> stages': the analog stages compared)."""
    da, a_nets, labels = per_net(analog, "analog", None)
    dr, r_nets, _ = per_net(rtl, "RTL", drop)
    problems = []
    if da != dr:
        problems.append(f"designs differ: analog {da}, RTL {dr}")
    for net, a in a_nets.items():
        name = labels[net]
        if net not in r_nets:
            problems.append(f"{name}: not in the RTL result")
            continue
        r = r_nets[net]
        common = sorted(set(a) & set(r))
        if len(common) < min_common:
            problems.append(f"{name}: only {len(common)} common samples (need {min_common})")
        bad = [h for h in common if a[h] != r[h]]
        if bad:
            problems.append(f"{name}: analog and RTL differ at half periods {bad[:8]}"
                            f" (analog {''.join(a[h] for h in common)}, rtl {''.join(r[h] for h in common)})")
    stages = {r.get("inst", net) for net, r in analog["nets"].items()} if "nets" in analog else a_nets
    return problems, da, f"{len(stages)} stages"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("analog")
    ap.add_argument("rtl")
    ap.add_argument("--drop", type=int, help="samples a per-stage RTL JSON dropped")
    ap.add_argument("--min-common", type=int, default=16)
    a = ap.parse_args(argv)
    try:
        analog = json.load(open(a.analog))
        rtl = json.load(open(a.rtl))
        problems, design, n = compare(analog, rtl, a.drop, a.min_common)
    except (OSError, ValueError, ShapeError) as e:
        print(f"compare_rtl: {e}")
        return 2
    for p in problems:
        print(p)
    print(f"compare_rtl: {'agree' if not problems else 'DIFFER'} ({n})")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
