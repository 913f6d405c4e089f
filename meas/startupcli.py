"""Command-line subcommand of the start-up bench: startup."""

from .errors import MeasError
from .edges import edges
from .startup import (settle_time, longest_gap, stall_ratio, frequency_step, frequency_drift, lowest_fraction,
                      clock_pin, current_on_time)

# The first three periods' median is the reference of each of them. One stalled period
# among three cannot set it, and a longer stretch would hold a ring's first slow periods
# against faster ones that follow while its current comes up.
STALL_LEAST = 3


def cmd_startup(a, tr):
    if a.t0 is None:
        raise MeasError("startup: --t0, the enable's time, is required")
    t, ck = tr.get(a.ck)
    e = edges(t, ck, a.level)
    e = e[e > a.t0]
    if len(e) < 2:
        raise MeasError(f"{a.ck}: {len(e)} edges after the start, the oscillator did not run")
    settle, f_final = settle_time(e, a.t0, a.tol, a.window, a.final)
    period = 1.0 / f_final
    t_final = e[-1 - a.final]

    # Judge gaps from the edge after the oscillator's current is up
    # A disabled ring can crawl on leakage (ss and ff_hot) before the bias cell feeds it;
    # those edges are counted apart.
    t_on = a.t0
    if a.on_current is not None:
        ts, i = tr.get(a.on_current)
        t_on = max(a.t0, current_on_time(ts, i, t_final, span=a.window * period))
    running = e[e >= t_on]
    if len(running) < STALL_LEAST + 1:
        raise MeasError(f"{a.ck}: {len(running)} edges after the oscillator's current came up, "
                        f"at least {STALL_LEAST + 1} needed")
    ratio, stall, reference, stall_end = stall_ratio(running, t[-1], STALL_LEAST)
    gap, _ = longest_gap(running)
    out = [("settle_ns", settle * 1e9), ("f_final_mhz", f_final * 1e-6),
           ("stall_ratio", ratio), ("stall_gap_ns", stall * 1e9), ("stall_reference_ns", reference * 1e9),
           ("stall_end_ns", (stall_end - a.t0) * 1e9),
           ("gap_max_ns", gap * 1e9), ("gap_max_periods", gap / period),
           ("first_edge_ns", (running[0] - a.t0) * 1e9), ("on_ns", (t_on - a.t0) * 1e9),
           ("edges_before_on", len(e) - len(running))]

    # vring from the ring's first edge on, against its level over the final periods
    if a.vring is not None:
        tv, v = tr.get(a.vring)
        low, t_low = lowest_fraction(tv, v, running[0], t_final)
        out += [("vring_low_pct", 100.0 * low), ("vring_low_ns", (t_low - a.t0) * 1e9)]

    # Frequency step where fast falls
    if a.fast is not None:
        tf, vf = tr.get(a.fast)
        fall = edges(tf, vf, a.level, rising=False)
        fall = fall[fall > a.t0]
        if len(fall) != 1:
            raise MeasError(f"{a.fast}: {len(fall)} falls after the start, one expected")
        out += [("fast_release_ns", (fall[0] - a.t0) * 1e9),
                ("release_step_pct", 100.0 * frequency_step(e, fall[0], a.window))]

    # Drift from the first count on
    if a.count is not None:
        drift = frequency_drift(e, a.t0 + a.count, a.final)
        out += [("drift_pct_per_us", 100.0 * drift * 1e-6)]

    t1 = e[-1]
    t0 = e[-1 - a.last]
    tp, vp = tr.get(a.out)
    pin = clock_pin(tp, vp, a.vdd, t0 - 0.25 * period, t1 + 0.25 * period)
    return out + [("out_duty_pct", pin["duty_pct"]), ("out_swing_v", pin["swing_v"]),
                  ("out_rise_ps", pin["rise_ps"]), ("out_fall_ps", pin["fall_ps"]), ("out_periods", pin["periods"]),
                  ("out_duty_floor_pct", pin["duty_floor_pct"]), ("out_swing_floor_v", pin["swing_floor_v"])]


def add_commands(add):
    """Register the subcommand through cli.parser's add(name, func, help, level, window)."""
    s = add("startup", cmd_startup, "oscillator start from an enable, and the clock pin over the last periods", window="t0")
    s.add_argument("--ck", required=True, help="oscillator clock column, crossed at --level")
    s.add_argument("--out", required=True, help="clock pin column")
    s.add_argument("--vdd", type=float, required=True, help="supply in V: pin crossings at vdd/2, edges 20-80 % of vdd")
    s.add_argument("--on-current", help="current column that marks the oscillator on: gaps count from the first edge "
                   "after its mean over --window periods reaches half its final value")
    s.add_argument("--vring", help="ring supply column: its lowest value from the first counted edge, "
                   "against its mean over the final periods")
    s.add_argument("--fast", help="filter bypass column: the frequency step where it falls through --level")
    s.add_argument("--count", type=float, help="first count's time after --t0 in s: the drift from there to the end")
    s.add_argument("--tol", type=float, default=0.005, help="settled: frequency within this fraction of the final")
    s.add_argument("--window", type=int, default=8, help="periods in each frequency reading")
    s.add_argument("--final", type=int, default=100, help="last periods that give the final frequency")
    s.add_argument("--last", type=int, default=50, help="last periods over which the pin is measured")
