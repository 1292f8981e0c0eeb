# ----------------------------------------------------------------------------
# settle.py  settling time of a detected level after a step
# ----------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError, read_wrdata

POINTS_PER_PERIOD = 64
LEVEL_PERIODS     = 10


def smooth(time, value, period, start, stop):
    """Moving average over one carrier period, on a uniform grid from start to stop."""
    spacing = period / POINTS_PER_PERIOD
    grid = np.arange(start, stop, spacing)
    samples = np.interp(grid, time, value)
    kernel = np.ones(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    averaged = np.convolve(samples, kernel, mode="valid")
    return grid[POINTS_PER_PERIOD - 1:], averaged


def settle(time, value, step_time, period, tolerance=None, fraction=None, end=None):
    """Levels before and after a step at step_time, and the time to stay within tolerance.

    The level before is the mean over the last LEVEL_PERIODS carrier periods ahead of
    the step, the level after is the mean over the last LEVEL_PERIODS before end
    (the end of the run by default). The tolerance is absolute (volts) or a fraction
    of the step.
    """
    if period <= 0:
        raise MeasureError("the carrier period must be positive")
    if end is None:
        end = time[-1]
    if end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"end {end:g} s lies beyond the run ({time[-1]:g} s)")
    span = LEVEL_PERIODS * period
    if step_time - span < time[0] or step_time + 2 * span > end:
        raise MeasureError(
            f"step at {step_time:g} s leaves too little run on either side "
            f"({time[0]:g} to {time[-1]:g} s, {span:g} s needed)")
    before = time[(time >= step_time - span) & (time <= step_time)]
    if len(before) < 2:
        raise MeasureError("too few samples before the step")
    grid, averaged = smooth(time, value, period, time[0], time[-1])
    initial = float(np.mean(averaged[(grid >= step_time - span) & (grid <= step_time)]))
    final = float(np.mean(averaged[(grid >= end - span) & (grid <= end)]))
    step = final - initial
    if tolerance is None:
        if fraction is None or fraction <= 0:
            raise MeasureError("give a tolerance or a positive fraction of the step")
        tolerance = fraction * abs(step)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    after = (grid >= step_time) & (grid <= end)
    outside = np.nonzero(np.abs(averaged[after] - final) > tolerance)[0]
    if len(outside) == 0:
        return initial, final, 0.0
    last = outside[-1]
    times = grid[after]
    if times[last] >= end - span:
        raise MeasureError("the level has not settled before the end of the run")
    return initial, final, float(times[last + 1] - step_time)
