"""Start-up and clock pin figures on clocks with known settling, gaps, duty, swing and edges."""

import numpy as np
import pytest

from meas import MeasError
from meas.cli import main
from meas.startup import (settle_time, longest_gap, stall_ratio, frequency_step, frequency_drift, lowest_fraction, clock_pin,
                          final_frequency_hz, current_on_time)
from .signals import write_wrdata, pwl_wave


def trapezoid(t, period, high, rise, fall, low_v, high_v, t0=0.0):
    """A clock crossing its mid level at t0 + k period (rising) and high later (falling),
    with straight 0-100 % ramps of rise and fall seconds."""
    points_t, points_v = [], []
    for k in range(int(np.ceil((t[-1] - t0) / period)) + 2):
        c = t0 + (k - 1) * period
        points_t += [c - rise / 2, c + rise / 2, c + high - fall / 2, c + high + fall / 2]
        points_v += [low_v, high_v, high_v, low_v]
    return np.interp(t, points_t, points_v)


def test_settle_after_a_step():
    # 40 periods 3 % fast, then exactly 1.2 GHz: the last window outside 0.5 % ends
    # at the step edge plus the periods that still carry the fast ones
    T = 1 / 1.2e9
    p = np.r_[np.full(40, T / 1.03), np.full(400, T)]
    e = 5e-9 + np.r_[0.0, np.cumsum(p)]
    settle, f = settle_time(e, 1e-9, tol=0.005, window=8, final=100)
    assert f == pytest.approx(1.2e9, rel=1e-12)
    # window k holds periods k-8 .. k-1; it is within 0.5 % once at most one fast period is in it
    # (one fast period of 8 is 0.36 % fast, two are 0.73 %), so the last bad window ends at edge 46
    assert settle == pytest.approx(e[46] - 1e-9, abs=1e-15)


def test_settle_slow_start_both_signs():
    T = 1 / 1.0e9
    for scale in (0.97, 1.03):
        p = np.r_[np.full(25, T * scale), np.full(300, T)]
        e = np.r_[0.0, np.cumsum(p)] + 2e-9
        settle, _ = settle_time(e, 0.0, window=4, final=100)
        # one odd period of 4 is 0.74 % off: the last bad window ends at edge 25 + 3
        assert settle == pytest.approx(e[28], abs=1e-15)


def test_settle_already_settled():
    e = 3e-9 + np.arange(300) * 1e-9
    settle, f = settle_time(e, 1e-9, window=8, final=100)
    assert settle == pytest.approx(e[8] - 1e-9, abs=1e-15)
    assert f == pytest.approx(1e9, rel=1e-12)


def test_settle_unsettled_fails():
    T = 1e-9
    p = T * (1 + 0.05 * np.exp(-np.arange(200) / 80.0))
    e = np.r_[0.0, np.cumsum(p)]
    with pytest.raises(MeasError):
        settle_time(e, 0.0, final=100)


def test_settle_needs_edges_and_order():
    with pytest.raises(MeasError):
        settle_time(np.arange(50) * 1e-9, 0.0, final=100)
    e = np.arange(300) * 1e-9
    e[150], e[151] = e[151], e[150]
    with pytest.raises(MeasError):
        settle_time(e, -1.0)
    with pytest.raises(MeasError):
        settle_time(np.r_[np.nan, np.arange(1, 300) * 1e-9], 0.0)


def test_final_frequency():
    e = np.arange(500) / 0.9e9
    assert final_frequency_hz(e, 100) == pytest.approx(0.9e9, rel=1e-12)


def test_current_on_time_ramp():
    # a delivering source's current is negative: -1 mA reached by a ramp from 10 to 20 ns
    t = np.linspace(0, 100e-9, 10001)
    i = -1e-3 * np.clip((t - 10e-9) / 10e-9, 0, 1)
    assert current_on_time(t, i, 50e-9) == pytest.approx(15e-9, abs=0.011e-9)
    assert current_on_time(t, -i, 50e-9, fraction=0.2) == pytest.approx(12e-9, abs=0.011e-9)
    # averaged over 4 ns, a ramp reads its value 2 ns earlier
    assert current_on_time(t, i, 50e-9, span=4e-9) == pytest.approx(17e-9, abs=0.011e-9)
    with pytest.raises(MeasError):
        current_on_time(t, np.zeros_like(t), 50e-9)
    with pytest.raises(MeasError):
        current_on_time(t, i, 200e-9)


def test_current_spikes_ignored_by_the_average():
    # 2 mA spikes of 50 ps every 1.5 ns from 5 ns, the real 1 mA from 60 ns
    t = np.arange(0, 120e-9, 5e-12)
    i = np.where(t >= 60e-9, 1e-3, 0.0)
    i[(t >= 5e-9) & (np.mod(t - 5e-9, 1.5e-9) < 50e-12) & (t < 60e-9)] = 2e-3
    assert current_on_time(t, -i, 80e-9) < 6e-9
    assert current_on_time(t, -i, 80e-9, span=6e-9) == pytest.approx(63e-9, abs=0.3e-9)


def test_longest_gap_in_both_orders():
    base = np.arange(100) * 1e-9
    for first, second in ((24e-9, 3e-9), (3e-9, 24e-9)):
        e = base.copy()
        e[30:] += first
        e[60:] += second
        gap, end = longest_gap(e)
        assert gap == pytest.approx(1e-9 + max(first, second), abs=1e-18)
        assert end == pytest.approx(e[30] if first > second else e[60], abs=1e-18)


T_TT = 1 / 1189e6
T_SS = 1 / 1.17e9


def from_periods(t_first, periods):
    return t_first + np.r_[0.0, np.cumsum(periods)]


def settling(period, count, fast=0.04, length=30.0):
    """Periods that start `fast` short of `period` and settle to it."""
    return period * (1 - fast * np.exp(-np.arange(count) / length))


def test_stall_false_operating_point_fails():
    # ss deck of the false operating point: ck at 0.0 and 1.0 ns, vring collapsed, then
    # 28.7 ns and a ring that runs up to 4 % fast while vring recovers
    e = np.r_[0.0, 1.0e-9, 28.7e-9 + np.r_[0.0, np.cumsum(settling(T_SS, 600))]]
    ratio, gap, reference, end = stall_ratio(e, e[-1] + 0.5 * T_SS)
    # the first three gaps (1.0, 27.7 and 0.82 ns) have the median 1.0 ns
    assert gap == pytest.approx(27.7e-9, rel=1e-12)
    assert reference == pytest.approx(1.0e-9, rel=1e-12)
    assert ratio == pytest.approx(27.7, rel=1e-9)
    assert end == pytest.approx(28.7e-9, rel=1e-12)
    assert ratio > 1.5
    assert gap / T_SS == pytest.approx(32.4, abs=0.05)


def test_stall_common_mode_stand_still_fails():
    # tt before the seed: ordinary periods, then 6.58 ns with the ring in common mode
    e = from_periods(100e-9, np.r_[np.full(4, T_TT), 6.58e-9, np.full(600, T_TT)])
    ratio, gap, reference, end = stall_ratio(e, e[-1])
    assert gap == pytest.approx(6.58e-9, rel=1e-12)
    assert ratio == pytest.approx(6.58e-9 / T_TT, rel=1e-9)
    assert ratio == pytest.approx(7.82, abs=0.01)
    assert end == pytest.approx(e[5], abs=1e-18)
    # the same stand-still while the first periods still shrink
    e = from_periods(100e-9, np.r_[1.30e-9, 1.10e-9, 0.98e-9, 0.92e-9, 6.58e-9, np.full(600, T_TT)])
    ratio, _, reference, _ = stall_ratio(e, e[-1])
    assert reference == pytest.approx(1.04e-9, rel=1e-9)
    assert ratio == pytest.approx(6.58 / 1.04, rel=1e-9)


def test_stall_ramping_start_passes():
    # tt with the filtered cells: the ring comes up over about 100 periods, and its third
    # period (2.54 ns) is longer than the two before it
    first = np.array([2.20, 1.93, 2.54, 2.48, 2.26, 2.07]) * 1e-9
    ramp = T_TT + (first[-1] - T_TT) * np.exp(-np.arange(1, 100) / 15.0)
    e = from_periods(95.3e-9, np.r_[first, ramp, np.full(600, T_TT)])
    assert ramp[-1] == pytest.approx(T_TT, rel=0.003)
    ratio, gap, reference, end = stall_ratio(e, e[-1] + 0.9 * T_TT)
    # 2.54 ns, the third period, against the first three periods' median of 2.20 ns
    assert gap == pytest.approx(2.54e-9, rel=1e-12)
    assert reference == pytest.approx(2.20e-9, rel=1e-12)
    assert ratio == pytest.approx(2.54 / 2.20, rel=1e-9)
    assert ratio < 1.5
    # the same start fails once the ring stops for two final periods after it has settled
    e = from_periods(95.3e-9, np.r_[first, ramp, np.full(300, T_TT), 3 * T_TT, np.full(300, T_TT)])
    ratio, gap, _, _ = stall_ratio(e, e[-1])
    assert gap == pytest.approx(3 * T_TT, rel=1e-9)
    assert ratio == pytest.approx(3.0, rel=1e-6)


def test_stall_clean_start():
    e = from_periods(60e-9, np.full(700, T_TT))
    ratio, gap, reference, _ = stall_ratio(e, e[-1] + 0.5 * T_TT)
    assert ratio == pytest.approx(1.0, rel=1e-9)
    assert reference == pytest.approx(T_TT, rel=1e-9)


def test_stall_first_period_and_the_run_end():
    # a long first period is held against the first three periods' median
    e = from_periods(0.0, np.r_[4e-9, 1e-9, 1e-9, np.full(50, 1e-9)])
    ratio, gap, reference, end = stall_ratio(e, e[-1])
    assert ratio == pytest.approx(4.0, rel=1e-12)
    assert end == pytest.approx(4e-9, abs=1e-18)
    # a ring that stops before the run ends: the open gap counts
    e = from_periods(0.0, np.full(300, 1e-9))
    ratio, gap, _, end = stall_ratio(e, e[-1] + 20e-9)
    assert ratio == pytest.approx(20.0, rel=1e-9)
    assert end == pytest.approx(e[-1] + 20e-9, abs=1e-18)


def test_stall_no_edges_fails():
    for e in (np.array([]), np.array([5e-9]), np.array([1e-9, 2e-9, 3e-9])):
        with pytest.raises(MeasError):
            stall_ratio(e, 1e-6)
    with pytest.raises(MeasError):
        stall_ratio(np.arange(10) * 1e-9, 5e-9)


def test_frequency_step():
    # 3 % slow periods until 50.5 ns, then 1 ns
    e = from_periods(0.0, np.r_[np.full(50, 1.03e-9), np.full(50, 1e-9)])
    assert frequency_step(e, e[50] - 0.1e-9) == pytest.approx(0.03, rel=1e-9)
    assert frequency_step(e, e[30]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasError):
        frequency_step(e, e[5])
    with pytest.raises(MeasError):
        frequency_step(e, e[-10])


def test_frequency_drift():
    # 1 GHz rising 0.1 % a microsecond from 500 ns
    t = np.linspace(0, 3e-6, 300001)
    phase = 1e9 * t + np.where(t > 0.5e-6, 0.5 * 1e9 * 1e-3 * 1e6 * (t - 0.5e-6) ** 2, 0.0)
    e = np.interp(np.arange(1, int(phase[-1])), phase, t)
    assert frequency_drift(e, 1e-6, 100) == pytest.approx(1e-3 * 1e6, rel=2e-3)
    with pytest.raises(MeasError):
        frequency_drift(e, e[-150], 100)


def test_lowest_fraction():
    # vring of the false operating point: 1.49 V, 22 mV within 2 ns, 1.16 V at the end
    t = np.linspace(0, 200e-9, 20001)
    v = np.interp(t, [0, 2e-9, 28e-9, 120e-9, 200e-9], [1.49, 0.022, 0.04, 1.16, 1.16])
    low, t_low = lowest_fraction(t, v, 0.0, 150e-9)
    assert low == pytest.approx(0.022 / 1.16, rel=1e-9)
    assert t_low == pytest.approx(2e-9, abs=1e-18)
    assert 100 * low < 50
    # a level below the final one before t0 is left out
    v = np.interp(t, [0, 9e-9, 10e-9, 55e-9, 60e-9, 65e-9, 200e-9], [0.3, 0.3, 1.0, 1.0, 0.55, 1.0, 1.0])
    low, t_low = lowest_fraction(t, v, 10e-9, 150e-9)
    assert low == pytest.approx(0.55, rel=1e-9)
    assert t_low == pytest.approx(60e-9, abs=1e-18)
    with pytest.raises(MeasError):
        lowest_fraction(t, -v, 10e-9, 150e-9)
    with pytest.raises(MeasError):
        lowest_fraction(t, v, 10e-9, 300e-9)


def test_longest_gap_regular_clock():
    gap, _ = longest_gap(2e-9 + np.arange(50) * 0.8e-9)
    assert gap == pytest.approx(0.8e-9, rel=1e-12)
    with pytest.raises(MeasError):
        longest_gap(np.array([1e-9]))


def test_pin_known_duty_swing_edges():
    period, high = 1 / 1.2e9, 0.47 / 1.2e9
    t = np.arange(0, 40 * period, 0.5e-12)
    v = trapezoid(t, period, high, 150e-12, 100e-12, 0.1, 1.7, t0=1e-9)
    r = clock_pin(t, v, 1.8, 10 * period, 35 * period)
    assert r["duty_pct"] == pytest.approx(47.0, abs=0.01)
    assert r["swing_v"] == pytest.approx(1.6, abs=1e-9)
    # 20-80 % of vdd (0.36 to 1.44 V) on a 1.6 V ramp is 1.08 / 1.6 of the ramp
    assert r["rise_ps"] == pytest.approx(150 * 1.08 / 1.6, abs=0.01)
    assert r["fall_ps"] == pytest.approx(100 * 1.08 / 1.6, abs=0.01)
    assert r["periods"] == 24 or r["periods"] == 25


def test_pin_floors_of_alternating_periods():
    print("pin floors: duty alternating 46 and 48 %, highs alternating 1.65 and 1.7 V")
    period = 1e-9
    t = np.arange(0, 40 * period, 0.5e-12)
    narrow = trapezoid(t, period, 0.46e-9, 100e-12, 100e-12, 0.15, 1.65)
    wide = trapezoid(t, period, 0.48e-9, 100e-12, 100e-12, 0.1, 1.7)
    # switch waveforms in the low part of each period, three quarters after its rise
    odd = np.floor(t / period + 0.25) % 2 == 1
    r = clock_pin(t, np.where(odd, wide, narrow), 1.8, 4.75 * period, 25.25 * period)
    assert r["periods"] == 20
    assert r["duty_pct"] == pytest.approx(47.0, abs=0.01)
    # ten periods at each duty: a standard deviation of 1.026 %, over the square root of 20
    assert r["duty_floor_pct"] == pytest.approx(np.sqrt(20 / 19) / np.sqrt(20), abs=0.005)
    # every period reaches the wide waveform's 0.1 V low, so the swings are 1.55 and 1.6 V
    assert r["swing_v"] == pytest.approx(1.55, abs=1e-9)
    assert r["swing_floor_v"] == pytest.approx(0.05, abs=1e-9)
    steady = clock_pin(t, narrow, 1.8, 4.75 * period, 25.25 * period)
    assert steady["duty_floor_pct"] < 1e-3 and steady["swing_floor_v"] < 1e-9


def test_pin_worst_period_in_both_orders():
    period = 1e-9
    t = np.arange(0, 40 * period, 0.5e-12)
    slow = trapezoid(t, period, 0.5e-9, 200e-12, 150e-12, 0.15, 1.65)
    fast = trapezoid(t, period, 0.5e-9, 80e-12, 60e-12, 0.0, 1.8)
    for a, b in ((slow, fast), (fast, slow)):
        v = np.where(t < 20.25 * period, a, b)
        r = clock_pin(t, v, 1.8, 5 * period, 35 * period)
        assert r["rise_ps"] == pytest.approx(200 * 1.08 / 1.5, abs=0.01)
        assert r["fall_ps"] == pytest.approx(150 * 1.08 / 1.5, abs=0.01)
        assert r["swing_v"] == pytest.approx(1.5, abs=1e-9)
        assert r["duty_pct"] == pytest.approx(50.0, abs=0.01)


def test_pin_small_swing_fails():
    period = 1e-9
    t = np.arange(0, 20 * period, 1e-12)
    v = trapezoid(t, period, 0.5e-9, 100e-12, 100e-12, 0.5, 1.3)
    with pytest.raises(MeasError):
        clock_pin(t, v, 1.8, 2 * period, 18 * period)
    with pytest.raises(MeasError):
        clock_pin(t, np.full_like(t, 0.9), 1.8, 0.0, 18 * period)


def test_cli_startup(tmp_path, capsys):
    # clock stands still 20 ns after 30 periods at 1.25 GHz, then runs; pin follows it
    T = 0.8e-9
    p = np.r_[np.full(30, T), 20e-9, np.full(400, T)]
    rises = 10e-9 + np.r_[0.0, np.cumsum(p)]
    dt = 4e-12
    t = np.arange(0, rises[-1] + T, dt)
    ck = np.zeros_like(t)
    for r in rises:
        ck[(t >= r) & (t < r + 0.5 * T)] = 1.8
    out = np.interp(t, t + 0.3e-9, ck) * (1.7 / 1.8) + 0.05
    path = tmp_path / "st.txt"
    write_wrdata(path, t, {"v(ck)": ck, "v(out)": out})
    assert main(["startup", str(path), "--ck", "v(ck)", "--out", "v(out)", "--level", "0.9",
                 "--vdd", "1.8", "--t0", "5e-9"]) == 0
    got = {}
    for line in capsys.readouterr().out.splitlines():
        k, v = line.split("=")
        got[k.strip()] = float(v)
    assert got["stall_gap_ns"] == pytest.approx(20.0, abs=0.01)
    assert got["stall_ratio"] == pytest.approx(25.0, abs=0.01)
    assert got["stall_end_ns"] == pytest.approx((rises[31] - 5e-9) * 1e9, abs=0.01)
    assert got["gap_max_periods"] == pytest.approx(25.0, abs=0.01)
    assert got["first_edge_ns"] == pytest.approx(5.0, abs=0.01)
    assert got["f_final_mhz"] == pytest.approx(1250.0, rel=1e-6)
    # the last window holding the gap ends 8 periods after it
    assert got["settle_ns"] == pytest.approx((rises[38] - 5e-9) * 1e9, abs=0.01)
    assert got["out_swing_v"] == pytest.approx(1.7, abs=1e-6)
    assert got["out_duty_pct"] == pytest.approx(50.0, abs=0.5)


def test_cli_startup_supply(tmp_path, capsys):
    # three slow edges 30 ns apart on leakage, the current ramping from 88 to 98 ns, then a ring whose
    # one 2.5 ns gap after the start is the stall
    T = 0.8e-9
    crawl = 10e-9 + np.arange(3) * 30e-9
    p = np.r_[np.full(20, T), 2.5e-9, np.full(400, T)]
    run = 101e-9 + np.r_[0.0, np.cumsum(p)]
    rises = np.r_[crawl, run]
    dt = 4e-12
    t = np.arange(0, rises[-1] + T, dt)
    ck = np.zeros_like(t)
    for r in rises:
        ck[(t >= r) & (t < r + 0.4e-9)] = 1.8
    i = -1e-3 * np.clip((t - 88e-9) / 10e-9, 0, 1)
    path = tmp_path / "st.txt"
    write_wrdata(path, t, {"v(ck)": ck, "v(out)": ck, "i(vosc)": i})
    args = ["startup", str(path), "--ck", "v(ck)", "--out", "v(out)", "--level", "0.9", "--vdd", "1.8", "--t0", "2e-9"]
    assert main(args + ["--on-current", "i(vosc)"]) == 0
    got = dict((k.strip(), float(v)) for k, v in (x.split("=") for x in capsys.readouterr().out.splitlines()))
    # the ramp, averaged over 8 periods (6.4 ns), reaches half at 96.2 ns
    assert got["on_ns"] == pytest.approx(94.2, abs=0.01)
    assert got["edges_before_on"] == 3
    assert got["first_edge_ns"] == pytest.approx(99.0, abs=0.01)
    assert got["stall_gap_ns"] == pytest.approx(2.5, abs=0.01)
    assert got["stall_ratio"] == pytest.approx(2.5 / 0.8, abs=0.01)
    assert got["gap_max_ns"] == pytest.approx(2.5, abs=0.01)
    # counted from the first crawling edge, the 31 ns before the ring reads against 30 ns ones
    assert main(args) == 0
    got = dict((k.strip(), float(v)) for k, v in (x.split("=") for x in capsys.readouterr().out.splitlines()))
    assert got["gap_max_ns"] == pytest.approx(31.0, abs=0.01)
    assert got["stall_ratio"] == pytest.approx(2.5 / 0.8, abs=0.01)
    assert got["edges_before_on"] == 0


def test_cli_startup_release_and_vring(tmp_path, capsys):
    # 3 % slow at 1189 MHz until fast falls, then on frequency; vring at 0.3 V until the
    # first edge, then 1.0 V with one dip to 0.55 V at 60 ns
    T = T_TT
    slow = 200
    rises = from_periods(10e-9, np.r_[np.full(slow, 1.03 * T), np.full(500, T)])
    t_release = rises[slow] - 0.3 * T
    dt = 5e-12
    t = np.arange(0, rises[-1] + 0.6 * T, dt)
    ck = pwl_wave(t, rises, rises + 0.5 * T)
    fast = np.interp(t, [0, t_release - 50e-12, t_release + 50e-12, t[-1]], [1.8, 1.8, 0.0, 0.0])
    vring = np.interp(t, [0, 9e-9, 10e-9, 55e-9, 60e-9, 65e-9, t[-1]], [0.3, 0.3, 1.0, 1.0, 0.55, 1.0, 1.0])
    path = tmp_path / "st.txt"
    write_wrdata(path, t, {"v(ck)": ck, "v(out)": ck, "v(fast)": fast, "v(vring)": vring})
    assert main(["startup", str(path), "--ck", "v(ck)", "--out", "v(out)", "--level", "0.9", "--vdd", "1.8",
                 "--t0", "5e-9", "--vring", "v(vring)", "--fast", "v(fast)", "--count", "300e-9"]) == 0
    got = dict((k.strip(), float(v)) for k, v in (x.split("=") for x in capsys.readouterr().out.splitlines()))
    assert got["f_final_mhz"] == pytest.approx(1189.0, rel=1e-4)
    assert got["fast_release_ns"] == pytest.approx((t_release - 5e-9) * 1e9, abs=0.01)
    assert got["release_step_pct"] == pytest.approx(3.0, abs=0.01)
    # the last 8-period window with two slow periods (0.74 % slow) ends 6 edges after the step
    assert got["settle_ns"] == pytest.approx((rises[slow + 6] - 5e-9) * 1e9, abs=0.01)
    assert got["vring_low_pct"] == pytest.approx(55.0, abs=0.01)
    assert got["vring_low_ns"] == pytest.approx(55.0, abs=0.01)
    assert got["stall_ratio"] == pytest.approx(1.0, abs=0.01)
    assert got["drift_pct_per_us"] == pytest.approx(0.0, abs=1e-3)


def test_cli_startup_no_edge_fails(tmp_path, capsys):
    t = np.arange(0, 2e-6, 1e-10)
    path = tmp_path / "flat.txt"
    write_wrdata(path, t, {"v(ck)": np.full_like(t, 0.1), "v(out)": np.zeros_like(t)})
    assert main(["startup", str(path), "--ck", "v(ck)", "--out", "v(out)", "--level", "0.9", "--vdd", "1.8",
                 "--t0", "5e-9"]) == 1
    assert "did not run" in capsys.readouterr().err


def test_cli_startup_garbled(tmp_path, capsys):
    path = tmp_path / "bad.txt"
    path.write_text("time v(ck) v(out)\n0 0 0\n1e-9 0.5 nan\n2e-9 1.8 1.8\n")
    assert main(["startup", str(path), "--ck", "v(ck)", "--out", "v(out)", "--level", "0.9",
                 "--vdd", "1.8", "--t0", "0"]) == 1
    path.write_text("time v(ck)\n0 0\n1e-9 1.8\n2e-9 0\n")
    assert main(["startup", str(path), "--ck", "v(ck)", "--out", "v(out)", "--level", "0.9",
                 "--vdd", "1.8", "--t0", "0"]) == 1
    assert main(["startup", str(path), "--ck", "v(ck)", "--out", "v(ck)", "--level", "0.9",
                 "--vdd", "1.8"]) == 1
    assert "meas: error" in capsys.readouterr().err
