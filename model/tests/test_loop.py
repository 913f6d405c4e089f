"""Known answers for the loop: a type-2 loop solved by hand, the plan's loops, bad inputs."""

import math

import pytest

from model import Loop, ModelError, pump_code

F_REF = 40e6


def plan_loop(prop_current, int_current, **changes):
    values = dict(k_int=440e6, k_prop=440e6, i_int=int_current, i_prop=prop_current, c_int=4.5e-12,
                  r_prop=15e3, c_prop=0.5e-12, n=30, f_ref=F_REF)
    values.update(changes)
    return Loop(**values)


# Hand loop: no C_P and no delay, so G(s) = a / s + b / s^2 with
#   a = K_P I_P R_P / N and b = K_I I_I / (C_I N), omega_z = b / a.
# Crossover, |G(j w)|^2 = (a^2 w^2 + b^2) / w^4 = 1:
#   w_c^2 = (a^2 + sqrt(a^4 + 4 b^2)) / 2.
# Margin, arg G = -180 deg + atan(a w / b):
#   PM = atan(w_c / w_z).
# Closed loop H / N = (a s + b) / (s^2 + a s + b), so |H / N|^2 = 1/2 gives
#   w^4 - (2 b + a^2) w^2 - b^2 = 0,  w_3dB^2 = ((2 b + a^2) + sqrt((2 b + a^2)^2 + 4 b^2)) / 2.
# Peak, d|H / N|^2 / d(w^2) = 0 gives a^2 x^2 + 2 b^2 x - 2 b^3 = 0 with x = w^2:
#   x_pk = b (sqrt(b^2 + 2 a^2 b) - b) / a^2,  |H / N|^2 = (b^2 + a^2 x) / ((b - x)^2 + a^2 x).
HAND_CASES = [
    # K_P, I_P, R_P, K_I, I_I, C_I, N
    (300e6, 20e-6, 12e3, 500e6, 8e-6, 3e-12, 24),
    (600e6, 60e-6, 20e3, 200e6, 2e-6, 6e-12, 30),
]


def hand_answers(k_prop, i_prop, r_prop, k_int, i_int, c_int, n):
    a = k_prop * i_prop * r_prop / n
    b = k_int * i_int / (c_int * n)
    w_c = math.sqrt((a * a + math.sqrt(a ** 4 + 4 * b * b)) / 2)
    w_z = b / a
    pm = math.degrees(math.atan(w_c / w_z))
    p = 2 * b + a * a
    w_3db = math.sqrt((p + math.sqrt(p * p + 4 * b * b)) / 2)
    x = b * (math.sqrt(b * b + 2 * a * a * b) - b) / (a * a)
    peak = 10 * math.log10((b * b + a * a * x) / ((b - x) ** 2 + a * a * x))
    return w_c / (2 * math.pi), pm, w_3db / (2 * math.pi), w_z / (2 * math.pi), peak


@pytest.mark.parametrize("case", HAND_CASES)
def test_hand_loop(case):
    k_prop, i_prop, r_prop, k_int, i_int, c_int, n = case
    print(f"hand loop K_P {k_prop:.3g} I_P {i_prop:.3g} R_P {r_prop:.3g} N {n}")
    loop = Loop(k_int=k_int, k_prop=k_prop, i_int=i_int, i_prop=i_prop, c_int=c_int,
                r_prop=r_prop, c_prop=0.0, n=n, f_ref=F_REF, delay=0.0)
    f_c, pm, bw, zero, peak = hand_answers(*case)
    got = loop.figures()
    assert got["fc_hz"] == pytest.approx(f_c, rel=1e-6)
    assert got["pm_deg"] == pytest.approx(pm, abs=1e-6)
    assert got["bw_hz"] == pytest.approx(bw, rel=1e-5)
    assert got["zero_hz"] == pytest.approx(zero, rel=1e-9)
    assert got["peaking_db"] == pytest.approx(peak, abs=1e-4)


def test_hand_cases_differ():
    # the two cases must not agree, or a swapped parameter could pass both
    first, second = (hand_answers(*c) for c in HAND_CASES)
    for x, y in zip(first, second):
        assert abs(x - y) > 0.2 * max(abs(x), abs(y))


def test_delay_and_cp_lower_the_margin():
    print("half-period delay and C_P")
    bare = plan_loop(36e-6, 5e-6, c_prop=0.0, delay=0.0)
    delayed = plan_loop(36e-6, 5e-6, c_prop=0.0)
    full = plan_loop(36e-6, 5e-6)
    f_c = delayed.crossover()
    # the delay is all-pass: the crossover stays, the margin loses w_c T_ref / 2
    assert f_c == pytest.approx(bare.crossover(), rel=1e-9)
    assert bare.phase_margin() - delayed.phase_margin() == pytest.approx(
        math.degrees(2 * math.pi * f_c * 0.5 / F_REF), abs=1e-6)
    assert full.phase_margin() < delayed.phase_margin() - 2.0


# Plan's loop: K_I = K_P = 440 MHz/V, C_I 4.5 pF, R_P 15 kOhm, C_P 0.5 pF, N = 30, f_ref 40 MHz.
# I_P 36 uA, I_I 5 uA: f_c 1.3 MHz, 67 deg, -3 dB 1.9 MHz, zero about 330 kHz (322 kHz with C_P
# in the exact zero, 327 kHz without). I_P 50 uA, I_I 10 uA: -3 dB 2.9 MHz, f_c 1.84 MHz,
# 1.6 dB of peaking. The tolerances are a few percent: a factor of 2 or of 2 pi lands far out.
def test_plan_loop_36_5():
    print("plan's loop, 36 and 5 uA")
    got = plan_loop(36e-6, 5e-6).figures()
    assert got["fc_hz"] == pytest.approx(1.3e6, rel=0.03)
    assert got["pm_deg"] == pytest.approx(67.0, abs=1.0)
    assert got["bw_hz"] == pytest.approx(1.9e6, rel=0.03)
    assert got["zero_hz"] == pytest.approx(330e3, rel=0.04)


def test_plan_loop_50_10():
    print("plan's first loop, 50 and 10 uA")
    got = plan_loop(50e-6, 10e-6).figures()
    assert got["bw_hz"] == pytest.approx(2.9e6, rel=0.02)
    assert got["fc_hz"] == pytest.approx(1.84e6, rel=0.02)
    assert got["peaking_db"] == pytest.approx(1.6, abs=0.1)


def test_bandwidth_follows_proportional_gain():
    print("bandwidth against K_P, both orders")
    low = plan_loop(36e-6, 5e-6, k_prop=300e6).bandwidth()
    high = plan_loop(36e-6, 5e-6, k_prop=600e6).bandwidth()
    assert 1.6 < high / low < 2.4


@pytest.mark.parametrize("name,value", [
    ("i_prop", -36e-6), ("i_int", 0.0), ("k_prop", -1.0), ("c_int", 0.0), ("r_prop", -15e3),
    ("c_prop", -1e-15), ("n", 0), ("f_ref", -40e6), ("delay", -1e-9),
    ("i_prop", "36u"), ("k_int", None), ("c_int", float("nan")), ("r_prop", float("inf")),
    ("n", True),
])
def test_bad_parameter_raises(name, value):
    print(f"bad {name} = {value!r}")
    with pytest.raises(ModelError):
        plan_loop(36e-6, 5e-6, **{name: value})


def test_missing_parameter_raises():
    print("missing C_I")
    values = dict(k_int=440e6, k_prop=440e6, i_int=5e-6, i_prop=36e-6, r_prop=15e3,
                  c_prop=0.5e-12, n=30, f_ref=F_REF)
    with pytest.raises(ModelError):
        Loop.from_dict(values)
    with pytest.raises(ModelError):
        Loop.from_dict(dict(values, c_int=4.5e-12, c_ii=1.0))


@pytest.mark.parametrize("n,code", [(20, 4), (21, 5), (22, 5), (23, 6), (26, 7), (28, 8), (29, 9), (30, 9)])
def test_pump_code(n, code):
    assert pump_code(n) == code


@pytest.mark.parametrize("n", [19, 31, 25.0, "30", True])
def test_pump_code_refuses(n):
    with pytest.raises(ModelError):
        pump_code(n)
