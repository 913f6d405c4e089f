"""Command-line subcommands of the lock runs: pmspur, counts, rest, corrections, value, edgetimes, transition, settle."""

import math

import numpy as np

from .errors import MeasError
from .edges import edges, in_window, phase_errors_ps
from .loop import (phase_spur_dbc, phase_tones_rad, count_errors, cycle_changes, rest_error_ps, rest_past_cycles_ps, wrong_corrections,
                   waveform_values, transition_times_ps, settle_time, track_floor_ps)

UNITS = {"rad": 1.0, "cycles": 2 * math.pi}


def _edges(traces, col, level, rising=True):
    t, v = traces.get(col)
    return edges(t, v, level, rising)


def cmd_pmspur(a, tr):
    t, p = tr.get(a.phase)
    p = p * UNITS[a.unit]
    amp = phase_tones_rad(t, p, a.f_ref, a.t0, a.t1, harmonics=(1, 2))
    for h in amp:
        if amp[h] <= 0:
            raise MeasError(f"spur amplitude at {h} f_ref is exactly zero")
    return [("ref_spur_dbc", phase_spur_dbc(t, p, a.f_ref, a.t0, a.t1)),
            ("ref_spur_2_dbc", 20 * math.log10(amp[2] / 2))]


def cmd_counts(a, tr):
    errors, found = count_errors(_edges(tr, a.ck, a.level), _edges(tr, a.fb, a.level), a.n, a.t0, a.t1, a.periods)
    return [("count_errors", errors), ("periods", found)]


def cmd_rest(a, tr):
    t, v = tr.get(a.vint)
    err, dv = cycle_changes(_edges(tr, a.ref, a.level), _edges(tr, a.fb, a.level), t, v, a.t0, a.t1)
    one_way = not (np.any(dv < 0) and np.any(dv > 0))
    if one_way and a.max_past_ps > 0:
        rest, past = rest_past_cycles_ps(err, dv, a.max_past_ps)
        return [("rest_error_ps", rest), ("past_ps", past), ("cycles", len(err))]
    rest, width = rest_error_ps(err, dv)
    return [("rest_error_ps", rest), ("bracket_ps", width), ("past_ps", 0.0), ("cycles", len(err))]


def cmd_corrections(a, tr):
    t, v = tr.get(a.vint)
    wrong, judged = wrong_corrections(_edges(tr, a.ref, a.level), _edges(tr, a.fb, a.level), t, v,
                                      a.rest_ps, a.t0, a.t1, a.threshold_ps)
    return [("wrong_corrections", wrong), ("judged", judged)]


def cmd_transition(a, tr):
    t, v = tr.get(a.sig)
    rise = transition_times_ps(t, v, a.low, a.high, a.t0, a.t1, rising=True)
    fall = transition_times_ps(t, v, a.low, a.high, a.t0, a.t1, rising=False)
    return [("rise_ps", float(np.mean(rise))), ("fall_ps", float(np.mean(fall))),
            ("rise_max_ps", float(np.max(rise))), ("fall_max_ps", float(np.max(fall))),
            ("rises", len(rise)), ("falls", len(fall))]


def cmd_floor(a, tr):
    ref, fb = _edges(tr, a.ref, a.level), _edges(tr, a.fb, a.level)
    err = phase_errors_ps(ref, fb, a.t0, a.t1)
    return [("floor_ps", track_floor_ps(in_window(fb, a.t0, a.t1), err)), ("fb_edges", len(err))]


def cmd_settle(a, tr):
    ref, fb = _edges(tr, a.ref, a.level), _edges(tr, a.fb, a.level)
    err = phase_errors_ps(ref, fb, a.t0, a.t1)
    return [("settle_s", settle_time(in_window(fb, a.t0, a.t1), err, a.bound_ps)), ("fb_edges", len(err))]


def cmd_value(a, tr):
    t, v = tr.get(a.sig)
    s = waveform_values(t, v, a.t0, a.t1)
    return [("first", s["first"]), ("last", s["last"]), ("mean", s["mean"]), ("pp", s["pp"]),
            ("drift", s["last"] - s["first"]), ("absmax", s["absmax"])]


def cmd_edgetimes(a, tr):
    e = in_window(_edges(tr, a.sig, a.level), a.t0, a.t1)
    if len(e) < a.last:
        raise MeasError(f"{len(e)} edges of {a.sig} in the window, {a.last} asked for")
    out = [("edges", len(e))]
    out += [(f"last_{k}", float(e[-1 - k])) for k in range(a.last)]
    return out


def add_commands(add):
    """Register the subcommands through cli.parser's add(name, func, help, level, window)."""
    s = add("pmspur", cmd_pmspur, "reference spur from a phase waveform", level=False, window="required")
    s.add_argument("--phase", required=True, help="excess phase column")
    s.add_argument("--unit", choices=sorted(UNITS), required=True)
    s.add_argument("--f-ref", type=float, required=True)

    s = add("counts", cmd_counts, "fb periods other than n clock periods", window="required")
    s.add_argument("--ck", required=True)
    s.add_argument("--fb", required=True)
    s.add_argument("--n", type=int, required=True)
    s.add_argument("--periods", type=int, required=True, help="fb periods expected in the window")

    s = add("rest", cmd_rest, "phase error where vint's change per cycle crosses zero", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)
    s.add_argument("--vint", required=True)
    s.add_argument("--max-past-ps", type=float, default=0.0,
                   help="where every cycle moves vint one way, the rest from a line through them, at most this far past them; 0: refused")

    s = add("corrections", cmd_corrections, "cycles whose vint moved against the phase error", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)
    s.add_argument("--vint", required=True)
    s.add_argument("--rest-ps", type=float, required=True, help="the loop's rest error, signed, positive: fb lags")
    s.add_argument("--threshold-ps", type=float, default=30.0)

    s = add("value", cmd_value, "first, last, mean and peak-to-peak of a waveform", level=False, window="required")
    s.add_argument("--sig", required=True)

    s = add("edgetimes", cmd_edgetimes, "times of the last rising edges in the window", window="required")
    s.add_argument("--sig", required=True)
    s.add_argument("--last", type=int, default=3)

    s = add("transition", cmd_transition, "rise and fall times between two levels", level=False, window="required")
    s.add_argument("--sig", required=True)
    s.add_argument("--low", type=float, required=True, help="lower level in V, e.g. 0.1 vdd")
    s.add_argument("--high", type=float, required=True, help="upper level in V, e.g. 0.9 vdd")

    s = add("floor", cmd_floor, "rms spread of fb - ref about a second-order settling over the window", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)

    s = add("settle", cmd_settle, "first fb edge from which the phase error stays within a bound", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)
    s.add_argument("--bound-ps", type=float, required=True)


def write_track(path, fb, err):
    """Two columns, fb edge time (s) and fb - ref (ps), with a header line."""
    try:
        np.savetxt(path, np.column_stack([fb, err]), fmt="%.12e", header="time_s fb_minus_ref_ps", comments="")
    except OSError as e:
        raise MeasError(f"cannot write {path}: {e.strerror}") from None
