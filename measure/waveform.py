# ----------------------------------------------------------------------------
# waveform.py  ngspice wrdata files and threshold crossings
# ----------------------------------------------------------------------------
import math
import os

import numpy as np


class MeasureError(Exception):
    pass


class Waveform:
    def __init__(self, time, columns, source="?"):
        self.time = time
        self.columns = columns
        self.source = source

    def column(self, expression):
        # "v(a)" or "v(a)-v(b)"; names hold parentheses, so split at a minus
        # sign that follows a closing parenthesis
        expression = expression.strip()
        depth = 0
        for index, char in enumerate(expression):
            if char == "(":
                depth += 1
            elif char == ")":
                depth -= 1
            elif char == "-" and depth == 0 and index > 0:
                left = expression[:index]
                right = expression[index + 1:]
                return self.column(left) - self.column(right)
        if expression not in self.columns:
            raise MeasureError(
                f"{self.source}: no column {expression!r} "
                f"(has {', '.join(self.columns)})")
        return self.columns[expression]


def read_wrdata(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(
                f"{path}: first line is not a wrdata header starting with time "
                "(set wr_singlescale and wr_vecnames)")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise monotonically")
    columns = {name: data[:, index] for index, name in enumerate(header) if index > 0}
    return Waveform(time, columns, path)


def crossings(time, value, level=None, edge="rise", hysteresis=0.1):
    """Interpolated times where value crosses level on the given edge.

    A crossing counts only after the signal has been beyond the opposite side of
    the band level -+ hysteresis * swing, so ringing near the level is not an edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    low, high = float(np.min(value)), float(np.max(value))
    swing = high - low
    if swing <= 0:
        raise MeasureError("the signal does not move")
    if level is None:
        level = 0.5 * (low + high)
    if not low < level < high:
        raise MeasureError(f"level {level:g} lies outside the swing {low:g} to {high:g}")
    band = hysteresis * swing
    sign = 1.0 if edge == "rise" else -1.0
    signal = sign * (np.asarray(value) - level)
    armed = False
    times = []
    for index in range(len(signal) - 1):
        if signal[index] < -band:
            armed = True
        if armed and signal[index] < 0 <= signal[index + 1]:
            fraction = -signal[index] / (signal[index + 1] - signal[index])
            times.append(time[index] + fraction * (time[index + 1] - time[index]))
            armed = False
    return np.array(times)


def finite(value, name):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value
