# ----------------------------------------------------------------------------
# detector.py  detector and pump gain from charge against offset
# ----------------------------------------------------------------------------
import os

import numpy as np

from .waveform import MeasureError

SMALL_SIGNAL = 10.5e-12


def read_charges(path):
    """Offsets (s) and net charges (C) from a file of columns offset and charge."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such charge file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["offset", "charge"]:
        raise MeasureError(f"{path}: header is not offset, charge")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not two numbers: {' '.join(fields)}")
    if len(rows) < 4:
        raise MeasureError(f"{path}: fewer than four offsets")
    offsets, charges = np.array(rows).T
    return offsets, charges


def charge_slope(offsets, charges, span=SMALL_SIGNAL):
    """Net charge per second of feedback lag (A) by a straight line through the
    points within +-span, and the line's charge at zero offset (C)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1:
        raise MeasureError("give one charge for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or a charge is not finite")
    order = np.argsort(offsets)
    if np.any(np.diff(offsets[order]) == 0):
        raise MeasureError("an offset is given twice")
    if np.any(np.diff(charges[order]) <= 0):
        raise MeasureError("the net charge does not rise with the feedback's lag at every step: "
                           + ", ".join(f"{x * 1e12:g} ps {q * 1e15:.3f} fC"
                                       for x, q in zip(offsets[order], charges[order])))
    inside = np.abs(offsets) <= span
    if np.count_nonzero(inside & (offsets > 0)) < 2 or np.count_nonzero(inside & (offsets < 0)) < 2:
        raise MeasureError(f"the slope needs two offsets on each side within +-{span * 1e12:g} ps")
    slope, intercept = np.polyfit(offsets[inside], charges[inside], 1)
    return float(slope), float(intercept)
