"""Oscillator start-up and clock pin figures."""

import numpy as np

from .errors import MeasError
from .edges import edges, in_window


def _times(x, what, least):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or not np.all(np.isfinite(a)):
        raise MeasError(f"{what}: not a finite one-dimensional array")
    if len(a) < least:
        raise MeasError(f"{what}: {len(a)} edges, at least {least} needed")
    if np.any(np.diff(a) <= 0):
        raise MeasError(f"{what}: edge times do not increase")
    return a


def final_frequency_hz(edge_times, final):
    """Mean frequency over the last `final` periods."""
    e = _times(edge_times, "clock", final + 1)
    return final / (e[-1] - e[-1 - final])


def settle_time(edge_times, t_start, tol=0.005, window=8, final=100):
    """Time from t_start until the clock's frequency stays within tol of its final value.

    The final value is the mean over the last `final` periods. The frequency at edge k
    is taken over the `window` periods that end there; the clock has settled at the
    end of the last window outside the tolerance (at the first window's end when none
    is). A clock whose last such window lies inside the final stretch has not settled.
    """
    if not (0 < tol < 1) or window < 1 or final < window:
        raise MeasError("settle: need 0 < tol < 1 and 1 <= window <= final")
    e = _times(edge_times, "clock", final + window + 1)
    if e[0] < t_start:
        raise MeasError("settle: the clock has an edge before the start")
    f_final = final / (e[-1] - e[-1 - final])
    f = window / (e[window:] - e[:-window])
    bad = np.nonzero(np.abs(f / f_final - 1.0) > tol)[0]
    if len(bad) == 0:
        return e[window] - t_start, f_final
    k = bad[-1] + window
    if k >= len(e) - 1 - final:
        raise MeasError(f"settle: the frequency is still {100 * abs(f[bad[-1]] / f_final - 1):.2f} % "
                        f"off its final value inside the last {final} periods")
    return e[k] - t_start, f_final


def current_on_time(t, i, t_final, fraction=0.5, span=0.0):
    """The first time a current's magnitude, averaged over the `span` seconds before,
    reaches `fraction` of its mean magnitude over [t_final, t[-1]]."""
    t = np.asarray(t, dtype=float)
    i = np.abs(np.asarray(i, dtype=float))
    if t.ndim != 1 or t.shape != i.shape or not np.all(np.isfinite(t)) or not np.all(np.isfinite(i)):
        raise MeasError("current: time and current must be finite arrays of one length")
    if span < 0 or np.any(np.diff(t) <= 0):
        raise MeasError("current: need increasing time and span >= 0")
    k = t >= t_final
    if np.count_nonzero(k) < 2:
        raise MeasError("current: no samples in the final stretch")
    level = fraction * np.mean(i[k])
    if not level > 0:
        raise MeasError("current: no current in the final stretch")
    if span > 0:
        charge = np.r_[0.0, np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))]
        start = t >= t[0] + span
        t, i = t[start], (charge[start] - np.interp(t[start] - span, t, charge)) / span
    above = np.nonzero(i >= level)[0]
    if len(above) == 0:
        raise MeasError("current: the averaged current never reaches the level")
    return t[above[0]]


def stall_ratio(edge_times, t_end, least=3):
    """The largest ratio of a gap between edges to the median of the periods before it,
    with that gap, its reference median and the time that ends it.

    Each of the first `least` gaps is held against the median of those `least` gaps, so
    that one long gap among them cannot set its own reference. The open gap from the
    last edge to t_end counts as a gap.
    """
    if least < 1:
        raise MeasError("stall: need at least one period for the reference")
    e = _times(edge_times, "clock", least + 1)
    if not t_end >= e[-1]:
        raise MeasError("stall: the run ends before the last edge")
    gaps = np.r_[np.diff(e), t_end - e[-1]]
    ends = np.r_[e[1:], t_end]
    reference = np.array([np.median(gaps[:max(k, least)]) for k in range(len(gaps))])
    ratio = gaps / reference
    k = int(np.argmax(ratio))
    return ratio[k], gaps[k], reference[k], ends[k]


def longest_gap(edge_times):
    """The longest time between two successive edges, and the edge that ends it."""
    e = _times(edge_times, "clock", 2)
    gaps = np.diff(e)
    k = int(np.argmax(gaps))
    return gaps[k], e[k + 1]


def frequency_step(edge_times, t_step, window=8):
    """The relative change of the clock's frequency across t_step.

    After is the mean over `window` periods that start `window` periods after the first
    edge past t_step, so that the switch's own transient is left out; before is the mean
    over the `window` periods that end at the last edge before t_step.
    """
    e = _times(edge_times, "clock", 2)
    k = int(np.searchsorted(e, t_step))
    if k - 1 - window < 0 or k + 2 * window >= len(e):
        raise MeasError(f"step: fewer than {window} periods before t_step or {2 * window} after it")
    before = window / (e[k - 1] - e[k - 1 - window])
    after = window / (e[k + 2 * window] - e[k + window])
    return after / before - 1.0


def frequency_drift(edge_times, t_from, periods):
    """The clock's drift in fractions per second: the mean frequency over the last
    `periods` periods against the mean over the first `periods` periods from t_from, over
    the time between their middles."""
    e = _times(edge_times, "clock", 2)
    k = int(np.searchsorted(e, t_from))
    if k + periods > len(e) - 1 - periods:
        raise MeasError(f"drift: fewer than {2 * periods} periods after t_from")
    first = periods / (e[k + periods] - e[k])
    last = periods / (e[-1] - e[-1 - periods])
    span = 0.5 * (e[-1] + e[-1 - periods]) - 0.5 * (e[k + periods] + e[k])
    return (last / first - 1.0) / span


def lowest_fraction(t, v, t0, t_final):
    """The lowest value of v from t0 on over its mean from t_final on, and its time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasError("low: time and signal must be finite arrays of one length")
    k = t >= t_final
    if np.count_nonzero(k) < 2:
        raise MeasError("low: no samples in the final stretch")
    final = np.mean(v[k])
    if not final > 0:
        raise MeasError(f"low: the final value {final:.6g} is not positive")
    j = np.nonzero(t >= t0)[0]
    if len(j) == 0:
        raise MeasError("low: no samples after t0")
    m = j[np.argmin(v[j])]
    return v[m] / final, t[m]


def _crossing_after(t, v, level, t0, rising):
    """The first crossing of level after t0, or None."""
    c = edges(t, v, level, rising)
    c = c[c > t0]
    return c[0] if len(c) else None


def clock_pin(t, v, vdd, t0, t1):
    """Duty, swing and 20-80 % edges of a clock over the whole periods in [t0, t1].

    Periods run from one rising crossing of vdd/2 to the next. Returns a dict: duty_pct
    (mean high fraction), swing_v (the smallest of the periods' max - min), rise_ps
    and fall_ps (the slowest 20-80 % edge of vdd in the window), periods, and the floors
    of the first two: duty_floor_pct (the standard error of the mean high fraction, the
    periods' standard deviation over the square root of their number) and swing_floor_v
    (the largest less the smallest of the periods' swings).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasError("pin: time and signal must be finite arrays of one length")
    if not vdd > 0:
        raise MeasError("pin: vdd must be positive")
    rise = in_window(edges(t, v, vdd / 2), t0, t1)
    fall = edges(t, v, vdd / 2, rising=False)
    if len(rise) < 3:
        raise MeasError(f"pin: {len(rise)} rising edges in the window, at least 3 needed")

    # high time and swing of each period
    highs, swings, rises, falls = [], [], [], []
    lo, hi = 0.2 * vdd, 0.8 * vdd
    for a, b in zip(rise[:-1], rise[1:]):
        f = fall[(fall > a) & (fall < b)]
        if len(f) != 1:
            raise MeasError(f"pin: {len(f)} falling edges in the period from {a:.6g} s")
        highs.append((f[0] - a) / (b - a))
        k = (t >= a) & (t <= b)
        swings.append(np.max(v[k]) - np.min(v[k]))

        # 20-80 % edges around each crossing
        r20 = _crossing_after(t, v, lo, a - 0.5 * (b - a), True)
        r80 = _crossing_after(t, v, hi, a, True)
        f80 = _crossing_after(t, v, hi, a, False)
        f20 = _crossing_after(t, v, lo, f[0], False)
        if None in (r20, r80, f80, f20) or not (r20 <= a <= r80) or not (f80 <= f[0] <= f20):
            raise MeasError(f"pin: no whole 20-80 % edge in the period from {a:.6g} s (swing too small?)")
        rises.append(r80 - r20)
        falls.append(f20 - f80)
    return {"duty_pct": 100.0 * float(np.mean(highs)), "swing_v": float(np.min(swings)),
            "rise_ps": 1e12 * float(np.max(rises)), "fall_ps": 1e12 * float(np.max(falls)),
            "periods": len(highs),
            "duty_floor_pct": 100.0 * float(np.std(highs, ddof=1) / np.sqrt(len(highs))),
            "swing_floor_v": float(np.max(swings) - np.min(swings))}
