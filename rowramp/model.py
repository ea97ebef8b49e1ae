# ============================================================================
# model.py: block characterisation and the real-number model
# ============================================================================
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rowramp.codes import BITS, COUNT_DELAY, HALF_PERIOD, LSB
from rowramp.icarus import CONTROLLER, run_icarus
from rowramp.ngspice import (DesignError, SimulationError, bench_environment, crossing, fill,
                             read_figures, read_run, run_ngspice, value_at)

ROOT = Path(__file__).resolve().parents[1]

TOP_CODE     = (1 << BITS) - 1
TARGET_CODE  = 112
MSB_TRIAL    = 1 << (BITS - 1)
COUNT_DELAYS = (1, 2)

# ----------------------------------------------------------------------------
# Interface timing
# ----------------------------------------------------------------------------
# The short runs time everything from the clock edge that raises steer. In
# the whole circuit steer leaves d_cosim 10 ps after that edge, and a trip
# reaches its latch 20 ps after it crosses the bridge threshold.
COSIM_DELAY  = 10e-12
BRIDGE_DELAY = 20e-12
BRIDGE_HIGH  = 0.6
BRIDGE_LOW   = 0.4

# ----------------------------------------------------------------------------
# Short runs
# ----------------------------------------------------------------------------
SLOPE_STEER = 35e-9
SLOPE_STOP  = SLOPE_STEER + 325e-9
SLOPE_RISE  = (0.05, 0.65)
BRACKET     = 8

# channels 0 to 3 and the calibration channel, in LSB above vbot
CHANNEL_INPUTS = (1.5, 40.5, 85.5, 124.5, 0.7 / LSB)
CALIBRATION    = 4

# columns of slope.dat
RAMP, STEER, TRIPS = 1, 2, slice(3, 8)
PREAMP_PLUS  = (8, 10, 12, 14, 16)
PREAMP_MINUS = (9, 11, 13, 15, 17)
SLOPE_COLUMNS = 18

# Parameters outside these bounds are not a circuit that works.
GAIN_RANGE     = (0.5, 1.0)
HALF_RANGE     = (0.2, 0.8)
LARGEST_DELAY  = 10e-9
FIT_RESIDUAL   = 0.5     # LSB, model against its own short runs


def trim_fields(trim, half=0):
    if not 0 <= trim <= TOP_CODE or half not in (0, 1):
        raise ValueError(f"trim {trim} half {half} is not a DAC setting")
    fields = {f"TRIM{bit}": (trim >> bit) & 1 for bit in range(BITS)}
    fields["HALF"] = half
    return fields


def ramp_line(times, volts, start, stop, rise=SLOPE_RISE):
    """Slope, start time and held level of a ramp released at start.

    The line is fitted while the ramp rises from rise[0] to rise[1] above
    its level at start, within start to stop, on at least ten samples. The
    start time is where the line leaves the held level.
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
    slope, intercept = np.polyfit(times[inside], volts[inside], 1)
    if slope <= 0:
        raise DesignError("the ramp falls in its fit window")
    return float(slope), float((base - intercept) / slope), base


@dataclass
class ShortRun:
    """One ramp of the core at a fixed DAC setting.

    Times count from the clock edge that raises steer. A delay is the trip
    at its latch: None when the channel never trips, negative when it was
    already high at the steering edge. A decision is the time at which the
    preamp inputs cross, and rise the ramp's lift above its held level there.
    """
    trim: int
    half: int
    slope: float
    lag: float
    base: float
    delays: list
    decisions: list
    rises: list


def short_run_figures(columns, supply, trim, half, steer=SLOPE_STEER, stop=SLOPE_STOP):
    times = columns[0]
    edge = steer - COSIM_DELAY
    slope, start, base = ramp_line(times, columns[RAMP], steer, stop)
    delays, decisions, rises = [], [], []
    for channel in range(len(CHANNEL_INPUTS)):
        trip = columns[TRIPS][channel]
        if value_at(times, trip, steer) > BRIDGE_HIGH * supply:
            delays.append(-1.0)
        else:
            tripped = crossing(times, trip, BRIDGE_HIGH * supply, after=steer)
            delays.append(None if tripped is None else tripped + BRIDGE_DELAY - edge)
        difference = np.asarray(columns[PREAMP_PLUS[channel]]) - np.asarray(columns[PREAMP_MINUS[channel]])
        decided = crossing(times, difference, 0.0, after=steer)
        decisions.append(None if decided is None else decided - edge)
        rises.append(None if decided is None else value_at(times, columns[RAMP], decided) - base)
    return ShortRun(trim, half, slope, start - edge, base, delays, decisions, rises)


def short_run(folder, trim, half, cells, supply):
    """Run the slope deck at one DAC setting; returns the run and its seconds."""
    template = (ROOT / "benches" / "calibrated_slope.sp").read_text()
    fields = dict(cells, STEER_NS=f"{SLOPE_STEER * 1e9:g}", STOP_NS=f"{SLOPE_STOP * 1e9:g}",
                  DATA="slope.dat", **trim_fields(trim, half))
    seconds = run_ngspice(folder, fill(template, fields), "slope_run_done")
    columns = read_run(folder / "slope.dat", SLOPE_COLUMNS, SLOPE_STOP)
    return short_run_figures(columns, supply, trim, half), seconds


def bias_good_time(folder, cells):
    """bias_good rise after the start of the startup bench's supply ramp, in s.

    The startup deck runs as it stands, on this corner's header and netlist.
    """
    title, _, body = (ROOT / "benches" / "startup.sp").read_text().partition("\n")
    if ".endc" not in body:
        raise SimulationError("the startup deck has no control block")
    deck = (f"{title}\n.include {cells['HEADER']}\n.include {cells['NETLIST']}\n"
            + body.replace(".endc", 'echo "startup_run_done = 1"\n.endc', 1))
    run_ngspice(folder, deck, "startup_run_done")
    figures = read_figures((folder / "ngspice.log").read_text(), ["bg_us"])
    if not 0 < figures["bg_us"] < 20:
        raise DesignError(f"bias_good rises {figures['bg_us']:.3f} us after the supply ramp starts")
    return figures["bg_us"] * 1e-6


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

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


@dataclass
class ModelParameters:
    """Block parameters of the model, in the units that it takes."""
    slope_unit: float       # mV/us of ramp a DAC unit
    base_units: float       # DAC units always on
    half_units: float       # half-unit cell
    ramp_lag: float         # ns, steering edge to ramp start
    reset_level: float      # V, held start level
    gain_g: float           # charge-sharing gain
    offset: float           # mV, referred to the ramp
    decision_delay: float   # ns, preamp crossing to trip at the latch

    NAMES = {"slope_unit": "SLOPE_UNIT", "base_units": "BASE_UNITS", "half_units": "HALF_UNITS",
             "ramp_lag": "RAMP_LAG", "reset_level": "RESET_LEVEL", "gain_g": "GAIN_G",
             "offset": "OFFSET", "decision_delay": "DECISION_DELAY"}

    def slope(self, trim, half=0):
        """Ramp slope in V/s."""
        return self.slope_unit * 1e3 * (self.base_units + trim + half * self.half_units)

    def delay(self, trim, inputs_lsb, half=0):
        """Trip at the latch after the clock edge that raises steer, in s."""
        rise = self.gain_g * inputs_lsb * LSB + self.offset * 1e-3
        return (self.ramp_lag + self.decision_delay) * 1e-9 + rise / self.slope(trim, half)

    def defines(self):
        return [f"-Pmodel_bench.{self.NAMES[name]}={getattr(self, name):.9g}" for name in self.NAMES]


def fit_parameters(runs):
    """Model parameters from short runs of the transistor core.

    runs holds runs with the half-unit cell off at two or more trims, and one
    with it on. The slope is a line in the trim (the DAC is I_u (base +
    trim)), the lag and held level are means over the runs, the decision
    delay is the mean time from the preamp crossing to the trip, and g and
    the offset are a line through the ramp's rise at each crossing against
    the input.
    """
    plain = sorted((run for run in runs if run.half == 0), key=lambda run: run.trim)
    halves = [run for run in runs if run.half == 1]
    if len({run.trim for run in plain}) < 2:
        raise ValueError("the slope needs two trim codes with the half-unit cell off")
    if not halves:
        raise ValueError("the half-unit cell needs a run with it on")
    check_faster([run.trim for run in plain], [run.slope for run in plain])
    per_code, at_zero = np.polyfit([run.trim for run in plain], [run.slope for run in plain], 1)
    half_units = float(np.mean([(run.slope - (at_zero + per_code * run.trim)) / per_code for run in halves]))

    lags = [run.lag for run in runs]
    pairs = [(delay - decision, rise, CHANNEL_INPUTS[channel] * LSB)
             for run in runs
             for channel, (delay, decision, rise) in enumerate(zip(run.delays, run.decisions, run.rises))
             if delay is not None and delay > 0 and decision is not None]
    if len({inputs for _, _, inputs in pairs}) < 2:
        raise DesignError(f"{len(pairs)} channel decisions in the short runs, two inputs are needed")
    decision_delay = float(np.mean([delay for delay, _, _ in pairs]))
    gain_g, offset = np.polyfit([inputs for _, _, inputs in pairs], [rise for _, rise, _ in pairs], 1)

    parameters = ModelParameters(
        slope_unit=float(per_code) * 1e-3, base_units=float(at_zero / per_code), half_units=half_units,
        ramp_lag=float(np.mean(lags)) * 1e9, reset_level=float(np.mean([run.base for run in runs])),
        gain_g=float(gain_g), offset=float(offset) * 1e3, decision_delay=decision_delay * 1e9)
    check_parameters(parameters)
    return parameters


def check_parameters(parameters):
    """A parameter outside its physical range is a failed characterisation."""
    problems = []
    if not parameters.base_units > 0:
        problems.append(f"base_units {parameters.base_units:.1f} is not positive")
    if not HALF_RANGE[0] <= parameters.half_units <= HALF_RANGE[1]:
        problems.append(f"half_units {parameters.half_units:.3f} is outside {HALF_RANGE}")
    for name in ("ramp_lag", "decision_delay"):
        value = getattr(parameters, name)
        if not 0 < value < LARGEST_DELAY * 1e9:
            problems.append(f"{name} {value:.3f} ns is outside 0 to {LARGEST_DELAY * 1e9:g} ns")
    if not GAIN_RANGE[0] < parameters.gain_g <= GAIN_RANGE[1]:
        problems.append(f"gain_g {parameters.gain_g:.4f} is outside {GAIN_RANGE}")
    if problems:
        raise DesignError("characterisation out of range: " + "; ".join(problems))


def start_offset(parameters, count_delay=COUNT_DELAY):
    """Ramp lag plus decision delay past the count start, in ns.

    A code's edge lies this much late against the count, so it leaves
    (offset / 2.5 ns)(1 - code / 112) LSB after calibration.
    """
    return parameters.ramp_lag + parameters.decision_delay - count_delay * HALF_PERIOD * 1e9


def fit_residuals(parameters, runs):
    """Model against each short run on the calibration channel's trip, in LSB."""
    residuals = []
    for run in runs:
        delay = run.delays[CALIBRATION]
        if delay is not None and delay > 0:
            predicted = parameters.delay(run.trim, CHANNEL_INPUTS[CALIBRATION], run.half)
            residuals.append((run.trim, run.half, (delay - predicted) / HALF_PERIOD))
    return residuals


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
MODEL_SOURCES = ("model/rowramp_model.sv", "model/model_bench.sv", *CONTROLLER)
MODEL_FIGURES = ("calibration_us", "model_trim", "model_reference_code", "model_cal_fault")


@dataclass
class ModelRun:
    trim: int
    reference_code: int
    calibration_us: float
    cal_fault: int
    pattern: list
    log: str


def run_model(folder, parameters, transfer=None, bias_good=0.0):
    """Compile the model with these parameters and run it from reset.

    bias_good is its rise after the supply ramp starts, in s. With transfer,
    the bench also writes the code-density runs, one file a count delay,
    named from that stem.
    """
    plusargs = [f"+transfer={transfer}"] if transfer else []
    options = parameters.defines() + [f"-Pmodel_bench.BIAS_GOOD_NS={bias_good * 1e9:.6g}"]
    text = run_icarus(folder, "model", MODEL_SOURCES, "the model", options=options, plusargs=plusargs)
    return model_result(text)


def model_result(text):
    """The search's result from the model bench's output."""
    for line in text.splitlines():
        if line.startswith("model_error"):
            raise SimulationError(f"the model run: {line.split('=', 1)[-1].strip()}")
    if "model_done = 1" not in text:
        raise SimulationError("the model run stopped before its end")
    figures = read_figures(text, MODEL_FIGURES)
    trim, code, fault = (figures[name] for name in ("model_trim", "model_reference_code", "model_cal_fault"))
    if not all(value == int(value) for value in (trim, code, fault)) or not 0 <= trim <= TOP_CODE \
            or not 0 <= code <= TOP_CODE or fault not in (0, 1):
        raise SimulationError(f"the model printed trim {trim}, code {code}, cal_fault {fault}")
    return ModelRun(int(trim), int(code), figures["calibration_us"], int(fault), pattern_codes(text), text)


def pattern_codes(text):
    """The model's codes of the held pattern, channels 0 to 3."""
    lines = [line for line in text.splitlines() if line.startswith("model_pattern =")]
    if len(lines) != 1:
        raise SimulationError(f"the model printed {len(lines)} pattern lines, expected one")
    words = lines[0].split("=", 1)[1].split()
    if len(words) != 4 or not all(word.isdigit() and int(word) <= TOP_CODE for word in words):
        raise SimulationError(f"unreadable pattern codes: {lines[0]!r}")
    return [int(word) for word in words]


# ----------------------------------------------------------------------------
# Characterisation and search
# ----------------------------------------------------------------------------

def first_estimate(run):
    """Trim near the target from the MSB trial's run, to place the others.

    With no trip the rise is taken as 0.9 x 0.7 V, the calibration step
    after charge sharing, and the lag as zero.
    """
    target = (COUNT_DELAY + TARGET_CODE + 0.5) * HALF_PERIOD
    delay = run.delays[CALIBRATION]
    rise = run.slope * delay if delay is not None and delay > 0 else 0.9 * 0.7
    return (96 + run.trim) * (rise / target) / run.slope - 96


def bracket_codes(estimate, centre=MSB_TRIAL, width=BRACKET):
    """Two trim codes around an estimate, within 0..127 and apart from centre."""
    low = int(round(min(max(estimate, width), TOP_CODE - width))) - width
    codes = [low, low + 2 * width]
    return [code + 1 if code == centre else code for code in codes]


def find_trim(characterise, search, parallel=None, most=5):
    """Trim of the model's search on characterised block parameters.

    characterise(trim, half) gives a ShortRun and search(parameters) a
    ModelRun. The half-unit cell off, the runs are the MSB trial, two codes
    bracketing the first estimate, and one more while the search ends
    outside them, up to most in all; one more run has the cell on at the
    lower bracket. parallel(call, settings), if given, runs the bracket and
    the half-unit run together.
    """
    parallel = parallel or (lambda call, settings: [call(*setting) for setting in settings])
    runs = {(MSB_TRIAL, 0): characterise(MSB_TRIAL, 0)}
    bracket = bracket_codes(first_estimate(runs[(MSB_TRIAL, 0)]))
    settings = [(code, 0) for code in bracket] + [(bracket[0], 1)]
    runs.update(zip(settings, parallel(characterise, settings)))

    while True:
        parameters = fit_parameters(list(runs.values()))
        found = search(parameters)
        codes = sorted(trim for trim, half in runs if half == 0)
        if codes[0] <= found.trim <= codes[-1] or (found.trim, 0) in runs or len(codes) >= most:
            return found, parameters, runs
        runs[(found.trim, 0)] = characterise(found.trim, 0)


def describe(parameters, residuals, found):
    """Lines for the log: parameters, fit residuals and the model's search."""
    lines = ["parameters: " + ", ".join(f"{name} {getattr(parameters, name):.6g}"
                                        for name in ModelParameters.NAMES)]
    for trim, half, residual in residuals:
        lines.append(f"model residual at trim {trim:3d} half {half}: {residual:+.3f} LSB")
    lines += [line for line in found.log.splitlines() if line.startswith("conversion")]
    return lines


def characterised_search(folder, cells, supply, label="", workers=3, bias_good=0.0):
    """Characterise the core at this corner and run the model's search."""
    def characterise(trim, half):
        run, seconds = short_run(folder / f"slope_{trim:03d}_{half}", trim, half, cells, supply)
        delay = run.delays[CALIBRATION]
        shown = "no trip" if delay is None else f"trip {delay * 1e9:.2f} ns"
        print(f"slope run{label}, trim {trim:3d} half {half}: {run.slope * 1e-6:.4f} V/us, "
              f"lag {run.lag * 1e9:.2f} ns, {shown}, {seconds:.0f} s", flush=True)
        return run

    searches = []

    def search(parameters):
        searches.append(parameters)
        return run_model(folder / f"model_search_{len(searches)}", parameters, bias_good=bias_good)

    with ThreadPoolExecutor(workers) as pool:
        def parallel(call, settings):
            return list(pool.map(lambda setting: call(*setting), settings))
        found, parameters, runs = find_trim(characterise, search, parallel)

    residuals = fit_residuals(parameters, list(runs.values()))
    worst = max(abs(residual) for _, _, residual in residuals)
    for line in describe(parameters, residuals, found):
        print(line)
    if worst > FIT_RESIDUAL:
        raise DesignError(f"the model misses its own short runs by {worst:.2f} LSB "
                          f"(at most {FIT_RESIDUAL} LSB)")
    return found, parameters, runs


# ----------------------------------------------------------------------------
# Code density
# ----------------------------------------------------------------------------

def read_transfer(path):
    """(input_lsb, code) pairs of the model's slow input ramp."""
    pairs = []
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != ["input_lsb", "code"]:
                raise SimulationError(f"{path}: header is not input_lsb,code")
            for number, row in enumerate(reader, 2):
                try:
                    value_text, code_text = row
                    value, code = float(value_text), int(code_text)
                except ValueError as error:
                    raise SimulationError(f"{path}:{number}: unreadable row {row}") from error
                if not math.isfinite(value) or not 0 <= code <= TOP_CODE:
                    raise SimulationError(f"{path}:{number}: row {row} out of range")
                pairs.append((value, code))
    except OSError as error:
        raise SimulationError(f"no transfer data: {error}") from error
    if not pairs:
        raise SimulationError(f"{path} holds no conversions")
    return pairs


def code_density(codes):
    """Hits, DNL and INL of each code from a uniform input ramp.

    The end codes take the ramp beyond the span, so the mean width comes
    from codes 1 to 126, and their DNL is reported as zero. A code with no
    hit has DNL -1. INL is the running sum of DNL.
    """
    hits = np.bincount(np.asarray(codes, dtype=int), minlength=TOP_CODE + 1)
    if len(hits) > TOP_CODE + 1:
        raise ValueError("a code above the top code")
    inner = hits[1:TOP_CODE]
    if inner.sum() == 0:
        raise SimulationError("no conversion landed between the end codes")
    dnl = np.zeros(TOP_CODE + 1)
    dnl[1:TOP_CODE] = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    return hits, dnl, inl


def write_density(path, hits, dnl, inl):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "hits", "dnl_lsb", "inl_lsb"])
        for code in range(TOP_CODE + 1):
            writer.writerow([code, int(hits[code]), f"{dnl[code]:.4f}", f"{inl[code]:.4f}"])


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def main():
    found = bench_environment(["SIGNOFF_DVDD"])
    folder, supply = Path(found["SIGNOFF_DIR"]), float(found["SIGNOFF_DVDD"])
    cells = {"HEADER": found["SIGNOFF_HEADER"], "NETLIST": found["SIGNOFF_NETLIST"], "ROOT": ROOT}
    started = time.monotonic()

    bias_good = bias_good_time(folder / "startup", cells)
    result, parameters, _ = characterised_search(folder, cells, supply, bias_good=bias_good)

    # run once more with the slow input ramps, one a count delay
    final = run_model(folder / "model_density", parameters, transfer=folder / "transfer",
                      bias_good=bias_good)
    if (final.trim, final.reference_code) != (result.trim, result.reference_code):
        raise SimulationError("the density run's search differs from the search run")
    worst_dnl = worst_inl = 0.0
    for delay in COUNT_DELAYS:
        codes = [code for _, code in read_transfer(folder / f"transfer_delay{delay}.csv")]
        hits, dnl, inl = code_density(codes)
        write_density(folder / f"density_delay{delay}.csv", hits, dnl, inl)
        print(f"count delay {delay}: dnl {np.max(np.abs(dnl)):.4f} LSB, inl {np.max(np.abs(inl)):.4f} LSB")
        worst_dnl, worst_inl = max(worst_dnl, np.max(np.abs(dnl))), max(worst_inl, np.max(np.abs(inl)))

    print(f"{found['SIGNOFF_CORNER']}: model trim {result.trim}, reference code "
          f"{result.reference_code}, pattern codes {' '.join(str(code) for code in result.pattern)}, "
          f"{time.monotonic() - started:.0f} s")
    print(f"calibration_us = {result.calibration_us:.4f}")
    print(f"trim_code = {result.trim}")
    print(f"reference_code = {result.reference_code}")
    print(f"cal_fault = {result.cal_fault}")
    print(f"bias_good_us = {bias_good * 1e6:.4f}")
    print(f"dnl_lsb = {worst_dnl:.4f}")
    print(f"inl_lsb = {worst_inl:.4f}")
    print(f"slope_unit_mv_per_us = {parameters.slope_unit:.5f}")
    print(f"base_units = {parameters.base_units:.3f}")
    print(f"half_units = {parameters.half_units:.4f}")
    print(f"ramp_lag_ns = {parameters.ramp_lag:.4f}")
    print(f"reset_level_v = {parameters.reset_level:.5f}")
    print(f"gain_g = {parameters.gain_g:.5f}")
    print(f"offset_mv = {parameters.offset:.4f}")
    print(f"decision_delay_ns = {parameters.decision_delay:.4f}")
    print(f"start_offset_ns = {start_offset(parameters):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, DesignError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
