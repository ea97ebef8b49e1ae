# ============================================================================
# calibrated.py: model-searched trim and whole-circuit conversion
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

from rowramp.codes import BITS, COUNT_DELAY, HALF_PERIOD, LSB, code_from_volts
from rowramp.model import (BRIDGE_DELAY, BRIDGE_HIGH, BRIDGE_LOW, COSIM_DELAY, TARGET_CODE, TOP_CODE,
                           characterised_search, trim_fields)
from rowramp.ngspice import (DesignError, SimulationError, bench_environment, crossing, fill, read_run,
                             run_ngspice, value_at)

ROOT = Path(__file__).resolve().parents[1]

# The steering edge crosses half supply 40 ps into the bridge's 80 ps edge,
# so the clock edge that starts the count lies this far before it.
STEER_LAG     = COSIM_DELAY + 40e-12

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------
PATTERN       = (1, 40, 85, 124)
PATTERN_INPUT = tuple(code + 0.5 for code in PATTERN)
TOP_INPUT     = 126.5
OVER_RANGE_V  = 0.825
SETTLE        = 200e-9
CIRCUIT_STOP  = SETTLE + 1525e-9
OVER_STEP     = 1030e-9
UNDER_RANGE_V = -0.025
UNDER_SELECT  = 1495e-9
UNDER_READ    = SETTLE + 1505e-9
OVER_READ     = SETTLE + UNDER_SELECT - 1e-9
TOP_SELECT    = 1510e-9
TOP_READ      = SETTLE + 1520e-9
REFERENCE_LAG = 5e-9
PATTERN_READS = tuple(SETTLE + when for when in (1115e-9, 1095e-9, 1080e-9, 1065e-9))
HELD_STOP     = SETTLE + 1120e-9


# ----------------------------------------------------------------------------
# Whole circuit
# ----------------------------------------------------------------------------
# Column order of the circuit run's data file.
STEER, CAL_DONE = 1, 2
CAL_BITS  = slice(3, 10)
CODE_BITS = slice(10, 17)
TRIPS     = slice(18, 23)
SELECT    = 23
CIRCUIT_COLUMNS = 24


def code_at(columns, bits, when, supply):
    return code_from_volts([value_at(columns[0], column, when) for column in columns[bits]], supply)


def first_code_time(times, bit_columns, supply, code, after):
    """When a bus, read at half supply, first changes to a code after a time.

    The time is the crossing of the last bit to arrive, interpolated. A bus
    that already shows the code at that time gives None.
    """
    times = np.asarray(times, dtype=float)
    wanted = [(code >> (BITS - 1 - index)) & 1 for index in range(BITS)]
    levels = np.array([np.asarray(column) > supply / 2 for column in bit_columns])
    match = np.all(levels == np.array(wanted)[:, None], axis=0)
    arrivals = np.nonzero(match[1:] & ~match[:-1] & (times[1:] > after))[0] + 1
    if not arrivals.size:
        return None
    index = arrivals[0]
    arrival = times[index - 1]
    for column, bit, before in zip(bit_columns, wanted, levels[:, index - 1]):
        if before != bit:
            edge = crossing(times[index - 1:index + 1], np.asarray(column)[index - 1:index + 1],
                            supply / 2, rising=bool(bit))
            arrival = max(arrival, edge if edge is not None else times[index])
    return float(arrival)


def effective_input(times, trip, steer, supply):
    """Input in LSB at which a channel tripped, from its trip time.

    Code n is entered count_delay + n half-periods after the clock edge
    that raised steer, so a trip there is an effective input of exactly n.
    A channel already high at the steering edge, or one that never trips,
    raises.
    """
    if value_at(times, trip, steer) > BRIDGE_LOW * supply:
        raise DesignError(f"a channel is high at the steering edge ({steer * 1e9:.1f} ns)")
    tripped = crossing(times, trip, BRIDGE_HIGH * supply, after=steer)
    if tripped is None:
        raise DesignError(f"a channel never trips after the steering edge at {steer * 1e9:.1f} ns")
    delay = tripped + BRIDGE_DELAY - (steer - STEER_LAG)
    return delay / HALF_PERIOD - COUNT_DELAY


def transfer_line(inputs, effective):
    """Gain error in % and offset in LSB of effective = (1 + gain) input + offset."""
    inputs = np.asarray(inputs, dtype=float)
    effective = np.asarray(effective, dtype=float)
    if inputs.shape != effective.shape or inputs.size < 2 or np.ptp(inputs) == 0:
        raise ValueError("the transfer line needs two or more distinct inputs, paired")
    gain, offset = np.polyfit(inputs, effective, 1)
    return float((gain - 1) * 100), float(offset)


def select_margin(times, trips, select, steer, supply):
    """Time from the last spurious trip after the select edge to the arming edge.

    sel rises two cycles before steer, and the step on node P can pulse a
    channel near the bottom of the span. The latches arm on the clock edge
    that raises steer, and a trip still high there reads 0. With no pulse
    the margin is the whole time from the select edge.
    """
    arming = steer - STEER_LAG
    selected = crossing(times, select, supply / 2, after=steer - 20e-9)
    if selected is None or selected >= steer:
        raise SimulationError(f"no select edge in the 20 ns before the steering edge at {steer * 1e9:.1f} ns")
    last = selected
    times = np.asarray(times, dtype=float)
    window = (times >= selected) & (times <= arming)
    for trip in trips:
        high = np.asarray(trip, dtype=float)[window] > BRIDGE_LOW * supply
        if high.any():
            last = max(last, float(times[window][np.nonzero(high)[0][-1]]))
    return arming - last


def steering_edges(columns, supply, expected):
    times = columns[0]
    steers = []
    after = 0.0
    while True:
        edge = crossing(times, columns[STEER], supply / 2, after=after)
        if edge is None:
            break
        steers.append(edge)
        after = edge + 10e-9
    if len(steers) != len(expected):
        raise SimulationError(f"{len(steers)} steering edges, expected {len(expected)} "
                              f"({', '.join(expected)})")
    return steers


def reference_and_codes(columns, supply, pattern_steer, window_end):
    """Reference code after cal_done and the pattern's codes at their reads."""
    cal_done = crossing(columns[0], columns[CAL_DONE], supply / 2)
    if cal_done is None:
        raise SimulationError("cal_done never rose after the trim load")
    reference = code_at(columns, CAL_BITS, cal_done + REFERENCE_LAG, supply)

    pattern_end = pattern_steer + 331e-9
    codes = []
    for when in PATTERN_READS:
        if not pattern_end < when < window_end:
            raise ValueError(f"read at {when * 1e9:.0f} ns is outside the pattern codes' window")
        codes.append(code_at(columns, CODE_BITS, when, supply))
    return reference, codes


def held_codes(columns, supply):
    """Reference and pattern codes of a run that ends after the pattern reads."""
    steers = steering_edges(columns, supply, ("reference", "pattern"))
    reference, codes = reference_and_codes(columns, supply, steers[1], columns[0][-1])
    return {"reference": reference, "codes": codes, "steers": steers}


def circuit_figures(columns, supply):
    """Codes and full-scale time of the reference, pattern and over-range runs."""
    times = columns[0]
    steers = steering_edges(columns, supply, ("reference", "pattern", "over-range"))
    over_end = steers[2] + 320e-9
    reference, codes = reference_and_codes(columns, supply, steers[1], over_end)

    # transfer from the trip times of the pattern conversion
    trips = columns[TRIPS]
    effective = [effective_input(times, trip, steers[1], supply) for trip in trips[:len(PATTERN)]]
    gain_error, offset = transfer_line(PATTERN_INPUT, effective)
    margin = select_margin(times, trips, columns[SELECT], steers[1], supply)

    # Full-scale time. The latches freeze when the count enters 127 at
    # (count_delay + 127) half-periods and hold their contents 131
    # half-periods after the steering edge, and the code pins decode the
    # held contents. fullscale_ns runs from the steering edge at the core
    # pin to the code output reading 127 for the over-range channel.
    shown = first_code_time(times, columns[CODE_BITS], supply, TOP_CODE, after=over_end - 20e-9)
    if shown is None:
        before = code_at(columns, CODE_BITS, over_end - 20e-9, supply)
        final = code_at(columns, CODE_BITS, OVER_READ, supply)
        raise DesignError(f"the over-range channel (channel 0) reads {before} before and {final} "
                          f"after its ramp end, so the change to {TOP_CODE} was not seen")

    # Channel 2 sits at code 126.5 in the over-range conversion, so the ramp
    # must carry it across the top of the span. Its latch holds the count
    # from its trip on, and full scale is the later of that and the
    # register showing 127 for channel 0.
    top_trip = crossing(times, trips[2], BRIDGE_HIGH * supply, after=steers[2])
    if top_trip is None or top_trip > over_end + 10e-9:
        raise DesignError(f"channel 2 at code {TOP_INPUT} does not trip in the over-range ramp")
    top_code = code_at(columns, CODE_BITS, TOP_READ, supply)
    fullscale = max(shown, top_trip + BRIDGE_DELAY) - steers[2]

    # channel 1 sits below vbot in the over-range conversion and trips
    # before the count starts
    under = code_at(columns, CODE_BITS, UNDER_READ, supply)
    if under != 0:
        raise DesignError(f"channel 1 below vbot reads {under}, not 0")
    return {"reference": reference, "codes": codes, "fullscale": fullscale, "top": top_code,
            "under": under, "steers": steers, "effective": effective, "gain_error": gain_error,
            "offset": offset, "select_margin": margin}


def circuit_run(folder, trim, cells, supply, stop=CIRCUIT_STOP, figures=circuit_figures):
    """Whole circuit at one trim, read by figures(columns, supply) from 0 to stop."""
    library = ROOT / "build" / "cosim" / "rowramp_ctrl.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing (make cosim)")
    template = (ROOT / "benches" / "calibrated_circuit.sp").read_text()
    fields = dict(cells, STOP_NS=f"{stop * 1e9:g}", SETTLE_NS=f"{SETTLE * 1e9:g}",
                  OVER_NS=f"{OVER_STEP * 1e9:g}",
                  OVER_V=f"{OVER_RANGE_V:g}", UNDER_V=f"{UNDER_RANGE_V:g}",
                  UNDER_SELECT_NS=f"{UNDER_SELECT * 1e9:g}", TOP_SELECT_NS=f"{TOP_SELECT * 1e9:g}",
                  TOP_V=f"{TOP_INPUT * LSB:g}", DATA="circuit.dat",
                  **trim_fields(trim))
    seconds = run_ngspice(folder, fill(template, fields), "circuit_run_done")
    columns = read_run(folder / "circuit.dat", CIRCUIT_COLUMNS, stop)
    return figures(columns, supply), seconds


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def main():
    found = bench_environment(["SIGNOFF_DVDD"])
    folder, supply = Path(found["SIGNOFF_DIR"]), float(found["SIGNOFF_DVDD"])
    cells = {"HEADER": found["SIGNOFF_HEADER"], "NETLIST": found["SIGNOFF_NETLIST"], "ROOT": ROOT}
    corner = found["SIGNOFF_CORNER"]

    # characterisation and the model's search
    model, _, _ = characterised_search(folder, cells, supply)
    trim = model.trim
    print(f"{corner}: model trim {trim}, model reference code {model.reference_code}, "
          f"calibration {model.calibration_us:.3f} us")

    # whole circuit with that trim
    result, seconds = circuit_run(folder / "circuit", trim, cells, supply)
    codes = result["codes"]
    errors = [abs(code - want) for code, want in zip(codes, PATTERN)]
    top_error = abs(result["top"] - math.floor(TOP_INPUT))
    print("pattern codes: " + ", ".join(str(code) for code in codes)
          + f"; reference code {result['reference']}; code {result['top']} at {TOP_INPUT} LSB"
          + f"; circuit run {seconds:.0f} s")
    print("model pattern codes: " + ", ".join(str(code) for code in model.pattern)
          + f"; model reference code {model.reference_code}")
    print("effective inputs from trip times: "
          + ", ".join(f"{value:.2f}" for value in result["effective"]) + " LSB")
    print(f"channel_error_lsb = {max(errors + [top_error])}")
    print(f"top_error_lsb = {top_error}")
    print(f"offset_lsb = {result['offset']:.3f}")
    print(f"gain_error_pct = {result['gain_error']:.3f}")
    print(f"select_margin_ns = {result['select_margin'] * 1e9:.2f}")
    print(f"error_low_lsb = {errors[0]}")
    print(f"error_high_lsb = {errors[3]}")
    print(f"reference_error_lsb = {abs(result['reference'] - TARGET_CODE)}")
    print(f"model_reference_code = {model.reference_code}")
    print(f"model_difference_lsb = {abs(result['reference'] - model.reference_code)}")
    print(f"model_pattern_difference_lsb = {max(abs(code - want) for code, want in zip(codes, model.pattern))}")
    print(f"trim_code = {trim}")
    print(f"fullscale_ns = {result['fullscale'] * 1e9:.2f}")
    print(f"under_range_code = {result['under']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, DesignError, ValueError, OSError) as error:
        print(f"calibrated: {error}", file=sys.stderr)
        sys.exit(1)
