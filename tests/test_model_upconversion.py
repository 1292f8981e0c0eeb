# ----------------------------------------------------------------------------
# test_model_upconversion.py  noise split, tail pushing and varactor share
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import ModelError
from model.reduce import (capacitance_step, coil_values, corner, differential_capacitance, pushing,
                          split_noise, varactor_share)

CARRIER = 5e9


# ---------------------------------------------------------------- noise split

def write_raw(path, columns, plot="Noise Spectral Density Curves", declared=None):
    """An ngspice ASCII raw file of one noise plot; columns maps names to values."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {declared or points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "frequency" if name == "frequency" else "voltage-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for row in range(points):
        lines.append(f" {row}\t{columns[names[0]][row]:.12e}")
        for name in names[1:]:
            lines.append(f"\t{columns[name][row]:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def spectra():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    flicker_a = 2e-18 * 1e3 / frequency
    flicker_b = 1e-18 * 1e3 / frequency
    thermal = np.full_like(frequency, 3e-21)
    total = flicker_a + flicker_b + thermal
    return frequency, {
        "frequency": frequency,
        "onoise_n.xm1.nsg13_lv_nmos": np.sqrt(flicker_a + thermal),
        "onoise_n.xm1.nsg13_lv_nmos_flicker": np.sqrt(flicker_a),
        "onoise_n.xm1.nsg13_lv_nmos_idid": np.sqrt(thermal),
        "onoise_n.xr1.nr1_body 1/f noise": np.sqrt(flicker_b),
        "onoise_spectrum": np.sqrt(total),
    }


def test_split_known_answer(tmp_path):
    frequency, columns = spectra()
    grid, total, flicker = split_noise(write_raw(tmp_path / "a.raw", columns))
    assert grid == pytest.approx(frequency)
    assert flicker == pytest.approx(3e-18 * 1e3 / frequency, rel=1e-9)
    assert total - flicker == pytest.approx(np.full(5, 3e-21), rel=1e-6)
    # flicker falls to the white 3e-21 at 1 MHz
    assert corner(grid, total - flicker, flicker) == pytest.approx(1e6, rel=1e-6)


def test_split_that_fails(tmp_path):
    frequency, columns = spectra()
    plain = {name: value for name, value in columns.items() if "flicker" not in name and "1/f" not in name}
    with pytest.raises(ModelError, match="no flicker source"):
        split_noise(write_raw(tmp_path / "b.raw", plain))
    with pytest.raises(ModelError, match="not a noise spectrum"):
        split_noise(write_raw(tmp_path / "c.raw", columns, plot="Integrated Noise"))
    with pytest.raises(ModelError, match="values, expected"):
        split_noise(write_raw(tmp_path / "d.raw", columns, declared=6))
    (tmp_path / "e.raw").write_text("Title: test\nPlotname: Noise Spectral Density Curves\n")
    with pytest.raises(ModelError, match="not an ASCII raw file"):
        split_noise(str(tmp_path / "e.raw"))
    with pytest.raises(ModelError, match="no such"):
        split_noise(str(tmp_path / "absent.raw"))


def test_corner_needs_a_crossing():
    frequency = np.array([1e3, 1e4, 1e5])
    with pytest.raises(ModelError, match="do not cross"):
        corner(frequency, np.full(3, 1.0), np.full(3, 0.5))


# ---------------------------------------------------------------- pushing

def copies(f_up, f_down, i_up, i_down, stop=16e-9, creep=0.0):
    time = np.arange(0, stop, 2e-12)
    result = []
    for frequency, current, swing in ((f_up, i_up, 0.45), (f_down, i_down, 0.41)):
        # both copies creep alike, as the varactor's body does in the decks
        phase = 2 * np.pi * (frequency * time + 0.5 * creep * time ** 2)
        tank_p = 1.2 + swing * np.sin(phase)
        tank_n = 1.2 - swing * np.sin(phase)
        tail = current + 0.3e-3 * np.cos(2 * phase)
        result.append((tank_p, tank_n, tail))
    return time, result[0], result[1]


def test_pushing_known_answer():
    time, up, down = copies(4.9989e9, 5.0046e9, 4.74e-3, 4.34e-3, creep=1e13)
    result = pushing(time, up, down)
    assert result["pushing_hz_per_a"] == pytest.approx(-5.7e6 / 0.4e-3, rel=1e-3)
    assert result["current_step_a"] == pytest.approx(0.4e-3, rel=1e-3)
    assert result["up"]["swing_v"] == pytest.approx(0.45, abs=2e-3)
    assert result["down"]["swing_v"] == pytest.approx(0.41, abs=2e-3)


def test_pushing_that_fails():
    time, up, down = copies(4.9989e9, 5.0046e9, 4.74e-3, 4.34e-3)
    with pytest.raises(ModelError, match="swapped"):
        pushing(time, down, up)
    # one copy still creeping by 0.25 MHz a ns
    time, up, _ = copies(4.9989e9, 5.0046e9, 4.74e-3, 4.34e-3, creep=0.25e15)
    with pytest.raises(ModelError, match="not settled"):
        pushing(time, up, down)


# ---------------------------------------------------------------- varactor share

def test_differential_capacitance_known_answer():
    time = np.arange(0, 4e-9, 1e-12)
    voltage = 0.4 * np.sin(2 * np.pi * CARRIER * time)
    current = 42e-15 * 0.4 * 2 * np.pi * CARRIER * np.cos(2 * np.pi * CARRIER * time)
    # a loss in parallel leaves the capacitance alone
    current = current + voltage / 5e3
    value = differential_capacitance(time, 1.2 + 0.5 * voltage, 1.2 - 0.5 * voltage, current, CARRIER)
    assert value == pytest.approx(42e-15, rel=1e-3)
    with pytest.raises(ModelError, match="wrong sign"):
        differential_capacitance(time, 1.2 + 0.5 * voltage, 1.2 - 0.5 * voltage, -current, CARRIER)
    with pytest.raises(ModelError, match="shorter"):
        differential_capacitance(time[:1000], voltage[:1000], 0 * voltage[:1000], current[:1000], CARRIER)


def driven(time, capacitance, swing):
    """Tank nodes and current of a capacitance between them, driven at the carrier."""
    angle = 2 * np.pi * CARRIER * time
    current = capacitance * 2 * swing * 2 * np.pi * CARRIER * np.cos(angle)
    return 1.2 + swing * np.sin(angle), 1.2 - swing * np.sin(angle), current


def test_capacitance_step_known_answer():
    time = np.arange(0, 6e-9, 1e-12)
    step = capacitance_step(time, driven(time, 42.60e-15, 0.45), driven(time, 42.65e-15, 0.41), CARRIER)
    assert step == pytest.approx(-0.05e-15, rel=1e-3)
    # the other order gives the other sign
    step = capacitance_step(time, driven(time, 42.65e-15, 0.41), driven(time, 42.60e-15, 0.45), CARRIER)
    assert step == pytest.approx(0.05e-15, rel=1e-3)


def test_capacitance_step_unsettled():
    time = np.arange(0, 6e-9, 1e-12)
    # one copy's capacitance creeps by 0.02 fF a ns, a fifth of the step over two reads
    creeping = 42.60e-15 + 0.02e-15 * time / 1e-9
    tank_p, tank_n, current = driven(time, 1.0, 0.45)
    with pytest.raises(ModelError, match="not settled"):
        capacitance_step(time, (tank_p, tank_n, creeping * current), driven(time, 42.70e-15, 0.41), CARRIER)


def test_varactor_share_known_answer():
    inductance, coupling = 0.75e-9, 0.18
    side = 1 / ((2 * math.pi * CARRIER) ** 2 * inductance * (1 + coupling))
    # a differential change counts twice a side: df/f = -dC / C_side
    move = varactor_share({"frequency_hz": CARRIER}, 42.60e-15, 42.65e-15, inductance, coupling)
    assert move == pytest.approx(CARRIER * 0.05e-15 / side, rel=1e-9)
    assert move > 0


def test_coil_values(tmp_path):
    coil = tmp_path / "coil.sp"
    coil.write_text(".subckt coil p n ct\n.param inductance = 0.75n\n.param coupling   = 0.18\n.ends\n")
    assert coil_values(str(coil)) == pytest.approx((0.75e-9, 0.18))
    coil.write_text(".subckt coil p n ct\n.param inductance = {2*l0}\n.param coupling = 0.18\n.ends\n")
    with pytest.raises(ModelError, match="plain numbers"):
        coil_values(str(coil))
