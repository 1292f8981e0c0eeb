# ----------------------------------------------------------------------------
# pump_table.py  pump code of each band for a flat loop gain
# ----------------------------------------------------------------------------
from dataclasses import replace

import numpy as np
from scipy import optimize

from .inputs import Loop, ModelError
from .loop import bandwidth, peaking

ENTRIES     = 8
BAND_LOW    = 8
BAND_HIGH   = 63
ENTRY_CODES = 7
CODE_MOST   = 15


def entry_of(band):
    """Table entry of a band code: the eight entries share codes 8 to 63, seven each."""
    if not BAND_LOW <= band <= BAND_HIGH:
        raise ModelError(f"band code {band} is outside {BAND_LOW} to {BAND_HIGH}")
    return (band - BAND_LOW) // ENTRY_CODES


def entry_codes(entry):
    """Band codes served by one table entry."""
    if not 0 <= entry < ENTRIES:
        raise ModelError(f"table entry {entry} is outside 0 to {ENTRIES - 1}")
    first = BAND_LOW + ENTRY_CODES * entry
    return range(first, first + ENTRY_CODES)


def slope_at(codes, slopes, code):
    """Oscillator slope at a band code, straight between the given codes and beyond the ends."""
    codes = np.asarray(codes, float)
    slopes = np.asarray(slopes, float)
    if len(codes) < 2 or len(codes) != len(slopes):
        raise ModelError("the slopes need at least two band codes, one slope each")
    if np.any(np.diff(codes) <= 0):
        raise ModelError("the band codes must rise")
    if np.any(slopes <= 0):
        raise ModelError("every slope must be positive")
    last = int(np.searchsorted(codes, code, side="right"))
    first = min(max(last - 1, 0), len(codes) - 2)
    x0, x1 = codes[first], codes[first + 1]
    y0, y1 = slopes[first], slopes[first + 1]
    value = y0 + (y1 - y0) * (code - x0) / (x1 - x0)
    if value <= 0:
        raise ModelError(f"the slope extrapolated to band code {code} is not positive")
    return float(value)


def entry_slope(codes, slopes, entry):
    """Geometric mean of the slope over the band codes of one table entry."""
    values = [slope_at(codes, slopes, band) for band in entry_codes(entry)]
    return float(np.exp(np.mean(np.log(values))))


def loop_at(icp, kvco, r1, c1, c2, ratio=32, fref=156.25e6):
    return Loop(corner="table", vdd=1.2, temp_c=27.0, fref=fref, ratio=ratio, icp=icp, kpd=icp, r1=r1, c1=c1,
                c2=c2, kvco=kvco, kvco_lock=kvco, kvco_least=kvco, kvco_greatest=kvco, band_code=0,
                band_step=1.0, vtune_lock=0.6, runs={})


def ideal_current(kvco, target, r1, c1, c2):
    """Pump current that puts the bandwidth at the target for one slope."""
    def miss(icp):
        return bandwidth(loop_at(icp, kvco, r1, c1, c2)) - target
    return optimize.brentq(miss, 1e-6, 1e-2, xtol=1e-9, rtol=1e-9)


def table(codes, slopes, target, unit, r1, c1, c2):
    """One row an entry: slope, ideal current, code and the bandwidth and peaking it gives."""
    if target <= 0 or unit <= 0:
        raise ModelError("the target bandwidth and the pump unit must be positive")
    rows = []
    for entry in range(ENTRIES):
        kvco = entry_slope(codes, slopes, entry)
        ideal = ideal_current(kvco, target, r1, c1, c2)

        # nearest code on a log scale of bandwidth
        best = None
        for code in range(1, CODE_MOST + 1):
            width = bandwidth(loop_at(code * unit, kvco, r1, c1, c2))
            miss = abs(np.log(width / target))
            if best is None or miss < best[0]:
                best = (miss, code, width)
        _, code, width = best
        served = entry_codes(entry)
        ends = [slope_at(codes, slopes, served[0]), slope_at(codes, slopes, served[-1])]
        widths = [bandwidth(loop_at(code * unit, kvco_end, r1, c1, c2)) for kvco_end in ends]
        rows.append({
            "entry": entry, "kvco": kvco, "ideal_a": ideal, "code": code, "bandwidth": width,
            "bandwidth_low": min(widths), "bandwidth_high": max(widths),
            "peaking": max(peaking(loop_at(code * unit, kvco_end, r1, c1, c2)) for kvco_end in ends),
        })
    return rows


def reset_value(rows):
    value = 0
    for row in rows:
        value |= (row["code"] & 0xF) << (4 * row["entry"])
    return value


def reset_line(rows):
    text = f"{reset_value(rows):08X}"
    return f"localparam logic [31:0] PUMP_TABLE_RESET = 32'h{text[:4]}_{text[4:]};"


def code_sweep(loop, sweep=(0.7, 1.3)):
    """Bandwidth and peaking of the lock point at every pump code, for loop gain
    scaled by each factor of the sweep. The detector and pump gain is taken in
    proportion to the code, from the measured one at the loop's own code."""
    if loop.icp_code <= 0:
        raise ModelError("the loop inputs give no pump code")
    rows = []
    for code in range(1, CODE_MOST + 1):
        scaled = replace(loop, kpd=loop.kpd * code / loop.icp_code, icp=loop.icp * code / loop.icp_code)
        widths = [bandwidth(scaled.with_kvco(loop.kvco_lock * factor)) for factor in sweep]
        peaks = [peaking(scaled.with_kvco(loop.kvco_lock * factor)) for factor in sweep]
        rows.append({"code": code, "kpd": scaled.kpd, "bandwidth_low": min(widths),
                     "bandwidth_high": max(widths), "peaking": max(peaks)})
    return rows
