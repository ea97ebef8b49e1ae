# ============================================================================
# rampfit.py: ramp deviation from a least-squares line
# ============================================================================
import numpy as np


def fit_line(times, volts, start_level, full_scale, low=0.05, high=0.95):
    """Least-squares line through the samples between low and high of full scale.

    The samples are chosen by their rise above start_level. Returns the
    slope, the offset and the residuals inside the span.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if times.shape != volts.shape or times.ndim != 1:
        raise ValueError("times and volts must be equal 1-D arrays")
    if full_scale <= 0:
        raise ValueError("full scale must be positive")
    rise = volts - start_level
    inside = (rise >= low * full_scale) & (rise <= high * full_scale)
    if inside.sum() < 10:
        raise ValueError("fewer than 10 samples inside the fitted span")
    if np.any(np.diff(times[inside]) <= 0):
        raise ValueError("times must increase")
    slope, offset = np.polyfit(times[inside], volts[inside], 1)
    if slope <= 0:
        raise ValueError("the ramp does not rise")
    residual = volts[inside] - (slope * times[inside] + offset)
    return float(slope), float(offset), residual


def deviation_pct(times, volts, start_level, full_scale, low=0.05, high=0.95):
    """Worst deviation from a straight line, as a share of full scale, and the slope."""
    slope, _, residual = fit_line(times, volts, start_level, full_scale, low, high)
    return float(np.max(np.abs(residual)) / full_scale * 100.0), slope
