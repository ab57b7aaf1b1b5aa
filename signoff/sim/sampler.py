"""Read a chain or design run: bit of every stage output at each peak of its own power
clock (F > FB), winner-minus-loser margins, and energy lost per stage per cycle.

Expected bits come from the design's model (acorn/designs.py Design.value); the N-stage
chain is designs.chain(N). Stage i is the design's i-th stage (terminators are not
sampled). A net is sampled at every peak of its stage's clock from the warm-up on where
the model has a bit for it (from its latency on): p0 (PC) peaks at (m + 1/2) T, p1 (PCB)
at m T, i.e. at half-period index h = 2 t / T, odd for p0, even for p1.

Margins, per stage, the smallest over every sampled evaluation (sign: + when the expected
rail wins):
  margin_peak_v   at the clock peak
  margin_half_v   at the half rise (the clock at half peak, a quarter period before its peak)
  margin_v        the smallest over the WHOLE interval from the half rise to the peak (every
                  simulated time point in it, ends interpolated); minus margin_offset_v, a
                  test knob that shifts the figure by a stated amount
A point passes when every stage carries the pattern (bits_pass: every output's bits equal
the model's on at least one joint pattern length) AND worst_margin_v >= MARGIN_BOUND_V.

The result (chain.py writes it as JSON):
  per stage, keyed by the stage index as a string ("0", "1", ...; for a stage with several
  output pairs its first pair's bits and the worst figures of all of them):
    bits, expected    the sampled and the model's bits, "1" when the true rail wins
    first_k           the primary-input bit index of the first sample: a stage of latency
                      L half periods is sampled at h = 2 first_k + L, 2 first_k + L + 2, ...
    stage_pass, margin_peak_v, margin_half_v, margin_v
  design              the design's name (chain.py adds it), and
  nets, keyed by every output pair's TRUE net (F0, F3, ...; the complement's bits are the
  inverse and not listed): the per-net shape signoff/sim/compare_rtl.py reads
    {"inst": the stage's instance, "complement": net, "phase": "p0"/"p1",
     "first_h": the half-period index h of bits[0]; bits[j] is at h = first_h + 2 j,
     "bits": "...", "expected": "...", "pass": bool, "margin_v": the interval margin}
  bits_pass, pass, worst_margin_peak_v / _half_v / _v, margin_offset_v, margin_bound_v,
  energy_fj_per_stage_cycle, energy_fj_by_stage, energy_fj_sources_over_n, energy_cycles."""
import itertools
import math

import numpy as np

from acorn import designs

from . import designplan, waves

MARGIN_BOUND_V = 0.100


def interval_min(t, v, t0, t1):
    """min of v over [t0, t1]: every time point inside plus the interpolated ends."""
    i0, i1 = np.searchsorted(t, t0, "right"), np.searchsorted(t, t1, "left")
    ends = np.interp([t0, t1], t, v)
    return float(min(ends.min(), v[i0:i1].min())) if i1 > i0 else float(ends.min())


def sample(w: dict, freq: float, stages: int, pattern: str, warm_periods: float,
           margin_offset_v: float = 0.0) -> dict:
    """The N-stage chain of `pattern` (designs.chain): sample_plan on its plan."""
    return sample_plan(w, freq, designplan.plan(designs.chain(stages, pattern)), warm_periods,
                       margin_offset_v)


def sample_plan(w: dict, freq: float, plan: designplan.Plan, warm_periods: float,
                margin_offset_v: float = 0.0) -> dict:
    """Every output pair of the plan's design at each peak of its stage's clock from the
    warm-up on, against Design.value; per stage the worst of its outputs; energy."""
    t = w["time"]
    T = 1.0 / freq
    tend = t[-1]
    d = plan.design
    out = {"bits": {}, "expected": {}, "first_k": {}, "stage_pass": {}, "margin_peak_v": {},
           "margin_half_v": {}, "margin_v": {}}
    nets = {}
    worst = {"peak": math.inf, "half": math.inf, "interval": math.inf}
    need = plan.period_bits
    for o in plan.outputs:
        f, fb = w[f"v({o.node})"], w[f"v({o.cnode})"]
        peaks = np.arange(designplan.FIRST_PEAK[o.phase] * T, tend + 1e-15, T)
        peaks = peaks[(peaks >= warm_periods * T - 1e-15) & (peaks <= tend - 1e-3 * T)]
        hs = np.rint(2 * peaks / T).astype(int)
        vals = [d.value(o.net, int(h)) for h in hs]
        keep = np.array([v is not None for v in vals], dtype=bool)
        peaks, hs = peaks[keep], hs[keep]
        exp = "".join(str(v) for v in vals if v is not None)
        vf, vfb = waves.at(t, f, peaks), waves.at(t, fb, peaks)
        hf, hfb = waves.at(t, f, peaks - T / 4), waves.at(t, fb, peaks - T / 4)
        got = "".join("1" if a > b else "0" for a, b in zip(vf, vfb))
        sign = np.array([1.0 if c == "1" else -1.0 for c in exp])
        dv = f - fb
        if len(exp):
            mp = float(np.min(sign * (vf - vfb)))
            mh = float(np.min(sign * (hf - hfb)))
            mi = min(interval_min(t, s * dv, p - T / 4, p) for s, p in zip(sign, peaks))
            mi -= margin_offset_v
        else:
            mp = mh = mi = -math.inf
        lat = d.latency(o.net)
        ok = (got == exp) and len(exp) >= need
        nets[o.net] = {"inst": o.inst, "complement": o.comp, "phase": f"p{o.phase}",
                       "first_h": int(hs[0]) if len(hs) else None, "bits": got,
                       "expected": exp, "pass": ok, "margin_v": round(mi, 5)}
        key = str(o.index)
        if key in out["bits"]:            # a stage's further output pair: the worst counts
            out["stage_pass"][key] = out["stage_pass"][key] and ok
            for k, v in (("margin_peak_v", mp), ("margin_half_v", mh), ("margin_v", mi)):
                out[k][key] = min(out[k][key], round(v, 5))
        else:
            out["bits"][key] = got
            out["first_k"][key] = int((hs[0] - lat) // 2) if len(hs) else None
            out["expected"][key] = exp
            out["stage_pass"][key] = ok
            out["margin_peak_v"][key] = round(mp, 5)
            out["margin_half_v"][key] = round(mh, 5)
            out["margin_v"][key] = round(mi, 5)
        for k, v in (("peak", mp), ("half", mh), ("interval", mi)):
            worst[k] = min(worst[k], v)
    out["bits_pass"] = all(out["stage_pass"].values())
    out["worst_margin_peak_v"] = round(worst["peak"], 5)
    out["worst_margin_half_v"] = round(worst["half"], 5)
    out["worst_margin_v"] = round(worst["interval"], 5)
    out["margin_offset_v"] = margin_offset_v
    out["margin_bound_v"] = MARGIN_BOUND_V
    out["pass"] = bool(out["bits_pass"] and worst["interval"] >= MARGIN_BOUND_V)
    out.update(energy(w, freq, len(plan.stages), warm_periods, need))
    out["nets"] = nets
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
