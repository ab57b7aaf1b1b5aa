"""Analog against RTL: the bits the extracted chain holds at each peak of each stage's own
clock (signoff.sim.chain) must equal the bits Icarus gives on the Verilog models for the
same pattern (signoff.verilog.run), sample for sample on the common time span.

Both benches share one time base: PC peaks at (m + 1/2) T, PCB at m T, input bit k valid
around k T. The analog sampler names a sample by its pattern index k (stage i carries bit k
at k T + (i + 1) T / 2); the RTL bench by its clock-peak number k_v (stage i is sampled at
k_v T + T/2 for p0, k_v T + T for p1), so k_v = k + floor(i / 2).

    $PYTHON_EXE -m signoff.sim.compare_rtl ANALOG.json RTL.json [--drop N] [--min-common 16]
Exit 0 when every stage agrees on at least --min-common samples, else 1.
"""
import argparse
import json
import sys


def compare(analog: dict, rtl: dict, drop: int, min_common: int) -> list:
    problems = []
    for st, bits in analog["bits"].items():
        i = int(st)
        k0 = analog["first_k"][st]
        if st not in rtl:
            problems.append(f"stage {i}: not in the RTL result")
            continue
        a = {k0 + j + i // 2: b for j, b in enumerate(bits)}
        r = {drop + j: b for j, b in enumerate(rtl[st])}
        common = sorted(set(a) & set(r))
        if len(common) < min_common:
            problems.append(f"stage {i}: only {len(common)} common samples (need {min_common})")
        bad = [k for k in common if a[k] != r[k]]
        if bad:
            problems.append(f"stage {i}: analog and RTL differ at samples {bad[:8]}"
                            f" (analog {''.join(a[k] for k in common)}, rtl {''.join(r[k] for k in common)})")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("analog")
    ap.add_argument("rtl")
    ap.add_argument("--drop", type=int, required=True, help="samples the RTL JSON dropped")
    ap.add_argument("--min-common", type=int, default=16)
    a = ap.parse_args(argv)
    try:
        analog = json.load(open(a.analog))
        rtl = json.load(open(a.rtl))
    except (OSError, ValueError) as e:
        print(f"compare_rtl: {e}")
        return 2
    problems = compare(analog, rtl, a.drop, a.min_common)
    for p in problems:
        print(p)
    print(f"compare_rtl: {'agree' if not problems else 'DIFFER'} ({len(analog['bits'])} stages)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
