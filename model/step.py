# ----------------------------------------------------------------------------
# step.py  sampled-data and continuous phase step of the loop
# ----------------------------------------------------------------------------
import numpy as np
from scipy import signal

from .inputs import ModelError
from .loop import error_transfer

NEWTON_STEPS = 30
NEWTON_TOLERANCE = 1e-18
PULSE_STEPS = 20
PULSE_TOLERANCE = 1e-9


class Propagator:
    """Exact solution of the filter and oscillator over an interval of constant pump current.

    The filter's state is its charge q = C1 v1 + C2 vtune and the voltage w across
    R1 (vtune - v1), both from their lock values: q integrates the pump current
    and w relaxes to i / (C2 lambda) with lambda = (1/C1 + 1/C2) / R1. The third
    state is the feedback advance tau, the time by which the feedback edge leads
    its lock time, which integrates (Kvco vtune + offset) / (N fref).
    """

    def __init__(self, loop):
        self.c1 = loop.c1
        self.total = loop.c1 + loop.c2
        self.rate_w = (1 / loop.c1 + 1 / loop.c2) / loop.r1
        self.gain_w = 1 / (loop.c2 * self.rate_w)
        self.kvco = loop.kvco
        self.carrier = loop.carrier

    def vtune(self, state):
        return (state[0] + self.c1 * state[1]) / self.total

    def advance(self, state, inputs, duration):
        if duration < 0:
            raise ModelError(f"negative interval {duration:g} s")
        charge, across, advance = state
        current, offset = inputs
        settled = current * self.gain_w
        decay = -np.expm1(-self.rate_w * duration)
        area_w = settled * duration + (across - settled) * decay / self.rate_w
        area_v = (charge * duration + 0.5 * current * duration ** 2 + self.c1 * area_w) / self.total
        return np.array([
            charge + current * duration,
            settled + (across - settled) * (1 - decay),
            advance + (self.kvco * area_v + offset * duration) / self.carrier,
        ])

    def rate(self, state, inputs):
        return (self.kvco * self.vtune(state) + inputs[1]) / self.carrier

    def edge(self, state, start, inputs, nominal):
        """Time after start when the feedback edge due at nominal comes: t + tau(t) = nominal."""
        time = max(start, nominal - state[2])
        for _ in range(NEWTON_STEPS):
            now = self.advance(state, inputs, time - start)
            miss = time + now[2] - nominal
            if abs(miss) < NEWTON_TOLERANCE:
                return time, now
            time = max(start, time - miss / (1 + self.rate(now, inputs)))
        raise ModelError(f"the feedback edge due at {nominal:.4e} s was not found")


def pulse_current(loop, error):
    """Current that a pulse of the given phase error carries, so that its charge is the measured one.

    Between the measured offsets the charge is interpolated; beyond them it goes
    on at the slope of the last two offsets on that side.
    """
    if not loop.charge or error == 0:
        return loop.kpd
    offsets = np.array([x for x, _ in loop.charge])
    charges = np.array([q for _, q in loop.charge])
    if offsets[0] <= error <= offsets[-1]:
        charge = np.interp(error, offsets, charges)
    elif error > offsets[-1]:
        charge = charges[-1] + (error - offsets[-1]) * (charges[-1] - charges[-2]) / (offsets[-1] - offsets[-2])
    else:
        charge = charges[0] + (error - offsets[0]) * (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    current = charge / error
    if current <= 0:
        raise ModelError(f"the measured charge gives no current for a {error * 1e12:.1f} ps pulse")
    return current


def sampled_run(loop, reference, cycles, offset_hz=0.0, start_state=None, vtune=None):
    """Phase error (feedback minus reference edge, s) at each of cycles reference edges.

    reference(k) gives the k-th reference edge, whose lock time is k T. Each edge
    turns on the pump for the time between it and the feedback edge: down when
    the feedback leads, up when it lags, exactly as the tri-state detector. The
    pulse carries the charge that the transistor detector and pump deliver for
    its width (pulse_current), which near lock is kpd per second of offset and
    on wide pulses falls towards the pump current. A list given as vtune takes
    vtune's move from its start at each edge, after the edge's pulse.
    """
    period = 1 / loop.fref
    propagator = Propagator(loop)
    state = np.zeros(3) if start_state is None else np.array(start_state, float)
    free = np.array([0.0, offset_hz])
    time = min(reference(0), -state[2]) - 0.5 * period
    errors = []
    for k in range(cycles):
        edge_ref = reference(k)
        edge_fb, at_fb = propagator.edge(state, time, free, k * period)
        if edge_fb <= edge_ref:
            current = pulse_current(loop, edge_fb - edge_ref)
            state = propagator.advance(at_fb, np.array([-current, offset_hz]), edge_ref - edge_fb)
            time = edge_ref
        else:
            if edge_ref < time:
                raise ModelError(f"reference edge {k} comes before the last pump pulse ended")
            at_ref = propagator.advance(state, free, edge_ref - time)
            # The pulse's width sets its current, so the feedback edge that ends
            # it is found again until the two agree.
            current = pulse_current(loop, edge_fb - edge_ref)
            for _ in range(PULSE_STEPS):
                edge_up, state_up = propagator.edge(at_ref, edge_ref, np.array([current, offset_hz]),
                                                    k * period)
                following = pulse_current(loop, edge_up - edge_ref)
                if abs(following - current) <= PULSE_TOLERANCE * current:
                    break
                current = following
            else:
                raise ModelError(f"the up pulse of cycle {k} found no width that its charge agrees with")
            edge_fb, state = edge_up, state_up
            time = edge_fb
        error = edge_fb - edge_ref
        if abs(error) >= period:
            raise ModelError(f"phase error of {error:.3e} s at cycle {k} exceeds one reference "
                             "period; the model does not follow cycle slips")
        errors.append(error)
        if vtune is not None:
            vtune.append(float(propagator.vtune(state)))
    return np.array(errors)


def sampled_step(loop, step, cycles):
    """Phase error at each reference edge after every edge from cycle 0 on moves later by step."""
    return sampled_run(loop, lambda k: k / loop.fref + step, cycles)


def continuous_step(loop, step, cycles):
    """The same step in the continuous-time loop, read at the reference edges."""
    times = np.arange(cycles) / loop.fref
    _, response = signal.step(signal.lti(*error_transfer(loop)), T=times)
    return -step * response


def correction_share(errors, cycles=10):
    """Share of the step removed after the given number of reference cycles, in %."""
    if len(errors) <= cycles:
        raise ModelError(f"{len(errors)} edges, need {cycles + 1}")
    return 100.0 * (1.0 - errors[cycles] / errors[0])


def settle_cycles(loop, offset_hz, phase, window, cycles):
    """Reference cycles until the phase error stays inside +-window, from a frequency offset and phase."""
    errors = sampled_run(loop, lambda k: k / loop.fref + phase, cycles, offset_hz=offset_hz)
    outside = np.nonzero(np.abs(errors) >= window)[0]
    if len(outside) == 0:
        return 0, errors
    last = int(outside[-1])
    if last >= cycles - cycles // 4:
        raise ModelError(f"the loop has not settled inside {window:.3e} s within {cycles} cycles")
    return last + 1, errors


# ---------------------------------------------------------------- overshoot

# Points of the overshoot within this share of its peak take part in the
# parabola that places the peak between edges.
PEAK_SHARE = 0.8


def overshoot(errors, final):
    """Overshoot of a settling phase error past its final value.

    Returns the largest excursion past final, away from the start, as a share of
    the start's distance from final in %, and the cycle of that peak from a
    parabola through the edges near it, so that a few ps of ripple on a flat peak
    do not move it by whole cycles.
    """
    errors = np.asarray(errors, float)
    if len(errors) < 5:
        raise ModelError(f"{len(errors)} edges, need at least 5")
    start = errors[0] - final
    if start == 0:
        raise ModelError("the run starts at its final value")
    past = -np.sign(start) * (errors - final)
    peak = int(np.argmax(past))
    if past[peak] <= 0:
        raise ModelError("the phase error never passes its final value")
    if peak == len(errors) - 1:
        raise ModelError("the overshoot peaks at the last edge")
    near = np.nonzero(past >= PEAK_SHARE * past[peak])[0]
    near = near[(near >= peak - 40) & (near <= peak + 40)]
    cycle = float(peak)
    if len(near) >= 3:
        curve = np.polyfit(near - peak, past[near], 2)
        if curve[0] < 0:
            cycle = float(np.clip(peak - curve[1] / (2 * curve[0]), near[0], near[-1]))
    return 100.0 * past[peak] / abs(start), cycle


def settling_run(loop, start, offset_hz, cycles):
    """Phase error at each reference edge from a start error (feedback lag, s) and an offset."""
    return sampled_run(loop, lambda k: k / loop.fref - start, cycles, offset_hz=offset_hz)
