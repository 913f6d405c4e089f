"""Mean supply power, trapezoid-weighted, against closed-form integrals."""

import numpy as np
import pytest

from meas import MeasError, power_mw


def test_constant_supply():
    t = np.linspace(0, 1e-6, 101)
    # a source delivering 5 mA at 1.8 V reads i = -5 mA in ngspice
    assert power_mw(t, np.full_like(t, 1.8), np.full_like(t, -5e-3), 0.2e-6, 0.8e-6) == pytest.approx(9.0, rel=1e-12)


def test_ramp_current_with_interpolated_ends():
    # i = -(1 mA + 1 mA/us * t): mean over [0.25, 0.75] us is 1.5 mA; the samples do not fall on the ends
    t = np.linspace(0, 1e-6, 7)
    i = -(1e-3 + 1e3 * t)
    assert power_mw(t, np.full_like(t, 2.0), i, 0.25e-6, 0.75e-6) == pytest.approx(3.0, rel=1e-12)


def test_sinusoidal_current_on_uneven_grid():
    # i = -(3 mA + 2 mA sin(2 pi 1 GHz t)) over 100 whole periods: mean 3 mA, so 5.4 mW at 1.8 V
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 100e-9], rng.uniform(0, 100e-9, 200000))))
    i = -(3e-3 + 2e-3 * np.sin(2 * np.pi * 1e9 * t))
    assert power_mw(t, np.full_like(t, 1.8), i, 0.0, 100e-9) == pytest.approx(5.4, rel=1e-4)


def test_window_outside_data_refused():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasError):
        power_mw(t, np.ones_like(t), -np.ones_like(t), 0.5e-6, 1.5e-6)
