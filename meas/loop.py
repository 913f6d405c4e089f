"""Lock-run figures: spur from a phase waveform, divider counts, rest error, correction signs, edges, values."""

import math

import numpy as np

from .errors import MeasError
from .edges import edges, in_window, phase_errors_ps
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


def cycle_changes(ref_edges, fb_edges, t_vint, vint, t0, t1):
    """Phase error in ps and vint's change of each cycle whose reference edge lies in [t0, t1].

    The cycle of a reference edge r_j has the phase error fb - r_j of its nearest fb edge
    (positive: fb lags) and vint's change from the midpoint before r_j to the midpoint
    after it, where the pumps are idle. Both neighbours of every such reference edge
    must be in the data.
    """
    t, v = _trace(t_vint, vint, "vint")
    ref = np.sort(np.asarray(ref_edges, dtype=float))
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
    return err, np.interp(after, t, v) - np.interp(before, t, v)


def _cycles(err_ps, dv, least, what):
    """Phase errors and vint changes as two arrays of one shape, at least `least` cycles, no NaN."""
    e = np.asarray(err_ps, dtype=float)
    d = np.asarray(dv, dtype=float)
    if e.ndim != 1 or e.shape != d.shape or len(e) < least:
        raise MeasError(f"{what}: phase errors and vint changes differ in shape, or fewer than {least} cycles")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(d))):
        raise MeasError(f"{what}: NaN in the phase errors or vint changes")
    return e, d


def rest_error_ps(err_ps, dv):
    """Phase error at which vint's change per cycle crosses zero, and the bracket's width.

    Sorted by phase error, the cycles that lowered vint should lie below those that
    raised it. The two cycles of highest error that lowered vint and the two of lowest
    error that raised it are fitted by least squares with a line that bends at its
    root, dv = k_below (e - rest) below the root and k_above (e - rest) above it, since
    the up and down pumps need not match; the root is searched in 0.01 ps steps between
    the four cycles' errors. With a single cycle on one side, the crossing is
    interpolated linearly between the two bracketing cycles. The width is the error of
    the lowest cycle that raised vint less that of the highest that lowered it; it is
    negative where the two sets overlap. A cycle with no change at all takes no part.
    Raises MeasError when no cycle lowered or none raised vint, or when vint's change
    does not rise with the phase error over the cycles (a least-squares slope of zero
    or less).
    """
    e, d = _cycles(err_ps, dv, 2, "rest error")
    down, up = np.nonzero(d < 0)[0], np.nonzero(d > 0)[0]
    if len(down) < 1 or len(up) < 1:
        raise MeasError("rest error: vint's change never crosses zero over the cycles")
    if np.polyfit(e, d, 1)[0] <= 0:
        raise MeasError("rest error: vint's change does not rise with the phase error")
    down = down[np.argsort(-e[down])][:2]
    up = up[np.argsort(e[up])][:2]
    width = float(e[up[0]] - e[down[0]])
    if len(down) < 2 or len(up) < 2:
        a, b = down[0], up[0]
        return float(e[a] - d[a] * (e[b] - e[a]) / (d[b] - d[a])), width
    pick = np.concatenate((down, up))
    x, y = e[pick], d[pick]
    grid = np.arange(np.min(x), np.max(x) + 0.005, 0.01)
    cost = np.empty(len(grid))
    for j, r in enumerate(grid):
        u = x - r
        total = 0.0
        for side in (u < 0, u >= 0):
            if np.any(side) and np.any(u[side] != 0):
                k = np.sum(u[side] * y[side]) / np.sum(u[side] ** 2)
                total += np.sum((y[side] - k * u[side]) ** 2)
            else:
                total += np.sum(y[side] ** 2)
        cost[j] = total
    return float(grid[np.argmin(cost)]), width


def rest_past_cycles_ps(err_ps, dv, max_past_ps):
    """Rest error of a loop that tracks a drifting oscillator, and how far it lies past the cycles.

    A loop that follows a frequency ramp holds a steady phase error at which its integral
    pump still moves vint every cycle, so that every cycle moves vint one way and the rest
    error, where vint's change per cycle crosses zero, lies past them. A straight line
    dv = a + b e fitted by least squares over every cycle gives the rest as its root,
    -a / b. Returns (rest, past), past being the rest's distance from the nearest cycle.
    Raises MeasError unless every cycle that moved vint moved it the same way, when the
    line does not rise with the phase error, when its root lies among the cycles or on the
    side that their changes rule out, and when it lies more than max_past_ps past them.
    """
    e, d = _cycles(err_ps, dv, 3, "rest past the cycles")
    if not max_past_ps > 0:
        raise MeasError("rest past the cycles: the largest distance must be positive")
    lowered, raised = np.any(d < 0), np.any(d > 0)
    if lowered == raised:
        raise MeasError("rest past the cycles: the cycles do not all move vint one way")
    slope, intercept = np.polyfit(e, d, 1)
    if slope <= 0:
        raise MeasError("rest past the cycles: vint's change does not rise with the phase error")
    rest = -intercept / slope
    # every cycle lowered vint: the rest lies above them all; every cycle raised it: below
    past = rest - np.max(e) if lowered else np.min(e) - rest
    if past < 0:
        raise MeasError(f"rest past the cycles: the line's root, {rest:.1f} ps, does not lie past the cycles")
    if past > max_past_ps:
        raise MeasError(f"rest past the cycles: the line's root lies {past:.1f} ps past the cycles, more than {max_past_ps:g}")
    return float(rest), float(past)


def wrong_corrections(ref_edges, fb_edges, t_vint, vint, rest_ps, t0, t1, threshold_ps=30.0):
    """Cycles whose phase error lies more than threshold_ps from rest_ps and in which
    vint moved against that difference, as (wrong, judged).

    The cycles are those of cycle_changes. fb lagging beyond the rest error must
    raise vint. judged counts the cycles beyond the threshold.
    """
    if not np.isfinite(rest_ps):
        raise MeasError("rest error is not a number")
    err, dv = cycle_changes(ref_edges, fb_edges, t_vint, vint, t0, t1)
    diff = err - rest_ps
    judged = np.abs(diff) > threshold_ps
    return int(np.sum(judged & (diff * dv < 0))), int(np.sum(judged))


def transition_times_ps(t, v, low, high, t0, t1, rising=True):
    """10-to-90 style transition times in ps of every whole edge in [t0, t1].

    A rising edge runs from the last rising crossing of low to the first rising
    crossing of high after it, with no other crossing of either level between;
    falling edges mirror this. Raises MeasError when no whole edge lies in the window.
    """
    t, v = _trace(t, v, "signal")
    if not low < high:
        raise MeasError(f"low level {low} is not below high level {high}")
    first, second = (low, high) if rising else (high, low)
    c1 = edges(t, v, first, rising)
    c2 = edges(t, v, second, rising)
    out = []
    for x in c2:
        if not t0 <= x <= t1:
            continue
        k = np.searchsorted(c1, x, side="right") - 1
        if k < 0 or c1[k] < t0:
            continue
        j = np.searchsorted(c2, x, side="left")
        if j > 0 and c2[j - 1] > c1[k]:
            continue
        out.append((x - c1[k]) * 1e12)
    if not out:
        raise MeasError(f"no whole {'rising' if rising else 'falling'} edge between {low} and {high} V in the window")
    return np.array(out)


def settle_time(fb_times, err_ps, bound_ps):
    """Time of the first fb edge from which every phase error to the end stays within
    bound_ps. Raises MeasError when the last one is beyond it."""
    f = np.asarray(fb_times, dtype=float)
    e = np.asarray(err_ps, dtype=float)
    if f.shape != e.shape or len(f) < 1:
        raise MeasError("settle time: no fb edge, or times and errors differ in shape")
    if not bound_ps > 0:
        raise MeasError("settle time: the bound must be positive")
    out = np.nonzero(np.abs(e) > bound_ps)[0]
    if len(out) and out[-1] == len(e) - 1:
        raise MeasError(f"the phase error is beyond {bound_ps} ps at the window's last fb edge")
    return float(f[out[-1] + 1] if len(out) else f[0])


def _settling_cost(x, e, tau, omega, tau2=None):
    """Squared residual of e about a + exp(-x/tau) (b cos(omega x) + c sin(omega x)), or with
    tau2 given, about a + b exp(-x/tau) + c exp(-x/tau2); omega = 0 takes a + (b + c x / x_end)
    exp(-x/tau), the critically damped case."""
    decay = np.exp(-x / tau)
    if tau2 is not None:
        third = np.exp(-x / tau2)
        second = decay
    elif omega > 0:
        second, third = decay * np.cos(omega * x), decay * np.sin(omega * x)
    else:
        second, third = decay, decay * x / x[-1]
    m = np.column_stack((np.ones_like(x), second, third))
    coef, _, _, _ = np.linalg.lstsq(m, e, rcond=None)
    return float(np.sum((e - m @ coef) ** 2))


def track_floor_ps(times, err_ps):
    """rms residual in ps of a phase-error track about a second-order loop's settling after a
    step: the spread that its smooth transient does not explain.

    The settling is either a damped oscillation, a + exp(-x/tau) (b cos(w x) + c sin(w x)),
    or two real decays, a + b exp(-x/tau_1) + c exp(-x/tau_2), with x = t - t_0. a, b and c
    are least-squares values for each point of a grid: tau from a tenth to a hundred times
    the track's span, w from 0 to one turn over the span (w = 0 takes a + (b + c x) exp(-x/tau)).
    The six best points of each form are refined eight times between their neighbours, and
    the smaller residual is kept; the rms divides by the points less 5. A single decay,
    a + b exp(-x/tau), is the case c = 0 of both forms. The limit of one turn keeps a cycle's
    own error out of the fit: the loop's bandwidth allows no faster settling over the ten
    cycles of a step. Needs at least 7 points.
    """
    t = np.asarray(times, dtype=float)
    e = np.asarray(err_ps, dtype=float)
    if t.ndim != 1 or t.shape != e.shape:
        raise MeasError("floor: times and errors differ in shape")
    if len(t) < 7:
        raise MeasError(f"floor: {len(t)} fb edges, at least 7 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise MeasError("floor: NaN in the track")
    span = t[-1] - t[0]
    if not span > 0 or np.any(np.diff(t) <= 0):
        raise MeasError("floor: the fb edges do not advance in time")
    x = t - t[0]

    # search one form over a grid of two parameters, then refine about its six best points
    def refine(first, second, j, k, cost):
        for _ in range(8):
            first = np.linspace(first[max(j - 1, 0)], first[min(j + 1, len(first) - 1)], 9)
            second = np.linspace(second[max(k - 1, 0)], second[min(k + 1, len(second) - 1)], 9)
            table = np.array([[cost(p, q) for q in second] for p in first])
            j, k = np.unravel_index(int(np.argmin(table)), table.shape)
        return float(table[j, k])

    def search(first, second, cost):
        table = np.array([[cost(p, q) for q in second] for p in first])
        starts = np.argsort(table, axis=None)[:6]
        return min(refine(first, second, *np.unravel_index(int(i), table.shape), cost) for i in starts)

    # fit both forms
    taus = span * np.logspace(-1, 2, 61)
    turns = 2 * np.pi / span * np.linspace(0.0, 1.0, 25)
    oscillation = search(taus, turns, lambda tau, w: _settling_cost(x, e, tau, w))
    decays = search(taus, taus, lambda tau, tau2: _settling_cost(x, e, tau, 0.0, tau2) if tau2 > tau * 1.001
                    else _settling_cost(x, e, tau, 0.0))
    return float(np.sqrt(min(oscillation, decays) / (len(e) - 5)))


def waveform_values(t, v, t0, t1):
    """first, last (interpolated at t0 and t1), mean (trapezoid), peak-to-peak and largest
    absolute value of the samples and ends in [t0, t1]."""
    t, v = _trace(t, v, "signal")
    if not t0 < t1:
        raise MeasError(f"empty window: t0 = {t0} is not before t1 = {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasError(f"window [{t0}, {t1}] reaches beyond the data [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return {"first": float(vw[0]), "last": float(vw[-1]), "mean": float(np.trapezoid(vw, tw) / (t1 - t0)),
            "pp": float(np.max(vw) - np.min(vw)), "absmax": float(np.max(np.abs(vw)))}


def phase_track(ref_edges, fb_edges, t0, t1):
    """(fb edge times, fb - nearest ref edge in ps) over the fb edges in [t0, t1]."""
    fb = in_window(fb_edges, t0, t1)
    return fb, phase_errors_ps(ref_edges, fb_edges, t0, t1)
