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


def snapshot(wave, reference, end=None):
    """Time of the last rising zero crossing of reference at or before end, and every
    plain node interpolated there.

    Taking the state at one phase of the carrier keeps the tank, dividers and
    AC-coupled nodes of one deck consistent with each other.
    """
    time = wave.time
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
