"""Command line: `python3 -m meas SUBCOMMAND FILE... options`.

Prints figures as `name = number` lines on stdout, nothing else. Exits 1 with a
message on stderr when a figure cannot be measured (argument errors exit 2).
"""

import argparse
import math
import sys

import numpy as np

from .errors import MeasError
from .wrdata import read_wrdata
from .edges import edges, in_window, frequency_hz, freq_error_ppm, duty_pct, static_phase_error_ps, phase_errors_ps, pulse_widths
from .figures import pm_tones_rad, power_mw, period_counts, divider_check, window_margins_ps, lost_edges
from . import loopcli
from . import startupcli


def _names(text):
    names = [n for n in text.split(",") if n]
    if not names:
        raise argparse.ArgumentTypeError("empty list of names")
    return names


def _ints(text):
    try:
        return [int(x) for x in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of integers: {text}") from None


def _window(args, traces, col):
    """t0, t1 from the options, defaulting to the span of the column's data."""
    t, _ = traces.get(col)
    t0 = t[0] if args.t0 is None else args.t0
    t1 = t[-1] if args.t1 is None else args.t1
    if not t0 < t1:
        raise MeasError(f"empty window: t0 = {t0} is not before t1 = {t1}")
    return t0, t1


def _edges(traces, col, level, rising=True):
    t, v = traces.get(col)
    return edges(t, v, level, rising)


def cmd_edges(a, tr):
    t0, t1 = _window(a, tr, a.sig)
    return [("edges", len(in_window(_edges(tr, a.sig, a.level, not a.falling), t0, t1)))]


def cmd_freq(a, tr):
    t0, t1 = _window(a, tr, a.sig)
    e = _edges(tr, a.sig, a.level)
    out = [("freq_hz", frequency_hz(e, t0, t1))]
    if a.f_target is not None:
        ppm = freq_error_ppm(e, a.f_target, t0, t1)
        out += [("freq_error_ppm", abs(ppm)), ("freq_error_ppm_signed", ppm)]
    return out


def cmd_duty(a, tr):
    t0, t1 = _window(a, tr, a.sig)
    return [("duty_pct", duty_pct(_edges(tr, a.sig, a.level), _edges(tr, a.sig, a.level, False), t0, t1))]


def cmd_phase(a, tr):
    t0, t1 = _window(a, tr, a.fb)
    err = static_phase_error_ps(_edges(tr, a.ref, a.level), _edges(tr, a.fb, a.level), t0, t1)
    return [("static_phase_error_ps", abs(err)), ("phase_error_ps_signed", err)]


def cmd_track(a, tr):
    t0, t1 = _window(a, tr, a.fb)
    fb = _edges(tr, a.fb, a.level)
    err = phase_errors_ps(_edges(tr, a.ref, a.level), fb, t0, t1)
    if a.write:
        loopcli.write_track(a.write, in_window(fb, t0, t1), err)
    return [("phase_error_max_ps", float(np.max(np.abs(err)))), ("fb_edges", len(err))]


def cmd_pulses(a, tr):
    t0, t1 = _window(a, tr, a.sig)
    w = pulse_widths(_edges(tr, a.sig, a.level), _edges(tr, a.sig, a.level, False), t0, t1)
    if len(w) < 1:
        raise MeasError(f"no whole pulse of {a.sig} in the window")
    return [("pulses", len(w)), ("pulse_min_ps", float(np.min(w)) * 1e12), ("pulse_max_ps", float(np.max(w)) * 1e12)]


def cmd_lockplot(a, tr):
    from .plots import lock_plot
    return [("plotted_fb_edges", lock_plot(tr, a.png, a.ref, a.fb, a.level, a.t1, a.title))]


def cmd_spur(a, tr):
    t0, t1 = _window(a, tr, a.sig)
    amp = pm_tones_rad(_edges(tr, a.sig, a.level), a.f_ref, t0, t1, harmonics=(1, 2))
    for h in amp:
        if amp[h] <= 0:
            raise MeasError(f"spur amplitude at {h} f_ref is exactly zero")
    return [("ref_spur_dbc", 20 * math.log10(amp[1] / 2)), ("ref_spur_2_dbc", 20 * math.log10(amp[2] / 2))]


def cmd_power(a, tr):
    t, i = tr.get(a.i)
    if a.v is not None:
        tv, v = tr.get(a.v)
        if len(tv) != len(t) or np.any(tv != t):
            if tv[0] > t[0] or tv[-1] < t[-1]:
                raise MeasError(f"{a.v} does not cover the time span of {a.i}")
            v = np.interp(t, tv, v)
    else:
        v = np.full_like(i, a.v_value)
    t0, t1 = _window(a, tr, a.i)
    return [("power_mw", power_mw(t, v, i, t0, t1))]


def cmd_divider(a, tr):
    ck = _edges(tr, a.ck, a.level)
    out = _edges(tr, a.out, a.level)
    if a.t0 is not None:
        ck, out = ck[ck >= a.t0], out[out >= a.t0]
    wrong = divider_check(ck, out, a.pattern, skip=a.skip, periods=a.periods)
    return [("miscounts", wrong), ("periods", a.periods)]


def cmd_window(a, tr):
    if len(a.codes) != len(a.ph):
        raise MeasError(f"{len(a.ph)} phases but {len(a.codes)} codes")
    if len(set(a.codes)) != len(a.codes):
        raise MeasError("two phases share a select code")
    t0, t1 = _window(a, tr, a.sel[0])
    if a.ck is not None:
        period = 1 / frequency_hz(_edges(tr, a.ck, a.level), t0, t1)
    else:
        period = a.period
    falls = [_edges(tr, p, a.level, rising=False) for p in a.ph]
    nbit = len(a.sel)
    margins = []
    for j, bit in enumerate(a.sel):
        for rising in (True, False):
            for tc in in_window(_edges(tr, bit, a.level, rising), t0, t1):
                code = 0
                for m, other in enumerate(a.sel):
                    if m == j:
                        b = 0 if rising else 1          # the changing bit's value before the change
                    else:
                        t, v = tr.get(other)
                        b = int(np.interp(tc, t, v) > a.level)
                    code |= b << (nbit - 1 - m)
                if code not in a.codes:
                    raise MeasError(f"select code {code} at t = {tc} selects no phase")
                k = a.codes.index(code)
                margins.append(window_margins_ps(falls[k], [tc], period, a.guard)[0])
    if not margins:
        raise MeasError("no select change in the window")
    return [("window_margin_ps", min(margins)), ("swallows", len(margins))]


def cmd_lost(a, tr):
    t0, t1 = _window(a, tr, a.inp)
    ein, eout = _edges(tr, a.inp, a.level), _edges(tr, a.out, a.level)
    d = lost_edges(ein, eout, a.ratio, t0, t1)
    o = in_window(eout, t0, t1)
    counts = period_counts(ein, o)
    return [("lost_edges", max(d, 0)), ("extra_edges", max(-d, 0)),
            ("wrong_periods", int(np.sum(counts != a.ratio)))]


def parser():
    p = argparse.ArgumentParser(prog="python3 -m meas", description="FALIX measurements on ngspice wrdata files.")
    sub = p.add_subparsers(dest="cmd", required=True)

    def add(name, func, helptext, level=True, window="optional"):
        s = sub.add_parser(name, help=helptext)
        s.add_argument("files", nargs="+", help="wrdata files (set wr_singlescale, set wr_vecnames)")
        if level:
            s.add_argument("--level", type=float, required=True, help="crossing level in V")
        s.add_argument("--t0", type=float, required=(window == "required"), help="window start in s")
        if window != "t0":
            s.add_argument("--t1", type=float, required=(window == "required"), help="window end in s")
        s.set_defaults(func=func)
        return s

    s = add("edges", cmd_edges, "count of crossings")
    s.add_argument("--sig", required=True)
    s.add_argument("--falling", action="store_true")

    s = add("freq", cmd_freq, "frequency and its error", window="required")
    s.add_argument("--sig", required=True)
    s.add_argument("--f-target", type=float)

    s = add("duty", cmd_duty, "duty cycle", window="required")
    s.add_argument("--sig", required=True)

    s = add("phase", cmd_phase, "static phase error of fb against ref", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)

    s = add("track", cmd_track, "largest phase error of fb against ref, edge by edge", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)
    s.add_argument("--write", help="file for the track: fb edge time, fb - ref in ps")

    s = add("pulses", cmd_pulses, "count and widths of the high pulses that start in the window", window="required")
    s.add_argument("--sig", required=True)

    s = add("lockplot", cmd_lockplot, "PNG of the lock transient: fb - ref, vint, vprop", window="required")
    s.add_argument("--ref", required=True)
    s.add_argument("--fb", required=True)
    s.add_argument("--png", required=True)
    s.add_argument("--title", default="")

    s = add("spur", cmd_spur, "reference spur from the output edges' phase modulation", window="required")
    s.add_argument("--sig", required=True)
    s.add_argument("--f-ref", type=float, required=True)

    s = add("power", cmd_power, "mean supply power", level=False, window="required")
    s.add_argument("--i", required=True, help="supply source current column, e.g. i(vdd)")
    g = s.add_mutually_exclusive_group(required=True)
    g.add_argument("--v", help="supply voltage column")
    g.add_argument("--v-value", type=float, help="supply voltage in V, constant")

    s = add("divider", cmd_divider, "wrong divider periods against an expected pattern", window="t0")
    s.add_argument("--ck", required=True)
    s.add_argument("--out", required=True)
    s.add_argument("--pattern", type=_ints, required=True, help="period lengths in clock periods, e.g. 3,3,4,4,4,4,4,4")
    s.add_argument("--skip", type=int, default=0)
    s.add_argument("--periods", type=int, required=True)

    s = add("window", cmd_window, "select-window margin of the swallows")
    s.add_argument("--ph", type=_names, required=True, help="phase columns, e.g. ph0,ph1,ph2,ph3")
    s.add_argument("--sel", type=_names, required=True, help="select bit columns, most significant first")
    s.add_argument("--codes", type=_ints, required=True, help="select code of each phase, in --ph order")
    g = s.add_mutually_exclusive_group(required=True)
    g.add_argument("--period", type=float, help="VCO period T in s")
    g.add_argument("--ck", help="VCO clock column; T is its mean period in the window")
    s.add_argument("--guard", type=float, default=150e-12)

    s = add("lost", cmd_lost, "edges lost by a divide-by-ratio stage", window="required")
    s.add_argument("--in", dest="inp", required=True)
    s.add_argument("--out", required=True)
    s.add_argument("--ratio", type=int, required=True)
    loopcli.add_commands(add)
    startupcli.add_commands(add)
    return p


def _run(args, traces):
    figures = args.func(args, traces)
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasError(f"{name} is not a finite number")
    return figures


def _format(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value):.10g}"


def batch(path):
    """Figures of every job in a job file, each wrdata file read once.

    A job is one line, `LABEL: SUBCOMMAND FILE... OPTIONS` as on the command line
    (split as a shell would); blank lines and lines starting with # are skipped.
    Its figures print as `LABEL.NAME = VALUE`, in the order of the jobs. Any job
    that fails fails the whole batch, and nothing is printed.
    """
    import shlex
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasError(f"cannot read job file {path}: {e.strerror}") from None
    p = parser()
    jobs, labels = [], set()
    for n, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        label, colon, rest = line.partition(":")
        label = label.strip()
        if not colon or not label.isidentifier():
            raise MeasError(f"{path}:{n}: not 'LABEL: SUBCOMMAND ...'")
        if label in labels:
            raise MeasError(f"{path}:{n}: label {label} repeats")
        if label == "batch":
            raise MeasError(f"{path}:{n}: a batch job cannot be a batch")
        labels.add(label)
        words = shlex.split(rest)
        if words and words[0] == "batch":
            raise MeasError(f"{path}:{n}: a batch job cannot be a batch")
        try:
            args = p.parse_args(words)
        except SystemExit:
            raise MeasError(f"{path}:{n}: unreadable job") from None
        jobs.append((label, args))
    if not jobs:
        raise MeasError(f"{path}: no job")
    cache = {}
    out = []
    for label, args in jobs:
        out += [(f"{label}.{name}", value) for name, value in _run(args, read_wrdata(args.files, cache))]
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if argv[:1] == ["batch"]:
            if len(argv) != 2:
                print("usage: python3 -m meas batch JOBFILE", file=sys.stderr)
                return 2
            figures = batch(argv[1])
        else:
            args = parser().parse_args(argv)
            figures = _run(args, read_wrdata(args.files))
    except MeasError as e:
        print(f"meas: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(_format(name, value))
    return 0
