# ----------------------------------------------------------------------------
# clock.py  frequency, cycle count and phase error of clocks
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasureError, crossings


def _after(edges, after):
    return edges[edges >= after]


def frequency(time, value, after=0.0, level=None):
    edges = _after(crossings(time, value, level, "rise"), after)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges after {after:g} s, need 3")
    cycles = len(edges) - 1
    return cycles / (edges[-1] - edges[0]), cycles


def _span_frequency(edges, start, end):
    part = edges[(edges >= start) & (edges <= end)]
    if len(part) < 3:
        raise MeasureError(f"{len(part)} rising edges from {start:g} to {end:g} s, need 3")
    return (len(part) - 1) / (part[-1] - part[0])


def settled_frequency(time, value, end=None, span=4e-9, tolerance=1e6, level=None,
                      hold=None, hold_tolerance=None):
    """Frequency over the last span before end, and its drift between the two halves.

    A read counts as settled only when the second half's frequency lies within
    tolerance of the first half's. With hold, the read must also lie within
    hold_tolerance (tolerance by default) of a read of the same span ending hold
    earlier, which a mode much slower than the span fails.
    """
    if end is None:
        end = float(time[-1])
    start = end - span
    middle = end - 0.5 * span
    edges = crossings(time, value, level, "rise")
    halves = [_span_frequency(edges, start, middle), _span_frequency(edges, middle, end)]
    drift = halves[1] - halves[0]
    whole = _span_frequency(edges, start, end)
    if not abs(drift) < tolerance:
        raise MeasureError(f"not settled: frequency moved {drift * 1e-6:.3f} MHz over the last "
                           f"{span * 1e9:g} ns read (limit {tolerance * 1e-6:g} MHz)")
    if hold is not None:
        if hold < span:
            raise MeasureError(f"the hold of {hold * 1e9:g} ns is shorter than the read")
        if end - hold - span < time[0]:
            raise MeasureError(f"the earlier read ending {(end - hold) * 1e9:g} ns starts before "
                               f"the record")
        limit = tolerance if hold_tolerance is None else hold_tolerance
        move = whole - _span_frequency(edges, end - hold - span, end - hold)
        if not abs(move) < limit:
            raise MeasureError(f"not settled: frequency moved {move * 1e-6:.3f} MHz since the read "
                               f"{hold * 1e9:g} ns earlier (limit {limit * 1e-6:g} MHz)")
    return whole, drift


def count_cycles(time, oscillator, clock, after=0.0, level_osc=None, level_clk=None):
    """Oscillator rising edges in each clock period [edge k, edge k+1)."""
    osc_edges = crossings(time, oscillator, level_osc, "rise")
    clk_edges = _after(crossings(time, clock, level_clk, "rise"), after)
    if len(clk_edges) < 2:
        raise MeasureError(f"{len(clk_edges)} clock edges after {after:g} s, need 2")
    if len(osc_edges) == 0 or osc_edges[0] > clk_edges[0]:
        raise MeasureError("the oscillator has no edge before the first clock edge")
    counts = []
    for start, stop in zip(clk_edges[:-1], clk_edges[1:]):
        counts.append(int(np.count_nonzero((osc_edges >= start) & (osc_edges < stop))))
    return np.array(counts)


def _pair(ref_edges, fb_edges):
    if len(ref_edges) < 2:
        raise MeasureError(f"{len(ref_edges)} reference edges, need 2")
    if len(fb_edges) == 0:
        raise MeasureError("the feedback has no edge")
    period = float(np.median(np.diff(ref_edges)))
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        error = nearest - edge
        if abs(error) > 0.5 * period:
            raise MeasureError(
                f"no feedback edge within half a period of the reference edge at {edge:.4e} s")
        errors.append(error)
    return np.array(errors)


def phase_error(time, ref, fb, after=0.0, last=None, level_ref=None, level_fb=None):
    """Feedback edge minus nearest reference edge, one value per reference cycle."""
    ref_edges = _after(crossings(time, ref, level_ref, "rise"), after)
    fb_edges = crossings(time, fb, level_fb, "rise")
    errors = _pair(ref_edges, fb_edges)
    if last is not None:
        if last > len(errors):
            raise MeasureError(f"{len(errors)} reference cycles, asked for the last {last}")
        errors = errors[-last:]
    return errors


def worst(values):
    """The signed value of largest magnitude."""
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError("no values to judge")
    return float(values[np.argmax(np.abs(values))])


def correction(step_wave, base_wave, ref, fb, first_edge, cycles=10):
    """Share of a reference phase step removed after a number of reference cycles.

    The two runs differ only in the step, so their difference in phase error is the
    loop's step response, with any common preset error cancelled.
    """
    step_errors = phase_error(step_wave.time, step_wave.column(ref),
                              step_wave.column(fb), after=first_edge)
    base_errors = phase_error(base_wave.time, base_wave.column(ref),
                              base_wave.column(fb), after=first_edge)
    needed = cycles + 1
    if len(step_errors) < needed or len(base_errors) < needed:
        raise MeasureError(
            f"need {needed} reference edges after {first_edge:g} s in both runs, "
            f"have {len(step_errors)} and {len(base_errors)}")
    difference = step_errors[:needed] - base_errors[:needed]
    step = difference[0]
    if abs(step) < 1e-12:
        raise MeasureError("the two runs show no phase step at the first edge")
    residual = difference[cycles]
    return step, residual, 100.0 * (1.0 - residual / step)


def step_response(step_wave, base_wave, ref, fb, first_edge, cycles=10):
    """Phase error of the step run minus the base run at each reference edge, and the
    base run's own drift.

    The error is feedback minus reference edge, as the phase-domain model gives it,
    so a reference delayed by a step shows as a negative error at the first edge.
    The base run's drift is its error at the last edge minus its error at the first.
    """
    step_errors = phase_error(step_wave.time, step_wave.column(ref), step_wave.column(fb),
                              after=first_edge)
    base_errors = phase_error(base_wave.time, base_wave.column(ref), base_wave.column(fb),
                              after=first_edge)
    needed = cycles + 1
    if len(step_errors) < needed or len(base_errors) < needed:
        raise MeasureError(
            f"need {needed} reference edges after {first_edge:g} s in both runs, "
            f"have {len(step_errors)} and {len(base_errors)}")
    difference = step_errors[:needed] - base_errors[:needed]
    if abs(difference[0]) < 1e-12:
        raise MeasureError("the two runs show no phase step at the first edge")
    drift = base_errors[cycles] - base_errors[0]
    return difference, drift
