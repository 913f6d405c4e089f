"""Charge-pump loop in the phase domain."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .errors import ModelError

TWO_PI = 2 * math.pi
HALF_POWER = 1 / math.sqrt(2)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value}")
    return value


@dataclass(frozen=True)
class Loop:
    """One operating point of the loop.

    The PFD and a pump of current I give I / (2 pi) amperes a radian of phase error. The
    proportional pump drives Z_P = R_P / (1 + s R_P C_P) at vprop, the integral pump C_I at
    vint, and vtoi turns K_I v_int + K_P (v_prop - v_ref) into frequency, 2 pi K radians a
    second a volt with K in Hz/V. The divider divides the phase by N, and the PFD samples
    once a reference period, which is taken as a delay of half a period:

        G(s) = [(I_P / 2 pi) Z_P(s) 2 pi K_P + (I_I / 2 pi) (1 / (s C_I)) 2 pi K_I] (1 / s) (1 / N) e^(-s T_ref / 2)
             = (K_P I_P Z_P(s) + K_I I_I / (s C_I)) / (s N) e^(-s T_ref / 2)
    """

    k_int: float
    k_prop: float
    i_int: float
    i_prop: float
    c_int: float
    r_prop: float
    c_prop: float
    n: float
    f_ref: float
    delay: float = None

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "delay" and value is None:
                continue
            object.__setattr__(self, field.name, _number(field.name, value))
        for name in ("k_int", "k_prop", "i_int", "i_prop", "c_int", "r_prop", "n", "f_ref"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        if self.c_prop < 0:
            raise ModelError(f"c_prop must not be negative, not {self.c_prop}")
        if self.delay is None:
            object.__setattr__(self, "delay", 0.5 / self.f_ref)
        elif self.delay < 0:
            raise ModelError(f"delay must not be negative, not {self.delay}")

    @classmethod
    def from_dict(cls, values):
        """A loop from a mapping of field names; a missing or unknown name raises."""
        names = [f.name for f in fields(cls)]
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown loop parameters: {', '.join(unknown)}")
        missing = [name for name in names if name != "delay" and name not in values]
        if missing:
            raise ModelError(f"missing loop parameters: {', '.join(missing)}")
        return cls(**values)

    def z_prop(self, s):
        return self.r_prop / (1 + s * self.r_prop * self.c_prop)

    def filter_gain(self, s):
        """Pumps, filter and VCO: K_P I_P Z_P(s) + K_I I_I / (s C_I), in 1/s."""
        pfd = 1 / TWO_PI
        prop = self.i_prop * pfd * self.z_prop(s) * TWO_PI * self.k_prop
        integral = self.i_int * pfd / (s * self.c_int) * TWO_PI * self.k_int
        return prop + integral

    def open_loop(self, f):
        s = 1j * TWO_PI * np.asarray(f, dtype=float)
        return self.filter_gain(s) / (s * self.n) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Output phase over reference phase, |H| = N |G / (1 + G)|."""
        g = self.open_loop(f)
        return self.n * g / (1 + g)

    def crossover(self):
        """Open-loop crossover f_c in Hz, where |G| = 1."""
        # |G| falls monotonically: the filter's magnitude falls and 1/s falls, the delay is all-pass
        def excess(log_f):
            return math.log(abs(self.open_loop(math.exp(log_f))))

        low, high = math.log(1.0), math.log(100 * self.f_ref)
        if excess(low) <= 0 or excess(high) >= 0:
            raise ModelError("no crossover between 1 Hz and 100 f_ref")
        return math.exp(brentq(excess, low, high, xtol=1e-12))

    def phase(self, f):
        """Phase of G in degrees, unwrapped: the filter's angle lies in (-90, 0]."""
        s = 1j * TWO_PI * f
        return math.degrees(np.angle(self.filter_gain(s)) - math.pi / 2 - TWO_PI * f * self.delay)

    def phase_margin(self):
        return 180.0 + self.phase(self.crossover())

    def zero(self):
        """Zero of G in Hz.

        K_P I_P R_P / (1 + s R_P C_P) + K_I I_I / (s C_I) has the numerator
        s K_P I_P R_P C_I + K_I I_I (1 + s R_P C_P), which vanishes at
        omega_z = K_I I_I / (K_P I_P R_P C_I + K_I I_I R_P C_P).
        """
        omega = self.k_int * self.i_int / (
            self.k_prop * self.i_prop * self.r_prop * self.c_int
            + self.k_int * self.i_int * self.r_prop * self.c_prop)
        return omega / TWO_PI

    def _normalised(self, f):
        return abs(self.closed_loop(f)) / self.n

    def _grid(self):
        f_c = self.crossover()
        return np.geomspace(f_c / 1000, min(100 * f_c, 10 * self.f_ref), 4000)

    def bandwidth(self):
        """Closed-loop -3 dB frequency in Hz, where |H| / N first falls below 1/sqrt(2).

        G has a double pole at DC, so |H| tends to N at low frequency. Peaking below the
        -3 dB frequency is allowed.
        """
        grid = self._grid()
        h = np.abs(self.closed_loop(grid)) / self.n
        below = np.nonzero(h < HALF_POWER)[0]
        if len(below) == 0 or below[0] == 0:
            raise ModelError("closed loop does not fall 3 dB below its low-frequency value")
        k = below[0]
        return brentq(lambda f: self._normalised(f) - HALF_POWER, grid[k - 1], grid[k], xtol=1e-6)

    def peaking(self):
        """Largest |H| / N in dB (0 without peaking)."""
        grid = self._grid()
        h = np.abs(self.closed_loop(grid)) / self.n
        k = int(np.argmax(h))
        if k in (0, len(grid) - 1):
            return max(0.0, 20 * math.log10(h[k]))
        best = minimize_scalar(lambda log_f: -self._normalised(math.exp(log_f)),
                               bounds=(math.log(grid[k - 1]), math.log(grid[k + 1])),
                               method="bounded", options={"xatol": 1e-9})
        return 20 * math.log10(-best.fun)

    def phase_step(self, step, cycles):
        """fb - ref in seconds at the PFD's samples k = 0 .. cycles - 1 after the reference
        steps late by step seconds, from lock.

        The sampled loop: at each reference edge the pumps put charge I e_k on their nodes
        (e_k = fb - ref, positive for an up pulse), C_I holds its share and C_P's decays
        through R_P, and the VCO's excess cycles over the next period move fb by
        theta / (N f_ref) seconds:

            v_I += I_I e_k / C_I,  v_P += I_P e_k / C_P
            theta_k = K_I v_I T + K_P v_P R_P C_P (1 - exp(-T / (R_P C_P))),  v_P *= exp(-T / (R_P C_P))
            e_(k+1) = e_k - theta_k / (N f_ref),  e_0 = -step

        With C_P = 0 the proportional charge gives K_P I_P R_P e_k at once. As T_ref / tau
        falls, e tends to -step times the step response of 1 / (1 + G) without the delay.
        """
        step = _number("step", step)
        if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
            raise ModelError(f"cycles must be a positive integer, not {cycles!r}")
        period = 1 / self.f_ref
        tau = self.r_prop * self.c_prop
        decay = math.exp(-period / tau) if tau > 0 else 0.0
        errors = np.empty(cycles)
        error, v_int, v_prop = -step, 0.0, 0.0
        for k in range(cycles):
            errors[k] = error
            v_int += self.i_int * error / self.c_int
            theta = self.k_int * v_int * period
            if tau > 0:
                v_prop += self.i_prop * error / self.c_prop
                theta += self.k_prop * v_prop * tau * (1 - decay)
                v_prop *= decay
            else:
                theta += self.k_prop * self.i_prop * self.r_prop * error
            error -= theta / (self.n * self.f_ref)
        return errors

    def figures(self):
        """f_c, margin, -3 dB bandwidth, zero and peaking of this loop."""
        return {
            "fc_hz": self.crossover(),
            "pm_deg": self.phase_margin(),
            "bw_hz": self.bandwidth(),
            "zero_hz": self.zero(),
            "peaking_db": self.peaking(),
        }
