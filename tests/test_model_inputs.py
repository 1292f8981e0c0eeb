# ----------------------------------------------------------------------------
# test_model_inputs.py  loop inputs and deck results that must fail
# ----------------------------------------------------------------------------
import json
import os

import pytest

from model import ModelError, load
from test_model import CASES, PLAN


def written(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return str(path)


def plan():
    with open(PLAN) as handle:
        return json.load(handle)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        load([str(tmp_path / "absent.json")])


def test_garbled_json_fails():
    with pytest.raises(ModelError, match="not JSON"):
        load([os.path.join(CASES, "model_garbled.json")])


def test_missing_key_fails(tmp_path):
    data = plan()
    del data["icp_a"]
    with pytest.raises(ModelError, match="icp_a"):
        load([written(tmp_path, "inputs.json", data)])


@pytest.mark.parametrize("value", ["440u", None, -1.0, float("nan"), True])
def test_bad_number_fails(tmp_path, value):
    data = plan()
    data["icp_a"] = value
    with pytest.raises(ModelError, match="icp_a"):
        load([written(tmp_path, "inputs.json", data)])


def test_least_and_greatest_in_either_order(tmp_path):
    data = plan()
    forward, _ = load([written(tmp_path, "forward.json", data)])
    data["kvco_least_hz_per_v"], data["kvco_greatest_hz_per_v"] = (
        data["kvco_greatest_hz_per_v"], data["kvco_least_hz_per_v"])
    backward, _ = load([written(tmp_path, "backward.json", data)])
    assert (forward.kvco_least, forward.kvco_greatest) == (70e6, 133e6)
    assert backward == forward


def test_unknown_deck_kind_fails(tmp_path):
    with pytest.raises(ModelError, match="unknown kind"):
        load([PLAN, written(tmp_path, "deck.json", {"kind": "spectre"})])


def test_deck_missing_key_fails(tmp_path):
    deck = {"kind": "pump_noise", "frequency_hz": [1e3, 1e8], "pump_a2_per_hz": [1e-20, 1e-20]}
    with pytest.raises(ModelError, match="filter_v2_per_hz"):
        load([PLAN, written(tmp_path, "deck.json", deck)])


def test_needed_deck_absent_fails():
    with pytest.raises(ModelError, match="no timing results"):
        load([PLAN], need=("timing",))


def test_two_loop_inputs_fail():
    with pytest.raises(ModelError, match="second loop inputs"):
        load([PLAN, PLAN])


def test_missing_detector_gain_fails(tmp_path):
    data = plan()
    del data["kpd_a"]
    with pytest.raises(ModelError, match="kpd_a"):
        load([written(tmp_path, "inputs.json", data)])


def test_detector_gain_read_apart_from_pump_current(tmp_path):
    data = plan()
    data["kpd_a"] = 1.17 * data["icp_a"]
    loop, _ = load([written(tmp_path, "inputs.json", data)])
    assert (loop.icp, loop.kpd) == (pytest.approx(440e-6), pytest.approx(514.8e-6))
