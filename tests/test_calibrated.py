# ============================================================================
# test_calibrated.py: whole-circuit figures and run readers
# ============================================================================
import numpy as np
import pytest

from rowramp.calibrated import (HELD_STOP, PATTERN_INPUT, SETTLE, STEER_LAG, circuit_figures, held_codes,
                                transfer_line)
from rowramp.codes import COUNT_DELAY, HALF_PERIOD
from rowramp.model import BRIDGE_DELAY
from rowramp.ngspice import (DesignError, SimulationError, bench_environment, crossing, fill, read_run,
                             run_ngspice)

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_crossing_edges_and_interpolation():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert crossing(times, values, 0.25) == pytest.approx(0.25)
    assert crossing(times, values, 0.25, after=1.0) == pytest.approx(2.25)
    assert crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    assert crossing(times, values, 2.0) is None


def bus(times, changes, supply=1.8):
    """Seven bit columns, most significant first, from (time, code) changes."""
    codes = np.zeros_like(times, dtype=int)
    for when, code in changes:
        codes[times >= when] = code
    return [np.where((codes >> (6 - bit)) & 1, supply, 0.0) for bit in range(7)]


STEERS = (237.5e-9, 697.5e-9, 1157.5e-9)


def trip_column(times, steer, effective):
    """A trip that rises 0.1 ns after the time of an effective input in LSB."""
    arming = steer - STEER_LAG
    rise = arming + (COUNT_DELAY + effective) * HALF_PERIOD - BRIDGE_DELAY
    return np.where(times >= rise - 0.05e-9, 1.8, 0.0)


def circuit_columns(over_code=127, pattern=(1, 40, 85, 124), under_code=0, top_code=126,
                    effective=PATTERN_INPUT, top_effective=126.5, pulses=()):
    times = np.arange(0, SETTLE + 1525e-9, 0.05e-9)
    steer = np.zeros_like(times)
    select = np.zeros_like(times)
    for start in STEERS:
        steer[(times >= SETTLE + start) & (times < SETTLE + start + 325e-9)] = 1.8
        select[(times >= SETTLE + start - 10e-9) & (times < SETTLE + start + 325e-9)] = 1.8
    cal_done = np.where(times >= SETTLE + 572.6e-9, 1.8, 0.0)
    cal = bus(times, [(SETTLE + 565.1e-9, 112)])
    # code_sel shows channel 3, 2, 1, then 0, as in the deck, and after the
    # over-range conversion channel 1 and then channel 2
    changes = [(1025.1e-9, pattern[3]), (1070e-9, pattern[2]), (1085e-9, pattern[1]),
               (1100e-9, pattern[0]), (1485.1e-9, over_code), (1495.1e-9, under_code),
               (1510.1e-9, top_code)]
    code = bus(times, [(SETTLE + when, code) for when, code in changes])
    pattern_steer = SETTLE + STEERS[1]
    over_steer = SETTLE + STEERS[2]
    trips = []
    for channel in range(5):
        trip = np.zeros_like(times)
        if channel < 4:
            live = (times >= pattern_steer) & (times < pattern_steer + 330e-9)
            trip = np.where(live, trip_column(times, pattern_steer, effective[channel]), 0.0)
        if channel == 2 and top_effective is not None:
            live = (times >= over_steer) & (times < over_steer + 330e-9)
            trip = np.maximum(trip, np.where(live, trip_column(times, over_steer, top_effective), 0.0))
        for pulsed, start, stop in pulses:
            if pulsed == channel:
                trip[(times >= pattern_steer - start) & (times < pattern_steer - stop)] = 1.8
        trips.append(trip)
    ramp = np.zeros_like(times)
    return np.array([times, steer, cal_done, *cal, *code, ramp, *trips, select])


def test_circuit_figures_known_answer():
    result = circuit_figures(circuit_columns(), 1.8)
    assert result["reference"] == 112
    assert result["codes"] == [1, 40, 85, 124]
    assert result["top"] == 126
    assert result["fullscale"] == pytest.approx(327.6e-9, abs=0.1e-9)
    assert result["effective"] == pytest.approx(list(PATTERN_INPUT), abs=0.03)
    assert result["gain_error"] == pytest.approx(0.0, abs=0.03)
    assert result["offset"] == pytest.approx(0.0, abs=0.03)
    assert result["select_margin"] == pytest.approx(10e-9 - STEER_LAG, abs=0.1e-9)


def test_circuit_figures_gain_and_offset_from_trip_times():
    # 1% fast gain and 0.4 LSB early
    effective = [1.01 * value - 0.4 for value in PATTERN_INPUT]
    result = circuit_figures(circuit_columns(effective=effective), 1.8)
    assert result["gain_error"] == pytest.approx(1.0, abs=0.03)
    assert result["offset"] == pytest.approx(-0.4, abs=0.03)


def test_full_scale_is_the_later_of_trip_and_register():
    # the top channel trips at 129.6 LSB, after the register shows 127
    result = circuit_figures(circuit_columns(top_effective=129.6), 1.8)
    assert result["fullscale"] == pytest.approx((COUNT_DELAY + 129.6) * HALF_PERIOD - STEER_LAG, abs=0.1e-9)
    with pytest.raises(DesignError):
        circuit_figures(circuit_columns(top_effective=None), 1.8)


def test_select_margin_takes_the_latest_pulse_in_either_order():
    # channel 0 pulses until 3 ns before the steering edge, channel 3 until 6 ns
    for pulses in (((0, 8e-9, 3e-9), (3, 9e-9, 6e-9)), ((3, 8e-9, 3e-9), (0, 9e-9, 6e-9))):
        result = circuit_figures(circuit_columns(pulses=pulses), 1.8)
        assert result["select_margin"] == pytest.approx(3e-9 - STEER_LAG, abs=0.1e-9)


def test_a_channel_high_at_the_steering_edge_fails():
    with pytest.raises(DesignError):
        circuit_figures(circuit_columns(pulses=((1, 8e-9, -1e-9),)), 1.8)


def test_transfer_line_known_answer_and_bad_input():
    assert transfer_line([1, 3], [2.0, 4.4]) == pytest.approx((20.0, 0.8))
    with pytest.raises(ValueError):
        transfer_line([1, 2, 3], [1, 2])
    with pytest.raises(ValueError):
        transfer_line([2, 2], [1, 3])


def test_circuit_figures_need_the_top_code():
    with pytest.raises(DesignError):
        circuit_figures(circuit_columns(over_code=126), 1.8)
    # a channel that already reads 127 shows no change to time
    with pytest.raises(DesignError):
        circuit_figures(circuit_columns(pattern=(127, 40, 85, 124)), 1.8)


def test_circuit_figures_need_zero_below_vbot():
    assert circuit_figures(circuit_columns(), 1.8)["under"] == 0
    with pytest.raises(DesignError):
        circuit_figures(circuit_columns(under_code=1), 1.8)


def test_circuit_figures_need_three_conversions():
    columns = circuit_columns()
    columns[1][columns[0] > SETTLE + 1000e-9] = 0.0
    with pytest.raises(SimulationError):
        circuit_figures(columns, 1.8)


def until(columns, stop):
    return columns[:, columns[0] <= stop]


def test_held_codes_known_answer_and_short_runs():
    result = held_codes(until(circuit_columns(pattern=(3, 41, 86, 120)), HELD_STOP), 1.8)
    assert (result["reference"], result["codes"]) == (112, [3, 41, 86, 120])
    # a run that ends before channel 0 is shown, or runs into the over-range
    # conversion, is not read
    with pytest.raises(ValueError):
        held_codes(until(circuit_columns(), SETTLE + 1110e-9), 1.8)
    with pytest.raises(SimulationError):
        held_codes(circuit_columns(), 1.8)


def test_held_codes_need_cal_done():
    columns = until(circuit_columns(), HELD_STOP)
    columns[2][:] = 0.0
    with pytest.raises(SimulationError):
        held_codes(columns, 1.8)


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------

def test_missing_short_and_garbled_data(tmp_path):
    with pytest.raises(SimulationError):
        read_run(tmp_path / "none.dat", 4, 1e-9)
    short = tmp_path / "short.dat"
    short.write_text("0 0.45 0 0\n0.5e-9 0.46 0 0\n")
    with pytest.raises(SimulationError):
        read_run(short, 4, 1e-9)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.45 0 0\n1e-9 nan 0 0\n")
    with pytest.raises(SimulationError):
        read_run(garbled, 4, 1e-9)
    torn = tmp_path / "torn.dat"
    torn.write_text("0 0.45 0 0\n1e-9 0.46 0\n")
    with pytest.raises(SimulationError):
        read_run(torn, 4, 1e-9)


def test_unfilled_template_field():
    assert fill("v1 a 0 @VALUE@\n", {"VALUE": 1}) == "v1 a 0 1\n"
    with pytest.raises(ValueError):
        fill("v1 a 0 @VALUE@\n", {})


DECK = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
{body}
.endc
.end
"""


def test_ngspice_failures(tmp_path):
    run_ngspice(tmp_path / "good", DECK.format(body="op\necho \"done = 1\"\nquit 0"), "done")
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path / "unfinished", DECK.format(body="op\nquit 0"), "done")
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path / "broken", DECK.format(body="op\nquit 1"), "done")
    with pytest.raises(SimulationError):
        run_ngspice(tmp_path / "garbled", DECK.replace("r2 b 0 1k", "r2 b 0 1k 3 4 5")
                    .format(body="op\necho \"done = 1\"\nquit 0"), "done")


def test_bench_environment_needs_every_variable_and_both_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_DVDD": "1.8"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert bench_environment(["SIGNOFF_DVDD"]) == values
    monkeypatch.delenv("SIGNOFF_DVDD")
    assert "SIGNOFF_DVDD" not in bench_environment()
    with pytest.raises(SimulationError):
        bench_environment(["SIGNOFF_DVDD"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(SimulationError):
        bench_environment()
