"""Reading a Liberty file for the Verilog flow: its time unit, its rise slew thresholds and
which cells it holds (every phase form a design uses must be there), and the sine's slew
between those thresholds (the clock transition OpenSTA is given)."""
import math
import re

from signoff.verilog import sdf


class LibError(Exception):
    pass


def read(lib, forms=()):
    """(time unit in s, lower, upper rise slew threshold as fractions) of a Liberty file.
    Every cell of `forms` must be in it; a missing one is named with the file."""
    try:
        text = open(lib).read()
    except OSError as e:
        raise LibError(f"{lib}: {e.strerror}") from None
    m = re.search(r'time_unit\s*:\s*"?([^";]+)"?\s*;', text)
    if not m:
        raise LibError(f"{lib}: no time_unit")
    try:
        unit = sdf.unit_seconds(m.group(1), lib)
    except sdf.SdfError as e:
        raise LibError(str(e)) from None
    lo = re.search(r"slew_lower_threshold_pct_rise\s*:\s*([\d.]+)", text)
    hi = re.search(r"slew_upper_threshold_pct_rise\s*:\s*([\d.]+)", text)
    lo = float(lo.group(1)) / 100 if lo else 0.2  # Liberty's defaults
    hi = float(hi.group(1)) / 100 if hi else 0.8
    missing = [c for c in forms if not re.search(r"cell\s*\(\s*\"?%s\"?\s*\)" % re.escape(c), text)]
    if missing:
        raise LibError(f"{lib}: no cell {', '.join(missing)} (not characterized in this Liberty yet)")
    return unit, lo, hi


def sine_slew(period, lo, hi):
    """lo..hi transition time of 0.5 - 0.5 cos(2 pi t / period)."""
    return period * (math.acos(1 - 2 * hi) - math.acos(1 - 2 * lo)) / (2 * math.pi)
