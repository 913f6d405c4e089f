"""Reference spur from the phase modulation of the output edges, against closed-form PM."""

import math

import numpy as np
import pytest

from meas import MeasError, edges, pm_tones_rad, ref_spur_dbc
from .signals import pm_edges

F_OUT, F_REF = 1.2e9, 40e6


def dbc(a_rad):
    return 20 * math.log10(a_rad / 2)


@pytest.mark.parametrize("level_dbc", [-20.0, -33.0, -40.0, -60.0])
def test_pm_tone_from_exact_edges(level_dbc):
    a = 2 * 10 ** (level_dbc / 20)
    e = pm_edges(F_OUT, a, F_REF, 3e-6)
    assert ref_spur_dbc(e, F_REF, 0.5e-6, 2.5e-6) == pytest.approx(level_dbc, abs=0.2)


def test_pm_tone_from_sampled_sine():
    # the whole path: a sampled waveform (T/50 steps), crossings by interpolation, the fit
    a = 2 * 10 ** (-40 / 20)
    t = np.arange(0, 2.2e-6, 1 / F_OUT / 50)
    v = np.sin(2 * np.pi * F_OUT * t + a * np.sin(2 * np.pi * F_REF * t + 1.1))
    e = edges(t, v, 0.0)
    assert ref_spur_dbc(e, F_REF, 0.2e-6, 2.2e-6) == pytest.approx(-40.0, abs=0.2)


def test_clean_clock_below_minus_100():
    e = np.arange(2400) / F_OUT + 0.37e-9
    assert ref_spur_dbc(e, F_REF, 0.0, 2e-6) < -100
    t = np.arange(0, 2.1e-6, 1 / F_OUT / 50)
    e2 = edges(t, np.sin(2 * np.pi * F_OUT * t), 0.0)
    assert ref_spur_dbc(e2, F_REF, 0.05e-6, 2.05e-6) < -100


def test_jitter_stays_far_below_planted_tone():
    rng = np.random.default_rng(20240601)
    a = 2 * 10 ** (-40 / 20)
    clean = pm_edges(F_OUT, a, F_REF, 2.5e-6)
    jitter = 2e-12 * rng.standard_normal(len(clean))
    tone = ref_spur_dbc(clean + jitter, F_REF, 0.2e-6, 2.2e-6)
    floor = ref_spur_dbc(np.arange(len(clean)) / F_OUT + jitter, F_REF, 0.2e-6, 2.2e-6)
    assert tone == pytest.approx(-40.0, abs=0.5)
    assert floor < tone - 20


def test_second_harmonic_reported_apart():
    # two tones at f_ref and 2 f_ref: each found at its own level
    a1, a2 = 2 * 10 ** (-45 / 20), 2 * 10 ** (-52 / 20)
    f = F_OUT
    k = np.arange(3000)
    t = k / f
    for _ in range(8):
        g = 2 * np.pi * f * t + a1 * np.sin(2 * np.pi * F_REF * t) + a2 * np.sin(4 * np.pi * F_REF * t + 0.7) - 2 * np.pi * k
        dg = 2 * np.pi * f + a1 * 2 * np.pi * F_REF * np.cos(2 * np.pi * F_REF * t) + a2 * 4 * np.pi * F_REF * np.cos(4 * np.pi * F_REF * t + 0.7)
        t = t - g / dg
    assert ref_spur_dbc(t, F_REF, 0.1e-6, 2.3e-6) == pytest.approx(-45.0, abs=0.2)
    assert ref_spur_dbc(t, F_REF, 0.1e-6, 2.3e-6, harmonic=2) == pytest.approx(-52.0, abs=0.2)


def test_quadrature_tones_do_not_leak():
    # tones at f_ref/4 and f_ref/2 (the pointer's repeat, architecture 'Prescaler timing'),
    # 10 dB above the reference tone, over a window of a multiple of 4 reference periods
    f = F_OUT
    k = np.arange(3000)
    t = k / f
    tones = [(2 * 10 ** (-40 / 20), F_REF), (2 * 10 ** (-30 / 20), F_REF / 4), (2 * 10 ** (-30 / 20), F_REF / 2)]
    for _ in range(8):
        g = 2 * np.pi * f * t - 2 * np.pi * k + sum(a * np.sin(2 * np.pi * fm * t) for a, fm in tones)
        dg = 2 * np.pi * f + sum(a * 2 * np.pi * fm * np.cos(2 * np.pi * fm * t) for a, fm in tones)
        t = t - g / dg
    assert ref_spur_dbc(t, F_REF, 0.2e-6, 2.2e-6) == pytest.approx(-40.0, abs=0.2)


def test_frequency_offset_is_removed():
    e = pm_edges(F_OUT * (1 + 500e-6), 2 * 10 ** (-35 / 20), F_REF, 2.5e-6)
    assert ref_spur_dbc(e, F_REF, 0.3e-6, 2.4e-6) == pytest.approx(-35.0, abs=0.2)


def test_window_cut_to_whole_reference_periods():
    # a window of 50.6 reference periods is cut to 50 from t0
    e = pm_edges(F_OUT, 2 * 10 ** (-38 / 20), F_REF, 2e-6)
    assert ref_spur_dbc(e, F_REF, 0.1e-6, 0.1e-6 + 50.6 / F_REF) == pytest.approx(-38.0, abs=0.2)


def test_too_short_window_refused():
    e = np.arange(200) / F_OUT
    with pytest.raises(MeasError):
        pm_tones_rad(e, F_REF, 0, 1.5 / F_REF)
    with pytest.raises(MeasError):
        pm_tones_rad(np.arange(0, 2e-6, 1 / 100e6), F_REF, 0, 2e-6)
