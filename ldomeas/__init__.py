"""ldomeas: the measurements of ductrim-ldo, computed from the vector files that the ngspice benches write.

Each function states the definition it computes. Everything raises MeasureError rather than return a made-up
number: a figure that cannot be measured is an error, never a zero.
"""

from .errors import MeasureError
from .io import read_params, read_wrdata
from .wave import count_edges, crossing, high_from, settle_time, window_mean, window_slope, worst, worst_abs, first_rise
from .figures import kick_figures, startup_figures, undershoot_mv, up_us
from .freq import middlebrook, phase_margin, psrr_db

__all__ = [
    "MeasureError", "read_params", "read_wrdata", "count_edges", "crossing", "high_from", "settle_time",
    "window_mean", "window_slope", "worst", "worst_abs", "first_rise", "startup_figures", "undershoot_mv", "up_us",
    "kick_figures",
    "middlebrook", "phase_margin", "psrr_db",
]
