"""Limits found on the characterization bench (charbench) by bisection, each a count of runs.

A run passes when the DUT carries the pattern, every delay and transition of the DUT can be
measured (its winner reaches 90 % of the peak and falls through 70 %), and the smallest
winner-minus-loser of the DUT and of its fanout stages, over [half rise, peak] of every
sampled evaluation, is at least sampler.MARGIN_BOUND_V (the grid's bound). Searches run at
SEARCH_STEPS a period (half the table's; 100 against 200 steps moved margins by at most
0.2 mV and delays by 0.1 %: the brackets are far coarser) on SEARCH_PATTERN. Margins here
are flat and then fall off a cliff (bits flip), so the limit is the passing end of the
last bracket, not an interpolation: deterministic (fixed steps, fixed count), and never a
point that failed.

  window      the arrival window of the DUT's input: the input (the clocks of the source,
              PRE and DRV) shifted later until a run fails (late limit) and earlier (early
              limit): the bracket [0, MAX_SHIFT] periods, WINDOW_STEPS halvings; when
              the input still passes MAX_SHIFT off (slow clocks, hot: the stage decides on
              the first tens of mV of a pulse), the limit is capped there (`capped`)
  max_load    the largest grounded C on the DUT's outputs (besides one fanout stage) that
              passes at a frequency: doubled from LOAD_START until a run fails, then
              LOAD_STEPS halvings
  max_freq    the highest frequency that passes at a load: x FREQ_STEP until a run fails,
              then FREQ_STEPS halvings (geometric)"""
import math
from dataclasses import replace

from . import charbench, sampler

SEARCH_STEPS = 100     # steps a period in every search run
# every 3-bit history (a de Bruijn sequence): with 1100 alone (2-bit histories) the early
# window at ss 125 C 100 MHz came out 0.13 ns wider than a chain carrying 11101000 allows
SEARCH_PATTERN = "11101000"
MAX_SHIFT = 0.5        # periods: the bracket; a window that reaches it is capped there
WINDOW_STEPS = 3       # bracket [0, 0.5 T] -> 0.0625 T
LOAD_START = 32e-15
LOAD_MAX = 1.024e-12
LOAD_STEPS = 3         # the last doubling's bracket / 8
FREQ_STEP = 1.25
FREQ_STEPS = 2
FREQ_MAX_FACTOR = 4.0


def passes(m: dict) -> bool:
    return bool(m["bits_ok"] and not m["errors"]
                and min(m["margin_min_v"].values()) >= sampler.MARGIN_BOUND_V)


def worst_margin(m: dict) -> float:
    return min(m["margin_min_v"].values()) if m["bits_ok"] else -math.inf


def _bisect(run, lo, hi, steps, geometric=False):
    """lo passes, hi fails: `steps` halvings; returns (lo, hi, trail)."""
    trail = []
    for _ in range(steps):
        mid = math.sqrt(lo * hi) if geometric else (lo + hi) / 2
        m = run(mid)
        ok = passes(m)
        trail.append({"x": mid, "pass": ok, "margin_mv": round(worst_margin(m) * 1e3, 2)})
        if ok:
            lo = mid
        else:
            hi = mid
    return lo, hi, trail


def window(base: charbench.Point, cells, folder_parts) -> dict:
    """Shift limits (s) and the input's 50 % rise lead over the DUT clock's 50 % rise (ns)
    at each limit, per input pin. The unshifted point is the table's (fanout 1, checked
    there); the bracket's far end is run only when every point inside it passed."""
    T = 1.0 / base.freq
    base = replace(base, steps_per_period=SEARCH_STEPS, pattern=SEARCH_PATTERN)
    runs = {}

    def run(shift):
        key = round(shift / T, 9)
        if key not in runs:
            runs[key] = charbench.simulate(replace(base, shift=shift), cells, folder_parts)
        return runs[key]

    out = {"period_ns": T * 1e9, "trail": {}}
    for side, sign in (("late", 1), ("early", -1)):
        far = sign * MAX_SHIFT * T
        lo, hi, trail = _bisect(run, 0.0, far, WINDOW_STEPS)
        capped = False
        if all(t["pass"] for t in trail):                         # never failed inside
            m_far = run(far)
            trail.append({"x": far, "pass": passes(m_far), "margin_mv": round(worst_margin(m_far) * 1e3, 2)})
            if passes(m_far):         # slow and hot, the window reaches half a period: capped
                lo, hi, capped = far, None, True
        out[f"{side}_capped"] = capped
        out[f"{side}_shift_ns"] = lo * 1e9
        out[f"{side}_fail_ns"] = None if hi is None else hi * 1e9
        out["trail"][side] = trail
        if lo == 0.0:
            raise RuntimeError(f"{base.tag()}: fails with the input {abs(hi or 0) * 1e9:.4g} ns {side}: "
                               f"no window at this step")
        m = run(lo)
        out[f"{side}_lead_ns"] = {p: m["edges_ns"][p]["rise_before_clock"] for p in ("A", "AB")}
    out["runs"] = len(runs)
    return out


def _grow(run, first, factor, limit, what):
    """Runs at first, first x factor, ... until one fails (beyond `limit`: an error naming
    `what`); returns (last passing or None, first failing, trail)."""
    lo, x, trail = None, first, []
    while True:
        m = run(x)
        ok = passes(m)
        trail.append({"x": x, "pass": ok, "margin_mv": round(worst_margin(m) * 1e3, 2)})
        if not ok:
            return lo, x, trail
        lo, x = x, x * factor
        if x > limit:
            raise RuntimeError(f"passes at {lo:g}; no limit below {limit:g} ({what})")


def max_load(base: charbench.Point, cells, folder_parts) -> dict:
    """Largest extra grounded C (F) on the DUT's outputs, with base.fanout stages, that
    passes at base.freq: doubled from LOAD_START until a run fails, then LOAD_STEPS halvings."""
    base = replace(base, steps_per_period=SEARCH_STEPS, pattern=SEARCH_PATTERN)

    def run(c):
        return charbench.simulate(replace(base, cload=c), cells, folder_parts)

    lo, hi, trail = _grow(run, LOAD_START, 2.0, LOAD_MAX, f"{base.tag()}, grounded C in F")
    lo, hi, t2 = _bisect(run, lo or 0.0, hi, LOAD_STEPS)
    return {"cload_ff": lo * 1e15, "fail_ff": hi * 1e15, "trail": trail + t2, "runs": len(trail) + len(t2)}


def max_freq(base: charbench.Point, cells, folder_parts) -> dict:
    """Highest frequency that passes with base's load (base.freq must pass): x FREQ_STEP
    until a run fails, then FREQ_STEPS geometric halvings."""
    base = replace(base, steps_per_period=SEARCH_STEPS, pattern=SEARCH_PATTERN)

    def run(f):
        return charbench.simulate(replace(base, freq=f), cells, folder_parts)

    lo, hi, trail = _grow(run, base.freq * FREQ_STEP, FREQ_STEP, FREQ_MAX_FACTOR * base.freq,
                          f"{base.tag()}, frequency in Hz")
    lo, hi, t2 = _bisect(run, lo or base.freq, hi, FREQ_STEPS, geometric=True)
    return {"freq_mhz": lo / 1e6, "fail_mhz": hi / 1e6, "trail": trail + t2, "runs": len(trail) + len(t2)}
