import math

import numpy as np
import pytest

from rowramp.ngspice import SimulationError
from rowramp.tables import (COLUMNS, TableError, at_current_density, at_gm_id, build_table,
                            device_lengths, gm_id_range, read_raw, read_table, table_name,
                            write_table)


def sample_table():
    # leakage rise, peak at 0.1 V, then strong inversion
    return {
        "vgs": np.array([0.0, 0.1, 0.2, 0.3]),
        "id_per_w": np.array([1e-10, 1e-9, 1e-8, 1e-6]),
        "gm_id": np.array([12.0, 25.0, 20.0, 10.0]),
        "gds_id": np.array([0.5, 0.4, 0.3, 0.2]),
        "ft": np.array([1e6, 1e7, 1e8, 1e9]),
    }


def test_gm_id_lookup():
    point = at_gm_id(sample_table(), 15.0)
    assert point["vgs"] == pytest.approx(0.25)
    # geometric mean of 1e-8 and 1e-6, not the arithmetic one
    assert point["id_per_w"] == pytest.approx(1e-7, rel=1e-9)
    assert point["ft"] == pytest.approx(5.5e8)
    assert point["gds_id"] == pytest.approx(0.25)


def test_lookup_takes_the_strong_inversion_crossing():
    # 15 is also crossed between 0.0 and 0.1 V, below the peak
    assert at_gm_id(sample_table(), 15.0)["vgs"] > 0.2
    hump = sample_table()
    hump["gm_id"] = np.array([25.0, 17.0, 18.0, 10.0])
    assert at_gm_id(hump, 17.5)["vgs"] == pytest.approx(0.2 + 0.1 / 16)


def test_current_density_is_the_inverse():
    table = sample_table()
    point = at_current_density(table, 1e-7)
    assert point["gm_id"] == pytest.approx(15.0)
    assert point["vgs"] == pytest.approx(0.25)
    for target in (11.0, 19.0, 24.0):
        density = at_gm_id(table, target)["id_per_w"]
        assert at_current_density(table, density)["gm_id"] == pytest.approx(target)


def test_target_outside_fails():
    table = sample_table()
    assert gm_id_range(table) == (10.0, 25.0)
    with pytest.raises(TableError):
        at_gm_id(table, 26.0)
    with pytest.raises(TableError):
        at_gm_id(table, 9.0)
    with pytest.raises(TableError):
        at_current_density(table, 1e-5)


def test_build_table_values():
    table = build_table([0.5, -0.6], [1e-6, -2e-6], [2e-5, -3e-5], [1e-7, 1e-7],
                        [1e-14, -2e-14], width=10.0)
    assert table["id_per_w"][0] == pytest.approx(1e-7)
    assert table["gm_id"] == pytest.approx([20.0, 15.0])
    assert table["gds_id"] == pytest.approx([0.1, 0.05])
    assert table["ft"][0] == pytest.approx(2e-5 / (2 * math.pi * 1e-14))
    assert table["vgs"][1] == pytest.approx(0.6)
    with pytest.raises(SimulationError):
        build_table([0.5], [0.0], [1e-5], [1e-7], [1e-14])


def test_table_round_trip(tmp_path):
    path = tmp_path / "nfet.csv"
    write_table(path, sample_table())
    table = read_table(path)
    for name in COLUMNS:
        assert table[name] == pytest.approx(sample_table()[name])


@pytest.mark.parametrize("text", [
    "",
    "vgs,id_per_w,gm_id,ft\n0,1,2,3\n0.1,1,2,3\n",
    "vgs,id_per_w,gm_id,gds_id,ft\n0,1e-9,20,0.1,1e6\n",
    "vgs,id_per_w,gm_id,gds_id,ft\n0,1e-9,20,0.1,1e6\n0.1,1e-8,x,0.1,1e7\n",
    "vgs,id_per_w,gm_id,gds_id,ft\n0,1e-9,20,0.1,1e6\n0.1,1e-8,nan,0.1,1e7\n",
    "vgs,id_per_w,gm_id,gds_id,ft\n0,1e-9,20,0.1,1e6\n0.1,1e-8,19,0.1\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "none.csv")


def test_device_lengths():
    text = """* xc comment sky130_fd_pr__nfet_01v8 l=9
xm1 a b c d sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 $ l=3 in a comment
xm2 a b c d sky130_fd_pr__pfet_01v8 w=8 l=2
xr1 a b c sky130_fd_pr__res_high_po w=1 l=13.7
"""
    assert device_lengths([text]) == [("sky130_fd_pr__nfet_01v8_lvt", 1.0),
                                      ("sky130_fd_pr__pfet_01v8", 2.0)]
    with pytest.raises(TableError):
        device_lengths(["xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 l=2\n"])
    assert table_name("sky130_fd_pr__pfet_01v8_lvt", 0.5) == "pfet_01v8_lvt_l0.5.csv"


RAW = """Title: sweep
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\ti(vd_x)\tcurrent
Values:
 0\t1.0e+06,0.0e+00
\t2.0e-05,-3.0e-09
"""


def test_raw_reader(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(RAW + RAW.replace("2.0e-05", "4.0e-05"))
    plots = read_raw(path)
    assert len(plots) == 2
    assert plots[1]["i(vd_x)"][0] == pytest.approx(complex(4e-5, -3e-9))
    path.write_text(RAW.replace("\t2.0e-05,-3.0e-09\n", ""))
    with pytest.raises(SimulationError):
        read_raw(path)
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "none.raw")
