# ----------------------------------------------------------------------------
# ripple.py  supply ripple at the clock rate, drift removed
# ----------------------------------------------------------------------------
import argparse
import math
import sys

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ripple")
    parser.add_argument("file")
    parser.add_argument("column")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=int, default=16)
    args = parser.parse_args(argv)
    try:
        wave = read_wrdata(args.file)
        amplitude, peak_to_peak, slope = ripple(wave.time, wave.column(args.column),
                                                args.frequency, args.start, args.periods)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ripple_mv = {amplitude * 1e3:.6g}")
    print(f"ripple_pp_mv = {peak_to_peak * 1e3:.6g}")
    print(f"drift_v_per_us = {slope * 1e-6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
