# ----------------------------------------------------------------------------
# state.py  node voltages at one oscillator phase, to seed the next deck
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasureError, crossings


def plain_nodes(names):
    """Node columns by node name: branch currents and device-internal nodes are left out."""
    nodes = {}
    for name in names:
        if "#" in name or name == "time" or name.startswith("i("):
            continue
        bare = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "(" in bare or ")" in bare:
            continue
        nodes[bare] = name
    return nodes


def snapshot(wave, reference=None, end=None, at=None):
    """Every plain node at one instant: the last rising zero crossing of reference at
    or before end, or the given time.

    Taking the state at one phase of the carrier keeps the tank, dividers and
    AC-coupled nodes of one deck consistent with each other.
    """
    time = wave.time
    if at is not None:
        if reference is not None or not time[0] <= at <= time[-1]:
            raise MeasureError(f"give a reference or a time inside the run, not both ({at:g} s)")
        instant = float(at)
    else:
        if reference is None:
            raise MeasureError("give a reference column or a time")
        if end is None:
            end = float(time[-1])
        edges = crossings(time, wave.column(reference), 0.0, "rise")
        edges = edges[edges <= end]
        if len(edges) == 0:
            raise MeasureError(f"{reference} has no rising zero crossing before {end:g} s")
        instant = float(edges[-1])
    values = {}
    for node, name in plain_nodes(wave.columns).items():
        values[node] = float(np.interp(instant, time, wave.columns[name]))
    if not values:
        raise MeasureError(f"{wave.source}: no node columns to take a state from")
    return instant, values


def shares(wave, positive, negative, nets):
    """Each net's share of the two tank nodes' swing: the least-squares fit of
    net = c0 + c1 t + share_p p + share_n n over the whole run.

    A net that capacitors tie to the tank follows a step of the tank nodes by
    these shares, so a seed that moves the tank nodes moves the net by them.
    The time term keeps a net's own slow drift out of the shares.
    """
    time = wave.time
    if len(time) < 8:
        raise MeasureError(f"{wave.source}: {len(time)} samples, too few to fit shares")
    p = wave.column(positive)
    n = wave.column(negative)
    centre = time - 0.5 * (time[0] + time[-1])
    basis = np.column_stack([np.ones_like(time), centre / max(abs(centre[0]), 1e-30),
                             p - p.mean(), n - n.mean()])
    swing = min(np.ptp(p), np.ptp(n))
    if not swing > 0:
        raise MeasureError(f"{positive} and {negative} do not swing")
    if np.linalg.matrix_rank(basis) < 4:
        raise MeasureError(f"{positive} and {negative} do not swing independently of each other")
    result = {}
    for net in nets:
        values = wave.column(net)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{net} holds a value that is not finite")
        solution = np.linalg.lstsq(basis, values, rcond=None)[0]
        result[net] = (float(solution[2]), float(solution[3]))
    return result
