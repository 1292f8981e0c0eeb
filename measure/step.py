# ----------------------------------------------------------------------------
# step.py  overshoot and settling of a node after a step
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasureError


def _mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g} s")
    return float(np.mean(value[inside]))


def step_response(time, value, step_time, end, span, fraction=0.05, least=None):
    """Overshoot and settling time of value after a step at step_time.

    The level before is the mean over span ahead of step_time and the final level the
    mean over span ahead of end. The overshoot is the largest excursion past the final
    level, in the direction of the step, as a share of the step. The settling time runs
    from step_time to the first moment after which the value stays within fraction of
    the step around the final level.
    """
    if span <= 0 or fraction <= 0:
        raise MeasureError("the span and the fraction must be positive")
    if step_time - span < time[0] or end > time[-1] * (1 + 1e-9) or end - span <= step_time:
        raise MeasureError(
            f"step at {step_time:g} s and end at {end:g} s do not fit the run "
            f"({time[0]:g} to {time[-1]:g} s) with a {span:g} s span")
    initial = _mean(time, value, step_time - span, step_time)
    final = _mean(time, value, end - span, end)
    step = final - initial
    if least is not None and not abs(step) >= least:
        raise MeasureError(f"the step is {step:.4g}, less than {least:g}")
    if step == 0:
        raise MeasureError("the node does not move")
    after = (time > step_time) & (time <= end)
    times = time[after]
    values = value[after]
    direction = np.sign(step)
    overshoot = max(0.0, float(np.max(direction * (values - final)))) / abs(step)
    band = fraction * abs(step)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return initial, final, 100.0 * overshoot, 0.0
    last = outside[-1]
    if times[last] >= end - span:
        raise MeasureError("the node has not settled before the end of the run")
    # crossing into the band, interpolated
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - final) - band, abs(values[last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return initial, final, 100.0 * overshoot, float(crossing - step_time)


def charge_zero(errors, charges, least_spread=10e-12):
    """Phase error at which a straight line through net charge against phase error crosses zero.

    Returns the crossing, the line's slope and the largest charge off the line. The
    errors must spread by at least least_spread (rms about their mean), so that the
    line is not fitted through one point.
    """
    errors = np.asarray(errors, float)
    charges = np.asarray(charges, float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise MeasureError(f"{errors.size} phase errors against {charges.size} charges")
    if len(errors) < 3:
        raise MeasureError(f"{len(errors)} cycles, need at least 3")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a phase error or a charge is not finite")
    mean_error, mean_charge = float(np.mean(errors)), float(np.mean(charges))
    spread = float(np.sum((errors - mean_error) ** 2))
    if spread < len(errors) * least_spread ** 2:
        raise MeasureError(f"the phase errors spread by {np.std(errors) * 1e12:.2f} ps rms, "
                           f"less than {least_spread * 1e12:g} ps")
    slope = float(np.sum((errors - mean_error) * (charges - mean_charge))) / spread
    if slope == 0:
        raise MeasureError("the charge does not change with the phase error")
    residual = float(np.max(np.abs(charges - mean_charge - slope * (errors - mean_error))))
    return mean_error - mean_charge / slope, slope, residual
