# ----------------------------------------------------------------------------
# supply.py  supply pushing and the spur of a supply tone
# ----------------------------------------------------------------------------
import numpy as np

from measure import crossings

from .inputs import ModelError, load
from .loop import error_transfer, response
from .reduce import cycle_mean, show, wave, write

# frequency read over windows of this length
WINDOW = 1e-9

# Settled value: the mean over the last SETTLED_SPAN, which must differ from
# the span before it by less than SETTLED_SHARE of itself or the floor. A mode
# of 14 ns moves 1 % there after 60 ns and leaves 1.4 % of the step unread; one
# of 20 ns moves 2.5 % and leaves 5 %.
SETTLED_SPAN  = 8e-9
SETTLED_SHARE = 0.03
SETTLED_FLOOR = 1e6

# The copies start alike, so before the step their difference must stay below this.
BEFORE_LIMIT = 20e3

# A varactor channel that still moves by more than this share of its step over
# the last span has a path slower than the record, which the transfer would
# miss. The floor lets a tap filter of about 10 us or slower through (12 mV of
# step creeps 10 uV over 8 ns), which passes a 1 MHz tone at a sixtieth.
CHANNEL_SHARE = 0.05
CHANNEL_FLOOR = 10e-6

TONE_V  = 10e-3
OFFSETS = (1e6, 10e6, 30e6)


def cycles_at(time, value, at):
    """Cycles completed at each time of at, interpolated between rising zero crossings."""
    edges = crossings(time, value, 0.0, "rise")
    at = np.asarray(at, float)
    if len(edges) < 3 or at[0] < edges[0] or at[-1] > edges[-1]:
        raise ModelError("the read windows reach past the oscillation's first or last crossing")
    return np.interp(at, edges, np.arange(len(edges), dtype=float))


def step_response(time, stepped, held, step_time, step_v, window=WINDOW):
    """Carrier of the stepped copy minus the held one's over common windows, per volt of the step.

    Windows are laid out from step_time in both directions. Returns the windows'
    centres from the step and the response in Hz/V, with the windows before the
    step left out once they have been checked to agree.
    """
    if step_v == 0:
        raise ModelError("the supply step must not be zero")
    edges = crossings(time, held, 0.0, "rise")
    if len(edges) < 3:
        raise ModelError("fewer than three crossings in the held copy")
    before = int(np.floor((step_time - edges[1]) / window))
    after = int(np.floor((min(time[-1], edges[-2]) - step_time) / window))
    if before < 2 or after < 4:
        raise ModelError(f"the record holds {before} windows before the step and {after} after it")
    bounds = step_time + window * np.arange(-before, after + 1)
    difference = (np.diff(cycles_at(time, stepped, bounds)) - np.diff(cycles_at(time, held, bounds))) / window
    # The window that ends at the step takes in part of the next cycle's move.
    early = difference[:before - 1]
    if np.max(np.abs(early)) > BEFORE_LIMIT:
        raise ModelError(f"the copies differ by {np.max(np.abs(early)) * 1e-3:.1f} kHz before the step, "
                         "so they did not start alike")
    centres = bounds[before:-1] + 0.5 * window - step_time
    return centres, difference[before:] / step_v


def settled_value(centres, values, span=SETTLED_SPAN):
    """Mean of the response over its last span, after the check that it has settled."""
    last = centres >= centres[-1] - span
    earlier = (centres >= centres[-1] - 2 * span) & ~last
    if np.count_nonzero(last) < 2 or np.count_nonzero(earlier) < 2:
        raise ModelError(f"the record is shorter than twice the {span * 1e9:g} ns settled read")
    final = float(np.mean(values[last]))
    move = final - float(np.mean(values[earlier]))
    if abs(move) > max(SETTLED_SHARE * abs(final), SETTLED_FLOOR):
        raise ModelError(f"not settled: the response moved {move * 1e-6:.3f} MHz/V over the last "
                         f"{span * 1e9:g} ns, against {final * 1e-6:.3f} MHz/V")
    return final


def channels_settled(time, stepped, held, clock, span=SETTLED_SPAN, cycles=5):
    """Check that every varactor channel of the stepped copy has ended its move against the held one.

    stepped and held are lists of (name, voltage) in the same order. The
    channels carry the second harmonic, so each is read as its mean over whole
    cycles of clock, five at a time, over the last span.
    """
    if not stepped or len(stepped) != len(held):
        raise ModelError("the varactor's channels of the two copies do not pair up")
    edges = crossings(time, clock, 0.0, "rise")
    edges = edges[edges >= time[-1] - span][::cycles]
    if len(edges) < 3:
        raise ModelError(f"fewer than {2 * cycles} cycles in the last {span * 1e9:g} ns")
    for (name, up), (_, base) in zip(stepped, held):
        means = np.array([cycle_mean(time, up - base, start, stop) for start, stop in zip(edges[:-1], edges[1:])])
        step = float(np.mean(means))
        creep = float(np.max(means) - np.min(means))
        if creep > max(CHANNEL_SHARE * abs(step), CHANNEL_FLOOR):
            raise ModelError(f"{name} still moves {creep * 1e3:.3f} mV over the last {span * 1e9:g} ns "
                             f"against its step of {step * 1e3:.3f} mV, so a path slower than the "
                             "record is not counted")


def transfer(centres, values, frequency):
    """Pushing's transfer (Hz/V) from its step response, the last value held beyond the record.

    The step response is taken as zero before the step. Each change between
    neighbouring windows is placed midway between their centres, and the sum of
    the changes, each delayed by its time, is the transform of the derivative.
    """
    centres = np.asarray(centres, float)
    values = np.asarray(values, float)
    changes = np.diff(np.concatenate([[0.0], values]))
    times = np.concatenate([[0.0], 0.5 * (centres[:-1] + centres[1:])])
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, float))
    return np.exp(-1j * np.outer(omega, times)) @ changes


def sideband_dbc(pushing, error, offset, tone=TONE_V):
    """Each sideband of a supply tone through the pushing and the loop: K |E| A / (2 f)."""
    level = np.abs(pushing) * np.abs(error) * tone / (2 * np.asarray(offset, float))
    if np.any(level <= 0):
        raise ModelError("the sideband is zero, so the pushing or the loop is missing")
    return 20 * np.log10(level)


def worst_error(loop, offset):
    """|1 / (1 + G)| at the offset, the largest over the least, lock and greatest Kvco."""
    return max(float(np.abs(response(error_transfer(loop.with_kvco(kvco)), [offset])[0]))
               for kvco in (loop.kvco_least, loop.kvco_lock, loop.kvco_greatest))


# ---------------------------------------------------------------- verbs

def run_reduce(args):
    data = wave(args.file)
    stepped = data.column("v(tp_u)") - data.column("v(tn_u)")
    held = data.column("v(tp_d)") - data.column("v(tn_d)")
    centres, values = step_response(data.time, stepped, held, args.step_time, args.step_v)
    channels_settled(data.time, [(name, data.column(f"v({name})")) for name in args.channels_u],
                     [(name, data.column(f"v({name})")) for name in args.channels_d], held)
    result = {
        "kind": "supply",
        "step_v": args.step_v,
        "step_time_s": args.step_time,
        "response_time_s": list(centres),
        "response_hz_per_v": list(values),
        "pushing_hz_per_v": settled_value(centres, values),
        "run": (f"two copies of the oscillator group seeded from the start-up's settled state, one copy's "
                f"vdd stepped by {args.step_v * 1e3:g} mV, vboost shared and held; carriers over common "
                f"{WINDOW * 1e9:g} ns windows for {centres[-1] * 1e9:.0f} ns after the step"),
    }
    write(args.out, result)
    print(f"pushing_hz_per_v = {result['pushing_hz_per_v']:.6e}")


def run_supply(args):
    loop, decks = load(args.json, need=("supply",))
    supply = decks["supply"]
    centres = np.asarray(supply["response_time_s"], float)
    values = np.asarray(supply["response_hz_per_v"], float)
    if len(centres) != len(values) or len(centres) < 4 or np.any(np.diff(centres) <= 0):
        raise ModelError("the supply step response's times and values do not match")
    text = f"model at {loop.corner}, {supply['run']}"
    show("pushing_mhz_per_v", float(supply["pushing_hz_per_v"]) * 1e-6, "{:.3f}", text)
    for at in (1e-9, 5e-9, 20e-9):
        show(f"pushing_{at * 1e9:g}ns_mhz_per_v", float(np.interp(at, centres, values)) * 1e-6, "{:.3f}",
             f"{text}; step response {at * 1e9:g} ns after the step")
    gains = transfer(centres, values, OFFSETS)
    for offset, gain in zip(OFFSETS, gains):
        label = f"{offset * 1e-6:g}mhz"
        error = worst_error(loop, offset)
        show(f"pushing_{label}_mhz_per_v", abs(gain) * 1e-6, "{:.3f}",
             f"{text}; transfer of the step response's derivative, the settled value held beyond the record")
        show(f"supply_spur_{label}_dbc", float(sideband_dbc(gain, error, offset)), "{:.1f}",
             f"{text}; {TONE_V * 1e3:g} mV tone at {offset * 1e-6:g} MHz, loop's |1/(1+G)| {error:.3f} "
             "(largest over the Kvco spread)")


def add_verbs(verbs):
    verb = verbs.add_parser("reduce-supply")
    verb.add_argument("file")
    verb.add_argument("--step-time", type=float, required=True)
    verb.add_argument("--step-v", type=float, required=True)
    verb.add_argument("--channels-u", nargs="+", required=True)
    verb.add_argument("--channels-d", nargs="+", required=True)
    verb.add_argument("--out", required=True)
    verb.set_defaults(run=run_reduce)

    verb = verbs.add_parser("supply")
    verb.add_argument("json", nargs="+")
    verb.set_defaults(run=run_supply)
