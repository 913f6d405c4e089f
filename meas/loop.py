"""Lock-run figures: spur from a phase waveform, divider counts, correction signs, waveform values."""

import math

import numpy as np

from .errors import MeasError
from .edges import in_window, phase_errors_ps
from .figures import period_counts


def _trace(t, v, what):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasError(f"{what}: time and values differ in shape")
    if len(t) < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError(f"{what}: fewer than 2 samples, or NaN")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{what}: time decreases")
    return t, v


def phase_tones_rad(t, phase_rad, f_ref, t0, t1, harmonics=(1, 2), points=256):
    """Peak deviation in rad of a phase waveform's tones at h * f_ref, h in harmonics.

    The window is cut to a whole number of reference periods from t0, the phase is
    resampled on a uniform grid of `points` a reference period (linear interpolation
    between the simulator's time points), and fitted by least squares with a straight
    line (the frequency offset) plus sines at each harmonic.
    """
    t, p = _trace(t, phase_rad, "phase")
    if not f_ref > 0:
        raise MeasError("reference frequency must be positive")
    n_ref = math.floor((t1 - t0) * f_ref * (1 + 1e-12))
    if n_ref < 2:
        raise MeasError(f"window holds {n_ref} reference periods, at least 2 needed for a spur")
    t_end = t0 + n_ref / f_ref
    if t0 < t[0] or t_end > t[-1]:
        raise MeasError(f"window [{t0}, {t_end}] reaches beyond the data [{t[0]}, {t[-1]}]")
    grid = t0 + np.arange(n_ref * points) / (points * f_ref)
    y = np.interp(grid, t, p)
    x = (grid - t0) * f_ref
    cols = [np.ones_like(x), x]
    for h in harmonics:
        cols += [np.cos(2 * np.pi * h * x), np.sin(2 * np.pi * h * x)]
    m = np.column_stack(cols)
    coef, _, rank, _ = np.linalg.lstsq(m, y - y[0], rcond=None)
    if rank < m.shape[1]:
        raise MeasError("spur fit is singular")
    return {h: float(math.hypot(coef[2 + 2 * j], coef[3 + 2 * j])) for j, h in enumerate(harmonics)}


def phase_spur_dbc(t, phase_rad, f_ref, t0, t1, harmonic=1):
    """Sideband of the phase waveform's tone at harmonic * f_ref in dBc: 20 log10(A / 2)."""
    a = phase_tones_rad(t, phase_rad, f_ref, t0, t1, harmonics=(1, 2))[harmonic]
    if a <= 0:
        raise MeasError("spur amplitude is exactly zero")
    return 20 * math.log10(a / 2)


def count_errors(ck_edges, fb_edges, n, t0, t1, periods):
    """fb periods in [t0, t1] other than n clock periods, with each missing period counted.

    The periods run between successive fb edges in the window, each counted as the
    clock edges in (fb_j, fb_j+1]. Returns (errors, periods found).
    """
    if n < 1 or periods < 1:
        raise MeasError("n and periods must be positive")
    fb = in_window(fb_edges, t0, t1)
    ck = in_window(ck_edges, t0, t1)
    if len(ck) < n:
        raise MeasError(f"{len(ck)} clock edges in the window, fewer than one period of {n}")
    counts = period_counts(ck, fb) if len(fb) > 1 else np.array([], dtype=int)
    if len(counts) > periods:
        raise MeasError(f"{len(counts)} fb periods in the window, more than the {periods} expected")
    return int(np.sum(counts != n)) + periods - len(counts), len(counts)


def wrong_corrections(ref_edges, fb_edges, t_vint, vint, static_ps, t0, t1, threshold_ps=30.0):
    """Cycles whose phase error lies more than threshold_ps from static_ps and in which
    vint moved against that difference.

    The cycle of a reference edge r_j in [t0, t1] has the phase error fb - r_j of its
    nearest fb edge (positive: fb lags) and vint's change from the midpoint before r_j
    to the midpoint after it. fb lagging beyond the static error must raise vint. Both
    neighbours of every judged reference edge must be in the data. Returns (wrong,
    judged), judged being the cycles beyond the threshold.
    """
    t, v = _trace(t_vint, vint, "vint")
    ref = np.sort(np.asarray(ref_edges, dtype=float))
    if not np.isfinite(static_ps):
        raise MeasError("static error is not a number")
    k = np.nonzero((ref >= t0) & (ref <= t1))[0]
    if len(k) < 1:
        raise MeasError("no reference edge in the window")
    if k[0] < 1 or k[-1] > len(ref) - 2:
        raise MeasError("a judged reference edge has no neighbour before or after it")
    before = 0.5 * (ref[k - 1] + ref[k])
    after = 0.5 * (ref[k] + ref[k + 1])
    if before[0] < t[0] or after[-1] > t[-1]:
        raise MeasError("vint does not cover the judged cycles")
    fb = np.sort(np.asarray(fb_edges, dtype=float))
    if len(fb) < 1:
        raise MeasError("no fb edge")
    idx = np.searchsorted(fb, ref[k])
    lo, hi = np.clip(idx - 1, 0, len(fb) - 1), np.clip(idx, 0, len(fb) - 1)
    near = np.where(np.abs(fb[lo] - ref[k]) <= np.abs(fb[hi] - ref[k]), fb[lo], fb[hi])
    err = (near - ref[k]) * 1e12
    if np.any(np.abs(err) > 0.5e12 * np.min(np.diff(ref))):
        raise MeasError("an fb edge is more than half a reference period from its reference edge")
    diff = err - static_ps
    dv = np.interp(after, t, v) - np.interp(before, t, v)
    judged = np.abs(diff) > threshold_ps
    return int(np.sum(judged & (diff * dv < 0))), int(np.sum(judged))


def waveform_values(t, v, t0, t1):
    """first, last (interpolated at t0 and t1), mean (trapezoid), peak-to-peak of the
    samples and ends in [t0, t1]."""
    t, v = _trace(t, v, "signal")
    if not t0 < t1:
        raise MeasError(f"empty window: t0 = {t0} is not before t1 = {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"window [{t0}, {t1}] reaches beyond the data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return {"first": float(vw[0]), "last": float(vw[-1]), "mean": float(np.trapezoid(vw, tw) / (t1 - t0)),
            "pp": float(np.max(vw) - np.min(vw))}


def phase_track(ref_edges, fb_edges, t0, t1):
    """(fb edge times, fb - nearest ref edge in ps) over the fb edges in [t0, t1]."""
    fb = in_window(fb_edges, t0, t1)
    return fb, phase_errors_ps(ref_edges, fb_edges, t0, t1)
