# ============================================================================
# test_model.py: characterisation fit, model search and code density
# ============================================================================
import math

import numpy as np
import pytest

from rowramp.codes import LSB
from rowramp.model import (BRIDGE_DELAY, CALIBRATION, CHANNEL_INPUTS, COSIM_DELAY, PREAMP_MINUS,
                           PREAMP_PLUS, RAMP, SLOPE_COLUMNS, SLOPE_STEER, STEER, TRIPS, ModelParameters,
                           ShortRun, bracket_codes, check_faster, code_density, find_trim, fit_parameters,
                           model_result, ramp_line, read_transfer, run_model, short_run_figures,
                           start_offset)
from rowramp.ngspice import DesignError, SimulationError

TYPICAL = ModelParameters(slope_unit=14.5, base_units=96.0, half_units=0.5, ramp_lag=1.25,
                          reset_level=0.45, gain_g=0.9, offset=0.1, decision_delay=2.5)


def scaled(scale, **changes):
    fields = dict(vars(TYPICAL), slope_unit=TYPICAL.slope_unit * scale)
    fields.update(changes)
    return ModelParameters(**fields)


def latched(delay):
    # code n is entered (2 + n) half-periods after the steering clock edge
    return min(max(math.floor(delay / 2.5e-9) - 2, 0), 127)


def expected_search(parameters):
    """The controller's rule, run on the model's equation by hand."""
    trim = 0
    for bit in range(6, -1, -1):
        trial = trim | 1 << bit
        if latched(parameters.delay(trial, 112.0)) >= 112:
            trim = trial
    return trim, latched(parameters.delay(trim, 112.0, half=1))


def short_run_of(parameters, trim, half=0):
    """The run the transistor core would give if it were the model."""
    slope = parameters.slope(trim, half)
    delays, decisions, rises = [], [], []
    for inputs in CHANNEL_INPUTS:
        rise = parameters.gain_g * inputs * LSB + parameters.offset * 1e-3
        decision = parameters.ramp_lag * 1e-9 + rise / slope
        decisions.append(decision)
        delays.append(decision + parameters.decision_delay * 1e-9)
        rises.append(rise)
    return ShortRun(trim, half, slope, parameters.ramp_lag * 1e-9, parameters.reset_level,
                    delays, decisions, rises)


# ----------------------------------------------------------------------------
# Short-run figures
# ----------------------------------------------------------------------------

def test_ramp_line_known_answer():
    times = np.arange(0, 360e-9, 50e-12)
    ramp = 0.45 + np.clip(times - 37e-9, 0, None) * 2.2e6
    slope, start, base = ramp_line(times, ramp, 35e-9, times[-1])
    assert slope == pytest.approx(2.2e6, rel=1e-6)
    assert start == pytest.approx(37e-9, abs=1e-12)
    assert base == pytest.approx(0.45)


def test_falling_ramp_fails():
    times = np.arange(0, 360e-9, 50e-12)
    ramp = 0.45 - np.clip(times - 37e-9, 0, None) * 2.2e6
    with pytest.raises(DesignError):
        ramp_line(times, ramp, 35e-9, times[-1])


def synthetic_columns(supply=1.8, early=(), silent=()):
    times = np.arange(0, 360e-9, 50e-12)
    columns = np.zeros((SLOPE_COLUMNS, times.size))
    columns[0] = times
    start = SLOPE_STEER + 1.5e-9
    columns[RAMP] = 0.45 + np.clip(times - start, 0, None) * 2.5e6
    columns[STEER] = np.where(times > SLOPE_STEER, supply, 0.0)
    for channel, inputs in enumerate(CHANNEL_INPUTS):
        step = 0.9 * inputs * LSB
        crossed = start + step / 2.5e6
        columns[PREAMP_PLUS[channel]] = columns[RAMP] - 0.45
        columns[PREAMP_MINUS[channel]] = step
        trip = np.where(times > crossed + 2e-9, supply, 0.0)
        if channel in early:
            trip = np.full_like(times, supply)
        if channel in silent:
            trip = np.zeros_like(times)
        columns[TRIPS.start + channel] = trip
    return columns


def test_short_run_figures_known_answer():
    run = short_run_figures(synthetic_columns(), 1.8, 40, 0)
    edge = SLOPE_STEER - COSIM_DELAY
    assert run.slope == pytest.approx(2.5e6, rel=1e-6)
    assert run.lag == pytest.approx(1.5e-9 + COSIM_DELAY, abs=2e-12)
    assert run.base == pytest.approx(0.45)
    for channel, inputs in enumerate(CHANNEL_INPUTS):
        crossed = SLOPE_STEER + 1.5e-9 + 0.9 * inputs * LSB / 2.5e6
        assert run.decisions[channel] == pytest.approx(crossed - edge, abs=60e-12)
        assert run.rises[channel] == pytest.approx(0.9 * inputs * LSB, abs=2e-4)
        assert run.delays[channel] == pytest.approx(crossed + 2e-9 + BRIDGE_DELAY - edge, abs=60e-12)


def test_short_run_figures_early_and_silent_channels():
    run = short_run_figures(synthetic_columns(early=(0,), silent=(3,)), 1.8, 40, 0)
    assert run.delays[0] < 0
    assert run.delays[3] is None
    assert run.delays[CALIBRATION] > 0


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_fit_recovers_the_parameters():
    runs = [short_run_of(TYPICAL, trim) for trim in (40, 56, 64)] + [short_run_of(TYPICAL, 40, half=1)]
    fitted = fit_parameters(runs)
    for name in ModelParameters.NAMES:
        assert getattr(fitted, name) == pytest.approx(getattr(TYPICAL, name), rel=1e-6, abs=1e-9), name


def test_fit_needs_two_trims_and_a_half_unit_run():
    with pytest.raises(ValueError):
        fit_parameters([short_run_of(TYPICAL, 40), short_run_of(TYPICAL, 40, half=1)])
    with pytest.raises(ValueError):
        fit_parameters([short_run_of(TYPICAL, 40), short_run_of(TYPICAL, 56)])


def test_fit_rejects_parameters_out_of_range():
    for bad in (dict(gain_g=1.2), dict(decision_delay=-0.3), dict(ramp_lag=-1.0), dict(half_units=1.5)):
        wrong = scaled(1.0, **bad)
        runs = [short_run_of(wrong, trim) for trim in (40, 56)] + [short_run_of(wrong, 40, half=1)]
        with pytest.raises(DesignError):
            fit_parameters(runs)


def test_slower_ramp_with_more_trim_fails_in_both_orders():
    check_faster([64, 72], [2.7e6, 2.8e6])
    with pytest.raises(DesignError):
        check_faster([64, 72], [2.8e6, 2.7e6])
    with pytest.raises(DesignError):
        check_faster([72, 64], [2.7e6, 2.8e6])
    with pytest.raises(DesignError):
        check_faster([64, 72], [-2.7e6, -2.8e6])


def test_bracket_stays_in_range():
    assert bracket_codes(50) == [42, 58]
    assert bracket_codes(-30) == [0, 16]
    assert bracket_codes(150) == [111, 127]
    assert 64 not in bracket_codes(72)


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def test_model_search_matches_the_rule_on_its_equation(tmp_path):
    trims = []
    for scale in (0.8, 1.0, 1.25):
        parameters = scaled(scale)
        found = run_model(tmp_path / f"scale_{scale}", parameters)
        assert (found.trim, found.reference_code) == expected_search(parameters)
        assert found.cal_fault == 0
        assert found.calibration_us == pytest.approx(3.7425, abs=0.01)
        trim = found.trim
        assert found.pattern == [latched(parameters.delay(trim, code + 0.5, half=1)) for code in (1, 40, 85, 124)]
        trims.append(found.trim)
    # a slow ramp needs more trim
    assert trims[0] > trims[1] + 20 > trims[2] + 40


def test_model_search_waits_for_bias_good(tmp_path):
    parameters = scaled(1.0)
    settled = run_model(tmp_path / "settled", parameters)
    late = run_model(tmp_path / "late", parameters, bias_good=2e-6)
    assert (late.trim, late.reference_code) == (settled.trim, settled.reference_code)
    # the wait counts from the bias_good rise, 2 us after the run starts
    assert late.calibration_us - settled.calibration_us == pytest.approx(2.0, abs=0.05)


def test_model_search_at_the_ends_of_the_dac(tmp_path):
    slow = run_model(tmp_path / "slow", scaled(0.5))
    assert (slow.trim, slow.cal_fault) == (127, 1)
    fast = run_model(tmp_path / "fast", scaled(2.0))
    assert (fast.trim, fast.cal_fault) == (0, 1)


def test_find_trim_on_the_model(tmp_path):
    for scale in (0.8, 1.25):
        parameters = scaled(scale)
        calls = []

        def characterise(trim, half):
            calls.append((trim, half))
            return short_run_of(parameters, trim, half)

        found, fitted, runs = find_trim(characterise, lambda fit: run_model(tmp_path / f"{scale}", fit))
        assert (found.trim, found.reference_code) == expected_search(parameters)
        assert calls[0] == (64, 0) and 4 <= len(calls) <= 6
        assert set(calls) == set(runs)
        assert fitted.gain_g == pytest.approx(0.9, rel=1e-6)


def test_model_output_must_be_whole():
    good = ("calibration_us = 6.6225\nmodel_trim = 58\nmodel_reference_code = 112\nmodel_cal_fault = 0\n"
            "model_pattern = 1 40 85 124\nmodel_done = 1\n")
    assert model_result(good).trim == 58
    assert model_result(good).pattern == [1, 40, 85, 124]
    for bad in ("1 40 85", "1 40 85 128", "1 40 x 124"):
        with pytest.raises(SimulationError):
            model_result(good.replace("1 40 85 124", bad))
    with pytest.raises(SimulationError):
        model_result(good.replace("model_pattern = 1 40 85 124\n", ""))
    with pytest.raises(SimulationError):
        model_result(good.replace("model_done = 1\n", ""))
    with pytest.raises(SimulationError):
        model_result(good.replace("model_trim = 58\n", ""))
    with pytest.raises(SimulationError):
        model_result(good.replace("= 58", "= 5x8"))
    with pytest.raises(SimulationError):
        model_result(good.replace("= 58", "= 128"))
    with pytest.raises(SimulationError):
        model_result("model_error = cal_done not set\n" + good)


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------

def test_density_of_an_ideal_ramp():
    codes = [0] * 40 + [code for code in range(1, 127) for _ in range(32)] + [127] * 50
    hits, dnl, inl = code_density(codes)
    assert hits[5] == 32
    assert np.max(np.abs(dnl)) == pytest.approx(0.0)
    assert np.max(np.abs(inl)) == pytest.approx(0.0)


def test_density_finds_a_wide_and_a_missing_code():
    widths = {code: 32 for code in range(1, 127)}
    widths[40], widths[41] = 64, 0
    codes = [code for code, width in widths.items() for _ in range(width)]
    _, dnl, inl = code_density(codes)
    assert dnl[40] == pytest.approx(1.0)
    assert dnl[41] == pytest.approx(-1.0)
    assert inl[40] == pytest.approx(1.0)
    assert inl[41] == pytest.approx(0.0)
    with pytest.raises(SimulationError):
        code_density([0, 127])


def test_transfer_reading(tmp_path):
    good = tmp_path / "good.csv"
    good.write_text("input_lsb,code\n0.5,0\n1.5,1\n")
    assert read_transfer(good) == [(0.5, 0), (1.5, 1)]
    for name, text in (("header", "input,code\n0.5,0\n"), ("garbled", "input_lsb,code\n0.5,one\n"),
                       ("range", "input_lsb,code\n0.5,128\n"), ("empty", "input_lsb,code\n"),
                       ("wide", "input_lsb,code\n0.5,0,1\n"), ("narrow", "input_lsb,code\n0.5\n")):
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        with pytest.raises(SimulationError):
            read_transfer(path)
    with pytest.raises(SimulationError):
        read_transfer(tmp_path / "absent.csv")


def test_start_offset_known_answer():
    assert start_offset(TYPICAL) == pytest.approx(1.25 + 2.5 - 5.0)
    assert start_offset(TYPICAL, count_delay=3) == pytest.approx(1.25 + 2.5 - 7.5)
    assert start_offset(scaled(1.0, decision_delay=6.0)) == pytest.approx(2.25)
