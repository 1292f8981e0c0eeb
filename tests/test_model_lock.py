# ----------------------------------------------------------------------------
# test_model_lock.py  cold start to lock from the logic's constants
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from model import ModelError
from model.lock import loop_settling, read_constants, sequence
from test_model import CASES, plan_loop

CONSTANTS = os.path.join(CASES, "model_ctrl.sv")
LOGIC = 12.8e-9


def timing(**changes):
    trace_time = np.linspace(0, 8e-6, 801)
    values = {
        "bias_startup_s": 0.5e-6,
        "boost_settle_s": 0.6e-6,
        "preset_trace_s": list(trace_time),
        "preset_trace_v": list(0.6 * (1 - np.exp(-trace_time / 0.5e-6))),
        "oscillator_startup_s": 20e-9,
        "oscillator_settle_s": 17e-9,
        "peak_settle_s": 11e-9,
    }
    values.update(changes)
    return values


def test_constants_and_pump_table():
    constants = read_constants(CONSTANTS)
    assert constants["SEARCH_COUNT"] == 512
    assert constants["DAC_START"] == 48
    # entry k is bits 4k+3:4k of 32'hFEDC_BA98
    assert constants["PUMP_TABLE"] == [8, 9, 10, 11, 12, 13, 14, 15]


def test_missing_rtl_fails_clearly(tmp_path):
    with pytest.raises(ModelError, match="is missing"):
        read_constants(str(tmp_path / "hullclock_ctrl.sv"))


def test_synchroniser_longer_than_the_dwell_fails(tmp_path):
    text = open(CONSTANTS).read().replace("CMP_SYNC      = 2", "CMP_SYNC      = 8")
    path = tmp_path / "hullclock_ctrl.sv"
    path.write_text(text)
    with pytest.raises(ModelError, match="CMP_SYNC"):
        read_constants(str(path))


def test_missing_constant_fails():
    with pytest.raises(ModelError, match="SEARCH_COUNT"):
        read_constants(os.path.join(CASES, "model_ctrl_short.sv"))


def test_constant_declared_twice_fails():
    with pytest.raises(ModelError, match="twice"):
        read_constants(os.path.join(CASES, "model_ctrl_twice.sv"))


def test_sequence_by_hand():
    loop = plan_loop()
    constants = read_constants(CONSTANTS)
    phases, waits = sequence(loop, constants, timing(), on_time=0.36e-9)
    settle = loop_settling(loop, 1e-9 - 0.36e-9)
    assert phases["bias"] == pytest.approx(256 * LOGIC)
    assert phases["band_search"] == pytest.approx(6 * 544 * LOGIC)
    assert phases["trim_window"] == pytest.approx(1024 * LOGIC)
    # 64 sweeps of 8 pairs, then the confirming dwell and two synchroniser delays
    assert phases["calibration"] == pytest.approx((64 * 8 * 8 + 8 + 2 * 2) * LOGIC)
    assert phases["settling"] == pytest.approx(max(160 * LOGIC, settle))
    assert phases["lock_detect"] == pytest.approx(640 * LOGIC)
    total = sum(phases.values())
    expected = (256 + 6 * 544 + 2 * 1024 + 4096 + 12 + 640) * LOGIC + max(160 * LOGIC, settle)
    assert total == pytest.approx(expected)
    assert 125e-6 < total < 140e-6


def test_reset_start_code_is_shorter():
    loop = plan_loop()
    constants = read_constants(CONSTANTS)
    worst, _ = sequence(loop, constants, timing(), 0.36e-9)
    reset, _ = sequence(loop, constants, timing(), 0.36e-9, dac_start=48)
    assert sum(worst.values()) - sum(reset.values()) == pytest.approx(15 * 64 * LOGIC)


def test_longer_analog_time_is_used():
    loop = plan_loop()
    constants = read_constants(CONSTANTS)
    phases, waits = sequence(loop, constants, timing(bias_startup_s=5e-6), 0.36e-9)
    assert phases["bias"] == pytest.approx(5e-6 + 20e-9)
    assert waits["bias"][1] > waits["bias"][0]
    phases, _ = sequence(loop, constants, timing(peak_settle_s=150e-9), 0.36e-9)
    assert phases["calibration"] == pytest.approx((64 * 8 + 1) * (150e-9 + 17e-9) + 4 * LOGIC)


def test_slow_preset_sets_the_bias_phase():
    # a 2 us time constant needs ln(0.6 / tolerance) of them, longer than the wait
    loop = plan_loop()
    constants = read_constants(CONSTANTS)
    trace_time = np.linspace(0, 30e-6, 3001)
    slow = timing(preset_trace_s=list(trace_time),
                  preset_trace_v=list(0.6 * (1 - np.exp(-trace_time / 2e-6))))
    phases, _ = sequence(loop, constants, slow, 0.36e-9)
    tolerance = 0.25 * 32 * 156.25e6 / 512 / loop.kvco_greatest
    assert phases["bias"] == pytest.approx(2e-6 * np.log(0.6 / tolerance), rel=0.01)


def test_unsettled_preset_fails():
    loop = plan_loop()
    constants = read_constants(CONSTANTS)
    trace_time = np.linspace(0, 3e-6, 301)
    rising = timing(preset_trace_s=list(trace_time), preset_trace_v=list(0.2 * trace_time / 3e-6))
    with pytest.raises(ModelError, match="still moves"):
        sequence(loop, constants, rising, 0.36e-9)
