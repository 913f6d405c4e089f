"""Controller pins of the co-simulation: lock time, losses, unknown levels and bus values.

Command line: `python3 -m meas.cosim PINS REF --release T ...` prints figures as
`name = number` lines and exits 1 with a message when they cannot be measured.
"""

import argparse
import sys

import numpy as np

from .edges import edges
from .errors import MeasError
from .wrdata import read_wrdata

BUSES = {
    "band": ["band2", "band1", "band0"],
    "icpi": ["icpi3", "icpi2", "icpi1", "icpi0"],
    "icpp": ["icpp3", "icpp2", "icpp1", "icpp0"],
    "p": ["p3", "p2", "p1", "p0"],
    "s": ["s1", "s0"],
    "state": ["state2", "state1", "state0"],
}


def level_at(t, v, when):
    """The waveform's value at each of the times, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise MeasError(f"sample time outside the waveform's span {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(when, t, np.asarray(v, dtype=float))


def bit_at(t, v, when, vdd, margin=0.1):
    """0 or 1 at one time; a level more than margin * vdd from both rails is no bit."""
    x = float(level_at(t, v, when)[0])
    if x <= margin * vdd:
        return 0
    if x >= (1 - margin) * vdd:
        return 1
    raise MeasError(f"level {x:.3f} V at {when:.6g} s is neither 0 nor 1")


def bus_at(traces, names, when, vdd):
    """Unsigned value of a bus, most significant bit first, at one time."""
    value = 0
    for name in names:
        t, v = traces.get(name)
        value = 2 * value + bit_at(t, v, when, vdd)
    return value


def unknown_samples(traces, names, times, vdd, margin=0.1):
    """Count of (pin, time) samples more than margin * vdd from both rails."""
    count = 0
    for name in names:
        t, v = traces.get(name)
        x = level_at(t, v, times)
        count += int(np.sum((x > margin * vdd) & (x < (1 - margin) * vdd)))
    return count


def lock_events(t, v, level, release):
    """First rise of the lock flag after the release, and the falls after that rise.

    Returns (rise time or None, number of falls after it).
    """
    rises = edges(t, v, level, True)
    rises = rises[rises >= release]
    if len(rises) == 0:
        return None, 0
    falls = edges(t, v, level, False)
    return float(rises[0]), int(np.sum(falls > rises[0]))


def figures(traces, ref, release, vdd, lock_max):
    """Figures of the controller's pins from the release to the run's end."""
    t_lock, v_lock = traces.get("lock")
    t_end = float(t_lock[-1])
    if not release < t_end:
        raise MeasError(f"release {release} s is not before the run's end {t_end} s")
    level = vdd / 2

    # Sample every pin on the reference's falling edges, half a period after the controller's
    t_ref, v_ref = traces.get(ref)
    falls = edges(t_ref, v_ref, level, False)
    falls = falls[(falls > release) & (falls <= t_end)]
    if len(falls) < 2:
        raise MeasError(f"{len(falls)} reference falls after the release, at least 2 needed")
    pins = ["lock", "bias_en", "fast", "boost", "cp_en", "preset", "hold", "loss"] + [n for bus in BUSES.values() for n in bus]
    out = [("samples", len(falls)), ("unknown_samples", unknown_samples(traces, pins, falls, vdd))]

    # Lock flag and the pins where it rose
    t_rise, losses = lock_events(t_lock, v_lock, level, release)
    out.append(("locked", 0 if t_rise is None else 1))
    if t_rise is not None:
        lock_time = t_rise - release
        out += [("lock_time_us", lock_time * 1e6), ("lock_late", int(lock_time > lock_max)),
                ("lock_losses", losses), ("locked_us", (t_end - t_rise) * 1e6)]
        # ACQUIRE's span: from cp_en's last rise before the flag to the flag
        t_en, v_en = traces.get("cp_en")
        en_rises = edges(t_en, v_en, level, True)
        en_rises = en_rises[(en_rises >= release) & (en_rises < t_rise)]
        if len(en_rises) == 0:
            raise MeasError("the lock flag rose with no rise of cp_en before it")
        out += [("acquire_start_us", (float(en_rises[-1]) - release) * 1e6),
                ("acquire_us", (t_rise - float(en_rises[-1])) * 1e6)]
        at = falls[falls > t_rise]
        if len(at) == 0:
            raise MeasError("no reference fall after the lock flag rose")
        out += [(f"{bus}_at_lock", bus_at(traces, names, float(at[0]), vdd)) for bus, names in BUSES.items()]
    out += [(f"{bus}_end", bus_at(traces, names, float(falls[-1]), vdd)) for bus, names in BUSES.items()]
    return out


def parser():
    p = argparse.ArgumentParser(prog="python3 -m meas.cosim", description=__doc__.splitlines()[0])
    p.add_argument("files", nargs="+", help="wrdata files (set wr_singlescale, set wr_vecnames)")
    p.add_argument("--ref", required=True, help="reference clock column")
    p.add_argument("--release", type=float, required=True, help="reset release in s")
    p.add_argument("--vdd", type=float, required=True, help="supply in V")
    p.add_argument("--lock-max", type=float, required=True, help="longest allowed lock time in s")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if not args.vdd > 0:
            raise MeasError("vdd must be positive")
        out = figures(read_wrdata(args.files), args.ref, args.release, args.vdd, args.lock_max)
    except MeasError as e:
        print(f"meas.cosim: error: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.10g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
