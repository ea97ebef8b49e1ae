# ============================================================================
# datasheet.py: doc/datasheet.rst and its plots from the last run
# ============================================================================
import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rowramp.codes import BITS, HALF_PERIOD, LSB
from rowramp.crossings import CROSSINGS
from rowramp.crossings import HEADER as CROSSINGS_HEADER
from rowramp.model import read_transfer as read_model_transfer
from rowramp.ngspice import SimulationError, read_figures
from rowramp.ramp_post import count_window, held_level, load, ramp_windows
from rowramp.rampfit import fit_line

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "signoff/rowramp.toml"
RUN     = "build/signoff/rowramp"
OUT     = "doc"
CASES   = "tests/cases"
COMMAND = "make datasheet (python3 -m rowramp.datasheet)"

TOP_CODE     = (1 << BITS) - 1
SPAN         = (TOP_CODE + 1) * LSB
LAYOUT_IMAGE = "ramp_integrator_layout.png"
PLOTS        = {
    "transfer":  "datasheet_transfer.png",
    "linearity": "datasheet_linearity.png",
    "ramp":      "datasheet_ramp.png",
}
PLOT_LIMIT   = 80_000    # bytes

TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CALIB_HEADER  = ["date_utc", "corner", "vdd_v", "temp_c", "trim_code", "reference_code",
                 "cal_fault", "calibration_us", "run"]
WHERE         = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>.+)"
                           r"| (?P<settings>\w+=\S+(?: \w+=\S+)*))?$")
EXTRACTED     = re.compile(r"^\* (\S+), extracted by ", re.MULTILINE)
VERDICT       = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*(?:: (.*))?$")
RAMP_FIGURES  = ("slope_v_per_us", "ramp_rise_v", "deviation_pct", "start_shift_mv")


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str
    cap:     str
    dvdd:    float


@dataclass
class Row:
    name:    str
    about:   str
    bench:   str
    corners: list
    unit:    str
    limit:   str


@dataclass
class Config:
    corners: list
    rows:    dict

    def corner_names(self):
        return [corner.name for corner in self.corners]


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path} is missing or unreadable: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from error


def read_config(root, path=CONFIG):
    """Corners and rows of a configuration and the files it includes, in that order."""
    top = load_toml(root / path)
    include = top.get("include", [])
    parts = [load_toml(root / name) for name in ([include] if isinstance(include, str) else include)]
    parts.append(top)

    corners, rows = [], {}
    try:
        for part in parts:
            for entry in part.get("corner", []):
                params = entry.get("params", {})
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), entry.get("res", "typical"),
                                      entry.get("cap", "typical"),
                                      float(params.get("dvdd", entry["vdd"]))))
        names = [corner.name for corner in corners]
        for part in parts:
            for entry in part.get("spec", []):
                bounds = [f"{word} {entry[key]:g}"
                          for key, word in (("min", "at least"), ("max", "at most")) if key in entry]
                rows[entry["name"]] = Row(entry["name"], entry.get("about", ""),
                                          entry["figure"].split(".")[0],
                                          list(entry.get("corners", names)), entry.get("unit", ""),
                                          ", ".join(bounds))
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{root / path}: a corner or row lacks a usable {error}") from error
    if not corners or not rows:
        raise DatasheetError(f"{root / path} defines no corners or no rows")
    return Config(corners, rows)


# ----------------------------------------------------------------------------
# Run results
# ----------------------------------------------------------------------------

@dataclass
class Status:
    limit:   str
    verdict: str


@dataclass
class Cell:
    values: list = field(default_factory=list)
    unit:   str = ""
    kind:   str = "corner"
    note:   str = ""


def markdown_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path, config):
    """Limit and verdict of every row, from signoff's table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path} is missing or unreadable: {error.strerror}") from error
    if len(lines) < 2 or markdown_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the header | {' | '.join(TABLE_HEADER)} |")

    by_about = {row.about: row.name for row in config.rows.values()}
    found = {}
    for line_number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = markdown_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{line_number}: not a row of {len(TABLE_HEADER)} cells")
        about, limit, _, unit, _, _, _, status = cells
        if about not in by_about:
            raise DatasheetError(f"{path}:{line_number}: '{about}' is no row of the configuration")
        verdict = next((word for word in ("met", "missed", "not measured") if status.startswith(word)), None)
        if verdict is None:
            raise DatasheetError(f"{path}:{line_number}: unknown status '{status}'")
        found[by_about[about]] = Status(f"{limit} {unit}".strip(), verdict)

    # a row added to the configuration after the run
    for name, row in config.rows.items():
        if name not in found:
            found[name] = Status(f"{row.limit} {row.unit}".strip(), "not in the run")
    return found


def read_values(path, config):
    """{(row, corner): Cell} from signoff's values.csv."""
    cells = {}
    for line_number, (name, where, text, unit, _) in read_csv(path, VALUES_HEADER):
        place = f"{path}:{line_number}"
        row = config.rows.get(name)
        if row is None:
            raise DatasheetError(f"{place}: '{name}' is no row of the configuration")
        match = WHERE.match(where)
        if not match or match["corner"] not in config.corner_names():
            raise DatasheetError(f"{place}: '{where}' names no corner of the configuration")
        value = parsed(path, line_number, text, float)
        if unit != row.unit:
            raise DatasheetError(f"{place}: unit '{unit}', the row's unit is '{row.unit}'")

        kind = ("sample" if match["sample"] else "statistic" if match["statistic"]
                else "settings" if match["settings"] else "corner")
        cell = cells.setdefault((name, match["corner"]), Cell(unit=unit, kind=kind))
        if cell.kind != kind or (kind == "corner" and cell.values):
            raise DatasheetError(f"{place}: a second value of {name} at {match['corner']}")
        if kind == "settings":
            cell.note = "; ".join(filter(None, (cell.note, match["settings"])))
        else:
            cell.note = match["statistic"] or ""
        cell.values.append(value)
    return cells


def format_value(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def cell_text(cell):
    """One value, or the range of a sampled row with its sample count."""
    unit = f" {cell.unit}" if cell.unit else ""
    if len(cell.values) == 1:
        return format_value(cell.values[0]) + unit
    if cell.kind == "settings":
        return " / ".join(format_value(value) for value in cell.values) + f"{unit} ({cell.note})"
    low, high = min(cell.values), max(cell.values)
    if cell.kind == "statistic":
        statistic = cell.note.replace("3sigma", "3 sigma")
        return f"{format_value(low)} to {format_value(high)}{unit} ({statistic})"
    return f"{format_value(low)} to {format_value(high)}{unit} ({len(cell.values)} samples)"


# benches that simulate no transistor netlist
LOGIC_SOURCES = {"model": "model",
                 "logic": "controller RTL in Icarus, around the model",
                 "flow":  "routed controller, OpenROAD flow on sky130hd"}


def row_source(run, row):
    """Model, schematic or extracted cells, read from the bench's netlists."""
    if row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench]
    folders = sorted(path for path in (Path(run) / "spec" / row.bench).glob("*") if path.is_dir())
    if not folders:
        return "not run"
    extracted = set()
    for folder in folders:
        netlist = folder / "cells.spice"
        try:
            extracted.update(EXTRACTED.findall(netlist.read_text()))
        except OSError as error:
            raise DatasheetError(f"{netlist} is missing, so the source of {row.name} "
                                 "is unknown") from error
    if extracted:
        return "extracted " + ", ".join(sorted(extracted)) + ", schematic rest"
    return "schematic"


# ----------------------------------------------------------------------------
# Run identity
# ----------------------------------------------------------------------------

@dataclass
class Identity:
    folder:  str
    verdict: str
    release: bool       # a --release run, which fails on every open item
    written: str
    commits: list       # short hashes, oldest first; None when git cannot tell
    changed: list


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError:
        return None


def git(root, arguments, data=None):
    done = subprocess.run(["git", "-C", str(root)] + arguments, input=data,
                          capture_output=True, check=True)
    return done.stdout


def blob_digests(root, blobs):
    """sha256 of each git blob, read in one cat-file batch."""
    output = git(root, ["cat-file", "--batch"], ("\n".join(blobs) + "\n").encode())
    digests, position = {}, 0
    for blob in blobs:
        end = output.index(b"\n", position)
        size = int(output[position:end].split()[2])
        digests[blob] = hashlib.sha256(output[end + 1:end + 1 + size]).hexdigest()
        position = end + 1 + size + 1
    return digests


def matching_commits(root, inputs, depth=40):
    """The newest run of commits whose files equal the run's inputs, oldest first."""
    tracked = sorted(path for path in inputs if not path.startswith("build/"))
    try:
        revisions = git(root, ["rev-list", f"--max-count={depth}", "HEAD"]).decode().split()
        trees = {}
        for revision in revisions:
            listing = git(root, ["ls-tree", "-r", revision, "--"] + tracked).decode()
            trees[revision] = {line.split("\t", 1)[1]: line.split()[2]
                               for line in listing.splitlines()}
        blobs = sorted({blob for tree in trees.values() for blob in tree.values()})
        digests = blob_digests(root, blobs) if blobs else {}
    except (OSError, subprocess.CalledProcessError, ValueError, IndexError):
        return None
    match = [all(digests.get(trees[revision].get(path)) == inputs[path] for path in tracked)
             for revision in revisions]
    if True not in match:
        return []
    start = match.index(True)
    stop = start
    while stop + 1 < len(match) and match[stop + 1]:
        stop += 1
    return [revision[:7] for revision in reversed(revisions[start:stop + 1])]


def run_identity(root, run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict, inputs = report["verdict"], report["inputs"]
        release = report.get("release", False)
        written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    except OSError as error:
        raise DatasheetError(f"{path} is missing or unreadable: {error.strerror}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} is not a signoff report with a verdict and inputs") from error
    if not isinstance(inputs, dict):
        raise DatasheetError(f"{path}: inputs is not a table of files")
    if not isinstance(release, bool):
        raise DatasheetError(f"{path}: release is not true or false")
    changed = sorted(name for name, value in inputs.items() if digest(Path(root) / name) != value)
    try:
        folder = str(Path(run).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        folder = str(run)
    return Identity(folder, verdict, release, f"{written:%Y-%m-%d %H:%M} UTC",
                    matching_commits(root, inputs), changed)


# ----------------------------------------------------------------------------
# Model, ramp and records
# ----------------------------------------------------------------------------

def read_csv(path, header):
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != header:
                raise DatasheetError(f"{path}: the header is not {','.join(header)}")
            rows = [(line_number, line) for line_number, line in enumerate(reader, 2) if line]
    except OSError as error:
        raise DatasheetError(f"{path} is missing or unreadable: {error.strerror}") from error
    for line_number, line in rows:
        if len(line) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(line)} fields, expected {len(header)}")
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def parsed(path, line_number, text, kind):
    try:
        value = kind(text)
    except ValueError:
        value = None
    if value is None or (kind is float and not math.isfinite(value)):
        raise DatasheetError(f"{path}:{line_number}: '{text}' is not a {kind.__name__}")
    return value


def read_transfer(path):
    """Input in LSB and code of each conversion of the model's slow ramp."""
    try:
        pairs = read_model_transfer(path)
    except SimulationError as error:
        raise DatasheetError(str(error)) from error
    return np.array([value for value, _ in pairs]), np.array([code for _, code in pairs])


def read_density(path):
    """Hits, DNL and INL of codes 0 to 127, in order."""
    rows = read_csv(path, ["code", "hits", "dnl_lsb", "inl_lsb"])
    if len(rows) != TOP_CODE + 1:
        raise DatasheetError(f"{path}: {len(rows)} codes, expected {TOP_CODE + 1}")
    hits, dnl, inl = [], [], []
    for expected, (line_number, (code, count, differential, integral)) in enumerate(rows):
        if parsed(path, line_number, code, int) != expected:
            raise DatasheetError(f"{path}:{line_number}: code {code}, expected {expected}")
        hits.append(parsed(path, line_number, count, int))
        dnl.append(parsed(path, line_number, differential, float))
        inl.append(parsed(path, line_number, integral, float))
    return np.array(hits), np.array(dnl), np.array(inl)


def signed_worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def read_model(run, corners):
    """{corner: (transfer, density)}, None for a file that the run did not write."""
    found = {}
    for corner in corners:
        folder = Path(run) / "spec" / "model" / corner
        transfer = folder / "transfer_delay2.csv"
        density = folder / "density_delay2.csv"
        found[corner] = (read_transfer(transfer) if transfer.exists() else None,
                         read_density(density) if density.exists() else None)
    return found


@dataclass
class Ramp:
    times:    np.ndarray
    rise:     np.ndarray
    fit_time: np.ndarray
    residual: np.ndarray
    figures:  dict


def read_ramp(folder):
    """Full-scale ramp above its held level, its line residual and post figures."""
    try:
        data = load(str(folder / "ramp.dat"))
        windows = ramp_windows(data["time"], data["steer"])
        if len(windows) != 2:
            raise SimulationError(f"{len(windows)} complete ramps, expected 2")
        release, stop = windows[1]
        start = held_level(data["time"], data["ramp"], release)
        begin, end = count_window(release)
        end = min(end, stop)
        span = (np.interp(end, data["time"], data["ramp"])
                - np.interp(begin, data["time"], data["ramp"]))
        grid = np.arange(release, stop, 50e-12)
        volts = np.interp(grid, data["time"], data["ramp"])
        _, _, residual = fit_line(grid, volts, start, span)
        lift = volts - start
        inside = (lift >= 0.05 * span) & (lift <= 0.95 * span)
        figures = read_figures((folder / "post.log").read_text(), RAMP_FIGURES)
    except OSError as error:
        raise DatasheetError(f"{folder}: {error.filename} is unreadable: {error.strerror}") from error
    except (SimulationError, ValueError) as error:
        raise DatasheetError(f"{folder}: the ramp data cannot be read: {error}") from error
    window = (data["time"] > release - 20e-9) & (data["time"] < stop + 20e-9)
    return Ramp((data["time"][window] - release), data["ramp"][window] - start,
                grid[inside] - release, residual / span * 100.0, figures)


def read_ramps(run, corners):
    found = {}
    for corner in corners:
        folder = Path(run) / "spec" / "ramp" / corner
        if (folder / "ramp.dat").exists():
            found[corner] = read_ramp(folder)
    return found


def read_calib_record(path):
    rows = []
    for line_number, line in read_csv(path, CALIB_HEADER):
        record = dict(zip(CALIB_HEADER, line))
        for name in ("vdd_v", "temp_c", "calibration_us"):
            parsed(path, line_number, record[name], float)
        for name in ("trim_code", "reference_code", "cal_fault"):
            parsed(path, line_number, record[name], int)
        rows.append(record)
    return rows


def read_verdicts(status):
    """{row: figure text or verdict} from a crossing's status field."""
    found = {}
    for part in re.split(r"; (?=row \w+, )", status):
        match = VERDICT.match(part)
        if not match:
            return None
        name, verdict, rest = match.groups()
        if verdict == "not measured":
            found[name] = "not measured"
            continue
        words = (rest or "").split(" (")[0].split()
        try:
            value = format_value(float(words[0]))
        except (IndexError, ValueError):
            return None
        text = " ".join([value] + words[1:2])
        found[name] = text if verdict == "met" else f"{text}, missed"
    return found


def read_crossings(path):
    """Newest runs of each crossing: (crossing, corner, settings, commit, date, {row: text})."""
    newest = {}
    for line_number, line in read_csv(path, CROSSINGS_HEADER):
        record = dict(zip(CROSSINGS_HEADER, line))
        key = record["crossing"]
        if key not in CROSSINGS:
            raise DatasheetError(f"{path}:{line_number}: unknown crossing '{key}'")
        if key not in newest or record["date_utc"] > newest[key]["date_utc"]:
            newest[key] = {"date_utc": record["date_utc"], "lines": []}
        if record["date_utc"] == newest[key]["date_utc"]:
            newest[key]["lines"].append((line_number, record))

    crossings = []
    for key in CROSSINGS:
        if key not in newest:
            continue
        rows, failed = {}, []
        for line_number, record in newest[key]["lines"]:
            if record["figure"] == "run":
                if record["status"].startswith("failed"):
                    failed.append(record["bench"])
                continue
            verdicts = read_verdicts(record["status"])
            if verdicts is None:
                raise DatasheetError(f"{path}:{line_number}: unreadable status '{record['status'][:60]}'")
            rows.update(verdicts)
        first = newest[key]["lines"][0][1]
        crossings.append((key, first["corner"], first["settings"], first["commit"],
                          first["date_utc"], rows, failed))
    return crossings


def read_pending(path):
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path} is missing or unreadable: {error.strerror}") from error
    for line_number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(maxsplit=1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{line_number}: '{line.strip()}' has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def readme_section(text, title, path):
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path} has no section '## {title}'")
    return match.group(1)


def read_readme(path):
    """Block diagram and pin section of the README, the pins as blocks.

    Each block is ("heading", text), ("paragraph", text), ("list", items)
    or ("table", rows), in the order of the README.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path} is missing or unreadable: {error.strerror}") from error
    diagram = re.search(r"```\n(.*?)```", readme_section(text, "1 Block diagram", path), re.DOTALL)
    if not diagram:
        raise DatasheetError(f"{path}: the block diagram section holds no diagram")

    blocks = []
    for block in re.split(r"\n\s*\n", readme_section(text, "2 Pins", path).strip()):
        lines = block.splitlines()
        if lines[0].startswith("### "):
            blocks.append(("heading", lines.pop(0)[4:].strip()))
        if not lines:
            continue
        if all(markdown_cells(line) for line in lines):
            rows = [markdown_cells(line) for line in lines if not set(line) <= set("|-: ")]
            if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
                raise DatasheetError(f"{path}: a table of the pin section is ragged")
            blocks.append(("table", rows))
        elif lines[0].startswith("* "):
            items = re.split(r"\n\* ", "\n".join(lines)[2:])
            blocks.append(("list", [" ".join(item.split()) for item in items]))
        else:
            blocks.append(("paragraph", " ".join(line.strip() for line in lines)))
    if not any(kind == "table" for kind, _ in blocks):
        raise DatasheetError(f"{path}: the pin section holds no table")
    return diagram.group(1).rstrip("\n"), blocks


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def figure(rows=1, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot, pyplot.subplots(rows, 1, figsize=(6.4, height), sharex=rows > 1)


def save(pyplot, shape, path):
    """PNG of the figure, quantised to a small palette to keep it small."""
    from PIL import Image
    buffer = io.BytesIO()
    shape[0].tight_layout()
    shape[0].savefig(buffer, format="png", dpi=90)
    pyplot.close(shape[0])
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=128, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT:
        raise DatasheetError(f"{path} is {size} bytes, over the {PLOT_LIMIT} byte limit")


def plot_transfer(model, path):
    pyplot, (fig, axis) = figure()
    for corner, (transfer, _) in model.items():
        if transfer is not None:
            axis.step(transfer[0], transfer[1], where="post", label=corner, linewidth=0.8)
    axis.plot([0, TOP_CODE + 1], [0, TOP_CODE + 1], color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("input above vbot (LSB)")
    axis.set_ylabel("code")
    axis.legend(fontsize=7)
    axis.grid(color="0.8", linewidth=0.5)
    save(pyplot, (fig, axis), path)


def plot_linearity(model, path):
    pyplot, (fig, axes) = figure(2, 4.4)
    codes = np.arange(TOP_CODE + 1)
    for corner, (_, density) in model.items():
        if density is not None:
            axes[0].plot(codes, density[1], linewidth=0.8, label=corner)
            axes[1].plot(codes, density[2], linewidth=0.8, label=corner)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(color="0.8", linewidth=0.5)
    save(pyplot, (fig, axes), path)


def plot_ramp(ramps, path):
    pyplot, (fig, axes) = figure(2, 4.4)
    for corner, ramp in ramps.items():
        axes[0].plot(ramp.times * 1e9, ramp.rise, linewidth=0.8, label=corner)
        axes[1].plot(ramp.fit_time * 1e9, ramp.residual, linewidth=0.8, label=corner)
    axes[0].set_ylabel("ramp above start (V)")
    axes[1].set_ylabel("from line (% FS)")
    axes[1].set_xlabel("time after the steering edge (ns)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(color="0.8", linewidth=0.5)
    save(pyplot, (fig, axes), path)


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def escape(text):
    text = re.sub(r"([\\*|])", r"\\\1", text)
    text = re.sub(r"`([^`]+)`", r"``\1``", text)
    return re.sub(r"_(?=\s|$|[.,;:)])", r"\\_", text)


def literal(text):
    return f"``{text}``"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 76:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + ([line] if line else []) + [""]


def pending_item(key):
    parts = key.split(":")
    if len(parts) == 3 and parts[1] == "spec":
        return f"row {literal(parts[2])}"
    return literal(key)


def identity_text(identity):
    kind = "release run (--release)" if identity.release else "signoff run"
    text = (f"The figures are those of the last {kind} of {CONFIG}, in {identity.folder}, "
            f"whose report was written at {identity.written} with the verdict {identity.verdict}.")
    if identity.release:
        text += " A release run fails on every item that is still open."
    if identity.commits is None:
        text += " The commit of the run could not be read from git."
    elif not identity.commits:
        text += " No recent commit holds the files that the run read."
    elif len(identity.commits) == 1:
        text += f" The files that the run read are those of commit {identity.commits[0]}."
    else:
        text += (f" The files that the run read are those of commit {identity.commits[0]}, "
                 f"and they are unchanged up to commit {identity.commits[-1]}.")
    if identity.changed:
        files = ", ".join(identity.changed)
        text += (f" The working tree now differs from the run in {files}, so a new run may give "
                 "other figures for the rows that read "
                 + ("it." if len(identity.changed) == 1 else "them."))
    return text


def renumbered(content):
    """README section 2 is section 3 of the datasheet, in cross-references."""
    if isinstance(content, list):
        return [renumbered(item) for item in content]
    return re.sub(r"\bsection 2\.(\d)", r"section 3.\1", content)


def design_sections(readme):
    diagram, pins = readme
    clock_mhz = 1 / (2 * HALF_PERIOD) / 1e6
    out = heading("1 Description", "=")
    out += paragraph(
        "rowramp bias is a SKY130 hard macro for a silicon-strip readout chip. It digitises four "
        f"held samples with one shared ramp, a {BITS}-bit Wilkinson conversion of "
        f"{format_value(SPAN)} V ({format_value(LSB * 1e3)} mV a code) counted on both edges of a "
        f"{format_value(clock_mhz)} MHz clock. A constant-gm reference and a 7-bit trim DAC set "
        "the ramp current, which a two-stage Miller OTA integrates on a MIM capacitor. Each channel "
        "compares its sample with the ramp in an auto-zeroed preamp comparator, and the Gray count "
        "is latched when the comparator trips. At start-up the controller searches the trim until "
        "a reference at 0.875 of full scale converts to code 112, which ties the ramp slope to "
        "the clock.")

    out += heading("2 Block diagram", "=")
    out += ["The blocks and their connections are shown below.", "", "::", ""]
    out += ["   " + line if line else "" for line in diagram.splitlines()] + [""]

    out += heading("3 Pins", "=")
    for kind, content in pins:
        content = renumbered(content)
        if kind == "heading":
            out += heading(re.sub(r"^2\.", "3.", content), "-")
        elif kind == "table":
            out += list_table([escape(cell) for cell in content[0]],
                              [[escape(cell) for cell in row] for row in content[1:]])
        elif kind == "list":
            for item in content:
                lines = paragraph(escape(item))
                out += ["* " + lines[0]] + ["  " + line for line in lines[1:-1]]
            out += [""]
        else:
            out += paragraph(escape(content))
    return out


def conditions_section(config):
    vdds = [corner.vdd for corner in config.corners]
    temps = [corner.temp for corner in config.corners]
    typical = config.corners[0]
    clock_mhz = 1 / (2 * HALF_PERIOD) / 1e6
    out = heading("4 Operating conditions", "=")
    out += paragraph("The macro is specified over the conditions below.")
    out += list_table(["Parameter", "Minimum", "Typical", "Maximum", "Unit"], [
        ["Supply, avdd and dvdd", format_value(min(vdds)), format_value(typical.vdd),
         format_value(max(vdds)), "V"],
        ["Temperature", format_value(min(temps)), format_value(typical.temp),
         format_value(max(temps)), "C"],
        ["Clock", "", format_value(clock_mhz), "", "MHz"],
        ["Input span above vbot", "0", "", format_value(SPAN), "V"],
        ["LSB", "", format_value(LSB * 1e3), "", "mV"],
        ["Resolution", "", str(BITS), "", "bit"],
    ])
    out += paragraph("Every row is held at the corners below. R and C name the corner of the "
                     "resistor and capacitor models.")
    out += list_table(["Corner", "MOS", "avdd (V)", "dvdd (V)", "Temperature (C)", "R", "C"],
                      [[literal(corner.name), corner.process, format_value(corner.vdd),
                        format_value(corner.dvdd), format_value(corner.temp), corner.res, corner.cap]
                       for corner in config.corners])
    return out


def results_grid(config, table, values):
    """Row name, a cell per corner and the verdict, for every row."""
    grid = []
    for name, row in config.rows.items():
        line = [name]
        for corner in config.corner_names():
            cell = values.get((name, corner))
            if cell is not None:
                line.append(cell_text(cell))
            elif corner in row.corners and table[name].verdict != "met":
                line.append(table[name].verdict)
            else:
                line.append("")
        grid.append(line + [table[name].verdict])
    return grid


def results_section(config, table, values, sources, identity):
    out = heading("5 Results", "=")
    out += paragraph(identity_text(identity))
    out += paragraph(
        "Each row of the specification is listed below with its limit, the netlist that its "
        "figure comes from and the bench folder under spec/ of the run. A row added to the "
        "configuration after the run is marked not in the run. A source that names an "
        "extracted cell simulates that cell from its extracted layout and every other block "
        "from its schematic, which signoff prints as met or missed on the schematic. Rows from "
        "the model come from the real-number model.")
    out += list_table(["Row", "Description", "Limit", "Source", "Run"],
                      [[literal(name), escape(row.about), escape(table[name].limit),
                        sources[name], literal(f"spec/{row.bench}/")]
                       for name, row in config.rows.items()])
    out += paragraph(
        "The figure of every row at each corner is given in the table below. A cell is empty "
        "where the row is not held at that corner, and a sampled row gives its range over the "
        "samples.")
    grid = results_grid(config, table, values)
    out += list_table(["Row"] + [literal(corner) for corner in config.corner_names()] + ["Status"],
                      [[literal(line[0])] + [escape(cell) for cell in line[1:]] for line in grid])
    return out


def model_section(corners, model):
    out = heading("6 Transfer and linearity", "=")
    transfers = [corner for corner in corners if model[corner][0] is not None]
    densities = [corner for corner in corners if model[corner][1] is not None]
    if not transfers and not densities:
        return out + paragraph(
            "The transfer curve, DNL and INL of the real-number model were not measured, because "
            "the run holds no transfer_delay2.csv or density_delay2.csv in spec/model/.")

    if transfers:
        out += paragraph("The model's transfer curve for a slow input ramp across the span is "
                         "plotted below for " + ", ".join(transfers) + ".")
        out += [f".. image:: {PLOTS['transfer']}", ""]
    else:
        out += paragraph("The model's transfer curve was not measured.")
    if densities:
        out += paragraph("The DNL and INL from the code density of that ramp are plotted below. "
                         "The end codes take the input beyond the span, so their DNL is "
                         "reported as zero.")
        out += [f".. image:: {PLOTS['linearity']}", ""]
        out += paragraph("The worst values of each corner are given in the table below.")
        rows = []
        for corner in densities:
            hits, dnl, inl = model[corner][1]
            rows.append([literal(corner), str(int(hits.sum())), format_value(signed_worst(dnl)),
                         format_value(signed_worst(inl)), str(int(np.sum(hits[1:TOP_CODE] == 0)))])
        out += list_table(["Corner", "Conversions", "Worst DNL (LSB)", "Worst INL (LSB)",
                           "Missing codes"], rows)
    else:
        out += paragraph("The model's DNL and INL were not measured.")
    absent = [corner for corner in corners if corner not in transfers or corner not in densities]
    if absent:
        out += paragraph("The model's files are missing at " + ", ".join(absent) + ".")
    return out


def ramp_section(corners, ramps):
    out = heading("7 Ramp", "=")
    if not ramps:
        return out + paragraph("The ramp waveform was not measured, because the run holds no "
                               "ramp.dat in spec/ramp/.")
    out += paragraph(
        "The full-scale ramp of the ramp bench is plotted below above its held start level, "
        "with its deviation from a least-squares line over 5 to 95% of its rise in the count "
        "window. The integrator is its extracted layout.")
    out += [f".. image:: {PLOTS['ramp']}", ""]
    out += paragraph("The figures that the bench printed for that ramp are given in the table below.")
    out += list_table(["Corner", "Slope (V/us)", "Rise over the count (V)", "Deviation (% FS)",
                       "Start shift (mV)"],
                      [[literal(corner)] + [format_value(ramps[corner].figures[name])
                                            for name in RAMP_FIGURES]
                       for corner in corners if corner in ramps])
    absent = [corner for corner in corners if corner not in ramps]
    if absent:
        out += paragraph("The run holds no ramp waveform at " + ", ".join(absent) + ".")
    return out


def record_sections(config, calib, crossings, pending):
    out = heading("8 Layout", "=")
    out += paragraph("The ramp integrator core is drawn, and every bench with the integrator "
                     "simulates its extraction. The picture below shows the core.")
    out += [f".. image:: {LAYOUT_IMAGE}", ""]

    out += heading("9 Start-up calibration", "=")
    out += paragraph(
        "The make calib target runs the whole start-up search on transistors and appends each "
        f"run to {CASES}/calib_record.csv, which also keeps the runs of earlier designs. The "
        "record is given in the table below, oldest first.")
    out += list_table(["Date (UTC)", "Corner", "Supply (V)", "Temperature (C)", "Trim code",
                       "Reference code", "cal_fault", "cal_done after reset (us)"],
                      [[record["date_utc"], literal(record["corner"]), record["vdd_v"],
                        record["temp_c"], record["trim_code"], record["reference_code"],
                        record["cal_fault"], format_value(float(record["calibration_us"]))]
                       for record in calib])

    out += heading("10 Crossings", "=")
    out += paragraph(
        "The make crossings target runs the short benches and the calibrated bench at the ends "
        "of the supply and temperature ranges that are not corners. The newest run of each "
        f"crossing in {CASES}/crossings_record.csv is described in the table below.")
    out += list_table(["Crossing", "Corner", "Settings", "Commit", "Date (UTC)"],
                      [[literal(key), literal(corner), settings, commit, date]
                       for key, corner, settings, commit, date, _, _ in crossings])
    names = [name for name in config.rows if any(name in rows for *_, rows, _ in crossings)]
    out += paragraph("The figures of those runs are given in the table below. A missed row is marked.")
    out += list_table(["Row"] + [literal(key) for key, *_ in crossings],
                      [[literal(name)] + [escape(rows.get(name, "")) for *_, rows, _ in crossings]
                       for name in names])
    failed = [f"{key} ({', '.join(benches)})" for key, *_, benches in crossings if benches]
    if failed:
        out += paragraph("These runs failed and gave no figures: " + "; ".join(failed) + ".")

    out += heading("11 Open items", "=")
    out += paragraph(
        "The rows and parts that are not yet met or built stand in signoff/pending. Each is "
        "listed below with its reason, as the file gives it.")
    out += list_table(["Item", "Reason"],
                      [[pending_item(key), escape(reason)] for key, reason in pending])
    return out


def render(inputs):
    title = "rowramp bias datasheet"
    out = [f".. Generated by {COMMAND} from the last signoff run",
           f".. of {CONFIG} and the records in {CASES}. Edits here are overwritten.", "",
           "=" * len(title), title, "=" * len(title), ""]
    corners = inputs.config.corner_names()
    out += design_sections(inputs.readme)
    out += conditions_section(inputs.config)
    out += results_section(inputs.config, inputs.table, inputs.values, inputs.sources,
                           inputs.identity)
    out += model_section(corners, inputs.model)
    out += ramp_section(corners, inputs.ramps)
    out += record_sections(inputs.config, inputs.calib, inputs.crossings, inputs.pending)
    return "\n".join(out).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

@dataclass
class Inputs:
    config:    Config
    table:     dict
    values:    dict
    sources:   dict
    identity:  Identity
    readme:    tuple
    model:     dict
    ramps:     dict
    calib:     list
    crossings: list
    pending:   list


def read_inputs(root, run):
    """Every file that the datasheet reads; a missing or garbled one raises."""
    config = read_config(root)
    corners = config.corner_names()
    return Inputs(
        config    = config,
        table     = read_table(run / "spec" / "table.md", config),
        values    = read_values(run / "spec" / "values.csv", config),
        sources   = {name: row_source(run, row) for name, row in config.rows.items()},
        identity  = run_identity(root, run),
        readme    = read_readme(root / "README.md"),
        model     = read_model(run, corners),
        ramps     = read_ramps(run, corners),
        calib     = read_calib_record(root / CASES / "calib_record.csv"),
        crossings = read_crossings(root / CASES / "crossings_record.csv"),
        pending   = read_pending(root / "signoff" / "pending"),
    )


def build(root, run, out):
    root, run, out = Path(root), Path(run), Path(out)
    inputs = read_inputs(root, run)
    if not (out / LAYOUT_IMAGE).exists():
        raise DatasheetError(f"{out / LAYOUT_IMAGE} is missing (make layout_png)")

    # plots; one that this run cannot draw is removed rather than left stale
    wanted = {
        "transfer":  any(transfer is not None for transfer, _ in inputs.model.values()),
        "linearity": any(density is not None for _, density in inputs.model.values()),
        "ramp":      bool(inputs.ramps),
    }
    drawers = {"transfer": plot_transfer, "linearity": plot_linearity, "ramp": plot_ramp}
    sources = {"transfer": inputs.model, "linearity": inputs.model, "ramp": inputs.ramps}
    written = []
    for name, path in PLOTS.items():
        if wanted[name]:
            drawers[name](sources[name], out / path)
            written.append(out / path)
        else:
            (out / path).unlink(missing_ok=True)

    (out / "datasheet.rst").write_text(render(inputs))
    return [out / "datasheet.rst"] + written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.rst from the last signoff run")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--run", help=f"signoff run folder (default ROOT/{RUN})")
    parser.add_argument("--out", help=f"output folder (default ROOT/{OUT})")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        written = build(root, args.run or root / RUN, args.out or root / OUT)
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
