# ----------------------------------------------------------------------------
# inputs.py  loop inputs and deck results read from JSON
# ----------------------------------------------------------------------------
import json
import math
import os
from dataclasses import dataclass, replace

import numpy as np


class ModelError(Exception):
    pass


LOOP_KEYS = (
    "corner", "vdd_v", "temp_c", "fref_hz", "ratio", "band_code", "band_step_hz",
    "icp_code", "icp_a", "kpd_a", "kpd_curve", "r1_ohm", "c1_f", "c2_f", "vtune_lock_v", "window_v",
    "kvco_lock_hz_per_v", "kvco_least_hz_per_v", "kvco_greatest_hz_per_v", "runs",
)

# deck results, by kind, with the keys each must hold
DECK_KEYS = {
    "pump_noise":       ("frequency_hz", "pump_a2_per_hz", "pump_white_a2_per_hz",
                         "pump_flicker_a2_per_hz", "filter_v2_per_hz", "feed_v2_per_hz",
                         "on_time_s", "run"),
    "oscillator_noise": ("frequency_hz", "carrier_hz", "isf_phase", "isf_rad_per_c",
                         "point_phase", "white_a2_per_hz", "flicker_a2_per_hz", "run"),
    "upconversion":     ("frequency_hz", "tail_a2_per_hz", "tail_flicker_a2_per_hz",
                         "tail_flicker_corner_hz", "tail_current_a", "pushing_hz_per_a",
                         "varactor_hz_per_a", "run"),
    "timing":           ("bias_startup_s", "boost_settle_s", "preset_trace_s", "preset_trace_v",
                         "oscillator_startup_s", "oscillator_settle_s", "peak_settle_s", "run"),
    "temperature":      ("temps_c", "carriers_hz", "temp_slope_hz_per_k", "run"),
    "carry":            ("carrier_31_hz", "carrier_32_hz", "carry_step_hz", "run"),
    "supply":           ("step_v", "response_time_s", "response_hz_per_v", "pushing_hz_per_v", "run"),
}


def read_json(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a JSON object")
    return data


def number(data, key, source, positive=False):
    if key not in data:
        raise ModelError(f"{source}: no key {key!r}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{source}: {key} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{source}: {key} must be positive, is {value!r}")
    return float(value)


def numbers(data, key, source, positive=False, length=None):
    if key not in data:
        raise ModelError(f"{source}: no key {key!r}")
    values = data[key]
    if not isinstance(values, list) or not values:
        raise ModelError(f"{source}: {key} is not a non-empty list")
    if length is not None and len(values) != length:
        raise ModelError(f"{source}: {key} has {len(values)} values, expected {length}")
    return [number({key: value}, key, source, positive) for value in values]


@dataclass(frozen=True)
class Loop:
    """Loop values at one corner; kvco is the slope used for the case at hand.

    icp is the pump current and kpd the detector and pump gain, the net charge
    per second of offset near lock, which sets the loop gain. charge holds the
    measured net charge against offset, (offset s, charge C) pairs with the
    charge at zero offset taken off; empty, a pulse carries kpd at any width.
    """
    corner:   str
    vdd:      float
    temp_c:   float
    fref:     float
    ratio:    int
    icp:      float
    kpd:      float
    r1:       float
    c1:       float
    c2:       float
    kvco:     float
    kvco_lock:  float
    kvco_least: float
    kvco_greatest: float
    band_code: int
    band_step: float
    vtune_lock: float
    runs:     dict
    icp_code: int = 0
    charge:   tuple = ()
    window:   tuple = ()
    curve:    tuple = ()

    @property
    def carrier(self):
        return self.ratio * self.fref

    def with_kvco(self, kvco):
        return replace(self, kvco=kvco)


def charge_curve(data, source):
    """The detector's net charge against offset, sorted, rising, through zero at zero offset."""
    pairs = data["kpd_curve"]
    if not isinstance(pairs, list) or len(pairs) < 4 or \
            not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
        raise ModelError(f"{source}: kpd_curve is not a list of at least four [offset, charge] pairs")
    points = sorted((number({"offset": x}, "offset", source), number({"charge": q}, "charge", source))
                    for x, q in pairs)
    offsets = [x for x, _ in points]
    charges = [q for _, q in points]
    if any(b <= a for a, b in zip(offsets, offsets[1:])) or any(b <= a for a, b in zip(charges, charges[1:])):
        raise ModelError(f"{source}: kpd_curve must rise in offset and in charge")
    if not offsets[0] < 0 < offsets[-1]:
        raise ModelError(f"{source}: kpd_curve must hold offsets on both sides of zero")
    zero = float(np.interp(0.0, offsets, charges))
    return tuple((x, q - zero) for x, q in points)


def window_and_curve(data, source):
    """The pump window and the tuning curve's (vtune, carrier) points, where the inputs hold them."""
    window = tuple(numbers(data, "window_v", source, length=2)) if "window_v" in data else ()
    if window and not window[0] < window[1]:
        raise ModelError(f"{source}: window_v must rise")
    curve = ()
    if "curve" in data:
        pairs = data["curve"]
        if not isinstance(pairs, list) or len(pairs) < 2 or \
                not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs):
            raise ModelError(f"{source}: curve is not a list of at least two [vtune, carrier] pairs")
        curve = tuple(sorted((number({"v": v}, "v", source), number({"f": f}, "f", source, positive=True))
                             for v, f in pairs))
    return window, curve


def loop_from(data, source):
    missing = [key for key in LOOP_KEYS if key not in data]
    if missing:
        raise ModelError(f"{source}: loop inputs lack {', '.join(missing)}")
    lock = number(data, "kvco_lock_hz_per_v", source, positive=True)
    ends = sorted([number(data, "kvco_least_hz_per_v", source, positive=True),
                   number(data, "kvco_greatest_hz_per_v", source, positive=True)])
    ratio = number(data, "ratio", source, positive=True)
    if ratio != int(ratio):
        raise ModelError(f"{source}: ratio is not an integer: {ratio}")
    if not isinstance(data["runs"], dict):
        raise ModelError(f"{source}: runs is not an object")
    return Loop(
        corner=str(data["corner"]),
        vdd=number(data, "vdd_v", source, positive=True),
        temp_c=number(data, "temp_c", source),
        fref=number(data, "fref_hz", source, positive=True),
        ratio=int(ratio),
        icp=number(data, "icp_a", source, positive=True),
        kpd=number(data, "kpd_a", source, positive=True),
        charge=charge_curve(data, source),
        r1=number(data, "r1_ohm", source, positive=True),
        c1=number(data, "c1_f", source, positive=True),
        c2=number(data, "c2_f", source, positive=True),
        kvco=lock,
        kvco_lock=lock,
        kvco_least=ends[0],
        kvco_greatest=ends[1],
        band_code=int(number(data, "band_code", source)),
        band_step=abs(number(data, "band_step_hz", source, positive=True)),
        vtune_lock=number(data, "vtune_lock_v", source),
        runs=data["runs"],
        icp_code=int(number(data, "icp_code", source, positive=True)),
        **dict(zip(("window", "curve"), window_and_curve(data, source))),
    )


def deck_from(data, source):
    kind = data.get("kind")
    if kind not in DECK_KEYS:
        raise ModelError(f"{source}: unknown kind {kind!r} (known: {', '.join(DECK_KEYS)})")
    missing = [key for key in DECK_KEYS[kind] if key not in data]
    if missing:
        raise ModelError(f"{source}: {kind} results lack {', '.join(missing)}")
    return kind, data


def load(paths, need=()):
    """The loop inputs and the deck results among the given JSON files."""
    loop = None
    decks = {}
    for path in paths:
        data = read_json(path)
        if "kind" in data:
            kind, deck = deck_from(data, path)
            if kind in decks:
                raise ModelError(f"{path}: a second {kind} file")
            deck["source"] = path
            decks[kind] = deck
        else:
            if loop is not None:
                raise ModelError(f"{path}: a second loop inputs file")
            loop = loop_from(data, path)
    if loop is None:
        raise ModelError("no loop inputs among the files given")
    absent = [kind for kind in need if kind not in decks]
    if absent:
        raise ModelError(f"no {', '.join(absent)} results among the files given")
    return loop, decks
