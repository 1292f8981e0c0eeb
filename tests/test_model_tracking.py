# ----------------------------------------------------------------------------
# test_model_tracking.py  temperature slope, carry and band tracking
# ----------------------------------------------------------------------------
import json
import os

import numpy as np
import pytest

from model import ModelError
from model.__main__ import main
from model.inputs import load
from model.tracking import (RTL, Plant, hold_off, least_squares_slope, peak_error, plant_from, ramp,
                            settled_carrier, step_response)
from test_model import CASES

TT = os.path.join(CASES, "loop_inputs_tt.json")


def tt_loop():
    loop, _ = load([TT])
    return loop


def flat(offset):
    return np.array([0.0, 1.0])


def plant(loop, slope=-1.1e6, band_step=None, carry=20e6):
    result = plant_from(loop, loop.curve, slope, carry)
    if band_step is not None:
        result = Plant(result.curve_v, result.curve_hz, result.band, result.temp_c, slope, band_step, carry)
    return result


# ---------------------------------------------------------------- plant

def test_offset_counts_the_carry_once():
    loop = tt_loop()
    model = plant(loop, band_step=15e6, carry=40e6)
    assert model.band == 36
    # codes 30 to 35 lie below the band: five steps and the carry from 31 to 32
    assert model.offset(30) == pytest.approx(5 * 15e6 + 40e6)
    assert model.offset(36) == 0
    assert model.offset(38) == pytest.approx(-30e6)


def test_vtune_follows_temperature_with_the_right_sign():
    loop = tt_loop()
    model = plant(loop)
    cold = model.vtune(36, -40, loop.carrier)
    hot = model.vtune(36, 125, loop.carrier)
    # the carrier falls when warm, so vtune must rise to hold it
    assert hot > cold
    slope = np.polyfit(model.curve_v, model.curve_hz, 1)[0]
    assert hot - cold == pytest.approx(165 * 1.1e6 / slope, rel=0.15)


def test_swapped_carry_fails():
    loop = tt_loop()
    with pytest.raises(ModelError):
        plant_from(loop, loop.curve, -1.1e6, -20e6)


# ---------------------------------------------------------------- ramps

def test_least_headroom_is_the_late_threshold():
    loop = tt_loop()
    low, high = loop.window
    for error in (10e-3, 20e-3):
        result = ramp(plant(loop), loop, loop.window, -40, flat, error=error)
        expected = high - (0.68 * loop.vdd + error)
        assert result["least_v"] == pytest.approx(expected, abs=0.5e-3)
        assert result["hunts"] == 0


def test_steps_follow_the_carrier_moved():
    loop = tt_loop()
    # Each leg moves the carrier by 165 K times the slope, less what the inner
    # window of about 47 MHz (0.36 vdd at about 108 MHz/V) takes up, in band steps.
    for slope in (0.6e6, 1.2e6):
        steps = ramp(plant(loop, slope=-slope), loop, loop.window, -40, flat)["steps"]
        moved = 165 * slope
        assert 2 * (moved - 47e6) / loop.band_step <= steps <= 2 * moved / loop.band_step + 2


def test_both_ends_lock_on_the_band_nearest_the_middle():
    loop = tt_loop()
    model = plant(loop)
    cold = ramp(model, loop, loop.window, -40, flat)
    hot = ramp(model, loop, loop.window, 125, flat)
    # cold runs fast, so it locks with more capacitance
    assert cold["band"] > hot["band"]
    middle = 0.5 * sum(loop.window)
    for result, temp in ((cold, -40), (hot, 125)):
        chosen = abs(model.vtune(result["band"], temp, loop.carrier) - middle)
        for code in (result["band"] - 1, result["band"] + 1):
            assert chosen <= abs(model.vtune(code, temp, loop.carrier) - middle)


def test_a_step_past_the_inner_window_hunts():
    loop = tt_loop()
    result = ramp(plant(loop, band_step=60e6, carry=60e6), loop, loop.window, -40, flat)
    assert result["hunts"] > 0


def test_an_overshoot_costs_headroom():
    loop = tt_loop()
    plain = ramp(plant(loop), loop, loop.window, -40, flat)["least_v"]
    # a move that first goes the wrong way by half of itself
    swinging = ramp(plant(loop), loop, loop.window, -40, lambda offset: np.array([0.0, -0.5, 1.0]))["least_v"]
    assert swinging < plain - 0.05


# ---------------------------------------------------------------- step of the carrier

# the logic's hold-off, 192 cycles of the logic clock
HOLD_CYCLES = 384


def test_hold_off_is_read_from_the_logic(tmp_path):
    assert hold_off(RTL) > 0
    text = "localparam int unsigned TRACK_HOLDOFF = 192;\n"
    (tmp_path / "one.sv").write_text(text)
    assert hold_off(str(tmp_path / "one.sv")) == HOLD_CYCLES
    (tmp_path / "two.sv").write_text(text + text)
    with pytest.raises(ModelError):
        hold_off(str(tmp_path / "two.sv"))
    with pytest.raises(ModelError):
        hold_off(str(tmp_path / "none.sv"))


def test_phase_error_of_a_step_scales_and_has_its_sign():
    loop = tt_loop()
    errors, moves = step_response(loop, 14e6, HOLD_CYCLES)
    # a faster oscillator makes the feedback lead
    assert errors.min() < 0 and abs(errors.min()) > abs(errors.max())
    assert moves[-1] == pytest.approx(1, abs=0.02)
    one = peak_error(loop, 10e6, HOLD_CYCLES)
    two = peak_error(loop, 20e6, HOLD_CYCLES)
    assert two / one == pytest.approx(2, rel=0.2)
    assert 50e-12 < one < 300e-12


# ---------------------------------------------------------------- temperature reads

def write_wave(path, frequency, stop=24e-9, chirp=0.0):
    time = np.arange(0, stop, 2e-12)
    phase = 2 * np.pi * (frequency * time + 0.5 * chirp * time ** 2)
    with open(path, "w") as handle:
        handle.write(" time v(tp_g) v(tn_g)\n")
        for t, value in zip(time, np.sin(phase)):
            handle.write(f" {t:.12e} {1.2 + 0.4 * value:.12e} {1.2 - 0.4 * value:.12e}\n")
    return str(path)


def test_slope_known_answer():
    assert least_squares_slope([-40, 27, 125], [5.074e9, 5.0e9, 4.8925e9]) == pytest.approx(
        np.polyfit([-40, 27, 125], [5.074e9, 5.0e9, 4.8925e9], 1)[0])
    assert least_squares_slope([125, -40], [4.9e9, 5.1e9]) == pytest.approx(-0.2e9 / 165)
    with pytest.raises(ModelError):
        least_squares_slope([27, 27], [5e9, 5e9])


def test_reduce_temperature(tmp_path, capsys):
    startup = tmp_path / "startup.json"
    startup.write_text(json.dumps({"kind": "startup", "frequency_hz": 5.0e9}))
    cold = write_wave(tmp_path / "cold.txt", 5.0737e9)
    hot = write_wave(tmp_path / "hot.txt", 4.8922e9)
    out = tmp_path / "temperature.json"
    assert main(["reduce-temperature", TT, "--startup", str(startup), "--read", "-40", cold,
                 "--read", "125", hot, "--out", str(out)]) == 0
    result = json.loads(out.read_text())
    assert result["temps_c"] == [-40, 27, 125]
    assert result["carriers_hz"][0] == pytest.approx(5.0737e9, rel=1e-6)
    assert result["temp_slope_hz_per_k"] == pytest.approx(
        np.polyfit([-40, 27, 125], [5.0737e9, 5.0e9, 4.8922e9], 1)[0], rel=1e-3)


def test_unsettled_or_missing_reads_fail(tmp_path, capsys):
    drifting = write_wave(tmp_path / "drift.txt", 5.0e9, chirp=1e6 / 1e-9)
    with pytest.raises(ModelError):
        settled_carrier(drifting, "v(tp_g)", "v(tn_g)")
    with pytest.raises(ModelError):
        settled_carrier(str(tmp_path / "none.txt"), "v(tp_g)", "v(tn_g)")
    low = write_wave(tmp_path / "low.txt", 5.02e9)
    high = write_wave(tmp_path / "high.txt", 5.00e9)
    out = str(tmp_path / "carry.json")
    # code 31 must run faster than code 32
    assert main(["reduce-carry", TT, "--low", high, "--high", low, "--out", out]) == 1
    assert main(["reduce-carry", TT, "--low", low, "--high", high, "--out", out]) == 0
    assert json.loads(open(out).read())["carry_step_hz"] == pytest.approx(20e6, rel=1e-3)


def test_tracking_needs_its_inputs(tmp_path, capsys):
    temperature = tmp_path / "temperature.json"
    temperature.write_text(json.dumps({"kind": "temperature", "temps_c": [-40, 27, 125],
                                       "carriers_hz": [5.07e9, 5.0e9, 4.89e9], "run": "test"}))
    carry = tmp_path / "carry.json"
    carry.write_text(json.dumps({"kind": "carry", "carrier_31_hz": 5.02e9, "carrier_32_hz": 5.0e9,
                                 "carry_step_hz": 20e6, "run": "test"}))
    # the slope is missing, then the carry
    assert main(["tracking", TT, str(temperature), str(carry)]) == 1
    assert main(["tracking", TT, str(temperature)]) == 1


@pytest.mark.parametrize("change", [{"window_v": [0.9, 0.3]}, {"window_v": [0.3]},
                                    {"curve": [[0.3, 4.9e9]]}, {"curve": [[0.3, "fast"], [0.6, 5e9]]}])
def test_garbled_window_or_curve_fails(tmp_path, change):
    data = json.loads(open(TT).read())
    data.update(change)
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        load([str(path)])


def test_falling_curve_fails():
    loop = tt_loop()
    with pytest.raises(ModelError):
        plant_from(loop, [(v, -f) for v, f in loop.curve], -1.1e6, 20e6)
