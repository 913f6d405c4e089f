"""Pump codes: from the search's first count, or from the division ratio.

Both pumps are binary DACs of 4 bits over a fixed part: I = I_unit (6 + code), code 0 to 15.

The loop's crossover goes as K_P I_P R_P / N, and I_P R_P is flat over corners (one resistor
type), so the bandwidth follows K_P / f, which is d ln f / d ln I of the ring times the gain of
vtoi's pair over the ring's current. It spreads 3.3:1 over corners and N (bench model, five
corners, 1fb3ad3): the ring needs more current for the same frequency when it is slow, and
more again at a higher N. The search's first probe counts fb at band 4 with vint held at
vpreset, a fixed current set by one resistor type, over M reference cycles:

    C4 = M f4 / (N f_ref),  so  M / C4 = N f_ref / f4 = f_target / f4

which is how far the target lies above the ring's frequency at that fixed current. Over the
five corners and N = 20 to 30 the pump units that centre the bandwidth in its window follow
one power of M / C4 (15.0 (M / C4) ** 1.41) within +19 % and -16 %; the rest is
temperature, the hot corners needing more. Both pumps take a power law of their own,

    units_P = K_P_FIT (M / C4) ** GAMMA_P,   units_I = K_I_FIT (M / C4) ** GAMMA_I

The integral pump falls faster than the proportional one at the fast corners, which lowers
the zero against the crossover there and holds the phase margin.
"""

import math

from .errors import ModelError

N_MIN, N_MAX = 20, 30
COUNT_M = 32
UNITS_FIXED = 6
CODE_MAX = 15

# Picked from a scan of the four constants on bench model's block decks at the five corners
# (1fb3ad3), over N, the control window and a count of +-1: bandwidth about 10 % inside both
# limits with the phase margin near 60 degrees (1.43 to 2.75 MHz and 59.6 degrees on the
# 4-bit pumps, bench model on 529e93e)
K_P_FIT, GAMMA_P = 15.0, 1.2
K_I_FIT, GAMMA_I = 14.0, 2.1


def _units_to_code(units):
    return min(CODE_MAX, max(0, round(units) - UNITS_FIXED))


def _check_n(n):
    if isinstance(n, bool) or not isinstance(n, int):
        raise ModelError(f"N must be an integer, not {n!r}")
    if not N_MIN <= n <= N_MAX:
        raise ModelError(f"N = {n} lies outside {N_MIN} to {N_MAX}")


def trim_codes(count, m=COUNT_M):
    """Integral and proportional codes from the first probe's count of fb at band 4.

    A count of 0 (no fb) gives the largest codes; a count above the table's reach the smallest.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ModelError(f"the count must be a whole number, not {count!r}")
    if count == 0:
        return CODE_MAX, CODE_MAX
    ratio = m / count
    return (_units_to_code(K_I_FIT * ratio ** GAMMA_I), _units_to_code(K_P_FIT * ratio ** GAMMA_P))


def band4_count(f4, n, f_ref, m=COUNT_M):
    """The search's count of fb over m reference cycles with the ring at f4: floor(m f4 / (N f_ref))."""
    _check_n(n)
    if f4 <= 0 or f_ref <= 0:
        raise ModelError("frequencies must be positive")
    return math.floor(m * f4 / (n * f_ref))


def search_counts(f4, n, f_ref, m=COUNT_M):
    """The counts a search can read for N: the count window holds floor(m f4 / (N f_ref)) or one
    more fb edge by its phase, and the Gray counter's sampling moves it by one at most."""
    count = band4_count(f4, n, f_ref, m)
    return [c for c in (count - 1, count, count + 1) if c > 0]


def pump_code(n):
    """Both pumps' code from N alone, for a search that does not count band 4 (band override):
    6 + code = ceil(N / 2), so code 4 at N = 20 and 9 at N = 30."""
    _check_n(n)
    return (n + 1) // 2 - UNITS_FIXED


def units(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= CODE_MAX:
        raise ModelError(f"pump code {code!r} is not 0 to {CODE_MAX}")
    return UNITS_FIXED + code
