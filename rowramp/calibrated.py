# ============================================================================
# calibrated.py: slope-characterised trim and whole-circuit conversion
# ============================================================================
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from rowramp.codes import BITS, COUNT_DELAY, HALF_PERIOD, LSB, code_from_volts
from rowramp.ngspice import SimulationError, read_waveforms, run_batch, value_at

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Controller constants
# ----------------------------------------------------------------------------
TOP_CODE      = (1 << BITS) - 1
TARGET_CODE   = 112
MSB_TRIAL     = 1 << (BITS - 1)

# The short runs time the trip from the steering edge at the core pin. In
# the whole circuit that edge leaves d_cosim 10 ps after the clock edge
# that starts the count, and the trip reaches the latch 20 ps after it
# crosses the bridge threshold, so both are added to a measured delay.
COSIM_DELAY   = 10e-12
BRIDGE_DELAY  = 20e-12
BRIDGE_HIGH   = 0.6
BRIDGE_LOW    = 0.4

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
SLOPE_STEER   = 35e-9
SLOPE_STOP    = SLOPE_STEER + 325e-9
SLOPE_RISE    = (0.05, 0.65)
BRACKET       = 8
SETTLE        = 200e-9
CIRCUIT_STOP  = SETTLE + 1415e-9
OVER_STEP     = 925e-9
UNDER_RANGE_V = -0.025
UNDER_SELECT  = 1385e-9
UNDER_READ    = SETTLE + 1395e-9
OVER_READ     = SETTLE + UNDER_SELECT - 1e-9
TOP_SELECT    = 1400e-9
TOP_READ      = SETTLE + 1410e-9
REFERENCE_LAG = 5e-9
PATTERN_READS = tuple(SETTLE + when for when in (1010e-9, 990e-9, 975e-9, 960e-9))


class DesignError(RuntimeError):
    """The circuit ran but does not work as the design requires."""


# ----------------------------------------------------------------------------
# Count and search rule
# ----------------------------------------------------------------------------

def latched_code(delay, count_delay=COUNT_DELAY, half_period=HALF_PERIOD):
    """Code latched for a trip delay after the steering edge.

    Code n is entered count_delay + n half-periods after the steering edge,
    the count reads 0 before code 1, and a channel with no trip (delay None)
    reads the top code.
    """
    if delay is None:
        return TOP_CODE
    if not math.isfinite(delay):
        raise ValueError(f"trip delay {delay!r} is not a number")
    if delay < 0:
        return 0
    steps = math.floor(delay / half_period + 1e-9) - count_delay
    return min(max(steps, 0), TOP_CODE)


def search_trim(code_at):
    """Trim found by the controller's search, and its trials.

    code_at(trim) gives the calibration code of one trial with the
    half-unit cell off. Seven trials run from the MSB, and a trial bit is
    kept unless the code falls below the target, since more trim gives a
    faster ramp and a lower code.
    """
    trim = MSB_TRIAL
    trials = []
    for bit in range(BITS - 1, -1, -1):
        code = code_at(trim)
        if not 0 <= code <= TOP_CODE:
            raise ValueError(f"trial code {code} outside 0..{TOP_CODE}")
        kept = trim & ~(1 << bit) if code < TARGET_CODE else trim
        trials.append((trim, code, kept == trim))
        trim = kept | (1 << (bit - 1)) if bit else kept
    return trim, trials


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def crossing(times, values, level, after=0.0, rising=True):
    """First crossing of level after a time, linearly interpolated, or None."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    sign = 1.0 if rising else -1.0
    above = sign * (values - level) >= 0
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        if times[index] <= after:
            continue
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if found > after:
            return float(found)
    return None


def ramp_slope(times, volts, start, stop, rise=SLOPE_RISE):
    """Least-squares slope of the ramp while it rises through a window.

    The window is rise[0] to rise[1] above the level at start, within
    start to stop, and must hold at least ten samples.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    base = value_at(times, volts, start)
    lift = volts - base
    inside = (times >= start) & (times <= stop) & (lift >= rise[0]) & (lift <= rise[1])
    if inside.sum() < 10:
        end = value_at(times, volts, stop) - base
        raise DesignError(f"the ramp does not rise through {rise[0]:.2f} to {rise[1]:.2f} V "
                          f"(it moves {end * 1e3:+.1f} mV in the ramp phase)")
    slope, _ = np.polyfit(times[inside], volts[inside], 1)
    return float(slope)


def check_faster(codes, slopes):
    """More trim must give a faster ramp (design review R9)."""
    pairs = sorted(zip(codes, slopes))
    for (low_code, low_slope), (high_code, high_slope) in zip(pairs, pairs[1:]):
        if low_code == high_code:
            raise ValueError(f"trim code {low_code} characterised twice")
        if not 0 < low_slope < high_slope:
            raise DesignError(f"trim {high_code} gives {high_slope * 1e-6:.3f} V/us against "
                              f"{low_slope * 1e-6:.3f} V/us at trim {low_code}: more trim "
                              "must give a faster rising ramp")


# ----------------------------------------------------------------------------
# Slope model
# ----------------------------------------------------------------------------

class SlopeModel:
    """Ramp slope against trim, and trip delay against slope.

    The DAC current is I_u (96 + code), so the slope is fitted as a line in
    the code. The trip delay is a fixed start lag plus comparator delay and
    a rise over the slope, fitted on the codes where the calibration
    channel tripped.
    """

    def __init__(self, codes, slopes, delays):
        if len(codes) != len(slopes) or len(codes) != len(delays):
            raise ValueError("codes, slopes and delays must pair up")
        if len(set(codes)) < 2:
            raise ValueError("the slope needs two trim codes")
        check_faster(codes, slopes)
        self.per_code, self.at_zero = np.polyfit(np.asarray(codes, float), np.asarray(slopes, float), 1)

        tripped = [(slope, delay) for slope, delay in zip(slopes, delays) if delay is not None]
        if len(tripped) < 2:
            raise DesignError(f"the calibration channel tripped at {len(tripped)} of {len(codes)} "
                              "characterised trim codes, two are needed")
        inverse = np.array([1.0 / slope for slope, _ in tripped])
        measured = np.array([delay for _, delay in tripped])
        self.rise, self.lag = np.polyfit(inverse, measured, 1)
        if self.rise <= 0:
            raise DesignError("the trip delay does not grow as the ramp slows")

    def slope(self, trim):
        return self.at_zero + self.per_code * trim

    def delay(self, trim):
        slope = self.slope(trim)
        if slope <= 0:
            raise DesignError(f"the fitted slope at trim {trim} is not positive")
        return self.lag + self.rise / slope

    def code(self, trim):
        return latched_code(self.delay(trim))


def first_estimate(code, slope, delay):
    """Trim near the target from one short run, to place the others.

    With no trip the rise is taken as 0.9 x 0.7 V, the calibration step
    after charge sharing, and the lag as zero.
    """
    target = (COUNT_DELAY + TARGET_CODE + 0.5) * HALF_PERIOD
    rise = slope * delay if delay is not None and delay > 0 else 0.9 * 0.7
    return (96 + code) * (rise / target) / slope - 96


def bracket_codes(estimate, centre=MSB_TRIAL, width=BRACKET):
    """Two trim codes around an estimate, within 0..127 and apart from centre."""
    low = int(round(min(max(estimate, width), TOP_CODE - width))) - width
    codes = [low, low + 2 * width]
    return [code + 1 if code == centre else code for code in codes]


def find_trim(characterise, parallel=None):
    """Trim of the controller's search on a characterised slope model.

    characterise(trim) gives (slope, delay) of one short run. The codes are
    the MSB trial, two codes bracketing the first estimate, and one more
    while the search ends outside them, up to five in all. parallel(call,
    trims), if given, runs the two bracketing codes together.
    """
    parallel = parallel or (lambda call, trims: [call(trim) for trim in trims])
    runs = {MSB_TRIAL: characterise(MSB_TRIAL)}
    bracket = bracket_codes(first_estimate(MSB_TRIAL, *runs[MSB_TRIAL]))
    runs.update(zip(bracket, parallel(characterise, bracket)))

    while True:
        codes = sorted(runs)
        model = SlopeModel(codes, [runs[code][0] for code in codes], [runs[code][1] for code in codes])
        trim, trials = search_trim(model.code)
        if codes[0] <= trim <= codes[-1] or trim in runs or len(runs) > 4:
            return trim, trials, runs, model
        runs[trim] = characterise(trim)


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

FIELD = re.compile(r"@[A-Z][A-Z0-9_]*@")

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
set norefvalue
"""


def fill(template, fields):
    text = template
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    for line in text.splitlines():
        if not line.startswith("*") and FIELD.search(line):
            raise ValueError(f"unfilled template field in: {line.strip()}")
    return text


def trim_fields(trim):
    return {f"TRIM{bit}": (trim >> bit) & 1 for bit in range(BITS)}


def run_ngspice(folder, deck, marker):
    """Run one deck in its own folder; a failed or cut-short run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    started = time.monotonic()
    text = run_batch(folder, "deck.sp", "ngspice.log")
    for line in text.splitlines():
        lowered = line.lower()
        if "timestep too small" in lowered or "aborted" in lowered:
            raise SimulationError(f"ngspice in {folder}: {line.strip()}")
    if f"{marker} = 1" not in text:
        raise SimulationError(f"ngspice in {folder} stopped before its end")
    return time.monotonic() - started


def read_run(path, count, stop):
    """Columns of a wrdata file that must reach the stop time."""
    try:
        columns = read_waveforms(path, count)
    except OSError as error:
        raise SimulationError(f"no data from the run: {error}") from error
    if columns[0][-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {columns[0][-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    return columns


# ----------------------------------------------------------------------------
# Short runs
# ----------------------------------------------------------------------------

def slope_figures(columns, supply, steer=SLOPE_STEER, stop=SLOPE_STOP):
    """Slope and calibration trip delay of one short run.

    The delay is None when the channel never trips in the ramp phase, and
    negative when it was already high at the steering edge.
    """
    times, ramp, trip, _ = columns
    slope = ramp_slope(times, ramp, steer, stop)
    if value_at(times, trip, steer) > BRIDGE_HIGH * supply:
        return slope, -1.0
    tripped = crossing(times, trip, BRIDGE_HIGH * supply, after=steer)
    if tripped is None:
        return slope, None
    return slope, tripped - steer + BRIDGE_DELAY + COSIM_DELAY


def slope_run(folder, trim, cells, supply):
    template = (ROOT / "benches" / "calibrated_slope.sp").read_text()
    fields = dict(cells, STEER_NS=f"{SLOPE_STEER * 1e9:g}", STOP_NS=f"{SLOPE_STOP * 1e9:g}",
                  DATA="slope.dat", **trim_fields(trim))
    seconds = run_ngspice(folder, fill(template, fields), "slope_run_done")
    columns = read_run(folder / "slope.dat", 4, SLOPE_STOP)
    slope, delay = slope_figures(columns, supply)
    return slope, delay, seconds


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


def circuit_figures(columns, supply):
    """Codes and full-scale time of the reference, pattern and over-range runs."""
    times = columns[0]
    steers = []
    after = 0.0
    while True:
        edge = crossing(times, columns[STEER], supply / 2, after=after)
        if edge is None:
            break
        steers.append(edge)
        after = edge + 10e-9
    if len(steers) != 3:
        raise SimulationError(f"{len(steers)} steering edges, expected 3 (reference, pattern, over-range)")

    cal_done = crossing(times, columns[CAL_DONE], supply / 2)
    if cal_done is None:
        raise SimulationError("cal_done never rose after the trim load")
    reference = code_at(columns, CAL_BITS, cal_done + REFERENCE_LAG, supply)

    pattern_end = steers[1] + 326e-9
    over_end = steers[2] + 320e-9
    codes = []
    for when in PATTERN_READS:
        if not pattern_end < when < over_end:
            raise ValueError(f"read at {when * 1e9:.0f} ns is outside the pattern codes' window")
        codes.append(code_at(columns, CODE_BITS, when, supply))

    # transfer from the trip times of the pattern conversion
    trips = columns[TRIPS]
    effective = [effective_input(times, trip, steers[1], supply) for trip in trips[:len(PATTERN)]]
    gain_error, offset = transfer_line(PATTERN_INPUT, effective)
    margin = select_margin(times, trips, columns[SELECT], steers[1], supply)

    # Full-scale time. The latch of a channel that never trips reads 127
    # from arming on, and that code is final once the count enters 127 at
    # (count_delay + 127) half-periods. The controller registers the
    # latched codes at ramp end, 65 cycles after the steering edge, and the
    # code output is the first place where the top code shows. fullscale_ns
    # runs from the steering edge at the core pin to that output reading
    # 127 for the over-range channel.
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


def circuit_run(folder, trim, cells, supply):
    library = ROOT / "build" / "cosim" / "rowramp_ctrl.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing (make cosim)")
    template = (ROOT / "benches" / "calibrated_circuit.sp").read_text()
    fields = dict(cells, STOP_NS=f"{CIRCUIT_STOP * 1e9:g}", SETTLE_NS=f"{SETTLE * 1e9:g}",
                  OVER_NS=f"{OVER_STEP * 1e9:g}",
                  OVER_V=f"{OVER_RANGE_V:g}", UNDER_V=f"{UNDER_RANGE_V:g}",
                  UNDER_SELECT_NS=f"{UNDER_SELECT * 1e9:g}", TOP_SELECT_NS=f"{TOP_SELECT * 1e9:g}",
                  TOP_V=f"{TOP_INPUT * LSB:g}", DATA="circuit.dat",
                  **trim_fields(trim))
    seconds = run_ngspice(folder, fill(template, fields), "circuit_run_done")
    columns = read_run(folder / "circuit.dat", CIRCUIT_COLUMNS, CIRCUIT_STOP)
    return circuit_figures(columns, supply), seconds


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def bench_environment(extra=()):
    """The variables signoff sets for a command bench, checked.

    SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER are
    always needed, and the header and netlist must be files.
    """
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", *extra]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SimulationError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def main():
    found = bench_environment(["SIGNOFF_DVDD"])
    folder, supply = Path(found["SIGNOFF_DIR"]), float(found["SIGNOFF_DVDD"])
    cells = {"HEADER": found["SIGNOFF_HEADER"], "NETLIST": found["SIGNOFF_NETLIST"], "ROOT": ROOT}
    corner = found["SIGNOFF_CORNER"]

    # slope characterisation and search
    def characterise(trim):
        slope, delay, seconds = slope_run(folder / f"slope_{trim:03d}", trim, cells, supply)
        shown = "no trip" if delay is None else f"trip {delay * 1e9:.2f} ns"
        print(f"slope run, trim {trim:3d}: {slope * 1e-6:.4f} V/us, {shown}, {seconds:.0f} s", flush=True)
        return slope, delay

    trim, trials, runs, model = find_trim(characterise)
    codes = sorted(runs)

    print(f"model: lag {model.lag * 1e9:.2f} ns, rise {model.rise * 1e3:.1f} mV, "
          f"{model.per_code * 1e-3:.3f} mV/us a trim step")
    for code in codes:
        delay = runs[code][1]
        if delay is not None:
            print(f"model residual at trim {code:3d}: {(delay - model.delay(code)) / HALF_PERIOD:+.3f} LSB")
    for trial, code, kept in trials:
        print(f"trial {trial:07b}: predicted code {code:3d}, {'kept' if kept else 'dropped'}")
    centred = model.delay(trim + 0.5)
    print(f"{corner}: trim {trim}, predicted reference code {latched_code(centred)} "
          f"({centred / HALF_PERIOD - COUNT_DELAY:.2f} before rounding down) with the half-unit cell on")

    # whole circuit
    result, seconds = circuit_run(folder / "circuit", trim, cells, supply)
    codes = result["codes"]
    errors = [abs(code - want) for code, want in zip(codes, PATTERN)]
    top_error = abs(result["top"] - math.floor(TOP_INPUT))
    print("pattern codes: " + ", ".join(str(code) for code in codes)
          + f"; reference code {result['reference']}; code {result['top']} at {TOP_INPUT} LSB"
          + f"; circuit run {seconds:.0f} s")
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
    print(f"trim_code = {trim}")
    print(f"fullscale_ns = {result['fullscale'] * 1e9:.2f}")
    print(f"under_range_code = {result['under']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, DesignError, ValueError, OSError) as error:
        print(f"calibrated: {error}", file=sys.stderr)
        sys.exit(1)
