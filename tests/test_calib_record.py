# ============================================================================
# test_calib_record.py: calib record and trim deck
# ============================================================================
import datetime

import pytest

from rowramp.calib_record import record_line, trim_deck
from rowramp.ngspice import SimulationError

WHEN = datetime.datetime(2026, 1, 2, 3, 4, 5, tzinfo=datetime.timezone.utc)


def figures(**changes):
    base = {"trim_code": 50.0, "reference_code": 112.0, "cal_fault": 0.0, "calibration_us": 6.6}
    base.update(changes)
    return base


def test_trim_deck_bit_order():
    deck = trim_deck(77, "test")
    # 77 = 1001101, MSB first
    assert "vti6 trim_in6 0 {dvdd}" in deck
    assert "vti5 trim_in5 0 0" in deck
    assert "vti4 trim_in4 0 0" in deck
    assert "vti3 trim_in3 0 {dvdd}" in deck
    assert "vti2 trim_in2 0 {dvdd}" in deck
    assert "vti1 trim_in1 0 0" in deck
    assert "vti0 trim_in0 0 {dvdd}" in deck


def test_trim_deck_other_code():
    deck = trim_deck(50, "test")
    high = [line.split()[1] for line in deck.splitlines() if line.endswith("{dvdd}")]
    assert high == ["trim_in5", "trim_in4", "trim_in1"]


def test_record_line():
    line = record_line(figures(), "tt", 1.8, 27.0, WHEN, "run.log")
    assert line == "2026-01-02T03:04:05Z,tt,1.8,27.0,50,112,0,6.6000,run.log\n"


def test_record_line_fault():
    line = record_line(figures(trim_code=127.0, cal_fault=1.0), "ff", 1.89, 85.0, WHEN, "x")
    assert ",127,112,1," in line


@pytest.mark.parametrize("change", [
    {"trim_code": 50.5},
    {"trim_code": 128.0},
    {"reference_code": -1.0},
    {"cal_fault": 0.5},
])
def test_garbled_figures_fail(change):
    with pytest.raises(SimulationError):
        record_line(figures(**change), "tt", 1.8, 27.0, WHEN, "x")
