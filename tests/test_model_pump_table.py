# ----------------------------------------------------------------------------
# test_model_pump_table.py  pump code of each band
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from model import ModelError
from model.__main__ import main
from model.lock import read_constants
from model.pump_table import entry_codes, entry_of, entry_slope, reset_line, reset_value, slope_at, table

FILTER = (12.1e3, 44e-12, 1.42e-12)
ROOT = Path(__file__).resolve().parents[1]


def test_flat_slope_gives_one_code():
    rows = table([8, 63], [100e6, 100e6], 3.658e6, 40e-6, *FILTER)
    assert [row["code"] for row in rows] == [11] * 8
    assert reset_value(rows) == 0xBBBBBBBB
    assert reset_line(rows) == "localparam logic [31:0] PUMP_TABLE_RESET = 32'hBBBB_BBBB;"


def test_halved_slope_doubles_the_current():
    steep = table([8, 63], [200e6, 200e6], 3.658e6, 40e-6, *FILTER)
    flat = table([8, 63], [100e6, 100e6], 3.658e6, 40e-6, *FILTER)
    assert steep[0]["ideal_a"] == pytest.approx(0.5 * flat[0]["ideal_a"], rel=0.02)
    assert steep[0]["code"] in (5, 6)


def test_falling_slope_raises_the_code_with_the_entry():
    rows = table([8, 63], [140e6, 80e6], 3.75e6, 40e-6, *FILTER)
    codes = [row["code"] for row in rows]
    assert codes == sorted(codes) and codes[0] < codes[-1]
    assert reset_value(rows) & 0xF == codes[0]
    assert reset_value(rows) >> 28 == codes[7]


def test_entries_spread_over_codes_8_to_63():
    assert [entry_of(band) for band in (8, 14, 15, 21, 22, 63)] == [0, 0, 1, 1, 2, 7]
    assert list(entry_codes(0)) == list(range(8, 15))
    assert list(entry_codes(7)) == list(range(57, 64))
    assert sorted(band for entry in range(8) for band in entry_codes(entry)) == list(range(8, 64))
    for band in (7, 64):
        with pytest.raises(ModelError):
            entry_of(band)


def test_reset_table_serves_the_corners_bands():
    # lock bands of the last sign-off run: 24 at ss, 36 at tt, 43 at ff
    table_codes = read_constants(str(ROOT / "rtl" / "hullclock_ctrl.sv"))["PUMP_TABLE"]
    assert [table_codes[entry_of(band)] for band in (24, 36, 43)] == [10, 9, 8]
    assert table_codes == sorted(table_codes, reverse=True)


def test_entry_slope_takes_its_own_codes():
    # a slope that rises one MHz/V a code: entry 1 serves codes 15 to 21
    value = entry_slope([8, 63], [100e6 + 8e6, 100e6 + 63e6], 1)
    assert value == pytest.approx(118e6, rel=1e-3)


def test_slope_between_and_beyond_codes():
    assert slope_at([8, 16], [130e6, 120e6], 12) == pytest.approx(125e6)
    assert slope_at([8, 16], [130e6, 120e6], 0) == pytest.approx(140e6)
    assert entry_slope([0, 63], [100e6, 100e6], 3) == pytest.approx(100e6)


@pytest.mark.parametrize("codes, slopes", [([8], [1e8]), ([16, 8], [1e8, 1e8]), ([8, 16], [1e8, -1e8]),
                                           ([8, 16, 24], [1e8, 1e8])])
def test_garbled_slopes_fail(codes, slopes):
    with pytest.raises(ModelError):
        table(codes, slopes, 3.75e6, 40e-6, *FILTER)


def test_command_line(capsys):
    assert main(["pump-table", "--codes", "8", "63", "--kvco-mhz", "100", "100", "--target-mhz", "3.658",
                 "--unit-ua", "40", "--r1-ohm", "12.1e3", "--c1-pf", "44", "--c2-pf", "1.42"]) == 0
    assert "32'hBBBB_BBBB" in capsys.readouterr().out
    assert main(["pump-table", "--codes", "8", "63", "--kvco-mhz", "100", "--target-mhz", "3.658",
                 "--unit-ua", "40", "--r1-ohm", "12.1e3", "--c1-pf", "44", "--c2-pf", "1.42"]) == 1


def test_code_sweep_scales_the_detector_gain():
    from model import load
    from model.pump_table import code_sweep
    from test_model import PLAN
    loop, _ = load([PLAN])
    rows = {row["code"]: row for row in code_sweep(loop)}
    assert rows[11]["kpd"] == pytest.approx(loop.kpd)
    assert rows[5]["kpd"] == pytest.approx(loop.kpd * 5 / 11)

    # the plan's loop holds 2.5 to 5 MHz over +-30 % at its own code alone
    assert 2.5e6 <= rows[11]["bandwidth_low"] and rows[11]["bandwidth_high"] <= 5e6
    assert rows[10]["bandwidth_low"] < 2.5e6
    assert rows[12]["bandwidth_high"] > 5e6
