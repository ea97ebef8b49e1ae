# ============================================================================
# test_crossings.py: crossing record lines
# ============================================================================
import datetime

import pytest

from rowramp.crossings import (CROSSINGS, failure_line, figures_of, missed_rows, pending_rows, record_rows,
                              used_settings)
from rowramp.ngspice import SimulationError

WHEN = datetime.datetime(2026, 1, 2, 3, 4, 5, tzinfo=datetime.timezone.utc)


def test_figures_in_order_last_wins():
    text = "pm_reset_deg = 80.1\nnoise\nphase_margin_deg = 70.5\npm_reset_deg = 81.2\n"
    assert figures_of(text) == {"pm_reset_deg": 81.2, "phase_margin_deg": 70.5}


def test_garbled_and_empty_output_give_no_figures():
    assert figures_of("settle_us = nan-ish\n") == {}
    assert figures_of("") == {}


def test_failure_line_is_the_last_reason():
    text = "ngspice starting\nError: timestep too small\nmore output\nquit\n"
    assert failure_line(text) == "Error: timestep too small"
    assert failure_line("") == "no output"


def test_record_rows_carry_the_crossing_and_settings():
    results = [("tt_hot", "tt", "temp=85", [("ota_loop", "phase_margin_deg", "71.2", "row met", "log")])]
    rows = list(record_rows(results, WHEN, "abc1234"))
    assert rows == [["2026-01-02T03:04:05Z", "abc1234", "tt_hot", "tt", "temp=85", "ota_loop",
                     "phase_margin_deg", "71.2", "row met", "log"]]


def test_every_crossing_names_a_locked_corner():
    assert {corner for corner, _ in CROSSINGS.values()} <= {"tt", "ss_cold", "ff_hot"}


def test_missed_rows_leave_out_met_and_pending_rows():
    status = ["row ota_phase_margin, met on the schematic: 80 deg (at least 60) at tt",
              "row model_agreement, not measured: no line was printed",
              "row reference_code, not met on the schematic: 2 LSB (at most 1) at tt"]
    assert missed_rows(status, {"model_agreement"}) == [status[2]]
    assert missed_rows(status, set()) == status[1:]
    assert missed_rows(status[:1], set()) == []


def test_pending_rows_of_the_macro(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("rowramp:spec:model_agreement   not built\nmodel   not built\n\n"
                      "ramp_integrator:spec:x   other\n")
    assert pending_rows(listed) == {"model_agreement"}


def test_deck_gets_only_the_parameters_it_names(tmp_path):
    (tmp_path / "with.sp").write_text("title\nvd d 0 {0.4*dvdd}\nva a 0 {vdd}\n")
    (tmp_path / "without.sp").write_text("title\nva a 0 {vdd}\nvx x 0 {vddx}\n")
    config = tmp_path / "bench.toml"
    config.write_text(f'[[bench]]\nname = "with"\ndeck = "{tmp_path}/with.sp"\n'
                      f'[[bench]]\nname = "without"\ndeck = "{tmp_path}/without.sp"\n'
                      '[[bench]]\nname = "script"\ncommand = "python3 -m x"\n')
    settings = ("vdd=1.71", "dvdd=1.71")
    assert used_settings("with", settings, config) == settings
    assert used_settings("without", settings, config) == ("vdd=1.71",)
    assert used_settings("script", settings, config) == settings
    with pytest.raises(SimulationError):
        used_settings("missing", settings, config)
    assert used_settings("without", ("temp=85",), config) == ("temp=85",)
    assert used_settings("without", ("dvdd=1.71", "temp=-20"), config) == ("temp=-20",)
