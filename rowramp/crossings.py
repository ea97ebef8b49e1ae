# ============================================================================
# crossings.py: short benches at the range crossings, recorded
# ============================================================================
import argparse
import concurrent.futures
import csv
import datetime
import glob
import os
import re
import subprocess
import sys
import tomllib

from rowramp.ngspice import FIGURE, SimulationError

CONFIG = "signoff/rowramp.toml"
HEADER = ["date_utc", "commit", "crossing", "corner", "settings", "bench", "figure", "value", "status", "run"]

# ----------------------------------------------------------------------------
# Crossings outside CI
# ----------------------------------------------------------------------------
# The passive crossings are corners of the configuration and run in CI.
# These are the other ends of the supply and temperature ranges, each on
# the corner whose process and passives it shares.
CROSSINGS = {
    "ff_hot_low_supply": ("ff_hot",  ("vdd=1.71", "dvdd=1.71")),
    "ff_cold_high":      ("ff_hot",  ("temp=-20",)),
    "ss_hot":            ("ss_cold", ("temp=85",)),
    "tt_cold":           ("tt",      ("temp=-20",)),
    "tt_hot":            ("tt",      ("temp=85",)),
}
BENCHES = ("startup", "supply_fall", "supply_disturb", "ota_loop", "sample_settle", "dac_temp", "calibrated", "model")


def figures_of(text):
    """Every "name = number" line, in order; a later value of a name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def failure_line(text):
    """The last line that says why a run failed, for the record."""
    words = ("error", "fail", "not found", "too small", "aborted", "interrupted", "missing")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in reversed(lines):
        if any(word in line.lower() for word in words):
            return line
    return lines[-1] if lines else "no output"


def pending_rows(path="signoff/pending"):
    """Row names listed as pending for the macro, whose misses are known."""
    names = set()
    with open(path) as handle:
        for line in handle:
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            if key.startswith("rowramp:spec:"):
                names.add(key.split(":", 2)[2])
    return names


def missed_rows(status, pending):
    """Status lines of rows that signoff did not print as met, less pending ones."""
    missed = []
    for line in status:
        name, _, verdict = line[len("row "):].partition(", ")
        if not verdict.startswith("met") and name not in pending:
            missed.append(line)
    return missed


def used_settings(bench, settings, config=CONFIG):
    """The settings that the bench can take.

    signoff refuses a supply setting that a deck never uses, and the supply
    decks of the reference have no logic supply, so a deck gets only the
    parameters it names in braces. The temperature reaches every deck
    through the corner's header, so it is always passed, and a command
    bench gets every setting.
    """
    with open(config, "rb") as handle:
        benches = {entry["name"]: entry for entry in tomllib.load(handle).get("bench", [])}
    if bench not in benches:
        raise SimulationError(f"{config} has no bench {bench}")
    deck = benches[bench].get("deck")
    if deck is None:
        return settings
    with open(deck) as handle:
        text = handle.read()
    return tuple(setting for setting in settings
                 if setting.split("=")[0] == "temp" or re.search(r"\{[^}]*\b" + re.escape(setting.split("=")[0]) + r"\b", text))


def run_one(crossing, bench, out_root, pending):
    corner, settings = CROSSINGS[crossing]
    settings = used_settings(bench, settings)
    out = os.path.join(out_root, crossing, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, capture_output=True, text=True)
    printed = done.stdout + done.stderr
    logs = sorted(glob.glob(os.path.join(out, "spec", bench, "*", "run.log"))
                  + glob.glob(os.path.join(out, "spec", bench, "*", "command.log")))
    text = ""
    for log in logs:
        with open(log, errors="replace") as handle:
            text += handle.read()
    rows = []
    figures = figures_of(text)
    status = [line.strip() for line in printed.splitlines() if line.startswith("row ")]
    missed = missed_rows(status, pending)
    if not figures or not status:
        reason = failure_line(text or printed)
        rows.append((bench, "run", "", f"failed: {reason}", logs[0] if logs else out))
    elif missed:
        rows.append((bench, "run", "", "missed: " + "; ".join(missed), logs[0] if logs else out))
    for name, value in figures.items():
        rows.append((bench, name, f"{value:.6g}", "; ".join(status), logs[0] if logs else out))
    return crossing, corner, " ".join(settings), rows


def source_commit():
    """The commit the runs were made from, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise SimulationError("git names no commit for the record: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+changes" if dirty else "")


def record_rows(results, when, commit):
    stamp = f"{when:%Y-%m-%dT%H:%M:%SZ}"
    for crossing, corner, settings, rows in results:
        for bench, figure, value, status, run in rows:
            yield [stamp, commit, crossing, corner, settings, bench, figure, value, status, run]


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the short benches at the crossings and record them")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="tests/cases/crossings_record.csv")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    args = parser.parse_args(argv)

    pending = pending_rows()
    commit = source_commit()
    jobs = [(crossing, bench) for crossing in (args.crossing or CROSSINGS) for bench in (args.bench or BENCHES)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, args.out, pending), jobs))

    when = datetime.datetime.now(datetime.timezone.utc)
    fresh = not os.path.exists(args.record)
    failed = 0
    with open(args.record, "a", newline="") as handle:
        writer = csv.writer(handle)
        if fresh:
            writer.writerow(HEADER)
        for row in record_rows(results, when, commit):
            writer.writerow(row)
            if row[6] == "run":
                failed += 1
                print(f"{row[2]} {row[5]}: {row[8]}")
    print(f"{len(jobs)} runs, {failed} failed or missed a row; appended to {args.record}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError) as error:
        print(f"make crossings: {error}", file=sys.stderr)
        sys.exit(1)
