# ============================================================================
# ngspice.py: figures read from ngspice output
# ============================================================================
import math
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    """A simulation failed or its output cannot be read as figures."""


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
