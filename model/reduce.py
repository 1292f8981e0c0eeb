# ----------------------------------------------------------------------------
# reduce.py  deck outputs reduced to the model's JSON inputs
# ----------------------------------------------------------------------------
import json
import os
import re

import numpy as np

from measure import MeasureError, crossings, read_wrdata, settled_frequency
from measure.pulse import pulse_widths
from measure.settle import settle

from .inputs import ModelError, load

FREQUENCY_WINDOW  = 4e-9
FREQUENCY_SETTLED = 1e6
STARTUP_SHARE     = 0.9
FLICKER_TOP       = 1e6
WHITE_REFERENCE   = 10e6
BIAS_TOLERANCE    = 2e-3
BOOST_SHARE       = 0.01
PEAK_SHARE        = 0.1
AGREE_BEFORE_KICK = 0.05
CARRIER_AGREEMENT = 5e-3
PUSH_SETTLED      = 0.1
FLICKER_SUFFIXES  = ("_flicker", "_1overf", "1/f noise")


def show(name, value, form="{:.9e}", run=None):
    print(f"{name} = {form.format(value)}" + (f"  ({run})" if run else ""))


def write(path, data):
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)


def wave(path):
    try:
        return read_wrdata(path)
    except MeasureError as error:
        raise ModelError(str(error))


def spectrum(path):
    """Frequency and density of an ngspice noise spectrum written by wrdata."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such noise spectrum")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue
                raise ModelError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) != 2:
                raise ModelError(f"{path}:{number}: {len(values)} fields, expected 2")
            rows.append(values)
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: frequencies must rise and values be finite")
    if np.any(data[:, 1] <= 0):
        raise ModelError(f"{path}: a noise density is not positive")
    return data[:, 0], data[:, 1]


def at(frequency, grid, values):
    if not grid[0] <= frequency <= grid[-1]:
        raise ModelError(f"{frequency:g} Hz lies outside the spectrum ({grid[0]:g} to {grid[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(frequency), np.log(grid), np.log(values))))


def raw_spectra(path):
    """Frequency and every vector of an ASCII raw file of one noise spectrum plot."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such raw file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split("\t")[2] for index in range(count)]
        first = lines.index("Values:", start)
    except (KeyError, ValueError, IndexError):
        raise ModelError(f"{path}: not an ASCII raw file with its variables and values")
    if header.get("Plotname") != "Noise Spectral Density Curves" or names[0] != "frequency":
        raise ModelError(f"{path}: not a noise spectrum plot")
    fields = " ".join(lines[first + 1:]).split()
    if len(fields) != points * (count + 1):
        raise ModelError(f"{path}: {len(fields)} values, expected {points * (count + 1)}")
    try:
        values = np.array(fields, float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ModelError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: a value is not finite")
    return names, values


def split_noise(path):
    """Frequency, total and flicker density (squared units per Hz) of a .noise run.

    The run's summary gives each device's noise by source. The flicker part is
    the sum of every 1/f source, and the rest of the total is white.
    """
    names, values = raw_spectra(path)
    if "onoise_spectrum" not in names:
        raise ModelError(f"{path}: no onoise_spectrum")
    frequency = values[:, 0]
    total = values[:, names.index("onoise_spectrum")] ** 2
    # A PSP device names two flicker sources alike, and both count in the total.
    flicker_columns = [index for index, name in enumerate(names)
                       if name.startswith("onoise_") and name.endswith(FLICKER_SUFFIXES)]
    if not flicker_columns:
        raise ModelError(f"{path}: no flicker source, so the run wrote no summary by source")
    flicker = np.sum(values[:, flicker_columns] ** 2, axis=1)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError(f"{path}: frequencies must rise and be positive")
    if np.any(total - flicker <= 0) or np.any(flicker <= 0):
        raise ModelError(f"{path}: the flicker sources do not lie inside the total")
    return frequency, total, flicker


def corner(frequency, white, flicker):
    """Frequency where the flicker density falls through the white one."""
    above = flicker >= white
    if not above[0] or above[-1]:
        raise ModelError(f"flicker and white noise do not cross between {frequency[0]:g} and "
                         f"{frequency[-1]:g} Hz")
    index = int(np.nonzero(~above)[0][0])
    ratio = np.log(flicker / white)
    share = ratio[index - 1] / (ratio[index - 1] - ratio[index])
    return float(np.exp(np.log(frequency[index - 1]) + share * np.log(frequency[index] / frequency[index - 1])))


# ---------------------------------------------------------------- oscillator

def windowed_frequency(edges, window=FREQUENCY_WINDOW):
    """Frequency over a sliding window of rising edges, at each window's centre."""
    centres, values = [], []
    for index, start in enumerate(edges):
        inside = edges[(edges >= start) & (edges <= start + window)]
        if inside[-1] - start < 0.9 * window:
            break
        centres.append(0.5 * (start + inside[-1]))
        values.append((len(inside) - 1) / (inside[-1] - inside[0]))
    if not values:
        raise ModelError("the run is shorter than one frequency window")
    return np.array(centres), np.array(values)


def envelope(time, value):
    """Peak of |value| in each half cycle, at the peak's time."""
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    edges = np.sort(np.concatenate([rises, falls]))
    if len(edges) < 4:
        raise ModelError("fewer than four zero crossings")
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            continue
        part = np.abs(value[inside])
        times.append(time[inside][np.argmax(part)])
        peaks.append(part.max())
    return np.array(times), np.array(peaks)


def startup(time, value, seed_time=0.0):
    """Carrier, swing per side and start-up times of an oscillator started from a small seed."""
    try:
        carrier, drift = settled_frequency(time, value, tolerance=FREQUENCY_SETTLED, level=0.0)
    except MeasureError as error:
        raise ModelError(f"oscillator start-up: {error}")
    peak_times, peaks = envelope(time, value)
    final = float(np.mean(peaks[peak_times >= time[-1] - FREQUENCY_WINDOW]))
    reached = peak_times[peaks >= STARTUP_SHARE * final]
    if len(reached) == 0:
        raise ModelError("the oscillator never reaches 90 % of its final swing")
    grown = float(reached[0])
    centres, values = windowed_frequency(crossings(time, value, 0.0, "rise"))
    outside = np.nonzero(np.abs(values - values[-1]) >= FREQUENCY_SETTLED)[0]
    settled = float(centres[outside[-1] + 1]) if len(outside) else float(centres[0])
    settled = max(settled, grown)
    return {
        "frequency_hz": carrier,
        "drift_hz": drift,
        "amplitude_v": 0.5 * final,
        "oscillator_startup_s": settled - seed_time,
        "oscillator_settle_s": settled - grown,
        "grown_s": grown - seed_time,
    }


def cycle_mean(time, value, start, stop):
    """Mean of value over [start, stop], interpolated at both ends."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def seed(time, tank_p, tank_n, drop_p, drop_n, vdd, slow=None, coupled=None, latched=None,
         window=FREQUENCY_WINDOW):
    """Held-tank seed of a copy of the oscillator, from its settled run.

    The tank is held at vdd plus each coil half's series drop at the falling
    zero crossings of the last window, so at the operating point the coil
    carries the crossing's currents, the tail current's share included. Slow
    nodes take their mean over those whole cycles, and a node coupled to one
    side of the tank keeps its mean voltage across the coupling. Latch nodes
    take their values at the last falling crossing, because a divider's state
    alternates from one crossing to the next.
    """
    difference = tank_p - tank_n
    falls = crossings(time, difference, 0.0, "fall")
    falls = falls[falls >= time[-1] - window]
    if len(falls) < 3:
        raise ModelError("fewer than three falling zero crossings in the last window")
    start, stop = falls[0], falls[-1]
    result = {
        "seed_p_v": vdd + float(np.mean(np.interp(falls, time, drop_p))),
        "seed_n_v": vdd + float(np.mean(np.interp(falls, time, drop_n))),
        "hold": {},
        "coupled": {},
        "latched": {},
    }
    # The coil discharges the positive side into the negative one at a falling crossing.
    if result["seed_p_v"] <= result["seed_n_v"]:
        raise ModelError("the coil's drops at the falling crossings do not discharge the positive "
                         "side, so a drop column is swapped or of the wrong sign")
    for name, value in (slow or {}).items():
        result["hold"][name] = cycle_mean(time, value, start, stop)
    for name, (side, value) in (coupled or {}).items():
        if side not in ("p", "n"):
            raise ModelError(f"{name}: side {side!r} is neither p nor n")
        tank, held = (tank_p, result["seed_p_v"]) if side == "p" else (tank_n, result["seed_n_v"])
        result["coupled"][name] = held - cycle_mean(time, tank - value, start, stop)
    for name, value in (latched or {}).items():
        result["latched"][name] = float(np.interp(stop, time, value))
    return result


def shift_windows(edges, kicks, carrier):
    """First and last crossing (indices into edges) over which each kick's shift is read.

    Each window ends a quarter cycle ahead of the next kick, because a crossing
    inside a kick's window already carries part of its shift. The swing that a
    kick moves keeps turning into phase for some cycles, so the last window
    ends where a next kick would come and spans as many cycles as the others.
    """
    kicks = np.asarray(kicks, float)
    spacing = kicks[-1] - kicks[-2] if len(kicks) > 1 else np.inf
    ends = np.append(kicks[1:], kicks[-1] + spacing) - 0.25 / carrier
    ends = np.minimum(ends, edges[-1] + 1e-15)
    windows = []
    for k, (kick, end) in enumerate(zip(kicks, ends)):
        earlier = np.nonzero(edges < kick - 0.25 / carrier)[0]
        later = np.nonzero(edges < end)[0]
        if len(earlier) == 0 or len(later) == 0 or later[-1] <= earlier[-1]:
            raise ModelError(f"kick {k} has no zero crossing after it before the next kick")
        windows.append((int(earlier[-1]), int(later[-1])))
    return windows


def isf(time, base, kicked, kicks, charge, points, carrier):
    """Impulse sensitivity (rad/C) of a differential kick at each kick's phase, and bias points.

    Kick k carries charge times (-1)^k into the positive tank node and out of
    the negative one.

    Both copies share every time point and every step of their settling, so the
    difference of their zero crossings holds the kicks' phase shifts alone. The
    carrier comes from a settled read of the same oscillator.
    """
    if charge <= 0:
        raise ModelError("the kick charge must be positive")
    kicks = np.sort(np.asarray(kicks, float))
    base_edges = crossings(time, base, 0.0, "rise")
    kick_edges = crossings(time, kicked, 0.0, "rise")
    count = min(len(base_edges), len(kick_edges))
    base_edges, kick_edges = base_edges[:count], kick_edges[:count]
    if np.any(np.abs(base_edges - kick_edges) > 0.25 * np.median(np.diff(base_edges))):
        raise ModelError("the kicked copy lost its cycle pairing with the base copy")
    lead = base_edges - kick_edges

    # A crossing inside the first kick's window already carries part of its
    # shift, so only crossings a quarter cycle or more ahead of it count.
    before = base_edges < kicks[0] - 0.25 / carrier
    if np.count_nonzero(before) < 4:
        raise ModelError("fewer than four cycles before the first kick")
    # The copies drift apart by a few fs from rounding alone; that must stay
    # small against the shift that one kick gives.
    kick_shift = np.percentile(np.abs(np.diff(lead[~before])), 90) if np.count_nonzero(~before) > 1 else 0.0
    if np.max(np.abs(lead[before])) > AGREE_BEFORE_KICK * max(kick_shift, 1e-15):
        raise ModelError(f"the copies differ by {np.max(np.abs(lead[before])):.3e} s before the "
                         f"first kick, against {kick_shift:.3e} s a kick, so they did not start alike")
    local = (np.count_nonzero(before) - 1) / (base_edges[before][-1] - base_edges[before][0])
    if abs(local / carrier - 1) > CARRIER_AGREEMENT:
        raise ModelError(f"the copies run at {local:.6e} Hz before the kicks, the settled read "
                         f"gave {carrier:.6e} Hz")

    # The carrier still drifts a little while the kicks run, so each kick's
    # phase and shift are read with the period of the cycle that holds it.
    phases, sensitivity = [], []
    for k, (kick, (earlier, later)) in enumerate(zip(kicks, shift_windows(base_edges, kicks, carrier))):
        holding = np.nonzero(base_edges <= kick)[0][-1]
        if holding + 1 >= len(base_edges):
            raise ModelError(f"kick {k} comes after the last whole cycle")
        period = base_edges[holding + 1] - base_edges[holding]
        shift = 2 * np.pi * (lead[later] - lead[earlier]) / period
        phases.append(float(np.mod(2 * np.pi * (kick - base_edges[holding]) / period, 2 * np.pi)))
        sensitivity.append(shift / (charge if k % 2 == 0 else -charge))
    order = np.argsort(phases)

    # bias points over the last whole cycle before the first kick
    start, stop = base_edges[before][-2], base_edges[before][-1]
    point_times = start + (stop - start) * np.arange(points) / points
    return {
        "carrier_hz": carrier,
        "local_hz": local,
        "isf_phase": list(np.array(phases)[order]),
        "isf_rad_per_c": list(np.array(sensitivity)[order]),
        "point_phase": list(2 * np.pi * np.arange(points) / points),
        "point_times": list(point_times),
    }


def settled_copy(time, tank_p, tank_n, current, name):
    """Settled carrier, its drift, tail current, swing a side and tank mean of one copy.

    The current and the tank's mean are taken over the whole cycles of the
    last frequency window, and the swing from the peaks of the differential
    voltage there.
    """
    difference = tank_p - tank_n
    try:
        frequency, drift = settled_frequency(time, difference, tolerance=FREQUENCY_SETTLED, level=0.0)
    except MeasureError as error:
        raise ModelError(f"copy {name}: {error}")
    rises = crossings(time, difference, 0.0, "rise")
    rises = rises[rises >= time[-1] - FREQUENCY_WINDOW]
    start, stop = rises[0], rises[-1]
    peak_times, peaks = envelope(time, difference)
    inside = (peak_times >= start) & (peak_times <= stop)
    return {
        "frequency_hz": float(frequency),
        "drift_hz": float(drift),
        "current_a": cycle_mean(time, current, start, stop),
        "swing_v": 0.5 * float(np.mean(peaks[inside])),
        "mean_v": cycle_mean(time, 0.5 * (tank_p + tank_n), start, stop),
    }


def pushing(time, up, down):
    """Carrier against tail current from a copy with more tail current and one with less.

    The copies share every time point, so their difference is read with the
    drift that both carry taken out; it must have moved less than a tenth of
    itself over the read.
    """
    high = settled_copy(time, *up, "up")
    low = settled_copy(time, *down, "down")
    step = high["current_a"] - low["current_a"]
    if step <= 0:
        raise ModelError(f"the copy moved up draws {high['current_a']:.6e} A and the one moved down "
                         f"{low['current_a']:.6e} A, so the moves or the copies are swapped")
    move = high["frequency_hz"] - low["frequency_hz"]
    moved = high["drift_hz"] - low["drift_hz"]
    if not abs(moved) < PUSH_SETTLED * abs(move):
        raise ModelError(f"not settled: the copies' difference of {move * 1e-6:.3f} MHz moved "
                         f"{moved * 1e-6:.3f} MHz over the last read")
    return {
        "frequency_hz": 0.5 * (high["frequency_hz"] + low["frequency_hz"]),
        "tail_current_a": 0.5 * (high["current_a"] + low["current_a"]),
        "current_step_a": step,
        "frequency_step_hz": move,
        "pushing_hz_per_a": move / step,
        "up": high,
        "down": low,
    }


def fundamental(time, value, frequency, cycles, stop=None):
    """Complex amplitude at frequency over whole cycles that end at stop, or at the run's end."""
    stop = time[-1] if stop is None else stop
    start = stop - cycles / frequency
    grid = np.linspace(start, stop, 64 * cycles + 1)
    samples = np.interp(grid, time, value)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(samples * rotation, grid) / (stop - start)


def differential_capacitance(time, tank_p, tank_n, current, frequency, cycles=10, stop=None):
    """Capacitance between the tank nodes at the fundamental, from the current into the p node."""
    stop = time[-1] if stop is None else stop
    if stop - time[0] < (cycles + 2) / frequency:
        raise ModelError(f"the run is shorter than {cycles + 2} cycles")
    voltage = fundamental(time, tank_p - tank_n, frequency, cycles, stop)
    admittance = fundamental(time, current, frequency, cycles, stop) / voltage
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if capacitance <= 0:
        raise ModelError(f"the varactor reads {capacitance:.3e} F, so its current has the wrong sign")
    return float(capacitance)


def capacitance_step(time, up, down, frequency, cycles=10):
    """Capacitance of the copy at the greater swing less that of the other, read settled.

    The step is read over the last cycles and over as many before them, and
    the two reads must agree within a tenth of the step.
    """
    earlier = time[-1] - cycles / frequency
    steps = [differential_capacitance(time, *up, frequency, cycles, stop)
             - differential_capacitance(time, *down, frequency, cycles, stop)
             for stop in (earlier, time[-1])]
    if not abs(steps[1] - steps[0]) < PUSH_SETTLED * abs(steps[1]):
        raise ModelError(f"not settled: the varactor's step read {steps[0]:.4e} F and then "
                         f"{steps[1]:.4e} F")
    return steps[1]


def coil_values(path):
    """Inductance of one coil half and the coupling, from the coil's .param lines."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such coil netlist")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    values = {}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*\.param\s+(inductance|coupling)\s*=\s*([0-9.eE+-]+)([fpnum]?)\s*$",
                             line, re.IGNORECASE)
            if found:
                values[found.group(1).lower()] = float(found.group(2)) * scale[found.group(3).lower()]
    if set(values) != {"inductance", "coupling"}:
        raise ModelError(f"{path}: needs .param inductance and .param coupling as plain numbers")
    return values["inductance"], values["coupling"]


def varactor_share(push, capacitance_up, capacitance_down, inductance, coupling):
    """Carrier move that the varactor's change with swing gives, in Hz.

    A differential capacitance counts twice on each side of the tank, where the
    whole capacitance is 1 / (w^2 L (1 + k)).
    """
    omega = 2 * np.pi * push["frequency_hz"]
    side = 1 / (omega ** 2 * inductance * (1 + coupling))
    return -push["frequency_hz"] * (capacitance_up - capacitance_down) / side


# ---------------------------------------------------------------- timing

def last_outside(time, value, final, tolerance, start):
    """Time after start from which value stays within tolerance of final."""
    after = time >= start
    outside = np.nonzero(np.abs(value[after] - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(after) - 1:
        raise ModelError("the signal has not settled by the end of the run")
    return float(time[after][outside[-1] + 1] - start)


def smoothed(time, value, period):
    grid = np.arange(time[0], time[-1], period / 32)
    samples = np.interp(grid, time, value)
    kernel = np.ones(32) / 32
    return grid[31:], np.convolve(samples, kernel, mode="valid")


def final_level(time, value, span):
    tail = value[time >= time[-1] - span]
    earlier = value[(time >= time[-1] - 2 * span) & (time < time[-1] - span)]
    if len(tail) < 2 or len(earlier) < 2:
        raise ModelError("too few samples to read the final level")
    return float(np.mean(tail)), float(np.mean(tail) - np.mean(earlier))


def timing(slow, boost, peak, pfd, vdd, bias_enable, peak_step, peak_carrier, fref,
           preset_tolerance):
    results = {}

    # bias start-up, read at the tail mirror's gate
    bias = slow.column("v(ibv)")
    final, drift = final_level(slow.time, bias, 0.5e-6)
    if abs(drift) > BIAS_TOLERANCE:
        raise ModelError(f"bias still moves {drift * 1e3:.2f} mV at the end of its run")
    results["bias_startup_s"] = last_outside(slow.time, bias, final, BIAS_TOLERANCE, bias_enable)

    # vtune preset under hold, from a discharged filter
    vtune = slow.column("v(vtune)")
    final, drift = final_level(slow.time, vtune, 0.5e-6)
    if abs(drift) > preset_tolerance:
        raise ModelError(f"vtune still moves {drift * 1e3:.2f} mV at the end of its run")
    results["preset_settle_s"] = last_outside(slow.time, vtune, final, preset_tolerance, 0.0)
    results["preset_v"] = final
    results["preset_trace_s"] = list(slow.time)
    results["preset_trace_v"] = list(vtune)

    # boost from power-up, averaged over a logic clock period
    period = 2 / fref
    grid, level = smoothed(boost.time, boost.column("v(vboost)"), period)
    final, drift = final_level(grid, level, 10 * period)
    if abs(drift) > BOOST_SHARE * final:
        raise ModelError(f"vboost still moves {drift * 1e3:.1f} mV at the end of its run")
    results["boost_settle_s"] = last_outside(grid, level, final, BOOST_SHARE * final, 0.0)
    results["vboost_v"] = final

    # peak detector after the second harmonic's step, at the amplifier
    try:
        initial, final, duration = settle(peak.time, peak.column("v(amplified)"), peak_step,
                                          1 / peak_carrier, fraction=PEAK_SHARE)
    except MeasureError as error:
        raise ModelError(f"peak detector: {error}")
    if abs(final - initial) < 1e-3:
        raise ModelError(f"the amplifier moved only {(final - initial) * 1e3:.3f} mV on the step")
    results["peak_settle_s"] = duration
    results["peak_step_v"] = final - initial

    # pump on-time in lock: mean width of up and down after two reference cycles
    widths = []
    for column in ("v(up)", "v(dn)"):
        try:
            highs, _ = pulse_widths(pfd.time, pfd.column(column), 0.5 * vdd, 1e-9 + 1 / fref)
        except MeasureError as error:
            raise ModelError(f"{column}: {error}")
        if len(highs) < 2:
            raise ModelError(f"{column}: fewer than two pulses in lock")
        widths.append(float(np.mean(highs)))
    results["on_time_s"] = float(np.mean(widths))
    results["up_width_s"], results["dn_width_s"] = widths
    return results


# ---------------------------------------------------------------- verbs

def run_deck_inputs(args):
    loop, _ = load([args.loop_json])
    data = json.load(open(args.loop_json))
    for key in ("band_code", "bcc_code", "bct_code", "icp_code"):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ModelError(f"{args.loop_json}: {key} is not a non-negative integer: {value!r}")
        show(key, value, "{:d}")
    show("vdd_v", loop.vdd, "{:.6g}")
    show("vtune_lock_v", loop.vtune_lock, "{:.6g}")
    show("carrier_hz", loop.carrier, "{:.9e}")


def run_startup(args):
    data = wave(args.file)
    value = data.column("v(tp_s)") - data.column("v(tn_s)")
    result = startup(data.time, value, args.seed_time)
    result["kind"] = "startup"
    slow = {column: data.column(column) for column in args.hold}
    coupled = {column: (side, data.column(column)) for column, side in args.coupled}
    latched = {column: data.column(column) for column in args.latched}
    result.update(seed(data.time, data.column("v(tp_s)"), data.column("v(tn_s)"),
                       data.column(args.drop[0]), data.column(args.drop[1]), args.vdd,
                       slow, coupled, latched))
    write(args.out, result)
    for name in ("frequency_hz", "amplitude_v", "oscillator_startup_s", "oscillator_settle_s"):
        show(name, result[name])
    show("seed_p", result["seed_p_v"], "{:.6f}")
    show("seed_n", result["seed_n_v"], "{:.6f}")
    for index, column in enumerate(args.hold):
        show(f"hold.{index}", result["hold"][column], "{:.6f}")
    for index, (column, _) in enumerate(args.coupled):
        show(f"coupled.{index}", result["coupled"][column], "{:.6f}")
    for index, column in enumerate(args.latched):
        show(f"latched.{index}", result["latched"][column], "{:.6f}")


def run_isf(args):
    data = wave(args.file)
    base = data.column("v(tp_b)") - data.column("v(tn_b)")
    kicked = data.column("v(tp_k)") - data.column("v(tn_k)")
    result = isf(data.time, base, kicked, args.kicks, args.charge, args.points, args.carrier)
    result["kind"] = "isf"
    tank_p = np.interp(result["point_times"], data.time, data.column("v(tp_b)"))
    tank_n = np.interp(result["point_times"], data.time, data.column("v(tn_b)"))
    result["tank_p_v"], result["tank_n_v"] = list(tank_p), list(tank_n)
    vboost = data.column("v(vboost)")
    result["vboost_v"] = float(np.mean(vboost[data.time <= min(args.kicks)][-200:]))
    result["charge_c"] = args.charge
    write(args.out, result)
    show("carrier_hz", result["carrier_hz"])
    show("vboost_v", result["vboost_v"], "{:.6f}")
    for index, (p, n) in enumerate(zip(tank_p, tank_n)):
        show(f"tank_p.{index}", p, "{:.6f}")
        show(f"tank_n.{index}", n, "{:.6f}")


def run_oscillator(args):
    with open(args.isf) as handle:
        isf_data = json.load(handle)
    points = len(isf_data["point_phase"])
    if len(args.noise) != points:
        raise ModelError(f"{len(args.noise)} noise spectra for {points} bias points")
    carrier = float(isf_data["carrier_hz"])
    white, low = [], []
    grid = None
    for path in args.noise:
        frequency, density = spectrum(path)
        power = density ** 2
        white.append(at(carrier, frequency, power))
        floor = at(WHITE_REFERENCE, frequency, power)
        keep = frequency <= FLICKER_TOP
        if grid is None:
            grid = frequency[keep]
        elif len(grid) != np.count_nonzero(keep) or np.any(grid != frequency[keep]):
            raise ModelError(f"{path}: its frequencies differ from the first spectrum's")
        low.append(list(np.maximum(power[keep] - floor, 0.0)))
    result = {
        "kind": "oscillator_noise",
        "frequency_hz": list(grid),
        "carrier_hz": carrier,
        "isf_phase": isf_data["isf_phase"],
        "isf_rad_per_c": isf_data["isf_rad_per_c"],
        "point_phase": isf_data["point_phase"],
        "white_a2_per_hz": white,
        "flicker_a2_per_hz": low,
        "run": (f"{len(isf_data['isf_phase'])} differential kicks of "
                f"{isf_data['charge_c'] * 1e15:.1f} fC in one transient against an unkicked copy; "
                f".noise at {points} bias points of the cycle with the tank held"),
    }
    write(args.out, result)


def run_timing(args):
    result = timing(wave(args.slow), wave(args.boost), wave(args.peak), wave(args.pfd), args.vdd,
                    args.bias_enable, args.peak_step, args.peak_carrier, args.fref,
                    args.preset_tolerance)
    with open(args.startup) as handle:
        oscillator = json.load(handle)
    result["oscillator_startup_s"] = oscillator["oscillator_startup_s"]
    result["oscillator_settle_s"] = oscillator["oscillator_settle_s"]
    result["kind"] = "timing"
    result["run"] = ("short transients from power-up: bias block, boost with the logic clock, vtune preset "
                     "under hold from 0 V, oscillator from a small seed, peak detector after a 20 % fall "
                     "of the second harmonic")
    write(args.out, result)
    for name in ("bias_startup_s", "boost_settle_s", "preset_settle_s", "peak_settle_s", "on_time_s"):
        show(name, result[name])


def run_pump(args):
    frequency, pump = spectrum(args.pump)
    parts_frequency, total, flicker = split_noise(args.parts)
    if (len(parts_frequency) != len(frequency) or np.any(np.abs(parts_frequency / frequency - 1) > 1e-9)
            or np.any(np.abs(total / pump ** 2 - 1) > 1e-6)):
        raise ModelError(f"{args.parts}: its total differs from {args.pump}")
    filter_frequency, filter_density = spectrum(args.filter)
    feed_frequency, feed = spectrum(args.feed)
    if (len(filter_frequency) != len(frequency) or np.any(filter_frequency != frequency)
            or len(feed_frequency) != len(frequency) or np.any(feed_frequency != frequency)):
        raise ModelError("the three noise spectra have different frequencies")
    if not args.feed_gain > 0:
        raise ModelError("the varactor's gain from vtune must be positive")
    result = {
        "kind": "pump_noise",
        "frequency_hz": list(frequency),
        "pump_a2_per_hz": list(pump ** 2),
        "pump_flicker_a2_per_hz": list(flicker),
        "pump_white_a2_per_hz": list(total - flicker),
        "filter_v2_per_hz": list(filter_density ** 2),
        "feed_v2_per_hz": list((feed / args.feed_gain) ** 2),
        "on_time_s": args.on_time,
        "run": ("pump .noise with both switches on into a held vtune, split into its 1/f sources and the "
                "rest, filter .noise at vtune with "
                "the pump between pulses, varactor resistors' .noise at its control referred to vtune; "
                f"pump on-time {args.on_time * 1e12:.1f} ps from the detector in lock"),
    }
    write(args.out, result)
    show("pump_flicker_corner_hz", corner(frequency, total - flicker, flicker))


def copy_columns(data, tag):
    return data.column(f"v(tp_{tag})"), data.column(f"v(tn_{tag})"), data.column(f"itail_{tag}")


def run_pushing(args):
    data = wave(args.file)
    result = pushing(data.time, copy_columns(data, "u"), copy_columns(data, "d"))
    result["kind"] = "pushing"
    write(args.out, result)
    show("frequency_hz", result["frequency_hz"])
    for tag, name in (("u", "up"), ("d", "down")):
        show(f"swing_{tag}", result[name]["swing_v"], "{:.6f}")
        show(f"mean_{tag}", result[name]["mean_v"], "{:.6f}")


def run_upconversion(args):
    with open(args.pushing) as handle:
        push = json.load(handle)
    data = wave(args.swing)
    # the source's branch current flows out of the varactor's p node
    driven = {tag: (data.column(f"v(tp_{tag})"), data.column(f"v(tn_{tag})"), -data.column(f"i(vdp_{tag})"))
              for tag in ("u", "d")}
    step = capacitance_step(data.time, driven["u"], driven["d"], push["frequency_hz"])
    inductance, coupling = coil_values(args.coil)
    varactor = varactor_share(push, step, 0.0, inductance, coupling)
    frequency, total, flicker = split_noise(args.tail)
    result = {
        "kind": "upconversion",
        "frequency_hz": list(frequency),
        "tail_a2_per_hz": list(total),
        "tail_flicker_a2_per_hz": list(flicker),
        "tail_flicker_corner_hz": corner(frequency, total - flicker, flicker),
        "tail_current_a": push["tail_current_a"],
        "current_step_a": push["current_step_a"],
        "pushing_hz_per_a": push["pushing_hz_per_a"],
        "varactor_hz_per_a": varactor / push["current_step_a"],
        "swing_step_v": push["up"]["swing_v"] - push["down"]["swing_v"],
        "varactor_step_f": step,
        "run": ("two copies of the oscillator seeded from the start-up's settled state, the tail mirror's "
                "gate moved up and down through a bench source, read settled; the varactor alone driven "
                "at each copy's swing; .noise of the tail with its mirror and the bias block at the "
                "tail's mean"),
    }
    write(args.out, result)
    for name in ("pushing_hz_per_a", "varactor_hz_per_a", "tail_current_a", "current_step_a",
                 "tail_flicker_corner_hz", "swing_step_v", "varactor_step_f"):
        show(name, result[name])


def add_verbs(verbs):
    verb = verbs.add_parser("deck-inputs")
    verb.add_argument("loop_json")
    verb.set_defaults(run=run_deck_inputs)

    verb = verbs.add_parser("reduce-startup")
    verb.add_argument("file")
    verb.add_argument("--seed-time", type=float, default=0.0)
    verb.add_argument("--vdd", type=float, required=True)
    verb.add_argument("--drop", nargs=2, required=True, metavar=("COLUMN_P", "COLUMN_N"))
    verb.add_argument("--hold", nargs="*", default=[])
    verb.add_argument("--coupled", nargs=2, action="append", default=[], metavar=("COLUMN", "SIDE"))
    verb.add_argument("--latched", nargs="*", default=[])
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_startup)

    verb = verbs.add_parser("reduce-isf")
    verb.add_argument("file")
    verb.add_argument("--kicks", type=float, nargs="+", required=True)
    verb.add_argument("--charge", type=float, required=True)
    verb.add_argument("--points", type=int, required=True)
    verb.add_argument("--carrier", type=float, required=True)
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_isf)

    verb = verbs.add_parser("reduce-oscillator")
    verb.add_argument("isf")
    verb.add_argument("noise", nargs="+")
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_oscillator)

    verb = verbs.add_parser("reduce-timing")
    for name in ("--slow", "--boost", "--peak", "--pfd", "--startup", "--out"):
        verb.add_argument(name, required=True)
    for name in ("--vdd", "--bias-enable", "--peak-step", "--peak-carrier", "--fref",
                 "--preset-tolerance"):
        verb.add_argument(name, type=float, required=True)
    verb.set_defaults(run=run_timing)

    verb = verbs.add_parser("reduce-pump")
    for name in ("--pump", "--filter", "--feed", "--out"):
        verb.add_argument(name, required=True)
    verb.add_argument("--parts", required=True)
    verb.add_argument("--feed-gain", type=float, required=True)
    verb.add_argument("--on-time", type=float, required=True)
    verb.set_defaults(run=run_pump)

    verb = verbs.add_parser("reduce-pushing")
    verb.add_argument("file")
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_pushing)

    verb = verbs.add_parser("reduce-upconversion")
    for name in ("--pushing", "--swing", "--tail", "--coil", "--out"):
        verb.add_argument(name, required=True)
    verb.set_defaults(run=run_upconversion)
