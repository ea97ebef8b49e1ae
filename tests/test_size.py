from pathlib import Path

import numpy as np
import pytest

from rowramp.size import (SizeError, find_sizings, main, parse_tag, plan, rewrite,
                          target_for, width_for)
from rowramp.tables import write_table

TABLE = {
    "vgs": np.array([0.0, 0.1, 0.2, 0.3]),
    "id_per_w": np.array([1e-10, 1e-9, 1e-8, 1e-6]),
    "gm_id": np.array([12.0, 25.0, 20.0, 10.0]),
    "gds_id": np.array([0.5, 0.4, 0.3, 0.2]),
    "ft": np.array([1e6, 1e7, 1e8, 1e9]),
}

BLOCK = """* amp
* size: gm/ID 15, 1 uA
xm1  o1 inp t avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pair
xm2  o2 inn t avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3  o3 o2  0 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""


def test_parse_tag():
    assert parse_tag(" gm/ID 12.5, 32 uA") == (12.5, pytest.approx(32e-6))
    assert parse_tag("gm/ID 20,500 nA") == (20.0, pytest.approx(5e-7))
    for text in ("gm/ID twelve, 3 uA", "gm/ID 12 at 32 uA", "gm/ID 12, 32 A", "gm/ID 12", ""):
        with pytest.raises(SizeError):
            parse_tag(text)


def test_tag_takes_its_copies():
    (sizing,) = find_sizings(Path("amp.spice"), BLOCK)
    assert [device.name for device in sizing.devices] == ["xm1", "xm2"]
    assert sizing.gm_id == 15.0
    assert sizing.current == pytest.approx(1e-6)


@pytest.mark.parametrize("below", [
    "xr1 a b c sky130_fd_pr__res_high_po w=1 l=13.7",
    "xm1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1",
    "xota a b c d e f ramp_ota",
    "",
    "* comment",
])
def test_tag_over_no_known_device_fails(below):
    with pytest.raises(SizeError):
        find_sizings(Path("amp.spice"), f"* size: gm/ID 15, 1 uA\n{below}\n")


def test_unparsed_tag_names_its_line():
    with pytest.raises(SizeError, match="amp.spice:2"):
        find_sizings(Path("amp.spice"), BLOCK.replace("gm/ID 15, 1 uA", "gm/ID 15 at 1 uA"))


def test_width_known_answer():
    # gm/ID 15 sits at 1e-7 A/um, so 1 uA needs 10 um
    width, point = width_for(TABLE, 15.0, 1e-6)
    assert width == pytest.approx(10.0)
    assert point["vgs"] == pytest.approx(0.25)
    assert width_for(TABLE, 15.0, 2e-6)[0] == pytest.approx(20.0)
    assert width_for(TABLE, 20.0, 1e-6)[0] == pytest.approx(100.0)
    assert target_for(TABLE, 10.0, 1e-6) == "15"


def test_target_outside_table_fails():
    with pytest.raises(SizeError):
        width_for(TABLE, 30.0, 1e-6)
    with pytest.raises(SizeError):
        width_for(TABLE, 5.0, 1e-6)


def test_rewrite_keeps_columns():
    line = "xm1  o1 inp t avss sky130_fd_pr__nfet_01v8_lvt w=10  l=1 ad=2.9   as=2.9   pd=20.58 ps=20.58    $ pair"
    new = rewrite(line, 12.5)
    assert "w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58" in new
    assert new.index("$") == line.index("$")
    assert rewrite(line, 10.0).split() == line.split()


def write_tables(folder):
    folder.mkdir(parents=True)
    write_table(folder / "nfet_01v8_lvt_l1.csv", TABLE)


def test_plan_writes_only_what_changes(tmp_path):
    spice = tmp_path / "amp.spice"
    spice.write_text(BLOCK)
    folder = tmp_path / "tt_27"
    write_tables(folder)
    news, rows = plan([spice], folder)
    assert news == {}
    assert [width for _, width, _ in rows] == [10.0]

    spice.write_text(BLOCK.replace("1 uA", "2 uA"))
    news, rows = plan([spice], folder)
    lines = news[spice].splitlines()
    assert "w=20 " in lines[2] and "w=20 " in lines[3]
    assert "w=10 " in lines[4]


def test_missing_tables_fail(tmp_path, capsys):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "amp.spice").write_text(BLOCK)
    with pytest.raises(SizeError, match="missing tables"):
        plan([spice / "amp.spice"], tmp_path / "tt_27")
    (tmp_path / "tt_27").mkdir()
    with pytest.raises(SizeError, match="missing table"):
        plan([spice / "amp.spice"], tmp_path / "tt_27")
    assert main(["--tables", str(tmp_path), "--spice", str(spice)]) == 1
    assert "missing table" in capsys.readouterr().err
    assert (spice / "amp.spice").read_text() == BLOCK
