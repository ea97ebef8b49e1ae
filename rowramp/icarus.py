# ============================================================================
# icarus.py: SystemVerilog benches compiled and run in Icarus
# ============================================================================
import subprocess
from pathlib import Path

from rowramp.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]

CONTROLLER = ("rtl/rowramp_ctrl.sv", "rtl/trip_latch.sv", "rtl/load_capture.sv")


def run_icarus(folder, name, sources, what, options=(), plusargs=(), limit=None):
    """Compile sources into folder/name.vvp and run it in folder; returns its output.

    The compiler's output goes to folder/compile.log and the run's to
    folder/name.log. A failed compile, a non-zero exit or a run past limit
    seconds (None: no limit) raises, naming what was run.
    """
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(program),
                               *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on {what}:\n{compiled.stderr.strip()}")
    try:
        ran = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                             cwd=folder, timeout=limit)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{what} ran past {limit} s") from error
    log = folder / f"{name}.log"
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"{what} failed (exit {ran.returncode}), see {log}")
    return ran.stdout
