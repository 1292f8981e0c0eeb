# ----------------------------------------------------------------------------
# noise.py  phase noise by source and integrated jitter
# ----------------------------------------------------------------------------
import numpy as np

from .inputs import ModelError
from .loop import closed_loop, error_transfer, response
from .oscillator import free_running, upconversion

BOLTZMANN = 1.380649e-23

JITTER_LOW  = 10e3
JITTER_HIGH = 78e6

# Crystal reference at 156.25 MHz: -130 dBc/Hz at 10 kHz, falling 20 dB a
# decade onto a -150 dBc/Hz floor.
REFERENCE_AT_10K = -130.0
REFERENCE_FLOOR  = -150.0

# Dividers and detector: white edge jitter from kT/C on each switching node that
# a reference cycle's edges pass through (CML stage, converter, four TSPC stages,
# detector flip-flops and reset), read at the slew of a full-swing edge, with
# twice kT/C for the channel's excess noise.
EDGE_NODES      = 16
NODE_CAPACITANCE = 5e-15
EDGE_TRANSITION = 40e-12
EXCESS_NOISE    = 2.0

SOURCES = ("reference", "dividers", "pump", "filter", "varactor_feed", "oscillator")


def reference_profile(frequency):
    """Single-sideband phase noise of the reference, 1/Hz."""
    frequency = np.asarray(frequency, float)
    return 10 ** (REFERENCE_AT_10K / 10) * (1e4 / frequency) ** 2 + 10 ** (REFERENCE_FLOOR / 10)


def edge_jitter(loop):
    """rms timing jitter of one reference cycle's edges through the dividers and detector, s."""
    kelvin = loop.temp_c + 273.15
    slew = loop.vdd / EDGE_TRANSITION
    return np.sqrt(EDGE_NODES * EXCESS_NOISE * BOLTZMANN * kelvin / NODE_CAPACITANCE) / slew


def interpolate(frequency, grid, values, name):
    """Log-log interpolation of a measured spectrum; the grid must span the frequencies asked for."""
    grid = np.asarray(grid, float)
    values = np.asarray(values, float)
    if grid.shape != values.shape or grid.ndim != 1 or len(grid) < 2:
        raise ModelError(f"{name}: spectrum and frequencies differ in shape")
    if np.any(np.diff(grid) <= 0) or np.any(grid <= 0):
        raise ModelError(f"{name}: frequencies must rise and be positive")
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: spectrum must be positive and finite")
    frequency = np.asarray(frequency, float)
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise ModelError(f"{name}: spectrum covers {grid[0]:g} to {grid[-1]:g} Hz, "
                         f"needed {frequency.min():g} to {frequency.max():g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(values)))


def detector_gain(loop):
    """Charge a reference period per radian of phase error at the detector, A/rad.

    kpd is the measured slope of the detector's and pump's net charge against
    offset, which the pump's edges make larger than the pump current.
    """
    return loop.kpd / (2 * np.pi)


def pump_parts(loop, decks, frequency):
    """Pump noise at the output split by how the pulse gates it, 1/Hz.

    The pump's sources run all the time and reach vtune only while the pump is
    on. White noise gated by the pulse averages over the period as the duty,
    but low-frequency noise, which barely moves within one pulse, is sampled
    whole in each pulse and averages as the duty squared.
    """
    pump = decks["pump_noise"]
    frequency = np.asarray(frequency, float)
    on_time = float(pump["on_time_s"])
    if not 0 < on_time < 1 / loop.fref:
        raise ModelError(f"pump on-time {on_time:g} s lies outside one reference period")
    duty = on_time * loop.fref
    low_pass = np.abs(response(closed_loop(loop), frequency)) ** 2
    referred = 0.5 * (loop.ratio / detector_gain(loop)) ** 2 * low_pass
    white = interpolate(frequency, pump["frequency_hz"], pump["pump_white_a2_per_hz"], "pump white noise")
    flicker = interpolate(frequency, pump["frequency_hz"], pump["pump_flicker_a2_per_hz"],
                          "pump flicker noise")
    return {"white": white * duty * referred, "flicker": flicker * duty ** 2 * referred}


def oscillator_parts(decks, frequency):
    """Free-running oscillator noise: the impulse-sensitivity estimate and the tail's upconversion, 1/Hz."""
    return {"sensitivity": free_running(decks["oscillator_noise"], frequency),
            "upconversion": upconversion(decks["upconversion"], frequency)}


def contributions(loop, decks, frequency):
    """Single-sideband phase noise at the output from each source, 1/Hz, by name."""
    pump = decks["pump_noise"]
    frequency = np.asarray(frequency, float)
    ratio = loop.ratio
    low_pass = np.abs(response(closed_loop(loop), frequency)) ** 2
    high_pass = np.abs(response(error_transfer(loop), frequency)) ** 2
    tuning = (loop.kvco / frequency) ** 2
    jitter = edge_jitter(loop)

    return {
        "reference":     reference_profile(frequency) * ratio ** 2 * low_pass,
        "dividers":      (2 * np.pi * loop.carrier) ** 2 * jitter ** 2 / loop.fref * low_pass,
        "pump":          sum(pump_parts(loop, decks, frequency).values()),
        "filter":        0.5 * tuning * high_pass * interpolate(
                             frequency, pump["frequency_hz"], pump["filter_v2_per_hz"], "filter noise"),
        "varactor_feed": 0.5 * tuning * high_pass * interpolate(
                             frequency, pump["frequency_hz"], pump["feed_v2_per_hz"], "feed noise"),
        "oscillator":    sum(oscillator_parts(decks, frequency).values()) * high_pass,
    }


def integrated_jitter(frequency, ssb, carrier, low=JITTER_LOW, high=JITTER_HIGH):
    """rms jitter in s of a single-sideband phase noise (1/Hz) integrated from low to high."""
    frequency = np.asarray(frequency, float)
    ssb = np.asarray(ssb, float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"phase noise given from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"the integral needs {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = 2 * np.trapezoid(ssb[inside], frequency[inside])
    return np.sqrt(power) / (2 * np.pi * carrier)


def jitter_grid(points=3001):
    return np.geomspace(JITTER_LOW, JITTER_HIGH, points)
