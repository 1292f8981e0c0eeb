# ----------------------------------------------------------------------------
# loop.py  transfer functions, bandwidth and peaking of the loop
# ----------------------------------------------------------------------------
import numpy as np
from scipy import optimize, signal

from .inputs import ModelError

SEARCH_LOW  = 1e3
SEARCH_HIGH = 1e10


def filter_impedance(loop):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))) as numerator, denominator."""
    total = loop.c1 + loop.c2
    series = loop.r1 * loop.c1 * loop.c2 / total
    numerator = np.array([loop.r1 * loop.c1, 1.0])
    denominator = np.polymul([total, 0.0], [series, 1.0])
    return numerator, denominator


def open_loop(loop):
    """G(s) = Kpd/(2 pi) Z(s) 2 pi Kvco / s / N, in rad per rad."""
    numerator, denominator = filter_impedance(loop)
    gain = loop.kpd * loop.kvco / loop.ratio
    return np.trim_zeros(gain * numerator, "f"), np.polymul(denominator, [1.0, 0.0])


def closed_loop(loop):
    """T(s) = G / (1 + G): output phase over N times reference phase."""
    numerator, denominator = open_loop(loop)
    return numerator, np.polyadd(denominator, numerator)


def error_transfer(loop):
    """1 - T(s) = 1 / (1 + G): the oscillator's own noise at the output."""
    numerator, denominator = open_loop(loop)
    return denominator, np.polyadd(denominator, numerator)


def response(system, frequency):
    _, values = signal.freqs(system[0], system[1], worN=2 * np.pi * np.asarray(frequency, float))
    return values


def magnitude_db(system, frequency):
    return 20 * np.log10(np.abs(response(system, frequency)))


def bandwidth(loop):
    """Highest frequency where |T| falls through -3 dB, in Hz."""
    system = closed_loop(loop)
    grid = np.logspace(np.log10(SEARCH_LOW), np.log10(SEARCH_HIGH), 4000)
    level = magnitude_db(system, grid) + 10 * np.log10(2)
    if level[0] < 0:
        raise ModelError("the closed loop is below -3 dB at the lowest frequency searched")
    above = np.nonzero(level >= 0)[0]
    last = above[-1]
    if last == len(grid) - 1:
        raise ModelError("the closed loop does not fall to -3 dB below 10 GHz")
    return optimize.brentq(lambda f: magnitude_db(system, [f])[0] + 10 * np.log10(2),
                           grid[last], grid[last + 1], xtol=1e-6, rtol=1e-12)


def peaking(loop):
    """Largest |T| in dB (0 when the closed loop never rises above its value at DC)."""
    system = closed_loop(loop)
    grid = np.logspace(np.log10(SEARCH_LOW), np.log10(SEARCH_HIGH), 4000)
    levels = magnitude_db(system, grid)
    index = int(np.argmax(levels))
    if index in (0, len(grid) - 1):
        return max(0.0, float(levels[index]))
    best = optimize.minimize_scalar(lambda x: -magnitude_db(system, [10 ** x])[0],
                                    bounds=(np.log10(grid[index - 1]), np.log10(grid[index + 1])),
                                    method="bounded", options={"xatol": 1e-9})
    return max(0.0, float(-best.fun))


def stability(loop):
    """Crossover frequency (Hz) and phase margin (degrees) of G."""
    system = open_loop(loop)
    crossover = optimize.brentq(lambda f: np.abs(response(system, [f])[0]) - 1.0,
                                SEARCH_LOW, SEARCH_HIGH, xtol=1e-6, rtol=1e-12)
    margin = 180.0 + np.degrees(np.angle(response(system, [crossover])[0]))
    return crossover, float(margin)


def spread(loop, points=41):
    """Bandwidth at both ends of the Kvco spread and the worst peaking over it.

    The window's least and greatest slopes are chords between curve points and
    the lock point's is a tangent, so the spread takes in all three.
    """
    slopes_read = [loop.kvco_least, loop.kvco_greatest, loop.kvco_lock]
    ends = [min(slopes_read), max(slopes_read)]
    slopes = np.geomspace(ends[0], ends[1], points)
    peaks = [peaking(loop.with_kvco(kvco)) for kvco in slopes]
    worst = int(np.argmax(peaks))
    return {
        "kvco_least": ends[0],
        "kvco_greatest": ends[1],
        "bandwidth_least": bandwidth(loop.with_kvco(ends[0])),
        "bandwidth_greatest": bandwidth(loop.with_kvco(ends[1])),
        "peaking_worst": peaks[worst],
        "peaking_worst_kvco": float(slopes[worst]),
    }
