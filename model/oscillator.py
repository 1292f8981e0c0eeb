# ----------------------------------------------------------------------------
# oscillator.py  free-running phase noise from the impulse sensitivity
# ----------------------------------------------------------------------------
import numpy as np

from .inputs import ModelError

CYCLE_POINTS = 512


def periodic(phase, points, values):
    """Values at the given phases, interpolated around the cycle from the points."""
    order = np.argsort(points)
    points = np.asarray(points, float)[order]
    values = np.asarray(values, float)[order]
    wrapped = np.concatenate([points - 2 * np.pi, points, points + 2 * np.pi])
    return np.interp(np.mod(phase, 2 * np.pi), wrapped, np.tile(values, 3))


def check_phases(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 4:
        raise ModelError(f"{name}: need at least four phases")
    if np.any(values < 0) or np.any(values >= 2 * np.pi) or len(np.unique(values)) != len(values):
        raise ModelError(f"{name}: phases must be distinct and in [0, 2 pi)")
    return values


def free_running(deck, frequency):
    """Single-sideband phase noise of the free-running oscillator, 1/Hz (Hajimiri and Lee).

    The effective sensitivity is h(x) alpha(x), where the noise modulating
    function alpha is the root of the white differential noise density at the
    bias point x over its largest value. White noise gives the mean of h^2 times
    that density; low-frequency noise gives the squared mean of h alpha times
    its density referred to the largest point.
    """
    frequency = np.asarray(frequency, float)
    isf_phase = check_phases(deck["isf_phase"], "impulse sensitivity")
    sensitivity = np.asarray(deck["isf_rad_per_c"], float)
    if sensitivity.shape != isf_phase.shape or not np.all(np.isfinite(sensitivity)):
        raise ModelError("impulse sensitivity: values and phases differ in shape")
    point_phase = check_phases(deck["point_phase"], "bias points")
    white = np.asarray(deck["white_a2_per_hz"], float)
    flicker = np.asarray(deck["flicker_a2_per_hz"], float)
    grid = np.asarray(deck["frequency_hz"], float)
    if white.shape != point_phase.shape or np.any(white <= 0):
        raise ModelError("bias points: white densities must be positive, one a point")
    if flicker.shape != (len(point_phase), len(grid)) or np.any(flicker < 0):
        raise ModelError("bias points: flicker densities must be non-negative, a spectrum a point")
    if np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise ModelError("bias points: frequencies must rise and be positive")

    # one cycle on a uniform grid
    cycle = np.linspace(0, 2 * np.pi, CYCLE_POINTS, endpoint=False)
    h = periodic(cycle, isf_phase, sensitivity)
    density = periodic(cycle, point_phase, white)
    modulation = np.sqrt(density / white.max())
    white_term = np.mean(h ** 2 * density)
    effective_dc = np.mean(h * modulation)

    # low-frequency density of the largest point, 1/f beyond the top of the grid
    top = np.minimum(frequency, grid[-1])
    mean_flicker = np.mean(flicker, axis=0)
    referred = np.interp(np.log(top), np.log(grid), mean_flicker) * (top / frequency)
    referred = referred / np.mean(white / white.max())
    flicker_term = effective_dc ** 2 * referred

    return (white_term + flicker_term) / (2 * (2 * np.pi * frequency) ** 2)


def upconversion(deck, frequency):
    """Single-sideband phase noise from the tail's current noise through the pushing, 1/Hz.

    The tail's noise moves the carrier by Kpush S_I(f) in frequency, so its
    phase noise is Kpush^2 S_I(f) / (2 f^2). The pushing is read from static
    moves of the tail current, so it holds while the swing follows the noise,
    and it is taken over the whole band as an upper bound.
    """
    frequency = np.asarray(frequency, float)
    grid = np.asarray(deck["frequency_hz"], float)
    current = np.asarray(deck["tail_a2_per_hz"], float)
    pushing = float(deck["pushing_hz_per_a"])
    if grid.shape != current.shape or grid.ndim != 1 or len(grid) < 2:
        raise ModelError("tail noise: spectrum and frequencies differ in shape")
    if np.any(np.diff(grid) <= 0) or grid[0] <= 0 or np.any(current <= 0):
        raise ModelError("tail noise: frequencies must rise and densities be positive")
    if not np.isfinite(pushing):
        raise ModelError("tail pushing is not finite")
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise ModelError(f"tail noise covers {grid[0]:g} to {grid[-1]:g} Hz, "
                         f"needed {frequency.min():g} to {frequency.max():g} Hz")
    density = np.exp(np.interp(np.log(frequency), np.log(grid), np.log(current)))
    return pushing ** 2 * density / (2 * frequency ** 2)
