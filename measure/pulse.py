# ----------------------------------------------------------------------------
# pulse.py  pulse widths, duty cycle and edge delay of clocks
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import MeasureError, crossings


def pulse_widths(time, value, level=None, after=0.0):
    """High and low pulse widths between crossings of level, after a given time.

    Only whole pulses count: the first high pulse starts at a rising crossing
    after the given time, the first low pulse at a falling one.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= after]
    falls = falls[falls >= after]
    highs = [falls[falls > edge][0] - edge for edge in rises if np.any(falls > edge)]
    lows = [rises[rises > edge][0] - edge for edge in falls if np.any(rises > edge)]
    if not highs or not lows:
        raise MeasureError(f"no whole high and low pulse after {after:g} s")
    return np.array(highs), np.array(lows)


def duty_cycle(time, value, level=None, after=0.0):
    """Mean high time over mean period."""
    highs, lows = pulse_widths(time, value, level, after)
    return float(np.mean(highs) / (np.mean(highs) + np.mean(lows)))


def edge_delay(time, source, target, source_edge="both", target_edge="rise",
               after=0.0, level_source=None, level_target=None):
    """Delay of each target edge from the latest source edge before it.

    The stage under test must respond within the shortest spacing of source
    edges, so the latest earlier edge is the one that caused the target edge.
    """
    if source_edge == "both":
        starts = np.sort(np.concatenate([crossings(time, source, level_source, "rise"),
                                         crossings(time, source, level_source, "fall")]))
    else:
        starts = crossings(time, source, level_source, source_edge)
    ends = crossings(time, target, level_target, target_edge)
    ends = ends[ends >= after]
    delays = []
    for edge in ends:
        earlier = starts[starts < edge]
        if len(earlier) == 0:
            continue
        delays.append(edge - earlier[-1])
    if not delays:
        raise MeasureError(f"no target edge after {after:g} s with a source edge before it")
    return np.array(delays)
