"""Command-line subcommands of the lock runs: pmspur, counts, corrections, value, edgetimes."""

import math

import numpy as np

from .errors import MeasError
from .edges import edges, in_window
from .loop import phase_spur_dbc, phase_tones_rad, count_errors, wrong_corrections, waveform_values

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


def cmd_corrections(a, tr):
    t, v = tr.get(a.vint)
    wrong, judged = wrong_corrections(_edges(tr, a.ref, a.level), _edges(tr, a.fb, a.level), t, v,
                                      a.static_ps, a.t0, a.t1, a.threshold_ps)
    return [("wrong_corrections", wrong), ("judged", judged)]


def cmd_value(a, tr):
    t, v = tr.get(a.sig)
    s = waveform_values(t, v, a.t0, a.t1)
    return [("first", s["first"]), ("last", s["last"]), ("mean", s["mean"]), ("pp", s["pp"]),
            ("drift", s["last"] - s["first"])]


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

    s = add("corrections", cmd_corrections, "cycles whose vint moved against the phase error", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)
    s.add_argument("--vint", required=True)
    s.add_argument("--static-ps", type=float, required=True, help="settled phase error, signed, positive: fb lags")
    s.add_argument("--threshold-ps", type=float, default=30.0)

    s = add("value", cmd_value, "first, last, mean and peak-to-peak of a waveform", level=False, window="required")
    s.add_argument("--sig", required=True)

    s = add("edgetimes", cmd_edgetimes, "times of the last rising edges in the window", window="required")
    s.add_argument("--sig", required=True)
    s.add_argument("--last", type=int, default=3)


def write_track(path, fb, err):
    """Two columns, fb edge time (s) and fb - ref (ps), with a header line."""
    try:
        np.savetxt(path, np.column_stack([fb, err]), fmt="%.12e", header="time_s fb_minus_ref_ps", comments="")
    except OSError as e:
        raise MeasError(f"cannot write {path}: {e.strerror}") from None
