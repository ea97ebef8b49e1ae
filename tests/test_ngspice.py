import pytest

from rowramp.ngspice import SimulationError, read_columns, read_figures


def test_reads_last_value():
    text = "x = 1\nerror_lsb = 2.5\nerror_lsb = 1.0\n"
    assert read_figures(text, ["error_lsb"]) == {"error_lsb": 1.0}


def test_missing_and_garbled():
    with pytest.raises(SimulationError):
        read_figures("other = 1\n", ["error_lsb"])
    with pytest.raises(SimulationError):
        read_figures("error_lsb = \n", ["error_lsb"])
    with pytest.raises(SimulationError):
        read_figures("error_lsb = nan\n", ["error_lsb"])


def test_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 1\n1 2\n")
    assert read_columns(good, 2) == [[0.0, 1.0], [1.0, 2.0]]
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1\n1\n")
    with pytest.raises(SimulationError):
        read_columns(bad, 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(SimulationError):
        read_columns(empty, 2)
