# ----------------------------------------------------------------------------
# test_model_supply.py  supply pushing, its transfer and the tone's spur
# ----------------------------------------------------------------------------
import json
import os

import numpy as np
import pytest

from model import ModelError
from model.__main__ import main
from model.inputs import load
from model.supply import (channels_settled, settled_value, sideband_dbc, step_response, transfer,
                          worst_error)
from test_model import CASES

TT = os.path.join(CASES, "loop_inputs_tt.json")
STEP_AT = 3e-9


def first_order(times, gain, tau):
    return gain * (1 - np.exp(-np.maximum(times, 0) / tau))


def copies(gain, tau, step_v=20e-3, stop=63e-9, before=0.0, carrier=5e9):
    """Differential tank voltages of a stepped and a held copy, the stepped one's carrier first-order."""
    time = np.arange(0, stop, 2e-12)
    after = time - STEP_AT
    # integral of first_order over time, in cycles
    excess = gain * step_v * np.where(after > 0, after - tau * (1 - np.exp(-np.maximum(after, 0) / tau)), 0)
    stepped = np.sin(2 * np.pi * ((carrier + before) * time + excess))
    held = np.sin(2 * np.pi * carrier * time)
    return time, stepped, held


# ---------------------------------------------------------------- transfer

@pytest.mark.parametrize("tau", [2e-9, 8e-9])
def test_transfer_of_a_first_order_response(tau):
    centres = np.arange(0.5e-9, 200e-9, 1e-9)
    gain = -74e6
    values = first_order(centres, gain, tau)
    offsets = np.array([1e6, 10e6, 30e6])
    expected = gain / (1 + 2j * np.pi * offsets * tau)
    result = transfer(centres, values, offsets)
    assert np.abs(result) == pytest.approx(np.abs(expected), rel=0.01)
    assert np.angle(result) == pytest.approx(np.angle(expected), abs=0.05)


def test_transfer_holds_the_last_value():
    centres = np.arange(0.5e-9, 60e-9, 1e-9)
    values = np.full_like(centres, 5e6)
    assert np.abs(transfer(centres, values, [1e6, 30e6])) == pytest.approx([5e6, 5e6], rel=0.01)


# ---------------------------------------------------------------- step response from the copies

def test_step_response_known_answer():
    time, stepped, held = copies(-74e6, 4e-9)
    centres, values = step_response(time, stepped, held, STEP_AT, 20e-3)
    assert np.interp(4e-9, centres, values) == pytest.approx(-74e6 * (1 - np.exp(-1)), rel=0.03)
    assert settled_value(centres, values) == pytest.approx(-74e6, rel=0.01)
    # swapped copies give the opposite sign
    _, swapped = step_response(time, held, stepped, STEP_AT, 20e-3)
    assert settled_value(centres, swapped) == pytest.approx(74e6, rel=0.01)


def test_copies_that_differ_before_the_step_fail():
    time, stepped, held = copies(-74e6, 4e-9, before=100e3)
    with pytest.raises(ModelError):
        step_response(time, stepped, held, STEP_AT, 20e-3)


def test_unsettled_response_fails():
    time, stepped, held = copies(-74e6, 40e-9)
    centres, values = step_response(time, stepped, held, STEP_AT, 20e-3)
    with pytest.raises(ModelError):
        settled_value(centres, values)


def test_creeping_channel_fails():
    time = np.arange(0, 63e-9, 2e-12)
    clock = np.sin(2 * np.pi * 5e9 * time)
    # a channel rides on the second harmonic, which whole cycles take out
    ripple = 0.05 * np.sin(4 * np.pi * 5e9 * time)
    settled = [("s1", 0.5 + ripple + 0.012 * (time > STEP_AT))]
    base = [("s1", 0.5 + ripple)]
    channels_settled(time, settled, base, clock)
    creeping = [("s1", 0.5 + 0.012 * (time > STEP_AT) * (1 - np.exp(-(time - STEP_AT) / 2e-6)))]
    with pytest.raises(ModelError):
        channels_settled(time, creeping, base, clock)
    with pytest.raises(ModelError):
        channels_settled(time, settled, [], clock)


# ---------------------------------------------------------------- spur

def test_sideband_known_answer():
    # 74 MHz/V, 10 mV, no loop, 10 MHz: a peak deviation of 0.74 MHz, index 0.074
    assert sideband_dbc(74e6, 1.0, 10e6) == pytest.approx(20 * np.log10(0.037), abs=1e-9)
    # twice the pushing is 6 dB more, twice the offset 6 dB less
    assert sideband_dbc(148e6, 1.0, 10e6) - sideband_dbc(74e6, 1.0, 10e6) == pytest.approx(6.02, abs=0.01)
    assert sideband_dbc(74e6, 1.0, 20e6) - sideband_dbc(74e6, 1.0, 10e6) == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(ModelError):
        sideband_dbc(0.0, 1.0, 1e6)


def test_supply_figures(tmp_path, capsys):
    centres = np.arange(0.5e-9, 60e-9, 1e-9)
    supply = {"kind": "supply", "step_v": 0.02, "response_time_s": list(centres),
              "response_hz_per_v": list(first_order(centres, -74e6, 3e-9)),
              "pushing_hz_per_v": -74e6, "run": "test"}
    path = tmp_path / "supply.json"
    path.write_text(json.dumps(supply))
    assert main(["supply", TT, str(path)]) == 0
    lines = dict(line.split("  (")[0].split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["pushing_mhz_per_v"]) == pytest.approx(-74.0)
    loop, _ = load([TT])
    for offset, name in ((1e6, "1mhz"), (10e6, "10mhz"), (30e6, "30mhz")):
        free = 20 * np.log10(74e6 / abs(1 + 2j * np.pi * offset * 3e-9) * 0.01 / (2 * offset))
        assert float(lines[f"supply_spur_{name}_dbc"]) == pytest.approx(
            free + 20 * np.log10(worst_error(loop, offset)), abs=0.1)
    # inside the loop's bandwidth the loop takes off more than 6 dB
    assert float(lines["supply_spur_1mhz_dbc"]) < 20 * np.log10(74e6 * 0.01 / 2e6) - 6


def test_supply_inputs_that_fail(tmp_path, capsys):
    assert main(["supply", TT]) == 1
    path = tmp_path / "supply.json"
    path.write_text(json.dumps({"kind": "supply", "step_v": 0.02, "response_time_s": [1e-9, 2e-9],
                                "response_hz_per_v": [1e6], "pushing_hz_per_v": 1e6, "run": "test"}))
    assert main(["supply", TT, str(path)]) == 1
    path.write_text("{not json")
    assert main(["supply", TT, str(path)]) == 1


def test_reduce_supply_without_its_run_fails(tmp_path, capsys):
    out = str(tmp_path / "supply.json")
    assert main(["reduce-supply", str(tmp_path / "none.txt"), "--step-time", "3.05e-9", "--step-v", "0.02",
                 "--channels-u", "s1", "--channels-d", "s1", "--out", out]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(tp_u) v(tn_u)\n 0 1.2 x\n")
    assert main(["reduce-supply", str(garbled), "--step-time", "3.05e-9", "--step-v", "0.02",
                 "--channels-u", "s1", "--channels-d", "s1", "--out", out]) == 1
    assert not os.path.exists(out)
