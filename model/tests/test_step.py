"""Known answers for the reference-step response and its comparison with a track."""

import math

import numpy as np
import pytest

from model import Loop, ModelError
from model.step import read_step_inputs, read_track, step_error_pct


def loop(**changes):
    values = dict(k_int=500e6, k_prop=400e6, i_int=5e-6, i_prop=35e-6, c_int=4.5e-12,
                  r_prop=15e3, c_prop=0.0, n=30, f_ref=40e6)
    values.update(changes)
    return Loop(**values)


# Proportional path alone, no C_P: each cycle removes the fraction
#   beta = K_P I_P R_P / (N f_ref)
# of the error, so e_k = -step (1 - beta)^k.
@pytest.mark.parametrize("k_prop,i_prop", [(400e6, 35e-6), (250e6, 60e-6)])
def test_proportional_steps_geometrically(k_prop, i_prop):
    print(f"proportional path alone, K_P {k_prop:.3g}, I_P {i_prop:.3g}")
    one = loop(k_int=1e-3, k_prop=k_prop, i_prop=i_prop)
    beta = k_prop * i_prop * 15e3 / (30 * 40e6)
    got = one.phase_step(1e-9, 40)
    want = -1e-9 * (1 - beta) ** np.arange(40)
    assert got == pytest.approx(want, rel=1e-6, abs=1e-18)


# Continuous limit, no C_P: with a = K_P I_P R_P / N and b = K_I I_I / (C_I N) the error
# after a step is E(s) = -step s / (s^2 + a s + b). With alpha = a / 2:
#   underdamped, w = sqrt(b - alpha^2):  e(t) = -step e^(-alpha t) (cos w t - alpha / w sin w t)
#   overdamped,  w = sqrt(alpha^2 - b):  e(t) = -step e^(-alpha t) (cosh w t - alpha / w sinh w t)
def continuous_answer(one, t):
    a = one.k_prop * one.i_prop * one.r_prop / one.n
    b = one.k_int * one.i_int / (one.c_int * one.n)
    alpha = a / 2
    if b > alpha ** 2:
        w = math.sqrt(b - alpha ** 2)
        return -np.exp(-alpha * t) * (np.cos(w * t) - alpha / w * np.sin(w * t)), "under"
    w = math.sqrt(alpha ** 2 - b)
    return -np.exp(-alpha * t) * (np.cosh(w * t) - alpha / w * np.sinh(w * t)), "over"


@pytest.mark.parametrize("k_prop,i_int,kind", [(100e6, 10e-6, "under"), (900e6, 1e-6, "over")])
def test_continuous_limit(k_prop, i_int, kind):
    print(f"continuous limit, {kind}damped")
    one = loop(k_prop=k_prop, i_int=i_int, f_ref=20e9)
    cycles = 60000
    t = np.arange(cycles) / one.f_ref
    want, found = continuous_answer(one, t)
    assert found == kind
    got = one.phase_step(1.0, cycles)
    assert np.max(np.abs(got - want)) < 2e-3


def test_capacitor_spreads_the_kick():
    print("C_P delays part of the proportional kick to later cycles")
    bare = loop(k_int=1e-3).phase_step(1e-9, 3)
    slow = loop(k_int=1e-3, c_prop=2e-12).phase_step(1e-9, 3)
    # tau = 30 ns against T = 25 ns: the first cycle keeps 1 - exp(-25/30) of the kick
    kick = bare[1] - bare[0]
    assert slow[1] - slow[0] == pytest.approx(kick * (1 - math.exp(-25 / 30)), rel=1e-9)
    assert slow[1] < bare[1]


@pytest.mark.parametrize("bad", [0, -3, 2.5, True])
def test_bad_cycles_raise(bad):
    with pytest.raises(ModelError):
        loop().phase_step(1e-9, bad)


def test_error_pct_known_answer():
    print("largest difference, at the first and at the last sample")
    model = np.array([-1000.0, -500.0, -100.0, 0.0])
    first = np.array([-970.0, -495.0, -100.0, 0.0]) + 5.0
    last = np.array([-1000.0, -500.0, -100.0, 80.0]) + 5.0
    assert step_error_pct(first, 5.0, model, 1000.0) == (pytest.approx(3.0), 0)
    assert step_error_pct(last, 5.0, model, 1000.0) == (pytest.approx(8.0), 3)
    assert step_error_pct(last, 5.0, model, 500.0)[0] == pytest.approx(16.0)


@pytest.mark.parametrize("measured,model", [
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0, 2.0], [1.0]),
    ([], []),
])
def test_error_pct_refuses(measured, model):
    with pytest.raises(ModelError):
        step_error_pct(measured, 0.0, model, 1000.0)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_track_reads_and_checks_its_edges(tmp_path):
    print("track: 12 edges one period apart, then one missing")
    rows = "".join(f"{4e-6 + k * 25e-9:.6e} {-1000 + 80 * k:.1f}\n" for k in range(12))
    good = write(tmp_path / "good.txt", "time_s fb_minus_ref_ps\n" + rows)
    assert read_track(good, 40e6)[3] == pytest.approx(-760.0)
    missing = rows.splitlines()
    del missing[5]
    gap = write(tmp_path / "gap.txt", "time_s fb_minus_ref_ps\n" + "\n".join(missing) + "\n")
    with pytest.raises(ModelError):
        read_track(gap, 40e6)
    with pytest.raises(ModelError):
        read_track(write(tmp_path / "head.txt", "time fb\n" + rows), 40e6)
    with pytest.raises(ModelError):
        read_track(write(tmp_path / "short.txt", "time_s fb_minus_ref_ps\n" + rows[:60]), 40e6)


STEP_INPUTS = """f_ref_hz 40e6
n 30
code_i 7
code_p 7
k_int 500e6
k_prop 400e6
vint_v 0.9
vref_v 0.9
filter 15e3 0.44e-12 4.5e-12
static_ps -6
step_ps 1000
pump 7 0.5 5e-6 5.2e-6 35e-6 36e-6
pump 7 1.3 4.8e-6 5.0e-6 34e-6 35e-6
"""


def test_step_inputs(tmp_path):
    print("step inputs: the pumps interpolated at vint and vref")
    one, static, step = read_step_inputs(write(tmp_path / "in.txt", STEP_INPUTS))
    assert (static, step) == (-6.0, 1000.0)
    assert one.i_int == pytest.approx((5e-6 + 5.2e-6 + 4.8e-6 + 5.0e-6) / 4)
    assert one.i_prop == pytest.approx((35e-6 + 36e-6 + 34e-6 + 35e-6) / 4)
    for line in ("code_i 7\n", "static_ps -6\n"):
        with pytest.raises(ModelError):
            read_step_inputs(write(tmp_path / "bad.txt", STEP_INPUTS.replace(line, "")))
    with pytest.raises(ModelError):
        read_step_inputs(write(tmp_path / "bad.txt", STEP_INPUTS.replace("step_ps 1000", "step_ps 0")))
