"""Crossings, frequency, duty and static phase error on signals with closed-form answers."""

import numpy as np
import pytest

from meas import MeasError, edges, frequency_hz, freq_error_ppm, duty_pct, static_phase_error_ps
from .signals import pwl_wave, VDD


def test_sine_crossings_closed_form():
    # 0.9 + 0.9 sin(2 pi f t) crosses 0.9 + 0.9 sin(x0) at x = x0 + 2 pi k (rising)
    # and pi - x0 + 2 pi k (falling); x0 = asin(1/3) for level 1.2 V.
    f = 1e9
    t = np.linspace(0, 10e-9, 10 * 400 + 1)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    x0 = np.arcsin(1 / 3)
    rise = edges(t, v, 1.2)
    fall = edges(t, v, 1.2, rising=False)
    k = np.arange(10)
    assert len(rise) == 10 and len(fall) == 10
    # linear interpolation on 400 samples a period: the error is second order, < 0.05 ps
    assert np.max(np.abs(rise - (x0 + 2 * np.pi * k) / (2 * np.pi * f))) < 0.05e-12
    assert np.max(np.abs(fall - (np.pi - x0 + 2 * np.pi * k) / (2 * np.pi * f))) < 0.05e-12


def test_square_crossings_exact():
    t = np.arange(0, 20e-9, 1e-12)
    rises = 1e-9 + np.arange(8) * 2.5e-9
    falls = rises + 1.1e-9
    v = pwl_wave(t, rises, falls)
    assert np.allclose(edges(t, v, VDD / 2), rises, atol=1e-18, rtol=0)
    assert np.allclose(edges(t, v, VDD / 2, rising=False), falls, atol=1e-18, rtol=0)
    assert duty_pct(edges(t, v, VDD / 2), edges(t, v, VDD / 2, rising=False), 0, 20e-9) == pytest.approx(44.0, abs=1e-9)


def test_sample_on_level_counts_once():
    t = np.arange(6.0)
    v = np.array([0, 1, 2, 1, 0, 2.0])
    assert list(edges(t, v, 1.0)) == [1.0, 4.5]
    assert list(edges(t, v, 1.0, rising=False)) == [3.0]


def test_nan_refused():
    t = np.arange(4.0)
    with pytest.raises(MeasError):
        edges(t, np.array([0, np.nan, 2, 0]), 1.0)


def test_frequency_offset_ppm():
    f_target = 1.2e9
    f = f_target * (1 + 37e-6)
    e = np.arange(3000) / f + 0.123e-9
    assert frequency_hz(e, 0, 3e-6) == pytest.approx(f, rel=1e-12)
    assert freq_error_ppm(e, f_target, 0.1e-6, 2.4e-6) == pytest.approx(37.0, abs=1e-4)
    assert freq_error_ppm(np.arange(3000) / (f_target * (1 - 250e-6)), f_target, 0, 2e-6) == pytest.approx(-250.0, abs=1e-4)


def test_frequency_needs_edges():
    with pytest.raises(MeasError):
        frequency_hz(np.array([1e-9, 2e-9]), 0, 1e-6)


def test_static_phase_error_of_delayed_copy():
    ref = np.arange(200) * 25e-9
    assert static_phase_error_ps(ref, ref + 37e-12, 1e-6, 4e-6) == pytest.approx(37.0, abs=1e-6)
    assert static_phase_error_ps(ref, ref - 120e-12, 1e-6, 4e-6) == pytest.approx(-120.0, abs=1e-6)


def test_static_phase_error_nearest_edge():
    # fb 10 ns late pairs with the preceding ref edge, 15 ns late with the following one
    ref = np.arange(100) * 25e-9
    assert static_phase_error_ps(ref, ref[1:-1] + 10e-9, 0.1e-6, 2e-6) == pytest.approx(10000.0, abs=1e-3)
    assert static_phase_error_ps(ref, ref[1:-1] + 15e-9, 0.1e-6, 2e-6) == pytest.approx(-10000.0, abs=1e-3)


def test_static_phase_error_needs_ref_on_both_sides():
    ref = np.arange(10) * 25e-9
    with pytest.raises(MeasError):
        static_phase_error_ps(ref, ref + 30e-9, 0, 1e-6)
