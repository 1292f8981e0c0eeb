# ----------------------------------------------------------------------------
# test_measure_loop.py  state, filter fit, edges and step response
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import MeasureError, read_wrdata
from measure.__main__ import main
from measure.clock import step_response
from measure.filter import fit_filter, read_impedance
from measure.state import shares, snapshot
from test_measure import square, write_wrdata

# ---------------------------------------------------------------- state

TIME = np.arange(0, 1.97e-9, 1e-12)


def tank_wave(tmp_path, phase=0.0):
    carrier = 5e9
    columns = {
        "xip.tankp": 1.2 + 0.4 * np.sin(2 * math.pi * carrier * TIME + phase),
        "xip.tankn": 1.2 - 0.4 * np.sin(2 * math.pi * carrier * TIME + phase),
        "xip.vtune": 0.5 + 1e8 * TIME,
        "v(xip.ib)": np.full_like(TIME, 0.7),
        "i(vsup)": np.full_like(TIME, -1e-3),
    }
    path = tmp_path / "state.txt"
    write_wrdata(path, TIME, columns)
    return read_wrdata(str(path))


def test_state_at_last_rising_crossing(tmp_path):
    instant, values = snapshot(tank_wave(tmp_path), "xip.tankp-xip.tankn")
    # rising zero crossings of sin(2 pi f t) fall at whole periods
    assert instant == pytest.approx(1.8e-9, abs=0.5e-12)
    assert values["xip.tankp"] == pytest.approx(1.2, abs=2e-3)
    assert values["xip.vtune"] == pytest.approx(0.5 + 1e8 * instant, abs=1e-6)
    assert values["xip.ib"] == pytest.approx(0.7)
    assert "i(vsup)" not in values and "vsup" not in values


def test_state_end_and_phase(tmp_path):
    # a quarter-period shift moves the crossing; an end before it picks the one earlier
    instant, _ = snapshot(tank_wave(tmp_path, phase=math.pi / 2), "xip.tankp-xip.tankn")
    assert instant == pytest.approx(1.95e-9, abs=0.5e-12)
    instant, _ = snapshot(tank_wave(tmp_path, phase=math.pi / 2), "xip.tankp-xip.tankn",
                          end=1.9e-9)
    assert instant == pytest.approx(1.75e-9, abs=0.5e-12)


def test_state_at_a_time(tmp_path):
    instant, values = snapshot(tank_wave(tmp_path), at=1.0e-9)
    assert instant == 1.0e-9
    assert values["xip.vtune"] == pytest.approx(0.6, abs=1e-6)
    with pytest.raises(MeasureError):
        snapshot(tank_wave(tmp_path), at=3e-9)
    with pytest.raises(MeasureError):
        snapshot(tank_wave(tmp_path), "xip.tankp-xip.tankn", at=1e-9)


def test_state_fails_without_crossing(tmp_path):
    with pytest.raises(MeasureError):
        snapshot(tank_wave(tmp_path), "xip.tankp-xip.tankn", end=0.1e-9)
    with pytest.raises(MeasureError):
        snapshot(tank_wave(tmp_path), "xip.cm")


# ---------------------------------------------------------------- shares

def follower_wave(tmp_path, share_p, share_n, common=0.05):
    carrier = 5e9
    differential = 0.4 * np.sin(2 * math.pi * carrier * TIME)
    mode = common * np.sin(4 * math.pi * carrier * TIME + 0.3)
    tankp = 1.25 + differential + mode
    tankn = 1.25 - differential + mode
    columns = {
        "tp": tankp,
        "tn": tankn,
        "gate": 0.6 + 2e6 * TIME + share_p * (tankp - 1.25) + share_n * (tankn - 1.25),
        "bias": 0.7 - 3e6 * TIME,
    }
    path = tmp_path / "follow.txt"
    write_wrdata(path, TIME, columns)
    return path


@pytest.mark.parametrize("share_p, share_n", [(0.8, 0.12), (0.12, 0.8)])
def test_shares_of_a_coupled_net(tmp_path, share_p, share_n):
    result = shares(read_wrdata(str(follower_wave(tmp_path, share_p, share_n))), "tp", "tn", ["gate", "bias"])
    assert result["gate"] == pytest.approx((share_p, share_n), abs=1e-3)
    # a net that only drifts takes no share
    assert result["bias"] == pytest.approx((0.0, 0.0), abs=1e-3)


def test_shares_command(tmp_path, capsys):
    path = follower_wave(tmp_path, 0.8, 0.12)
    assert main(["shares", str(path), "tp", "tn", "gate"]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("p.gate = 0.8")
    assert lines[1].startswith("n.gate = 0.12")
    assert main(["shares", str(path), "tp", "tn", "nosuch"]) == 1


def test_shares_need_two_independent_tank_nodes(tmp_path):
    # without a common mode the two tank nodes are one regressor
    wave = read_wrdata(str(follower_wave(tmp_path, 0.8, 0.12, common=0.0)))
    with pytest.raises(MeasureError):
        shares(wave, "tp", "tn", ["gate"])
    with pytest.raises(MeasureError):
        shares(wave, "bias", "bias", ["gate"])


# ---------------------------------------------------------------- filter

def filter_impedance(frequency, r1, c1, c2):
    s = 2j * math.pi * frequency
    return (1 + s * r1 * c1) / (s * (c1 + c2) + s * s * r1 * c1 * c2)


@pytest.mark.parametrize("values", [(12.1e3, 44e-12, 1.42e-12), (6e3, 20e-12, 3e-12)])
def test_filter_fit_known_values(values):
    frequency = np.logspace(4, 9, 101)
    r1, c1, c2 = fit_filter(frequency, filter_impedance(frequency, *values))
    assert r1 == pytest.approx(values[0], rel=1e-3)
    assert c1 == pytest.approx(values[1], rel=1e-3)
    assert c2 == pytest.approx(values[2], rel=1e-3)


def test_filter_file_and_garbled_input(tmp_path):
    frequency = np.logspace(4, 9, 41)
    impedance = filter_impedance(frequency, 12.1e3, 44e-12, 1.42e-12)
    path = tmp_path / "filter.txt"
    with open(path, "w") as handle:
        handle.write(" frequency zre zim\n")
        for f, z in zip(frequency, impedance):
            handle.write(f" {f:.9e} {z.real:.9e} {z.imag:.9e}\n")
    read_frequency, read_z = read_impedance(str(path))
    assert np.allclose(read_z, impedance, rtol=1e-8)
    with open(path, "a") as handle:
        handle.write(" 1e9 garbled 1\n")
    with pytest.raises(MeasureError):
        read_impedance(str(path))
    with pytest.raises(MeasureError):
        read_impedance(str(tmp_path / "none.txt"))


def test_filter_pure_capacitor_fails():
    frequency = np.logspace(4, 9, 41)
    with pytest.raises(MeasureError):
        fit_filter(frequency, 1 / (2j * math.pi * frequency * 1e-12) * -1)


# ---------------------------------------------------------------- step response

PERIOD = 6.4e-9
RUN = np.arange(0, 12 * PERIOD, 2e-12)


def loop_runs(tmp_path, step, base_drift, left=0.5):
    """Reference edges at whole periods; feedback follows a step that decays to
    left of its size after ten cycles, plus a drift of the base run."""
    decay = -math.log(left) / 10
    ref_base = square(RUN, 1 / PERIOD, delay=0.2e-9)
    ref_step = square(RUN, 1 / PERIOD, delay=0.2e-9 + step)
    cycles = np.floor((RUN - 0.2e-9 + 0.5 * PERIOD) / PERIOD)
    drift = base_drift * np.clip(cycles, 0, 10) / 10
    # the feedback delay takes the step's corrected part at each cycle
    moved = step * (1 - np.exp(-decay * np.clip(cycles, 0, None)))
    fb_base = square(RUN, 1 / PERIOD, delay=0.2e-9 + drift)
    fb_step = square(RUN, 1 / PERIOD, delay=0.2e-9 + drift + moved)
    paths = []
    for name, ref, fb in (("base", ref_base, fb_base), ("step", ref_step, fb_step)):
        path = tmp_path / f"{name}.txt"
        write_wrdata(path, RUN, {"ref": ref, "xip.fb": fb})
        paths.append(str(path))
    return paths


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_step_response_sign_and_share(tmp_path, step):
    base, stepped = loop_runs(tmp_path, step, 4e-12)
    difference, drift = step_response(read_wrdata(stepped), read_wrdata(base), "ref", "xip.fb",
                                      0.1e-9)
    assert difference[0] * 1e12 == pytest.approx(-step * 1e12, abs=0.5)
    assert difference[10] / difference[0] == pytest.approx(0.5, abs=0.02)
    assert drift * 1e12 == pytest.approx(4.0, abs=0.5)


def test_response_command_writes_csv(tmp_path, capsys):
    base, stepped = loop_runs(tmp_path, 100e-12, 0.0, left=0.25)
    out = tmp_path / "error.csv"
    assert main(["response", stepped, base, "ref", "xip.fb", "--first-edge", "0.1e-9",
                 "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "correction_pct = 75" in printed
    rows = out.read_text().split("\n")
    assert rows[0] == "cycle,error_ps"
    assert rows[1].startswith("0,-100.") or rows[1].startswith("0,-99.9")
    assert len([row for row in rows if row]) == 12


def test_response_needs_eleven_edges(tmp_path):
    base, stepped = loop_runs(tmp_path, 100e-12, 0.0)
    with pytest.raises(MeasureError):
        step_response(read_wrdata(stepped), read_wrdata(base), "ref", "xip.fb", 3 * PERIOD)


# ---------------------------------------------------------------- edges

def test_edges_after(tmp_path, capsys):
    path = tmp_path / "fb.txt"
    write_wrdata(path, RUN, {"xip.fb": square(RUN, 1 / PERIOD, delay=1e-9)})
    assert main(["edges", str(path), "xip.fb", "--after", "2e-9"]) == 0
    printed = capsys.readouterr().out
    assert "edge_0 = 7.40" in printed
    assert main(["edges", str(path), "xip.fb", "--after", "1"]) == 1
