#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plant.py  logic bench plant parameters from loop inputs
# ----------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

# ---------------------------------------------------------------- inputs

REQUIRED = {
    "corner": str,
    "vdd_v": float,
    "temp_c": float,
    "fref_hz": float,
    "ratio": int,
    "band_code": int,
    "band_step_hz": float,
    "bcc_code": int,
    "bct_code": int,
    "icp_code": int,
    "icp_a": float,
    "kpd_a": float,
    "r1_ohm": float,
    "c1_f": float,
    "c2_f": float,
    "vtune_lock_v": float,
    "window_v": list,
    "kvco_lock_hz_per_v": float,
    "curve": list,
}

# Keys the loop inputs may lack, with the value taken then and its source.
FALLBACKS = {
    "ct_step_codes":   (3.8, "about 3.8 band codes a bank_ct step, the oscillator datasheet, section 6"),
    "cc_pair_codes":   (1.0, "two bCC steps equal to one bCD step, the plan's target for frequency-neutral pairs"),
    "preset_settle_s": (4.3e-6, "the cp bench's vtune preset to 99 % at tt"),
}

# Keys the loop inputs may lack whose value taken then differs by corner.
CORNER_FALLBACKS = {
    "temp_slope_hz_per_k": ({"ss": -0.86e6, "tt": -1.11e6, "ff": -1.15e6},
                            "the carrier's slope from -40 to 125 C in the design review's decks (third round, "
                            "DR-23), band 39 at vtune 0.64 V"),
}

# ---------------------------------------------------------------- assumptions

# Nothing measures the second harmonic at cm over the pairs yet, so its profile
# is assumed: a parabola over the pair index with its peak at a different pair
# at each corner, seen at the amplifier output against the DAC threshold.
H2_PEAK_PAIR = {"tt": 4, "ss": 2, "ff": 5}
H2_PEAK_MV = 385.0
H2_CONTRAST_MV = 4.0
COMPARATOR_OFFSET_MV = 2.0
DAC_STEP_MV = 10.0
AMP_TAU_S = 10e-9
OSCILLATOR_START_S = 1e-6


class InputError(ValueError):
    pass


def _number(value, kind, key):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
            raise InputError(f"{key} is not an integer: {value!r}")
        return int(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{key} is not a finite number: {value!r}")
    return float(value)


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise InputError(f"cannot read {path}: {err}") from err
    if not isinstance(data, dict):
        raise InputError(f"{path} does not hold a JSON object")

    inputs = {}
    for key, kind in REQUIRED.items():
        if key not in data:
            raise InputError(f"{path} lacks {key}")
        value = data[key]
        if kind is str:
            if not isinstance(value, str) or not value:
                raise InputError(f"{key} is not a name: {value!r}")
            inputs[key] = value
        elif kind is list:
            inputs[key] = value
        else:
            inputs[key] = _number(value, kind, key)

    sources = {}
    for key, (value, source) in FALLBACKS.items():
        if key in data:
            inputs[key] = _number(data[key], float, key)
            sources[key] = data.get("runs", {}).get(key, "the loop inputs")
        else:
            inputs[key] = value
            sources[key] = f"not in the loop inputs; taken as {source}"
    for key, (values, source) in CORNER_FALLBACKS.items():
        if key in data:
            inputs[key] = _number(data[key], float, key)
            sources[key] = data.get("runs", {}).get(key, "the loop inputs")
        elif inputs["corner"] in values:
            inputs[key] = values[inputs["corner"]]
            sources[key] = f"not in the loop inputs; taken as {source}"
        else:
            raise InputError(f"{path} lacks {key} and no value is known for corner {inputs['corner']!r}")
    inputs["sources"] = sources

    check(inputs)
    return inputs


def check(inputs):
    if inputs["corner"] not in H2_PEAK_PAIR:
        raise InputError(f"unknown corner {inputs['corner']!r}")
    if not 8 <= inputs["band_code"] <= 63:
        raise InputError(f"band_code {inputs['band_code']} is outside 8 to 63")
    for key in ("band_step_hz", "icp_a", "kpd_a", "r1_ohm", "c1_f", "c2_f", "kvco_lock_hz_per_v", "fref_hz",
                "ct_step_codes", "cc_pair_codes", "preset_settle_s", "vdd_v"):
        if inputs[key] <= 0:
            raise InputError(f"{key} must be positive: {inputs[key]}")
    if inputs["ratio"] <= 0 or inputs["icp_code"] <= 0:
        raise InputError("ratio and icp_code must be positive")

    window = inputs["window_v"]
    if len(window) != 2:
        raise InputError(f"window_v must hold two voltages: {window!r}")
    low, high = (_number(v, float, "window_v") for v in window)
    if not 0 <= low < high <= inputs["vdd_v"]:
        raise InputError(f"window_v {window!r} is not inside 0 to vdd")
    inputs["window_v"] = [low, high]

    curve = inputs["curve"]
    if len(curve) < 2:
        raise InputError("curve needs at least two points")
    points = []
    for point in curve:
        if not isinstance(point, list) or len(point) != 2:
            raise InputError(f"curve point is not [vtune, frequency]: {point!r}")
        points.append((_number(point[0], float, "curve"), _number(point[1], float, "curve")))
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v1 <= v0:
            raise InputError(f"curve vtune does not rise at {v1} V")
        if f1 <= f0:
            raise InputError(f"curve frequency does not rise with vtune at {v1} V")
    carrier = inputs["fref_hz"] * inputs["ratio"]
    if not points[0][1] <= carrier <= points[-1][1]:
        raise InputError("curve does not reach the carrier of fref times ratio")
    inputs["curve"] = points


# ---------------------------------------------------------------- derived values

def crossover_hz(inputs):
    """Open-loop crossover of the charge-pump loop, Kpd R1 Kvco / (2 pi N)."""
    return inputs["kpd_a"] * inputs["r1_ohm"] * inputs["kvco_lock_hz_per_v"] / (2 * math.pi * inputs["ratio"])


# ---------------------------------------------------------------- output

def render(inputs, source):
    corner = inputs["corner"]
    sources = inputs["sources"]
    rule = "// " + "-" * 76
    lines = [
        rule,
        f"// plant_{corner}.svh  generated by model/plant.py, do not edit",
        rule,
        f"// source: {source}",
        f"// open-loop crossover from these values: {crossover_hz(inputs) / 1e6:.2f} MHz",
        "",
        f"task automatic load_{corner};",
    ]

    def put(name, value, note=None):
        text = f"    {name:<21} = {value};"
        if note:
            text += f"  // {note}"
        lines.append(text)

    put("corner_name", f'"{corner}"')
    put("vdd", f"{inputs['vdd_v']:.4f}")
    put("fref", f"{inputs['fref_hz']:.6e}")
    put("ratio", f"{inputs['ratio']:d}")
    put("band_code", f"{inputs['band_code']:d}")
    put("band_step", f"{inputs['band_step_hz']:.6e}")
    put("bcc_ref", f"{inputs['bcc_code']:d}")
    put("bct_ref", f"{inputs['bct_code']:d}")
    # The plant's pulse delivers the measured detector and pump gain, not the pump current.
    put("icp_per_code", f"{inputs['kpd_a'] / inputs['icp_code']:.6e}", "kpd_a over icp_code")
    put("r1", f"{inputs['r1_ohm']:.6e}")
    put("c1", f"{inputs['c1_f']:.6e}")
    put("c2", f"{inputs['c2_f']:.6e}")
    put("window_low", f"{inputs['window_v'][0]:.4f}")
    put("window_high", f"{inputs['window_v'][1]:.4f}")
    put("vtune_lock", f"{inputs['vtune_lock_v']:.4f}")
    put("temp_ref", f"{inputs['temp_c']:.1f}")
    put("temp_slope", f"{inputs['temp_slope_hz_per_k']:.4e}", sources["temp_slope_hz_per_k"])
    put("ct_step_codes", f"{inputs['ct_step_codes']:.4f}", sources["ct_step_codes"])
    put("cc_pair_codes", f"{inputs['cc_pair_codes']:.4f}", sources["cc_pair_codes"])
    put("preset_tau", f"{inputs['preset_settle_s'] / math.log(100):.6e}", sources["preset_settle_s"] + ", as 4.6 time constants")
    put("curve_points", f"{len(inputs['curve']):d}")
    for index, (vtune, frequency) in enumerate(inputs["curve"]):
        lines.append(f"    curve_v[{index:2d}] = {vtune:.4f};  curve_f[{index:2d}] = {frequency:.6e};")

    lines.append("")
    lines.append("    // assumed, not measured by any bench: second harmonic at cm over the pairs")
    put("h2_peak_pair", f"{H2_PEAK_PAIR[corner]:d}")
    put("h2_peak_mv", f"{H2_PEAK_MV:.1f}")
    put("h2_contrast_mv", f"{H2_CONTRAST_MV:.1f}")
    put("comparator_offset_mv", f"{COMPARATOR_OFFSET_MV:.1f}")
    put("dac_step_mv", f"{DAC_STEP_MV:.1f}")
    put("amp_tau", f"{AMP_TAU_S:.3e}")
    put("oscillator_start", f"{OSCILLATOR_START_S:.3e}")
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: plant.py LOOP_INPUTS.json OUT.svh", file=sys.stderr)
        return 2
    try:
        inputs = load(argv[1])
    except InputError as err:
        print(f"plant.py: {err}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(render(inputs, argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
