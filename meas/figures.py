"""Loop and divider figures: reference spur, power, divider periods, select window, lost edges."""

import math

import numpy as np

from .errors import MeasError
from .edges import in_window


def pm_tones_rad(out_edges, f_ref, t0, t1, harmonics=(1, 2)):
    """Peak phase deviation in rad of the output's phase modulation at h * f_ref, h in harmonics.

    The window is cut to a whole number of reference periods from t0. The output's
    rising edges t_i (i = 0, 1, ...) in it are fitted by least squares with
        t_i = a + b*i + sum_h (c_h cos(2 pi h f_ref t_i) + s_h sin(2 pi h f_ref t_i)),
    the straight line a + b*i removing the frequency (b is the output period) and the
    sines the modulation; the time deviation hypot(c_h, s_h) becomes phase as
    2 pi hypot(c_h, s_h) / b.
    """
    if not f_ref > 0:
        raise MeasError("reference frequency must be positive")
    n_ref = math.floor((t1 - t0) * f_ref * (1 + 1e-12))
    if n_ref < 2:
        raise MeasError(f"window holds {n_ref} reference periods, at least 2 needed for a spur")
    e = in_window(out_edges, t0, t0 + n_ref / f_ref)
    need = 4 * max(harmonics) * n_ref
    if len(e) < need:
        raise MeasError(f"{len(e)} output edges in {n_ref} reference periods, at least {need} needed")
    i = np.arange(len(e), dtype=float)
    cols = [np.ones_like(i), i / len(e)]
    for h in harmonics:
        w = 2 * np.pi * h * f_ref * (e - e[0])
        cols += [np.cos(w), np.sin(w)]
    m = np.column_stack(cols)
    coef, _, rank, _ = np.linalg.lstsq(m, e - e[0], rcond=None)
    if rank < m.shape[1]:
        raise MeasError("spur fit is singular")
    period = coef[1] / len(e)
    if not period > 0:
        raise MeasError("output edges do not advance in time")
    amp = {}
    for j, h in enumerate(harmonics):
        c, s = coef[2 + 2 * j], coef[3 + 2 * j]
        amp[h] = float(2 * np.pi * math.hypot(c, s) / period)
    return amp


def ref_spur_dbc(out_edges, f_ref, t0, t1, harmonic=1):
    """Reference spur in dBc: a single-tone PM of peak deviation A rad has sidebands of
    20 log10(A / 2) dBc. harmonic=2 gives the spur at 2 f_ref."""
    a = pm_tones_rad(out_edges, f_ref, t0, t1, harmonics=(1, 2))[harmonic]
    if a <= 0:
        raise MeasError("spur amplitude is exactly zero")
    return 20 * math.log10(a / 2)


def power_mw(t, v_supply, i_supply, t0, t1):
    """Mean of -v * i over [t0, t1] (ngspice's source current is negative when it delivers),
    time-weighted by the trapezoid rule, in mW. The ends are interpolated."""
    t = np.asarray(t, dtype=float)
    p = -np.asarray(v_supply, dtype=float) * np.asarray(i_supply, dtype=float)
    if not (len(t) == len(p) and np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
        raise MeasError("power: time, voltage and current differ in length or hold NaN")
    if not t0 < t1:
        raise MeasError(f"empty window: t0 = {t0} is not before t1 = {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"window [{t0}, {t1}] reaches beyond the data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    return float(np.trapezoid(pw, tw) / (t1 - t0) * 1e3)


def period_counts(ck_edges, out_edges):
    """Length of each output period in clock periods: the clock edges in (o_j, o_j+1]."""
    ck = np.sort(np.asarray(ck_edges, dtype=float))
    out = np.asarray(out_edges, dtype=float)
    k = np.searchsorted(ck, out, side="right")
    return np.diff(k)


def divider_check(ck_edges, out_edges, expected_pattern, skip=0, periods=None):
    """Count of output periods that differ from the cyclic expected_pattern (lengths in
    clock periods), over `periods` periods after the first `skip`.

    The pattern is aligned at the rotation that gives the fewest wrong periods (the
    smallest rotation on a tie). When periods is given and the output falls short of
    them while the clock runs on long enough to hold them, each missing period counts
    as wrong; if the clock itself ends first the check cannot be made. The clock is
    long enough when it holds the longest run of `periods` pattern entries after the
    first judged output edge, or the longest pattern entry for each missing period
    after the last output edge.
    """
    pattern = np.asarray(expected_pattern, dtype=int)
    if len(pattern) == 0 or np.any(pattern < 1):
        raise MeasError("expected pattern must be a non-empty list of positive counts")
    if skip < 0 or (periods is not None and periods < 1):
        raise MeasError("skip must be >= 0 and periods >= 1")
    ck = np.sort(np.asarray(ck_edges, dtype=float))
    out = np.asarray(out_edges, dtype=float)
    counts = period_counts(ck, out)[skip:]
    if periods is None:
        if len(counts) < len(pattern):
            raise MeasError(f"{len(counts)} output periods after skipping {skip}, fewer than one pattern")
        periods = len(counts)
    counts = counts[:periods]
    missing = periods - len(counts)
    if missing > 0:
        last = out[-1] if len(out) else -np.inf
        tail = len(ck) - np.searchsorted(ck, last, side="right")
        # the clock edges the missing periods (and any unskipped start) would hold at most
        behind = max(0, skip - max(len(out) - 1, 0))
        due = np.inf
        if len(out) > skip:
            ahead = len(ck) - np.searchsorted(ck, out[skip], side="right")
            cyc = np.resize(pattern, periods + len(pattern))
            sums = np.convolve(cyc, np.ones(periods, dtype=int), mode="valid")[:len(pattern)]
            due = int(np.max(sums)) - ahead
        if tail < pattern.max() * (missing + behind) and due > 0:
            raise MeasError(f"clock ends before the {periods} periods asked for: "
                            f"{len(counts)} complete, {tail} clock edges after the last output edge")
    wrong = 0
    if len(counts):
        idx = np.arange(len(counts))
        wrong = min(int(np.sum(counts != pattern[(idx + r) % len(pattern)])) for r in range(len(pattern)))
    return wrong + missing


def window_margins_ps(fall_k_times, sel_change_times, T, guard=150e-12):
    """Select-window margin of each swallow, in ps: T - guard - (t_sel - t_fall_k), each
    select change paired with the latest fall of phase k at or before it."""
    falls = np.sort(np.asarray(fall_k_times, dtype=float))
    sel = np.asarray(sel_change_times, dtype=float)
    if not T > 0:
        raise MeasError("period T must be positive")
    if len(sel) == 0:
        raise MeasError("no select change")
    k = np.searchsorted(falls, sel, side="right") - 1
    if np.any(k < 0):
        raise MeasError("a select change has no preceding fall of its phase")
    return (T - guard - (sel - falls[k])) * 1e12


def window_margin_ps(fall_k_times, sel_change_times, T, guard=150e-12):
    """The smallest select-window margin over the swallows, in ps."""
    return float(np.min(window_margins_ps(fall_k_times, sel_change_times, T, guard)))


def lost_edges(in_edges, out_edges, ratio, t0, t1):
    """Output edges lost by a divide-by-ratio stage over [t0, t1]: expected - counted
    (negative: extra edges).

    Counting starts at the first output edge o_1 in the window: expected is
    floor(n_in / ratio), n_in the input edges in (o_1, t1]; counted is the output
    edges in (o_1, i_last + T_in], i_last the last of those input edges and T_in the
    mean input period, as each output edge follows its input edge by less than one
    input period (an input edge just after t1 then brings no output edge in). With no output edge in the window,
    every input edge in it counts and counted is 0. The data must run on at least
    one input period beyond t1.
    """
    if ratio < 1 or int(ratio) != ratio:
        raise MeasError("ratio must be a positive integer")
    allin = np.sort(np.asarray(in_edges, dtype=float))
    ins = in_window(allin, t0, t1)
    if len(ins) < 2 * ratio:
        raise MeasError(f"{len(ins)} input edges in the window, at least {2 * ratio} needed")
    t_in = float(np.mean(np.diff(ins)))
    if allin[-1] < t1 + t_in:
        raise MeasError("the input edges end less than one input period after t1")
    out = np.sort(np.asarray(out_edges, dtype=float))
    outs = in_window(out, t0, t1)
    if len(outs) == 0:
        return len(ins) // int(ratio)
    o1 = outs[0]
    counted_in = ins[ins > o1]
    n_in = len(counted_in)
    end = (counted_in[-1] if n_in else o1) + t_in
    counted = int(np.sum((out > o1) & (out <= end)))
    return n_in // int(ratio) - counted
