"""Co-simulation pins: lock time, losses, unknown levels and bus values on built waveforms."""

import numpy as np
import pytest

from meas import MeasError
from meas.cosim import BUSES, bus_at, figures, lock_events, main, unknown_samples
from meas.wrdata import read_wrdata
from .signals import pwl_wave, write_wrdata, VDD

T_REF = 25e-9
T_END = 2e-6
RELEASE = 60e-9


def const(t, bit):
    return np.full_like(t, VDD if bit else 0.0)


def bus_columns(t, name_bits, value):
    return {n: const(t, (value >> (len(name_bits) - 1 - i)) & 1) for i, n in enumerate(name_bits)}


def pins(t, lock_rises, lock_falls, values, changes=None, cp_en_rises=(0.3e-6,), cp_en_falls=()):
    """Every pin of the wrapper: buses held at values, from changes[bus] = (time, new value) on."""
    cols = {"ref": pwl_wave(t, 10e-9 + np.arange(80) * T_REF, 22.5e-9 + np.arange(80) * T_REF),
            "lock": pwl_wave(t, lock_rises, lock_falls)}
    for n in ["bias_en", "fast", "boost", "preset", "hold", "loss"]:
        cols[n] = const(t, 0)
    cols["cp_en"] = pwl_wave(t, list(cp_en_rises), list(cp_en_falls))
    for bus, names in BUSES.items():
        cols.update(bus_columns(t, names, values[bus]))
        if changes and bus in changes:
            when, new = changes[bus]
            later = bus_columns(t, names, new)
            for n in names:
                cols[n] = np.where(t < when, cols[n], later[n])
    return cols


VALUES = {"band": 4, "icpi": 8, "icpp": 9, "p": 8, "s": 2, "state": 4}


@pytest.fixture
def grid():
    return np.arange(0, T_END + 1e-12, 50e-12)


def as_dict(out):
    return dict(out)


def test_lock_time_and_no_loss(tmp_path, grid):
    path = tmp_path / "pins.txt"
    write_wrdata(path, grid, pins(grid, [1.2e-6], [], VALUES))
    out = as_dict(figures(read_wrdata(str(path)), "ref", RELEASE, VDD, 8e-6))
    assert out["locked"] == 1
    assert out["lock_time_us"] == pytest.approx(1.14, abs=1e-6)
    assert out["lock_losses"] == 0 and out["lock_late"] == 0
    assert out["locked_us"] == pytest.approx(0.8, abs=1e-6)
    assert out["acquire_start_us"] == pytest.approx(0.24, abs=1e-6)
    assert out["acquire_us"] == pytest.approx(0.9, abs=1e-6)
    assert out["unknown_samples"] == 0
    assert out["samples"] == 78
    for bus, value in VALUES.items():
        assert out[f"{bus}_at_lock"] == value and out[f"{bus}_end"] == value


def test_lock_after_a_loss_counts_both(grid):
    t = grid
    v = pwl_wave(t, [0.5e-6, 1.5e-6], [1.0e-6])
    assert lock_events(t, v, VDD / 2, RELEASE) == (pytest.approx(0.5e-6, abs=1e-15), 1)
    # a rise before the release does not count as the lock
    assert lock_events(t, v, VDD / 2, 0.7e-6) == (pytest.approx(1.5e-6, abs=1e-15), 0)


def test_late_lock_and_no_lock(tmp_path, grid):
    path = tmp_path / "pins.txt"
    write_wrdata(path, grid, pins(grid, [1.9e-6], [], VALUES))
    out = as_dict(figures(read_wrdata(str(path)), "ref", RELEASE, VDD, 1.5e-6))
    assert out["lock_time_us"] == pytest.approx(1.84, abs=1e-6) and out["lock_late"] == 1
    write_wrdata(path, grid, pins(grid, [], [], VALUES))
    out = as_dict(figures(read_wrdata(str(path)), "ref", RELEASE, VDD, 8e-6))
    assert out["locked"] == 0 and "lock_time_us" not in out


def test_bus_order_and_change(tmp_path, grid):
    # band 1 then 6 and icpi 3 then 12: a swapped bit order reads 4, 3, 12 and 3
    path = tmp_path / "pins.txt"
    changes = {"band": (1.0e-6, 6), "icpi": (1.0e-6, 12)}
    write_wrdata(path, grid, pins(grid, [0.6e-6], [], dict(VALUES, band=1, icpi=3), changes))
    out = as_dict(figures(read_wrdata(str(path)), "ref", RELEASE, VDD, 8e-6))
    assert (out["band_at_lock"], out["band_end"]) == (1, 6)
    assert (out["icpi_at_lock"], out["icpi_end"]) == (3, 12)


def test_unknown_level_found(grid):
    t = grid
    traces_cols = {"a": const(t, 1), "b": np.where((t > 0.31e-6) & (t < 0.41e-6), VDD / 2, 0.0)}
    times = np.arange(0.1e-6, 1.0e-6, 25e-9)
    inside = int(np.sum((times > 0.31e-6) & (times < 0.41e-6)))
    assert inside == 4

    class Fake:
        def get(self, name):
            return t, traces_cols[name]

    assert unknown_samples(Fake(), ["a", "b"], times, VDD) == inside
    assert unknown_samples(Fake(), ["a"], times, VDD) == 0
    with pytest.raises(MeasError):
        bus_at(Fake(), ["a", "b"], 0.35e-6, VDD)
    assert bus_at(Fake(), ["a", "b"], 0.2e-6, VDD) == 2
    assert bus_at(Fake(), ["b", "a"], 0.2e-6, VDD) == 1


def test_missing_column_and_file_fail(tmp_path, grid, capsys):
    path = tmp_path / "pins.txt"
    cols = pins(grid, [1.2e-6], [], VALUES)
    del cols["icpp2"]
    write_wrdata(path, grid, cols)
    args = ["--ref", "ref", "--release", str(RELEASE), "--vdd", str(VDD), "--lock-max", "8e-6"]
    assert main([str(path)] + args) == 1
    assert "icpp2" in capsys.readouterr().err
    assert main([str(tmp_path / "none.txt")] + args) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pins.txt"
    path.write_text(" time lock ref\n 0 0 0\n 1e-9 x 0\n")
    args = ["--ref", "ref", "--release", "0", "--vdd", str(VDD), "--lock-max", "8e-6"]
    assert main([str(path)] + args) == 1


def test_cli_prints_figures(tmp_path, grid, capsys):
    path = tmp_path / "pins.txt"
    write_wrdata(path, grid, pins(grid, [1.2e-6], [1.6e-6], VALUES))
    args = ["--ref", "ref", "--release", str(RELEASE), "--vdd", str(VDD), "--lock-max", "8e-6"]
    assert main([str(path)] + args) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "lock_losses = 1" in lines and "state_end = 4" in lines


def test_acquire_from_the_last_enable(tmp_path, grid):
    """A search sent back by a loss: ACQUIRE counts from cp_en's second rise."""
    path = tmp_path / "pins.txt"
    write_wrdata(path, grid, pins(grid, [1.5e-6], [], VALUES, cp_en_rises=[0.3e-6, 0.9e-6], cp_en_falls=[0.6e-6]))
    out = as_dict(figures(read_wrdata(str(path)), "ref", RELEASE, VDD, 8e-6))
    assert out["acquire_start_us"] == pytest.approx(0.84, abs=1e-6)
    assert out["acquire_us"] == pytest.approx(0.6, abs=1e-6)


def test_lock_with_no_enable_is_an_error(tmp_path, grid):
    path = tmp_path / "pins.txt"
    write_wrdata(path, grid, pins(grid, [1.5e-6], [], VALUES, cp_en_rises=[]))
    with pytest.raises(MeasError):
        figures(read_wrdata(str(path)), "ref", RELEASE, VDD, 8e-6)
