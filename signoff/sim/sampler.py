"""Read a chain run: bit of every stage at each peak of its own power clock (F > FB),
winner-minus-loser margins, and energy lost per stage per cycle.

Margins, per stage, the smallest over every sampled evaluation (sign: + when the expected
rail wins):
  margin_peak_v   at the clock peak
  margin_half_v   at the half rise (the clock at half peak, a quarter period before its peak)
  margin_v        the smallest over the WHOLE interval from the half rise to the peak (every
                  simulated time point in it, ends interpolated); minus margin_offset_v, a
                  test knob that shifts the figure by a stated amount
A point passes when every stage carries the pattern (bits_pass) AND worst_margin_v >=
MARGIN_BOUND_V."""
import itertools
import math

import numpy as np

from . import waves

MARGIN_BOUND_V = 0.100


def interval_min(t, v, t0, t1):
    """min of v over [t0, t1]: every time point inside plus the interpolated ends."""
    i0, i1 = np.searchsorted(t, t0, "right"), np.searchsorted(t, t1, "left")
    ends = np.interp([t0, t1], t, v)
    return float(min(ends.min(), v[i0:i1].min())) if i1 > i0 else float(ends.min())


def sample(w: dict, freq: float, stages: int, pattern: str, warm_periods: float,
           margin_offset_v: float = 0.0) -> dict:
    t = w["time"]
    T = 1.0 / freq
    tend = t[-1]
    out = {"bits": {}, "expected": {}, "first_k": {}, "stage_pass": {}, "margin_peak_v": {},
           "margin_half_v": {}, "margin_v": {}}
    worst = {"peak": math.inf, "half": math.inf, "interval": math.inf}
    for i in range(stages):
        f, fb = w[f"v(s{i}_f)"], w[f"v(s{i}_fb)"]
        first_peak = 0.5 * T if i % 2 == 0 else 0.0       # p0 peaks at (m+1/2)T, p1 at mT
        lat = (i + 1) * T / 2                             # stage i carries bit k at kT + lat
        peaks = np.arange(first_peak, tend + 1e-15, T)
        peaks = peaks[(peaks >= warm_periods * T - 1e-15) & (peaks >= lat - 1e-15)
                      & (peaks <= tend - 1e-3 * T)]
        ks = np.rint((peaks - lat) / T).astype(int)
        vf, vfb = waves.at(t, f, peaks), waves.at(t, fb, peaks)
        hf, hfb = waves.at(t, f, peaks - T / 4), waves.at(t, fb, peaks - T / 4)
        got = "".join("1" if a > b else "0" for a, b in zip(vf, vfb))
        exp = "".join(pattern[k % len(pattern)] for k in ks)
        sign = np.array([1.0 if c == "1" else -1.0 for c in exp])
        d = f - fb
        if len(exp):
            mp = float(np.min(sign * (vf - vfb)))
            mh = float(np.min(sign * (hf - hfb)))
            mi = min(interval_min(t, s * d, p - T / 4, p) for s, p in zip(sign, peaks))
            mi -= margin_offset_v
        else:
            mp = mh = mi = -math.inf
        out["bits"][str(i)] = got
        out["first_k"][str(i)] = int(ks[0]) if len(ks) else None
        out["expected"][str(i)] = exp
        out["stage_pass"][str(i)] = (got == exp) and len(exp) >= len(pattern)
        out["margin_peak_v"][str(i)] = round(mp, 5)
        out["margin_half_v"][str(i)] = round(mh, 5)
        out["margin_v"][str(i)] = round(mi, 5)
        for key, v in (("peak", mp), ("half", mh), ("interval", mi)):
            worst[key] = min(worst[key], v)
    out["bits_pass"] = all(out["stage_pass"].values())
    out["worst_margin_peak_v"] = round(worst["peak"], 5)
    out["worst_margin_half_v"] = round(worst["half"], 5)
    out["worst_margin_v"] = round(worst["interval"], 5)
    out["margin_offset_v"] = margin_offset_v
    out["margin_bound_v"] = MARGIN_BOUND_V
    out["pass"] = bool(out["bits_pass"] and worst["interval"] >= MARGIN_BOUND_V)
    out.update(energy(w, freq, stages, warm_periods, len(pattern)))
    return out


def energy(w: dict, freq: float, stages: int, warm_periods: float, pattern_len: int = 1) -> dict:
    """Energy drawn from the power clocks (net of what they recover) over whole pattern
    repeats (a whole number of pattern lengths) from the first whole period after the
    warm-up. Per stage: from the 0 V meters on that stage's PC and PCB pins (power into
    the cell = v * i(meter)); the figure is the mean over the N sampled stages, the
    terminating stages excluded. Also the whole-source figure (both clock sources,
    terminating stages included) divided by N, for comparison."""
    t = w["time"]
    T = 1.0 / freq
    t0 = math.ceil(warm_periods - 1e-9) * T
    m = int(math.floor((t[-1] - t0) / (pattern_len * T) + 1e-6)) * pattern_len
    if m < 1:
        return {"energy_fj_per_stage_cycle": None, "energy_cycles": 0}
    def meter(i):
        p = w["v(pc)"] * w[f"i(vipc{i})"] + w["v(pcb)"] * w[f"i(vipcb{i})"]
        return waves.integral(t, p, t0, t0 + m * T) / m * 1e15

    p = -(w["v(pc)"] * w["i(vpc)"] + w["v(pcb)"] * w["i(vpcb)"])
    tot = waves.integral(t, p, t0, t0 + m * T) / m * 1e15
    if f"i(vipc{stages - 1})" not in w:
        # a whole extracted chain: the sources' total less the terminating stages' meters
        term = list(itertools.takewhile(lambda j: f"i(vipc{j})" in w, itertools.count(stages)))
        e = (tot - sum(meter(j) for j in term)) / stages
        return {"energy_fj_per_stage_cycle": round(e, 5), "energy_fj_by_stage": {},
                "energy_fj_sources_over_n": round(tot / stages, 5), "energy_cycles": m}
    per = [meter(i) for i in range(stages)]
    return {"energy_fj_per_stage_cycle": round(sum(per) / stages, 5),
            "energy_fj_by_stage": {str(i): round(e, 5) for i, e in enumerate(per)},
            "energy_fj_sources_over_n": round(tot / stages, 5),
            "energy_cycles": m}
