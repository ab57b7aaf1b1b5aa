"""Read a chain run: bit of every stage at each peak of its own power clock (F > FB),
winner-minus-loser margins, and energy lost per stage per cycle."""
import math

import numpy as np

from . import waves


def sample(w: dict, freq: float, stages: int, pattern: str, warm_periods: float) -> dict:
    t = w["time"]
    T = 1.0 / freq
    tend = t[-1]
    out = {"bits": {}, "expected": {}, "first_k": {}, "stage_pass": {}, "margin_peak_v": {},
           "margin_half_v": {}}
    worst_peak = math.inf
    worst_half = math.inf
    for i in range(stages):
        f, fb = w[f"v(s{i}_f)"], w[f"v(s{i}_fb)"]
        first_peak = 0.5 * T if i % 2 == 0 else 0.0       # p0 peaks at (m+1/2)T, p1 at mT
        lat = (i + 1) * T / 2                             # stage i carries bit k at kT + lat
        peaks = np.arange(first_peak, tend + 1e-15, T)
        peaks = peaks[(peaks >= warm_periods * T - 1e-15) & (peaks >= lat - 1e-15)
                      & (peaks <= tend - 1e-3 * T)]
        ks = np.rint((peaks - lat) / T).astype(int)
        vf, vfb = waves.at(t, f, peaks), waves.at(t, fb, peaks)
        # half-rise point of the stage's clock: a quarter period before its peak
        hf, hfb = waves.at(t, f, peaks - T / 4), waves.at(t, fb, peaks - T / 4)
        got = "".join("1" if a > b else "0" for a, b in zip(vf, vfb))
        exp = "".join(pattern[k % len(pattern)] for k in ks)
        sign = np.array([1.0 if c == "1" else -1.0 for c in exp])
        mp = float(np.min(sign * (vf - vfb))) if len(exp) else -math.inf
        mh = float(np.min(sign * (hf - hfb))) if len(exp) else -math.inf
        out["bits"][str(i)] = got
        out["first_k"][str(i)] = int(ks[0]) if len(ks) else None
        out["expected"][str(i)] = exp
        out["stage_pass"][str(i)] = (got == exp) and len(exp) >= len(pattern)
        out["margin_peak_v"][str(i)] = round(mp, 5)
        out["margin_half_v"][str(i)] = round(mh, 5)
        worst_peak, worst_half = min(worst_peak, mp), min(worst_half, mh)
    out["pass"] = all(out["stage_pass"].values())
    out["worst_margin_peak_v"] = round(worst_peak, 5)
    out["worst_margin_half_v"] = round(worst_half, 5)
    out.update(energy(w, freq, stages, warm_periods))
    return out


def energy(w: dict, freq: float, stages: int, warm_periods: float) -> dict:
    """Energy drawn from the power clocks (net of what they recover) over whole periods
    after the warm-up. Per stage: from the 0 V meters on that stage's PC and PCB pins
    (power into the cell = v * i(meter)); the figure is the mean over the N sampled stages.
    Also the whole-source figure (both clock sources, including a terminating stage if
    any) divided by N, for comparison."""
    t = w["time"]
    T = 1.0 / freq
    t0 = math.ceil(warm_periods - 1e-9) * T
    m = int(math.floor((t[-1] - t0) / T + 1e-6))
    if m < 1:
        return {"energy_fj_per_stage_cycle": None, "energy_cycles": 0}
    def meter(i):
        p = w["v(pc)"] * w[f"i(vipc{i})"] + w["v(pcb)"] * w[f"i(vipcb{i})"]
        return waves.integral(t, p, t0, t0 + m * T) / m * 1e15

    p = -(w["v(pc)"] * w["i(vpc)"] + w["v(pcb)"] * w["i(vpcb)"])
    tot = waves.integral(t, p, t0, t0 + m * T) / m * 1e15
    if f"i(vipc{stages - 1})" not in w:
        # a whole extracted chain: the sources' total less the terminating stage's meter
        term = meter(stages) if f"i(vipc{stages})" in w else 0.0
        e = (tot - term) / stages
        return {"energy_fj_per_stage_cycle": round(e, 5), "energy_fj_by_stage": {},
                "energy_fj_sources_over_n": round(tot / stages, 5), "energy_cycles": m}
    per = [meter(i) for i in range(stages)]
    return {"energy_fj_per_stage_cycle": round(sum(per) / stages, 5),
            "energy_fj_by_stage": {str(i): round(e, 5) for i, e in enumerate(per)},
            "energy_fj_sources_over_n": round(tot / stages, 5),
            "energy_cycles": m}
