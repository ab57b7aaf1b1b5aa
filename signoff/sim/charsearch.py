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
              the first tens of mV of a pulse), the limit is capped there (`capped`); when
              even the first step fails (a narrow window: pal_mux2's B at 1 MHz, tt) the
              bracket [0, step] is halved REFINE_STEPS more times (`refined`)
  max_load    the largest grounded C on the DUT's outputs (besides one fanout stage) that
              passes at a frequency: doubled from LOAD_START until a run fails, then
              LOAD_STEPS halvings. A multi-input cell: one run takes every pair's arc in
              turn (segments of SEARCH_PATTERN, search_point), so the limit holds for all;
              max_freq likewise
  max_freq    the highest frequency that passes at a load: x FREQ_STEP until a run fails,
              then FREQ_STEPS halvings (geometric)"""
import math
from dataclasses import replace

from . import charbench, charcell, sampler

SEARCH_STEPS = 100     # steps a period in every search run
# every 3-bit history (a de Bruijn sequence): with 1100 alone (2-bit histories) the early
# window at ss 125 C 100 MHz came out 0.13 ns wider than a chain carrying 11101000 allows
SEARCH_PATTERN = "11101000"
MAX_SHIFT = 0.5        # periods: the bracket; a window that reaches it is capped there
WINDOW_STEPS = 3       # bracket [0, 0.5 T] -> 0.0625 T
REFINE_STEPS = 3       # a window narrower than that step: halved on to 0.0078 T before giving up
# a multi-input cell: one halving more (0.03125 T). Its windows bend between rows (pal_mux2 tt:
# S's early limit 0.1875 T at 46 MHz, >= 0.229 T at 63 MHz, 0.125 T at 100 MHz), and two rows
# each up to a coarse step below the limit interpolate to more than a step below it between
# them (libcheck: the input 3.62 ns early at 63 MHz passed where the table's slack + a step
# + the tolerance said it must fail)
MULTI_WINDOW_STEPS = WINDOW_STEPS + 1
LOAD_START = 32e-15
LOAD_MAX = 1.024e-12
LOAD_STEPS = 3         # the last doubling's bracket / 8
FREQ_STEP = 1.25
FREQ_STEPS = 2
FREQ_MAX_FACTOR = 4.0


def search_point(base: charbench.Point) -> charbench.Point:
    """base at the search's steps and pattern. A segmented base (a multi-input cell's table
    drive, charcell.segments) gets segments of SEARCH_PATTERN: a limit holds for every arc."""
    base = replace(base, steps_per_period=SEARCH_STEPS)
    if not base.segment:
        return replace(base, pattern=SEARCH_PATTERN)
    pattern, drive, _ = charcell.segments(base.desc(), SEARCH_PATTERN)
    return replace(base, pattern=pattern, drive=drive, segment=len(SEARCH_PATTERN))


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
        trail.append({"x": mid, "pass": ok, "margin_mv": round(worst_margin(m) * 1e3, 2),
                      "seconds": m.get("seconds", 0.0)})
        if ok:
            lo = mid
        else:
            hi = mid
    return lo, hi, trail


def window(base: charbench.Point, cells, folder_parts, sides=("late", "early"), steps=WINDOW_STEPS) -> dict:
    """Shift limits (s) and the input's 50 % rise lead over the DUT clock's 50 % rise (ns)
    at each limit, per input pin of the moved pair(s) (base.moved; every pair when empty).
    The unshifted point is the table's (fanout 1, checked there); the bracket's far end is
    run only when every point inside it passed. sides: the limits to find (a job may add a
    row for one side only); steps: halvings of the bracket (a multi-input cell's job takes
    MULTI_WINDOW_STEPS: its rows are lower bounds within a finer step of the limit)."""
    T = 1.0 / base.freq
    base = replace(base, steps_per_period=SEARCH_STEPS, pattern=SEARCH_PATTERN)
    # the pins whose drivers move (a multi-input cell: one pair, the others held)
    pins = [p for i, pair in enumerate(base.desc().inputs) if base.is_moved(i) for p in pair]
    runs = {}

    def run(shift):
        key = round(shift / T, 9)
        if key not in runs:
            runs[key] = charbench.simulate(replace(base, shift=shift), cells, folder_parts)
        return runs[key]

    out = {"period_ns": T * 1e9, "trail": {}}
    for side, sign in (("late", 1), ("early", -1)):
        if side not in sides:
            continue
        far = sign * MAX_SHIFT * T
        lo, hi, trail = _bisect(run, 0.0, far, steps)
        capped = False
        if all(t["pass"] for t in trail):                         # never failed inside
            m_far = run(far)
            trail.append({"x": far, "pass": passes(m_far), "margin_mv": round(worst_margin(m_far) * 1e3, 2),
                          "seconds": m_far.get("seconds", 0.0)})
            if passes(m_far):         # slow and hot, the window reaches half a period: capped
                lo, hi, capped = far, None, True
        if lo == 0.0 and hi is not None:      # failed already one step off: halve on (a narrow
            lo, hi, t3 = _bisect(run, 0.0, hi, REFINE_STEPS)    # window; pal_buf never needs it)
            trail += t3
            out[f"{side}_refined"] = True
        out[f"{side}_capped"] = capped
        out[f"{side}_shift_ns"] = lo * 1e9
        out[f"{side}_fail_ns"] = None if hi is None else hi * 1e9
        out["trail"][side] = trail
        if lo == 0.0:
            raise RuntimeError(f"{base.tag()}: fails with the input {abs(hi or 0) * 1e9:.4g} ns {side}: "
                               f"no window at this step")
        m = run(lo)
        out[f"{side}_lead_ns"] = {p: m["edges_ns"][p]["rise_before_clock"] for p in pins}
    out["runs"] = len(runs)
    return out


def _grow(run, first, factor, limit, what):
    """Runs at first, first x factor, ... until one fails (beyond `limit`: an error naming
    `what`); returns (last passing or None, first failing, trail)."""
    lo, x, trail = None, first, []
    while True:
        m = run(x)
        ok = passes(m)
        trail.append({"x": x, "pass": ok, "margin_mv": round(worst_margin(m) * 1e3, 2),
                      "seconds": m.get("seconds", 0.0)})
        if not ok:
            return lo, x, trail
        lo, x = x, x * factor
        if x > limit:
            raise RuntimeError(f"passes at {lo:g}; no limit below {limit:g} ({what})")


def max_load(base: charbench.Point, cells, folder_parts) -> dict:
    """Largest extra grounded C (F) on the DUT's outputs, with base.fanout stages, that
    passes at base.freq: doubled from LOAD_START until a run fails, then LOAD_STEPS halvings."""
    base = search_point(base)

    def run(c):
        return charbench.simulate(replace(base, cload=c), cells, folder_parts)

    lo, hi, trail = _grow(run, LOAD_START, 2.0, LOAD_MAX, f"{base.tag()}, grounded C in F")
    lo, hi, t2 = _bisect(run, lo or 0.0, hi, LOAD_STEPS)
    return {"cload_ff": lo * 1e15, "fail_ff": hi * 1e15, "trail": trail + t2, "runs": len(trail) + len(t2)}


def max_freq(base: charbench.Point, cells, folder_parts) -> dict:
    """Highest frequency that passes with base's load (base.freq must pass): x FREQ_STEP
    until a run fails, then FREQ_STEPS geometric halvings."""
    base = search_point(base)

    def run(f):
        return charbench.simulate(replace(base, freq=f), cells, folder_parts)

    lo, hi, trail = _grow(run, base.freq * FREQ_STEP, FREQ_STEP, FREQ_MAX_FACTOR * base.freq,
                          f"{base.tag()}, frequency in Hz")
    lo, hi, t2 = _bisect(run, lo or base.freq, hi, FREQ_STEPS, geometric=True)
    return {"freq_mhz": lo / 1e6, "fail_mhz": hi / 1e6, "trail": trail + t2, "runs": len(trail) + len(t2)}
