# ----------------------------------------------------------------------------
# ripple.py  supply ripple at the clock rate, drift removed
# ----------------------------------------------------------------------------
import math

import numpy as np

from .waveform import MeasureError, read_wrdata

POINTS_PER_PERIOD = 256


def ripple(time, value, frequency, start, periods):
    """Fundamental amplitude and peak-to-peak of value over whole periods from start.

    A straight line fitted over the window is removed first, because a pumped
    node still settling puts its slope into the fundamental.
    """
    if frequency <= 0:
        raise MeasureError("the ripple frequency must be positive")
    if periods < 2:
        raise MeasureError("need at least two periods")
    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, value)
    offset = grid - start
    slope, intercept = np.polyfit(offset, samples, 1)
    residual = samples - (slope * offset + intercept)
    phasor = np.exp(-2j * math.pi * frequency * offset)
    amplitude = 2.0 * abs(np.mean(residual * phasor))
    return amplitude, float(np.ptp(residual)), slope
