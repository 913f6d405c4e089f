"""Pump code from the division ratio."""

from .errors import ModelError

N_MIN, N_MAX = 20, 30
CODE_OFFSET = 8


def pump_code(n):
    """Both pumps' code for N: the current is I_unit (8 + code) with 8 + code = floor((N + 1) / 2).

    N = 20 gives code 2, N = 29 and 30 give code 7, so I / N stays within 5 % of its value at N = 30.
    """
    if isinstance(n, bool) or not isinstance(n, int):
        raise ModelError(f"N must be an integer, not {n!r}")
    if not N_MIN <= n <= N_MAX:
        raise ModelError(f"N = {n} lies outside {N_MIN} to {N_MAX}")
    return (n + 1) // 2 - CODE_OFFSET
