# ============================================================================
# calib_record.py: start-up search and power-up records, typ trim
# ============================================================================
import argparse
import datetime
import glob
import os
import sys

from rowramp.ngspice import SimulationError, read_figures

FIGURES = ("trim_code", "reference_code", "cal_fault", "calibration_us")
HEADER = "date_utc,corner,vdd_v,temp_c,trim_code,reference_code,cal_fault,calibration_us,run\n"

# The power-up record keeps failed runs too, with what went wrong.
POWERUP_FIGURES = FIGURES + ("bias_good_us", "first_steer_us", "cal_done_us")
POWERUP_HEADER = ("date_utc,commit,corner,vdd_v,temp_c,trim_code,reference_code,cal_fault,"
                  "calibration_us,bias_good_us,first_steer_us,cal_done_us,result,run\n")
TARGET_CODE = 112


def whole_code(value, name):
    """A 7-bit code printed by ngspice as a float."""
    if value != int(value) or not 0 <= value <= 127:
        raise SimulationError(f"{name} is not a 7-bit code: {value}")
    return int(value)


def checked_codes(figures):
    trim = whole_code(figures["trim_code"], "trim_code")
    reference = whole_code(figures["reference_code"], "reference_code")
    fault = figures["cal_fault"]
    if fault not in (0.0, 1.0):
        raise SimulationError(f"cal_fault is not 0 or 1: {fault}")
    return trim, reference, int(fault)


def record_line(figures, corner, vdd, temp, when, run):
    trim, reference, fault = checked_codes(figures)
    return (f"{when:%Y-%m-%dT%H:%M:%SZ},{corner},{vdd},{temp},{trim},{reference},"
            f"{fault},{figures['calibration_us']:.4f},{run}\n")


def powerup_result(figures):
    """'pass', or what the search got wrong."""
    trim, reference, fault = checked_codes(figures)
    problems = []
    if fault:
        problems.append(f"cal_fault at trim {trim}")
    if abs(reference - TARGET_CODE) > 1:
        problems.append(f"reference code {reference}")
    if not figures["bias_good_us"] < figures["first_steer_us"] < figures["cal_done_us"]:
        problems.append("bias_good, first steering edge and cal_done out of order")
    return "failed: " + "; ".join(problems) if problems else "pass"


def powerup_line(text, commit, corner, vdd, temp, when, run):
    """One record line from a run's output, a failed run included."""
    try:
        figures = read_figures(text, POWERUP_FIGURES)
        result = powerup_result(figures)
        values = [str(int(figures["trim_code"])), str(int(figures["reference_code"])),
                  str(int(figures["cal_fault"]))]
        values += [f"{figures[name]:.4f}" for name in POWERUP_FIGURES[3:]]
    except SimulationError as error:
        result = f"failed: {error}"
        values = [""] * 7
    result = result.replace(",", ";")
    return ",".join([f"{when:%Y-%m-%dT%H:%M:%SZ}", commit, corner, str(vdd), str(temp)]
                    + values + [result, run]) + "\n"


def trim_deck(trim, source):
    """Sources for trim_in6..trim_in0 that load this code, MSB first."""
    lines = [
        "* " + "=" * 76,
        "* typ_trim.spice: trim code for the typ bench, written by make calib",
        "* " + "=" * 76,
        f"* code {trim}, from {source}",
    ]
    for bit in range(6, -1, -1):
        level = "{dvdd}" if (trim >> bit) & 1 else "0"
        lines.append(f"vti{bit} trim_in{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def find_log(run_folder, bench="calib"):
    logs = glob.glob(os.path.join(run_folder, "spec", bench, "*", "run.log"))
    if len(logs) != 1:
        raise SimulationError(f"expected one {bench} run.log under {run_folder}, found {len(logs)}")
    return logs[0]


def append(record, header, line):
    fresh = not os.path.exists(record)
    with open(record, "a") as handle:
        if fresh:
            handle.write(header)
        handle.write(line)


def record_powerup(args, when):
    try:
        log = find_log(args.run, "powerup")
        with open(log) as handle:
            text = handle.read()
    except (SimulationError, OSError) as error:
        log, text = args.run, f"no run log: {error}"
    line = powerup_line(text, args.commit, args.corner, args.vdd, args.temp, when, log)
    append(args.record, POWERUP_HEADER, line)
    print(f"power-up: {line.strip()}; appended to {args.record}")
    return 0 if ",pass," in line else 1


def record_calib(args, when):
    log = find_log(args.run)
    with open(log) as handle:
        figures = read_figures(handle.read(), FIGURES)
    append(args.record, HEADER, record_line(figures, args.corner, args.vdd, args.temp, when, log))
    print(f"trim code {int(figures['trim_code'])}, reference code "
          f"{int(figures['reference_code'])}, cal_fault {int(figures['cal_fault'])}, "
          f"{figures['calibration_us']:.3f} us from reset; appended to {args.record}")

    # only the typical condition feeds the typ bench
    if args.corner == "tt" and args.vdd == 1.8 and args.temp == 27:
        source = f"make calib at tt, 1.8 V, 27 C on {when:%Y-%m-%d}"
        with open(args.typ_trim, "w") as handle:
            handle.write(trim_deck(int(figures["trim_code"]), source))
        print(f"wrote {args.typ_trim}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="record a make calib or make powerup run")
    parser.add_argument("--bench", choices=("calib", "powerup"), default="calib")
    parser.add_argument("--run", required=True, help="signoff sim output folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--commit", default="")
    parser.add_argument("--record", default="tests/cases/calib_record.csv")
    parser.add_argument("--typ-trim", default="tests/cases/typ_trim.spice")
    args = parser.parse_args(argv)

    when = datetime.datetime.now(datetime.timezone.utc)
    if args.bench == "powerup":
        return record_powerup(args, when)
    return record_calib(args, when)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError) as error:
        print(f"make calib: {error}", file=sys.stderr)
        sys.exit(1)
