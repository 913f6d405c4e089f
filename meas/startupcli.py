"""Command-line subcommand of the start-up bench: startup."""

from .errors import MeasError
from .edges import edges
from .startup import settle_time, longest_gap, longest_stop, clock_pin, current_on_time


def cmd_startup(a, tr):
    if a.t0 is None:
        raise MeasError("startup: --t0, the enable's time, is required")
    t, ck = tr.get(a.ck)
    e = edges(t, ck, a.level)
    e = e[e > a.t0]
    if len(e) < 2:
        raise MeasError(f"{a.ck}: {len(e)} edges after the start, the oscillator did not run")
    settle, f_final = settle_time(e, a.t0, a.tol, a.window, a.final)

    # Judge gaps from the edge after the oscillator's current is up
    # A disabled ring can crawl on leakage (ss and ff_hot) before the bias cell feeds it;
    # those edges are counted apart.
    t_on = a.t0
    if a.on_current is not None:
        ts, i = tr.get(a.on_current)
        t_on = max(a.t0, current_on_time(ts, i, e[-1 - a.final], span=a.window / f_final))
    running = e[e >= t_on]
    if len(running) < 2:
        raise MeasError(f"{a.ck}: fewer than 2 edges after the oscillator's current came up")
    gap, _ = longest_gap(running)
    stop, stop_end = longest_stop(e, len(e) - len(running))
    period = 1.0 / f_final
    t1 = e[-1]
    t0 = e[-1 - a.last]
    tp, vp = tr.get(a.out)
    pin = clock_pin(tp, vp, a.vdd, t0 - 0.25 * period, t1 + 0.25 * period)
    return [("settle_ns", settle * 1e9), ("stall_ns", stop * 1e9), ("stall_end_ns", stop_end * 1e9),
            ("gap_max_ns", gap * 1e9),
            ("first_edge_ns", (running[0] - a.t0) * 1e9), ("on_ns", (t_on - a.t0) * 1e9),
            ("edges_before_on", len(e) - len(running)), ("f_final_mhz", f_final * 1e-6),
            ("out_duty_pct", pin["duty_pct"]), ("out_swing_v", pin["swing_v"]),
            ("out_rise_ps", pin["rise_ps"]), ("out_fall_ps", pin["fall_ps"]), ("out_periods", pin["periods"])]


def add_commands(add):
    """Register the subcommand through cli.parser's add(name, func, help, level, window)."""
    s = add("startup", cmd_startup, "oscillator start from an enable, and the clock pin over the last periods", window="t0")
    s.add_argument("--ck", required=True, help="oscillator clock column, crossed at --level")
    s.add_argument("--out", required=True, help="clock pin column")
    s.add_argument("--vdd", type=float, required=True, help="supply in V: pin crossings at vdd/2, edges 20-80 % of vdd")
    s.add_argument("--on-current", help="current column that marks the oscillator on: gaps count from the first edge "
                   "after its mean over --window periods reaches half its final value")
    s.add_argument("--tol", type=float, default=0.005, help="settled: frequency within this fraction of the final")
    s.add_argument("--window", type=int, default=8, help="periods in each frequency reading")
    s.add_argument("--final", type=int, default=100, help="last periods that give the final frequency")
    s.add_argument("--last", type=int, default=50, help="last periods over which the pin is measured")
