import math

import numpy as np
import pytest

from measure import wake
from measure.table import MeasureError

STEP = 2e-9
TIME = np.arange(0, 10e-6 + STEP / 2, STEP)
EDGE = 1e-6
TAU = 0.5e-6


def rising(final, start=EDGE):
    return np.where(TIME >= start, final * (1 - np.exp(-(TIME - start) / TAU)), 0.0)


def pulse(height, centre, width=10e-9):
    return height * np.exp(-(((TIME - centre) / width) ** 2))


def test_settling_of_a_single_pole():
    figures = wake.wake_figures(TIME, rising(12e-6), EDGE, 1e-6)
    assert figures["wake_settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=STEP * 1e6)
    assert figures["wake_wrong_ua"] == 0
    assert figures["wake_final_ua"] == pytest.approx(12, rel=1e-6)


def test_negative_output_settles_alike():
    figures = wake.wake_figures(TIME, rising(-12e-6), EDGE, 1e-6)
    assert figures["wake_settle_us"] == pytest.approx(TAU * math.log(100) * 1e6, abs=STEP * 1e6)
    assert figures["wake_wrong_ua"] == 0


def test_wrong_polarity_pulse():
    value = rising(12e-6, EDGE + 1e-6) + pulse(-2e-6, EDGE + 0.3e-6)
    figures = wake.wake_figures(TIME, value, EDGE, 1e-6)
    assert figures["wake_wrong_ua"] == pytest.approx(2, rel=1e-3)
    assert figures["wake_wrong_pct"] == pytest.approx(100 * 2 / 12, rel=1e-3)
    assert figures["wake_settle_us"] == pytest.approx(1 + TAU * math.log(100) * 1e6, abs=STEP * 1e6)


def test_pulse_along_a_negative_output_is_wrong():
    value = rising(-12e-6, EDGE + 1e-6) + pulse(3e-6, EDGE + 0.3e-6)
    figures = wake.wake_figures(TIME, value, EDGE, 1e-6)
    assert figures["wake_wrong_ua"] == pytest.approx(3, rel=1e-3)


def test_pulse_with_the_output_is_not_wrong():
    value = rising(12e-6, EDGE + 1e-6) + pulse(2e-6, EDGE + 0.3e-6)
    assert wake.wake_figures(TIME, value, EDGE, 1e-6)["wake_wrong_ua"] == 0


def test_pulse_before_the_edge_is_ignored():
    value = rising(12e-6) + pulse(-2e-6, 0.5e-6)
    assert wake.wake_figures(TIME, value, EDGE, 1e-6)["wake_wrong_ua"] == 0


def test_unsettled_record_fails():
    with pytest.raises(MeasureError, match="not settled"):
        wake.wake_figures(TIME, np.where(TIME > EDGE, 12e-6 * (TIME - EDGE) / 8e-6, 0.0), EDGE, 1e-6)


def test_late_step_is_counted():
    value = rising(12e-6) + 1e-6 * (TIME > 8e-6)
    assert wake.wake_figures(TIME, value, EDGE, 1e-6)["wake_settle_us"] == pytest.approx(7, abs=STEP * 1e6)


def test_edge_outside_record_fails():
    with pytest.raises(MeasureError, match="no final window"):
        wake.wake_figures(TIME, rising(12e-6), 9.5e-6, 1e-6)


def test_zero_output_fails():
    with pytest.raises(MeasureError, match="no output"):
        wake.wake_figures(TIME, np.zeros_like(TIME), EDGE, 1e-6)


def test_command_line(tmp_path, capsys):
    rows = ["time id"] + [f"{t:.9e} {v:.9e}" for t, v in zip(TIME, rising(12e-6))]
    (tmp_path / "wake.dat").write_text("\n".join(rows) + "\n")
    assert wake.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "wake_settle_us = 2.30" in out
    assert "wake_wrong_ua = 0\n" in out


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wake.dat").write_text("time id\n0 0\n1e-6 nan\n")
    assert wake.main([str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert wake.main([str(tmp_path)]) == 1
