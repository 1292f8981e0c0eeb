# ----------------------------------------------------------------------------
# __init__.py  waveform measurements of the hullclock benches
# ----------------------------------------------------------------------------
from .waveform import Waveform, MeasureError, read_wrdata, crossings
from .clock import frequency, settled_frequency, count_cycles, phase_error, correction
from .spur import ripple_amplitude, spur_dbc
from .tuning import tuning

__all__ = [
    "Waveform", "MeasureError", "read_wrdata", "crossings",
    "frequency", "settled_frequency", "count_cycles", "phase_error", "correction",
    "ripple_amplitude", "spur_dbc", "tuning",
]
