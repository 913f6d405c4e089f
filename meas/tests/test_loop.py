"""Known answers for the lock-run figures: phase spur, counts, correction signs, values."""

import math
import subprocess
import sys

import numpy as np
import pytest

from meas import MeasError
from meas.loop import (phase_tones_rad, phase_spur_dbc, count_errors, cycle_changes, rest_error_ps, rest_past_cycles_ps, wrong_corrections,
                       waveform_values, transition_times_ps, settle_time, track_floor_ps)
from .signals import pwl_wave, write_wrdata, VDD

F_REF, N = 40e6, 30
F_C = N * F_REF
T_REF = 1 / F_REF


def uneven_times(t_end, n, seed):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate(([0.0, t_end], rng.uniform(0, t_end, n))))


def excess_phase_cycles(t, dbc, offset_hz=0.0, dbc2=None):
    """Excess phase in VCO cycles with a tone at f_ref of the given sideband level."""
    a = 2 * 10 ** (dbc / 20) / (2 * np.pi)
    p = offset_hz * t + a * np.sin(2 * np.pi * F_REF * t + 0.4)
    if dbc2 is not None:
        p += 2 * 10 ** (dbc2 / 20) / (2 * np.pi) * np.cos(4 * np.pi * F_REF * t + 1.3)
    return p


@pytest.mark.parametrize("dbc", [-25.0, -33.0, -50.0])
def test_phase_spur_on_uneven_samples(dbc):
    print(f"phase spur at {dbc} dBc")
    t = uneven_times(2e-6, 40000, 3)
    p = 2 * np.pi * excess_phase_cycles(t, dbc, offset_hz=3e3)
    assert phase_spur_dbc(t, p, F_REF, 0.5e-6, 1.5e-6) == pytest.approx(dbc, abs=0.05)


def test_second_harmonic_apart_and_clean_phase_far_below():
    t = uneven_times(2e-6, 40000, 5)
    p = 2 * np.pi * excess_phase_cycles(t, -45.0, dbc2=-52.0)
    amp = phase_tones_rad(t, p, F_REF, 0.2e-6, 1.2e-6)
    assert 20 * math.log10(amp[1] / 2) == pytest.approx(-45.0, abs=0.05)
    assert 20 * math.log10(amp[2] / 2) == pytest.approx(-52.0, abs=0.05)
    ramp = 2 * np.pi * 1e5 * t
    assert phase_spur_dbc(t, ramp, F_REF, 0.2e-6, 1.2e-6) < -150


def test_phase_spur_refuses_short_window_and_data_outside():
    t = np.linspace(0, 1e-6, 5001)
    p = excess_phase_cycles(t, -40.0)
    with pytest.raises(MeasError):
        phase_tones_rad(t, p, F_REF, 0.2e-6, 0.2e-6 + 1.5 * T_REF)
    with pytest.raises(MeasError):
        phase_tones_rad(t, p, F_REF, 0.5e-6, 1.5e-6)
    bad = p.copy()
    bad[100] = np.nan
    with pytest.raises(MeasError):
        phase_tones_rad(t, bad, F_REF, 0.1e-6, 0.9e-6)


def clock_and_fb(lengths, t_vco=1 / F_C):
    ck = np.arange(1, sum(lengths) + 2 * N) * t_vco
    fb = ck[np.concatenate(([0], np.cumsum(lengths)))] + 0.4 * t_vco
    return ck, fb


def test_counts_of_a_clean_divider_and_of_a_planted_error():
    print("count errors: clean, one long period, one short period, a missing edge")
    ck, fb = clock_and_fb([N] * 20)
    assert count_errors(ck, fb, N, 0, fb[-1] + 1e-12, 20) == (0, 20)
    for k, extra in ((4, 1), (15, -1)):
        lengths = [N] * 20
        lengths[k] += extra
        ck, fb = clock_and_fb(lengths)
        assert count_errors(ck, fb, N, 0, fb[-1] + 1e-12, 20) == (1, 20)
    ck, fb = clock_and_fb([N] * 20)
    # one long period of 2N, and one period short of the twenty
    assert count_errors(ck, np.delete(fb, 10), N, 0, fb[-1] + 1e-12, 20) == (2, 19)
    assert count_errors(ck, fb[:15], N, 0, fb[-1] + 1e-12, 20) == (6, 14)


def test_counts_refuse_bad_input():
    ck, fb = clock_and_fb([N] * 20)
    with pytest.raises(MeasError):
        count_errors(ck, fb, N, 0, fb[-1] + 1e-12, 10)
    with pytest.raises(MeasError):
        count_errors(ck, fb, 0, 0, fb[-1] + 1e-12, 20)
    with pytest.raises(MeasError):
        count_errors(ck[:10], fb, N, 0, fb[-1] + 1e-12, 20)


def settling_loop(errors_ps, static_ps, sign):
    """Reference edges, fb edges with the given errors, and vint stepping at each edge by
    sign * (error - static) * 2 uV/ps, as a pump of the right (+1) or swapped (-1) sign."""
    ref = 100e-9 + np.arange(len(errors_ps) + 2) * T_REF
    fb = ref[1:-1] + np.asarray(errors_ps) * 1e-12
    t = np.sort(np.concatenate((ref - 1e-9, ref + 1e-9, [0, ref[-1] + T_REF])))
    steps = np.concatenate(([0.0], sign * (np.asarray(errors_ps) - static_ps) * 2e-6, [0.0]))
    level = 0.9 + np.cumsum(steps)
    v = level[np.clip(np.searchsorted(ref, t, side="left") - 1, 0, len(level) - 1)]
    v[t < ref[0]] = 0.9
    return ref, fb, t, v


def twenty_cycles(static_ps):
    """fb 150 ps late decaying to the static error, then the reference 300 ps later."""
    k = np.arange(10)
    first = static_ps + (150 - static_ps) * 0.75 ** k
    second = static_ps + (-150 - static_ps) * 0.75 ** k
    return np.concatenate((first, second))


def test_correct_loop_with_a_45_ps_static_error_gives_none():
    print("wrong corrections: settled error 45 ps, correct and swapped integral pump")
    errors = twenty_cycles(45.0)
    ref, fb, t, v = settling_loop(errors, 45.0, +1)
    wrong, judged = wrong_corrections(ref, fb, t, v, 45.0, ref[1], ref[-2])
    assert wrong == 0 and judged == int(np.sum(np.abs(errors - 45.0) > 30))
    ref, fb, t, v = settling_loop(errors, 45.0, -1)
    assert wrong_corrections(ref, fb, t, v, 45.0, ref[1], ref[-2]) == (judged, judged)


def test_rest_error_decides_the_strip_near_it():
    # cycles between 30 and 45 ps, moving vint down toward the 45 ps rest, are wrong only
    # when judged against zero
    errors = np.array([40.0, 38.0, 36.0, 42.0])
    ref, fb, t, v = settling_loop(errors, 45.0, +1)
    assert wrong_corrections(ref, fb, t, v, 45.0, ref[1], ref[-2]) == (0, 0)
    assert wrong_corrections(ref, fb, t, v, 0.0, ref[1], ref[-2]) == (4, 4)


def test_corrections_refuse_bad_input():
    ref, fb, t, v = settling_loop(twenty_cycles(0.0), 0.0, +1)
    with pytest.raises(MeasError):
        wrong_corrections(ref, fb, t, v, 0.0, ref[0], ref[-2])
    with pytest.raises(MeasError):
        wrong_corrections(ref, fb, t, v, float("nan"), ref[1], ref[-2])
    with pytest.raises(MeasError):
        wrong_corrections(ref, fb + 13e-9, t, v, 0.0, ref[1], ref[-2])
    with pytest.raises(MeasError):
        wrong_corrections(ref, fb, t[: len(t) // 2], v[: len(t) // 2], 0.0, ref[1], ref[-2])


def kinked_loop(errors_ps, rest_ps, slope_above, slope_below):
    """Reference and fb edges with the given errors, and vint stepping at each cycle by
    slope * (error - rest) uV/ps, with one slope above the rest error and another below."""
    e = np.asarray(errors_ps, dtype=float)
    ref = 100e-9 + np.arange(len(e) + 2) * T_REF
    fb = ref[1:-1] + e * 1e-12
    steps = np.where(e > rest_ps, slope_above, slope_below) * (e - rest_ps) * 1e-6
    t = np.sort(np.concatenate((ref - 1e-9, ref + 1e-9, [0, ref[-1] + T_REF])))
    level = 0.9 + np.cumsum(np.concatenate(([0.0], steps, [0.0])))
    v = level[np.clip(np.searchsorted(ref, t, side="left") - 1, 0, len(level) - 1)]
    v[t < ref[0]] = 0.9
    return ref, fb, t, v


def two_steps(rest_ps, start_ps=150.0):
    """fb starting_ps late decaying toward the rest error, then the reference stepping so
    that fb leads by as much, decaying back: the rest is approached from both sides."""
    k = np.arange(10)
    return np.concatenate((rest_ps + (start_ps - rest_ps) * 0.7 ** k, rest_ps + (-start_ps - rest_ps) * 0.7 ** k))


@pytest.mark.parametrize("rest", [45.0, -45.0])
@pytest.mark.parametrize("above,below", [(2.0, 0.5), (0.5, 2.0)])
def test_rest_error_with_unequal_slopes(rest, above, below):
    print(f"rest error {rest} ps, slopes {above} above and {below} below uV/ps")
    errors = two_steps(rest)
    ref, fb, t, v = kinked_loop(errors, rest, above, below)
    e, dv = cycle_changes(ref, fb, t, v, ref[1], ref[-2])
    assert np.allclose(e, errors, atol=1e-3)
    found, width = rest_error_ps(e, dv)
    below = errors[errors < rest].max()
    above = errors[errors > rest].min()
    assert found == pytest.approx(rest, abs=0.02)
    assert width == pytest.approx(above - below, abs=1e-3)


def test_rest_error_exact_with_one_slope_and_any_order():
    errors = np.array([80.0, -20.0, 30.0, 52.0, 0.0, 41.0, -60.0])
    ref, fb, t, v = kinked_loop(errors, 45.0, 1.0, 1.0)
    e, dv = cycle_changes(ref, fb, t, v, ref[1], ref[-2])
    found, width = rest_error_ps(e, dv)
    assert found == pytest.approx(45.0, abs=1e-3) and width == pytest.approx(11.0, abs=1e-3)
    order = np.argsort(-e)
    assert rest_error_ps(e[order], dv[order])[0] == pytest.approx(45.0, abs=1e-3)


def test_rest_error_with_overlapping_signs():
    # the cycles at 8 and 12 ps moved vint the wrong way by equal amounts about 10 ps
    e = np.array([-60.0, -20.0, 8.0, 12.0, 40.0, 80.0])
    dv = 0.05 * (e - 10.0)
    dv[2], dv[3] = 0.05, -0.05
    found, width = rest_error_ps(e, dv)
    assert found == pytest.approx(10.0, abs=0.02) and width == pytest.approx(-4.0)
    found, _ = rest_error_ps(e[::-1], dv[::-1])
    assert found == pytest.approx(10.0, abs=0.02)


def test_rest_error_refuses_no_crossing_and_garbled_input():
    errors = np.linspace(40.0, 150.0, 12)
    ref, fb, t, v = kinked_loop(errors, 20.0, 1.0, 1.0)
    e, dv = cycle_changes(ref, fb, t, v, ref[1], ref[-2])
    assert np.all(dv > 0)
    with pytest.raises(MeasError):
        rest_error_ps(e, dv)
    with pytest.raises(MeasError):
        rest_error_ps(e, -dv)
    with pytest.raises(MeasError):
        rest_error_ps(e, np.zeros_like(e))
    # a swapped pump: vint falls as fb lags more
    ref, fb, t, v = kinked_loop(two_steps(45.0), 45.0, -1.0, -1.0)
    e, dv = cycle_changes(ref, fb, t, v, ref[1], ref[-2])
    with pytest.raises(MeasError):
        rest_error_ps(e, dv)
    bad = dv.copy()
    bad[3] = np.nan
    with pytest.raises(MeasError):
        rest_error_ps(e, bad)
    with pytest.raises(MeasError):
        rest_error_ps(e[:5], dv)
    with pytest.raises(MeasError):
        rest_error_ps([1.0], [1.0])


def test_corrections_about_the_rest_error_of_a_kinked_loop():
    errors = two_steps(45.0)
    ref, fb, t, v = kinked_loop(errors, 45.0, 2.0, 0.5)
    rest, _ = rest_error_ps(*cycle_changes(ref, fb, t, v, ref[1], ref[-2]))
    wrong, judged = wrong_corrections(ref, fb, t, v, rest, ref[1], ref[-2])
    assert wrong == 0 and judged == int(np.sum(np.abs(errors - 45.0) > 30))
    # judged about zero, the cycles between 30 and 45 ps that lower vint are wrong
    assert wrong_corrections(ref, fb, t, v, 0.0, ref[1], ref[-2])[0] > 0


def edge_wave(t, rises, falls, rise_s, fall_s):
    """Logic wave with straight edges of the given 0-to-vdd durations."""
    pts_t, pts_v = [t[0]], [0.0]
    for r, f in zip(rises, falls):
        pts_t += [r - rise_s / 2, r + rise_s / 2, f - fall_s / 2, f + fall_s / 2]
        pts_v += [0.0, VDD, VDD, 0.0]
    pts_t.append(t[-1])
    pts_v.append(0.0)
    return np.interp(t, pts_t, pts_v)


@pytest.mark.parametrize("rise_ps,fall_ps", [(150.0, 60.0), (60.0, 150.0)])
def test_transition_times(rise_ps, fall_ps):
    print(f"transition times: rise {rise_ps} ps, fall {fall_ps} ps")
    t = np.arange(0, 200e-9, 1e-12)
    rises = 10e-9 + np.arange(7) * T_REF
    v = edge_wave(t, rises, rises + T_REF / 2, rise_ps * 1e-12, fall_ps * 1e-12)
    r = transition_times_ps(t, v, 0.1 * VDD, 0.9 * VDD, 0, 200e-9, rising=True)
    f = transition_times_ps(t, v, 0.1 * VDD, 0.9 * VDD, 0, 200e-9, rising=False)
    assert len(r) == 7 and len(f) == 7
    assert np.allclose(r, 0.8 * rise_ps, atol=0.5) and np.allclose(f, 0.8 * fall_ps, atol=0.5)
    # an edge cut by the window's start is not counted
    assert len(transition_times_ps(t, v, 0.1 * VDD, 0.9 * VDD, rises[0], 200e-9)) == 6


def test_transition_times_refuse_no_edge_and_bad_levels():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 0.5)
    with pytest.raises(MeasError):
        transition_times_ps(t, v, 0.18, 1.62, 0, 10e-9)
    with pytest.raises(MeasError):
        transition_times_ps(t, edge_wave(t, [2e-9], [6e-9], 1e-10, 1e-10), 1.62, 0.18, 0, 10e-9)


def test_settle_time():
    f = np.arange(10) * T_REF
    e = np.array([900.0, -400.0, 200.0, -120.0, 60.0, -30.0, 15.0, 8.0, -5.0, 3.0])
    assert settle_time(f, e, 100.0) == f[4]
    assert settle_time(f, e, 50.0) == f[5]
    assert settle_time(f, np.full(10, 20.0), 50.0) == f[0]
    with pytest.raises(MeasError):
        settle_time(f, np.append(e[:-1], 300.0), 100.0)
    with pytest.raises(MeasError):
        settle_time(f, e[:5], 100.0)



@pytest.mark.parametrize("sigma", [0.0, 2.0, 6.0])
def test_track_floor(sigma):
    print(f"track floor: decaying step with {sigma} ps of seeded noise")
    t = 1e-6 + np.arange(10) * T_REF
    smooth = -20.0 - 180.0 * 0.7 ** np.arange(10)
    noise = np.random.default_rng(7).normal(0.0, 1.0, len(t))
    noise = sigma * (noise - noise.mean()) / noise.std()
    floor = track_floor_ps(t, smooth + noise)
    assert floor == pytest.approx(sigma, abs=0.05 + 0.35 * sigma)


@pytest.mark.parametrize("sigma", [0.0, 3.0])
def test_track_floor_of_an_overshooting_step(sigma):
    print(f"track floor: a 300 ps step's underdamped settling with {sigma} ps of seeded noise")
    x = np.arange(10) * T_REF
    smooth = 5.0 - 300.0 * np.exp(-x / 150e-9) * (np.cos(2 * np.pi * 1.2e6 * x) - 0.3 * np.sin(2 * np.pi * 1.2e6 * x))
    noise = np.random.default_rng(11).normal(0.0, 1.0, len(x))
    noise = sigma * (noise - noise.mean()) / noise.std()
    floor = track_floor_ps(2e-7 + x, smooth + noise)
    assert floor == pytest.approx(sigma, abs=0.05 + 0.35 * sigma)


def test_track_floor_of_two_decays_and_of_alternating_errors():
    print("track floor: two real decays alone, then with +-2 ps alternating cycle by cycle")
    x = np.arange(10) * T_REF
    smooth = -12.0 - 200.0 * np.exp(-x / 40e-9) + 90.0 * np.exp(-x / 300e-9)
    assert track_floor_ps(x, smooth) < 0.05
    floor = track_floor_ps(x, smooth + 2.0 * (-1.0) ** np.arange(10))
    assert 2.0 < floor < 3.0


def test_track_floor_refuses_short_or_garbled_tracks():
    with pytest.raises(MeasError):
        track_floor_ps(np.arange(4) * T_REF, np.ones(4))
    with pytest.raises(MeasError):
        track_floor_ps(np.arange(6) * T_REF, np.arange(6.0))
    with pytest.raises(MeasError):
        track_floor_ps(np.arange(8) * T_REF, np.append(np.ones(7), np.nan))
    with pytest.raises(MeasError):
        track_floor_ps(np.zeros(8), np.ones(8))
    with pytest.raises(MeasError):
        track_floor_ps(np.arange(8) * T_REF, np.ones(7))

def test_waveform_values():
    t = np.linspace(0, 1e-6, 11)
    v = 0.5 + 1e5 * t
    s = waveform_values(t, v, 0.25e-6, 0.75e-6)
    assert s["first"] == pytest.approx(0.525) and s["last"] == pytest.approx(0.575)
    assert s["mean"] == pytest.approx(0.55) and s["pp"] == pytest.approx(0.05)
    assert s["absmax"] == pytest.approx(0.575)
    s = waveform_values(t, 0.4 - 1e6 * t, 0.25e-6, 0.75e-6)
    assert s["absmax"] == pytest.approx(0.35) and s["pp"] == pytest.approx(0.5)
    with pytest.raises(MeasError):
        waveform_values(t, v, 0.5e-6, 1.5e-6)


def run(*args):
    p = subprocess.run([sys.executable, "-m", "meas", *map(str, args)], capture_output=True, text=True)
    return p.returncode, dict(line.split(" = ") for line in p.stdout.splitlines()), p.stderr


def test_command_line(tmp_path):
    print("command line: pmspur, counts, corrections, rest, transition, settle, value, edgetimes, track --write")
    t = np.arange(0, 1.2e-6, 2e-12)
    ref_edges = 50e-9 + np.arange(40) * T_REF
    fb_edges = ref_edges + 60e-12
    ck_edges = fb_edges[0] - 0.4 / F_C + np.arange(1, 1200) / F_C
    cols = {
        "v(ref)": pwl_wave(t, ref_edges, ref_edges + T_REF / 2),
        "v(fb)": pwl_wave(t, fb_edges, fb_edges + T_REF / 2),
        "v(ck)": pwl_wave(t, ck_edges, ck_edges + 0.5 / F_C, ramp=10e-12),
        "v(vint)": 0.9 + 1e3 * t,
        "v(th)": excess_phase_cycles(t, -40.0),
    }
    path = tmp_path / "w.txt"
    write_wrdata(path, t, cols)

    rc, f, err = run("pmspur", path, "--phase", "th", "--unit", "cycles", "--f-ref", F_REF, "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc == 0, err
    assert float(f["ref_spur_dbc"]) == pytest.approx(-40.0, abs=0.05)
    rc, f, err = run("pmspur", path, "--phase", "th", "--unit", "rad", "--f-ref", F_REF, "--t0", 0.1e-6, "--t1", 1.1e-6)
    assert rc == 0 and float(f["ref_spur_dbc"]) == pytest.approx(-40.0 - 20 * math.log10(2 * math.pi), abs=0.05)

    rc, f, err = run("counts", path, "--ck", "ck", "--fb", "fb", "--level", VDD / 2, "--n", N,
                     "--periods", 30, "--t0", fb_edges[0] - 1e-9, "--t1", fb_edges[30] + 1e-9)
    assert rc == 0, err
    assert f == {"count_errors": "0", "periods": "30"}

    rc, f, err = run("corrections", path, "--ref", "ref", "--fb", "fb", "--vint", "vint", "--level", VDD / 2,
                     "--rest-ps", 0, "--t0", ref_edges[1], "--t1", ref_edges[-2])
    assert rc == 0, err
    assert f == {"wrong_corrections": "0", "judged": "38"}
    rc, f, err = run("corrections", path, "--ref", "ref", "--fb", "fb", "--vint", "vint", "--level", VDD / 2,
                     "--rest-ps", 100, "--t0", ref_edges[1], "--t1", ref_edges[-2])
    assert rc == 0 and f == {"wrong_corrections": "38", "judged": "38"}

    # vint rises in every cycle, so no crossing exists and the rest error fails
    rc, f, err = run("rest", path, "--ref", "ref", "--fb", "fb", "--vint", "vint", "--level", VDD / 2,
                     "--t0", ref_edges[1], "--t1", ref_edges[-2])
    assert rc == 1 and f == {} and "crosses zero" in err

    rc, f, err = run("transition", path, "--sig", "ref", "--low", 0.1 * VDD, "--high", 0.9 * VDD, "--t0", 0, "--t1", 1.1e-6)
    assert rc == 0, err
    assert float(f["rise_ps"]) == pytest.approx(16.0, abs=0.3) and float(f["fall_ps"]) == pytest.approx(16.0, abs=0.3)
    assert f["rises"] == "40" and f["falls"] == "40"

    rc, f, err = run("settle", path, "--ref", "ref", "--fb", "fb", "--level", VDD / 2, "--bound-ps", 100,
                     "--t0", 0.1e-6, "--t1", 1e-6)
    assert rc == 0 and float(f["settle_s"]) == pytest.approx(fb_edges[2], abs=1e-15)
    rc, f, err = run("settle", path, "--ref", "ref", "--fb", "fb", "--level", VDD / 2, "--bound-ps", 50,
                     "--t0", 0.1e-6, "--t1", 1e-6)
    assert rc == 1 and f == {}

    rc, f, err = run("value", path, "--sig", "vint", "--t0", 0.2e-6, "--t1", 0.7e-6)
    assert rc == 0, err
    assert float(f["drift"]) == pytest.approx(5e-4, rel=1e-6) and float(f["last"]) == pytest.approx(0.9007)

    rc, f, err = run("edgetimes", path, "--sig", "fb", "--level", VDD / 2, "--t0", 0, "--t1", 0.2e-6, "--last", 2)
    assert rc == 0, err
    assert float(f["last_0"]) == pytest.approx(fb_edges[5], abs=1e-15)
    assert float(f["last_1"]) == pytest.approx(fb_edges[4], abs=1e-15)

    track = tmp_path / "track.txt"
    rc, f, err = run("track", path, "--ref", "ref", "--fb", "fb", "--level", VDD / 2, "--t0", 0.1e-6, "--t1", 1e-6, "--write", track)
    assert rc == 0, err
    data = np.loadtxt(track, skiprows=1)
    assert data.shape == (int(f["fb_edges"]), 2) and np.allclose(data[:, 1], 60.0, atol=1e-3)


def test_command_line_fails_on_missing_or_garbled_input(tmp_path):
    rc, f, err = run("pmspur", tmp_path / "none.txt", "--phase", "th", "--unit", "cycles", "--f-ref", F_REF, "--t0", 0, "--t1", 1e-6)
    assert rc == 1 and f == {}
    path = tmp_path / "g.txt"
    path.write_text("time v(th)\n0 0\n1e-9 abc\n2e-9 0.1\n")
    rc, f, err = run("value", path, "--sig", "th", "--t0", 0, "--t1", 2e-9)
    assert rc == 1 and f == {} and "unreadable" in err
    rc, f, err = run("edgetimes", path, "--sig", "th", "--level", 0.05, "--t0", 0, "--t1", 2e-9)
    assert rc == 1 and f == {}


def drifting_loop(rest_ps, past_ps, slope=1.0, lowered=True):
    """A loop tracking a drifting ring: twenty cycles all on one side of the rest, the
    nearest past_ps from it, with a 300 ps step after ten, and vint stepping by
    slope * (error - rest) uV/ps each cycle."""
    k = np.arange(10)
    offsets = np.concatenate((60 * 0.8 ** k, 300 * 0.75 ** k))
    offsets -= offsets.min()
    side = -1.0 if lowered else 1.0
    errors = rest_ps + side * (past_ps + offsets)
    return errors, kinked_loop(errors, rest_ps, slope, slope)


@pytest.mark.parametrize("lowered", [True, False])
@pytest.mark.parametrize("rest", [10.0, -35.0])
def test_rest_past_the_cycles_of_a_drifting_loop(rest, lowered):
    print(f"drifting loop: rest {rest} ps, 20 ps past the cycles, every cycle {'lowers' if lowered else 'raises'} vint")
    errors, (ref, fb, t, v) = drifting_loop(rest, 20.0, lowered=lowered)
    e, dv = cycle_changes(ref, fb, t, v, ref[1], ref[-2])
    assert np.all(dv < 0) if lowered else np.all(dv > 0)
    with pytest.raises(MeasError):
        rest_error_ps(e, dv)
    found, past = rest_past_cycles_ps(e, dv, 30.0)
    assert found == pytest.approx(rest, abs=0.01)
    assert past == pytest.approx(20.0, abs=0.01)


def test_rest_past_the_cycles_refuses_far_roots_and_mixed_signs():
    errors, (ref, fb, t, v) = drifting_loop(10.0, 40.0)
    e, dv = cycle_changes(ref, fb, t, v, ref[1], ref[-2])
    # 40 ps past the cycles, beyond the 30 allowed
    with pytest.raises(MeasError):
        rest_past_cycles_ps(e, dv, 30.0)
    assert rest_past_cycles_ps(e, dv, 50.0)[1] == pytest.approx(40.0, abs=0.01)
    # a swapped pump: vint rises as fb leads more, so the line falls
    with pytest.raises(MeasError):
        rest_past_cycles_ps(e, -dv[::-1], 50.0)
    # a loop that crosses its rest is rest_error_ps's
    ref, fb, t, v = kinked_loop(two_steps(45.0), 45.0, 1.0, 1.0)
    e2, dv2 = cycle_changes(ref, fb, t, v, ref[1], ref[-2])
    with pytest.raises(MeasError):
        rest_past_cycles_ps(e2, dv2, 30.0)
    # the root on the side the changes rule out: every cycle lowered vint, yet it lies below them
    e3 = np.array([50.0, 60.0, 70.0, 80.0])
    with pytest.raises(MeasError):
        rest_past_cycles_ps(e3, -0.001 * (e3 + 100.0) + 0.3, 500.0)
    with pytest.raises(MeasError):
        rest_past_cycles_ps(e, dv, 0.0)
    with pytest.raises(MeasError):
        rest_past_cycles_ps(e[:2], dv[:2], 30.0)
