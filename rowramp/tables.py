# ============================================================================
# tables.py: gm/ID, fT and comparator-delay tables from ngspice
# ============================================================================
import argparse
import csv
import math
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from rowramp.ngspice import SimulationError, read_figures, run_batch

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "tables"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
)
PREFIX = "sky130_fd_pr__"
COLUMNS = ("vgs", "id_per_w", "gm_id", "gds_id", "ft")
DELAY_COLUMNS = ("overdrive_mv", "delay_ns")

# ----------------------------------------------------------------------------
# Sweep settings
# ----------------------------------------------------------------------------
WIDTH_UM = 10.0
VGS_STEP = 0.005
FREQUENCY = 1e6
JUNCTION_UM = 0.29


class TableError(RuntimeError):
    """A table is missing, unreadable, or cannot answer a query."""


# ----------------------------------------------------------------------------
# Names and devices
# ----------------------------------------------------------------------------

def folder_name(corner, temp):
    return f"{corner}_{float(temp):g}"


def table_name(model, length):
    return f"{model.removeprefix(PREFIX)}_l{length:g}.csv"


def instance_tag(model, length):
    return f"{model.removeprefix(PREFIX)}_l{length:g}".replace(".", "p")


def device_lengths(texts):
    """Sorted (model, L in um) pairs of every MOS line in the SPICE texts."""
    found = set()
    for text in texts:
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith(("x", "m")):
                continue
            model = next((word for word in words if word in MODELS), None)
            if model is None:
                continue
            lengths = [word[2:] for word in words if word.lower().startswith("l=")]
            if len(lengths) != 1:
                raise TableError(f"no single l= on the device line: {line.strip()}")
            try:
                found.add((model, float(lengths[0])))
            except ValueError as error:
                raise TableError(f"unreadable length on: {line.strip()}") from error
    return sorted(found)


def devices_netlist(pairs, width=WIDTH_UM):
    """Instances for the sweep deck, with drain and gate ammeters."""
    area = JUNCTION_UM * width
    perimeter = 2 * (width + JUNCTION_UM)
    lines = []
    for model, length in pairs:
        tag = instance_tag(model, length)
        side = "n" if "nfet" in model else "p"
        lines += [
            f"vd_{tag} d{side} d_{tag} 0",
            f"vg_{tag} g{side} g_{tag} 0",
            f"x{tag} d_{tag} g_{tag} 0 0 {model} w={width:g} l={length:g}"
            f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ]
    return "\n".join(lines) + "\n"


def conditions_netlist(corner, temp, vdd, pdk_root):
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise TableError(f"the kit's model library is missing: {library}")
    return (
        f"* {corner}, {float(temp):g} C, {vdd:g} V\n"
        f".lib {library} {corner}\n"
        f".temp {float(temp):g}\n"
        f".param vdd = {vdd:g}\n"
        f".param vds = {vdd / 2:g}\n"
        f".csparam vgs_stop = {vdd:g}\n"
    )


# ----------------------------------------------------------------------------
# ngspice ASCII raw files
# ----------------------------------------------------------------------------

def _number(text, path):
    try:
        if "," in text:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable value {text!r}") from error


def read_raw(path):
    """Plots of an ngspice ASCII raw file, each a {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue
        header = {}
        index += 1
        while index < len(lines) and lines[index] != "Variables:":
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise SimulationError(f"{path}: plot header unreadable") from error
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) < 2:
                raise SimulationError(f"{path}: variable line unreadable: {line!r}")
            names.append(words[1].lower())
        index += 1 + count
        if index >= len(lines) or lines[index] != "Values:":
            raise SimulationError(f"{path}: no values after the variables")
        index += 1
        words = []
        while index < len(lines) and not lines[index].startswith("Title:"):
            words += lines[index].split()
            index += 1
        if len(words) != points * (count + 1):
            raise SimulationError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
        values = np.array([_number(word, path) for word in words]).reshape(points, count + 1)
        plots.append({name: values[:, column + 1] for column, name in enumerate(names)})
    if not plots:
        raise SimulationError(f"{path} holds no plot")
    return plots


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def build_table(vgs, drain_current, gm, gds, cgg, width=WIDTH_UM):
    """Table columns from swept magnitudes of one device."""
    vgs, drain_current, gm, gds, cgg = (np.abs(np.asarray(array, dtype=float))
                                        for array in (vgs, drain_current, gm, gds, cgg))
    if not (vgs.shape == drain_current.shape == gm.shape == gds.shape == cgg.shape):
        raise SimulationError("swept vectors differ in length")
    if np.any(drain_current <= 0) or np.any(cgg <= 0):
        raise SimulationError("zero drain current or gate capacitance in the sweep")
    return {
        "vgs": vgs,
        "id_per_w": drain_current / width,
        "gm_id": gm / drain_current,
        "gds_id": gds / drain_current,
        "ft": gm / (2 * math.pi * cgg),
    }


def write_table(path, table, columns=COLUMNS):
    path = Path(path)
    with open(path.with_suffix(".tmp"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in zip(*(table[name] for name in columns)):
            writer.writerow(f"{value:.7g}" for value in row)
    os.replace(path.with_suffix(".tmp"), path)


def read_table(path, columns=COLUMNS):
    """{column: array} from a table CSV, which must be complete and finite."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(word.strip() for word in rows[0]) != tuple(columns):
        raise TableError(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 3:
        raise TableError(f"{path}: fewer than two data rows")
    values = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        try:
            values.append([float(word) for word in row])
        except ValueError as error:
            raise TableError(f"{path}:{number}: unreadable number") from error
    array = np.array(values)
    if not np.all(np.isfinite(array)):
        raise TableError(f"{path}: a value is not finite")
    return {name: array[:, column] for column, name in enumerate(columns)}


def _check_sweep(table, source):
    if np.any(np.diff(table["vgs"]) <= 0):
        raise TableError(f"{source}: vgs does not rise")


def _crossing(column, target, falling):
    """Segment and share of the highest-V_GS crossing of target, or None.

    The kit's pfet_01v8 shows a hump in weak inversion, so gm/ID is not
    monotonic there. Taking the crossing nearest the top of the sweep keeps
    every answer on the strong-inversion side of it.
    """
    values = -column if falling else column
    level = -target if falling else target
    below = np.nonzero(values <= level)[0]
    if len(below) == 0 or values[-1] < level:
        return None
    lower = min(int(below[-1]), len(values) - 2)
    step = values[lower + 1] - values[lower]
    return lower, float((level - values[lower]) / step) if step else 1.0


def _at(table, lower, share, logarithmic):
    result = {}
    for name, column in table.items():
        first, second = column[lower], column[lower + 1]
        if name in logarithmic:
            first, second = math.log(first), math.log(second)
            result[name] = math.exp(first + share * (second - first))
        else:
            result[name] = float(first + share * (second - first))
    return result


def gm_id_range(table, source="table"):
    _check_sweep(table, source)
    return float(table["gm_id"][-1]), float(np.max(table["gm_id"]))


def at_gm_id(table, target, source="table"):
    """Every column at a gm/ID target, at its highest-V_GS crossing.

    gm/ID is interpolated linearly in V_GS and id_per_w in its logarithm, so
    at_current_density gives back the same point.
    """
    low, high = gm_id_range(table, source)
    found = _crossing(table["gm_id"], target, falling=True)
    if found is None:
        raise TableError(f"gm/ID {target:g} is outside {source}, {low:.3g} to {high:.3g}")
    result = _at(table, *found, logarithmic={"id_per_w"})
    result["gm_id"] = float(target)
    return result


def at_current_density(table, id_per_w, source="table"):
    """Every column at a drain current per width (A/um)."""
    _check_sweep(table, source)
    if id_per_w <= 0 or np.any(table["id_per_w"] <= 0):
        raise TableError(f"{source}: current density must be positive")
    found = _crossing(np.log(table["id_per_w"]), math.log(id_per_w), falling=False)
    if found is None:
        raise TableError(f"current density {id_per_w:.3g} A/um is outside {source}")
    result = _at(table, *found, logarithmic={"id_per_w"})
    result["id_per_w"] = float(id_per_w)
    return result


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sweep_tables(folder, pairs):
    """Run the MOS sweep in folder and return {(model, L): table}."""
    # the deck appends to its AC files, so old ones must go first
    for name in ("dc.raw", "gate.raw", "drain.raw"):
        (folder / name).unlink(missing_ok=True)
    (folder / "devices.spice").write_text(devices_netlist(pairs))
    shutil.copy(DECKS / "mos_sweep.sp", folder / "mos_sweep.sp")
    text = run_batch(folder, "mos_sweep.sp", "mos_sweep.log")
    points = int(read_figures(text, ["sweep_points"])["sweep_points"])

    dc = read_raw(folder / "dc.raw")[0]
    gate = read_raw(folder / "gate.raw")
    drain = read_raw(folder / "drain.raw")
    if len(dc["v(gn)"]) != points or len(gate) != points or len(drain) != points:
        raise SimulationError(f"the sweep holds {len(gate)} AC points and {len(dc['v(gn)'])} DC points, "
                              f"expected {points}")
    vgs = np.real(dc["v(gn)"])
    for plots, gate_drive, drain_drive in ((gate, 1, 0), (drain, 0, 1)):
        for plot in plots:
            if abs(plot["v(gn)"][0] - gate_drive) > 1e-9 or abs(plot["v(dn)"][0] - drain_drive) > 1e-9:
                raise SimulationError("an AC point was run with the wrong source driven")
    omega = 2 * math.pi * FREQUENCY

    tables = {}
    for model, length in pairs:
        tag = instance_tag(model, length)
        try:
            drain_current = np.real(dc[f"i(vd_{tag})"])
            gm = np.array([np.real(plot[f"i(vd_{tag})"][0]) for plot in gate])
            cgg = np.array([np.imag(plot[f"i(vg_{tag})"][0]) for plot in gate]) / omega
            gds = np.array([np.real(plot[f"i(vd_{tag})"][0]) for plot in drain])
        except KeyError as error:
            raise SimulationError(f"the sweep output lacks {error}") from error
        tables[(model, length)] = build_table(vgs, drain_current, gm, gds, cgg)
    return tables


def delay_table(folder):
    """Run the comparator deck in folder and return its table and threshold."""
    shutil.copy(DECKS / "comparator_delay.sp", folder / "comparator_delay.sp")
    text = run_batch(folder, "comparator_delay.sp", "comparator_delay.log")
    figures = read_figures(text, ["points", "threshold_mv"])
    count = int(figures["points"])
    names = [f"overdrive_mv_{k}" for k in range(count)] + [f"delay_ns_{k}" for k in range(count)]
    figures.update(read_figures(text, names))
    table = {
        "overdrive_mv": np.array([figures[f"overdrive_mv_{k}"] for k in range(count)]),
        "delay_ns": np.array([figures[f"delay_ns_{k}"] for k in range(count)]),
    }
    if count < 2 or np.any(table["delay_ns"] <= 0):
        raise SimulationError("the comparator delays are missing or not positive")
    return table, figures["threshold_mv"]


def make_tables(corner, temp, vdd, out, pdk_root):
    folder = Path(out) / folder_name(corner, temp)
    work = folder / "run"
    work.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.csv"):
        stale.unlink()

    sources = sorted((ROOT / "spice").glob("*.spice"))
    pairs = device_lengths(path.read_text() for path in sources)
    if not pairs:
        raise TableError("no nfet_01v8 or pfet_01v8 device found under spice/")
    (work / "conditions.spice").write_text(conditions_netlist(corner, temp, vdd, pdk_root))
    (work / "blocks.spice").write_text(
        "".join(f".include {ROOT / 'spice' / name}\n" for name in ("channel.spice", "switch_driver.spice")))

    # device sweep
    start = time.monotonic()
    tables = sweep_tables(work, pairs)
    for (model, length), table in tables.items():
        write_table(folder / table_name(model, length), table)
    print(f"mos_sweep: {len(pairs)} devices at {corner}, {float(temp):g} C, "
          f"{time.monotonic() - start:.1f} s")

    # comparator delay
    start = time.monotonic()
    delays, threshold = delay_table(work)
    write_table(folder / "comparator_delay.csv", delays, DELAY_COLUMNS)
    print(f"comparator_delay: threshold {threshold:.2f} mV above rest, "
          f"{time.monotonic() - start:.1f} s")
    for overdrive, delay in zip(delays["overdrive_mv"], delays["delay_ns"]):
        print(f"  {overdrive:5g} mV  {delay:6.3f} ns")

    with open(folder / "conditions.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("name", "value"))
        for row in (("corner", corner), ("temp", f"{float(temp):g}"), ("vdd", f"{vdd:g}"),
                    ("vds", f"{vdd / 2:g}"), ("width_um", f"{WIDTH_UM:g}"),
                    ("comparator_threshold_mv", f"{threshold:.4g}")):
            writer.writerow(row)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowramp.tables")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("make tables: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        folder = make_tables(args.corner, args.temp, args.vdd, args.out, pdk_root)
    except (SimulationError, TableError) as error:
        print(f"make tables: {error}", file=sys.stderr)
        return 1
    print(f"tables written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
