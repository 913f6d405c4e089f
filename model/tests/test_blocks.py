"""Known answers for the bench inputs: reading, oscillator fit, band choice, pump currents, sweep."""

import subprocess
import sys

import numpy as np
import pytest

from model import Loop, ModelError
from model.codes import search_counts, trim_codes
from model.blocks import read_inputs, fit_bands, kept_bands, locked_band, pump_currents, searched_bands, sweep, worst
from model.coldstart import PACKAGE_PATH, read_package

PACKAGE = read_package(PACKAGE_PATH)

F_REF = 40e6
WINDOW = (0.42, 1.38)
VPRESET = 0.90
VREF = 0.88
DVPROP = 0.05
GRID = [0.42, 0.66, 0.90, 1.14, 1.38]
K_INT = 400e6
R_P, C_P, C_I = 15e3, 0.45e-12, 4.5e-12


def band_f0(band):
    """f at vpreset: 12 % a band from 700 MHz."""
    return 700e6 * 1.12 ** band


def k_prop(band, vint):
    """K_P rising with vint and with the band, so the worst cases are known."""
    return 450e6 * (1 + 0.2 * (vint - VPRESET)) * (1 + 0.05 * band)


# the gains inside one transient, as fractions of the settled ones
HELD_INT, HELD_PROP = 0.91, 0.84


def unit_current(code, vout):
    """Integral pump current at a code; the proportional pump has five times as much."""
    return 0.6e-6 * (6 + code) * (1 + 0.05 * (vout - VREF))


def input_lines(bands=range(8), drop=None, extra=()):
    lines = [f"f_ref_hz {F_REF}", f"window_v {WINDOW[0]} {WINDOW[1]}", f"vpreset_v {VPRESET}",
             f"vref_v {VREF}", f"dvprop_v {DVPROP}", f"filter {R_P} {C_P} {C_I}", f"band4_hz {band_f0(4)}"]
    for band in bands:
        for vint in GRID:
            for dv in (-DVPROP, DVPROP):
                f = band_f0(band) + K_INT * (vint - VPRESET) + k_prop(band, vint) * dv
                lines.append(f"osc {band} {vint} {dv} {f:.9e}")
            lines.append(f"held {band} {vint} {HELD_INT * K_INT:.9e} {HELD_PROP * k_prop(band, vint):.9e}")
    for code in range(16):
        for vout in np.arange(0.38, 1.43, 0.04):
            i = unit_current(code, vout)
            lines.append(f"pump {code} {vout:.3f} {i * 1.02:.6e} {i * 0.98:.6e} {5 * i * 1.01:.6e} {5 * i * 0.99:.6e}")
    lines.extend(extra)
    return [line for line in lines if drop is None or not line.startswith(drop)]


def write(tmp_path, lines, name="inputs.txt"):
    path = tmp_path / name
    path.write_text("# test inputs\n" + "\n".join(lines) + "\n")
    return path


def test_read_inputs(tmp_path):
    print("read a whole input file")
    scalars, tables = read_inputs(write(tmp_path, input_lines()))
    assert scalars["window_v"] == list(WINDOW)
    assert scalars["filter"] == [R_P, C_P, C_I]
    assert tables["osc"].shape == (8 * len(GRID) * 2, 4)
    assert tables["pump"].shape[1] == 6
    assert tables["held"].shape == (8 * len(GRID), 4)


@pytest.mark.parametrize("change", [
    ("drop", "filter"), ("drop", "vref_v"), ("drop", "pump"), ("drop", "osc"), ("drop", "held"),
    ("extra", "held 1 0.5 4e8"),
    ("extra", "filter 1 2"), ("extra", "vref_v 0.9"), ("extra", "gain 3"),
    ("extra", "osc 1 0.5 0.05 1.2x9"), ("extra", "pump 2 0.5 nan 1 1 1"), ("extra", "dvprop_v"),
])
def test_bad_inputs_raise(tmp_path, change):
    kind, text = change
    print(f"input file with {kind} {text!r}")
    lines = input_lines(drop=text) if kind == "drop" else input_lines(extra=[text])
    with pytest.raises(ModelError):
        read_inputs(write(tmp_path, lines))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ModelError):
        read_inputs(tmp_path / "absent.txt")


def test_fit_bands_known_gains(tmp_path):
    print("K_I and K_P of a linear oscillator")
    scalars, tables = read_inputs(write(tmp_path, input_lines()))
    bands = fit_bands(tables["osc"], DVPROP, WINDOW)
    assert sorted(bands) == list(range(8))
    for code, band in bands.items():
        assert band.k_int == pytest.approx(np.full(len(GRID), K_INT), rel=1e-9)
        assert band.k_prop == pytest.approx([k_prop(code, v) for v in GRID], rel=1e-9)
        assert band.frequency(VPRESET) == pytest.approx(band_f0(code), rel=1e-9)
        vint, k_i, k_p = band.lock_point(band_f0(code) + K_INT * 0.1)
        assert vint == pytest.approx(VPRESET + 0.1, abs=1e-9)
        assert k_p == pytest.approx(k_prop(code, VPRESET + 0.1), rel=1e-3)


def test_fit_bands_held_gains(tmp_path):
    print("the held gains replace the settled ones, which stay beside them")
    scalars, tables = read_inputs(write(tmp_path, input_lines()))
    bands = fit_bands(tables["osc"], DVPROP, WINDOW, tables["held"])
    for code, band in bands.items():
        assert band.k_int == pytest.approx(np.full(len(GRID), HELD_INT * K_INT), rel=1e-9)
        assert band.k_int_dc == pytest.approx(np.full(len(GRID), K_INT), rel=1e-9)
        assert band.k_prop == pytest.approx([HELD_PROP * k_prop(code, v) for v in GRID], rel=1e-9)
        assert band.k_prop_dc == pytest.approx([k_prop(code, v) for v in GRID], rel=1e-9)
        vint, k_i, k_p = band.lock_point(band_f0(code) + K_INT * 0.1)
        assert vint == pytest.approx(VPRESET + 0.1, abs=1e-9)
        assert k_i == pytest.approx(HELD_INT * K_INT, rel=1e-6)
        assert k_p == pytest.approx(HELD_PROP * k_prop(code, VPRESET + 0.1), rel=1e-3)


def test_fit_bands_held_between_points(tmp_path):
    print("held gains at the grid's ends and middle, the ratio interpolated between them")
    lines = [line for line in input_lines(bands=[3])
             if not (line.startswith("held") and float(line.split()[2]) in (0.66, 1.14))]
    lines = [line.replace(f"held 3 {VPRESET} {HELD_INT * K_INT:.9e}", f"held 3 {VPRESET} {0.95 * K_INT:.9e}")
             for line in lines]
    scalars, tables = read_inputs(write(tmp_path, lines))
    assert len(tables["held"]) == 3
    band = fit_bands(tables["osc"], DVPROP, WINDOW, tables["held"])[3]
    ratio_int = [HELD_INT, (HELD_INT + 0.95) / 2, 0.95, (HELD_INT + 0.95) / 2, HELD_INT]
    assert band.k_int == pytest.approx([r * K_INT for r in ratio_int], rel=1e-9)
    assert band.k_prop == pytest.approx([HELD_PROP * k_prop(3, v) for v in GRID], rel=1e-9)


@pytest.mark.parametrize("fault,message", [
    (lambda held: held[held[:, 1] != 0.42], "both ends"),
    (lambda held: held[held[:, 1] != 1.38], "both ends"),
    (lambda held: np.vstack([held, held[:1]]), "once at each"),
    (lambda held: held + np.array([0, 0.01, 0, 0]), "once at each"),
    (lambda held: held * np.array([1, 1, -1, 1]), "not positive"),
    (lambda held: np.vstack([held, [[9, 0.9, 4e8, 4e8]]]), "no osc records"),
])
def test_fit_bands_held_faults(tmp_path, fault, message):
    print(f"held gains: {message}")
    scalars, tables = read_inputs(write(tmp_path, input_lines(bands=[2, 3])))
    with pytest.raises(ModelError, match=message):
        fit_bands(tables["osc"], DVPROP, WINDOW, fault(tables["held"]))


def test_searched_bands(tmp_path):
    print("the bands the sweep takes, from the osc records alone")
    path = write(tmp_path, input_lines(drop=("pump", "held", "filter", "vref_v")))
    scalars, tables = read_inputs(write(tmp_path, input_lines(), "whole.txt"))
    bands = fit_bands(tables["osc"], DVPROP, WINDOW)
    expected = set()
    for n in range(20, 31):
        expected.update(code for _, code in kept_bands(bands, band_f0(4), n, F_REF, VPRESET, PACKAGE))
        expected.add(locked_band(bands, n * F_REF, VPRESET).code)
    assert searched_bands(path, PACKAGE) == sorted(expected)
    assert 1 < len(expected) < 8


def test_sweep_refuses_a_band_not_held(tmp_path):
    print("the search can keep a band whose held gains are missing")
    scalars, tables = read_inputs(write(tmp_path, input_lines()))
    kept = searched_bands(write(tmp_path, input_lines(), "same.txt"), PACKAGE)
    tables["held"] = tables["held"][tables["held"][:, 0] != kept[0]]
    with pytest.raises(ModelError, match="held gains are not measured"):
        sweep(scalars, tables, PACKAGE)


def test_fit_bands_refuses(tmp_path):
    print("falling band, short grid, uneven grids, wrong dvprop")
    scalars, tables = read_inputs(write(tmp_path, input_lines(bands=[3])))
    osc = tables["osc"]
    falling = osc.copy()
    falling[:, 3] = 2e9 - falling[:, 3]
    short = osc[osc[:, 1] < 1.3]
    uneven = osc[~((osc[:, 1] == 0.66) & (osc[:, 2] < 0))]
    for bad in (falling, short, uneven):
        with pytest.raises(ModelError):
            fit_bands(bad, DVPROP, WINDOW)
    with pytest.raises(ModelError):
        fit_bands(osc, 0.1, WINDOW)
    with pytest.raises(ModelError):
        fit_bands(osc, DVPROP, (0.40, 1.38))


@pytest.mark.parametrize("order", [1, -1])
def test_locked_band_is_nearest_at_vpreset(tmp_path, order):
    print(f"band choice, bands in order {order}")
    scalars, tables = read_inputs(write(tmp_path, input_lines(bands=list(range(8))[::order])))
    bands = fit_bands(tables["osc"], DVPROP, WINDOW)
    bands = dict(sorted(bands.items(), reverse=order < 0))
    # 1000 MHz lies between band 3 (983 MHz) and band 4 (1101 MHz) at vpreset
    assert locked_band(bands, 1000e6, VPRESET).code == 3
    assert locked_band(bands, 1050e6, VPRESET).code == 4
    with pytest.raises(ModelError):
        locked_band(bands, 3e9, VPRESET)


# Counts at vpreset of this comb over M = 32: at N = 30 band 4 29.37, band 5 32.90, band 6
# 36.84; at N = 28 band 4 31.47, band 5 35.25, band 6 39.48. Each probe reads its floor or one
# either side.
@pytest.mark.parametrize("n,pairs", [
    # band 4 slow, band 6 fast, band 5 within one count of M and nearer than band 4
    (30, [(28, 5), (29, 5), (30, 5)]),
    # band 4 reads 30 or 31 (slow, to 6, then 5) or 32 (fast, to 2, then 3, then 4 counted);
    # band 5 reads 34 to 36: 30 against 34 is a tie and keeps band 5, the last probed
    (28, [(30, 4), (30, 5), (31, 4), (32, 4)]),
])
def test_kept_bands_by_hand(tmp_path, n, pairs):
    print(f"bands the search keeps at N = {n}, ties included")
    scalars, tables = read_inputs(write(tmp_path, input_lines()))
    bands = fit_bands(tables["osc"], DVPROP, WINDOW)
    assert kept_bands(bands, band_f0(4), n, F_REF, VPRESET, PACKAGE) == pairs


def test_kept_bands_unmeasured_band_raises(tmp_path):
    print("the search probes a band that is not measured")
    scalars, tables = read_inputs(write(tmp_path, input_lines(bands=[3, 4, 5])))
    bands = fit_bands(tables["osc"], DVPROP, WINDOW)
    with pytest.raises(ModelError, match="not measured"):
        kept_bands(bands, band_f0(4), 30, F_REF, VPRESET, PACKAGE)


def test_pump_currents(tmp_path):
    print("pump means and mismatch")
    scalars, tables = read_inputs(write(tmp_path, input_lines()))
    i_int, i_prop, mm_int, mm_prop = pump_currents(tables["pump"], 7, 0.90)
    assert i_int == pytest.approx(unit_current(7, 0.90), rel=1e-5)
    assert i_prop == pytest.approx(5 * unit_current(7, 0.90), rel=1e-5)
    assert mm_int == pytest.approx(0.04, rel=1e-6)
    assert mm_prop == pytest.approx(0.02, rel=1e-6)
    with pytest.raises(ModelError):
        pump_currents(tables["pump"], 16, 0.9)
    with pytest.raises(ModelError):
        pump_currents(tables["pump"], 7, 1.6)
    negative = tables["pump"].copy()
    negative[5, 3] = -1e-6
    with pytest.raises(ModelError):
        pump_currents(negative, int(negative[5, 0]), 0.9)


def test_sweep_worst_cases(tmp_path):
    print("sweep over N and the window against loops built here")
    scalars, tables = read_inputs(write(tmp_path, input_lines()))
    cases = sweep(scalars, tables, PACKAGE)
    bands = fit_bands(tables["osc"], DVPROP, WINDOW)
    expected = []
    for n in range(20, 31):
        # the count floor(32 f4 / (N f_ref)) and one either side
        count = int(32 * band_f0(4) / (n * F_REF))
        assert search_counts(band_f0(4), n, F_REF) == [count - 1, count, count + 1]
        kept = kept_bands(bands, band_f0(4), n, F_REF, VPRESET, PACKAGE)
        assert {c for c, _ in kept} == {count - 1, count, count + 1}
        for c, code in kept:
            band = bands[code]
            code_i, code_p = trim_codes(c)
            for vint in GRID:
                loop = Loop(k_int=HELD_INT * K_INT, k_prop=HELD_PROP * k_prop(band.code, vint), i_int=unit_current(code_i, vint),
                            i_prop=5 * unit_current(code_p, VREF), c_int=C_I, r_prop=R_P, c_prop=C_P,
                            n=n, f_ref=F_REF)
                expected.append((loop.bandwidth(), loop.phase_margin(), n, band.code, vint, c))
    assert len(cases) == len(expected) >= 3 * 11 * len(GRID)
    assert {(c["n"], c["count"], c["band"]) for c in cases} == {(e[2], e[5], e[3]) for e in expected}
    low = min(expected)
    high = max(expected)
    assert worst(cases, "bw_hz", min)["bw_hz"] == pytest.approx(low[0], rel=1e-4)
    assert worst(cases, "bw_hz", max)["bw_hz"] == pytest.approx(high[0], rel=1e-4)
    # K_P rises with vint, so the lowest bandwidth sits at the window's low edge
    assert worst(cases, "bw_hz", min)["vint"] == pytest.approx(WINDOW[0])
    assert worst(cases, "bw_hz", max)["vint"] == pytest.approx(WINDOW[1])
    assert worst(cases, "pm_deg", min)["pm_deg"] == pytest.approx(min(e[1] for e in expected), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_both_orders(order):
    cases = [dict(bw_hz=2.0e6, n=20), dict(bw_hz=1.5e6, n=25), dict(bw_hz=2.5e6, n=30)][::order]
    assert worst(cases, "bw_hz", min)["n"] == 25
    assert worst(cases, "bw_hz", max)["n"] == 30
    with pytest.raises(ModelError):
        worst([], "bw_hz", min)


def test_cli_prints_figures(tmp_path):
    print("python3 -m model sweep")
    path = write(tmp_path, input_lines())
    run = subprocess.run([sys.executable, "-m", "model", "sweep", str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names[:6] == ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "fc_min_mhz", "fc_max_mhz", "zero_min_khz"]
    assert "estimate" in run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["held_int_min_pct"]) == pytest.approx(100 * (HELD_INT - 1), abs=0.01)
    assert float(figures["held_int_max_pct"]) == pytest.approx(100 * (HELD_INT - 1), abs=0.01)
    assert float(figures["held_prop_min_pct"]) == pytest.approx(100 * (HELD_PROP - 1), abs=0.01)


def test_cli_garbled_file_fails(tmp_path):
    print("python3 -m model sweep on a garbled file")
    path = write(tmp_path, input_lines(extra=["filter 1 2 x"]))
    run = subprocess.run([sys.executable, "-m", "model", "sweep", str(path)], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "model: error:" in run.stderr
