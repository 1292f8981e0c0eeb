# ----------------------------------------------------------------------------
# test_measure_charge_zero.py  static error from net charge against phase error
# ----------------------------------------------------------------------------
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.step import charge_zero

SLOPE = 0.44e-3          # 440 uA, in coulomb per second of phase error


@pytest.mark.parametrize("static", [-3e-12, 12e-12])
@pytest.mark.parametrize("first", [-20e-12, 20e-12])
def test_known_crossing_in_both_orders(static, first):
    # alternating offsets, the later cycles a little nearer lock, and a constant leak
    errors = [first * (1 if k % 2 == 0 else -1) * (1 - 0.02 * k) for k in range(10)]
    charges = [SLOPE * (error - static) for error in errors]
    zero, slope, residual = charge_zero(errors, charges)
    assert zero == pytest.approx(static, abs=1e-15)
    assert slope == pytest.approx(SLOPE)
    assert residual == pytest.approx(0.0, abs=1e-20)


def test_a_factor_of_two_in_the_charge_keeps_the_crossing():
    errors = [-20e-12, 20e-12] * 5
    low = charge_zero(errors, [SLOPE * (e - 5e-12) for e in errors])
    high = charge_zero(errors, [2 * SLOPE * (e - 5e-12) for e in errors])
    assert low[0] == pytest.approx(high[0])
    assert high[1] == pytest.approx(2 * low[1])


def test_inputs_that_fail():
    with pytest.raises(MeasureError, match="spread"):
        charge_zero([1e-12, 1.5e-12, 2e-12], [1e-15, 2e-15, 3e-15])
    with pytest.raises(MeasureError, match="does not change"):
        charge_zero([-20e-12, 20e-12, -20e-12], [1e-15, 1e-15, 1e-15])
    with pytest.raises(MeasureError, match="need at least 3"):
        charge_zero([-20e-12, 20e-12], [-1e-15, 1e-15])
    with pytest.raises(MeasureError, match="against"):
        charge_zero([-20e-12, 20e-12, -20e-12], [-1e-15, 1e-15])


def test_command(tmp_path, capsys):
    path = tmp_path / "held_error.csv"
    path.write_text("cycle,error_ps\n" + "".join(f"{k},{20 if k % 2 else -20}\n" for k in range(11)))
    charges = [f"--charge={SLOPE * ((20 if k % 2 else -20) - 4) * 1e-12:.6e}" for k in range(10)]
    assert main(["charge-zero", str(path), *charges]) == 0
    assert "static_error_ps = 4.000" in capsys.readouterr().out
    assert main(["charge-zero", str(path), *charges, *charges]) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("cycle,error_ps\n0,oops\n")
    assert main(["charge-zero", str(garbled), *charges[:3]]) == 1
