# ----------------------------------------------------------------------------
# tuning.py  band coverage and overlap of adjacent codes
# ----------------------------------------------------------------------------
import csv
import os

from .waveform import MeasureError


def read_bands(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such tuning table")
    bands = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"code", "f_min_hz", "f_max_hz"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise MeasureError(f"{path}: columns must include code, f_min_hz, f_max_hz")
        for number, row in enumerate(reader, start=2):
            try:
                code = int(row["code"])
                low = float(row["f_min_hz"])
                high = float(row["f_max_hz"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: not a number")
            if not high > low:
                raise MeasureError(f"{path}:{number}: f_max_hz is not above f_min_hz")
            if code in bands:
                raise MeasureError(f"{path}:{number}: code {code} twice")
            bands[code] = (low, high)
    return bands


def tuning(bands):
    """Lowest and highest frequency, and the worst overlap of adjacent codes.

    Overlap is the shared span of two adjacent codes as a share of the smaller of
    their two varactor ranges; a gap gives a negative overlap.
    """
    codes = sorted(bands)
    if len(codes) < 2:
        raise MeasureError("need at least two band codes")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError("band codes are not contiguous")
    f_low = min(low for low, _ in bands.values())
    f_high = max(high for _, high in bands.values())
    worst_overlap, worst_code = None, None
    for code in codes[:-1]:
        low_a, high_a = bands[code]
        low_b, high_b = bands[code + 1]
        shared = min(high_a, high_b) - max(low_a, low_b)
        share = shared / min(high_a - low_a, high_b - low_b)
        if worst_overlap is None or share < worst_overlap:
            worst_overlap, worst_code = share, code
    return f_low, f_high, worst_overlap, worst_code
