"""Waveform helpers on non-uniform time grids."""
import numpy as np


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Linearly interpolated times where v crosses level in the given direction."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    f = a[idx] / (a[idx] - b[idx])
    return t[idx] + f * (t[idx + 1] - t[idx])


def at(t: np.ndarray, v: np.ndarray, when) -> np.ndarray:
    return np.interp(when, t, v)


def integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1], end points interpolated."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))
