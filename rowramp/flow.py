# ============================================================================
# flow.py: controller OpenROAD flow and its routed timing
# ============================================================================
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"

CORES = 2
# The flow repairs the first two; the third is timed on the routed design.
CORNERS = ("slow", "fast", "fast_hot")
LOG_TAIL = 40
SHOWN_PROBLEMS = 10

# The tree builder names its buffers after the clock net with bare brackets
# (clkbuf_0_trip[4]), which the SPEF reader takes for bus bits, so the trip
# trees would lose their parasitics. The brackets are escaped as in every
# other instance name.
POST_CTS = r"""
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[regexp {(^|[^\\])\[} $name]} {
    $inst rename [string map {[ \\[ ] \\]} $name]
  }
}

set ::clock_tree_built 1
source $::env(ROWRAMP_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

# The SDC's port loads are timed only once the parasitics are read again.
CORNER_STA = """\
{liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > {paths}_max.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > {paths}_min.rpt
"""

DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
SDC_PROBLEM = re.compile(r"^(\[ERROR |Error: |\[WARNING STA-\d+\].*(not found|no valid objects))")
SETUP_PROBLEM = re.compile(r"^Warning: There (is|are) \d+ ")


class FlowError(RuntimeError):
    """The flow failed, or one of its reports cannot be read."""


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not finite")
    return value


def route_log_violations(text):
    """Violations left after the last pass of the detailed router."""
    counts = [match.group(1) for line in text.splitlines() if (match := DRT_COUNT.search(line))]
    if not counts:
        raise FlowError("route log: no violation count from the detailed router")
    count = number(counts[-1], "route log violation count")
    if count != int(count) or count < 0:
        raise FlowError(f"route log: violation count {counts[-1]!r} is not a count")
    return int(count)


def drc_report_violations(text):
    """Violations listed in the router's DRC report, each with its box."""
    kinds = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    boxes = sum(1 for line in text.splitlines() if line.strip().startswith("bbox ="))
    if kinds != boxes:
        raise FlowError(f"DRC report: {kinds} violations but {boxes} boxes")
    return kinds


def route_violations(log_text, report_text):
    """The router's final count, which its DRC report must agree with."""
    logged = route_log_violations(log_text)
    listed = drc_report_violations(report_text)
    if logged != listed:
        raise FlowError(f"the route log counts {logged} violations and the DRC report lists {listed}")
    return logged


def worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack, kind "max" (setup) or "min" (hold)."""
    found = [match.group(2) for line in text.splitlines()
             if (match := WORST_SLACK.match(line.strip())) and match.group(1) == kind]
    if not found:
        raise FlowError(f"timing report: no 'worst slack {kind}' line")
    return number(found[-1], f"worst slack {kind}")


def session_problems(text):
    """Lines of an STA session that void its figures (names that match nothing, unchecked paths)."""
    return [line.strip() for line in text.splitlines()
            if SDC_PROBLEM.match(line.strip()) or SETUP_PROBLEM.match(line.strip())]


def worst_over(values):
    """(name, value) of the smallest value of a {name: value} map."""
    if not values:
        raise FlowError("no corner was timed")
    name = min(values, key=lambda key: (values[key], key))
    return name, values[name]


def cell_summary(metrics):
    """(cell count, cell area in um2) of the finished design's metrics."""
    keys = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError("final metrics: missing " + ", ".join(missing))
    return int(metrics[keys[0]]), number(str(metrics[keys[1]]), keys[1])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    return Path(home)


def make_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def make_command(home, work, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", *targets]


def flow_variables(home, work, names):
    """Values of flow variables as the flow's make sees them."""
    command = make_command(home, work, "-s", *(f"print-{name}" for name in names))
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=make_environment())
    except OSError as error:
        raise FlowError(f"make could not start: {error}") from None
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        raise FlowError("flow variables not read: " + ", ".join(missing or names)
                        + f"\n{result.stderr.strip()}")
    return values


def tail(path, count=LOG_TAIL):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-count:])
    except OSError:
        return f"({path} not written)"


def run_logged(command, log, what, cwd=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd,
                                    env=make_environment())
    except OSError as error:
        raise FlowError(f"{what} could not start: {error}") from None
    if result.returncode:
        raise FlowError(f"{what} stopped with exit code {result.returncode}:\n{tail(log)}")


def run_flow(home, work):
    run_logged(make_command(home, work, "finish"), work / "flow.log", "the flow")


def read_text(path, what):
    try:
        return path.read_text(errors="replace")
    except OSError:
        raise FlowError(f"{what} missing: {path}") from None


def time_corner(work, results, corner, libraries):
    """(setup, hold) worst slack of the routed design with one corner's Liberty loaded."""
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"routed design missing: {path}")
    if not libraries.split():
        raise FlowError(f"no Liberty for the {corner} corner")
    script = work / f"sta_{corner}.tcl"
    script.write_text(CORNER_STA.format(
        liberty="\n".join(f"read_liberty {library}" for library in libraries.split()),
        odb=odb, spef=spef, sdc=SDC, paths=work / f"paths_{corner}"))
    log = work / f"sta_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log,
               f"{corner} timing", cwd=work)
    text = read_text(log, f"{corner} timing log")
    problems = session_problems(text)
    if problems:
        raise FlowError(f"{corner} timing: {len(problems)} lines void the session (see {log})\n"
                        + "\n".join(problems[:SHOWN_PROBLEMS]))
    return worst_slack(text, "max"), worst_slack(text, "min")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowramp.flow")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if options.out is None:
        raise FlowError("no run folder: give --out or run under signoff")
    started = time.monotonic()
    home = flow_home()

    # clean work folder
    work = options.out.resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "post_cts.tcl").write_text(POST_CTS)

    variables = flow_variables(home, work, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR",
                                            *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)])
    run_flow(home, work)
    results, logs, reports = (Path(variables[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))
    print(f"flow finished in {time.monotonic() - started:.0f} s", flush=True)

    # routing
    violations = route_violations(read_text(logs / "5_2_route.log", "route log"),
                                  read_text(reports / "5_route_drc.rpt", "route DRC report"))

    # timing, one corner a session
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = time_corner(work, results, corner,
                                                  variables[f"{corner.upper()}_LIB_FILES"])
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
              flush=True)
    setup_corner, setup_worst = worst_over(setup)
    hold_corner, hold_worst = worst_over(hold)

    try:
        metrics = json.loads(read_text(logs / "6_report.json", "final metrics"))
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics unreadable: {error}") from None
    cells, area = cell_summary(metrics)

    print(f"{cells} standard cells with taps, {area:.1f} um2; worst setup at {setup_corner}, "
          f"worst hold at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"wall time {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
