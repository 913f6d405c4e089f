"""Threshold crossings and the figures made of them: frequency, duty, static phase error."""

import numpy as np

from .errors import MeasError


def _finite_array(x, what):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1:
        raise MeasError(f"{what}: not a one-dimensional array")
    if not np.all(np.isfinite(a)):
        raise MeasError(f"{what}: NaN or infinite value")
    return a


def edges(t, v, level, rising=True):
    """Times where v crosses level (rising or falling), by linear interpolation between samples.

    A rising crossing is a sample below level followed by one at or above it; falling
    is the mirror image.
    """
    t = _finite_array(t, "time")
    v = _finite_array(v, "signal")
    if len(t) != len(v):
        raise MeasError("time and signal differ in length")
    if not np.isfinite(level):
        raise MeasError("level is not a number")
    a, b = v[:-1], v[1:]
    if rising:
        k = np.nonzero((a < level) & (b >= level))[0]
    else:
        k = np.nonzero((a > level) & (b <= level))[0]
    return t[k] + (level - a[k]) * (t[k + 1] - t[k]) / (b[k] - a[k])


def in_window(x, t0, t1):
    """The elements of x with t0 <= x <= t1."""
    x = np.asarray(x, dtype=float)
    if not t0 < t1:
        raise MeasError(f"empty window: t0 = {t0} is not before t1 = {t1}")
    return x[(x >= t0) & (x <= t1)]


def frequency_hz(edge_times, t0, t1):
    """Frequency from the edges in [t0, t1]: (n - 1) / (t_last - t_first)."""
    e = in_window(edge_times, t0, t1)
    if len(e) < 3:
        raise MeasError(f"{len(e)} edges in the window, at least 3 needed for a frequency")
    return (len(e) - 1) / (e[-1] - e[0])


def freq_error_ppm(edge_times, f_target, t0, t1):
    """Frequency error in ppm of f_target, signed (positive: faster than the target)."""
    if not f_target > 0:
        raise MeasError("target frequency must be positive")
    return (frequency_hz(edge_times, t0, t1) / f_target - 1.0) * 1e6


def duty_pct(rise_times, fall_times, t0, t1):
    """Mean high time over period, in %, over every full period r_i -> r_i+1 inside [t0, t1].

    The high time of a period is from its rising edge to the first falling edge after it.
    """
    r = in_window(rise_times, t0, t1)
    f = np.asarray(fall_times, dtype=float)
    if len(r) < 2:
        raise MeasError(f"{len(r)} rising edges in the window, at least 2 needed for a duty cycle")
    k = np.searchsorted(f, r[:-1], side="right")
    if np.any(k >= len(f)):
        raise MeasError("a period in the window has no falling edge")
    fall = f[k]
    if np.any(fall >= r[1:]):
        raise MeasError("a period in the window has no falling edge before the next rising edge")
    return float(np.mean((fall - r[:-1]) / np.diff(r)) * 100.0)


def static_phase_error_ps(ref_edges, fb_edges, t0, t1):
    """Mean of (fb edge - nearest ref edge, preceding or following) over the fb edges in
    [t0, t1], in ps, signed (positive: fb lags ref).

    Every fb edge in the window must lie within the span of the ref edges, so that
    both of its neighbours are known.
    """
    return float(np.mean(phase_errors_ps(ref_edges, fb_edges, t0, t1)))


def phase_errors_ps(ref_edges, fb_edges, t0, t1):
    """fb edge - nearest ref edge (preceding or following), in ps, for each fb edge in
    [t0, t1]: the phase error's track. A cycle slip shows as a jump of one reference
    period; the largest absolute value stays below half a period while none occurs."""
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    fb = in_window(fb_edges, t0, t1)
    if len(fb) < 1:
        raise MeasError("no fb edge in the window")
    if len(ref) < 2 or fb[0] < ref[0] or fb[-1] > ref[-1]:
        raise MeasError("fb edges in the window reach beyond the ref edges: widen the data or narrow the window")
    k = np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)
    before, after = fb - ref[k - 1], fb - ref[k]
    return np.where(np.abs(before) <= np.abs(after), before, after) * 1e12


def pulse_widths(rise_times, fall_times, t0, t1):
    """Width of each high pulse that starts in [t0, t1] and ends before the next rise."""
    r = in_window(rise_times, t0, t1)
    f = np.sort(np.asarray(fall_times, dtype=float))
    k = np.searchsorted(f, r)
    whole = k < len(f)
    r, ends = r[whole], f[k[whole]]
    if len(r) > 1 and np.any(ends[:-1] > r[1:]):
        raise MeasError("a pulse ends after the next one starts: the edges are out of order")
    return ends - r
