"""Synthetic signals with known answers for the measurement tests."""

import numpy as np

VDD = 1.8


def pwl_wave(t, rises, falls, vdd=VDD, ramp=20e-12):
    """Piecewise-linear logic wave: each transition a straight ramp of `ramp` seconds
    centred on its time, so that it crosses vdd/2 exactly there. Starts low if the
    first transition is a rise."""
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    level = 0.0 if not events or events[0][1] == 1 else vdd
    pts_t, pts_v = [t[0]], [level]
    for c, up in events:
        new = vdd if up else 0.0
        pts_t += [c - ramp / 2, c + ramp / 2]
        pts_v += [level, new]
        level = new
    pts_t.append(t[-1])
    pts_v.append(level)
    return np.interp(t, pts_t, pts_v)


def pm_edges(f, a_rad, f_mod, t_end, theta=0.3, t_start=0.0):
    """Rising zero-crossings of sin(2 pi f t + a sin(2 pi f_mod t + theta)) in [t_start, t_end],
    solved by Newton's method to double precision: phase = 2 pi k."""
    k = np.arange(np.ceil(t_start * f), np.floor(t_end * f) + 1)
    t = k / f
    for _ in range(8):
        g = 2 * np.pi * f * t + a_rad * np.sin(2 * np.pi * f_mod * t + theta) - 2 * np.pi * k
        dg = 2 * np.pi * f + a_rad * 2 * np.pi * f_mod * np.cos(2 * np.pi * f_mod * t + theta)
        t = t - g / dg
    return t


def write_wrdata(path, t, columns):
    """A file as ngspice writes it after set wr_singlescale, set wr_vecnames and numdgt=12."""
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[n] for n in columns])
    header = " " + "".join(f"{n:<20s}" for n in names)
    np.savetxt(path, data, fmt="% .12e", delimiter=" ", header=header, comments="")
