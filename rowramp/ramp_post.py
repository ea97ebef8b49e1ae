# ============================================================================
# ramp_post.py: ramp linearity, start shift and rise
# ============================================================================
import os
import sys

import numpy as np

from rowramp.codes import COUNT_DELAY, HALF_PERIOD
from rowramp.ngspice import SimulationError, read_waveforms, value_at
from rowramp.rampfit import fit_line

# ----------------------------------------------------------------------------
# Count timing and data layout
# ----------------------------------------------------------------------------
CODES       = 128
HOLD_WIDTH  = 1e-9
GRID        = 50e-12
DATA_FILE   = "ramp.dat"
COLUMNS     = ["time", "ramp", "steer", "isum", "trip0", "trip1", "trip2", "trip3", "trip4"]


def load(path):
    """Columns of the ramp data file, as a dict of arrays."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path} is missing: the simulation wrote no ramp data")
    columns = read_waveforms(path, len(COLUMNS))
    return dict(zip(COLUMNS, columns))


def crossings(times, values, threshold):
    """Interpolated times of the rising and of the falling crossings."""
    times = np.asarray(times, dtype=float)
    above = np.asarray(values, dtype=float) > threshold
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        v0, v1 = values[index], values[index + 1]
        t0, t1 = times[index], times[index + 1]
        when = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
        (rising if above[index + 1] else falling).append(float(when))
    return rising, falling


def ramp_windows(times, steer):
    """(release, stop) of every complete steer pulse."""
    steer = np.asarray(steer, dtype=float)
    high, low = np.max(steer), np.min(steer)
    if high - low < 0.5:
        raise SimulationError("steer never switches, so no ramp was released")
    rising, falling = crossings(times, steer, 0.5 * (high + low))
    windows = []
    for release in rising:
        later = [stop for stop in falling if stop > release]
        if later:
            windows.append((release, later[0]))
    return windows


def held_level(times, volts, release, width=HOLD_WIDTH):
    """Mean ramp level over the last width before release."""
    if release - width < times[0]:
        raise SimulationError("the ramp is released before its held level was recorded")
    grid = np.linspace(release - width, release, 21)
    return float(np.mean(np.interp(grid, times, volts)))


def count_window(release):
    """Entry of code 0 and end of code 127, after the steering edge."""
    begin = release + COUNT_DELAY * HALF_PERIOD
    return begin, begin + CODES * HALF_PERIOD


def measure_ramp(times, volts, release, stop):
    """Held level, fitted line at release, rise, deviation and slope of one ramp.

    The deviation is taken against the rise over the count window as full
    scale, which is the 0.8 V input span seen on the ramp.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    begin, end = count_window(release)
    if stop < end - HALF_PERIOD:
        raise SimulationError(
            f"the ramp released at {release * 1e9:.1f} ns stops {(end - stop) * 1e9:.1f} ns "
            "before the end of the count")
    end = min(end, stop)
    start = held_level(times, volts, release)
    rise = value_at(times, volts, end) - value_at(times, volts, begin)
    if rise <= 0:
        raise SimulationError(
            f"the ramp released at {release * 1e9:.1f} ns does not rise "
            f"({rise * 1e3:.1f} mV over the count window); check that the DAC sinks from the summing node")
    grid = np.arange(release, stop, GRID)
    resampled = np.interp(grid, times, volts)
    slope, offset, residual = fit_line(grid, resampled, start, rise)
    return {
        "start":     start,
        "line":      slope * release + offset,
        "rise":      rise,
        "deviation": float(np.max(np.abs(residual))) / rise * 100.0,
        "slope":     slope,
    }


def first_trips(times, trips, release, stop, threshold):
    """Code at which each comparator output first rises during one ramp."""
    codes = []
    for trip in trips:
        rising, _ = crossings(times, trip, threshold)
        inside = [when for when in rising if release < when < stop]
        if inside:
            codes.append((inside[0] - release) / HALF_PERIOD - COUNT_DELAY)
    return codes


def figures(zero, full):
    """Figures of the zero-signal and the full-scale conversion."""
    return {
        "deviation_pct":      max(zero["deviation"], full["deviation"]),
        "deviation_zero_pct": zero["deviation"],
        "deviation_full_pct": full["deviation"],
        "start_shift_mv":     (full["start"] - zero["start"]) * 1e3,
        "line_shift_mv":      (full["line"] - zero["line"]) * 1e3,
        "ramp_rise_v":        min(zero["rise"], full["rise"]),
        "slope_v_per_us":     full["slope"] * 1e-6,
    }


def analyse(data):
    """Figures, and the trip codes and summing-node step of the full-scale ramp."""
    windows = ramp_windows(data["time"], data["steer"])
    if len(windows) != 2:
        raise SimulationError(
            f"found {len(windows)} complete ramps, expected 2 (zero signal, then full scale)")
    zero, full = (measure_ramp(data["time"], data["ramp"], *window) for window in windows)

    threshold = 0.5 * np.max(data["steer"])
    trips = [data[f"trip{channel}"] for channel in range(5)]
    codes = first_trips(data["time"], trips, *windows[1], threshold)
    begin, end = count_window(windows[1][0])
    end = min(end, windows[1][1])
    step = value_at(data["time"], data["isum"], end) - value_at(data["time"], data["isum"], begin)
    return figures(zero, full), {"trip_codes": codes, "isum_step": step}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ramp_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result, notes = analyse(load(os.path.join(folder, DATA_FILE)))
    except (SimulationError, ValueError) as error:
        print(f"ramp_post: {error}", file=sys.stderr)
        return 1

    codes = ", ".join(f"{code:.1f}" for code in notes["trip_codes"]) or "none"
    print(f"full-scale ramp: comparators trip at codes {codes}")
    print(f"full-scale ramp: summing node moves {notes['isum_step'] * 1e3:.3f} mV over the count")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
