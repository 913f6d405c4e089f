"""Known answers for the phase track and the pump-pulse widths."""

import numpy as np
import pytest

from meas.edges import phase_errors_ps, pulse_widths
from meas.errors import MeasError


def test_track_of_a_decaying_step_gives_its_peak():
    ref = np.arange(0, 100) * 25e-9
    err = 1e-9 * np.exp(-np.arange(0, 80) / 20.0)      # fb lags by a 1 ns step that decays
    fb = ref[10:90] + err
    track = phase_errors_ps(ref, fb, ref[10], ref[89] + 1e-9)
    assert len(track) == 80
    assert np.max(np.abs(track)) == pytest.approx(1000.0, abs=1e-6)


def test_track_shows_a_cycle_slip_as_nearly_half_a_period():
    ref = np.arange(0, 40) * 25e-9
    fb = ref[5:35] + np.linspace(0, 24e-9, 30)          # the error walks through a whole period
    track = phase_errors_ps(ref, fb, 0, 1e-6)
    assert np.max(np.abs(track)) > 12.4e3


def test_track_refuses_edges_beyond_the_reference():
    with pytest.raises(MeasError):
        phase_errors_ps(np.arange(3) * 25e-9, np.array([80e-9]), 0, 1e-6)


def test_pulse_widths_are_exact():
    rises = np.arange(10) * 25e-9
    widths = 150e-12 + 10e-12 * np.arange(10)
    w = pulse_widths(rises, rises + widths, 0, 1e-6)
    assert np.allclose(w, widths, atol=1e-18)


def test_a_missing_pulse_is_not_counted():
    rises = np.delete(np.arange(10) * 25e-9, 4)
    w = pulse_widths(rises, rises + 200e-12, 0, 1e-6)
    assert len(w) == 9


def test_lock_plot_writes_a_png(tmp_path):
    """The plot reads the same columns as the loop bench writes and reports the fb edges it drew."""
    from meas.plots import lock_plot
    from meas.tests.signals import pwl_wave, write_wrdata
    from meas.wrdata import read_wrdata
    t = np.linspace(0, 1e-6, 200001)
    ref = np.arange(0, 40) * 25e-9 + 1e-9
    cols = {"v(ref)": pwl_wave(t, ref, ref + 12.5e-9), "v(fb)": pwl_wave(t, ref + 1e-10, ref + 12.6e-9),
            "v(vint)": np.full_like(t, 0.9), "v(vprop)": np.full_like(t, 0.9)}
    write_wrdata(tmp_path / "w.txt", t, cols)
    n = lock_plot(read_wrdata([tmp_path / "w.txt"]), tmp_path / "p.png", "ref", "fb", 0.9, 0.9e-6)
    assert n == 36
    assert (tmp_path / "p.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
