import numpy as np
import pytest

from rowramp.rampfit import deviation_pct, fit_line


def ramp(bow):
    times = np.linspace(0, 320e-9, 641)
    rise = 2.25e6 * times
    # parabolic bow of the given peak, zero at both ends
    shape = 4 * (times / times[-1]) * (1 - times / times[-1])
    return times, 0.45 + rise + bow * shape


def test_straight_ramp_has_no_deviation():
    times, volts = ramp(0.0)
    deviation, slope = deviation_pct(times, volts, 0.45, 0.72)
    assert deviation < 1e-6
    assert slope == pytest.approx(2.25e6, rel=1e-6)


def test_line_offset_is_the_start():
    times, volts = ramp(0.0)
    slope, offset, residual = fit_line(times + 100e-9, volts, 0.45, 0.72)
    assert slope == pytest.approx(2.25e6, rel=1e-6)
    assert offset == pytest.approx(0.45 - 2.25e6 * 100e-9, abs=1e-6)
    assert np.max(np.abs(residual)) < 1e-9


def test_bow_scales_linearly():
    times, volts = ramp(0.0036)
    small, _ = deviation_pct(times, volts, 0.45, 0.72)
    times, volts = ramp(0.0072)
    large, _ = deviation_pct(times, volts, 0.45, 0.72)
    # a bow of 0.5% of full scale leaves about 0.3% after the fit
    assert 0.2 < small < 0.4
    assert large == pytest.approx(2 * small, rel=0.02)


def test_falling_ramp_and_bad_input():
    times, volts = ramp(0.0)
    with pytest.raises(ValueError):
        deviation_pct(times, 0.9 - (volts - 0.45), 0.9, -0.72)
    with pytest.raises(ValueError):
        deviation_pct(times[::-1], volts, 0.45, 0.72)
    with pytest.raises(ValueError):
        deviation_pct(times[:5], volts[:5], 0.45, 0.72)
