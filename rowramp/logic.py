# ============================================================================
# logic.py: controller logic bench in Icarus
# ============================================================================
import os
import re
import sys
from pathlib import Path

from rowramp.icarus import CONTROLLER, run_icarus
from rowramp.ngspice import SimulationError

SOURCES    = ("model/rowramp_model.sv", "model/logic_bench.sv", *CONTROLLER)
FIGURES    = ("failures", "unknown_outputs")
END_MARKER = "logic_bench_end"
RUN_LIMIT  = 300          # s, the bench itself takes about a second
FIGURE     = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


def bench_result(text):
    """failures and unknown_outputs from the bench's output, as counts.

    The bench must have printed its end marker and each figure exactly once
    as a whole number. A logic_error line fails the run.
    """
    lines = text.splitlines()
    for line in lines:
        if line.startswith("logic_error"):
            raise SimulationError(f"the logic bench: {line.split('=', 1)[-1].strip()}")
    if END_MARKER not in (line.strip() for line in lines):
        raise SimulationError("the logic bench stopped before its end")
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise SimulationError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise SimulationError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SimulationError("missing from the logic bench: " + ", ".join(missing))
    return found


def run_bench(folder):
    """Compile and run the bench in folder; returns its output."""
    return run_icarus(folder, "logic", SOURCES, "the logic bench", options=("-Wall", "-Wno-timescale"),
                      limit=RUN_LIMIT)


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        raise SimulationError("give a run folder, or run under signoff with SIGNOFF_DIR set")
    text = run_bench(folder)
    figures = bench_result(text)
    for line in text.splitlines():
        match = FIGURE.match(line)
        if line.startswith(("FAIL", "case ")) and not (match and match.group(1) in FIGURES):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
