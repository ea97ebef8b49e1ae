import numpy as np
import pytest

from rowramp import ramp_post
from rowramp.ngspice import SimulationError
from rowramp.ramp_post import (analyse, count_window, crossings, figures, held_level, load,
                               measure_ramp, ramp_windows)

SLOPE   = 2.25e6
RELEASE = (100e-9, 600e-9)
LENGTH  = 325e-9


def waveform(starts=(0.452, 0.452), slope=SLOPE, bow=0.0):
    """Two ramps from their held levels, with a parabolic bow of the given peak."""
    times = np.arange(0, 1000e-9, 20e-12)
    ramp = np.full_like(times, 0.45)
    steer = np.zeros_like(times)
    for release, start in zip(RELEASE, starts):
        hold = (times >= release - 50e-9) & (times < release)
        ramp[hold] = start
        on = (times >= release) & (times < release + LENGTH)
        elapsed = times[on] - release
        shape = 4 * (elapsed / LENGTH) * (1 - elapsed / LENGTH)
        ramp[on] = start + slope * elapsed + bow * shape
        steer[on] = 1.8
    return times, ramp, steer


def data(starts=(0.452, 0.452), slope=SLOPE, bow=0.0):
    times, ramp, steer = waveform(starts, slope, bow)
    columns = {"time": times, "ramp": ramp, "steer": steer, "isum": np.full_like(times, 0.45)}
    for channel in range(5):
        columns[f"trip{channel}"] = np.where(times > RELEASE[1] + 300e-9, 1.8, 0.0)
    return columns


def test_crossings_keep_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    rising, falling = crossings(times, np.array([0.0, 2.0, 2.0, 0.0]), 1.0)
    assert rising == pytest.approx([0.5])
    assert falling == pytest.approx([2.5])


def test_windows_and_count():
    times, _, steer = waveform()
    windows = ramp_windows(times, steer)
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(RELEASE[0], abs=20e-12)
    assert windows[0][1] - windows[0][0] == pytest.approx(LENGTH, abs=40e-12)
    begin, end = count_window(100e-9)
    assert begin == pytest.approx(105e-9)
    assert end == pytest.approx(425e-9)


def test_straight_ramp_known_answers():
    times, ramp, steer = waveform()
    release, stop = ramp_windows(times, steer)[0]
    result = measure_ramp(times, ramp, release, stop)
    assert result["start"] == pytest.approx(0.452, abs=1e-4)
    assert result["rise"] == pytest.approx(SLOPE * 320e-9, rel=1e-3)
    assert result["slope"] == pytest.approx(SLOPE, rel=1e-3)
    assert result["deviation"] < 0.01


def test_bow_is_a_share_of_the_rise():
    times, ramp, steer = waveform(bow=0.0036)
    release, stop = ramp_windows(times, steer)[0]
    result = measure_ramp(times, ramp, release, stop)
    # the same bow that rampfit's own test reads as 0.2 to 0.4%
    assert 0.2 < result["deviation"] < 0.4


def test_start_shift_sign_and_worst():
    low, high = analyse(data(starts=(0.4520, 0.4523)))[0], analyse(data(starts=(0.4523, 0.4520)))[0]
    assert low["start_shift_mv"] == pytest.approx(0.3, abs=0.01)
    assert high["start_shift_mv"] == pytest.approx(-0.3, abs=0.01)

    zero = {"start": 0.45, "line": 0.45, "rise": 0.72, "deviation": 0.1, "slope": SLOPE}
    full = {"start": 0.45, "line": 0.45, "rise": 0.70, "deviation": 0.3, "slope": SLOPE}
    assert figures(zero, full)["deviation_pct"] == pytest.approx(0.3)
    assert figures(full, zero)["deviation_pct"] == pytest.approx(0.3)
    assert figures(zero, full)["ramp_rise_v"] == pytest.approx(0.70)
    assert figures(full, zero)["ramp_rise_v"] == pytest.approx(0.70)


def test_dip_before_release_moves_only_the_held_level():
    columns = data()
    times = columns["time"]
    dip = (times > RELEASE[1] - 4e-9) & (times <= RELEASE[1])
    columns["ramp"][dip] -= 0.002
    result, _ = analyse(columns)
    assert result["start_shift_mv"] == pytest.approx(-2.0, abs=0.01)
    assert abs(result["line_shift_mv"]) < 0.01


def test_falling_or_missing_ramp_fails():
    times, ramp, steer = waveform(slope=-SLOPE)
    release, stop = ramp_windows(times, steer)[0]
    with pytest.raises(SimulationError, match="does not rise"):
        measure_ramp(times, ramp, release, stop)
    with pytest.raises(SimulationError):
        ramp_windows(times, np.zeros_like(times))
    single = data()
    single["steer"] = np.where(single["time"] < 500e-9, single["steer"], 0.0)
    with pytest.raises(SimulationError, match="complete ramps"):
        analyse(single)


def test_held_level_needs_data_before_release():
    times, ramp, _ = waveform()
    assert held_level(times, ramp, 600e-9) == pytest.approx(0.452)
    with pytest.raises(SimulationError):
        held_level(times, ramp, 0.5e-9)


def test_files(tmp_path, monkeypatch, capsys):
    columns = data()
    table = np.column_stack([columns[name] for name in ramp_post.COLUMNS])
    good = tmp_path / "good"
    good.mkdir()
    np.savetxt(good / "ramp.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(good))
    assert ramp_post.main() == 0
    assert "deviation_pct = " in capsys.readouterr().out

    with pytest.raises(SimulationError, match="missing"):
        load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "ramp.dat").write_text("0 0.45 0 0.45 0 0 0 0 0\n1e-9 0.45 x 0.45 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(garbled))
    assert ramp_post.main() == 1
    (garbled / "ramp.dat").write_text("")
    assert ramp_post.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert ramp_post.main() == 1
