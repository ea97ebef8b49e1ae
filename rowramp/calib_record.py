# ============================================================================
# calib_record.py: start-up search record and typ trim
# ============================================================================
import argparse
import datetime
import glob
import os
import sys

from rowramp.ngspice import SimulationError, read_figures

FIGURES = ("trim_code", "reference_code", "cal_fault", "calibration_us")
HEADER = "date_utc,corner,vdd_v,temp_c,trim_code,reference_code,cal_fault,calibration_us,run\n"


def whole_code(value, name):
    """A 7-bit code printed by ngspice as a float."""
    if value != int(value) or not 0 <= value <= 127:
        raise SimulationError(f"{name} is not a 7-bit code: {value}")
    return int(value)


def record_line(figures, corner, vdd, temp, when, run):
    trim = whole_code(figures["trim_code"], "trim_code")
    reference = whole_code(figures["reference_code"], "reference_code")
    fault = figures["cal_fault"]
    if fault not in (0.0, 1.0):
        raise SimulationError(f"cal_fault is not 0 or 1: {fault}")
    return (f"{when:%Y-%m-%dT%H:%M:%SZ},{corner},{vdd},{temp},{trim},{reference},"
            f"{int(fault)},{figures['calibration_us']:.4f},{run}\n")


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


def find_log(run_folder):
    logs = glob.glob(os.path.join(run_folder, "spec", "calib", "*", "run.log"))
    if len(logs) != 1:
        raise SimulationError(f"expected one calib run.log under {run_folder}, found {len(logs)}")
    return logs[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="record a make calib run")
    parser.add_argument("--run", required=True, help="signoff sim output folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", required=True, type=float)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--record", default="tests/cases/calib_record.csv")
    parser.add_argument("--typ-trim", default="tests/cases/typ_trim.spice")
    args = parser.parse_args(argv)

    log = find_log(args.run)
    with open(log) as handle:
        figures = read_figures(handle.read(), FIGURES)
    when = datetime.datetime.now(datetime.timezone.utc)
    line = record_line(figures, args.corner, args.vdd, args.temp, when, log)

    fresh = not os.path.exists(args.record)
    with open(args.record, "a") as handle:
        if fresh:
            handle.write(HEADER)
        handle.write(line)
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


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError) as error:
        print(f"make calib: {error}", file=sys.stderr)
        sys.exit(1)
