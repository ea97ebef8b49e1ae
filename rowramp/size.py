# ============================================================================
# size.py: device widths from gm/ID tags and tables
# ============================================================================
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from rowramp.tables import (CORNERS, MODELS, ROOT, TableError, at_current_density,
                            at_gm_id, folder_name, read_table, table_name)

GRID_UM = 0.005
JUNCTION_UM = 0.29
UNITS = {"nA": 1e-9, "uA": 1e-6, "mA": 1e-3}

TAG = re.compile(r"^\*\s*size:(.*)$")
TAG_BODY = re.compile(r"^\s*gm/ID\s+(\d+(?:\.\d+)?)\s*,\s*(\d+(?:\.\d+)?)\s*(nA|uA|mA)\s*$")
PARAMETER = re.compile(r"\b(w|l|ad|as|pd|ps)=(\S+)", re.IGNORECASE)


class SizeError(RuntimeError):
    """A tag, device or table that make size cannot use."""


@dataclass
class Device:
    name: str
    model: str
    width: float
    length: float


@dataclass
class Sizing:
    path: Path
    tag_line: int
    gm_id: float
    current: float
    lines: list
    devices: list


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_tag(text):
    """(gm/ID, drain current in A) from the text after "size:"."""
    match = TAG_BODY.match(text)
    if not match:
        raise SizeError(f"unparsed tag {text.strip()!r}, expected e.g. 'gm/ID 12.5, 32 uA'")
    gm_id, current = float(match.group(1)), float(match.group(2)) * UNITS[match.group(3)]
    if gm_id <= 0 or current <= 0:
        raise SizeError(f"tag {text.strip()!r} needs a positive gm/ID and current")
    return gm_id, current


def parse_device(line):
    """Device on an instance line, or None for a line that is no instance."""
    words = line.split("$")[0].split()
    if not words or words[0][0].lower() not in "xm":
        return None
    parameters = {key.lower(): value for key, value in PARAMETER.findall(line.split("$")[0])}
    model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_")), None)
    if model not in MODELS:
        raise SizeError(f"unknown device {words[0]} ({model or 'no kit model'}), "
                        f"make size knows {', '.join(MODELS)}")
    try:
        return Device(words[0], model, float(parameters["w"]), float(parameters["l"]))
    except (KeyError, ValueError) as error:
        raise SizeError(f"device {words[0]} has no readable w= and l=") from error


def find_sizings(path, text):
    """Each tag in a file, with the device line below it and its copies.

    Lines that follow the tagged device directly with the same model, W and
    L are copies of it (mirror units, fingers) and take the same width.
    """
    lines = text.splitlines()
    sizings = []
    for number, line in enumerate(lines):
        match = TAG.match(line.strip())
        if not match:
            continue
        where = f"{path.name}:{number + 1}"
        try:
            gm_id, current = parse_tag(match.group(1))
        except SizeError as error:
            raise SizeError(f"{where}: {error}") from None
        if number + 1 >= len(lines):
            raise SizeError(f"{where}: tag at the end of the file")
        try:
            first = parse_device(lines[number + 1])
        except SizeError as error:
            raise SizeError(f"{where}: {error}") from None
        if first is None:
            raise SizeError(f"{where}: the line below the tag is no device")
        members, devices = [number + 1], [first]
        for follow in range(number + 2, len(lines)):
            try:
                device = parse_device(lines[follow])
            except SizeError:
                break
            if device is None or (device.model, device.width, device.length) != \
                    (first.model, first.width, first.length):
                break
            members.append(follow)
            devices.append(device)
        sizings.append(Sizing(path, number + 1, gm_id, current, members, devices))
    return sizings


# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------

def snap(width, grid=GRID_UM):
    return round(round(width / grid) * grid, 6)


def format_number(value, decimals=3):
    return f"{value:.{decimals}f}".rstrip("0").rstrip(".")


def width_for(table, gm_id, current, source="table"):
    """Width in um on the grid, and the table point at the target."""
    try:
        point = at_gm_id(table, gm_id, source)
    except TableError as error:
        raise SizeError(str(error)) from None
    return snap(current / point["id_per_w"]), point


def target_for(table, width, current, source="table", most=5):
    """Shortest gm/ID text that gives back width on the grid."""
    try:
        exact = at_current_density(table, current / width, source)["gm_id"]
    except TableError as error:
        raise SizeError(str(error)) from None
    for decimals in range(1, most + 1):
        text = format_number(exact, decimals)
        if width_for(table, float(text), current, source)[0] == snap(width):
            return text
    raise SizeError(f"no gm/ID with {most} decimals gives back W = {width:g} in {source}")


def rewrite(line, width):
    """Device line with w, ad, as, pd and ps set for a new width.

    Runs of spaces after a changed value shrink or grow so that later
    columns, and the trailing comment, stay where they were.
    """
    area = format_number(JUNCTION_UM * width, 4)
    perimeter = format_number(2 * (width + JUNCTION_UM), 3)
    values = {"w": format_number(width), "ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    body, dollar, comment = line.partition("$")
    pieces = []
    debt = 0
    segments = list(re.finditer(r"(\S+)(\s*)", body))
    lead = body[:segments[0].start()] if segments else body
    for number, segment in enumerate(segments):
        word, spaces = segment.group(1), segment.group(2)
        key, equals, value = word.partition("=")
        if equals and key.lower() in values:
            debt += len(values[key.lower()]) - len(value)
            word = f"{key}={values[key.lower()]}"
        last = number == len(segments) - 1
        if debt and spaces and (not last or dollar):
            fitted = max(1, len(spaces) - debt)
            debt -= len(spaces) - fitted
            spaces = " " * fitted
        pieces.append(word + spaces)
    return lead + "".join(pieces) + dollar + comment


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def load_tables(folder, pairs):
    folder = Path(folder)
    if not folder.is_dir():
        raise SizeError(f"missing tables {folder}, run make tables first")
    tables = {}
    for model, length in pairs:
        path = folder / table_name(model, length)
        try:
            tables[(model, length)] = read_table(path)
        except TableError as error:
            raise SizeError(str(error)) from None
    return tables


def plan(paths, folder):
    """New texts by file and one report row per sizing, writing nothing."""
    texts = {path: path.read_text() for path in paths}
    sizings = [sizing for path in paths for sizing in find_sizings(path, texts[path])]
    pairs = sorted({(sizing.devices[0].model, sizing.devices[0].length) for sizing in sizings})
    tables = load_tables(folder, pairs)

    rows = []
    changed = {}
    for sizing in sizings:
        first = sizing.devices[0]
        source = f"{folder.name}/{table_name(first.model, first.length)}"
        width, point = width_for(tables[(first.model, first.length)], sizing.gm_id,
                                 sizing.current, source)
        if width <= 0:
            raise SizeError(f"{sizing.path.name}:{sizing.tag_line}: width rounds to zero")
        lines = changed.setdefault(sizing.path, texts[sizing.path].splitlines(keepends=True))
        if width != first.width:
            for member in sizing.lines:
                ending = lines[member][len(lines[member].rstrip("\r\n")):]
                lines[member] = rewrite(lines[member].rstrip("\r\n"), width) + ending
        rows.append((sizing, width, point))
    news = {path: "".join(lines) for path, lines in changed.items()}
    return {path: text for path, text in news.items() if text != texts[path]}, rows


def write_atomic(path, text):
    temporary = path.with_name(f".{path.name}.size")
    temporary.write_text(text)
    os.chmod(temporary, path.stat().st_mode)
    os.replace(temporary, path)


def report(rows, written):
    header = ("file", "device", "model", "L", "gm/ID", "I_D", "V_GS", "fT", "W was", "W now")
    table = [header]
    for sizing, width, point in rows:
        first = sizing.devices[0]
        for device in sizing.devices:
            table.append((sizing.path.name, device.name, device.model.removeprefix("sky130_fd_pr__"),
                          f"{device.length:g}", f"{sizing.gm_id:g}", f"{sizing.current * 1e6:g} uA",
                          f"{point['vgs']:.3f}", f"{point['ft'] / 1e9:.2f} GHz",
                          f"{device.width:g}", f"{width:g}"))
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    for row in table:
        print("  ".join(cell.ljust(size) for cell, size in zip(row, widths)).rstrip())
    for path in written:
        print(f"written {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowramp.size")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--spice", default=str(ROOT / "spice"))
    parser.add_argument("--dry-run", action="store_true", help="report, write nothing")
    args = parser.parse_args(argv)

    folder = Path(args.tables) / folder_name(args.corner, args.temp)
    paths = sorted(Path(args.spice).glob("*.spice"))
    try:
        news, rows = plan(paths, folder)
    except SizeError as error:
        print(f"make size: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("make size: no size: tag found", file=sys.stderr)
        return 1
    if not args.dry_run:
        for path, text in news.items():
            write_atomic(path, text)
    print(f"make size: {args.corner}, {args.temp:g} C, tables {folder}")
    report(rows, [] if args.dry_run else sorted(news))
    if not news:
        print("no width changed")
    elif args.dry_run:
        print("dry run, would write " + ", ".join(path.name for path in sorted(news)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
