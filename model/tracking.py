# ----------------------------------------------------------------------------
# tracking.py  band tracking of bank_cd over a temperature ramp
# ----------------------------------------------------------------------------
import json
import os
import re
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, settled_frequency

from .inputs import ModelError, load
from .lock import value
from .reduce import FREQUENCY_SETTLED, show, wave, write
from .step import sampled_run

# inner window of the vtune monitor, as shares of vdd
TUNE_HIGH = 0.68
TUNE_LOW  = 0.32

# The clocked monitor's rows hold each threshold's systematic error within
# 4 mV, and its random offset is about 4 mV at 3 sigma. Each threshold is
# taken at its worst: a step fires late, and a landing counts as hunting once
# it lies within the error of the other threshold.
MONITOR_ERROR_V = 8e-3

# The logic's wait after each step is TRACK_HOLDOFF cycles of its clock, the
# reference over two, read from the RTL.
LOGIC_DIVIDE = 2

# A step's response counts as settled inside the hold-off once vtune lies
# within this share of its move.
SETTLED_SHARE = 0.02

BAND_LEAST = 8
BAND_MOST  = 63
CARRY_LOW  = 31

TEMP_LEAST = -40.0
TEMP_MOST  = 125.0
TEMP_STEP  = 0.01

RESPONSE_CYCLES = 1200

RTL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "hullclock_ctrl.sv")

# A step's peak phase error is judged against 489 ps, below the offset that
# the lock samplers flag at ss and tt, with the static phase error that the
# specification allows untrimmed on top.
STATIC_ALLOWANCE_S = 50e-12


@dataclass(frozen=True)
class Plant:
    """Carrier against band code, vtune and temperature.

    f(code, v, T) = curve(v) + slope (T - T0) + offset(code), where the curve is
    the tuning curve of the loop inputs' band at the corner's temperature T0,
    and offset(code) adds one band step for every code below the band (a lower
    code raises the carrier), the carry's step where 31 and 32 meet.
    """
    curve_v:    tuple
    curve_hz:   tuple
    band:       int
    temp_c:     float
    slope:      float
    band_step:  float
    carry_step: float

    def offset(self, code):
        low, high = sorted((code, self.band))
        steps = sum(self.carry_step if k == CARRY_LOW else self.band_step for k in range(low, high))
        return steps if code < self.band else -steps

    def vtune(self, code, temp, carrier):
        """vtune that puts the carrier of code at temp, linear past the curve's ends."""
        wanted = carrier - self.slope * (temp - self.temp_c) - self.offset(code)
        v, f = self.curve_v, self.curve_hz
        if wanted < f[0]:
            return v[0] + (wanted - f[0]) * (v[1] - v[0]) / (f[1] - f[0])
        if wanted > f[-1]:
            return v[-1] + (wanted - f[-1]) * (v[-1] - v[-2]) / (f[-1] - f[-2])
        return float(np.interp(wanted, f, v))


def plant_from(loop, curve, slope, carry_step):
    points = sorted((float(v), float(f)) for v, f in curve)
    volts = [v for v, _ in points]
    hertz = [f for _, f in points]
    if len(points) < 2 or any(b <= a for a, b in zip(hertz, hertz[1:])):
        raise ModelError("the tuning curve must rise with vtune")
    if carry_step <= 0:
        raise ModelError(f"code 31 runs {carry_step * 1e-6:.2f} MHz above code 32, so the codes are "
                         "swapped or the bank has no carry step")
    return Plant(tuple(volts), tuple(hertz), loop.band_code, loop.temp_c, slope, loop.band_step, carry_step)


def lock_band(plant, temp, carrier, middle):
    """Band whose vtune at temp lies nearest the window's middle."""
    codes = range(BAND_LEAST, BAND_MOST + 1)
    return min(codes, key=lambda code: abs(plant.vtune(code, temp, carrier) - middle))


def hold_off(rtl):
    """The logic's hold-off after a tracking step, in reference cycles."""
    if not os.path.isfile(rtl):
        raise ModelError(f"{rtl} is missing: the hold-off after a step is the logic's TRACK_HOLDOFF")
    with open(rtl) as handle:
        found = re.findall(r"^\s*localparam\s+int\s+unsigned\s+TRACK_HOLDOFF\s*=\s*([^;]+);", handle.read(), re.M)
    if len(found) != 1:
        raise ModelError(f"{rtl}: expected one localparam int unsigned TRACK_HOLDOFF, found {len(found)}")
    cycles = value(found[0])
    if cycles <= 0:
        raise ModelError(f"{rtl}: TRACK_HOLDOFF is {cycles}")
    return cycles * LOGIC_DIVIDE


def step_response(loop, offset, hold_cycles, cycles=RESPONSE_CYCLES):
    """Phase error and vtune's move at each reference edge after the carrier steps by offset."""
    moves = []
    errors = sampled_run(loop, lambda k: k / loop.fref, cycles, offset_hz=offset, vtune=moves)
    moves = np.array(moves)
    final = -offset / loop.kvco
    inside = hold_cycles
    if inside >= cycles:
        raise ModelError(f"{cycles} cycles do not reach past the hold-off")
    if np.max(np.abs(moves[inside:] - final)) > SETTLED_SHARE * abs(final):
        raise ModelError(f"vtune has not settled within {SETTLED_SHARE:.0%} of its move by the end of the "
                         f"{hold_cycles / loop.fref * 1e6:.2f} us hold-off after a {offset * 1e-6:.2f} MHz step")
    return errors, moves / final


def peak_error(loop, offset, hold_cycles):
    """Largest phase error after a carrier step, worst over the window's least, lock and greatest Kvco."""
    worst = 0.0
    for kvco in (loop.kvco_least, loop.kvco_lock, loop.kvco_greatest):
        errors, _ = step_response(loop.with_kvco(kvco), offset, hold_cycles)
        worst = max(worst, float(np.max(np.abs(errors))))
    return worst


def ramp(plant, loop, window, lock_temp, shape, error=MONITOR_ERROR_V, temp_step=TEMP_STEP):
    """Track the band from lock at lock_temp to the other end of the range and back.

    shape(offset) gives vtune's move at each edge after the carrier steps by
    offset, as a share of its whole move. Returns the band
    locked, the least headroom of vtune to the window's ends (V), the steps
    taken, the steps that landed past the other threshold (the ramp stops at
    the first) and the vtune trace.
    """
    low, high = window
    carrier = loop.carrier
    trip_high = TUNE_HIGH * loop.vdd + error
    trip_low = TUNE_LOW * loop.vdd - error
    hunt_high = TUNE_HIGH * loop.vdd - error
    hunt_low = TUNE_LOW * loop.vdd + error
    if not low < trip_low < trip_high < high:
        raise ModelError(f"the monitor's thresholds {trip_low:.3f} and {trip_high:.3f} V do not lie inside "
                         f"the pump window {low:.3f} to {high:.3f} V")
    other = TEMP_MOST if lock_temp < 0.5 * (TEMP_LEAST + TEMP_MOST) else TEMP_LEAST
    count = int(round(abs(other - lock_temp) / temp_step))
    temps = np.concatenate([np.linspace(lock_temp, other, count + 1),
                            np.linspace(other, lock_temp, count + 1)[1:]])

    code = lock_band(plant, lock_temp, carrier, 0.5 * (low + high))
    band = code
    least = np.inf
    steps = hunts = 0
    trace = []
    for temp in temps:
        v = plant.vtune(code, temp, carrier)
        while True:
            least = min(least, v - low, high - v)
            trace.append((temp, code, v))
            if v > trip_high and code > BAND_LEAST:
                new = code - 1
            elif v < trip_low and code < BAND_MOST:
                new = code + 1
            else:
                break
            landed = plant.vtune(new, temp, carrier)
            path = v + shape(plant.offset(new) - plant.offset(code)) * (landed - v)
            least = min(least, float(np.min(path - low)), float(np.min(high - path)))
            steps += 1
            hunting = (new < code and landed < hunt_low) or (new > code and landed > hunt_high)
            code, v = new, landed
            # A landing past the other threshold steps back after the hold-off
            # and on without end, so the ramp stops at the first one.
            if hunting:
                hunts += 1
                trace.append((temp, code, v))
                return {"band": band, "least_v": float(least), "steps": steps, "hunts": hunts,
                        "trace": trace}
    return {"band": band, "least_v": float(least), "steps": steps, "hunts": hunts, "trace": trace}


# ---------------------------------------------------------------- reductions

def least_squares_slope(temps, carriers):
    temps = np.asarray(temps, float)
    carriers = np.asarray(carriers, float)
    if len(temps) < 2 or len(set(temps)) != len(temps):
        raise ModelError("the slope needs at least two distinct temperatures")
    if not np.all(np.isfinite(carriers)) or np.any(carriers <= 0):
        raise ModelError("a carrier is not a positive number")
    return float(np.polyfit(temps, carriers, 1)[0])


def settled_carrier(path, column_p, column_n):
    data = wave(path)
    try:
        frequency, drift = settled_frequency(data.time, data.column(column_p) - data.column(column_n),
                                             tolerance=FREQUENCY_SETTLED, level=0.0)
    except MeasureError as error:
        raise ModelError(f"{path}: {error}")
    return float(frequency), float(drift)


def run_temperature(args):
    loop, _ = load([args.loop_json])
    with open(args.startup) as handle:
        own = float(json.load(handle)["frequency_hz"])
    temps, carriers, drifts = [loop.temp_c], [own], [0.0]
    for temp, path in args.read:
        temp = float(temp)
        if temp in temps:
            raise ModelError(f"{temp:g} C is given twice")
        frequency, drift = settled_carrier(path, "v(tp_g)", "v(tn_g)")
        temps.append(temp)
        carriers.append(frequency)
        drifts.append(drift)
    order = np.argsort(temps)
    temps = [temps[index] for index in order]
    carriers = [carriers[index] for index in order]
    result = {
        "kind": "temperature",
        "temps_c": temps,
        "carriers_hz": carriers,
        "drifts_hz": [drifts[index] for index in order],
        "temp_slope_hz_per_k": least_squares_slope(temps, carriers),
        "run": ("oscillator group at the band and the lock vtune, seeded from the start-up's settled "
                f"state, read settled at {', '.join(f'{temp:g}' for temp in temps)} C; the corner's own "
                "carrier from the start-up run; least-squares slope"),
    }
    write(args.out, result)
    show("temp_slope_hz_per_k", result["temp_slope_hz_per_k"])


def run_carry(args):
    loop, _ = load([args.loop_json])
    low, _ = settled_carrier(args.low, "v(tp_g)", "v(tn_g)")
    high, _ = settled_carrier(args.high, "v(tp_g)", "v(tn_g)")
    result = {
        "kind": "carry",
        "carrier_31_hz": low,
        "carrier_32_hz": high,
        "carry_step_hz": low - high,
        "band_step_hz": loop.band_step,
        "run": (f"oscillator group at codes 31 and 32 and the lock vtune {loop.vtune_lock:.4f} V, "
                "seeded from the start-up's settled state, read settled"),
    }
    if result["carry_step_hz"] <= 0:
        raise ModelError(f"code 31 reads {low:.6e} Hz and code 32 {high:.6e} Hz, so the codes are swapped")
    write(args.out, result)
    show("carry_step_hz", result["carry_step_hz"])


# ---------------------------------------------------------------- figures

def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def run_tracking(args):
    loop, decks = load(args.json, need=("temperature", "carry"))
    temperature, carry = decks["temperature"], decks["carry"]
    slope = float(temperature["temp_slope_hz_per_k"])
    carry_step = float(carry["carry_step_hz"])
    text = f"model at {loop.corner}, {temperature['run']}"
    for temp, carrier in zip(temperature["temps_c"], temperature["carriers_hz"]):
        show(f"carrier_{temp_name(temp)}c_ghz", carrier * 1e-9, "{:.5f}", text)
    show("temp_slope_mhz_per_k", slope * 1e-6, "{:.4f}", text)
    text = f"model at {loop.corner}, {carry['run']}"
    show("carrier_code31_ghz", float(carry["carrier_31_hz"]) * 1e-9, "{:.5f}", text)
    show("carrier_code32_ghz", float(carry["carrier_32_hz"]) * 1e-9, "{:.5f}", text)
    show("carry_step_mhz", carry_step * 1e-6, "{:.3f}", text)
    show("carry_band_steps", carry_step / loop.band_step, "{:.3f}",
         f"{text}; band step {loop.band_step * 1e-6:.3f} MHz of the loop inputs")

    if not loop.window or not loop.curve:
        raise ModelError("the loop inputs hold no window_v or no curve")
    window = loop.window
    plant = plant_from(loop, loop.curve, slope, carry_step)
    shapes = {}
    hold_cycles = hold_off(args.rtl)

    def shape(offset):
        key = round(offset)
        if key not in shapes:
            shapes[key] = step_response(loop, offset, hold_cycles)[1]
        return shapes[key]

    ramps = {"cold": ramp(plant, loop, window, TEMP_LEAST, shape),
             "hot": ramp(plant, loop, window, TEMP_MOST, shape)}
    width = window[1] - window[0]
    text = (f"model at {loop.corner}, ramps {TEMP_LEAST:g} to {TEMP_MOST:g} C and back after lock at "
            f"either end: tuning curve, {slope * 1e-6:.3f} MHz/K, {loop.band_step * 1e-6:.2f} MHz a code, "
            f"carry {carry_step * 1e-6:.2f} MHz; thresholds {TUNE_LOW:g} and {TUNE_HIGH:g} vdd with "
            f"{MONITOR_ERROR_V * 1e3:g} mV monitor error against them, sampled-data loop at each step, "
            f"settled within the logic's {hold_cycles / loop.fref * 1e6:.2f} us hold-off")
    for name, result in ramps.items():
        show(f"tracking_band_{name}", result["band"], "{:d}", text)
        show(f"tracking_headroom_{name}_pct", 100 * result["least_v"] / width, "{:.2f}", text)
    show("tracking_headroom_pct", 100 * min(r["least_v"] for r in ramps.values()) / width, "{:.2f}", text)
    show("tracking_steps", sum(r["steps"] for r in ramps.values()), "{:d}", text)
    show("tracking_hunts", sum(r["hunts"] for r in ramps.values()), "{:d}", text)
    text = (f"model at {loop.corner}, sampled-data loop from a carrier step, worst of the least, lock and "
            f"greatest Kvco, plus {STATIC_ALLOWANCE_S * 1e12:g} ps of static phase error")
    show("step_phase_error_ps", (peak_error(loop, loop.band_step, hold_cycles) + STATIC_ALLOWANCE_S) * 1e12,
         "{:.1f}", text)
    show("carry_phase_error_ps", (peak_error(loop, carry_step, hold_cycles) + STATIC_ALLOWANCE_S) * 1e12,
         "{:.1f}", text)


def add_verbs(verbs):
    verb = verbs.add_parser("reduce-temperature")
    verb.add_argument("loop_json")
    verb.add_argument("--startup", required=True)
    verb.add_argument("--read", nargs=2, action="append", required=True, metavar=("TEMP", "FILE"))
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_temperature)

    verb = verbs.add_parser("reduce-carry")
    verb.add_argument("loop_json")
    verb.add_argument("--low", required=True, help="run at code 31")
    verb.add_argument("--high", required=True, help="run at code 32")
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_carry)

    verb = verbs.add_parser("tracking")
    verb.add_argument("json", nargs="+")
    verb.add_argument("--rtl", default=RTL)
    verb.set_defaults(run=run_tracking)
