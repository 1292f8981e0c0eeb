# ----------------------------------------------------------------------------
# lock.py  cold start to lock from the logic's own constants
# ----------------------------------------------------------------------------
import os
import re

import numpy as np

from .inputs import ModelError
from .step import settle_cycles

CONSTANTS = ("BIAS_WAIT", "SEARCH_SETTLE", "SEARCH_COUNT", "WINDOW_COUNT", "CAL_DWELL",
             "CMP_SYNC", "CAL_PAIRS", "CLOSE_WAIT", "LOCK_CLEAN", "LOCK_COUNT", "DAC_START")
BAND_BITS     = 6
DAC_WORST     = 63
LOCK_SAMPLER  = 1e-9
SETTLE_CYCLES = 1500

LITERAL = r"(?:\d+'[dD])?([0-9_]+)|\d+'[hH]([0-9a-fA-F_]+)"


def value(text):
    match = re.fullmatch(LITERAL, text.strip())
    if not match:
        raise ModelError(f"not an integer literal: {text!r}")
    decimal, hexadecimal = match.groups()
    if decimal is not None:
        return int(decimal.replace("_", ""))
    return int(hexadecimal.replace("_", ""), 16)


def read_constants(path):
    """The logic's cycle counts and pump table, read from its localparams."""
    if not os.path.isfile(path):
        raise ModelError(f"{path} is missing: the lock time is built from the logic's own "
                         "constants, so it can't be given without the RTL")
    with open(path) as handle:
        text = handle.read()
    constants = {}
    for match in re.finditer(r"^\s*localparam\s+int\s+unsigned\s+(\w+)\s*=\s*([^;]+);", text, re.M):
        name, literal = match.groups()
        if name in CONSTANTS:
            if name in constants:
                raise ModelError(f"{path}: {name} is declared twice")
            constants[name] = value(literal)
    missing = [name for name in CONSTANTS if name not in constants]
    if missing:
        raise ModelError(f"{path}: no localparam int unsigned for {', '.join(missing)}")
    tables = re.findall(r"^\s*localparam\s+logic\s*\[31:0\]\s*PUMP_TABLE_RESET\s*=\s*([^;]+);",
                        text, re.M)
    if len(tables) != 1:
        raise ModelError(f"{path}: expected one PUMP_TABLE_RESET, found {len(tables)}")
    table = value(tables[0])
    constants["PUMP_TABLE"] = [(table >> (4 * entry)) & 0xF for entry in range(8)]
    for name in ("SEARCH_COUNT", "WINDOW_COUNT", "CAL_DWELL", "CAL_PAIRS", "LOCK_COUNT"):
        if constants[name] == 0:
            raise ModelError(f"{path}: {name} is zero")
    if not 0 < constants["CMP_SYNC"] < constants["CAL_DWELL"]:
        raise ModelError(f"{path}: CMP_SYNC {constants['CMP_SYNC']} does not fit inside "
                         f"CAL_DWELL {constants['CAL_DWELL']}")
    return constants


def loop_settling(loop, window):
    """Longest time for the loop to hold its phase error inside the lock window after closing.

    The window after calibration leaves the carrier up to half a band step off at
    vtune's preset, and the phase at closing is arbitrary, so both signs of the
    offset and several phases are tried at both ends of the Kvco spread.
    """
    period = 1 / loop.fref
    worst = 0
    for kvco in (loop.kvco_least, loop.kvco_greatest):
        for offset in (-0.5 * loop.band_step, 0.5 * loop.band_step):
            for phase in np.linspace(-0.45, 0.45, 5) * period:
                cycles, _ = settle_cycles(loop.with_kvco(kvco), offset, phase, window,
                                          SETTLE_CYCLES)
                worst = max(worst, cycles)
    return worst * period


def preset_settling(loop, constants, timing):
    """Time for vtune's preset to come within a quarter of one band-search count at the greatest Kvco."""
    count = loop.ratio * loop.fref / constants["SEARCH_COUNT"]
    tolerance = 0.25 * count / loop.kvco_greatest
    time = np.asarray(timing["preset_trace_s"], float)
    vtune = np.asarray(timing["preset_trace_v"], float)
    if time.shape != vtune.shape or len(time) < 10 or np.any(np.diff(time) <= 0):
        raise ModelError("timing: the preset trace is not a rising time series")
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final = float(np.mean(vtune[tail]))
    if np.ptp(vtune[tail]) > tolerance:
        raise ModelError(f"timing: vtune still moves {np.ptp(vtune[tail]) * 1e3:.2f} mV at the end "
                         f"of the preset run, against {tolerance * 1e3:.2f} mV")
    outside = np.nonzero(np.abs(vtune - final) > tolerance)[0]
    return (float(time[outside[-1] + 1] - time[0]) if len(outside) else 0.0), tolerance


def sequence(loop, constants, timing, on_time, dac_start=DAC_WORST):
    """Phases of the cold start in s, each the longer of the logic's wait and the analog's need."""
    logic = 2 / loop.fref
    window = LOCK_SAMPLER - on_time
    if window <= 0:
        raise ModelError(f"pump on-time {on_time:g} s leaves no lock window before the sampler")
    preset, _ = preset_settling(loop, constants, timing)
    analog_ready = max(timing["bias_startup_s"] + timing["oscillator_startup_s"],
                       timing["boost_settle_s"], preset)
    search_need = timing["oscillator_settle_s"]
    dwell_need = timing["peak_settle_s"] + timing["oscillator_settle_s"]
    settle_need = loop_settling(loop, window)
    sweeps = dac_start + 1

    # A flip is decided CMP_SYNC cycles after its dwell and confirmed by one
    # more dwell on the same pair.
    confirm = 2 * constants["CMP_SYNC"] * logic

    waits = {
        "bias":        (constants["BIAS_WAIT"] * logic, analog_ready),
        "search":      (constants["SEARCH_SETTLE"] * logic, search_need),
        "dwell":       (constants["CAL_DWELL"] * logic, dwell_need),
        "close":       (constants["CLOSE_WAIT"] * logic, settle_need),
    }
    longer = {name: max(pair) for name, pair in waits.items()}
    phases = {
        "bias":        longer["bias"],
        "band_search": BAND_BITS * (longer["search"] + constants["SEARCH_COUNT"] * logic),
        "trim_window": constants["WINDOW_COUNT"] * logic,
        "calibration": (sweeps * constants["CAL_PAIRS"] + 1) * longer["dwell"] + confirm,
        "cal_window":  constants["WINDOW_COUNT"] * logic,
        "settling":    longer["close"],
        "lock_detect": (constants["LOCK_CLEAN"] + constants["LOCK_COUNT"]) * logic,
    }
    return phases, waits
