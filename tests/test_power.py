from pathlib import Path

import pytest

from measure import power
from measure.data import MeasureError

CASES = Path(__file__).parent / "cases"


def test_total_power_of_known_report():
    # 64 cells, 100 kHz band, 1.2 V: 1.11 uW, so 0.925 uA
    watts = power.total_power((CASES / "power_tt.txt").read_text())
    assert watts == pytest.approx(1.11e-6, rel=1e-3)
    assert watts / 1.2 * 1e6 == pytest.approx(0.925, rel=0.01)


def test_report_in_other_units_fails():
    text = (CASES / "power_tt.txt").read_text().replace("(Watts)", "(mW)")
    with pytest.raises(MeasureError):
        power.total_power(text)


def test_garbled_report_fails():
    with pytest.raises(MeasureError):
        power.total_power((CASES / "power_garbled.txt").read_text())


def test_empty_report_fails():
    with pytest.raises(MeasureError):
        power.total_power("Error: 820 No clocks have been defined.\n")


def test_total_that_does_not_add_up_fails():
    text = (CASES / "power_tt.txt").read_text().replace("1.43e-08   1.11e-06", "1.43e-08   2.22e-06")
    with pytest.raises(MeasureError):
        power.total_power(text)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(MeasureError):
        power.core_current_ua("tt", 1.2, tmp_path / "control.vcd", "/nonexistent")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        power.core_current_ua("ss_odd", 1.2, tmp_path / "control.vcd", "/nonexistent")
