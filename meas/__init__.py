"""FALIX measurement code: edges, figures and the reader of ngspice wrdata files.

The benches call it through the command line, `python3 -m meas SUBCOMMAND ...`
(see meas/README.md); the functions below are its whole content.
"""

from .errors import MeasError
from .wrdata import Traces, read_wrdata
from .edges import edges, in_window, frequency_hz, freq_error_ppm, duty_pct, static_phase_error_ps
from .figures import (pm_tones_rad, ref_spur_dbc, power_mw, period_counts, divider_check,
                      window_margins_ps, window_margin_ps, lost_edges)

__all__ = [
    "MeasError", "Traces", "read_wrdata",
    "edges", "in_window", "frequency_hz", "freq_error_ppm", "duty_pct", "static_phase_error_ps",
    "pm_tones_rad", "ref_spur_dbc", "power_mw", "period_counts", "divider_check",
    "window_margins_ps", "window_margin_ps", "lost_edges",
]
