# ============================================================================
# test_calib_record.py: calib record and trim deck
# ============================================================================
import datetime

import pytest

from rowramp.calib_record import POWERUP_HEADER, powerup_line, record_line, trim_deck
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


# ----------------------------------------------------------------------------
# Power-up record
# ----------------------------------------------------------------------------
POWERUP_TEXT = """trim_code = 59
reference_code = 111
cal_fault = 0
calibration_us = 4.5
bias_good_us = 1.6
first_steer_us = 2.1
cal_done_us = 5.5
"""


def test_powerup_line_passes():
    line = powerup_line(POWERUP_TEXT, "abc1234", "tt", 1.8, 27.0, WHEN, "run.log")
    assert line == ("2026-01-02T03:04:05Z,abc1234,tt,1.8,27.0,59,111,0,4.5000,1.6000,2.1000,"
                    "5.5000,pass,run.log\n")


@pytest.mark.parametrize("old, new, reason", [
    ("reference_code = 111", "reference_code = 114", "reference code 114"),
    ("cal_fault = 0", "cal_fault = 1", "cal_fault at trim 59"),
    ("first_steer_us = 2.1", "first_steer_us = 1.5", "out of order"),
])
def test_powerup_line_names_a_failure(old, new, reason):
    line = powerup_line(POWERUP_TEXT.replace(old, new), "", "tt", 1.8, 27.0, WHEN, "x")
    assert ",failed: " in line and reason in line


def test_powerup_line_keeps_a_run_with_no_figures():
    line = powerup_line("ngspice stopped", "", "tt", 1.8, 27.0, WHEN, "x")
    fields = line.strip().split(",")
    assert len(fields) == POWERUP_HEADER.count(",") + 1
    assert fields[5:12] == [""] * 7 and fields[12].startswith("failed: missing")
