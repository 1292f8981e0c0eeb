# ----------------------------------------------------------------------------
# test_model_cli.py  command line of the model and its deck reductions
# ----------------------------------------------------------------------------
import csv
import json
import math
import os

import numpy as np
import pytest

from model import ModelError
from model.__main__ import agreement, main, read_measured
from model.inputs import load
from model.reduce import isf, shift_windows, spectrum
from model.step import overshoot, settling_run
from test_model import CASES, PLAN

RTL = os.path.join(CASES, "model_ctrl.sv")


def decks(tmp_path):
    grid = list(np.geomspace(1e3, 1e8, 11))
    phases = list(np.linspace(0, 2 * np.pi, 24, endpoint=False))
    points = list(np.linspace(0, 2 * np.pi, 8, endpoint=False))
    trace = np.linspace(0, 8e-6, 401)
    contents = {
        "pump.json": {"kind": "pump_noise", "frequency_hz": grid, "pump_a2_per_hz": [2.5e-21] * 11,
                      "pump_white_a2_per_hz": [2e-21] * 11,
                      "pump_flicker_a2_per_hz": [5e-19 * 1e3 / f for f in grid],
                      "filter_v2_per_hz": [2e-16] * 11, "feed_v2_per_hz": [3e-16] * 11,
                      "on_time_s": 0.36e-9, "run": "written for the tests"},
        "oscillator.json": {"kind": "oscillator_noise", "frequency_hz": grid[:7], "carrier_hz": 5e9,
                            "isf_phase": phases, "isf_rad_per_c": [2e12 * math.cos(x) for x in phases],
                            "point_phase": points, "white_a2_per_hz": [2e-22] * 8,
                            "flicker_a2_per_hz": [[1e-17 * 1e3 / f for f in grid[:7]]] * 8,
                            "run": "written for the tests"},
        "upconversion.json": {"kind": "upconversion", "frequency_hz": grid,
                              "tail_a2_per_hz": [1e-18 * 1e3 / f + 1e-20 for f in grid],
                              "tail_flicker_a2_per_hz": [1e-18 * 1e3 / f for f in grid],
                              "tail_flicker_corner_hz": 1e5, "tail_current_a": 4.5e-3,
                              "pushing_hz_per_a": -1e9, "varactor_hz_per_a": 1e8,
                              "run": "written for the tests"},
        "timing.json": {"kind": "timing", "bias_startup_s": 0.5e-6, "boost_settle_s": 0.6e-6,
                        "preset_trace_s": list(trace),
                        "preset_trace_v": list(0.6 * (1 - np.exp(-trace / 0.5e-6))),
                        "oscillator_startup_s": 20e-9, "oscillator_settle_s": 17e-9,
                        "peak_settle_s": 11e-9, "run": "written for the tests"},
    }
    paths = []
    for name, data in contents.items():
        path = tmp_path / name
        path.write_text(json.dumps(data))
        paths.append(str(path))
    return paths


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, rest = line.partition(" = ")
        values.setdefault(name, []).append(float(rest.split()[0]))
    return values


def test_figures(tmp_path, capsys):
    assert main(["figures", PLAN, *decks(tmp_path), "--rtl", RTL]) == 0
    values = figures(capsys.readouterr().out)
    assert len(values["bandwidth_mhz"]) == 2
    assert values["bandwidth_mhz"][0] < 3.65 < values["bandwidth_mhz"][1]
    assert values["peaking_db"][0] == pytest.approx(1.03, abs=0.03)
    assert 0 < values["jitter_ps"][0] < 1.5
    assert 125 < values["lock_time_us"][0] < 140


def test_missing_rtl_prints_the_rest_then_fails(tmp_path, capsys):
    assert main(["figures", PLAN, *decks(tmp_path), "--rtl", str(tmp_path / "absent.sv")]) == 1
    captured = capsys.readouterr()
    assert "bandwidth_mhz" in captured.out
    assert "lock_time_us" not in captured.out
    assert "is missing" in captured.err


def test_garbled_deck_fails(tmp_path, capsys):
    paths = decks(tmp_path)
    with open(paths[0], "w") as handle:
        handle.write('{"kind": "pump_noise", "frequency_hz": [')
    assert main(["figures", PLAN, *paths, "--rtl", RTL]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_step_file(tmp_path):
    out = tmp_path / "step.csv"
    assert main(["step", PLAN, "--step-ps", "100", "--cycles", "11", "--out", str(out)]) == 0
    rows = list(csv.reader(open(out)))
    assert rows[0] == ["cycle", "error_ps"]
    assert len(rows) == 12
    assert float(rows[1][1]) == pytest.approx(-100.0)
    assert -40 < float(rows[11][1]) < -30


def test_agreement_known_offsets(tmp_path, capsys):
    out = tmp_path / "step.csv"
    main(["step", PLAN, "--step-ps", "100", "--cycles", "11", "--out", str(out)])
    assert main(["agreement", PLAN, "--measured", str(out), "--step-ps", "100"]) == 0
    assert figures(capsys.readouterr().out)["step_error_pct"][0] == pytest.approx(0.0, abs=0.01)
    rows = list(csv.reader(open(out)))
    shifted = tmp_path / "shifted.csv"
    with open(shifted, "w") as handle:
        handle.write("cycle,error_ps\n")
        for cycle, error in rows[1:]:
            offset = -10.0 if cycle == "4" else 0.0
            handle.write(f"{cycle},{float(error) + offset}\n")
    assert main(["agreement", PLAN, "--measured", str(shifted), "--step-ps", "100"]) == 0
    assert figures(capsys.readouterr().out)["step_error_pct"][0] == pytest.approx(10.0, abs=0.01)


def test_agreement_inputs_that_fail(tmp_path):
    with pytest.raises(ModelError, match="not a cycle"):
        read_measured(os.path.join(CASES, "model_measured_garbled.csv"))
    with pytest.raises(ModelError, match="no such file"):
        read_measured(str(tmp_path / "absent.csv"))
    gap = tmp_path / "gap.csv"
    gap.write_text("cycle,error_ps\n0,-100\n2,-90\n")
    with pytest.raises(ModelError, match="expected 1"):
        read_measured(str(gap))
    with pytest.raises(ModelError, match="zero"):
        agreement(np.zeros(3), np.zeros(3), 0.0)


def test_plot(tmp_path):
    out = tmp_path / "noise.png"
    assert main(["plot", PLAN, *decks(tmp_path)[:3], "--out", str(out)]) == 0
    assert 5e3 < os.path.getsize(out) < 200e3


def test_impulse_sensitivity_known_answer():
    # two sines; the second jumps in phase by +-(1 mrad) cos(x) at each kick
    carrier, charge = 5e9, 3e-15
    time = np.arange(0, 12e-9, 1e-12)
    kicks = 3e-9 + np.arange(16) * (2 + 1 / 16) / carrier
    jumps = np.array([(1 if k % 2 == 0 else -1) * 1e-3 * math.cos(2 * np.pi * (kick * carrier % 1))
                      for k, kick in enumerate(kicks)])
    phase = np.zeros_like(time)
    for kick, jump in zip(kicks, jumps):
        phase += np.where(time > kick, jump, 0.0)
    base = np.sin(2 * np.pi * carrier * time)
    kicked = np.sin(2 * np.pi * carrier * time + phase)
    result = isf(time, base, kicked, kicks, charge, 8, carrier)
    expected = [1e-3 * math.cos(x) / charge for x in result["isf_phase"]]
    assert np.allclose(result["isf_rad_per_c"], expected, atol=2e-3 * 1e-3 / charge)


def test_impulse_sensitivity_kick_at_a_crossing():
    # each jump ramps over a 10 ps kick; kick 0, then kick 8, lands 2 ps after a rising crossing
    carrier, charge, width = 5e9, 3e-15, 10e-12
    time = np.arange(0, 12e-9, 0.5e-12)
    for offset in (0.01, 0.51):
        kicks = 3e-9 + (offset + np.arange(16) * (2 + 1 / 16)) / carrier
        phase = np.zeros_like(time)
        for k, kick in enumerate(kicks):
            jump = (1 if k % 2 == 0 else -1) * 1e-3 * math.cos(2 * np.pi * (kick * carrier % 1))
            phase += jump * np.clip((time - kick + 0.5 * width) / width, 0.0, 1.0)
        base = np.sin(2 * np.pi * carrier * time)
        kicked = np.sin(2 * np.pi * carrier * time + phase)
        result = isf(time, base, kicked, kicks, charge, 8, carrier)
        expected = [1e-3 * math.cos(x) / charge for x in result["isf_phase"]]
        assert np.allclose(result["isf_rad_per_c"], expected, atol=2e-3 * 1e-3 / charge)


def test_shift_windows_equal():
    # the last kick sits 0.1 cycle after a crossing, and crossings go on 3 cycles past it
    carrier = 5e9
    kicks = 3e-9 + (0.1625 + np.arange(16) * (2 + 1 / 16)) / carrier
    edges = np.arange(0, kicks[-1] + 3.2 / carrier, 1 / carrier)
    spans = [later - earlier for earlier, later in shift_windows(edges, kicks, carrier)]
    assert set(spans) <= {2, 3}
    assert spans[-1] == 2
    with pytest.raises(ModelError, match="no zero crossing"):
        shift_windows(edges[edges < kicks[-1] - 0.5 / carrier], kicks, carrier)


def test_spectrum_that_fails(tmp_path):
    garbled = tmp_path / "noise.txt"
    garbled.write_text("1e3 1e-9\n1e4 oops\n")
    with pytest.raises(ModelError, match="not a number"):
        spectrum(str(garbled))
    with pytest.raises(ModelError, match="no such"):
        spectrum(str(tmp_path / "absent.txt"))


def settle_count(capsys, *options):
    assert main(["settle", PLAN, *options]) == 0
    return int(figures(capsys.readouterr().out)["settle_cycles"][0])


def test_settle_cycles_grow_with_the_offset(capsys):
    assert settle_count(capsys, "--offset-hz=0", "--phase-ps", "0", "--window-ps", "3") == 0
    small = settle_count(capsys, "--offset-hz=2e6", "--phase-ps", "200", "--window-ps", "3")
    large = settle_count(capsys, "--offset-hz=-20e6", "--phase-ps", "200", "--window-ps", "3")
    assert 0 < small < large < 2000
    assert settle_count(capsys, "--offset-hz=2e6", "--phase-ps", "200", "--window-ps", "30") < small


def test_settle_rejects_a_bad_window(capsys):
    assert main(["settle", PLAN, "--offset-hz=1e6", "--phase-ps", "0", "--window-ps", "0"]) == 1
    assert main(["settle", PLAN, "--offset-hz=1e6", "--phase-ps", "0", "--window-ps", "3",
                 "--cycles", "4"]) == 1


# ---------------------------------------------------------------- settling overshoot

SLOW_CORNER = os.path.join(CASES, "loop_inputs_ss.json")


def test_overshoot_known_answer():
    errors = [100, 50, 0, -10, -20, -10, 0, 0, 0]
    size, cycle = overshoot(errors, 0.0)
    assert size == pytest.approx(20.0)
    assert cycle == pytest.approx(4.0)
    # the same from below, with a final value and the peak's neighbours unequal
    errors = [-190, -90, 10, 23, 26, 24, 10, 10, 10]
    size, cycle = overshoot(errors, 10.0)
    assert size == pytest.approx(8.0)
    assert cycle == pytest.approx(4.1)


def test_overshoot_that_fails():
    with pytest.raises(ModelError, match="never passes"):
        overshoot([100, 50, 20, 10, 5, 2, 1], 0.0)
    with pytest.raises(ModelError, match="starts at its final"):
        overshoot([0, 5, -5, 0, 0], 0.0)
    with pytest.raises(ModelError, match="need at least 5"):
        overshoot([100, -10, 0], 0.0)


def settling_case(tmp_path, name, static_ps, offset_hz, start_ps, **scale):
    """The settling run's edges from a loop whose inputs are scaled, written as a transistor run."""
    data = json.load(open(SLOW_CORNER))
    for key, factor in scale.items():
        data[key] *= factor
        # the detector's gain is its charge against offset as well
        if key == "kpd_a":
            data["kpd_curve"] = [[offset, charge * factor] for offset, charge in data["kpd_curve"]]
    changed = tmp_path / f"{name}.json"
    changed.write_text(json.dumps(data))
    loop, _ = load([str(changed)])
    errors = settling_run(loop, start_ps * 1e-12, offset_hz, 300) * 1e12 + static_ps
    path = tmp_path / f"{name}.csv"
    with open(path, "w") as handle:
        handle.write("cycle,error_ps\n")
        for cycle, error in enumerate(errors):
            handle.write(f"{cycle},{error:.4f}\n")
    return str(path)


def overshoot_error(capsys, measured, offset_hz):
    assert main(["overshoot", SLOW_CORNER, "--measured", measured, f"--offset-hz={offset_hz}"]) == 0
    return figures(capsys.readouterr().out)


# The slow corner's preset runs 2.6 MHz low, and the settling run then starts
# with the feedback 200 ps ahead, so that both carry the error past its end.
@pytest.mark.parametrize("name, scale, caught", [
    ("landed",   {},                  False),
    ("c1_low",   {"c1_f": 0.4},       True),
    ("gain_low", {"kpd_a": 0.7},      True),
    ("gain_high", {"kpd_a": 1.4},     True),
])
def test_overshoot_catches_a_wrong_loop(tmp_path, capsys, name, scale, caught):
    measured = settling_case(tmp_path, name, 12.0, -2.6e6, -212.0, **scale)
    values = overshoot_error(capsys, measured, -2.6e6)
    assert (values["overshoot_error_pct"][0] > 20) == caught
    if not caught:
        assert values["overshoot_error_pct"][0] < 1
        assert values["overshoot_pct"][0] == pytest.approx(values["model_overshoot_pct"][0], rel=0.01)


def test_overshoot_with_a_rising_preset(tmp_path, capsys):
    measured = settling_case(tmp_path, "rising", -5.0, 2.6e6, 195.0)
    assert overshoot_error(capsys, measured, 2.6e6)["overshoot_error_pct"][0] < 1
    measured = settling_case(tmp_path, "rising_c1", -5.0, 2.6e6, 195.0, c1_f=0.4)
    assert overshoot_error(capsys, measured, 2.6e6)["overshoot_error_pct"][0] > 20


def test_overshoot_inputs_that_fail(tmp_path, capsys):
    short = tmp_path / "short.csv"
    short.write_text("cycle,error_ps\n" + "".join(f"{k},{-200 + 10 * k}\n" for k in range(40)))
    assert main(["overshoot", SLOW_CORNER, "--measured", str(short), "--offset-hz=0"]) == 1
    assert "final value takes 32 of 40" in capsys.readouterr().err
    garbled = os.path.join(CASES, "model_measured_garbled.csv")
    assert main(["overshoot", SLOW_CORNER, "--measured", garbled, "--offset-hz=0"]) == 1
