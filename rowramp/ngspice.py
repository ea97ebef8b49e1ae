# ============================================================================
# ngspice.py: ngspice runs and the figures read from them
# ============================================================================
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    """A simulation failed or its output cannot be read as figures."""


class DesignError(RuntimeError):
    """The circuit ran but does not work as the design requires."""


def read_figures(text, names):
    """Return {name: float} for every name, from lines "name = number".

    The last value printed under a name wins, as ngspice repeats measures.
    A name that is missing, or printed with no number, raises.
    """
    if "simulation interrupted" in text.lower() or "aborted" in text.lower():
        raise SimulationError("the simulation was interrupted")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            value = match.group(2)
            try:
                number = float(value)
            except ValueError as error:
                raise SimulationError(f"{match.group(1)} is not a number: {value!r}") from error
            if not math.isfinite(number):
                raise SimulationError(f"{match.group(1)} is not finite: {value!r}")
            found[match.group(1)] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing from the simulation output: " + ", ".join(missing))
    return found


def read_columns(path, count):
    """Rows of floats from an ngspice wrdata file with count columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise SimulationError(f"{path}:{number}: {len(words)} columns, expected {count}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise SimulationError(f"{path}:{number}: unreadable line") from error
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows


def read_waveforms(path, count):
    """Columns of a wrdata file as arrays, time first.

    Every value must be finite and time must not run backwards.
    """
    rows = np.array(read_columns(path, count))
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    return rows.T


def value_at(times, values, when):
    """A waveform interpolated at one time inside its record."""
    times = np.asarray(times, dtype=float)
    if not times[0] <= when <= times[-1]:
        raise SimulationError(f"no data at {when * 1e9:.2f} ns")
    return float(np.interp(when, times, values))


def run_batch(folder, deck, log_name):
    """ngspice -b on a deck in folder; a non-zero exit or an error line raises.

    Returns the log text.
    """
    log = folder / log_name
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimulationError(f"ngspice {deck} in {folder} failed (exit {result.returncode}), "
                              f"see {log}:\n{tail}")
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise SimulationError(f"ngspice {deck} in {folder}: {line.strip()} (see {log})")
    return text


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


# ----------------------------------------------------------------------------
# Command benches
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
