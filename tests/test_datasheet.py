# ============================================================================
# test_datasheet.py: datasheet inputs, tables and failures
# ============================================================================
import json
from pathlib import Path

import numpy as np
import pytest

from rowramp import datasheet
from rowramp.datasheet import DatasheetError, build, read_verdicts, signed_worst

# ----------------------------------------------------------------------------
# Project fixture
# ----------------------------------------------------------------------------

CORNERS = {
    "tt":      'name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nparams = {dvdd = 1.8}\n',
    "ss_cold": ('name = "ss_cold"\nprocess = "ss"\nvdd = 1.71\ntemp = -20\nres = "high"\n'
                'cap = "high"\nparams = {dvdd = 1.71}\n'),
    "ff_hot":  ('name = "ff_hot"\nprocess = "ff"\nvdd = 1.89\ntemp = 85\nres = "low"\n'
                'cap = "low"\nparams = {dvdd = 1.89}\n'),
}

ROWS = """
[[spec]]
name   = "startup_time"
figure = "startup.settle_us"
max    = 2
unit   = "us"
about  = "Reference start-up time"

[[spec]]
name      = "offset"
figure    = "offset.residual_mv"
min       = -5
max       = 5
unit      = "mV"
corners   = ["tt"]
samples   = 30
statistic = "3sigma"
about     = "Residual comparator offset"

[[spec]]
name   = "dnl"
figure = "model.dnl_lsb"
max    = 0.5
unit   = "LSB"
about  = "Differential nonlinearity"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reference start-up time | at most 2 | 1.9 | us | ss_cold | 1.5 | 1.9 | met on the schematic |
| Residual comparator offset | at least -5, at most 5 | -1.2 | mV | tt, 3sigma of 30 samples | -1.2 | -0.3 | met on the schematic |
| Differential nonlinearity | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
"""

VALUES = [
    "startup_time,tt,1.5,us,schematic",
    "startup_time,ss_cold,1.9,us,schematic",
    "startup_time,ff_hot,1.2,us,schematic",
    'offset,"tt, 3sigma of 30 samples",-1.2,mV,schematic',
    'offset,"tt, 3sigma of 30 samples",-0.3,mV,schematic',
]

README = """# rowramp bias

## 1 Block diagram

```
 a --> b
```

## 2 Pins

The macro has the pins below. Every bench drives vbot through 100 ohm.

| Pin | Direction | Description |
|---|---|---|
| vbot | analog input | bottom of the span, source resistance at most 100 ohm |

## 3 Results
"""

CALIB = """date_utc,corner,vdd_v,temp_c,trim_code,reference_code,cal_fault,calibration_us,run
2026-01-02T03:04:05Z,tt,1.8,27.0,59,111,0,6.6175,run.log
"""

CROSSING_STATUS = ("row startup_time, met on the schematic: 1.41118 us (at most 2) at ff_hot "
                   "dvdd=1.71 vdd=1.71")
CROSSINGS = ("date_utc,commit,crossing,corner,settings,bench,figure,value,status,run\n"
             f'2026-01-02T03:04:05Z,abc1234,ff_hot_low_supply,ff_hot,vdd=1.71 dvdd=1.71,startup,'
             f'settle_us,1.41118,"{CROSSING_STATUS}",run.log\n')

PENDING = "rowramp:spec:dnl      the real-number model is not built yet\nflow   stock flow script\n"

EXTRACTED = "* ramp_integrator, extracted by Magic\n.subckt ramp_integrator a b\n.ends\n"


def project(root, corners=("tt", "ss_cold", "ff_hot"), values=None, table=TABLE):
    """A minimal project and run folder: the first corner is locked, the rest are own."""
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "rowramp.limits.toml").write_text(
        'kind = "models"\n\n[[corner]]\n' + CORNERS[corners[0]] + ROWS)
    (root / "signoff" / "rowramp.toml").write_text(
        'include = "signoff/rowramp.limits.toml"\n'
        + "".join("\n[[corner]]\n" + CORNERS[name] for name in corners[1:]))
    (root / "signoff" / "pending").write_text(PENDING)
    (root / "README.md").write_text(README)
    (root / "tests" / "cases").mkdir(parents=True)
    (root / "tests" / "cases" / "calib_record.csv").write_text(CALIB)
    (root / "tests" / "cases" / "crossings_record.csv").write_text(CROSSINGS)
    (root / "doc").mkdir()
    (root / "doc" / "ramp_integrator_layout.png").write_bytes(b"png")

    spec = root / "build" / "signoff" / "rowramp" / "spec"
    spec.mkdir(parents=True)
    (spec.parent / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    if table is not None:
        (spec / "table.md").write_text(table)
    lines = VALUES if values is None else values
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    for corner in corners:
        (spec / "startup" / corner).mkdir(parents=True)
        (spec / "startup" / corner / "cells.spice").write_text(".subckt cgm_reference a\n.ends\n")
    (spec / "offset" / "tt_sample_1").mkdir(parents=True)
    (spec / "offset" / "tt_sample_1" / "cells.spice").write_text(EXTRACTED)
    return spec


def run(root):
    return build(root, root / "build" / "signoff" / "rowramp", root / "doc")


def list_tables(text):
    """Each list-table of an rst text as rows of cells."""
    tables = []
    for block in text.split(".. list-table::")[1:]:
        rows = []
        for line in block.splitlines()[3:]:
            if line.startswith("   * - "):
                rows.append([line[len("   * - "):]])
            elif line.startswith("     - "):
                rows[-1].append(line[len("     - "):])
            elif line.strip() == "":
                break
        tables.append(rows)
    return tables


def results_table(text):
    return next(rows for rows in list_tables(text) if rows[0][-1] == "Status")


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corners", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "tt", "ss_cold")])
@pytest.mark.parametrize("reverse", [False, True])
def test_known_values_land_in_their_columns(tmp_path, corners, reverse):
    project(tmp_path, corners, values=VALUES[::-1] if reverse else VALUES)
    run(tmp_path)
    rows = results_table((tmp_path / "doc" / "datasheet.rst").read_text())
    header = rows[0]
    assert header[1:-1] == [f"``{corner}``" for corner in corners]
    startup = next(row for row in rows if row[0] == "``startup_time``")
    assert startup[1 + corners.index("tt")] == "1.5 us"
    assert startup[1 + corners.index("ss_cold")] == "1.9 us"
    assert startup[1 + corners.index("ff_hot")] == "1.2 us"
    assert startup[-1] == "met"


@pytest.mark.parametrize("order", [(-1.2, -0.3), (-0.3, -1.2)])
def test_sampled_row_gives_its_range(tmp_path, order):
    lines = VALUES[:3] + [f'offset,"tt, 3sigma of 30 samples",{value},mV,schematic' for value in order]
    project(tmp_path, values=lines)
    run(tmp_path)
    rows = results_table((tmp_path / "doc" / "datasheet.rst").read_text())
    offset = next(row for row in rows if row[0] == "``offset``")
    assert offset[1:4] == ["-1.2 to -0.3 mV (3 sigma of 30 samples)", "", ""]


def test_samples_are_counted(tmp_path):
    lines = VALUES[:3] + [f"offset,tt sample {index},{value},mV,schematic"
                          for index, value in enumerate((1.5, 1.03, 1.78), 1)]
    project(tmp_path, values=lines)
    run(tmp_path)
    rows = results_table((tmp_path / "doc" / "datasheet.rst").read_text())
    assert next(row for row in rows if row[0] == "``offset``")[1] == "1.03 to 1.78 mV (3 samples)"


@pytest.mark.parametrize("order", [(0.35, 0.5), (0.5, 0.35)])
def test_row_settings_keep_their_order(tmp_path, order):
    lines = VALUES[:3] + [f"offset,tt tramp={ramp},{value},mV,schematic"
                          for ramp, value in zip(("1u", "20u"), order)]
    project(tmp_path, values=lines)
    run(tmp_path)
    rows = results_table((tmp_path / "doc" / "datasheet.rst").read_text())
    text = f"{order[0]:g} / {order[1]:g} mV (tramp=1u; tramp=20u)"
    assert next(row for row in rows if row[0] == "``offset``")[1] == text


def test_unmeasured_row_and_source(tmp_path):
    project(tmp_path)
    run(tmp_path)
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    dnl = next(row for row in results_table(text) if row[0] == "``dnl``")
    assert dnl[1:] == ["not measured"] * 4
    rows = next(rows for rows in list_tables(text) if rows[0][:2] == ["Row", "Description"])
    sources = {row[0]: row[3] for row in rows[1:]}
    assert sources["``startup_time``"] == "schematic"
    assert sources["``offset``"] == "extracted ramp_integrator, schematic rest"
    assert sources["``dnl``"] == "model"


def test_row_added_after_the_run(tmp_path):
    project(tmp_path)
    limits = tmp_path / "signoff" / "rowramp.limits.toml"
    limits.write_text(limits.read_text() + '\n[[spec]]\nname = "late"\nfigure = "model.late_ns"\n'
                      'max = 1\nunit = "ns"\nabout = "Added later"\n')
    run(tmp_path)
    rows = results_table((tmp_path / "doc" / "datasheet.rst").read_text())
    assert next(row for row in rows if row[0] == "``late``")[-1] == "not in the run"


def test_first_lines_say_generated(tmp_path):
    project(tmp_path)
    run(tmp_path)
    first = (tmp_path / "doc" / "datasheet.rst").read_text().splitlines()[:2]
    assert first[0].startswith(".. Generated by make datasheet")


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lines", [
    ["startup_time,tt,fast,us,schematic"],
    ["startup_time,tt,nan,us,schematic"],
    ["startup_time,nokit_corner,1.5,us,schematic"],
    ["unknown_row,tt,1.5,us,schematic"],
    ["startup_time,tt,1.5,us"],
    ["startup_time,tt,1.5,ns,schematic"],
    ["startup_time,tt,1.5,us,schematic", "startup_time,tt,1.6,us,schematic"],
])
def test_garbled_values_fail(tmp_path, lines):
    project(tmp_path, values=lines)
    with pytest.raises(DatasheetError, match="values.csv"):
        run(tmp_path)


def test_values_header_checked(tmp_path):
    spec = project(tmp_path)
    (spec / "values.csv").write_text("row,corner,value\nstartup_time,tt,1.5\n")
    with pytest.raises(DatasheetError, match="values.csv: the header"):
        run(tmp_path)


def test_missing_table_fails(tmp_path, capsys):
    project(tmp_path, table=None)
    with pytest.raises(DatasheetError, match="table.md is missing"):
        run(tmp_path)
    assert datasheet.main(["--root", str(tmp_path)]) == 1
    assert "table.md is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


@pytest.mark.parametrize("table", [
    TABLE.replace("met on the schematic |\n| Residual", "passed |\n| Residual"),
    TABLE.replace("Reference start-up time", "Some other row"),
    TABLE.replace("| Row | Limit |", "| Name | Limit |"),
    TABLE.replace(" | ss_cold | 1.5 | 1.9 |", " | ss_cold | 1.5 |"),
])
def test_garbled_table_fails(tmp_path, table):
    project(tmp_path, table=table)
    with pytest.raises(DatasheetError, match="table.md"):
        run(tmp_path)


@pytest.mark.parametrize("name, text, message", [
    ("pending", "rowramp:spec:dnl\n", "has no reason"),
    ("calib", CALIB.replace(",59,", ",fifty,"), "is not a int"),
    ("calib", "date,corner\n", "the header"),
    ("crossings", CROSSINGS.replace("met on the schematic", "fine"), "unreadable status"),
])
def test_garbled_records_fail(tmp_path, name, text, message):
    project(tmp_path)
    paths = {"pending": tmp_path / "signoff" / "pending",
             "calib": tmp_path / "tests" / "cases" / "calib_record.csv",
             "crossings": tmp_path / "tests" / "cases" / "crossings_record.csv"}
    paths[name].write_text(text)
    with pytest.raises(DatasheetError, match=message):
        run(tmp_path)


def test_missing_record_fails(tmp_path):
    project(tmp_path)
    (tmp_path / "tests" / "cases" / "crossings_record.csv").unlink()
    with pytest.raises(DatasheetError, match="crossings_record.csv is missing"):
        run(tmp_path)


def test_missing_netlist_fails(tmp_path):
    spec = project(tmp_path)
    (spec / "startup" / "tt" / "cells.spice").unlink()
    with pytest.raises(DatasheetError, match="source of startup_time"):
        run(tmp_path)


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

def model_files(folder, dnl_at=((5, 0.3), (9, -0.45))):
    """An ideal slow ramp, and a density with DNL only at the given codes."""
    folder.mkdir(parents=True)
    inputs = np.arange(-2, 130, 0.25)
    codes = np.clip(np.floor(inputs), 0, 127).astype(int)
    (folder / "transfer_delay2.csv").write_text(
        "input_lsb,code\n" + "".join(f"{value},{code}\n" for value, code in zip(inputs, codes)))
    dnl = np.zeros(128)
    for code, value in dnl_at:
        dnl[code] = value
    inl = np.cumsum(dnl)
    (folder / "density_delay2.csv").write_text("code,hits,dnl_lsb,inl_lsb\n" + "".join(
        f"{code},{4},{dnl[code]:.4f},{inl[code]:.4f}\n" for code in range(128)))


def model_table(text):
    return next(rows for rows in list_tables(text) if rows[0][:2] == ["Corner", "Conversions"])


def test_model_absent_is_not_measured(tmp_path):
    project(tmp_path)
    (tmp_path / "doc" / "datasheet_transfer.png").write_bytes(b"stale")
    written = run(tmp_path)
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert "real-number model were not measured" in text
    assert not (tmp_path / "doc" / "datasheet_transfer.png").exists()
    assert written == [tmp_path / "doc" / "datasheet.rst"]


@pytest.mark.parametrize("dnl_at", [((5, 0.3), (9, -0.45)), ((5, -0.45), (9, 0.3))])
def test_model_worst_dnl(tmp_path, dnl_at):
    spec = project(tmp_path)
    model_files(spec / "model" / "tt", dnl_at)
    written = run(tmp_path)
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    rows = model_table(text)
    assert rows[1][:3] == ["``tt``", str(4 * 128), "-0.45"]
    assert rows[1][3] == ("0.3" if dnl_at[0][1] > 0 else "-0.45")
    assert "missing at ss_cold, ff_hot" in text
    plots = [path for path in written if path.suffix == ".png"]
    assert [path.name for path in plots] == ["datasheet_transfer.png", "datasheet_linearity.png"]
    assert all(0 < path.stat().st_size < 80_000 for path in plots)


@pytest.mark.parametrize("name, change", [
    ("density_delay2.csv", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"),
    ("density_delay2.csv", lambda text: text.replace("\n7,4,", "\n7,four,")),
    ("density_delay2.csv", lambda text: text.replace("\n7,4,", "\n8,4,")),
    ("transfer_delay2.csv", lambda text: text.replace("input_lsb,code", "input,code")),
    ("transfer_delay2.csv", lambda text: text + "1.0,128\n"),
])
def test_garbled_model_file_fails(tmp_path, name, change):
    spec = project(tmp_path)
    model_files(spec / "model" / "tt")
    path = spec / "model" / "tt" / name
    path.write_text(change(path.read_text()))
    with pytest.raises(DatasheetError, match=name):
        run(tmp_path)


# ----------------------------------------------------------------------------
# Ramp waveform
# ----------------------------------------------------------------------------

def ramp_folder(folder, slope=2.25e6):
    """Two ramps of 325 ns from a 0.45 V hold, as the ramp bench writes them."""
    folder.mkdir(parents=True)
    times = np.arange(0, 1000e-9, 50e-12)
    ramp = np.full_like(times, 0.45)
    steer = np.zeros_like(times)
    for release in (100e-9, 600e-9):
        on = (times >= release) & (times < release + 325e-9)
        ramp[on] = 0.45 + slope * (times[on] - release)
        steer[on] = 1.8
    columns = [times, ramp, steer, np.full_like(times, 0.45)] + [np.zeros_like(times)] * 5
    np.savetxt(folder / "ramp.dat", np.column_stack(columns))
    (folder / "post.log").write_text("slope_v_per_us = 2.25\nramp_rise_v = 0.72\n"
                                     "deviation_pct = 0.002\nstart_shift_mv = -0.07\n")


def test_ramp_figures_and_plot(tmp_path):
    spec = project(tmp_path)
    ramp_folder(spec / "ramp" / "tt")
    ramp = datasheet.read_ramp(spec / "ramp" / "tt")
    assert np.max(np.abs(ramp.residual)) < 1e-6
    assert ramp.rise.max() == pytest.approx(2.25e6 * 325e-9, rel=1e-3)
    written = run(tmp_path)
    assert tmp_path / "doc" / "datasheet_ramp.png" in written
    rows = next(rows for rows in list_tables((tmp_path / "doc" / "datasheet.rst").read_text())
                if rows[0][:2] == ["Corner", "Slope (V/us)"])
    assert rows[1] == ["``tt``", "2.25", "0.72", "0.002", "-0.07"]


def test_ramp_without_post_log_fails(tmp_path):
    spec = project(tmp_path)
    ramp_folder(spec / "ramp" / "tt")
    (spec / "ramp" / "tt" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="post.log"):
        run(tmp_path)


# ----------------------------------------------------------------------------
# Small readers
# ----------------------------------------------------------------------------

def test_crossing_verdicts():
    status = (CROSSING_STATUS + "; row trim_window, met on the schematic: 23 (at least 8, at most 119) "
              "at ff_hot; row conversion_time, missed on the schematic: 331.5 ns (at most 330) at ff_hot; "
              "row model_agreement, not measured: 1 of 1 runs gave no value")
    assert read_verdicts(status) == {"startup_time": "1.411 us", "trim_window": "23",
                                     "conversion_time": "331.5 ns, missed",
                                     "model_agreement": "not measured"}
    assert read_verdicts("failed: ngspice aborted") is None


@pytest.mark.parametrize("values, worst", [([0.1, -0.4, 0.3], -0.4), ([0.4, -0.1], 0.4)])
def test_signed_worst(values, worst):
    assert signed_worst(values) == worst
    assert signed_worst(values[::-1]) == worst


def test_pending_rows_read_plainly(tmp_path):
    project(tmp_path)
    run(tmp_path)
    rows = next(rows for rows in list_tables((tmp_path / "doc" / "datasheet.rst").read_text())
                if rows[0] == ["Item", "Reason"])
    assert rows[1:] == [["row ``dnl``", "the real-number model is not built yet"],
                        ["``flow``", "stock flow script"]]


def test_layout_picture_required(tmp_path):
    project(tmp_path)
    (tmp_path / "doc" / "ramp_integrator_layout.png").unlink()
    with pytest.raises(DatasheetError, match="ramp_integrator_layout.png"):
        run(tmp_path)


def test_changed_inputs_are_named(tmp_path):
    project(tmp_path)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    report = tmp_path / "build" / "signoff" / "rowramp" / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "inputs": {"signoff/pending": "0" * 64}}))
    identity = datasheet.run_identity(tmp_path, report.parent)
    assert identity.changed == ["signoff/pending"]
    assert identity.folder == str(Path("build/signoff/rowramp"))


@pytest.mark.parametrize("release, words", [
    (True, "last release run (--release) of signoff/rowramp.toml"),
    (False, "last signoff run of signoff/rowramp.toml"),
])
def test_release_run_is_named(tmp_path, release, words):
    project(tmp_path)
    report = tmp_path / "build" / "signoff" / "rowramp" / "report.json"
    report.write_text(json.dumps({"verdict": "FAIL", "release": release, "inputs": {}}))
    text = datasheet.identity_text(datasheet.run_identity(tmp_path, report.parent))
    assert words in text
    assert ("fails on every item that is still open" in text) == release


def test_garbled_release_flag_fails(tmp_path):
    project(tmp_path)
    report = tmp_path / "build" / "signoff" / "rowramp" / "report.json"
    report.write_text(json.dumps({"verdict": "FAIL", "release": "yes", "inputs": {}}))
    with pytest.raises(DatasheetError, match="release is not true or false"):
        datasheet.run_identity(tmp_path, report.parent)


# ----------------------------------------------------------------------------
# Pin section
# ----------------------------------------------------------------------------

PIN_SECTION = """## 2 Pins

Pins below, see section 2.1.

| Pin | Direction | Description |
|---|---|---|
| busy | output | see section 2.1 |
| vbot | input | 2.5 V at most |

### 2.1 Requests

Each request is held.

* The load must be high across
  one rising edge.
* The data must be valid.

| Pin | Accepted on |
|---|---|
| start | a rising edge |

## 3 Results
"""


def test_pin_subsections_tables_and_lists(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(README.split("## 2 Pins")[0] + PIN_SECTION)
    _, blocks = datasheet.read_readme(path)
    assert [kind for kind, _ in blocks] == ["paragraph", "table", "heading", "paragraph", "list", "table"]
    assert blocks[1][1][0] == ["Pin", "Direction", "Description"]
    assert blocks[4][1] == ["The load must be high across one rising edge.", "The data must be valid."]
    text = "\n".join(datasheet.design_sections((" a", blocks)))
    assert "3.1 Requests\n------------" in text
    assert "see section 3.1" in text and "section 2.1" not in text and "###" not in text
    assert "* The load must be high across one rising edge." in text
    assert "2.5 V at most" in text


@pytest.mark.parametrize("table", ["| a | b |\n|---|---|\n| 1 |", "| a | b |"])
def test_pin_table_ragged_or_missing_fails(tmp_path, table):
    path = tmp_path / "README.md"
    path.write_text(README.split("## 2 Pins")[0] + "## 2 Pins\n\nText.\n\n" + table + "\n\n## 3 Results\n")
    with pytest.raises(DatasheetError):
        datasheet.read_readme(path)
