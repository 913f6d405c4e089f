"""Known answers for the noise model: white frequency noise, a sinusoidal ISF, the loop's
noise transfers, device noise, and missing or garbled inputs."""

import math

import numpy as np
import pytest

from model import Loop, ModelError
from model.noise import (BOLTZMANN, crossings, device_noise, integrate_jitter, kick_capacitance, kick_response,
                         mean_periodic, ring_isf,
                         offset_grid, pump_int_transfer, read_cycle, read_noise, ring_devices_l_coefficient,
                         ring_gain, rms_periodic, vco_transfer)

F0 = 1.2e9
PERIOD = 1 / F0


def plan_loop():
    return Loop(k_int=440e6, k_prop=440e6, i_int=5e-6, i_prop=36e-6, c_int=4.5e-12,
                r_prop=15e3, c_prop=0.5e-12, n=30, f_ref=40e6)


# White frequency noise S_f = h gives S_phi = h / f^2, and
#   integral of h / f^2 from f1 to f2 = h (1 / f1 - 1 / f2),
# so sigma_t = sqrt(h (1 / f1 - 1 / f2)) / (2 pi f0).
@pytest.mark.parametrize("level", [1e2, 4e2])
def test_white_frequency_noise_gives_known_jitter(level):
    print(f"white frequency noise {level} Hz^2/Hz")
    f = offset_grid()
    expected = math.sqrt(level * (1 / f[0] - 1 / f[-1])) / (2 * math.pi * F0)
    assert integrate_jitter(f, level / f ** 2, F0) == pytest.approx(expected, rel=1e-4)


def test_white_phase_noise_gives_known_jitter():
    f = offset_grid()
    expected = math.sqrt(1e-14 * (f[-1] - f[0])) / (2 * math.pi * F0)
    assert integrate_jitter(f, np.full_like(f, 1e-14), F0) == pytest.approx(expected, rel=1e-4)


def test_jitter_grid_must_rise():
    with pytest.raises(ModelError):
        integrate_jitter(np.array([2e4, 1e4]), np.array([1.0, 1.0]), F0)


def kicked_edges(isf, charges, q_max, spacing=6, first=12):
    """Rising edges of a ring whose phase steps by isf(theta) q / q_max at each kick, and the
    kick times, with each kick at theta_j of the cycle that holds it."""
    count = len(charges)
    thetas = (np.arange(count) + 0.5) / count
    edges, kicks = [], []
    offset = 0.0
    for i in range(first + spacing * count + spacing):
        edges.append(i * PERIOD + offset)
        j, rest = divmod(i - first, spacing)
        if i >= first and rest == 0 and j < count:
            kicks.append(edges[-1] + thetas[j] * PERIOD)
            # a phase advance brings every later edge earlier
            offset -= isf(thetas[j]) * charges[j] / q_max * PERIOD / (2 * math.pi)
    return np.array(edges), np.array(kicks), thetas


def test_sinusoidal_isf_from_kicks():
    q_max, charge = 50e-15, 2e-15
    edges, kicks, thetas = kicked_edges(lambda t: math.cos(2 * math.pi * t), [charge] * 30, q_max)
    theta, dphi, period, floor = kick_response(edges, kicks)
    print(f"period {period * 1e12:.3f} ps, {len(theta)} kicks")
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert floor < 1e-9
    assert theta == pytest.approx(thetas, abs=1e-9)
    assert dphi * q_max / charge == pytest.approx(np.cos(2 * math.pi * thetas), abs=1e-9)
    assert rms_periodic(theta, dphi * q_max / charge) == pytest.approx(1 / math.sqrt(2), rel=2e-3)


def test_isf_mean_and_rms_on_uneven_phases():
    theta = np.array([0.9, 0.1, 0.5, 0.3, 0.7])
    values = 0.2 + np.cos(2 * math.pi * theta)
    assert mean_periodic(theta, values) == pytest.approx(0.2, abs=1e-9)
    assert rms_periodic(theta, values) == pytest.approx(math.sqrt(0.04 + 0.5), rel=1e-9)
    # weights 0.25, 0.275 and 0.475: half the gaps on each side, around the circle
    theta = np.array([0.05, 0.1, 0.6])
    assert mean_periodic(theta, np.array([1.0, 1.0, 3.0])) == pytest.approx(1.95, rel=1e-9)
    assert mean_periodic(theta, np.array([3.0, 1.0, 1.0])) == pytest.approx(1.5, rel=1e-9)


# A node of 80 fF on a 1.2 GHz sine takes 4 fC as a 50 mV step; 8 fC as 100 mV
def test_kick_capacitance_from_the_step():
    time = np.arange(0, 40e-9, 1e-12)
    wave = 0.5 + 0.5 * np.sin(2 * math.pi * time / PERIOD)
    kicks = np.array([10.3e-9, 20.6e-9])
    charges = np.array([4e-15, 8e-15])
    for t, q in zip(kicks, charges):
        wave = wave + np.clip((time - t + 5e-12) / 10e-12, 0, 1) * q / 80e-15
    capacitance = kick_capacitance(time, wave, kicks, charges, PERIOD, 7e-12)
    assert capacitance == pytest.approx([80e-15, 80e-15], rel=1e-3)
    with pytest.raises(ModelError):
        kick_capacitance(time, wave, kicks, -charges, PERIOD, 7e-12)


def test_isf_sign_follows_the_edge_shift():
    # a kick that brings the edges earlier is a phase advance, a positive step
    q_max, charge = 50e-15, 2e-15
    edges, kicks, _ = kicked_edges(lambda t: 0.3, [charge] * 10, q_max)
    _, dphi, _, _ = kick_response(edges, kicks)
    assert dphi * q_max / charge == pytest.approx(np.full(10, 0.3), abs=1e-9)
    edges, kicks, _ = kicked_edges(lambda t: -0.3, [charge] * 10, q_max)
    _, dphi, _, _ = kick_response(edges, kicks)
    assert dphi * q_max / charge == pytest.approx(np.full(10, -0.3), abs=1e-9)


def test_isf_step_scales_with_charge():
    q_max = 50e-15
    charges = [2e-15] * 9 + [4e-15]
    edges, kicks, _ = kicked_edges(lambda t: 0.25, charges, q_max)
    _, dphi, _, _ = kick_response(edges, kicks)
    assert dphi[-1] / dphi[0] == pytest.approx(2.0, rel=1e-9)


def test_isf_step_survives_a_drifting_period():
    # the period grows by 0.02 ps a cycle, as a ring still settling does; the steps keep
    # their size in time while the period grows by up to 0.2 %, hence the tolerance
    edges, kicks, thetas = kicked_edges(lambda t: math.sin(2 * math.pi * t), [2e-15] * 12, 50e-15)
    index = np.arange(len(edges))
    drift = 0.5 * 0.02e-12 * index ** 2
    theta, dphi, _, floor = kick_response(edges + drift, kicks + np.interp(kicks, edges, drift))
    assert dphi * 50e-15 / 2e-15 == pytest.approx(np.sin(2 * math.pi * thetas), abs=3e-3)
    assert floor < 1e-6


def test_missing_edge_fails():
    edges, kicks, _ = kicked_edges(lambda t: 0.3, [2e-15] * 10, 50e-15)
    with pytest.raises(ModelError):
        kick_response(np.delete(edges, 20), kicks)


def test_kicks_before_enough_edges_fail():
    edges, kicks, _ = kicked_edges(lambda t: 0.3, [2e-15] * 10, 50e-15)
    with pytest.raises(ModelError):
        kick_response(edges, kicks - 10 * PERIOD)


def test_crossings_interpolate():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * math.pi * 1e9 * time - 0.3)
    edges = crossings(time, wave, 0.0)
    assert edges == pytest.approx((0.3 / (2 * math.pi) + np.arange(4)) * 1e-9, abs=1e-14)


def test_device_noise_is_4kT_gamma_g():
    assert device_noise(np.array([1e-3]), np.array([0.0]), 27.0)[0] == pytest.approx(
        4 * BOLTZMANN * 300.15 * 1e-3, rel=1e-9)
    assert device_noise(np.array([1e-3]), np.array([2e-3]), 27.0)[0] == pytest.approx(
        3 * 4 * BOLTZMANN * 300.15 * 1e-3, rel=1e-9)


# L (2 pi f)^2 = nodes <(Gamma / q_max)^2 S_d> / 2: a flat sensitivity s gives nodes s^2 S / 2,
# a sinusoid of amplitude s gives nodes s^2 S / 4, and noise only where the sensitivity is
# zero gives nothing
def test_ring_devices_coefficient():
    grid = (np.arange(1000) + 0.5) / 1000
    theta = (np.arange(40) + 0.5) / 40
    flat = ring_devices_l_coefficient(theta, np.full(40, 3e13), grid, np.full(1000, 1e-22), 6)
    assert flat == pytest.approx(6 * 9e26 * 1e-22 / 2, rel=1e-9)
    sine = ring_devices_l_coefficient(theta, 3e13 * np.sin(2 * math.pi * theta), grid, np.full(1000, 1e-22), 6)
    assert sine == pytest.approx(6 * 9e26 * 1e-22 / 4, rel=2e-2)
    theta = np.array([0.0, 0.25, 0.5, 0.75])
    sensitivity = np.array([0.0, 1e13, 0.0, -1e13])
    at_zero = np.where(np.abs(grid - 0.5) < 0.002, 1e-20, 0.0)
    assert ring_devices_l_coefficient(theta, sensitivity, grid, at_zero, 6) < 1e-3 * 6 * 1e26 * 1e-20 * 0.004


def test_vco_noise_is_high_passed():
    loop = plan_loop()
    f_c = loop.crossover()
    print(f"plan loop f_c {f_c / 1e6:.3f} MHz")
    assert vco_transfer(loop, 100 * f_c) == pytest.approx(1.0, abs=0.03)
    low = f_c / 1000
    assert vco_transfer(loop, low) == pytest.approx(1 / abs(loop.open_loop(low)) ** 2, rel=1e-2)
    assert vco_transfer(loop, low) < 1e-9


def test_pump_noise_reaches_the_output_as_N_at_low_offsets():
    # far inside the loop a current i into C_I is cancelled by a phase error i 2 pi / I_I at
    # the PFD, N times that at the output
    loop = plan_loop()
    f = loop.crossover() / 1000
    assert pump_int_transfer(loop, f) == pytest.approx((2 * math.pi * loop.n / loop.i_int) ** 2, rel=1e-2)


def test_ring_gain_from_two_bands():
    points = np.array([[4, 1.10e9, 700e-6], [5, 1.22e9, 780e-6]])
    assert ring_gain(points) == pytest.approx(0.12e9 / 80e-6, rel=1e-9)
    assert ring_gain(points[::-1]) == pytest.approx(0.12e9 / 80e-6, rel=1e-9)
    with pytest.raises(ModelError):
        ring_gain(np.array([[4, 1.10e9, 700e-6], [5, 1.05e9, 780e-6]]))
    with pytest.raises(ModelError):
        ring_gain(points[:1])


NOISE_TEXT = """# noise decks
lock 30 4 0.9
f0_hz 1.2e9
temp_c 125
reset_s 2e-10
ring_nodes 6
linearity_kicks 0 1 2 3
kick_span_s 14e-12
bias_in 1e3 1e-20
bias_in 1e8 1e-21
vtoi_in 1e3 1e-20
vtoi_in 1e8 1e-21
dac_in 1e3 1e-22
dac_in 1e8 1e-22
rp_in 1e3 1e-23
rp_in 1e8 1e-23
pump_int_in 1e3 1e-24
pump_int_in 1e8 1e-24
pump_prop_in 1e3 1e-23
pump_prop_in 1e8 1e-23
ring_point 4 1.1e9 7e-4
ring_point 5 1.2e9 7.8e-4
kick 1e-8 2e-15
kick 2e-8 2e-15
kick 3e-8 4e-15
kick 4e-8 2e-15
kick 5e-8 4e-15
"""


def write(tmp_path, text, name="noise.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_noise_file_reads(tmp_path):
    scalars, tables = read_noise(write(tmp_path, NOISE_TEXT))
    assert scalars["reset_s"] == 2e-10
    assert tables["kick"].shape == (5, 2)


@pytest.mark.parametrize("change", [
    ("reset_s 2e-10\n", ""),
    ("reset_s 2e-10\n", "reset_s 2e-1O\n"),
    ("bias_in 1e8 1e-21\n", "bias_in 1e6 1e-21\n"),
    ("vtoi_in 1e3 1e-20\n", "vtoi_in 1e3 -1e-20\n"),
    ("dac_in 1e3 1e-22\ndac_in 1e8 1e-22\n", "dac_in 1e8 1e-22\ndac_in 1e3 1e-22\n"),
    ("rp_in 1e3 1e-23\nrp_in 1e8 1e-23\n", ""),
    ("lock 30 4 0.9\n", "lock 30 4\n"),
    ("f0_hz 1.2e9\n", "f0_hz 1.2e9\nf0_hz 1.2e9\n"),
])
def test_missing_or_garbled_noise_file_fails(tmp_path, change):
    old, new = change
    assert old in NOISE_TEXT
    with pytest.raises(ModelError):
        read_noise(write(tmp_path, NOISE_TEXT.replace(old, new)))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(ModelError):
        read_noise(str(tmp_path / "absent.txt"))


def test_garbled_wave_file_fails(tmp_path):
    rows = "\n".join(f"{k * 1e-12} 0.5 1e-3 1e-4" for k in range(200))
    time, wave, gm, gds = read_cycle(write(tmp_path, rows, "wave.txt"))
    assert gm[0] == pytest.approx(1e-3)
    with pytest.raises(ModelError):
        read_cycle(write(tmp_path, rows.replace("0.5 1e-3", "0.5 nan", 1), "nan.txt"))
    with pytest.raises(ModelError):
        read_cycle(write(tmp_path, rows + "\n1e-9 0.5 1e-3", "short.txt"))
    with pytest.raises(ModelError):
        read_cycle(str(tmp_path / "absent.txt"))


# A synthetic kicked node: a 1.1 V sine whose phase steps by Gamma(theta) q / q_max at each
# kick, with Gamma = 0.3 + cos(2 pi theta), q_max = C x swing = 100 fF x 1.1 V, and a
# ramp of q / C across each 14 ps kick that decays with 30 ps
def synthetic_wave(path, count=24, spacing=5, settle=20, charge=5e-15, gamma=lambda t: 0.3 + math.cos(2 * math.pi * t)):
    capacitance, amplitude = 100e-15, 0.55
    q_max = capacitance * 2 * amplitude
    quarter = count // 4
    order = [0, 0, quarter, quarter] + [k for k in range(1, count) if k != quarter]
    kicks, shifts = [], []
    offset = 0.0
    for j, k in enumerate(order):
        theta = (k + 0.5) / count
        q = 2 * charge if j in (1, 3) else charge
        edge = (settle + j * spacing) * PERIOD - offset
        kicks.append((edge + theta * PERIOD, q))
        step = gamma(theta) * q / q_max
        shifts.append(step)
        offset += step * PERIOD / (2 * math.pi)
    stop = (settle + len(order) * spacing + 1) * PERIOD
    time = np.arange(0, stop, 2e-12)
    phase = time / PERIOD
    wave = np.zeros_like(time)
    for (t, q), step in zip(kicks, shifts):
        phase = phase + (time > t) * step / (2 * math.pi)
        ramp = np.clip((time - t + 7e-12) / 14e-12, 0, 1)
        decay = np.exp(-np.clip(time - t - 7e-12, 0, None) / 30e-12)
        wave = wave + ramp * decay * q / capacitance
    wave = wave + amplitude + amplitude * np.sin(2 * math.pi * phase)
    data = np.column_stack([time, wave, np.full_like(time, 2e-3), np.full_like(time, 1e-3)])
    np.savetxt(path, data)
    return np.array(kicks)


def test_ring_isf_of_a_synthetic_node(tmp_path):
    path = tmp_path / "wave.txt"
    kicks = synthetic_wave(path)
    print(f"synthetic node: {len(kicks)} kicks")
    scalars = {"linearity_kicks": [0, 1, 2, 3], "kick_span_s": 14e-12, "temp_c": 27.0}
    isf = ring_isf(scalars, {"kick": kicks}, str(path))
    assert isf["period"] == pytest.approx(PERIOD, rel=1e-5)
    assert isf["swing"] == pytest.approx(1.1, rel=1e-3)
    assert isf["q_max"] == pytest.approx(110e-15, rel=2e-2)
    assert isf["linearity"] == pytest.approx(1.0, abs=0.02)
    gamma = isf["sensitivity"] * 110e-15
    assert rms_periodic(isf["theta"], gamma) == pytest.approx(math.sqrt(0.09 + 0.5), rel=2e-2)
    assert mean_periodic(isf["theta"], gamma) == pytest.approx(0.3, abs=0.02)
    assert isf["cycle_noise"] == pytest.approx(np.full(1024, 4 * BOLTZMANN * 300.15 * 3e-3), rel=1e-9)


def test_linearity_pair_clear_of_a_zero(tmp_path):
    # the first pair sits where Gamma crosses zero, so the second pair is judged
    path = tmp_path / "wave.txt"
    kicks = synthetic_wave(path, gamma=lambda t: math.sin(2 * math.pi * (t - 0.5 / 24)))
    scalars = {"linearity_kicks": [0, 1, 2, 3], "kick_span_s": 14e-12, "temp_c": 27.0}
    isf = ring_isf(scalars, {"kick": kicks}, str(path))
    assert isf["linearity"] == pytest.approx(1.0, abs=0.02)
