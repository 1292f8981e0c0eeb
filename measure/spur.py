# ----------------------------------------------------------------------------
# spur.py  reference spur from control-voltage ripple
# ----------------------------------------------------------------------------
import math

import numpy as np

from .waveform import MeasureError

POINTS_PER_PERIOD = 256


def ripple_amplitude(time, value, fref, after=0.0):
    """Peak amplitude of the component at fref, over whole periods after 'after'."""
    if fref <= 0:
        raise MeasureError("the reference frequency must be positive")
    period = 1.0 / fref
    periods = int(math.floor((time[-1] - after) / period))
    if after < time[0] or periods < 2:
        raise MeasureError(
            f"need two whole reference periods from {after:g} s, the run has {periods}")
    count = periods * POINTS_PER_PERIOD
    grid = after + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, value)
    phasor = np.exp(-2j * math.pi * fref * (grid - after))
    return 2.0 * abs(np.mean(samples * phasor))


def spur_dbc(amplitude, fref, kvco):
    """Narrowband FM: each sideband is beta/2 with beta = Kvco * A / fref."""
    if kvco <= 0:
        raise MeasureError("the oscillator gain must be positive")
    if not amplitude > 0:
        raise MeasureError("the ripple amplitude is zero or not a number")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * fref))
