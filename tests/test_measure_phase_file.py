# ----------------------------------------------------------------------------
# test_measure_phase_file.py  per-edge phase error written by the phase verb
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.__main__ import main
from test_measure import square, write_wrdata

PERIOD = 6.4e-9
RUN = np.arange(0, 8 * PERIOD, 2e-12)


@pytest.mark.parametrize("lag", [150e-12, -150e-12])
def test_phase_file_holds_every_edge(tmp_path, capsys, lag):
    # the feedback starts lag behind the reference and halves it every cycle
    cycles = np.floor((RUN - 0.2e-9 + 0.5 * PERIOD) / PERIOD)
    delay = 0.2e-9 + lag * 0.5 ** np.clip(cycles, 0, None)
    fb = 1.2 * (np.mod((RUN - delay) / PERIOD, 1.0) < 0.5)
    path = tmp_path / "settle.txt"
    write_wrdata(path, RUN, {"ref": square(RUN, 1 / PERIOD, delay=0.2e-9), "fb": fb})
    out = tmp_path / "settle_error.csv"
    assert main(["phase", str(path), "ref", "fb", "--after", "0.1e-9", "--out", str(out)]) == 0
    assert "cycles = 8" in capsys.readouterr().out
    rows = [row.split(",") for row in out.read_text().split("\n") if row]
    assert rows[0] == ["cycle", "error_ps"]
    errors = [float(error) for _, error in rows[1:]]
    assert [int(cycle) for cycle, _ in rows[1:]] == list(range(8))
    assert errors[0] == pytest.approx(lag * 1e12, abs=3)
    assert errors[2] == pytest.approx(0.25 * lag * 1e12, abs=3)


def test_phase_file_not_written_without_edges(tmp_path):
    path = tmp_path / "flat.txt"
    write_wrdata(path, RUN, {"ref": square(RUN, 1 / PERIOD, delay=0.2e-9), "fb": np.zeros_like(RUN)})
    out = tmp_path / "settle_error.csv"
    assert main(["phase", str(path), "ref", "fb", "--out", str(out)]) == 1
    assert not out.exists()
